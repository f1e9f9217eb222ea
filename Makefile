# Dead-time TDC build: netlists, logic, tests and sign-off

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := buf_starved buf_fixed arbiter replica_launch phase_detector charge_pump bias_mirror
NETLISTS := $(CELLS:%=build/cells/%.spice)
RTL := rtl/tdc_ctrl.sv rtl/tdc_sequencer.sv rtl/tdc_readout.sv
BENCH_RTL := benches/tdc_bench_top.sv benches/tdc_driver.sv
PYTHON ?= python3

.PHONY: all netlists rtl test signoff check clean crossings

all: netlists rtl

rtl: build/rtl/tdc_bench_top.vvp

build/rtl/tdc_bench_top.vvp: $(BENCH_RTL) $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and undo in memory when several run at once
build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $< > $@.log 2>&1
	@test -s $@ || { cat $@.log; echo "no netlist for $<"; exit 1; }

# plain ngspice include of every cell, for decks run by hand (xschem comments out the top .subckt)
build/sim/cells.inc: $(NETLISTS) spice/tdc_stage.spice spice/tdc_line.spice spice/tdc_core.spice
	@mkdir -p $(@D)
	sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\.end$$/d' $(NETLISTS) > $@
	cat spice/tdc_stage.spice spice/tdc_line.spice spice/tdc_core.spice >> $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/tdc.toml

check: test signoff

# shortest benches at the corner crossings, outside CI
CROSSINGS := ff_hot_low ss_cold_bcs ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES := tdc_noise tdc_bias_lag
crossings: all
	@mkdir -p build
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    signoff sim crossings/tdc_crossings.toml $$bench --corner $$corner | grep -E '^row|^tdc_' ; \
	done; done | tee build/crossings.log

clean:
	rm -rf build
