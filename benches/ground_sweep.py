"""How much common ground inductance the package model tolerates at each corner, and one wide sweep
of the routes case with the resistance estimates and estimated routes between the leaves.

Generated output: doc/ground-sweep.md, rewritten by each run of `make ground-sweep`.
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from anthem_reuse.sparam import (BAND, NOISE_FILE, PORT_FILES, WIDE_STABILITY_BAND, band_values, db20,
                                 read_network, read_noise_figure, stability)
from record import corners, revision, write

CONFIG = Path("signoff/lna.toml")
GROUND_DECK = Path("benches/package_ground.sp")
ROUTES_DECK = Path("benches/package_routes.sp")
BOARD = Path("benches/package_board.inc")
SPICE = Path("spice")
WORK = Path("build/ground_sweep")
OUTPUT = Path("doc/ground-sweep.md")
WORKERS = 2

# search range and resolution, in pH
LARGEST_PH = 2000
STEP_PH = 5

# Routes that the leaves do not hold until the macro is drawn: about 0.8 pH and 10 mohm a micron
# of 5 um metal4 over the substrate, on lengths read from the leaves' sizes. Each entry is the
# instance, its pin and the length in um.
ROUTES = (("Xfeedback", "OUT1", 40), ("Xfeedback", "GN", 40), ("Xbuffer", "OUT1", 60),
          ("Xbuffer", "RFOUT", 80))
ROUTE_PH_UM = 0.8
ROUTE_OHM_UM = 0.01

NARROW_SWEEP = "ac lin 1991 0.1G 20G"
WIDE_SWEEP = "ac lin 3991 0.1G 40G"
TOPS = (10e9, 20e9, 40e9)


# deck and configuration edits

def replace_once(text, old, new, where):
    if text.count(old) != 1:
        sys.exit(f"{where}: expected {old!r} once, found it {text.count(old)} times")
    return text.replace(old, new)


def absolute_includes(text, folder, moved=None):
    """text with every .include made absolute from folder, and each file of moved pointed at its copy."""
    moved = {Path(old).resolve(): Path(new).resolve() for old, new in (moved or {}).items()}
    found = []

    def absolute(match):
        path = (Path(folder) / match.group(1)).resolve()
        found.append(path)
        return f".include {moved.get(path, path)}"

    text = re.sub(r"^\.include\s+(\S+)[ \t]*$", absolute, text, flags=re.MULTILINE | re.IGNORECASE)
    for path in moved:
        if found.count(path) != 1:
            sys.exit(f"{folder}: expected one .include of {path}, found {found.count(path)}")
    return text


def with_common(deck, common_ph):
    """The ground deck with Lcommon set to common_ph."""
    lines = deck.splitlines()
    places = [index for index, line in enumerate(lines) if line.split()[:1] == ["Lcommon"]]
    if len(places) != 1:
        sys.exit(f"{GROUND_DECK}: expected one Lcommon, found {len(places)}")
    words = lines[places[0]].split()
    if len(words) != 4:
        sys.exit(f"{GROUND_DECK}: cannot read {lines[places[0]]!r}")
    lines[places[0]] = " ".join(words[:3] + [f"{common_ph:g}p"])
    return "\n".join(lines) + "\n"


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
    end = next((k for k, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if end is None:
        sys.exit("lna_core: no .ends")
    return "\n".join(lines[:end] + ["* routes between the leaves, estimated"] + added + lines[end:]) + "\n"


def wide_board(board):
    """The package model with both S-parameter sweeps taken to 40 GHz in the same 10 MHz steps."""
    if board.count(NARROW_SWEEP) != 2:
        sys.exit(f"{BOARD}: expected two sweeps '{NARROW_SWEEP}', found {board.count(NARROW_SWEEP)}")
    return board.replace(NARROW_SWEEP, WIDE_SWEEP)


def wide_files(folder):
    """The routes deck on a routed lna_core and the wide package model, written into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    core, top, board, deck = (folder / name for name in ("lna_core.sp", "lna_top.sp", BOARD.name, ROUTES_DECK.name))
    core.write_text(absolute_includes(with_routes((SPICE / "lna_core.sp").read_text()), SPICE))
    top.write_text(absolute_includes((SPICE / "lna_top.sp").read_text(), SPICE, {SPICE / "lna_core.sp": core}))
    board.write_text(wide_board(BOARD.read_text()))
    deck.write_text(absolute_includes(ROUTES_DECK.read_text(), ROUTES_DECK.parent,
                                      {SPICE / "lna_top.sp": top, BOARD: board}))
    return deck


# runs

def run(config, bench, corner):
    """One bench of config at one corner through signoff sim: its run folder, and the command's
    reason when it refused the run."""
    folder = Path(f"build/signoff/{Path(config).stem}.sim.{bench}/spec/{bench}/{corner}")
    for name in (*PORT_FILES, NOISE_FILE, "command.log"):
        (folder / name).unlink(missing_ok=True)
    result = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner],
                            capture_output=True, text=True)
    output = f"{result.stdout}\n{result.stderr}"
    log = folder / "command.log"
    errors = [line[len("error: "):] for line in log.read_text().splitlines()
              if line.startswith("error: ")] if log.exists() else []

    # signoff sim exits 1 when a row is missed or a command fails, 2 when it can't run
    if result.returncode not in (0, 1):
        sys.exit(f"signoff sim {config} {bench} at {corner} could not run:\n{output}")
    if errors and "refused" in errors[0]:
        return folder, errors[0]
    if errors or not all((folder / name).exists() for name in (*PORT_FILES, NOISE_FILE)):
        sys.exit(f"signoff sim {config} {bench} at {corner} failed:\n{output}\n" + "\n".join(errors))
    return folder, None


def least_k_mu(network, band):
    k, mu, _ = stability(network)
    return (float(np.min(band_values(network.f, k, band, "K"))),
            float(np.min(band_values(network.f, mu, band, "mu"))))


def largest(margin):
    """The largest inductance (pH) that keeps margin above 1, and the margin with none added.
    The bisection assumes that K or mu crosses 1 once as the inductance grows. None when the margin
    is not above 1 with none added, and LARGEST_PH when it is still above 1 there."""
    at_zero = margin(0)
    if at_zero <= 1:
        return None, at_zero
    if margin(LARGEST_PH) > 1:
        return LARGEST_PH, at_zero
    low, high = 0, LARGEST_PH
    while high - low > STEP_PH:
        middle = (low + high) // 2
        if margin(middle) > 1:
            low = middle
        else:
            high = middle
    return low, at_zero


def ground_search(corner):
    # each corner has its own deck and configuration, since signoff sim empties its bench's folder
    folder = WORK / corner
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / GROUND_DECK.name
    text = absolute_includes(GROUND_DECK.read_text(), GROUND_DECK.parent)
    config = folder / f"ground_{corner}.toml"
    config.write_text(replace_once(CONFIG.read_text(), f'deck = "{GROUND_DECK}"', f'deck = "{deck}"', CONFIG))

    def margin(common_ph):
        deck.write_text(with_common(text, common_ph))
        run_folder, _ = run(config, "package_ground", corner)
        return min(least_k_mu(read_network(run_folder), WIDE_STABILITY_BAND))

    return largest(margin)


def wide_sweep(deck, corner):
    """K and mu least to each top, S21 least and NF greatest in the band, or the refusal's reason."""
    config = deck.parent / f"wide_{corner}.toml"
    config.write_text(replace_once(CONFIG.read_text(), f"--deck {ROUTES_DECK}", f"--deck {deck}", CONFIG))
    folder, refusal = run(config, "package_routes", corner)
    if refusal:
        return None, refusal
    network = read_network(folder)
    s21 = band_values(network.f, db20(network.s[:, 1, 0]), BAND, "S21")
    frequency, nf = read_noise_figure(folder)
    found = {"least": [least_k_mu(network, (WIDE_STABILITY_BAND[0], top)) for top in TOPS],
             "s21": float(np.min(s21)), "nf": float(np.max(band_values(frequency, nf, BAND, "NF")))}
    return found, None


# the record

def shown(value):
    if value is None:
        return "none"
    if value >= LARGEST_PH:
        return f"above {LARGEST_PH} pH"
    return f"{value} pH"


def main():
    corner_list = corners()
    commit = revision()
    with ThreadPoolExecutor(WORKERS) as pool:
        found = dict(zip(corner_list, pool.map(ground_search, corner_list)))
    deck = wide_files(WORK / "wide")
    with ThreadPoolExecutor(WORKERS) as pool:
        wide = dict(zip(corner_list, pool.map(lambda corner: wide_sweep(deck, corner), corner_list)))

    worst = min(corner_list, key=lambda corner: -1 if found[corner][0] is None else found[corner][0])
    routes = ", ".join(f"{pin} at {instance[1:].lower()} ({length} um)" for instance, pin, length in ROUTES)
    text = [
        "# Common ground inductance",
        "",
        "This file is generated by `make ground-sweep` (benches/ground_sweep.py) from runs of",
        f"`signoff sim` on copies of `{CONFIG}` and its package decks at {commit}, outside CI. Every",
        "leaf on the signal path is extracted.",
        "",
        "## Largest common ground inductance",
        "",
        "In the package_ground bench every ground pin lands on one board node, which reaches the",
        "ground of the RF source and load through one more inductance (Lcommon, 150 pH in the bench).",
        "We rerun a copy of that bench with other values of Lcommon and find by bisection, to",
        f"{STEP_PH} pH between 0 and {LARGEST_PH} pH, the largest value that keeps K and mu above 1",
        "from 0.1 to 20 GHz, the band of the package family's rows. The bisection assumes that K or",
        "mu crosses 1 once as the inductance grows, so a second unstable range above the value found",
        "would go unseen. Where the margin is not above 1 with no inductance added, the table says so",
        "and no search is made.",
        "",
        "| Corner | Largest Lcommon | Least of K and mu with none added |",
        "|---|---|---|",
    ]
    for corner in corner_list:
        value, at_zero = found[corner]
        text.append(f"| {corner} | {shown(value)} | {at_zero:.2f} |")
    text += [
        "",
        f"The worst corner is {worst}, at {shown(found[worst][0])}.",
        "",
        "## Routes case to 40 GHz",
        "",
        "The package_routes bench has 150 pH and 0.3 ohm of route from every pin to its leaf, and",
        "runs through the estimates command. That command lumps the gate, contact and local-metal",
        "resistance of the drawn leaves into each RF device, and refuses a run whose DC operating",
        "point moved against the same deck without them (see the record \"Gate, contact and",
        "local-metal resistance\"). Here the copy of lna_core also has the routes between the",
        f"leaves that are not drawn yet: {routes}, at {ROUTE_PH_UM:g} pH and",
        f"{ROUTE_OHM_UM * 1000:g} mohm a micron of 5 um metal4, with the lengths read from the",
        "leaves' sizes. The sweep is taken to 40 GHz in 10 MHz steps. K and mu are the least from",
        "0.1 GHz to each top, S21 the least and NF the greatest from 3.1 to 4.9 GHz.",
        "",
        "| Corner | K, mu to 10 GHz | to 20 GHz | to 40 GHz | S21 min (dB) | NF max (dB) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corner_list:
        figures, refusal = wide[corner]
        if refusal:
            text.append(f"| {corner} | refused | | | | |")
            continue
        text.append(f"| {corner} | " + " | ".join(f"{k:.2f}, {mu:.2f}" for k, mu in figures["least"])
                    + f" | {figures['s21']:.2f} | {figures['nf']:.2f} |")
    for corner in corner_list:
        if wide[corner][1]:
            text += ["", f"At {corner} the estimates command refused the run: {wide[corner][1]}"]
    return write(OUTPUT, text)


if __name__ == "__main__":
    sys.exit(main())
