# ----------------------------------------------------------------------------
# reset.py : reset test of the loop logic in Icarus
# ----------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
from pathlib import Path

from fridtc import ngspice, rtl

BENCH = rtl.RTL / "tb" / "fridtc_reset_tb.sv"
TOP   = "fridtc_reset_tb"


def run(folder, root=rtl.ROOT):
    """Compile and run the reset bench on the logic under root; return its figures."""
    vvp = rtl.compile_bench(folder, TOP, extra=[BENCH], root=root)
    done = subprocess.run(["vvp", "-n", str(vvp.resolve())], capture_output=True, text=True, cwd=folder)
    (Path(folder) / "reset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise rtl.RtlError(f"vvp failed:\n{done.stdout}{done.stderr}")
    found = rtl.figures(done.stdout, ("cycles", "unknown_outputs"))
    if found["cycles"] < 400:
        raise rtl.RtlError(f"the run stopped after {found['cycles']} cycles")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/work/reset"))
    args = parser.parse_args(argv)
    try:
        found = run(Path(args.folder))
    except rtl.RtlError as failure:
        print(f"reset bench failed: {failure}", file=sys.stderr)
        return 1
    print(f"cycles = {found['cycles']}")
    print(f"unknown_outputs = {found['unknown_outputs']}")
    print(f"bench_cpu_s = {ngspice.child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
