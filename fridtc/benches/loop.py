# ----------------------------------------------------------------------------
# loop.py : closed-loop lock, step and transistor runs
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from fridtc import blockruns, corners, cosim, lockmeas, modulator, ngspice
from fridtc.benches import dtc as dtc_bench
from fridtc.benches import pfdcp
from fridtc.model import ModelError

ROOT = Path(__file__).resolve().parents[2]
SPICE = ROOT / "spice"
BEHAVIOURAL = ROOT / "benches" / "behav"

F_REF           = 100e6
T_REF           = 1 / F_REF
RATIO           = 30.3
RATIO_STEP      = 30.32
CYCLE_RATIOS    = (30.3, 29.7)     # 29.7 toggles two divider bits
START_ERROR     = 400e-12
START_ERROR_MIN = 300e-12
FINAL_SHARE_MAX = 0.15             # mean error over the last 20 cycles, share of the start error
T_STEP          = 6.5e-12          # longest step on transistors, 50 points an oscillator cycle
T_STEP_FITTED   = 20e-12           # longest step with the fitted oscillator and divider
# A 40 ps step halved the time points of the tt step run, but moved ref_d edges by up to
# 4.7 ps and the per-cycle oscillator frequency by up to 277 kHz, 14% of the step.
LOCK_RUN        = 1.9e-6
STEP_RUN        = 0.8e-6
STEP_AT         = 150e-9           # 11 comparisons after the pump's enable (doc/failures.rst 7.18)
STEP_LEAD       = 2                # comparisons before the step where the model comparison starts
PRE_RUN         = 30e-9
CYCLES_RUN      = 10               # reference cycles of the transistor runs started in lock
CYCLES_OFFSET   = 60e-12           # reference late (+) or early (-) by this at the start
FREQUENCY_MATCH = 2e-4             # own check: loop deck's oscillator against the table at the preset
CHECK_TAIL      = 2e-9             # a check run goes on this far past the divider edge it pairs
PLACING_RUNS    = 2                # check runs of one placement: the second is paired on the first
RUNNING_LOOKAHEAD = 3              # comparisons a check run looks past the first for the running code
LIVE_LATER      = 1                # comparisons past the first where the step run is placed
FINE_STEP       = 0.05             # control points of the transistor runs' fine sweep, about the lock
# The transistor runs release the reference and the logic only once the oscillator has
# settled: the vco bench's held run comes within 20 kHz of its final frequency in at most
# OSC_SETTLE at tt, ss and ff, and until then the frequency still moves by up to 1.5 MHz.
OSC_SETTLE      = 45e-9
HOLD_WINDOW     = 10e-9            # pre-run's last stretch, where the held control node is read
ENABLE_MISMATCH = 0.05             # up and down currents 20 ns after the pump's enable
GAIN_RATIO      = (0.9, 1.1)       # transistor loop gain over the model's, from the lock run
BB_TRIM_CENTRE  = 32
JOBS            = 4                # ngspice runs side by side, one thread each
SIDE_NICE       = 5                # priority of every run but the settling run, the longest
OPTIONS         = "method=trap reltol=1e-3 bypass=1 klu"
# Device bypass drew about 2.7 uA from the control node through the varactors at ss with the
# oscillator running, which a held source hides, so the transistor runs and the fine sweep that
# sets their lock voltage go without it, for about a quarter more CPU time.
TRANSISTOR_OPTIONS = "method=trap reltol=1e-3 bypass=0 klu"
CELLS = ("pfd", "cp", "lf", "vco", "coil", "div23_cml", "cml2cmos", "div23_tspc",
         "dtc", "bbpd", "bias", "outbuf")

# ports of the analog top that the bench wires itself, by deck net
BENCH_NETS = {"vdd": "vdda", "vss": "0", "iref": "iref", "ref_in": "ref_in", "lo_p": "lo_p",
              "lo_n": "lo_n", "clk_ref": "clk_ref", "clk_div": "clk_div", "bb_early": "bb_early"}
ICP_TRIM_CODE   = 8                # 200 uA
PRESET_SEL_CODE = 5                # 0.50 VDD, unused with the preset off
PRESET_CODES    = 16               # ladder levels (5 + sel) / 20 VDD, at most VDD

FITTED_CLOCK = "fitted_clock"      # event node of the fitted oscillator
FITTED_DIV   = "fitted_div"        # counting divider output from the logic
# Straight lines between the five tuning points put a kink in the oscillator gain at every
# point, and the lock voltage at tt sits 10 mV above one: the fitted loop then ran on 105 and
# 114 MHz/V where the model's smooth curve gives about 110. The fitted oscillator follows the
# model's curve on this grid instead.
FITTED_GRID  = 0.02                # V


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- netlists
def drop_subckts(text, names):
    """The netlist without the named subcircuits, so behavioural ones can stand in."""
    pattern = r"(?ims)^\s*\.subckt\s+({})\b.*?^\s*\.ends\b[^\n]*\n?"
    return re.sub(pattern.format("|".join(map(re.escape, names))), "", text) if names else text


def cell_text(netlist, behavioural):
    text = drop_subckts(netlist, [name for name in behavioural if name != "mmd"])
    for name in behavioural:
        text += "\n" + (BEHAVIOURAL / f"{name}.spice").read_text()
    if "mmd" not in behavioural:
        text += "\n" + (SPICE / "mmd.spice").read_text()
    return text


def top_ports(text=None):
    """Ports of the analog top, in order, from the .subckt line of spice/fridtc.spice."""
    text = (SPICE / "fridtc.spice").read_text() if text is None else text
    words = None
    for line in text.splitlines():
        fields = line.split()
        if words is None:
            if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == "fridtc":
                words = fields[2:]
        elif fields and fields[0] == "+":
            words += fields[1:]
        elif fields and fields[0].startswith("+"):
            words += [fields[0][1:]] + fields[1:]
        else:
            break
    if not words:
        raise BenchError("no .subckt fridtc line found")
    return [word.lower() for word in words if "=" not in word]


def split_bit(name):
    """(bus, bit) of a port such as bb_trim4, or (name, None) for a single net."""
    match = re.fullmatch(r"([a-z_]+?)(\d+)", name)
    return (match.group(1), int(match.group(2))) if match else (name, None)


def ladder_code(volts, vdd):
    """The preset ladder's code nearest a control voltage, and that code's level."""
    code = min(max(int(round(volts / vdd * 20 - 5)), 0), PRESET_CODES - 1)
    return code, min(5 + code, 20) / 20 * vdd


def tie_values(ports, band, cp_on=True, preset_sel=PRESET_SEL_CODE, held=False):
    """Value of every top port that is constant in a run started in lock.

    Buses take their width from the port list, and the flop's skew trim sits
    at its middle code. A port that is neither wired by the bench, driven by
    the logic nor known here is an error. With held, preset_en is left to the
    bench, which drives it.
    """
    widths = {}
    for port in ports:
        bus, bit = split_bit(port)
        if bit is not None:
            widths[bus] = max(widths.get(bus, 0), bit + 1)
    buses = {"band": band, "icp_trim": ICP_TRIM_CODE, "preset_sel": preset_sel}
    if "bb_trim" in widths:
        buses["bb_trim"] = 1 << (widths["bb_trim"] - 1)
    singles = {"preset_en": 0, "vco_en": 1}
    if not cp_on:
        singles["cp_en"] = 0
    if held:
        del singles["preset_en"]

    driven = set(cosim.output_nets())
    values = {}
    for port in ports:
        bus, bit = split_bit(port)
        if port in singles:
            values[port] = singles[port]
        elif port in BENCH_NETS or port in driven or (held and port == "preset_en"):
            continue
        elif bit is not None and bus in buses:
            if buses[bus] >> widths[bus]:
                raise BenchError(f"{bus} = {buses[bus]} does not fit its {widths[bus]} bits")
            values[port] = (buses[bus] >> bit) & 1
        else:
            raise BenchError(f"top port {port} is neither wired by the bench, driven by the logic "
                             "nor tied")
    return values


# ---------------------------------------------------------------- block measurements
def measure_blocks(header, cells, folder, vdd, behavioural, pool, jobs=JOBS):
    """Tuning table and DTC delays at this corner, run side by side.

    Every later run waits for the table, so its bands take all the jobs but
    the DTC run's. The DTC run measures the model fit's codes, so that the
    fit takes its delays from here, and the step is read at codes 0 and 511.
    """
    result = dict(table=None, lsb=1.1e-12, dtc=None)
    tasks = {}
    if "vco" not in behavioural:
        from fridtc import tuning
        points = list(np.round(np.linspace(0.4, vdd - 0.4, 5), 3))
        result["table_usage"] = {}
        tasks["table"] = pool.submit(tuning.sweep, header, cells, folder / "tuning", range(8),
                                     points, vdd, step=f"{T_STEP * 1e12:g}p",
                                     jobs=max(1, jobs - 1), options=OPTIONS,
                                     usage=result["table_usage"])
    if "dtc" not in behavioural:
        from fridtc.modelfit import dtc_fit_codes
        codes = dtc_fit_codes()
        tasks["delays"] = pool.submit(dtc_bench.delays, folder / "header.spice",
                                      folder / "bench_cells.spice", folder / "dtc", codes, vdd)
    if "table" in tasks:
        result["table"] = tasks["table"].result()
    if "delays" in tasks:
        delays = tasks["delays"].result()
        result["dtc"] = (codes, delays)
        result["lsb"] = (delays[codes == 511][0] - delays[codes == 0][0]) / 511
    return result


def control_load(folder, vdd, lock):
    """Capacitance of the oscillator cell on its control input at the lock voltage."""
    from fridtc import modelfit
    loads = modelfit.node_loads(folder / "header.spice", folder / "bench_cells.spice", folder / "loads", vdd,
                                lock["band"], [lock["vctrl"]])
    return loads["control"][0]


def lock_values(blocks, ratio):
    """Band, control voltage, oscillator gain and DTC gain word for one channel."""
    f_target = ratio * F_REF
    table = blocks["table"]
    if table is None:
        band, vctrl, kvco = 4, 0.9, 100e6
    else:
        from fridtc import tuning
        band, vctrl = tuning.lock_point(table, f_target)
        kvco = tuning.gain(table, band, vctrl)
    lsb = blocks["lsb"]
    gain = int(round(1 / f_target / lsb))
    if not 0 < gain <= 511:
        raise BenchError(f"DTC step {lsb * 1e12:.3f} ps gives a gain word of {gain}, outside 1..511")
    return dict(ratio=ratio, band=band, vctrl=vctrl, kvco=kvco, lsb=lsb, gain=gain, table=table)


def fine_lock(header, cells, folder, values, vdd):
    """Lock values of a transistor set-up, the control voltage read from a fine sweep.

    The table is linear between points 0.25 V apart where the band bends, which
    put the transistor runs' preset 250 to 410 ppm off the channel at tt, so the
    lock band is swept again at three points FINE_STEP apart about its lock point.
    The fitted runs keep the table's voltage, which their oscillator follows.
    """
    from fridtc import tuning
    band = values["band"]
    points = [round(min(max(values["vctrl"] + shift * FINE_STEP, 0.05), vdd - 0.05), 4)
              for shift in (-1, 0, 1)]
    usage = {}
    table = tuning.sweep(header, cells, folder, [band], points, vdd, step=f"{T_STEP * 1e12:g}p",
                         options=TRANSISTOR_OPTIONS, usage=usage)
    curve = tuning.curve(table, band)
    target = values["ratio"] * F_REF
    vctrl = tuning.control_for(curve, target)
    if vctrl is None:
        (v0, f0), (v1, f1) = curve[0], curve[-1]
        vctrl = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    return dict(values, vctrl=vctrl, fine_cpu_s=usage.get("cpu_s", 0.0))


def fitted_cells(table, band, vdd, netlist, load=0.0):
    """Oscillator, divider and buffer cells of the settling run.

    The oscillator follows the model's smooth curve through the measured
    tuning points of one band, in FITTED_GRID steps and straight beyond the
    end points, and drives the logic's counting divider as an event node. The
    tank stays at rest and the buffer is left out, because a 3 GHz square wave
    on analog nodes sets the time step of the whole run. The divider ignores
    its modulus pins, which only hold their nets at ground. The control input
    carries load, the capacitance of the oscillator cell on it at the lock
    voltage, and the divider drives div through its own output stage.
    """
    from fridtc.model import smooth
    points = sorted(table[band])
    volts, freqs, _ = smooth(points, FITTED_GRID)
    (v0, f0), (v1, f1) = points[0], points[1]
    (va, fa), (vb, fb) = points[-2], points[-1]
    control = [0.0] + volts + [vdd]
    frequency = ([f0 - (f1 - f0) / (v1 - v0) * v0] + freqs
                 + [fb + (fb - fa) / (vb - va) * (vdd - vb)])
    wrap = lambda values, form: "\n+   ".join(" ".join(form.format(x) for x in values[k:k + 8])
                                            for k in range(0, len(values), 8))
    return "\n".join([
        f".global {FITTED_CLOCK} {FITTED_DIV}",
        "",
        ".subckt vco tp tn vctrl b0 b1 b2 en ib vdd vss",
        f"aosc   vctrl {FITTED_CLOCK} fitted_osc",
        f"cload  vctrl vss {load:.4e}",
        "rib    ib vdd 100k",
        ".model fitted_osc  d_osc(cntl_array=[" + wrap(control, "{:.4f}") + "]",
        "+   freq_array=[" + wrap(frequency, "{:.6e}") + "]",
        "+   duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
        ".ends vco",
        "",
        ".subckt mmd tp tn p0 p1 p2 p3 out ib vdd vss",
        *blockruns.output_stage(netlist, FITTED_DIV),
        "rib    ib vdd 100k",
        *[f"rp{bit}    p{bit} vss 1meg" for bit in range(4)],
        ".ends mmd",
        "",
        ".subckt outbuf tp tn lo_p lo_n vdd vss",
        "rp     lo_p vss 1meg",
        "rn     lo_n vss 1meg",
        ".ends outbuf", ""])


# ---------------------------------------------------------------- deck
def deck(header, cells, vdd, vvp, lock, ref_delay, release, stop, step_at=None, tmax=T_STEP,
         fitted=False, hold=None, level=None, options=OPTIONS, **extra):
    step = (f"pwl(0 0 {step_at:.6e} 0 {step_at + 100e-12:.6e} {{vdd}})" if step_at is not None else "0")
    reset = f"pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {{vdd}})" if release < stop else "0"
    ports = top_ports()
    driven = set(cosim.output_nets()) | set(extra.get("constants", {}))
    if hold is not None:
        driven.add("preset_en")
    missing = [port for port in ports if port not in BENCH_NETS and port not in driven]
    if missing:
        raise BenchError(f"top ports without a driver: {' '.join(missing)}")
    lines = [
        "* fridtc closed loop",
        header,
        cells,
        (SPICE / "fridtc.spice").read_text(),
        f".include {corners.HD_SPICE}",
        "",
        "* supplies: analog blocks apart from bench fixtures",
        "vdda      vdda     0        {vdd}",
        "vddd      vddd     0        {vdd}",
        "",
        "* reference through two kit inverters",
        f"vref      ref_src  0        pulse(0 {{vdd}} {ref_delay:.6e} 100p 100p 4.9n 10n)",
        "xri1      ref_src  0 0 vddd vddd ref_b   sky130_fd_sc_hd__inv_2",
        "xri2      ref_b    0 0 vddd vddd ref_in  sky130_fd_sc_hd__inv_4",
        "",
        "* bandgap current, 1.2 V over 60 kOhm res_high_po",
        *blockruns.bandgap_lines(),
        "",
        "* bench controls of the logic",
        f"vrst      rst_src  0        {reset}",
        f"vstep     step_src 0        {step}",
        "rrst      rst_src  rst_n    1k",
        "rstep     step_src frac_step 1k",
        "",
        *preset_lines(lock["vctrl"] if level is None else level, hold, stop),
        "* synthesizer",
        "xdut      " + " ".join(BENCH_NETS.get(port, port) for port in ports) + " fridtc",
        "",
        "* LO loads",
        *([] if fitted else
          ["xlp       lo_p     0 0 vddd vddd lo_p_l  sky130_fd_sc_hd__inv_8",
           "xln       lo_n     0 0 vddd vddd lo_n_l  sky130_fd_sc_hd__inv_8"]),
        "cw_lo_p   lo_p     0        20f",
        "cw_lo_n   lo_n     0        20f",
        "",
    ]
    lines += cosim.deck_lines(vvp, vdd="vddd", vss="0", level="vdd", **extra)
    vctrl = lock["vctrl"]
    saved = ([f"eprvcd {FITTED_CLOCK} > oscillator.vcd"] if fitted
             else ["wrdata lo_p.txt v(lo_p)"])
    lines += [
        "",
        "* lock values",
        f".ic v(xdut.vctrl)={vctrl:.4f} v(xdut.cp_out)={vctrl:.4f}",
        *[f".ic v(xdut.xlf.{node})={vctrl:.4f}" for node in filter_nodes()],
        "",
        f".options {options}",
        f".tran 2p {stop:.6e} 0 {tmax:.3e}",
        ".control",
        "set xtrtol=7",
        "set numdgt=12",
        "run",
        *saved,
        "wrdata edges.txt v(ref_src) v(xdut.ref_d) v(xdut.div) v(cp_en) v(xdut.tp)-v(xdut.tn)",
        "wrdata supply.txt i(vdda)",
        "wrdata codes.txt " + " ".join(f"v(dtc_code{bit})" for bit in reversed(range(9))),
        "wrdata vctrl.txt v(xdut.vctrl)",
        "wrdata filter.txt v(xdut.cp_out) v(xdut.xlf.mid) v(xdut.vctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def preset_lines(level, hold, stop):
    """Filter preset held at level until hold, through the pump's preset switch.

    The ladder's own levels are 0.05 VDD apart, too coarse to start a run in
    lock, so a bench source sets its output itself.
    """
    if hold is None:
        return []
    enable = (f"pwl(0 {{vdd}} {hold:.6e} {{vdd}} {hold + 100e-12:.6e} 0)" if hold < stop
              else "{vdd}")
    return ["* filter preset, released as the pump turns on",
            f"vhold     xdut.vpreset 0    {level:.4f}",
            f"vpre      pre_src  0        {enable}",
            "rpre      pre_src  preset_en 1k",
            ""]


def filter_nodes():
    """Inner nodes of the loop filter, which the lock values preset too."""
    nodes = set()
    for line in (SPICE / "lf.spice").read_text().splitlines():
        words = line.split()
        if words and words[0][0].lower() in "xcr" and len(words) > 2:
            nodes |= {words[1].lower(), words[2].lower()}
    return sorted(nodes - {"in", "out", "vss"})


# ---------------------------------------------------------------- measurements
def edges(folder, vdd):
    """Rising edges of the reference source, ref_d, the divider, cp_en and the tank."""
    columns = ngspice.read_wrdata(folder / "edges.txt")
    time_axis = columns[0]
    found = [lockmeas.crossings(time_axis, columns[index], vdd / 2) for index in (1, 3, 5, 7)]
    return (*found, lockmeas.crossings(time_axis, columns[9], 0.0))


def code_at(folder, moment, vdd):
    """DTC code word on the top's pins at one moment of a run."""
    columns = ngspice.read_wrdata(folder / "codes.txt")
    time_axis = columns[0]
    if not time_axis[0] <= moment <= time_axis[-1]:
        raise BenchError(f"{folder.name}: no code sample at {moment:.4e} s")
    index = min(np.searchsorted(time_axis, moment), time_axis.size - 1)
    bits = [int(column[index] > vdd / 2) for column in columns[1::2]]
    return int("".join(map(str, bits)), 2)


def moduli(div_edges, tank_edges):
    """Oscillator cycles in every divider interval."""
    return [int(np.sum((tank_edges > start) & (tank_edges <= stop)))
            for start, stop in zip(div_edges[:-1], div_edges[1:])]


def count_errors(measured, nint, frac, gain):
    """Divider intervals that differ from the modulator's moduli, at the best alignment.

    The first intervals after reset run on the modulator's reset word, so up
    to four of them may lead the list, and the rest is matched against the
    reference sequence at every shift within one pattern.
    """
    if len(measured) < 4:
        raise BenchError(f"only {len(measured)} divider intervals to count")
    expected = [step.modulus for step in modulator.sequence(nint, frac, gain, len(measured) + 12)]
    reset_modulus = 16 + cosim.RESET_WORD[0]
    best = len(measured)
    for reset_cycles in range(5):
        head = sum(count != reset_modulus for count in measured[:reset_cycles])
        for shift in range(10):
            tail = sum(m != e for m, e in zip(measured[reset_cycles:], expected[shift:]))
            best = min(best, head + tail)
    return best


def cycle_frequency(osc_edges, ref_edges):
    """Mean oscillator frequency inside each reference cycle, from its own edges."""
    rows = []
    for start, stop in zip(ref_edges[:-1], ref_edges[1:]):
        inside = osc_edges[(osc_edges >= start) & (osc_edges < stop)]
        if inside.size < 3:
            raise lockmeas.MeasurementError(f"fewer than three oscillator edges from {start:.4e} s")
        rows.append((start, (inside.size - 1) / (inside[-1] - inside[0])))
    return np.array(rows)


def environment(options):
    return corners.bench_environment(options, "loop", CELLS)


def logic_params(lock, cp_on, ratio_step=None):
    nint, frac = modulator.channel(lock["ratio"])
    step_nint, frac_step = modulator.channel(lock["ratio"] if ratio_step is None else ratio_step)
    if step_nint != nint:
        raise BenchError(f"a step from {lock['ratio']} to {ratio_step} changes the integer part")
    return dict(NINT=nint, FRAC=frac, FRAC_STEP=frac_step, GAIN=lock["gain"], CP_EN=int(cp_on))


# ---------------------------------------------------------------- runs
class Runs:
    """CPU seconds of every ngspice run of the bench, in the order they were started."""

    def __init__(self):
        self.cpu = {}

    def simulate(self, name, folder, text, nice=0):
        self.cpu[name] = None
        usage = {}
        ngspice.run(text, folder / name, name, usage=usage, nice=nice)
        self.cpu[name] = usage["cpu_s"]
        return folder / name

    def report(self):
        for name, seconds in self.cpu.items():
            if seconds is not None:
                print(f"{name}_cpu_s = {seconds:.1f}")


def run_label(folder, path):
    """Label of a run by its folder: the first level, two for the model fit's runs."""
    parts = path.relative_to(folder).parts
    parts = parts[:2] if parts[0] == "fit" else parts[:1]
    return re.sub(r"\W", "_", "_".join(parts))


def run_lines(folder, started):
    """CPU seconds and end (seconds after the bench started) of every run, by label."""
    spent, ended = {}, {}
    with ngspice.LOCK:
        runs = list(ngspice.RUNS)
    for path, _, seconds, end in runs:
        try:
            label = run_label(folder.resolve(), path)
        except ValueError:
            label = "other"
        spent[label] = spent.get(label, 0.0) + seconds
        ended[label] = max(ended.get(label, 0.0), end + ngspice.STARTED - started)
    for label in spent:
        print(f"run_cpu_{label}_s = {spent[label]:.1f}")
        print(f"run_end_{label}_s = {ended[label]:.1f}")


class Setup:
    """Cells, logic, lock values and time step of one kind of closed-loop run.

    kind is fitted (the settling run's oscillator and divider), transistor, or
    bringup (the cells named in behavioural replaced by bench-only ones).
    """

    def __init__(self, name, kind, netlist, folder, lock, vdd, runs, ratio_step=None,
                 behavioural=(), cp_on=True):
        self.name, self.kind, self.lock, self.runs = name, kind, lock, runs
        self.params = logic_params(lock, cp_on, ratio_step)
        # The transistor runs hold the filter on the preset path while the oscillator starts,
        # as the sequencer's PRESET state does, and release it as the pump turns on.
        self.preset_held = kind == "transistor"
        self.ladder = ladder_code(lock["vctrl"], vdd)
        self.level = lock["vctrl"]
        self.options = TRANSISTOR_OPTIONS if kind == "transistor" else OPTIONS
        ties = tie_values(top_ports(), lock["band"], cp_on, held=self.preset_held,
                          preset_sel=self.ladder[0] if self.preset_held else PRESET_SEL_CODE)
        self.extra = dict(constants=ties)
        logic_folder = folder / f"logic_{name}"
        if kind == "fitted":
            self.cells = drop_subckts(cell_text(netlist, ["coil"]), ["vco", "mmd", "outbuf"])
            self.cells += "\n" + fitted_cells(lock["table"], lock["band"], vdd, netlist,
                                              lock["vctrl_load"])
            self.vvp = cosim.compile_logic(logic_folder, top="loop_behav",
                                           extra=[BEHAVIOURAL / "loop_behav.sv"], **self.params)
            # The LO is at rest and the fitted divider counts in the logic, so the LO loads
            # and the modulus word's port buffers are left out: nothing reads them.
            self.extra.update(digital_in=[FITTED_CLOCK], extra_out=[FITTED_DIV],
                              unread=[f"div_p{bit}" for bit in range(4)])
            self.tmax = T_STEP_FITTED
        elif kind == "bringup":
            self.cells = cell_text(netlist, behavioural)
            if "mmd" in behavioural:
                self.cells += "\n.global behav_vco_clk behav_div\n"
                self.vvp = cosim.compile_logic(logic_folder, top="loop_behav",
                                               extra=[BEHAVIOURAL / "loop_behav.sv"], **self.params)
                self.extra.update(extra_in=["behav_vco_clk"], extra_out=["behav_div"])
            else:
                self.vvp = cosim.compile_logic(logic_folder, **self.params)
            self.tmax = T_STEP
        else:
            self.cells = cell_text(netlist, [])
            self.vvp = cosim.compile_logic(logic_folder, **self.params)
            self.tmax = T_STEP
        # The check run holds the pump off inside the logic, so its netlist equals the runs
        # it places: a tie cell in place of the cp_en port cell changed the numerics enough
        # for the divider to come out of start-up one oscillator period apart.
        # The live variant turns the pump on after the first comparison on the modulator's
        # running code, so that the PFD has paired that in-lock comparison before the pump acts
        # (the step run). The reset code's comparisons before it lag by up to 630 ps, and at ff
        # the last one left DN set again after the PFD's reset (doc/failures.rst 7.12).
        held = dict(self.params, CP_EN=0)
        live = dict(self.params, PUMP_WAIT=3)
        if kind == "fitted" or (kind == "bringup" and "mmd" in behavioural):
            own = dict(top="loop_behav", extra=[BEHAVIOURAL / "loop_behav.sv"])
        else:
            own = {}
        self.vvp_held = cosim.compile_logic(folder / f"logic_{name}_held", **own, **held)
        self.vvp_live = cosim.compile_logic(folder / f"logic_{name}_live", **own, **live)
        self.paired = None
        self.pairing_lock = threading.Lock()
        self.placing_lock = threading.Lock()
        self.running_lock = threading.Lock()
        self.placed = {}
        self.running = None
        self.waiting = {}

    def run(self, label, folder, header, vdd, ref_delay, release, stop, step_at=None,
            ties=None, held=False, live=False, nice=SIDE_NICE, logic=None, hold=None):
        """One run of this set-up, below the settling run's priority unless nice is 0.

        A transistor run's preset is released at hold, by default as the
        pump turns on (never while it is held off), as the sequencer releases
        it when it turns the pump on.
        """
        name = f"{label}_{self.name}"
        if not self.preset_held:
            hold = None
        elif hold is None:
            hold = 1.0 if held else pump_start(ref_delay, 3 if live else 1)
        if logic is None:
            logic = self.vvp_held if held else self.vvp_live if live else self.vvp
        # relative, because ngspice lowers the case of an absolute path in a model line
        vvp = os.path.relpath(logic, folder / name)
        extra = dict(self.extra, constants={**self.extra["constants"], **(ties or {})})
        text = deck(header, self.cells, vdd, vvp, self.lock, ref_delay, release, stop,
                    step_at=step_at, tmax=self.tmax, fitted=self.kind == "fitted", hold=hold,
                    level=self.level, options=self.options, **extra)
        return self.runs.simulate(name, folder, text, nice)

    def pairing(self, folder, header, vdd, nice=SIDE_NICE):
        """Divider phase and DTC path delay from a short run with the logic in reset.

        The settling and step runs' placements share one pre-run, so the
        second to ask waits for it.
        """
        with self.pairing_lock:
            if self.paired is None:
                self.paired = self._pairing(folder, header, vdd, nice)
        return self.paired[:2]

    def _pairing(self, folder, header, vdd, nice):
        settle = OSC_SETTLE if self.kind == "transistor" else 0.0
        # the preset stays on through the pre-run, whose reference starts early
        run = self.run("pre", folder, header, vdd, 3e-9, 1.0, settle + PRE_RUN, nice=nice,
                       hold=1.0)
        if self.preset_held:
            self.hold_level(run, settle + PRE_RUN)
        source, ref_d, div, _, _ = edges(run, vdd)
        delay = ref_d[0] - source[0]
        return self.first_usable(div, delay, "pre-run"), delay, code_at(run, ref_d[0], vdd)

    def first_usable(self, div, delay, where):
        """First divider edge that a reference placed against it meets after the oscillator settles."""
        settle = OSC_SETTLE if self.kind == "transistor" else 0.0
        usable = div[div + START_ERROR - delay > settle + 2.5e-9]
        if usable.size == 0:
            raise BenchError(f"{self.name}: no divider edge in the {where} to pair the reference with")
        return usable[0]

    def hold_level(self, run, stop):
        """Preset level that holds the control node at the lock voltage, from the pre-run.

        A current drawn through the preset switch and the filter's series
        resistor moves the held node off the preset level (about 1 mV at tt
        and ss), so the level is moved by that offset, read over the pre-run's
        last HOLD_WINDOW.
        """
        control = ngspice.read_wrdata(run / "vctrl.txt")
        inside = control[0] >= stop - HOLD_WINDOW
        held = float(np.trapezoid(control[1][inside], control[0][inside])
                     / (control[0][inside][-1] - control[0][inside][0]))
        drop = self.lock["vctrl"] - held
        self.level = self.lock["vctrl"] + drop
        label = ratio_label(self.lock["ratio"])
        print(f"preset_{label}_drop_mv = {drop * 1e3:.2f}")
        print(f"preset_{label}_level_v = {self.level:.4f}")

    def in_lock(self, folder, header, vdd, later=0, nice=SIDE_NICE):
        """Reference shift and reset release that start the pump in lock.

        The logic is released as in the runs that follow with the pump held
        off, so the divider runs its reset word and then the modulator's moduli
        exactly as it will there. The reference is then placed against the
        divider edge of the pump's first comparison, with the DTC delay of the
        code that edge will latch. Returns (ref_delay, release) for no offset;
        a run adds its offset to ref_delay and keeps release.

        later places the reference against that many comparisons after the
        first: with 1 the first comparison on the modulator's running code is
        in lock at R = 30.3, which the live logic pairs before its pump turns
        on (the step run). The reset release is the same for both, so one
        check run places the settling run and the step run.
        """
        with self.placing_lock:
            if later not in self.placed:
                span = max(later, LIVE_LATER)
                self.check(folder, header, vdd, span, range(span + 1), nice)
            return self.placed[later]

    def running_code(self, folder, header, vdd, nice=SIDE_NICE):
        """Placement on the first comparison that takes the modulator's running code.

        One check run looks up to RUNNING_LOOKAHEAD comparisons past the pump's
        first and reads the code each one latches. Returns (later, (ref_delay,
        release)), later counted as in in_lock.
        """
        with self.running_lock:
            if self.running is None:
                self.running = self.check(folder, header, vdd, RUNNING_LOOKAHEAD, None, nice)
        return self.running

    def check(self, folder, header, vdd, span, wanted, nice):
        """One check run with the pump held off, placing each comparison in wanted (None:
        the first on the running code) within span comparisons after the pump's first."""
        div0, delay = self.pairing(folder, header, vdd, nice)
        code_pre = self.paired[2]
        tag = "_running" if wanted is None else ""
        shifts = list(wanted if wanted is not None else range(span + 1))
        # The divider's count state comes out of the oscillator's start-up, which a change
        # before it moves: the pre-run's early reference and its preset level set it up to
        # seven oscillator periods apart from the check run at ss (doc/failures.rst 1.10).
        # The check run's reference starts after the divider has settled, so a second
        # check run, paired on the first one's divider, meets the same divider state.
        for attempt in range(PLACING_RUNS):
            ref_delay = div0 - delay
            release = ref_delay + 1e-9
            # The check pairs the reference edge 2 + span cycles after ref_delay with the
            # divider edge near it, so it ends CHECK_TAIL past where that edge is due.
            stop = ref_delay + (2 + span) * T_REF + delay + CHECK_TAIL
            name = f"check{tag}" + (f"_{attempt + 1}" if attempt else "")
            run = self.run(name, folder, header, vdd, ref_delay, release, stop, held=True,
                           nice=nice)
            source, ref_d, div, _, tank = edges(run, vdd)
            # the pump turns on at the falling edge after the first rising one past release
            compared = source[source > release]
            if compared.size < 2 + span:
                raise BenchError(f"{self.name}: the check run ended before the first comparison")
            paired = []
            for shift in shifts:
                due = compared[1 + shift] + delay
                div_edge = div[np.argmin(np.abs(div - due))] if div.size else np.inf
                if abs(div_edge - due) > CHECK_TAIL:
                    break
                paired.append((shift, div_edge))
            if len(paired) == len(shifts):
                break
            if attempt + 1 == PLACING_RUNS:
                raise BenchError(f"{self.name}: no divider edge within {CHECK_TAIL * 1e9:g} ns of "
                                 f"the comparison at {due * 1e9:.3f} ns in check run {attempt + 1}")
            moved = self.first_usable(div, delay, "check run") - div0
            print(f"check_{self.name}{tag}_divider_moved_ns = {moved * 1e9:.3f}")
            div0 += moved
        if self.kind == "transistor":
            self.frequency_error(run, tank, compared[1], tag)
        found = []
        for shift, div_edge in paired:
            code = code_at(run, div_edge - 0.1e-9, vdd)
            if wanted is not None or code != cosim.RESET_WORD[1]:
                found.append((shift, code, div_edge))
                if wanted is None:
                    break
        if not found:
            raise BenchError(f"{self.name}: every comparison of the check run took the reset code")
        for index, code, div_edge in found:
            source_edge = compared[1 + index]
            dtc_delay = delay - (code_pre - code) * self.lock["lsb"]
            placed = (ref_delay + div_edge - source_edge - dtc_delay, release)
            with self.pairing_lock:
                self.placed[index] = placed
            label = tag or (f"_later{index}" if index else "")
            print(f"check_{self.name}{label}_code = {code}")
            print(f"check_{self.name}{label}_later = {index}")
            print(f"check_{self.name}{label}_shift_ps = {(placed[0] - ref_delay) * 1e12:.1f}")
        return index, placed

    def frequency_error(self, run, tank, source_edge, tag):
        """Loop deck's oscillator over the cycle before the pump's first comparison, against
        the channel and against the table at the control voltage.

        The table is read at the mean control voltage of the same cycle, which
        a transistor check run holds at the fine sweep's lock voltage all
        through, and from which other runs drift.
        """
        target = self.lock["ratio"] * F_REF
        window = tank[(tank > source_edge - T_REF) & (tank <= source_edge)]
        if window.size < 3:
            raise BenchError(f"{self.name}: no oscillator edges before the first comparison")
        measured = (window.size - 1) / (window[-1] - window[0])
        control = ngspice.read_wrdata(run / "vctrl.txt")
        inside = (control[0] >= window[0]) & (control[0] <= window[-1])
        vctrl = float(np.trapezoid(control[1][inside], control[0][inside])
                      / (control[0][inside][-1] - control[0][inside][0]))
        drift = vctrl - self.lock["vctrl"]
        difference = measured / (target + self.lock["kvco"] * drift) - 1
        met = abs(difference) <= FREQUENCY_MATCH
        print(f"check_{self.name}{tag}_frequency_error_ppm = {(measured / target - 1) * 1e6:.1f}")
        print(f"check_{self.name}{tag}_vctrl_drift_mv = {drift * 1e3:.2f}")
        print(f"check_{self.name}{tag}_table_difference_ppm = {difference * 1e6:.1f}")
        print(f"check_{self.name}{tag}_table_check = {'met' if met else 'unmet'} "
              f"(own check within {FREQUENCY_MATCH * 1e6:.0f} ppm, listed in signoff/pending "
              f"when unmet)")

    def waiting_logic(self, folder, pump_wait):
        """Logic whose pump waits pump_wait reference edges after release, compiled once."""
        with self.pairing_lock:
            if pump_wait not in self.waiting:
                own = (dict(top="loop_behav", extra=[BEHAVIOURAL / "loop_behav.sv"])
                       if self.kind == "fitted" else {})
                self.waiting[pump_wait] = cosim.compile_logic(
                    folder / f"logic_{self.name}_wait{pump_wait}", **own,
                    **dict(self.params, PUMP_WAIT=pump_wait))
            return self.waiting[pump_wait]

    def oscillator_edges(self, run, vdd):
        """Rising edges of the fitted oscillator's event node, or of lo_p on transistors."""
        if self.kind == "fitted":
            return lockmeas.vcd_rises(run / "oscillator.vcd", FITTED_CLOCK)
        lo = ngspice.read_wrdata(run / "lo_p.txt")
        return lockmeas.crossings(lo[0], lo[1], vdd / 2)


def settle(setup, folder, header, vdd, stop):
    """Lock run from the start error: start error, lock error, final mean error, run folder."""
    ref_delay, release = setup.in_lock(folder, header, vdd, nice=0)
    ref_delay += START_ERROR
    run = setup.run("lock", folder, header, vdd, ref_delay, release, stop, nice=0)
    source, ref_d, div, pump_on, _ = edges(run, vdd)
    # with the pump held off, the error is taken where the pump would have started
    on = pump_on[0] if pump_on.size else release + 3 * T_REF
    first = np.searchsorted(ref_d, on)
    if first + 3 > ref_d.size:
        raise BenchError("the lock run ended before the pump could act")
    start = lockmeas.start_error(ref_d[first:], div, cycles=3)
    error = lockmeas.lock_error(setup.oscillator_edges(run, vdd), T_REF, setup.lock["ratio"],
                                source[-1] + setup.paired[1])
    errors = lockmeas.pair_errors(ref_d, div)
    np.savetxt(run / "phase_error.txt", np.column_stack([ref_d, errors]),
               header="ref_d edge (s), divider minus reference (s)")
    return start, error, float(np.mean(errors[-20:])), run


def step(setup, folder, header, vdd):
    """Channel step from 30.3 to 30.32, started in lock on the modulator's running code.

    Returns the final ratio, the peak phase error and the moment of the step.
    """
    ref_delay, release = setup.in_lock(folder, header, vdd, later=LIVE_LATER)
    step_at = ref_delay + STEP_AT
    run = setup.run("step", folder, header, vdd, ref_delay, release, STEP_RUN,
                    step_at=step_at, live=True)
    source, ref_d, div, _, _ = edges(run, vdd)
    errors = lockmeas.pair_errors(ref_d, div)
    np.savetxt(run / "phase_error.txt", np.column_stack([ref_d, errors]),
               header="ref_d edge (s), divider minus reference (s)")
    osc = setup.oscillator_edges(run, vdd)
    frequency = cycle_frequency(osc, ref_d)
    np.savetxt(run / "frequency.txt", frequency,
               header="ref_d edge (s), mean oscillator frequency in the cycle (Hz)")
    tail = osc[osc > osc[-1] - 100e-9]
    ratio = (tail.size - 1) / (tail[-1] - tail[0]) / F_REF
    return ratio, float(np.max(np.abs(errors[3:]))), step_at


def pump_start(ref_delay, pump_wait):
    """Moment the bench logic turns the pump on: the falling reference edge after the
    pump_wait-th rising one after reset release, which follows the first edge."""
    return ref_delay + (pump_wait + 0.5) * T_REF


def cycles(setup, folder, header, vdd, offset, sense):
    """Reference cycles on transistors, started in lock with the reference late or early.

    Returns the divider count errors, the change of the control voltage over
    the cycles, the analog supply power over the last five cycles, and the
    divider-minus-reference error at the first and last comparison with the
    pump on.
    """
    # The reference is placed on the first comparison that takes the modulator's running
    # code, and the pump waits one comparison more, so that the PFD has paired that one
    # before it acts: the reset code's comparisons before it see the reference about
    # 440 ps off the other way (doc/failures.rst 7.11 and 7.12).
    later, (ref_delay, release) = setup.running_code(folder, header, vdd)
    logic = setup.waiting_logic(folder, later + 2)
    ref_delay += offset
    # the pump turns on at the falling edge after the comparison it waits for,
    # so CYCLES_RUN comparisons and one last cycle fit before stop
    stop = ref_delay + (CYCLES_RUN + 3 + later) * T_REF
    run = setup.run(f"cycles_{sense}", folder, header, vdd, ref_delay, release, stop,
                    logic=logic, hold=pump_start(ref_delay, later + 2))
    source, ref_d, div, pump_on, tank = edges(run, vdd)
    if not pump_on.size:
        raise BenchError(f"the pump never turned on in the transistor cycles ({run.name})")
    active = div[div > pump_on[0]]
    params = setup.params
    errors = count_errors(moduli(active, tank), params["NINT"], params["FRAC"], params["GAIN"])
    control = ngspice.read_wrdata(run / "vctrl.txt")
    first = (control[0] > pump_on[0]) & (control[0] < pump_on[0] + T_REF)
    last = control[0] > stop - T_REF
    change = float(np.mean(control[1][last]) - np.mean(control[1][first]))
    supply = ngspice.read_wrdata(run / "supply.txt")
    settled = supply[0] > stop - 5 * T_REF
    power = float(-np.mean(supply[1][settled]) * vdd)
    compared = ref_d[ref_d > pump_on[0]]
    phase = lockmeas.pair_errors(compared, div)
    np.savetxt(run / "phase_error.txt", np.column_stack([compared, phase]),
               header="ref_d edge (s), divider minus reference (s)")
    return errors, change, power, float(phase[0]), float(phase[-1])


def cycle_checks(checks):
    """Print the transistor cycles' count, correction and power; returns the failures."""
    failed = []
    total = 0
    changes = {}
    for setup, sense, label, future in checks:
        errors, change, power, first, last = future.result()
        total += errors
        changes.setdefault(ratio_label(setup.lock["ratio"]), {})[sense] = change
        print(f"cycles_{label}_count_errors = {errors}")
        print(f"cycles_{label}_vctrl_change_mv = {change * 1e3:.4f}")
        print(f"cycles_{label}_first_error_ps = {first * 1e12:.1f}")
        print(f"cycles_{label}_last_error_ps = {last * 1e12:.1f}")
        if errors:
            failed.append(f"{errors} divider intervals counted wrong in the transistor cycles {label}")
        print(f"cycles_{label}_direction = {'right' if (change < 0) == (sense == 'late') else 'wrong'}")
        if sense == "late" and change >= 0:
            failed.append(f"the control voltage did not fall for a late reference ({label})")
        if sense == "early" and change <= 0:
            failed.append(f"the control voltage did not rise for an early reference ({label})")
        if label == f"{ratio_label(RATIO)}_late":
            print(f"power_mw = {power * 1e3:.3f}")
    # A drift common to both runs (enable transient, preset off the lock
    # frequency) moves both the same way; their difference is the loop's own
    # answer to a 120 ps shift of the reference and is printed beside them.
    for label, pair in changes.items():
        if {"late", "early"} <= pair.keys():
            difference = pair["late"] - pair["early"]
            print(f"cycles_{label}_late_minus_early_mv = {difference * 1e3:.4f}")
            if difference >= 0:
                failed.append(f"the control voltage did not fall further for the late reference "
                              f"than for the early one ({label})")
    if checks:
        print(f"cycles_count_errors = {total}")
        print("transistor cycles with every block on transistors, lo_p through the output buffer")
    return failed


def ratio_label(ratio):
    return f"{ratio:.2f}".replace(".", "p")


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop lock, step and transistor runs")
    parser.add_argument("--corner", default="tt", help="corner of a design run outside signoff")
    parser.add_argument("--folder", help="run folder of a design run outside signoff")
    parser.add_argument("--full", action="store_true",
                        help="lock run with every block as transistors, in place of the fitted run")
    parser.add_argument("--behavioural", default="", help="bring-up: cells to replace, or all")
    parser.add_argument("--no-step", action="store_true", help="leave out the step run")
    parser.add_argument("--no-cycles", action="store_true", help="leave out the transistor cycles")
    parser.add_argument("--cp-off", action="store_true", help="hold the pump off (open loop)")
    parser.add_argument("--lock-run", type=float, default=LOCK_RUN, help="lock run length, s")
    parser.add_argument("--ratio", type=float, default=RATIO, help="channel of the lock run")
    parser.add_argument("--ratio-step", type=float, default=RATIO_STEP, help="channel after the step")
    parser.add_argument("--step-only", action="store_true", help="the step run alone")
    parser.add_argument("--cycles-only", action="store_true", help="the transistor cycles alone")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs side by side")
    options = parser.parse_args(argv)
    behavioural = [name for name in options.behavioural.split(",") if name]
    if behavioural == ["all"]:
        behavioural = [path.stem for path in BEHAVIOURAL.glob("*.spice")]
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    corner, vdd, folder, header, netlist = environment(options)
    (folder / "header.spice").write_text(header)
    (folder / "bench_cells.spice").write_text(netlist)
    runs = Runs()
    started = time.monotonic()
    failed = []
    pool = ThreadPoolExecutor(max_workers=options.jobs)
    try:
        failed = closed_loop(options, behavioural, corner, vdd, folder, header, netlist, runs, pool)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
        runs.report()
        run_lines(folder, started)
        print(f"bench_cpu_s = {ngspice.child_cpu_seconds():.1f}")
        print(f"bench_wall_s = {time.monotonic() - started:.1f}")
    for reason in failed:
        print(f"loop bench failed: {reason}", file=sys.stderr)
    return 1 if failed else 0


# ---------------------------------------------------------------- model comparison
def model_corner(name, vdd, folder, table=None, dtc_delays=None):
    """The edge-by-edge model of this corner, from its own block runs.

    The comparisons run with the LMS and skew loops off, so no flop decision
    is read and the flop runs are left out (modelfit.IDLE_FLOP).

    The pump's lock point is searched with the PFD driven as in the settling
    run, by the DTC and the divider's output stage, whose edges move it by up
    to 25 ps from the pump bench's (doc/failures.rst 4.14).

    With table, the model's oscillator follows the tuning table that drives
    the fitted oscillator of the settling and step runs, so that the
    comparison holds the loop against the same oscillator: the model's own
    nine-point table and the bench's five-point one differ by about 0.5 MHz
    at the preset voltage (doc/failures.rst 7.12). The DTC delays of the
    bench's own run at the fit's codes stand in for the fit's DTC run.
    """
    from fridtc import modelfit
    from fridtc.model import Corner
    if table is not None:
        table = {str(band): [[float(v), float(f)] for v, f in sorted(points)]
                 for band, points in table.items()}
    parameters = modelfit.fit(name, vdd, folder / "header.spice", folder / "bench_cells.spice",
                              folder / "fit", log=lambda line: None, table=table,
                              flop=modelfit.IDLE_FLOP, lock_ratios=CYCLE_RATIOS,
                              dtc_delays=dtc_delays)
    return Corner(parameters)


def model_preset(lock):
    return dict(band=lock["band"], icp_trim=ICP_TRIM_CODE, vctrl=lock["vctrl"],
                gain=float(lock["gain"]), bb_trim=BB_TRIM_CENTRE)


def from_first_comparison(run, rows, vdd):
    """Rows of a per-cycle file from the pump's first comparison on."""
    _, _, _, pump_on, _ = edges(run, vdd)
    if not pump_on.size:
        raise BenchError(f"the pump never turned on in {run.name}")
    return rows[rows[:, 0] > pump_on[0]]


def live_comparisons(run, rows, vdd):
    """Rows from the first comparison whose DTC code is the modulator's own.

    The pump's first comparison can still take the modulator's reset code,
    whose delay differs from the running code's by up to one oscillator
    period, so the transient that the model is held against starts after it.
    """
    keep = 0
    while (keep < min(len(rows), modulator.RESET_LATENCY)
           and code_at(run, rows[keep, 0] - 1e-9, vdd) == cosim.RESET_WORD[1]):
        keep += 1
    return rows[keep:]


def filter_state(run, rows, vdd):
    """Pump, zero and control node voltages of a run where the model's run of it starts.

    The nodes are read modelsim.NODES_LEAD before the raw reference edge of
    the first compared cycle, after the pump's enable and before its pulse.
    The run's filter is not at the preset there: the start from the lock
    values and the pump's enable move the pump node by several mV at ff
    (doc/failures.rst 7.18).
    """
    from fridtc import modelsim
    source = edges(run, vdd)[0]
    before = source[source < rows[0, 0]]
    if not before.size:
        raise BenchError(f"no reference edge before the first comparison in {run.name}")
    moment = before[-1] - modelsim.NODES_LEAD
    columns = ngspice.read_wrdata(run / "filter.txt")
    if len(columns) != 6 or not columns[0][0] <= moment <= columns[0][-1]:
        raise BenchError(f"{run / 'filter.txt'} does not hold the filter nodes at {moment * 1e9:.3f} ns")
    return [float(np.interp(moment, columns[2 * k], columns[2 * k + 1])) for k in range(3)]


def compare_lock(corner, lock, lock_run, vdd):
    """Phase-step figures: model against the settling run from the same state."""
    from fridtc import modelsim
    rows = from_first_comparison(lock_run, np.loadtxt(lock_run / "phase_error.txt"), vdd)
    rows = live_comparisons(lock_run, rows, vdd)
    times, measured = rows[:, 0] - rows[0, 0], rows[:, 1]
    preset = model_preset(lock)
    nodes = filter_state(lock_run, rows, vdd)
    model_times, model, _ = modelsim.lock_run(corner, preset, lock["ratio"], start_error=measured[0],
                                              cycles=measured.size, nodes=nodes)
    scale = modelsim.fit_loop_gain(corner, preset, measured, lock["ratio"], start_error=measured[0],
                                   nodes=nodes)
    print(f"model_start_vctrl_offset_mv = {(nodes[2] - lock['vctrl']) * 1e3:.2f}")
    print(f"model_start_error_ps = {model[0] * 1e12:.2f}")
    print(f"phase_step_error_pct = {modelsim.step_error_pct(model, measured, measured[0]):.2f}")
    print(f"loop_gain_ratio = {scale:.4f}")
    print(f"lock_end_offset_ps = {modelsim.end_offset(measured) * 1e12:.2f}")
    print(f"model_end_offset_ps = {modelsim.end_offset(model) * 1e12:.2f}")
    print(f"lock_creep_ps_per_us = {modelsim.creep_rate(times, measured) * 1e6:.3f}")
    print(f"model_creep_ps_per_us = "
          f"{modelsim.creep_rate(np.asarray(model_times) - model_times[0], model) * 1e6:.3f}")
    return scale


def compare_step(corner, lock, step_run, ratio_step, step_at, vdd):
    """Frequency-step figure: model against the step run from the same state.

    Both start STEP_LEAD comparisons before the step, in lock, the model with
    the phase error and filter state measured there. The first pulses after
    the pump's enable carry a charge that the model does not hold (doc/
    failures.rst 7.18), so the step comes well after them.
    """
    from fridtc import modelsim
    phases = np.loadtxt(step_run / "phase_error.txt")
    first = int(np.searchsorted(phases[:, 0], step_at)) - STEP_LEAD
    if first < 0:
        raise BenchError(f"fewer than {STEP_LEAD} comparisons before the step in {step_run.name}")
    phases = phases[first:]
    rows = np.loadtxt(step_run / "frequency.txt")
    rows = rows[rows[:, 0] >= phases[0, 0] - T_REF / 4]
    measured = rows[:, 1]
    nodes = filter_state(step_run, phases, vdd)
    print(f"step_start_error_ps = {phases[0, 1] * 1e12:.2f}")
    print(f"step_start_vctrl_offset_mv = {(nodes[2] - lock['vctrl']) * 1e3:.2f}")
    _, _, model = modelsim.step_run(corner, model_preset(lock), lock["ratio"], ratio_step,
                                    step_at=step_at - rows[0, 0], cycles=measured.size,
                                    start_error=phases[0, 1], nodes=nodes)
    size = (ratio_step - lock["ratio"]) * F_REF
    print(f"freq_step_error_pct = {modelsim.step_error_pct(model, measured, size):.2f}")


def compare_cycles(corner, setup, label, first):
    """The model's run of a transistor cycle run, from the same state, beside it."""
    from fridtc import modelsim
    _, model, _ = modelsim.lock_run(corner, model_preset(setup.lock), setup.lock["ratio"],
                                    start_error=first, cycles=CYCLES_RUN)
    print(f"cycles_{label}_model_last_error_ps = {model[-1] * 1e12:.1f}")


def enable_check(folder, vdd):
    """Up and down pump currents 20 ns after cp_en rises, at the lock voltage."""
    up, down = pfdcp.enable_currents(folder / "header.spice", folder / "bench_cells.spice",
                                     folder / "enable", vdd, vdd / 2)
    return (up - down) / ((up + down) / 2)


def closed_loop(options, behavioural, corner, vdd, folder, header, netlist, runs, pool):
    """Every run of the bench at one corner; returns the reasons it failed."""
    blocks = measure_blocks(header, netlist, folder, vdd, behavioural, pool, options.jobs)
    lock = lock_values(blocks, options.ratio)
    lock["vctrl_load"] = control_load(folder, vdd, lock) if blocks["table"] is not None else 0.0
    print(f"lock_band = {lock['band']}")
    print(f"lock_vctrl_v = {lock['vctrl']:.4f}")
    print(f"kvco_mhz_per_v = {lock['kvco'] / 1e6:.2f}")
    print(f"dtc_lsb_ps = {lock['lsb'] * 1e12:.4f}")
    print(f"gain_word = {lock['gain']}")
    print(f"vctrl_load_ff = {lock['vctrl_load'] * 1e15:.1f}")
    if "cpu_s" in blocks.get("table_usage", {}):
        print(f"tuning_cpu_s = {blocks['table_usage']['cpu_s']:.1f}")

    # set-ups: the settling run's, then the transistor cycles' at each channel
    cp_on = not options.cp_off
    if behavioural:
        settling = Setup("bringup", "bringup", netlist, folder, lock, vdd, runs,
                         options.ratio_step, behavioural=behavioural, cp_on=cp_on)
    elif options.full:
        settling = Setup("transistor", "transistor", netlist, folder, lock, vdd, runs,
                         options.ratio_step, cp_on=cp_on)
    else:
        settling = Setup("fitted", "fitted", netlist, folder, lock, vdd, runs, options.ratio_step,
                         cp_on=cp_on)
    transistor_cycles = not (behavioural or options.cp_off or options.no_cycles or options.step_only)

    # The settling chain (its pre-run, check run and lock run) is the bench's longest, so it
    # starts first at full priority, and the side runs keep one job free for it until it ends.
    locking = None
    if not (options.cycles_only or options.step_only):
        side = ngspice.side_runs(max(1, options.jobs - 1), SIDE_NICE)
        locking = pool.submit(ngspice.chain(settle), settling, folder, header, vdd, options.lock_run)
        locking.add_done_callback(lambda _: side.widen())
    per_ratio = []
    if transistor_cycles:
        fine = {}
        for ratio in CYCLE_RATIOS:
            values = lock if ratio == lock["ratio"] else lock_values(blocks, ratio)
            label = ratio_label(ratio)
            if values is not lock:
                print(f"lock_band_{label} = {values['band']}")
                print(f"lock_vctrl_{label}_v = {values['vctrl']:.4f}")
                print(f"gain_word_{label} = {values['gain']}")
            fine[ratio] = pool.submit(fine_lock, header, netlist, folder / f"fine_{label}", values, vdd)
        for ratio in CYCLE_RATIOS:
            values = fine[ratio].result()
            label = ratio_label(ratio)
            print(f"transistor_vctrl_{label}_v = {values['vctrl']:.4f}")
            print(f"fine_{label}_cpu_s = {values['fine_cpu_s']:.1f}")
            per_ratio.append(Setup(f"transistor_{label}", "transistor", netlist, folder, values,
                                   vdd, runs))
            code, level = per_ratio[-1].ladder
            print(f"preset_{label}_ladder_code = {code}")
            print(f"preset_{label}_ladder_offset_mv = {(level - values['vctrl']) * 1e3:.1f}")
        if per_ratio:
            print("transistor cycles held on the preset path until the pump turns on, the control "
                  "node at the fine sweep's lock voltage by a bench source on the ladder's output, a "
                  "level the ladder's own codes can't give")

    if options.step_only:
        ratio, peak, _ = step(settling, folder, header, vdd)
        print(f"step run on the {settling.name} set-up")
        print(f"step_final_ratio = {ratio:.5f}")
        print(f"step_peak_phase_error_ps = {peak * 1e12:.2f}")
        return []
    # The pool starts runs in the order given: after the settling chain, both transistor
    # placements (chains of three or four runs) and the step run; a channel's cycle runs
    # follow as soon as its placement is done.
    placed = {pool.submit(setup.running_code, folder, header, vdd): setup for setup in per_ratio}
    stepping = (None if options.no_step or options.cycles_only
                else pool.submit(step, settling, folder, header, vdd))

    # the model of the corner and the pump's enable beside them
    comparing = not (behavioural or options.cp_off or options.cycles_only)
    modelling = (pool.submit(model_corner, corner, vdd, folder, lock["table"], blocks["dtc"])
                 if comparing else None)
    enabling = pool.submit(enable_check, folder, vdd) if not behavioural else None
    started = {}
    for future in as_completed(placed):
        future.result()
        setup = placed[future]
        started[setup] = [(setup, sense, f"{ratio_label(setup.lock['ratio'])}_{sense}",
                           pool.submit(cycles, setup, folder, header, vdd, offset, sense))
                          for sense, offset in (("late", CYCLES_OFFSET), ("early", -CYCLES_OFFSET))]
    # printed in the order of CYCLE_RATIOS, whichever placement ended first
    checks = [entry for setup in per_ratio for entry in started[setup]]

    # lock run
    failed = []
    if locking is None:
        return failed + cycle_checks(checks) + enable_gate(enabling)
    start, error, final, lock_run = locking.result()
    share = abs(final) / start
    where = "the fitted oscillator's event edges" if settling.kind == "fitted" else "lo_p"
    print(f"lock run on the {settling.name} set-up, lock error read at {where}")
    print(f"start_error_ps = {start * 1e12:.2f}")
    print(f"lock_error_ps = {error * 1e12:.3f}")
    print(f"final_phase_error_ps = {final * 1e12:.2f}")
    print(f"final_error_share_pct = {share * 100:.1f}")
    print(f"lock_run_us = {options.lock_run * 1e6:.2f}")
    if start < START_ERROR_MIN:
        failed.append(f"start error {start * 1e12:.1f} ps is below {START_ERROR_MIN * 1e12:.0f} ps")
    if share > FINAL_SHARE_MAX:
        failed.append(f"mean divider error over the last 20 cycles, {final * 1e12:.1f} ps, is "
                      f"{share * 100:.0f}% of the start error (at most {FINAL_SHARE_MAX * 100:.0f}%)")

    # step run
    step_run = None
    if stepping is not None:
        ratio, peak, step_at = stepping.result()
        step_run = folder / f"step_{settling.name}"
        print(f"step_final_ratio = {ratio:.5f}")
        print(f"step_peak_phase_error_ps = {peak * 1e12:.2f}")

    failed += cycle_checks(checks)
    failed += enable_gate(enabling)

    # model against the transistor runs from the same states (none with the pump held off)
    # A comparison that can't run leaves its rows without a figure, so they fail.
    if modelling is None:
        return failed
    try:
        model = modelling.result()
        scale = compare_lock(model, lock, lock_run, vdd)
        inside = GAIN_RATIO[0] <= scale <= GAIN_RATIO[1]
        print(f"loop_gain_check = {'met' if inside else 'unmet'} "
              f"(own check {GAIN_RATIO[0]} to {GAIN_RATIO[1]}, listed in signoff/pending when unmet)")
        if step_run is not None:
            compare_step(model, lock, step_run, options.ratio_step, step_at, vdd)
        for setup, sense, label, future in checks:
            compare_cycles(model, setup, label, future.result()[3])
    except (ModelError, lockmeas.MeasurementError, BenchError, ValueError) as error:
        print(f"model comparison did not run: {error}", file=sys.stderr)
    return failed


def enable_gate(enabling):
    if enabling is None:
        return []
    mismatch = enabling.result()
    print(f"enable_mismatch_pct = {mismatch * 100:.2f}")
    if abs(mismatch) > ENABLE_MISMATCH:
        return [f"up and down currents differ by {mismatch * 100:.1f}% 20 ns after the pump's "
                f"enable (at most {ENABLE_MISMATCH * 100:.0f}%)"]
    return []


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, ngspice.SimulationError, cosim.CosimError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
