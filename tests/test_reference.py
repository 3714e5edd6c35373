import json
import math
from pathlib import Path
from string import Template
from types import SimpleNamespace

import pytest

from pincap import conditions, gates, kit, ngspice
from pincap import reference as reference_module
from pincap.conditions import driver_off_states, pin_states
from pincap.reference import (
    Bench, Condition, MeasurementError, Plan, Ramp, Script, border, main_reference, measure, model_extremes,
    parse_results, plan, read_subckt, reference,
)

CASES = Path(__file__).parent / "cases"
TT = kit.corner("tt_025C_1v80")


def toy(path: Path, inputs, outputs, function, three_state=None):
    netlist = read_subckt(path.read_text())
    return SimpleNamespace(name=netlist.name, ports=netlist.ports, inputs=inputs, outputs=outputs,
                           function=function, three_state=three_state or {o: "" for o in outputs})


def base_index() -> dict:
    return {"slew_ns": conditions.base_slews(), "load_ff": conditions.base_loads(500.0)}


def nominal_plan(thresholds=()) -> Plan:
    nominal = [c for c in plan(base_index()).transient if c.held and c.vdd == TT.vdd]
    return Plan(nominal, nominal, list(thresholds), nominal)


def near(value, expected, relative):
    return abs(value - expected) <= relative * abs(expected)


# conditions

def test_plan_runs_the_border_and_holds_nominal():
    index = base_index()
    slews, loads = index["slew_ns"], index["load_ff"]
    test_plan = plan(index)
    at_vdd = [(c.slew_ns, c.load_ff) for c in test_plan.transient if c.vdd == TT.vdd]
    nominal = conditions.nominal(slews, loads)
    assert len(at_vdd) == 28 + 1 and len(set(at_vdd)) == 29
    assert sorted(at_vdd) == sorted(border(index) + [nominal])
    for corner in [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1])]:
        assert corner in at_vdd
    inner = [point for point in at_vdd if point[0] not in (slews[0], slews[-1]) and point[1] not in (loads[0], loads[-1])]
    assert inner == [nominal]
    held = [c for c in test_plan.transient if c.held and c.vdd == TT.vdd]
    assert [(c.slew_ns, c.load_ff) for c in held] == [nominal]
    assert test_plan.thresholds == [TT.vdd] and test_plan.own == {}


def test_nominal_on_the_border_is_held_once():
    index = {"slew_ns": conditions.base_slews()[3:], "load_ff": conditions.base_loads(500.0)}
    at_vdd = [c for c in plan(index, base_index()).transient if c.vdd == TT.vdd]
    assert len(at_vdd) == 2 * 5 + 2 * 8 - 4
    assert [(c.slew_ns, c.load_ff) for c in at_vdd if c.held] == [conditions.nominal(*base_index().values())]


def extreme(pin, edge, side, slew, load):
    return {"pin": pin, "edge": edge, "side": side, "slew_ns": slew, "load_ff": load}


def test_plan_adds_the_models_inner_extremes_to_their_own_state():
    index = base_index()
    slews, loads = index["slew_ns"], index["load_ff"]
    extremes = [extreme("A", "rise", {"B": 0}, slews[5], loads[2]),
                extreme("A", "rise", {"B": 0}, slews[5], loads[2]),
                extreme("A", "fall", {"B": 0}, slews[0], loads[4]),
                extreme("A", "fall", {"B": 1}, slews[3], loads[3])]
    test_plan = plan(index, extremes=extremes)
    # an extreme on the border or at the nominal point is run already
    assert test_plan.own == {("A", "rise", (("B", 0),)): [Condition(TT.vdd, slews[5], loads[2])]}
    assert len(test_plan.conditions("A", "rise", {"B": 0})) == len(test_plan.transient) + 1
    assert test_plan.conditions("A", "rise", {"B": 1}) == test_plan.transient
    assert test_plan.conditions("A", "fall", {"B": 0}) == test_plan.transient


def test_model_extreme_off_the_index_fails():
    index = base_index()
    with pytest.raises(MeasurementError, match="not on the index"):
        plan(index, extremes=[extreme("A", "rise", {}, 0.05, index["load_ff"][2])])


def caps_of(index, at=None):
    at = at or {"slew_ns": index["slew_ns"][0], "load_ff": index["load_ff"][0], "side": {}}
    edge = {"min_at": at, "max_at": at}
    return {"cell": "uf_toy", "index": index, "pins": {"A": {"rise": edge, "fall": edge}}}


def test_model_extremes_are_read_from_the_model():
    index = base_index()
    found = model_extremes(caps_of(index), index, ["A"])
    assert [(e["edge"], e["slew_ns"]) for e in found] == [("rise", 0.01)] * 2 + [("fall", 0.01)] * 2


def test_model_of_another_index_or_pin_fails():
    index = base_index()
    other = {"slew_ns": index["slew_ns"], "load_ff": index["load_ff"][:-1] + [index["load_ff"][-1] * 1.01]}
    with pytest.raises(MeasurementError, match="another index"):
        model_extremes(caps_of(other), index, ["A"])
    with pytest.raises(MeasurementError, match="another index"):
        model_extremes(caps_of({"slew_ns": index["slew_ns"][:-1], "load_ff": index["load_ff"]}), index, ["A"])
    with pytest.raises(MeasurementError, match="no min_at for B rise"):
        model_extremes(caps_of(index), index, ["A", "B"])
    caps = caps_of(index)
    del caps["index"]
    with pytest.raises(MeasurementError, match="names no index"):
        model_extremes(caps, index, ["A"])


def test_missing_or_garbled_model_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "BUILD", tmp_path)
    with pytest.raises(MeasurementError, match="run `python -m pincap caps` first"):
        reference_module.load_caps("uf_clkinv_4", TT.name)
    path = tmp_path / "caps" / TT.name / "uf_clkinv_4.json"
    path.parent.mkdir(parents=True)
    path.write_text("{ not json")
    with pytest.raises(MeasurementError):
        reference_module.load_caps("uf_clkinv_4", TT.name)


def test_ramp_starts_ten_steps_in_and_stops_past_the_window():
    for slew in (0.01, 0.0856, 1.5):
        ramp = Ramp("rise", 1.8, slew)
        assert ramp.delay == pytest.approx(10 * ramp.ramp / 200)
        step, stop = (float(x) for x in ramp.tran().split()[1:3])
        assert step == pytest.approx(ramp.ramp / 200, rel=1e-8)
        assert ramp.window[1] < stop < ramp.delay + ramp.ramp
        assert ramp.window[0] < ramp.held_times()[0] and ramp.held_times()[-1] < ramp.window[1]
        assert ramp.slew_window[1] < stop
        slew_held = ramp.held_times(ramp.slew_window)
        assert ramp.slew_window[0] < slew_held[0] and slew_held[-1] < ramp.slew_window[1]


@pytest.mark.parametrize("edge, sign", [("rise", 1), ("fall", -1)])
def test_input_window_runs_to_the_threshold_and_driver_off_keeps_the_slew_window(edge, sign):
    ramp = Ramp(edge, 1.8, 0.0856)
    assert ramp.window == pytest.approx((ramp.delay, ramp.delay + 0.5 * ramp.ramp))
    assert ramp.swing == pytest.approx(sign * 0.9)
    assert ramp.slew_window == pytest.approx((ramp.delay + 0.2 * ramp.ramp, ramp.delay + 0.8 * ramp.ramp))
    assert ramp.slew_swing == pytest.approx(sign * 1.08)

    path = CASES / "linear_tristate.spice"
    cell = toy(path, ["A", "TE_B"], ["Z"], {"Z": "A"}, {"Z": "TE_B"})
    script = Script(Bench(cell, read_subckt(path.read_text())))
    state = [s for s in pin_states(cell) if s.pin == "A"][0]
    pin = script.transient(state, edge, Condition(1.8, 0.0856, 5.0))
    output = script.driver_off("Z", {"A": 0, "TE_B": 1}, edge, Condition(1.8, 0.0856, 0.0))
    assert (pin["swing"], pin["slew_swing"], output["swing"], output["half_swing"]) == pytest.approx(
        (sign * 0.9, sign * 1.08, sign * 1.08, sign * 0.9))
    # the pin's charge up to the threshold and between the slew thresholds, then the output's
    # between the slew thresholds and up to the threshold
    spans = [[float(field.split("=")[1]) for field in line.split()[-2:]] for line in script.lines if " integ " in line]
    assert spans == [pytest.approx(list(span), rel=1e-6)
                     for span in (ramp.window, ramp.slew_window, ramp.slew_window, ramp.to_threshold)]


def test_unseen_points_are_off_the_index():
    index = base_index()
    unseen = [c for c in plan(index).transient if c.vdd != TT.vdd]
    assert sorted(c.vdd for c in unseen) == [1.62, 1.71]
    for point in unseen:
        assert point.held
        assert all(not math.isclose(point.slew_ns, s, rel_tol=1e-6) for s in index["slew_ns"])
        assert all(not math.isclose(point.load_ff, l, rel_tol=1e-6) for l in index["load_ff"])
        assert index["slew_ns"][0] < point.slew_ns < index["slew_ns"][-1]


def test_nominal_off_a_finer_index_is_added():
    base = base_index()
    index = {"slew_ns": [s * 1.01 for s in base["slew_ns"]], "load_ff": base["load_ff"]}
    held = [c for c in plan(index, base).transient if c.held and c.vdd == TT.vdd]
    assert [(c.slew_ns, c.load_ff) for c in held] == [conditions.nominal(base["slew_ns"], base["load_ff"])]


def test_short_base_index_fails():
    index = {"slew_ns": conditions.base_slews()[:5], "load_ff": conditions.base_loads(500.0)}
    with pytest.raises(MeasurementError):
        plan(index)
    plan({"slew_ns": conditions.base_slews()[:6], "load_ff": conditions.base_loads(500.0)})


def test_index_without_loads_fails():
    with pytest.raises(MeasurementError):
        plan({"slew_ns": conditions.base_slews()})


# models

def test_models_section_lists_the_kits_own_files():
    lines = kit.models_section(kit.models_lib(), "tt")
    includes = [line for line in lines if line.startswith(".include")]
    assert len(includes) == 13 and all(Path(line.split('"')[1]).is_file() for line in includes)
    assert any(line.endswith("continuous/models_fet.spice\"") for line in includes)
    assert any(line.lower().startswith(".param mc_mm_switch") for line in lines)
    with pytest.raises(kit.KitError, match="no closed section nokit"):
        kit.models_section(kit.models_lib(), "nokit")


@pytest.mark.parametrize("text, why", [
    (".lib tt\n.include models.spice\n", "no closed section"),
    (".lib tt\n.lib other.lib tt\n.endl tt\n", "unexpected line"),
    (".lib tt\n.include absent.spice\n.endl tt\n", "no file"),
    (".lib tt\n.include models.spice extra\n.endl tt\n", "cannot read"),
    (".lib tt\n.endl tt\n", "empty"),
])
def test_garbled_model_library_fails(tmp_path, text, why):
    (tmp_path / "models.spice").write_text("* nothing\n")
    (tmp_path / "combined.lib.spice").write_text(text)
    with pytest.raises(kit.KitError, match=why):
        kit.models_section(tmp_path / "combined.lib.spice", "tt")
    with pytest.raises(kit.KitError, match="no model library"):
        kit.models_section(tmp_path / "absent.lib.spice", "tt")


# pin states

def test_states_of_a_two_level_function():
    cell = SimpleNamespace(name="a21oi", inputs=["A1", "A2", "B1"], outputs=["Y"],
                           function={"Y": "!((A1&A2)|B1)"}, three_state={"Y": ""})
    by_pin = {}
    for state in pin_states(cell):
        by_pin.setdefault(state.pin, []).append(state.side)
    assert by_pin["A1"] == [{"A2": 1, "B1": 0}]
    assert by_pin["B1"] == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]


def test_states_of_a_three_state_buffer():
    cell = SimpleNamespace(name="ebufn", inputs=["A", "TE_B"], outputs=["Z"], function={"Z": "A"},
                           three_state={"Z": "TE_B"})
    states = pin_states(cell)
    assert [(s.pin, s.side, s.sense) for s in states] == [
        ("A", {"TE_B": 0}, "positive_unate"), ("TE_B", {"A": 0}, "enable"), ("TE_B", {"A": 1}, "enable"),
    ]
    assert driver_off_states(cell) == [("Z", {"A": 0, "TE_B": 1}), ("Z", {"A": 1, "TE_B": 1})]


def test_pin_that_moves_nothing_fails():
    cell = SimpleNamespace(name="stuck", inputs=["A", "B"], outputs=["Y"], function={"Y": "!A"},
                           three_state={"Y": ""})
    with pytest.raises(ValueError, match="B"):
        pin_states(cell)


# result lines

def test_results_are_read_by_key():
    output = "Note: something\nresult t1.q -9.97904E-15\nresult t1.h0.v 0.28\n"
    assert parse_results(output, ["t1.q", "t1.h0.v"]) == {"t1.q": -9.97904e-15, "t1.h0.v": 0.28}


@pytest.mark.parametrize("output", [
    "result t1.q \n",
    "result t1.q nan\n",
    "result t1.q -9.9E-15x\n",
    "result t1.q 1e-15\n meas tran q integ i(vd_a) from=1e-11 to=2e-11 failed!\n",
    "result t2.q 1e-15\n",
    "result t1.q 1e-15\nresult t1.q 2e-15\n",
])
def test_failed_or_garbled_results_raise(output):
    with pytest.raises(MeasurementError):
        parse_results(output, ["t1.q"])


# netlists

def test_missing_cell_fails():
    with pytest.raises(MeasurementError, match="nosuch_1"):
        reference("nosuch_1", TT.name, base_index(), None, caps_of(base_index()))


def test_garbled_netlists_fail():
    with pytest.raises(MeasurementError):
        read_subckt(".subckt broken A Y\nC1 A Y 1f\n")
    with pytest.raises(MeasurementError):
        read_subckt(".subckt empty A Y\n.ends\n")
    with pytest.raises(MeasurementError):
        read_subckt(".subckt odd A Y\nQ1 A Y 0 npn\n.ends\n")
    # a source inside the cell would fight the held copy's forcing sources
    with pytest.raises(MeasurementError):
        read_subckt(".subckt sourced A Y\nV1 A Y 0.1\n.ends\n")


def test_continuation_lines_are_joined():
    text = ".subckt joined A VGND Y\nX1 Y A VGND VGND\n+ sky130_fd_pr__nfet_01v8 w=0.42\n+ l=0.15\n.ends\n"
    netlist = read_subckt(text)
    assert netlist.elements == [("X1", ["Y", "A", "VGND", "VGND"], ["sky130_fd_pr__nfet_01v8", "w=0.42", "l=0.15"])]


# hand cases in ngspice

def test_plain_capacitor_reads_back(tmp_path):
    cell = toy(CASES / "linear_pin.spice", ["A"], ["Y"], {"Y": "!A"})
    result = measure(cell, (CASES / "linear_pin.spice").read_text(), TT, nominal_plan(), tmp_path)
    assert [t["edge"] for t in result["transient"]] == ["rise", "fall"]
    for entry in result["transient"]:
        assert near(entry["total_ff"], 5.0, 0.005)
        assert near(entry["slew_ff"], 5.0, 0.005)
        assert near(entry["held_ac_ff"], 5.0, 0.005)
        assert len(entry["held"]) == 16
        assert all(near(c, 5.0, 0.005) for _, c in entry["held"])
        assert abs(entry["miller_ff"]) < 0.025
    # held points sit at the midpoints of 16 slices of the swing up to the 50 percent threshold
    rising = [v for v, _ in result["transient"][0]["held"]]
    assert rising[0] == pytest.approx(1.8 * 0.5 / 32, abs=2e-4)
    assert rising[-1] == pytest.approx(1.8 * (0.5 - 0.5 / 32), abs=2e-4)
    assert [s["vin"] for s in result["small_signal"]] == pytest.approx([0.18, 0.54, 0.9, 1.26, 1.62])
    assert all(near(s["ac_ff"], 5.0, 0.005) for s in result["small_signal"])
    assert result["sessions"] == 2


def test_miller_share_of_an_ideal_inverter(tmp_path):
    # total 4 + 2 * 1 fF, held 4 + 1 fF with the output forced, so the Miller share is the 1 fF
    cell = toy(CASES / "miller_pin.spice", ["A"], ["Y"], {"Y": "!A"})
    result = measure(cell, (CASES / "miller_pin.spice").read_text(), TT, nominal_plan(), tmp_path)
    for entry in result["transient"]:
        assert near(entry["total_ff"], 6.0, 0.005)
        assert near(entry["held_ac_ff"], 5.0, 0.005)
        assert entry["miller_ff"] == pytest.approx(1.0, abs=0.03)
    assert all(near(s["ac_ff"], 6.0, 0.005) for s in result["small_signal"])


def test_driver_off_output_of_a_linear_three_state_cell(tmp_path):
    path = CASES / "linear_tristate.spice"
    cell = toy(path, ["A", "TE_B"], ["Z"], {"Z": "A"}, {"Z": "TE_B"})
    result = measure(cell, path.read_text(), TT, nominal_plan(), tmp_path)
    totals = {(t["pin"], t["edge"], tuple(t["side"].items())): t["total_ff"] for t in result["transient"]}
    # TE_B's enabling edge (falling) is run from either starting level of Z
    assert len(totals) == 8
    assert [side for pin, edge, side in totals if pin == "TE_B" and edge == "fall"] == [
        (("A", 0), ("Z", 0)), (("A", 0), ("Z", 1)), (("A", 1), ("Z", 0)), (("A", 1), ("Z", 1))]
    for (pin, _, _), total in totals.items():
        assert near(total, {"A": 3.0, "TE_B": 1.0}[pin], 0.005)
    order = [(z["side"]["A"], z["edge"]) for z in result["three_state"]]
    assert order == [(0, "rise"), (0, "fall"), (1, "rise"), (1, "fall")]
    for entry in result["three_state"]:
        assert entry["pin"] == "Z" and entry["side"]["TE_B"] == 1
        assert near(entry["total_ff"], 2.0, 0.005)
        # a linear 2 fF takes the same charge a volt up to the threshold, over half the swing
        assert near(entry["delay_ff"], 2.0, 0.005)
        assert near(entry["held_ac_ff"], 2.0, 0.005)
    assert result["sessions"] == 3


def test_each_session_deck_carries_only_its_copy():
    path = CASES / "linear_tristate.spice"
    cell = toy(path, ["A", "TE_B"], ["Z"], {"Z": "A"}, {"Z": "TE_B"})
    bench = Bench(cell, read_subckt(path.read_text()))
    for copies, names in ((("d",), ["xd", "cd_z"]), (("o",), ["xo"]), (("h",), ["Ch_1", "Ch_2", "Ch_3"])):
        first = {line.split()[0] for line in bench.deck(TT, ["op"], copies).splitlines() if line.strip()}
        assert [name for name in ("xd", "cd_z", "xo", "Ch_1", "Ch_2", "Ch_3") if name in first] == names


def test_held_output_is_released_as_the_ramp_starts():
    cell = toy(CASES / "linear_tristate.spice", ["A", "TE_B"], ["Z"], {"Z": "A"}, {"Z": "TE_B"})
    netlist = read_subckt((CASES / "linear_tristate.spice").read_text())
    bench = Bench(cell, netlist)
    lines = bench.copy_lines("d", 1.8)
    assert "sd_z d_z d_z_level d_z_hold 0 hold_switch" in lines
    script = Script(bench)
    state = [s for s in pin_states(cell) if s.pin == "TE_B"][1]
    script.transient(state, "fall", Condition(1.8, 0.1, 5.0), {"A": 1, "Z": 0})
    assert "alter vd_z_level dc = 0" in script.lines
    # ten steps of the 0.1 ns slew's 200-step ramp
    assert "alter @vd_z_hold[pulse] = [ 1 0 8.33333333e-12 1e-12 1e-12 1 2 ]" in script.lines
    # a run that names no start leaves the switch open
    script = Script(bench)
    script.transient(state, "rise", Condition(1.8, 0.1, 5.0))
    assert "alter vd_z_hold dc = 0" in script.lines
    assert "alter @vd_z_hold[pulse] = [ 0 0 0 1e-12 1e-12 1 2 ]" in script.lines


# clkinv_4 at tt

@pytest.fixture(scope="module")
def clkinv_4(tmp_path_factory):
    path = CASES / "uf_clkinv_4_reference.spice"
    cell = toy(path, ["A"], ["Y"], {"Y": "!A"})
    return measure(cell, path.read_text(), TT, nominal_plan(thresholds=[TT.vdd]), tmp_path_factory.mktemp("clkinv_4"))


def test_clkinv_4_nominal_shares(clkinv_4):
    rise, fall = clkinv_4["transient"]
    assert (rise["edge"], fall["edge"]) == ("rise", "fall")
    # Up to the threshold the nominal ramp has only kicked the output the same way as the pin
    # through Cgd, so the Miller share is negative on both edges.
    for entry in (rise, fall):
        assert 5.0 < entry["total_ff"] < entry["held_ac_ff"] < 12.0
        assert entry["miller_ff"] == pytest.approx(entry["total_ff"] - entry["held_ac_ff"], abs=2e-5)
    # far apart, so the hand check below would see a swapped edge
    assert rise["total_ff"] - fall["total_ff"] > 0.5
    # between the slew thresholds the falling pin has taken more of its Miller charge, the rising more
    # of its output's swing; still far apart on the two edges
    assert abs(rise["slew_ff"] - fall["slew_ff"]) > 0.3
    assert fall["slew_ff"] > fall["total_ff"] + 0.5
    (threshold,) = clkinv_4["dc_threshold"]
    assert threshold["output"] == "Y" and 0.7 < threshold["vm"] < 1.0
    assert clkinv_4["runs"] == 2 + 2 * 16 + 5 * 2 + 1


def test_clkinv_4_against_a_deck_by_hand(clkinv_4, tmp_path):
    rise = clkinv_4["transient"][0]
    ramp = conditions.ramp_time(rise["slew_ns"]) * 1e-9
    start = 20e-12
    deck = Template((CASES / "clkinv_4_by_hand.sp").read_text()).substitute(
        models=kit.models_text("tt"), netlist=CASES / "uf_clkinv_4_reference.spice",
        start=start, stop=start + ramp, step=ramp / 400, t50=start + 0.5 * ramp,
        t20=start + 0.2 * ramp, t80=start + 0.8 * ramp,
        load=f"{rise['load_ff']}f", vm=clkinv_4["dc_threshold"][0]["vm"],
    )
    output = ngspice.run(deck, tmp_path)
    hand = {line.split()[1]: float(line.split()[2]) for line in output.splitlines() if line.startswith("hand ")}
    assert near(rise["total_ff"], -hand["q"] / (0.5 * 1.8) * 1e15, 0.003)
    # between the slew thresholds, over 0.6 of the swing, on each edge
    fall = clkinv_4["transient"][1]
    assert fall["edge"] == "fall" and fall["slew_ns"] == rise["slew_ns"] and fall["load_ff"] == rise["load_ff"]
    assert near(rise["slew_ff"], -hand["qr"] / (0.6 * 1.8) * 1e15, 0.003)
    assert near(fall["slew_ff"], hand["qf"] / (0.6 * 1.8) * 1e15, 0.003)
    (middle,) = [s for s in clkinv_4["small_signal"] if s["vin"] == pytest.approx(0.9)]
    assert near(middle["ac_ff"], hand["c"] * 1e15, 0.003)
    # at the switching threshold the output sits on the input, within the gain times 1 mV
    assert hand["ys"] == pytest.approx(clkinv_4["dc_threshold"][0]["vm"], abs=0.03)


# command line step

def test_main_reference_writes_json(monkeypatch, tmp_path):
    index = base_index()
    monkeypatch.setattr(conditions, "load_index", lambda cell, corner: index)
    monkeypatch.setattr(conditions, "load_base_index", lambda cell, corner: index)
    monkeypatch.setattr(kit, "BUILD", tmp_path)
    caps = caps_of(index)
    inner = {"slew_ns": index["slew_ns"][5], "load_ff": index["load_ff"][2], "side": {}}
    caps["pins"]["A"]["rise"] = {"min_at": caps["pins"]["A"]["rise"]["min_at"], "max_at": inner}
    (tmp_path / "caps" / TT.name).mkdir(parents=True)
    (tmp_path / "caps" / TT.name / "uf_clkinv_4.json").write_text(json.dumps(caps))
    assert main_reference([TT.name], ["uf_clkinv_4"], count=1) == 0
    written = json.loads((tmp_path / "reference" / TT.name / "uf_clkinv_4.json").read_text())
    assert written["cell"] == "uf_clkinv_4" and written["corner"] == TT.name
    assert written["index"] == index
    # 28 border points, the nominal and two unseen points an edge, and the model's inner maximum rising
    assert len(written["transient"]) == 2 * (28 + 1 + 2) + 1
    assert [(t["slew_ns"], t["load_ff"]) for t in written["transient"] if t["edge"] == "rise"][-1] == (
        inner["slew_ns"], inner["load_ff"])
    assert len(written["small_signal"]) == 3 * 5
    assert [t["vdd"] for t in written["dc_threshold"]] == [1.8]
    assert written["runs"] == 63 + 2 * 3 * 16 + 2 * 15 + 1 and written["sessions"] == 2
    assert written["cpu_seconds"] > 0


# the transients' own extremes

def lagging_by_hand(slew_ns: float, load_ff: float, start: float = 0.0, stop: float = 0.5) -> float:
    """Pin charge of lagging_miller_pin.spice between two shares of the ramp, over the swing between
    them, in fF (by default from the ramp's start to the threshold).

    With Y = VPWR - A + u, the coupling gives u' = -u / tau + s (2 C2 + CL) / (C2 + CL) along a ramp
    of slope s, with tau = R (C2 + CL) and u(0) = 0, so u(t) = s tau kick (1 - exp(-t / tau))."""
    ramp = conditions.ramp_time(slew_ns) * 1e-9
    first, last = start * ramp, stop * ramp
    coupling, load, resistance = 1e-15, load_ff * 1e-15, 10e3
    tau = resistance * (coupling + load)
    kick = (2 * coupling + load) / (coupling + load)
    return 4.0 + 2.0 - tau * kick * (math.exp(-first / tau) - math.exp(-last / tau)) / (last - first)


@pytest.fixture(scope="module")
def lagging(tmp_path_factory):
    # The model puts both range ends at the nominal point, while the output lags the pin least at the
    # slowest slew into the lightest load, so the transients' own extremes sit on the index border.
    path = CASES / "lagging_miller_pin.spice"
    cell = toy(path, ["A"], ["Y"], {"Y": "!A"})
    index = base_index()
    nominal = dict(zip(("slew_ns", "load_ff"), conditions.nominal(index["slew_ns"], index["load_ff"])))
    caps = caps_of(index, nominal | {"side": {}})
    test_plan = plan(index, index, TT.vdd, model_extremes(caps, index, ["A"]))
    result = measure(cell, path.read_text(), TT, test_plan, tmp_path_factory.mktemp("lagging"))
    return index, nominal, caps, result


def test_transients_extremes_away_from_the_models_are_found(lagging):
    index, nominal, _, result = lagging
    for edge in ("rise", "fall"):
        runs = [t for t in result["transient"] if t["edge"] == edge and t["vdd"] == TT.vdd]
        at_nominal = [t["total_ff"] for t in runs if (t["slew_ns"], t["load_ff"]) == (nominal["slew_ns"], nominal["load_ff"])]
        greatest = max(runs, key=lambda t: t["total_ff"])
        least = min(runs, key=lambda t: t["total_ff"])
        for found in (greatest, least):
            assert (found["slew_ns"], found["load_ff"]) in border(index)
        assert (greatest["slew_ns"], greatest["load_ff"]) == (index["slew_ns"][-1], index["load_ff"][0])
        assert (least["slew_ns"], least["load_ff"]) == (index["slew_ns"][0], index["load_ff"][0])
        # 4 fF plus the 1 fF coupling, twice with the output following the pin (slow) and less than
        # once with the output kicked the pin's way through the coupling (fast, light)
        assert near(greatest["total_ff"], lagging_by_hand(greatest["slew_ns"], greatest["load_ff"]), 0.005)
        assert near(least["total_ff"], lagging_by_hand(least["slew_ns"], least["load_ff"]), 0.005)
        assert greatest["total_ff"] > 5.9 and least["total_ff"] < 4.9
        assert least["total_ff"] + 0.4 < at_nominal[0] < greatest["total_ff"] - 0.4
        # the window between the slew thresholds, at every transient, against the hand formula
        for entry in runs:
            assert near(entry["slew_ff"], lagging_by_hand(entry["slew_ns"], entry["load_ff"], 0.2, 0.8), 0.005)


def _written_and_caps(result, nominal, caps, low, high):
    at_nominal = {edge: next(t["total_ff"] for t in result["transient"] if t["edge"] == edge and t["held_ac_ff"] is not None
                             and t["vdd"] == TT.vdd) for edge in ("rise", "fall")}
    caps = json.loads(json.dumps(caps))
    for edge in ("rise", "fall"):
        caps["pins"]["A"][edge] |= nominal | {"side": {}, "total_ff": at_nominal[edge]}
    # rise and fall values are the upper ends of their ranges, capacitance their mean
    written = {"uf_toy": {"A": {"capacitance": (high("rise") + high("fall")) / 2}}}
    for edge in ("rise", "fall"):
        written["uf_toy"]["A"] |= {f"{edge}_capacitance": high(edge),
                                   f"{edge}_capacitance_range": [low(edge), high(edge)]}
    return caps, written


def test_gate_catches_a_range_that_misses_the_transients_extremes(lagging):
    index, nominal, caps, result = lagging

    def transients(edge):
        return [t["total_ff"] for t in result["transient"] if t["edge"] == edge and t["vdd"] == TT.vdd]

    # the model's own range, both ends at the nominal point, matches the transient there and misses the ends
    def at_nominal(edge):
        return next(t["total_ff"] for t in result["transient"] if t["edge"] == edge and t["held_ac_ff"] is not None)
    model_caps, written = _written_and_caps(result, nominal, caps, at_nominal, at_nominal)
    gate = gates.written_values(TT, model_caps, result, written)
    assert not gate.passed
    for edge in ("rise", "fall"):
        assert any(p.startswith("missed: ") and f"value={edge}_capacitance_range max, against the greatest" in p
                   for p in gate.problems)
        assert any(p.startswith("missed: ") and f"value={edge}_capacitance_range min, against the least" in p
                   for p in gate.problems)
    # a range that reaches the transients' own extremes passes
    model_caps, written = _written_and_caps(result, nominal, caps, lambda e: min(transients(e)), lambda e: max(transients(e)))
    for edge in ("rise", "fall"):
        model_caps["pins"]["A"][edge]["min_at"] = {"slew_ns": index["slew_ns"][0], "load_ff": index["load_ff"][0], "side": {}}
        model_caps["pins"]["A"][edge]["max_at"] = {"slew_ns": index["slew_ns"][-1], "load_ff": index["load_ff"][0], "side": {}}
    gate = gates.written_values(TT, model_caps, result, written)
    assert gate.passed, gate.problems


def test_threshold_of_a_state_that_does_not_invert_fails():
    cell = SimpleNamespace(name="ebufn", inputs=["A", "TE_B"], outputs=["Z"], function={"Z": "A"},
                           three_state={"Z": "TE_B"})
    netlist = read_subckt((CASES / "linear_tristate.spice").read_text())
    script = Script(Bench(SimpleNamespace(**vars(cell), ports=netlist.ports), netlist))
    for state in pin_states(cell):
        with pytest.raises(MeasurementError, match="only inverting states"):
            script.threshold(state, 1.8)
