"""Datasheet plots of one signoff run, into doc/plots/."""

import argparse
import csv
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import FixedLocator, FuncFormatter, NullLocator

from anthem_reuse import sparam
from anthem_reuse.report import PostError

matplotlib.use("Agg")

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lna.limits.toml"
CONFIG = ROOT / "signoff" / "lna.toml"
LOW_BENCH = "sparam_low"
LOW_ROWS = {"s21_min": ("low_s21_min", "min"), "s21_max": ("low_s21_max", "max"), "s11": ("low_s11", "max"),
            "nf": ("low_nf", "max"), "k": ("low_rollett_k", "min"), "mu": ("low_mu", "min")}
DEFAULT_RUN = ROOT / "build" / "signoff" / "lna"
DEFAULT_OUTPUT = ROOT / "doc" / "plots"

FIGURE_SIZE = (6.4, 4.2)
DPI = 100
FOOTER_SIZE = 6.5
GHZ = 1e9
LOG_TICKS = (0.1, 0.2, 0.5, 1, 2, 5, 10)

COMPRESSION_FILE = "compression.csv"
COMPRESSION_COLUMNS = ("side", "offset_mv", "pin_dbm", "gain_db")
SIDES = ("model", "transistors")

CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple",
                  "ff_cold": "tab:green", "ff_hot": "tab:orange"}
OFFSET_COLOURS = ("tab:blue", "black", "tab:red", "tab:green", "tab:orange", "tab:purple")
LIMIT_COLOUR = "firebrick"
BAND_COLOUR = "0.92"

CELL_HEADER = re.compile(r"^\*\s+(\w+)(?:,\s+extracted by\s+(\w+))?\s*$")


class PlotError(Exception):
    """The run folder lacks something a plot needs, or holds it garbled."""


# specification

def specification():
    try:
        data = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{LIMITS}: {error}") from error
    corners = [corner["name"] for corner in data.get("corner", [])]
    if not corners:
        raise PlotError(f"{LIMITS}: no [[corner]] entries")
    limits = {}
    for row in data.get("spec", []):
        if not row.get("stretch") and "corners" not in row:
            limits[row["figure"]] = (row.get("min"), row.get("max"))
    return corners, limits


def low_limits():
    """The low gain setting's limits, which are the project's own rows in signoff/lna.toml."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise PlotError(f"{CONFIG}: {error}") from error
    found = {}
    for key, (name, side) in LOW_ROWS.items():
        value = rows.get(name, {}).get(side)
        if value is None:
            raise PlotError(f"{CONFIG}: no {side} for row {name}")
        found[key] = float(value)
    return found


def limit(limits, figure, side):
    value = limits.get(figure, (None, None))[0 if side == "min" else 1]
    if value is None:
        raise PlotError(f"{LIMITS}: no binding {side} for {figure}")
    return float(value)


# run folder

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def check_run(run):
    if not run.is_dir():
        raise PlotError(f"run folder {shown(run)} does not exist")
    if not (run / "spec").is_dir():
        raise PlotError(f"{shown(run)} is not a signoff run folder (it has no spec/)")


def read_report(run):
    """Version and verdict of a whole run, or None for a `signoff sim` folder."""
    path = run / "report.json"
    if not path.is_file():
        return None
    try:
        report = json.loads(path.read_text())
        return report["version"], report["verdict"]
    except (ValueError, KeyError, TypeError) as error:
        raise PlotError(f"{path}: not a signoff report ({error})") from error


def run_corners(run, whole_run, all_corners):
    if whole_run:
        return all_corners

    # a signoff sim folder holds only the corners it was asked for, which values.csv names
    path = run / "spec" / "values.csv"
    try:
        with path.open(newline="") as stream:
            named = {row.get("where") for row in csv.DictReader(stream)}
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}, so the corners of this run are unknown "
                        f"(name them with --corner)") from error
    corners = [corner for corner in all_corners if corner in named]
    if not corners:
        raise PlotError(f"{path} names no corner of the specification")
    return corners


def cell_headers(path):
    """Each cell of a bench's cells.spice with the tool that extracted it, or None for a schematic."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from error
    cells = {}
    for line, following in zip(lines, lines[1:]):
        match = CELL_HEADER.match(line)
        words = following.split()
        if match and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == match.group(1):
            cells[match.group(1)] = match.group(2)
    if not cells:
        raise PlotError(f"{path}: no cell header lines (such as '* lna_input, extracted by Magic')")
    return cells


def netlist_line(cells):
    extracted = {}
    for cell, tool in cells.items():
        if tool:
            extracted.setdefault(tool, []).append(cell)
    schematic = [cell for cell, tool in cells.items() if not tool]
    parts = [f"Extracted by {tool}: {', '.join(names)}." for tool, names in extracted.items()]
    if schematic:
        parts.append(f"Schematic: {', '.join(schematic)}.")
    return " ".join(parts)


def footer(run, report, cells, name=None):
    if report:
        version, verdict = report
        source = f"Run {name or shown(run)}, signoff {version}, verdict {verdict}."
    else:
        source = f"signoff sim, {shown(run)}, no verdict."
    return f"{source}\n{netlist_line(cells)}"


# data

def load_corner(run, corner, bench="sparam"):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{shown(run)}: no {bench} run at corner {corner} ({shown(folder)} is missing)")
    try:
        network = sparam.read_network(folder)
        noise_frequency, nf_db = sparam.read_noise_figure(folder)
    except (PostError, OSError, ValueError, IndexError) as error:
        raise PlotError(f"corner {corner}: {error}") from error
    if not (np.all(np.isfinite(network.s)) and np.all(np.isfinite(nf_db))):
        raise PlotError(f"corner {corner}: {folder} holds values that are not finite")
    return {"network": network, "noise": (noise_frequency, nf_db), "cells": cell_headers(folder / "cells.spice")}


def read_compression(path):
    """Curves of gain (dB) against input power (dBm), keyed by (side, offset in mV), rising in power."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from error
    reader = csv.DictReader(io.StringIO(text))
    columns = [name.strip() for name in reader.fieldnames or []]
    if sorted(columns) != sorted(COMPRESSION_COLUMNS):
        raise PlotError(f"{path}: columns are {', '.join(columns) or 'missing'}, "
                        f"not {', '.join(COMPRESSION_COLUMNS)}")
    reader.fieldnames = columns

    points = {}
    for row in reader:
        where = f"{path}:{reader.line_num}"
        if None in row or None in row.values():
            raise PlotError(f"{where}: expected {len(COMPRESSION_COLUMNS)} fields")
        side = row["side"].strip()
        if side not in SIDES:
            raise PlotError(f"{where}: side '{side}' is neither {' nor '.join(SIDES)}")
        try:
            offset, power, gain = (float(row[name]) for name in COMPRESSION_COLUMNS[1:])
        except ValueError as error:
            raise PlotError(f"{where}: {error}") from error
        if not all(map(math.isfinite, (offset, power, gain))):
            raise PlotError(f"{where}: values must be finite")
        points.setdefault((side, offset), []).append((power, gain))
    if not points:
        raise PlotError(f"{path}: no rows")

    curves = {}
    for key, curve in sorted(points.items()):
        curve.sort()
        power = np.array([point[0] for point in curve])
        gain = np.array([point[1] for point in curve])
        if power.size < 2:
            raise PlotError(f"{path}: the {key[0]} curve at {key[1]:g} mV has a single point")
        if np.any(np.diff(power) == 0):
            raise PlotError(f"{path}: the {key[0]} curve at {key[1]:g} mV repeats an input power")
        curves[key] = (power, gain)
    return curves


def load_compression(run, corners):
    folder = run / "spec" / "model"
    if not any((folder / corner / COMPRESSION_FILE).is_file() for corner in corners):
        raise PlotError(f"{shown(run)}: no {COMPRESSION_FILE} under spec/model/, so the model bench has not run "
                        f"here (use --skip-compression to plot the rest)")
    return {corner: read_compression(folder / corner / COMPRESSION_FILE) for corner in corners}


# figures

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, list(axes[:, 0])


def finish(figure, axes, note):
    for ax in axes:
        ax.grid(True, which="major", color="0.85", linewidth=0.6)
        ax.tick_params(labelsize=8)
    figure.text(0.012, 0.012, note, fontsize=FOOTER_SIZE, color="0.35", va="bottom", ha="left",
                linespacing=1.3)
    figure.tight_layout(rect=(0, 0.075, 1, 1), h_pad=0.6)
    return figure


def log_frequency_axis(ax):
    ax.set_xscale("log")
    ax.set_xlim(sparam.STABILITY_BAND[0] / GHZ, sparam.STABILITY_BAND[1] / GHZ)
    ax.xaxis.set_major_locator(FixedLocator(LOG_TICKS))
    ax.xaxis.set_minor_locator(NullLocator())
    ax.xaxis.set_major_formatter(FuncFormatter(lambda value, position: f"{value:g}"))


def shade_band(ax):
    ax.axvspan(sparam.BAND[0] / GHZ, sparam.BAND[1] / GHZ, color=BAND_COLOUR, zorder=0, linewidth=0)


def band_limit(ax, value, unit, span=sparam.BAND):
    ax.plot([span[0] / GHZ, span[1] / GHZ], [value, value], color=LIMIT_COLOUR, linestyle="--",
            linewidth=1.2, label=f"limit {value:g} {unit}".rstrip())


def corner_legend(ax, location="best"):
    ax.legend(fontsize=7.5, loc=location, ncol=2, framealpha=0.9)


def s_parameter_plot(data, name, row, column, limit_value, note, setting=""):
    figure, (ax,) = new_figure()
    shade_band(ax)
    for corner, corner_data in data.items():
        network = corner_data["network"]
        ax.plot(network.f / GHZ, sparam.db20(network.s[:, row, column]), color=CORNER_COLOURS.get(corner),
                linewidth=1.1, label=corner)
    for value in (limit_value if isinstance(limit_value, tuple) else (limit_value,)):
        if value is not None:
            band_limit(ax, value, "dB")
    log_frequency_axis(ax)
    low, high = (edge / GHZ for edge in sparam.BAND)
    ax.set_title(f"{name}{setting}, band {low:g} to {high:g} GHz shaded", fontsize=10)
    ax.set_xlabel("Frequency (GHz)", fontsize=9)
    ax.set_ylabel(f"|{name}| (dB)", fontsize=9)
    corner_legend(ax)
    return finish(figure, [ax], note)


def noise_plot(data, limit_value, note, setting=""):
    figure, (ax,) = new_figure()
    for corner, corner_data in data.items():
        frequency, nf_db = corner_data["noise"]
        ax.plot(frequency / GHZ, nf_db, color=CORNER_COLOURS.get(corner), linewidth=1.3, label=corner)
    band_limit(ax, limit_value, "dB")
    ax.set_xlim(sparam.BAND[0] / GHZ, sparam.BAND[1] / GHZ)
    low, high = ax.get_ylim()
    ax.set_ylim(min(low, 0), max(high, limit_value + 0.5))
    ax.set_title(f"Noise figure{setting}, source at 290 K", fontsize=10)
    ax.set_xlabel("Frequency (GHz)", fontsize=9)
    ax.set_ylabel("NF (dB)", fontsize=9)
    corner_legend(ax, "lower right")
    return finish(figure, [ax], note)


def stability_plot(data, k_limit, mu_limit, note):
    figure, (k_ax, mu_ax) = new_figure(rows=2)
    for corner, corner_data in data.items():
        network = corner_data["network"]
        k, mu, _ = sparam.stability(network)
        k_ax.plot(network.f / GHZ, k, color=CORNER_COLOURS.get(corner), linewidth=1.1, label=corner)
        mu_ax.plot(network.f / GHZ, mu, color=CORNER_COLOURS.get(corner), linewidth=1.1, label=corner)
    band_limit(k_ax, k_limit, "", sparam.STABILITY_BAND)
    band_limit(mu_ax, mu_limit, "", sparam.STABILITY_BAND)
    k_ax.set_yscale("log")
    k_ax.set_ylim(bottom=min(0.5, k_ax.get_ylim()[0]))
    k_ax.yaxis.set_major_formatter(FuncFormatter(lambda value, position: f"{value:g}"))
    mu_ax.set_ylim(bottom=min(0, mu_ax.get_ylim()[0]))
    log_frequency_axis(mu_ax)
    k_ax.set_title("Stability", fontsize=10, loc="left")
    k_ax.set_ylabel("Rollett K", fontsize=9)
    mu_ax.set_ylabel("mu", fontsize=9)
    mu_ax.set_xlabel("Frequency (GHz)", fontsize=9)
    k_ax.legend(fontsize=7, loc="lower right", bbox_to_anchor=(1, 1), ncol=6, frameon=False,
                handlelength=1.5, columnspacing=1.0, borderaxespad=0.1)
    return finish(figure, [k_ax, mu_ax], note)


def compression_plot(curves, corner, power_limit, note):
    figure, (ax,) = new_figure()
    offsets = sorted({offset for _, offset in curves})
    colours = {offset: OFFSET_COLOURS[index % len(OFFSET_COLOURS)] for index, offset in enumerate(offsets)}
    for (side, offset), (power, gain) in curves.items():
        style = {"linestyle": "-", "marker": None} if side == "model" else {"linestyle": "--", "marker": "o"}
        shift = f"{offset:+g} mV" if offset else "0 mV"
        ax.plot(power, gain, color=colours[offset], linewidth=1.2, markersize=3.5,
                label=f"{side}, offset {shift}", **style)
    ax.axvline(power_limit, color=LIMIT_COLOUR, linestyle=":", linewidth=1.2,
               label=f"limit {power_limit:g} dBm")
    ax.set_title(f"Gain against input power, {corner}", fontsize=10)
    ax.set_xlabel("Input power (dBm)", fontsize=9)
    ax.set_ylabel("Gain (dB)", fontsize=9)
    ax.legend(fontsize=7.5, loc="lower left", framealpha=0.9)
    return finish(figure, [ax], note)


def render(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    return buffer.getvalue()


# main

def build(run, corners=None, skip_compression=False, compression_corners=None, name=None):
    """Every PNG of the run as bytes, keyed by file name. Nothing is written here."""
    run = Path(run)
    check_run(run)
    all_corners, limits = specification()
    report = read_report(run)
    unknown = [corner for corner in corners or [] if corner not in all_corners]
    if unknown:
        raise PlotError(f"{', '.join(unknown)}: not a corner of the specification ({', '.join(all_corners)})")
    corners = corners or run_corners(run, report is not None, all_corners)

    data = {corner: load_corner(run, corner) for corner in corners}
    first, *others = corners
    for corner in others:
        if data[corner]["cells"] != data[first]["cells"]:
            raise PlotError(f"the netlists of corners {first} and {corner} differ "
                            f"({netlist_line(data[first]['cells'])} against {netlist_line(data[corner]['cells'])})")
    note = footer(run, report, data[first]["cells"], name)
    compression = None if skip_compression else load_compression(run, corners)

    pngs = {
        "s21.png": render(s_parameter_plot(data, "S21", 1, 0, limit(limits, "sparam.s21_min_db", "min"), note)),
        "s11.png": render(s_parameter_plot(data, "S11", 0, 0, limit(limits, "sparam.s11_max_db", "max"), note)),
        "s22.png": render(s_parameter_plot(data, "S22", 1, 1, None, note)),
        "noise_figure.png": render(noise_plot(data, limit(limits, "sparam.nf_max_db", "max"), note)),
        "stability.png": render(stability_plot(data, limit(limits, "sparam.k_min", "min"),
                                               limit(limits, "sparam.mu_min", "min"), note)),
    }
    if (run / "spec" / LOW_BENCH).is_dir():
        pngs.update(low_setting_plots(run, corners, note))
    if compression:
        power_limit = limit(limits, "model.ip1db_dbm", "min")
        chosen = compression_corners or list(compression)
        unknown = [corner for corner in chosen if corner not in compression]
        if unknown:
            raise PlotError(f"no compression curves for {', '.join(unknown)}")
        for corner in chosen:
            curves = compression[corner]
            pngs[f"compression_{corner}.png"] = render(compression_plot(curves, corner, power_limit, note))
    return pngs


def low_setting_plots(run, corners, note):
    limits = low_limits()
    data = {corner: load_corner(run, corner, LOW_BENCH) for corner in corners}
    setting = " in the low gain setting"
    return {
        "low_s21.png": render(s_parameter_plot(data, "S21", 1, 0, (limits["s21_min"], limits["s21_max"]), note,
                                               setting)),
        "low_s11.png": render(s_parameter_plot(data, "S11", 0, 0, limits["s11"], note, setting)),
        "low_s22.png": render(s_parameter_plot(data, "S22", 1, 1, None, note, setting)),
        "low_noise_figure.png": render(noise_plot(data, limits["nf"], note, setting)),
        "low_stability.png": render(stability_plot(data, limits["k"], limits["mu"], note)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/plots.py",
                                     description="Datasheet plots of a signoff run folder.")
    parser.add_argument("run", nargs="?", type=Path, default=DEFAULT_RUN,
                        help="a whole run's folder or a signoff sim folder (default build/signoff/lna)")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUTPUT, help="folder for the PNGs (default doc/plots)")
    parser.add_argument("--corner", action="append", help="plot this corner only (may be repeated)")
    parser.add_argument("--compression-corner", action="append",
                        help="draw the compression curve at this corner only (may be repeated)")
    parser.add_argument("--name", help="words naming the run in each footer (default: its folder)")
    parser.add_argument("--skip-compression", action="store_true",
                        help="leave out the compression plots, for a run without the model bench")
    arguments = parser.parse_args(argv)

    try:
        pngs = build(arguments.run, arguments.corner, arguments.skip_compression, arguments.compression_corner,
                     arguments.name)
    except PlotError as error:
        print(f"plots: error: {error}. No PNG written.", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, png in pngs.items():
        path = arguments.out / name
        path.write_bytes(png)
        print(f"{shown(path)}: {len(png) / 1024:.0f} kB")
    if arguments.skip_compression:
        print("plots: compression left out (--skip-compression)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
