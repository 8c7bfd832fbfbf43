"""Large-signal curves at one frequency: fundamental amplitudes, cascades and the 1 dB point."""

from dataclasses import dataclass

import numpy as np

from .report import PostError
from .sparam import Z0


def emf_for_dbm(power_dbm, z0=Z0):
    """Peak EMF behind z0 that makes power_dbm available."""
    return np.sqrt(8 * z0 * 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10))


def transducer_gain_db(output_amplitude, emf):
    """Power into a matched load less the available power: (2 Vout / EMF)^2."""
    return 20 * np.log10(2 * np.asarray(output_amplitude) / np.asarray(emf))


def fundamental(time, wave, frequency, start, cycles):
    """Peak amplitude of the tone at frequency in wave over whole cycles from start."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    stop = start + cycles / frequency
    if time.shape != wave.shape or time.size < 2:
        raise PostError("a waveform needs matching time and value vectors")
    if np.any(np.diff(time) < 0):
        raise PostError("transient time does not rise")
    if time[0] > start or time[-1] < stop * (1 - 1e-12):
        raise PostError(f"transient from {time[0]:.4g} s to {time[-1]:.4g} s does not cover "
                        f"the window {start:.4g} s to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate((np.interp([start], time, wave), wave[inside], np.interp([stop], time, wave)))
    per_cycle = points.size / cycles
    if per_cycle < 16:
        raise PostError(f"only {per_cycle:.1f} time points a cycle, too few for the fundamental")
    return abs(linear_projection(points, values, frequency)) * 2 / (stop - start)


def linear_projection(time, values, frequency):
    """Integral of exp(-j omega t) times the wave drawn straight between its points, exact per segment."""
    omega = 2 * np.pi * frequency
    step = np.diff(time)
    slope = np.diff(values) / step
    phasor = np.exp(-1j * omega * time)
    rise = (phasor[1:] - phasor[:-1]) / (-1j * omega)
    return np.sum(values[:-1] * rise + slope * (step * phasor[1:] / (-1j * omega) - rise / (-1j * omega)))


@dataclass
class Curve:
    """Fundamental out against fundamental in, at rising input amplitudes."""

    inputs: np.ndarray
    outputs: np.ndarray

    def __post_init__(self):
        self.inputs = np.asarray(self.inputs, dtype=float)
        self.outputs = np.asarray(self.outputs, dtype=float)
        if self.inputs.shape != self.outputs.shape or self.inputs.size < 2:
            raise PostError("a curve needs at least two levels, each with an input and an output")
        if np.any(self.inputs <= 0) or np.any(self.outputs <= 0):
            raise PostError("a curve's amplitudes must be positive")
        if np.any(np.diff(self.inputs) <= 0):
            raise PostError("a curve's input amplitudes must rise from level to level")

    def __call__(self, amplitudes):
        """Output at the given input amplitudes, interpolated in log-log, never extrapolated."""
        amplitudes = np.asarray(amplitudes, dtype=float)
        low, high = self.inputs[0] * (1 - 1e-9), self.inputs[-1] * (1 + 1e-9)
        if np.any(amplitudes < low) or np.any(amplitudes > high):
            raise PostError(f"amplitudes {np.min(amplitudes):.4g} to {np.max(amplitudes):.4g} fall outside "
                            f"the curve's levels {self.inputs[0]:.4g} to {self.inputs[-1]:.4g}")
        return np.exp(np.interp(np.log(amplitudes), np.log(self.inputs), np.log(self.outputs)))


def compression_db(gain_db):
    """Gain at each level less the gain at the first, small-signal level."""
    gain_db = np.asarray(gain_db, dtype=float)
    return gain_db - gain_db[0]


def one_db_point(power_dbm, gain_db):
    """Input power where the gain first falls 1 dB below its small-signal value, or None."""
    power_dbm = np.asarray(power_dbm, dtype=float)
    if power_dbm.shape != np.shape(gain_db) or power_dbm.size < 2:
        raise PostError("the 1 dB point needs a gain at every power level")
    if np.any(np.diff(power_dbm) <= 0):
        raise PostError("power levels must rise")
    loss = -compression_db(gain_db)
    beyond = np.nonzero(loss >= 1)[0]
    if beyond.size == 0:
        return None
    last = beyond[0]
    if last == 0:
        raise PostError("the gain at the first level is already 1 dB down from itself")
    fraction = (1 - loss[last - 1]) / (loss[last] - loss[last - 1])
    return float(power_dbm[last - 1] + fraction * (power_dbm[last] - power_dbm[last - 1]))
