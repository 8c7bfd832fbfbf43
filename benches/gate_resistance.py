"""The sparam and estimates benches at every corner, and the noise breakdown with the estimates.

Generated output: doc/gate-resistance.md, rewritten by each run of `make gate-resistance`.
"""

import collections
import re
import subprocess
import sys
from pathlib import Path

from anthem_reuse import estimates, geometry
from anthem_reuse.rawfile import read_raw
from record import corners, revision, sim_values, write

CONFIG = Path("signoff/lna.toml")
WORK = Path("build/gate_resistance")
OUTPUT = Path("doc/gate-resistance.md")
BREAKDOWN_CORNER = "ff_hot"
BREAKDOWN_DECK = "benches/noise_breakdown.sp"
BENCH = "estimates"
DECK_OPTION = "--deck benches/sparam.sp"
ROWS = (("s21", "S21 min (dB)"), ("s11", "S11 max (dB)"), ("nf", "NF max (dB)"), ("rollett_k", "K min"),
        ("mu", "mu min"))
CHECKS = (("est_supply", "supply current (%)"), ("est_out1", "OUT1 (mV)"), ("est_rfout", "RFOUT (mV)"),
          ("est_rfout_balance", "balance at RFOUT (% of SF2)"))
SHOWN_FIGURES = ("rp1", "rcp1", "rcl1", "rl1", "rm1", "rm2", "rm3", "rm4", "rcvia", "rcvia2", "rcvia3",
                 "rdn", "rcn", "rdp", "rcp")


def run_folder(config, bench, corner):
    return Path(f"build/signoff/{Path(config).stem}.sim.{bench}/spec/{bench}/{corner}")


def sim(config, bench, corner):
    """The figures of every row that a run judged at this corner, and the run's own message when a
    run gave none. signoff sim exits 1 when a row is missed or a run refused, 2 when it can't run."""
    found = {row["row"]: float(row["value"]) for row in sim_values(config, bench, corner) if row["value"]}
    log = run_folder(config, bench, corner) / "command.log"
    refusal = None
    if log.exists():
        refusal = next((line[len("error: "):] for line in log.read_text().splitlines()
                        if line.startswith("error: ")), None)
    return found, refusal


def estimates_bench(text):
    """The estimates bench's block in a configuration's text, its command and its cells."""
    pattern = re.compile(r'\[\[bench\]\]\nname = "estimates"\ncommand = "([^"]*)"\ncell = (\[[^\]]*\])\n')
    match = pattern.search(text)
    if not match or DECK_OPTION not in match.group(1):
        sys.exit(f"{CONFIG}: no estimates bench that runs {DECK_OPTION}")
    return match


def with_deck(text, deck):
    """The configuration with its estimates bench running another deck, such as a package case."""
    match = estimates_bench(text)
    block = match.group(0).replace(DECK_OPTION, f"--deck {deck}")
    return text[:match.start()] + block + text[match.end():]


def breakdown_config(text):
    """The configuration with one more command bench: the noise breakdown deck with the estimates."""
    match = estimates_bench(text)
    command = match.group(1).replace(DECK_OPTION, f"--deck {BREAKDOWN_DECK} --figures none")
    return text + f'\n[[bench]]\nname = "breakdown"\ncommand = "{command}"\ncell = {match.group(2)}\n'


def part(name, parts):
    """The part of the circuit that one noise source of the breakdown belongs to."""
    path = re.match(r"onoise[._]([mrd])\.xdut\.(.+)$", name).group(2).split(".")
    leaves = {"xinput": "lna_input", "xfeedback": "lna_feedback", "xbuffer": "lna_buffer", "xreplica": "lna_replica"}
    if path[0] == "xcore" and len(path) > 2 and path[1] in leaves:
        cell = leaves[path[1]]
        device, terminal = parts.get((cell, path[2]), (None, None))
        if device and terminal == "gate":
            return f"{device} gate estimate"
        if device and terminal:
            return f"{device} drain and source estimates"
        if device:
            return device
        return f"{cell}, other"
    if path[0] == "rlg":
        return "Lg loss"
    if path[0] in ("xota", "xbias"):
        return {"xota": "lna_ota", "xbias": "lna_bias"}[path[0]]
    return "rails and the buffer's well junction"


def resistor_parts(netlist):
    """The kit's poly resistors of the drawn leaves: RF, the one high_po_2p85 of lna_feedback, and
    each leaf's bias resistors."""
    lines = netlist.splitlines()
    spans = estimates.subckt_spans(lines)
    found = {}
    for cell in geometry.CELLS:
        start, end = spans[cell]
        for line in lines[start + 1:end]:
            words = line.split()
            if words and words[0].upper().startswith("X") and "sky130_fd_pr__res_" in line:
                rf = cell == "lna_feedback" and "res_high_po_2p85" in line
                found[(cell, words[0].lower())] = ("RF" if rf else f"{cell} bias resistors", None)
    if list(found.values()).count(("RF", None)) != 1:
        sys.exit("lna_feedback: expected one res_high_po_2p85 (RF)")
    return found


def breakdown(copy):
    """Each part's share of the output noise at 4.9 GHz, from one .noise point with the estimates,
    or None and the reason when the run was refused."""
    folder = run_folder(copy, "breakdown", BREAKDOWN_CORNER)
    raw = folder / "breakdown.raw"
    raw.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "sim", str(copy), "breakdown", "--corner", BREAKDOWN_CORNER],
                            capture_output=True, text=True)
    if result.returncode != 0 or not raw.exists():
        return None, f"{result.stdout}\n{result.stderr}".strip()

    # the run's own netlist, lumped again with its corner's figures, names every edited element
    netlist = (folder / "cells.spice").read_text()
    table = estimates.device_table(estimates.kit_figures(estimates.header_rescap(folder / "header.spice")))
    _, parts = estimates.lump(netlist, table)
    parts.update(resistor_parts(netlist))

    plot = read_raw(raw).plot("frequency", "onoise_spectrum")
    shares = collections.Counter()
    for name in plot.names:
        # one total for each device and each resistor body, not its separate terms
        if name.startswith("onoise.m.") and not name.split(".")[-1].startswith("msky130"):
            continue
        if name.startswith("onoise.d.") and not name.split(".")[-1].startswith("dsky130"):
            continue
        if not re.match(r"onoise[._][mrd]\.xdut\.", name) or re.search(r"_(1overf|thermal|id|rs)$", name):
            continue
        shares[part(name, parts)] += plot.real_vector(name)[0] ** 2
    total = plot.real_vector("onoise_spectrum")[0] ** 2
    if abs(sum(shares.values()) / total - 1) > 0.01:
        sys.exit(f"{raw}: the parts add up to {sum(shares.values()) / total:.3f} of the output noise")
    return {name: value / total for name, value in shares.items()}, None


def fixed(value, digits=2):
    return "" if value is None else f"{value:.{digits}f}"


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    corner_list = corners()
    plain, estimated, refused = {}, {}, {}
    for corner in corner_list:
        plain[corner], _ = sim(CONFIG, "sparam", corner)
        estimated[corner], refused[corner] = sim(CONFIG, BENCH, corner)
        # the estimates run folder is emptied by the next corner, so its header is kept here
        header = run_folder(CONFIG, BENCH, corner) / "header.spice"
        if not header.exists():
            sys.exit(f"{header}: the estimates run at {corner} left no header")
        (WORK / f"header_{corner}.spice").write_text(header.read_text())

    copy = WORK / "lna_breakdown.toml"
    copy.write_text(breakdown_config(CONFIG.read_text()))
    shares, breakdown_refusal = breakdown(copy)

    sets = {}
    for corner in corner_list:
        sets.setdefault(estimates.header_rescap(WORK / f"header_{corner}.spice"), []).append(corner)
    figures = {path: estimates.kit_figures(path) for path in sets}
    tables = {path: estimates.device_table(values) for path, values in figures.items()}
    columns = [f"{path.stem} ({', '.join(names)})" for path, names in sets.items()]
    devices = [*geometry.DEVICES, *geometry.COPIES]
    high = next((path for path in sets if path.stem.startswith("res_high")), next(iter(sets)))

    text = [
        "# Gate, contact and local-metal resistance",
        "",
        "This file is generated by `make gate-resistance` (benches/gate_resistance.py) from runs of",
        f"`signoff sim` on `{CONFIG}` at {revision()}. They are the sparam bench on the extracted leaves,",
        "and the estimates bench (`python3 -m anthem_reuse.estimates`), which runs the same deck with",
        "the resistance that the kit's models and the extraction leave out lumped into every RF device",
        "of the drawn leaves.",
        "",
        "## What is counted",
        "",
        "The kit's MOS models have rgatemod = 0 and the extraction is capacitance only, so no other",
        "run sees a gate's resistance or that of the li, metal and vias above a device's diffusion",
        "contacts. The models' rdsw (65.97 ohm um for nfet_01v8 and 547.88 ohm um for pfet_01v8 in",
        "the kit's tt model files) was fitted on measured devices with their own diffusion contacts,",
        "so the diffusion and the licons of a fully contacted column are inside the model already,",
        "and we do not count them. We count:",
        "",
        "- each gate finger fed from both ends: a twelfth of its poly, and at each end 0.19 um of",
        "  poly up to the bar, a licon on poly and an mcon, the two ends in parallel. The four",
        "  fingers of M1 beside the cuts in its bars reach a neighbour's contact through one pitch",
        "  of the poly bar;",
        "- the metal1 gate bars up to their via stacks, the stacks, and the metal that joins the",
        "  bars to the net's own source (the plate of Cn, Cp, Ccas, Cs or Cb);",
        "- above every source and drain column: the li from the licons to the mcons, the mcons,",
        "  the metal1 to the via1, and the via1 and any via2 stacked on it;",
        "- straps and buses on RF nets (NX, OUT1, SF1's source, RFOUT) up to the net's own joint;",
        "- the extra of a partly contacted column (M2's and M3's OUT1 columns): its diffusion",
        "  beyond the contacts and its licons, less those of a column that the kit's generator",
        "  contacts over its whole width.",
        "",
        "Rail straps are left out: the stack's are Rstack_vdd and Rstack_vss in lna_core, and the",
        "followers' carry DC to rails that are AC grounds. The sinks' gates are DC bias behind",
        "their own filter resistors and get no estimate. Each column carries one finger's current",
        "at a row end and two elsewhere, which sets how the columns add. Every figure is lumped",
        "into one resistor at each terminal of the device, between the extracted net and an inner",
        "node that all of its fingers share. The replica is drawn with the stack's own columns, and",
        "the bias diode M1D with its cascode M2D sits in the stack's rows, so they take the stack's",
        "figures scaled by finger count, which keeps the mirror and the replica loop on the stack's",
        "drops. M1D's own drain column (nine licons and one mcon) and M2D's columns, which the kit's",
        "generator draws, differ from the stack's, and this is left out, since both carry DC only.",
        "",
        "Each corner takes the figures of the rescap file that signoff's header includes for it",
        "(`$PDK_ROOT/sky130A/libs.tech/combined/rescap`). Sheets are in ohm a square, contacts and",
        "vias in ohm a cut:",
        "",
        "| Figure | " + " | ".join(columns) + " |",
        "|---" * (len(columns) + 1) + "|",
    ]
    for name in SHOWN_FIGURES:
        text.append(f"| {name} ({estimates.KIT_FIGURES[name]}) | "
                    + " | ".join(f"{figures[path][name]:g}" for path in sets) + " |")
    text += [
        "",
        "## Lumped figures",
        "",
        "Whole devices, gate / drain / source in ohm (DC for a gate without an estimate):",
        "",
        "| Device | " + " | ".join(columns) + " |",
        "|---" * (len(columns) + 1) + "|",
    ]
    for device in devices:
        cells = []
        for path in sets:
            entry = tables[path][device.name]
            cells.append(f"{fixed(entry.gate) or 'DC'} / {entry.drain:.2f} / {entry.source:.2f}")
        text.append(f"| {device.name} | " + " | ".join(cells) + " |")
    text += [
        "",
        f"How the figures of {high.stem} are made up, in ohm: the gate as fingers, bars and route,",
        "and each drain and source as the metal above its contacts, the extra of partial contacts",
        "and its straps:",
        "",
        "| Device | Gate | Drain | Source |",
        "|---|---|---|---|",
    ]
    for device in geometry.DEVICES:
        entry = tables[high][device.name]
        cells = [" + ".join(fixed(value) for value in entry.parts[name]) if name in entry.parts else "DC"
                 for name in estimates.TERMINALS]
        text.append(f"| {device.name} | " + " | ".join(cells) + " |")

    text += [
        "",
        "## Results",
        "",
        "Each figure is the worst over its band (3.1 to 4.9 GHz, or 0.1 to 10 GHz for K and mu), on",
        "the extracted leaves and with the estimates. The estimates bench refuses a run unless its",
        "DC operating point matches that of the same deck without the estimates, with the supply",
        f"current within {estimates.SUPPLY_PCT:g} %, OUT1 and RFOUT within {estimates.LEVEL_MV:g} mV, "
        "and the DC currents of every",
        f"element on RFOUT summing to zero within {estimates.BALANCE_PCT:g} % of SF2's current. A refused "
        "run gives no figure here.",
        "",
    ]
    for row, title in ROWS:
        text += [f"| Corner | {title}, extracted | with the estimates |", "|---|---|---|"]
        for corner in corner_list:
            value = estimated[corner].get(f"est_{row}")
            shown = fixed(value) if value is not None else "refused"
            text.append(f"| {corner} | {fixed(plain[corner].get(row))} | {shown} |")
        text.append("")
    text += [
        "The operating-point check of each estimates run, with the estimates against without:",
        "",
        "| Corner | " + " | ".join(title for _, title in CHECKS) + " |",
        "|---" * (len(CHECKS) + 1) + "|",
    ]
    for corner in corner_list:
        text.append(f"| {corner} | " + " | ".join(fixed(estimated[corner].get(row), 3) for row, _ in CHECKS) + " |")
    for corner in corner_list:
        if refused[corner]:
            text += ["", f"At {corner} the run was refused: {refused[corner]}"]
    text += [
        "",
        "## Noise breakdown",
        "",
    ]
    if shares is None:
        text.append(f"The breakdown run at {BREAKDOWN_CORNER} gave no shares: {breakdown_refusal}")
    else:
        text += [
            f"Shares of the output noise at {BREAKDOWN_CORNER} and 4.9 GHz with the estimates, from one",
            f"`.noise` point ({BREAKDOWN_DECK}) through the estimates command, on a checked operating",
            "point. The port resistors are noiseless, so the shares are of the noise that the",
            "amplifier adds.",
            "",
            "| Part | Share (%) |",
            "|---|---|",
        ]
        for name, share in sorted(shares.items(), key=lambda item: -item[1]):
            if share >= 0.001:
                text.append(f"| {name} | {100 * share:.1f} |")
    return write(OUTPUT, text)


if __name__ == "__main__":
    sys.exit(main())
