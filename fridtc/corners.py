# ----------------------------------------------------------------------------
# corners.py : corner model headers for design-time sweeps
# ----------------------------------------------------------------------------
import os
import tomllib
from pathlib import Path

from fridtc import dtcmerge

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "fridtc.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
COMBINED = KIT / "libs.tech" / "combined"
EXTRACTED_DTC = ROOT / "build" / "extracted" / "dtc.spice"
HD_SPICE = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes",
               "models_resistors", "models_capacitors")


class CornerError(ValueError):
    pass


def corners():
    """Corners of the locked limits, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def corner(name):
    """One corner of the locked limits, or an error that names those there are."""
    table = corners()
    if name not in table:
        raise CornerError(f"unknown corner {name}, the limits hold {', '.join(sorted(table))}")
    return table[name]


def header(name, seed=1, temp=None):
    """Model includes, temperature and supply of one corner, as signoff lays them.

    temp, where given, stands for the corner's temperature, as a row's at = {temp = [...]}.
    """
    entry = dict(corner(name))
    if temp is not None:
        entry["temp"] = temp
    process = entry["process"]
    res = entry.get("res", "nom")
    cap = entry.get("cap", "nom")
    lines = [f"* {name}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
             f".include {COMBINED}/continuous/parameters_res_{res}.spice",
             f".include {COMBINED}/continuous/parameters_cap_{cap}.spice"]
    lines += [f".include {COMBINED}/continuous/{file}.spice" for file in MODEL_FILES]
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice"]
    rescap = f"res_{res}__cap_{cap}" if (res, cap) != ("nom", "nom") else "res_typical__cap_typical"
    lines += [f".include {COMBINED}/rescap/{rescap}.spice",
              f".include {COMBINED}/rescap/{rescap}__lin.spice"]
    lines += [f".option seed={seed}", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    return "\n".join(lines) + "\n"


def design_cells(cells):
    """Cell netlists of a design run: the schematics, with the DTC as extracted.

    The DTC's wire loads exist only in its extraction (make extract), which is
    merged by bit as the sign-off benches merge it.
    """
    texts = []
    for name in cells:
        if name == "dtc":
            if not EXTRACTED_DTC.is_file():
                raise FileNotFoundError(f"{EXTRACTED_DTC}: no extracted DTC, run make extract")
            texts.append(dtcmerge.merged(EXTRACTED_DTC.read_text())[0])
        else:
            texts.append((ROOT / "spice" / f"{name}.spice").read_text())
    return "\n".join(texts)


def bench_environment(options, bench, cells):
    """Corner, supply, run folder, header and cells of a command bench.

    Under signoff they come from its environment; a design run takes the
    corner and folder from its options and the cells from spice/.
    """
    if "SIGNOFF_DIR" in os.environ:
        return (os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                dtcmerge.signoff_cells())
    name = options.corner
    vdd = corner(name)["vdd"]
    folder = Path(options.folder or ROOT / "build" / "work" / bench / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = design_cells(cells)
    return name, vdd, folder, header(name), netlist


def write_header(name, folder):
    path = Path(folder) / f"header_{name}.spice"
    path.write_text(header(name))
    return path
