"""The gate-resistance run's netlist edit, on a made-up extracted stack."""

import importlib.util
import re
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


# every estimate: figures and the netlist edit

HIGH = {"rdn": 128.4, "rdp": 218.7, "rp1": 53.52, "rl1": 14.02, "rm1": 0.139, "rm2": 0.139,
        "rm3": 0.0533, "rcn": 296.1, "rcp": 789.0, "rcp1": 213.88, "rcl1": 18.61, "rcvia": 11.85,
        "rcvia2": 6.623, "rcvia3": 6.623}


def only(**figures):
    return {name: figures.get(name, 0.0) for name in HIGH}


def device(name):
    return next(d for d in gate_resistance.DEVICES if d.name == name)


def test_a_line_fed_at_one_end_is_a_third_and_at_its_centre_a_sixth():
    assert gate_resistance.spread(1.0, (0.0, 1.0), (0.0, 0.0)) == pytest.approx(1 / 3)
    assert gate_resistance.spread(1.0, (-1.0, 1.0), (0.0, 0.0)) == pytest.approx(1 / 6)
    assert gate_resistance.spread(1.0, (-1.0, 1.0), (-1.0, 1.0)) == 0


def test_cuts_follow_the_kit_pitch():
    assert gate_resistance.cuts((-1.785, 1.785), *gate_resistance.LICON) == 11
    assert gate_resistance.cuts((-1.69, 1.69), *gate_resistance.MCON) == 9
    assert gate_resistance.cuts((0.0, 0.17), *gate_resistance.LICON) == 1
    with pytest.raises(ValueError):
        gate_resistance.cuts((0.0, 0.1), *gate_resistance.LICON)


def test_m3_source_licons_by_hand():
    # 33 columns of 11 p+ licons at 789 ohm
    m3 = device("M3")
    assert gate_resistance.terminal_ohm(m3, m3.source, only(rcp=789.0)) == pytest.approx(789 / 11 / 33)
    # and the M3 drains: four licons a column, 32 columns
    assert gate_resistance.terminal_ohm(m3, m3.drain, only(rcp=789.0)) == pytest.approx(789 / 4 / 32)


def test_a_gate_finger_at_the_high_corner():
    m1 = device("M1")
    finger, whole = gate_resistance.gate_ohm(m1, HIGH)
    assert finger == pytest.approx(53.52 * 4 / 0.15 / 12 + (213.88 + 18.61) / 2)
    assert whole == pytest.approx(finger / 64 + gate_resistance.feed_ohm(m1.feed, HIGH))
    assert 3.5 < whole < 4.5


def kit_file(tmp_path, drop=None, value=None):
    lines = [".param"]
    for name, figure in HIGH.items():
        if name == drop:
            continue
        lines.append(f"+ {name}={value if value and name == 'rcn' else figure}")
    path = tmp_path / "res_high__cap_high.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_kit_figures_are_read(tmp_path):
    assert gate_resistance.kit_figures(kit_file(tmp_path)) == pytest.approx(HIGH)


@pytest.mark.parametrize("drop, value", [("rcp1", None), (None, "abc"), (None, "-5")])
def test_a_missing_or_garbled_kit_figure_fails(tmp_path, drop, value):
    with pytest.raises(SystemExit):
        gate_resistance.kit_figures(kit_file(tmp_path, drop, value))


def test_a_missing_kit_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        gate_resistance.kit_figures(tmp_path / "none.spice")


def follower(fingers=24):
    lines = [".subckt lna_buffer OUT1 RFOUT VBBUF VNSINK VDD VSS VSUB"]
    for k in range(fingers):
        # extraction writes either end first
        ends = ("RFOUT", "VDD") if k % 2 else ("VDD", "RFOUT")
        lines.append(f"X{k} {ends[0]} gate {ends[1]} RFOUT sky130_fd_pr__nfet_01v8 w=5 l=0.15")
    for k in range(200):
        lines.append(f"X{100 + k} RFOUT nsg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1")
    lines += ["X400 VBBUF x1 VSUB sky130_fd_pr__res_high_po_0p35 l=25",
              "X401 nsg VNSINK VSUB sky130_fd_pr__res_high_po_0p35 l=20", ".ends lna_buffer"]
    return "\n".join(lines)


def test_every_finger_takes_its_drain_and_source_resistors():
    table = gate_resistance.estimates(HIGH)
    text = gate_resistance.with_estimates(follower(), "lna_buffer", table)
    sf2 = table["SF2"]
    drains = [float(line.split()[3]) for line in text.splitlines() if re.match(r"Rd_SF2_d\d", line)]
    sources = [line.split() for line in text.splitlines() if re.match(r"Rs_SF2_s\d", line)]
    assert len(drains) == 24 and len(sources) == 24
    assert 1 / sum(1 / ohm for ohm in drains) == pytest.approx(sf2["drain"], rel=1e-3)
    assert all(words[1] == "RFOUT" for words in sources)
    # the body stays on RFOUT, and either orientation keeps its drain on VDD
    assert "X0 SF2_d1 gate_finger1 SF2_s1 RFOUT" in text
    assert "X1 SF2_s2 gate_finger2 SF2_d2 RFOUT" in text
    assert f"Rfeed_gate gate gate_feed {sf2['feed']:.4g}" in text
    assert sum(1 for line in text.splitlines() if line.startswith("Rd_SF2_sink_d")) == 200
    assert "X400 VBBUF x1 VSUB" in text and "X401 nsg VNSINK VSUB" in text


def test_a_finger_on_another_net_is_not_counted():
    broken = follower().replace("X3 RFOUT gate VDD", "X3 RFOUT gate VSS")
    with pytest.raises(SystemExit):
        gate_resistance.with_estimates(broken, "lna_buffer", gate_resistance.estimates(HIGH))


def test_the_sink_is_not_taken_for_the_follower():
    roles = {}
    assert gate_resistance.role("onoise_r.xdut.xcore.xbuffer.rd_sf2_sink_d3", roles) == "SF2 sink contacts"
    assert gate_resistance.role("onoise_r.xdut.xcore.xbuffer.rs_sf2_s3", roles) == "SF2 contacts"
    assert gate_resistance.role("onoise_r.xdut.xcore.xinput.rg_gn_finger7", roles) == "M1 gate resistance"
    assert gate_resistance.role("onoise_r.xdut.rlg", roles) == "Lg loss"


def test_the_configuration_copy_takes_every_leaf():
    blocks = "".join(f'[[cell]]\nname = "{cell}"\nlayout = "build/layout/{{cell}}.gds"\n'
                     for cell in ("lna_input", "lna_buffer"))
    copy = gate_resistance.config_copy(blocks, {"lna_input": "a.spice", "lna_buffer": "b.spice"})
    assert 'schematic = "a.spice"' in copy and 'schematic = "b.spice"' in copy
    assert "build/layout" not in copy
    with pytest.raises(SystemExit):
        gate_resistance.config_copy(blocks, {"lna_feedback": "c.spice"})


def test_the_cascode_is_not_taken_for_the_bias_cascode(tmp_path):
    path = tmp_path / "lna_input.spice"
    path.write_text(".subckt lna_input IN GN GP OUT1 IBN VBN VBP VCAS VDD VSS\n"
                    "X1 M2_d1 VCAS_finger1 M2_s1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15\n"
                    "X2 M2D_d1 VCAS M2D_s1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15\n"
                    "X3 IBN VCAS nxd VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15\n.ends lna_input\n")
    roles = gate_resistance.element_roles({"lna_input": path})
    assert roles[("lna_input", "x1")] == "M2"
    assert roles[("lna_input", "x2")] == "M2D"
    assert roles[("lna_input", "x3")] == "M2D"
