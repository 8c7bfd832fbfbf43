"""The ground sweep's deck edit and its search, on the package bench and on made-up margins."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("ground_sweep", ROOT / "benches/ground_sweep.py")
ground_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ground_sweep)

DECK = (ROOT / "benches/package.sp").read_text()


def elements(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line[:1].isalpha()}


def test_every_ground_pin_lands_on_the_common_inductance():
    found = elements(ground_sweep.variant(DECK, 120, False))
    pins = [name for name in found if name.startswith("Rvss")]
    assert len(pins) == 4 and all(found[name][1] == "board" for name in pins)
    assert found["Lcommon"] == ["board", "0", "120p"]
    # supply pins, ports and the buffer's rails are left as they are
    assert found["Rvdd"][1] == "SUPPLY" and found["R1"][1] == "p1"
    assert found["Xdut"][-3:] == ["VDDB", "VSSB", "lna_top"]


def test_no_inductance_is_a_short_and_one_pair_joins_the_rails():
    found = elements(ground_sweep.variant(DECK, 0, True))
    assert "Lcommon" not in found and found["Vcommon"] == ["board", "0", "0"]
    assert found["Xdut"][-3:] == ["VDD", "VSS", "lna_top"]
    assert found["Lvssb"][0] == "VSS" and found["Lvddb"][0] == "VDD" and found["Cpad2"][1] == "VSS"


def test_a_deck_without_its_four_ground_pins_fails():
    with pytest.raises(SystemExit):
        ground_sweep.variant(DECK.replace("Rvss3 pin_vss3 0 {rpin}\n", ""), 100, False)
    with pytest.raises(SystemExit):
        ground_sweep.variant(DECK.replace("Rvss1 pin_vss1 0", "Rvss1 pin_vss1 SUPPLY"), 100, False)


@pytest.mark.parametrize("crossing", [37.0, 400.0, 1234.0])
def test_the_search_finds_the_crossing_within_a_step(crossing):
    found, at_zero = ground_sweep.largest(lambda ph: 2.0 - ph / crossing)
    assert at_zero == 2.0
    assert crossing - ground_sweep.STEP_PH <= found <= crossing


def test_unstable_at_zero_and_stable_everywhere_are_told_apart():
    assert ground_sweep.largest(lambda ph: 0.9 - ph) == (None, 0.9)
    assert ground_sweep.largest(lambda ph: 1.5)[0] == ground_sweep.LARGEST_PH


def test_each_route_goes_in_series_with_its_own_pin():
    core = (ROOT / "spice/lna_core.sp").read_text()
    routed = ground_sweep.with_routes(core)
    found = elements(routed)
    assert found["Xfeedback"][:2] == ["OUT1_feedback", "GN_feedback"]
    assert found["Xbuffer"][:2] == ["OUT1_buffer", "RFOUT_buffer"]
    assert found["Lroute_OUT1_buffer"] == ["OUT1", "OUT1_buffer_l", "48p"]
    assert found["Rroute_OUT1_buffer"] == ["OUT1_buffer_l", "OUT1_buffer", "0.6"]
    assert routed.index("Lroute_") < routed.lower().index(".ends lna_core")
    # the input stage keeps OUT1 itself
    assert found["Xinput"][3] == "OUT1"


def test_a_route_on_a_missing_pin_fails():
    core = (ROOT / "spice/lna_core.sp").read_text().replace("Xbuffer OUT1 RFOUT", "Xbuffer OUT2 RFOUT")
    with pytest.raises(SystemExit):
        ground_sweep.with_routes(core)


def test_the_wide_deck_adds_the_rails_and_reaches_40_ghz(tmp_path):
    deck = ground_sweep.wide_deck(DECK, tmp_path / "lna_top.sp")
    assert ".param lground={0.5n+150p} lsupply={1n+150p} rpin={50m+0.3}" in deck
    assert deck.count("ac lin 3991 0.1G 40G") == 2
    assert str(tmp_path / "lna_top.sp") in deck
    with pytest.raises(SystemExit):
        ground_sweep.wide_deck(DECK.replace("ac lin 1991 0.1G 20G", "ac dec 100 0.1G 20G"), tmp_path)
