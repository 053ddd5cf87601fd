PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/thessa.toml
CORNERS = tt,slow,fast
CROSSINGS = ss_cold,ff_hot_low,ff_wcs,ss_bcs

.PHONY: all typical check test signoff pending robust timing budget crossings clean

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

# clock generator and 16 modulator cycles at the benches' own tolerances
robust:
	$(SIGNOFF) sim $(CONFIG) clockgen timing --corner $(CORNERS) -j 6 --out build/robust

timing:
	@for corner in tt slow; do \
	    /usr/bin/time -f "timing $$corner: %U s of CPU for the ramp and 16 cycles" \
	        $(SIGNOFF) sim $(CONFIG) timing --corner $$corner --out build/timing/$$corner || exit 1; \
	done

# offset at tt with mismatch on one block at a time
budget:
	$(PYTHON) -m thessa.budget --config $(CONFIG) --corner tt --samples 3

crossings:
	$(SIGNOFF) sim benches/crossings.toml ota_ac cmfb noise clockgen timing --corner $(CROSSINGS) -j 6 --out build/crossings
	@cat build/crossings/spec/table.md

clean:
	rm -rf build
