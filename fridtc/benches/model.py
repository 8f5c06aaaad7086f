# ----------------------------------------------------------------------------
# model.py : loop model bench, bandwidth, margin and fractional spur
# ----------------------------------------------------------------------------
import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from fridtc import bbsign, blockruns, corners, dtcmerge, modelfit, modelsim, ngspice
from fridtc.model import Corner, ModelError

RATIO     = 30.3
SLOTS     = 6       # block runs or spur channels side by side; the fault checks run two corners at once
NICE      = 5       # as the other block benches and the loop bench's side runs, below its chains



class BenchError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + ngspice.child_cpu_seconds()


def environment(options):
    if "SIGNOFF_DIR" in os.environ:
        return (os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                Path(os.environ["SIGNOFF_HEADER"]), dtcmerge.signoff_cells(),
                Path(os.environ["SIGNOFF_DIR"]))

    # Committed parameters run no block, so no cells are read and no extracted DTC is needed.
    if options.parameters:
        return options.corner, corners.corner(options.corner)["vdd"], None, None, None
    corner, vdd, header, cells, folder = modelfit.environment(options.corner, options.folder)
    return corner, vdd, header, cells, folder.parent / f"bench_{corner}"


def print_figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


# ---------------------------------------------------------------- figures
def loop_rows(corner):
    rows = modelsim.loop_figures(corner, modelsim.channel_grid(corner))
    for row in rows:
        if row["bandwidth"] is None:
            print(f"channel {row['ratio']:.5f}: band {row['band']} trim {row['icp_trim']} "
                  f"vctrl {row['vctrl']:.3f} V, calibration failed")
        else:
            print(f"channel {row['ratio']:.5f}: band {row['band']} trim {row['icp_trim']:2d} "
                  f"vctrl {row['vctrl']:.3f} V kvco {row['kvco'] / 1e6:6.1f} MHz/V "
                  f"bandwidth {row['bandwidth'] / 1e6:.3f} MHz margin {row['margin']:.1f} deg")
    return rows


def spur_channel(corner, ratio, offset):
    """One channel's spur run, or the reason it has no figure, and its CPU seconds."""
    began = time.process_time()
    try:
        return ratio, modelsim.spur_run(corner, ratio, offset), None, time.process_time() - began
    except ModelError as error:
        return ratio, None, str(error), time.process_time() - began


def spur_rows(corner, channels=None, usage=None):
    """Spur of every channel, and the channels whose run could not reach LOCKED.

    usage, a dict, receives the channels' summed CPU seconds under cpu_s.
    """
    channels = list(channels or modelsim.spur_channels())
    ratios, offsets = zip(*channels)
    with ProcessPoolExecutor(SLOTS) as pool:
        outcomes = list(pool.map(spur_channel, [corner] * len(channels), ratios, offsets))
    if usage is not None:
        usage["cpu_s"] = sum(outcome[3] for outcome in outcomes)
    results, failures = [], []
    for ratio, result, error, _ in outcomes:
        if result is None:
            print(f"spur R = {ratio:.7f}: no figure, {error}")
            failures.append(ratio)
            continue
        print(f"spur R = {ratio:.7f}: {result['dbc']:7.2f} dBc at {result['tone_hz'] / 1e3:9.3f} kHz, "
              f"gain {result['start_gain']:.2f} to {result['locked_gain']:.2f} at LOCKED "
              f"and {result['gain']:.2f} at the end, bb_trim {result['bb_trim']}, "
              f"LOCKED at cycle {result['locked_at']} of {result['cycles']}")
        results.append(result)
    return results, failures


def settling(corner, cal):
    """Lock run at R = 30.3 from a 400 ps start error, split into static offset and tail."""
    preset = dict(band=cal["band"], icp_trim=cal["icp_trim"], vctrl=cal["vctrl"],
                  gain=modelsim.table_gain(corner, RATIO))
    times, errors, _ = modelsim.lock_run(corner, preset, RATIO, cycles=190)
    _, long_errors, _ = modelsim.lock_run(corner, preset, RATIO, cycles=2000)
    static = modelsim.end_offset(long_errors)
    return dict(static=static, end=modelsim.end_offset(errors), tail=modelsim.end_offset(errors) - static,
                creep=modelsim.creep_rate(times, errors))


def finish(folder, python):
    """CPU and end of each group of block runs and model runs, then the bench's CPU."""
    if folder is not None:
        ngspice.print_runs(folder, 2, python)
    print_figure("bench_cpu_s", cpu_seconds(), 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop model bench")
    parser.add_argument("--corner", default="tt", help="corner of a design run outside signoff")
    parser.add_argument("--folder", help="run folder of a design run outside signoff")
    parser.add_argument("--parameters", help="fitted parameters to use in place of the block runs")
    parser.add_argument("--loop-only", action="store_true",
                        help="bandwidth and margin alone, without the lock and spur runs")
    options = parser.parse_args(argv)
    name, vdd, header, cells, folder = environment(options)
    ngspice.share(SLOTS)
    python = []

    def mark(label, began):
        python.append((label, time.process_time() - began, time.monotonic() - ngspice.STARTED))
    if folder is not None:
        folder.mkdir(parents=True, exist_ok=True)

    # block runs and fit
    if options.parameters:
        parameters = json.loads(Path(options.parameters).read_text())
        if not isinstance(parameters, dict) or parameters.get("corner") != name:
            raise BenchError(f"{options.parameters} holds no parameters of corner {name}")
        print(f"parameters read from {options.parameters}, no block runs")
    else:
        parameters = modelfit.fit(name, vdd, header, cells, folder / "fit", jobs=SLOTS)
        modelfit.write_case(parameters, folder / f"model_{name}.json", "the model bench")
    corner = Corner(parameters)
    print_figure("fit_cpu_s", ngspice.child_cpu_seconds(), 1)
    began = time.process_time()
    print_figure("reset_pulse_ps", corner.reset_pulse * 1e12, 2)
    print_figure("dtc_range_ps", (corner.dtc[511] - corner.dtc[0]) * 1e12, 2)
    print_figure("flop_threshold_ps", corner.threshold(len(corner.trim_delay) // 2) * 1e12, 2)
    calibration = modelsim.calibrate(corner, RATIO)
    lock_vctrl = calibration["vctrl"]
    pump_load, control_load = corner.loads(lock_vctrl)
    print_figure("lock_vctrl_v", lock_vctrl, 3)
    print_figure("vctrl_load_ff", control_load * 1e15, 1)
    print_figure("pump_node_load_ff", pump_load * 1e15, 1)

    # bandwidth and margin on the worst channel
    # A channel that can't calibrate or lock is a result of the design, not a failed run. Its
    # row is left without a figure, so it fails, and the bench exits 0 so that the rest is judged.
    rows = loop_rows(corner)
    failures = [row for row in rows if row["bandwidth"] is None]
    judged = [row for row in rows if row["bandwidth"] is not None]
    if not judged:
        raise BenchError("no channel calibrated")
    bandwidths = [row["bandwidth"] for row in judged]
    margin = min(row["margin"] for row in judged)
    if failures:
        print_figure("calibrated_bandwidth_low_mhz", min(bandwidths) / 1e6)
        print_figure("calibrated_bandwidth_high_mhz", max(bandwidths) / 1e6)
        print_figure("calibrated_phase_margin_deg", margin, 2)
    else:
        print_figure("bandwidth_mhz", modelsim.worst_bandwidth(bandwidths) / 1e6)
        print_figure("bandwidth_low_mhz", min(bandwidths) / 1e6)
        print_figure("bandwidth_high_mhz", max(bandwidths) / 1e6)
        print_figure("phase_margin_deg", margin, 2)
    print(f"calibration_failures = {len(failures)}")
    mark("loop_rows", began)
    if options.loop_only:
        finish(folder, python)
        return 0

    # static offset and tail of the lock run
    began = time.process_time()
    lock = settling(corner, calibration)
    mark("settling", began)
    print_figure("lock_offset_ps", lock["static"] * 1e12, 2)
    print_figure("lock_tail_ps", lock["tail"] * 1e12, 2)
    print_figure("lock_creep_ps_per_us", lock["creep"] * 1e6, 3)

    # fractional spur, estimate
    # A channel without a figure leaves the worst unknown, so none is printed then.
    spur_usage = {}
    results, spur_failures = spur_rows(corner, usage=spur_usage)
    python.append(("spur", spur_usage["cpu_s"], time.monotonic() - ngspice.STARTED))
    if results and not spur_failures:
        worst = modelsim.worst_spur(results)
        print_figure("frac_spur_est_dbc", worst["dbc"], 2)
        print_figure("frac_spur_ratio", worst["ratio"], 7)
        print_figure("flop_offset_ps", (worst["threshold"] - worst["lock_skew"]) * 1e12, 2)
    print(f"frac_spur_failures = {len(spur_failures)}")
    finish(folder, python)

    if failures:
        print(f"model: {len(failures)} channels could not be calibrated, so no bandwidth or margin")
    if spur_failures:
        print(f"model: {len(spur_failures)} spur channels did not reach LOCKED, so no spur figure")
    return 0


if __name__ == "__main__":
    os.nice(NICE)
    try:
        sys.exit(main())
    except (BenchError, ModelError, modelfit.FitError, ngspice.SimulationError, blockruns.RunError,
            bbsign.MeasureError, ValueError, OSError) as error:
        print(f"bench_cpu_s = {cpu_seconds():.1f}")
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
