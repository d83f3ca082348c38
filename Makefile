# ----------------------------------------------------------------------------
# Makefile    Builds netlists, sequencer and model of bethall
# ----------------------------------------------------------------------------

# Kit and flow where this machine keeps them, unless the shell says otherwise
PDK_ROOT  ?= /opt/pdk
PDK       ?= sky130A
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT PDK FLOW_HOME

ifeq ($(wildcard $(PDK_ROOT)/$(PDK)),)
$(error no $(PDK) kit in PDK_ROOT=$(PDK_ROOT), set PDK_ROOT to the folder that holds it)
endif

XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
SEQUENCER := build/sequencer/bethall_sequencer.vvp
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE      := bethall_bias bethall_preamp
LAYOUTS   := $(CORE:%=build/gds/%.gds)
EXTRACTED := $(CORE:%=build/extracted/%.spice)
MERGED    := $(CORE:%=build/merged/%.spice)

.PHONY: all setup netlists sequencer gds layout layout-png signoff test plots drift-schematic crossings clean

all: netlists sequencer layout

setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlists: $(NETLISTS)

sequencer: $(SEQUENCER)

# xschem exits 0 on some failures, so the netlist is checked for its subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(dir $@) -N $(notdir $@) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

$(SEQUENCER): rtl/bethall_sequencer.sv rtl/bethall_sequencer_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s bethall_sequencer_cosim $^

# The drawn core and the extracted netlists that the benches simulate
gds: $(LAYOUTS)

layout: $(MERGED)

# Magic exits 0 after a script error, so both GDS files are checked
$(LAYOUTS) &: layout/bethall_core.tcl
	@mkdir -p build/gds
	rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bethall_core.tcl < /dev/null > build/gds/magic.log 2>&1
	@for gds in $(LAYOUTS); do test -s $$gds || { echo "no $$gds, see build/gds/magic.log"; exit 1; }; done

# Magic's flat extraction, which fails when a cell does not match its schematic
$(EXTRACTED) &: $(LAYOUTS) $(CORE:%=build/netlist/%.spice)
	signoff extract signoff/core.toml $(CORE)

# Magic gives each finger its own device, which slows the transients threefold
build/merged/%.spice: build/extracted/%.spice tools/merge_fingers.py
	python3 tools/merge_fingers.py $< $@

layout-png: gds
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUTS) --output doc/figures/core_layout.png

# Every configuration in signoff/, where SIGNOFF FAIL fails the target
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: setup all
	status=0; \
	for config in $(sort $(CONFIGS)); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# Datasheet figures from the typical corner of the last whole sign-off run.
# The schematic drift curve comes from `make drift-schematic`, outside CI.
PLOT_RUNS := build/signoff/bethall/spec
SCHEMATIC_DRIFT := build/signoff/bethall.sim.drift_range/spec/drift_range/tt/drift_sweep.txt

plots: setup
	python3 tools/plots.py --drift $(PLOT_RUNS)/drift/tt/drift_sweep.txt \
		--drift-range $(PLOT_RUNS)/drift_range/tt/drift_sweep.txt \
		--drift-schematic $(SCHEMATIC_DRIFT) \
		--model-drift $(PLOT_RUNS)/model_drift/tt/model_drift.txt \
		--top $(PLOT_RUNS)/top/tt/top_codes.txt \
		--sndr $(PLOT_RUNS)/sndr/tt/sndr_spectrum.txt \
		--sndr-db $$(sed -n 's/^sndr_db = //p' $(PLOT_RUNS)/sndr/tt/command.log) \
		--transfer $(PLOT_RUNS)/sndr/tt/sndr_transfer.txt

drift-schematic: all
	signoff sim signoff/bethall.toml drift_range --corner tt --schematic --samples 0

# Crossing corners, outside CI: one bench at a time at every crossing corner,
# logged under build/crossings, nominal only (BENCHES=drift settle ... narrows the set)
CROSSINGS := $(shell awk -F' *= *' '/^name/ {gsub(/"/, "", $$2); n = $$2} /^vdd/ {v = $$2} /^temp/ {print n ":" v ":" $$2}' benches/crossings.toml)
BENCHES   ?= startup stability drift noise settle supply

# Each crossing is already at a supply and temperature end, so the rows'
# other ends (at = ...) are not run again there
crossings: all
	@mkdir -p build/crossings
	for bench in $(BENCHES); do \
		for entry in $(CROSSINGS); do \
			corner=$${entry%%:*}; rest=$${entry#*:}; vdd=$${rest%%:*}; temp=$${rest#*:}; \
			signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 --at vdd=$$vdd --at temp=$$temp \
				> build/crossings/$$bench.$$corner.log 2>&1 || echo "$$bench $$corner failed"; \
			grep -h "^$$bench $$corner" build/crossings/$$bench.$$corner.log; \
		done; \
	done

test: setup
	python3 -m pytest -q tests

# ----------------------------------------------------------------------------
# Sequencer logic and flow
# ----------------------------------------------------------------------------

# Icarus testbench and reset test, and the OpenROAD flow on sky130hd (about
# four minutes on two threads), each logged under build/
.PHONY: logic flow

logic:
	sh benches/logic.sh

flow:
	sh benches/flow.sh

clean:
	rm -rf build
