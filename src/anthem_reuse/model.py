"""Block model of the LNA: gain and noise from block two-ports, compression from block curves."""

import argparse
import csv
import os
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import compression, twoport
from .rawfile import read_raw
from .report import PostError, run_post, signoff_environment
from .sparam import Z0, noise_figure_db, same_grid

CONFIG = "signoff/lna.toml"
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

LEVELS_DBM = (-40, -30, -26, -22, -18, -14, -10, -6)
REFERENCE_DBM = (-40, -22)
JUDGED_DBM = -22
SETTLE_CYCLES = 6
MEASURED_CYCLES = 10
STEP = 10e-12

# the compression runs cover the whole spread of OUT1 that the specification allows
OFFSET_ROW = "stack_offset"
OFFSET_FIGURE = "mismatch.stack_offset_mv"
# OUT1 sits on about 140 ohm at ff_cold, so 150 mV takes more than 1 mA
OFFSET_SWEEP = (2e-3, 25e-6)
ENDS = ("low", "high")


class ModelError(PostError):
    """The model could not be built or its simulations failed."""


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


# decks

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


def ports_lines():
    return "\n".join([
        f"Cac1 p1 RFIN {COUPLING}",
        f"Cpad1 RFIN 0 {PAD}",
        f"Cac2 p2 RFOUT {COUPLING}",
        f"Cpad2 RFOUT 0 {PAD}",
    ])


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


def termination_impedance(frequency, resistance, inductance):
    """Impedance and EMF ratio of a termination as seen from its node (Thevenin)."""
    omega = 2 * np.pi * np.asarray(frequency)
    series = resistance + 1j * omega * inductance + 1 / (1j * omega * TERMINATION_BLOCK)
    impedance = series * TERMINATION_SHUNT / (series + TERMINATION_SHUNT)
    emf_ratio = TERMINATION_SHUNT / (series + TERMINATION_SHUNT)
    return impedance, emf_ratio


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


def blocks_deck(corner, root):
    nodes = [node for _, first, second in BLOCKS for node in (first, second)]
    control = ["set num_threads=1", "op"]
    for block, first, second in BLOCKS:
        control += drive_lines(block, first, second)
        control += noise_lines(block, first, second, SOURCE_PULL[block])
    return "\n".join([
        deck_head("block two-ports and noise, the IP cut at IN and OUT1", corner, root),
        cut_subcircuits(subcircuit_text(root)),
        f"Vdd VDD 0 {corner.vdd:g}",
        "Xdut RFIN RFOUT VDD 0 VDD 0 0 VDD 0 0 ina in out1 out1b lna_top_cut",
        ports_lines(),
        *[termination(node) for node in nodes],
        ".control", *control, ".endc", ".end", ""])


def whole_deck(corner, root):
    """The whole IP between its ports, and OUT1 against a current injected into it."""
    control = ["set num_threads=1", "op"]
    control += drive_lines("ip", "p1", "p2")
    control += [
        "alter vsrc_p1 ac = 1",
        f"noise v(p2) vsrc_p1 {sweep()}",
        "setplot previous",
        "write noise_ip.raw inoise_spectrum",
    ]
    limit, step = OFFSET_SWEEP
    for name, stop in (("up", limit), ("down", -limit)):
        control += [f"dc ioffset 0 {stop:g} {np.sign(stop) * step:g}",
                    f"write offset_{name}.raw v(xdut.xcore.out1)"]
    return "\n".join([
        deck_head("the whole IP, small-signal, and its OUT1 against an injected current", corner, root),
        f"Vdd VDD 0 {corner.vdd:g}",
        "Xdut RFIN RFOUT VDD 0 VDD 0 0 VDD 0 0 lna_top",
        ports_lines(),
        termination("p1"),
        termination("p2"),
        "* a DC current into OUT1 stands in for the stack's mismatch",
        "Ioffset 0 xdut.xcore.out1 dc 0",
        ".control", *control, ".endc", ".end", ""])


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


def compression_deck(corner, root, currents, runs):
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
            control += [
                f"alterparam offset_current = {current:.9g}",
                "reset",
                transient_line(len(runs[name])),
                f"write {name}_{end}.raw v(tone_0) v(xdut.in) v(xdut.xcore.out1) v(p2)",
            ]
    return "\n".join([
        deck_head("the whole IP at rising levels of a 4 GHz tone", corner, root),
        ".param offset_current=0 " + " ".join(f"{name}_on=0" for name in chains),
        f"Vdd VDD 0 {corner.vdd:g}",
        "Xdut RFIN RFOUT VDD 0 VDD 0 0 VDD 0 0 lna_top",
        *lines,
        f"Rsource tone_0 p1 {Z0:g}",
        ports_lines(),
        f"Rload p2 0 {Z0:g}",
        "* a DC current into OUT1 stands in for the stack's mismatch",
        "Ioffset 0 xdut.xcore.out1 dc {offset_current}",
        ".control", *control, ".endc", ".end", ""])


def buffer_deck(corner, root, amplitudes, source, out1_dc):
    """The buffer alone, driven at OUT1 from the stack's own output impedance at the tone."""
    omega = 2 * np.pi * TONE
    if source.imag >= 0:
        reactance = f"Ldrive drive_r out1b {max(source.imag / omega, 1e-15):.6g}"
    else:
        reactance = f"Cdrive drive_r out1b {-1 / (omega * source.imag):.6g}"
    return "\n".join([
        deck_head("the buffer alone, driven at OUT1", corner, root),
        cut_subcircuits(subcircuit_text(root)),
        f"Vdd VDD 0 {corner.vdd:g}",
        "Xdut RFIN RFOUT VDD 0 VDD 0 0 VDD 0 0 ina in out1 out1b lna_top_cut",
        "* the stack stays whole and quiet",
        "Vjoin ina in 0",
        f"R1 p1 0 {Z0:g}",
        ports_lines(),
        f"Rload p2 0 {Z0:g}",
        "* the drive sits at OUT1's own DC level",
        f"Vlevel drive_0 0 {out1_dc:.9g}",
        *staircase("drive", "drive_s", "drive_0", amplitudes, "1"),
        f"Rdrive drive_s drive_r {max(source.real, 1.0):.6g}",
        reactance,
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


def ac_states(directory, block, first, second):
    """Frequency, port voltages and currents into the block, for drives at each port."""
    voltages, currents, frequency = [], [], None
    for state in (0, 1):
        plot = read_raw(Path(directory) / f"ac_{block}_{state}.raw").plot(
            "frequency", f"v({first})", f"v({second})", f"i(vam_{first})", f"i(vam_{second})")
        grid = plot.real_vector("frequency")
        if frequency is None:
            frequency = grid
        elif not same_grid(grid, frequency):
            raise ModelError(f"{block}: the two drives were swept on different grids")
        voltages.append([plot.vector(f"v({first})"), plot.vector(f"v({second})")])
        # an ammeter's current runs from the port into its termination
        currents.append([-plot.vector(f"i(vam_{first})"), -plot.vector(f"i(vam_{second})")])
    voltages = np.transpose(np.array(voltages), (2, 1, 0))
    currents = np.transpose(np.array(currents), (2, 1, 0))
    return frequency, voltages, currents


def block_chain(directory, block, first, second):
    frequency, voltages, currents = ac_states(directory, block, first, second)
    return frequency, twoport.chain_from_impedance(twoport.impedance_from_drives(voltages, currents))


def block_noise(directory, block, frequency):
    """Chain correlation matrix of a block from its source pull."""
    impedances, noise = [], []
    for index, (resistance, inductance) in enumerate(SOURCE_PULL[block]):
        plot = read_raw(Path(directory) / f"noise_{block}_{index}.raw").plot("frequency", "inoise_spectrum")
        grid = plot.real_vector("frequency")
        if not same_grid(grid, frequency):
            raise ModelError(f"{block}: noise and AC runs were swept on different grids")
        impedance, emf_ratio = termination_impedance(frequency, resistance, inductance)
        impedances.append(impedance)
        noise.append(plot.real_vector("inoise_spectrum") * np.abs(emf_ratio))
    return twoport.noise_from_source_pull(np.array(impedances).T, np.array(noise).T)


def at_tone(frequency, values):
    index = np.argmin(np.abs(frequency - TONE))
    if abs(frequency[index] - TONE) > 1e-6 * TONE:
        raise ModelError(f"the sweep has no point at {TONE:g} Hz")
    return values[index]


def offset_currents(directory, targets):
    """Currents into OUT1 that put it at each target voltage, from the DC sweeps."""
    currents, voltages = [], []
    for name in ("down", "up"):
        plot = read_raw(Path(directory) / f"offset_{name}.raw").plot("v(xdut.xcore.out1)")
        currents.append(plot.real_vector(plot.names[0]))
        voltages.append(plot.real_vector("v(xdut.xcore.out1)"))
    current = np.concatenate((currents[0][::-1], currents[1][1:]))
    voltage = np.concatenate((voltages[0][::-1], voltages[1][1:]))
    if np.any(np.diff(voltage) <= 0):
        raise ModelError("OUT1 does not rise with the current injected into it")
    nominal = float(np.interp(0.0, current, voltage))
    found = {}
    for end, target in targets.items():
        if not voltage[0] <= target <= voltage[-1]:
            raise ModelError(f"OUT1 at {target:.4f} V lies outside the injection sweep "
                             f"({voltage[0]:.4f} to {voltage[-1]:.4f} V)")
        found[end] = float(np.interp(target, voltage, current))
    return nominal, found


def spec_rows(path, root, seen=()):
    """(file, row) for every [[spec]] row of a configuration and of the files it includes."""
    path = Path(path)
    if path.resolve() in seen:
        raise ModelError(f"{path}: includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    rows = data.get("spec", [])
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise ModelError(f"{path}: spec is not a list of rows")
    if not isinstance(includes, list) or not all(isinstance(name, str) for name in includes):
        raise ModelError(f"{path}: include must name files")
    found = [(path, row) for row in rows]
    for name in includes:
        found += spec_rows(Path(root) / name, root, seen + (path.resolve(),))
    return found


def offset_window(config, root):
    """OUT1 less VDD/2 at both ends of the specification's 3-sigma stack offset, the same at every
    corner."""
    rows = [(path, row) for path, row in spec_rows(config, root) if row.get("name") == OFFSET_ROW]
    if len(rows) != 1:
        raise ModelError(f"{config}: expected one row {OFFSET_ROW} in it or its includes, found {len(rows)}")
    path, row = rows[0]
    if row.get("figure") != OFFSET_FIGURE or row.get("statistic") != "3sigma":
        raise ModelError(f"{path}: row {OFFSET_ROW} must hold {OFFSET_FIGURE} as 3sigma")
    bounds = [row.get(key) for key in ("min", "max")]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in bounds):
        raise ModelError(f"{path}: row {OFFSET_ROW} needs a numeric min and max")
    low, high = (float(value) for value in bounds)
    if not low < 0 < high:
        raise ModelError(f"{path}: row {OFFSET_ROW} must reach below and above zero")
    return {"low": low * 1e-3, "high": high * 1e-3}


def level_amplitudes(path, nodes, count):
    """Fundamental at each node in each level's measured window of a staircase run."""
    return amplitudes_of(read_raw(path).plot("time", *nodes), nodes, count)


def amplitudes_of(plot, nodes, count):
    time = plot.real_vector("time")
    amplitudes = np.empty((count, len(nodes)))
    for k in range(count):
        start = k * level_time() + SETTLE_CYCLES / TONE
        for column, node in enumerate(nodes):
            amplitudes[k, column] = compression.fundamental(
                time, plot.real_vector(node), TONE, start, MEASURED_CYCLES)
    return amplitudes


def mean_level(plot, node, start, stop):
    time = plot.real_vector("time")
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(plot.real_vector(node)[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def worst(values, pick):
    """The key whose value pick (min or max) chooses; ties go to the first key."""
    keys = list(values)
    chosen = pick(values[key] for key in keys)
    return next(key for key in keys if values[key] == chosen)


def analyse(directory, corner, root, config=None):
    directory = Path(directory)
    root = Path(root)
    config = Path(config) if config else root / CONFIG
    window = offset_window(config, root)
    figures = {}

    # block two-ports and noise
    outputs = [f"ac_{block}_{state}.raw" for block, _, _ in BLOCKS for state in (0, 1)]
    outputs += [f"noise_{block}_{k}.raw" for block, _, _ in BLOCKS for k in range(len(SOURCE_PULL[block]))]
    run_ngspice(blocks_deck(corner, root), directory, "blocks", outputs)
    chains, correlations = [], []
    for block, first, second in BLOCKS:
        frequency, chain = block_chain(directory, block, first, second)
        chains.append(chain)
        correlations.append(block_noise(directory, block, frequency))

    # the whole IP
    outputs = ["ac_ip_0.raw", "ac_ip_1.raw", "noise_ip.raw", "offset_up.raw", "offset_down.raw"]
    run_ngspice(whole_deck(corner, root), directory, "whole", outputs)
    ip_frequency, ip_chain = block_chain(directory, "ip", "p1", "p2")
    if not same_grid(ip_frequency, frequency):
        raise ModelError("the blocks and the whole IP were swept on different grids")
    model = twoport.network(frequency, twoport.cascade(chains))
    transistors = twoport.network(frequency, ip_chain)
    figures["s21_model_db"] = float(at_tone(frequency, model.s_db[:, 1, 0]))
    figures["s21_transistors_db"] = float(at_tone(frequency, transistors.s_db[:, 1, 0]))
    figures["s21_error_db"] = abs(figures["s21_model_db"] - figures["s21_transistors_db"])

    model_nf = 10 * np.log10(twoport.noise_factor(twoport.cascade_noise(chains, correlations), Z0))
    plot = read_raw(directory / "noise_ip.raw").plot("frequency", "inoise_spectrum")
    _, emf_ratio = termination_impedance(frequency, Z0, TERMINATION_INDUCTANCE)
    ip_nf = noise_figure_db(plot.real_vector("inoise_spectrum") * np.abs(emf_ratio))
    figures["nf_model_max_db"] = float(np.max(model_nf))
    figures["nf_transistors_max_db"] = float(np.max(ip_nf))

    # the buffer's curve, over the swing that OUT1 can reach
    targets = {end: corner.vdd / 2 + window[end] for end in ENDS}
    nominal, currents = offset_currents(directory, targets)
    emf = compression.emf_for_dbm(LEVELS_DBM)
    out1_per_volt = abs(at_tone(frequency, twoport.node_voltages(chains, Z0, Z0)[2]))
    span = out1_per_volt * emf
    drive = np.geomspace(0.7 * span[0], 1.15 * span[-1], len(LEVELS_DBM))
    stage_output = at_tone(frequency, twoport.output_impedance(twoport.cascade(chains[:2]), Z0))
    buffer_input = at_tone(frequency, twoport.input_impedance(chains[2], Z0))
    run_ngspice(buffer_deck(corner, root, drive * abs((stage_output + buffer_input) / buffer_input),
                            stage_output, nominal), directory, "buffer", ["buffer.raw"])
    measured = level_amplitudes(directory / "buffer.raw", ("v(out1b)", "v(p2)"), len(drive))
    buffer_curve = compression.Curve(measured[:, 0], measured[:, 1])

    # the whole IP at both ends of the offset window
    outputs = [f"{run}_{end}.raw" for end in ENDS for run in ("levels", "reference")]
    runs = {"levels": LEVELS_DBM, "reference": REFERENCE_DBM}
    run_ngspice(compression_deck(corner, root, currents, runs), directory, "compression", outputs)
    judged = LEVELS_DBM.index(JUDGED_DBM)
    rows, points, model_change, ip_change, shift = [], {}, {}, {}, {}
    for end in ENDS:
        # every amplitude, the EMF's too, is read off one time grid, so their ratios are exact
        nodes = ("v(tone_0)", "v(xdut.xcore.out1)", "v(p2)")
        levels = read_raw(directory / f"levels_{end}.raw").plot("time", *nodes)
        amplitudes = amplitudes_of(levels, nodes, len(LEVELS_DBM))
        model_gain = compression.transducer_gain_db(buffer_curve(amplitudes[:, 1]), amplitudes[:, 0])
        ip_gain = compression.transducer_gain_db(amplitudes[:, 2], amplitudes[:, 0])
        points[end] = compression.one_db_point(LEVELS_DBM, model_gain)
        model_change[end] = float(compression.compression_db(model_gain)[judged])
        reference = level_amplitudes(directory / f"reference_{end}.raw", ("v(tone_0)", "v(p2)"), len(REFERENCE_DBM))
        ip_change[end] = float(np.diff(compression.transducer_gain_db(reference[:, 1], reference[:, 0]))[0])
        shift[end] = mean_level(levels, "v(xdut.xcore.out1)", SETTLE_CYCLES / TONE, level_time()) - corner.vdd / 2
        offset_mv = window[end] * 1e3
        for power, model_value, ip_value in zip(LEVELS_DBM, model_gain, ip_gain):
            rows.append(("model", offset_mv, power, model_value))
            rows.append(("transistors", offset_mv, power, ip_value))
    write_curves(directory / "compression.csv", rows)

    top = float(LEVELS_DBM[-1])
    for end in ENDS:
        figures[f"ip1db_{end}_dbm"] = top if points[end] is None else points[end]
    figures["ip1db_dbm"] = min(figures[f"ip1db_{end}_dbm"] for end in ENDS)
    errors = {end: model_change[end] - ip_change[end] for end in ENDS}
    largest = worst({end: abs(value) for end, value in errors.items()}, max)
    figures["compression_error_db"] = errors[largest]
    figures["compression_transistors_db"] = min(ip_change.values())
    figures["compression_model_db"] = min(model_change.values())
    for end in ENDS:
        figures[f"out1_{end}_mv"] = shift[end] * 1e3
    return figures


def write_curves(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(("side", "offset_mv", "pin_dbm", "gain_db"))
        for side, offset, power, gain in rows:
            writer.writerow((side, f"{offset:.3f}", f"{power:g}", f"{gain:.5f}"))


def command(analyse_corner, prog, description, argv=None):
    """A command bench's entry: the run folder and corner from signoff's environment."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--config", default=None,
                        help=f"configuration whose limits hold the row {OFFSET_ROW} (default {CONFIG})")
    parser.add_argument("--root", default=".", help="project root holding spice/ (default: the working folder)")
    arguments = parser.parse_args(argv)
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise ModelError("SIGNOFF_DIR is not set")
    return analyse_corner(directory, Corner.from_environment(), Path(arguments.root), arguments.config)


def main(argv=None):
    return command(analyse, "python3 -m anthem_reuse.model", "The block model of the LNA at one corner, run by signoff.",
                   argv)


if __name__ == "__main__":
    raise SystemExit(run_post(main))
