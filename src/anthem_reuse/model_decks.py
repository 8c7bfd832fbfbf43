"""ngspice decks of the block model: the cut IP, the block runs, the whole IP, and their runner."""

import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import compression
from .report import PostError, signoff_environment
from .sparam import Z0

SUBCIRCUITS = ("spice/lna_core.sp", "spice/lna_top.sp")

COUPLING = "100p"
PAD = "100f"
TONE = 4e9
BAND = (3.1e9, 4.9e9)
BAND_POINTS = 37

# DC path and blocking capacitor of every port termination in the small-signal deck
TERMINATION_SHUNT = 1e9
TERMINATION_BLOCK = 1e-6
TERMINATION_INDUCTANCE = 1e-15

# source impedances (ohm, henry) for each block's noise, around the impedance it really sees
SOURCE_PULL = {
    "input": [(5, 1e-15), (50, 1e-15), (500, 1e-15), (50, 2e-9), (200, 4e-9)],
    "stage": [(5, 1e-15), (50, 1e-15), (500, 1e-15), (50, 2e-9), (200, 4e-9)],
    "buffer": [(50, 1e-15), (500, 1e-15), (5000, 1e-15), (500, 20e-9), (2000, 40e-9)],
}

# blocks by their port nodes in the cut deck
BLOCKS = (("input", "p1", "ina"), ("stage", "in", "out1"), ("buffer", "out1b", "p2"))

SETTLE_CYCLES = 6
MEASURED_CYCLES = 10
STEP = 10e-12

# OUT1 sits on about 140 ohm at ff_cold, so 150 mV takes more than 1 mA. OUT1 against the current
# is so nearly straight that 100 uA steps place both ends within 0.2 uA of a 25 uA sweep.
OFFSET_SWEEP = (2e-3, 100e-6)


class ModelError(PostError):
    """The model could not be built or its simulations failed."""


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        found = signoff_environment(("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"),
                                    ModelError)
        return cls(found["SIGNOFF_CORNER"], found["SIGNOFF_VDD"], Path(found["SIGNOFF_HEADER"]),
                   Path(found["SIGNOFF_NETLIST"]))


# netlist text

def subcircuit_text(root):
    """lna_core and lna_top as written, without the includes of their cells."""
    lines = []
    for name in SUBCIRCUITS:
        path = Path(root) / name
        if not path.is_file():
            raise ModelError(f"{path}: missing")
        lines += [line for line in path.read_text().splitlines()
                  if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def subcircuit(text, name):
    """(header line, body lines) of one .subckt in text."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines)
              if line.split()[:2] == [".subckt", name] or line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise ModelError(f"expected one .subckt {name}, found {len(starts)}")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return lines[start], lines[start + 1:end]
    raise ModelError(f".subckt {name} has no .ends")


def element(body, name):
    matches = [i for i, line in enumerate(body) if line.split() and line.split()[0].lower() == name.lower()]
    if len(matches) != 1:
        raise ModelError(f"expected one element {name}, found {len(matches)}")
    if any(line.startswith("+") for line in body):
        raise ModelError("continuation lines are not expected in lna_core or lna_top")
    return matches[0]


def rename_node(body, name, old, new):
    """body with one node of one element renamed."""
    index = element(body, name)
    words = body[index].split()
    positions = [i for i, word in enumerate(words[1:], 1) if word.upper() == old.upper()]
    if len(positions) != 1:
        raise ModelError(f"element {name} has {len(positions)} nodes named {old}")
    words[positions[0]] = new
    return body[:index] + [" ".join(words)] + body[index + 1:]


def cut_subcircuits(text):
    """lna_core_cut and lna_top_cut: the IP cut at IN (ports INA, IN) and at OUT1 (OUT1, OUT1B)."""
    header, body = subcircuit(text, "lna_core")
    body = rename_node(body, "Xbuffer", "OUT1", "OUT1B")
    core = [header.replace("lna_core", "lna_core_cut", 1) + " OUT1 OUT1B"] + body + [".ends lna_core_cut"]

    header, body = subcircuit(text, "lna_top")
    body = rename_node(body, "Rlg", "IN", "INA")
    index = element(body, "Xcore")
    words = body[index].split()
    if words[-1].lower() != "lna_core":
        raise ModelError("Xcore in lna_top is not an lna_core")
    body[index] = " ".join(words[:-1] + ["OUT1", "OUT1B", "lna_core_cut"])
    top = [header.replace("lna_top", "lna_top_cut", 1) + " INA IN OUT1 OUT1B"] + body + [".ends lna_top_cut"]
    return "\n".join(core + [""] + top) + "\n"


# pieces

def deck_head(title, corner, root):
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise ModelError(f"{path}: missing")
    return "\n".join([
        f"* anthem-reuse model: {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        subcircuit_text(root),
    ])


def supply(corner):
    return f"Vdd VDD 0 {corner.vdd:g}"


def whole_ip(lowgain):
    """The IP between RFIN and RFOUT, TRIM at code 4, its LOWGAIN pin on the node lowgain."""
    return f"Xdut RFIN RFOUT VDD 0 VDD 0 0 VDD 0 {lowgain} lna_top"


def cut_ip(lowgain, ina, node_in, out1, out1b, rfin="RFIN"):
    return f"Xdut {rfin} RFOUT VDD 0 VDD 0 0 VDD 0 {lowgain} {ina} {node_in} {out1} {out1b} lna_top_cut"


def input_port_lines():
    return [f"Cac1 p1 RFIN {COUPLING}", f"Cpad1 RFIN 0 {PAD}"]


def output_port_lines():
    return [f"Cac2 p2 RFOUT {COUPLING}", f"Cpad2 RFOUT 0 {PAD}"]


def termination(node):
    """A port termination with an ammeter at node: a source behind R, L and a blocking C, and a
    large shunt for a DC path."""
    return "\n".join([
        f"Vam_{node} {node} t_{node} 0",
        f"Rdc_{node} t_{node} 0 {TERMINATION_SHUNT:g} noisy=0",
        f"Cblk_{node} t_{node} u_{node} {TERMINATION_BLOCK:g}",
        f"Lsrc_{node} u_{node} w_{node} {TERMINATION_INDUCTANCE:g}",
        f"Rsrc_{node} w_{node} s_{node} {Z0:g} noisy=0",
        f"Vsrc_{node} s_{node} 0 dc 0 ac 0",
    ])


def impedance_lines(name, first, last, impedance):
    """A resistor and an inductor or capacitor in series from first to last, equal to impedance
    at the tone."""
    omega = 2 * np.pi * TONE
    if impedance.real <= 0:
        raise ModelError(f"source impedance {impedance:.4g} ohm has no positive real part")
    if impedance.imag >= 0:
        reactance = f"L{name} {name}_r {last} {max(impedance.imag / omega, 1e-15):.6g}"
    else:
        reactance = f"C{name} {name}_r {last} {-1 / (omega * impedance.imag):.6g}"
    return [f"R{name} {first} {name}_r {impedance.real:.6g}", reactance]


def sweep():
    return f"lin {BAND_POINTS} {BAND[0]:g} {BAND[1]:g}"


def drive_lines(block, first, second):
    """AC runs driving each port of a block in turn."""
    lines = []
    for state, node in enumerate((first, second)):
        lines += [
            f"alter vsrc_{node} ac = 1",
            f"ac {sweep()}",
            f"write ac_{block}_{state}.raw v({first}) v({second}) i(vam_{first}) i(vam_{second})",
            f"alter vsrc_{node} ac = 0",
        ]
    return lines


def noise_lines(block, first, second, settings):
    lines = [f"alter vsrc_{first} ac = 1"]
    for index, (resistance, inductance) in enumerate(settings):
        lines += [
            f"alter rsrc_{first} = {resistance:g}",
            f"alter lsrc_{first} = {inductance:g}",
            f"noise v({second}) vsrc_{first} {sweep()}",
            "setplot previous",
            f"write noise_{block}_{index}.raw inoise_spectrum",
        ]
    lines += [f"alter rsrc_{first} = {Z0:g}", f"alter lsrc_{first} = {TERMINATION_INDUCTANCE:g}",
              f"alter vsrc_{first} ac = 0"]
    return lines


def staircase(name, first, last, amplitudes, scale):
    """Sine sources in series whose amplitudes add up to each level in turn, all in phase."""
    lines = []
    previous = 0.0
    nodes = [first] + [f"{name}_{k}" for k in range(1, len(amplitudes))] + [last]
    for k, amplitude in enumerate(amplitudes):
        lines.append(f"V{name}{k} {nodes[k]} {nodes[k + 1]} dc 0 "
                     f"sin(0 {{{scale}*{amplitude - previous:.9g}}} {TONE:g} {k * level_time():.9g})")
        previous = amplitude
    return lines


def level_time():
    return (SETTLE_CYCLES + MEASURED_CYCLES) / TONE


def transient_line(levels):
    return f"tran {STEP:g} {levels * level_time() + STEP:.9g} 0 {STEP:g}"


def offset_source(node):
    return ["* a DC current into OUT1 stands in for the stack's mismatch",
            f"Ioffset 0 {node} dc {{offset_current}}"]


def offset_runs(currents, name, levels, nodes):
    """A transient of levels at each offset current, written to name_END.raw."""
    control = []
    for end, current in currents.items():
        control += [
            f"alterparam offset_current = {current:.9g}",
            "reset",
            transient_line(levels),
            f"write {name}_{end}.raw {' '.join(nodes)}",
        ]
    return control


# decks

def blocks_deck(corner, root, lowgain):
    nodes = [node for _, first, second in BLOCKS for node in (first, second)]
    control = ["set num_threads=1", "op"]
    for block, first, second in BLOCKS:
        control += drive_lines(block, first, second)
        control += noise_lines(block, first, second, SOURCE_PULL[block])
    return "\n".join([
        deck_head("block two-ports and noise, the IP cut at IN and OUT1", corner, root),
        cut_subcircuits(subcircuit_text(root)),
        supply(corner),
        cut_ip(lowgain, "ina", "in", "out1", "out1b"),
        *input_port_lines(),
        *output_port_lines(),
        *[termination(node) for node in nodes],
        ".control", *control, ".endc", ".end", ""])


def whole_deck(corner, root, lowgain, offset_sweep=True):
    """The whole IP between its ports, and OUT1 against a current injected into it."""
    control = ["set num_threads=1", "op", "write op.raw v(xdut.xcore.out1) i(vdd)"]
    control += drive_lines("ip", "p1", "p2")
    control += [
        "alter vsrc_p1 ac = 1",
        f"noise v(p2) vsrc_p1 {sweep()}",
        "setplot previous",
        "write noise_ip.raw inoise_spectrum",
    ]
    limit, step = OFFSET_SWEEP
    for name, stop in (("up", limit), ("down", -limit)):
        if offset_sweep:
            control += [f"dc ioffset 0 {stop:g} {np.sign(stop) * step:g}",
                        f"write offset_{name}.raw v(xdut.xcore.out1)"]
    return "\n".join([
        deck_head("the whole IP, small-signal, and its OUT1 against an injected current", corner, root),
        ".param offset_current=0",
        supply(corner),
        whole_ip(lowgain),
        *input_port_lines(),
        *output_port_lines(),
        termination("p1"),
        termination("p2"),
        *offset_source("xdut.xcore.out1"),
        ".control", *control, ".endc", ".end", ""])


def compression_deck(corner, root, currents, runs, lowgain):
    """The whole IP through each staircase of levels in runs (name: dBm), at each offset current.

    Each staircase is a chain of sources in series from tone_0, switched on by its own parameter.
    """
    chains, lines, control = list(runs), [], ["set num_threads=1"]
    for index, name in enumerate(chains):
        last = "0" if index == len(chains) - 1 else f"{chains[index + 1]}_0"
        lines += staircase(name, "tone_0" if index == 0 else f"{name}_0", last,
                           compression.emf_for_dbm(runs[name]), f"{name}_on")
    for end, current in currents.items():
        for name in chains:
            control += [f"alterparam {other}_on = {int(other == name)}" for other in chains]
            control += offset_runs({end: current}, name, len(runs[name]),
                                   ("v(tone_0)", "v(xdut.in)", "v(xdut.xcore.out1)", "v(p2)"))
    return "\n".join([
        deck_head("the whole IP at rising levels of a 4 GHz tone", corner, root),
        ".param offset_current=0 " + " ".join(f"{name}_on=0" for name in chains),
        supply(corner),
        whole_ip(lowgain),
        *lines,
        f"Rsource tone_0 p1 {Z0:g}",
        *input_port_lines(),
        *output_port_lines(),
        f"Rload p2 0 {Z0:g}",
        *offset_source("xdut.xcore.out1"),
        ".control", *control, ".endc", ".end", ""])


def stack_deck(corner, root, lowgain, amplitudes, source, currents):
    """The stack with its feedback, driven at IN from the input network's Thevenin equivalent at
    the tone and loaded by the buffer into 50 ohm, through a staircase at each offset current."""
    return "\n".join([
        deck_head("the stack with its feedback, driven at IN, into the buffer", corner, root),
        cut_subcircuits(subcircuit_text(root)),
        ".param offset_current=0",
        supply(corner),
        "* Lg and its loss are left on ground, out of the path; the buffer sits on OUT1 itself",
        cut_ip(lowgain, "0", "in", "out1", "out1", rfin="0"),
        *staircase("tone", "tone_0", "0", amplitudes, "1"),
        *impedance_lines("source", "tone_0", "source_x", source),
        f"Cblock source_x in {TERMINATION_BLOCK:g}",
        *output_port_lines(),
        f"Rload p2 0 {Z0:g}",
        *offset_source("out1"),
        ".control", "set num_threads=1",
        *offset_runs(currents, "stack", len(amplitudes), ("v(tone_0)", "v(in)", "v(out1)", "v(p2)")),
        ".endc", ".end", ""])


def buffer_deck(corner, root, lowgain, amplitudes, source, out1_dc):
    """The buffer alone, driven at OUT1 from the stack's own output impedance at the tone."""
    return "\n".join([
        deck_head("the buffer alone, driven at OUT1", corner, root),
        cut_subcircuits(subcircuit_text(root)),
        supply(corner),
        cut_ip(lowgain, "ina", "in", "out1", "out1b"),
        "* the stack stays whole and quiet",
        "Vjoin ina in 0",
        f"R1 p1 0 {Z0:g}",
        *input_port_lines(),
        *output_port_lines(),
        f"Rload p2 0 {Z0:g}",
        "* the drive sits at OUT1's own DC level",
        f"Vlevel drive_0 0 {out1_dc:.9g}",
        *staircase("drive", "drive_s", "drive_0", amplitudes, "1"),
        *impedance_lines("drive", "drive_s", "out1b", source),
        ".control", "set num_threads=1", transient_line(len(amplitudes)),
        "write buffer.raw v(out1b) v(p2)", ".endc", ".end", ""])


# runs

def run_ngspice(deck, directory, name, outputs, minutes=20):
    directory = Path(directory)
    path = directory / f"{name}.sp"
    path.write_text(deck)
    for output in outputs:
        (directory / output).unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True,
                                text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise ModelError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{path}: ngspice ran past {minutes} minutes") from None
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        raise ModelError(f"{path}: ngspice failed (exit {result.returncode}), see {name}.log"
                         + (f": {errors[0]}" if errors else ""))
    missing = [output for output in outputs if not (directory / output).is_file()]
    if missing:
        raise ModelError(f"{path}: ngspice wrote no {', '.join(missing)}, see {name}.log")
    return log
