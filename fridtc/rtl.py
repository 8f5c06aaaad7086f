# ----------------------------------------------------------------------------
# rtl.py : sources of the loop logic and Icarus builds
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
RTL     = ROOT / "rtl"
SOURCES = ("fridtc_sync.sv", "fridtc_modulator.sv", "fridtc_tracking.sv", "fridtc_ctrl.sv")
TOP     = "fridtc_ctrl"


class RtlError(RuntimeError):
    pass


def sources(root=ROOT):
    paths = [Path(root) / "rtl" / name for name in SOURCES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise RtlError(f"missing sources: {', '.join(missing)}")
    return paths


def compile_bench(folder, top, extra=(), parameters=None, root=ROOT):
    """Compile the logic and a bench top with Icarus; return the .vvp path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = (folder / f"{top}.vvp").resolve()
    vvp.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(vvp)]
    command += [f"-P{top}.{name}={value}" for name, value in sorted((parameters or {}).items())]
    command += [str(path) for path in sources(root)] + [str(path) for path in extra]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise RtlError(f"iverilog not found: {error}") from None
    if done.returncode != 0 or not vvp.is_file():
        raise RtlError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return vvp


def figures(text, names):
    """Integer figures printed as 'name = value'; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (-?\d+)\s*", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise RtlError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise RtlError(f"no figure {', '.join(missing)} in the output")
    return found
