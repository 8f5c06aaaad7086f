# ----------------------------------------------------------------------------
# cputime.py : time of every bench in a sign-off run
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)
CPU = re.compile(r"^bench_cpu_s = ([0-9.eE+-]+)", re.M)


def bench_times(spec_folder):
    """({bench: (seconds, runs, kind)}, [logs without a figure]) of one sign-off run.

    Command benches print the CPU time of their ngspice children. Decks have
    no CPU figure in ngspice's own report, so their one-thread elapsed time
    stands in, which is never below the CPU time. Command logs that end
    without the figure (a run that stopped early) are returned apart.
    """
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise FileNotFoundError(f"{spec_folder}: no sign-off spec folder")
    table = {}
    missing = []
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        total, runs, kind = 0.0, 0, None
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            command = run / "command.log"
            deck = run / "run.log"
            if command.exists():
                values = CPU.findall(command.read_text(errors="replace"))
                if not values:
                    missing.append(str(command))
                    continue
                total += float(values[-1])
                kind = "cpu"
            elif deck.exists():
                values = ELAPSED.findall(deck.read_text(errors="replace"))
                if not values:
                    raise ValueError(f"{deck}: no elapsed time")
                total += float(values[-1])
                kind = "elapsed"
            else:
                continue
            runs += 1
        if runs:
            table[bench.name] = (total, runs, kind)
    return table, missing


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else ROOT / "build" / "signoff" / "fridtc" / "spec"
    table, missing = bench_times(folder)
    print(f"{'bench':<10} {'runs':>5} {'minutes':>9}  measure")
    for bench, (seconds, runs, kind) in table.items():
        label = "CPU of ngspice" if kind == "cpu" else "elapsed, one thread"
        print(f"{bench:<10} {runs:>5} {seconds / 60:>9.2f}  {label}")
    print(f"{'total':<10} {sum(r for _, r, _ in table.values()):>5} "
          f"{sum(s for s, _, _ in table.values()) / 60:>9.2f}")
    for log in missing:
        print(f"not counted: {log} ends without its CPU figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
