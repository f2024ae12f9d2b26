# ==============================================================================
# Makefile   BEDSA build from sources
# ==============================================================================

PDK_ROOT   ?= /opt/pdk
PDK        ?= ihp-sg13g2
XSCHEMRC   := xschemrc
BUILD      := build
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))

export PDK_ROOT PDK

.PHONY: all netlists logic phases clean

all: netlists logic phases layout flow

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------
# xschem exits 1 without a netlist when HOME has no .xschem folder, and when
# many instances start in one second, so each run gets its own undo store.
# Its exit code is not reliable on its own (some good schematics give 10), so
# the netlist is judged by its closing line instead.

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $(notdir $@) $(notdir $<) >/dev/null || true
	@grep -q '^\*\*\.ends' $@ || { echo "no netlist from $<" >&2; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
# Icarus image for ngspice's d_cosim (simulation="ivlng"). The bridge takes
# the first top-level module, so bedsa_logic is named as the only root.

LOGIC_SOURCES := logic/bedsa_encoder.sv logic/bedsa_sequencer.sv logic/bedsa_logic.sv

logic: $(BUILD)/logic/bedsa_logic.vvp

$(BUILD)/logic/bedsa_logic.vvp: $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s bedsa_logic -o $@ $(LOGIC_SOURCES)

# ------------------------------------------------------------------------------
# Routed logic
# ------------------------------------------------------------------------------
# The kit's OpenROAD flow places and routes the logic, times it at the slow and
# fast corners and writes the power report that the staircase's power figure
# reads, and the clock-to-output report from which the staircase sets the
# co-simulation's output delays. flow.py only brings build/flow up to date.

FLOW_SOURCES := $(LOGIC_SOURCES) $(wildcard flow/*) benches/logic_workload_tb.sv

.PHONY: flow

flow: $(BUILD)/flow/reports/power_typ.rpt

$(BUILD)/flow/reports/power_typ.rpt: $(FLOW_SOURCES)
	python3 flow/flow.py build

# ------------------------------------------------------------------------------
# Bench phases
# ------------------------------------------------------------------------------
# The block benches take their switch controls from the sequencer itself.

PHASES := $(BUILD)/phases/bedsa_phases.spice

phases: $(PHASES)

$(PHASES): benches/phases.py benches/phases_tb.sv logic/bedsa_sequencer.sv
	python3 benches/phases.py $@

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# The MDAC core is drawn by one Magic script. The GDS stays in build/; the PNG in
# doc/ is made from it by layout/render.py. Magic writes no EXTBlock over rppd,
# so layout/extblock.py adds it before any check reads the GDS.
#
# The core's LVS netlist is its SPICE subcircuit with the leaf netlists, both
# without their estimated wire loads, so the connectivity stays in
# spice/bedsa_mdac.spice and is not drawn a second time as a schematic.

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CORE_LEAVES := caparray ota bootsw boost bsw nsw
CORE_LEAF_NETLISTS := $(patsubst %,$(BUILD)/xschem/bedsa_%.spice,$(CORE_LEAVES))

.PHONY: layout layout-png

layout: $(BUILD)/layout/bedsa_mdac.gds $(BUILD)/layout/bedsa_mdac.spice

$(BUILD)/layout/bedsa_mdac.gds: layout/bedsa_mdac.tcl layout/extblock.py
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bedsa_mdac.tcl </dev/null
	@test -s $@ || { echo "no GDS from layout/bedsa_mdac.tcl" >&2; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

$(BUILD)/layout/bedsa_mdac.spice: spice/bedsa_mdac.spice $(CORE_LEAF_NETLISTS)
	@mkdir -p $(@D)
	{ for leaf in $(CORE_LEAF_NETLISTS); do \
	      grep -v -e ' cparasitic ' -e '^\.end$$' $$leaf | sed 's/^\*\*\.\(subckt\|ends\)/.\1/'; \
	  done; \
	  grep -v '^xcw' spice/bedsa_mdac.spice; } > $@
	@grep -q '^\.ends bedsa_mdac' $@ || { echo "no core subcircuit in $@" >&2; rm -f $@; exit 1; }

layout-png: $(BUILD)/layout/bedsa_mdac.gds
	GDS=$< PNG=doc/mdac_layout.png WIDTH=1600 HEIGHT=520 klayout -zz -r layout/render.py

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------
# Switch on-resistance at the slow corners, the power-up run at ss_cold and
# ff_cold, and each block's shortest bench at the corner crossings. None has a
# row; their figures are recorded in doc/.

EXTRA     := signoff/extra/bedsa_extra.toml
CROSSINGS := ff_hot_low ss_cold_bcs ff_cold_wcs
CROSSING_BENCHES := bias_startup comparator settling mdac_loop

.PHONY: ron powerup crossings

ron: all
	for corner in ss_cold ss_hot; do \
	    signoff sim $(EXTRA) ron --corner $$corner || exit 1; \
	done

powerup: all
	for corner in ss_cold ff_cold; do \
	    signoff sim $(EXTRA) powerup --corner $$corner || exit 1; \
	done

crossings: all
	for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSINGS); do \
	        signoff sim $(EXTRA) $$bench --corner $$corner --samples 0 || exit 1; \
	    done; \
	done

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
# signoff prints the pending list with its verdict, and only SIGNOFF PASS is a
# sign-off.

# The main job: the whole converter on transistors converts the 96-step
# staircase at tt, gain 4, and prints its codes and figures.

.PHONY: convert

convert: all
	signoff sim signoff/bedsa.toml staircase --corner tt --at gain=4 --out $(BUILD)/signoff/convert

CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: test pytest signoff

test: all pytest signoff

pytest:
	python3 -m pytest -q tests

# The configurations run side by side, since the drawn core's benches are short
# beside the converter's staircases. Each log is printed whole once both end.
signoff: all
	@mkdir -p $(BUILD)/logs
	@for config in $(SIGNOFF_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > $(BUILD)/logs/$$name.log 2>&1; echo $$? > $(BUILD)/logs/$$name.rc ) & \
	done; wait
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    cat $(BUILD)/logs/$$name.log; \
	    [ "$$(cat $(BUILD)/logs/$$name.rc)" = 0 ] || status=1; \
	done; exit $$status
