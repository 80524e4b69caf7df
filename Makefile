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
GENERATED  := $(BUILD)/spice/bpf_pair.spice $(BUILD)/spice/bpf265_core.spice $(BUILD)/spice/bpf_nodes.spice

.PHONY: all build netlists rtl spice response test pytest signoff sweep-trim clean
.DELETE_ON_ERROR:

all: build response

build: netlists rtl spice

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

$(GENERATED) &: spice/gen_core.py synth/design.json
	@mkdir -p $(BUILD)/spice
	$(PYTHON) spice/gen_core.py --out $(BUILD)/spice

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
	@for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim signoff/bpf265.toml ac --corner $$corner --samples 0 -j 4 \
	    --at trim_code=$(TRIM_CODES) --out $(BUILD)/sweep/$$corner >$(BUILD)/sweep-$$corner.log || exit 1; \
	  cp $(BUILD)/sweep/$$corner/spec/values.csv doc/results/trim_sweep_$$corner.csv; \
	done

clean:
	rm -rf $(BUILD)
