PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: demo test pytest layout png signoff pending walltimes crossings wake-seeds release-seeds ramp-halving powerup trim stability-cells model-curves datasheet-plots clean

# the function bench at tt, its SD times
demo:
	@mkdir -p build
	@$(SIGNOFF) sim signoff/okalinksense.toml function --corner tt > build/demo.log 2>&1 || \
	  { cat build/demo.log; exit 1; }
	@tr ',' '\n' < build/demo.log | sed 's/^ *//; s/^function tt: //' | \
	  grep -E '^(assert_200_ns|deassert_silence_ns|assert_400_ns|deassert_held_ns|response_ns|sd_quiet_max_v)=' \
	  || { echo "demo: the function bench printed no SD times"; cat build/demo.log; exit 1; }

test: pytest layout signoff pending walltimes

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn core, never committed
layout:
	$(PYTHON) layout/core.py

png: layout
	$(PYTHON) layout/png.py

# every configuration; OPEN and PASS exit 0
signoff:
	@for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c || exit $$?; \
	done

pending:
	@echo "== signoff/pending (items not met or not built yet)"
	@cat signoff/pending

# wall time of each bench in the last sign-off
walltimes:
	@for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  $(PYTHON) tools/walltimes.py build/signoff/$$n/report.json || exit $$?; \
	done

# runs outside CI; their printed results are recorded in doc/outside-runs.md
OUTSIDE   := signoff/runs/outside.toml
CROSSINGS := ff_hot_1v62 ss_cold_rc_low ff_hot_rc_high
SHORTEST  := core comp dac dcsign headroom

crossings:
	@mkdir -p build/outside
	@for c in $(CROSSINGS); do for b in $(SHORTEST); do echo "$$b $$c"; done; done | \
	  xargs -P 4 -n 2 sh -c '$(SIGNOFF) sim $(OUTSIDE) $$0 --corner $$1 --samples 0 -j 1 \
	    --out build/outside/$$0-$$1 > build/outside/$$0-$$1.log 2>&1; \
	    grep -E "^$$0 |^row " build/outside/$$0-$$1.log || tail -3 build/outside/$$0-$$1.log'

wake-seeds:
	$(SIGNOFF) sim $(OUTSIDE) quiet --corner tt --samples 20 --seed 1 -j 2 --out build/outside/quiet

release-seeds:
	$(SIGNOFF) sim $(OUTSIDE) release --corner tt --samples 20 --seed 1 -j 4 --out build/outside/release

ramp-halving:
	$(SIGNOFF) sim $(OUTSIDE) threshold_halved --corner tt --samples 0 -j 1 --out build/outside/threshold_halved
	$(SIGNOFF) sim $(OUTSIDE) threshold --corner tt --samples 0 -j 1 --out build/outside/threshold

powerup:
	@for c in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim signoff/okalinksense.toml powerup --corner $$c --samples 0 -j 1 --out build/outside/powerup-$$c; \
	done

# production trim on the transistors: make trim CORNER=ss_cold SEED=3 (MODEL=params.json for the model)
trim:
	$(PYTHON) -m okalinksense.trim $(if $(MODEL),--model $(MODEL),--corner $(or $(CORNER),tt) $(if $(SEED),--seed $(SEED)))

# the stability bench's probed core copies, from the cells and the extracted core
stability-cells:
	$(SIGNOFF) extract signoff/okl_core.toml
	$(PYTHON) tools/stability_cells.py

# the model's curves at tt (model figures): threshold against code and rate, noise and chatter
model-curves:
	@mkdir -p build/model
	@$(SIGNOFF) sim signoff/okalinksense.toml model --corner tt --samples 0 -j 1 --out build/model/tt \
	  > build/model/tt.log 2>&1 || { cat build/model/tt.log; exit 1; }
	$(PYTHON) -m okalinksense.model build/model/tt/spec/model/tt/model_params.json

# the datasheet's plots from the last `make test` (needs matplotlib)
datasheet-plots: png
	$(PYTHON) tools/datasheet_plots.py build/signoff/okalinksense

clean:
	rm -rf build spec
