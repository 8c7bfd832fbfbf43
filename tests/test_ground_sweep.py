"""The ground sweep's deck edits on the package decks, and its search on made-up margins."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("ground_sweep", ROOT / "benches/ground_sweep.py")
ground_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ground_sweep)

GROUND = (ROOT / "benches/package_ground.sp").read_text()
BOARD = (ROOT / "benches/package_board.inc").read_text()
CORE = (ROOT / "spice/lna_core.sp").read_text()


def elements(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line[:1].isalpha()}


# common ground

def test_the_common_inductance_takes_the_new_value_and_nothing_else_changes():
    edited = ground_sweep.with_common(GROUND, 37)
    assert elements(edited)["Lcommon"] == ["board_gnd", "0", "37p"]
    assert edited.count("37p") == 1
    changed = [pair for pair in zip(GROUND.splitlines(), edited.splitlines()) if pair[0] != pair[1]]
    assert changed == [("Lcommon board_gnd 0 150p", "Lcommon board_gnd 0 37p")]
    assert elements(ground_sweep.with_common(GROUND, 0))["Lcommon"][-1] == "0p"


def test_a_deck_without_lcommon_or_with_two_fails():
    with pytest.raises(SystemExit):
        ground_sweep.with_common(GROUND.replace("Lcommon board_gnd 0 150p", "Vground board_gnd 0 0"), 100)
    with pytest.raises(SystemExit):
        ground_sweep.with_common(GROUND.replace("Lcommon board_gnd 0 150p",
                                                "Lcommon board_gnd mid 150p\nLcommon mid 0 150p"), 100)


def test_includes_are_made_absolute_from_the_deck_folder():
    text = ground_sweep.absolute_includes(GROUND, ROOT / "benches")
    assert f".include {ROOT / 'spice/lna_top.sp'}" in text
    assert f".include {ROOT / 'benches/package_board.inc'}" in text
    assert ".lib $PDK_ROOT/" in text


# the search

@pytest.mark.parametrize("crossing", [37.4, 400.0, 1234.5, 1990.0])
def test_the_search_finds_a_falling_crossing_within_a_step(crossing):
    asked = []

    def margin(ph):
        asked.append(ph)
        return 2.0 - ph / crossing

    found, at_zero = ground_sweep.largest(margin)
    assert at_zero == 2.0
    assert crossing - ground_sweep.STEP_PH <= found < crossing
    assert all(0 <= ph <= ground_sweep.LARGEST_PH for ph in asked)


@pytest.mark.parametrize("crossing", [3.0, 1000.5, 999.5])
def test_the_search_holds_when_it_closes_in_from_either_side(crossing):
    # 1000.5 is first approached from below (1000 stable) and 999.5 from above (1000 unstable)
    stable = []

    def margin(ph):
        value = 1.5 if ph < crossing else 0.5
        stable.append((ph, value > 1))
        return value

    found, _ = ground_sweep.largest(margin)
    assert crossing - ground_sweep.STEP_PH <= found < crossing
    assert (found, True) in stable
    assert any(ph > found and not ok and ph - found <= ground_sweep.STEP_PH for ph, ok in stable)


def test_unstable_with_none_added_is_not_searched_and_stable_to_the_top_is_told():
    asked = []

    def unstable(ph):
        asked.append(ph)
        return 0.9 + ph

    assert ground_sweep.largest(unstable) == (None, 0.9)
    assert asked == [0]
    assert ground_sweep.largest(lambda ph: 1.5)[0] == ground_sweep.LARGEST_PH


# the wide sweep

def test_each_route_goes_in_series_with_its_own_pin():
    routed = ground_sweep.with_routes(CORE)
    found = elements(routed)
    assert found["Xfeedback"][:2] == ["OUT1_feedback", "GN_feedback"]
    assert found["Xbuffer"][:2] == ["OUT1_buffer", "RFOUT_buffer"]
    assert found["Lroute_OUT1_buffer"] == ["OUT1", "OUT1_buffer_l", "48p"]
    assert found["Rroute_OUT1_buffer"] == ["OUT1_buffer_l", "OUT1_buffer", "0.6"]
    assert found["Lroute_RFOUT_buffer"] == ["RFOUT", "RFOUT_buffer_l", "64p"]
    assert found["Lroute_GN_feedback"] == ["GN", "GN_feedback_l", "32p"]
    assert routed.index("Lroute_") < routed.lower().index(".ends lna_core")
    # the input stage keeps OUT1 itself
    assert found["Xinput"][3] == "OUT1"


def test_a_route_on_a_missing_pin_fails():
    with pytest.raises(SystemExit):
        ground_sweep.with_routes(CORE.replace("Xbuffer OUT1 RFOUT", "Xbuffer OUT2 RFOUT"))
    with pytest.raises(SystemExit):
        ground_sweep.with_routes(CORE.replace("Xfeedback OUT1 GN", "Xfeedback OUT1 OUT1"))


def test_the_wide_board_reaches_40_ghz_in_both_sweeps():
    wide = ground_sweep.wide_board(BOARD)
    assert wide.count("ac lin 3991 0.1G 40G") == 2 and "20G" not in wide
    with pytest.raises(SystemExit):
        ground_sweep.wide_board(BOARD.replace("ac lin 1991 0.1G 20G", "ac dec 100 0.1G 20G", 1))


def test_the_wide_deck_runs_the_routes_case_on_the_routed_copies(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    deck = ground_sweep.wide_files(tmp_path)
    text = deck.read_text()
    assert ".param lground=0.5n lsupply=1n rpin=50m lroute=150p rroute=0.3" in text
    assert f".include {tmp_path / 'lna_top.sp'}" in text
    assert f".include {tmp_path / 'package_board.inc'}" in text
    assert f".include {tmp_path / 'lna_core.sp'}" in (tmp_path / "lna_top.sp").read_text()
    assert f".include {ROOT / 'build/lna_ota.spice'}" in (tmp_path / "lna_top.sp").read_text()
    assert "Lroute_GN_feedback" in (tmp_path / "lna_core.sp").read_text()
    assert "40G" in (tmp_path / "package_board.inc").read_text()


def test_a_missing_include_to_redirect_fails(tmp_path):
    with pytest.raises(SystemExit):
        ground_sweep.absolute_includes(GROUND.replace(".include ../spice/lna_top.sp\n", ""), ROOT / "benches",
                                       {ROOT / "spice/lna_top.sp": tmp_path / "lna_top.sp"})


def test_the_configuration_copy_edits_one_bench_alone():
    config = (ROOT / "signoff/lna.toml").read_text()
    copy = ground_sweep.replace_once(config, "--deck benches/package_routes.sp", "--deck build/x.sp", "lna.toml")
    assert "--deck build/x.sp" in copy and "--deck benches/sparam.sp" in copy
    assert 'deck = "benches/package_ground.sp"' in config
    with pytest.raises(SystemExit):
        ground_sweep.replace_once(config, 'post = "python3 -m anthem_reuse.sparam', "x", "lna.toml")
