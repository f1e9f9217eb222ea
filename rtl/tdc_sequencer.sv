// Lock sequencer of the delay-locked loop.
// After reset or any loss of lock the loop sits in PRESET for 16 cycles, then acquires
// in gear 64, steps to gear 8 at the first reversal of the phase detector and to gear 1
// (TRACK) at the second. Three reversals in gear 1 flag lock. Every state after PRESET
// falls back to PRESET when too many decisions pass without a reversal.

`timescale 1ns / 1ps

module tdc_sequencer (
    input  logic clk,
    input  logic reset_n,
    input  logic tick,
    input  logic dir,
    output logic preset,
    output logic cp_en,
    output logic gear64,
    output logic gear8,
    output logic gear1,
    output logic locked
);

    // From power-up vbn needs about 30 ns to settle at the preset (the preset divider itself
    // about 15 ns). One false decision in gear 1 makes two reversals, so lock takes three.
    localparam int PRESET_CYCLES     = 16;
    localparam int LOCK_REVERSALS    = 3;
    localparam int ACQUIRE_TIMEOUT   = 60;

    // Limits from the loop delay
    // LOOP_DELAY is the number of decisions from a pump step to the first decision that sees
    // it (line transit plus bias lag), as measured at the slowest corner (ss_hot). A gear
    // change is blanked for that long. TRACK starts up to about 8 (LOOP_DELAY - 2) gear-1 steps
    // past lock and needs about 9 LOOP_DELAY - 16 decisions to reverse, and a locked loop
    // reverses at least every 2 LOOP_DELAY + 1 decisions, so both limits carry at least twice that.
    localparam int LOOP_DELAY        = 6;
    localparam int SETTLE_DECISIONS  = LOOP_DELAY;
    localparam int TRACK_TIMEOUT     = 16 * LOOP_DELAY;
    localparam int LOCKED_TIMEOUT    = 4 * LOOP_DELAY + 4;

    localparam int PRESET_BITS   = $clog2(PRESET_CYCLES);
    localparam int IDLE_BITS     = $clog2(ACQUIRE_TIMEOUT > TRACK_TIMEOUT ? ACQUIRE_TIMEOUT : TRACK_TIMEOUT);
    localparam int SETTLE_BITS   = $clog2(SETTLE_DECISIONS + 1);
    localparam int REVERSAL_BITS = $clog2(LOCK_REVERSALS);

    localparam logic [PRESET_BITS-1:0]   PRESET_LAST   = PRESET_BITS'(PRESET_CYCLES - 1);
    localparam logic [IDLE_BITS-1:0]     ACQUIRE_LAST  = IDLE_BITS'(ACQUIRE_TIMEOUT - 1);
    localparam logic [IDLE_BITS-1:0]     TRACK_LAST    = IDLE_BITS'(TRACK_TIMEOUT - 1);
    localparam logic [IDLE_BITS-1:0]     LOCKED_LAST   = IDLE_BITS'(LOCKED_TIMEOUT - 1);
    localparam logic [SETTLE_BITS-1:0]   SETTLE_START  = SETTLE_BITS'(SETTLE_DECISIONS);
    localparam logic [REVERSAL_BITS-1:0] REVERSAL_LAST = REVERSAL_BITS'(LOCK_REVERSALS - 1);

    typedef enum logic [1:0] {
        PRESET  = 2'd0,
        ACQUIRE = 2'd1,
        TRACK   = 2'd2,
        LOCKED  = 2'd3
    } state_t;

    typedef enum logic [2:0] {
        GEAR_64 = 3'b100,
        GEAR_8  = 3'b010,
        GEAR_1  = 3'b001
    } gear_t;

    // Decision synchronisers
    // tick and dir pass matched two-flop chains, so the dir taken with a tick edge is the
    // one sampled on the same clock edge that first caught the new tick level.
    (* async_reg = "true" *) logic [1:0] tick_sync;
    (* async_reg = "true" *) logic [1:0] dir_sync;
    logic tick_last;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            tick_sync <= '0;
            dir_sync  <= '0;
            tick_last <= 1'b0;
        end else begin
            tick_sync <= {tick_sync[0], tick};
            dir_sync  <= {dir_sync[0], dir};
            tick_last <= tick_sync[1];
        end
    end

    logic decision, decision_dir;
    assign decision     = tick_sync[1] ^ tick_last;
    assign decision_dir = dir_sync[1];

    // State and counters
    state_t state, state_next;
    gear_t  gear, gear_next;
    logic [PRESET_BITS-1:0]   preset_count, preset_count_next;
    logic [IDLE_BITS-1:0]     idle_count, idle_count_next;
    logic [SETTLE_BITS-1:0]   settle_count, settle_count_next;
    logic [REVERSAL_BITS-1:0] reversal_count, reversal_count_next;
    logic reference, reference_next;
    logic reference_valid, reference_valid_next;

    logic reversal, timeout;
    assign reversal = decision && reference_valid && settle_count == 0
                      && decision_dir != reference;

    always_comb begin
        case (state)
            ACQUIRE: timeout = idle_count == ACQUIRE_LAST;
            TRACK:   timeout = idle_count == TRACK_LAST;
            default: timeout = idle_count == LOCKED_LAST;
        endcase
    end

    always_comb begin
        state_next           = state;
        gear_next            = gear;
        preset_count_next    = preset_count;
        idle_count_next      = idle_count;
        settle_count_next    = settle_count;
        reversal_count_next  = reversal_count;
        reference_next       = reference;
        reference_valid_next = reference_valid;

        // Reference dir
        // Ignored decisions still update the reference, so the first counted decision
        // after a gear change is compared with the last ignored one.
        if (decision && state != PRESET) begin
            reference_next       = decision_dir;
            reference_valid_next = 1'b1;
            if (settle_count != 0)
                settle_count_next = settle_count - 1'b1;
        end

        case (state)
            PRESET: begin
                if (preset_count == PRESET_LAST) begin
                    state_next           = ACQUIRE;
                    idle_count_next      = '0;
                    settle_count_next    = '0;
                    reversal_count_next  = '0;
                    reference_valid_next = 1'b0;
                end else begin
                    preset_count_next = preset_count + 1'b1;
                end
            end

            ACQUIRE: begin
                if (reversal) begin
                    idle_count_next   = '0;
                    settle_count_next = SETTLE_START;
                    if (gear == GEAR_64) begin
                        gear_next = GEAR_8;
                    end else begin
                        gear_next  = GEAR_1;
                        state_next = TRACK;
                    end
                end else if (decision) begin
                    idle_count_next = idle_count + 1'b1;
                end
            end

            TRACK: begin
                if (reversal) begin
                    idle_count_next = '0;
                    if (reversal_count == REVERSAL_LAST)
                        state_next = LOCKED;
                    else
                        reversal_count_next = reversal_count + 1'b1;
                end else if (decision) begin
                    idle_count_next = idle_count + 1'b1;
                end
            end

            LOCKED: begin
                if (reversal)
                    idle_count_next = '0;
                else if (decision)
                    idle_count_next = idle_count + 1'b1;
            end

            default: state_next = PRESET;
        endcase

        // Loss of lock
        if (state != PRESET && decision && !reversal && timeout) begin
            state_next        = PRESET;
            gear_next         = GEAR_64;
            preset_count_next = '0;
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state           <= PRESET;
            gear            <= GEAR_64;
            preset_count    <= '0;
            idle_count      <= '0;
            settle_count    <= '0;
            reversal_count  <= '0;
            reference       <= 1'b0;
            reference_valid <= 1'b0;
        end else begin
            state           <= state_next;
            gear            <= gear_next;
            preset_count    <= preset_count_next;
            idle_count      <= idle_count_next;
            settle_count    <= settle_count_next;
            reversal_count  <= reversal_count_next;
            reference       <= reference_next;
            reference_valid <= reference_valid_next;
        end
    end

    // Registered outputs
    // The pump and the preset switch are driven straight from flops to keep glitches
    // off the analog side.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            preset <= 1'b1;
            cp_en  <= 1'b0;
            gear64 <= 1'b1;
            gear8  <= 1'b0;
            gear1  <= 1'b0;
            locked <= 1'b0;
        end else begin
            preset <= state_next == PRESET;
            cp_en  <= state_next != PRESET;
            gear64 <= gear_next == GEAR_64;
            gear8  <= gear_next == GEAR_8;
            gear1  <= gear_next == GEAR_1;
            locked <= state_next == LOCKED;
        end
    end

endmodule
