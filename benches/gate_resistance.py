"""The sparam bench on the extracted leaves with the estimated gate and contact resistances added.

The kit's models have rgatemod = 0 and extraction is capacitance only, so no sign-off run sees the
resistance of a gate finger or of the contacts and local metal at a drain or source. This run
estimates them from the drawn geometry (layout/*.tcl) and the kit's own sheet and contact figures,
adds them to the extracted netlists and runs the sparam bench at every corner through a copy of
signoff/lna.toml. Generated output: doc/gate-resistance.md, rewritten by each run of
`make gate-resistance`.
"""

import collections
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from record import sim_figures, write

# Earlier estimate of M1 and M3 alone, kept as a column of the record: poly sheet and one licon on
# poly from the kit's res_high__cap_low figures, the highest of its corners
POLY_OHM_SQ = 55.6
LICON_OHM = 243.28
FINGER_W = 4.0
FINGER_L = 0.15
# the bars, metal4 and vias that feed each device's 64 fingers, lumped (drawn geometry)
FEED_OHM = {"GN": 0.26, "GP": 0.24}

CONFIG = Path("signoff/lna.toml")
LIMITS = Path("signoff/lna.limits.toml")
WORK = Path("build/gate_resistance")
OUTPUT = Path("doc/gate-resistance.md")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
ROWS = (("s21", "S21 min (dB)"), ("s11", "S11 max (dB)"), ("nf", "NF max (dB)"))
CELLS = ("lna_input", "lna_feedback", "lna_buffer", "lna_replica")
BREAKDOWN_CORNER = "ff_hot"
BREAKDOWN_DECK = "benches/noise_breakdown.sp"

# Sheet (ohm/sq) and contact (ohm a cut) figures of the kit, read from
# $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_<res>__cap_<cap>.spice for each corner
KIT_FIGURES = {
    "rdn": "n+ diffusion sheet", "rdp": "p+ diffusion sheet", "rp1": "poly sheet",
    "rl1": "li sheet", "rm1": "metal1 sheet", "rm2": "metal2 sheet", "rm3": "metal3 sheet",
    "rcn": "licon on n+ diffusion", "rcp": "licon on p+ diffusion", "rcp1": "licon on poly",
    "rcl1": "mcon (li to metal1)", "rcvia": "via1", "rcvia2": "via2", "rcvia3": "via3",
}

# Cut rules of the kit's Magic tech (squares-grid): size and pitch (um) of licon and mcon cuts,
# and the least via1 area with its pitch. The via counts in the table below follow the same rules.
LICON = (0.17, 0.34)
MCON = (0.17, 0.36)
VIA1_AREA = (0.26, 0.32)
LI_WIDTH = 0.17
METAL1_COLUMN = 0.23
METAL1_BAR = 0.39


@dataclass(frozen=True)
class Column:
    """One source or drain column, in um from the finger's centre along its width."""
    contacts: tuple
    mcons: tuple
    exit: tuple
    vias: tuple = ()


@dataclass(frozen=True)
class Terminal:
    net: str
    columns: int
    column: Column
    strap: float = 0.0


@dataclass(frozen=True)
class Feed:
    """The gate bars: bar length and width, the number of bar pieces that each carry current from
    one end, the vias at each feed point and how many points; then the vias from the joined bars on
    to the gate net."""
    bar: tuple
    pieces: int
    vias: tuple
    points: int
    common: tuple = ()
    sheet: str = "rm1"


@dataclass(frozen=True)
class Device:
    name: str
    cell: str
    model: str
    gate: str
    fingers: int
    width: float
    length: float
    drain: Terminal
    source: Terminal
    feed: Feed = None
    copy_of: str = ""


# Columns as drawn by `column` in layout/lib.tcl and by the kit's generator (contacts and mcons
# over the finger width less 0.12 um), with the via1 and via2 cuts of each leaf's straps and buses
FULL_4 = (-1.785, 1.785)
FULL_5 = (-2.44, 2.44)
FULL_2 = (-0.94, 0.94)
STACK = ("rcvia", "rcvia2", "rcvia3")
DEVICES = (
    # lna_input: M1 with its 32 NX columns under the strap, M2 in two halves, M3 with its trimmed
    # drains; the rails' straps are already in lna_core
    Device("M1", "lna_input", "nfet", "GN", 64, 4.0, 0.15,
           Terminal("nx", 32, Column(FULL_4, (-1.69, 1.69), (0.92, 1.18), ("rcvia",))),
           Terminal("VSS", 34, Column(FULL_4, (-1.69, 1.69), (-1.5, -0.7), ("rcvia",) * 2)),
           Feed((30.7, METAL1_BAR), 54, STACK, 27)),
    Device("M2", "lna_input", "nfet", "VCAS", 64, 4.0, 0.15,
           Terminal("OUT1", 32, Column((-0.765, 1.105), (0.5, 0.8), (0.52, 0.78), ("rcvia", "rcvia2")),
                    strap=("rm3", 16.1, 0.34, 3, 2)),
           Terminal("nx", 34, Column(FULL_4, (-1.69, 1.69), (-1.13, -0.87), ("rcvia",))),
           Feed((36.6, 0.36), 1, ("rcvia",), 32, ("rcvia2",) * 8 + ("rcvia3",) * 8, sheet="rm2")),
    Device("M3", "lna_input", "pfet", "GP", 64, 4.0, 0.15,
           Terminal("OUT1", 32, Column((-1.105, 0.085), (-1.0, -0.7), (-0.98, -0.72), ("rcvia", "rcvia2")),
                    strap=("rm3", 33.3, 0.34, 12, 1)),
           Terminal("VDD", 33, Column(FULL_4, (-0.4, 1.69), (0.7, 1.5), ("rcvia",) * 2)),
           Feed((30.7, METAL1_BAR), 64, STACK, 32)),
    # lna_feedback: SF1 and its sink, five rows of twelve
    Device("SF1", "lna_feedback", "nfet", "gate", 12, 5.0, 0.15,
           Terminal("VDD", 7, Column(FULL_5, FULL_5, (1.08, 1.92), ("rcvia",) * 2)),
           Terminal("source", 6, Column(FULL_5, FULL_5, (-1.92, -1.08), ("rcvia",) * 2),
                    strap=("rm2", 8.5, 1.2, 3, 1)),
           Feed((5.76, METAL1_BAR), 1, ("rcvia", "rcvia2"), 1, ("rcvia3",))),
    Device("SF1 sink", "lna_feedback", "nfet", "VNSINK", 60, 2.0, 1.0,
           Terminal("source", 30, Column(FULL_2, FULL_2, (0.28, 0.72), ("rcvia",))),
           Terminal("VSS", 35, Column(FULL_2, FULL_2, (-0.72, -0.28), ("rcvia",)))),
    # lna_buffer: SF2 with its doubled straps, and its sink, five rows of forty
    Device("SF2", "lna_buffer", "nfet", "gate", 24, 5.0, 0.15,
           Terminal("VDD", 13, Column(FULL_5, FULL_5, (-2.1, -0.5), ("rcvia",) * 5)),
           Terminal("RFOUT", 12, Column(FULL_5, FULL_5, (0.5, 2.1), ("rcvia",) * 5),
                    strap=("rm2||rm3", 6.4, 1.8, 3, 1)),
           Feed((11.52, METAL1_BAR), 4, STACK, 2)),
    Device("SF2 sink", "lna_buffer", "nfet", "nsg", 200, 2.0, 1.0,
           Terminal("RFOUT", 105, Column(FULL_2, FULL_2, (0.28, 0.72), ("rcvia",))),
           Terminal("VSS", 100, Column(FULL_2, FULL_2, (-0.72, -0.28), ("rcvia",)))),
    # The bias diode M1D with its cascode M2D, and lna_replica, draw their columns by the same
    # calls as the stack, so each finger takes the stack's own figures. Without them the mirror
    # and the replica loop would see none of the stack's source drop, and its current would fall.
    Device("M1D", "lna_input", "nfet", "IBN", 2, 4.0, 0.15, Terminal("nxd", 0, None),
           Terminal("VSS", 0, None), copy_of="M1"),
    Device("M2D", "lna_input", "nfet", "VCAS", 2, 4.0, 0.15, Terminal("IBN", 0, None),
           Terminal("nxd", 0, None), copy_of="M2"),
    Device("M1R", "lna_replica", "nfet", "VBN", 8, 4.0, 0.15, Terminal("nxr", 0, None),
           Terminal("VSS", 0, None), copy_of="M1"),
    Device("M2R", "lna_replica", "nfet", "VCAS", 8, 4.0, 0.15, Terminal("VREP", 0, None),
           Terminal("nxr", 0, None), copy_of="M2"),
    Device("M3R", "lna_replica", "pfet", "VBP", 8, 4.0, 0.15, Terminal("VREP", 0, None),
           Terminal("VDD", 0, None), copy_of="M3"),
)


def finger_ohm(poly=POLY_OHM_SQ, licon=LICON_OHM, width=FINGER_W, length=FINGER_L, mcon=0.0):
    """A finger fed from both ends: a twelfth of its poly, and two heads (licon and mcon) in parallel."""
    return poly * width / length / 12 + (licon + mcon) / 2


def kit_figures(path):
    """The sheet and contact figures of one of the kit's rescap files, by name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        sys.exit(f"{path}: cannot read the kit's resistance figures ({error.strerror})")
    found = {}
    for name, value in re.findall(r"^\+\s*(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        found[name.lower()] = value
    figures = {}
    for name in KIT_FIGURES:
        try:
            figures[name] = float(found[name])
        except (KeyError, ValueError):
            sys.exit(f"{path}: no usable figure for {name} ({KIT_FIGURES[name]})")
        if not figures[name] > 0:
            sys.exit(f"{path}: {name} = {found[name]} is not a positive resistance")
    return figures


def rescap_file(corner):
    """The kit's rescap file that signoff includes at this corner."""
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if corner not in corners:
        sys.exit(f"{LIMITS}: no corner {corner}")
    res = corners[corner].get("res", "typical")
    cap = corners[corner].get("cap", "typical")
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set, so the kit's resistance figures cannot be read")
    return Path(root) / "sky130A/libs.tech/combined/rescap" / f"res_{res}__cap_{cap}.spice"


def cuts(span, size, pitch):
    """Cuts of one size and pitch that fit in a contact area of this length."""
    length = span[1] - span[0]
    if length < size - 1e-9:
        raise ValueError(f"a contact area of {length:.3f} um holds no cut")
    return math.floor((length - size) / pitch + 1e-9) + 1


def spread(ohm_per_um, outer, inner):
    """A line that takes its current in evenly along outer and gives it out evenly along inner,
    which lies within it: each overhang of length a adds ohm_per_um * a^3 / (3 L^2)."""
    length = outer[1] - outer[0]
    below = max(inner[0] - outer[0], 0.0)
    above = max(outer[1] - inner[1], 0.0)
    return ohm_per_um * (below ** 3 + above ** 3) / (3 * length ** 2)


def sheet(figures, name):
    if "||" in name:
        first, second = (figures[part] for part in name.split("||"))
        return first * second / (first + second)
    return figures[name]


def column_ohm(device, column, figures):
    """Diffusion to the contacts, licons, li to the mcons, mcons, metal1 to the vias, and vias."""
    diffusion = "rdp" if device.model == "pfet" else "rdn"
    contact = "rcp" if device.model == "pfet" else "rcn"
    pitch = 2 * ((0.095 if device.length < 0.185 else device.length / 2) + 0.145)
    finger = (-device.width / 2, device.width / 2)
    ohm = spread(figures[diffusion] / (pitch - device.length), finger, column.contacts)
    ohm += figures[contact] / cuts(column.contacts, *LICON)
    ohm += spread(figures["rl1"] / LI_WIDTH, column.contacts, column.mcons)
    ohm += figures["rcl1"] / cuts(column.mcons, *MCON)
    ohm += spread(figures["rm1"] / METAL1_COLUMN, column.mcons, column.exit)
    counts = collections.Counter(column.vias)
    ohm += sum(figures[via] / count for via, count in counts.items())
    return ohm


def strap_ohm(strap, figures):
    """A metal bus of this length and width, fed at one end (3) or both (12), several in parallel."""
    if not strap:
        return 0.0
    name, length, width, feed, parallel = strap
    return sheet(figures, name) * length / width / feed / parallel


def terminal_ohm(device, terminal, figures):
    return column_ohm(device, terminal.column, figures) / terminal.columns + strap_ohm(terminal.strap, figures)


def feed_ohm(feed, figures):
    """Both bars in parallel, each a few pieces fed from one end, then the common vias."""
    length, width = feed.bar
    bar = sheet(figures, feed.sheet) * length / width / (3 * feed.pieces ** 2)
    vias = sum(figures[via] for via in feed.vias) / feed.points
    return (bar + vias) / 2 + sum(figures[via] / count for via, count in collections.Counter(feed.common).items())


def gate_ohm(device, figures):
    """Per finger, and the device's whole gate (fingers in parallel, then the feed)."""
    finger = finger_ohm(figures["rp1"], figures["rcp1"], device.width, device.length, figures["rcl1"])
    return finger, finger / device.fingers + feed_ohm(device.feed, figures)


def estimates(figures):
    """Per device: gate per finger, and drain and source per finger (the device's figure times
    its finger count, so that the fingers in parallel give it back)."""
    table = {}
    for device in DEVICES:
        if device.copy_of:
            continue
        entry = {"drain": terminal_ohm(device, device.drain, figures),
                 "source": terminal_ohm(device, device.source, figures)}
        if device.feed:
            entry["finger"], entry["gate"] = gate_ohm(device, figures)
            entry["feed"] = feed_ohm(device.feed, figures)
        table[device.name] = entry
    return table


def edit(netlist, cell, plan):
    """plan: per device of this cell, (device, finger gate ohm or None, feed ohm, drain ohm a
    finger, source ohm a finger). Every finger gets its own resistors; a device with the wrong
    finger count fails."""
    lines, added = [], []
    count = {device.name: 0 for device, *_ in plan}
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] == cell
        if inside and words and words[0].lower() == ".ends":
            for device, finger, feed, _, _ in plan:
                if finger is not None:
                    added.append(f"Rfeed_{device.gate} {device.gate} {device.gate}_feed {feed:.4g}")
            lines.extend(added)
            lines.append(line)
            inside = False
            continue
        match = re.match(r"(X\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np]fet)_01v8 ", line)
        device = None
        if inside and match:
            ends = {match.group(2), match.group(4)}
            for candidate, *values in plan:
                if (match.group(3) == candidate.gate and match.group(6) == candidate.model
                        and ends <= {candidate.drain.net, candidate.source.net}):
                    device, (finger, _, drain, source) = candidate, values
        if device is None:
            lines.append(line)
            continue

        count[device.name] += 1
        k = count[device.name]
        tag = device.name.replace(" ", "_")
        nodes = [match.group(2), match.group(3), match.group(4)]
        if finger is not None:
            nodes[1] = f"{device.gate}_finger{k}"
            added.append(f"Rg_{nodes[1]} {device.gate}_feed {nodes[1]} {finger:.2f}")
        for position in (0, 2):
            net = nodes[position]
            if net == device.drain.net and drain is not None:
                ohm, side = drain, "d"
            elif net == device.source.net and source is not None:
                ohm, side = source, "s"
            else:
                continue
            inner = f"{tag}_{side}{k}"
            added.append(f"R{side}_{inner} {net} {inner} {ohm:.2f}")
            nodes[position] = inner
        rest = line[match.end(5):]
        lines.append(f"{match.group(1)} {nodes[0]} {nodes[1]} {nodes[2]} {match.group(5)}{rest}")
    for device, *_ in plan:
        if count[device.name] != device.fingers:
            sys.exit(f"{cell}: expected {device.fingers} fingers of {device.name} on "
                     f"{device.gate}, found {count[device.name]}")
    return "\n".join(lines) + "\n"


def with_gate_resistance(netlist):
    """Every nfet finger on GN and pfet finger on GP gets its own series resistor, at the earlier
    fixed figures."""
    plan = []
    for device in DEVICES[:3]:
        if device.name in ("M1", "M3"):
            plan.append((device, finger_ohm(), FEED_OHM[device.gate], None, None))
    return edit(netlist, "lna_input", plan)


def with_estimates(netlist, cell, table):
    """Every device of this cell with its gate, drain and source resistance."""
    plan = []
    for device in DEVICES:
        if device.cell != cell:
            continue
        if device.copy_of:
            fingers = next(d.fingers for d in DEVICES if d.name == device.copy_of)
            entry = table[device.copy_of]
            plan.append((device, None, None, entry["drain"] * fingers, entry["source"] * fingers))
            continue
        entry = table[device.name]
        plan.append((device, entry.get("finger"), entry.get("feed"),
                     entry["drain"] * device.fingers, entry["source"] * device.fingers))
    if not plan:
        sys.exit(f"{cell}: no device to estimate")
    return edit(netlist, cell, plan)


def config_copy(text, netlists=None):
    """signoff/lna.toml with each listed leaf simulated from the given netlist instead of its layout."""
    if netlists is None:
        netlists = {"lna_input": WORK / "lna_input.spice"}
    for cell, path in netlists.items():
        block = f'[[cell]]\nname = "{cell}"\nlayout = "build/layout/{{cell}}.gds"\n'
        if block not in text:
            sys.exit(f"{CONFIG}: no [[cell]] block that gives {cell} its layout")
        text = text.replace(block, f'[[cell]]\nname = "{cell}"\nlayout = ""\nschematic = "{path}"\n')
    return text


def sparam(config, corner):
    found = sim_figures(config, "sparam", corner)
    missing = [row for row, _ in ROWS if row not in found]
    if missing:
        sys.exit(f"{config} at {corner}: no figure for {', '.join(missing)}")
    return found


def role(name, cells):
    """The part of the circuit that one noise source of the breakdown belongs to."""
    match = re.match(r"onoise[._]([mrd])\.xdut\.(.+)$", name)
    path = match.group(2).split(".")
    leaves = {"xinput": "lna_input", "xfeedback": "lna_feedback", "xbuffer": "lna_buffer"}
    if path[0] == "xcore" and len(path) > 2 and path[1] in leaves:
        cell, element = leaves[path[1]], path[2]
        estimate = re.match(r"r(g|feed|d|s)_(.+)", element)
        if estimate:
            kind, rest = estimate.groups()
            if kind in ("g", "feed"):
                net = rest.split("_finger")[0].split("_feed")[0]
                device = next(d.name for d in DEVICES if d.cell == cell and d.gate.lower() == net)
                return f"{device} gate resistance"
            # longest name first, so that SF1 sink is not taken for SF1
            named = sorted((d for d in DEVICES if d.cell == cell), key=lambda d: -len(d.name))
            device = next(d.name for d in named if rest.startswith(d.name.replace(" ", "_").lower() + "_"))
            return f"{device} contacts"
        return cells.get((cell, element), f"{cell}, other")
    if path[0] == "rlg":
        return "Lg loss"
    if path[0] == "xcore" and path[1] in ("xreplica",):
        return "lna_replica"
    if path[0] in ("xota", "xbias"):
        return {"xota": "lna_ota", "xbias": "lna_bias"}[path[0]]
    return "rails and the buffer's well junction"


def element_roles(netlist_paths):
    """(cell, lower-case instance name) to part, for the devices and resistors of the drawn leaves."""
    roles = {}
    for cell, path in netlist_paths.items():
        inside = False
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == cell
                continue
            if words[0].lower() == ".ends":
                inside = False
            if not inside or not words[0].upper().startswith("X"):
                continue
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
            part = f"{cell}, other"
            if "fet" in model:
                # an edited finger names its device in its inner drain and source nodes
                tags = {re.sub(r"_[ds]\d+$", "", word) for word in (words[1], words[3])}
                for device in DEVICES:
                    gate = words[2].split("_finger")[0]
                    ends = {words[1], words[3]}
                    if (device.cell == cell and gate == device.gate and device.model in model
                            and (device.name.replace(" ", "_") in tags
                                 or ends <= {device.drain.net, device.source.net})):
                        part = device.name
            elif cell == "lna_feedback" and "res_high_po_2p85" in model:
                part = "RF"
            elif "res_" in model:
                part = f"{cell} bias resistors"
            roles[(cell, words[0].lower())] = part
    return roles


def breakdown(config, netlists):
    """Each part's share of the output noise at 4.9 GHz, from one .noise point."""
    from anthem_reuse.rawfile import read_raw

    folder = Path(f"build/signoff/{Path(config).stem}.sim.breakdown/spec/breakdown/{BREAKDOWN_CORNER}")
    raw = folder / "breakdown.raw"
    raw.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "sim", str(config), "breakdown", "--corner", BREAKDOWN_CORNER],
                            capture_output=True, text=True)
    if result.returncode not in (0, 1) or not raw.exists():
        sys.exit(f"signoff sim {config} breakdown failed:\n{result.stdout}\n{result.stderr}")
    plot = read_raw(raw).plot("frequency", "onoise_spectrum")
    roles = element_roles(netlists)
    shares = collections.Counter()
    for name in plot.names:
        # one total for each device and each resistor body or head, not its separate terms
        if name.startswith("onoise.m.") and not name.split(".")[-1].startswith("msky130"):
            continue
        if name.startswith("onoise.d.") and not name.split(".")[-1].startswith("dsky130"):
            continue
        if not re.match(r"onoise[._][mrd]\.xdut\.", name) or re.search(r"_(1overf|thermal|id|rs)$", name):
            continue
        shares[role(name, roles)] += plot.real_vector(name)[0] ** 2
    total = plot.real_vector("onoise_spectrum")[0] ** 2
    if abs(sum(shares.values()) / total - 1) > 0.01:
        sys.exit(f"{raw}: the parts add up to {sum(shares.values()) / total:.3f} of the output noise")
    return {part: value / total for part, value in shares.items()}


def main():
    for cell in CELLS:
        config = f"signoff/{cell}.toml"
        subprocess.run(["signoff", "extract", config, cell], check=True, capture_output=True)
    WORK.mkdir(parents=True, exist_ok=True)
    extracted = {cell: Path(f"build/extracted/{cell}.spice").read_text() for cell in CELLS}

    # the earlier estimate: M1 and M3 gates only, at fixed figures
    (WORK / "lna_input.spice").write_text(with_gate_resistance(extracted["lna_input"]))
    gates_only = WORK / "lna_gates.toml"
    gates_only.write_text(config_copy(CONFIG.read_text()))

    tables, results, sets, shares = {}, {}, {}, {}
    for corner in CORNERS:
        path = rescap_file(corner)
        sets.setdefault(path.stem, []).append(corner)
        tables[corner] = estimates(kit_figures(path))
        netlists = {}
        for cell in CELLS:
            netlists[cell] = WORK / corner / f"{cell}.spice"
            netlists[cell].parent.mkdir(parents=True, exist_ok=True)
            netlists[cell].write_text(with_estimates(extracted[cell], cell, tables[corner]))
        every = WORK / f"lna_every_{corner}.toml"
        text = config_copy(CONFIG.read_text(), netlists)
        if corner == BREAKDOWN_CORNER:
            text += f'\n[[bench]]\nname = "breakdown"\ndeck = "{BREAKDOWN_DECK}"\n'
        every.write_text(text)
        results[corner] = (sparam(CONFIG, corner), sparam(gates_only, corner), sparam(every, corner))
        # the edited netlists can settle at a false operating point with a follower off, which
        # shows as a collapse of the gain rather than a fraction of a decibel
        for found in results[corner][1:]:
            if found["s21"] < results[corner][0]["s21"] - 6:
                sys.exit(f"{corner}: S21 fell from {results[corner][0]['s21']:.2f} to {found['s21']:.2f} dB "
                         "with the estimates, which is a false operating point, not a figure")
        if corner == BREAKDOWN_CORNER:
            shares = breakdown(every, netlists)

    text = [
        "# Gate and contact resistance",
        "",
        "This file is generated by `make gate-resistance` (benches/gate_resistance.py). The kit's models",
        "have no gate resistance and extraction is capacitance only, so no sign-off run sees the",
        "resistance of a gate finger or of the contacts and local metal at a drain or source. The script",
        "estimates both from the drawn geometry and the kit's own sheet and contact figures, adds them",
        "finger by finger to the extracted lna_input, lna_feedback and lna_buffer, and runs the sparam",
        "bench at every corner. The replica and the bias diode M1D with its cascode M2D take the stack's",
        "own figures a finger, because they are drawn with the same columns, so that the mirror and the",
        "replica loop see the same drops as the stack.",
        "",
        "## Estimates",
        "",
        "Each gate finger is contacted at both ends, so it takes a twelfth of its poly plus two heads",
        "(a licon on poly and an mcon) in parallel. The bars, via stacks and metal that join the fingers",
        "are lumped into one feed resistor a device. Each source or drain column takes its diffusion",
        "from the finger to the contacts, the licons on diffusion, the li to the mcons, the mcons, the",
        "metal1 to the vias and the vias themselves, and a bus on an RF net adds its own metal. The",
        "rails' straps are not counted here, because lna_core already holds them. Each corner uses the",
        "figures of its own rescap file of the kit (`libs.tech/combined/rescap`), which have no",
        "temperature terms. The figures below are whole devices (every finger in parallel), given as",
        "gate / drain / source in ohm. A sink's gate is a DC bias and gets no estimate.",
        "",
        "| Device | " + " | ".join(f"{name} ({', '.join(corners)})" for name, corners in sets.items()) + " |",
        "|---" * (len(sets) + 1) + "|",
    ]
    for device in DEVICES:
        if device.copy_of:
            continue
        cells = []
        for corners in sets.values():
            entry = tables[corners[0]][device.name]
            gate = f"{entry['gate']:.2f}" if "gate" in entry else "DC"
            cells.append(f"{gate} / {entry['drain']:.2f} / {entry['source']:.2f}")
        text.append(f"| {device.name} | " + " | ".join(cells) + " |")
    text += [
        "",
        "Two approximations are worth knowing. The models' own source and drain resistance (rdsw) comes",
        "from measured devices, which had contacts of their own, so part of the contact figure may be",
        "counted twice, and the estimate leans pessimistic. A few fingers of M1 next to the cuts in its gate bars take",
        "their gate through the poly bar from a neighbour, which is left out.",
        "",
        "## Results",
        "",
        "Each figure is the worst over 3.1 to 4.9 GHz on the extracted leaves, first as signed off,",
        "then with the earlier estimate of M1's and M3's gates alone (fixed figures of",
        f"{POLY_OHM_SQ} ohm/sq and {LICON_OHM} ohm a licon, {finger_ohm():.1f} ohm a finger), then with",
        "every estimate above.",
        "",
    ]
    for row, title in ROWS:
        text += [f"| Corner | {title}, extracted | M1 and M3 gates | every estimate |", "|---|---|---|---|"]
        for corner in CORNERS:
            plain, gates, every = (found[row] for found in results[corner])
            text.append(f"| {corner} | {plain:.2f} | {gates:.2f} | {every:.2f} |")
        text.append("")
    text += [
        "## Noise breakdown",
        "",
        f"Shares of the output noise at {BREAKDOWN_CORNER} and 4.9 GHz with every estimate in, from one",
        f"`.noise` point ({BREAKDOWN_DECK}). The port resistors are noiseless, so the shares are of",
        "the noise that the amplifier adds, and the source's own noise is not among them.",
        "",
        "| Part | Share (%) |",
        "|---|---|",
    ]
    for part, share in sorted(shares.items(), key=lambda item: -item[1]):
        if share >= 0.001:
            text.append(f"| {part} | {100 * share:.1f} |")
    return write(OUTPUT, text)


if __name__ == "__main__":
    sys.exit(main())
