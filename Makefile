CELLS := bias vtoi mirror_p idac mirror_n rgc hbridge
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQUENCERS := $(addprefix build/seq_,$(addsuffix .vvp,pulse awake small_cdl anodic period report lead0 dac))
PYTHON ?= python3
JOBS ?= $(shell nproc)
CROSSINGS := ss_hot_low ff_hot_low ff_cold_low ss_cold_low_rc ff_hot_high_rc
CROSSING_BENCHES := pulse_small_cdl rgc_loop opamp_loop linearity dac_linearity droop supply rise compliance overdrive recovery

.PHONY: all build netlist rtl osdi pulse pulse-lead0 period-power-plain plots residual block-current test pytest signoff crossings clean sequencer flow

all: pulse

build: netlist rtl osdi layout lvs-netlist

netlist: $(NETLISTS)

rtl: $(SEQUENCERS)

# xschem needs its user folder, which an empty HOME lacks
# a leaf's netlist also holds the subcells that its symbols name
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

osdi: build/prastim.osdi

build/prastim.osdi: model/prastim.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# the sequencer's clock gate is the kit's cell, simulated with the kit's functional model
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CELL_SOURCES := -DFUNCTIONAL -DUNIT_DELAY= $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

# the co-simulated sequencer with its timing pins tied, one image for each setting the benches use
build/seq_awake.vvp: SEQUENCER_PARAMETERS := -P seq_bench.SLEEP=0
build/seq_small_cdl.vvp: SEQUENCER_PARAMETERS := -P seq_bench.SHORT_WIDTH=300
build/seq_anodic.vvp: SEQUENCER_PARAMETERS := -P seq_bench.ANODIC_FIRST=1 -P seq_bench.SHORT_WIDTH=100
build/seq_period.vvp: SEQUENCER_PARAMETERS := -P seq_bench.SHORT_WIDTH=1500
build/seq_lead0.vvp: SEQUENCER_PARAMETERS := -P seq_bench.WAKE_LEAD=0

build/seq_%.vvp: rtl/prastim_sequencer.sv benches/seq_bench.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s seq_bench $(SEQUENCER_PARAMETERS) -o $@ $^ $(CELL_SOURCES)

# two sequencers on one clock for the compliance report, one for each channel's flag
build/seq_report.vvp: rtl/prastim_sequencer.sv benches/seq_report.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s seq_report_bench -o $@ $^ $(CELL_SOURCES)

# the DAC pulse benches' sequencer, with the DAC selected at code 125 (50 uA)
build/seq_dac.vvp: rtl/prastim_sequencer.sv benches/seq_dac_bench.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s seq_dac_bench -P seq_dac_bench.DAC_SELECT=1 -P seq_dac_bench.AMPLITUDE=125 \
	    -o $@ $^ $(CELL_SOURCES)

pulse: build
	signoff sim -j $(JOBS) --samples 0 --out build/pulse_tt signoff/prastim.toml pulse --corner tt
	PYTHONPATH=. $(PYTHON) scripts/plot_pulse.py build/pulse_tt/spec/pulse/tt/pulse.dat doc/img/pulse_tt.png

# datasheet plots of the compliance, linearity, supply step and DAC linearity benches at the three corners
PLOTS := compliance linearity supply_step dac_linearity

plots: build
	signoff sim -j $(JOBS) --out build/plots signoff/prastim.toml $(PLOTS) --corner tt,ss_cold,ff_hot
	@for plot in $(PLOTS); do \
	    echo "plot $$plot"; \
	    PYTHONPATH=. $(PYTHON) scripts/plot_datasheet.py $$plot build/plots/spec doc/img/$$plot.png || exit 1; \
	done

# a thousand pulses of the model fitted at tt, without and with a recovery window, plotted into doc/img/residual.png
residual: build
	signoff sim -j 1 --samples 0 --out build/model_tt signoff/prastim.toml model --corner tt
	PYTHONPATH=. $(PYTHON) -m model.residual build/model_tt/spec/model/tt doc/img/residual.png

# the pulse with wake_lead 0, whose lead the sequencer stretches to its 20-clock minimum, at tt, outside CI
pulse-lead0: build
	signoff sim -j 1 --out build/pulse_lead0 benches/characterisation.toml pulse_lead0 --corner tt

# the period's power without a recovery window, at tt, outside CI
period-power-plain: build
	signoff sim -j 1 --out build/period_power_plain benches/characterisation.toml period_power_plain --corner tt

# supply current of each block asleep and in a 50 uA phase, on the schematics at tt, outside CI
block-current: build
	signoff sim -j 1 --out build/block_current benches/characterisation.toml block_current --corner tt --schematic

pytest:
	$(PYTHON) -m pytest -q tests

# sequencer testbench and reset test, then the stock flow on the sequencer
sequencer:
	scripts/sequencer.sh

flow:
	flow/run.sh

signoff: build
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "signoff run $$config"; \
	    signoff run -j $(JOBS) $$config || exit 1; \
	done

test: build pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# each block's short benches once at the crossings of the specification's ranges, outside CI
crossings: build
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done | \
	    xargs -P $(JOBS) -n 2 sh -c 'signoff sim -j 1 --samples 0 --out build/crossings/$$0/$$1 benches/crossings.toml $$0 \
	        --corner $$1 > build/crossings/$$0.$$1.log 2>&1; echo "$$0 $$1: exit $$?"'
	@grep -h '^row ' build/crossings/*.log | sort

clean:
	rm -rf build

# layout of the output core: a Magic script per block, and layout/core.tcl that places and wires them
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := core mirror_n rgc level_shifter bridge_gate bridge_driver short_delay well_select hbridge
LAYOUTS := $(LAYOUT_CELLS:%=build/layout/%.gds)

.PHONY: layout lvs-netlist layout-png

layout: $(LAYOUTS)

# magic exits cleanly after a script error, so the output is checked instead
$(LAYOUTS) &: $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout/magic.log 2>&1
	@for gds in $(LAYOUTS); do test -s $$gds || { echo "$$gds not written, see build/layout/magic.log"; exit 1; }; done

lvs-netlist: build/lvs/core.spice

# leaf netlists joined as in spice/core.spice, without the estimated wire loads
build/lvs/core.spice: spice/core.spice build/xschem/mirror_n.spice build/xschem/rgc.spice build/xschem/hbridge.spice
	@mkdir -p $(@D)
	cat build/xschem/mirror_n.spice build/xschem/rgc.spice build/xschem/hbridge.spice >$@
	sed -n '/^\.subckt core /,/^\.ends/p' spice/core.spice | grep -v -i -e '^cwire_' -e '^\* estimated' -e '^$$' >>$@

# picture of the drawn core for the README
layout-png: build/layout/core.gds
	GDS=build/layout/core.gds PNG=doc/img/core_layout.png klayout -zz -r scripts/plot_layout.py
