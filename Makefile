CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STUDIES := studies/crossings.toml
JOBS ?= $(shell nproc)
PDK_ROOT ?= /opt/pdk
DEVICES := build/gds/devices
CROSSINGS := ss_cold,ff_hot_low,ss_cold_rc_low,ss_hot_rc_low,ff_cold_rc_high,ff_hot_rc_high
BLOCK_BENCHES := loop1 trim ota1 loop2 loop3 dac_rz comparator clockgen vfs bias

.PHONY: all dc tables loop layout layout-png test pytest signoff pending crossings convergence clean model

all: dc

tables:
	python3 design/gmid.py

loop:
	python3 design/loop.py --json build/loop.json

dc:
	signoff sim signoff/zanscr.toml dc --corner tt --out build/signoff/dc_tt | grep -E '^dc tt:|^row (dc_density_tt|power)\b'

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
MODEL_SOURCES := model/zanscr_model.sv model/zanscr_model_tb.sv

model: $(MODEL)

# Each build has its own folder and ends in a rename, because make test builds the model from the
# pytest and signoff steps at once.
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
test:
	@mkdir -p build; $(MAKE) --no-print-directory pytest > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$tests; tested=$$?; echo "== make pytest"; cat build/pytest.log; \
	[ $$tested -eq 0 ] || { status=1; echo "make pytest failed (exit $$tested)"; }; \
	$(MAKE) --no-print-directory pending; exit $$status

# outside CI: each block's bench and the whole modulator at the crossings of the specification's ranges
crossings:
	mkdir -p build
	signoff sim $(STUDIES) $(BLOCK_BENCHES) --corner $(CROSSINGS) --samples 2 -j $(JOBS) --out build/crossings/blocks | tee build/crossings.log
	signoff sim $(STUDIES) dc --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/dc | tee -a build/crossings.log

# outside CI: step halving, one clock more and the tester's deck, for the charge-per-clock deck at ff and ss, 1.7 V, 0 C
convergence:
	mkdir -p build
	signoff sim $(STUDIES) converge --corner ss_cold,ff_cold_low -j 2 --out build/convergence | tee build/convergence.log

clean:
	rm -rf build
