PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

BUILD := build
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlist rtl layout picture test convert crossings clean

all: netlist rtl layout

# LEAF NETLISTS
# xschem exits 1 without a netlist when HOME has no .xschem, and runs that start
# together can cut a netlist short unless undo is kept in memory.
netlist: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $*.spice $*.sch >$(abspath $(@D))/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is missing its subcircuit"; exit 1; }
	@grep -q '^\.ends' $@ || { echo "netlist of $* is cut short"; exit 1; }

clean:
	rm -rf $(BUILD)

# DRAWN MDAC CORE
# The drawn bootsw carries its wiring in the extraction, so its LVS netlist drops the
# estimated wire loads. Magic goes on after a Tcl error, so its log is checked.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/mdac_core.mag

$(BUILD)/layout/mdac_core.mag: layout/mdac_core.tcl $(BUILD)/xschem/bootsw.spice
	@rm -rf $(@D) && mkdir -p $(@D)
	grep -v cparasitic $(BUILD)/xschem/bootsw.spice >$(@D)/bootsw.spice
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/mdac_core.tcl) \
	  </dev/null >magic.log 2>&1
	@! grep -n "^Error\|error while\|invalid command" $(@D)/magic.log || { rm -f $@; exit 1; }
	@test -s $@ || { echo "mdac_core layout was not written"; exit 1; }

# LAYOUT PICTURE FOR THE DOCUMENTS
picture: layout
	signoff extract signoff/mdac_core.toml mdac_core
	klayout -zz -r layout/plot.py -rd gds=$(BUILD)/extracted/mdac_core.gds \
	  -rd png=doc/mdac_core_layout.png -rd width=1600

# SEQUENCER FOR THE COSIMULATION
rtl: $(BUILD)/rtl/seq_cosim.vvp

$(BUILD)/rtl/seq_cosim.vvp: rtl/kayshape_pkg.sv bench/seq_cosim.sv rtl/kayshape_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/kayshape_pkg.sv bench/seq_cosim.sv rtl/kayshape_seq.sv

# TESTS
test: all
	$(PYTHON) -m pytest -q tests

# CONVERSION AT THE TYPICAL CORNER
convert: all
	signoff sim signoff/kayshape.toml adc --corner tt

# CROSSED CORNERS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
CROSSED := ss_cold_high,ss_hot_low,ff_hot_low,ff_cold_high,ss_cold_rc_best,ff_hot_rc_worst
CROSSED_BENCHES := opamp_loop gmc_loop ifb_ratio comparator bias_start switch_ron mdac_gain adc_off

crossings: all
	signoff sim signoff/crossed/kayshape_crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0 \
	  -j 4 --out $(BUILD)/crossed
