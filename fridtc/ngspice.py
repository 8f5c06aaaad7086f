# ----------------------------------------------------------------------------
# ngspice.py : batch ngspice runs and their printed figures
# ----------------------------------------------------------------------------
import contextlib
import fcntl
import hashlib
import os
import re
import resource
import shutil
import subprocess
import threading
import time
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILED = re.compile(r"(?im)^\s*(error\b|.*\bfailed\b|.*timestep too small|.*singular matrix|.*no such vector)")

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
LABEL     = re.compile(r"\W+")

# vectors that a transient deck reads back, for its .save line
VECTOR    = re.compile(r"\b([vi])\(\s*([^()]+?)\s*\)", re.I)
READS     = re.compile(r"(?i)^\s*\.?(wrdata|print|meas|measure|let|plot|fourier|four)\b")
TRAN      = re.compile(r"(?im)^\s*\.?tran\b")
OTHER     = re.compile(r"(?im)^\s*\.?(ac|noise|dc|op|pz|sens|disto|tf|sp|pss|save|write)\b")

# shared runs: a deck's own lines, its included netlists and the subckts that it reaches
SHARED    = Path(__file__).resolve().parent.parent / "build" / "runs"
KIT       = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
INCLUDE   = re.compile(r"(?i)^\s*\.include\s+(\S+)\s*$")
LIBRARY   = re.compile(r"(?i)^\s*\.(lib|inc)\s+(\S+)")
COMMENT   = re.compile(r"\s[$;]")
SUBCKT    = re.compile(r"(?i)^\s*\.subckt\s+(\S+)")
ENDS      = re.compile(r"(?i)^\s*\.ends\b")
TOKEN     = re.compile(r"[^\s()=,\[\]{}]+")
OUTSIDE   = re.compile(r"(?i)[\"']|\bfile\s*=|\bd_cosim\b|^\s*(source|load|snload|osdi|pre_osdi)\b")

# run slots, side runs and the log of finished runs: (folder, name, CPU s, end s)
STARTED = time.monotonic()
SLOTS   = None
RUNS    = []
LOCK    = threading.Lock()
_thread = threading.local()
_gate   = None


class SimulationError(RuntimeError):
    pass


class SideRuns:
    """Runs off a bench's critical path: a lower priority and a cap on how many go at once."""

    def __init__(self, limit, nice):
        self.free = threading.Semaphore(limit)
        self.nice = nice

    def widen(self, count=1):
        for _ in range(count):
            self.free.release()


def side_runs(limit, nice):
    """Cap every later run of a thread outside chain() at limit side by side, at nice."""
    global _gate
    _gate = SideRuns(limit, nice)
    return _gate


def chain(function):
    """function, run on the critical path: full priority and outside the side runs' cap."""
    def marked(*args, **kwargs):
        _thread.chain = True
        try:
            return function(*args, **kwargs)
        finally:
            _thread.chain = False
    return marked


def with_saves(deck):
    """A transient deck with a .save line of the vectors that its control lines read.

    ngspice keeps every node and branch of the circuit at every time point
    unless told otherwise. Keeping only the vectors that the deck writes,
    prints or measures (continuation lines joined) leaves the solution as it
    is, to the last digit, and 15 ns of the loop bench's transistor pre-run
    took 5% less CPU time and 60 MB less memory. A deck with another
    analysis, its own save or write, or a device parameter (@) among what it
    reads is left as it is. A deck that reads an unsaved node by its bare
    name stops with 'no such vector', which fails the run.
    """
    if not TRAN.search(deck) or OTHER.search(deck):
        return deck
    logical = []
    for line in deck.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    wanted = []
    for line in logical:
        if not READS.match(line):
            continue
        if "@" in line:
            return deck
        for kind, nodes in VECTOR.findall(line):
            for node in nodes.split(",") if kind.lower() == "v" else [nodes]:
                vector = f"{kind.lower()}({node.strip()})"
                if vector not in wanted:
                    wanted.append(vector)
    if not wanted:
        return deck
    lines = deck.splitlines()
    at = next((index for index, line in enumerate(lines) if line.strip().lower() == ".control"),
              len(lines) - 1)
    return "\n".join(lines[:at] + [".save " + " ".join(wanted)] + lines[at:]) + "\n"


def reached(text, tokens):
    """A netlist's lines outside its subckts, and the subckts that tokens reach, as one text.

    A subckt is kept when its name is among tokens, or among the words of a
    subckt kept before it, so a deck's key holds every cell that it
    instantiates, however deep, and none that it doesn't.
    """
    top, blocks, current, depth = [], {}, None, 0
    for line in text.splitlines():
        if current is None:
            match = SUBCKT.match(line)
            if match:
                current, depth = match.group(1).lower(), 1
                blocks[current] = [line]
            else:
                top.append(line)
            continue
        blocks[current].append(line)
        if SUBCKT.match(line):
            depth += 1
        elif ENDS.match(line):
            depth -= 1
            if depth == 0:
                current = None
    top = [line for line in top if code(line).strip()]
    words = set(tokens) | {word for line in top for word in words_of(line)}
    kept = set()
    while True:
        found = {name for name in blocks if name in words and name not in kept}
        if not found:
            break
        kept |= found
        words = {word for name in found for line in blocks[name] for word in words_of(line)}
    return "\n".join(top + [line for name in sorted(kept) for line in blocks[name]])


def code(line):
    """A netlist line without its comment: '' for a comment line."""
    if line.lstrip().startswith("*"):
        return ""
    return COMMENT.split(" " + line)[0][1:]


def words_of(line):
    return set(TOKEN.findall(code(line).lower()))


def outside_kit_free(line):
    """True where a netlist line reads no file but kit files, its comments aside."""
    text = code(line)
    library = LIBRARY.match(text)
    if library and not Path(library.group(2)).resolve().is_relative_to(KIT):
        return False
    return not OUTSIDE.search(text)


def shared_key(deck, folder):
    """Key of a deck's results, or None where the deck reads a file that the key can't hold.

    The key holds the simulator's settings, the deck's own lines and, for
    each included file outside the kit, its lines outside subckts and the
    subckts that the deck reaches. Kit files are named by their path.
    """
    lines = deck.splitlines()
    own, parts, tokens = [], [SPICEINIT], set()
    for index, line in enumerate(lines):
        if INCLUDE.match(line):
            own.append("* included")
            continue
        if index and not outside_kit_free(line):     # the first line is the title
            return None
        own.append(line)
        tokens |= words_of(line)
    parts.append("\n".join(own))
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            continue
        path = Path(match.group(1))
        path = (path if path.is_absolute() else Path(folder) / path).resolve()
        if path.is_relative_to(KIT):
            parts.append(str(path))
            continue
        text = path.read_text()
        for inner in text.splitlines():
            nested = INCLUDE.match(inner)
            if nested and not Path(nested.group(1)).resolve().is_relative_to(KIT):
                return None
            if not nested and not outside_kit_free(inner):
                return None
        parts.append(reached(text, tokens))
    return hashlib.sha256("\0".join(parts).encode()).hexdigest()


def stamps(folder):
    """{file name: (mtime, size)} of the files in folder."""
    return {item.name: (item.stat().st_mtime_ns, item.stat().st_size)
            for item in Path(folder).iterdir() if item.is_file()}


def run(deck, folder, name="run", usage=None, nice=0, shared=False):
    """Run one deck in its own folder, one thread, and return (figures, log text).

    usage, a dict, receives the run's own CPU seconds under cpu_s, which
    holds apart from other runs going on at the same time. nice above 0
    lowers the run's scheduling priority, so that a longer run beside it
    keeps its core. A run has no wall-clock limit, because its length is
    set by the deck's stop time and a loaded machine only stretches it; the
    sign-off bench's own time-out bounds the whole bench. Once side_runs()
    is set, a run from a thread outside chain() waits for a free place among
    the side runs and goes at their priority.

    A shared run is simulated once for each key that shared_key gives it,
    by whichever bench reaches it first, and kept in build/runs; the others
    wait for it and take its output files and log, with no CPU time of
    their own. Benches at one corner that run one deck on the same cells
    share it that way, and so do a fault's benches where the fault's patch
    leaves the deck's cells as they are.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.spice"
    text = with_saves(deck)
    path.write_text(text)
    key = shared_key(text, folder) if shared else None
    if key is None:
        return simulate(path, folder, name, usage, nice)
    SHARED.mkdir(parents=True, exist_ok=True)
    entry = SHARED / key
    with open(SHARED / f"{key}.lock", "a") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        if not entry.is_dir():
            before = stamps(folder)
            found = simulate(path, folder, name, usage, nice)
            keep = SHARED / f"{key}.new"
            shutil.rmtree(keep, ignore_errors=True)
            keep.mkdir()
            for item, stamp in stamps(folder).items():
                if item in (path.name, ".spiceinit") or before.get(item) == stamp:
                    continue
                shutil.copy2(folder / item, keep / ("ngspice.log" if item == f"{name}.log" else item))
            keep.rename(entry)
            return found
        for item in entry.iterdir():
            shutil.copy2(item, folder / (f"{name}.log" if item.name == "ngspice.log" else item.name))
    with LOCK:
        RUNS.append((folder.resolve(), name, 0.0, time.monotonic() - STARTED))
    if usage is not None:
        usage["cpu_s"] = 0.0
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    return figures(log_text), log_text


def simulate(path, folder, name, usage, nice):
    """One ngspice run of the deck at path, in folder; returns (figures, log text)."""
    log = folder / f"{name}.log"
    command = ["ngspice", "-b", path.name]
    gate = None if getattr(_thread, "chain", False) else _gate
    if gate is not None:
        nice = max(nice, gate.nice)
        gate.free.acquire()
    if nice:
        command = ["nice", "-n", str(nice), *command]
    slot = SLOTS or contextlib.nullcontext()
    try:
        with slot, open(log, "w") as output:
            child = subprocess.Popen(command, cwd=folder, stdout=output,
                                     stderr=subprocess.STDOUT, text=True)
            _, status, spent = os.wait4(child.pid, 0)
    finally:
        if gate is not None:
            gate.free.release()
    child.returncode = os.waitstatus_to_exitcode(status)
    cpu = spent.ru_utime + spent.ru_stime
    with LOCK:
        RUNS.append((folder.resolve(), name, cpu, time.monotonic() - STARTED))
    if usage is not None:
        usage["cpu_s"] = cpu
    text = log.read_text(errors="replace")
    bad = failure(text)
    if child.returncode != 0 or bad:
        raise SimulationError(f"{path}: ngspice failed ({bad or 'exit %d' % child.returncode}); see {log}")
    return figures(text), text


class FileSlots:
    """At most count runs at once among the threads and processes that share folder."""

    def __init__(self, folder, count):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.paths = [self.folder / f"slot{index}" for index in range(count)]
        self.held = threading.local()

    def __enter__(self):
        while True:
            for path in self.paths:
                handle = open(path, "a")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                self.held.handle = handle
                return self
            time.sleep(0.5)

    def __exit__(self, *failure):
        self.held.handle.close()
        return False


def share(slots, folder=None):
    """Let at most slots runs go at once; the rest wait for a slot.

    The benches start together under sign-off, so each one keeps its own
    runs within a few cores. Without folder the limit holds in this
    process; with it, in every process that names the same folder, as the
    mismatch samples of one corner do.
    """
    global SLOTS
    SLOTS = FileSlots(folder, slots) if folder else threading.BoundedSemaphore(slots)


def run_table(root, depth=1, extra=()):
    """{label: (CPU seconds, end seconds)} of the finished runs under root.

    A run's label is its folder below root cut to depth parts, so that the
    runs of one search or sweep add up under one label. extra holds further
    (label, CPU seconds, end seconds) entries, for work done outside ngspice.
    """
    root = Path(root).resolve()
    table = {}
    with LOCK:
        runs = list(RUNS)
    for folder, name, cpu, end in runs:
        try:
            parts = folder.relative_to(root).parts[:depth]
        except ValueError:
            parts = ()
        label = LABEL.sub("_", "_".join(parts or [name])).strip("_").lower() or "run"
        spent, ended = table.get(label, (0.0, 0.0))
        table[label] = (spent + cpu, max(ended, end))
    for label, cpu, end in extra:
        spent, ended = table.get(label, (0.0, 0.0))
        table[label] = (spent + cpu, max(ended, end))
    return table


def print_runs(root, depth=1, extra=()):
    """run_cpu and run_end lines of every label of run_table."""
    for label, (cpu, end) in sorted(run_table(root, depth, extra).items(), key=lambda item: item[1][1]):
        print(f"run_cpu_{label}_s = {cpu:.1f}")
        print(f"run_end_{label}_s = {end:.1f}")


def failure(text):
    """First line of a log that shows a failed run, or None.

    A gmin or source stepping attempt that fails is forgiven when a later
    stepping method completes the operating point.
    """
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if not FAILED.match(line):
            continue
        if "stepping failed" in line and any("stepping completed" in later for later in lines[index + 1:]):
            continue
        return line.strip()
    return None


def figures(text):
    """Every 'name = number' line of a log, last value kept."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_wrdata(path):
    """Columns of a wrdata file as a list of numpy arrays (x, y pairs interleaved as written)."""
    import numpy
    data = numpy.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{path}: no data")
    return [data[:, column] for column in range(data.shape[1])]


def child_cpu_seconds():
    """CPU time of every simulator run this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
