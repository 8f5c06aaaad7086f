# ----------------------------------------------------------------------------
# dtcmerge.py : extracted DTC with its unit cells merged by bit
# ----------------------------------------------------------------------------
import os
import re
from collections import defaultdict
from pathlib import Path

CELL   = "dtc"
MIM    = "sky130_fd_pr__cap_mim_m3_1"
TOP    = "ramp"
CLEAR  = "clear"
SIZES  = ("w", "l")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class MergeError(ValueError):
    pass


# ---------------------------------------------------------------- parsing
def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise MergeError(f"can't read the value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def logical_lines(body):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in body.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MergeError("a continuation line opens the subcircuit")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


class Element:
    """One element line: name, nodes, model (X lines) or value (C lines), parameters."""

    def __init__(self, line):
        words = line.replace(" = ", "=").split()
        self.line = line
        self.name = words[0]
        self.kind = self.name[0].lower()
        positional = [word for word in words[1:] if "=" not in word]
        self.params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if self.kind == "x":
            self.nodes, self.model = positional[:-1], positional[-1].lower()
        elif self.kind == "c" and len(positional) == 3:
            self.nodes, self.model = positional[:2], None
            self.farads = value(positional[2])
        else:
            self.nodes, self.model = positional, None

    def count(self):
        return value(self.params.get("m", "1"))


def find_cell(text, name=CELL):
    """(start, end, ports, body) of one subcircuit in a netlist."""
    match = re.search(rf"(?ims)^[ \t]*\.subckt[ \t]+{name}\b([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^[ \t]*\.ends\b[^\n]*",
                      text)
    if not match:
        raise MergeError(f"no subcircuit {name} in the netlist")
    ports = match.group(1).replace("\n+", " ").split()
    return match.start(), match.end(), ports, match.group(2)


# ---------------------------------------------------------------- units
def units(elements):
    """Unit cells of a flat DTC: bottom node -> its MIM and MOS elements.

    A dummy's MIM, with both plates on the ramp, is no unit.
    """
    bottoms = {}
    for element in elements:
        if element.model == MIM and element.nodes[0].lower() == TOP != element.nodes[1].lower():
            bottoms.setdefault(element.nodes[1], []).append(element)
    found = {}
    for element in elements:
        if not mos(element):
            continue
        for node in {element.nodes[0], element.nodes[2]} & bottoms.keys():
            found.setdefault(node, list(bottoms[node])).append(element)
    return found


def bit_of(bottom, devices):
    gates = sorted({device.nodes[1] for device in devices
                    if device.model != MIM and device.nodes[1].lower() != CLEAR})
    if len(gates) != 1:
        raise MergeError(f"unit {bottom} has {len(gates)} switch gates, one expected")
    return gates[0]


def mos(device):
    return device.kind == "x" and len(device.nodes) == 4 and "fet" in device.model


def swapped(device):
    """Nodes and parameters of a MOS with drain and source exchanged, areas with them."""
    nodes, params = list(device.nodes), dict(device.params)
    nodes[0], nodes[2] = nodes[2], nodes[0]
    for a, b in (("ad", "as"), ("pd", "ps")):
        if a in params or b in params:
            params[a], params[b] = params.get(b, "0"), params.get(a, "0")
    return nodes, params


def facing(bottom, device):
    """Nodes and parameters of a MOS turned so that its drain is on the bottom node."""
    if mos(device) and device.nodes[2] == bottom and device.nodes[0] != bottom:
        return swapped(device)
    return list(device.nodes), dict(device.params)


def key(bottom, device):
    """A device's model, outer nodes (drain on the bottom node) and size."""
    nodes = ["bottom" if node == bottom else node for node in facing(bottom, device)[0]]
    sizes = tuple(round(value(device.params.get(name, "0")), 12) for name in SIZES)
    return device.model, tuple(nodes), sizes, device.count()


def signature(bottom, devices):
    """What makes two units alike: the sorted keys of their devices."""
    return tuple(sorted(key(bottom, device) for device in devices))


# ---------------------------------------------------------------- parallel devices
def turned(device):
    """Nodes and parameters of a device with a MOS's drain and source in name order."""
    if mos(device) and device.nodes[2] < device.nodes[0]:
        return swapped(device)
    return list(device.nodes), dict(device.params)


def joined(elements):
    """Element lines with devices on the same nodes joined into one with a multiplier.

    Fingers of one device and merged units come out as one line each; their
    junction areas are the mean a finger, which m scales back. Devices with
    every terminal on one net (the dummies) carry no current and drop out.
    """
    groups, order, lines = defaultdict(list), [], []
    for element in elements:
        if element.kind != "x":
            lines.append(element.line)
            continue
        if len(set(element.nodes)) == 1:
            continue
        nodes, params = turned(element)
        sizes = tuple(sorted((name, item) for name, item in params.items()
                             if name not in ("m", "mult", "ad", "as", "pd", "ps")))
        group = (element.model, tuple(nodes), sizes)
        if group not in groups:
            order.append(group)
        groups[group].append((element, params))
    for index, group in enumerate(order):
        model, nodes, sizes = group
        members = groups[group]
        counts = [member.count() for member, _ in members]
        total = sum(counts)
        params = dict(sizes)
        for name in ("ad", "as", "pd", "ps"):
            if any(name in found for _, found in members):
                mean = sum(count * value(found.get(name, "0"))
                           for count, (_, found) in zip(counts, members)) / total
                params[name] = f"{mean:.6g}"
        text = " ".join(f"{name}={item}" for name, item in params.items())
        name = members[0][0].name if len(members) == 1 else f"xjoined{index}"
        lines.append(f"{name} {' '.join(nodes)} {model} {text} m={total:g} mult={total:g}")
    return lines


def flat(text):
    """A netlist with the extracted DTC's parallel fingers joined and its dummies dropped.

    Every unit keeps its own devices and bottom node. This is exact, and halves
    the kit's subcircuit instances, each of which holds its own model cards.
    """
    try:
        start, end, ports, body = find_cell(text)
    except MergeError:
        return text
    elements = [Element(line) for line in logical_lines(body)]
    if not units(elements):
        return text
    lines = joined(elements)
    cell = f".subckt {CELL} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {CELL}"
    return text[:start] + cell + text[end:]


# ---------------------------------------------------------------- merge
def merge_cell(body):
    """The DTC body with every bit's units merged into one, and what was merged.

    Units of one bit switch together, so their bottom nodes move alike and can be
    joined: devices get a multiplier, capacitors to outer nets add up, and those
    between units of one bit drop out. Units must be alike device for device.
    """
    elements = [Element(line) for line in logical_lines(body)]
    found = units(elements)
    if not found:
        return None, {}
    groups = defaultdict(list)
    for bottom, devices in found.items():
        groups[bit_of(bottom, devices)].append(bottom)
    node_of = {}
    merged_lines = []
    summary = {}
    for gate, bottoms in sorted(groups.items()):
        shapes = {signature(bottom, found[bottom]) for bottom in bottoms}
        if len(shapes) != 1:
            raise MergeError(f"units on {gate} are not alike ({len(shapes)} kinds)")
        node = f"merged_{gate}"
        for bottom in bottoms:
            node_of[bottom] = node
        ordered = {bottom: sorted(found[bottom], key=lambda device: key(bottom, device))
                   for bottom in bottoms}
        for index, device in enumerate(ordered[bottoms[0]]):
            nodes, params = facing(bottoms[0], device)
            nodes = [node if name == bottoms[0] else name for name in nodes]
            params = {name: item for name, item in params.items() if name not in ("m", "mult")}
            for name in ("ad", "as", "pd", "ps"):
                if name in params:
                    total = sum(value(facing(b, ordered[b][index])[1].get(name, "0")) for b in bottoms)
                    params[name] = f"{total / len(bottoms):.6g}"
            count = len(bottoms) * device.count()
            text = " ".join(f"{name}={item}" for name, item in params.items())
            merged_lines.append(Element(f"xmerged_{gate}_{index} {' '.join(nodes)} {device.model} "
                                        f"{text} m={count:g}"))
        summary[gate] = {"units": len(bottoms), "cap_f": defaultdict(float)}
    used = {id(device) for devices in found.values() for device in devices}

    # capacitors onto the merged nodes
    caps = defaultdict(float)
    kept = []
    for element in elements:
        if id(element) in used:
            continue
        if element.kind == "c" and element.model is None and set(element.nodes) & node_of.keys():
            a, b = (node_of.get(node, node) for node in element.nodes)
            if a == b:
                continue
            for node, other in ((a, b), (b, a)):
                if node.startswith("merged_"):
                    summary[node[len("merged_"):]]["cap_f"][other] += element.farads
            caps[tuple(sorted((a, b)))] += element.farads
            continue
        if set(element.nodes) & node_of.keys():
            raise MergeError(f"{element.name} touches a unit's bottom node and is no unit device")
        kept.append(element)
    lines = joined(kept + merged_lines)
    lines += [f"cmerged{index} {a} {b} {farads:.6e}"
              for index, ((a, b), farads) in enumerate(sorted(caps.items()))]
    return "\n".join(lines) + "\n", summary


def merged(text):
    """A netlist with its extracted DTC merged; unchanged with no DTC or no flat units."""
    try:
        start, end, ports, body = find_cell(text)
    except MergeError:
        return text, {}
    body_merged, summary = merge_cell(body)
    if body_merged is None:
        return text, {}
    cell = f".subckt {CELL} {' '.join(ports)}\n{body_merged}.ends {CELL}"
    return text[:start] + cell + text[end:], summary


def signoff_cells():
    """The cells signoff hands a bench, with the DTC merged when it is extracted."""
    return merged(Path(os.environ["SIGNOFF_NETLIST"]).read_text())[0]
