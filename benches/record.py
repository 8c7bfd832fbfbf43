"""Shared by the scripts that make the records outside CI: one bench at one corner through
`signoff sim`, its figures read from the run's own values.csv, and the record written out."""

import csv
import subprocess
import sys
import tomllib
from pathlib import Path

LIMITS = Path("signoff/lna.limits.toml")


def corners():
    """The corners of the locked limits, in their order."""
    names = [corner["name"] for corner in tomllib.loads(LIMITS.read_text()).get("corner", [])]
    if not names:
        sys.exit(f"{LIMITS}: no [[corner]] entries")
    return names


def revision():
    """The commit the runs were made on, and whether files other than the records differed from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc"], capture_output=True, text=True)
    if commit.returncode != 0 or changed.returncode != 0:
        sys.exit(f"git cannot name the commit of the runs:\n{commit.stderr}{changed.stderr}")
    name = f"commit {commit.stdout.strip()}"
    return name + (" with uncommitted changes" if changed.stdout.strip() else "")


def sim_values(config, bench, corner):
    """The rows of values.csv that one `signoff sim` run wrote for this corner."""
    values = Path(f"build/signoff/{Path(config).stem}.sim.{bench}/spec/values.csv")
    values.unlink(missing_ok=True)
    # signoff sim exits 1 when a row is missed, which the record shows, and 2 when it can't run
    result = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner],
                            capture_output=True, text=True)
    if result.returncode not in (0, 1) or not values.exists():
        sys.exit(f"signoff sim {config} {bench} at {corner} failed:\n{result.stdout}\n{result.stderr}")
    with values.open() as handle:
        return [row for row in csv.DictReader(handle) if row["where"] == corner]


def sim_figures(config, bench, corner):
    """The figures of every row that the run judged at this corner, by row name."""
    return {row["row"]: float(row["value"]) for row in sim_values(config, bench, corner)}


def write(path, lines):
    text = "\n".join(lines) + "\n"
    Path(path).write_text(text)
    print(text, end="")
    return 0
