"""S-parameters, noise figure, stability and group delay from the sparam bench's raw files.

The bench drives each port in turn through 50 ohm from a 1 V EMF
(Vsk sk 0 dc 0 ac 1, Rk sk pk 50 noisy=0) and saves frequency, v(p1) and v(p2)
into sp_port1.raw and sp_port2.raw. Its noise run (noise v(p2) vs1) goes into
sp_noise.raw with frequency and inoise_spectrum.
"""

import argparse
import os
from pathlib import Path

import numpy as np
import skrf

from .rawfile import read_raw
from .report import PostError, run_post

Z0 = 50.0
T0 = 290.0
BOLTZMANN = 1.380649e-23

BAND = (3.1e9, 4.9e9)
STABILITY_BAND = (0.1e9, 10e9)
# printed as a record where the sweep reaches it, since the netlist lacks gate resistance and route
# inductance up there
WIDE_STABILITY_BAND = (0.1e9, 20e9)
CENTRE = 4e9

PORT_FILES = ("sp_port1.raw", "sp_port2.raw")
NOISE_FILE = "sp_noise.raw"
# the other gain setting, driven from port 1 only, for the step between the settings
OTHER_SETTING_FILE = "sp_high_port1.raw"
TOUCHSTONE = "sparam.s2p"


def port_voltages(path):
    plot = read_raw(path).plot("frequency", "v(p1)", "v(p2)")
    frequency = plot.real_vector("frequency")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise PostError(f"{path}: frequency grid is not positive and rising")
    return frequency, plot.vector("v(p1)"), plot.vector("v(p2)")


def same_grid(first, second):
    return first.shape == second.shape and np.allclose(first, second, rtol=1e-9, atol=0)


def read_network(directory):
    """Two-port S-parameters (50 ohm) from the two AC runs in directory."""
    directory = Path(directory)
    frequency, v1_drive1, v2_drive1 = port_voltages(directory / PORT_FILES[0])
    frequency_2, v1_drive2, v2_drive2 = port_voltages(directory / PORT_FILES[1])
    if not same_grid(frequency, frequency_2):
        raise PostError(f"{directory}: {PORT_FILES[0]} and {PORT_FILES[1]} have different frequency grids")

    # a 1 V EMF behind 50 ohm: the incident wave at the driven port is 1/2
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * v1_drive1 - 1
    s[:, 1, 0] = 2 * v2_drive1
    s[:, 0, 1] = 2 * v1_drive2
    s[:, 1, 1] = 2 * v2_drive2 - 1
    return network_from(frequency, s)


def network_from(frequency, s):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0)


def read_noise_figure(directory):
    """Frequency and noise figure (dB) from the .noise run, both port resistors noiseless."""
    path = Path(directory) / NOISE_FILE
    plot = read_raw(path).plot("frequency", "inoise_spectrum")
    frequency = plot.real_vector("frequency")
    inoise = plot.real_vector("inoise_spectrum")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise PostError(f"{path}: frequency grid is not positive and rising")
    return frequency, noise_figure_db(inoise)


def noise_figure_db(inoise):
    return 10 * np.log10(1 + np.abs(inoise) ** 2 / (4 * BOLTZMANN * T0 * Z0))


def stability(network):
    """Rollett K, Edwards-Sinsky mu (load side) and mu-prime (source side)."""
    s11 = network.s[:, 0, 0]
    s12 = network.s[:, 0, 1]
    s21 = network.s[:, 1, 0]
    s22 = network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    coupling = np.abs(s12 * s21)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + coupling)
    mu_prime = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + coupling)
    return network.stability, mu, mu_prime


def group_delay(network):
    """-d(phase of S21)/d(omega) on the simulated grid, in seconds."""
    omega = 2 * np.pi * network.f
    phase = np.unwrap(np.angle(network.s[:, 1, 0]))
    return -np.gradient(phase, omega, edge_order=2 if omega.size > 2 else 1)


def band_values(frequency, values, band, label):
    """Values at the grid points in band, with the band edges interpolated in log frequency."""
    low, high = band
    tolerance = 1e-9
    if frequency[0] > low * (1 + tolerance) or frequency[-1] < high * (1 - tolerance):
        raise PostError(
            f"{label}: grid {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover "
            f"{low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low * (1 - tolerance)) & (frequency <= high * (1 + tolerance))
    if np.count_nonzero(inside) < 3:
        raise PostError(f"{label}: fewer than 3 grid points from {low:.4g} to {high:.4g} Hz")
    edges = np.interp(np.log([low, high]), np.log(frequency), values)
    return np.concatenate(([edges[0]], values[inside], [edges[1]]))


def value_at(frequency, values, point, label):
    """The values at one frequency, interpolated in log frequency as the band edges are."""
    tolerance = 1e-9
    if frequency[0] > point * (1 + tolerance) or frequency[-1] < point * (1 - tolerance):
        raise PostError(
            f"{label}: grid {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not reach {point:.4g} Hz")
    return float(np.interp(np.log(point), np.log(frequency), values))


def check_phase_steps(network, band):
    # np.gradient only looks at neighbours, so only steps next to the band matter
    frequency = network.f
    inside = np.nonzero((frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9)))[0]
    first = max(inside[0] - 1, 0)
    last = min(inside[-1] + 1, frequency.size - 1)
    steps = np.diff(np.unwrap(np.angle(network.s[first:last + 1, 1, 0])))
    if np.any(np.abs(steps) > np.pi / 2):
        raise PostError("phase of S21 moves by more than 90 degrees between grid points in the band, "
                        "so the group delay cannot be taken. Sweep a finer grid")


def db20(values):
    return 20 * np.log10(np.abs(values))


def figures(network, noise_frequency, nf_db):
    frequency = network.f
    s21_db = db20(network.s[:, 1, 0])
    s11_db = db20(network.s[:, 0, 0])
    s22_db = db20(network.s[:, 1, 1])
    k, mu, mu_prime = stability(network)

    s21_band = band_values(frequency, s21_db, BAND, "S-parameters")
    check_phase_steps(network, BAND)
    delay = group_delay(network)

    found = {
        "s21_min_db": float(np.min(s21_band)),
        "s21_max_db": float(np.max(s21_band)),
        "s21_4g_db": value_at(frequency, s21_db, CENTRE, "S21 at 4 GHz"),
        # records below the band, where the rails ring against the package's pins
        "s21_1g2_db": value_at(frequency, s21_db, 1.2e9, "S21 at 1.2 GHz"),
        "s21_2g4_db": value_at(frequency, s21_db, 2.4e9, "S21 at 2.4 GHz"),
        "s21_flatness_db": float(np.ptp(s21_band)),
        "s11_max_db": float(np.max(band_values(frequency, s11_db, BAND, "S11"))),
        "s22_max_db": float(np.max(band_values(frequency, s22_db, BAND, "S22"))),
        "nf_max_db": float(np.max(band_values(noise_frequency, nf_db, BAND, "noise figure"))),
        "k_min": float(np.min(band_values(frequency, k, STABILITY_BAND, "Rollett K"))),
        "mu_min": float(np.min(band_values(frequency, mu, STABILITY_BAND, "mu"))),
        "mu_prime_min": float(np.min(band_values(frequency, mu_prime, STABILITY_BAND, "mu-prime"))),
        "gd_dev_ps": float(np.ptp(band_values(frequency, delay, BAND, "group delay")) / 2 * 1e12),
    }
    if frequency[-1] >= WIDE_STABILITY_BAND[1] * (1 - 1e-9):
        found["k_min_20g"] = float(np.min(band_values(frequency, k, WIDE_STABILITY_BAND, "Rollett K")))
        found["mu_min_20g"] = float(np.min(band_values(frequency, mu, WIDE_STABILITY_BAND, "mu")))
    return found


def write_touchstone(network, directory):
    path = Path(directory) / TOUCHSTONE
    network.write_touchstone(filename=path.stem, dir=str(path.parent), skrf_comment=False)
    return path


def step_figures(directory, found):
    """S21 at 4 GHz in the high setting, and the step from it to this run's setting."""
    frequency, _, v2 = port_voltages(Path(directory) / OTHER_SETTING_FILE)
    high = value_at(frequency, db20(2 * v2), CENTRE, "S21 at 4 GHz in the high setting")
    return {"s21_high_4g_db": high, "step_4g_db": high - found["s21_4g_db"]}


def analyse(directory, step=False):
    directory = Path(directory)
    network = read_network(directory)
    write_touchstone(network, directory)
    noise_frequency, nf_db = read_noise_figure(directory)
    found = figures(network, noise_frequency, nf_db)
    if step:
        found.update(step_figures(directory, found))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anthem_reuse.sparam",
                                     description="Figures of the sparam bench from its raw files.")
    parser.add_argument("directory", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding the raw files (default: $SIGNOFF_DIR)")
    parser.add_argument("--step", action="store_true",
                        help=f"also read {OTHER_SETTING_FILE}, the high setting at 4 GHz, and print the "
                             "gain step to it")
    arguments = parser.parse_args(argv)
    if not arguments.directory:
        raise PostError("no run folder given and SIGNOFF_DIR is not set")
    return analyse(arguments.directory, arguments.step)


if __name__ == "__main__":
    raise SystemExit(run_post(main))
