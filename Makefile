# ----------------------------------------------------------------------------
# Makefile : fridtc set-up, tests, sign-off and design runs
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/fridtc.toml
CONFIGS := signoff/fridtc.toml signoff/dtc.toml
CORNER  ?= tt

.PHONY: setup test signoff check layout extract plot-layout sizing plots cosim loop-tt loop-cp-off loop-behavioural loop-full loop-step-29 mmd mmd-half mmd-sine mmd-drive vco bbpd plot-lock logic reset logic-timing flow model-cases model-tt plot-model-lock pfdcp model-dtc-check model-cal-sweep model-gain-sweep unit-cap dtc-range-strap

# ---------------------------------------------------------------- set-up
setup:
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest cocotb gdstk

# ---------------------------------------------------------------- tests and sign-off
test:
	$(PYTHON) -m pytest -q

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Sign-off runs whole on every configuration; its verdicts decide, after the
# open items and the time of each bench are printed. The tests and the DTC's
# configuration are short and run beside the synthesizer's sign-off, and
# their logs are printed after it.
check: layout
	@mkdir -p build; status=0; \
	$(PYTHON) -m pytest -q > build/pytest.log 2>&1 & tests=$$!; \
	signoff run signoff/dtc.toml > build/signoff-dtc.log 2>&1 & dtc=$$!; \
	signoff run signoff/fridtc.toml || status=1; \
	wait $$tests || status=1; \
	wait $$dtc || status=1; \
	echo "---------------------------------------------------------------- tests"; \
	cat build/pytest.log; \
	echo "---------------------------------------------------------------- signoff/dtc.toml"; \
	cat build/signoff-dtc.log; \
	echo "---------------------------------------------------------------- signoff/pending"; \
	cat signoff/pending; \
	echo "---------------------------------------------------------------- bench time"; \
	$(PYTHON) -m fridtc.cputime || status=1; \
	$(PYTHON) -m fridtc.cputime build/signoff/dtc/spec || status=1; \
	exit $$status

# ---------------------------------------------------------------- layout
layout:
	$(PYTHON) layout/dtc.py --out build/layout/dtc.gds

# the extracted DTC that design runs simulate (signoff extracts its own)
extract: layout
	signoff extract signoff/dtc.toml

# the unit cell extracted alone against a hand calculation from its drawn boxes
unit-cap:
	$(PYTHON) -m fridtc.unitcap

# design run: ff range of the extraction as drawn and with the strap's coupling over the capm taken out
dtc-range-strap: extract
	$(PYTHON) -m fridtc.unitcap --range ff

plot-layout:
	$(PYTHON) layout/dtc.py --out build/layout/dtc.gds --picture doc/plots/dtc_layout.png

# ---------------------------------------------------------------- design runs
sizing:
	$(PYTHON) -m fridtc.sizing --corners tt ss ff --out doc/sizing

plots:
	$(PYTHON) -m fridtc.plots tt

cosim:
	$(PYTHON) -m fridtc.cosim

loop-tt: extract
	$(PYTHON) -m fridtc.benches.loop --corner tt --folder build/work/loop/tt

# open loop, which must fail the lock rows (CORNER=ss or ff for the others)
loop-cp-off: extract
	$(PYTHON) -m fridtc.benches.loop --corner $(CORNER) --cp-off --no-step --jobs 2 \
	    --folder build/work/loop/$(CORNER)_cp_off

loop-behavioural: extract
	$(PYTHON) -m fridtc.benches.loop --corner tt --behavioural all --folder build/work/loop/behavioural

# ---------------------------------------------------------------- block design benches
mmd:
	for corner in tt ss ff; do $(PYTHON) -m fridtc.benches.mmd --corner $$corner; done

mmd-half:
	$(PYTHON) -m fridtc.benches.mmd --corner $(CORNER) --tmax 3.25e-12 --folder build/work/mmd/$(CORNER)_half

mmd-sine:
	$(PYTHON) -m fridtc.benches.mmd_sine --corner tt
	$(PYTHON) -m fridtc.benches.mmd_sine --corner ss
	$(PYTHON) -m fridtc.benches.mmd_sine --corner ff
	$(PYTHON) -m fridtc.benches.mmd_sine --corner ss --freq 3.4e9

mmd-drive:
	$(PYTHON) -m fridtc.benches.mmd_sine --corner ss --freq 2.69e9 --amplitude 0.15 --folder build/work/mmd/drive_ss

vco:
	for corner in tt ss ff; do $(PYTHON) -m fridtc.benches.vco --corner $$corner --jobs 4; done

bbpd:
	for corner in tt ss ff; do $(PYTHON) -m fridtc.benches.bbpd --corner $$corner; done

pfdcp: extract
	for corner in tt ss ff; do $(PYTHON) -m fridtc.benches.pfdcp --corner $$corner; done

# ---------------------------------------------------------------- closed-loop runs outside CI
loop-full: extract
	$(PYTHON) -m fridtc.benches.loop --corner tt --full --no-step --folder build/work/loop/tt_full

loop-step-29: extract
	$(PYTHON) -m fridtc.benches.loop --corner tt --full --step-only --ratio 29.70 --ratio-step 29.72 \
	    --folder build/work/loop/tt_step_29

plot-lock:
	$(PYTHON) -m fridtc.plots lock build/work/loop/tt/lock_fitted

# ---------------------------------------------------------------- loop logic
logic:
	$(PYTHON) -m fridtc.benches.logic --folder build/work/logic/bench

reset:
	$(PYTHON) -m fridtc.benches.reset --folder build/work/reset

# Yosys and OpenSTA at ss with the 5% derate, no wire load, ahead of the flow
SS_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
RTL_SOURCES := rtl/fridtc_sync.sv rtl/fridtc_modulator.sv rtl/fridtc_tracking.sv rtl/fridtc_ctrl.sv

logic-timing:
	mkdir -p build/work/timing
	yosys -q -l build/work/timing/yosys.log -p "read_slang $(RTL_SOURCES) --top fridtc_ctrl; \
	    synth -top fridtc_ctrl; dfflibmap -liberty $(SS_LIB); abc -liberty $(SS_LIB); opt_clean; \
	    write_verilog -noattr build/work/timing/fridtc_ctrl.v"
	LIBERTY=$(SS_LIB) NETLIST=build/work/timing/fridtc_ctrl.v sta -no_splash -exit rtl/timing.tcl \
	    | tee build/work/timing/sta.txt

# the stock OpenROAD flow at the slow and fast corners, then the routed
# netlist's reset test and one cold start at gate level
flow:
	$(PYTHON) -m fridtc.benches.flow --folder build/work/flow

# ---------------------------------------------------------------- loop model
model-cases: extract
	$(PYTHON) -m fridtc.modelfit tt ss ff

model-tt:
	$(PYTHON) -m fridtc.benches.model --corner tt --parameters tests/cases/model_tt.json
	$(PYTHON) -m fridtc.plots model tt

# the settling run of a loop bench at tt beside the model: LOCK=its lock-run folder, LOG=its output
plot-model-lock:
	$(PYTHON) -m fridtc.plots model-lock $(LOCK) $(LOG)

model-dtc-check: extract
	$(PYTHON) -m fridtc.dtccheck

# gain calibration from many starts, both sides of the near-integer limit, on the committed corner cases
model-gain-sweep:
	$(PYTHON) -m fridtc.gainsweep tt ss ff

# band search and gain calibration over 141 channels on the committed corner cases
model-cal-sweep:
	$(PYTHON) -m fridtc.calsweep
	$(PYTHON) -m fridtc.calsweep --level 5 ss
