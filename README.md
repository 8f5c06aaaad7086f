# fridtc

fridtc is a fractional-N LO synthesizer IP for a wireless transceiver on SKY130. It makes a
2.96 to 3.10 GHz LO from a 100 MHz reference with a complementary LC oscillator, a charge pump
with a third-order passive filter, and a four-stage 2/3 divider that divides by 29, 30 or 31.
A first-order modulator sets the divider modulus each reference cycle. A 9-bit variable-slope
DTC delays the reference by the modulator residue times one oscillator period, so both PFD
inputs arrive together and the pump sees almost no quantization error. A bang-bang flop gives
the sign of the remaining error for the sign-sign LMS loop that will trim the DTC gain.

Every analog block is a hand-written SPICE subcircuit on the kit's devices (`spice/`), and the
loop logic is SystemVerilog (`rtl/`), run inside ngspice through d_cosim.

```
 ref_in ──► dtc ──ref_d──► pfd ──up/dn──► cp ──► lf ──vctrl──► vco+coil ──tank──► outbuf ──► lo_p, lo_n
             ▲    │         ▲                ▲                      │
       code  │    └─► bbpd ◄┤ div            │ trim, preset         ▼
             │        │     └──────── mmd ◄── cml2cmos ◄── div23_cml
             │        │ early      (div23_tspc x3)  ▲ div_p
          fridtc_ctrl ◄┘ ─────────────────────────────┘      bias ──► every block
```

## 1. Results

The figures below are from schematic runs (no block is drawn yet). The block rows come from
one `signoff run` of the vco, outbuf, dtc and pfdcp benches, the lock and power rows from the
`signoff run` of CI's test command on a clean clone. `signoff sim signoff/fridtc.toml BENCH --corner C` repeats a
bench at one corner, and CI runs them all through `signoff run`.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | at most 2.96 | 2.798 | 2.666 | 2.943 | vco bench, schematic |
| Highest frequency (GHz) | at least 3.10 | 3.271 | 3.120 | 3.431 | vco bench, schematic |
| Band overlap (% of a step) | at least 20 | 63.6 | 39.8 | 87.4 | vco bench, schematic |
| Reference spur (dBc) | at most -42 | -101.7 | -94.9 | -94.3 | pfdcp bench, schematic |
| DTC range (ps) | at least 360 | 662.5 | 1094.9 | 396.7 | dtc bench, schematic |
| DTC INL (ps, 8 samples) | at most 1.5 | 1.01 to 1.22 | | | dtc bench, schematic |
| Duty cycle (%, 8 samples) | 45 to 55 | 50.4 to 51.0 | 50.5 to 51.3 | 48.7 to 49.1 | outbuf bench, schematic |
| Lock error (ps) | at most 20 | 6.84 | 2.54, not met | 5.65 | loop bench settling run, schematic |
| Power (mW) | at most 90 | 13.7 | | | loop bench transistor cycles, schematic |
| Bandwidth, margin, jitter, fractional spur | | pending | | | model, not built yet |

The lock row is judged as the specification allows where a whole-transistor lock run would
take over 30 CPU-minutes: the settling run uses an oscillator and a divider fitted to their
benches at the corner (the measured tuning curve of the lock band, and the divider's counting
and one-cycle word latency) with every other block as transistors, and ten reference cycles on
transistors alone, started in lock, show the right divider count and a correction of the right
sign. At ss those ten cycles count 30 where the modulator asks for 31, so the lock row is not
met at ss although the settling run locks. The run with every block as transistors,
`make loop-full`, locked at tt with a lock error of 17.4 ps but took 52 CPU-minutes (section 6
of the datasheet, doc/datasheet.rst).

Rows not met or not built yet are listed in `signoff/pending`, which CI prints whole.

## 2. Sign-off

The project needs the machine's sign-off command, `signoff`. It runs the benches at the
corners of `signoff/fridtc.limits.toml` and holds each figure to the specification. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

## 3. Commands

Set-up and the main design job (the closed loop at tt, as CI runs it):

    make setup
    make loop-tt

The tests, which CI runs (pytest, then `signoff run signoff/fridtc.toml`, then the pending
list and the time of every bench):

    make check

Other design runs are make targets: `sizing` (gm/ID and inverter tables), `mmd` and `bbpd`
(divider and bang-bang flop benches at three corners), `loop-full` (lock run with every block
as transistors), `loop-cp-off` (the open-loop run that must fail the lock row), `loop-step-29`
(a transistor step from R = 29.70 to 29.72) and `loop-behavioural` (the bring-up loop on
bench-only behavioural blocks).

## 4. Contents

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: the twelve leaf cells, `mmd` and the analog top `fridtc` |
| rtl/ | loop logic and its d_cosim wrapper; rtl/tb holds the Icarus bench |
| benches/ | ngspice decks of the vco and outbuf benches, the cosimulation smoke deck, and bench-only behavioural cells for bring-up (benches/behav) |
| fridtc/ | sizing sweeps, command benches (fridtc/benches), measurements and the modulator reference |
| tests/ | pytest tests of every measurement, the RTL and the bench helpers |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, sizing tables and plots |

Python 3.11 with numpy, matplotlib (plots only) and pytest; ngspice 45, Icarus Verilog and Yosys
as installed on the machine. scipy and cocotb are not used yet; they come with the model and the
logic bench.
