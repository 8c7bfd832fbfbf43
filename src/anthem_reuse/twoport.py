"""Two-port blocks in chain (ABCD) form, with their noise as a chain correlation matrix."""

import numpy as np
import skrf

from .report import PostError
from .sparam import BOLTZMANN, T0, Z0, network_from


def impedance_from_drives(voltages, currents):
    """Z-parameters from two drive states.

    voltages[f, port, state] and currents[f, port, state] hold both port voltages and the
    currents into both ports, for a drive at port 1 (state 0) and at port 2 (state 1).
    """
    voltages = np.asarray(voltages, dtype=complex)
    currents = np.asarray(currents, dtype=complex)
    if voltages.shape != currents.shape or voltages.shape[1:] != (2, 2):
        raise PostError(f"port voltages {voltages.shape} and currents {currents.shape} are not two states of a two-port")
    determinant = np.abs(np.linalg.det(currents))
    scale = np.max(np.abs(currents), axis=(1, 2)) ** 2
    if np.any(determinant <= 1e-12 * scale):
        raise PostError("the two drive states are not independent, so the block's Z-parameters cannot be solved")
    return voltages @ np.linalg.inv(currents)


def chain_from_impedance(z):
    z11, z12, z21, z22 = z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1]
    if np.any(np.abs(z21) == 0):
        raise PostError("Z21 is zero, so the block has no chain matrix")
    chain = np.empty_like(z)
    chain[:, 0, 0] = z11 / z21
    chain[:, 0, 1] = (z11 * z22 - z12 * z21) / z21
    chain[:, 1, 0] = 1 / z21
    chain[:, 1, 1] = z22 / z21
    return chain


def cascade(chains):
    total = chains[0]
    for chain in chains[1:]:
        total = total @ chain
    return total


def network(frequency, chain):
    """The cascade as a scikit-rf Network in the ports' 50 ohm."""
    return network_from(frequency, skrf.network.a2s(chain, Z0))


def input_impedance(chain, load):
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    return (a * load + b) / (c * load + d)


def output_impedance(chain, source):
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    return (d * source + b) / (c * source + a)


def node_voltages(chains, source, load):
    """Voltage at the input of each block and at the last output, per volt of source EMF."""
    loads = [load]
    for chain in reversed(chains[1:]):
        loads.insert(0, input_impedance(chain, loads[0]))
    entry = input_impedance(chains[0], loads[0])
    voltage = entry / (entry + source)
    voltages = [voltage]
    for chain, block_load in zip(chains, loads):
        a, b = chain[:, 0, 0], chain[:, 0, 1]
        voltage = voltage / (a + b / block_load)
        voltages.append(voltage)
    return voltages


# A block's noise is a voltage en in series with its input and a current in across it, ahead of a
# noiseless copy of the block. Their one-sided spectra make C = <x x^H> with x = (en, in).
def noise_from_source_pull(source_impedances, input_noise):
    """Chain correlation matrices from the input-referred noise at several source impedances.

    The noise EMF in series with a source Zs is en + Zs in, so its spectrum is
    Cvv + |Zs|^2 Cii + 2 Re(Zs c) with c = <in en*>, linear in the four unknowns.
    source_impedances[f, k] and input_noise[f, k] (V/sqrt(Hz)) hold k >= 4 settings.
    """
    zs = np.asarray(source_impedances, dtype=complex)
    spectrum = np.abs(np.asarray(input_noise, dtype=float)) ** 2
    if zs.shape != spectrum.shape or zs.ndim != 2 or zs.shape[1] < 4:
        raise PostError("source pull needs at least four source impedances at every frequency")
    correlation = np.empty((zs.shape[0], 2, 2), dtype=complex)
    for point, (impedances, values) in enumerate(zip(zs, spectrum)):
        rows = np.column_stack([np.ones(impedances.size), np.abs(impedances) ** 2,
                                2 * impedances.real, -2 * impedances.imag])
        solution, _, rank, _ = np.linalg.lstsq(rows, values, rcond=None)
        if rank < 4:
            raise PostError("the source impedances do not separate the four noise terms")
        residual = rows @ solution - values
        if np.max(np.abs(residual)) > 1e-6 * np.max(values):
            raise PostError("the noise at the source settings does not fit a linear noisy two-port")
        cvv, cii, real, imaginary = solution
        cross = complex(real, imaginary)
        correlation[point] = [[cvv, np.conj(cross)], [cross, cii]]
    return correlation


def cascade_noise(chains, correlations):
    """Correlation matrix of a cascade, all referred to its input."""
    total = correlations[0].copy()
    ahead = chains[0]
    for chain, correlation in zip(chains[1:], correlations[1:]):
        total = total + ahead @ correlation @ np.conj(np.swapaxes(ahead, 1, 2))
        ahead = ahead @ chain
    return total


def noise_factor(correlation, source):
    """Noise factor with a source impedance at 290 K."""
    source = np.broadcast_to(np.asarray(source, dtype=complex), correlation.shape[:1])
    if np.any(source.real <= 0):
        raise PostError("a noise factor needs a source with a positive real part")
    row = np.stack([np.ones_like(source), source], axis=1)
    added = np.einsum("fi,fij,fj->f", row, correlation, np.conj(row)).real
    return 1 + added / (4 * BOLTZMANN * T0 * source.real)

