# ----------------------------------------------------------------------------
# gainsweep.py : gain calibration of the logic from many starts
# ----------------------------------------------------------------------------
import argparse
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from fridtc import logicref, modelsim
from fridtc.model import Corner, ModelError

CASES  = Path(__file__).resolve().parent.parent / "tests" / "cases"
LIMIT  = 3_000_000       # reference cycles from the lock to a settled gain
STARTS = (0.5, 0.75, 1.25, 1.8)

# wraps every P edges on both sides of the near-integer limit (64), and ordinary channels
PERIODS  = (34, 48, 60, 63, 64, 65, 70, 100, 127, 200)
CHANNELS = (29.6, 29.7, 30.3, 30.5, 30.9)


def settle(name, ratio, start, seed=1):
    """Gain error (fraction of one period) after the coarse step and when the gain is settled.

    The loop starts in lock at the calibrated band and lock voltage, with the
    gain word at start times one period's worth of DTC steps, or at the
    logic's reset word when start is None.
    """
    corner = Corner.load(CASES / f"model_{name}.json")
    cal = modelsim.calibrate(corner, ratio, seed)
    period = modelsim.table_gain(corner, ratio)
    gain = logicref.GAIN_RESET / logicref.GAIN_ONE if start is None else start * period
    if gain * logicref.GAIN_ONE >= logicref.GAIN_MAX:
        return dict(name=name, ratio=ratio, start=start, skipped="start beyond the gain word")
    run = modelsim.Run(corner, ratio, cal["band"], cal["icp_trim"], cal["vctrl"], gain, seed=seed,
                       start_error=corner.lock_skew(cal["vctrl"]))
    while not run.lock.locked:
        run.step()
    run.logic.start(lms=True, skew=True)
    locked, coarse, coarse_end = len(run.lo), None, None
    while not (run.logic.gain_settled() and run.logic.skew_settled):
        run.step()
        if coarse is None and run.logic.phase == "track" and not run.logic.coarse_pending:
            coarse, coarse_end = run.logic.gain / logicref.GAIN_ONE / period - 1, len(run.lo)
        if run.logic.gain_limit or run.logic.trim_limit or run.lock.lost or len(run.lo) > locked + LIMIT:
            raise ModelError(f"{name} R = {ratio:.6f} from {start}: no settled gain "
                             f"(gain {run.logic.gain / logicref.GAIN_ONE:.2f}, lock lost {run.lock.lost})")
    worst = max(abs(error) for error in run.errors()[locked:coarse_end])
    return dict(name=name, ratio=ratio, start=start, coarse=coarse, cycles=len(run.lo) - locked,
                error=run.logic.gain / logicref.GAIN_ONE / period - 1, worst_ps=worst * 1e12,
                near=run.logic.near)


def cases(names):
    for name in names:
        for ratio in [30 + 1 / period for period in PERIODS] + list(CHANNELS):
            for start in (None, *STARTS):
                yield name, round(ratio, 9), start


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain calibration of the logic from many starts")
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    jobs = list(cases(args.corners))
    worst, failures = {}, 0
    with ProcessPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(settle, *job) for job in jobs]
        for job, future in zip(jobs, futures):
            try:
                row = future.result()
            except ModelError as error:
                print(f"{error}")
                failures += 1
                continue
            start = "reset" if row["start"] is None else f"{row['start']:.2f}"
            if "skipped" in row:
                print(f"{row['name']} R = {row['ratio']:.6f} from {start}: {row['skipped']}")
                continue
            print(f"{row['name']} R = {row['ratio']:.6f} from {start:>5}: coarse {row['coarse'] * 100:6.2f}%, "
                  f"settled {row['error'] * 100:6.2f}% after {row['cycles']} cycles, "
                  f"{'near' if row['near'] else 'edge'}, largest error in the coarse step "
                  f"{row['worst_ps']:.0f} ps")
            worst[row["name"]] = max(worst.get(row["name"], 0.0), abs(row["error"]))
    for name, error in worst.items():
        print(f"{name}_worst_settled_pct = {error * 100:.3f}")
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    raise SystemExit(main())
