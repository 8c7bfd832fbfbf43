"""Loop gain and phase margin by Tian's method from two AC runs.

A loop bench breaks the loop at a net between a driving node DRV and a loaded
node LOAD and puts exactly these two lines there:

    Vtian DRV LOAD dc 0 ac {tian_v}
    Itian 0 LOAD dc 0 ac {tian_i}

with `.param tian_v=1 tian_i=0`. Itian must push into the node at the negative
terminal of Vtian, and that node's voltage is the one saved. The bench sweeps
once as it stands and writes tian_v.raw, then runs `alterparam tian_v=0`,
`alterparam tian_i=1` and `reset`, sweeps again and writes tian_i.raw:

    ac dec 50 10k 20g
    write tian_v.raw v(load) i(vtian)
    alterparam tian_v=0
    alterparam tian_i=1
    reset
    ac dec 50 10k 20g
    write tian_i.raw v(load) i(vtian)

Other names are given with --node and --source. Without them, the post takes
v(load) and i(vtian), or else the only node voltage and branch current saved.

With the probe taken out, the circuit seen from DRV and LOAD is a two-port with
admittances y11, y12, y21, y22 (currents into the circuit). The two runs give
four measurements, from which we solve T = (y12 + y21) / (y11 + y22), so that
the closed loop's determinant is (y11 + y22)(1 + T). A negative-feedback loop
then reads T = A0 > 0 at low frequency, and the margin is taken from T = -1.

The margin at each crossing comes from the phase wrapped to (-180, 180], so a
loop whose phase has run past -180 degrees at a crossing would read as a
positive margin. Nothing here checks encirclements of -1.
"""

import argparse
import os
from pathlib import Path

import numpy as np

from .rawfile import read_raw
from .report import PostError, run_post

VOLTAGE_FILE = "tian_v.raw"
CURRENT_FILE = "tian_i.raw"


def probe_vectors(node, source):
    node_vector = None if node is None else node if "(" in node else f"v({node})"
    source_vector = None if source is None else source if "(" in source or "#" in source else f"i({source})"
    return node_vector, source_vector


def pick_vector(path, plot, wanted, default, kind, option):
    """The vector asked for, or else the default, or else the only one of its kind in the plot."""
    if wanted is not None:
        return wanted
    if plot.has(default):
        return default
    prefix = {"voltage": "v(", "current": "i("}[kind]
    found = [name for name in plot.names if name.lower().startswith(prefix)
             or (kind == "current" and name.lower().endswith("#branch"))]
    if len(found) != 1:
        raise PostError(f"{path}: no {default} and {len(found)} other {kind} vectors "
                        f"({', '.join(found) or 'none'}), so give {option}")
    return found[0]


def read_run(path, node_vector=None, source_vector=None):
    plot = read_raw(path).plot("frequency")
    node_vector = pick_vector(path, plot, node_vector, "v(load)", "voltage", "--node")
    source_vector = pick_vector(path, plot, source_vector, "i(vtian)", "current", "--source")
    frequency = plot.real_vector("frequency")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise PostError(f"{path}: frequency grid is not positive and rising")
    return frequency, plot.vector(node_vector), plot.vector(source_vector), (node_vector, source_vector)


def tian_loop_gain(voltage_run, current_run):
    """T from (v(load), i(vtian)) of the voltage-injection run and of the current-injection run."""
    v_voltage, i_voltage = (np.asarray(values, dtype=complex) for values in voltage_run)
    v_current, i_current = (np.asarray(values, dtype=complex) for values in current_run)
    determinant = 1 + v_voltage + i_current + 2 * (v_voltage * i_current - i_voltage * v_current)
    with np.errstate(divide="ignore", invalid="ignore"):
        return 1 / determinant - 1


def read_loop_gain(directory, node=None, source=None):
    """Frequency and T from the two runs; without node or source, v(load) and i(vtian) or the only ones saved."""
    directory = Path(directory)
    node_vector, source_vector = probe_vectors(node, source)
    frequency, v_voltage, i_voltage, names = read_run(directory / VOLTAGE_FILE, node_vector, source_vector)
    frequency_2, v_current, i_current, names_2 = read_run(directory / CURRENT_FILE, node_vector, source_vector)
    if [name.lower() for name in names] != [name.lower() for name in names_2]:
        raise PostError(f"{directory}: {VOLTAGE_FILE} holds {', '.join(names)} "
                        f"but {CURRENT_FILE} holds {', '.join(names_2)}")
    if frequency.shape != frequency_2.shape or not np.allclose(frequency, frequency_2, rtol=1e-9, atol=0):
        raise PostError(f"{directory}: {VOLTAGE_FILE} and {CURRENT_FILE} have different frequency grids")
    gain = tian_loop_gain((v_voltage, i_voltage), (v_current, i_current))
    if not np.all(np.isfinite(gain)):
        raise PostError(f"{directory}: loop gain is not finite at some frequency (check the probe lines)")
    return frequency, gain


def wrap_degrees(angle):
    """Wrap to (-180, 180]."""
    return -((-np.asarray(angle, dtype=float) + 180) % 360 - 180)


def unity_crossings(frequency, gain):
    """(frequency, phase in degrees) at each unity crossing of |T|, interpolated in log frequency."""
    gain_db = 20 * np.log10(np.maximum(np.abs(gain), 1e-300))
    phase = np.angle(gain, deg=True)
    above = gain_db >= 0
    crossings = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = -gain_db[k] / (gain_db[k + 1] - gain_db[k])
        log_frequency = np.log(frequency[k]) + fraction * (np.log(frequency[k + 1]) - np.log(frequency[k]))
        step = wrap_degrees(phase[k + 1] - phase[k])
        crossing_phase = wrap_degrees(phase[k] + fraction * step)
        crossings.append((float(np.exp(log_frequency)), float(crossing_phase)))
    return crossings


def margins(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2:
        raise PostError("loop gain has fewer than 2 points")
    gain_db = 20 * np.log10(np.abs(gain))
    if np.all(gain_db >= 0):
        raise PostError(f"loop gain stays at or above 1 from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                        "so no crossing is in the sweep")
    crossings = unity_crossings(frequency, gain)
    phase_margin = min((180 - abs(phase) for _, phase in crossings), default=180.0)
    return {
        "pm_deg": float(phase_margin),
        "loop_gain_peak_db": float(np.max(gain_db)),
        "crossings": len(crossings),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anthem_reuse.loop",
                                     description="Phase margin by Tian's method from tian_v.raw and tian_i.raw.")
    parser.add_argument("directory", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding the raw files (default: $SIGNOFF_DIR)")
    parser.add_argument("--node", help="node at the current injection (default: load, or the only node saved)")
    parser.add_argument("--source", help="probe voltage source (default: vtian, or the only current saved)")
    arguments = parser.parse_args(argv)
    if not arguments.directory:
        raise PostError("no run folder given and SIGNOFF_DIR is not set")
    frequency, gain = read_loop_gain(arguments.directory, arguments.node, arguments.source)
    return margins(frequency, gain)


if __name__ == "__main__":
    raise SystemExit(run_post(main))
