import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from anthem_reuse import sparam
from anthem_reuse.report import PostError

Z0 = 50.0
BAND = (3.1e9, 4.9e9)
STABILITY_BAND = (0.1e9, 10e9)


# closed-form two-ports: shunt admittance at each port, one between them, and a VCCS
def constant(value):
    return lambda omega: np.full_like(omega, value, dtype=complex)


PAD_RATIO = 10 ** (6 / 20)
PAD_SHUNT = 50 * (PAD_RATIO + 1) / (PAD_RATIO - 1)
PAD_SERIES = 50 * (PAD_RATIO ** 2 - 1) / (2 * PAD_RATIO)

DUTS = {
    "dut_pad_6db.cir": (constant(1 / PAD_SHUNT), constant(1 / PAD_SHUNT), constant(1 / PAD_SERIES), 0.0),
    "dut_series_50.cir": (constant(0), constant(0), constant(1 / 50), 0.0),
    "dut_rc_delay.cir": (constant(0), lambda omega: 1j * omega * 2e-12, constant(1 / 50), 0.0),
    "dut_loss_rising.cir": (constant(0), constant(1 / 300), lambda omega: 1 / 100 + 1 / (1j * omega * 2e-9), 0.0),
    "dut_loss_falling.cir": (constant(0), constant(1 / 300), lambda omega: 1 / 100 + 1j * omega * 0.5e-12, 0.0),
    "dut_vccs_feedback.cir": (constant(1 / 100), constant(1 / 150),
                              lambda omega: 1 / 2000 + 1j * omega * 50e-15, 40e-3),
    "dut_series_resonance.cir": (constant(0), constant(0),
                                 lambda omega: 1 / (10 + 1j * omega * 5e-9 + 1 / (1j * omega * 316.6e-15)), 0.0),
}


def analytic_s(dut, frequency):
    shunt_1, shunt_2, bridge, gm = DUTS[dut]
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    y = np.zeros((omega.size, 2, 2), dtype=complex)
    y[:, 0, 0] = shunt_1(omega) + bridge(omega)
    y[:, 0, 1] = -bridge(omega)
    y[:, 1, 0] = -bridge(omega) + gm
    y[:, 1, 1] = shunt_2(omega) + bridge(omega)
    identity = np.eye(2)
    return np.array([(identity - Z0 * matrix) @ np.linalg.inv(identity + Z0 * matrix) for matrix in y])


def analytic_curves(dut, frequency):
    s = analytic_s(dut, frequency)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    coupling = np.abs(s12 * s21)

    # group delay from the closed form, by a small centred step
    step = 1e-6 * np.asarray(frequency)
    upper = analytic_s(dut, frequency + step)[:, 1, 0]
    lower = analytic_s(dut, frequency - step)[:, 1, 0]
    delay = -np.imag((upper - lower) / (2 * 2 * np.pi * step) / s21)

    curves = {
        "s21_min_db": 20 * np.log10(np.abs(s21)),
        "s11_max_db": 20 * np.log10(np.abs(s11)),
        "s22_max_db": 20 * np.log10(np.abs(s22)),
        "k_min": (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * coupling),
        "mu_min": (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + coupling),
        "mu_prime_min": (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + coupling),
        "gd_dev_ps": delay * 1e12,
    }
    # a passive network at 290 K: F is the inverse of the available gain
    if DUTS[dut][3] == 0:
        curves["nf_max_db"] = 10 * np.log10((1 - np.abs(s22) ** 2) / np.abs(s21) ** 2)
    return curves


def in_band(frequency, band):
    return (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))


def load(directory):
    network = sparam.read_network(directory)
    noise_frequency, nf_db = sparam.read_noise_figure(directory)
    return network, noise_frequency, nf_db


# known answers

def test_matched_pad_reads_its_loss(sparam_run):
    network, noise_frequency, nf_db = load(sparam_run("dut_pad_6db.cir"))
    figures = sparam.figures(network, noise_frequency, nf_db)

    assert np.allclose(nf_db, 6.0, atol=0.05)
    assert figures["nf_max_db"] == pytest.approx(6.0, abs=0.05)
    assert figures["s21_min_db"] == pytest.approx(-6.0, abs=0.01)
    assert figures["s21_4g_db"] == pytest.approx(-6.0, abs=0.01)
    assert figures["nf_max_db"] == pytest.approx(-figures["s21_min_db"], abs=0.05)
    assert figures["s11_max_db"] < -40
    assert figures["s22_max_db"] < -40


def test_series_resistor_known_answer(sparam_run):
    network, noise_frequency, nf_db = load(sparam_run("dut_series_50.cir"))
    figures = sparam.figures(network, noise_frequency, nf_db)

    assert np.allclose(network.s[:, 1, 0], 2 / 3, atol=1e-6)
    assert np.allclose(network.s[:, 0, 1], 2 / 3, atol=1e-6)
    assert np.allclose(network.s[:, 0, 0], 1 / 3, atol=1e-6)
    assert np.allclose(network.s[:, 1, 1], 1 / 3, atol=1e-6)
    assert figures["s21_min_db"] == pytest.approx(20 * np.log10(2 / 3), abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(1 / 3), abs=1e-4)
    assert figures["nf_max_db"] == pytest.approx(10 * np.log10(2), abs=0.01)
    assert figures["k_min"] == pytest.approx(1.0, abs=1e-6)
    assert figures["gd_dev_ps"] == pytest.approx(0.0, abs=1e-6)


def test_rc_group_delay_on_a_log_grid(sparam_run):
    network = sparam.read_network(sparam_run("dut_rc_delay.cir", sweep="dec 100 0.1g 10g"))
    frequency = network.f
    assert not np.allclose(np.diff(frequency), np.diff(frequency)[0])

    # S21 = 2 / (2 + R/Z0 + jwC(R + Z0)), one real pole
    tau = 2e-12 * (50 + Z0) / (2 + 50 / Z0)
    omega = 2 * np.pi * frequency
    expected = tau / (1 + (omega * tau) ** 2)
    band = in_band(frequency, BAND)
    delay = sparam.group_delay(network)
    assert np.allclose(delay[band], expected[band], rtol=5e-3, atol=0)

    edges = 2 * np.pi * np.array(BAND)
    curve = np.concatenate((tau / (1 + (edges * tau) ** 2), expected[band]))
    deviation_ps = np.ptp(curve) / 2 * 1e12
    noise_frequency, nf_db = sparam.read_noise_figure(sparam_run("dut_rc_delay.cir", sweep="dec 100 0.1g 10g"))
    figures = sparam.figures(network, noise_frequency, nf_db)
    assert deviation_ps > 3
    assert figures["gd_dev_ps"] == pytest.approx(deviation_ps, rel=0.01)


def test_ports_swapped(sparam_run):
    direct = sparam.read_network(sparam_run("dut_vccs_feedback.cir"))
    swapped = sparam.read_network(sparam_run("dut_vccs_feedback.cir", swapped=True))
    k_direct, mu_direct, mu_prime_direct = sparam.stability(direct)
    k_swapped, mu_swapped, mu_prime_swapped = sparam.stability(swapped)

    assert np.max(np.abs(mu_direct - mu_prime_direct)) > 0.05
    assert np.allclose(swapped.s[:, 1, 0], direct.s[:, 0, 1], rtol=1e-9, atol=0)
    assert np.allclose(k_swapped, k_direct, rtol=1e-9, atol=0)
    assert np.allclose(mu_swapped, mu_prime_direct, rtol=1e-9, atol=0)
    assert np.allclose(mu_prime_swapped, mu_direct, rtol=1e-9, atol=0)

    noise = sparam.read_noise_figure(sparam_run("dut_vccs_feedback.cir"))
    figures_direct = sparam.figures(direct, *noise)
    figures_swapped = sparam.figures(swapped, *noise)
    assert figures_swapped["k_min"] == pytest.approx(figures_direct["k_min"], rel=1e-9)
    assert figures_swapped["mu_min"] == pytest.approx(figures_direct["mu_prime_min"], rel=1e-9)
    assert figures_swapped["mu_prime_min"] == pytest.approx(figures_direct["mu_min"], rel=1e-9)
    assert figures_swapped["mu_min"] != pytest.approx(figures_direct["mu_min"], rel=1e-3)


# worst over a band, with the worst point at either end
WORST_CASES = [
    ("s21_min_db", "dut_loss_rising.cir", "last"),
    ("s21_min_db", "dut_loss_falling.cir", "first"),
    ("s11_max_db", "dut_loss_rising.cir", "last"),
    ("s11_max_db", "dut_loss_falling.cir", "first"),
    ("s22_max_db", "dut_loss_rising.cir", "last"),
    ("s22_max_db", "dut_loss_falling.cir", "first"),
    ("nf_max_db", "dut_loss_rising.cir", "last"),
    ("nf_max_db", "dut_loss_falling.cir", "first"),
    ("k_min", "dut_loss_rising.cir", "first"),
    ("k_min", "dut_loss_falling.cir", "last"),
    ("mu_min", "dut_loss_rising.cir", "first"),
    ("mu_min", "dut_vccs_feedback.cir", "last"),
    ("mu_prime_min", "dut_loss_rising.cir", "first"),
    ("mu_prime_min", "dut_vccs_feedback.cir", "last"),
    ("gd_dev_ps", "dut_loss_rising.cir", "first"),
    ("gd_dev_ps", "dut_loss_falling.cir", "last"),
]
TOLERANCE = {"s21_min_db": 1e-3, "s11_max_db": 1e-3, "s22_max_db": 1e-3, "nf_max_db": 5e-3,
             "k_min": 1e-4, "mu_min": 1e-4, "mu_prime_min": 1e-4}


def test_worst_cases_cover_both_ends():
    for figure in {case[0] for case in WORST_CASES}:
        assert {end for name, _, end in WORST_CASES if name == figure} == {"first", "last"}, figure


@pytest.mark.parametrize("figure, dut, end", WORST_CASES)
def test_worst_over_band(sparam_run, figure, dut, end):
    directory = sparam_run(dut)
    figures = sparam.figures(*load(directory))
    frequency = sparam.read_network(directory).f
    band = STABILITY_BAND if figure in ("k_min", "mu_min", "mu_prime_min") else BAND
    curve = analytic_curves(dut, frequency)[figure][in_band(frequency, band)]

    # gd_dev is judged by where the greatest delay sits, the others by the worst value
    if figure.endswith("_min") or figure == "s21_min_db":
        worst_index = np.argmin(curve)
    else:
        worst_index = np.argmax(curve)
    assert worst_index == (0 if end == "first" else curve.size - 1)
    assert abs(curve[0] - curve[-1]) > 0.02 * max(abs(curve[0]), abs(curve[-1]), 1.0)

    if figure == "gd_dev_ps":
        assert figures[figure] == pytest.approx(np.ptp(curve) / 2, rel=0.02)
    else:
        assert figures[figure] == pytest.approx(curve[worst_index], abs=TOLERANCE[figure])


def test_s21_at_4_ghz_interpolates(sparam_run):
    network = sparam.read_network(sparam_run("dut_loss_rising.cir", sweep="lin 25 0.1g 10.1g"))
    assert not np.any(np.isclose(network.f, 4e9))
    figures = sparam.figures(network, network.f, np.zeros(network.f.size))
    expected = 20 * np.log10(np.abs(analytic_s("dut_loss_rising.cir", [4e9])[0, 1, 0]))
    assert figures["s21_4g_db"] == pytest.approx(expected, abs=0.01)


# records below the band and the flatness in it

def analytic_s21_db(dut, frequency):
    return 20 * np.log10(np.abs(analytic_s(dut, frequency)[:, 1, 0]))


@pytest.mark.parametrize("sweep", [None, "dec 100 0.1g 10g"])
def test_s21_below_the_band_and_flatness(sparam_run, sweep):
    dut = "dut_series_resonance.cir"
    network, noise_frequency, nf_db = load(sparam_run(dut, sweep=sweep))
    figures = sparam.figures(network, noise_frequency, nf_db)

    low, high = analytic_s21_db(dut, [1.2e9, 2.4e9])
    assert high - low > 5
    assert figures["s21_1g2_db"] == pytest.approx(low, abs=0.01)
    assert figures["s21_2g4_db"] == pytest.approx(high, abs=0.01)

    # S21 peaks near 4 GHz, so the flatness is more than the edges' difference
    band = analytic_s21_db(dut, np.linspace(*BAND, 20001))
    flatness = np.ptp(band)
    assert flatness > abs(band[0] - band[-1]) + 0.5
    assert figures["s21_flatness_db"] == pytest.approx(flatness, abs=0.01)


@pytest.mark.parametrize("grid", [np.linspace(1.3e9, 10e9, 88), np.linspace(0.1e9, 1.1e9, 11)])
def test_a_point_off_the_grid_fails(grid):
    with pytest.raises(PostError, match="S21 at 1.2 GHz: grid .* does not reach 1.2e\\+09 Hz"):
        sparam.value_at(grid, np.zeros(grid.size), 1.2e9, "S21 at 1.2 GHz")


def test_grid_short_of_1_2_ghz_fails():
    network = synthetic(np.linspace(1.5e9, 10e9, 86))
    with pytest.raises(PostError, match="S21 at 1.2 GHz"):
        sparam.figures(network, network.f, np.zeros(network.f.size))


def test_grid_short_of_1_2_ghz_fails_through_the_cli(sparam_run, cli):
    directory = sparam_run("dut_series_resonance.cir", sweep="lin 86 1.5g 10g")
    result = cli("anthem_reuse.sparam", directory)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "S21 at 1.2 GHz" in result.stderr and "does not reach" in result.stderr


# grids and bands

def synthetic(frequency):
    frequency = np.asarray(frequency, dtype=float)
    return sparam.network_from(frequency, analytic_s("dut_loss_rising.cir", frequency))


def test_band_not_covered_fails():
    network = synthetic(np.linspace(3.5e9, 10e9, 66))
    with pytest.raises(PostError, match="does not cover"):
        sparam.figures(network, network.f, np.zeros(network.f.size))


def test_stability_band_not_covered_fails():
    network = synthetic(np.linspace(1e9, 10e9, 91))
    with pytest.raises(PostError, match="does not cover"):
        sparam.figures(network, network.f, np.zeros(network.f.size))


def test_noise_band_too_sparse_fails():
    network = synthetic(np.linspace(0.1e9, 10e9, 100))
    noise_frequency = np.array([1e9, 3e9, 4e9, 4.5e9, 6e9])
    with pytest.raises(PostError, match="fewer than 3"):
        sparam.figures(network, noise_frequency, np.zeros(noise_frequency.size))


def test_sparse_band_fails_through_the_cli(sparam_run, cli):
    directory = sparam_run("dut_loss_rising.cir", sweep="lin 11 0.1g 10.1g")
    result = cli("anthem_reuse.sparam", directory)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "fewer than 3" in result.stderr


def test_different_port_grids_fail(sparam_run, tmp_path):
    shutil.copy(sparam_run("dut_series_50.cir") / "sp_port1.raw", tmp_path)
    shutil.copy(sparam_run("dut_rc_delay.cir", sweep="dec 100 0.1g 10g") / "sp_port2.raw", tmp_path)
    with pytest.raises(PostError, match="different frequency grids"):
        sparam.read_network(tmp_path)


def test_missing_noise_file_fails_through_the_cli(sparam_run, tmp_path, cli):
    for name in ("sp_port1.raw", "sp_port2.raw"):
        shutil.copy(sparam_run("dut_series_50.cir") / name, tmp_path)
    result = cli("anthem_reuse.sparam", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sp_noise.raw" in result.stderr and "not found" in result.stderr


# the post as signoff runs it

def test_cli_prints_figures_and_writes_touchstone(sparam_run, tmp_path, cli, figures_of):
    for name in ("sp_port1.raw", "sp_port2.raw", "sp_noise.raw"):
        shutil.copy(sparam_run("dut_vccs_feedback.cir") / name, tmp_path)
    result = cli("anthem_reuse.sparam", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures_of(result.stdout)

    assert list(printed) == ["s21_min_db", "s21_max_db", "s21_4g_db", "s21_1g2_db", "s21_2g4_db", "s21_flatness_db",
                             "s11_max_db", "s22_max_db", "nf_max_db", "k_min", "mu_min", "mu_prime_min",
                             "gd_dev_ps"]
    expected = sparam.figures(*load(tmp_path))
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, rel=1e-12, abs=1e-12)

    written = skrf.Network(str(tmp_path / "sparam.s2p"))
    assert np.allclose(written.f, sparam.read_network(tmp_path).f)
    assert np.allclose(written.s, sparam.read_network(tmp_path).s, rtol=1e-9, atol=1e-12)
    assert np.allclose(written.z0, 50)


def test_step_to_the_high_setting(sparam_run, tmp_path, cli, figures_of):
    for name in ("sp_port1.raw", "sp_port2.raw", "sp_noise.raw"):
        shutil.copy(sparam_run("dut_pad_6db.cir") / name, tmp_path)
    shutil.copy(sparam_run("dut_series_50.cir") / "sp_port1.raw", tmp_path / "sp_high_port1.raw")
    result = cli("anthem_reuse.sparam", "--step", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures_of(result.stdout)
    # a 50 ohm series resistor between 50 ohm ports passes 2/3, the pad loses 6 dB
    assert printed["s21_high_4g_db"] == pytest.approx(20 * np.log10(2 / 3), abs=1e-6)
    assert printed["step_4g_db"] == pytest.approx(6 + 20 * np.log10(2 / 3), abs=1e-6)


def test_step_without_the_high_setting_fails(sparam_run, tmp_path, cli):
    for name in ("sp_port1.raw", "sp_port2.raw", "sp_noise.raw"):
        shutil.copy(sparam_run("dut_pad_6db.cir") / name, tmp_path)
    result = cli("anthem_reuse.sparam", "--step", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sp_high_port1.raw" in result.stderr


def bench_sweep():
    deck = Path(__file__).resolve().parents[1] / "benches" / "sparam.sp"
    sweeps = {line.split(None, 1)[1].strip() for line in deck.read_text().splitlines() if line.startswith("ac ")}
    assert len(sweeps) == 1, f"{deck}: the two port runs sweep {sorted(sweeps)}"
    return sweeps.pop()


def test_touchstone_of_the_bench_grid_holds_the_band_edges(sparam_run, tmp_path, cli):
    for name in ("sp_port1.raw", "sp_port2.raw", "sp_noise.raw"):
        shutil.copy(sparam_run("dut_vccs_feedback.cir", sweep=bench_sweep()) / name, tmp_path)
    result = cli("anthem_reuse.sparam", tmp_path)
    assert result.returncode == 0, result.stderr

    lines = (tmp_path / "sparam.s2p").read_text().splitlines()
    assert [line.split()[:2] for line in lines if line.startswith("#")] == [["#", "Hz"]]
    frequency = [float(line.split()[0]) for line in lines if line.strip() and line[0] not in "!#"]
    assert 3.1e9 in frequency and 4.9e9 in frequency
    assert frequency[0] <= STABILITY_BAND[0] and frequency[-1] >= STABILITY_BAND[1]


def test_ascii_raw_files_give_the_same_figures(sparam_run):
    binary = sparam.figures(*load(sparam_run("dut_vccs_feedback.cir")))
    ascii = sparam.figures(*load(sparam_run("dut_vccs_feedback.cir", ascii=True)))
    assert (sparam_run("dut_vccs_feedback.cir", ascii=True) / "sp_port1.raw").read_bytes().count(b"Values:") == 1
    for name, value in binary.items():
        assert ascii[name] == pytest.approx(value, rel=1e-9, abs=1e-9)
