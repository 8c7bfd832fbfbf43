"""The bias and OTA schematics are typed out by scripts, and must equal what the scripts write."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("cell", ["lna_bias", "lna_ota", "lna_decap"])
def test_committed_schematic_is_the_scripts_output(cell, tmp_path):
    subprocess.run([sys.executable, ROOT / f"xschem/typeset/{cell}.py", tmp_path], check=True)
    for suffix in (".sch", ".sym"):
        assert (tmp_path / f"{cell}{suffix}").read_text() == (ROOT / f"xschem/{cell}{suffix}").read_text(), \
            f"xschem/{cell}{suffix} was edited by hand: change xschem/typeset/{cell}.py and run it"
