# ----------------------------------------------------------------------------
# blockruns.py : block runs shared by the benches and model fit
# ----------------------------------------------------------------------------
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fridtc import bbsign, corners, cosim, modelsim, ngspice, tuning
from fridtc.lockmeas import crossings, pair_errors
from fridtc.model import Tuning

F_REF          = 100e6
PERIOD         = 1 / F_REF
FIRST_EDGE     = 2e-9
EDGE           = 100e-12
CODE           = 8
PRESET_SEL     = 5             # 0.50 vdd
SEARCH_RUNS    = 3
SEARCH_CYCLES  = 2
NOMINAL_ICP    = 200e-6
SLOPE_SPAN     = 1e-12
SEARCH_SPAN    = 1.5e-9        # the divider edge stays after the run start
BANDGAP_L      = 259.3         # res_high_po_1p41 length for 60 kohm at tt
TUNING_STEP    = "6p"
TOP            = corners.ROOT / "spice" / "fridtc.spice"

# Longer steps are not safe here. At 50 ps the tt ripple came out four times
# larger, and at 100 ps the code 0 flop threshold moved by about 2.5 ps.
LOCK_STEP      = 20e-12
FLOP_STEP      = 20e-12

COARSE_SKEWS   = np.arange(-24, 24.1, 6) * 1e-12
FLIP_STEPS     = (6.0, 1.5, 0.25)  # ps, coarse sweep then refinements
FLOP_PERIOD    = 10e-9         # 5 ns runs moved the code 63 threshold by 0.25 ps at tt
SETTLE_CYCLES  = 1
DECISION_AT    = 0.9           # of a period after the reference edge
TRIM_EDGE      = 0.05e-9
TRIM_STOP      = 0.8e-9        # code 63's edge comes after 0.45 ns at ss, 1.71 V and -40 C
TRIM_STEP      = 4e-12

DTC_CODE_DELAY = 0.5e-9        # code moves this long after each reference edge, as in the loop
DTC_STEP       = 50e-12
DTC_BITS       = 9


class RunError(RuntimeError):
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
        raise RunError(f"{path}: no such file")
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
    raise RunError("no bbpd subcircuit with trim inputs in the cells")


def top_wire(name):
    """Capacitance of one wire load of the analog top, from its netlist line."""
    for line in TOP.read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) == 4 and words[0].lower() == name:
            value = words[3].lower()
            units = {"f": 1e-15, "p": 1e-12}
            return float(value[:-1]) * units[value[-1]] if value[-1] in units else float(value)
    raise RunError(f"no wire load {name} in the analog top")


# ---------------------------------------------------------------- oscillator
def tuning_table(header, cells, folder, vdd, jobs=1):
    """Every band at nine control voltages, as the model's tuning table {"band": [[v, f], ...]}.

    The pump and model benches take this table at each corner, so its runs
    are shared runs, simulated once for both (fridtc.ngspice.run).
    """
    points = list(np.round(np.linspace(0.3, vdd - 0.3, 9), 4))
    folder = Path(folder)
    table = tuning.sweep(include(header, folder, "header.spice"),
                         include(cells, folder, "bench_cells.spice"),
                         folder, range(8), points, vdd, step=TUNING_STEP, jobs=jobs, shared=True)
    for band in table:
        tuning.curve(table, band)
    return {str(band): [[v, f] for v, f in sorted(points)] for band, points in table.items()}


def preset_levels(vdd):
    """Filter preset of every preset_sel code, the bias block's ladder."""
    return [(5 + sel) / 20 * vdd for sel in range(16)]


def lock_range(table, vdd):
    """Lowest and highest lock voltage of the channel grid, each as (vctrl, band, ratio).

    The logic's band search and gain calibration run on counts from the
    tuning table, as in the model.
    """
    try:
        return modelsim.lock_range(Tuning(table, preset_levels(vdd), vdd, F_REF))
    except ValueError as error:
        raise RunError(f"no lock range from the tuning table: {error}") from None


# ---------------------------------------------------------------- pump currents
def pump_iv(header, cells, folder, vdd, code, vout_points):
    """Up and down pump currents (A, both positive) at each output voltage (V).

    The pump takes its ib and ibo from the bias block, fed by the bench bandgap.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vout_points = np.asarray(vout_points, dtype=float)
    if vout_points.ndim != 1 or vout_points.size < 2 or np.any(np.diff(vout_points) <= 0):
        raise RunError("vout_points must rise through two or more points")
    if not 0 <= code <= 15:
        raise RunError(f"trim code {code} out of range")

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
            raise RunError(f"{folder / name}: sweep does not cover the requested points")
        currents.append(np.interp(vout_points, volts, amps))
    return currents[0], -currents[1]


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
        raise RunError("no cml2cmos subcircuit to copy the divider's output stage from")
    lines = {}
    for line in match.group(1).splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() in OUTPUT_STAGE:
            lines[words[0].lower()] = " ".join(node if word.lower() == STAGE_INPUT else word
                                               for word in words)
    missing = [name for name in OUTPUT_STAGE if name not in lines]
    if missing:
        raise RunError(f"cml2cmos holds no {' '.join(missing)} for the divider's output stage")
    return [lines[name] for name in OUTPUT_STAGE]


def chip_drivers(netlist):
    """Deck lines that drive the PFD and flop inputs ref and div as the chip does.

    The reference passes the loop deck's two inverters and the DTC at code 0,
    and the divider source the divider's output stage, each with the analog
    top's wire and clock buffer on its net. The edges at the PFD pins then
    have the chip's shape, which sets the lock point and the flop threshold
    (doc/failures.rst 4.14).
    """
    nodes = {"out": "div", "vss": "0"}
    stage = [" ".join(nodes.get(word, word) for word in line.split())
             for line in output_stage(netlist, "divs")]
    return ["xref0 refs 0 0 vdd vdd refb sky130_fd_sc_hd__inv_2",
            "xref1 refb 0 0 vdd vdd refi sky130_fd_sc_hd__inv_4",
            "xbref refi 0 0 vdd vdd clkref sky130_fd_sc_hd__buf_2",
            "xdtc refi ref " + "0 " * 9 + "vdd 0 dtc",
            f"cw_ref ref 0 {top_wire('cw_ref_d'):.4e}",
            *stage,
            "xbdiv div 0 0 vdd vdd clkdiv sky130_fd_sc_hd__buf_2",
            f"cw_div div 0 {top_wire('cw_div'):.4e}",
            f"cw_clkdiv clkdiv 0 {cosim.WIRE_UM * cosim.WIRE_F_UM:.4e}"]


def lock_deck(header, cells, folder, vdd, skews, cycles, vlock, band, vco, bb_code, step=LOCK_STEP,
              period=PERIOD, drivers=None, delay=0.0):
    """PFD, pump, filter, flop and a stopped oscillator as the filter load, preset to vlock.

    drivers are the lines that drive ref and div from their sources refs and
    divs (chip_drivers), and delay moves the divider source against the
    skews (aligned_drivers gives both).
    """
    if drivers is None:
        raise RunError("a lock run needs the lines that drive the PFD inputs")
    stop = FIRST_EDGE + cycles * period
    high = period / 2 - EDGE
    count = trim_bits(cells)
    if not 0 <= bb_code < 2 ** count:
        raise RunError(f"flop trim code {bb_code} out of range")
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
    """The lock deck's traces, by PROBES.

    The pump and model benches read the flop's thresholds and the chip's
    drivers on the same decks at each corner, so these runs are shared runs
    (fridtc.ngspice.run).
    """
    Path(folder).mkdir(parents=True, exist_ok=True)
    deck, stop = lock_deck(header, cells, folder, vdd, skews, cycles, vlock, band, vco, bb_code, step,
                           period, drivers, delay)
    result = Path(folder) / "lock.txt"
    if result.exists():
        result.unlink()
    ngspice.run(deck, folder, "lock", shared=True)
    columns = ngspice.read_wrdata(result)
    if len(columns) != 2 * len(PROBES):
        raise RunError(f"{result}: {len(columns)} columns, {2 * len(PROBES)} expected")
    time = columns[0]
    if time[-1] < stop * 0.999:
        raise RunError(f"{result}: run ended at {time[-1]:.3e} s of {stop:.3e} s")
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
        raise RunError(f"run too short for {cycles} cycles")
    return start, end


def charge_per_cycle(trace, cycles):
    """Mean pump charge into the filter per reference cycle, over the last cycles."""
    start, end = window(trace, cycles)
    time, current = trace["time"], trace["charge"]
    if time.shape != current.shape or not np.all(np.isfinite(current)) or np.any(np.diff(time) <= 0):
        raise RunError("pump current trace is garbled")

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
        raise RunError(f"{name}: {len(widths)} pulses in {cycles} cycles")
    return np.array(widths)


def decisions(trace, cycles, vdd, period=PERIOD):
    """Flop output (1 for divider first) read late in each reference cycle."""
    if cycles < 1:
        raise RunError("no cycles to read")
    times = FIRST_EDGE + (np.arange(cycles) + DECISION_AT) * period
    if times[-1] > trace["time"][-1]:
        raise RunError(f"run too short for {cycles} decisions")
    if not np.all(np.isfinite(trace["early"])):
        raise RunError("flop output trace is garbled")
    levels = np.interp(times, trace["time"], trace["early"])
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise RunError("flop output between the rails when read")
    return [int(level > vdd / 2) for level in levels]


def pin_skew(header, cells, folder, vdd, vlock, drivers, cycles=3):
    """Divider minus reference at the PFD pins (s) with both sources at zero skew."""
    lock_run(header, cells, folder, vdd, 0.0, cycles, vlock, 0, False, 2 ** (trim_bits(cells) - 1),
             drivers=drivers)
    columns = ngspice.read_wrdata(Path(folder) / "pins.txt")
    ref = crossings(columns[0], columns[1], vdd / 2)
    div = crossings(columns[0], columns[3], vdd / 2)
    if ref.size < 2 or div.size < 2:
        raise RunError(f"{folder}: {ref.size} reference and {div.size} divider edges at the pins")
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
        raise RunError(f"can't refine from {low:g} to {high:g} ps in {step:g} ps steps")
    count = int(round((high - low) / step))
    return list((low + step * np.arange(1, count)) * 1e-12)


def trim_delays(header, cells, folder, vdd, codes=None):
    """Reference to sampling-clock delay (s) of the flop at each trim code, in one shared run.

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
    figures, _ = ngspice.run("\n".join(lines) + "\n", folder, "trim", shared=True)
    missing = [code for code in codes if f"d{code}" not in figures]
    if missing:
        raise RunError(f"trim codes {missing} not measured")
    return np.array([figures[f"d{code}"] for code in codes])


def reset_width(header, cells, folder, vdd, vlock, skew=0.0, cycles=8, drivers=None, delay=0.0):
    """Mean PFD reset pulse (s), the shorter of the up and down pulse widths at skew."""
    trace = lock_run(header, cells, folder, vdd, skew, cycles, vlock, 0, False,
                     2 ** (trim_bits(cells) - 1), drivers=drivers, delay=delay)
    return min(pulse_widths(trace, name, vdd / 2, cycles - 2).mean() for name in ("up", "dn"))



# ---------------------------------------------------------------- DTC delays
def code_sources(codes, vdd):
    """PWL sources for c0..c8 that load code k while the edge before k is high."""
    codes = np.asarray(codes, dtype=int)
    lines = []
    for bit in range(DTC_BITS):
        levels = (codes >> bit) & 1
        points = [(0.0, levels[0] * vdd)]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                start = FIRST_EDGE + (index - 1) * PERIOD + DTC_CODE_DELAY
                points.append((start, levels[index - 1] * vdd))
                points.append((start + EDGE, levels[index] * vdd))
        text = " ".join(f"{time:.4e} {value:g}" for time, value in points)
        lines.append(f"vcode{bit} code{bit} 0 pwl({text})")
        lines.append(f"rcode{bit} code{bit} c{bit} 1k")
    return lines


def bench_core(header_path, netlist_path, vdd):
    """Supply, reference driver, DTC and its flop loads."""
    return [
        "* dtc bench",
        f".include {header_path}",
        f".include {corners.HD_SPICE}",
        f".include {netlist_path}",
        f"vvdd vdd 0 {vdd}",
        "xdut in out c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd 0 dtc",
        "",
        "* flop loads of the PFD and the bang-bang detector",
        "xpfd out vdd vdd 0 0 vdd vdd qpfd sky130_fd_sc_hd__dfrtp_1",
        "xbbpd out vdd vdd 0 0 vdd vdd qbbpd sky130_fd_sc_hd__dfrtp_1",
        "cw_out out 0 5f",
    ]


def sweep_deck(header_path, netlist_path, codes, vdd, step=DTC_STEP):
    """One transient with one reference edge per code, plus a first edge to settle the latch."""
    codes = np.concatenate([[codes[0]], codes])
    stop = FIRST_EDGE + (len(codes) - 0.5) * PERIOD
    lines = bench_core(header_path, netlist_path, vdd)
    lines += [
        "",
        "* reference through a kit inverter, codes through 1 kohm like a small buffer",
        f"vref refb 0 pulse({vdd} 0 {FIRST_EDGE - 2 * EDGE:.4e} {EDGE:.4e} {EDGE:.4e} "
        f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
        "xref refb 0 0 vdd vdd in sky130_fd_sc_hd__inv_2",
        "",
    ]
    lines += code_sources(codes, vdd)

    # Dynamic gmin stepping fails at ss and ff and its warning reads as a failed run, so the
    # operating point goes straight to source stepping. trtol=1 holds edge times to 0.1 ps.
    # The flat extracted DTC has thousands of nodes, so only the measured ones are kept.
    lines += [
        "",
        ".option reltol=1e-4 trtol=1 klu gminsteps=0",
        ".save v(in) v(out) v(xdut.cmp)",
        ".control",
        f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
        "set wr_singlescale",
        "set numdgt=14",
        "wrdata sweep.txt v(in) v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def delays(header_path, netlist_path, folder, codes, vdd, step=DTC_STEP):
    """Delay from in to out rising, at vdd/2, for each code (seconds)."""
    codes = np.asarray(codes, dtype=int)
    if codes.ndim != 1 or codes.size == 0 or codes.min() < 0 or codes.max() > 511:
        raise RunError("codes must be a non-empty list within 0..511")
    folder = Path(folder)
    ngspice.run(sweep_deck(header_path, netlist_path, codes, vdd, step), folder, "sweep")
    time, v_in, v_out = ngspice.read_wrdata(folder / "sweep.txt")
    start = crossings(time, v_in, vdd / 2)
    stop = crossings(time, v_out, vdd / 2)
    if start.size != codes.size + 1:
        raise RunError(f"{start.size} reference edges, {codes.size + 1} expected")
    stop_index = np.searchsorted(stop, start)
    if stop_index[-1] >= stop.size:
        raise RunError("the last reference edge has no output edge")
    result = stop[stop_index] - start
    if np.any(result <= 0) or np.any(result >= PERIOD / 2):
        raise RunError("an output edge falls outside the high phase of its reference edge")
    return result[1:]
