PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/thessa.toml

.PHONY: all typical check test signoff pending timing clean

all: typical

typical:
	$(SIGNOFF) sim $(CONFIG) tran_dc --corner tt
	@cat build/signoff/thessa.sim.tran_dc/spec/table.md

check: test
	$(SIGNOFF) run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

timing:
	@for corner in tt slow; do \
	    /usr/bin/time -f "timing $$corner: %U s of CPU for the ramp and 16 cycles" \
	        $(SIGNOFF) sim $(CONFIG) timing --corner $$corner || exit 1; \
	done

clean:
	rm -rf build
