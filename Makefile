CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STUDIES := studies/crossings.toml
JOBS ?= $(shell nproc)
PDK_ROOT ?= /opt/pdk
DEVICES := build/gds/devices
CROSSINGS := ss_cold,ff_hot_low,ss_cold_rc_low,ss_hot_rc_low,ff_cold_rc_high,ff_hot_rc_high
BLOCK_BENCHES := loop1 trim ota1 loop2 loop3 dac_rz comparator comparator_offset clockgen vfs bias

.PHONY: all setup dc spectrum tables loop layout layout-png test pytest signoff pending crossings convergence plots clean model

# the main job: the whole modulator at +300 nA and the model's spectrum, at the typical corner
all: dc spectrum

# Python packages, and the logic simulators where the machine has none; the analog tools, the kit,
# the flow and signoff come with the design machines
setup:
	python3 -m pip install -q -r requirements.txt
	@missing=""; for tool in verilator iverilog; do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then apt-get update -q && apt-get install -y -q $$missing; fi
	@for tool in ngspice magic netgen klayout yosys openroad signoff; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH" >&2; exit 1; }; done
	@[ -d "$(PDK_ROOT)/sky130A" ] || { echo "setup: the sky130A kit is not under PDK_ROOT" >&2; exit 1; }
	@[ -f "$${FLOW_HOME:-/nonexistent}/Makefile" ] || { echo "setup: FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }

tables:
	python3 design/gmid.py

loop:
	python3 design/loop.py --json build/loop.json

dc: setup layout model
	signoff sim signoff/zanscr.toml dc --corner tt --out build/signoff/dc_tt | grep -E '^dc tt:|^row (dc_density_tt|power|model_agreement)\b'

spectrum: setup layout model
	signoff sim signoff/zanscr.toml model --corner tt --out build/signoff/model_tt | grep -E '^model tt:|^row (sndr|dynamic_range)\b'
	@echo "spectrum: build/signoff/model_tt/spec/model/tt/spectrum.txt"

# the kit's Magic generators draw the device cells, then the script places and wires them
layout:
	python3 layout/zanscr_core.py --devices $(DEVICES) --script
	cd $(DEVICES) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc devices.tcl > magic.log 2>&1
	python3 layout/zanscr_core.py --devices $(DEVICES) --out build/gds/zanscr_core.gds

layout-png: layout
	klayout -zz -r layout/render.py -rd gds=build/gds/zanscr_core.gds -rd png=doc/zanscr_core_layout.png \
		-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# the real-number model, one binary for every corner
MODEL := build/model/zanscr_model
MODEL_SOURCES := model/zanscr_model.sv model/zanscr_model_tb.sv rtl/zanscr_counter.sv

model: $(MODEL)

# Each build has its own folder and ends in a rename, so that two makes building it at once never
# leave a half-written binary.
$(MODEL): $(MODEL_SOURCES)
	@mkdir -p build/model
	@work=$$(mktemp -d build/model/build.XXXXXX) && \
	verilator --binary -O2 -CFLAGS -O2 --timescale 1ns/1ps --top-module zanscr_model_tb -Mdir $$work -o zanscr_model $(MODEL_SOURCES) > $$work.log 2>&1 \
	  || { cat $$work.log; rm -rf $$work $$work.log; exit 1; }; \
	mv $$work/zanscr_model $@ && rm -rf $$work $$work.log

pytest: tables loop model
	python3 -m pytest -q tests

# every configuration in signoff/, whole; a failure in one still runs the others
signoff: layout model
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# the tests run beside the sign-off, whose last runs leave cores free; their log follows its report
test: layout model
	@mkdir -p build; $(MAKE) --no-print-directory pytest > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$tests; tested=$$?; echo "== make pytest"; cat build/pytest.log; \
	[ $$tested -eq 0 ] || { status=1; echo "make pytest failed (exit $$tested)"; }; \
	$(MAKE) --no-print-directory pending; exit $$status

# outside CI: each block's bench and the whole modulator at the crossings of the specification's ranges
crossings: layout model
	mkdir -p build
	signoff sim $(STUDIES) $(BLOCK_BENCHES) --corner $(CROSSINGS) --samples 2 -j $(JOBS) --out build/crossings/blocks | tee build/crossings.log
	signoff sim $(STUDIES) dc --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/dc | tee -a build/crossings.log

# outside CI: step halving, one clock more and the tester's deck, for the charge-per-clock deck at ff and ss,
# 1.7 V, 0 C; the whole-modulator deck with its step halved and quartered, at tt and ss_cold; and the
# block transient decks with their steps halved
convergence: layout model
	mkdir -p build
	signoff sim $(STUDIES) converge --corner ss_cold,ff_cold_low -j 2 --out build/convergence | tee build/convergence.log
	signoff sim $(STUDIES) converge_dc --corner tt,ss_cold -j 2 --out build/convergence_dc | tee -a build/convergence.log
	signoff sim $(STUDIES) converge_blocks --corner tt,ss_cold,ff_hot -j 3 --out build/convergence_blocks | tee -a build/convergence.log

# the datasheet's plots, from the last make test
plots:
	python3 doc/plots.py --run build/signoff/zanscr --out doc

clean:
	rm -rf build
