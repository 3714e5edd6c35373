import dataclasses
import math
import re
import statistics
from pathlib import Path
from types import SimpleNamespace

import pytest

from pincap import kit, ngspice, timing
from pincap.timing import TABLES, TimingError, bilinear, refine

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "uf_clkinv_4_timing.spice"
KIT_SAMPLE = CASES / "kit_timing_sample.lib"

CLKINV_4 = SimpleNamespace(
    name="uf_clkinv_4", ports=["A", "VGND", "VNB", "VPB", "VPWR", "Y"], inputs=["A"], outputs=["Y"],
    function={"Y": "!A"}, three_state={"Y": ""},
)


# interpolation

SLEWS = [0.01, 0.1, 1.0]
LOADS = [1.0, 10.0, 100.0]
TABLE = [[1.0, 2.0, 4.0],
         [3.0, 5.0, 9.0],
         [6.0, 11.0, 20.0]]


def by_hand(i, j, u, v):
    return ((1 - u) * (1 - v) * TABLE[i][j] + u * (1 - v) * TABLE[i + 1][j]
            + (1 - u) * v * TABLE[i][j + 1] + u * v * TABLE[i + 1][j + 1])


def test_bilinear_off_grid_in_both_axes():
    # a quarter into the first slew interval, three quarters into the first load interval
    value = bilinear(SLEWS, LOADS, TABLE, 0.0325, 7.75)
    assert value == pytest.approx(by_hand(0, 0, 0.25, 0.75))
    assert value == pytest.approx(0.75 * 0.25 * 1 + 0.25 * 0.25 * 3 + 0.75 * 0.75 * 2 + 0.25 * 0.75 * 5)


def test_bilinear_in_last_interval_and_on_last_corner():
    assert bilinear(SLEWS, LOADS, TABLE, 0.55, 55.0) == pytest.approx(by_hand(1, 1, 0.5, 0.5))
    assert bilinear(SLEWS, LOADS, TABLE, 0.55, 55.0) == pytest.approx((5 + 9 + 11 + 20) / 4)
    assert bilinear(SLEWS, LOADS, TABLE, 1.0, 100.0) == pytest.approx(20.0)
    assert bilinear(SLEWS, LOADS, TABLE, 1.0, 10.0) == pytest.approx(11.0)


@pytest.mark.parametrize("slew, load", [(0.009, 5.0), (1.01, 5.0), (0.5, 0.99), (0.5, 101.0)])
def test_bilinear_outside_raises(slew, load):
    with pytest.raises(ValueError, match="outside"):
        bilinear(SLEWS, LOADS, TABLE, slew, load)


def test_bilinear_rejects_a_falling_axis():
    with pytest.raises(ValueError, match="rise strictly"):
        bilinear([0.1, 0.01], LOADS[:2], [[1, 2], [3, 4]], 0.05, 5.0)


# refinement

def evaluator(function):
    calls = []

    def evaluate(points):
        calls.append(list(points))
        return {p: {name: function(*p) for name in TABLES} for p in points}
    evaluate.calls = calls
    return evaluate


def curved_in_load(offset, curvature):
    # loads 1 and 3: the midpoint at 2 misses the chord by exactly curvature
    return lambda slew, load: offset + curvature * (load - 1.0) ** 2


def curvature_for(ratio, offset):
    # curvature whose midpoint error is ratio times the 5 percent bound of offset + curvature
    share = ratio * timing.BOUND_PCT / 100
    return share * offset / (1 - share)


def test_refine_just_past_the_percent_bound_inserts_the_load():
    evaluate = evaluator(curved_in_load(1.0, curvature_for(1.02, 1.0)))
    outcome = refine(evaluate, [0.1, 0.2], [1.0, 3.0])
    assert outcome.loads == [1.0, 2.0, 3.0]
    assert outcome.slews == [0.1, 0.2]
    assert not outcome.missed and outcome.rounds == 1
    assert outcome.history == [{"cells": 1, "missed": 1}, {"cells": 2, "missed": 0}]
    assert outcome.worst["cell_rise"]["error_pct"] < timing.BOUND_PCT


def test_refine_just_inside_the_percent_bound_keeps_the_grid():
    evaluate = evaluator(curved_in_load(1.0, curvature_for(0.98, 1.0)))
    outcome = refine(evaluate, [0.1, 0.2], [1.0, 3.0])
    assert (outcome.slews, outcome.loads) == ([0.1, 0.2], [1.0, 3.0])
    assert not outcome.missed and outcome.rounds == 0
    assert len(evaluate.calls) == 1
    worst = outcome.worst["fall_transition"]
    assert worst["at"] == [0.15000000000000002, 2.0]
    assert worst["error_pct"] == pytest.approx(0.98 * timing.BOUND_PCT, rel=1e-6)


@pytest.mark.parametrize("ratio, refined", [(1.02, True), (0.98, False)])
def test_refine_against_the_two_picosecond_floor(ratio, refined):
    curvature = ratio * timing.BOUND_NS
    outcome = refine(evaluator(curved_in_load(0.0, curvature)), [0.1, 0.2], [1.0, 3.0])
    assert (len(outcome.loads) == 3) is refined
    assert not outcome.missed


def test_refine_curved_in_slew_inserts_the_slew():
    evaluate = evaluator(lambda slew, load: 1.0 + 20.0 * (slew - 0.1) ** 2 + 0.01 * load)
    outcome = refine(evaluate, [0.1, 0.3], [1.0, 3.0])
    assert outcome.slews == [0.1, 0.2, 0.3]
    assert outcome.loads == [1.0, 3.0]
    assert not outcome.missed


def test_refine_a_step_ends_missed_after_the_round_limit():
    evaluate = evaluator(lambda slew, load: 1.0 if load > 1.7 else 0.0)
    outcome = refine(evaluate, [0.1, 0.2], [1.0, 3.0], rounds=4)
    assert outcome.missed
    assert outcome.rounds == 4
    assert [h["missed"] for h in outcome.history] == [1, 1, 1, 1, 1]
    assert len(outcome.loads) == 2 + 4
    assert outcome.worst["cell_fall"]["error_ps"] == pytest.approx(500.0)


def test_drive_keeps_generators_apart():
    smooth = timing.refinement([0.1, 0.2], [1.0, 3.0])
    step = timing.refinement([0.1, 0.2], [1.0, 3.0], rounds=2)
    functions = {"smooth": lambda s, c: 0.1 * s + 0.01 * c, "step": lambda s, c: 1.0 if c > 1.7 else 0.0}
    seen = []

    def measure(wanted):
        seen.append(sorted(wanted))
        return {key: {p: {n: functions[key](*p) for n in TABLES} for p in points} for key, points in wanted.items()}
    found = timing.drive({"smooth": smooth, "step": step}, measure)
    assert not found["smooth"].missed and found["step"].missed
    assert seen[0] == ["smooth", "step"] and all(keys == ["step"] for keys in seen[1:])


# maximum capacitance secant

def run_secant(transition, target=1.5):
    generator = timing._secant(0.01, target)
    wanted = next(generator)
    try:
        while True:
            found = {p: {"rise_transition": transition(p[1]), "fall_transition": 0.9 * transition(p[1])}
                     for p in wanted}
            wanted = generator.send(found)
    except StopIteration as stop:
        return stop.value


def test_secant_finds_the_load_of_the_slower_edge():
    load, reached, history = run_secant(lambda c: 0.004 + 0.0018 * c + 2e-7 * c * c)
    exact = (-0.0018 + math.sqrt(0.0018 ** 2 + 4 * 2e-7 * (1.5 - 0.004))) / (2 * 2e-7)
    assert load == pytest.approx(exact, rel=timing.SECANT_TOLERANCE)
    assert reached == pytest.approx(1.5, rel=timing.SECANT_TOLERANCE)


def kinked(miss):
    # linear to 400 fF, then a second line through (1500 fF, 1.5 ns - miss), where the first secant step lands
    def transition(c):
        return 0.001 * c if c <= 400 else 0.4 + (1.1 - miss) * (c - 400) / 1100
    return transition


def test_secant_stops_just_inside_its_tolerance():
    # 1 percent of 1500 fF is 15 fF, which the second slope (1.1 - miss) / 1100 turns into miss = 0.0148 ns
    load, reached, history = run_secant(kinked(0.0146))
    assert load == pytest.approx(1500.0)
    assert len(history) == 4


def test_secant_steps_on_just_past_its_tolerance():
    load, reached, history = run_secant(kinked(0.0150))
    assert len(history) == 5
    assert reached == pytest.approx(1.5, rel=1e-9)
    assert load == pytest.approx(1500.0 + 0.0150 * 1100 / (1.1 - 0.0150))


def test_secant_gives_up_after_its_step_limit():
    # the transition jumps over the target at 700 fF, so no load reaches it
    with pytest.raises(TimingError, match="secant steps"):
        run_secant(lambda c: 0.001 * c + (1.0 if c > 700 else 0.0))


# measure lines

GOOD = ("arc_point 0 1.2E-11 4.7E-12 1E-08\n"
        "note\n"
        "arc_point 1 1.4E-10 1.7E-10 1.79999\n")


def test_parse_points_reads_every_field():
    points = timing.parse_points(GOOD, 2)
    assert points[1]["slew"] == pytest.approx(1.7e-10)
    assert points[1]["settled"] == pytest.approx(1.79999)
    assert points[0]["delay"] == pytest.approx(1.2e-11)


@pytest.mark.parametrize("text", [
    GOOD.replace("arc_point 1 1.4E-10 1.7E-10", "arc_point 1 1.4E-10 "),
    GOOD.replace("1.7E-10", "1.7E-1O"),
    GOOD.replace("arc_point 1", "arc_point 2"),
    GOOD.replace("4.7E-12", "nan"),
    GOOD.replace("1.79999", "1.79999 0.5"),
    GOOD.splitlines()[0],
])
def test_parse_points_rejects_missing_or_garbled_lines(text):
    with pytest.raises(TimingError):
        timing.parse_points(text, 2)


ARC = timing.Arc("Y", "A", (), "negative_unate", "")
PLAN = {"step": 1e-4}
HEADER = timing.Header(1.5, 1.0, 0.2, 0.8, 0.5)


def test_point_problem_flags_an_unsettled_output():
    # the band is 15 percent of 1.8 V, so 0.27 V from the rail
    rising = {"delay": 1e-11, "slew": 5e-12, "settled": 1.8}
    assert timing.point_problem(rising, PLAN, 1.8, "rise") is None
    assert timing.point_problem({**rising, "settled": 1.531}, PLAN, 1.8, "rise") is None
    assert "not settled" in timing.point_problem({**rising, "settled": 1.529}, PLAN, 1.8, "rise")
    falling = {"delay": 1e-11, "slew": 5e-12, "settled": 0.269}
    assert timing.point_problem(falling, PLAN, 1.8, "fall") is None
    assert "not settled" in timing.point_problem({**falling, "settled": 0.271}, PLAN, 1.8, "fall")
    # a rising run must end high and a falling one low
    assert "not settled" in timing.point_problem(rising, PLAN, 1.8, "fall")
    assert "not settled" in timing.point_problem(falling, PLAN, 1.8, "rise")


def test_point_problem_flags_a_coarse_edge():
    # 5 ps in ten steps of 0.5 ps passes, ten steps of just over 0.5 ps do not
    point = {"delay": 1e-11, "slew": 5e-12, "settled": 0.0}
    assert timing.point_problem(point, {"step": 4.99e-4}, 1.8, "fall") is None
    assert "steps" in timing.point_problem(point, {"step": 5.01e-4}, 1.8, "fall")
    assert "transition" in timing.point_problem({**point, "slew": -1e-12}, PLAN, 1.8, "fall")


def test_stop_level_lies_inside_the_band_and_past_the_thresholds():
    assert 0 < timing.STOP_FRACTION < timing.SETTLE_FRACTION < HEADER.slew_low
    assert timing.SETTLE_FRACTION < 1 - HEADER.slew_high


def scripted_sessions(tt, replies):
    """Sessions whose ngspice is replaced by a list of settled values, one a run, falling edges ending at 0 V."""
    sessions = timing.Sessions(CLKINV_4, tt, HEADER, NETLIST, Path("unused"), 1)
    plans = []

    def run(arcs, requests):
        plans.append([plan for _, _, _, plan in requests])
        sessions.runs += len(requests)
        found = []
        for _, _, half, _ in requests:
            settled = replies.pop(0)
            found.append({"delay": 1e-11, "slew": 5e-12, "settled": settled if half == "rise" else 0.0})
        return found
    sessions._run = run
    return sessions, plans


def test_measure_runs_each_output_edge_and_retries_an_unsettled_one_longer(tt):
    sessions, plans = scripted_sessions(tt, [1.5, 1.8, 1.8])
    found = sessions.measure({0: ARC}, {0: [(0.01, 1.0)]})
    assert found[0][(0.01, 1.0)] == pytest.approx(
        {"cell_rise": 0.01, "rise_transition": 0.005, "cell_fall": 0.01, "fall_transition": 0.005})
    assert sessions.runs == 3 and [len(batch) for batch in plans] == [2, 1]
    first, again = plans[0][0], plans[1][0]
    # three times the time after the ramp, the same step
    lead = timing.LEAD_NS + first["ramp"]
    assert again["stop"] - lead == pytest.approx(3 * (first["stop"] - lead))
    assert again["step"] == first["step"]


def test_measure_retries_a_coarse_edge_with_a_step_from_it(tt):
    sessions, plans = scripted_sessions(tt, [1.8, 1.8, 1.8])
    coarse = {"delay": 1e-11, "slew": 5e-12, "settled": 0.0}
    calls = []

    def run(arcs, requests):
        calls.append([plan for _, _, _, plan in requests])
        sessions.runs += len(requests)
        # 5 ps in steps of one picosecond the first time, within the step the second
        return [dict(coarse, settled=1.8 if half == "rise" else 0.0) for _, _, half, _ in requests]
    sessions._run = run
    sessions.estimates[ARC] = timing.Estimate(timing._both(timing.Edge(0.025, 0.0, 0.0, 0.01, 0.0)), 1.0)
    found = sessions.measure({0: ARC}, {0: [(0.01, 1.0)]})
    assert calls[0][0]["step"] == pytest.approx(0.025 / timing.STEPS_PER_EDGE)
    assert [plan["step"] for plan in calls[1]] == pytest.approx([0.005 / timing.STEPS_PER_EDGE] * 2)
    assert found[0][(0.01, 1.0)]["fall_transition"] == pytest.approx(0.005)


def test_measure_raises_after_its_retry_limit(tt):
    sessions, _ = scripted_sessions(tt, [1.5] * (2 * (timing.RETRIES + 1)))
    with pytest.raises(TimingError, match="not settled"):
        sessions.measure({0: ARC}, {0: [(0.01, 1.0)]})
    assert sessions.runs == 2 + timing.RETRIES


def test_tables_of_one_output_edge():
    point = {"delay": 1e-11, "slew": 2e-11, "settled": 1.8}
    assert timing.tables_of(point, HEADER, "rise") == pytest.approx({"cell_rise": 0.01, "rise_transition": 0.02})
    assert timing.tables_of(point, HEADER, "fall") == pytest.approx({"cell_fall": 0.01, "fall_transition": 0.02})
    derated = timing.Header(1.5, 0.5, 0.2, 0.8, 0.5)
    assert timing.tables_of(point, derated, "fall")["fall_transition"] == pytest.approx(0.04)


def test_runs_of_a_combinational_arc_follow_its_sense():
    nor3 = SimpleNamespace(inputs=["A", "B", "C"], outputs=["Y"])
    inverting = timing.Arc("Y", "B", (("A", 0), ("C", 0)), "negative_unate", "")
    rising = timing.run_of(nor3, inverting, "rise", 1.8)
    assert rising.levels == {"A": (0.0, 0.0), "B": (1.8, 0.0), "C": (0.0, 0.0)}
    assert (rising.falls, rising.hold) == (False, None)
    assert timing.run_of(nor3, inverting, "fall", 1.8).levels["B"] == (0.0, 1.8)
    following = timing.Arc("Y", "B", (("A", 1), ("C", 0)), "positive_unate", "")
    falling = timing.run_of(nor3, following, "fall", 1.8)
    assert falling.levels == {"A": (1.8, 1.8), "B": (1.8, 0.0), "C": (0.0, 0.0)} and falling.falls
    with pytest.raises(TimingError, match="no output edge"):
        timing.run_of(nor3, following, None, 1.8)


EBUFN = SimpleNamespace(
    name="uf_ebufn_2", ports=["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"], inputs=["A", "TE_B"], outputs=["Z"],
    function={"Z": "A"}, three_state={"Z": "TE_B"},
)
ENABLE = timing.Arc("Z", "TE_B", (), "negative_unate", "", "three_state_enable")
DISABLE = timing.Arc("Z", "TE_B", (), "positive_unate", "", "three_state_disable")


def test_enable_runs_hold_the_output_at_the_other_rail():
    rising = timing.run_of(EBUFN, ENABLE, "rise", 1.8)
    # TE_B falls from its disabling level, A is high, and Z waits low
    assert rising.levels == {"A": (1.8, 1.8), "TE_B": (1.8, 0.0)}
    assert (rising.hold, rising.falls) == (0.0, False)
    falling = timing.run_of(EBUFN, ENABLE, "fall", 1.8)
    assert falling.levels == {"A": (0.0, 0.0), "TE_B": (1.8, 0.0)}
    assert (falling.hold, falling.falls) == (1.8, True)
    # a disable run starts from the driven level of its name, 0 to Z low and 1 to Z high
    assert timing.disable_side(EBUFN, DISABLE, "rise") == ({"A": 0}, 0)
    assert timing.disable_side(EBUFN, DISABLE, "fall") == ({"A": 1}, 0)
    stuck = SimpleNamespace(name="stuck", inputs=["A", "TE_B"], outputs=["Z"], function={"Z": "A&!A"},
                            three_state={"Z": "TE_B"})
    with pytest.raises(TimingError, match="no state"):
        timing.enable_side(stuck, ENABLE, "rise")


def test_deck_holds_and_releases_a_three_state_output(tt):
    plan = {"ramp": 1e-2, "stop": 0.5, "step": 1e-4}
    deck = timing.deck_text(EBUFN, tt, [(ENABLE, (0.01, 1.0), plan, "rise"), (ENABLE, (0.01, 1.0), plan, "fall")],
                            NETLIST, HEADER)
    assert "shold_z z hold_z gate_z 0 hold_switch" in deck
    assert "compose hold_z values 0 1.8 1.8" in deck
    assert "compose gate_z values 1 1 1" in deck
    assert "compose falls values 0 1 1" in deck
    assert "compose stop values 5e-10 5e-10 5e-10" in deck
    # the run stops inside the band, 10 percent of 1.8 V from the rail
    assert "stop when v($node) < 0.18" in deck and "stop when v($node) > 1.62" in deck
    assert "save v(reference) v(z)" in deck
    assert "compose low_te_b values 1.8 1.8 1.8" in deck and "compose high_te_b values 0 0 0" in deck
    # the switch opens as the pin's ramp starts
    assert "alter @vgate_z[pulse] = [ $&gate 0 $&lead 1p 1p 1 2 ]" in deck


HELD_GOOD = ("disable_point 0 5.2E-11 3.1E-11 -3.2E-4 1.0E-8\n"
             "disable_point 1 2.3E-11 -1.2E-11 1.1E-4 2.0E-9\n")


def test_parse_held_and_its_problems():
    points = timing.parse_held(HELD_GOOD, 2)
    assert points[0] == pytest.approx({"delay": 5.2e-11, "reported": 3.1e-11, "before": -3.2e-4, "after": 1e-8})
    assert (points[1]["delay"], points[1]["reported"]) == pytest.approx((2.3e-11, -1.2e-11))
    assert timing.held_problem(points[0]) is None
    # just past each limit: too little current to lose, and more than the written share left at the end
    assert "carries" in timing.held_problem({"delay": 1e-11, "before": 0.99e-6, "after": 0.0})
    assert timing.held_problem({"delay": 1e-11, "before": 1.01e-6, "after": 0.0}) is None
    assert "still" in timing.held_problem({"delay": 1e-11, "before": 1e-4, "after": 0.11e-4})
    assert timing.held_problem({"delay": 1e-11, "before": 1e-4, "after": -0.09e-4}) is None


@pytest.mark.parametrize("text", [
    HELD_GOOD.replace("disable_point 1", "disable_point 2"),
    HELD_GOOD.replace("-1.2E-11", "-1.2E-1l"),
    HELD_GOOD.replace(" 2.0E-9", ""),
    HELD_GOOD.replace("5.2E-11 ", ""),
    HELD_GOOD.splitlines()[0],
])
def test_parse_held_rejects_missing_or_garbled_lines(text):
    with pytest.raises(TimingError):
        timing.parse_held(text, 2)


# disable into a resistor: driven level, last level, delay
DISABLE_GOOD = "disable_point 0 0.0025 0.3601 7.985E-10\nnote\ndisable_point 1 1.7922 1.4399 1.1625E-9\n"


def test_parse_disable_reads_every_field():
    points = timing.parse_disable(DISABLE_GOOD, 2)
    assert points[0] == pytest.approx({"before": 0.0025, "last": 0.3601, "delay": 7.985e-10})
    assert points[1]["delay"] == pytest.approx(1.1625e-9)
    unmoved = timing.parse_disable(DISABLE_GOOD.replace("1.1625E-9", "none"), 2)[1]
    assert unmoved["delay"] is None and unmoved["last"] == pytest.approx(1.4399)


@pytest.mark.parametrize("text", [
    DISABLE_GOOD.replace("disable_point 1", "disable_point 2"),
    DISABLE_GOOD.replace("0.3601", "0.36O1"),
    DISABLE_GOOD.replace(" 1.1625E-9", ""),
    DISABLE_GOOD.replace("1.1625E-9", "1.1625E-9 0.1"),
    DISABLE_GOOD.replace("1.1625E-9", "nan"),
    DISABLE_GOOD.replace("0.0025", "none"),
    DISABLE_GOOD.splitlines()[0],
    "",
])
def test_parse_disable_rejects_missing_or_garbled_lines(text):
    with pytest.raises(TimingError):
        timing.parse_disable(text, 2)


def test_disable_problem_just_either_side_of_the_level_limit():
    # 1 percent of 1.8 V is 18 mV from the rail that the output is driven to
    low = {"before": 0.0179, "last": 0.36, "delay": 1e-9}
    assert timing.disable_problem(low, 1.8, "rise") is None
    assert "driven level" in timing.disable_problem({**low, "before": 0.0181}, 1.8, "rise")
    high = {"before": 1.7821, "last": 1.44, "delay": 1e-9}
    assert timing.disable_problem(high, 1.8, "fall") is None
    assert "driven level" in timing.disable_problem({**high, "before": 1.7819}, 1.8, "fall")
    # a run of the other edge is far off its rail
    assert "driven level" in timing.disable_problem(low, 1.8, "fall")


def test_disable_problem_just_either_side_of_the_move():
    # 10 percent of 1.8 V is 0.18 V, counted from the driven level in the edge's own direction
    rising = {"before": 0.002, "last": 0.1821, "delay": 1e-9}
    assert timing.disable_problem(rising, 1.8, "rise") is None
    assert "moved" in timing.disable_problem({**rising, "last": 0.1819, "delay": None}, 1.8, "rise")
    falling = {"before": 1.798, "last": 1.6179, "delay": 1e-9}
    assert timing.disable_problem(falling, 1.8, "fall") is None
    assert "moved" in timing.disable_problem({**falling, "last": 1.6181, "delay": None}, 1.8, "fall")
    # a move the wrong way, and a move without its delay, fail too
    assert "moved" in timing.disable_problem({**rising, "last": -0.2}, 1.8, "rise")
    assert "no delay" in timing.disable_problem({**rising, "delay": None}, 1.8, "rise")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_level_of_each_edge_in_both_orders(order):
    levels = [("rise", 0.0014, (0.01, 0.5)), ("rise", 0.0021, (1.5, 0.5)),
              ("fall", 0.0043, (0.01, 138.0)), ("fall", 0.0042, (0.1, 5.0))][::order]
    worst = timing.worst_level(levels)
    assert worst["rise"] == {"offset_pct": pytest.approx(0.21), "at": [1.5, 0.5]}
    assert worst["fall"] == {"offset_pct": pytest.approx(0.43), "at": [0.01, 138.0]}


def test_disable_plan_steps_the_ramp_and_the_move():
    header = timing.Header(1.5, 1.0, 0.2, 0.8, 0.5)
    own = timing.DISABLE_RESISTOR_OHM * 1e-6
    # a slow ramp at a light load: a two-hundredth of the ramp
    slow = timing.disable_plan(1.5, 0.5, header)
    assert slow["step"] == pytest.approx(2.5 / timing.DISABLE_STEPS)
    # a fast ramp into a heavy load: the move sets the step, and the ramp still gets its steps
    fast = timing.disable_plan(0.03, 100.0, header)
    move = timing.DISABLE_SHARE * own * (100.0 + timing.DISABLE_OWN_FF)
    assert move / timing.DISABLE_STEPS > 0.05 / timing.DISABLE_RAMP_STEPS
    assert fast["step"] == pytest.approx(0.05 / timing.DISABLE_RAMP_STEPS)
    middle = timing.disable_plan(0.6, 100.0, header)
    assert middle["step"] == pytest.approx(move / timing.DISABLE_STEPS)
    # the stop time is a full time constant past the ramp
    assert fast["stop"] == pytest.approx(timing.LEAD_NS + 0.05 + own * (100.0 + timing.DISABLE_STOP_OWN_FF))


@pytest.mark.parametrize("reply, message", [
    ("disable_point 0 0.0025 0.3601 7.985E-10\ndisable_point 1 1.7922 1.5 none\n", "moved"),
    ("disable_point 0 0.0190 0.3601 7.985E-10\ndisable_point 1 1.7922 1.4399 1.1625E-9\n", "driven level"),
    ("disable_point 0 0.0025 0.3601 7.985E-10\n", "expected 2"),
])
def test_disable_session_raises_on_a_bad_run(reply, message, tt, monkeypatch):
    sessions = timing.Sessions(EBUFN, tt, HEADER, NETLIST, Path("unused"), 1)
    sessions._models = Path("unused.lib")
    monkeypatch.setattr(timing.ngspice, "run_all", lambda function, jobs, count, label: [(reply, 0.0)] * len(jobs))
    with pytest.raises(TimingError, match=message):
        sessions.disable(DISABLE, [(0.01, 0.5)])


def test_disable_deck_pulls_each_edge_towards_the_other_rail(tt):
    deck = timing.disable_deck(EBUFN, tt, [(DISABLE, (0.01, 0.5), "rise"), (DISABLE, (0.1, 5.0), "fall")],
                               NETLIST, HEADER)
    assert f"rpull_z z rail_z {timing.DISABLE_RESISTOR_OHM:g}" in deck
    assert "compose rail_z values 1.8 0 0" in deck
    assert "compose rising values 1 0 0" in deck
    assert "compose load values 5e-16 5e-15 5e-15" in deck
    assert "compose low_a values 0 1.8 1.8" in deck and "compose low_te_b values 0 0 0" in deck
    # the move is 0.18 V, and a run stops past the ramp once 0.36 V from its rail
    assert "let target = before + way * 0.18" in deck
    assert "stop when time > $&ramped when v($node) > 0.36" in deck
    assert "stop when time > $&ramped when v($node) < 1.44" in deck
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(timing, "DISABLE_STOP_SHARE", timing.DISABLE_SHARE + timing.DISABLE_LEVEL_LIMIT)
        with pytest.raises(TimingError, match="stop level"):
            timing.disable_deck(EBUFN, tt, [(DISABLE, (0.01, 0.5), "rise")], NETLIST, HEADER)


def disable_entry():
    slews, loads = [0.01, 0.11], [2.0, 11.0]
    return {"output": "Z", "related_pin": "TE_B", "timing_type": "three_state_disable",
            "timing_sense": "positive_unate", "when": "", "slowest": True, "missed": False,
            "slew_ns": slews, "load_ff": loads,
            "cell_rise": [[0.05, 0.05], [0.07, 0.07]], "cell_fall": [[0.03, 0.03], [-0.01, -0.01]],
            "held_half": {"slew_ns": slews, "cell_rise": [0.02, 0.04], "cell_fall": [0.01, -0.02]},
            "resistor": {"slew_ns": slews, "load_ff": [2.0, 6.0],
                         "cell_rise": [[0.8, 1.2], [0.9, 1.3]], "cell_fall": [[1.1, 1.5], [1.0, 1.4]]}}


def test_disable_comparison_reads_the_kit_less_its_pin_capacitance():
    rows = timing.disable_comparison({"arcs": [disable_entry()]}, KIT_SAMPLE, "sample_tristate")
    assert len(rows) == 2 * 4
    found = {(r["table"], r["slew_ns"], r["load_ff"]): r for r in rows}
    # the kit's 3 fF and 13 fF hold its own 2 fF, so our 2 fF lies a tenth along its load axis
    first = found[("cell_rise", 0.01, 2.0)]
    assert first["kit_ns"] == pytest.approx(0.04 + 0.1 * 0.02)
    assert (first["written_ns"], first["held_half_ns"], first["resistor_ns"], first["edge"]) == pytest.approx(
        (0.05, 0.02, 0.8, "0 to Z"))
    # the resistor was run at fewer loads than the table
    last = found[("cell_fall", 0.11, 11.0)]
    assert last["kit_ns"] == pytest.approx(-0.01)
    assert (last["written_ns"], last["held_half_ns"], last["resistor_ns"], last["edge"]) == pytest.approx(
        (-0.01, -0.02, None, "1 to Z"))
    medians = timing.disable_medians(rows)
    assert medians["cell_rise"]["written"]["points"] == 4 and medians["cell_rise"]["resistor"]["points"] == 2
    assert medians["cell_fall"]["held_half"]["ours_ns"] == pytest.approx(-0.005)
    assert medians["cell_rise"]["written"]["minus_kit_ns"] == pytest.approx(statistics.median(
        [r["written_ns"] - r["kit_ns"] for r in rows if r["table"] == "cell_rise"]))


def test_disable_comparison_without_a_kit_group_or_a_figure_fails():
    with pytest.raises(TimingError):
        timing.disable_comparison({"arcs": [disable_entry()]}, KIT_SAMPLE, "sample_inv")
    for figure in ("held_half", "resistor"):
        entry = disable_entry()
        entry.pop(figure)
        with pytest.raises(TimingError, match=figure):
            timing.disable_comparison({"arcs": [entry]}, KIT_SAMPLE, "sample_tristate")


def test_disable_at_every_definition():
    found = timing.disable_at(disable_entry(), 0.06, 6.5)
    assert found["written"]["cell_rise"] == pytest.approx(0.06)
    assert found["held_half"]["cell_fall"] == pytest.approx(-0.005)
    assert found["resistor"]["cell_rise"] is None
    assert timing.disable_at(disable_entry(), 0.06, 4.0)["resistor"]["cell_rise"] == pytest.approx(1.05)


# arcs and slowest state

def test_arcs_of_a_three_state_cell():
    ebufn = SimpleNamespace(inputs=["A", "TE_B"], outputs=["Z"], function={"Z": "A"}, three_state={"Z": "TE_B"})
    measured, listed = timing.cell_arcs(ebufn)
    assert measured == [timing.Arc("Z", "A", (("TE_B", 0),), "positive_unate", "")]
    assert [(a.timing_type, a.timing_sense) for a in listed] == [
        ("three_state_enable", "negative_unate"), ("three_state_disable", "positive_unate")]


def test_arcs_split_by_side_state():
    a21oi = SimpleNamespace(inputs=["A1", "A2", "B1"], outputs=["Y"], function={"Y": "!((A1&A2)|B1)"},
                            three_state={"Y": ""})
    measured, listed = timing.cell_arcs(a21oi)
    assert not listed
    assert [a.when for a in measured if a.related_pin == "B1"] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert [a.when for a in measured if a.related_pin == "A1"] == [""]


def point(rise, fall, rise_slew, fall_slew):
    return {"cell_rise": rise, "cell_fall": fall, "rise_transition": rise_slew, "fall_transition": fall_slew}


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_of_takes_each_edge_from_its_own_slowest_state(order):
    # the first state is slower rising, the second slower falling, each with the smaller slew there
    states = [point(0.05, 0.02, 0.01, 0.09), point(0.03, 0.04, 0.08, 0.02)]
    states = states[::-1] if order else states
    found = timing.slowest_of(states)
    assert (found["cell_rise"], found["rise_transition"]) == (0.05, 0.01)
    assert (found["cell_fall"], found["fall_transition"]) == (0.04, 0.02)
    assert found["from"] == ({"rise": 0, "fall": 1} if not order else {"rise": 1, "fall": 0})


def test_slowest_of_nothing_fails():
    with pytest.raises(TimingError):
        timing.slowest_of([])


class CountingSessions:
    """Stands in for the ngspice sessions: a delay per state and point, and a count of what was run."""

    def __init__(self, delays):
        self.delays = delays
        self.asked = []

    def measure(self, arcs, wanted):
        self.asked += [(key, p) for key, points in wanted.items() for p in points]
        return {key: {p: point(*self.delays[key](p)) for p in points} for key, points in wanted.items()}


def test_envelope_runs_each_state_once_a_point_and_takes_the_slowest():
    delays = {0: lambda p: (0.05 * p[1], 0.02, 0.01, 0.02), 1: lambda p: (0.04, 0.03 * p[1], 0.02, 0.03)}
    sessions = CountingSessions(delays)
    envelope = timing.Envelopes(sessions, {0: "first", 1: "second"}, {"slow": [0, 1]})
    found = envelope({0: [(0.1, 1.0), (0.1, 2.0)], "slow": [(0.1, 1.0), (0.1, 2.0)]})
    assert found["slow"][(0.1, 1.0)] == point(0.05, 0.03, 0.01, 0.03)
    assert found["slow"][(0.1, 2.0)] == point(0.10, 0.06, 0.01, 0.03)
    assert found[0] == {(0.1, 1.0): point(0.05, 0.02, 0.01, 0.02), (0.1, 2.0): point(0.10, 0.02, 0.01, 0.02)}
    assert sorted(sessions.asked) == [(0, (0.1, 1.0)), (0, (0.1, 2.0)), (1, (0.1, 1.0)), (1, (0.1, 2.0))]
    envelope({1: [(0.1, 2.0)]})
    assert len(sessions.asked) == 4
    assert envelope.chosen["slow"][(0.1, 1.0)] == {"rise": 0, "fall": 1}


def state(when, rise, slowest=False, slews=(0.01, 0.1), loads=(1.0, 10.0)):
    """A side state whose cell_rise is rise at the last index point and 0.1 ns elsewhere."""
    table = [[0.1] * len(loads) for _ in slews]
    table[-1][-1] = rise
    flat = [[0.05] * len(loads) for _ in slews]
    return {"output": "Y", "related_pin": "B1", "timing_type": "combinational", "timing_sense": "negative_unate",
            "when": when, "slowest": slowest, "missed": False, "slew_ns": list(slews), "load_ff": list(loads),
            "cell_rise": table, "cell_fall": flat, "rise_transition": flat, "fall_transition": flat}


@pytest.mark.parametrize("rise, own", [(0.1 * 0.949, True), (0.1 * 0.951, False)])
def test_state_just_past_the_percent_bound_gets_its_own_group(rise, own):
    entries = [state("slow", 0.1, slowest=True), state("fast", rise)]
    timing.split_states(entries)
    assert entries[1]["own_group"] is own and entries[0]["own_group"] is False
    assert entries[1]["against_slowest"]["table"] == "cell_rise"
    assert entries[1]["against_slowest"]["slew_ns"] == 0.1 and entries[1]["against_slowest"]["load_ff"] == 10.0


@pytest.mark.parametrize("rise, own", [(0.0300 - 0.0021, True), (0.0300 - 0.0019, False)])
def test_state_against_the_two_picosecond_floor(rise, own):
    entries = [state("slow", 0.03, slowest=True), state("fast", rise)]
    for entry in entries:
        entry["cell_rise"] = [[0.03, 0.03], [0.03, entry["cell_rise"][1][1]]]
    timing.split_states(entries)
    assert entries[1]["own_group"] is own


@pytest.mark.parametrize("order", [0, 1])
def test_split_in_both_orders_of_the_list(order):
    entries = [state("slow", 0.1, slowest=True), state("fast", 0.08)]
    entries = entries[::-1] if order else entries
    timing.split_states(entries)
    assert {e["when"]: e["own_group"] for e in entries} == {"slow": False, "fast": True}


def test_a_state_slower_than_the_slowest_misses_the_default_group():
    # slowest at the nominal point, but 10 percent slower than it at the last point
    entries = [state("nominal_slowest", 0.1, slowest=True), state("other", 0.11)]
    timing.split_states(entries)
    assert entries[0]["missed"] is True and "other" in entries[0]["reason"]
    assert entries[1]["own_group"] is True


def test_states_compare_only_shared_points():
    entries = [state("slow", 0.1, slowest=True, slews=(0.01, 0.05, 0.1)), state("fast", 0.08)]
    entries[0]["cell_rise"][1] = [0.5, 0.5]  # at a slew that the other state never ran
    timing.split_states(entries)
    assert entries[1]["against_slowest"]["points"] == 4
    assert entries[1]["against_slowest"]["ratio"] == pytest.approx(0.02 / 0.005)


def test_split_without_shared_points_or_one_slowest_fails():
    entries = [state("slow", 0.1, slowest=True), state("fast", 0.08, slews=(0.02, 0.2))]
    with pytest.raises(TimingError, match="no index point"):
        timing.split_states(entries)
    entries = [state("slow", 0.1, slowest=True), state("fast", 0.08, slowest=True)]
    with pytest.raises(TimingError, match="2 side states"):
        timing.split_states(entries)


def test_lone_state_keeps_its_own_when_only_where_it_has_one():
    entries = [state("", 0.1, slowest=True), dict(state("A0&!A1", 0.1, slowest=True), timing_sense="positive_unate")]
    timing.split_states(entries)
    assert [e["own_group"] for e in entries] == [False, True]


# kit comparison

def ours(cell_rise):
    slews, loads = [0.01, 0.06, 0.2], [1.0, 6.0, 20.0]
    flat = [[0.05] * 3 for _ in slews]
    return {"arcs": [{
        "output": "Y", "related_pin": "A", "timing_type": "combinational", "timing_sense": "negative_unate",
        "when": "", "slowest": True, "missed": False, "slew_ns": slews, "load_ff": loads,
        "cell_rise": cell_rise, "cell_fall": flat, "rise_transition": flat, "fall_transition": flat,
    }]}


def test_kit_comparison_inside_the_kit_range_in_both_orders():
    cell_rise = [[0.015, 0.1, 9.0], [0.05, 0.1, 9.0], [9.0, 9.0, 9.0]]
    rows = timing.kit_comparison(ours(cell_rise), KIT_SAMPLE, "sample_inv")
    assert len(rows) == 4 * 4
    found = {(r[0], r[1], r[2]): r for r in rows}
    assert set(s for _, s, _ in found) == {0.01, 0.06} and set(c for _, _, c in found) == {1.0, 6.0}

    # ours under the kit: 0.015 against 0.02
    _, _, _, mine, kit_value, error = found[("cell_rise", 0.01, 1.0)]
    assert (mine, kit_value, error) == pytest.approx((0.015, 0.02, -25.0))
    # ours over the kit: 0.1 against (0.02 + 0.12 + 0.04 + 0.16) / 4
    _, _, _, mine, kit_value, error = found[("cell_rise", 0.06, 6.0)]
    assert (mine, kit_value) == pytest.approx((0.1, 0.085))
    assert error == pytest.approx(100 * 0.015 / 0.085)
    # the other tables, on the load edge of the kit's first slew
    assert found[("fall_transition", 0.01, 6.0)][4] == pytest.approx(0.055)


def test_kit_comparison_pairs_each_sense_with_its_own_kit_group():
    arcs = []
    for when, sense in (("!A0&A1", "negative_unate"), ("A0&!A1", "positive_unate")):
        table = [[0.15, 0.15], [0.15, 0.15]]
        arcs.append({"output": "Y", "related_pin": "S", "timing_type": "combinational", "timing_sense": sense,
                     "when": when, "slowest": True, "missed": False, "slew_ns": [0.01, 0.11],
                     "load_ff": [1.0, 11.0], **{name: table for name in TABLES}})
    rows = timing.kit_comparison({"arcs": arcs}, KIT_SAMPLE, "sample_select")
    assert sorted({round(r[5], 6) for r in rows}) == [-25.0, 50.0]
    assert len(rows) == 2 * 4 * 4


def test_kit_comparison_of_a_three_state_output_at_the_same_outside_capacitor(tmp_path):
    # the kit's index_2 of Z starts at 3 fF, its own 2 fF pin and a 1 fF capacitor outside it
    arc = ours([[0.03, 0.1, 9.0], [0.05, 0.1, 9.0], [9.0, 9.0, 9.0]])["arcs"][0]
    arc.update(output="Z", timing_sense="positive_unate")
    rows = timing.kit_comparison({"arcs": [arc]}, KIT_SAMPLE, "sample_tristate")
    found = {(r[0], r[1], r[2]): r for r in rows}
    assert set(c for _, _, c in found) == {1.0, 6.0}
    assert found[("cell_rise", 0.01, 1.0)][3:5] == pytest.approx((0.03, 0.02))
    assert found[("cell_rise", 0.06, 6.0)][4] == pytest.approx(0.085)

    # a three-state output without its capacitance cannot be compared
    text = KIT_SAMPLE.read_text().replace("capacitance : 0.0020000000;", "")
    bare = tmp_path / "bare.lib"
    bare.write_text(text)
    with pytest.raises(TimingError, match="no capacitance"):
        timing.kit_comparison({"arcs": [arc]}, bare, "sample_tristate")


def test_kit_comparison_median():
    rows = [("cell_rise", 0.01, 1.0, 0, 0, e) for e in (-30.0, 10.0, 20.0)]
    assert timing.median_error(rows) == pytest.approx(20.0)
    with pytest.raises(TimingError):
        timing.median_error([])


@pytest.mark.parametrize("cell", ["sample_missing", "sample_other"])
def test_kit_comparison_without_the_kit_cell_or_arc_raises(cell):
    with pytest.raises(TimingError):
        timing.kit_comparison(ours([[0.05] * 3] * 3), KIT_SAMPLE, cell)


def test_header_of_the_sample():
    header = timing.read_header(KIT_SAMPLE)
    assert (header.max_transition_ns, header.slew_low, header.slew_high, header.threshold) == (1.5, 0.2, 0.8, 0.5)


def test_header_is_kept_by_the_digest_of_its_file(tmp_path):
    sample = tmp_path / "sample.lib"
    sample.write_text(KIT_SAMPLE.read_text())
    cache = tmp_path / "header.json"
    first = timing.header_of(sample, cache)
    assert first == timing.read_header(KIT_SAMPLE)
    assert timing.header_of(sample, cache) == first

    # another file of the same name is read again, and so is a garbled cache
    sample.write_text(KIT_SAMPLE.read_text().replace("default_max_transition : 1.5", "default_max_transition : 1.2"))
    assert timing.header_of(sample, cache).max_transition_ns == pytest.approx(1.2)
    cache.write_text('{"sha256": ')
    assert timing.header_of(sample, cache).max_transition_ns == pytest.approx(1.2)
    with pytest.raises(TimingError, match="no Liberty file"):
        timing.header_of(tmp_path / "missing.lib", cache)


# model library

KIT_SECTION = """\
* a kit library
.lib tt
.param mismatch_factor=1
.include continuous/parameters.spice
.include continuous/models_fet.spice
.include continuous/models_diodes.spice
.include corners/tt.spice
.endl tt
.lib ss
.include continuous/models_fet.spice
.endl ss
"""

FETS = """\
* every FET
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param l = 1 w = 1
Mn d g s b nshort_model l = {l} w = {w}
.model nshort_model.1 nmos level = 54
.ends sky130_fd_pr__nfet_01v8
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.ends sky130_fd_pr__nfet_01v8_lvt
.subckt  sky130_fd_pr__pfet_01v8_hvt  d g s b  mult=1
Mp d g s b pshort_model
.ends sky130_fd_pr__pfet_01v8_hvt
"""


def kit_tree(root, fets=FETS):
    (root / "continuous").mkdir(parents=True)
    (root / "corners").mkdir()
    (root / "continuous" / "parameters.spice").write_text(".param sw_vth0=0\n")
    (root / "continuous" / "models_fet.spice").write_text(fets)
    (root / "continuous" / "models_diodes.spice").write_text("* diodes\n")
    (root / "corners" / "tt.spice").write_text("* legacy\n")
    (root / "sky130.lib.spice").write_text(KIT_SECTION)
    return root / "sky130.lib.spice"


def test_model_library_keeps_the_cells_fets_and_the_parameters(tmp_path):
    library = kit_tree(tmp_path / "kit")
    written = timing.model_library("tt", NETLIST, tmp_path / "out", library)
    text = written.read_text()
    assert ".lib tt" in text and ".endl tt" in text and ".param mismatch_factor=1" in text
    assert f'.include "{(tmp_path / "kit" / "continuous" / "parameters.spice").resolve()}"' in text
    assert "models_diodes" not in text and "corners/" not in text
    fets = (tmp_path / "out" / "models_fet.spice").read_text()
    # clkinv_4 uses the nfet and the hvt pfet: both verbatim, the lvt nfet left out
    assert ".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n.param l = 1 w = 1\n" in fets
    assert "Mp d g s b pshort_model\n.ends sky130_fd_pr__pfet_01v8_hvt" in fets
    assert "_lvt" not in fets


def test_model_library_refuses_a_missing_model_section_or_end(tmp_path):
    library = kit_tree(tmp_path / "kit", FETS.replace("sky130_fd_pr__pfet_01v8_hvt  d g s b", "other d g s b"))
    with pytest.raises(TimingError, match="0 subcircuits named sky130_fd_pr__pfet_01v8_hvt"):
        timing.model_library("tt", NETLIST, tmp_path / "out", library)
    library = kit_tree(tmp_path / "kit2", FETS.replace(".ends sky130_fd_pr__nfet_01v8\n", ""))
    with pytest.raises(TimingError, match="no .ends"):
        timing.model_library("tt", NETLIST, tmp_path / "out", library)
    with pytest.raises(TimingError, match="no single .lib ff section"):
        timing.model_library("ff", NETLIST, tmp_path / "out", kit_tree(tmp_path / "kit3"))
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* no devices\n.subckt x a b\n.ends\n")
    with pytest.raises(TimingError, match="no sky130_fd_pr model"):
        timing.model_library("tt", garbled, tmp_path / "out", kit_tree(tmp_path / "kit4"))


def test_model_library_runs_exactly_as_the_whole_kit(tmp_path, tt):
    # the same two runs with every model of the kit and with the cell's own: the same printed values
    header = timing.header_of()
    estimate = timing.Estimate(timing._both(timing.Edge(0.005, 0.0018, 0.07, 0.01, 0.0018)), 1.25)
    requests = [(ARC, (0.05, 5.0), estimate.plan(0.05, 5.0, header, half), half) for half in timing.HALVES]
    lines = []
    for models in (None, timing.model_library("tt", NETLIST, tmp_path / "models")):
        deck = timing.deck_text(CLKINV_4, tt, requests, NETLIST.resolve(), header, models)
        output = ngspice.run(deck, tmp_path / ("kit" if models is None else "cell"))
        lines.append([line for line in output.splitlines() if line.startswith("arc_point")])
    assert len(lines[0]) == 2 and lines[0] == lines[1]


# run plans

EDGE = timing.Edge(transition_ns=0.02, transition_per_ff=0.002, transition_per_slew=0.1, delay_ns=0.03,
                   delay_per_ff=0.004)


def test_plan_takes_its_step_from_the_edge_and_its_ramp():
    estimate = timing.Estimate(timing._both(EDGE), 1.25)
    # 0.02 + 0.002 * 10 + 0.1 * 0.01 = 0.041 ns, 20 steps of it; the ramp is shorter than a step
    plan = estimate.plan(0.01, 10.0, HEADER, "rise")
    assert plan["ramp"] == pytest.approx(0.01 / 0.6)
    assert plan["step"] == pytest.approx(0.041 / (1.25 * timing.STEPS_PER_EDGE))
    settle = 0.03 + 0.004 * 10 + timing.SETTLE_TRANSITIONS * 0.041
    assert plan["stop"] == pytest.approx(timing.LEAD_NS + 0.01 / 0.6 + timing.STOP_SPREAD * 1.25 * settle)

    # a ramp just over one step gets RAMP_STEPS of them, one just under keeps the edge's step
    heavy = timing.Estimate(timing._both(timing.Edge(1.0, 0.0, 0.0, 0.5, 0.0)), 1.0)
    step = 1.0 / timing.STEPS_PER_EDGE
    over = heavy.plan(1.01 * step * 0.6, 0.0, HEADER, "fall")
    assert over["step"] == pytest.approx(over["ramp"] / timing.RAMP_STEPS)
    under = heavy.plan(0.99 * step * 0.6, 0.0, HEADER, "fall")
    assert under["step"] == pytest.approx(step)


def test_plan_never_steps_under_the_least_step():
    estimate = timing.Estimate(timing._both(timing.Edge(1e-6, 0.0, 0.0, 0.0, 0.0)), 6.0)
    assert estimate.plan(0.01, 0.5, HEADER, "fall")["step"] == timing.MIN_STEP_NS


def tables(rise, fall, rise_delay, fall_delay):
    return {"rise_transition": rise, "fall_transition": fall, "cell_rise": rise_delay, "cell_fall": fall_delay}


def test_fit_estimate_by_hand():
    # rise: 0.01 + 0.002 C at the fastest slew, fall twice as fast; delays 0.02 + 0.001 C and 0.01 + 0.0005 C
    runs = {c: tables(0.01 + 0.002 * c, 0.005 + 0.001 * c, 0.02 + 0.001 * c, 0.01 + 0.0005 * c) for c in (0.5, 100, 400)}
    estimate = timing.fit_estimate(0.01, runs, slew_share=0.02)
    rise, fall = estimate.edges["rise"], estimate.edges["fall"]
    assert (rise.transition_per_ff, fall.transition_per_ff) == pytest.approx((0.002, 0.001))
    assert rise.transition(0.01, 0.5) == pytest.approx(0.011)
    assert fall.transition(0.01, 400) == pytest.approx(0.405)
    assert (rise.delay(0.5), fall.delay(100)) == pytest.approx((0.0205, 0.06))
    assert estimate.spread == timing.FITTED_SPREAD
    with pytest.raises(TimingError, match="three loads"):
        timing.fit_estimate(0.01, {0.5: runs[0.5], 100: runs[100]})


@pytest.mark.parametrize("order", [0, 1])
def test_slew_share_of_each_edge_from_the_slow_run(order):
    # the rise grows by 0.09 ns over 1.5 ns of input slew, the fall by 0.03 ns, whichever comes first
    runs = {c: tables(0.01 + 0.002 * c, 0.005 + 0.001 * c, 0.02, 0.01) for c in (0.5, 100, 400)}
    estimate = timing.fit_estimate(0.01, runs, slew_share=0.0)
    slow = tables(0.011 + 0.09, 0.0055 + 0.03, 0.1, 0.05)
    if order:
        slow = {key: slow[key] for key in reversed(list(slow))}
    shared = timing.with_slew_share(estimate, 1.5, 0.5, slow)
    assert shared.edges["rise"].transition_per_slew == pytest.approx(0.06)
    assert shared.edges["fall"].transition_per_slew == pytest.approx(0.02)
    # a slow run faster than the fast estimate shares nothing
    assert timing.with_slew_share(estimate, 1.5, 0.5, tables(0.001, 0.001, 0, 0)).edges["rise"].transition_per_slew == 0


# clkinv_4 in ngspice

CHECK_DECK = """\
* clkinv_4 single edge check
{models}
.temp {temp}
.include "{netlist}"
vsupply vdd 0 1.8
vin a 0 pwl(0 {start} 20p {start} {end_ramp} {end})
xcell a 0 0 vdd vdd y uf_clkinv_4
cload y 0 {load}f
.control
tran {step} {stop}
meas tran delay trig v(a) val=0.9 {edge_in}=1 targ v(y) val=0.9 {edge_out}=1
meas tran slew trig v(y) val={first} {edge_out}=1 targ v(y) val={second} {edge_out}=1
echo "check $&delay $&slew"
.endc
.end
"""


def single_edge(folder, rising_input, slew_ns, load_ff, step="0.2p", stop="3n", corner=None):
    ramp_ps = slew_ns / 0.6 * 1000
    corner = corner or kit.corner("tt_025C_1v80")
    deck = CHECK_DECK.format(
        models=kit.models_text(corner.process), temp=f"{corner.temp:g}", netlist=NETLIST.resolve(), load=load_ff, step=step, stop=stop,
        start=0 if rising_input else 1.8, end=1.8 if rising_input else 0, end_ramp=f"{20 + ramp_ps}p",
        edge_in="rise" if rising_input else "fall", edge_out="fall" if rising_input else "rise",
        first=1.44 if rising_input else 0.36, second=0.36 if rising_input else 1.44)
    output = ngspice.run(deck, folder)
    line = [text.split() for text in output.splitlines() if text.startswith("check ")]
    assert len(line) == 1 and len(line[0]) == 3, output[-2000:]
    return float(line[0][1]) * 1e9, float(line[0][2]) * 1e9


def test_clkinv_4_negative_delay_at_ff_cold_against_a_plain_deck(tmp_path):
    # At ff and -55 C the slowest ramp into the lightest load pulls Y to its rail before A reaches
    # half VDD. The run must go on until A is past its threshold, and the delay is negative.
    corner = kit.corner("ff_n55C_1v80")
    slew, load = 1.5, 0.5
    sessions = timing.Sessions(CLKINV_4, corner, timing.read_header(), NETLIST, tmp_path / "sweep", 1)
    arc = timing.cell_arcs(CLKINV_4)[0][0]
    found = sessions.measure({0: arc}, {0: [(slew, load)]})[0][(slew, load)]
    fall_delay, fall_slew = single_edge(tmp_path / "fall", True, slew, load, "1p", "4n", corner)
    rise_delay, _ = single_edge(tmp_path / "rise", False, slew, load, "1p", "4n", corner)
    assert fall_delay < -0.05 < 0.05 < rise_delay
    assert found["cell_fall"] == pytest.approx(fall_delay, rel=0.005, abs=2e-4)
    assert found["cell_rise"] == pytest.approx(rise_delay, rel=0.005, abs=2e-4)
    assert found["fall_transition"] == pytest.approx(fall_slew, rel=0.005)


def test_clkinv_4_max_capacitance_against_a_plain_deck(tmp_path, tt, monkeypatch):
    monkeypatch.setattr(kit, "BUILD", tmp_path)
    load = timing.max_capacitance(CLKINV_4, tt, count=1, netlist=NETLIST)
    assert 400 < load < 2000
    _, fall_slew = single_edge(tmp_path / "fall", True, 0.01, load, "2p", "12n")
    _, rise_slew = single_edge(tmp_path / "rise", False, 0.01, load, "2p", "12n")
    assert max(fall_slew, rise_slew) == pytest.approx(1.5, rel=timing.SECANT_TOLERANCE)


def test_clkinv_4_point_against_a_plain_deck(tmp_path, tt):
    slew, load = 0.3, 20.0
    sessions = timing.Sessions(CLKINV_4, tt, timing.read_header(), NETLIST, tmp_path / "sweep", 1)
    arc = timing.cell_arcs(CLKINV_4)[0][0]
    sessions.estimates[arc] = timing.Estimate(timing._both(timing.Edge(0.005, 0.0018, 0.07, 0.01, 0.0018)), 1.25)
    found = sessions.measure({0: arc}, {0: [(slew, load)]})[0][(slew, load)]

    fall_delay, fall_slew = single_edge(tmp_path / "fall", True, slew, load)
    rise_delay, rise_slew = single_edge(tmp_path / "rise", False, slew, load)
    # the two edges differ by far more than the tolerance, so a swap cannot pass
    assert abs(rise_delay - fall_delay) > 0.1 * abs(fall_delay)
    assert found["cell_fall"] == pytest.approx(fall_delay, rel=0.005, abs=2e-4)
    assert found["cell_rise"] == pytest.approx(rise_delay, rel=0.005, abs=2e-4)
    assert found["fall_transition"] == pytest.approx(fall_slew, rel=0.005)
    assert found["rise_transition"] == pytest.approx(rise_slew, rel=0.005)
    assert sessions.runs == 2 and sessions.sessions == 1


def test_three_state_table_between_points_against_the_bench(tmp_path, tt):
    # Z's written index is the net capacitance, so a point in the last interval of both axes is run
    # with the capacitor outside the cell at that index less the upper end of Z's range of the edge
    from liberty.parser import parse_liberty

    from pincap import cells, liberty
    from pincap.built import merged_path

    path = merged_path(tt.name)
    cell_group = parse_liberty(path.read_text()).get_group("cell", "uf_ebufn_2")
    (group,) = [g for g in cell_group.get_group("pin", "Z").get_groups("timing") if str(g["related_pin"]).strip('"') == "A"]
    written = liberty.read_back(path)["uf_ebufn_2"]["Z"]
    ebufn = cells.load_cell("uf_ebufn_2")
    (arc,) = [a for a in timing.cell_arcs(ebufn)[0] if a.related_pin == "A"]

    predicted, wanted = {}, []
    for kind in TABLES:
        (table,) = group.get_groups(kind)
        slews = [float(v) for v in table.get_array("index_1")[0]]
        loads = [float(v) * 1e3 for v in table.get_array("index_2")[0]]
        values = [[float(v) for v in row] for row in table.get_array("values")]
        slew = slews[-2] + 0.4 * (slews[-1] - slews[-2])
        load = loads[-2] + 0.6 * (loads[-1] - loads[-2])
        outside = load - written["rise_capacitance_range" if kind in ("cell_rise", "rise_transition")
                                 else "fall_capacitance_range"][1]
        predicted[kind] = bilinear(slews, loads, values, slew, load)
        wanted.append((slew, outside))
    # each edge's index moves by its own shift, so all four tables stand for one outside capacitor
    assert max(c for _, c in wanted) - min(c for _, c in wanted) < 1e-6
    point = wanted[0]

    sessions = timing.Sessions(ebufn, tt, timing.header_of(), cells.CELLS / "uf_ebufn_2.spice", tmp_path / "bench", 1)
    found = sessions.measure({0: arc}, {0: [point]})[0][point]
    for kind, value in predicted.items():
        assert abs(value - found[kind]) <= timing.bound_ns(found[kind]), (kind, point, value, found[kind])


def test_drive_fit_by_hand():
    intercept, slope = timing.drive_fit([100.0, 400.0, 855.0], [0.2, 0.71, 1.4835])
    assert slope == pytest.approx(0.0017, rel=1e-6)
    assert intercept == pytest.approx(0.03, rel=1e-6)
    with pytest.raises(timing.TimingError):
        timing.drive_fit([100.0], [0.2])


@pytest.mark.parametrize("a, half", [(0, "rise"), (1, "fall")])
def test_held_delay_against_a_deck_by_hand(a, half, tt, tmp_path):
    # 0 to Z (A low) is cell_rise and 1 to Z (A high) cell_fall, 52 and 24 ps at the written share,
    # 38 and -18 ps at the reported one
    import numpy as np
    from string import Template

    from pincap import cells

    slew = 0.0856
    ebufn = cells.load_cell("uf_ebufn_2")
    sessions = timing.Sessions(ebufn, tt, timing.read_header(), cells.CELLS / "uf_ebufn_2.spice", tmp_path / "ours", 1)
    ours = sessions.held(DISABLE, [slew])[slew]

    ramp, start = slew / 0.6 * 1e-9, 20e-12
    deck = Template((CASES / "ebufn_2_disable_by_hand.sp").read_text()).substitute(
        models=kit.models_text("tt"), netlist=cells.CELLS / "uf_ebufn_2.spice", a=1.8 * a, start=start,
        stop=start + ramp, step=ramp / 1000, end=start + ramp + 0.5e-9, table=tmp_path / "hand.txt")
    ngspice.run(deck, tmp_path / "hand")
    data = np.loadtxt(tmp_path / "hand.txt")
    time, current, pin, channel = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    middle = np.interp(0.9, pin[time <= start + ramp], time[time <= start + ramp])
    # the written delay reads the channel current, the reported one the current into the held source
    for name, wave, fraction in ((f"cell_{half}", channel, 0.1), (f"reported_{half}", current, 0.5)):
        share = np.abs(wave) / abs(wave[0])
        first = np.nonzero(share < fraction)[0][0]
        crossing = np.interp(fraction, [share[first], share[first - 1]], [time[first], time[first - 1]])
        assert ours[name] == pytest.approx((crossing - middle) * 1e9, abs=3e-4), name
    assert (timing.HELD_SHARE, timing.HELD_REPORTED_SHARE) == (0.1, 0.5)


def test_held_steps_by_ramp(tt):
    # a two-hundredth of the ramp, of 0.5 ns at most and 0.5 ps at least
    header = timing.Header(1.5, 1.0, 0.2, 0.8, 0.5)

    from pincap import cells

    ebufn = cells.load_cell("uf_ebufn_2")

    def steps(slews):
        deck = timing.held_deck(ebufn, tt, [(DISABLE, slew, "rise") for slew in slews], NETLIST, header)
        return [float(v) for v in re.search(r"^compose step values (.*)$", deck, re.M).group(1).split()][:-1]
    assert steps([0.01, 0.1, 1.5]) == pytest.approx([5e-13, 0.1 / 0.6 / 200 * 1e-9, 2.5e-12])
    # just either side of each limit, in ramps of 0.1 and 0.5 ns
    assert steps([0.0599, 0.0601]) == pytest.approx([5e-13, 0.0601 / 0.6 / 200 * 1e-9])
    assert steps([0.2994, 0.3006]) == pytest.approx([0.2994 / 0.6 / 200 * 1e-9, 2.5e-12])


def test_held_delay_reads_the_channels_of_every_device_on_the_output():
    from pincap import cells

    found = timing.output_channels(cells.load_cell("uf_ebufn_2"), "Z")
    assert found == ["@m.xcell.x1.msky130_fd_pr__nfet_01v8[id]", "@m.xcell.x4.msky130_fd_pr__pfet_01v8_hvt[id]",
                     "@m.xcell.x8.msky130_fd_pr__pfet_01v8_hvt[id]", "@m.xcell.x11.msky130_fd_pr__nfet_01v8[id]"]
    with pytest.raises(timing.TimingError, match="no device"):
        timing.output_channels(cells.load_cell("uf_ebufn_2"), "A")


def test_held_delay_has_no_step_where_the_ramp_ends(tt, tmp_path):
    # 1 to Z at tt jumped from 35.4 to 31.1 ps between 0.0325 and 0.0330 ns when the current into
    # the held source was read, because the ramp's coupling stops just at its crossing
    from pincap import cells

    ebufn = cells.load_cell("uf_ebufn_2")
    sessions = timing.Sessions(ebufn, tt, timing.header_of(), cells.CELLS / "uf_ebufn_2.spice", tmp_path, 1)
    slews = [0.0320, 0.0325, 0.0330, 0.0335]
    found = sessions.held(DISABLE, slews)
    falls = [found[slew]["cell_fall"] for slew in slews]
    assert max(abs(b - a) for a, b in zip(falls, falls[1:])) < 0.001


def test_held_against_a_ten_times_finer_step(tt, tmp_path, monkeypatch):
    from pincap import cells

    ebufn = cells.load_cell("uf_ebufn_2")
    slews = [0.0419, 0.358, 1.5]
    found = {}
    for tag, steps in (("ours", timing.HELD_STEPS), ("finer", 10 * timing.HELD_STEPS)):
        monkeypatch.setattr(timing, "HELD_STEPS", steps)
        sessions = timing.Sessions(ebufn, tt, timing.header_of(), cells.CELLS / "uf_ebufn_2.spice", tmp_path / tag, 1)
        found[tag] = sessions.held(DISABLE, slews)
    worst = max(abs(found["ours"][s][t] - found["finer"][s][t]) / timing.bound_ns(found["finer"][s][t])
                for s in slews for t in ("cell_rise", "cell_fall", "reported_rise", "reported_fall"))
    assert worst <= 0.05


def test_disable_both_edges_against_a_deck_by_hand(tt, tmp_path):
    from string import Template

    from pincap import cells

    # the deck's ramp, load and resistor, written out in it
    slew, load = 0.03, 1.0
    assert timing.DISABLE_RESISTOR_OHM == 1e6 and timing.DISABLE_SHARE == pytest.approx(0.1)
    ebufn = cells.load_cell("uf_ebufn_2")
    sessions = timing.Sessions(ebufn, tt, timing.read_header(), cells.CELLS / "uf_ebufn_2.spice", tmp_path / "ours", 1)
    ours = sessions.disable(DISABLE, [(slew, load)])[(slew, load)]

    deck = Template((CASES / "ebufn_2_disable_resistor_by_hand.sp").read_text()).substitute(
        models=kit.models_text("tt"), netlist=cells.CELLS / "uf_ebufn_2.spice")
    output = ngspice.run(deck, tmp_path / "hand")
    line = [text.split() for text in output.splitlines() if text.startswith("by_hand ")]
    assert len(line) == 1 and len(line[0]) == 6, output[-2000:]
    middle, low_before, low_moved, high_before, high_moved = (float(v) for v in line[0][1:])
    rise, fall = (low_moved - middle) * 1e9, (high_moved - middle) * 1e9
    assert low_before < 0.018 and high_before > 1.782

    # the two edges lie about 25 percent apart, far outside the tolerance, so a swap cannot pass
    assert abs(fall - rise) > 0.1 * rise
    assert ours["cell_rise"] == pytest.approx(rise, rel=0.005)
    assert ours["cell_fall"] == pytest.approx(fall, rel=0.005)


# The step must stay well inside the arc bound of the finer run's value; the worst measured over
# the eight base slews at the lightest, middle and heaviest loads is 0.038 of it.
DISABLE_REFERENCE_SHARE = 0.1


def test_disable_against_a_ten_times_finer_step(tt, tmp_path, monkeypatch):
    from pincap import cells

    ebufn = cells.load_cell("uf_ebufn_2")
    # the resistor runs at the lightest and the nominal load, at the fastest and slowest slews
    points = [(0.01, 0.5), (0.01, 5.56), (1.5, 0.5), (1.5, 5.56), (0.0419, 5.56)]
    found = {}
    steps, ramp_steps = timing.DISABLE_STEPS, timing.DISABLE_RAMP_STEPS
    for tag, finer in (("ours", 1), ("finer", 10)):
        monkeypatch.setattr(timing, "DISABLE_STEPS", finer * steps)
        monkeypatch.setattr(timing, "DISABLE_RAMP_STEPS", finer * ramp_steps)
        sessions = timing.Sessions(ebufn, tt, timing.header_of(), cells.CELLS / "uf_ebufn_2.spice", tmp_path / tag, 1)
        found[tag] = sessions.disable(DISABLE, points)
    worst = max((abs(found["ours"][p][t] - found["finer"][p][t]) / timing.bound_ns(found["finer"][p][t]), p, t)
                for p in points for t in ("cell_rise", "cell_fall"))
    assert worst[0] <= DISABLE_REFERENCE_SHARE, worst


# runs against a ten times finer step

@dataclasses.dataclass(frozen=True)
class Finer(timing.Estimate):
    """The plan of an estimate with a tenth of its step."""

    def plan(self, slew_ns, load_ff, header, half):
        plan = super().plan(slew_ns, load_ff, header, half)
        return plan | {"step": plan["step"] / 10}


# The production step must stay well inside the arc bound of the finer run's value; the worst
# measured at these points is 0.093 of it (uf_ebufn_2 TE_B falling at 0.01 ns into 138 fF).
REFERENCE_SHARE = 0.15


@pytest.mark.parametrize("name, wanted", [
    ("uf_clkinv_4", [("A", "combinational")]),
    ("uf_nor3_1", [("A", "combinational")]),
    ("uf_ebufn_2", [("A", "combinational"), ("TE_B", "three_state_enable")]),
])
def test_runs_against_a_ten_times_finer_step(name, wanted, tmp_path, tt, monkeypatch):
    from pincap import cells, conditions

    monkeypatch.setattr(kit, "BUILD", tmp_path)
    cell = cells.load_cell(name)
    header = timing.header_of()
    combinational, listed = timing.cell_arcs(cell)
    sessions = timing.Sessions(cell, tt, header, cells.CELLS / f"{name}.spice", tmp_path / "ours", 1)
    max_load, _ = timing._max_capacitance(sessions, combinational)
    arcs = {k: next(a for a in combinational + listed if (a.related_pin, a.timing_type) == pin)
            for k, pin in enumerate(wanted)}
    timing.size_runs(sessions, list(arcs.values()), combinational, (conditions.SLEW_RANGE_NS[1], conditions.LOAD_MIN_FF))

    # the corners of the index, and the heavy load at a ramp of a few steps
    points = [(0.01, 0.5), (0.01, max_load), (1.5, 0.5), (1.5, max_load), (0.175, max_load)]
    ours = sessions.measure(arcs, {k: points for k in arcs})
    finer = timing.Sessions(cell, tt, header, cells.CELLS / f"{name}.spice", tmp_path / "finer", 1)
    finer.estimates = {arc: Finer(sessions.estimates[arc].edges, sessions.estimates[arc].spread) for arc in arcs.values()}
    # and it runs on to half a percent of the rail, as the runs once did
    with monkeypatch.context() as patch:
        patch.setattr(timing, "STOP_FRACTION", 0.005)
        reference = finer.measure(arcs, {k: points for k in arcs})

    worst = max((abs(ours[k][p][t] - reference[k][p][t]) / timing.bound_ns(reference[k][p][t]), k, p, t)
                for k in arcs for p in points for t in TABLES)
    assert worst[0] <= REFERENCE_SHARE, worst
