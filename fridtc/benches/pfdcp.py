# ----------------------------------------------------------------------------
# pfdcp.py : PFD, pump, filter and bang-bang flop in lock
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fridtc import bbsign, corners, dtcmerge, ngspice, spur, tuning
from fridtc.lockmeas import crossings, pair_errors

F_REF         = 100e6
PERIOD        = 1 / F_REF
FIRST_EDGE    = 2e-9
EDGE          = 100e-12
CODE          = 8
PRESET_SEL    = 5             # 0.50 vdd
LOCK_GHZ      = 3.03
SEARCH_RUNS   = 3
SEARCH_CYCLES = 2
NOMINAL_ICP   = 200e-6
SLOPE_SPAN    = 1e-12
SEARCH_SPAN   = 1.5e-9        # the divider edge stays after the run start
FINAL_CYCLES  = 8
SPUR_CYCLES   = 6
SAMPLE_RATE   = 50e9
BANDGAP_L     = 259.3         # res_high_po_1p41 length for 60 kohm at tt
CELLS         = ("pfd", "cp", "lf", "vco", "coil", "div23_cml", "outbuf", "bias", "bbpd",
                 "cml2cmos", "dtc")

# Longer steps are not safe here. At 50 ps the tt ripple came out four times
# larger, and at 100 ps the code 0 flop threshold moved by about 2.5 ps.
LOCK_STEP     = 20e-12
FLOP_STEP     = 20e-12

COARSE_SKEWS  = np.arange(-24, 24.1, 6) * 1e-12
FLIP_STEPS    = (6.0, 1.5, 0.25)  # ps, coarse sweep then refinements
FLOP_PERIOD   = 10e-9         # 5 ns runs moved the code 63 threshold by 0.25 ps at tt
SETTLE_CYCLES = 1
DECISION_AT   = 0.9           # of a period after the reference edge
TRIM_EDGE     = 0.05e-9
TRIM_STOP     = 0.45e-9
TRIM_STEP     = 4e-12
ENABLE_AT     = 5e-9
ENABLE_WAIT   = 20e-9
ENABLE_LIMIT  = 5.0           # percent, gated by the loop bench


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


def bandgap_lines(suffix=""):
    """iref from 1.2 V across 60 kohm; the F source stands for the chip's bandgap mirror."""
    return [f"vbg{suffix} nbg{suffix} 0 1.2",
            f"xrbg{suffix} nbg{suffix} nsense{suffix} 0 sky130_fd_pr__res_high_po_1p41 l={BANDGAP_L}",
            f"vsense{suffix} nsense{suffix} 0 0",
            f"firef{suffix} 0 iref{suffix} vsense{suffix} 1"]


def bias_lines(vdd, sel, supply="vdd", suffix=""):
    levels = bits(sel, 4, vdd)
    lines = bandgap_lines(suffix)
    lines += [f"vps{index}{suffix} ps{index}{suffix} 0 {level}" for index, level in enumerate(levels)]
    lines += [f"xbias{suffix} iref{suffix} ib_cp{suffix} ib_opa{suffix} ib_vco{suffix} ib_cml{suffix} "
              f"vpreset{suffix} ps0{suffix} ps1{suffix} ps2{suffix} ps3{suffix} {supply} 0 bias",
              f"xcmlload{suffix} ib_cml{suffix} ib_cml{suffix} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2"]
    return lines


def netlist_text(cells):
    text = str(cells)
    return text if "\n" in text else Path(text).read_text()


def trim_bits(cells):
    """Number of skew trim inputs on the bbpd subcircuit."""
    for line in netlist_text(cells).splitlines():
        words = line.lower().split()
        if len(words) > 2 and words[0] == ".subckt" and words[1] == "bbpd":
            count = sum(1 for word in words[2:] if word[0] == "t" and word[1:].isdigit())
            if count:
                return count
    raise BenchError("no bbpd subcircuit with trim inputs in the cells")


# ---------------------------------------------------------------- pump currents
def pump_iv(header, cells, folder, vdd, code, vout_points):
    """Up and down pump currents (A, both positive) at each output voltage (V).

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
            include(cells, folder, "bench_cells.spice"),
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


# ---------------------------------------------------------------- enable transient
def enable_currents(header, cells, folder, vdd, vout, code=CODE, wait=ENABLE_WAIT):
    """Up and down currents (A) into vout, wait seconds after cp_en rises.

    Two equal pumps, each with its own bias block, hold one source steered to
    the output from before the enable, so each sees its own current.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stop = ENABLE_AT + wait + 2e-9
    trims = bits(code, 4, vdd)
    steering = {"u": (vdd, 0, 0, vdd), "d": (0, vdd, vdd, 0)}
    lines = ["* pump enable transient",
             include(header, folder, "header.spice"),
             f".include {corners.HD_SPICE}",
             include(cells, folder, "bench_cells.spice"),
             f"vvdd vdd 0 {vdd}",
             *[f"vtrim{index} t{index} 0 {level:g}" for index, level in enumerate(trims)],
             f"ven ens 0 pwl(0 0 {ENABLE_AT:.4e} 0 {ENABLE_AT + EDGE:.4e} {vdd})",
             "xen0 ens 0 0 vdd vdd enn sky130_fd_sc_hd__inv_1",
             "xen1 enn 0 0 vdd vdd cp_en sky130_fd_sc_hd__inv_2",
             "cw_cp_en cp_en 0 10f",
             f"vout vout 0 {vout:.4f}"]
    for name, levels in steering.items():
        lines += bias_lines(vdd, PRESET_SEL, suffix=name)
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


# ---------------------------------------------------------------- lock transient
def divider_source(vdd, skews, period=PERIOD):
    """Divider source, one skew for every cycle or a list with one a cycle."""
    high = period / 2 - EDGE
    if np.ndim(skews) == 0:
        return f"vdiv divs 0 pulse(0 {vdd} {FIRST_EDGE + skews:.6e} {EDGE} {EDGE} {high} {period})"
    points = ["0 0"]
    for cycle, skew in enumerate(skews):
        rise = FIRST_EDGE + cycle * period + skew
        points += [f"{rise:.7e} 0", f"{rise + EDGE:.7e} {vdd}",
                   f"{rise + EDGE + high:.7e} {vdd}", f"{rise + 2 * EDGE + high:.7e} 0"]
    return "vdiv divs 0 pwl(" + " ".join(points) + ")"


# The divider's output stage in cml2cmos, by device name. The chip's div net is
# driven by it, and the PFD's flops switch well away from mid-rail on its edge,
# so the benches that need the chip's lock point copy it rather than use an ideal
# source or the kit's inverters.
OUTPUT_STAGE = ("xmm1", "xmm2", "xmd1", "xmd2", "xmo1", "xmo2", "cw_out")
STAGE_INPUT  = "mo1"


def output_stage(netlist, node):
    """Lines of the divider's output stage, its input renamed to node."""
    match = re.search(r"(?ims)^\s*\.subckt\s+cml2cmos\b.*?\n(.*?)^\s*\.ends", netlist_text(netlist))
    if not match:
        raise BenchError("no cml2cmos subcircuit to copy the divider's output stage from")
    lines = {}
    for line in match.group(1).splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() in OUTPUT_STAGE:
            lines[words[0].lower()] = " ".join(node if word.lower() == STAGE_INPUT else word
                                               for word in words)
    missing = [name for name in OUTPUT_STAGE if name not in lines]
    if missing:
        raise BenchError(f"cml2cmos holds no {' '.join(missing)} for the divider's output stage")
    return [lines[name] for name in OUTPUT_STAGE]


def chip_drivers(netlist):
    """Deck lines that drive the PFD and flop inputs ref and div as the chip does.

    The reference passes the loop deck's two inverters and the DTC at code 0,
    and the divider source the divider's output stage, each with the analog
    top's wire and clock buffer on its net. The edges at the PFD pins then
    have the chip's shape, which sets the lock point and the flop threshold
    (doc/failures.rst 4.14).
    """
    from fridtc import cosim, modelfit
    nodes = {"out": "div", "vss": "0"}
    stage = [" ".join(nodes.get(word, word) for word in line.split())
             for line in output_stage(netlist, "divs")]
    return ["xref0 refs 0 0 vdd vdd refb sky130_fd_sc_hd__inv_2",
            "xref1 refb 0 0 vdd vdd refi sky130_fd_sc_hd__inv_4",
            "xbref refi 0 0 vdd vdd clkref sky130_fd_sc_hd__buf_2",
            "xdtc refi ref " + "0 " * 9 + "vdd 0 dtc",
            f"cw_ref ref 0 {modelfit.top_wire('cw_ref_d'):.4e}",
            *stage,
            "xbdiv div 0 0 vdd vdd clkdiv sky130_fd_sc_hd__buf_2",
            f"cw_div div 0 {modelfit.top_wire('cw_div'):.4e}",
            f"cw_clkdiv clkdiv 0 {cosim.WIRE_UM * cosim.WIRE_F_UM:.4e}"]


def lock_deck(header, cells, folder, vdd, skews, cycles, vlock, band, vco, bb_code, step=LOCK_STEP,
              period=PERIOD, drivers=None, delay=0.0):
    """PFD, pump, filter, flop and a stopped oscillator as the filter load, preset to vlock.

    drivers are the lines that drive ref and div from their sources refs and
    divs (chip_drivers), and delay moves the divider source against the
    skews (aligned_drivers gives both).
    """
    if drivers is None:
        raise BenchError("a lock run needs the lines that drive the PFD inputs")
    stop = FIRST_EDGE + cycles * period
    high = period / 2 - EDGE
    count = trim_bits(cells)
    if not 0 <= bb_code < 2 ** count:
        raise BenchError(f"flop trim code {bb_code} out of range")
    trim = " ".join(f"bt{bit}" for bit in range(count))
    lines = ["* pfdcp lock",
             include(header, folder, "header.spice"),
             f".include {corners.HD_SPICE}",
             include(cells, folder, "bench_cells.spice"),
             f"vvdd vdd 0 {vdd}",
             f"vpfd vdd_pfd 0 {vdd}",
             f"vcp vdd_cp 0 {vdd}",
             f"vbias vdd_bias 0 {vdd}",
             f"vbb vdd_bb 0 {vdd}",
             *bias_lines(vdd, PRESET_SEL, "vdd_bias"),
             "",
             "* reference and divider edges through their drivers",
             f"vref refs 0 pulse(0 {vdd} {FIRST_EDGE} {EDGE} {EDGE} {high} {period})",
             divider_source(vdd, np.asarray(skews, dtype=float) + delay, period),
             *drivers,
             "",
             "xpfd ref div up upb dn dnb vdd_pfd 0 pfd",
             *[f"vt{index} t{index} 0 {level:g}" for index, level in enumerate(bits(CODE, 4, vdd))],
             "xcp up upb dn dnb pout vpreset 0 vdd t0 t1 t2 t3 ib_cp ib_opa vdd_cp 0 cp",
             "vcharge pout lfin 0",
             "xlf lfin vctrl 0 lf",
             "",
             "* flop on the same edges, loaded by the logic's port cell",
             *[f"vbt{bit} bt{bit} 0 {level:g}" for bit, level in enumerate(bits(bb_code, count, vdd))],
             f"xbb ref div early {trim} vdd_bb 0 bbpd",
             "xearly early 0 0 vdd vdd early_l sky130_fd_sc_hd__buf_4",
             "cw_early early 0 5f"]
    if vco:
        lines += ["", "* stopped oscillator as the filter load",
                  *[f"vband{index} b{index} 0 {level:g}" for index, level in enumerate(bits(band, 3, vdd))],
                  "xvco tp tn vctrl b0 b1 b2 0 ib_vco vdd 0 vco",
                  "xcoil tp tn 0 coil"]
    else:
        lines += ["xvcoload ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2"]
    lines += [f".ic v(lfin)={vlock:.4f} v(xlf.mid)={vlock:.4f} v(vctrl)={vlock:.4f}",
              ".option method=trap",
              f".tran 2p {stop:.4e} 0 {step:.3g}",
              ".control",
              "run",
              "wrdata lock.txt v(vctrl) i(vcharge) v(up) v(dn) i(vpfd) i(vcp) i(vbias) v(early)",
              "wrdata pins.txt v(ref) v(div)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


PROBES = ("vctrl", "charge", "up", "dn", "ipfd", "icp", "ibias", "early")


def lock_run(header, cells, folder, vdd, skews, cycles, vlock, band, vco, bb_code, step=LOCK_STEP,
             period=PERIOD, drivers=None, delay=0.0):
    Path(folder).mkdir(parents=True, exist_ok=True)
    deck, stop = lock_deck(header, cells, folder, vdd, skews, cycles, vlock, band, vco, bb_code, step,
                           period, drivers, delay)
    result = Path(folder) / "lock.txt"
    if result.exists():
        result.unlink()
    ngspice.run(deck, folder, "lock")
    columns = ngspice.read_wrdata(result)
    if len(columns) != 2 * len(PROBES):
        raise BenchError(f"{result}: {len(columns)} columns, {2 * len(PROBES)} expected")
    time = columns[0]
    if time[-1] < stop * 0.999:
        raise BenchError(f"{result}: run ended at {time[-1]:.3e} s of {stop:.3e} s")
    keep = np.concatenate([[True], np.diff(time) > 0])
    trace = {"time": time[keep]}
    for index, name in enumerate(PROBES):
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


def decisions(trace, cycles, vdd, period=PERIOD):
    """Flop output (1 for divider first) read late in each reference cycle."""
    if cycles < 1:
        raise BenchError("no cycles to read")
    times = FIRST_EDGE + (np.arange(cycles) + DECISION_AT) * period
    if times[-1] > trace["time"][-1]:
        raise BenchError(f"run too short for {cycles} decisions")
    if not np.all(np.isfinite(trace["early"])):
        raise BenchError("flop output trace is garbled")
    levels = np.interp(times, trace["time"], trace["early"])
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise BenchError("flop output between the rails when read")
    return [int(level > vdd / 2) for level in levels]


def pin_skew(header, cells, folder, vdd, vlock, drivers, cycles=3):
    """Divider minus reference at the PFD pins (s) with both sources at zero skew."""
    lock_run(header, cells, folder, vdd, 0.0, cycles, vlock, 0, False, 2 ** (trim_bits(cells) - 1),
             drivers=drivers)
    columns = ngspice.read_wrdata(Path(folder) / "pins.txt")
    ref = crossings(columns[0], columns[1], vdd / 2)
    div = crossings(columns[0], columns[3], vdd / 2)
    if ref.size < 2 or div.size < 2:
        raise BenchError(f"{folder}: {ref.size} reference and {div.size} divider edges at the pins")
    return float(np.median(pair_errors(ref[-2:], div)))


def aligned_drivers(header, cells, folder, vdd, vlock):
    """The chip's PFD drivers, and the divider source delay that puts zero skew at the pins.

    The lock point and the flop's thresholds are both read with these, so
    they share one skew: divider minus reference at the PFD pins.
    """
    drivers = chip_drivers(cells)
    return drivers, -pin_skew(header, cells, folder, vdd, vlock, drivers)


# ---------------------------------------------------------------- block measurements
def lock_point(header, cells, folder, vdd, vlock, band=0, vco=False, bb_code=None, drivers=None,
               delay=0.0):
    """Divider delay behind the reference (s) at which the net pump charge is zero.

    Returns the delay, the slope of the net charge per cycle against it (C/s,
    about the pump current) and whether the search converged, at pump trim
    code 8. Each run holds one delay. In a trial with the delay moved from
    cycle to cycle, the charge of single cycles scattered by about 1 fC,
    which is 5 ps of delay. A pump that finds no balance within SEARCH_SPAN
    gives the searched delay of least net charge instead.
    """
    folder = Path(folder)
    bb_code = 2 ** (trim_bits(cells) - 1) if bb_code is None else bb_code
    skews, charges = [], []
    skew, slope = 0.0, NOMINAL_ICP
    for run in range(SEARCH_RUNS):
        trace = lock_run(header, cells, folder / f"search{run}", vdd, skew, SEARCH_CYCLES,
                         vlock, band, vco, bb_code, drivers=drivers, delay=delay)
        skews.append(skew)
        charges.append(charge_per_cycle(trace, SEARCH_CYCLES - 1))

        # Runs less than 1 ps apart give a slope made of charge noise, so the last good one stays.
        if run and abs(skews[-1] - skews[-2]) > SLOPE_SPAN:
            measured = (charges[-1] - charges[-2]) / (skews[-1] - skews[-2])
            slope = measured if measured > 0 else slope
        skew = float(np.clip(skew - charges[-1] / slope, -SEARCH_SPAN, SEARCH_SPAN))

    if abs(charges[-1]) <= max(0.5 * abs(charges[0]), 2e-15):
        return skew, slope, True
    best = int(np.argmin(np.abs(charges)))
    return skews[best], slope, False


def flop_threshold(header, cells, folder, vdd, vlock, bb_code=None, drivers=None, delay=0.0):
    """Divider delay behind the reference (s) at which the flop decision flips.

    Runs on the lock deck's own edges, with the divider edge moved from cycle
    to cycle: a coarse sweep, then finer steps across the flip region found
    so far, down to a quarter ps.
    """
    folder = Path(folder)
    bb_code = 2 ** (trim_bits(cells) - 1) if bb_code is None else bb_code
    offsets, early = [], []
    skews = list(COARSE_SKEWS)
    for run, step in enumerate(FLIP_STEPS):
        padded = [skews[0]] * SETTLE_CYCLES + skews
        trace = lock_run(header, cells, folder / f"flop{run}", vdd, padded, len(padded), vlock, 0,
                         False, bb_code, FLOP_STEP, FLOP_PERIOD, drivers, delay)
        offsets += skews
        early += decisions(trace, len(padded), vdd, FLOP_PERIOD)[SETTLE_CYCLES:]
        low, high = bbsign.flip_region([value * 1e12 for value in offsets], early)
        if run + 1 < len(FLIP_STEPS):
            skews = finer_skews(low, high, FLIP_STEPS[run + 1])
            if not skews:
                break
    return (low + high) / 2 * 1e-12


def flop_ends(header, cells, folder, vdd, vlock, top, drivers=None, delay=0.0):
    """Thresholds at trim codes 0 and top and the trim delay table, run side by side."""
    folder = Path(folder)
    with ThreadPoolExecutor(3) as pool:
        low = pool.submit(flop_threshold, header, cells, folder / "code0", vdd, vlock, 0, drivers, delay)
        high = pool.submit(flop_threshold, header, cells, folder / f"code{top}", vdd, vlock, top,
                           drivers, delay)
        delays = pool.submit(trim_delays, header, cells, folder / "trim", vdd)
        return low.result(), high.result(), delays.result()


def finer_skews(low, high, step):
    """Skews (s) at step (ps) strictly inside the flip region from low to high (ps)."""
    if not (step > 0 and high >= low):
        raise BenchError(f"can't refine from {low:g} to {high:g} ps in {step:g} ps steps")
    count = int(round((high - low) / step))
    return list((low + step * np.arange(1, count)) * 1e-12)


def trim_delays(header, cells, folder, vdd, codes=None):
    """Reference to sampling-clock delay (s) of the flop at each trim code.

    The threshold does not move by exactly this delay (0.93 to 1.28 times
    from code 32 to code 0 over corners, in trials), so the bench scales the
    table between thresholds measured at the two ends. The delay to the
    capture flop's output was no closer (1.31 times at tt). The table gives
    the trim's shape alone, so the kit's inverters that drive ref here serve:
    its ends are scaled to the thresholds read on the chip's drivers.
    """
    folder = Path(folder)
    count = trim_bits(cells)
    codes = list(range(2 ** count)) if codes is None else list(codes)
    runs = []
    for code in codes:
        runs += [f"alter vt{bit} dc={level:g}" for bit, level in enumerate(bits(code, count, vdd))]
        runs += [f"tran 2p {TRIM_STOP:.4e} 0 {TRIM_STEP:.3g}",
                 f"meas tran d{code} trig v(ref) val={vdd / 2} rise=1 targ v(xb.cks) val={vdd / 2} rise=1",
                 f"print d{code}"]
    lines = ["* flop trim table",
             include(header, folder, "header.spice"),
             f".include {corners.HD_SPICE}",
             include(cells, folder, "bench_cells.spice"),
             f"vvdd vdd 0 {vdd}",
             f"vr refs 0 pwl(0 0 {TRIM_EDGE:.4e} 0 {TRIM_EDGE + EDGE:.4e} {vdd})",
             "xref0 refs 0 0 vdd vdd refn sky130_fd_sc_hd__inv_1",
             "xref1 refn 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2",
             "cw_ref ref 0 5f",
             "vdiv div 0 0",
             *[f"vt{bit} t{bit} 0 0" for bit in range(count)],
             f"xb ref div early {' '.join(f't{bit}' for bit in range(count))} vdd 0 bbpd",
             ".control", *runs, ".endc", ".end"]
    figures, _ = ngspice.run("\n".join(lines) + "\n", folder, "trim")
    missing = [code for code in codes if f"d{code}" not in figures]
    if missing:
        raise BenchError(f"trim codes {missing} not measured")
    return np.array([figures[f"d{code}"] for code in codes])


def reset_width(header, cells, folder, vdd, vlock, skew=0.0, cycles=8, drivers=None, delay=0.0):
    """Mean PFD reset pulse (s), the shorter of the up and down pulse widths at skew."""
    trace = lock_run(header, cells, folder, vdd, skew, cycles, vlock, 0, False,
                     2 ** (trim_bits(cells) - 1), drivers=drivers, delay=delay)
    return min(pulse_widths(trace, name, vdd / 2, cycles - 2).mean() for name in ("up", "dn"))


# ---------------------------------------------------------------- oscillator gain
def oscillator(header, cells, folder, vdd, vco):
    """Gain (Hz/V), lock voltage and band from the tuning sweep of the oscillator cell."""
    if not vco:
        raise BenchError("the oscillator and coil cells are missing, and the spur needs their gain")
    folder = Path(folder) / "tuning"
    points = np.linspace(0.4, vdd - 0.4, 6)
    table = tuning.sweep(include(header, folder, "header.spice"), include(cells, folder, "bench_cells.spice"),
                         folder, range(8), points, vdd, jobs=2)
    band, vlock = tuning.lock_point(table, LOCK_GHZ * 1e9)
    return tuning.gain(table, band, vlock), vlock, band


# ---------------------------------------------------------------- bench
def in_lock(figures, balanced):
    """The bench's figures, without the spur when the pump has no lock point.

    A pump with no skew of zero net charge gives the loop no lock point, so a
    ripple read at the skew of least charge belongs to no locked state.
    """
    return dict(figures) if balanced else {name: value for name, value in figures.items()
                                           if name != "ref_spur_est_dbc"}


def environment(options):
    if "SIGNOFF_DIR" in os.environ:
        return (float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_DIR"]),
                Path(os.environ["SIGNOFF_HEADER"]), dtcmerge.signoff_cells())
    corner = options.corner
    folder = Path(options.folder or f"build/work/pfdcp/bench_{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    cells = corners.design_cells(CELLS)
    return corners.corners()[corner]["vdd"], folder, corners.header(corner), cells


def main(argv=None):
    parser = argparse.ArgumentParser(description="PFD, pump, filter and bang-bang flop")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    options = parser.parse_args(argv)
    vdd, folder, header, cells = environment(options)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = netlist_text(cells)
    vco = ".subckt vco " in netlist and ".subckt coil " in netlist
    mid = 2 ** (trim_bits(cells) - 1)

    # pump currents, oscillator gain and lock voltage
    # The pump sweep, and then the flop runs at the ends of the trim and the
    # enable transient, need nothing of the lock runs, so they run beside them.
    # The lock point and the flop thresholds are read on the chip's drivers,
    # with the divider source delayed so that zero skew is zero at the pins.
    with ThreadPoolExecutor(2) as pool:
        points = np.linspace(0.4, vdd - 0.4, 11)
        sweeping = pool.submit(pump_iv, header, cells, folder / "pump", vdd, CODE, points)
        gain, vlock, band = oscillator(header, cells, folder, vdd, vco)
        drivers, delay = aligned_drivers(header, cells, folder / "pins", vdd, vlock)
        up, down = sweeping.result()
        mismatch = 200 * (up - down) / (up + down)
        up_mid, down_mid = np.interp(vdd / 2, points, up), np.interp(vdd / 2, points, down)
        top = 2 * mid - 1
        ends = pool.submit(flop_ends, header, cells, folder, vdd, vlock, top, drivers, delay)
        enabling = pool.submit(enable_currents, header, cells, folder / "enable", vdd, vlock)

        # pump lock point, then the lock run at it
        skew, slope, balanced = lock_point(header, cells, folder, vdd, vlock, band, False, mid,
                                           drivers, delay)
        trace = lock_run(header, cells, folder / "lock", vdd, skew, FINAL_CYCLES, vlock, band, vco, mid,
                         drivers=drivers, delay=delay)
        start, end = window(trace, SPUR_CYCLES)
        grid, ripple = spur.resample(trace["time"], trace["vctrl"], SAMPLE_RATE)
        inside = (grid >= start) & (grid < end)
        amplitude = spur.tone(ripple[inside], SAMPLE_RATE, F_REF, detrend=True)
        residue = charge_per_cycle(trace, SPUR_CYCLES)
        lock = skew - residue / slope if balanced else skew

        widths = [pulse_widths(trace, name, vdd / 2, SPUR_CYCLES).mean() for name in ("up", "dn")]
        mask = (trace["time"] >= start) & (trace["time"] < end)
        supply = -(trace["ipfd"] + trace["icp"] + trace["ibias"])[mask]
        power = np.trapezoid(supply, trace["time"][mask]) / (end - start) * vdd

        low_end, high_end, delays = ends.result()
        enabled_up, enabled_down = enabling.result()

    # trim table between the flop thresholds, on the same edges
    scale = bbsign.trim_scale(high_end - low_end, delays[top] - delays[0])
    thresholds = list((low_end + (delays - delays[0]) * scale) * 1e12)
    codes = list(range(delays.size))
    _, _, largest = bbsign.trim_steps(codes, thresholds)
    margin = bbsign.trim_margin(low_end * 1e12, high_end * 1e12, lock * 1e12)
    trim_code = bbsign.centre_code(codes, thresholds, lock * 1e12)

    # enable transient
    enable_pct = mismatch_pct(enabled_up, enabled_down)

    figures = {"ref_spur_est_dbc": spur.fm_sideband_dbc(gain, amplitude, F_REF),
               "lock_residual_fc": residue * 1e15,
               "bb_trim_margin_ps": margin,
               "pfd_reset_ps": min(widths) * 1e12,
               "icp_up_ua": up_mid * 1e6,
               "icp_dn_ua": down_mid * 1e6,
               "mismatch_pct": float(np.max(np.abs(mismatch))),
               "enable_up_ua": enabled_up * 1e6,
               "enable_dn_ua": enabled_down * 1e6,
               "enable_mismatch_pct": enable_pct,
               "kvco_mhz_per_v": gain / 1e6,
               "ripple_uv": amplitude * 1e6,
               "lock_skew_ps": lock * 1e12,
               "pin_delay_ps": -delay * 1e12,
               "bb_threshold_ps": thresholds[mid],
               "bb_threshold_low_ps": low_end * 1e12,
               "bb_threshold_high_ps": high_end * 1e12,
               "bb_trim_code": trim_code,
               "bb_trim_scale": scale,
               "bb_trim_range_ps": (high_end - low_end) * 1e12,
               "bb_trim_step_max_ps": largest,
               "lock_balanced": int(balanced),
               "vlock_v": vlock,
               "power_mw": power * 1e3}
    if not balanced:
        print(f"ref_spur: no figure, the pump leaves {residue * 1e15:.1f} fC a cycle at the skew of "
              f"least charge within {SEARCH_SPAN * 1e9:.1f} ns, so the loop has no lock point")
    for name, value in in_lock(figures, balanced).items():
        print(f"{name} = {value:.6g}")
    print(f"bench_cpu_s = {ngspice.child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ngspice.SimulationError, ValueError, OSError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        sys.exit(1)
