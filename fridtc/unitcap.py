# ----------------------------------------------------------------------------
# unitcap.py : DTC unit capacitance, extracted and by hand
# ----------------------------------------------------------------------------
import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from fridtc import corners, dtcmerge, ngspice

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MAGICRC = KIT / "libs.tech" / "magic" / "sky130A.magicrc"
TECH = KIT / "libs.tech" / "magic" / "sky130A.tech"
FOLDER = ROOT / "build" / "work" / "unitcap"

# Magic's fringe falls off as 0.6366 atan(mult d) beyond an edge, mult being 0.02 of the
# fringe value in aF/um per um (FRINGE_MULT of its extractor), out to the side halo.
FRINGE_MULT = 0.02
HALO        = 8.0              # um, sidehalo of the kit's extract section
MATCH       = 0.15             # own check: hand calculation against Magic, share of Magic's

# Same commands as signoff's extraction of the whole cell, on the unit alone.
SCRIPT = """crashbackups stop
if {[catch {
drc off
gds read "dtc_unit.gds"
if {[cellname list exists "dtc_unit"] eq 0} { error {the cell was not read} }
load "dtc_unit"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o dtc_unit.spice
} problem]} { puts "Error: $problem" } else { puts "\\nSCRIPT FINISHED" }
quit -noprompt
"""


class UnitError(RuntimeError):
    pass


# ---------------------------------------------------------------- layout and tech
def layout_module():
    spec = importlib.util.spec_from_file_location("dtc_layout", ROOT / "layout" / "dtc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tech_values():
    """Area (aF/um2) and fringe (aF/um) values of the nominal extract style, by rule and layers.

    A pair with the substrate is keyed by the layer alone, as (rule, layer, "well").
    """
    values = {}
    in_nominal = False
    for line in TECH.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "variants":
            in_nominal = words[1].startswith("()")
            continue
        if in_nominal and words[0] in ("defaultoverlap", "defaultsideoverlap") and len(words) >= 6:
            values[(words[0], words[1], words[3])] = float(words[5])
        elif in_nominal and words[0] in ("defaultareacap", "defaultperimeter") and len(words) == 4:
            rule = "defaultoverlap" if words[0] == "defaultareacap" else "defaultsideoverlap"
            values[(rule, words[1], "well")] = float(words[3])
    if not values:
        raise UnitError(f"{TECH}: no defaultoverlap values read")
    return values


def rectangles(cell, layer):
    boxes = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if len(polygon.points) != 4:
            raise UnitError(f"a polygon on {layer} is not a rectangle")
        boxes.append((x0, y0, x1, y1))
    return boxes


# ---------------------------------------------------------------- hand calculation
def overlap(a, b):
    x0, y0 = max(a[0], b[0]), max(a[1], b[1])
    x1, y1 = min(a[2], b[2]), min(a[3], b[3])
    return (x0, y0, x1, y1) if x1 > x0 and y1 > y0 else None


def area(box):
    return (box[2] - box[0]) * (box[3] - box[1]) if box else 0.0


def reach(upper, lower, mult, within=None):
    """Edge length of the upper boxes (um) weighted by the share of their fringe that the
    lower boxes beyond them take.

    An edge's field falls off as 0.6366 atan(mult d), so a lower box from d_near
    to d_far out takes 0.6366 (atan(mult d_far) - atan(mult d_near)), up to the
    halo. within limits the edges along x to a span of x and drops the others.
    """
    share = lambda near, far: 2 / math.pi * (math.atan(mult * min(far, HALO))
                                             - math.atan(mult * min(near, HALO)))
    total = 0.0
    for x0, y0, x1, y1 in upper:
        for a0, b0, a1, b1 in lower:
            left, right = max(x0, a0), min(x1, a1)
            if within:
                left, right = max(left, within[0]), min(right, within[1])
            if right > left:
                if b0 < y0:
                    total += (right - left) * share(max(0.0, y0 - b1), y0 - b0)
                if b1 > y1:
                    total += (right - left) * share(max(0.0, b0 - y1), b1 - y1)
            low, high = max(y0, b0), min(y1, b1)
            if high > low and within is None:
                if a0 < x0:
                    total += (high - low) * share(max(0.0, x0 - a1), x0 - a0)
                if a1 > x1:
                    total += (high - low) * share(max(0.0, a0 - x1), a1 - x1)
    return total


def perimeter(boxes):
    return sum(2 * ((x1 - x0) + (y1 - y0)) for x0, y0, x1, y1 in boxes)


def by_hand(layout, tech):
    """Ramp's couplings in one unit from the drawn boxes (aF), by part.

    The ramp is the met4 strap, the bottom node the met3 plate below it. Nothing
    between them shields in Magic's plane order, which keeps the capm on a
    plane of its own, so the part over the capm is counted although the capm,
    on the ramp, lies between strap and plate. The only met1 under the strap
    beside the plate is the vss rail.
    """
    cell = layout.unit_cell("dtc_unit", tap="gate0")
    strap = rectangles(cell, layout.MET4)
    plate = rectangles(cell, layout.MET3)
    metal1 = rectangles(cell, layout.MET1)
    capm = rectangles(cell, layout.CAPM)
    if len(capm) != 1:
        raise UnitError(f"{len(capm)} capm boxes in the unit, one expected")
    mim = capm[0]
    to_plate = tech[("defaultoverlap", "allm4", "allm3")]
    down = tech[("defaultsideoverlap", "allm4", "allm3")]
    up = tech[("defaultsideoverlap", "allm3", "allm4")]
    to_rail = tech[("defaultoverlap", "allm4", "allm1")]
    to_well = tech[("defaultoverlap", "allm4", "well")]
    edge_well = tech[("defaultsideoverlap", "allm4", "well")]

    covered = [box for box in (overlap(s, p) for s in strap for p in plate) if box]
    inside = sum(area(overlap(box, mim)) for box in covered)
    over_plate = sum(area(box) for box in covered)
    rail = 0.0
    for s in strap:
        for m in metal1:
            under = overlap(s, m)
            if under:
                rail += area(under) - sum(area(overlap(under, p)) for p in plate)
    bare = sum(area(box) for box in strap) - over_plate - rail
    edges = reach(strap, plate, FRINGE_MULT * down)
    edges_inside = reach(strap, plate, FRINGE_MULT * down, within=(mim[0], mim[2]))
    bottom = {
        "strap over plate, over the capm": inside * to_plate,
        "strap over plate, beside the capm": (over_plate - inside) * to_plate,
        "strap edges onto the plate, over the capm": edges_inside * down,
        "strap edges onto the plate, beside the capm": (edges - edges_inside) * down,
        "plate edges onto the strap": reach(plate, strap, FRINGE_MULT * up) * up,
    }
    vss = {
        "strap over the vss rail": rail * to_rail,
        "strap over the substrate": bare * to_well,
        "strap edges to the substrate": (perimeter(strap)
                                         - reach(strap, plate, FRINGE_MULT * edge_well)) * edge_well,
    }
    return {"bottom": bottom, "vss": vss}


# ---------------------------------------------------------------- extraction
def extract(folder):
    """Magic's C-only extraction of the unit alone: {(node, node): farads}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = layout_module()
    import gdstk
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(layout.unit_alone())
    library.write_gds(folder / "dtc_unit.gds")
    (folder / "extract.tcl").write_text(SCRIPT)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"],
                          cwd=folder, capture_output=True, text=True)
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    if done.returncode or "SCRIPT FINISHED" not in done.stdout:
        raise UnitError(f"Magic's extraction of the unit failed, see {folder / 'extract.log'}")
    caps = {}
    for line in (folder / "dtc_unit.spice").read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            key = tuple(sorted(words[1:3]))
            caps[key] = caps.get(key, 0.0) + dtcmerge.value(words[3])
    if not caps:
        raise UnitError("the unit's extraction holds no capacitance")
    return caps


def check(folder=FOLDER, out=print):
    """Extract the unit, print its capacitances beside the hand calculation; returns failures."""
    caps = extract(folder)
    parts = by_hand(layout_module(), tech_values())
    out("unit capacitances, Magic's C-only extraction of the unit alone (fF)")
    for (first, second), farads in sorted(caps.items(), key=lambda item: -item[1]):
        if "#" not in first + second and farads > 0:
            out(f"  {first:<8} {second:<8} {farads * 1e15:8.4f}")
    failed = []
    for pair, named in parts.items():
        extracted = caps.get(tuple(sorted(("ramp", pair))), 0.0) * 1e18
        hand = sum(named.values())
        out(f"ramp to {pair} by hand, the kit's values for Magic (aF)")
        for name, part in named.items():
            out(f"  {name:<46} {part:7.1f}")
        out(f"unit_ramp_{pair}_extracted_af = {extracted:.1f}")
        out(f"unit_ramp_{pair}_hand_af = {hand:.1f}")
        if not extracted:
            failed.append(f"no ramp to {pair} capacitance in the unit's extraction")
        elif abs(hand - extracted) > MATCH * extracted:
            failed.append(f"ramp to {pair}: hand calculation {hand:.1f} aF against {extracted:.1f} aF "
                          f"extracted, more than {MATCH * 100:.0f}% apart")
    over_capm = sum(part for name, part in parts["bottom"].items() if "over the capm" in name)
    out(f"unit_ramp_bottom_over_capm_af = {over_capm:.1f}")
    return failed, caps, parts


# ---------------------------------------------------------------- design run without the coupling
def without_strap(text, share=1.0):
    """The extracted DTC with share of every wire capacitor from ramp to a unit's bottom
    node removed.

    Returns the netlist, the capacitance removed (F) and the number of units.
    With share 1 the whole strap-to-plate coupling goes, more than the part
    over the capm, so a range read on it is a lower bound.
    """
    start, end, ports, body = dtcmerge.find_cell(text)
    bottoms = set()
    for line in dtcmerge.logical_lines(body):
        element = dtcmerge.Element(line)
        if element.kind == "x" and element.model == dtcmerge.MIM and element.nodes[0] == dtcmerge.TOP:
            bottoms.add(element.nodes[1])
    bottoms.discard(dtcmerge.TOP)
    if not bottoms:
        raise UnitError("no unit bottom nodes found in the extracted DTC")
    kept, removed = [], 0.0
    for line in body.splitlines():
        words = line.split()
        if (len(words) == 4 and words[0][0] in "Cc"
                and {words[1], words[2]} & {dtcmerge.TOP} and {words[1], words[2]} & bottoms):
            farads = dtcmerge.value(words[3])
            removed += share * farads
            if share < 1:
                kept.append(f"{words[0]} {words[1]} {words[2]} {(1 - share) * farads:.6g}")
            continue
        kept.append(line)
    cell = f".subckt {dtcmerge.CELL} {' '.join(ports)}\n" + "\n".join(kept) + f"\n.ends {dtcmerge.CELL}"
    return text[:start] + cell + text[end:], removed, len(bottoms)


def range_without_strap(names, folder, share=1.0):
    """Range, codes 0 and 511, of the extraction with and without share of the strap coupling."""
    from fridtc.benches import dtc as dtc_bench
    if not corners.EXTRACTED_DTC.is_file():
        raise UnitError(f"{corners.EXTRACTED_DTC}: no extracted DTC, run make extract")
    text = corners.EXTRACTED_DTC.read_text()
    stripped, removed, count = without_strap(text, share)
    print(f"strap_coupling_removed_ff = {removed * 1e15:.1f} ({count} units)")
    for name in names:
        vdd = corners.corner(name)["vdd"]
        run = Path(folder) / name
        run.mkdir(parents=True, exist_ok=True)
        header = corners.write_header(name, run)
        for label, netlist in (("drawn", text), ("without_strap", stripped)):
            path = run / f"cells_{label}.spice"
            path.write_text(dtcmerge.flat(netlist))
            delays = dtc_bench.delays(header, path, run / label, np.array([0, 511]), vdd)
            print(f"{name}_range_{label}_ps = {(delays[-1] - delays[0]) * 1e12:.3f}")
            print(f"{name}_delay_{label}_ns = {delays[0] * 1e9:.4f} {delays[-1] * 1e9:.4f}")
    print(f"bench_cpu_s = {ngspice.child_cpu_seconds():.1f}")


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description="DTC unit capacitance check and range without the strap coupling")
    parser.add_argument("--range", nargs="*", metavar="CORNER",
                        help="design run: range of the extraction with and without the strap coupling")
    parser.add_argument("--share", type=float,
                        help="share of each strap coupling taken out; default the hand calculation's "
                             "share over the capm")
    parser.add_argument("--folder", default=str(FOLDER))
    options = parser.parse_args(argv)
    if options.range is not None:
        share = options.share
        if share is None:
            parts = by_hand(layout_module(), tech_values())["bottom"]
            share = sum(part for name, part in parts.items() if "over the capm" in name) / sum(parts.values())
        print(f"strap_share_out = {share:.3f}")
        range_without_strap(options.range or ["ff"], Path(options.folder).resolve() / "range", share)
        return 0
    failed, _, _ = check(Path(options.folder).resolve() / "unit")
    for reason in failed:
        print(f"unit capacitance check failed: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (UnitError, dtcmerge.MergeError, ngspice.SimulationError, OSError) as error:
        print(f"unit capacitance check failed: {error}", file=sys.stderr)
        sys.exit(1)
