# ----------------------------------------------------------------------------
# dtccheck.py : fitted DTC table against every measured code
# ----------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

import numpy as np

from fridtc import modelfit, modelsim, ngspice
from fridtc.benches import dtc as dtc_bench
from fridtc.model import Corner, ModelError


def compare(full, fitted):
    """Largest difference (s) and its code between two 512-code tables."""
    full = np.asarray(full, dtype=float)
    fitted = np.asarray(fitted, dtype=float)
    if full.shape != (512,) or fitted.shape != (512,):
        raise modelfit.FitError("both DTC tables must hold 512 codes")
    if not (np.all(np.isfinite(full)) and np.all(np.isfinite(fitted))):
        raise modelfit.FitError("a DTC table holds a value that is not finite")
    difference = np.abs(fitted - full)
    code = int(np.argmax(difference))
    return float(difference[code]), code


def worst_spur(parameters, table, smallest, log=print):
    corner = Corner({**parameters, "dtc_delay_s": list(table)})
    results = []
    for ratio, offset in modelsim.spur_channels():
        if offset < smallest:
            continue
        result = modelsim.spur_run(corner, ratio, offset)
        log(f"  R = {ratio:.7f}: {result['dbc']:7.2f} dBc")
        results.append(result)
    return modelsim.worst_spur(results)


def main(argv=None):
    parser = argparse.ArgumentParser(description="fitted DTC table against the full table at tt")
    parser.add_argument("--parameters", default=str(modelfit.CASES / "model_tt.json"))
    parser.add_argument("--folder", default=str(modelfit.ROOT / "build" / "work" / "model" / "dtccheck"))
    parser.add_argument("--smallest-offset", type=int, default=16, metavar="K",
                        help="spur channels with a from 2^-K up (16 for all)")
    options = parser.parse_args(argv)
    parameters = json.loads(Path(options.parameters).read_text())
    corner, vdd, header, cells, folder = modelfit.environment("tt", options.folder)

    # both tables from the same schematic at tt
    fitted, residual = modelfit.dtc_table(header, cells, folder / "fit", vdd)
    full, _ = modelfit.dtc_table(header, cells, folder / "full", vdd, np.arange(512))
    largest, code = compare(full, fitted)
    print(f"fit_codes = {modelfit.dtc_fit_codes().size}")
    print(f"fit_residual_ps = {residual * 1e12:.3f}")
    print(f"largest_difference_ps = {largest * 1e12:.3f} at code {code}")
    print(f"full_range_ps = {(full[511] - full[0]) * 1e12:.2f}")
    print(f"fitted_range_ps = {(fitted[511] - fitted[0]) * 1e12:.2f}")
    print(f"spice_cpu_s = {ngspice.child_cpu_seconds():.1f}")

    # spur estimate from each table
    for name, table in (("full", full), ("fitted", fitted)):
        print(f"spur runs on the {name} table")
        worst = worst_spur(parameters, table, 2.0 ** -options.smallest_offset)
        print(f"{name}_spur_est_dbc = {worst['dbc']:.2f} at R = {worst['ratio']:.7f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (modelfit.FitError, ModelError, ngspice.SimulationError, dtc_bench.BenchError,
            ValueError, OSError) as error:
        print(f"dtccheck failed: {error}", file=sys.stderr)
        sys.exit(1)
