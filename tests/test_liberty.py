import json
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from pincap import kit, liberty
from pincap.built import merged_path

CASES = Path(__file__).parent / "cases" / "liberty"
CORNER = "tt_025C_1v80"
COLD = "tt_n55C_1v80"


@pytest.fixture
def build(tmp_path, monkeypatch):
    folder = tmp_path / "build"
    for step in ("caps", "timing"):
        shutil.copytree(CASES / step, folder / step)
    shutil.copy(CASES / "pending", tmp_path / "pending")
    monkeypatch.setattr(kit, "BUILD", folder)
    monkeypatch.setattr(liberty, "CELLS_TOML", CASES / "cells.toml")
    monkeypatch.setattr(liberty, "PENDING", tmp_path / "pending")
    use_header(monkeypatch, "header_pf.lib")
    return folder


def use_header(monkeypatch, name):
    monkeypatch.setattr(kit, "header_liberty", lambda: CASES / name)


def edit(build, step, cell, change, corner=CORNER):
    path = build / step / corner / f"{cell}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def copy_to_corner(build, corner_name):
    corner = kit.corner(corner_name)
    for step in ("caps", "timing"):
        for path in (build / step / CORNER).glob("*.json"):
            data = json.loads(path.read_text())
            data.update(corner=corner_name, vdd=corner.vdd, temp=corner.temp)
            target = build / step / corner_name / path.name
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(json.dumps(data))


def add_pending(key):
    with open(liberty.PENDING, "a") as stream:
        stream.write(f"{key}  left out in this test\n")


def parsed(path):
    return parse_liberty(Path(path).read_text())


def timing_groups(path, cell, pin):
    library = parsed(path)
    cell_group = library.get_group("cell", cell)
    return cell_group.get_group("pin", pin).get_groups("timing")


def plain(value):
    return str(getattr(value, "value", value))


def related(group):
    return plain(group["related_pin"])


# units

def test_units_by_hand():
    pico = liberty.read_header(CASES / "header_pf.lib")
    assert pico.capacitance(8.9) == "0.0089"
    assert pico.time(0.0181) == "0.0181"

    femto = liberty.read_header(CASES / "header_ff.lib")
    assert femto.capacitance(8.9) == "8.9"
    assert femto.time(0.0181) == "18.1"


def test_pf_unit_written_and_read_back(build):
    path = liberty.write_cell("clkinv_4", CORNER)
    text = path.read_text()
    assert "rise_capacitance : 0.0097;" in text
    assert 'capacitive_load_unit (1, "pf");' in text
    assert liberty.read_back(path)["uf_clkinv_4"]["A"]["rise_capacitance"] == pytest.approx(9.7, rel=1e-12)


def test_ff_unit_written_and_read_back(build, monkeypatch):
    use_header(monkeypatch, "header_ff.lib")
    path = liberty.write_cell("clkinv_4", CORNER)
    text = path.read_text()
    assert "rise_capacitance : 9.7;" in text
    assert 'time_unit : "1ps";' in text
    assert "default_max_transition : 1500;" in text
    assert 'index_1 ("10, 120, 1500");' in text
    assert 'index_2 ("0.5, 5, 50");' in text
    assert liberty.read_back(path)["uf_clkinv_4"]["A"]["rise_capacitance"] == pytest.approx(9.7, rel=1e-12)


def test_header_tables_and_cells_not_copied(build):
    text = liberty.write_cell("clkinv_4", CORNER).read_text()
    assert "not_ours" not in text
    assert 'library ("pincap_tt_025C_1v80")' in text


def test_real_kit_header():
    header = liberty.read_header(kit.header_liberty())
    assert header.time_s == pytest.approx(1e-9)
    assert header.capacitance_f == pytest.approx(1e-12)
    assert header.voltage_v == pytest.approx(1.0)
    found = dict(header.attributes)
    assert found["slew_lower_threshold_pct_rise"] == 20
    assert found["slew_upper_threshold_pct_fall"] == 80
    assert found["input_threshold_pct_rise"] == 50
    assert found["slew_derate_from_library"] == 1


def test_header_without_unit_fails(tmp_path):
    text = (CASES / "header_pf.lib").read_text().replace('    time_unit : "1ns";\n', "")
    (tmp_path / "header.lib").write_text(text)
    with pytest.raises(liberty.LibertyError, match="time_unit"):
        liberty.read_header(tmp_path / "header.lib")


# capacitance values

def test_capacitance_is_mean_of_upper_ends(build):
    # the nominal values (8.9 and 8.3 fF) are not written
    pins = liberty.read_back(liberty.write_cell("clkinv_4", CORNER))["uf_clkinv_4"]
    assert pins["A"]["capacitance"] == pytest.approx((9.7 + 9.2) / 2, rel=1e-12)


def test_ranges_from_own_edge_rise_above_fall(build):
    pin = liberty.read_back(liberty.write_cell("clkinv_4", CORNER))["uf_clkinv_4"]["A"]
    assert (pin["rise_capacitance"], pin["fall_capacitance"]) == pytest.approx((9.7, 9.2))
    assert pin["rise_capacitance_range"] == pytest.approx((8.1, 9.7))
    assert pin["fall_capacitance_range"] == pytest.approx((7.6, 9.2))


def test_ranges_from_own_edge_fall_above_rise(build):
    pin = liberty.read_back(liberty.write_cell("ebufn_2", CORNER))["uf_ebufn_2"]["A"]
    assert (pin["rise_capacitance"], pin["fall_capacitance"]) == pytest.approx((1.9, 2.3))
    assert pin["rise_capacitance_range"] == pytest.approx((1.5, 1.9))
    assert pin["fall_capacitance_range"] == pytest.approx((1.8, 2.3))
    assert pin["capacitance"] == pytest.approx((1.9 + 2.3) / 2)


def test_written_input_values_follow_the_upper_ends(build):
    # the nominal moves and the written values stay; the upper end moves and they follow
    edit(build, "caps", "clkinv_4", lambda data: data["pins"]["A"]["rise"].update(total_ff=8.2))
    pin = liberty.read_back(liberty.write_cell("clkinv_4", CORNER))["uf_clkinv_4"]["A"]
    assert (pin["rise_capacitance"], pin["capacitance"]) == pytest.approx((9.7, 9.45))
    edit(build, "caps", "clkinv_4", lambda data: data["pins"]["A"]["rise"].update(range_ff=[8.1, 9.9]))
    pin = liberty.read_back(liberty.write_cell("clkinv_4", CORNER))["uf_clkinv_4"]["A"]
    assert (pin["rise_capacitance"], pin["capacitance"]) == pytest.approx((9.9, 9.55))


def test_three_state_output_takes_larger_edge(build):
    path = liberty.write_cell("ebufn_2", CORNER)
    assert liberty.read_back(path)["uf_ebufn_2"]["Z"] == {
        "capacitance": pytest.approx(2.6), "rise_capacitance": pytest.approx(2.6), "fall_capacitance": pytest.approx(2.5),
        "rise_capacitance_range": pytest.approx((2.4, 2.8)), "fall_capacitance_range": pytest.approx((2.3, 2.7))}
    assert 'three_state : "TE_B";' in path.read_text()

    edit(build, "caps", "ebufn_2", lambda data: data["outputs"]["Z"]["fall"].update(
        total_ff=2.7, range_ff=[2.3, 2.8]))
    path = liberty.write_cell("ebufn_2", CORNER)
    assert liberty.read_back(path)["uf_ebufn_2"]["Z"]["capacitance"] == pytest.approx(2.7)


RISE_TABLES = ("cell_rise", "rise_transition")


def side_when(arc: dict, inputs: list[str]) -> str:
    return "&".join(pin if arc["side"][pin] else f"!{pin}" for pin in inputs if pin in arc["side"])


def _bench_arc(timing_json: dict, group, inputs: list[str]) -> dict:
    kind = plain(group["timing_type"]) if group["timing_type"] is not None else "combinational"
    sense = plain(group["timing_sense"])
    when = plain(group["when"]) if group["when"] is not None else ""
    (arc,) = [arc for arc in timing_json["arcs"] if arc["related_pin"] == related(group)
              and arc["timing_type"] == kind and arc["timing_sense"] == sense and side_when(arc, inputs) == when]
    return arc


@pytest.mark.parametrize("rise, fall", [(2.6, 2.5), (2.4, 2.9)])
def test_output_tables_indexed_by_net_capacitance(build, rise, fall):
    # every table of Z holds the bench's values at the bench's capacitor plus the upper end of Z's
    # written range of that table's edge, and never another edge's or the nominal value
    edit(build, "caps", "ebufn_2", lambda data: (
        data["outputs"]["Z"]["rise"].update(total_ff=rise, range_ff=[rise - 0.3, rise + 0.2]),
        data["outputs"]["Z"]["fall"].update(total_ff=fall, range_ff=[fall - 0.3, fall + 0.2])))
    path = liberty.write_cell("ebufn_2", CORNER)
    written = liberty.read_back(path)["uf_ebufn_2"]["Z"]
    assert (written["rise_capacitance"], written["fall_capacitance"]) == pytest.approx((rise, fall), rel=1e-12)
    assert (written["rise_capacitance_range"][1], written["fall_capacitance_range"][1]) == pytest.approx(
        (rise + 0.2, fall + 0.2), rel=1e-12)
    bench = json.loads((build / "timing" / CORNER / "ebufn_2.json").read_text())
    loads = bench["index"]["load_ff"]

    checked = set()
    for group in timing_groups(path, "uf_ebufn_2", "Z"):
        arc = _bench_arc(bench, group, ["A", "TE_B"])
        for kind in liberty.TABLES:
            (table,) = group.get_groups(kind)
            if plain(table.args[0]).strip('"') == "scalar":
                continue
            shift = written["rise_capacitance_range" if kind in RISE_TABLES else "fall_capacitance_range"][1]
            index_2 = [float(c) * 1e3 for c in table.get_array("index_2")[0]]
            assert [c - shift for c in index_2] == pytest.approx(loads, rel=1e-9, abs=1e-9)
            assert index_2[0] >= shift
            values = [[float(v) for v in row] for row in table.get_array("values")]
            assert [v for row in values for v in row] == pytest.approx([v for row in arc[kind] for v in row], rel=1e-9)
            checked.add((related(group), plain(group["timing_type"] or "combinational"), kind))
    assert ("A", "combinational", "cell_rise") in checked
    (data,) = [group for group in timing_groups(path, "uf_ebufn_2", "Z") if related(group) == "A"]
    assert plain(data["when"]) == "!TE_B"
    assert ("TE_B", "three_state_enable", "fall_transition") in checked
    assert ("TE_B", "three_state_disable", "cell_fall") in checked


def test_plain_outputs_keep_the_bench_index(build):
    path = liberty.write_cell("clkinv_4", CORNER)
    bench = json.loads((build / "timing" / CORNER / "clkinv_4.json").read_text())
    for group in timing_groups(path, "uf_clkinv_4", "Y"):
        for kind in liberty.TABLES:
            (table,) = group.get_groups(kind)
            index_2 = [float(c) * 1e3 for c in table.get_array("index_2")[0]]
            assert index_2 == pytest.approx(bench["index"]["load_ff"], rel=1e-12)


def test_disable_arc_transitions_are_scalar_zero(build):
    path = liberty.write_cell("ebufn_2", CORNER)
    (disable,) = [g for g in timing_groups(path, "uf_ebufn_2", "Z") if plain(g["timing_type"]) == "three_state_disable"]
    for kind in ("rise_transition", "fall_transition"):
        (table,) = disable.get_groups(kind)
        assert plain(table.args[0]).strip('"') == "scalar"
        assert [float(v) for v in table.get_array("values")[0]] == [0.0]
    assert len(disable.get_groups("cell_rise")[0].get_array("values")) > 1

    edit(build, "timing", "ebufn_2", lambda data: [arc.pop("transition", None) for arc in data["arcs"]])
    with pytest.raises(liberty.LibertyError, match="no rise_transition"):
        liberty.write_cell("ebufn_2", CORNER)


def test_three_state_output_without_caps_fails(build):
    edit(build, "caps", "ebufn_2", lambda data: data.pop("outputs"))
    with pytest.raises(liberty.LibertyError, match="outputs"):
        liberty.write_cell("ebufn_2", CORNER)


def test_total_just_outside_range_fails(build):
    edit(build, "caps", "clkinv_4", lambda data: data["pins"]["A"]["rise"].update(range_ff=[8.1, 8.9]))
    liberty.write_cell("clkinv_4", CORNER)

    edit(build, "caps", "clkinv_4", lambda data: data["pins"]["A"]["rise"].update(range_ff=[8.1, 8.899]))
    with pytest.raises(liberty.LibertyError, match="outside its range"):
        liberty.write_cell("clkinv_4", CORNER)


# corners

def test_cold_corner_flagged_as_extrapolation(build):
    copy_to_corner(build, COLD)
    cold = parsed(liberty.write_cell("clkinv_4", COLD))
    assert "extrapolation" in plain(cold["comment"])
    assert cold.get_group("operating_conditions", COLD)["temperature"] == -55
    assert cold["nom_temperature"] == -55

    warm = parsed(liberty.write_cell("clkinv_4", CORNER))
    assert "generated by" in plain(warm["comment"]) and "extrapolation" not in plain(warm["comment"])
    assert warm["nom_temperature"] == 25


def test_json_of_another_cell_fails(build):
    edit(build, "caps", "clkinv_4", lambda data: data.update(cell="uf_buf_8"))
    with pytest.raises(liberty.LibertyError, match="cell"):
        liberty.write_cell("clkinv_4", CORNER)


def test_json_of_another_corner_fails(build):
    edit(build, "caps", "clkinv_4", lambda data: data.update(temp=-55.0))
    with pytest.raises(liberty.LibertyError, match="temp"):
        liberty.write_cell("clkinv_4", CORNER)


# arcs

def test_missed_arc_not_written(build):
    def miss(data):
        data["arcs"][1]["missed"] = True

    edit(build, "timing", "a21oi_1", miss)
    with pytest.raises(liberty.MissedArcs) as caught:
        liberty.write_cell("a21oi_1", CORNER)
    assert caught.value.arcs == ["uf_a21oi_1/tt_025C_1v80/A2->Y when A1&!B1"]
    assert sorted(related(group) for group in timing_groups(caught.value.path, "uf_a21oi_1", "Y")) == [
        "A1", "B1", "B1", "B1"]


def test_missed_envelope_is_not_reported(build):
    # the envelope is not written, so its miss costs the library nothing
    def miss(data):
        (envelope,) = [arc for arc in data["arcs"] if arc["related_pin"] == "B1" and arc["slowest"]]
        envelope["missed"] = True

    edit(build, "timing", "a21oi_1", miss)
    path = liberty.write_cell("a21oi_1", CORNER)
    assert sorted(b1_groups(path)) == ["!A1&!A2", "!A1&A2", "A1&!A2"]


def test_main_lib_reports_missed_arcs_and_merges(build, capsys):
    def miss(data):
        data["arcs"][0]["missed"] = True

    edit(build, "timing", "clkinv_4", miss)
    assert liberty.main_lib([CORNER], ["clkinv_4", "ebufn_2"]) == 1
    assert "uf_clkinv_4/tt_025C_1v80/A->Y" in capsys.readouterr().err
    assert set(liberty.read_back(merged_path(CORNER))) == {"uf_clkinv_4", "uf_ebufn_2"}


def test_missed_arc_on_the_pending_list_is_left_out_and_passes(build, capsys):
    def miss(data):
        data["arcs"][0]["missed"] = True

    edit(build, "timing", "clkinv_4", miss)
    with open(liberty.PENDING, "a") as stream:
        stream.write("pincap-arc:uf_clkinv_4/tt_025C_1v80/A->Y  missed its bound in this test\n")
    assert liberty.main_lib([CORNER], ["clkinv_4", "ebufn_2"]) == 0
    assert "missed arc, left out by signoff/pending: uf_clkinv_4/tt_025C_1v80/A->Y" in capsys.readouterr().out
    assert timing_groups(merged_path(CORNER), "uf_clkinv_4", "Y") == []


def test_pending_row_of_an_arc_that_meets_its_bound_fails(build, capsys):
    with open(liberty.PENDING, "a") as stream:
        stream.write("pincap-arc:uf_ebufn_2/tt_025C_1v80/TE_B->Z/three_state_disable  no longer missed\n")
    assert liberty.main_lib([CORNER], ["clkinv_4"]) == 0
    assert liberty.main_lib([CORNER], ["clkinv_4", "ebufn_2"]) == 1
    assert "that arc meets its bound: remove the row" in capsys.readouterr().err


def test_arc_key_has_no_spaces():
    assert liberty.arc_key("uf_a21oi_1/tt_025C_1v80/A2->Y when A1&!B1") == "pincap-arc:uf_a21oi_1/tt_025C_1v80/A2->Y/when/A1&!B1"


def b1_groups(path):
    groups = [group for group in timing_groups(path, "uf_a21oi_1", "Y") if related(group) == "B1"]
    return {plain(group["when"]) if group["when"] is not None else "": group for group in groups}


def b1_states(build):
    arcs = json.loads((build / "timing" / CORNER / "a21oi_1.json").read_text())["arcs"]
    return {arc["when"]: arc for arc in arcs if arc["related_pin"] == "B1"}


def test_every_state_has_its_own_group_and_the_envelope_none(build):
    path = liberty.write_cell("a21oi_1", CORNER)
    groups, states = b1_groups(path), b1_states(build)
    assert len(timing_groups(path, "uf_a21oi_1", "Y")) == 5
    assert sorted(groups) == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    for when in groups:
        written = groups[when].get_group("cell_rise").get_array("values")
        assert written.ravel().tolist() == pytest.approx(sum(states[when]["cell_rise"], []))
    assert plain(groups["!A1&!A2"]["sdf_cond"]) == "A1 == 1'b0 && A2 == 1'b0"
    assert plain(groups["A1&!A2"]["sdf_cond"]) == "A1 == 1'b1 && A2 == 1'b0"


def test_lone_state_gets_when_in_input_order(build):
    # A1 and A2 each have one state, written with their side in the cell's input order
    def reorder(data):
        data["arcs"][0]["side"] = {"B1": 0, "A2": 1}

    edit(build, "timing", "a21oi_1", reorder)
    groups = {related(group): group for group in timing_groups(liberty.write_cell("a21oi_1", CORNER), "uf_a21oi_1", "Y")}
    assert (plain(groups["A1"]["when"]), plain(groups["A1"]["sdf_cond"])) == ("A2&!B1", "A2 == 1'b1 && B1 == 1'b0")
    assert plain(groups["A2"]["when"]) == "A1&!B1"


def test_arcs_without_side_have_no_when(build):
    (inverter,) = timing_groups(liberty.write_cell("clkinv_4", CORNER), "uf_clkinv_4", "Y")
    three_state = [group for group in timing_groups(liberty.write_cell("ebufn_2", CORNER), "uf_ebufn_2", "Z")
                   if plain(group["timing_type"] or "combinational") != "combinational"]
    assert sorted(plain(group["timing_type"]) for group in three_state) == ["three_state_disable", "three_state_enable"]
    for group in [inverter] + three_state:
        assert group["when"] is None and group["sdf_cond"] is None


@pytest.mark.parametrize("own_groups", [(True, False, False), (False, True, True)])
def test_own_group_flag_is_not_read(build, own_groups):
    def flags(data):
        for arc, value in zip([arc for arc in data["arcs"] if arc["related_pin"] == "B1"], own_groups):
            arc["own_group"] = value
        del data["arcs"][0]["own_group"]

    edit(build, "timing", "a21oi_1", flags)
    assert sorted(b1_groups(liberty.write_cell("a21oi_1", CORNER))) == ["!A1&!A2", "!A1&A2", "A1&!A2"]


@pytest.mark.parametrize("flags", [(True, True, False, True), (False, False, False, False)])
def test_ambiguous_slowest_fails(build, flags):
    def flag(data):
        for arc, value in zip([arc for arc in data["arcs"] if arc["related_pin"] == "B1"], flags, strict=True):
            arc["slowest"] = value

    edit(build, "timing", "a21oi_1", flag)
    with pytest.raises(liberty.LibertyError, match="slowest"):
        liberty.write_cell("a21oi_1", CORNER)


@pytest.mark.parametrize("side, why", [(None, "side"), ([0, 0], "side"), ({"A1": 0, "C": 1}, "side state"),
                                       ({"A1": 0, "B1": 1}, "side state"), ({}, "no side state")])
def test_garbled_side_state_fails(build, side, why):
    # B1's first state: missing, not a mapping, naming no input, naming its own pin, or empty in a group
    def garble(data):
        state = next(arc for arc in data["arcs"] if arc["related_pin"] == "B1")
        if side is None:
            del state["side"]
        else:
            state["side"] = side

    edit(build, "timing", "a21oi_1", garble)
    with pytest.raises(liberty.LibertyError, match=why):
        liberty.write_cell("a21oi_1", CORNER)


def test_arc_index_gets_own_template(build):
    path = liberty.write_cell("a21oi_1", CORNER)
    library = parsed(path)
    assert sorted(plain(group.args[0]) for group in library.get_groups("lu_table_template")) == [
        "uf_a21oi_1_3x3", "uf_a21oi_1_4x3"]
    groups = {related(group): group for group in timing_groups(path, "uf_a21oi_1", "Y")}
    table = groups["A1"].get_group("cell_fall")
    assert plain(table.args[0]) == "uf_a21oi_1_4x3"
    assert table.get_array("index_1").ravel().tolist() == pytest.approx([0.01, 0.04, 0.12, 1.5])
    assert table.get_array("values").shape == (4, 3)


def test_when_carries_sdf_condition(build):
    # A's one state on Z has a side, so it carries when and sdf_cond; the enable arc has none
    path = liberty.write_cell("ebufn_2", CORNER)
    groups = timing_groups(path, "uf_ebufn_2", "Z")
    conditions = {related(group): plain(group["sdf_cond"]) for group in groups if group["when"] is not None}
    assert conditions == {"A": "TE_B == 1'b0"}
    assert len([group for group in groups if plain(group["timing_type"]) == "three_state_enable"]) == 1


def test_sdf_condition():
    assert liberty.sdf_condition("A1&!A2", ["A1", "A2", "B1"]) == "A1 == 1'b1 && A2 == 1'b0"
    with pytest.raises(liberty.LibertyError):
        liberty.sdf_condition("A1|A2", ["A1", "A2"])
    with pytest.raises(liberty.LibertyError):
        liberty.sdf_condition("C", ["A1", "A2"])


def test_table_of_wrong_shape_fails(build):
    edit(build, "timing", "clkinv_4", lambda data: data["arcs"][0]["fall_transition"][1].pop())
    with pytest.raises(liberty.LibertyError, match="fall_transition"):
        liberty.write_cell("clkinv_4", CORNER)


# pending rows and merging

def test_pending_row_leaves_cell_out(build):
    liberty.write_cell("clkinv_4", CORNER)
    liberty.write_cell("ebufn_2", CORNER)
    add_pending("pincap:liberty:uf_ebufn_2/tt_025C_1v80/present")

    with pytest.raises(liberty.LeftOut):
        liberty.write_cell("ebufn_2", CORNER)
    assert set(liberty.read_back(liberty.merge(CORNER))) == {"uf_clkinv_4"}


def test_pending_row_leaves_corner_out(build, capsys):
    add_pending("pincap:liberty:tt_025C_1v80/present")
    with pytest.raises(liberty.LeftOut):
        liberty.write_cell("clkinv_4", CORNER)
    with pytest.raises(liberty.LeftOut):
        liberty.merge(CORNER)
    assert liberty.main_lib([CORNER], ["clkinv_4"]) == 0
    assert not (build / "lib").exists()


def test_pending_comments_and_other_keys_ignored(tmp_path):
    (tmp_path / "pending").write_text(
        "# pincap:liberty:uf_clkinv_4/tt_025C_1v80/present\n\npincap:gates:clkinv_4  open\n")
    assert liberty.left_out(tmp_path / "pending") == {"pincap:gates:clkinv_4"}


def test_missing_pending_fails(build, tmp_path, monkeypatch):
    monkeypatch.setattr(liberty, "PENDING", tmp_path / "absent")
    with pytest.raises(liberty.LibertyError, match="absent"):
        liberty.write_cell("clkinv_4", CORNER)


def test_merge_without_cells_fails(build):
    with pytest.raises(liberty.LibertyError, match="nothing to merge"):
        liberty.merge(CORNER)


def test_merge_holds_header_once(build):
    for cell in ("clkinv_4", "a21oi_1", "ebufn_2"):
        liberty.write_cell(cell, CORNER)
    path = liberty.merge(CORNER)
    text = path.read_text()
    assert text.count("time_unit") == 1
    assert text.count("operating_conditions (") == 1
    library = parsed(path)
    assert plain(library.args[0]) == "pincap_tt_025C_1v80"
    assert sorted(plain(cell.args[0]) for cell in library.get_groups("cell")) == [
        "uf_a21oi_1", "uf_clkinv_4", "uf_ebufn_2"]
    # ebufn_2's rise and fall tables of Z move by different capacitances, so they take two templates
    assert len(library.get_groups("lu_table_template")) == 5


def test_merge_of_mixed_headers_fails(build, monkeypatch):
    liberty.write_cell("clkinv_4", CORNER)
    use_header(monkeypatch, "header_ff.lib")
    liberty.write_cell("ebufn_2", CORNER)
    with pytest.raises(liberty.LibertyError, match="header differs"):
        liberty.merge(CORNER)


# broken inputs

def test_missing_json_fails(build):
    (build / "timing" / CORNER / "clkinv_4.json").unlink()
    with pytest.raises(liberty.LibertyError, match="no timing result"):
        liberty.write_cell("clkinv_4", CORNER)


def test_json_under_either_name_but_not_both(build):
    folder = build / "caps" / CORNER
    (folder / "clkinv_4.json").rename(folder / "uf_clkinv_4.json")
    liberty.write_cell("uf_clkinv_4", CORNER)

    shutil.copy(folder / "uf_clkinv_4.json", folder / "clkinv_4.json")
    with pytest.raises(liberty.LibertyError, match="two caps results"):
        liberty.write_cell("clkinv_4", CORNER)


def test_garbled_json_fails(build):
    path = build / "caps" / CORNER / "clkinv_4.json"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(liberty.LibertyError, match="clkinv_4.json"):
        liberty.write_cell("clkinv_4", CORNER)


def test_json_without_field_fails(build):
    edit(build, "caps", "clkinv_4", lambda data: data["pins"]["A"]["fall"].pop("range_ff"))
    with pytest.raises(liberty.LibertyError, match="range_ff"):
        liberty.write_cell("clkinv_4", CORNER)


def test_unknown_cell_fails(build):
    with pytest.raises(liberty.LibertyError):
        liberty.write_cell("nand2_1", CORNER)


# tools read what we write

def tool_complaints(output):
    return [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()]


@pytest.fixture
def merged(build):
    copy_to_corner(build, COLD)
    paths = []
    for corner_name in (CORNER, COLD):
        for cell in ("clkinv_4", "a21oi_1", "ebufn_2"):
            liberty.write_cell(cell, corner_name)
        paths.append(liberty.merge(corner_name))
    return paths


def test_opensta_reads_library(merged, tmp_path):
    for path in merged:
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
        done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
        output = done.stdout + done.stderr
        assert done.returncode == 0, output
        assert tool_complaints(output) == []
        assert "cells 3" in output


def test_yosys_reads_library(merged):
    for path in merged:
        done = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
        output = done.stdout + done.stderr
        assert done.returncode == 0, output
        assert tool_complaints(output) == []
        assert "Imported 3 cell types" in output


def test_state_flagged_slowest_is_not_taken_for_the_envelope(build):
    # a state with its own side that carries the slowest flag must not vanish as if it were the envelope
    def flag(data):
        state = next(arc for arc in data["arcs"] if arc["related_pin"] == "B1" and arc["side"])
        state["slowest"] = True
        envelope = next(arc for arc in data["arcs"] if arc["related_pin"] == "B1" and not arc["side"])
        envelope["slowest"] = False

    edit(build, "timing", "a21oi_1", flag)
    with pytest.raises(liberty.LibertyError, match="0 of them without a side state"):
        liberty.write_cell("a21oi_1", CORNER)
