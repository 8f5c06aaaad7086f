# ----------------------------------------------------------------------------
# logic.py : self-checking bench of the loop logic against the model
# ----------------------------------------------------------------------------
import argparse
import json
import os
import pickle
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fridtc import rtl

# One BLAS thread: the pool that numpy starts spins on every core it finds and
# burns more CPU than the fits it serves. The case processes inherit this.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

BENCH    = rtl.RTL / "tb" / "fridtc_logic_tb.sv"
TOP      = "fridtc_logic_tb"
CASES_IN = rtl.ROOT / "tests" / "cases"
WORKERS  = 4

# ---------------------------------------------------------------- cases
# kind        what is run and judged
# cold        cold start to a lasting LOCKED
# gain        G started off by gain_start (or at the reset word), checked when LOCKED is asserted
# band        cold start at a fraction of a band step above a band's mid-rail frequency
# change      LOCKED at ratio, then CHANNEL to ratio_to, LOCKED again
# keep_band   LOCKED at ratio with keep_band, then CHANNEL to ratio_to; phase error held
# railed      oscillator railed short of the channel: acquire_fail, no lasting LOCKED
# dtc_short   DTC span 0.8 of one period: cal_fail, never LOCKED
# slip        one reference cycle slipped while LOCKED: lock_lost, then LOCKED again
# slip_twice  a slip while LOCKED and another soon after the relock: LOCKED again on the same band
# last_step   near an integer from the right gain: the step at half a code when LOCKED rises
# A crossing case carries lock_skew_ps and flop_ps, a pump bench run's lock
# point and flop ends at a crossing of the ranges, or band_shift_hz, a band's
# tuning curve as a finer oscillator run reads it, in place of the corner's own.
# The crossing cases run as a bench of their own (--crossings), with their own
# row beside the logic bench's.
CASES = []


def case(name, kind, corner="tt", **settings):
    CASES.append(dict(name=name, kind=kind, corner=corner, **settings))


def crossing(item):
    return any(key in item for key in ("lock_skew_ps", "flop_ps", "band_shift_hz"))


for corner in ("tt", "ss", "ff"):
    for ratio in (29.6, 30.3, 30.0, 31.0):
        case(f"cold_{corner}_{ratio:.1f}", "cold", corner, ratio=ratio)

for label, ratio in (("30+2^-16", 30 + 2 ** -16), ("30-2^-7", 30 - 2 ** -7), ("31-2^-7", 31 - 2 ** -7)):
    for start in (1.25, 0.75):
        if ratio == 30 + 2 ** -16:
            # one wrap in 65536 edges: the largest mu, and room for 24 wraps
            case(f"near_{label}_g{start:.2f}", "gain", ratio=ratio, gain_start=start, mu=4, limit=1600000)
        else:
            case(f"near_{label}_g{start:.2f}", "gain", ratio=ratio, gain_start=start)

for label, ratio in (("30.3", 30.3), ("30.5", 30.5), ("29.7", 29.7), ("30+2^-10", 30 + 2 ** -10)):
    for start in (1.2, 0.8):
        case(f"sign_{label}_g{start:.1f}", "gain", ratio=ratio, gain_start=start)

# both sides of the near-integer limit (a wrap every 64 edges), read within 1%
for period in (60, 70, 127):
    for start in (1.25, 0.75):
        case(f"limit_wrap{period}_g{start:.2f}", "gain", ratio=30 + round(65536 / period) / 65536,
             gain_start=start, tolerance=0.01)

# near an integer from the reset word, and from the right gain with the last step at LOCKED
for corner in ("tt", "ss", "ff"):
    case(f"reset_{corner}_30+2^-9", "gain", corner, ratio=30 + 2 ** -9, tolerance=0.01)
case("last_step_30+2^-9", "last_step", ratio=30 + 2 ** -9, tolerance=0.01)

case("change_29.6_31.0", "change", ratio=29.6, ratio_to=31.0)
case("keep_band_30.30_30.32", "keep_band", ratio=30.30, ratio_to=30.32, limit_ps=150.0)
case("railed_2MHz", "railed", ratio=30.9, short_hz=2e6)
case("railed_0.5MHz", "railed", ratio=30.9, short_hz=0.5e6)
case("railed_0.25MHz", "railed", ratio=30.9, short_hz=0.25e6)
case("dtc_short", "dtc_short", ratio=30.3, dtc_span=0.8)
case("slip", "slip", ratio=30.3)
case("slip_twice", "slip_twice", ratio=30.3, second_after=261)

# the ff model with the lock point and flop ends that the pump bench reads at ff,
# 1.89 V and 125 C (python3 -m fridtc.benches.pfdcp --corner ff --temp 125, design
# run, schematic, DTC extracted; doc/failures.rst 4.16)
case("cold_ff_125C_30.3", "cold", "ff", ratio=30.3,
     lock_skew_ps=((0.7053, -13.87), (1.2141, -14.42)), flop_ps=(-3.125, 15.375))

# the ff model with band 7 as the oscillator bench reads it on the top's loads at
# 1.25 ps, 3.03 MHz above the 6 ps staircase at the band search's preset of
# 1.0395 V (design runs at ff, 1.89 V and -40 C; doc/failures.rst 1.10)
case("cold_ff_band7_29.6", "cold", "ff", ratio=29.6, band_shift_hz=(7, 3.03e6))

for corner in ("tt", "ss", "ff"):
    for offset in (0.6, 0.8, 0.95):
        case(f"band_{corner}_{offset:.2f}", "band", corner, offset=offset)


def find(name):
    for item in CASES:
        if item["name"] == name:
            return item
    raise KeyError(f"no case {name}")


# ---------------------------------------------------------------- runs
def trim_bits(corners):
    """Skew trim width of the model's flop, which must agree across corners."""
    widths = set()
    for name, corner in corners.items():
        codes = len(corner.trim_delay)
        if codes < 2 or codes & (codes - 1):
            raise ValueError(f"corner {name}: a flop trim table of {codes} codes")
        widths.add(codes.bit_length() - 1)
    if len(widths) != 1:
        raise ValueError(f"flop trim widths {sorted(widths)} differ between corners")
    return widths.pop()


def load_corners(names, source, folder):
    """Corner parameters of the cases, loaded once and stored for the case processes.

    Loading fits the tuning curves with scipy, whose import alone costs a case
    process several seconds, so each case unpickles the fitted corner instead.
    Returns (loaded corners, misses by case name).
    """
    from fridtc import model
    loaded, missing = {}, {}
    for name in names:
        corner = find(name)["corner"]
        path = source / f"model_{corner}.json"
        if corner not in loaded and path.is_file():
            loaded[corner] = model.Corner.load(path)
        if corner not in loaded:
            missing[name] = f"no model parameters in {path}"
    if not loaded:
        raise FileNotFoundError(f"no model parameters in {source} for any case")
    folder.mkdir(parents=True, exist_ok=True)
    for corner, parameters in loaded.items():
        with open(folder / f"model_{corner}.pickle", "wb") as stored:
            pickle.dump(parameters, stored)
    return loaded, missing


def build(folder, bits, root=rtl.ROOT):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=[*rtl.sources(root), BENCH], hdl_toplevel=TOP,
                 parameters={"BB_TRIM_BITS": bits},
                 build_dir=folder / "build", always=True, log_file=folder / "build.log")
    return runner


def run_case(folder, name, corners, bits):
    """One case in its own process; returns its result record."""
    out = folder / name
    out.mkdir(parents=True, exist_ok=True)
    result = out / "result.json"
    result.unlink(missing_ok=True)
    command = [sys.executable, "-m", "fridtc.benches.logic", "--child", name,
               "--folder", str(folder), "--corners", str(corners), "--trim-bits", str(bits)]
    with open(out / "case.log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=rtl.ROOT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = dict(cpu_s=usage.ru_utime + usage.ru_stime, end_s=time.monotonic())
    try:
        record = json.loads(result.read_text())
    except (OSError, json.JSONDecodeError):
        return dict(name=name, passed=False, **cpu,
                    detail=f"no result (exit {process.returncode}), see {out / 'case.log'}")
    if process.returncode != 0 and record.get("passed"):
        record.update(passed=False, detail=f"process exit {process.returncode}")
    record.update(cpu)
    return record


def group(name):
    """Run-time group of a case: its kind, and for gain cases the family in its name."""
    kind = find(name)["kind"]
    return f"gain_{name.split('_')[0]}" if kind == "gain" else kind


def print_groups(records, start):
    spent, ended = {}, {}
    for record in records:
        label = group(record["name"])
        spent[label] = spent.get(label, 0.0) + record.get("cpu_s", 0.0)
        if "end_s" in record:
            ended[label] = max(ended.get(label, 0.0), record["end_s"] - start)
    for label in spent:
        print(f"run_cpu_{label}_s = {spent[label]:.1f}")
        if label in ended:
            print(f"run_end_{label}_s = {ended[label]:.1f}")


def child(name, folder, corners, bits):
    from cocotb_tools.runner import get_runner
    out = folder / name
    runner = get_runner("icarus")
    runner.test(test_module="fridtc.benches.logic_cases", hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                build_dir=folder / "build", test_dir=out, results_xml=str(out / "results.xml"),
                extra_env={"FRIDTC_CASE": name, "FRIDTC_RESULT": str(out / "result.json"),
                           "FRIDTC_CORNERS": str(corners), "FRIDTC_TRIM_BITS": str(bits),
                           "PYTHONPATH": str(rtl.ROOT),
                           "COCOTB_TRUST_INERTIAL_WRITES": "1"},
                log_file=out / "sim.log")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/work/logic"))
    parser.add_argument("--corners", default=str(CASES_IN), help="folder of model_<corner>.json")
    parser.add_argument("--case", action="append", help="run only these cases")
    parser.add_argument("--crossings", action="store_true", help="the crossing cases in place of the others")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--child", help=argparse.SUPPRESS)
    parser.add_argument("--trim-bits", type=int, help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    corners = Path(args.corners).resolve()
    if args.child:
        return child(args.child, folder, corners, args.trim_bits)

    start = time.monotonic()
    names = args.case or [item["name"] for item in CASES if crossing(item) == args.crossings]
    stored = folder / "corners"
    try:
        loaded, missing = load_corners(names, corners, stored)
        bits = trim_bits(loaded)
        build(folder, bits)
    except Exception as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        return 1

    def one(name):
        if name in missing:
            return dict(name=name, passed=False, detail=missing[name])
        return run_case(folder, name, stored, bits)

    # The cases with a cycle limit of their own are the longest (the 2^-16 channel runs over
    # a million cycles), so they start first; the records are printed in the list's order.
    first = sorted(names, key=lambda name: "limit" not in find(name))
    with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
        done = dict(zip(first, pool.map(one, first)))
    records = [done[name] for name in names]

    failures = 0
    for record in records:
        failures += not record["passed"]
        verdict = "pass" if record["passed"] else "MISS"
        print(f"case {record['name']:<24} {verdict}  {record.get('detail', '')}")
    print_groups(records, start)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bb_trim_bits = {bits}")
    print(f"cases = {len(records)}")
    print(f"failures = {failures}")
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
