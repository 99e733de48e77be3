CONFIG := signoff/zanscr.toml
CONFIGS := signoff/zanscr.toml signoff/zanscr_core.toml
JOBS ?= $(shell nproc)
PDK_ROOT ?= /opt/pdk
DEVICES := build/gds/devices

.PHONY: all dc tables loop layout layout-png test pytest signoff pending clean

all: dc

tables:
	python3 design/gmid.py

loop:
	python3 design/loop.py --json build/loop.json

dc:
	signoff sim $(CONFIG) dc --corner tt --out build/signoff/dc_tt | grep -E '^dc tt:|^row (dc_density_tt|power)\b'

# the kit's Magic generators draw the device cells, then the script places and wires them
layout:
	python3 layout/zanscr_core.py --devices $(DEVICES) --script
	cd $(DEVICES) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc devices.tcl > magic.log 2>&1
	python3 layout/zanscr_core.py --devices $(DEVICES) --out build/gds/zanscr_core.gds

layout-png: layout
	klayout -zz -r layout/render.py -rd gds=build/gds/zanscr_core.gds -rd png=doc/zanscr_core_layout.png \
		-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

pytest: tables loop
	python3 -m pytest -q tests

signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
