# Dead-time TDC build: netlists, logic, tests and sign-off

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := buf_starved buf_fixed arbiter replica_launch phase_detector charge_pump bias_mirror
NETLISTS := $(CELLS:%=build/cells/%.spice)
RTL := rtl/tdc_ctrl.sv rtl/tdc_sequencer.sv rtl/tdc_readout.sv
BENCH_RTL := benches/tdc_bench_top.sv benches/tdc_driver.sv
PYTHON ?= python3

.PHONY: all netlists rtl test signoff check clean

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

clean:
	rm -rf build
