# Siewake build

export TMPDIR := /tmp

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CTRL_PORTS := clk pd hg en en_b byp mode mode_b

.DELETE_ON_ERROR:
.PHONY: all ctrl layout plots antenna venv tables test tt signoff crossings records

all: venv ctrl layout

# Sequencer
ctrl: build/ctrl/lna_ctrl.spice

build/ctrl/lna_ctrl.json: rtl/lna_ctrl.sv rtl/lna_ctrl.ys
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/yosys.log rtl/lna_ctrl.ys

build/ctrl/lna_ctrl.spice: build/ctrl/lna_ctrl.json rtl/to_spice.py
	$(PYTHON) rtl/to_spice.py $< $(CELL_SPICE) $@ --top lna_ctrl --ports $(CTRL_PORTS) \
		--origin "make ctrl from rtl/lna_ctrl.sv"

# Drawn blocks: lna_stage, cf_bank, bias_mirror and lna_buffer, with Magic's device generators
layout: venv
	$(VENV_PYTHON) layout/draw.py --out build/layout

# pictures of the drawn blocks for the docs, committed
DRAWN := lna_stage cf_bank bias_mirror lna_buffer

plots: layout
	for block in $(DRAWN); do \
		klayout -zz -r layout/plot.py -rd gds=build/layout/$$block.gds -rd png=doc/layout/$$block.png || exit 1; \
	done

# Magic's antenna check of every drawn block, which the sign-off's DRC leaves out
antenna: layout
	$(VENV_PYTHON) layout/antenna.py $(DRAWN)

# Python environment for the post scripts, the sizing tables and the tests
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV_PYTHON) -m pip install -q --upgrade pip
	$(VENV_PYTHON) -m pip install -q -r requirements.txt
	touch $@

# gm/ID tables of the kit's nfets at tt
tables: venv
	$(VENV_PYTHON) sizing/gmid.py --out sizing/tables

# tests of the measurement code and the model's equations
test: venv
	$(VENV)/bin/pytest -q tests

# figures at the typical corner, every bench
BENCHES := sp_hg sp_lp supply wake_hg wake_lp model logic flow

tt: venv ctrl layout
	for bench in $(BENCHES); do signoff sim signoff/siewake.toml $$bench --corner tt || exit 1; done

# the whole sign-off, as CI runs it
signoff: venv ctrl layout
	signoff run signoff/siewake.toml

# each block's shortest bench at the crossings of the specification's ranges,
# and the wake-up at the low end of iref, outside CI; the tables are committed
# with the commands that made them
CROSSINGS := sp_hg sp_lp supply

crossings: venv ctrl layout
	signoff sim benches/crossings.toml $(CROSSINGS) --samples 0 --out build/crossings
	signoff sim signoff/siewake.toml wake_hg wake_lp --corner ss_cold --at iref_bench=40u \
		--samples 0 --out build/crossings_iref
	{ echo "# Crossings of the specification's ranges"; echo; \
	  echo "Made by \`make crossings\` on $$(date -u +%Y-%m-%d), on the extracted core: lna_stage, cf_bank and"; \
	  echo "bias_mirror from their layouts, the buffer, the sequencer and the bench drivers from SPICE,"; \
	  echo "which is why signoff calls each row met on the schematic."; echo; \
	  echo "## Each block's shortest bench at the crossings"; echo; \
	  echo "\`signoff sim benches/crossings.toml $(CROSSINGS) --samples 0\`"; echo; \
	  cat build/crossings/spec/table.md; echo; \
	  echo "## Wake-up with 40 uA of iref at ss_cold"; echo; \
	  echo "\`signoff sim signoff/siewake.toml wake_hg wake_lp --corner ss_cold --at iref_bench=40u --samples 0\`"; echo; \
	  cat build/crossings_iref/spec/table.md; } > results/crossings.md

# the long records outside CI: the model at the corners and at the supply and
# temperature edges, C_F against the match, two tones on the transistors, the
# mode change while awake, pin capacitances and short pd pulses; writes
# results/records.md and the datasheet's plots in doc/plots, both committed
records: venv ctrl layout
	benches/records.sh
