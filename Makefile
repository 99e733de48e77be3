CONFIG := signoff/zanscr.toml
JOBS ?= $(shell nproc)
PDK_ROOT ?= /opt/pdk
DEVICES := build/gds/devices

.PHONY: all dc tables loop layout test pytest signoff pending clean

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
	cd $(DEVICES) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc devices.tcl > magic.log
	python3 layout/zanscr_core.py --devices $(DEVICES) --out build/gds/zanscr_core.gds

pytest: tables loop
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
