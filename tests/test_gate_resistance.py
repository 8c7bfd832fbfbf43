"""The gate-resistance record's configuration copies and its noise breakdown's parts."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("gate_resistance", ROOT / "benches/gate_resistance.py")
gate_resistance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate_resistance)

CONFIG = (ROOT / "signoff/lna.toml").read_text()


def test_the_configuration_runs_the_estimates_bench_on_the_sparam_deck():
    match = gate_resistance.estimates_bench(CONFIG)
    assert "python3 -m anthem_reuse.estimates --deck benches/sparam.sp" in match.group(1)
    assert "lna_buffer" in match.group(2)


def test_a_package_case_replaces_the_deck_of_the_estimates_bench_alone():
    copy = gate_resistance.with_deck(CONFIG, "build/ground_sweep/package.sp")
    assert "--deck build/ground_sweep/package.sp" in copy
    assert "--deck benches/sparam.sp" not in copy
    assert 'deck = "benches/package.sp"' in copy and 'deck = "benches/sparam.sp"' in copy
    assert len(copy) == len(CONFIG) + len("build/ground_sweep/package.sp") - len("benches/sparam.sp")


def test_the_breakdown_bench_adds_to_the_configuration():
    copy = gate_resistance.breakdown_config(CONFIG)
    assert copy.startswith(CONFIG)
    added = copy[len(CONFIG):]
    assert 'name = "breakdown"' in added
    assert "--deck benches/noise_breakdown.sp --figures none" in added


def test_a_configuration_without_the_estimates_bench_fails():
    with pytest.raises(SystemExit):
        gate_resistance.with_deck(CONFIG.replace('name = "estimates"', 'name = "other"'), "x.sp")
    with pytest.raises(SystemExit):
        gate_resistance.breakdown_config(CONFIG.replace("--deck benches/sparam.sp", "--deck x.sp"))


PARTS = {("lna_buffer", "x8"): ("SF2", None), ("lna_buffer", "x100"): ("SF2 sink", None),
         ("lna_feedback", "x77"): ("RF", None),
         ("lna_buffer", "rest_sf2_g"): ("SF2", "gate"), ("lna_buffer", "rest_sf2_sink_d"): ("SF2 sink", "drain"),
         ("lna_input", "rest_m1_s"): ("M1", "source")}


@pytest.mark.parametrize("name, found", [
    ("onoise_m.xdut.xcore.xbuffer.x8.msky130_fd_pr__nfet_01v8", "SF2"),
    ("onoise_m.xdut.xcore.xbuffer.x100.msky130_fd_pr__nfet_01v8", "SF2 sink"),
    ("onoise_r.xdut.xcore.xbuffer.rest_sf2_g", "SF2 gate estimate"),
    ("onoise_r.xdut.xcore.xbuffer.rest_sf2_sink_d", "SF2 sink drain and source estimates"),
    ("onoise_r.xdut.xcore.xinput.rest_m1_s", "M1 drain and source estimates"),
    ("onoise_r.xdut.xcore.xfeedback.x77.x0.r1", "RF"),
    ("onoise_r.xdut.xcore.xfeedback.x75.x0.r1", "lna_feedback, other"),
    ("onoise_r.xdut.rlg", "Lg loss"),
    ("onoise_m.xdut.xbias.xmpb.msky130_fd_pr__pfet_01v8", "lna_bias"),
    ("onoise_d.xdut.xcore.xpwell.dsky130_fd_pr__model__parasitic__diode_pw2dn",
     "rails and the buffer's well junction"),
])
def test_each_noise_source_finds_its_part(name, found):
    assert gate_resistance.part(name, PARTS) == found


def leaves():
    """The made-up feedback and replica, with an input and a buffer that hold a resistor each."""
    text = (ROOT / "tests/cases/estimates_leaves.spice").read_text()
    return text + "".join(f".subckt {cell} A B\nX1 A B VSS sky130_fd_pr__res_high_po_0p35 l=18.4\n.ends {cell}\n"
                          for cell in ("lna_input", "lna_buffer"))


def test_rf_is_the_one_wide_poly_resistor_of_the_feedback():
    found = gate_resistance.resistor_parts(leaves())
    assert found[("lna_feedback", "x73")] == ("RF", None)
    assert found[("lna_feedback", "x72")] == ("lna_feedback bias resistors", None)
    assert found[("lna_buffer", "x1")] == ("lna_buffer bias resistors", None)
    with pytest.raises(SystemExit):
        gate_resistance.resistor_parts(leaves().replace("res_high_po_2p85", "res_high_po_0p35"))
