# fridtc

fridtc is a fractional-N LO synthesizer IP for a wireless transceiver on SKY130. It makes a
2.96 to 3.10 GHz LO from a 100 MHz reference with a complementary LC oscillator, a charge pump
with a third-order passive filter, and a four-stage 2/3 divider that divides by 29, 30 or 31.
A first-order modulator sets the divider modulus each reference cycle. A 9-bit variable-slope
DTC delays the reference by the modulator residue times one oscillator period, so both PFD
inputs arrive together and the pump sees almost no quantization error. A bang-bang flop gives
the sign of the remaining error, and a sign-sign LMS loop in the logic trims the DTC gain word
from it while a skew loop centres the flop on the pump's lock point.

Every analog block is a hand-written SPICE subcircuit on the kit's devices (`spice/`). The loop
logic (`rtl/`) is synthesisable SystemVerilog: a start-up sequencer with band search and pump
gain calibration, the LMS and skew loops, lock and loss-of-lock detection and an APB register
block (doc/logic.rst). An edge-by-edge time-domain model in Python (`fridtc/model.py`,
doc/model.rst) takes its parameters from block runs at each corner, judges the loop rows and is
compared with the transistor runs.

```
 ref_in ──► dtc ──ref_d──► pfd ──up/dn──► cp ──► lf ──vctrl──► vco+coil ──tank──► outbuf ──► lo_p, lo_n
             ▲    │         ▲                ▲                      │
       code  │    └─► bbpd ◄┤ div            │ trim, preset         ▼
             │        │     └──────── mmd ◄── cml2cmos ◄── div23_cml
             │        │ early      (div23_tspc x3)  ▲ div_p
          fridtc_ctrl ◄┘ ─────────────────────────────┘      bias ──► every block
```

## 1. Results

The figures below come from the clean-clone run of CI's test command (`make check`) unless the
last column says otherwise. Block and closed-loop rows are schematic figures with the DTC
extracted from its layout; bandwidth, margin and spur come from the model fitted to those block
runs at the same corner, and the fractional spur is an estimate.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | at most 2.96 | 2.790 | 2.642 | 2.927 | vco bench, schematic, band 7 at 0.4 V on the top's loads at 1.25 ps (doc/datasheet.rst 4.1) |
| Lowest frequency at ff and 1.71 V, -40 and 125 C (GHz) | at most 2.96 | | | 2.9378; 2.9341 | vco bench, schematic, own row (doc/failures.rst 1.10) |
| Change of the lowest frequency from 2.5 to 1.25 ps (MHz) | at most 1 | 0.343 | 0.284 | 0.401 | vco bench, schematic, own row |
| Highest frequency (GHz) | at least 3.10 | 3.302 | 3.156 | 3.451 | vco bench, schematic |
| Band overlap (% of a step) | at least 20 | 60.7 | 42.8 | 78.2 | vco bench, schematic |
| Divider count errors | 0 | 0 | 0 | 0 | mmd bench, schematic |
| Divider count errors at 1.71 V and -40 C, nominal and two mismatch samples | 0 | | 0, 0 and 23, not met | | mmd bench, schematic, own row (doc/failures.rst 5.16) |
| Reference spur (dBc) | at most -42 | -92.52 | -91.36 | -91.57 | pfdcp bench, schematic, worse end of each corner's lock range (doc/datasheet.rst 4.3) |
| Skew trim left once centred (ps) | at least 4 | 6.91 | 7.62 | 4.34 | pfdcp bench, schematic, PFD driven as in the chip (doc/failures.rst 4.14) |
| Skew trim left once centred, ff at 125 C and ss at -40 C (ps) | at least 4 | | -27.49, not met | -11.30, not met | pfdcp bench, schematic, own rows (doc/datasheet.rst 4.3, doc/failures.rst 4.16) |
| DTC range (ps) | at least 360 | 719.9 | 1239.6 | 410.6 | dtc bench, extracted, flat; the same in the DTC's own configuration |
| DTC INL (ps, 8 samples) | at most 1.5 | 0.37 to 0.82 | | | dtc bench, extracted, units merged by bit |
| Drawn DTC: DRC, LVS and range (ps) | no error, match, at least 360 | clean, match, 719.8 | 1239.6 | 410.6 | DTC's own configuration (signoff/dtc.toml), extracted, 39,880 um2; psd.5a and nsd.5a by the own check tests/test_layout_implant.py, which the kit's deck lacks (doc/failures.rst 11.12) |
| Duty cycle (%, 8 samples) | 45 to 55 | 50.17 to 50.78 | 50.22 to 51.39 | 48.88 to 49.18 | outbuf bench, schematic |
| Lock error (ps) | at most 20 | 4.70 | 3.52 | 4.29 | loop bench settling run, schematic |
| Power (mW) | at most 90 | 15.94 | | | loop bench transistor cycles, schematic, held start |
| Loop bandwidth (MHz) | 0.8 to 1.2 | 0.901 | 0.903 | 0.921 | model bench, model with the filter's node loads |
| Phase margin (degrees) | at least 55 | 60.02 | 56.40 | 59.79 | model bench, model with the filter's node loads |
| Fractional spur (dBc) | at most -36 | -50.29 | -44.74 | -51.64 | model bench, estimate, extracted DTC table, every channel from the reset gain word (doc/model.rst section 4) |
| Jitter (ps) | at most 1.5 | not built | | | model bench, estimate |
| Model against transistors, phase step (%) | at most 20 | 4.81 | 5.20 | 9.45 | loop bench, model and schematic, the model started from the run's filter state |
| Model against transistors, frequency step (%) | at most 20 | 16.02 | 21.70, not met | 17.36 | loop bench, model and schematic, the model started from the run's filter state (doc/failures.rst 7.12, 7.18) |
| Logic bench failures | 0 | 0 of 53 | | | logic bench, RTL against the model |
| Logic bench crossing cases failed | 0 | 1 of 2, not met | | | logic_crossing bench, RTL against the ff model with the pump bench's schematic figures at 125 C (fails), and with band 7 as the vco bench reads it on the top's loads (locks), own row |
| Unknown outputs after reset | 0 | 0 | | | reset bench, RTL |
| Flow: router violations | 0 | 0 | | | flow bench, routed (doc/logic.rst section 7) |
| Flow: setup slack (ns), slow and fast corner | at least 0 | -1.113, not met; +1.554 | | | flow bench, routed, 5% derate |
| Flow: hold slack (ns), slow and fast corner | at least 0 | +0.274; +0.092 | | | flow bench, routed, 5% derate |

Every figure comes from the clean-clone run of commit e206c82 (8 cores, empty HOME), the
release with the wider band bank and the model comparisons started from the runs' own filter
state. It took 85.6 minutes (5136 s): sign-off's specification checks took 75.1 minutes (4505 s,
22 of 29 items met) and the three fault checks of the synthesizer 10.4 minutes (626 s). The
benches used 580.1 CPU-minutes (loop 281.2, mmd 72.8, model 65.0, flow 41.1, dtc 34.0, pfdcp
34.0, vco 30.7, logic 17.2, outbuf 3.4, logic_crossing 0.8), plus 4.4 in the DTC's own
configuration, with nothing else on the machine. Every failure was on the pending list (SIGNOFF
OPEN for the synthesizer, SIGNOFF PASS for the DTC), the three planted faults were caught, and
pytest gave 396 passed with 1 expected failure. The run time and CPU asked of this release (45
minutes, 300 CPU-minutes) are both missed (signoff/pending, ci_time and ci_cpu; doc/datasheet.rst
section 8). On this bank R = 30.3 locks at ff on band 6 at 1.066 V, where the loop bench's
settling run fits 0.876 of the model's loop gain, below the own check's 0.9 (doc/failures.rst
7.18).

Earlier clean-clone runs of the same benches on this machine took 75.3 minutes (commit fb53552,
nothing beside it) to 121.9 minutes (commit 864371e); doc/datasheet.rst section 8 and
doc/failures.rst 10.3 to 10.5 give where the time went.

Rows not met or not built yet are listed in `signoff/pending`, which CI prints whole. The
datasheet (doc/datasheet.rst) gives the figures behind each row, and doc/failures.rst the design
failures met on the way.

## 2. Sign-off

The project needs the machine's sign-off command, `signoff`. It runs the benches at the
corners of `signoff/fridtc.limits.toml` and `signoff/dtc.limits.toml` and holds each figure to
the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

## 3. Commands

Set-up and the main design job, the edge-by-edge model at tt from its committed block
parameters (about 8 CPU-minutes, with the tuning curves plotted to doc/plots):

    make setup
    make model-tt

The tests, which CI runs (the DTC's layout, then pytest and `signoff run` on both
configurations side by side, then their logs, the pending list and the time of every bench):

    make check

Other design runs are make targets: `loop-tt` (the closed-loop bench at tt, about 100
CPU-minutes), `plot-model-lock` (its settling run beside the model), `model-cases` (block runs
that rewrite the model's parameters in tests/cases), `logic` and `reset` (the logic's benches),
`logic-timing` (the logic synthesised by Yosys and timed by OpenSTA at ss, doc/logic.rst 6.1),
`flow` (the logic through the stock OpenROAD flow at the slow and fast corners, then the reset
test and a cold start on the routed netlist, doc/logic.rst section 7, about 30 minutes on two
cores), `unit-cap` (one DTC unit extracted alone against a hand calculation) and
`dtc-range-strap` (the DTC range with the coupling that the MIM model already holds taken out),
`mmd`, `mmd-half`, `mmd-sine` and `mmd-drive` (divider benches, the last on the divider's
smallest drive), `vco` (the oscillator bench at every corner), `pfdcp` and `bbpd` (pump and
flop), `loop-cp-off` (the open loop that must fail the lock rows), `loop-full` (lock run with every
block as transistors), `model-dtc-check` (the fitted DTC table against all 512 codes),
`model-cal-sweep` (band search and gain calibration over 141 channels at every corner),
`model-gain-sweep` (the logic's gain search from the reset word and four starts on channels
both sides of the near-integer limit, at every corner),
`sizing` and `cosim`. `layout` writes the DTC's GDS to build/layout, `extract` writes its
extraction to build/extracted, which the design runs of the pump, model and loop benches
simulate, and `plot-layout` also draws doc/plots/dtc_layout.png.

## 4. Contents

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: the twelve leaf cells (`dtc` with its unit cell `dtc_unit`), `mmd` and the analog top `fridtc` |
| layout/ | the gdstk script that draws the DTC |
| rtl/ | loop logic, its d_cosim wrapper for the loop deck, and its Icarus benches (rtl/tb) |
| flow/ | the OpenROAD flow script, settings and constraints of the loop logic |
| benches/ | the oscillator bench's netlist, the outbuf bench's deck, the cosimulation smoke deck, and bench-only cells (benches/behav) |
| fridtc/ | sizing sweeps, command benches (fridtc/benches), the model, its fit and logic reference, measurements |
| tests/ | pytest tests, the model parameters (tests/cases, generated) and the planted faults (tests/faults) |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, logic and model notes, design review, design failures, sizing tables and plots |
| build/ | made by the commands, never committed; build/runs holds the shared runs of the tuning table, the lock decks and the flop's trim deck (fridtc/ngspice.py), kept by their key (deleting it between runs costs only their simulation) |

Python 3.11 with numpy, scipy, pytest, cocotb and gdstk (matplotlib for plots only); ngspice 45,
Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts ($FLOW_HOME) as installed on the
machine.
