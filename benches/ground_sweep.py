"""The largest common ground inductance that keeps K and mu above 1, before and after the buffer's
own rail pair, on the package bench, and one wide sweep of the package bench with the estimated
gate, contact and route resistances and route inductances added.

Generated output: doc/ground-sweep.md, rewritten by each run of `make ground-sweep`.
"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import gate_resistance
from anthem_reuse.sparam import (BAND, STABILITY_BAND, WIDE_STABILITY_BAND, band_values, db20,
                                 read_network, read_noise_figure, stability)
from record import write

CONFIG = Path("signoff/lna.toml")
DECK = Path("benches/package.sp")
WORK = Path("build/ground_sweep")
OUTPUT = Path("doc/ground-sweep.md")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# inductances in pH; the search stops at the step below
LARGEST_PH = 2000
STEP_PH = 5

# Routes that the leaves do not hold, until the macro is drawn: about 0.8 pH and 10 mohm a micron
# of 5 um metal4 over the substrate, on lengths read from the leaves' sizes. Each entry is the
# instance, its pin, the length in um.
ROUTES = (("Xfeedback", "OUT1", 40), ("Xfeedback", "GN", 40), ("Xbuffer", "OUT1", 60),
          ("Xbuffer", "RFOUT", 80))
ROUTE_PH_UM = 0.8
ROUTE_OHM_UM = 0.01
# from each pin to its leaf, on wider rails
RAIL_PH = 150
RAIL_OHM = 0.3
WIDE_TOP = 40e9


def variant(deck, common_ph, one_pair):
    """The package deck with the ground pins landing on a board node that reaches the ports' ground
    through common_ph, and with one_pair the buffer's rails joined to the core's on chip."""
    lines = []
    pins = 0
    for line in deck.splitlines():
        words = line.split()
        if words and re.fullmatch(r"Rvss\w*", words[0]):
            if words[2] != "0":
                sys.exit(f"{DECK}: ground pin {words[0]} does not land on the board's ground")
            words[2] = "board"
            pins += 1
            line = " ".join(words)
        if words and words[0].startswith("Xdut") and one_pair:
            line = " ".join({"VDDB": "VDD", "VSSB": "VSS"}.get(word, word) for word in words)
        if one_pair and words and words[0] in ("Lvssb", "Lvddb", "Cpad2"):
            line = " ".join({"VDDB": "VDD", "VSSB": "VSS"}.get(word, word) for word in words)
        if line.strip().lower() == ".control":
            lines.append(f"Lcommon board 0 {common_ph}p" if common_ph else "Vcommon board 0 0")
        lines.append(line)
    if pins != 4:
        sys.exit(f"{DECK}: expected four ground pins (Rvss...), found {pins}")
    return "\n".join(lines).replace("../spice/lna_top.sp", str(Path("spice/lna_top.sp").resolve())) + "\n"


def config_copy():
    text = CONFIG.read_text()
    old = f'deck = "{DECK}"'
    if old not in text:
        sys.exit(f"{CONFIG}: no bench with {old}")
    return text.replace(old, f'deck = "{WORK}/package.sp"')


def package_run(copy, corner):
    """The package bench of copy at one corner: its run folder and its two-port."""
    result = subprocess.run(["signoff", "sim", str(copy), "package", "--corner", corner],
                            capture_output=True, text=True)
    folder = Path(f"build/signoff/{copy.stem}.sim.package/spec/package/{corner}")
    if result.returncode not in (0, 1) or not (folder / "sp_port2.raw").exists():
        sys.exit(f"signoff sim {copy} package at {corner} failed:\n{result.stdout}\n{result.stderr}")
    return folder, read_network(folder)


def stable_margin(copy, corner):
    """The lesser of K and mu from 0.1 to 10 GHz, from the run's own raw files."""
    _, network = package_run(copy, corner)
    k, mu, _ = stability(network)
    return min(np.min(band_values(network.f, k, STABILITY_BAND, "K")),
               np.min(band_values(network.f, mu, STABILITY_BAND, "mu")))


def largest(margin):
    """The largest inductance (pH) with margin above 1, by bisection, which assumes that K or mu
    crosses 1 once; None where it is below 1 with none added. Also the margin with none added."""
    at_zero = margin(0)
    if at_zero <= 1:
        return None, at_zero
    if margin(LARGEST_PH) > 1:
        return LARGEST_PH, at_zero
    low, high = 0, LARGEST_PH
    while high - low > STEP_PH:
        middle = (low + high) / 2
        if margin(middle) > 1:
            low = middle
        else:
            high = middle
    return low, at_zero


def package_margin(copy, corner, one_pair):
    deck = DECK.read_text()

    def margin(common_ph):
        (WORK / "package.sp").write_text(variant(deck, common_ph, one_pair))
        return stable_margin(copy, corner)

    return margin


def with_routes(core):
    """lna_core with each route of ROUTES in series with its pin, as an inductor and a resistor."""
    lines = core.splitlines()
    added = []
    for instance, pin, length in ROUTES:
        index = next((k for k, line in enumerate(lines) if line.split()[:1] == [instance]), None)
        if index is None:
            sys.exit(f"lna_core: no instance {instance}")
        words = lines[index].split()
        if words[1:-1].count(pin) != 1:
            sys.exit(f"lna_core: {instance} has no single pin on {pin}")
        inner = f"{pin}_{instance[1:].lower()}"
        words[words.index(pin, 1)] = inner
        lines[index] = " ".join(words)
        added += [f"Lroute_{inner} {pin} {inner}_l {length * ROUTE_PH_UM:g}p",
                  f"Rroute_{inner} {inner}_l {inner} {length * ROUTE_OHM_UM:g}"]
    end = next(k for k, line in enumerate(lines) if line.lower().startswith(".ends"))
    return "\n".join(lines[:end] + ["* routes, estimated"] + added + lines[end:]) + "\n"


def absolute_includes(text, folder):
    return re.sub(r"^\.include (\S+)", lambda m: f".include {(folder / m.group(1)).resolve()}", text,
                  flags=re.M)


def wide_deck(deck, top):
    """The package deck on the routed lna_top, with each pin's route added, swept to WIDE_TOP."""
    deck = deck.replace("../spice/lna_top.sp", str(top.resolve()))
    deck, count = re.subn(r"^\.param lground=(\S+) lsupply=(\S+) rpin=(\S+)$",
                          f".param lground={{\\1+{RAIL_PH}p}} lsupply={{\\2+{RAIL_PH}p}} rpin={{\\3+{RAIL_OHM}}}",
                          deck, flags=re.M)
    if count != 1:
        sys.exit(f"{DECK}: no .param line with lground, lsupply and rpin")
    deck, count = re.subn(r"^ac lin (\d+) 0\.1G 20G$", f"ac lin {round((WIDE_TOP - 0.1e9) / 10e6) + 1} 0.1G 40G",
                          deck, flags=re.M)
    if count != 2:
        sys.exit(f"{DECK}: expected two AC sweeps to 20 GHz")
    return deck


def wide_sweep(corner):
    """K and mu over the three bands, S21 and NF, with the resistance estimates in, at one corner,
    through the estimates bench (which refuses a run whose operating point moved)."""
    spice = Path("spice")
    (WORK / "lna_core.sp").write_text(absolute_includes(with_routes((spice / "lna_core.sp").read_text()), spice))
    top = absolute_includes((spice / "lna_top.sp").read_text(), spice)
    top = top.replace(str((spice / "lna_core.sp").resolve()), str((WORK / "lna_core.sp").resolve()))
    (WORK / "lna_top.sp").write_text(top)
    (WORK / "package.sp").write_text(wide_deck(DECK.read_text(), WORK / "lna_top.sp"))

    copy = WORK / "lna_wide.toml"
    copy.write_text(gate_resistance.with_deck(CONFIG.read_text(), WORK / "package.sp"))
    result = subprocess.run(["signoff", "sim", str(copy), "estimates", "--corner", corner],
                            capture_output=True, text=True)
    folder = Path(f"build/signoff/{copy.stem}.sim.estimates/spec/estimates/{corner}")
    if result.returncode not in (0, 1) or not (folder / "sp_port2.raw").exists():
        sys.exit(f"signoff sim {copy} estimates at {corner} failed or was refused:\n{result.stdout}\n{result.stderr}")
    network = read_network(folder)
    k, mu, _ = stability(network)
    found = {}
    for band in (STABILITY_BAND, WIDE_STABILITY_BAND, (0.1e9, WIDE_TOP)):
        found[band[1]] = (np.min(band_values(network.f, k, band, "K")),
                          np.min(band_values(network.f, mu, band, "mu")))
    s21 = band_values(network.f, db20(network.s[:, 1, 0]), BAND, "S21")
    frequency, nf = read_noise_figure(folder)
    return found, float(np.min(s21)), float(np.max(band_values(frequency, nf, BAND, "NF")))


def cell(found):
    value, at_zero = found
    if value is None:
        return f"none (min of K and mu {at_zero:.2f} with none added)"
    if value >= LARGEST_PH:
        return f"above {LARGEST_PH} pH"
    return f"{value:.0f} pH"


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    copy = WORK / "lna_ground.toml"
    copy.write_text(config_copy())

    lines = ["| Corner | One rail pair | Buffer on its own rail pair |", "|---|---|---|"]
    found = {}
    for corner in CORNERS:
        before = largest(package_margin(copy, corner, True))
        found[corner] = largest(package_margin(copy, corner, False))
        lines.append(f"| {corner} | {cell(before)} | {cell(found[corner])} |")
    worst = min(CORNERS, key=lambda corner: found[corner][0] if found[corner][0] is not None else -1)

    wide = ["| Corner | K, mu to 10 GHz | to 20 GHz | to 40 GHz | S21 min (dB) | NF max (dB) |",
            "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        bands, s21, nf = wide_sweep(corner)
        wide.append(f"| {corner} | " + " | ".join(f"{k:.2f}, {mu:.2f}" for k, mu in bands.values())
                    + f" | {s21:.2f} | {nf:.2f} |")

    routes = ", ".join(f"{pin} at {instance[1:].lower()} {length} um" for instance, pin, length in ROUTES)
    text = [
        "# Common ground inductance",
        "",
        "This file is generated by `make ground-sweep` (benches/ground_sweep.py), outside CI. It runs",
        "the package bench with one more inductance, common to every ground pin, between the board",
        "node where the pins land and the ground of the RF source and load, and finds by bisection",
        f"(to {STEP_PH} pH) the largest value that keeps K and mu above 1 from 0.1 to 10 GHz. The one",
        "rail pair joins VDDB to VDD and VSSB to VSS on chip, with the same pins and decoupling, which",
        "is how the IP was wired before the buffer had its own pair. The search assumes that K or mu",
        f"crosses 1 once as the inductance grows. The worst corner is {worst}, at {cell(found[worst])}.",
        "",
        *lines,
        "",
        "## With the estimated resistances and route inductances",
        "",
        "The same package bench, swept to 40 GHz, through the estimates bench: the gate, contact and",
        "local-metal resistance of the drawn leaves lumped per device, on an operating point checked",
        "against the same deck without them (`doc/gate-resistance.md`), and with",
        f"routes between the leaves ({routes}) at {ROUTE_PH_UM} pH and {ROUTE_OHM_UM * 1000:g} mohm a",
        f"micron, and {RAIL_PH} pH and {RAIL_OHM} ohm more in series with every pin for the rails from",
        "the pins to the leaves. The lengths are read from the leaves' sizes, since the routes are not",
        "drawn yet. K and mu are the least over 0.1 GHz to each top.",
        "",
        *wide,
    ]
    return write(OUTPUT, text)


if __name__ == "__main__":
    sys.exit(main())
