"""Resistance estimates: the drawn counts, figures by hand, the netlist edit, the decks and the
operating-point check."""

from pathlib import Path

import pytest

from anthem_reuse import estimates, geometry
from anthem_reuse.estimates import EstimateError

CASES = Path(__file__).resolve().parent / "cases"

# the kit's res_high__cap_high figures
HIGH = {"rdn": 128.4, "rdp": 218.7, "rp1": 53.52, "rl1": 14.02, "rm1": 0.139, "rm2": 0.139,
        "rm3": 0.0533, "rm4": 0.0533, "rcn": 296.1, "rcp": 789.0, "rcp1": 213.88, "rcl1": 18.61,
        "rcvia": 11.85, "rcvia2": 6.623, "rcvia3": 6.623}


def only(**figures):
    return {name: figures.get(name, 1e-30) for name in HIGH}


def device(name):
    return next(d for d in geometry.DEVICES if d.name == name)


# collecting lines

def test_a_line_fed_at_one_end_is_a_third_and_at_its_centre_a_twelfth():
    assert estimates.collect(1.0, (0.0, 1.0), [(0.0, 0.0)]) == pytest.approx(1 / 3)
    assert estimates.collect(1.0, (-1.0, 1.0), [(0.0, 0.0)]) == pytest.approx(1 / 6)
    assert estimates.collect(1.0, (0.0, 1.0), [(0.0, 0.0), (1.0, 1.0)]) == pytest.approx(1 / 12)
    assert estimates.collect(1.0, (-1.0, 1.0), [(-1.0, 1.0)]) == 0


def test_a_lead_beyond_the_span_carries_the_whole_current_on_either_side():
    assert estimates.collect(2.0, (0.0, 1.0), [(1.5, 1.6)]) == pytest.approx(2 * (1 / 3 + 0.5))
    assert estimates.collect(2.0, (0.0, 1.0), [(-0.6, -0.5)]) == pytest.approx(2 * (1 / 3 + 0.5))
    # exits beyond both ends each take half, through half a lead's power
    assert estimates.collect(1.0, (-1.0, 1.0), [(-2.0, -2.0), (2.0, 2.0)]) == pytest.approx(
        2 * (1 / 12 + 1 * 0.25))


def test_a_line_without_length_or_exit_fails():
    with pytest.raises(EstimateError):
        estimates.collect(1.0, (1.0, 1.0), [(0.0, 0.0)])
    with pytest.raises(EstimateError):
        estimates.collect(1.0, (0.0, 1.0), [])


# the drawn counts, as the leaves' GDS holds them

@pytest.mark.parametrize("layer, span, count", [
    ("licon", (-1.785, 1.785), 11),   # a full column of the stack
    ("licon", (-0.765, 1.105), 6),    # M2's OUT1 columns
    ("licon", (-1.105, 0.085), 4),    # M3's OUT1 columns
    ("licon", (-2.44, 2.44), 14),     # SF2's columns
    ("mcon", (-1.69, 1.69), 9),
    ("mcon", (-0.4, 1.69), 6),        # M3's VDD columns
    ("via1", (-1.5, -0.7), 2),
    ("via1", (0.5, 2.1), 5),          # SF2's columns
    ("via2", (-0.5, 0.5), 2),         # a stripe over a row of SF2's sink
    ("via3", (16.4, 20.6), 10),
])
def test_cut_counts_follow_the_kit_rules(layer, span, count):
    assert geometry.cut_span(layer, span)[0] == count


def test_a_contact_area_too_small_for_a_cut_fails():
    with pytest.raises(ValueError):
        geometry.cut_count("licon", 0.1)


def test_the_stack_rows_match_the_layout_script():
    assert len(geometry.GN_BOTTOM) == 30 and len(geometry.GN_TOP) == 24
    assert geometry.NX_LINKS == pytest.approx([-11.76, -4.08, 4.08, 11.76])
    assert geometry.finger_pitch(0.15, 64) == pytest.approx(0.48)
    assert geometry.finger_pitch(1.0, 40) == pytest.approx(1.29)
    assert geometry.SINK2_STRIPES == pytest.approx([29.4, 42.3, 55.2, 68.1])


def test_row_end_columns_carry_one_finger():
    # 34 source columns for 64 fingers: 30 carry two fingers and four carry one
    m1 = device("M1")
    assert estimates.column_share(m1, m1.source) == pytest.approx((30 * 4 + 4) / 64 ** 2)
    assert estimates.column_share(m1, m1.drain) == pytest.approx(1 / 32)


def test_a_full_column_adds_nothing_of_diffusion_or_licons():
    for name in ("M1", "SF1", "SF1 sink", "SF2", "SF2 sink"):
        for terminal in (device(name).drain, device(name).source):
            assert estimates.partial_extra(device(name), terminal.column, HIGH) == pytest.approx(0, abs=1e-9)
    m3 = device("M3")
    assert estimates.partial_extra(m3, m3.drain.column, HIGH) > 200


# figures by hand from the kit's res_high figures

def test_m3_drain_by_hand():
    # one OUT1 column: li from four licons to one mcon, the mcon, via1 and via2
    li = 14.02 / 0.17 * (0.17 ** 3 + 0.85 ** 3) / (3 * 1.19 ** 2)
    above = li + 18.61 + 11.85 + 6.623
    # diffusion beyond 1.19 um of contacts on a 4 um finger, and four licons, against eleven
    strip = 218.7 / (0.48 - 0.15)
    partial = strip * (0.895 ** 3 + 1.915 ** 3) / (3 * 16) + 789 / 4
    full = strip * 2 * 0.215 ** 3 / (3 * 16) + 789 / 11
    # 32 columns of two fingers each, and the metal3 bus fed at both ends, 1.27 um past the columns
    bus = 0.0533 / 0.34 * 2 * (14.88 ** 3 / (3 * 29.76 ** 2) + 1.27 * 0.25)
    expected = (above + partial - full) / 32 + bus
    assert estimates.device_table(HIGH)["M3"].drain == pytest.approx(expected, rel=1e-4)
    assert 9.0 < expected < 9.5


def test_sf2_gate_by_hand():
    finger = 53.52 * 5 / 0.15 / 12 + (53.52 * 0.19 / 0.15 + 213.88 + 18.61) / 2
    bar = 0.139 / 0.30 * 2 * (2.445 ** 3 + 2.925 ** 3) / (3 * 11.04 ** 2)
    stacks = (11.85 + 6.623 + 6.623) / 2
    bottom = bar + stacks
    top = bottom + 0.0533 * (32.81 - 27.19) / 2
    route = 0.0533 * (27.19 - 13.955) / 2
    expected = finger / 24 + 1 / (1 / bottom + 1 / top) + route
    assert estimates.device_table(HIGH)["SF2"].gate == pytest.approx(expected, rel=1e-4)


def test_full_columns_leave_only_the_metal_above_the_contacts():
    # with every figure but the licon on diffusion near zero, a full column gives nothing, while
    # M2's partial drains give the difference of six licons against eleven
    table = estimates.device_table(only(rcn=296.1, rcp=789.0))
    assert table["M1"].source == pytest.approx(0, abs=1e-9)
    assert table["M2"].drain == pytest.approx((296.1 / 6 - 296.1 / 11) / 32, rel=1e-6)
    assert table["M3"].drain == pytest.approx((789 / 4 - 789 / 11) / 32, rel=1e-6)


def test_copies_scale_with_their_finger_count():
    table = estimates.device_table(HIGH)
    assert table["M1D"].source == pytest.approx(table["M1"].source * 32)
    assert table["M3R"].drain == pytest.approx(table["M3"].drain * 8)
    assert table["M2R"].gate == pytest.approx(table["M2"].gate * 8)
    assert table["SF1 sink"].gate is None and table["SF2 sink"].gate is None


# the kit's figures

def kit_file(tmp_path, drop=None, value=None):
    lines = [".param"]
    for name, figure in HIGH.items():
        if name != drop:
            lines.append(f"+ {name}={value if value and name == 'rcn' else figure}")
    path = tmp_path / "res_high__cap_high.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_kit_figures_are_read(tmp_path):
    assert estimates.kit_figures(kit_file(tmp_path)) == pytest.approx(HIGH)


@pytest.mark.parametrize("drop, value", [("rcp1", None), (None, "abc"), (None, "-5"), (None, "nan")])
def test_a_missing_or_garbled_kit_figure_fails(tmp_path, drop, value):
    with pytest.raises(EstimateError):
        estimates.kit_figures(kit_file(tmp_path, drop, value))


def test_a_missing_kit_file_fails(tmp_path):
    with pytest.raises(EstimateError, match="cannot read"):
        estimates.kit_figures(tmp_path / "none.spice")


def test_the_header_names_one_rescap_file(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /pdk/rescap/res_high__cap_high.spice\n"
                      ".include /pdk/rescap/res_high__cap_high__lin.spice\n")
    assert estimates.header_rescap(header) == Path("/pdk/rescap/res_high__cap_high.spice")
    header.write_text(".include /pdk/corners/ss.spice\n")
    with pytest.raises(EstimateError):
        estimates.header_rescap(header)
    with pytest.raises(EstimateError):
        estimates.header_rescap(tmp_path / "none.spice")


# the netlist edit

LEAVES = (CASES / "estimates_leaves.spice").read_text()
CELLS = ("lna_feedback", "lna_replica")


def subckt(text, name):
    lines = text.splitlines()
    start, end = estimates.subckt_spans(lines)[name]
    return [line.split() for line in lines[start + 1:end] if line and not line.startswith("*")]


def test_each_terminal_gets_one_resistor_at_its_own_net():
    table = estimates.device_table(HIGH)
    text, parts = estimates.lump(LEAVES, table, CELLS)
    resistors = {words[0]: words[1:] for words in subckt(text, "lna_feedback") if words[0].startswith("Rest_")}
    assert resistors == {
        "Rest_sf1_g": ["gate", "est_sf1_g", f"{table['SF1'].gate:.6g}"],
        "Rest_sf1_d": ["VDD", "est_sf1_d", f"{table['SF1'].drain:.6g}"],
        "Rest_sf1_s": ["source", "est_sf1_s", f"{table['SF1'].source:.6g}"],
        "Rest_sf1_sink_d": ["source", "est_sf1_sink_d", f"{table['SF1 sink'].drain:.6g}"],
        "Rest_sf1_sink_s": ["VSS", "est_sf1_sink_s", f"{table['SF1 sink'].source:.6g}"],
    }
    assert parts[("lna_feedback", "rest_sf1_sink_d")] == ("SF1 sink", "drain")
    assert parts[("lna_feedback", "x13")] == ("SF1 sink", None)


def test_fingers_written_either_way_round_keep_their_drain_and_source():
    text, _ = estimates.lump(LEAVES, estimates.device_table(HIGH), CELLS)
    fingers = {words[0]: words[1:5] for words in subckt(text, "lna_feedback") if words[0].startswith("X")}
    # X0 was VDD gate source, X1 source gate VDD
    assert fingers["X0"] == ["est_sf1_d", "est_sf1_g", "est_sf1_s", "VSS"]
    assert fingers["X1"] == ["est_sf1_s", "est_sf1_g", "est_sf1_d", "VSS"]
    # the sink keeps its DC gate, and its drain is the follower's source net
    assert fingers["X12"] == ["est_sf1_sink_s", "VNSINK", "est_sf1_sink_d", "VSS"]
    assert fingers["X13"] == ["est_sf1_sink_d", "VNSINK", "est_sf1_sink_s", "VSS"]
    # everything else stays as extracted
    assert fingers["X72"] == ["gate", "VBSF", "VSS", "sky130_fd_pr__res_high_po_0p35"]
    assert "C1 source OUT1 3.4e-15" in text
    assert "ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15" in text


def test_the_replica_takes_the_stack_figures_on_its_own_nets():
    table = estimates.device_table(HIGH)
    text, _ = estimates.lump(LEAVES, table, CELLS)
    resistors = {words[0]: words[1:] for words in subckt(text, "lna_replica") if words[0].startswith("Rest_")}
    assert resistors["Rest_m3r_d"][:2] == ["VREP", "est_m3r_d"]
    assert float(resistors["Rest_m3r_d"][2]) == pytest.approx(table["M3"].drain * 8, rel=1e-5)
    assert resistors["Rest_m2r_s"][:2] == ["nxr", "est_m2r_s"]
    assert resistors["Rest_m1r_g"][:2] == ["VBN", "est_m1r_g"]
    fingers = [words[1:4] for words in subckt(text, "lna_replica") if words[0].startswith("X")]
    assert fingers[9] == ["est_m2r_s", "est_m2r_g", "est_m2r_d"]


@pytest.mark.parametrize("old, new", [
    ("X5 source gate VDD VSS", "X5 source gate VSS VSS"),     # a finger on another net
    ("X20 source VNSINK VSS", "* X20 source VNSINK VSS"),      # one finger short
    ("X0 VDD gate source VSS sky130_fd_pr__nfet_01v8", "X0 VDD gate source VSS sky130_fd_pr__pfet_01v8"),
])
def test_a_wrong_finger_count_fails(old, new):
    assert old in LEAVES
    with pytest.raises(EstimateError, match="fingers"):
        estimates.lump(LEAVES.replace(old, new), estimates.device_table(HIGH), CELLS)


def test_an_extra_finger_fails():
    extra = "X99 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n.ends lna_feedback"
    with pytest.raises(EstimateError, match="has 13"):
        estimates.lump(LEAVES.replace(".ends lna_feedback", extra), estimates.device_table(HIGH), CELLS)


@pytest.mark.parametrize("text", [
    LEAVES.replace(".subckt lna_replica", ".subckt lna_other").replace(".ends lna_replica", ".ends"),
    LEAVES.replace(".ends lna_feedback", ""),
    LEAVES.replace("X3 source gate VDD VSS", "X3 source gate VDD VSS\n+ m=1"),
    "",
])
def test_a_missing_or_garbled_netlist_fails(text):
    with pytest.raises(EstimateError):
        estimates.lump(text, estimates.device_table(HIGH), CELLS)


def test_an_inner_node_that_exists_already_fails():
    text = LEAVES.replace("C0 gate VSS 1.2e-14", "C0 est_sf1_g VSS 1.2e-14")
    with pytest.raises(EstimateError, match="exists already"):
        estimates.lump(text, estimates.device_table(HIGH), CELLS)


# the decks

def project(tmp_path):
    (tmp_path / "build").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "build/lna_x.spice").write_text(".subckt lna_x A B\nR1 A B 1\n.ends lna_x\n")
    (tmp_path / "spice/top.sp").write_text("* top\n.include ../build/lna_x.spice\n"
                                           ".subckt top P Q\nX1 P Q lna_x\n.ends top\n")
    deck = ("* bench\n.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            ".include ../spice/top.sp\n.param vdd=1.8\nVdd P 0 {vdd}\nXdut P 0 top\n"
            ".control\nset num_threads=1\nop\n.endc\n.end\n")
    (tmp_path / "benches/deck.sp").write_text(deck)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna_x A B\nR1 A B 2\n.ends lna_x\n")
    return deck, netlist


def test_a_deck_is_composed_as_signoff_runs_it(tmp_path):
    deck, netlist = project(tmp_path)
    text = estimates.compose(deck, tmp_path / "benches/deck.sp", tmp_path, Path("/h/header.spice"),
                             netlist, 1.71, ["op", "write a.raw all"])
    lines = text.splitlines()
    assert lines[:3] == ["* bench", ".include /h/header.spice", f".include {netlist}"]
    assert ".lib" not in text and "build/lna_x.spice" not in text
    assert ".subckt top P Q" in lines
    start = lines.index(".control")
    assert lines[start + 1:start + 5] == ["op", "write a.raw all", "set num_threads=1", "op"]
    assert lines[-2:] == [".param vdd=1.71", ".end"]

    alone = estimates.compose(deck, tmp_path / "benches/deck.sp", tmp_path, Path("/h/header.spice"),
                              netlist, 1.8, ["op"], keep=False)
    control = alone.splitlines()
    assert control[control.index(".control") + 1:control.index(".endc")] == ["op"]


def test_a_deck_that_includes_a_missing_file_or_an_unlisted_cell_fails(tmp_path):
    deck, netlist = project(tmp_path)
    with pytest.raises(EstimateError, match="cannot read"):
        estimates.compose(deck.replace("top.sp", "none.sp"), tmp_path / "benches/deck.sp", tmp_path,
                          Path("h"), netlist, 1.8, [])
    netlist.write_text(".subckt lna_y A B\nR1 A B 2\n.ends lna_y\n")
    with pytest.raises(EstimateError, match="no such cell"):
        estimates.compose(deck, tmp_path / "benches/deck.sp", tmp_path, Path("h"), netlist, 1.8, [])
    with pytest.raises(EstimateError, match="one .control"):
        estimates.compose(deck.replace(".endc", ""), tmp_path / "benches/deck.sp", tmp_path, Path("h"),
                          tmp_path / "build/lna_x.spice", 1.8, [])


# the current balance, on a deck whose node is fed through a subcircuit's diode and resistor, an
# inductor from a source and a clamp diode, and drained through a load

BALANCE = (CASES / "estimates_balance.sp").read_text()


def test_the_flat_names_follow_ngspice():
    circuit = estimates.flatten(BALANCE, "")
    names = {element.name: element.nodes for element in circuit.elements}
    assert names["r.x1.r2"] == ("x1.mid", "node")
    assert names["d.x1.d1"] == ("x1.mid", "node")
    assert names["rload"] == ("node", "0")
    assert circuit.instances["leaf"] == [("x1", {"in": "vdd", "out": "node"})]


def test_the_currents_at_a_node_sum_to_zero(ngspice, tmp_path):
    folder = ngspice("estimates_balance.sp", tmp_path, ["balance_op.raw"])
    terms = estimates.balance_terms(estimates.flatten(BALANCE, ""), "node")
    assert sorted(terms) == sorted([("@r.x1.r2[i]", 1), ("@d.x1.d1[id]", 1), ("@rload[i]", -1),
                                    ("l1#branch", -1), ("@dclamp[id]", 1)])
    total, load = estimates.read_balance(folder / "balance_op.raw", terms, "@rload[i]")
    assert load > 1e-4
    # ngspice reports a diode's current from its last load, within its reltol of the solution
    assert abs(total) < 1e-3 * load
    # a term read with the wrong sign would leave twice its own current
    flipped = [(vector, -sign if vector == "@r.x1.r2[i]" else sign) for vector, sign in terms]
    wrong, _ = estimates.read_balance(folder / "balance_op.raw", flipped, "@rload[i]")
    assert abs(wrong) > 0.1 * load


def test_a_body_on_the_node_adds_its_junction_and_substrate_currents():
    circuit = estimates.flatten(BALANCE + "\nX9 vdd vdd 0 node sky130_fd_pr__nfet_01v8 w=5 l=0.15\n", "")
    terms = estimates.balance_terms(circuit, "node")
    device = "@m.x9.msky130_fd_pr__nfet_01v8"
    assert (f"{device}[ibd]", -1) in terms and (f"{device}[isub]", 1) in terms


def test_an_element_whose_current_cannot_be_read_fails():
    circuit = estimates.flatten(BALANCE + "\nE1 node 0 vdd 0 1\n", "")
    with pytest.raises(EstimateError, match="cannot take"):
        estimates.balance_terms(circuit, "node")
    # a finger's drain on the node: its reported current has no sign of its own
    circuit = estimates.flatten(BALANCE + "\nX9 node vdd 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15\n", "")
    with pytest.raises(EstimateError, match="with its sign"):
        estimates.balance_terms(circuit, "node")
    with pytest.raises(EstimateError, match="no element"):
        estimates.balance_terms(estimates.flatten("* empty\nC1 a 0 1p\n", ""), "a")


# the operating-point check

REFERENCE = estimates.Point(supply=0.0150, out1=0.900, rfout=0.580)


def check(supply=0.0150, out1=0.900, rfout=0.580, imbalance=0.0, follower=0.005):
    figures = estimates.check_figures(REFERENCE, estimates.Point(supply, out1, rfout), imbalance, follower)
    return figures, estimates.refusals(figures)


def test_a_point_inside_every_window_is_accepted():
    figures, reasons = check(supply=0.01505, out1=0.9095, rfout=0.5705, imbalance=-40e-6)
    assert reasons == []
    assert figures["est_supply_error_pct"] == pytest.approx(100 * 0.05 / 15)
    assert figures["est_out1_error_mv"] == pytest.approx(9.5)
    assert figures["est_rfout_error_mv"] == pytest.approx(-9.5)
    assert figures["est_rfout_imbalance_ua"] == pytest.approx(-40)
    assert figures["est_rfout_imbalance_pct"] == pytest.approx(-0.8)


@pytest.mark.parametrize("changes, reason", [
    ({"out1": 0.9105}, "OUT1"),
    ({"out1": 0.8895}, "OUT1"),
    ({"rfout": 0.5905}, "RFOUT"),
    ({"supply": 0.01520}, "supply"),
    ({"supply": 0.01480}, "supply"),
    ({"imbalance": 60e-6}, "balance"),
    ({"imbalance": -60e-6}, "balance"),
    # the review's case at ss_cold: 1.65 mA more out of RFOUT than into it
    ({"imbalance": -1.65e-3, "supply": 0.0086 * 0.0150 / 0.01033}, "balance"),
])
def test_a_point_outside_a_window_is_refused(changes, reason):
    _, reasons = check(**changes)
    assert any(reason in text for text in reasons)


def test_a_fallback_note_of_ngspice_is_found():
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert estimates.fallback_notes(log) == []
    assert estimates.fallback_notes(log + "Warning: source stepping failed\nNote: Transient op started\n") == [
        "Warning: source stepping failed", "Note: Transient op started"]


def test_the_command_outside_signoff_fails(cli):
    result = cli("anthem_reuse.estimates", "--deck", "benches/sparam.sp")
    assert result.returncode != 0 and "not run by signoff" in result.stderr
