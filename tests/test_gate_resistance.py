"""The gate-resistance run's netlist edit, on a made-up extracted stack."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("gate_resistance", ROOT / "benches/gate_resistance.py")
gate_resistance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate_resistance)


def extracted(m1=64, m3=64):
    lines = [".subckt lna_input IN GN GP OUT1 IBN VBN VBP VCAS VDD VSS"]
    lines += [f"X{k} nx GN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15" for k in range(m1)]
    lines += [f"X{100 + k} OUT1 GP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15" for k in range(m3)]
    lines += ["X300 VSS GN VSS VSS sky130_fd_pr__pfet_01v8 w=4 l=0.15",
              "X301 VBN GN VSS sky130_fd_pr__res_high_po_0p35 l=18.4", ".ends lna_input"]
    return "\n".join(lines)


def test_a_finger_is_a_twelfth_of_its_poly_and_two_licons():
    assert gate_resistance.finger_ohm() == pytest.approx(55.6 * 4 / 0.15 / 12 + 243.28 / 2)
    assert gate_resistance.finger_ohm() == pytest.approx(245.2, abs=0.1)


def test_every_finger_gets_its_own_resistor():
    text = gate_resistance.with_gate_resistance(extracted())
    resistors = [line for line in text.splitlines() if line.startswith("Rg_")]
    assert len(resistors) == 128
    assert all(line.split()[1] in ("GN_feed", "GP_feed") for line in resistors)
    assert "Rfeed_GN GN GN_feed 0.26" in text and "Rfeed_GP GN" not in text
    assert "X0 nx GN_finger1 VSS VSS" in text
    # a pfet on GN and the resistor on GN keep their gate
    assert "X300 VSS GN VSS VSS" in text and "X301 VBN GN VSS" in text
    assert text.index("Rfeed_GP") < text.index(".ends")


@pytest.mark.parametrize("m1, m3", [(63, 64), (64, 65), (0, 0)])
def test_a_wrong_finger_count_fails(m1, m3):
    with pytest.raises(SystemExit):
        gate_resistance.with_gate_resistance(extracted(m1, m3))


def test_the_configuration_copy_needs_the_input_layout_block():
    block = '[[cell]]\nname = "lna_input"\nlayout = "build/layout/{cell}.gds"\n'
    copy = gate_resistance.config_copy("x = 1\n" + block)
    assert 'schematic = "build/gate_resistance/lna_input.spice"' in copy and 'layout = ""' in copy
    with pytest.raises(SystemExit):
        gate_resistance.config_copy("x = 1\n")
