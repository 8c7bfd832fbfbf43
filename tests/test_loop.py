import shutil

import numpy as np
import pytest
from scipy.optimize import brentq

from anthem_reuse import loop
from anthem_reuse.report import PostError


# closed forms of the test loops, with the decks' element values
def low_pass(s, resistance, capacitance):
    return 1 / (1 + s * resistance * capacitance)


def high_pass(s, resistance, capacitance):
    return s * resistance * capacitance / (1 + s * resistance * capacitance)


def divider(s, driver, load, load_capacitance):
    load_impedance = load / (1 + s * load * load_capacitance)
    return load_impedance / (driver + load_impedance)


LOOPS = {
    "loop_three_pole.sp": lambda s: 1000 * low_pass(s, 1e3, 1.5915e-9) * low_pass(s, 1e3, 1.5915e-12)
    * divider(s, 200, 800, 2e-12),
    "loop_below_unity.sp": lambda s: 0.6 * low_pass(s, 1e3, 1.5915e-9) * low_pass(s, 1e3, 1.5915e-12)
    * divider(s, 200, 800, 2e-12),
    "loop_low_crossing.sp": lambda s: 30 * high_pass(s, 1e3, 15.915e-12) * high_pass(s, 1e3, 159.15e-12)
    * low_pass(s, 1e3, 3.183e-12) * divider(s, 200, 800, 1e-12),
    "loop_high_crossing.sp": lambda s: 30 * high_pass(s, 1e3, 159.15e-12) * low_pass(s, 1e3, 31.83e-12)
    * low_pass(s, 1e3, 3.183e-12) * divider(s, 200, 800, 1e-12),
}
PROBES = {"loop_low_crossing.sp": ("gn", "vloop")}


def analytic(deck, frequency):
    return LOOPS[deck](2j * np.pi * np.asarray(frequency, dtype=float))


def analytic_margins(deck):
    """Phase margin at each unity crossing from 10 kHz to 20 GHz, found by root search."""
    gain = LOOPS[deck]
    log_frequency = np.linspace(4, np.log10(2e10), 4001)
    magnitude = np.abs(gain(2j * np.pi * 10 ** log_frequency))
    margins = []
    for k in np.nonzero((magnitude[1:] >= 1) != (magnitude[:-1] >= 1))[0]:
        crossing = brentq(lambda x: abs(gain(2j * np.pi * 10 ** x)) - 1, log_frequency[k], log_frequency[k + 1])
        margins.append(180 - abs(np.angle(gain(2j * np.pi * 10 ** crossing), deg=True)))
    return margins


def measured(loop_run, deck):
    node, source = PROBES.get(deck, ("load", "vtian"))
    return loop.read_loop_gain(loop_run(deck), node=node, source=source)


@pytest.mark.parametrize("deck", sorted(LOOPS))
def test_loop_gain_matches_closed_form(loop_run, deck):
    frequency, gain = measured(loop_run, deck)
    assert frequency[0] == pytest.approx(1e4) and frequency[-1] == pytest.approx(2e10)
    assert np.allclose(gain, analytic(deck, frequency), rtol=1e-3, atol=0)


def test_three_pole_phase_margin(loop_run):
    frequency, gain = measured(loop_run, "loop_three_pole.sp")
    expected = analytic_margins("loop_three_pole.sp")
    figures = loop.margins(frequency, gain)

    assert len(expected) == 1 and 30 < expected[0] < 70
    assert figures["crossings"] == 1
    assert figures["pm_deg"] == pytest.approx(expected[0], abs=1.0)
    assert figures["loop_gain_peak_db"] == pytest.approx(20 * np.log10(800), abs=0.05)


@pytest.mark.parametrize("deck, lesser", [("loop_low_crossing.sp", 0), ("loop_high_crossing.sp", 1)])
def test_two_crossings_give_the_lesser_margin(loop_run, deck, lesser):
    frequency, gain = measured(loop_run, deck)
    expected = analytic_margins(deck)
    figures = loop.margins(frequency, gain)

    assert len(expected) == 2
    assert expected[lesser] < expected[1 - lesser] - 5
    assert figures["crossings"] == 2
    assert figures["pm_deg"] == pytest.approx(expected[lesser], abs=1.0)

    crossings = loop.unity_crossings(frequency, gain)
    for (_, phase), margin in zip(crossings, expected):
        assert 180 - abs(phase) == pytest.approx(margin, abs=1.0)


def test_loop_below_unity_reads_180(loop_run):
    frequency, gain = measured(loop_run, "loop_below_unity.sp")
    figures = loop.margins(frequency, gain)
    assert analytic_margins("loop_below_unity.sp") == []
    assert figures == {"pm_deg": 180.0, "loop_gain_peak_db": pytest.approx(20 * np.log10(0.48), abs=0.05),
                       "crossings": 0}


def test_cli_with_probe_names(loop_run, cli, figures_of):
    directory = loop_run("loop_low_crossing.sp")
    result = cli("anthem_reuse.loop", directory, "--node", "gn", "--source", "vloop")
    assert result.returncode == 0, result.stderr
    printed = figures_of(result.stdout)
    assert list(printed) == ["pm_deg", "loop_gain_peak_db", "crossings"]
    assert printed["pm_deg"] == pytest.approx(min(analytic_margins("loop_low_crossing.sp")), abs=1.0)
    assert printed["crossings"] == 2
    assert result.stdout.splitlines()[2] == "crossings = 2"


def test_cli_finds_the_only_probe_vectors(loop_run, cli, figures_of):
    directory = loop_run("loop_low_crossing.sp")
    result = cli("anthem_reuse.loop", directory)
    assert result.returncode == 0, result.stderr
    frequency, gain = loop.read_loop_gain(directory, node="gn", source="vloop")
    assert figures_of(result.stdout) == pytest.approx(loop.margins(frequency, gain), rel=1e-12)


def test_cli_fails_on_a_missing_vector(loop_run, cli):
    result = cli("anthem_reuse.loop", loop_run("loop_low_crossing.sp"), "--node", "load")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "tian_v.raw" in result.stderr and "v(load)" in result.stderr


def test_several_node_voltages_need_the_option(ngspice, tmp_path):
    replacements = [(f"write {name}.raw v(gn) i(vloop)", f"write {name}.raw v(gn) v(drv) i(vloop)")
                    for name in ("tian_v", "tian_i")]
    directory = ngspice("loop_low_crossing.sp", tmp_path, ["tian_v.raw", "tian_i.raw"], replacements=replacements)
    with pytest.raises(PostError, match="give --node"):
        loop.read_loop_gain(directory)
    frequency, gain = loop.read_loop_gain(directory, node="gn")
    assert np.allclose(gain, analytic("loop_low_crossing.sp", frequency), rtol=1e-3, atol=0)


def test_missing_run_fails(loop_run, tmp_path):
    shutil.copy(loop_run("loop_three_pole.sp") / "tian_v.raw", tmp_path)
    with pytest.raises(PostError, match="tian_i.raw"):
        loop.read_loop_gain(tmp_path)


# crossing arithmetic on made-up loop gains

def test_crossing_is_interpolated_in_log_frequency():
    frequency = np.logspace(4, 10, 7)
    gain = 1e3 / (1j * frequency / 1e3)
    crossings = loop.unity_crossings(frequency, gain)
    assert len(crossings) == 1
    assert crossings[0][0] == pytest.approx(1e6, rel=1e-9)
    assert crossings[0][1] == pytest.approx(-90)


def test_phase_is_wrapped_across_180():
    assert loop.wrap_degrees(180) == 180
    assert loop.wrap_degrees(-180) == 180
    assert loop.wrap_degrees(190) == pytest.approx(-170)
    frequency = np.array([1e6, 2e6])
    gain = np.array([2 * np.exp(1j * np.radians(175)), 0.5 * np.exp(-1j * np.radians(175))])
    (_, phase), = loop.unity_crossings(frequency, gain)
    assert abs(phase) == pytest.approx(180, abs=5.1)
    assert loop.margins(frequency, gain)["pm_deg"] < 5.1


def test_gain_above_unity_over_the_whole_sweep_fails():
    frequency = np.logspace(4, 10, 61)
    with pytest.raises(PostError, match="stays at or above 1"):
        loop.margins(frequency, np.full(frequency.size, 10 + 0j))
