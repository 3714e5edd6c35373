import json
from pathlib import Path

import pytest

from pincap import gates, kit

TT = kit.corner("tt_025C_1v80")


def test_bound_is_five_percent_or_point_two_ff():
    assert gates.compare_ff(10.49, 10.0)["ok"]
    assert not gates.compare_ff(10.51, 10.0)["ok"]
    assert not gates.compare_ff(9.49, 10.0)["ok"]
    # below 4 fF the 0.2 fF floor is the larger
    assert gates.compare_ff(2.19, 2.0)["ok"]
    assert not gates.compare_ff(2.21, 2.0)["ok"]
    assert not gates.compare_ff(1.79, 2.0)["ok"]


def test_not_a_number_fails():
    with pytest.raises(gates.GateError):
        gates.compare_ff(float("nan"), 1.0)
    with pytest.raises(gates.GateError):
        gates.compare_ff(1.0, None)


def test_worst_is_the_largest_magnitude_in_both_orders():
    rows = [{"error_ff": 0.1}, {"error_ff": -0.3}]
    assert gates.worst(rows)["error_ff"] == -0.3
    assert gates.worst(rows[::-1])["error_ff"] == -0.3
    rows = [{"error_ff": -0.1}, {"error_ff": 0.3}]
    assert gates.worst(rows)["error_ff"] == 0.3
    assert gates.worst(rows[::-1])["error_ff"] == 0.3
    assert gates.worst([]) is None


def test_median_of_magnitudes():
    assert gates.median_abs([-30, 10, 20]) == 20
    with pytest.raises(gates.GateError):
        gates.median_abs([])


def caps_sample(rise=8.0, fall=7.0):
    def edge(total, low, high):
        return {"total_ff": total, "side": {}, "slew_ns": 0.1, "load_ff": 5.0, "range_ff": [low, high],
                "min_at": {"slew_ns": 0.01, "load_ff": 0.5, "side": {}},
                "max_at": {"slew_ns": 1.5, "load_ff": 800.0, "side": {}}}
    return {"cell": "uf_inv", "pins": {"A": {"rise": edge(rise, rise - 1, rise + 1), "fall": edge(fall, fall - 1, fall + 1)}},
            "unseen": [{"pin": "A", "edge": "rise", "side": {}, "vdd": 1.62, "slew_ns": 0.07, "load_ff": 3.0,
                        "total_ff": rise, "miller_ff": 0.6}],
            "dc_threshold": [{"pin": "A", "side": {}, "vdd": 1.8, "vm": 0.840}],
            "index": {"slew_ns": [0.01, 0.1, 1.5], "load_ff": [0.5, 5.0, 800.0]}}


BORDER = [(0.01, 5.0), (0.01, 800.0), (0.1, 0.5), (0.1, 800.0), (1.5, 0.5), (1.5, 5.0)]


def reference_sample(rise=8.0, fall=7.0):
    rows = []
    for edge, total in (("rise", rise), ("fall", fall)):
        points = [(0.1, 5.0, total), (0.01, 0.5, total - 1), (1.5, 800.0, total + 1)]
        points += [(slew, load, total) for slew, load in BORDER]
        for slew, load, value in points:
            rows.append({"pin": "A", "edge": edge, "side": {}, "vdd": 1.8, "slew_ns": slew, "load_ff": load, "total_ff": value})
    rows.append({"pin": "A", "edge": "rise", "side": {}, "vdd": 1.62, "slew_ns": 0.07, "load_ff": 3.0, "total_ff": rise,
                 "held_ac_ff": rise - 0.6, "miller_ff": 0.6})
    return {"transient": rows, "dc_threshold": [{"pin": "A", "side": {}, "vdd": 1.8, "vm": 0.836}]}


def written_sample(rise=8.0, fall=7.0, scale=1.0):
    # rise and fall values are the upper ends of their ranges, capacitance their mean
    return {"uf_inv": {"A": {"capacitance": scale * (rise + fall + 2) / 2, "rise_capacitance": scale * (rise + 1),
                              "fall_capacitance": scale * (fall + 1),
                              "rise_capacitance_range": [scale * (rise - 1), scale * (rise + 1)],
                              "fall_capacitance_range": [scale * (fall - 1), scale * (fall + 1)]}}}


def test_written_values_pass_when_they_match():
    gate = gates.written_values(TT, caps_sample(), reference_sample(), written_sample())
    assert gate.passed and len(gate.rows) == 11
    rows = {row["value"]: row for row in gate.rows}
    assert rows["rise_capacitance, against the transient at the range's upper end"]["reference_ff"] == 9.0
    assert rows["fall_capacitance, against the transient at the range's upper end"]["reference_ff"] == 8.0
    assert rows["capacitance"]["reference_ff"] == 8.5


def test_written_values_fail_at_the_nominal_condition():
    # values from the nominal transient, as written before, are 1 fF under the upper ends
    written = written_sample()
    pin = written["uf_inv"]["A"]
    pin |= {"rise_capacitance": 8.0, "fall_capacitance": 7.0, "capacitance": 7.5}
    gate = gates.written_values(TT, caps_sample(), reference_sample(), written)
    assert not gate.passed
    assert [row["value"] for row in gate.rows if not row["ok"]] == [
        "rise_capacitance, against the transient at the range's upper end",
        "fall_capacitance, against the transient at the range's upper end", "capacitance"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("shift, passed", [(0.38, True), (0.42, False)])
def test_capacitance_is_the_mean_of_the_upper_end_transients(edge, shift, passed):
    # one upper-end transient and its written values move, the written mean stays: half the shift
    # against the 0.2 fF floor
    reference = reference_sample(rise=3.0, fall=2.0)
    upper = next(t for t in reference["transient"] if t["edge"] == edge and (t["slew_ns"], t["load_ff"]) == (1.5, 800.0))
    upper["total_ff"] += shift
    written = written_sample(rise=3.0, fall=2.0)
    written["uf_inv"]["A"][f"{edge}_capacitance"] += shift
    written["uf_inv"]["A"][f"{edge}_capacitance_range"][1] += shift
    gate = gates.written_values(TT, caps_sample(rise=3.0, fall=2.0), reference, written)
    assert [row["value"] for row in gate.rows if not row["ok"]] == ([] if passed else ["capacitance"])


@pytest.mark.parametrize("first", [True, False])
def test_written_range_must_reach_the_transients_extremes(first):
    # the model's extreme sits at another condition than the transients' own, in either order
    reference = reference_sample()
    extra = {"pin": "A", "edge": "rise", "side": {}, "vdd": 1.8, "slew_ns": 0.7, "load_ff": 1.0, "total_ff": 10.0}
    reference["transient"] = [extra] + reference["transient"] if first else reference["transient"] + [extra]
    gate = gates.written_values(TT, caps_sample(), reference, written_sample())
    assert not gate.passed
    assert any("greatest transient" in p for p in gate.problems)
    extra["total_ff"] = 6.0
    gate = gates.written_values(TT, caps_sample(), reference, written_sample())
    assert any("least transient" in p for p in gate.problems)


def test_written_range_rows_name_the_transients_extremes():
    gate = gates.written_values(TT, caps_sample(), reference_sample(), written_sample())
    least, greatest = [row for row in gate.rows if row["value"].startswith("rise_capacitance_range")
                       and "transient" in row["value"]]
    assert least["at"] == {"side": {}, "slew_ns": 0.01, "load_ff": 0.5}
    assert greatest["at"] == {"side": {}, "slew_ns": 1.5, "load_ff": 800.0}


@pytest.mark.parametrize("slew, load", BORDER)
def test_written_values_fail_when_a_border_point_was_not_run(slew, load):
    reference = reference_sample()
    reference["transient"] = [t for t in reference["transient"]
                              if not (t["edge"] == "fall" and (t["slew_ns"], t["load_ff"]) == (slew, load))]
    gate = gates.written_values(TT, caps_sample(), reference, written_sample())
    assert not gate.passed
    assert [p for p in gate.problems if "border points" in p] == [
        f"uf_inv/A fall {{}}: no transient at 1 of 8 border points of the index, first {slew} ns, {load} fF, "
        "so the least and greatest transients are not known"]


def test_written_values_fail_when_a_state_has_no_border():
    # the model marched a second state that the reference never ran
    caps = caps_sample()
    caps["unseen"].append(dict(caps["unseen"][0], side={"B": 1}))
    gate = gates.written_values(TT, caps, reference_sample(), written_sample())
    assert any("{'B': 1}: no transient at 8 of 8 border points" in p for p in gate.problems)
    del caps["index"]
    gate = gates.written_values(TT, caps, reference_sample(), written_sample())
    assert any("no index" in p for p in gate.problems)


def test_written_values_catch_swapped_rise_and_fall():
    written = written_sample(rise=7.0, fall=8.0)
    gate = gates.written_values(TT, caps_sample(), reference_sample(), written)
    assert not gate.passed


def test_written_values_catch_pf_written_as_ff():
    gate = gates.written_values(TT, caps_sample(), reference_sample(), written_sample(scale=1000.0))
    assert not gate.passed


def test_written_values_fail_on_a_missing_cell_or_transient():
    gate = gates.written_values(TT, caps_sample(), reference_sample(), {})
    assert not gate.passed
    # the transient at the rise range's upper end, which the written rise value meets
    reference = reference_sample()
    reference["transient"] = [t for t in reference["transient"]
                              if not (t["edge"] == "rise" and (t["slew_ns"], t["load_ff"]) == (1.5, 800.0))]
    with pytest.raises(gates.GateError, match="no transient"):
        gates.written_values(TT, caps_sample(), reference, written_sample())


# the written values against the charge between the slew thresholds (listed miss:
# pincap-accuracy:slew_threshold_charge at every corner of the build)

def slew_sample():
    # the same transients, with the same charge between the 20 and 80 percent crossings
    reference = reference_sample()
    for entry in reference["transient"]:
        entry["slew_ff"] = entry["total_ff"]
    return reference


def test_slew_threshold_charge_passes_when_it_matches():
    gate = gates.slew_threshold_charge(TT, caps_sample(), slew_sample(), written_sample())
    assert gate.passed and len(gate.rows) == 10
    rows = {row["value"]: row for row in gate.rows}
    assert "capacitance" not in rows
    assert rows["fall_capacitance, against the transient at the range's upper end"]["reference_ff"] == 8.0
    assert gate.figure.startswith("0 of 10 values miss; worst uf_inv A")


@pytest.mark.parametrize("shift, passed", [(0.47, True), (0.48, False), (-0.42, True), (-0.43, False)])
def test_slew_threshold_charge_five_percent_either_way(shift, passed):
    # the rise range's upper end is written as 9 fF, which meets a charge from 9 / 1.05 = 8.571 fF
    # to 9 / 0.95 = 9.474 fF
    reference = slew_sample()
    upper = next(t for t in reference["transient"] if t["edge"] == "rise" and (t["slew_ns"], t["load_ff"]) == (1.5, 800.0))
    upper["slew_ff"] = 9.0 + shift
    gate = gates.slew_threshold_charge(TT, caps_sample(), reference, written_sample())
    assert gate.passed is passed
    # the written values still meet the charge up to the 50 percent crossing
    assert gates.written_values(TT, caps_sample(), reference, written_sample()).passed


def test_slew_threshold_charge_catches_a_falling_input_under_its_miller_charge():
    # the falling values are written from the charge up to the threshold, 30 percent under the window's
    reference = slew_sample()
    for entry in reference["transient"]:
        if entry["edge"] == "fall":
            entry["slew_ff"] = entry["total_ff"] / 0.7
    gate = gates.slew_threshold_charge(TT, caps_sample(), reference, written_sample())
    assert not gate.passed
    assert {row["value"].split(",")[0] for row in gate.rows if not row["ok"]} == {
        "fall_capacitance", "fall_capacitance_range min", "fall_capacitance_range max"}
    assert gate.figure.startswith("5 of 10 values miss; worst uf_inv A fall_capacitance")
    assert "(-30.00 %)" in gate.figure


@pytest.mark.parametrize("first", [True, False])
def test_slew_threshold_charge_least_and_greatest_in_both_orders(first):
    reference = slew_sample()
    extra = dict(reference["transient"][0], slew_ns=0.7, load_ff=1.0, total_ff=8.0, slew_ff=10.0)
    reference["transient"] = [extra] + reference["transient"] if first else reference["transient"] + [extra]
    gate = gates.slew_threshold_charge(TT, caps_sample(), reference, written_sample())
    assert [row["at"] for row in gate.rows if not row["ok"]] == [{"side": {}, "slew_ns": 0.7, "load_ff": 1.0}]
    extra["slew_ff"] = 6.0
    gate = gates.slew_threshold_charge(TT, caps_sample(), reference, written_sample())
    assert [row["value"] for row in gate.rows if not row["ok"]] == [
        "rise_capacitance_range min, against the least transient"]


def test_slew_threshold_charge_names_the_worst_in_ff_and_in_percent_in_both_orders():
    # 3.0 against 2.0 fF is +50 % and +1 fF; 11.5 against 10.0 fF is +15 % and +1.5 fF
    rows = [{"value": "a", "error_ff": 1.0, "error_pct": 50.0, "model_ff": 3.0, "reference_ff": 2.0},
            {"value": "b", "error_ff": 1.5, "error_pct": 15.0, "model_ff": 11.5, "reference_ff": 10.0}]
    for ordered in (rows, rows[::-1]):
        gate = gates.Gate("slew_threshold_charge", TT.name,
                          rows=[r | {"cell": "uf_inv", "pin": "A", "ok": False} for r in ordered])
        gates._name_worst(gate)
        assert gate.figure == ("2 of 2 values miss; worst uf_inv A b: 11.500 against 10.000 fF (+15.00 %); "
                               "worst in percent uf_inv A a: 3.000 against 2.000 fF (+50.00 %)")


def test_slew_threshold_charge_without_the_window_charge_fails():
    # a reference written before the window was measured, or with a garbled value, cannot be judged
    reference = reference_sample()
    with pytest.raises(gates.GateError, match="no slew_ff; run the reference step again"):
        gates.slew_threshold_charge(TT, caps_sample(), reference, written_sample())
    reference = slew_sample()
    reference["transient"][3]["slew_ff"] = None
    with pytest.raises(gates.GateError, match="no slew_ff"):
        gates.slew_threshold_charge(TT, caps_sample(), reference, written_sample())
    reference["transient"][3]["slew_ff"] = float("nan")
    with pytest.raises(gates.GateError, match="not a number"):
        gates.slew_threshold_charge(TT, caps_sample(), reference, written_sample())
    assert not gates.slew_threshold_charge(TT, caps_sample(), slew_sample(), {}).passed


def test_unseen_and_miller():
    assert gates.unseen_points(TT, caps_sample(), reference_sample()).passed
    caps = caps_sample()
    caps["unseen"][0]["miller_ff"] = 0.0
    assert not gates.miller_share(TT, caps, reference_sample()).passed
    caps["unseen"][0]["total_ff"] = 8.0 * 1.051
    assert not gates.unseen_points(TT, caps, reference_sample()).passed


@pytest.mark.parametrize("field, value, why", [("slew_ns", 0.1, "index slew"), ("load_ff", 5.0, "index load"),
                                                ("vdd", 1.65, "table grid voltage")])
def test_unseen_point_on_the_index_or_table_grid_fails(field, value, why):
    caps, reference = caps_sample(), reference_sample()
    caps["unseen"][0][field] = value
    reference["transient"][-1][field] = value
    gate = gates.unseen_points(TT, caps, reference)
    assert not gate.passed and why in gate.problems[0]


def test_unseen_points_without_an_index_fail():
    caps = caps_sample()
    del caps["index"]
    assert not gates.unseen_points(TT, caps, reference_sample()).passed


def test_dc_threshold_five_millivolts():
    caps = caps_sample()
    assert gates.dc_threshold(TT, caps, reference_sample()).passed
    caps["dc_threshold"][0]["vm"] = 0.836 + 0.0051
    assert not gates.dc_threshold(TT, caps, reference_sample()).passed
    caps["dc_threshold"][0]["vm"] = 0.836 - 0.0051
    assert not gates.dc_threshold(TT, caps, reference_sample()).passed
    caps["dc_threshold"][0]["vm"] = 0.836 + 0.0049
    assert gates.dc_threshold(TT, caps, reference_sample()).passed


def test_kit_capacitance_median_by_hand():
    written = {"uf_inv": {"A": {"rise_capacitance": 8.0, "fall_capacitance": 12.4}}}
    kit_pins = {"uf_inv": {"A": {"rise_capacitance": 10.0, "fall_capacitance": 10.0}}}
    gate = gates.kit_capacitance(TT, written, kit_pins)
    assert [round(r["error_pct"], 6) for r in gate.rows] == [-20.0, 24.0]
    assert gate.passed
    written["uf_inv"]["A"]["rise_capacitance"] = 7.4
    written["uf_inv"]["A"]["fall_capacitance"] = 12.6
    assert not gates.kit_capacitance(TT, written, kit_pins).passed


def _shipped(*names):
    found = []
    for name in names:
        process, temp, volts = name.split("_")
        degrees = -float(temp[1:-1]) if temp.startswith("n") else float(temp[:-1])
        found.append(kit.KitCorner(name, process, degrees, float(volts.replace("v", ".")), Path(f"{name}.lib")))
    return found


def test_nearest_kit_corner_same_process_then_temperature_then_voltage():
    shipped = _shipped("ss_n40C_1v76", "ss_100C_1v60", "ss_n40C_1v28", "ff_025C_1v80", "tt_100C_1v80")
    # 25 C is 65 C from -40 and 75 C from 100: -40 wins, and of its voltages 1.76 V is nearest 1.80 V
    assert kit.nearest_kit_corner(kit.corner("ss_025C_1v80"), shipped).name == "ss_n40C_1v76"
    assert kit.nearest_kit_corner(kit.corner("ss_025C_1v80"), shipped[::-1]).name == "ss_n40C_1v76"
    # temperature first: 100 C at 1.60 V beats -40 C at 1.76 V for 125 C
    assert kit.nearest_kit_corner(kit.corner("ss_125C_1v80"), shipped).name == "ss_100C_1v60"
    # never another process, however near: ff_025C_1v80 is not tt
    assert kit.nearest_kit_corner(kit.corner("tt_025C_1v80"), shipped).name == "tt_100C_1v80"
    with pytest.raises(kit.KitError):
        kit.nearest_kit_corner(kit.corner("ff_125C_1v80"), _shipped("ss_100C_1v60"))


def test_nearest_kit_corner_tie_goes_to_the_higher_voltage_in_both_orders():
    # 1.95 and 1.65 V lie 0.15 V either side of 1.80 V
    pair = _shipped("ff_100C_1v65", "ff_100C_1v95")
    for order in (pair, pair[::-1]):
        assert kit.nearest_kit_corner(kit.corner("ff_125C_1v80"), order).name == "ff_100C_1v95"
    # one hundredth nearer wins, on either side
    assert kit.nearest_kit_corner(kit.corner("ff_125C_1v80"), _shipped("ff_100C_1v66", "ff_100C_1v95")).name == "ff_100C_1v66"
    assert kit.nearest_kit_corner(kit.corner("ff_125C_1v80"), _shipped("ff_100C_1v65", "ff_100C_1v94")).name == "ff_100C_1v94"


def test_kit_corners_read_from_names_and_skip_other_files(tmp_path):
    for name in ("tt_025C_1v80", "ff_n40C_1v95", "ff_n40C_1v95_ccsnoise"):
        (tmp_path / f"sky130_fd_sc_hd__{name}.lib").write_text("library (x) { }\n")
    (tmp_path / "notes.txt").write_text("")
    found = {c.name: c for c in kit.kit_corners(tmp_path)}
    assert sorted(found) == ["ff_n40C_1v95", "tt_025C_1v80"]
    assert (found["ff_n40C_1v95"].temp, found["ff_n40C_1v95"].vdd) == (-40.0, 1.95)
    with pytest.raises(kit.KitError):
        kit.kit_corners(tmp_path / "missing")


def test_every_corner_has_a_kit_table_of_its_own_process():
    # the kit this machine holds: only tt_025C_1v80 is shipped as itself
    for name, corner in kit.CORNERS.items():
        nearest = kit.nearest_kit_corner(corner)
        assert nearest.process == corner.process and nearest.path.is_file()
        assert (nearest.name == name) == (name == "tt_025C_1v80")


def test_report_names_the_kit_table_and_the_timing_left_ungated():
    written = {"uf_inv": {"A": {"rise_capacitance": 8.0, "fall_capacitance": 12.4}}}
    kit_pins = {"uf_inv": {"A": {"rise_capacitance": 10.0, "fall_capacitance": 10.0}}}
    corner = kit.corner("ss_n55C_1v80")
    gate = gates.kit_capacitance(corner, written, kit_pins, "ss_n40C_1v76")
    assert "against the kit's ss_n40C_1v76" in gate.figure and gate.as_dict()["kit_corner"] == "ss_n40C_1v76"
    text = gates.report_markdown(corner.name, [gate], gates.histogram([r["error_pct"] for r in gate.rows]))
    assert "(ours against the kit's ss_n40C_1v76 table)" in text
    assert "Kit timing is not gated at ss_n55C_1v80" in text
    assert "-55 C lies outside the models' -40 to 125 C" in text
    tt_text = gates.report_markdown(TT.name, [gates.kit_capacitance(TT, written, kit_pins), gates.kit_timing(TT, [])], "x")
    assert "not gated" not in tt_text and "extrapolation" not in tt_text


def test_nothing_to_judge_is_no_pass():
    assert not gates.Gate("unseen_points", TT.name).passed


SLOW = 1.5


# the charge up to the threshold lies this far above the one between the slew thresholds
TO_THRESHOLD = 0.3


def _driver_off(rise_a0, rise_a1, slow=3.2, fall=None, offset=TO_THRESHOLD):
    def state(a, total, slow_total):
        return {"side": {"A": a, "TE_B": 1}, "total_ff": total, "slew_ns": 0.0856,
                "by_slew": [{"slew_ns": 0.0856, "total_ff": total, "delay_ff": total + offset},
                            {"slew_ns": SLOW, "total_ff": slow_total, "delay_ff": slow_total + offset}]}
    outputs = {"rise": {"total_ff": max(rise_a0, rise_a1), "slew_ns": 0.0856,
                        "states": [state(0, rise_a0, slow), state(1, rise_a1, slow)]}}
    if fall:
        outputs["fall"] = {"total_ff": max(fall), "slew_ns": 0.0856,
                           "states": [state(0, fall[0], fall[0]), state(1, fall[1], fall[1])]}
    return {"cell": "uf_buf", "outputs": {"Z": outputs}}


def _ramps(fall=None):
    ramps = [
        {"pin": "Z", "edge": "rise", "side": {"A": 0, "TE_B": 1}, "slew_ns": 0.0856, "total_ff": 2.7, "held_ac_ff": 1.4},
        {"pin": "Z", "edge": "rise", "side": {"A": 1, "TE_B": 1}, "slew_ns": 0.0856, "total_ff": 2.3, "held_ac_ff": 1.3},
        {"pin": "Z", "edge": "rise", "side": {"A": 1, "TE_B": 1}, "slew_ns": SLOW, "total_ff": 3.3, "held_ac_ff": None}]
    if fall:
        ramps.append({"pin": "Z", "edge": "rise", "side": {"A": 0, "TE_B": 1}, "slew_ns": SLOW, "total_ff": 3.2,
                      "held_ac_ff": None})
    for a, total in enumerate(fall or ()):
        for slew in (0.0856, SLOW):
            ramps.append({"pin": "Z", "edge": "fall", "side": {"A": a, "TE_B": 1}, "slew_ns": slew, "total_ff": total,
                          "held_ac_ff": None})
    for ramp in ramps:
        ramp["delay_ff"] = ramp["total_ff"] + TO_THRESHOLD
    return {"three_state": ramps}


def test_three_state_output_state_by_state():
    reference = _ramps()
    gate = gates.three_state_output(TT, _driver_off(2.6, 2.4), reference)
    assert gate.passed and len(gate.rows) == 6
    # the held AC, 1.3 fF under the ramp, is reported and does not gate
    assert gate.rows[0]["held_ac_ff"] == 1.4 and gate.rows[0]["model_ff"] == 2.6
    assert gate.rows[1]["value"] == "up to the threshold" and gate.rows[1]["model_ff"] == pytest.approx(2.9)
    assert "held_ac_ff" not in gate.rows[4] and gate.rows[4]["model_ff"] == 3.2
    # the charge up to the threshold just past the bound, and missing, in model or ramp
    assert not gates.three_state_output(TT, _driver_off(2.6, 2.4, offset=0.41), reference).passed
    assert gates.three_state_output(TT, _driver_off(2.6, 2.4, offset=0.39), reference).passed
    bare = _ramps()
    bare["three_state"][1].pop("delay_ff")
    assert not gates.three_state_output(TT, _driver_off(2.6, 2.4), bare).passed
    # each state against its own ramp, so swapping the two models misses both
    assert not gates.three_state_output(TT, _driver_off(2.4, 2.6), reference).passed
    # just past the 0.2 fF bound on either side, and at another slew
    assert not gates.three_state_output(TT, _driver_off(2.91, 2.3), reference).passed
    assert not gates.three_state_output(TT, _driver_off(2.7, 2.09), reference).passed
    assert not gates.three_state_output(TT, _driver_off(2.6, 2.4, slow=3.09), reference).passed
    # the driver left on reads ten times the capacitance
    reference["three_state"][0]["total_ff"] = 27.0
    assert not gates.three_state_output(TT, _driver_off(2.6, 2.4), reference).passed


def _written(capacitance, rise, fall, rise_range=(2.3, 3.6), fall_range=None):
    return {"uf_buf": {"Z": {"capacitance": capacitance, "rise_capacitance": rise, "fall_capacitance": fall,
                             "rise_capacitance_range": rise_range, "fall_capacitance_range": fall_range or (2.5, 3.5)}}}


def test_three_state_output_written_value_and_missing_parts():
    reference = _ramps(fall=(2.5, 3.2))
    caps = _driver_off(2.6, 2.4, fall=(2.5, 3.1))
    # each written value is held to the largest ramp of its own edges at the nominal slew, in either
    # order of the states
    assert gates.three_state_output(TT, caps, reference, _written(3.2, 2.7, 3.2)).passed
    reference["three_state"].reverse()
    assert gates.three_state_output(TT, caps, reference, _written(3.2, 2.7, 3.2)).passed
    assert not gates.three_state_output(TT, caps, reference, _written(2.7, 2.7, 3.2)).passed
    # rise and fall swapped, in both orders of the two edges
    assert not gates.three_state_output(TT, caps, reference, _written(3.2, 3.2, 2.7)).passed
    swapped = _ramps(fall=(2.1, 2.3))
    low = _driver_off(2.6, 2.4, fall=(2.1, 2.3))
    assert gates.three_state_output(TT, low, swapped, _written(2.7, 2.7, 2.3, fall_range=(2.1, 2.6))).passed
    assert not gates.three_state_output(TT, low, swapped, _written(2.7, 2.3, 2.7, fall_range=(2.1, 2.6))).passed
    # just past the bound on the fall value alone
    assert not gates.three_state_output(TT, caps, reference, _written(3.2, 2.7, 3.41)).passed
    # range ends against the least ramp and the greatest charge of their own edge, over every state
    # and slew, the upper end up to the threshold
    assert not gates.three_state_output(TT, caps, reference, _written(3.2, 2.7, 3.2, rise_range=(2.09, 3.6))).passed
    assert not gates.three_state_output(TT, caps, reference, _written(3.2, 2.7, 3.2, rise_range=(2.3, 3.81))).passed
    assert not gates.three_state_output(TT, caps, reference, _written(3.2, 2.7, 3.2, rise_range=(2.3, 3.3))).passed
    assert not gates.three_state_output(TT, caps, reference, _written(3.2, 2.7, 3.2, fall_range=(3.5, 2.5))).passed
    assert not gates.three_state_output(TT, caps, reference, _written(3.2, 2.7, 3.2, rise_range=(2.5, 3.5),
                                                                      fall_range=(2.3, 3.6))).passed
    missing = _ramps(fall=(2.5, 3.2))
    missing["three_state"] = [r for r in missing["three_state"] if not (r["edge"] == "fall" and r["slew_ns"] == SLOW
                                                                        and r["side"]["A"] == 0)]
    assert not gates.three_state_output(TT, caps, missing, _written(3.2, 2.7, 3.2)).passed
    assert not gates.three_state_output(TT, caps, reference, {"uf_buf": {"Z": {"capacitance": 3.2}}}).passed
    assert not gates.three_state_output(TT, caps, reference, {"uf_buf": {"Z": {}}}).passed
    reference = _ramps()
    caps = _driver_off(2.6, 2.4)
    assert not gates.three_state_output(TT, caps, {"three_state": []}).passed
    assert not gates.three_state_output(TT, {"cell": "uf_buf"}, reference).passed
    reference["three_state"][0]["slew_ns"] = 0.5
    assert not gates.three_state_output(TT, caps, reference).passed
    reference = _ramps()
    reference["three_state"][0]["side"] = {"A": 1, "TE_B": 0}
    assert not gates.three_state_output(TT, caps, reference).passed


def test_accuracy_gate_on_the_pending_list_is_found():
    rows = [("pincap:liberty:uf_nor3_1/tt_025C_1v80/present", "not built"),
            ("pincap-gates:unseen_points", "missed")]
    assert gates.gates_on_pending_list(rows) == ["pincap-gates:unseen_points"]
    assert gates.gates_on_pending_list(rows[:1]) == []


def test_only_the_listed_miss_row_may_stand_on_the_list():
    rows = [("pincap-accuracy:slew_threshold_charge", "unmet"), ("pincap-accuracy:written_values", "missed"),
            ("pincap-gates:slew_threshold_charge_rise", "missed")]
    assert gates.gates_on_pending_list(rows) == ["pincap-accuracy:written_values",
                                                 "pincap-gates:slew_threshold_charge_rise"]
    assert gates.listed_misses(rows) == {"slew_threshold_charge"}
    assert gates.listed_misses(rows[1:]) == set()


def _listed_run(monkeypatch, tmp_path, pending_text, slew_ok, cells=None):
    from pincap import liberty

    pending = tmp_path / "pending"
    pending.write_text(pending_text)
    monkeypatch.setattr(liberty, "PENDING", pending)
    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")
    row = {"cell": "uf_inv", "pin": "A", "value": "fall_capacitance", "model_ff": 6.656, "reference_ff": 9.796,
           "error_ff": -3.14, "error_pct": -32.05, "allowed_ff": 0.49, "ok": slew_ok}

    def run(corners, cells):
        found = []
        for corner in corners:
            found.append([gates.Gate("written_values", corner, rows=[dict(row, ok=True)]),
                          gates._name_worst(gates._finish(gates.Gate("slew_threshold_charge", corner, rows=[dict(row)])))])
        return found
    monkeypatch.setattr(gates, "_run_corners", run)
    twins = [kit.twin_name(name) for name in kit.TWINS]
    return gates.main_gates(["tt_025C_1v80", "ss_125C_1v80"], cells or twins)


def test_listed_miss_prints_fail_and_does_not_fail_the_build(monkeypatch, tmp_path, capsys):
    row = "pincap-accuracy:slew_threshold_charge  unmet, listed for a test\n"
    assert _listed_run(monkeypatch, tmp_path, row, slew_ok=False) == 0
    out = capsys.readouterr().out
    assert ("gate slew_threshold_charge at ss_125C_1v80: FAIL, listed in signoff/pending "
            "(pincap-accuracy:slew_threshold_charge), so the build goes on: 1 of 1 values miss; worst uf_inv A "
            "fall_capacitance: 6.656 against 9.796 fF (-32.05 %)") in out
    assert "| slew_threshold_charge | FAIL, listed in signoff/pending (pincap-accuracy:slew_threshold_charge) |" in out
    saved = json.loads((tmp_path / "build" / "reports" / "gates.json").read_text())
    assert saved["tt_025C_1v80"][1]["listed"] == "pincap-accuracy:slew_threshold_charge"


def test_unlisted_miss_fails_the_build(monkeypatch, tmp_path, capsys):
    assert _listed_run(monkeypatch, tmp_path, "pincap-later:other  not built yet\n", slew_ok=False) == 1
    assert "gate slew_threshold_charge at tt_025C_1v80 FAILED:" in capsys.readouterr().out


def test_listed_gate_that_passes_everywhere_fails_until_its_row_goes(monkeypatch, tmp_path, capsys):
    row = "pincap-accuracy:slew_threshold_charge  unmet, listed for a test\n"
    assert _listed_run(monkeypatch, tmp_path, row, slew_ok=True) == 1
    assert "remove the row" in capsys.readouterr().out
    # run over one cell, a pass says nothing of the others
    assert _listed_run(monkeypatch, tmp_path, row, slew_ok=True, cells=["uf_nor3_1"]) == 0


def test_missing_or_garbled_json_fails(tmp_path):
    with pytest.raises(gates.GateError):
        gates.load_json(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(gates.GateError):
        gates.load_json(tmp_path / "bad.json")
    (tmp_path / "good.json").write_text(json.dumps({"a": 1}))
    assert gates.load_json(tmp_path / "good.json") == {"a": 1}


def test_histogram_counts_every_value():
    text = gates.histogram([-33.0, -21.7, 4.0, 60.0])
    assert sum(int(line.split()[-1]) for line in text.splitlines()) == 4


def test_corners_that_cannot_run_fail_each_by_name(tmp_path, monkeypatch, capsys):
    # the corners run side by side, and each one's failure is printed under its own name
    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")
    monkeypatch.setenv("PINCAP_JOBS", "2")
    assert gates.main_gates(["tt_025C_1v80", "ss_125C_1v80"], ["uf_clkinv_4"]) == 1
    out = capsys.readouterr().out
    assert "gates tt_025C_1v80: cannot run: missing" in out and "gates ss_125C_1v80: cannot run: missing" in out
    assert json.loads((tmp_path / "build" / "reports" / "gates.json").read_text()) == {}


def test_report_of_a_corner_left_out_names_its_reason():
    text = gates.report_markdown("ff_n55C_1v80", [], "", (), "timed paths +13.43 % against 10 %")
    assert "ff_n55C_1v80 is left out of the library by signoff/pending (timed paths +13.43 % against 10 %)" in text
    assert "Kit timing is not gated" not in text and "extrapolation" in text


def test_merge_skips_a_corner_left_out(tmp_path, monkeypatch, capsys):
    from pincap import __main__ as cli
    from pincap import liberty

    pending = tmp_path / "pending"
    pending.write_text("pincap:liberty:ff_n55C_1v80/present  left out for a test\n")
    monkeypatch.setattr(liberty, "PENDING", pending)
    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")
    assert cli.main(["merge", "--corners", "ff_n55C_1v80"]) == 0
    assert "ff_n55C_1v80: left out by signoff/pending, so nothing is merged" in capsys.readouterr().out
    with pytest.raises(liberty.LibertyError, match="nothing to merge"):
        cli.main(["merge", "--corners", "tt_025C_1v80"])


def test_corner_left_out_gates_its_models_and_reports_the_kit(tmp_path, monkeypatch):
    # the build's own tt_025C_1v80 results, read as if the corner stood on the pending list
    from pincap import liberty

    pending = tmp_path / "pending"
    pending.write_text("pincap:liberty:tt_025C_1v80/present  left out for a test\n")
    monkeypatch.setattr(liberty, "PENDING", pending)
    found = {gate.name: gate for gate in gates.run_corner("tt_025C_1v80", ["uf_clkinv_4"])}
    assert found["written_values"].passed and found["written_values"].gated
    assert found["unseen_points"].gated and found["unseen_points"].passed
    assert not found["kit_capacitance"].gated and "reported only" in found["kit_capacitance"].figure
    assert "kit_timing" not in found
    caps = json.loads((kit.BUILD / "caps" / "tt_025C_1v80" / "uf_clkinv_4.json").read_text())
    written = liberty.read_back(kit.BUILD / "lib" / "pincap_tt_025C_1v80.lib")["uf_clkinv_4"]["A"]
    unwritten = liberty.pin_values(caps["pins"]["A"], "A")
    assert unwritten["rise_capacitance"] == pytest.approx(written["rise_capacitance"], rel=1e-6)
    assert unwritten["fall_capacitance_range"] == pytest.approx(written["fall_capacitance_range"], rel=1e-6)
