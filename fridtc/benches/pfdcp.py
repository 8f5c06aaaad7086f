# ----------------------------------------------------------------------------
# pfdcp.py : PFD, pump, filter and bang-bang flop in lock
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fridtc import bbsign, blockruns, corners, dtcmerge, ngspice, spur, tuning
from fridtc.blockruns import F_REF, EDGE, RunError as BenchError
from fridtc.model import ModelError

FINAL_CYCLES  = 8
SPUR_CYCLES   = 6
SAMPLE_RATE   = 50e9
CELLS         = ("pfd", "cp", "lf", "vco", "coil", "div23_cml", "outbuf", "bias", "bbpd",
                 "cml2cmos", "dtc")
ENABLE_AT     = 5e-9
ENABLE_WAIT   = 20e-9
ENABLE_LIMIT  = 5.0           # percent, gated by the loop bench
ENDS          = ("low", "high")
SLOTS         = 6             # runs side by side; the fault checks run two corners at once
NICE          = 5             # below the loop bench's chains, within the 30 minutes at full load


# ---------------------------------------------------------------- enable transient
def enable_currents(header, cells, folder, vdd, vout, code=blockruns.CODE, wait=ENABLE_WAIT):
    """Up and down currents (A) into vout, wait seconds after cp_en rises.

    Two equal pumps, each with its own bias block, hold one source steered to
    the output from before the enable, so each sees its own current.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stop = ENABLE_AT + wait + 2e-9
    trims = blockruns.bits(code, 4, vdd)
    steering = {"u": (vdd, 0, 0, vdd), "d": (0, vdd, vdd, 0)}
    lines = ["* pump enable transient",
             blockruns.include(header, folder, "header.spice"),
             f".include {corners.HD_SPICE}",
             blockruns.include(cells, folder, "bench_cells.spice"),
             f"vvdd vdd 0 {vdd}",
             *[f"vtrim{index} t{index} 0 {level:g}" for index, level in enumerate(trims)],
             f"ven ens 0 pwl(0 0 {ENABLE_AT:.4e} 0 {ENABLE_AT + EDGE:.4e} {vdd})",
             "xen0 ens 0 0 vdd vdd enn sky130_fd_sc_hd__inv_1",
             "xen1 enn 0 0 vdd vdd cp_en sky130_fd_sc_hd__inv_2",
             "cw_cp_en cp_en 0 10f",
             f"vout vout 0 {vout:.4f}"]
    for name, levels in steering.items():
        lines += blockruns.bias_lines(vdd, blockruns.PRESET_SEL, suffix=name)
        lines += [f"v{pin}{name} {pin}{name} 0 {level:g}"
                  for pin, level in zip(("up", "upb", "dn", "dnb"), levels)]
        lines += [f"xcp{name} up{name} upb{name} dn{name} dnb{name} out{name} vpreset{name} 0 cp_en "
                  f"t0 t1 t2 t3 ib_cp{name} ib_opa{name} vdd 0 cp",
                  f"vmeas{name} out{name} vout 0"]
    lines += [".option method=trap",
              f".tran 10p {stop:.4e}",
              ".control",
              "run",
              "wrdata enable.txt i(vmeasu) i(vmeasd)",
              ".endc", ".end"]
    result = folder / "enable.txt"
    if result.exists():
        result.unlink()
    ngspice.run("\n".join(lines) + "\n", folder, "enable")
    columns = ngspice.read_wrdata(result)
    if len(columns) != 4 or columns[0][-1] < stop * 0.999:
        raise BenchError(f"{result}: incomplete enable run")
    at = ENABLE_AT + wait
    return float(np.interp(at, columns[0], columns[1])), float(-np.interp(at, columns[2], columns[3]))


def mismatch_pct(up, down):
    """Up minus down over their mean, in percent."""
    if not (np.isfinite(up) and np.isfinite(down)) or up + down <= 0:
        raise BenchError(f"pump currents {up:.3g} A and {down:.3g} A can't be compared")
    return 200 * (up - down) / (up + down)


# ---------------------------------------------------------------- lock at one voltage
def lock_end(header, cells, folder, vdd, end, bb_code, drivers, delay):
    """Lock point, ripple and spur of the pump at one lock voltage of the channel grid.

    end holds the channel's vctrl, band, ratio and oscillator gain (kvco). The
    lock point is searched without the oscillator, and the run at it carries
    the stopped oscillator on the channel's band as the filter load.
    """
    folder = Path(folder)
    vlock, band, ratio = end["vctrl"], end["band"], end["ratio"]
    skew, slope, balanced = blockruns.lock_point(header, cells, folder, vdd, vlock, band, False, bb_code,
                                                 drivers, delay)
    trace = blockruns.lock_run(header, cells, folder / "lock", vdd, skew, FINAL_CYCLES, vlock, band, True,
                               bb_code, drivers=drivers, delay=delay)
    start, stop = blockruns.window(trace, SPUR_CYCLES)
    grid, ripple = spur.resample(trace["time"], trace["vctrl"], SAMPLE_RATE)
    inside = (grid >= start) & (grid < stop)
    amplitude = spur.tone(ripple[inside], SAMPLE_RATE, F_REF, detrend=True)
    residue = blockruns.charge_per_cycle(trace, SPUR_CYCLES)
    widths = [blockruns.pulse_widths(trace, name, vdd / 2, SPUR_CYCLES).mean() for name in ("up", "dn")]
    mask = (trace["time"] >= start) & (trace["time"] < stop)
    supply = -(trace["ipfd"] + trace["icp"] + trace["ibias"])[mask]
    power = np.trapezoid(supply, trace["time"][mask]) / (stop - start) * vdd
    gain = end["kvco"]
    return {"vctrl": vlock, "band": band, "ratio": ratio, "kvco": gain, "balanced": balanced,
            "lock": skew - residue / slope if balanced else skew, "residue": residue,
            "amplitude": amplitude, "spur": spur.fm_sideband_dbc(gain, amplitude, F_REF),
            "reset": min(widths), "power": power}


def lock_ends(table, vdd):
    """Lowest and highest lock voltage of the channel grid, with band, ratio and oscillator gain."""
    ends = []
    for vctrl, band, ratio in blockruns.lock_range(table, vdd):
        gain = tuning.gain({int(b): [tuple(p) for p in v] for b, v in table.items()}, band, vctrl)
        ends.append({"vctrl": vctrl, "band": band, "ratio": ratio, "kvco": gain})
    return ends


# ---------------------------------------------------------------- bench
def worst(locks):
    """The bench's figures from the lock runs at the ends of the lock range.

    The spur is the higher of the two and the trim margin the smaller, and
    the lock point and lock voltage are those of the end with that margin.
    """
    if not locks:
        raise BenchError("no lock runs to judge")
    for lock in locks:
        if not all(np.isfinite(lock[name]) for name in ("spur", "margin", "lock", "vctrl")):
            raise BenchError(f"lock run at {lock.get('vctrl')} V gives a figure that is not finite")
    nearest = min(locks, key=lambda lock: lock["margin"])
    return {"ref_spur_est_dbc": max(lock["spur"] for lock in locks),
            "bb_trim_margin_ps": nearest["margin"],
            "lock_skew_ps": nearest["lock"] * 1e12,
            "vlock_worst_v": nearest["vctrl"]}


def in_lock(figures, balanced):
    """The bench's figures, without the spur when the pump has no lock point.

    A pump with no skew of zero net charge gives the loop no lock point, so a
    ripple read at the skew of least charge belongs to no locked state.
    """
    return dict(figures) if balanced else {name: value for name, value in figures.items()
                                           if not name.startswith("ref_spur")}


def environment(options):
    if "SIGNOFF_DIR" in os.environ:
        return (float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_DIR"]),
                Path(os.environ["SIGNOFF_HEADER"]), dtcmerge.signoff_cells())
    corner = options.corner
    label = corner if options.temp is None else f"{corner}_{options.temp:g}"
    folder = Path(options.folder or f"build/work/pfdcp/bench_{label}")
    folder.mkdir(parents=True, exist_ok=True)
    cells = corners.design_cells(CELLS)
    return corners.corners()[corner]["vdd"], folder, corners.header(corner, temp=options.temp), cells


def main(argv=None):
    parser = argparse.ArgumentParser(description="PFD, pump, filter and bang-bang flop")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's (C)")
    options = parser.parse_args(argv)
    vdd, folder, header, cells = environment(options)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.share(SLOTS)
    netlist = blockruns.netlist_text(cells)
    if not (".subckt vco " in netlist and ".subckt coil " in netlist):
        raise BenchError("the oscillator and coil cells are missing, and the spur needs their gain")
    mid = 2 ** (blockruns.trim_bits(cells) - 1)
    top = 2 * mid - 1

    # pump currents, tuning table and the channel grid's lock voltages
    # The lock voltages come from the logic's calibration on this bench's own
    # tuning table, the model's nine-point table, so they are the model's. The
    # flop runs and the enable transient need nothing of the lock runs, so they
    # run beside them, at the middle of the lock range. The lock point and the
    # flop thresholds are read on the chip's drivers, with the divider source
    # delayed so that zero skew is zero at the pins. The run slots of
    # ngspice.share hold the runs to SLOTS at a time.
    with ThreadPoolExecutor(4) as pool:
        points = np.linspace(0.4, vdd - 0.4, 11)
        sweeping = pool.submit(blockruns.pump_iv, header, cells, folder / "pump", vdd, blockruns.CODE,
                               points)
        table = blockruns.tuning_table(header, cells, folder / "tuning", vdd, jobs=SLOTS)
        ends = lock_ends(table, vdd)
        centre = (ends[0]["vctrl"] + ends[1]["vctrl"]) / 2
        drivers, delay = blockruns.aligned_drivers(header, cells, folder / "pins", vdd, centre)
        up, down = sweeping.result()
        mismatch = 200 * (up - down) / (up + down)
        up_mid, down_mid = np.interp(vdd / 2, points, up), np.interp(vdd / 2, points, down)
        flop = pool.submit(blockruns.flop_ends, header, cells, folder / "flop", vdd, centre, top, drivers,
                           delay)
        enabling = pool.submit(enable_currents, header, cells, folder / "enable", vdd, centre)

        # lock point, ripple and spur at both ends of the lock range
        locking = [pool.submit(lock_end, header, cells, folder / f"lock_{name}", vdd, end, mid, drivers, delay)
                   for name, end in zip(ENDS, ends)]
        locks = [job.result() for job in locking]
        low_end, high_end, delays = flop.result()
        enabled_up, enabled_down = enabling.result()

    # trim table between the flop thresholds, on the same edges
    scale = bbsign.trim_scale(high_end - low_end, delays[top] - delays[0])
    thresholds = list((low_end + (delays - delays[0]) * scale) * 1e12)
    codes = list(range(delays.size))
    _, _, largest = bbsign.trim_steps(codes, thresholds)
    for lock in locks:
        lock["margin"] = bbsign.trim_margin(low_end * 1e12, high_end * 1e12, lock["lock"] * 1e12)
        lock["code"] = bbsign.centre_code(codes, thresholds, lock["lock"] * 1e12)
    balanced = all(lock["balanced"] for lock in locks)

    # enable transient
    enable_pct = mismatch_pct(enabled_up, enabled_down)

    figures = worst(locks)
    for name, lock in zip(ENDS, locks):
        figures.update({f"ref_spur_{name}_dbc": lock["spur"],
                        f"bb_trim_margin_{name}_ps": lock["margin"],
                        f"lock_skew_{name}_ps": lock["lock"] * 1e12,
                        f"vlock_{name}_v": lock["vctrl"],
                        f"band_{name}": lock["band"],
                        f"ratio_{name}": lock["ratio"],
                        f"kvco_{name}_mhz_per_v": lock["kvco"] / 1e6,
                        f"ripple_{name}_uv": lock["amplitude"] * 1e6,
                        f"lock_residual_{name}_fc": lock["residue"] * 1e15,
                        f"bb_trim_code_{name}": lock["code"]})
    figures.update({"pfd_reset_ps": min(lock["reset"] for lock in locks) * 1e12,
                    "icp_up_ua": up_mid * 1e6,
                    "icp_dn_ua": down_mid * 1e6,
                    "mismatch_pct": float(np.max(np.abs(mismatch))),
                    "enable_up_ua": enabled_up * 1e6,
                    "enable_dn_ua": enabled_down * 1e6,
                    "enable_mismatch_pct": enable_pct,
                    "pin_delay_ps": -delay * 1e12,
                    "bb_threshold_ps": thresholds[mid],
                    "bb_threshold_low_ps": low_end * 1e12,
                    "bb_threshold_high_ps": high_end * 1e12,
                    "bb_trim_scale": scale,
                    "bb_trim_range_ps": (high_end - low_end) * 1e12,
                    "bb_trim_step_max_ps": largest,
                    "lock_balanced": int(balanced),
                    "power_mw": max(lock["power"] for lock in locks) * 1e3})
    for name, lock in zip(ENDS, locks):
        if not lock["balanced"]:
            print(f"ref_spur: no figure, at {lock['vctrl']:.3f} V the pump leaves "
                  f"{lock['residue'] * 1e15:.1f} fC a cycle at the skew of least charge within "
                  f"{blockruns.SEARCH_SPAN * 1e9:.1f} ns, so the loop has no lock point there")
    for name, value in in_lock(figures, balanced).items():
        print(f"{name} = {value:.6g}")
    ngspice.print_runs(folder)
    print(f"bench_cpu_s = {ngspice.child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    os.nice(NICE)
    try:
        sys.exit(main())
    except (BenchError, ModelError, ngspice.SimulationError, bbsign.MeasureError, ValueError,
            OSError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        sys.exit(1)
