"""Input-power sweep of the whole IP at 4 GHz, run outside CI by make power-sweep."""

import csv
from pathlib import Path

from . import compression, model, model_decks
from .report import run_post

SWEEP_DBM = tuple(range(-40, -1, 2))


def analyse(directory, corner, root, config=None):
    directory = Path(directory)
    root = Path(root)
    window = model.offset_window(Path(config) if config else root / model.CONFIG, root)

    outputs = ["ac_ip_0.raw", "ac_ip_1.raw", "noise_ip.raw", "offset_up.raw", "offset_down.raw"]
    model_decks.run_ngspice(model_decks.whole_deck(corner, root, model.HIGH.lowgain), directory, "whole", outputs)
    targets = {end: corner.vdd / 2 + window[end] for end in model.ENDS}
    _, currents = model.offset_currents(directory, targets)
    currents = {"low": currents["low"], "nominal": 0.0, "high": currents["high"]}
    shifts = {"low": window["low"], "nominal": 0.0, "high": window["high"]}

    outputs = [f"sweep_{end}.raw" for end in currents]
    deck = model_decks.compression_deck(corner, root, currents, {"sweep": SWEEP_DBM}, model.HIGH.lowgain)
    model_decks.run_ngspice(deck, directory, "sweep", outputs, minutes=30)

    figures, rows = {}, []
    for end in currents:
        amplitudes = model.level_amplitudes(directory / f"sweep_{end}.raw", ("v(tone_0)", "v(p2)"), len(SWEEP_DBM))
        gain = compression.transducer_gain_db(amplitudes[:, 1], amplitudes[:, 0])
        point = compression.one_db_point(SWEEP_DBM, gain)
        figures[f"p1db_{end}_dbm"] = float(SWEEP_DBM[-1]) if point is None else point
        figures[f"p1db_{end}_reached"] = int(point is not None)
        figures[f"gain_{end}_db"] = float(gain[0])
        rows += [(shifts[end] * 1e3, power, value) for power, value in zip(SWEEP_DBM, gain)]

    with open(directory / "sweep.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(("offset_mv", "pin_dbm", "gain_db"))
        writer.writerows((f"{offset:.3f}", f"{power:g}", f"{gain:.5f}") for offset, power, gain in rows)
    figures["p1db_dbm"] = min(figures[f"p1db_{end}_dbm"] for end in currents)
    return figures


def main(argv=None):
    return model.command(analyse, "python3 -m anthem_reuse.power_sweep",
                         "Input-power sweep of the whole IP at one corner, run by signoff.", argv)


if __name__ == "__main__":
    raise SystemExit(run_post(main))
