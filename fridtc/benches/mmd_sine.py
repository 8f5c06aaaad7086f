# ----------------------------------------------------------------------------
# mmd_sine.py : divider design bench on a sine source, moduli and delays
# ----------------------------------------------------------------------------
import argparse
import resource
import sys
from pathlib import Path

import numpy

from fridtc import corners, divcount, ngspice

ROOT = corners.ROOT
CELLS = ("div23_cml", "cml2cmos", "div23_tspc", "mmd", "bbpd")

# ---------------------------------------------------------------- stimulus
WARMUP_WORD = 0
ANCHOR_EDGE = 5
SEQUENCE = list(range(16)) + [13, 14, 13, 14, 14, 13] + [14, 15, 14]
TANK_AMPLITUDE = 0.5
SOURCE_OHMS = 50
WORD_EDGE = 50e-12
RAMP = 1e-9


def word_sources(vdd, words, times):
    lines = []
    for bit in range(4):
        level = vdd * ((words[0] >> bit) & 1)
        points = [f"0 {level}"]
        for word, time in zip(words[1:], times):
            new = vdd * ((word >> bit) & 1)
            points += [f"{time:.6e} {level}", f"{time + WORD_EDGE:.6e} {new}"]
            level = new
        lines.append(f"vw{bit} w{bit} 0 pwl({' '.join(points)})")
        lines.append(f"xw{bit} w{bit} 0 0 vddl vddl p{bit} sky130_fd_sc_hd__buf_1")
    return "\n".join(lines)


def deck(corner, freq, words, times, stop, amplitude=TANK_AMPLITUDE):
    vdd = corners.corners()[corner]["vdd"]
    period = 1 / freq
    includes = "\n".join(f".include {ROOT / 'spice' / (cell + '.spice')}" for cell in CELLS)
    return f"""* mmd testbench
{corners.header(corner)}
.include {corners.HD_SPICE}
{includes}

* ---------------------------------------------------------------- supplies
* Ramped from zero with uic, because the divider has no unique DC state.
vddm vddm 0 pwl(0 0 {RAMP} {vdd})
vddl vddl 0 pwl(0 0 {RAMP} {vdd})
iib  ib   0 20u

* ---------------------------------------------------------------- tank drive
vtp stp 0 sin({vdd / 2} {amplitude} {freq})
vtn stn 0 sin({vdd / 2} {-amplitude} {freq})
rtp stp tp {SOURCE_OHMS}
rtn stn tn {SOURCE_OHMS}

* ---------------------------------------------------------------- word
{word_sources(vdd, words, times)}

* ---------------------------------------------------------------- divider and its loads
xdut tp tn p0 p1 p2 p3 out ib vddm 0 mmd
xpfd out vddl vddl 0 0 vddl vddl qpfd sky130_fd_sc_hd__dfrtp_1
xbb  0 out early 0 0 0 0 0 0 vddl 0 bbpd
xclk out 0 0 vddl vddl clk_div sky130_fd_sc_hd__buf_2
cw_div out 0 10f $ 100 um to the pfd, bbpd and clock buffer

.tran {period / 40:.4e} {stop:.6e} uic
.control
run
meas tran imean avg i(vddm) from={RAMP * 4:.4e} to={stop:.6e}
print imean
wrdata out.txt v(out) v(tp)-v(tn) v(xdut.qp)-v(xdut.qn) v(xdut.c1)
.endc
.end
"""


def simulate(corner, freq, words, times, stop, folder, amplitude=TANK_AMPLITUDE):
    figures, _ = ngspice.run(deck(corner, freq, words, times, stop, amplitude), folder)
    data = numpy.loadtxt(Path(folder) / "out.txt", ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 8:
        raise divcount.MeasureError(f"{folder}/out.txt holds no waveform")
    vdd = corners.corners()[corner]["vdd"]
    edges = divcount.rising_edges(data[:, 0], data[:, 1], vdd / 2)
    crossings = divcount.rising_edges(data[:, 2], data[:, 3], 0.0)
    launches = divcount.rising_edges(data[:, 4], data[:, 5], 0.0)
    clocks = divcount.rising_edges(data[:, 6], data[:, 7], vdd / 2)
    if "imean" not in figures:
        raise divcount.MeasureError("supply current not measured")
    return edges, [clocks, launches, crossings], figures["imean"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="mmd testbench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--freq", type=float, default=3.03e9)
    parser.add_argument("--change-ns", type=float, default=0.7, help="word change after each output edge")
    parser.add_argument("--amplitude", type=float, default=TANK_AMPLITUDE,
                        help="peak drive of each tank node, V (differential peak is twice this)")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)

    period = 1 / args.freq
    vdd = corners.corners()[args.corner]["vdd"]
    tag = f"{args.corner}_{args.freq / 1e9:.2f}g_{args.change_ns:g}ns"
    folder = Path(args.folder or ROOT / "build" / "work" / "mmd" / f"bench_{tag}")

    # first edges with the warm-up word
    warmup_stop = RAMP * 4 + (ANCHOR_EDGE + 3) * 16 * period
    edges, _, _ = simulate(args.corner, args.freq, [WARMUP_WORD], [], warmup_stop, folder / "warmup",
                            args.amplitude)
    if len(edges) <= ANCHOR_EDGE:
        raise divcount.MeasureError(f"only {len(edges)} output edges in the warm-up run")
    anchor = edges[ANCHOR_EDGE]

    # a word loaded after edge k sets the interval from edge k+1 to edge k+2
    words = [WARMUP_WORD] + SEQUENCE
    moduli = [16 + word for word in words]
    predicted = [anchor]
    for modulus in moduli:
        predicted.append(predicted[-1] + modulus * period)
    times = [edge + args.change_ns * 1e-9 for edge in predicted[:len(SEQUENCE)]]
    stop = predicted[-1] + 2e-9

    edges, stages, current = simulate(args.corner, args.freq, words, times, stop, folder / "sequence",
                                      args.amplitude)
    start = min(range(len(edges)), key=lambda k: abs(edges[k] - anchor))
    if abs(edges[start] - anchor) > period / 4:
        raise divcount.MeasureError("anchor edge moved between the runs")
    measured = divcount.interval_counts(edges[start:start + len(moduli) + 1], period)
    errors = divcount.count_errors(measured, moduli)

    # out back to c1, to the rising q of the CML cell and to the tank crossing
    delays = divcount.chain_delays(edges[start + 1:start + len(moduli) + 1], stages)
    groups = {}
    for modulus, delay in list(zip(moduli, delays))[1:]:
        groups.setdefault(modulus, []).append(delay)
    spread, means = divcount.worst_spread(groups)

    print(f"counts_expected = {len(moduli)}")
    print("counts_measured_list:", " ".join(str(count) for count in measured))
    print(f"count_errors = {errors}")
    for modulus in sorted(means):
        print(f"delay_ps_{modulus} = {means[modulus] * 1e12:.2f}")
    print(f"delay_spread_ps = {spread * 1e12:.2f}")
    print(f"power_mw = {-current * vdd * 1e3:.3f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0 if errors == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
