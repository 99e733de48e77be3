CONFIG := signoff/zanscr.toml
JOBS ?= $(shell nproc)

.PHONY: all dc tables loop test pytest signoff pending clean

all: dc

tables:
	python3 design/gmid.py

loop:
	python3 design/loop.py --json build/loop.json

dc:
	signoff sim $(CONFIG) dc --corner tt --out build/signoff/dc_tt | grep -E '^dc tt:|^row (dc_density_tt|power)\b'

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
