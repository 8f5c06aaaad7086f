# ----------------------------------------------------------------------------
# loop.py : closed-loop lock and step runs of the whole synthesizer
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from fridtc import corners, cosim, lockmeas, modulator, ngspice
from fridtc.benches import pfdcp

ROOT = Path(__file__).resolve().parents[2]
SPICE = ROOT / "spice"
BEHAVIOURAL = ROOT / "benches" / "behav"

F_REF = 100e6
T_REF = 1 / F_REF
RATIO = 30.3
RATIO_STEP = 30.32
START_ERROR = 400e-12
START_ERROR_MIN = 300e-12
T_STEP = 6.5e-12            # longest step on transistors, 50 points an oscillator cycle
T_STEP_FITTED = 20e-12      # longest step with the fitted oscillator and divider
LOCK_RUN = 1.9e-6
STEP_RUN = 0.7e-6
STEP_AT = 50e-9
PRE_RUN = 30e-9
CYCLES_RUN = 10             # reference cycles of the transistor run started in lock
CYCLES_OFFSET = 60e-12      # phase error that run starts with
FITTED = ("vco", "coil", "mmd")
CELLS = ("pfd", "cp", "lf", "vco", "coil", "div23_cml", "cml2cmos", "div23_tspc",
         "dtc", "bbpd", "bias", "outbuf")

TOP_PORTS = ("vdda 0 iref ref_in lo_p lo_n clk_ref clk_div bb_early "
             + " ".join(f"dtc_code{bit}" for bit in range(9)) + " "
             + " ".join(f"div_p{bit}" for bit in range(4)) + " band0 band1 band2 "
             "icp_trim0 icp_trim1 icp_trim2 icp_trim3 bb_trim0 bb_trim1 bb_trim2 bb_trim3 "
             "bb_trim4 bb_trim5 preset_en preset_sel0 preset_sel1 preset_sel2 preset_sel3 cp_en vco_en")


class BenchError(RuntimeError):
    pass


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


# ---------------------------------------------------------------- block measurements
def lock_values(header, cells, folder, vdd, behavioural, ratio=RATIO):
    """Band, control voltage, oscillator gain and DTC gain word at this corner."""
    f_target = ratio * F_REF
    table = None
    if "vco" in behavioural:
        band, vctrl, kvco = 4, 0.9, 100e6
    else:
        from fridtc import tuning
        points = list(np.round(np.linspace(0.4, vdd - 0.4, 5), 3))
        table = tuning.sweep(header, cells, folder / "tuning", range(8), points, vdd,
                             step=f"{T_STEP * 1e12:g}p")
        band, vctrl = tuning.lock_point(table, f_target)
        kvco = tuning.gain(table, band, vctrl)
    if "dtc" in behavioural:
        lsb = 1.1e-12
    else:
        from fridtc.benches import dtc as dtc_bench
        delays = dtc_bench.delays(folder / "header.spice", folder / "cells.spice", folder / "dtc",
                                  [0, 511], vdd)
        lsb = (delays[1] - delays[0]) / 511
    gain = int(round(1 / f_target / lsb))
    if not 0 < gain <= 511:
        raise BenchError(f"DTC step {lsb * 1e12:.3f} ps gives a gain word of {gain}, outside 1..511")
    return dict(band=band, vctrl=vctrl, kvco=kvco, lsb=lsb, gain=gain, table=table)


def fitted_vco(table, band, vdd):
    """Oscillator cell whose frequency follows the measured tuning curve of one band.

    The tank swing is taken as 0.6 V either side of mid-supply, near the
    oscillator bench's smallest amplitude; the buffer and divider see square
    edges of 40 ps.
    """
    points = sorted(table[band])
    (v0, f0), (v1, f1) = points[0], points[1]
    (va, fa), (vb, fb) = points[-2], points[-1]
    control = [0.0] + [v for v, _ in points] + [vdd]
    frequency = ([f0 - (f1 - f0) / (v1 - v0) * v0] + [f for _, f in points]
                 + [fb + (fb - fa) / (vb - va) * (vdd - vb)])
    return "\n".join([
        ".subckt vco tp tn vctrl b0 b1 b2 en ib vdd vss",
        "aosc   vctrl dclk fitted_osc",
        "ainv   dclk dclkn fitted_inv",
        "abr    [dclk dclkn] [tp tn] fitted_tank",
        "rib    ib vdd 100k",
        ".model fitted_osc  d_osc(cntl_array=[" + " ".join(f"{v:.4f}" for v in control) + "]",
        "+                  freq_array=[" + " ".join(f"{f:.6e}" for f in frequency) + "]",
        "+                  duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
        ".model fitted_inv  d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        f".model fitted_tank dac_bridge(out_low={vdd / 2 - 0.6:.3f} out_high={vdd / 2 + 0.6:.3f} "
        "t_rise=40e-12 t_fall=40e-12)",
        ".ends vco", ""])


# ---------------------------------------------------------------- deck
def deck(header, cells, vdd, vvp, lock, ref_delay, release, stop, step_at=None, tmax=T_STEP,
         **extra):
    step = (f"pwl(0 0 {step_at:.6e} 0 {step_at + 100e-12:.6e} {{vdd}})" if step_at is not None else "0")
    reset = f"pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {{vdd}})" if release < stop else "0"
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
        *pfdcp.bandgap_lines(),
        "",
        "* bench controls of the logic",
        f"vrst      rst_src  0        {reset}",
        f"vstep     step_src 0        {step}",
        "rrst      rst_src  rst_n    1k",
        "rstep     step_src frac_step 1k",
        "",
        "* synthesizer",
        f"xdut      {TOP_PORTS} fridtc",
        "",
        "* flop trim bit 5 held high, so the logic's bits 0 to 4 at zero give code 32",
        "xtie_bb5  0 0 vddd vddd bb_trim5 bb_trim5_lo sky130_fd_sc_hd__conb_1",
        "cw_bb_trim5 bb_trim5 0 5f",
        "",
        "* LO loads",
        "xlp       lo_p     0 0 vddd vddd lo_p_l  sky130_fd_sc_hd__inv_8",
        "xln       lo_n     0 0 vddd vddd lo_n_l  sky130_fd_sc_hd__inv_8",
        "cw_lo_p   lo_p     0        20f",
        "cw_lo_n   lo_n     0        20f",
        "",
    ]
    lines += cosim.deck_lines(vvp, vdd="vddd", vss="0", level="vdd", **extra)
    vctrl = lock["vctrl"]
    lines += [
        "",
        "* lock values",
        f".ic v(xdut.vctrl)={vctrl:.4f} v(xdut.cp_out)={vctrl:.4f}",
        *[f".ic v(xdut.xlf.{node})={vctrl:.4f}" for node in filter_nodes()],
        "",
        ".options method=trap reltol=1e-3 bypass=1",
        f".tran 2p {stop:.6e} 0 {tmax:.3e}",
        ".control",
        "set xtrtol=7",
        "set numdgt=12",
        "run",
        "wrdata lo_p.txt v(lo_p)",
        "wrdata edges.txt v(ref_src) v(xdut.ref_d) v(xdut.div) v(cp_en) v(xdut.tp)-v(xdut.tn)",
        "wrdata supply.txt i(vdda)",
        "wrdata vctrl.txt v(xdut.vctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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


def moduli(div_edges, tank_edges):
    """Oscillator cycles in every divider interval."""
    return [int(np.sum((tank_edges > start) & (tank_edges <= stop)))
            for start, stop in zip(div_edges[:-1], div_edges[1:])]


def count_errors(measured, nint, frac, gain):
    """Divider intervals that differ from the modulator's moduli, at the best alignment.

    The first intervals after reset run on the reset word (modulus N_int), so up
    to four of them may lead the list, and the rest is matched against the
    reference sequence at every shift within one pattern.
    """
    if len(measured) < 4:
        raise BenchError(f"only {len(measured)} divider intervals to count")
    expected = [step.modulus for step in modulator.sequence(nint, frac, gain, len(measured) + 12)]
    best = len(measured)
    for reset_cycles in range(5):
        head = sum(count != nint for count in measured[:reset_cycles])
        for shift in range(10):
            tail = sum(m != e for m, e in zip(measured[reset_cycles:], expected[shift:]))
            best = min(best, head + tail)
    return best


def environment(options):
    """Corner, supply and run folder from signoff, or made here for a design run."""
    if "SIGNOFF_DIR" in os.environ:
        return (os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    corner = options.corner
    folder = Path(options.folder or ROOT / "build" / "work" / "loop" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    present = [SPICE / f"{name}.spice" for name in CELLS if (SPICE / f"{name}.spice").exists()]
    netlist = "\n".join(path.read_text() for path in present)
    return corner, corners.corners()[corner]["vdd"], folder, corners.header(corner), netlist


def constant_outputs(params):
    """Logic outputs that the RTL holds at a preset in these runs, with their values."""
    fields = {"band": (params["BAND"], 3), "icp_trim": (params["ICP_TRIM"], 4),
              "bb_trim": (params["BB_TRIM"], 5), "preset_sel": (params["PRESET_SEL"], 4)}
    values = {f"{name}{bit}": (value >> bit) & 1 for name, (value, width) in fields.items()
              for bit in range(width)}
    values.update(preset_en=params["PRESET_EN"], vco_en=params["VCO_EN"])
    if not params["CP_EN"]:
        values["cp_en"] = 0
    return values


def logic_params(lock, cp_on, ratio=RATIO, ratio_step=RATIO_STEP):
    nint, frac = modulator.channel(ratio)
    step_nint, frac_step = modulator.channel(ratio_step)
    if step_nint != nint:
        raise BenchError(f"a step from {ratio} to {ratio_step} changes the integer part")
    return dict(NINT=nint, FRAC=frac, FRAC_STEP=frac_step, GAIN=lock["gain"],
                  BAND=lock["band"], ICP_TRIM=8, BB_TRIM=0, PRESET_SEL=5,
                  CP_EN=int(cp_on), VCO_EN=1, PRESET_EN=0)


def logic(folder, params, behavioural):
    if "mmd" in behavioural:
        return cosim.compile_logic(folder / "logic", top="loop_behav",
                                   extra=[BEHAVIOURAL / "loop_behav.sv"], **params)
    return cosim.compile_logic(folder / "logic", **params)


def simulate(name, folder, text, minutes):
    started = ngspice.child_cpu_seconds()
    ngspice.run(text, folder / name, name, minutes=minutes)
    spent = ngspice.child_cpu_seconds() - started
    print(f"{name}_cpu_s = {spent:.1f}")
    return folder / name


class Setup:
    """Cells, logic and time step of one kind of closed-loop run."""

    def __init__(self, name, netlist, folder, lock, params, vdd, behavioural=(), fitted=False):
        replaced = list(behavioural) + (["coil", "mmd"] if fitted else [])
        self.name = name
        self.cells = cell_text(netlist, replaced)
        if fitted:
            self.cells = drop_subckts(self.cells, ["vco"]) + fitted_vco(lock["table"], lock["band"], vdd)
        self.tmax = T_STEP_FITTED if fitted else T_STEP
        self.extra = dict(constants=constant_outputs(params))
        bring_up = "mmd" in replaced
        self.vvp = logic(folder / f"logic_{name}", params, ["mmd"] if bring_up else [])
        if bring_up:
            self.cells += "\n.global behav_vco_clk behav_div\nrvco_en vco_en 0 1meg\n"
            self.extra.update(extra_in=["behav_vco_clk"], extra_out=["behav_div"], dropped=["vco_en"])

    def run(self, label, folder, header, vdd, lock, ref_delay, release, stop, minutes, step_at=None):
        name = f"{label}_{self.name}"
        # relative, because ngspice lowers the case of an absolute path in a model line
        vvp = os.path.relpath(self.vvp, folder / name)
        text = deck(header, self.cells, vdd, vvp, lock, ref_delay, release, stop,
                    step_at=step_at, tmax=self.tmax, **self.extra)
        return simulate(name, folder, text, minutes)

    def pairing(self, folder, header, vdd, lock):
        """Divider phase and DTC path delay from a short run with the logic in reset."""
        run = self.run("pre", folder, header, vdd, lock, 3e-9, 1.0, PRE_RUN, 10)
        source, ref_d, div, _, _ = edges(run, vdd)
        delay = ref_d[0] - source[0]
        usable = div[div + START_ERROR - delay > 2.5e-9]
        if usable.size == 0:
            raise BenchError(f"{self.name}: no divider edge in the pre-run to pair the reference with")
        return usable[0], delay


def settle(setup, folder, header, vdd, lock, stop, ratio=RATIO):
    """Lock run from the start error; returns start error, lock error and the run folder."""
    div0, delay = setup.pairing(folder, header, vdd, lock)
    ref_delay = div0 + START_ERROR - delay
    run = setup.run("lock", folder, header, vdd, lock, ref_delay, ref_delay + 1e-9, stop, 80)
    source, ref_d, div, pump_on, _ = edges(run, vdd)
    # with the pump held off, the error is taken where the pump would have started
    on = pump_on[0] if pump_on.size else ref_delay + 1e-9 + 3 * T_REF
    first = np.searchsorted(ref_d, on)
    if first + 3 > ref_d.size:
        raise BenchError("the lock run ended before the pump could act")
    start = lockmeas.start_error(ref_d[first:], div, cycles=3)
    lo = ngspice.read_wrdata(run / "lo_p.txt")
    lo_edges = lockmeas.crossings(lo[0], lo[1], vdd / 2)
    error = lockmeas.lock_error(lo_edges, T_REF, ratio, source[-1] + delay)
    errors = lockmeas.pair_errors(ref_d, div)
    np.savetxt(run / "phase_error.txt", np.column_stack([ref_d, errors]),
               header="ref_d edge (s), divider minus reference (s)")
    return start, error, float(np.mean(errors[-20:])), run


def step(setup, folder, header, vdd, lock):
    """Channel step from 30.3 to 30.32, started in lock."""
    div0, delay = setup.pairing(folder, header, vdd, lock)
    ref_delay = div0 - delay
    run = setup.run("step", folder, header, vdd, lock, ref_delay, ref_delay + 1e-9, STEP_RUN, 60,
                    step_at=ref_delay + STEP_AT)
    source, ref_d, div, _, _ = edges(run, vdd)
    errors = lockmeas.pair_errors(ref_d, div)
    np.savetxt(run / "phase_error.txt", np.column_stack([ref_d, errors]),
               header="ref_d edge (s), divider minus reference (s)")
    lo = ngspice.read_wrdata(run / "lo_p.txt")
    lo_edges = lockmeas.crossings(lo[0], lo[1], vdd / 2)
    tail = lo_edges[lo_edges > lo_edges[-1] - 100e-9]
    ratio = (tail.size - 1) / (tail[-1] - tail[0]) / F_REF
    return ratio, float(np.max(np.abs(errors[3:])))


def cycles(setup, folder, header, vdd, lock, params):
    """Ten reference cycles on transistors, started in lock with a small phase error.

    Returns the divider count errors, the change of the control voltage over
    the cycles (negative is the right sign for a reference that comes late)
    and the analog supply power over the last five cycles.
    """
    div0, delay = setup.pairing(folder, header, vdd, lock)
    ref_delay = div0 + CYCLES_OFFSET - delay
    stop = ref_delay + (CYCLES_RUN + 4) * T_REF
    run = setup.run("cycles", folder, header, vdd, lock, ref_delay, ref_delay + 1e-9, stop, 30)
    source, ref_d, div, pump_on, tank = edges(run, vdd)
    if not pump_on.size:
        raise BenchError("the pump never turned on in the transistor cycles")
    active = div[div > pump_on[0]]
    errors = count_errors(moduli(active, tank), params["NINT"], params["FRAC"], params["GAIN"])
    control = ngspice.read_wrdata(run / "vctrl.txt")
    first = (control[0] > pump_on[0]) & (control[0] < pump_on[0] + T_REF)
    last = control[0] > stop - T_REF
    change = float(np.mean(control[1][last]) - np.mean(control[1][first]))
    supply = ngspice.read_wrdata(run / "supply.txt")
    settled = supply[0] > stop - 5 * T_REF
    power = float(-np.mean(supply[1][settled]) * vdd)
    return errors, change, power


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop lock, step and transistor runs")
    parser.add_argument("--corner", default="tt", help="corner of a design run outside signoff")
    parser.add_argument("--folder", help="run folder of a design run outside signoff")
    parser.add_argument("--full", action="store_true",
                        help="lock run with every block as transistors, in place of the fitted run")
    parser.add_argument("--behavioural", default="", help="bring-up: cells to replace, or all")
    parser.add_argument("--no-step", action="store_true", help="leave out the step run")
    parser.add_argument("--cp-off", action="store_true", help="hold the pump off (open loop)")
    parser.add_argument("--lock-run", type=float, default=LOCK_RUN, help="lock run length, s")
    parser.add_argument("--ratio", type=float, default=RATIO, help="channel of the lock run")
    parser.add_argument("--ratio-step", type=float, default=RATIO_STEP, help="channel after the step")
    parser.add_argument("--step-only", action="store_true", help="the step run alone")
    options = parser.parse_args(argv)
    behavioural = [name for name in options.behavioural.split(",") if name]
    if behavioural == ["all"]:
        behavioural = [path.stem for path in BEHAVIOURAL.glob("*.spice")]

    corner, vdd, folder, header, netlist = environment(options)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)

    lock = lock_values(header, netlist, folder, vdd, behavioural, options.ratio)
    print(f"lock_band = {lock['band']}")
    print(f"lock_vctrl_v = {lock['vctrl']:.4f}")
    print(f"kvco_mhz_per_v = {lock['kvco'] / 1e6:.2f}")
    print(f"dtc_lsb_ps = {lock['lsb'] * 1e12:.4f}")
    print(f"gain_word = {lock['gain']}")
    params = logic_params(lock, not options.cp_off, options.ratio, options.ratio_step)

    # lock run: fitted oscillator and divider, unless asked for on transistors
    if behavioural:
        settling = Setup("bringup", netlist, folder, lock, params, vdd, behavioural=behavioural)
    elif options.full:
        settling = Setup("transistor", netlist, folder, lock, params, vdd)
    else:
        settling = Setup("fitted", netlist, folder, lock, params, vdd, fitted=True)
    if options.step_only:
        ratio, peak = step(settling, folder, header, vdd, lock)
        print(f"step run on the {settling.name} set-up")
        print(f"step_final_ratio = {ratio:.5f}")
        print(f"step_peak_phase_error_ps = {peak * 1e12:.2f}")
        print(f"bench_cpu_s = {ngspice.child_cpu_seconds():.1f}")
        return 0
    start, error, final, _ = settle(settling, folder, header, vdd, lock, options.lock_run, options.ratio)
    print(f"lock run on the {settling.name} set-up")
    print(f"start_error_ps = {start * 1e12:.2f}")
    print(f"lock_error_ps = {error * 1e12:.3f}")
    print(f"final_phase_error_ps = {final * 1e12:.2f}")
    print(f"lock_run_us = {options.lock_run * 1e6:.2f}")
    failed = []
    if start < START_ERROR_MIN:
        failed.append(f"start error {start * 1e12:.1f} ps is below {START_ERROR_MIN * 1e12:.0f} ps")

    if not options.no_step:
        ratio, peak = step(settling, folder, header, vdd, lock)
        print(f"step_final_ratio = {ratio:.5f}")
        print(f"step_peak_phase_error_ps = {peak * 1e12:.2f}")

    # ten transistor cycles started in lock: count, correction sign, power
    if not behavioural and not options.cp_off:
        transistors = Setup("transistor", netlist, folder, lock, params, vdd)
        errors, change, power = cycles(transistors, folder, header, vdd, lock, params)
        print(f"cycles_count_errors = {errors}")
        print(f"cycles_vctrl_change_mv = {change * 1e3:.4f}")
        print(f"power_mw = {power * 1e3:.3f}")
        if errors:
            failed.append(f"{errors} divider intervals counted wrong in the transistor cycles")
        if change >= 0:
            failed.append("the control voltage did not fall for a reference that came late")

    print(f"bench_cpu_s = {ngspice.child_cpu_seconds():.1f}")
    for reason in failed:
        print(f"loop bench failed: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, lockmeas.MeasurementError, ngspice.SimulationError, cosim.CosimError) as error:
        print(f"bench_cpu_s = {ngspice.child_cpu_seconds():.1f}")
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
