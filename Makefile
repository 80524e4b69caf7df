# ==============================================================================
# Makefile : builds, simulates and tests the bpf265 macro
# ==============================================================================

SHELL      := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT   ?= /opt/pdk
PDK        := ihp-sg13g2
export PDK_ROOT PDK

PYTHON     ?= python3
SIGNOFF    ?= signoff
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD      := build
NETDIR     := $(BUILD)/netlist
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(addprefix $(NETDIR)/,$(addsuffix .spice,$(LEAVES)))
RTL        := rtl/bpf_seq.sv rtl/bpf_seq_cosim.sv
SEQ_VVP    := $(BUILD)/rtl/bpf_seq.vvp
GENERATED  := $(BUILD)/spice/bpf_pair.spice $(BUILD)/spice/bpf265_core.spice $(BUILD)/spice/bpf_nodes.spice $(BUILD)/spice/bpf_codes.spice

.PHONY: all build netlists rtl spice response test pytest signoff sweep-trim crossings unit-table unit-runs clean
.DELETE_ON_ERROR:

all: build response

build: netlists rtl spice layout pex

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem can exit non-zero with a good netlist written, so the netlist itself is judged.
$(NETDIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	@rm -f $@
	@xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(NETDIR) $< >$(NETDIR)/$*.log 2>&1 || true
	@grep -qi '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(NETDIR)/$*.log)"; rm -f $@; exit 1; }
	@grep -qiE '^x?[mcr]' $@ || { echo "netlist $@ holds no devices"; rm -f $@; exit 1; }
	@echo "netlist  $@"

# ------------------------------------------------------------------------------
# Sequencer for d_cosim
# ------------------------------------------------------------------------------

rtl: $(SEQ_VVP)

$(SEQ_VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

# ------------------------------------------------------------------------------
# Generated SPICE levels, rebuilt beside the committed copies
# ------------------------------------------------------------------------------

spice: $(GENERATED)

$(GENERATED) &: spice/gen_core.py synth/network.py synth/design.json synth/pair_loads.toml
	@mkdir -p $(BUILD)/spice
	$(PYTHON) spice/gen_core.py --out $(BUILD)/spice

# ------------------------------------------------------------------------------
# Layout of bpf_pair: Magic and the kit's device generators (layout/*.tcl)
# ------------------------------------------------------------------------------
# The drawing takes its instances and nets from the generated pair netlist and its
# device sizes from the leaf netlists. The LVS schematic is the pair as drawn (no
# estimated wire loads) with the leaves' subcircuits, their cparasitic loads left
# out too: the extraction stands for all wiring.

MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR   := $(BUILD)/layout
PAIR_GDS     := $(LAYOUT_DIR)/bpf_pair.gds
PAIR_LVS     := $(LAYOUT_DIR)/bpf_pair.lvs.spice
PAIR_DRAWN   := $(BUILD)/spice/bpf_pair_drawn.spice
PAIR_LEAVES  := bpf_gm bpf_gmh bpf_cmfb bpf_cap bpf_capf bpf_clamp

PAIR_PEX     := $(LAYOUT_DIR)/bpf_pair.pex.spice

# The bank units drawn for the pair also serve resonator 3 and C23 outside it:
# signoff/bpf265.toml lists them by their layout, so every filter bench runs
# them from their extraction, as it runs the pair.
UNITS        := bpf_cap bpf_capf
UNIT_LVS     := $(addprefix $(LAYOUT_DIR)/,$(addsuffix .lvs.spice,$(UNITS)))
UNIT_PEX     := $(addprefix $(LAYOUT_DIR)/,$(addsuffix .pex.spice,$(UNITS)))

.PHONY: layout pex layout-plot
layout: $(PAIR_GDS) $(PAIR_LVS) $(UNIT_LVS)
pex: $(PAIR_PEX) $(UNIT_PEX)

# The picture in doc/plots, made by KLayout's Python module
PYTHON_EXE ?= $(PYTHON)
layout-plot: $(PAIR_GDS)
	$(PYTHON_EXE) scripts/plot_layout.py $(PAIR_GDS) --out doc/plots/bpf_pair_layout.png

$(PAIR_GDS): layout/bpf_pair.tcl layout/lib.tcl layout/cap.tcl layout/gm.tcl layout/col.tcl $(BUILD)/spice/bpf_pair.spice $(NETLISTS)
	@mkdir -p $(LAYOUT_DIR)
	@rm -rf $@ $(LAYOUT_DIR)/mag
	@BPF_PAIR=$(BUILD)/spice/bpf_pair.spice BPF_NETDIR=$(NETDIR) BPF_OUT=$(LAYOUT_DIR) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/bpf_pair.tcl >$(LAYOUT_DIR)/magic.log 2>&1 </dev/null || true
	@grep -q '^BPF_PAIR written' $(LAYOUT_DIR)/magic.log && test -s $@ || { echo "magic wrote no $@ (see $(LAYOUT_DIR)/magic.log)"; rm -f $@; exit 1; }
	@grep '^BPF_PAIR ' $(LAYOUT_DIR)/magic.log | head -1
	@echo "layout   $@"

$(PAIR_DRAWN): spice/gen_core.py synth/design.json
	@mkdir -p $(dir $@)
	$(PYTHON) spice/gen_core.py --drawn --out $(dir $@)

$(PAIR_LVS): $(PAIR_DRAWN) $(addprefix $(NETDIR)/,$(addsuffix .spice,$(PAIR_LEAVES)))
	@mkdir -p $(dir $@)
	@{ cat $(PAIR_DRAWN); for leaf in $(PAIR_LEAVES); do grep -viE 'cparasitic|^\.end$$' $(NETDIR)/$$leaf.spice; done; } >$@
	@echo "lvs      $@"

# A unit's LVS schematic leaves out its estimated wire loads, for which the
# extraction stands.
$(LAYOUT_DIR)/%.lvs.spice: $(NETDIR)/%.spice
	@mkdir -p $(dir $@)
	@grep -viE 'cparasitic|^\.end$$' $< >$@
	@echo "lvs      $@"

# signoff extract writes Magic's flat netlist only where the layout matches.
# The units are drawn with the pair, in its folder of Magic cells.
$(UNIT_PEX) &: $(PAIR_GDS) $(UNIT_LVS) scripts/pex_merge.py
	@rm -f $(UNIT_PEX) $(addprefix $(BUILD)/extracted/,$(addsuffix .spice,$(UNITS)))
	$(SIGNOFF) extract signoff/bpf265.toml $(UNITS) -D cap_pex= -D capf_pex=
	@for unit in $(UNITS); do \
	  $(PYTHON) scripts/pex_merge.py $(BUILD)/extracted/$$unit.spice --out $(LAYOUT_DIR)/$$unit.pex.spice || exit 1; \
	done

$(PAIR_PEX): $(PAIR_GDS) $(PAIR_LVS) scripts/pex_merge.py
	@rm -f $@ $(BUILD)/extracted/bpf_pair.spice
	$(SIGNOFF) extract signoff/bpf_pair.toml bpf_pair -D pex=
	$(PYTHON) scripts/pex_merge.py $(BUILD)/extracted/bpf_pair.spice --out $@

# ------------------------------------------------------------------------------
# Extracted loads of the drawn pair, back into the synthesis
# ------------------------------------------------------------------------------
# Each round extracts the drawn pair and its leaves alone, and composes the loads
# of the design that was drawn from them. Where the extraction moved by
# PAIR_WITHIN percent or more against the loads the design took, the design is
# placed again on the new loads, rebuilt and drawn again. The loads file is
# replaced only in a round that places the design, so that it stays the one
# synth/design.json names; a design kept over the new search is reported again
# on the new loads. Each corner's trim code comes with the design
# (spice/bpf_codes.spice), as the trim would set it. The codes are held near
# mid-range (PAIR_CODES), because a search free to choose them centres each
# corner at its lowest codes and leaves no trim below ss_cold.

PAIR_LOADS     := synth/pair_loads.toml
PAIR_EXTRACTED := $(BUILD)/extracted/bpf_pair.spice
PAIR_LEAF_DIR  := $(BUILD)/leaves
PAIR_ROUNDS    := 4
PAIR_WITHIN    := 5
PAIR_CODES     := 6,3,9
PAIR_SYNTH     := --half --jobs 4 --bench-codes $(PAIR_CODES)

.PHONY: pair-loads
pair-loads: build
	@for round in $$(seq 1 $(PAIR_ROUNDS)); do \
	  echo "== pair-loads round $$round"; \
	  rm -rf $(PAIR_LEAF_DIR); \
	  $(PYTHON) scripts/leaf_extract.py $(LAYOUT_DIR)/mag --out $(PAIR_LEAF_DIR) >$(BUILD)/leaves.log 2>&1 \
	    || { echo "leaf extraction failed, see $(BUILD)/leaves.log"; exit 1; }; \
	  $(PYTHON) scripts/pair_loads.py $(PAIR_EXTRACTED) --out $(BUILD)/pair_loads.toml --leaves $(PAIR_LEAF_DIR) \
	    --design synth/design.json --previous $(PAIR_LOADS) --within $(PAIR_WITHIN); \
	  status=$$?; \
	  if [ $$status -eq 0 ]; then echo "pair-loads: the design holds its loads (round $$round)"; exit 0; fi; \
	  [ $$status -eq 3 ] || exit 1; \
	  cp $(BUILD)/pair_loads.toml $(PAIR_LOADS); \
	  $(PYTHON) synth/bpf_synth.py $(PAIR_SYNTH) --replace --pair-loads $(PAIR_LOADS) \
	    >$(BUILD)/pair_loads_round$$round.log 2>&1 || { echo "synthesis failed, see $(BUILD)/pair_loads_round$$round.log"; exit 1; }; \
	  grep -E 'kept|^wrote|units moved' $(BUILD)/pair_loads_round$$round.log; \
	  if grep -q 'is kept' $(BUILD)/pair_loads_round$$round.log; then \
	    $(PYTHON) synth/bpf_synth.py $(PAIR_SYNTH) --design synth/design.json --pair-loads $(PAIR_LOADS) \
	      >>$(BUILD)/pair_loads_round$$round.log 2>&1 || exit 1; \
	  fi; \
	  $(MAKE) --no-print-directory build || exit 1; \
	  cp $(GENERATED) spice/; \
	done; \
	echo "pair-loads: the loads still move after $(PAIR_ROUNDS) rounds"; exit 1

# ------------------------------------------------------------------------------
# Main job: typical response and its plot
# ------------------------------------------------------------------------------

response: build
	$(SIGNOFF) sim signoff/bpf265.toml ac --corner tt --samples 0 | tee $(BUILD)/response_tt.txt
	$(PYTHON) scripts/plot_response.py $(BUILD)/signoff/bpf265.sim.ac --out $(BUILD)/response_tt.png

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: pytest signoff

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Longer sweeps, outside CI
# ------------------------------------------------------------------------------

# Every trim code at every corner; the results are committed, misses too.
TRIM_CODES := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15

sweep-trim: build
	@mkdir -p doc/results
	@revision=$$(git describe --always --dirty); \
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim signoff/bpf265.toml ac --corner $$corner --samples 0 -j 4 \
	    --at trim_code=$(TRIM_CODES) --out $(BUILD)/sweep/$$corner >$(BUILD)/sweep-$$corner.log 2>&1; \
	  status=$$?; \
	  grep -q "trim_code=" $(BUILD)/sweep-$$corner.log || { echo "sweep-trim: no runs at $$corner"; exit 1; }; \
	  { echo "# Generated by make sweep-trim, bench ac, drawn pair and bank units extracted, other cells from their schematics, at $$revision, exit status $$status"; \
	    grep -v '^Not a sign-off' $(BUILD)/sweep-$$corner.log; } >doc/results/trim_sweep_$$corner.txt; \
	done

# Each block's shortest bench at the crossings of the corner ranges. Every run
# is recorded, a failed one with its exit status.
CROSSINGS      := ss_cold_bcs ff_hot_low ff_hot_wcs
CROSS_BENCHES  := gm cmfb bias gmtrack buf clamp trim ac

crossings: build
	@mkdir -p doc/results $(BUILD)/crossings
	@out=doc/results/crossings.txt; revision=$$(git describe --always --dirty); \
	{ echo "# Generated by make crossings (sweeps/crossings.toml), drawn pair and bank units extracted, other cells from their schematics, at $$revision"; } >$$out; \
	for corner in $(CROSSINGS); do for bench in $(CROSS_BENCHES); do \
	  echo "## $$bench at $$corner" >>$$out; \
	  $(SIGNOFF) sim sweeps/crossings.toml $$bench --corner $$corner --samples 0 \
	    --out $(BUILD)/crossings/$$bench-$$corner >$(BUILD)/crossings/$$bench-$$corner.log 2>&1; \
	  status=$$?; grep -v '^Not a sign-off' $(BUILD)/crossings/$$bench-$$corner.log >>$$out; \
	  echo "exit status $$status" >>$$out; \
	done; done

# ------------------------------------------------------------------------------
# Corner figures of the cells for the synthesis
# ------------------------------------------------------------------------------

# One folder a run, at most two runs at once, the long trim runs first. signoff
# sim exits non-zero when a row misses, so a run counts as made when it left its
# log, and unit_table.py judges the figures.
UNIT_BENCHES := trim gm gmtrack buf clamp
UNIT_CORNERS := ss_cold tt ff_hot
UNIT_RUNS    := $(foreach bench,$(UNIT_BENCHES),$(foreach corner,$(UNIT_CORNERS),$(BUILD)/sim/$(bench)_$(corner).done))

UNIT_KEPT    := synth/unit_runs

# The logs, decks and cell netlists of the runs are kept beside the table they made.
unit-table: build
	$(MAKE) -j2 unit-runs
	rm -rf $(UNIT_KEPT)
	@for bench in $(UNIT_BENCHES); do for corner in $(UNIT_CORNERS); do \
	  run=$(BUILD)/sim/$${bench}_$$corner; kept=$(UNIT_KEPT)/$${bench}_$$corner; \
	  mkdir -p $$kept/spec/$$bench/$$corner; \
	  cp $$run/spec/$$bench/$$corner/run.log $$run/spec/$$bench/$$corner/run.sp $$kept/spec/$$bench/$$corner/; \
	  cp -r $$run/netlists $$kept/; \
	done; done
	$(PYTHON) scripts/unit_table.py --runs $(UNIT_KEPT) --out synth/unit_figures.toml

unit-runs: $(UNIT_RUNS)

# The stem is BENCH_CORNER, and no bench name holds an underscore.
.SECONDEXPANSION:
$(BUILD)/sim/%.done: benches/$$(firstword $$(subst _, ,$$*)).sp $(NETLISTS) $(GENERATED)
	@stem=$*; bench=$${stem%%_*}; corner=$${stem#*_}; \
	rm -rf $(BUILD)/sim/$$stem; mkdir -p $(BUILD)/sim; \
	echo "sim      $$bench at $$corner"; \
	$(SIGNOFF) sim signoff/bpf265.toml $$bench --corner $$corner --samples 0 --out $(BUILD)/sim/$$stem >$(BUILD)/sim/$$stem.txt 2>&1 || true; \
	test -s $(BUILD)/sim/$$stem/spec/$$bench/$$corner/run.log
	@touch $@

clean:
	rm -rf $(BUILD)
