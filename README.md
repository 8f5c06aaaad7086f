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
| Lowest frequency (GHz) | at most 2.96 | 2.790 | 2.642 | 2.927 | vco bench design runs, schematic, band 7 at 0.4 V on the top's loads at 1.25 ps (doc/datasheet.rst 4.1) |
| Lowest frequency at ff and 1.71 V, -40 and 125 C (GHz) | at most 2.96 | | | 2.9378; 2.9341 | signoff sim of the vco bench, schematic, own row (doc/failures.rst 1.10) |
| Change of the lowest frequency from 2.5 to 1.25 ps (MHz) | at most 1 | 0.343 | 0.284 | 0.401 | vco bench design runs, schematic, own row |
| Highest frequency (GHz) | at least 3.10 | 3.303 | 3.157 | 3.452 | vco bench, schematic |
| Band overlap (% of a step) | at least 20 | 72.9 | 53.5 | 92.1 | vco bench, schematic |
| Divider count errors | 0 | 0 | 0 | 0 | mmd bench, schematic; the same in design runs of this release's converter |
| Divider count errors at 1.71 V and -40 C, nominal and two mismatch samples | 0 | | 0, 0 and 23, not met | | mmd bench design run, schematic, own row (doc/failures.rst 5.16) |
| Reference spur (dBc) | at most -42 | -92.64 | -90.81 | -90.91 | pfdcp bench, schematic, worse end of each corner's lock range (doc/datasheet.rst 4.3) |
| Skew trim left once centred (ps) | at least 4 | 7.28 | 7.70 | 4.52 | pfdcp bench, schematic, PFD driven as in the chip (doc/failures.rst 4.14) |
| Skew trim left once centred, ff at 125 C and ss at -40 C (ps) | at least 4 | | -27.49, not met | -11.29, not met | pfdcp bench, schematic, clean-clone run of 5bb307b (the same in design runs), own rows (doc/datasheet.rst 4.3, doc/failures.rst 4.16) |
| DTC range (ps) | at least 360 | 719.9 | 1239.6 | 410.6 | dtc bench, extracted, flat; the same in the DTC's own configuration |
| DTC INL (ps, 8 samples) | at most 1.5 | 0.37 to 0.82 | | | dtc bench, extracted, units merged by bit |
| Drawn DTC: DRC, LVS and range (ps) | no error, match, at least 360 | clean, match, 719.8 | 1239.6 | 410.6 | DTC's own configuration (signoff/dtc.toml), extracted, 39,880 um2 |
| Duty cycle (%, 8 samples) | 45 to 55 | 50.17 to 50.79 | 50.21 to 51.36 | 48.88 to 49.18 | outbuf bench, schematic |
| Lock error (ps) | at most 20 | 7.79 | 3.85 | 4.56 | loop bench settling run, schematic |
| Power (mW) | at most 90 | 15.87 | | | loop bench transistor cycles, schematic, held start (design run at commit 4ece983) |
| Loop bandwidth (MHz) | 0.8 to 1.2 | 0.912 | 1.097 | 0.888 | model bench, model with the filter's node loads |
| Phase margin (degrees) | at least 55 | 59.87 | 56.74 | 59.39 | model bench, model with the filter's node loads |
| Fractional spur (dBc) | at most -36 | -48.98 | -44.80 | -51.75 | model bench, estimate, extracted DTC table, every channel from the reset gain word (doc/model.rst section 4) |
| Jitter (ps) | at most 1.5 | not built | | | model bench, estimate |
| Model against transistors, phase step (%) | at most 20 | 3.84 | 4.63 | 5.57 | loop bench, model and schematic |
| Model against transistors, frequency step (%) | at most 20 | 13.91 | 23.53, not met | 10.85 | loop bench, model and schematic (doc/failures.rst 7.12) |
| Logic bench failures | 0 | 0 of 53 | | | logic bench, RTL against the model |
| Logic bench crossing cases failed | 0 | 1 of 2, not met | | | logic_crossing bench design run, RTL against the ff model with the pump bench's schematic figures at 125 C (fails), and with band 7 as the vco bench reads it on the top's loads (locks), own row |
| Unknown outputs after reset | 0 | 0 | | | reset bench, RTL |
| Flow: router violations | 0 | 0 | | | flow bench, routed (doc/logic.rst section 7) |
| Flow: setup slack (ns), slow and fast corner | at least 0 | -1.113, not met; +1.554 | | | flow bench, routed, 5% derate |
| Flow: hold slack (ns), slow and fast corner | at least 0 | +0.274; +0.092 | | | flow bench, routed, 5% derate |

Every figure comes from the clean-clone run of commit 5fe26ec (8 cores, empty HOME) unless its
last column says otherwise. It took 64.4 minutes (3864 s): sign-off's specification checks took 51.6 minutes
(3094 s), with the loop bench's three corners ending 38.6 to 44.7 minutes in, and the three
fault checks of the synthesizer 10.9 minutes (652 s). The benches used 395.7 CPU-minutes, the
loop bench 202.1 of them, plus 3.9 in the DTC's own configuration. Every failure was on the
pending list (SIGNOFF OPEN for the synthesizer, SIGNOFF PASS for the DTC), and the four planted
faults were caught. The run time and CPU asked of this release (45 minutes, 300 CPU-minutes)
are both missed (signoff/pending, ci_time and ci_cpu; doc/datasheet.rst section 8). The loop
bench's fitted runs now leave out devices that nothing in them reads, which moved the lock error
and step figures at ss and ff by the amounts in doc/failures.rst 10.3; the flow rows come from
the routed RTL of the third setup attempt with bb_early constrained from its measured arrival
(doc/logic.rst section 7).

The clean-clone run of commit 864371e, with this release's converter, took 121.9 minutes
(7313 s) on this machine, which runs each simulation slower, past CI's 120 minutes: the
specification checks took 99.1 minutes and the fault checks 22.7, and the benches used 742.9
CPU-minutes. Every failure was on the pending list, the own row divider_count_cold among them
(0 and 23 errors in its two samples), and the four planted faults were caught.
doc/datasheet.rst section 8 and doc/failures.rst 10.5 give where the time went and what was
changed after it; the release after that run has not been run whole.

The clean-clone run of commit 5bb307b, with the crossing rows of the pump and logic benches,
took 116.1 minutes (6968 s) on this machine: the specification checks took 98.5 minutes and the
fault checks 17.6, and the benches used 739.8 CPU-minutes. Every failure was on the pending list
and the planted faults were caught. Trial simulations ran beside it at nice 19.

The clean-clone run of commit fb53552, with the oscillator bench's top-load reading and its own
rows, took 75.3 minutes (4518 s) on this machine with nothing else running: the specification
checks took 64.8 minutes (3886 s, 21 of 29 items met) and the fault checks 10.5 (630 s), and the
benches used 484.1 CPU-minutes (loop 240.4, mmd 58.4, model 47.2, vco 32.8 with its two runs at
1.71 V, pfdcp 32.4, flow 29.7, dtc 27.2, logic 12.6, outbuf 2.9, logic_crossing 0.4). Every
failure was on the pending list, the three planted faults were caught, the DTC's configuration
gave SIGNOFF PASS and pytest 391 passed with 1 expected failure. The rows of the vco bench and
the crossing cases below name that run; their figures equal the design runs'.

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
