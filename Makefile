PYTHON ?= python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIG = signoff/thessa.toml
CORNERS = tt,slow,fast
CROSSINGS = ss_cold,ff_hot_low,ff_wcs,ss_bcs

.PHONY: all typical check test layout couplings signoff pending robust timing budget crossings decimator model model-mismatch montecarlo agreement plots clean

all: typical

typical: layout
	$(SIGNOFF) sim $(CONFIG) tran_dc --corner tt
	@cat build/signoff/thessa.sim.tran_dc/spec/table.md

check: test layout couplings
	$(SIGNOFF) run signoff/core.toml; core=$$?; \
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	$(MAKE) --no-print-directory pending; \
	[ $$core -eq 0 ] && [ $$status -eq 0 ]

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

test:
	$(PYTHON) -m pytest -q tests

# each extracted coupling of the core beside its mirror
couplings: layout
	$(SIGNOFF) extract $(CONFIG) ota cmfb chopper_ota chopper_in
	$(PYTHON) layout/couplings.py

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# offset with a second draw of mismatch at every corner; all nine runs must finish
robust: layout
	$(SIGNOFF) sim $(CONFIG) offset --corner $(CORNERS) --seed 2 --samples 3 -j 9 --out build/robust
	@cat build/robust/spec/table.md

# CPU time of the ramp, the reset and 16 sample periods, charged to the 16
timing: layout
	@mkdir -p build/timing
	@for corner in tt slow; do \
	    /usr/bin/time -o build/timing/$$corner.cpu -f "%U" \
	        $(SIGNOFF) sim $(CONFIG) timing --corner $$corner --out build/timing/$$corner >/dev/null || exit 1; \
	    awk -v corner=$$corner '{ printf "timing %s: %.1f s of CPU, %.2f s per cycle\n", corner, $$1, $$1/16 }' build/timing/$$corner.cpu; \
	done

# offset on the extracted core with mismatch on one block at a time, three
# blocks (nine runs) at once; BUDGET_BENCH=transfer takes the 32-cycle transfer run
BUDGET_CORNER ?= tt
BUDGET_BENCH ?= offset
budget: layout
	$(PYTHON) -m thessa.budget --config $(CONFIG) --corner $(BUDGET_CORNER) --bench $(BUDGET_BENCH) \
	    --samples 3 --parallel 3 --out build/budget_$(BUDGET_BENCH)_$(BUDGET_CORNER)

# model against transistors at +0.1 V at every corner, where CI runs tt alone
agreement: layout
	$(SIGNOFF) sim $(CONFIG) model_agree --corner $(CORNERS) -j 3 --out build/agreement
	@cat build/agreement/spec/table.md

crossings:
	$(SIGNOFF) sim benches/crossings.toml ota_ac cmfb noise clockgen timing --corner $(CROSSINGS) -j 6 --out build/crossings
	@cat build/crossings/spec/table.md

# cocotb bench and reset test of the sinc3 decimator
decimator:
	$(SIGNOFF) sim $(CONFIG) decimator reset --corner tt -j 2 --out build/decimator_sim

# the model's SNDR with its block runs, one corner a core
model: layout
	$(SIGNOFF) sim $(CONFIG) model_sndr --corner $(CORNERS) -j 3 --out build/model

# the same with the offset row's three mismatch samples at each corner
model-mismatch: layout
	$(SIGNOFF) sim $(CONFIG) model_sndr --corner $(CORNERS) --samples 3 -j 6 --out build/model_mismatch

# offset over 30 mismatch draws a corner from the transfer run, then the
# draws of `make robust` (--seed 2 numbers them 20001 to 20003), for --compare
montecarlo: layout
	$(SIGNOFF) sim $(CONFIG) transfer --corner $(CORNERS) --samples 30 -j 8 --out build/montecarlo; status=$$?; \
	$(PYTHON) -m thessa.montecarlo build/montecarlo --samples 30 --corners $(CORNERS) --status $$status --plot doc/montecarlo.png
	$(SIGNOFF) sim $(CONFIG) transfer --corner $(CORNERS) --seed 2 --samples 3 -j 8 --out build/montecarlo_robust; status=$$?; \
	$(PYTHON) -m thessa.montecarlo build/montecarlo_robust --seed 2 --samples 3 --corners $(CORNERS) --status $$status

# the datasheet's curves, from the runs of the last `make check` (RUNS=... for a clone's)
RUNS ?= build/signoff/thessa/spec
plots:
	$(PYTHON) -m thessa.plots $(RUNS) doc

clean:
	rm -rf build
