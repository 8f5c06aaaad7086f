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
last column says otherwise. Block and closed-loop rows are schematic figures; bandwidth, margin
and spur come from the model fitted to schematic block runs at the same corner, and the
fractional spur is an estimate.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | at most 2.96 | 2.812 | 2.665 | 2.949 | vco bench design runs at commit 4e8d095, schematic |
| Highest frequency (GHz) | at least 3.10 | 3.302 | 3.157 | 3.451 | vco bench design runs at commit 4e8d095, schematic |
| Band overlap (% of a step) | at least 20 | 72.6 | 53.4 | 91.5 | vco bench design runs at commit 4e8d095, schematic |
| Divider count errors | 0 | 0 | 0 | 0 | mmd bench, schematic |
| Reference spur (dBc) | at most -42 | -97.75 | -95.12 | -95.21 | pfdcp bench, schematic |
| Skew trim left once centred (ps) | at least 4 | 9.12 | 8.40 | 12.98 | pfdcp bench, schematic |
| DTC range (ps) | at least 360 | 662.5 | 1094.9 | 396.7 | dtc bench, schematic |
| DTC INL (ps, 8 samples) | at most 1.5 | 1.01 to 1.22 | | | dtc bench, schematic |
| Duty cycle (%, 8 samples) | 45 to 55 | 50.36 to 50.97 | 50.47 to 51.29 | 48.73 to 49.09 | outbuf bench, schematic |
| Lock error (ps) | at most 20 | 7.78 | 4.01 | 4.23 | loop bench settling run, design runs as the phase step, schematic |
| Power (mW) | at most 90 | 13.66 | | | loop bench transistor cycles, schematic |
| Loop bandwidth (MHz) | 0.8 to 1.2 | 0.926 | 1.076 | 0.883 | model bench `--loop-only` on the cases of commit 4b3b4d9, model (design run) |
| Phase margin (degrees) | at least 55 | 59.88 | 56.66 | 59.38 | as the bandwidth |
| Fractional spur (dBc) | at most -36 | not met (1 channel not settled) | -41.28 | -49.27 | model bench, estimate |
| Jitter (ps) | at most 1.5 | not built | | | model bench, estimate |
| Model against transistors, phase step (%) | at most 20 | 3.63 | 4.76 | 5.90 | loop bench design runs without the transistor cycles, model and schematic (doc/failures.rst 7.13 to 7.15) |
| Model against transistors, frequency step (%) | at most 20 | 14.12 | 26.65, not met | 14.38 | as the phase step (doc/failures.rst 7.12) |
| Logic bench failures | 0 | 0 of 41 | | | logic bench, RTL against the model |
| Unknown outputs after reset | 0 | 0 | | | reset bench, RTL |
| Flow violations and slack | | not built | | | |

The clean-clone run is that of commit 1491b5e on this machine (8 cores, empty HOME); the runs
of commits 54a2b61 and 13df65c gave the same figure on every row. It ended SIGNOFF OPEN on both
configurations, with every failure on the pending list and the three planted faults caught. It
took 71 minutes (4271 s), over the 60-minute target (signoff/pending): sign-off's specification
checks took 62 minutes, of which the loop bench ran 37 to 39 minutes from 24 minutes in, and
its fault checks 8 minutes. The benches used 473 CPU-minutes, the loop bench 273 of them (85 to
94 a corner). The runs of commits 54a2b61 and 13df65c took 85 and 81 minutes.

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

The tests, which CI runs (pytest, then `signoff run` on both configurations, then the pending
list and the time of every bench):

    make check

Other design runs are make targets: `loop-tt` (the closed-loop bench at tt, about 100
CPU-minutes), `plot-model-lock` (its settling run beside the model), `model-cases` (block runs
that rewrite the model's parameters in tests/cases), `logic` and `reset` (the logic's benches),
`mmd`, `mmd-half`, `mmd-sine` and `mmd-drive` (divider benches, the last on the divider's
smallest drive), `vco` (the oscillator bench at every corner), `pfdcp` and `bbpd` (pump and
flop), `loop-cp-off` (the open loop that must fail the lock rows), `loop-full` (lock run with every
block as transistors), `model-dtc-check` (the fitted DTC table against all 512 codes),
`model-cal-sweep` (band search and gain calibration over 141 channels at every corner),
`sizing` and `cosim`.

## 4. Contents

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: the twelve leaf cells, `mmd` and the analog top `fridtc` |
| rtl/ | loop logic, its d_cosim wrapper for the loop deck, and its Icarus benches (rtl/tb) |
| benches/ | the oscillator bench's netlist, the outbuf bench's deck, the cosimulation smoke deck, and bench-only cells (benches/behav) |
| fridtc/ | sizing sweeps, command benches (fridtc/benches), the model, its fit and logic reference, measurements |
| tests/ | pytest tests, the model parameters (tests/cases, generated) and the planted faults (tests/faults) |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, logic and model notes, design review, design failures, sizing tables and plots |

Python 3.11 with numpy, scipy, pytest and cocotb (matplotlib for plots only); ngspice 45,
Icarus Verilog and Yosys as installed on the machine.
