# ----------------------------------------------------------------------------
# Makefile : fridtc set-up, tests, sign-off and design runs
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/fridtc.toml
CORNER  ?= tt

.PHONY: setup test signoff check sizing plots cosim loop-tt loop-cp-off loop-behavioural loop-full loop-step-29 mmd bbpd pfdcp plot-lock logic reset model-cases model-tt model-dtc-check

# ---------------------------------------------------------------- set-up
setup:
	$(PYTHON) -m pip install --quiet numpy matplotlib pytest

# ---------------------------------------------------------------- tests and sign-off
test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

# Sign-off runs whole; its verdict decides, after the open items and the
# time of each bench are printed.
check: test
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "---------------------------------------------------------------- signoff/pending"; \
	cat signoff/pending; \
	echo "---------------------------------------------------------------- bench time"; \
	$(PYTHON) -m fridtc.cputime || status=1; \
	exit $$status

# ---------------------------------------------------------------- design runs
sizing:
	$(PYTHON) -m fridtc.sizing --corners tt ss ff --out doc/sizing

plots:
	$(PYTHON) -m fridtc.plots tt

cosim:
	$(PYTHON) -m fridtc.cosim

loop-tt:
	$(PYTHON) -m fridtc.benches.loop --corner tt --folder build/work/loop/tt

loop-cp-off:
	$(PYTHON) -m fridtc.benches.loop --corner tt --cp-off --no-step --folder build/work/loop/tt_cp_off

loop-behavioural:
	$(PYTHON) -m fridtc.benches.loop --corner tt --behavioural all --folder build/work/loop/behavioural

# ---------------------------------------------------------------- block design benches
mmd:
	$(PYTHON) -m fridtc.benches.mmd --corner tt
	$(PYTHON) -m fridtc.benches.mmd --corner ss
	$(PYTHON) -m fridtc.benches.mmd --corner ff
	$(PYTHON) -m fridtc.benches.mmd --corner ss --freq 3.4e9

bbpd:
	for corner in tt ss ff; do $(PYTHON) -m fridtc.benches.bbpd --corner $$corner; done

pfdcp:
	for corner in tt ss ff; do $(PYTHON) -m fridtc.benches.pfdcp --corner $$corner; done

# ---------------------------------------------------------------- closed-loop runs outside CI
loop-full:
	$(PYTHON) -m fridtc.benches.loop --corner tt --full --no-step --folder build/work/loop/tt_full

loop-step-29:
	$(PYTHON) -m fridtc.benches.loop --corner tt --full --step-only --ratio 29.70 --ratio-step 29.72 \
	    --folder build/work/loop/tt_step_29

plot-lock:
	$(PYTHON) -m fridtc.plots lock build/work/loop/tt/lock_fitted

# ---------------------------------------------------------------- loop logic
logic:
	$(PYTHON) -m fridtc.benches.logic --folder build/work/logic/bench

reset:
	$(PYTHON) -m fridtc.benches.reset --folder build/work/reset

# ---------------------------------------------------------------- loop model
model-cases:
	$(PYTHON) -m fridtc.modelfit tt ss ff

model-tt:
	$(PYTHON) -m fridtc.benches.model --corner tt --parameters tests/cases/model_tt.json

model-dtc-check:
	$(PYTHON) -m fridtc.dtccheck
