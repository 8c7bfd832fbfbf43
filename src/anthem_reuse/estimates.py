"""Gate and local-metal resistance that the models and extraction leave out, lumped per device."""

import argparse
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import geometry, sparam
from .geometry import Collect, Copy, Cuts, Parallel, Wire
from .model_decks import run_ngspice
from .rawfile import read_raw
from .report import PostError, print_figures, run_post, signoff_environment

# sheet (ohm/sq) and contact (ohm a cut) figures read from the kit's rescap file of the corner
KIT_FIGURES = {
    "rdn": "n+ diffusion sheet", "rdp": "p+ diffusion sheet", "rp1": "poly sheet",
    "rl1": "li sheet", "rm1": "metal1 sheet", "rm2": "metal2 sheet", "rm3": "metal3 sheet",
    "rm4": "metal4 sheet", "rcn": "licon on n+ diffusion", "rcp": "licon on p+ diffusion",
    "rcp1": "licon on poly", "rcl1": "mcon", "rcvia": "via1", "rcvia2": "via2", "rcvia3": "via3",
}
TERMINALS = ("gate", "drain", "source")

# the operating-point check: supply current, OUT1's and RFOUT's levels, and the current balance at
# RFOUT as a share of the follower's own current
SUPPLY_PCT = 1.0
LEVEL_MV = 10.0
BALANCE_PCT = 1.0
OUT1 = ("lna_input", "OUT1")
RFOUT = ("lna_buffer", "RFOUT")
FOLLOWER = "SF2"

# ngspice's notes when its operating point came from a fallback rather than Newton's method
FALLBACK = re.compile(r"transient op|stepping failed|failed to converge|singular matrix|timestep too small",
                      re.IGNORECASE)

ESTIMATED = "estimated.spice"
RESCAP_NAMES = {"typ": "typical"}
SPARAM_OUTPUTS = (*sparam.PORT_FILES, sparam.NOISE_FILE)


class EstimateError(PostError):
    """The estimates could not be made, or their run was refused."""


# the kit's figures

def kit_figures(path):
    """The sheet and contact figures of one of the kit's rescap files, by name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise EstimateError(f"{path}: cannot read the kit's resistance figures ({error.strerror})") from None
    found = {}
    for name, value in re.findall(r"^\+\s*(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        found[name.lower()] = value
    figures = {}
    for name, meaning in KIT_FIGURES.items():
        try:
            figures[name] = float(found[name])
        except (KeyError, ValueError):
            raise EstimateError(f"{path}: no usable figure for {name} ({meaning})") from None
        if not math.isfinite(figures[name]) or figures[name] <= 0:
            raise EstimateError(f"{path}: {name} = {found[name]} is not a positive resistance")
    return figures


def header_rescap(header):
    """The kit's rescap file that signoff's header includes for the corner."""
    header = Path(header)
    try:
        text = header.read_text()
    except OSError as error:
        raise EstimateError(f"{header}: cannot read signoff's header ({error.strerror})") from None
    found = re.findall(r"^\.include\s+\"?(\S+/rescap/res_\w+?__cap_\w+?\.spice)\"?\s*$", text,
                       re.MULTILINE | re.IGNORECASE)
    found = [path for path in found if not path.endswith("__lin.spice")]
    if len(found) != 1:
        raise EstimateError(f"{header}: expected one rescap file of the kit, found {len(found)}")
    return Path(found[0])


# resistances

def sheet(figures, name):
    values = [figures[part] for part in name.split("||")]
    return 1 / sum(1 / value for value in values)


def collect(ohm_per_um, span, exits):
    """A line that takes its current in evenly along span and gives it out at the exits, as one
    resistance that dissipates the same power. Each exit takes the current of the stretch nearer
    to it than to any other; a stretch's part that reaches its exit from one side adds
    r a^3 / (3 L^2), and a lead of length d beyond the span carrying a share s adds r d s^2."""
    low, high = span
    length = high - low
    if not length > 0:
        raise EstimateError(f"a collecting line needs a positive length, not {span}")
    if not exits:
        raise EstimateError(f"a collecting line along {span} has no exit")
    exits = sorted(exits)
    total = 0.0
    for index, (start, stop) in enumerate(exits):
        left = low if index == 0 else max(low, (exits[index - 1][1] + start) / 2)
        right = high if index == len(exits) - 1 else min(high, (stop + exits[index + 1][0]) / 2)
        if right <= left:
            continue
        share = (right - left) / length
        if start >= right:
            total += (right - left) ** 3 / (3 * length ** 2) + (start - right) * share ** 2
        elif stop <= left:
            total += (right - left) ** 3 / (3 * length ** 2) + (left - stop) * share ** 2
        else:
            for piece in (max(start - left, 0.0), max(right - stop, 0.0)):
                total += piece ** 3 / (3 * length ** 2)
    return ohm_per_um * total


def element_ohm(element, figures):
    if isinstance(element, Cuts):
        return figures[element.figure] / element.count
    if isinstance(element, Wire):
        return sheet(figures, element.sheet) * element.length / element.width / element.parallel
    if isinstance(element, Collect):
        per_um = sheet(figures, element.sheet) / element.width
        return collect(per_um, element.span, element.exits) / element.parallel
    if isinstance(element, Parallel):
        return 1 / sum(1 / path_ohm(path, figures) for path in element.paths)
    raise EstimateError(f"unknown path element {element!r}")


def path_ohm(path, figures):
    return sum(element_ohm(element, figures) for element in path)


def diffusion(device):
    return ("rdp", "rcp") if device.model == "pfet" else ("rdn", "rcn")


def partial_extra(device, column, figures):
    """Diffusion beyond the contacts and the licons of a column, less those of a column that the
    kit's generator contacts fully, which the model's rdsw holds already."""
    sheet_name, contact = diffusion(device)
    strip = figures[sheet_name] / (geometry.finger_pitch(device.length, device.fingers) - device.length)
    finger = (-device.width / 2, device.width / 2)

    def own(span):
        count, cuts = geometry.cut_span("licon", span)
        return collect(strip, finger, [cuts]) + figures[contact] / count

    full = geometry.full_column(device.width, column.via1).contacts
    return own(column.contacts) - own(full)


def column_parts(device, column, figures):
    """(above the contacts, partial contact) of one column: li to the mcons, mcons, metal1 to the
    via1, via1 and any via2; and the extra of a partly contacted column."""
    _, contacts = geometry.cut_span("licon", column.contacts)
    mcons, mcon_span = geometry.cut_span("mcon", column.mcons)
    vias, via_span = geometry.cut_span("via1", column.via1)
    above = collect(figures["rl1"] / geometry.LI_COLUMN, contacts, [mcon_span])
    above += figures["rcl1"] / mcons
    above += collect(figures["rm1"] / geometry.METAL1_COLUMN, mcon_span, [via_span])
    above += figures["rcvia"] / vias
    if column.via2:
        above += figures["rcvia2"] / column.via2
    return above, partial_extra(device, column, figures)


def column_share(device, terminal):
    """Columns alternate between the terminals, so a column carries one finger's current at a row
    end and two elsewhere; a terminal's columns in parallel dissipate sum(n^2) / (sum n)^2 of one."""
    pairs = device.fingers - terminal.columns
    singles = 2 * terminal.columns - device.fingers
    if pairs < 0 or singles < 0:
        raise EstimateError(f"{device.name}: {terminal.columns} columns of {terminal.net} cannot serve "
                            f"{device.fingers} fingers")
    return (4 * pairs + singles) / device.fingers ** 2


def terminal_parts(device, terminal, figures):
    """(above the contacts, partial contact, straps and buses) of a drain or source, whole device."""
    above, extra = column_parts(device, terminal.column, figures)
    share = column_share(device, terminal)
    return above * share, extra * share, path_ohm(terminal.path, figures)


def finger_ohm(device, figures, contacted=True):
    """One gate finger fed from both ends: a twelfth of its poly, and at each end the poly to the
    bar, a licon and an mcon (the two ends in parallel). An uncontacted finger reaches its
    neighbour's contact through one pitch of the poly bar."""
    poly = figures["rp1"]
    head = poly * geometry.NECK / device.length + figures["rcp1"] + figures["rcl1"]
    if not contacted:
        head += poly * geometry.finger_pitch(device.length, device.fingers) / geometry.POLY_BAR
    return poly * device.width / device.length / 12 + head / 2


def gate_parts(device, figures):
    """(fingers in parallel, both bars in parallel, route to the net's source)."""
    feed = device.feed
    contacted = device.fingers - feed.uncontacted
    conductance = contacted / finger_ohm(device, figures)
    if feed.uncontacted:
        conductance += feed.uncontacted / finger_ohm(device, figures, contacted=False)
    bars = element_ohm(Parallel(feed.bars), figures)
    return 1 / conductance, bars, path_ohm(feed.route, figures)


@dataclass
class Estimate:
    """Whole-device figures in ohm, and how they are made up."""
    gate: float = None
    drain: float = 0.0
    source: float = 0.0
    parts: dict = field(default_factory=dict)


def device_table(figures):
    """Every device of the tables and every copy, by name."""
    table = {}
    for device in geometry.DEVICES:
        entry = Estimate()
        if device.feed:
            entry.parts["gate"] = gate_parts(device, figures)
            entry.gate = sum(entry.parts["gate"])
        for name in ("drain", "source"):
            entry.parts[name] = terminal_parts(device, getattr(device, name), figures)
            setattr(entry, name, sum(entry.parts[name]))
        table[device.name] = entry
    originals = {device.name: device for device in geometry.DEVICES}
    for copy in geometry.COPIES:
        original = table[copy.copy_of]
        scale = originals[copy.copy_of].fingers / copy.fingers
        table[copy.name] = Estimate(
            None if original.gate is None else original.gate * scale,
            original.drain * scale, original.source * scale)
    return table


# the netlist edit

def subckt_spans(lines):
    """{lower-case name: (header index, .ends index)} of every subcircuit in lines."""
    spans, start, name = {}, None, None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if start is not None:
                raise EstimateError(f"line {index + 1}: .subckt {words[1]} inside .subckt {name}")
            start, name = index, words[1].lower()
        elif keyword == ".ends":
            if start is None:
                raise EstimateError(f"line {index + 1}: .ends outside a subcircuit")
            if name in spans:
                raise EstimateError(f"subcircuit {name} is defined twice")
            spans[name] = (start, index)
            start = None
    if start is not None:
        raise EstimateError(f"subcircuit {name} has no .ends")
    return spans


def tag(name):
    return name.lower().replace(" ", "_")


FINGER = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet)_01v8(?=\s|$)", re.IGNORECASE)


def device_nets(device):
    if isinstance(device, Copy):
        return device.gate, device.drain, device.source
    return device.gate, device.drain.net, device.source.net


def finger_owner(match, devices):
    """The device that one extracted finger belongs to: its model, gate net and both ends."""
    model, gate = match.group(6).lower(), match.group(3).lower()
    ends = sorted((match.group(2).lower(), match.group(4).lower()))
    owners = []
    for device in devices:
        gate_net, drain, source = device_nets(device)
        if device.model != model or sorted((drain.lower(), source.lower())) != ends:
            continue
        if gate_net.lower() != gate:
            continue
        owners.append(device)
    if len(owners) > 1:
        raise EstimateError(f"finger {match.group(1)} fits {' and '.join(d.name for d in owners)}")
    return owners[0] if owners else None


def lump_cell(lines, cell, devices, table):
    """One leaf's subcircuit (header to .ends) with each device's terminals moved onto inner nodes
    and one resistor a terminal. Returns the lines, and each edited instance and added resistor
    by lower-case name, with its device (and terminal)."""
    body = lines[1:-1]
    if any(line.startswith("+") for line in body):
        raise EstimateError(f"{cell}: continuation lines are not expected in an extracted leaf")
    nets = {word.lower() for line in lines for word in line.split()[1:] if "=" not in word}
    counts = {device.name: 0 for device in devices}
    parts = {}
    edited = []
    for line in body:
        match = FINGER.match(line)
        device = finger_owner(match, devices) if match else None
        if device is None:
            edited.append(line)
            continue
        counts[device.name] += 1
        entry = table[device.name]
        gate_net, drain, source = device_nets(device)
        nodes = [match.group(2), match.group(3), match.group(4)]
        # fingers alternate, so either end may be the drain
        for slot in (0, 2):
            nodes[slot] = inner(device, "drain" if nodes[slot].lower() == drain.lower() else "source")
        if entry.gate is not None:
            nodes[1] = inner(device, "gate")
        parts[match.group(1).lower()] = (device.name, None)
        edited.append(" ".join([match.group(1), *nodes, match.group(5)]) + line[match.end(5):])

    resistors = []
    for device in devices:
        if counts[device.name] != device.fingers:
            gate_net, drain, source = device_nets(device)
            raise EstimateError(
                f"{cell}: the layout tables give {device.name} {device.fingers} fingers "
                f"(sky130_fd_pr__{device.model}_01v8 with gate {gate_net} between {drain} and "
                f"{source}), but the extracted netlist has {counts[device.name]}")
        entry = table[device.name]
        gate_net, drain, source = device_nets(device)
        for terminal, net in zip(TERMINALS, (gate_net, drain, source)):
            ohm = getattr(entry, terminal)
            if ohm is None:
                continue
            if not ohm > 0 or not math.isfinite(ohm):
                raise EstimateError(f"{device.name}: {terminal} estimate {ohm} is not a positive resistance")
            node = inner(device, terminal)
            if node.lower() in nets:
                raise EstimateError(f"{cell}: net {node} exists already, so it cannot be {device.name}'s inner node")
            name = resistor(device, terminal)
            resistors.append(f"{name} {net} {node} {ohm:.6g}")
            parts[name.lower()] = (device.name, terminal)
    return [lines[0], *edited, "* resistance estimates, lumped per device", *resistors, lines[-1]], parts


def inner(device, terminal):
    return f"est_{tag(device.name)}_{terminal[0]}"


def resistor(device, terminal):
    return f"Rest_{tag(device.name)}_{terminal[0]}"


def lump(netlist, table, cells=geometry.CELLS):
    """The netlist with every device of the drawn leaves lumped, and {(cell, instance): (device,
    terminal)} for each edited finger (terminal None) and each added resistor."""
    lines = netlist.splitlines()
    spans = subckt_spans(lines)
    devices = [*geometry.DEVICES, *geometry.COPIES]
    found = {}
    for cell in sorted(cells, key=lambda name: -spans.get(name.lower(), (0, 0))[0]):
        if cell.lower() not in spans:
            raise EstimateError(f"the netlist has no subcircuit {cell}")
        start, end = spans[cell.lower()]
        own = [device for device in devices if device.cell == cell]
        edited, parts = lump_cell(lines[start:end + 1], cell, own, table)
        lines[start:end + 1] = edited
        found.update({(cell, name): part for name, part in parts.items()})
    return "\n".join(lines) + "\n", found


# the decks

def defined_subckts(text):
    return set(subckt_spans(text.splitlines()))


def inline(text, folder, skip, built, seen=()):
    """Deck text with every .include inlined, except the cells' own netlists (skip holds their
    resolved paths), and without the kit's .lib lines, which the header replaces. Any other
    netlist from the build folder (built) is a cell that signoff's netlist lacks."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            continue
        if keyword == ".include":
            if len(words) != 2:
                raise EstimateError(f"cannot read include line {line!r}")
            path = (Path(folder) / os.path.expandvars(words[1].strip("\"'"))).resolve()
            if path in skip:
                continue
            if path.parent == built:
                raise EstimateError(f"{path} is included, but signoff's netlist has no such cell")
            if path in seen:
                raise EstimateError(f"{path} includes itself")
            try:
                included = path.read_text()
            except OSError as error:
                raise EstimateError(f"{path}: cannot read an included file ({error.strerror})") from None
            lines += inline(included, path.parent, skip, built, (*seen, path)).splitlines()
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def cell_paths(root, cells):
    return {(Path(root) / "build" / f"{cell}.spice").resolve() for cell in cells}


def compose(deck, deck_path, root, header, netlist, vdd, control, keep=True):
    """A deck as signoff would run it: the header for the kit's models, the given netlist for the
    cells, the levels above inlined, control lines put first in the .control block (and the rest
    of it kept or dropped), and the corner's supply last."""
    cells = defined_subckts(Path(netlist).read_text())
    text = inline(deck, Path(deck_path).parent, cell_paths(root, cells), (Path(root) / "build").resolve())
    lines = text.splitlines()
    if not lines:
        raise EstimateError(f"{deck_path}: the deck is empty")
    opening = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    closing = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(opening) != 1 or len(closing) != 1 or closing[0] < opening[0]:
        raise EstimateError(f"{deck_path}: expected one .control block")
    start, end = opening[0], closing[0]
    kept = lines[start + 1:end] if keep else []
    body = lines[1:start] + [".control", *control, *kept, ".endc"] + lines[end + 1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body,
                      f".param vdd={vdd:g}", ".end", ""])


# the circuit, flat, for the current balance

NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2, "w": 2,
               "e": 4, "g": 4, "m": 4, "s": 4, "t": 4, "q": 3, "j": 3, "k": 0}
GROUND = {"0", "gnd"}


@dataclass(frozen=True)
class Element:
    name: str
    kind: str
    nodes: tuple
    model: str = ""


def statements(text):
    """Lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise EstimateError("a continuation line opens the netlist")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


@dataclass
class Circuit:
    elements: list
    instances: dict


def flatten(deck, netlist):
    """Every element of the deck's circuit with flat names and nets, as ngspice names them, and the
    instance path and port nets of each subcircuit placed."""
    subckts, top, inside, control = {}, [], None, False
    for line in statements(netlist) + statements(deck):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".subckt":
            inside = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            subckts[inside] = (ports, [])
        elif keyword == ".ends":
            inside = None
        elif keyword.startswith("."):
            continue
        elif inside:
            subckts[inside][1].append(words)
        else:
            top.append(words)
    circuit = Circuit([], {})
    expand(top, "", {}, subckts, circuit, ())
    return circuit


def expand(lines, path, ports, subckts, circuit, stack):
    def net(node):
        node = node.lower()
        if node in GROUND:
            return "0"
        if node in ports:
            return ports[node]
        return f"{path}.{node}" if path else node

    for words in lines:
        name = words[0].lower()
        kind = name[0]
        if kind == "x":
            head = []
            for word in words[1:]:
                if "=" in word:
                    break
                head.append(word.lower())
            if not head:
                raise EstimateError(f"instance {words[0]} names no subcircuit")
            model, nodes = head[-1], [net(node) for node in head[:-1]]
            child = f"{path}.{name}" if path else name
            if model in subckts:
                if model in stack:
                    raise EstimateError(f"subcircuit {model} places itself")
                child_ports, body = subckts[model]
                if len(child_ports) != len(nodes):
                    raise EstimateError(f"{words[0]} gives {model} {len(nodes)} nodes, it has {len(child_ports)} ports")
                mapping = dict(zip(child_ports, nodes))
                circuit.instances.setdefault(model, []).append((child, mapping))
                expand(body, child, mapping, subckts, circuit, (*stack, model))
            else:
                circuit.elements.append(Element(child, "x", tuple(nodes), model))
            continue
        if kind not in NODE_COUNTS:
            raise EstimateError(f"cannot read the nodes of element {words[0]}")
        count = NODE_COUNTS[kind]
        if len(words) < count + 1:
            raise EstimateError(f"element {words[0]} has too few nodes")
        flat = f"{kind}.{path}.{name}" if path else name
        circuit.elements.append(Element(flat, kind, tuple(net(node) for node in words[1:count + 1])))


def port_net(circuit, cell, port):
    placed = circuit.instances.get(cell.lower(), [])
    if len(placed) != 1:
        raise EstimateError(f"the deck places {cell} {len(placed)} times, so its {port} is not one net")
    instance, mapping = placed[0]
    if port.lower() not in mapping:
        raise EstimateError(f"{cell} has no port {port}")
    return instance, mapping[port.lower()]


MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
KIT_DIODE = re.compile(r"sky130_fd_pr__(model__parasitic__)?diode\w*$")
KIT_CAPACITOR = re.compile(r"sky130_fd_pr__cap_(mim|vpp)\w*$")
BODY = (("ibd", 1), ("ibs", 1), ("isub", -1), ("igidl", -1), ("igisl", -1), ("igb", -1))


def balance_terms(circuit, net):
    """(vector, sign) pairs whose sum is the DC current flowing into net from its elements."""
    terms = []
    for element in circuit.elements:
        if net not in element.nodes:
            continue
        first = element.nodes[0] == net
        second = len(element.nodes) > 1 and element.nodes[1] == net
        if element.kind == "c" or (element.kind == "x" and KIT_CAPACITOR.match(element.model)):
            continue
        if element.kind in "rdlv" and len(element.nodes) == 2:
            if first and second:
                continue
            vector = f"@{element.name}[i]" if element.kind == "r" else (
                f"@{element.name}[id]" if element.kind == "d" else f"{element.name}#branch")
            terms.append((vector, -1 if first else 1))
        elif element.kind == "x" and KIT_DIODE.match(element.model) and not (first and second):
            terms.append((f"@d.{element.name}.d{element.model}[id]", -1 if first else 1))
        elif element.kind == "x" and MOS.match(element.model):
            # ngspice gives a finger's channel current the same sign whichever way round it is
            # written, so only a body (the follower's p-well) can be read here
            if element.nodes.index(net) != 3 or element.nodes.count(net) != 1:
                raise EstimateError(f"{element.name} has a drain, source or gate on {net}, whose DC "
                                    "current cannot be read with its sign")
            device = f"@m.{element.name}.m{element.model}"
            terms += [(f"{device}[{name}]", -sign) for name, sign in BODY]
        else:
            raise EstimateError(f"cannot take the DC current of {element.name} ({element.model or element.kind}) on {net}")
    if not terms:
        raise EstimateError(f"no element carries DC current on {net}")
    return terms


# the operating-point check

@dataclass
class Point:
    supply: float
    out1: float
    rfout: float


def read_point(path, supply, out1, rfout):
    plot = read_raw(path).plot(*[f"{name}#branch" for name in supply], out1, rfout)
    if plot.points != 1:
        raise EstimateError(f"{path}: expected one operating point, found {plot.points}")
    values = [float(plot.real_vector(f"{name}#branch")[0]) for name in supply]
    point = Point(-sum(values), float(plot.real_vector(out1)[0]), float(plot.real_vector(rfout)[0]))
    if not all(math.isfinite(value) for value in vars(point).values()):
        raise EstimateError(f"{path}: the operating point holds a value that is not finite")
    return point


def raw_name(vector):
    """ngspice writes a saved device parameter as a current."""
    return f"i({vector})" if vector.startswith("@") else vector


def read_balance(path, terms, follower):
    """The current into RFOUT summed over its elements, and the follower's own current."""
    plot = read_raw(path).plot(raw_name(follower), *[raw_name(vector) for vector, _ in terms])
    total = sum(sign * float(plot.real_vector(raw_name(vector))[0]) for vector, sign in terms)
    current = abs(float(plot.real_vector(raw_name(follower))[0]))
    if not (math.isfinite(total) and math.isfinite(current)):
        raise EstimateError(f"{path}: the currents at RFOUT are not finite")
    if current == 0:
        raise EstimateError(f"{path}: the follower carries no current")
    return total, current


def check_figures(reference, estimated, imbalance, follower):
    if reference.supply <= 0:
        raise EstimateError(f"the supply delivers {reference.supply * 1e3:.4g} mA without the estimates")
    return {
        "est_supply_error_pct": 100 * (estimated.supply / reference.supply - 1),
        "est_out1_error_mv": 1e3 * (estimated.out1 - reference.out1),
        "est_rfout_error_mv": 1e3 * (estimated.rfout - reference.rfout),
        "est_rfout_imbalance_ua": 1e6 * imbalance,
        "est_rfout_imbalance_pct": 100 * imbalance / follower,
    }


def refusals(figures):
    """Every reason to refuse the run, from its check figures."""
    limits = (("est_supply_error_pct", SUPPLY_PCT, "supply current", "%"),
              ("est_out1_error_mv", LEVEL_MV, "OUT1", " mV"),
              ("est_rfout_error_mv", LEVEL_MV, "RFOUT", " mV"),
              ("est_rfout_imbalance_pct", BALANCE_PCT, "current balance at RFOUT (of the follower's current)", "%"))
    return [f"{label} off by {figures[name]:+.3g}{unit} (limit {limit:g}{unit})"
            for name, limit, label, unit in limits if not abs(figures[name]) <= limit]


def fallback_notes(log):
    return [line.strip() for line in log.splitlines() if FALLBACK.search(line)]


# the command

@dataclass
class Setting:
    directory: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float

    @classmethod
    def from_environment(cls):
        found = signoff_environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD"), EstimateError)
        return cls(Path(found["SIGNOFF_DIR"]), Path(found["SIGNOFF_HEADER"]), Path(found["SIGNOFF_NETLIST"]),
                   found["SIGNOFF_CORNER"], found["SIGNOFF_VDD"])


def rescap_for(setting):
    """The corner's rescap file of the kit, which must be the one in signoff's header."""
    path = header_rescap(setting.header)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EstimateError("PDK_ROOT is not set, so the kit's resistance figures cannot be found")
    # signoff calls the typical corner "typ", which the kit spells out
    res, cap = (RESCAP_NAMES.get(value, value) for value in
                (os.environ.get("SIGNOFF_RES") or "typ", os.environ.get("SIGNOFF_CAP") or "typ"))
    expected = Path(root) / "sky130A/libs.tech/combined/rescap" / f"res_{res}__cap_{cap}.spice"
    if path.resolve() != expected.resolve():
        raise EstimateError(f"signoff's header includes {path}, but the corner's res and cap give {expected}")
    return expected


def run(setting, deck_path, root, supply, figures_wanted):
    directory = setting.directory
    deck_path = Path(root) / deck_path
    try:
        deck = deck_path.read_text()
        netlist = setting.netlist.read_text()
    except OSError as error:
        raise EstimateError(f"{error.filename}: cannot read ({error.strerror})") from None

    table = device_table(kit_figures(rescap_for(setting)))
    estimated_text, _ = lump(netlist, table)
    estimated = directory / ESTIMATED
    estimated.write_text(estimated_text)

    # the reference: the same deck without the estimates, its operating point alone
    control = ["set num_threads=1", "op", "write reference_op.raw all"]
    reference_deck = compose(deck, deck_path, root, setting.header, setting.netlist, setting.vdd, control, keep=False)
    log = run_ngspice(reference_deck, directory, "reference", ["reference_op.raw"])
    notes = fallback_notes(log)

    circuit = flatten(compose(deck, deck_path, root, setting.header, estimated, setting.vdd, []), estimated_text)
    _, out1 = port_net(circuit, *OUT1)
    buffer, rfout = port_net(circuit, *RFOUT)
    terms = balance_terms(circuit, rfout)
    follower = f"@r.{buffer}.{resistor(next(d for d in geometry.DEVICES if d.name == FOLLOWER), 'source')}[i]".lower()
    if follower not in {vector.lower() for vector, _ in terms}:
        raise EstimateError(f"the follower's source resistor is not on {rfout}")
    saved = sorted({vector for vector, _ in terms if vector.startswith("@")})
    control = ["set num_threads=1", "save all " + " ".join(saved), "op", "write estimates_op.raw all",
               "delete all"]
    outputs = ["estimates_op.raw", *(SPARAM_OUTPUTS if figures_wanted == "sparam" else ())]
    for name in SPARAM_OUTPUTS:
        (directory / name).unlink(missing_ok=True)
    log = run_ngspice(compose(deck, deck_path, root, setting.header, estimated, setting.vdd, control),
                      directory, "estimates", outputs)
    notes += fallback_notes(log)

    reference = read_point(directory / "reference_op.raw", supply, out1, rfout)
    point = read_point(directory / "estimates_op.raw", supply, out1, rfout)
    imbalance, current = read_balance(directory / "estimates_op.raw", terms, follower)
    found = check_figures(reference, point, imbalance, current)
    reasons = refusals(found)
    if notes:
        reasons.append("ngspice's operating point came from a fallback: " + "; ".join(sorted(set(notes))))
    if reasons:
        print_figures(found)
        raise EstimateError(f"{setting.corner}: the operating point with the estimates is refused: " + "; ".join(reasons))
    if figures_wanted == "sparam":
        found.update(sparam.analyse(directory))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m anthem_reuse.estimates",
        description="A bench deck on the extracted leaves with the resistance estimates, run by signoff.")
    parser.add_argument("--deck", required=True, help="bench deck, from the project's root (e.g. benches/sparam.sp)")
    parser.add_argument("--figures", choices=("sparam", "none"), default="sparam",
                        help="figures taken from the run folder after the check (default sparam)")
    parser.add_argument("--supply", default="Vdd", help="the deck's supply sources, comma separated (default Vdd)")
    parser.add_argument("--root", default=".", help="project root (default: the working folder)")
    arguments = parser.parse_args(argv)
    supply = [name.strip().lower() for name in arguments.supply.split(",") if name.strip()]
    if not supply:
        raise EstimateError("no supply source named")
    return run(Setting.from_environment(), arguments.deck, Path(arguments.root).resolve(), supply, arguments.figures)


if __name__ == "__main__":
    raise SystemExit(run_post(main))
