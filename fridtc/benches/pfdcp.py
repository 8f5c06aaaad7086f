# ----------------------------------------------------------------------------
# pfdcp.py : reference spur of PFD, pump and filter in lock
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from fridtc import corners, ngspice, spur, tuning
from fridtc.lockmeas import crossings

F_REF         = 100e6
PERIOD        = 1 / F_REF
FIRST_EDGE    = 2e-9
EDGE          = 100e-12
CODE          = 8
PRESET_SEL    = 5             # 0.50 vdd
LOCK_GHZ      = 3.03
SEARCH_RUNS   = 3
SEARCH_CYCLES = 6
FINAL_CYCLES  = 28
SPUR_CYCLES   = 20
SAMPLE_RATE   = 50e9
BANDGAP_L     = 259.3         # res_high_po_1p41 length for 60 kohm at tt
CELLS         = ("pfd", "cp", "lf", "vco", "coil", "bias")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- deck parts
def include(item, folder, name):
    """An .include line for a path, or for text written into folder."""
    text = str(item)
    if "\n" in text:
        Path(folder).mkdir(parents=True, exist_ok=True)
        path = Path(folder) / name
        path.write_text(text)
        return f".include {path.resolve()}"
    path = Path(text)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    return f".include {path.resolve()}"


def bits(code, count, vdd):
    return [vdd if (code >> index) & 1 else 0.0 for index in range(count)]


def bandgap_lines():
    """iref from 1.2 V across 60 kohm; the F source stands for the chip's bandgap mirror."""
    return ["vbg nbg 0 1.2",
            f"xrbg nbg nsense 0 sky130_fd_pr__res_high_po_1p41 l={BANDGAP_L}",
            "vsense nsense 0 0",
            "firef 0 iref vsense 1"]


def bias_lines(vdd, sel, supply="vdd"):
    levels = bits(sel, 4, vdd)
    lines = bandgap_lines()
    lines += [f"vps{index} ps{index} 0 {level}" for index, level in enumerate(levels)]
    lines += [f"xbias iref ib_cp ib_opa ib_vco ib_cml vpreset ps0 ps1 ps2 ps3 {supply} 0 bias",
              "xcmlload ib_cml ib_cml vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2"]
    return lines


# ---------------------------------------------------------------- pump currents
def pump_currents(header, cells, folder, code, vout_points, vdd):
    """Up and down pump currents (A, both positive) at each output voltage.

    The pump takes its ib and ibo from the bias block, fed by the bench bandgap.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vout_points = np.asarray(vout_points, dtype=float)
    if vout_points.ndim != 1 or vout_points.size < 2 or np.any(np.diff(vout_points) <= 0):
        raise BenchError("vout_points must rise through two or more points")
    if not 0 <= code <= 15:
        raise BenchError(f"trim code {code} out of range")

    low, high = vout_points[0], vout_points[-1]
    steps = max(int(np.ceil((high - low) / 0.05)), 2)
    sweep = f"vout {low:.9g} {high + (high - low) / steps / 2:.9g} {(high - low) / steps:.9g}"
    deck = ["* pump currents",
            include(header, folder, "header.spice"),
            f".include {corners.HD_SPICE}",
            include(cells, folder, "cells.spice"),
            f"vvdd vdd 0 {vdd}",
            *bias_lines(vdd, PRESET_SEL),
            "vup up 0 0", "vupb upb 0 0", "vdn dn 0 0", "vdnb dnb 0 0",
            *[f"vtrim{index} t{index} 0 {level:g}" for index, level in enumerate(bits(code, 4, vdd))],
            "xcp up upb dn dnb pout vpreset 0 vdd t0 t1 t2 t3 ib_cp ib_opa vdd 0 cp",
            "vmeas pout vout 0",
            "vout vout 0 0",
            ".control",
            f"alter vup dc={vdd}", f"alter vdnb dc={vdd}",
            f"dc {sweep}",
            "wrdata up.txt i(vmeas)",
            "alter vup dc=0", f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", "alter vdnb dc=0",
            f"dc {sweep}",
            "wrdata down.txt i(vmeas)",
            ".endc", ".end"]
    for name in ("up.txt", "down.txt"):
        if (folder / name).exists():
            (folder / name).unlink()
    ngspice.run("\n".join(deck) + "\n", folder, "pump")
    currents = []
    for name in ("up.txt", "down.txt"):
        volts, amps = ngspice.read_wrdata(folder / name)[:2]
        if volts.size < 3 or volts[0] > vout_points[0] + 1e-6 or volts[-1] < vout_points[-1] - 1e-6:
            raise BenchError(f"{folder / name}: sweep does not cover the requested points")
        currents.append(np.interp(vout_points, volts, amps))
    return currents[0], -currents[1]


# ---------------------------------------------------------------- lock transient
def lock_deck(header, cells, folder, vdd, skew, cycles, vlock, band, vco):
    """PFD, pump, filter and a stopped oscillator as the filter load, preset to vlock."""
    stop = FIRST_EDGE + cycles * PERIOD
    high = PERIOD / 2 - EDGE
    lines = ["* pfdcp lock",
             include(header, folder, "header.spice"),
             f".include {corners.HD_SPICE}",
             include(cells, folder, "cells.spice"),
             f"vvdd vdd 0 {vdd}",
             f"vpfd vdd_pfd 0 {vdd}",
             f"vcp vdd_cp 0 {vdd}",
             f"vbias vdd_bias 0 {vdd}",
             *bias_lines(vdd, PRESET_SEL, "vdd_bias"),
             "",
             "* reference and divider edges through kit drivers",
             f"vref refs 0 pulse(0 {vdd} {FIRST_EDGE} {EDGE} {EDGE} {high} {PERIOD})",
             f"vdiv divs 0 pulse(0 {vdd} {FIRST_EDGE + skew} {EDGE} {EDGE} {high} {PERIOD})",
             "xref0 refs 0 0 vdd vdd refn sky130_fd_sc_hd__inv_1",
             "xref1 refn 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2",
             "xdiv0 divs 0 0 vdd vdd divn sky130_fd_sc_hd__inv_1",
             "xdiv1 divn 0 0 vdd vdd div sky130_fd_sc_hd__inv_2",
             "cw_ref ref 0 5f",
             "cw_div div 0 5f",
             "",
             "xpfd ref div up upb dn dnb vdd_pfd 0 pfd",
             f"vt0 t0 0 {bits(CODE, 4, vdd)[0]:g}", f"vt1 t1 0 {bits(CODE, 4, vdd)[1]:g}",
             f"vt2 t2 0 {bits(CODE, 4, vdd)[2]:g}", f"vt3 t3 0 {bits(CODE, 4, vdd)[3]:g}",
             "xcp up upb dn dnb pout vpreset 0 vdd t0 t1 t2 t3 ib_cp ib_opa vdd_cp 0 cp",
             "vcharge pout lfin 0",
             "xlf lfin vctrl 0 lf"]
    if vco:
        lines += ["", "* stopped oscillator as the filter load",
                  *[f"vband{index} b{index} 0 {level:g}" for index, level in enumerate(bits(band, 3, vdd))],
                  "xvco tp tn vctrl b0 b1 b2 0 ib_vco vdd 0 vco",
                  "xcoil tp tn 0 coil"]
    else:
        lines += ["xvcoload ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2"]
    lines += [f".ic v(lfin)={vlock:.4f} v(xlf.mid)={vlock:.4f} v(vctrl)={vlock:.4f}",
              ".option method=trap",
              f".tran 2p {stop:.4e} 0 20p",
              ".control",
              "run",
              "wrdata lock.txt v(vctrl) i(vcharge) v(up) v(dn) i(vpfd) i(vcp) i(vbias)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def lock_run(header, cells, folder, vdd, skew, cycles, vlock, band, vco):
    Path(folder).mkdir(parents=True, exist_ok=True)
    deck, stop = lock_deck(header, cells, folder, vdd, skew, cycles, vlock, band, vco)
    result = Path(folder) / "lock.txt"
    if result.exists():
        result.unlink()
    ngspice.run(deck, folder, "lock")
    columns = ngspice.read_wrdata(result)
    if len(columns) != 14:
        raise BenchError(f"{result}: {len(columns)} columns, 14 expected")
    time = columns[0]
    if time[-1] < stop * 0.999:
        raise BenchError(f"{result}: run ended at {time[-1]:.3e} s of {stop:.3e} s")
    keep = np.concatenate([[True], np.diff(time) > 0])
    trace = {"time": time[keep]}
    for index, name in enumerate(("vctrl", "charge", "up", "dn", "ipfd", "icp", "ibias")):
        trace[name] = columns[2 * index + 1][keep]
    trace["stop"] = stop
    return trace


def window(trace, cycles):
    """Start and end of the last whole reference cycles, placed between edges."""
    end = FIRST_EDGE + int(round((trace["stop"] - FIRST_EDGE) / PERIOD)) * PERIOD - PERIOD / 2
    start = end - cycles * PERIOD
    if start < trace["time"][0]:
        raise BenchError(f"run too short for {cycles} cycles")
    return start, end


def charge_per_cycle(trace, cycles):
    """Mean pump charge into the filter per reference cycle, over the last cycles."""
    start, end = window(trace, cycles)
    time, current = trace["time"], trace["charge"]
    if time.shape != current.shape or not np.all(np.isfinite(current)) or np.any(np.diff(time) <= 0):
        raise BenchError("pump current trace is garbled")

    # Integrate on the simulator's own points. Trap leaves a step-to-step ripple on
    # capacitor currents that a resampled grid would alias into a false charge.
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return (np.interp(end, time, charge) - np.interp(start, time, charge)) / cycles


def pulse_widths(trace, name, level, cycles):
    """High time of every pulse of one PFD output that starts in the window."""
    start, end = window(trace, cycles)
    rises = crossings(trace["time"], trace[name], level, rising=True)
    falls = crossings(trace["time"], trace[name], level, rising=False)
    rises = rises[(rises > start) & (rises < end)]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if len(widths) < cycles // 2:
        raise BenchError(f"{name}: {len(widths)} pulses in {cycles} cycles")
    return np.array(widths)


# ---------------------------------------------------------------- oscillator gain
def oscillator(header, cells, folder, vdd, vco):
    """Gain (Hz/V), lock voltage and band from the tuning sweep of the oscillator cell."""
    if not vco:
        raise BenchError("the oscillator and coil cells are missing, and the spur needs their gain")
    folder = Path(folder) / "tuning"
    points = np.linspace(0.4, vdd - 0.4, 6)
    table = tuning.sweep(include(header, folder, "header.spice"), include(cells, folder, "cells.spice"),
                         folder, range(8), points, vdd)
    band, vlock = tuning.lock_point(table, LOCK_GHZ * 1e9)
    return tuning.gain(table, band, vlock), vlock, band


# ---------------------------------------------------------------- bench
def environment(options):
    if "SIGNOFF_DIR" in os.environ:
        return (float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_DIR"]),
                Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
    corner = options.corner
    folder = Path(options.folder or f"build/work/pfdcp/bench_{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    spice = corners.ROOT / "spice"
    cells = "".join((spice / f"{cell}.spice").read_text() for cell in CELLS
                    if (spice / f"{cell}.spice").exists())
    return corners.corners()[corner]["vdd"], folder, corners.header(corner), cells


def main(argv=None):
    parser = argparse.ArgumentParser(description="PFD, pump and filter reference spur")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    options = parser.parse_args(argv)
    vdd, folder, header, cells = environment(options)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(cells).read_text() if isinstance(cells, Path) else cells
    vco = ".subckt vco " in netlist and ".subckt coil " in netlist

    # pump currents
    points = np.linspace(0.4, vdd - 0.4, 11)
    up, down = pump_currents(header, cells, folder / "pump", CODE, points, vdd)
    mismatch = 200 * (up - down) / (up + down)
    up_mid, down_mid = np.interp(vdd / 2, points, up), np.interp(vdd / 2, points, down)

    # oscillator gain and lock voltage
    gain, vlock, band = oscillator(header, cells, folder, vdd, vco)

    # charge balance search
    skews, charges = [], []
    skew, slope = 0.0, up_mid
    for run in range(SEARCH_RUNS):
        trace = lock_run(header, cells, folder / f"search{run}", vdd, skew, SEARCH_CYCLES, vlock, band, vco)
        skews.append(skew)
        charges.append(charge_per_cycle(trace, SEARCH_CYCLES - 2))
        if run and abs(skews[-1] - skews[-2]) > 0.1e-12:
            slope = (charges[-1] - charges[-2]) / (skews[-1] - skews[-2])
        skew -= charges[-1] / slope

    # lock run
    trace = lock_run(header, cells, folder / "lock", vdd, skew, FINAL_CYCLES, vlock, band, vco)
    start, end = window(trace, SPUR_CYCLES)
    grid, ripple = spur.resample(trace["time"], trace["vctrl"], SAMPLE_RATE)
    inside = (grid >= start) & (grid < end)
    amplitude = spur.tone(ripple[inside], SAMPLE_RATE, F_REF, detrend=True)
    residue = charge_per_cycle(trace, SPUR_CYCLES)

    widths = [pulse_widths(trace, name, vdd / 2, SPUR_CYCLES).mean() for name in ("up", "dn")]
    mask = (trace["time"] >= start) & (trace["time"] < end)
    supply = -(trace["ipfd"] + trace["icp"] + trace["ibias"])[mask]
    power = np.trapezoid(supply, trace["time"][mask]) / (end - start) * vdd

    figures = {"ref_spur_est_dbc": spur.fm_sideband_dbc(gain, amplitude, F_REF),
               "reset_pulse_ps": min(widths) * 1e12,
               "icp_up_ua": up_mid * 1e6,
               "icp_dn_ua": down_mid * 1e6,
               "mismatch_pct": float(np.max(np.abs(mismatch))),
               "kvco_mhz_per_v": gain / 1e6,
               "ripple_uv": amplitude * 1e6,
               "lock_skew_ps": (skew - residue / slope) * 1e12,
               "residual_charge_fc": residue * 1e15,
               "vlock_v": vlock,
               "power_mw": power * 1e3}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"bench_cpu_s = {ngspice.child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ngspice.SimulationError, ValueError, OSError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        sys.exit(1)
