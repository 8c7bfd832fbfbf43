import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest
import skrf

from anthem_reuse import compression, model, model_decks, twoport
from anthem_reuse.rawfile import read_raw
from anthem_reuse.report import PostError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
KT0 = twoport.BOLTZMANN * twoport.T0
FREQUENCY = np.array([3.1e9, 4e9, 4.9e9])
TONE = model_decks.TONE


def matched_stage(gain_db, nf_db, z0=50.0):
    """A matched, unilateral stage whose noise is a series voltage source alone."""
    s = np.zeros((FREQUENCY.size, 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (gain_db / 20)
    chain = skrf.network.s2a(s, z0)
    correlation = np.zeros_like(chain)
    correlation[:, 0, 0] = (10 ** (nf_db / 10) - 1) * 4 * KT0 * z0
    return chain, correlation


def passive_noise(chain, temperature):
    """Chain correlation matrix of a passive block at a physical temperature (Twiss)."""
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    z = np.stack([np.stack([a / c, (a * d - b * c) / c], axis=1), np.stack([1 / c, d / c], axis=1)], axis=1)
    thermal = 2 * twoport.BOLTZMANN * temperature * (z + np.conj(np.swapaxes(z, 1, 2)))
    transform = np.zeros_like(chain)
    transform[:, 0, 0] = 1
    transform[:, 0, 1] = -a
    transform[:, 1, 1] = -c
    return transform @ thermal @ np.conj(np.swapaxes(transform, 1, 2))


def pad_chain(loss_db, z0=50.0):
    ratio = 10 ** (loss_db / 20)
    shunt = z0 * (ratio + 1) / (ratio - 1)
    series = z0 * (ratio ** 2 - 1) / (2 * ratio)
    one = np.ones(FREQUENCY.size, dtype=complex)
    shunt_chain = np.stack([np.stack([one, 0 * one], axis=1), np.stack([one / shunt, one], axis=1)], axis=1)
    series_chain = np.stack([np.stack([one, series * one], axis=1), np.stack([0 * one, one], axis=1)], axis=1)
    return shunt_chain @ series_chain @ shunt_chain


# two-ports and noise

@pytest.mark.parametrize("first, second", [((10, 2), (20, 6)), ((20, 6), (10, 2))])
def test_two_stages_follow_friis_in_either_order(first, second):
    stages = [matched_stage(*first), matched_stage(*second)]
    chains = [chain for chain, _ in stages]
    total = twoport.cascade_noise(chains, [noise for _, noise in stages])
    factor = twoport.noise_factor(total, 50.0)
    gain = 10 ** (first[0] / 10)
    expected = 10 ** (first[1] / 10) + (10 ** (second[1] / 10) - 1) / gain
    assert factor == pytest.approx(np.full(FREQUENCY.size, expected), rel=1e-9)
    s21 = 20 * np.log10(np.abs(twoport.network(FREQUENCY, twoport.cascade(chains)).s[:, 1, 0]))
    assert s21 == pytest.approx(np.full(FREQUENCY.size, first[0] + second[0]), abs=1e-9)


def test_matched_attenuators_at_290_k_read_their_loss():
    chains = [pad_chain(3.0), pad_chain(6.0)]
    noise = [passive_noise(chain, twoport.T0) for chain in chains]
    network = twoport.network(FREQUENCY, twoport.cascade(chains))
    assert 20 * np.log10(np.abs(network.s[:, 1, 0])) == pytest.approx(np.full(3, -9.0), abs=1e-9)
    assert np.abs(network.s[:, 0, 0]) == pytest.approx(np.zeros(3), abs=1e-9)
    factor = twoport.noise_factor(twoport.cascade_noise(chains, noise), 50.0)
    assert 10 * np.log10(factor) == pytest.approx(np.full(3, 9.0), abs=1e-9)


def test_a_hot_attenuator_is_noisier_than_its_loss():
    chain = pad_chain(6.0)
    factor = twoport.noise_factor(passive_noise(chain, 2 * twoport.T0), 50.0)
    assert factor == pytest.approx(np.full(3, 1 + 2 * (10 ** 0.6 - 1)), rel=1e-9)


def test_source_pull_recovers_a_known_correlation():
    truth = np.array([[4e-18, (1 - 2j) * 1e-20], [(1 + 2j) * 1e-20, 3e-22]])
    settings = [(5, 1e-15), (50, 1e-15), (500, 1e-15), (50, 2e-9), (200, 4e-9)]
    impedances = np.array([[r + 2j * math.pi * f * inductance for r, inductance in settings] for f in FREQUENCY])
    row = np.stack([np.ones_like(impedances), impedances], axis=2)
    spectrum = np.einsum("fki,ij,fkj->fk", row, truth, np.conj(row)).real
    found = twoport.noise_from_source_pull(impedances, np.sqrt(spectrum))
    assert found == pytest.approx(np.broadcast_to(truth, found.shape), rel=1e-6)


def test_source_pull_needs_four_settings():
    impedances = np.full((3, 3), 50 + 0j)
    with pytest.raises(PostError, match="four source impedances"):
        twoport.noise_from_source_pull(impedances, np.ones((3, 3)))


def test_source_pull_that_is_not_linear_fails():
    impedances = np.array([[5, 50, 500, 50 + 50j, 200 + 100j]] * 3, dtype=complex)
    with pytest.raises(PostError, match="linear noisy two-port"):
        twoport.noise_from_source_pull(impedances, np.array([[1, 2, 3, 4, 9]] * 3) * 1e-9)


def test_dependent_drive_states_fail():
    voltages = np.ones((3, 2, 2), dtype=complex)
    with pytest.raises(PostError, match="not independent"):
        twoport.impedance_from_drives(voltages, np.ones((3, 2, 2), dtype=complex))


def test_node_voltages_of_a_matched_pad():
    voltages = twoport.node_voltages([pad_chain(6.0)], 50.0, 50.0)
    assert np.abs(voltages[0]) == pytest.approx(np.full(3, 0.5))
    assert np.abs(voltages[1]) == pytest.approx(np.full(3, 0.5 * 10 ** (-6 / 20)))


def test_thevenin_of_a_matched_pad():
    open_circuit, impedance = model.thevenin(pad_chain(6.0), 50.0)
    assert np.abs(open_circuit) == pytest.approx(np.full(3, 10 ** (-6 / 20)))
    assert impedance == pytest.approx(np.full(3, 50.0 + 0j))


@pytest.mark.parametrize("impedance", [55 + 40j, 30 - 25j])
def test_impedance_lines_at_the_tone(tmp_path, impedance):
    deck = "\n".join([
        "* source impedance into 50 ohm",
        "Vs s 0 dc 0 ac 1",
        *model_decks.impedance_lines("source", "s", "x", impedance),
        "Rl x 0 50",
        ".control", "set num_threads=1",
        f"ac lin 1 {TONE:g} {TONE:g}",
        "write drive.raw v(x)", ".endc", ".end", ""])
    model_decks.run_ngspice(deck, tmp_path, "drive", ["drive.raw"], minutes=1)
    found = read_raw(tmp_path / "drive.raw").plot("v(x)").vector("v(x)")[0]
    assert found == pytest.approx(50 / (50 + impedance), rel=1e-6)


def test_a_source_without_resistance_fails():
    with pytest.raises(PostError, match="positive real part"):
        model_decks.impedance_lines("source", "s", "x", -5 + 40j)


# the small-signal deck's terminations, on a pad simulated at 290 K

@pytest.fixture(scope="module")
def pad_run(tmp_path_factory):
    directory = tmp_path_factory.mktemp("model_pad")
    shutil.copyfile(CASES / "dut_pad_6db.cir", directory / "dut.cir")
    deck = "\n".join([
        "* model terminations on a matched 6 dB pad",
        ".include dut.cir",
        ".temp 16.85",
        "Xdut p1 ina dut",
        model_decks.termination("p1"),
        model_decks.termination("ina"),
        ".control", "set num_threads=1", "op",
        *model_decks.drive_lines("input", "p1", "ina"),
        *model_decks.noise_lines("input", "p1", "ina", model_decks.SOURCE_PULL["input"]),
        ".endc", ".end", ""])
    outputs = ["ac_input_0.raw", "ac_input_1.raw"] + [f"noise_input_{k}.raw" for k in range(5)]
    model_decks.run_ngspice(deck, directory, "pad", outputs, minutes=1)
    return directory


def test_pad_through_the_terminations(pad_run):
    frequency, chain = model.block_chain(pad_run, "input", "p1", "ina")
    network = twoport.network(frequency, chain)
    assert network.s_db[:, 1, 0] == pytest.approx(np.full(frequency.size, -6.0), abs=1e-6)
    assert network.s_db[:, 0, 1] == pytest.approx(np.full(frequency.size, -6.0), abs=1e-6)
    assert np.abs(network.s[:, 0, 0]) == pytest.approx(np.zeros(frequency.size), abs=1e-6)
    factor = twoport.noise_factor(model.block_noise(pad_run, "input", frequency), 50.0)
    assert 10 * np.log10(factor) == pytest.approx(np.full(frequency.size, 6.0), abs=1e-4)


def test_a_missing_noise_run_fails(pad_run, tmp_path):
    for path in pad_run.glob("*.raw"):
        shutil.copyfile(path, tmp_path / path.name)
    (tmp_path / "noise_input_3.raw").unlink()
    frequency, _ = model.block_chain(tmp_path, "input", "p1", "ina")
    with pytest.raises(PostError, match="noise_input_3.raw"):
        model.block_noise(tmp_path, "input", frequency)


def test_a_garbled_ac_run_fails(pad_run, tmp_path):
    for path in pad_run.glob("*.raw"):
        shutil.copyfile(path, tmp_path / path.name)
    raw = tmp_path / "ac_input_1.raw"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
    with pytest.raises(PostError):
        model.block_chain(tmp_path, "input", "p1", "ina")


# compression

def clipped_sine(amplitude, limit, gain=1.0, points_per_cycle=40, cycles=20):
    time = np.arange(cycles * points_per_cycle + 1) / (points_per_cycle * TONE)
    return time, np.clip(gain * amplitude * np.sin(2 * np.pi * TONE * time + 0.3), -limit, limit)


def clipper_one_db_ratio():
    """Limit over the linear peak where a hard clipper's fundamental is 1 dB down."""
    low, high = 0.1, 1.0
    for _ in range(100):
        middle = (low + high) / 2
        describing = 2 / math.pi * (math.asin(middle) + middle * math.sqrt(1 - middle ** 2))
        low, high = (middle, high) if describing < 10 ** (-1 / 20) else (low, middle)
    return (low + high) / 2


def test_fundamental_of_a_known_tone():
    # a simulator's uneven steps, 25 a cycle on average
    steps = np.random.default_rng(1).uniform(0.5, 1.5, 300)
    time = np.concatenate(([0], np.cumsum(steps))) * 12 / TONE / np.sum(steps)
    wave = 0.4 + 0.3 * np.cos(2 * np.pi * TONE * time - 1) + 0.05 * np.sin(6 * np.pi * TONE * time)
    assert compression.fundamental(time, wave, TONE, 1 / TONE, 10) == pytest.approx(0.3, rel=1e-2)

    # drawn straight between points, the tone loses sinc^2 of half a step's phase
    time = np.arange(1201) / (100 * TONE)
    wave = 0.3 * np.cos(2 * np.pi * TONE * time - 1)
    loss = np.sinc(1 / 100) ** 2
    assert compression.fundamental(time, wave, TONE, 0, 12) == pytest.approx(0.3 * loss, rel=1e-6)


def test_fundamental_outside_the_run_fails():
    time, wave = clipped_sine(0.1, 1.0, cycles=5)
    with pytest.raises(PostError, match="does not cover"):
        compression.fundamental(time, wave, TONE, 0, 10)


def test_fundamental_with_too_few_points_fails():
    time, wave = clipped_sine(0.1, 1.0, points_per_cycle=8)
    with pytest.raises(PostError, match="too few"):
        compression.fundamental(time, wave, TONE, 0, 10)


def test_hard_clipper_one_db_point_in_closed_form():
    limit, gain = 0.2, 3.0
    power = np.arange(-30, -5, 0.25)
    emf = compression.emf_for_dbm(power)
    output = [compression.fundamental(*clipped_sine(e / 2, limit, gain), TONE, 0, 20) for e in emf]
    found = compression.one_db_point(power, compression.transducer_gain_db(output, emf))
    peak = limit / clipper_one_db_ratio() / gain
    expected = 10 * math.log10((2 * peak) ** 2 / (8 * 50) / 1e-3)
    assert found == pytest.approx(expected, abs=0.02)


def test_cascaded_curves_clip_at_the_second_stage():
    inputs = np.geomspace(1e-3, 1.0, 40)
    first = compression.Curve(inputs, 4 * inputs)
    second = compression.Curve(4 * inputs, [compression.fundamental(*clipped_sine(a, 0.5), TONE, 0, 20)
                                           for a in 4 * inputs])
    loss = np.sinc(1 / 40) ** 2
    assert second(first(inputs[:5])) == pytest.approx(4 * inputs[:5] * loss, rel=1e-6)
    assert second(first(inputs[-1:]))[0] < 0.5 * 4 / math.pi * 1.0001


def test_a_curve_is_never_extrapolated():
    curve = compression.Curve([0.1, 0.2, 0.4], [1.0, 2.0, 3.0])
    with pytest.raises(PostError, match="outside"):
        curve([0.5])


def test_a_curve_needs_rising_levels():
    with pytest.raises(PostError, match="rise"):
        compression.Curve([0.2, 0.1], [1.0, 2.0])


def test_no_one_db_point_within_the_levels():
    assert compression.one_db_point([-30, -20, -10], [10.0, 9.8, 9.5]) is None


def test_one_db_point_is_interpolated():
    assert compression.one_db_point([-30, -20, -10], [10.0, 9.5, 8.5]) == pytest.approx(-15.0)


@pytest.mark.parametrize("values, pick, expected", [
    ({"low": -20.0, "high": -18.0}, min, "low"),
    ({"low": -18.0, "high": -20.0}, min, "high"),
    ({"low": 0.1, "high": 0.2}, max, "high"),
    ({"low": 0.2, "high": 0.1}, max, "low"),
])
def test_worst_end_in_either_order(values, pick, expected):
    assert model.worst(values, pick) == expected


# the staircase and the offset search, on small circuits

def test_staircase_levels_and_windows(tmp_path):
    levels = np.array([0.01, 0.05, 0.2])
    deck = "\n".join([
        "* staircase into a divider",
        *model_decks.staircase("tone", "s", "0", levels, "1"),
        "R1 s out 50",
        "R2 out 0 50",
        ".control", "set num_threads=1", model_decks.transient_line(levels.size),
        "write stair.raw v(s) v(out)", ".endc", ".end", ""])
    model_decks.run_ngspice(deck, tmp_path, "stair", ["stair.raw"], minutes=1)
    found = model.level_amplitudes(tmp_path / "stair.raw", ("v(s)", "v(out)"), levels.size)
    assert found[:, 1] / found[:, 0] == pytest.approx(np.full(levels.size, 0.5), rel=1e-6)
    loss = np.sinc(model_decks.STEP * TONE) ** 2
    assert found[:, 0] == pytest.approx(levels * loss, rel=1e-4)


def test_offset_search_on_a_known_resistance(tmp_path):
    deck = "\n".join([
        "* OUT1 behind 400 ohm to 0.9 V",
        ".subckt core vss", "R1 out1 mid 400", "V1 mid vss 0.9", ".ends",
        ".subckt top vss", "Xcore vss core", ".ends",
        "Xdut 0 top",
        "Ioffset 0 xdut.xcore.out1 dc 0",
        ".control", "set num_threads=1",
        "dc ioffset 0 1m 25u", "write offset_up.raw v(xdut.xcore.out1)",
        "dc ioffset 0 -1m -25u", "write offset_down.raw v(xdut.xcore.out1)",
        ".endc", ".end", ""])
    model_decks.run_ngspice(deck, tmp_path, "offset", ["offset_up.raw", "offset_down.raw"], minutes=1)
    nominal, currents = model.offset_currents(tmp_path, {"low": 0.9 - 0.1, "high": 0.9 + 0.13})
    assert nominal == pytest.approx(0.9)
    assert currents["low"] == pytest.approx(-0.1 / 400, rel=1e-6)
    assert currents["high"] == pytest.approx(0.13 / 400, rel=1e-6)
    with pytest.raises(PostError, match="outside the injection sweep"):
        model.offset_currents(tmp_path, {"low": 0.9 - 0.5})


# the IP's netlist and configuration

def test_cut_changes_only_the_named_nodes():
    text = model_decks.subcircuit_text(ROOT)
    cut = model_decks.cut_subcircuits(text)
    for name, cut_name, nodes in (("lna_core", "lna_core_cut", ["OUT1", "OUT1B"]),
                                  ("lna_top", "lna_top_cut", ["INA", "IN", "OUT1", "OUT1B"])):
        header, body = model_decks.subcircuit(text, name)
        cut_header, cut_body = model_decks.subcircuit(cut, cut_name)
        assert cut_header.split()[2:] == header.split()[2:] + nodes
        changed = [(old.split(), new.split()) for old, new in zip(body, cut_body) if old.split() != new.split()]
        assert len(body) == len(cut_body) and len(changed) == (1 if name == "lna_core" else 2)
    _, core = model_decks.subcircuit(cut, "lna_core_cut")
    assert next(line for line in core if line.startswith("Xbuffer")).split()[1] == "OUT1B"
    _, top = model_decks.subcircuit(cut, "lna_top_cut")
    assert next(line for line in top if line.startswith("Rlg")).split()[2] == "INA"


def test_a_dropped_element_is_seen():
    text = model_decks.subcircuit_text(ROOT)
    text = "\n".join(line for line in text.splitlines() if not line.startswith("Xbuffer"))
    with pytest.raises(PostError, match="Xbuffer"):
        model_decks.cut_subcircuits(text)


# gain settings

def test_settings_judge_levels_that_they_run():
    assert [setting.lowgain for setting in model.SETTINGS] == ["0", "VDD"]
    for setting in model.SETTINGS:
        assert list(setting.levels) == sorted(setting.levels)
        assert setting.judged in setting.levels and setting.reference == (setting.levels[0], setting.judged)
    assert len(model.LOW.levels) < len(model.HIGH.levels)


def test_figure_names_of_each_setting():
    assert model.HIGH.figure("ip1db", "dbm") == "ip1db_dbm"
    assert model.HIGH.figure("ip1db", "dbm", "low") == "ip1db_low_dbm"
    assert model.LOW.figure("ip1db", "dbm") == "ip1db_lowgain_dbm"
    assert model.LOW.figure("ip1db", "dbm", "low") == "ip1db_lowgain_low_dbm"


def test_every_model_row_names_a_figure_of_its_setting():
    """Each model bench runs one setting, named in its command, and its rows name that setting's figures."""
    config = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())
    benches = {bench["name"]: bench["command"] for bench in config["bench"]
               if bench.get("command", "").startswith("python3 -m anthem_reuse.model ")}
    assert set(benches) == {"model", "model_lowgain"}
    quantities = (("ip1db", "dbm"), ("s21_error", "db"), ("compression_error", "db"), ("compression_transistors", "db"))
    rows = model.spec_rows(ROOT / "signoff" / "lna.toml", ROOT)
    for bench, line in benches.items():
        setting = next(setting for setting in model.SETTINGS if line.endswith(f"--setting {setting.name}"))
        made = {setting.figure(quantity, unit) for quantity, unit in quantities}
        figures = {row["figure"].split(".", 1)[1] for _, row in rows if row.get("figure", "").startswith(bench + ".")}
        assert figures and figures <= made, bench


def test_a_moved_operating_point_fails():
    model.same_operating_point((0.9, -8e-3), (0.9 + 0.2e-3, -8.001e-3), model.LOW)
    with pytest.raises(PostError, match="moves the operating point"):
        model.same_operating_point((0.9, -8e-3), (0.905, -8e-3), model.LOW)
    with pytest.raises(PostError, match="moves the operating point"):
        model.same_operating_point((0.9, -8e-3), (0.9, -8.1e-3), model.LOW)


@pytest.fixture
def corner(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return model_decks.Corner("tt", 1.8, header, netlist)


def ports_of(deck):
    """Node of every port of the IP's instance, by the port names of its subcircuit."""
    line = next(line for line in deck.splitlines() if line.startswith("Xdut"))
    words = line.split()
    header, _ = model_decks.subcircuit(model_decks.cut_subcircuits(model_decks.subcircuit_text(ROOT))
                                       + model_decks.subcircuit_text(ROOT), words[-1])
    names = header.split()[2:]
    assert len(names) == len(words) - 2
    return dict(zip(names, words[1:-1]))


@pytest.mark.parametrize("setting", model.SETTINGS, ids=lambda setting: setting.name)
def test_every_deck_ties_lowgain_to_its_setting(corner, setting):
    currents = {"low": -1e-4, "high": 1e-4}
    decks = [
        model_decks.blocks_deck(corner, ROOT, setting.lowgain),
        model_decks.whole_deck(corner, ROOT, setting.lowgain),
        model_decks.compression_deck(corner, ROOT, currents, {"reference": setting.reference}, setting.lowgain),
        model_decks.stack_deck(corner, ROOT, setting.lowgain, [0.01, 0.1], 55 + 40j, currents),
        model_decks.buffer_deck(corner, ROOT, setting.lowgain, [0.01, 0.1], 20 - 5j, 0.9),
    ]
    for deck in decks:
        assert ports_of(deck)["LOWGAIN"] == setting.lowgain


def test_the_stack_deck_drives_in_and_loads_out1_with_the_buffer(corner):
    deck = model_decks.stack_deck(corner, ROOT, "0", [0.01, 0.1], 55 + 40j, {"low": -1e-4, "high": 1e-4})
    ports = ports_of(deck)
    assert ports["OUT1"] == ports["OUT1B"] == "out1"
    assert ports["IN"] == "in" and ports["INA"] == ports["RFIN"] == "0"
    assert "Cblock source_x in 1e-06" in deck
    assert "Ioffset 0 out1 dc {offset_current}" in deck
    assert deck.count("write stack_") == 2


def test_only_the_first_setting_sweeps_the_offset(corner):
    assert model_decks.whole_deck(corner, ROOT, "0").count("dc ioffset") == 2
    assert "dc ioffset" not in model_decks.whole_deck(corner, ROOT, "VDD", offset_sweep=False)


def test_the_window_is_the_specifications_stack_offset():
    window = model.offset_window(ROOT / "signoff" / "lna.toml", ROOT)
    assert window == {"low": pytest.approx(-0.15), "high": pytest.approx(0.15)}


OFFSET_ROW = """[[spec]]
name = "stack_offset"
figure = "mismatch.stack_offset_mv"
min = {low}
max = {high}
unit = "mV"
statistic = "{statistic}"
samples = 30
"""

# a row of the same figure under another name, which must not be taken
OTHER_ROW = """[[spec]]
name = "replica_offset"
figure = "mismatch.stack_offset_mv"
min = -50
max = 50
statistic = "3sigma"
"""


def made_up(root, limits, configuration='include = "signoff/made.limits.toml"\n'):
    (root / "signoff").mkdir(exist_ok=True)
    (root / "signoff" / "made.limits.toml").write_text(limits)
    config = root / "signoff" / "made.toml"
    config.write_text(configuration)
    return config


def test_a_made_up_window_is_read_by_name_and_figure(tmp_path):
    config = made_up(tmp_path, OTHER_ROW + OFFSET_ROW.format(low=-120, high=140, statistic="3sigma"))
    assert model.offset_window(config, tmp_path) == {"low": pytest.approx(-0.12), "high": pytest.approx(0.14)}

    # a list of includes, one of them holding the row
    (tmp_path / "signoff" / "other.limits.toml").write_text(OTHER_ROW)
    config.write_text('include = ["signoff/other.limits.toml", "signoff/made.limits.toml"]\n')
    assert model.offset_window(config, tmp_path) == {"low": pytest.approx(-0.12), "high": pytest.approx(0.14)}


@pytest.mark.parametrize("limits, message", [
    ("", "expected one row stack_offset in it or its includes, found 0"),
    (OTHER_ROW, "found 0"),
    (2 * OFFSET_ROW.format(low=-150, high=150, statistic="3sigma"), "found 2"),
    (OFFSET_ROW.format(low=-150, high=150, statistic="3sigma").replace("mismatch.stack_offset_mv",
                                                                       "mismatch.replica_offset_mv"),
     "must hold mismatch.stack_offset_mv as 3sigma"),
    (OFFSET_ROW.format(low=-150, high=150, statistic="sigma"), "as 3sigma"),
    (OFFSET_ROW.format(low=-150, high=150, statistic="3sigma").replace("max = 150\n", ""), "numeric min and max"),
    (OFFSET_ROW.format(low='"-150"', high=150, statistic="3sigma"), "numeric min and max"),
    (OFFSET_ROW.format(low="true", high=150, statistic="3sigma"), "numeric min and max"),
    (OFFSET_ROW.format(low=10, high=150, statistic="3sigma"), "below and above zero"),
    (OFFSET_ROW.format(low=-150, high=-10, statistic="3sigma"), "below and above zero"),
    ("[[spec]\nname = 1", "made.limits.toml"),
])
def test_a_bad_stack_offset_row_fails(tmp_path, limits, message):
    config = made_up(tmp_path, limits)
    with pytest.raises(PostError, match=message):
        model.offset_window(config, tmp_path)


@pytest.mark.parametrize("configuration, message", [
    ('include = "signoff/gone.limits.toml"\n', "gone.limits.toml: missing"),
    ("", "found 0"),
    ("include = 3\n", "include must name files"),
    ('include = "signoff/made.toml"\n', "includes itself"),
])
def test_a_bad_include_fails(tmp_path, configuration, message):
    config = made_up(tmp_path, OFFSET_ROW.format(low=-150, high=150, statistic="3sigma"), configuration)
    with pytest.raises(PostError, match=message):
        model.offset_window(config, tmp_path)


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(PostError, match="missing"):
        model.offset_window(tmp_path / "lna.toml", tmp_path)


def test_not_run_by_signoff_fails(monkeypatch):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(PostError, match="not run by signoff"):
        model_decks.Corner.from_environment()


def test_a_failing_deck_fails(tmp_path):
    with pytest.raises(PostError, match="ngspice failed|wrote no"):
        model_decks.run_ngspice("* broken\nR1 a\n.end\n", tmp_path, "broken", ["x.raw"], minutes=1)
