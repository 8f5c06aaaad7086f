# ----------------------------------------------------------------------------
# calsweep.py : band search and gain calibration over a fine channel grid
# ----------------------------------------------------------------------------
import argparse
from pathlib import Path

import numpy as np

from fridtc import logicref, modelsim
from fridtc.model import Corner

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"


def sweep(corner, low=29.6, high=31.0, step=0.01):
    """Calibrated bandwidth and margin on every channel of the grid, and the failed channels."""
    channels = [round(float(r), 6) for r in np.arange(low, high + step / 2, step)]
    rows = modelsim.loop_figures(corner, channels)
    return [row for row in rows if row["bandwidth"] is not None], \
           [row for row in rows if row["bandwidth"] is None]


def main(argv=None):
    parser = argparse.ArgumentParser(description="calibration of the logic over a fine channel grid")
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("--level", type=int, default=logicref.SEARCH_LEVEL,
                        help="preset level of the band search (default: the logic's)")
    args = parser.parse_args(argv)
    logicref.SEARCH_LEVEL = args.level
    print(f"search_level = {args.level}")
    for name in args.corners:
        calibrated, failed = sweep(Corner.load(CASES / f"model_{name}.json"))
        if calibrated:
            bandwidth = [row["bandwidth"] / 1e6 for row in calibrated]
            margin = [row["margin"] for row in calibrated]
            print(f"{name}: {len(calibrated)} calibrated, bandwidth {min(bandwidth):.3f} to "
                  f"{max(bandwidth):.3f} MHz, margin from {min(margin):.1f} deg")
        for row in failed:
            print(f"{name}: R = {row['ratio']:.3f} failed, band {row['band']} at {row['vctrl']:.3f} V")
        print(f"{name}_failed = {len(failed)}")


if __name__ == "__main__":
    main()
