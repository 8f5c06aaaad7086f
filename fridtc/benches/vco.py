# ----------------------------------------------------------------------------
# vco.py : oscillator tuning, settling, control step and swing
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from fridtc import corners, ngspice, tuning

CELLS = tuning.CELLS + ("cml2cmos", "div23_tspc")    # the top-load run takes the whole divider
TOP_BENCH = tuning.ROOT / "benches" / "vco_top.spice"
MMD = tuning.ROOT / "spice" / "mmd.spice"

BANDS           = range(8)
POINTS          = 5                # control voltages a band, 0.4 V to vdd - 0.4 V
GAIN_BAND       = 3                # holds the 3.03 GHz lock point at tt
HELD_BAND       = 3
STEP_AT         = 150e-9           # control step up, after the start-up has settled
STEP_BACK       = 230e-9           # and back down
HELD_STOP       = 310e-9
STEP_SIZE       = 0.02
FAST_AFTER      = 10e-9            # one reference cycle: what moves later is the slow part
FAST_WINDOW     = 10e-9
FINAL_WINDOW    = 20e-9
SETTLE_WINDOW   = 10e-9
SETTLE_BAND     = 20e3             # settled once every later window is this close to the final
SLOW_SHARE_MAX  = 0.02
# Smallest differential peak on which the divider counted right: mmd_sine at ss and
# 2.69 GHz with --amplitude 0.15 (0.15 V a side), every one of its 26 intervals right.
DIVIDER_DRIVE   = 0.30
# A settled tank's peak moves by about 0.1% from cycle to cycle with the time step, where a
# start-up kick with no oscillator behind it loses most of its swing in one window.
SWING_TOLERANCE = 0.005
STEP            = "6p"
# The lowest frequency is read again on the top's loads, at a step and at half
# of it. At ff, 1.89 V and -40 C the 6 ps staircase read band 7 3.0 MHz slow at
# 0.4 V, 2.5 ps 0.42 MHz slow against 1.25 ps, and the top's loads moved it by
# 0.05 MHz (design runs of the two benches).
LOW_BAND        = 7                # the slowest band, where the lowest frequency lies
LOW_STEPS       = ("2.5p", "1.25p")
JOBS            = 3
NICE            = 5                # below the loop bench's chains, within the 30 minutes at full load


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- held run and control step
def held_deck(header, cells, vdd):
    middle = vdd / 2
    corners_ = [(0, middle), (STEP_AT, middle), (STEP_AT + tuning.RAMP, middle + STEP_SIZE),
                (STEP_BACK, middle + STEP_SIZE), (STEP_BACK + tuning.RAMP, middle), (HELD_STOP, middle)]
    pwl = " ".join(f"{moment:.4e} {volts:.5f}" for moment, volts in corners_)
    title, netlist = tuning.BENCH.read_text().split("\n", 1)
    lines = [".control",
             f"alterparam bit0 = {HELD_BAND & 1}",
             f"alterparam bit1 = {(HELD_BAND >> 1) & 1}",
             f"alterparam bit2 = {(HELD_BAND >> 2) & 1}",
             "reset",
             f"alter @vctl[pwl] = [ {pwl} ]",
             f"tran {STEP} {HELD_STOP:.4e} 0 {STEP}",
             "wrdata held.txt v(tp)-v(tn) i(vsup)",
             ".endc", ".end"]
    return "\n".join([title, header, cells, netlist] + lines) + "\n"


def settling_time(rises, stop):
    """Start of the first window after which every window stays within SETTLE_BAND of the last."""
    final = tuning.frequency(rises, stop - FINAL_WINDOW, stop)
    starts = np.arange(rises[0], stop - SETTLE_WINDOW, 1e-9)
    off = [abs(tuning.frequency(rises, start, start + SETTLE_WINDOW) - final) > SETTLE_BAND
           for start in starts]
    late = [start for start, bad in zip(starts, off) if bad]
    return (late[-1] + 1e-9 if late else starts[0]) + SETTLE_WINDOW, final


def step_share(rises, at, stop):
    """Jump one reference cycle after a step and the slow part after it, as a share of the whole."""
    before = tuning.frequency(rises, at - FINAL_WINDOW, at)
    early = tuning.frequency(rises, at + FAST_AFTER, at + FAST_AFTER + FAST_WINDOW)
    final = tuning.frequency(rises, stop - FINAL_WINDOW, stop)
    return final - before, (final - early) / (final - before)


def held(header, cells, folder, vdd, usage):
    ngspice.run(held_deck(header, cells, vdd), folder, name="held", usage=usage)
    data = np.loadtxt(folder / "held.txt", ndmin=2)
    time, value = data[:, 0], data[:, 1]
    rises = tuning.crossings(time, value)
    settle, final = settling_time(rises, STEP_AT)
    up, up_share = step_share(rises, STEP_AT, STEP_BACK)
    down, down_share = step_share(rises, STEP_BACK, HELD_STOP)
    start, end = tuning.swing(time, value, rises, STEP_AT - FINAL_WINDOW, STEP_AT)
    return dict(settle=settle, final=final, up=up, up_share=up_share, down=down,
                down_share=down_share, swing=end, swing_start=start)


# ---------------------------------------------------------------- low end on the top's loads
def top_cells(cells):
    """The bench's cells with the kit's standard cells and the divider's mmd level."""
    return "\n".join([f".include {corners.HD_SPICE}", cells, MMD.read_text()])


def low_end(header, cells, folder, vdd, usage):
    """Band LOW_BAND at 0.4 V on the top's loads at each of LOW_STEPS, as {step: frequency}."""
    found = {}
    for step in LOW_STEPS:
        spent = {}
        points = tuning.measure(header, top_cells(cells), folder / f"step{step}", [LOW_BAND], [0.4], vdd,
                                step, spent, bench=TOP_BENCH)
        usage[step] = spent["cpu_s"]
        found[step] = points[LOW_BAND][0]["frequency"]
    return found


# ---------------------------------------------------------------- band figures
def band_figures(points):
    """Band edges, overlap, step and reach from the staircase points of every band."""
    low = {band: rows[0]["frequency"] for band, rows in points.items()}
    high = {band: rows[-1]["frequency"] for band, rows in points.items()}
    middle = {band: rows[len(rows) // 2]["frequency"] for band, rows in points.items()}
    overlap = step_min = reach = np.inf
    for band in sorted(points)[:-1]:
        step = middle[band] - middle[band + 1]
        overlap = min(overlap, 100 * (high[band + 1] - low[band]) / step)
        step_min = min(step_min, 100 * step / middle[band])
        reach = min(reach, (high[band + 1] - middle[band + 1]) / step, (middle[band] - low[band]) / step)
    return dict(fmin=min(low.values()), fmax=max(high.values()), overlap=overlap,
                step_min=step_min, reach=reach)


def main(argv=None):
    parser = argparse.ArgumentParser(description="oscillator tuning, settling and control step")
    parser.add_argument("--corner", default="tt", help="corner of a design run outside signoff")
    parser.add_argument("--folder", help="run folder of a design run outside signoff")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs side by side")
    options = parser.parse_args(argv)
    corner, vdd, folder, header, cells = corners.bench_environment(options, "vco", CELLS)
    ngspice.share(max(1, options.jobs))
    volts = list(np.round(np.linspace(0.4, vdd - 0.4, POINTS), 4))

    # one staircase run a band, and the held run, side by side
    usage = {name: {} for name in ["held", "low_end", *(f"band{band}" for band in BANDS)]}
    with ThreadPoolExecutor(max_workers=max(1, options.jobs) + 1) as pool:
        lowest = pool.submit(low_end, header, cells, folder / "low_end", vdd, usage["low_end"])
        steady = pool.submit(held, header, cells, folder / "held", vdd, usage["held"])
        bands = {band: pool.submit(tuning.measure, header, cells, folder / f"band{band}", [band],
                                   volts, vdd, STEP, usage[f"band{band}"])
                 for band in BANDS}
        points = {band: future.result()[band] for band, future in bands.items()}
        result = steady.result()
        low = lowest.result()
    for name, spent in usage.items():
        print(f"{name}_cpu_s = {sum(spent.values()) if name == 'low_end' else spent['cpu_s']:.1f}")

    # tuning table
    for band, rows in points.items():
        for row in rows:
            print(f"table {band} {row['vctrl']:.4f} {row['frequency']:.6e} "
                  f"{row['swing_start']:.4f} {row['swing_end']:.4f}")
    figures = band_figures(points)
    gain_rows = points[GAIN_BAND]
    kvco = ((gain_rows[3]["frequency"] - gain_rows[1]["frequency"])
            / (gain_rows[3]["vctrl"] - gain_rows[1]["vctrl"]))
    power = max(-row["supply"] * vdd for rows in points.values() for row in rows)
    # lowest frequency: the staircase's low end must be the band read on the top's loads
    slowest = min(points, key=lambda band: points[band][0]["frequency"])
    if slowest != LOW_BAND or points[slowest][0]["vctrl"] != 0.4:
        raise BenchError(f"the lowest frequency lies on band {slowest}, not on band {LOW_BAND} at 0.4 V")
    coarse, fine = (low[step] for step in LOW_STEPS)
    print(f"fmin_ghz = {fine / 1e9:.5f}")
    print(f"fmin_half_step_mhz = {abs(fine - coarse) / 1e6:.3f}")
    print(f"fmin_table_ghz = {figures['fmin'] / 1e9:.5f}")
    print(f"table_low_error_mhz = {(figures['fmin'] - fine) / 1e6:.3f}")
    print(f"fmax_ghz = {figures['fmax'] / 1e9:.5f}")
    print(f"overlap_pct = {figures['overlap']:.2f}")
    print(f"band_step_pct_min = {figures['step_min']:.4f}")
    print(f"reach_steps_min = {figures['reach']:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")

    # settling and control step
    middle = gain_rows[len(gain_rows) // 2]["frequency"] if HELD_BAND == GAIN_BAND else None
    print(f"settling_ns = {result['settle'] * 1e9:.1f}")
    print(f"held_ghz = {result['final'] / 1e9:.6f}")
    if middle is not None:
        print(f"staircase_minus_held_khz = {(middle - result['final']) / 1e3:.1f}")
    print(f"step_up_mhz = {result['up'] / 1e6:.4f}")
    print(f"step_down_mhz = {result['down'] / 1e6:.4f}")
    print(f"step_up_slow_pct = {result['up_share'] * 100:.3f}")
    print(f"step_down_slow_pct = {result['down_share'] * 100:.3f}")
    slow = max(abs(result["up_share"]), abs(result["down_share"]))
    print(f"step_slow_pct = {slow * 100:.3f}")
    print(f"step_slow_check = {'met' if slow < SLOW_SHARE_MAX else 'unmet'} "
          f"(own check below {SLOW_SHARE_MAX * 100:.0f}%, listed in signoff/pending when unmet)")

    # swing: every point must hold its swing through its window, above the divider's drive
    swings = [(band, row) for band, rows in points.items() for row in rows]
    swing_start = min(row["swing_start"] for _, row in swings)
    swing_end = min(row["swing_end"] for _, row in swings)
    print(f"swing_v = {swing_end:.4f}")
    print(f"swing_start_v = {swing_start:.4f}")
    print(f"held_swing_v = {result['swing']:.4f}")
    print(f"divider_drive_v = {DIVIDER_DRIVE:.2f}")
    failed = []
    for band, row in swings:
        if row["swing_end"] < row["swing_start"] * (1 - SWING_TOLERANCE):
            failed.append(f"band {band} at {row['vctrl']:.3f} V: swing falls from "
                          f"{row['swing_start']:.4f} to {row['swing_end']:.4f} V over its window")
        if row["swing_end"] <= DIVIDER_DRIVE:
            failed.append(f"band {band} at {row['vctrl']:.3f} V: swing {row['swing_end']:.4f} V is not "
                          f"above the divider's {DIVIDER_DRIVE:.2f} V")
    ngspice.print_runs(folder)
    print(f"bench_cpu_s = {ngspice.child_cpu_seconds():.1f}")
    for reason in failed:
        print(f"vco bench failed: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    os.nice(NICE)
    try:
        sys.exit(main())
    except (BenchError, ValueError, ngspice.SimulationError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
