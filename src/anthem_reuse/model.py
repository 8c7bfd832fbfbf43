"""Block model of the LNA: gain and noise from block two-ports, compression from block curves."""

import argparse
import csv
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import compression, twoport
from .model_decks import (BLOCKS, MEASURED_CYCLES, SETTLE_CYCLES, SOURCE_PULL, TERMINATION_BLOCK,
                          TERMINATION_INDUCTANCE, TERMINATION_SHUNT, TONE, Corner, ModelError, blocks_deck,
                          buffer_deck, compression_deck, level_time, run_ngspice, stack_deck, whole_deck)
from .rawfile import read_raw
from .report import run_post
from .sparam import Z0, noise_figure_db, same_grid

CONFIG = "signoff/lna.toml"


@dataclass(frozen=True)
class Setting:
    """One gain setting: its LOWGAIN level, the model's staircase and the level judged against the
    whole IP."""

    name: str
    lowgain: str
    levels: tuple
    judged: float
    tag: str

    @property
    def reference(self):
        return (self.levels[0], self.judged)

    def figure(self, quantity, unit, end=None):
        return "_".join(word for word in (quantity, self.tag, end, unit) if word)


HIGH = Setting("high", "0", (-40, -30, -26, -22, -18, -14, -10, -6), -22, "")
LOW = Setting("low", "VDD", (-40, -14, -8, -4, 0), -14, "lowgain")
SETTINGS = (HIGH, LOW)

# the compression runs cover the whole spread of OUT1 that the specification allows
OFFSET_ROW = "stack_offset"
OFFSET_FIGURE = "mismatch.stack_offset_mv"
ENDS = ("low", "high")

# the operating point that the gain settings must share, so that one offset sweep serves both
SAME_LEVEL = 1e-3
SAME_CURRENT = 1e-3

# the buffer's drive reaches a little past the stack's own swing at both ends
BUFFER_MARGIN = (0.7, 1.15)


def termination_impedance(frequency, resistance, inductance):
    """Impedance and EMF ratio of a termination as seen from its node (Thevenin)."""
    omega = 2 * np.pi * np.asarray(frequency)
    series = resistance + 1j * omega * inductance + 1 / (1j * omega * TERMINATION_BLOCK)
    impedance = series * TERMINATION_SHUNT / (series + TERMINATION_SHUNT)
    emf_ratio = TERMINATION_SHUNT / (series + TERMINATION_SHUNT)
    return impedance, emf_ratio


def thevenin(chain, source):
    """Open-circuit voltage per volt of source EMF, and impedance, at a block's output."""
    a, c = chain[..., 0, 0], chain[..., 1, 0]
    return 1 / (a + c * source), twoport.output_impedance(chain, source)


# reading the runs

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


def operating_point(directory):
    """OUT1 and the supply current at the whole IP's operating point."""
    plot = read_raw(Path(directory) / "op.raw").plot("v(xdut.xcore.out1)", "i(vdd)")
    return float(plot.real_vector("v(xdut.xcore.out1)")[0]), float(plot.real_vector("i(vdd)")[0])


def same_operating_point(first, second, setting):
    """The gain settings differ at DC by the decoders' leakage alone, so the offset currents of one
    setting hold for the other. Anything more is an error."""
    (level, current), (other_level, other_current) = first, second
    if abs(other_level - level) > SAME_LEVEL or abs(other_current - current) > SAME_CURRENT * abs(current):
        raise ModelError(f"the {setting.name} gain setting moves the operating point: OUT1 at {other_level:.5f} V "
                         f"against {level:.5f} V, supply {-other_current * 1e3:.4f} mA against {-current * 1e3:.4f} mA")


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


def analyse(directory, corner, root, config=None, settings=SETTINGS):
    directory = Path(directory)
    root = Path(root)
    config = Path(config) if config else root / CONFIG
    window = offset_window(config, root)
    figures, offset = {}, None
    for setting in settings:
        folder = directory / setting.name
        folder.mkdir(exist_ok=True)
        found, rows, offset = analyse_setting(folder, corner, root, window, setting, offset)
        figures.update({setting.figure(*key): value for key, value in found.items()})
        write_curves(directory / curves_file(setting), rows)
    return figures


def curves_file(setting):
    return "compression.csv" if not setting.tag else f"compression_{setting.tag}.csv"


def analyse_setting(directory, corner, root, window, setting, offset=None):
    """Figures of one gain setting, keyed by (quantity, unit) or (quantity, unit, end), its curves,
    and its offset currents.

    offset holds the operating point and offset currents of a setting run before, which this one
    must share at DC, or is None to find them here.
    """
    figures = {}

    # block two-ports and noise
    outputs = [f"ac_{block}_{state}.raw" for block, _, _ in BLOCKS for state in (0, 1)]
    outputs += [f"noise_{block}_{k}.raw" for block, _, _ in BLOCKS for k in range(len(SOURCE_PULL[block]))]
    run_ngspice(blocks_deck(corner, root, setting.lowgain), directory, "blocks", outputs)
    chains, correlations = [], []
    for block, first, second in BLOCKS:
        frequency, chain = block_chain(directory, block, first, second)
        chains.append(chain)
        correlations.append(block_noise(directory, block, frequency))

    # the whole IP
    outputs = ["ac_ip_0.raw", "ac_ip_1.raw", "noise_ip.raw", "offset_up.raw", "offset_down.raw"]
    if offset is not None:
        outputs = outputs[:3]
    run_ngspice(whole_deck(corner, root, setting.lowgain, offset is None), directory, "whole", outputs + ["op.raw"])
    ip_frequency, ip_chain = block_chain(directory, "ip", "p1", "p2")
    if not same_grid(ip_frequency, frequency):
        raise ModelError("the blocks and the whole IP were swept on different grids")
    model = twoport.network(frequency, twoport.cascade(chains))
    transistors = twoport.network(frequency, ip_chain)
    figures["s21_model", "db"] = float(at_tone(frequency, model.s_db[:, 1, 0]))
    figures["s21_transistors", "db"] = float(at_tone(frequency, transistors.s_db[:, 1, 0]))
    figures["s21_error", "db"] = abs(figures["s21_model", "db"] - figures["s21_transistors", "db"])

    model_nf = 10 * np.log10(twoport.noise_factor(twoport.cascade_noise(chains, correlations), Z0))
    plot = read_raw(directory / "noise_ip.raw").plot("frequency", "inoise_spectrum")
    _, emf_ratio = termination_impedance(frequency, Z0, TERMINATION_INDUCTANCE)
    ip_nf = noise_figure_db(plot.real_vector("inoise_spectrum") * np.abs(emf_ratio))
    figures["nf_model_max", "db"] = float(np.max(model_nf))
    figures["nf_transistors_max", "db"] = float(np.max(ip_nf))

    # the stack with its feedback, from the input network's Thevenin equivalent at the tone
    point = operating_point(directory)
    if offset is None:
        targets = {end: corner.vdd / 2 + window[end] for end in ENDS}
        offset = (point, *offset_currents(directory, targets))
    else:
        same_operating_point(offset[0], point, setting)
    _, nominal, currents = offset
    open_circuit, source = (at_tone(frequency, values) for values in thevenin(chains[0], Z0))
    emf = compression.emf_for_dbm(setting.levels)
    run_ngspice(stack_deck(corner, root, setting.lowgain, emf * abs(open_circuit), source, currents),
                directory, "stack", [f"stack_{end}.raw" for end in ENDS])
    count = len(setting.levels)
    stack, shift = {}, {}
    for end in ENDS:
        # every amplitude is read off one time grid, so their ratios are exact
        plot = read_raw(directory / f"stack_{end}.raw").plot("time", "v(tone_0)", "v(out1)")
        amplitudes = amplitudes_of(plot, ("v(tone_0)", "v(out1)"), count)
        stack[end] = compression.Curve(amplitudes[:, 0] / abs(open_circuit), amplitudes[:, 1])
        shift[end] = mean_level(plot, "v(out1)", SETTLE_CYCLES / TONE, level_time()) - corner.vdd / 2

    # the buffer alone, over the swing that OUT1 reaches in the stack's runs
    swing = np.concatenate([stack[end].outputs for end in ENDS])
    drive = np.geomspace(BUFFER_MARGIN[0] * np.min(swing), BUFFER_MARGIN[1] * np.max(swing), count)
    stage_output = at_tone(frequency, twoport.output_impedance(twoport.cascade(chains[:2]), Z0))
    buffer_input = at_tone(frequency, twoport.input_impedance(chains[2], Z0))
    run_ngspice(buffer_deck(corner, root, setting.lowgain, drive * abs((stage_output + buffer_input) / buffer_input),
                            stage_output, nominal), directory, "buffer", ["buffer.raw"])
    measured = level_amplitudes(directory / "buffer.raw", ("v(out1b)", "v(p2)"), count)
    buffer_curve = compression.Curve(measured[:, 0], measured[:, 1])

    # the whole IP's short transient at both ends of the offset window, which the model is held to
    run_ngspice(compression_deck(corner, root, currents, {"reference": setting.reference},
                                 setting.lowgain), directory, "compression", [f"reference_{end}.raw" for end in ENDS])
    judged = setting.levels.index(setting.judged)
    rows, points, model_change, ip_change = [], {}, {}, {}
    for end in ENDS:
        model_gain = compression.transducer_gain_db(buffer_curve(stack[end].outputs), stack[end].inputs)
        points[end] = compression.one_db_point(setting.levels, model_gain)
        model_change[end] = float(compression.compression_db(model_gain)[judged])
        reference = level_amplitudes(directory / f"reference_{end}.raw", ("v(tone_0)", "v(p2)"),
                                     len(setting.reference))
        ip_gain = compression.transducer_gain_db(reference[:, 1], reference[:, 0])
        ip_change[end] = float(np.diff(ip_gain)[0])
        offset_mv = window[end] * 1e3
        rows += [("model", offset_mv, power, value) for power, value in zip(setting.levels, model_gain)]
        rows += [("transistors", offset_mv, power, value) for power, value in zip(setting.reference, ip_gain)]

    top = float(setting.levels[-1])
    for end in ENDS:
        figures["ip1db", "dbm", end] = top if points[end] is None else points[end]
    figures["ip1db", "dbm"] = min(figures["ip1db", "dbm", end] for end in ENDS)
    errors = {end: model_change[end] - ip_change[end] for end in ENDS}
    largest = worst({end: abs(value) for end, value in errors.items()}, max)
    figures["compression_error", "db"] = errors[largest]
    figures["compression_transistors", "db"] = min(ip_change.values())
    figures["compression_model", "db"] = min(model_change.values())
    for end in ENDS:
        figures["out1", "mv", end] = shift[end] * 1e3
    return figures, rows, offset


def write_curves(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(("side", "offset_mv", "pin_dbm", "gain_db"))
        for side, offset, power, gain in rows:
            writer.writerow((side, f"{offset:.3f}", f"{power:g}", f"{gain:.5f}"))


def command(analyse_corner, prog, description, argv=None, settings=False):
    """A command bench's entry: the run folder and corner from signoff's environment. With settings,
    --setting picks the gain settings to run, which analyse_corner then takes as settings=."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--config", default=None,
                        help=f"configuration whose limits hold the row {OFFSET_ROW} (default {CONFIG})")
    parser.add_argument("--root", default=".", help="project root holding spice/ (default: the working folder)")
    if settings:
        parser.add_argument("--setting", choices=[setting.name for setting in SETTINGS] + ["both"], default="both",
                            help="gain setting to model (default both)")
    arguments = parser.parse_args(argv)
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise ModelError("SIGNOFF_DIR is not set")
    extra = {}
    if settings:
        extra["settings"] = tuple(setting for setting in SETTINGS if arguments.setting in (setting.name, "both"))
    return analyse_corner(directory, Corner.from_environment(), Path(arguments.root), arguments.config, **extra)


def main(argv=None):
    return command(analyse, "python3 -m anthem_reuse.model", "The block model of the LNA at one corner, run by signoff.",
                   argv, settings=True)


if __name__ == "__main__":
    raise SystemExit(run_post(main))
