import json
import os
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pincap import caps, cells, conditions, iam, ngspice

CASES = Path(__file__).parent / "cases"

CELL = SimpleNamespace(name="uf_test", inputs=["A", "B", "C"], outputs=["Y"], function={"Y": "!((A&B)|(A&C))"},
                       three_state={"Y": ""})
INDEX = {"slew_ns": [0.01, 0.1, 1.0], "load_ff": [1.0, 10.0]}
BASE = {"slew_ns": conditions.base_slews(), "load_ff": conditions.base_loads(100.0)}


class FakeModel:
    """Totals that depend on the pin, the side state and the condition, so every pick can be checked."""

    def __init__(self, by_state):
        self.by_state = by_state
        self.marches = []

    def total(self, pin, edge, side, vdd, slew, load):
        return (self.by_state.get((side.get("B", 0), side.get("C", 0)), 0.0) + (1.0 if edge == "fall" else 0.0)
                + (0.5 if pin == "B" else 0.0) + slew + 0.01 * load + 0.001 * vdd)

    def march(self, pin, edge, side, vdd, slews, loads, output):
        self.marches.append(list(pin))
        total = np.array([self.total(*row) for row in zip(pin, edge, side, vdd, slews, loads)])
        parts = {"gate_ff": 0.6 * total, "overlap_ff": 0.3 * total, "miller_ff": 0.1 * total,
                 "conducted_ff": 0.0 * total}
        return parts | {"total_ff": total, "gain": np.full_like(total, 1 / 3)}


@pytest.mark.parametrize("order", [(5.0, 7.0, 6.0), (7.0, 5.0, 6.0), (6.0, 5.0, 7.0)])
def test_nominal_is_the_largest_state_and_range_spans_all(order):
    states = [(0, 1), (1, 0), (1, 1)]
    model = FakeModel(dict(zip(states, order)))
    result, unseen = caps.capacitances(model, CELL, 1.8, INDEX, BASE)
    best = states[int(np.argmax(order))]
    nominal_slew, nominal_load = conditions.nominal(BASE["slew_ns"], BASE["load_ff"])
    rise = result["A"]["rise"]
    assert (rise["side"]["B"], rise["side"]["C"]) == best
    assert rise["total_ff"] == pytest.approx(max(order) + nominal_slew + 0.01 * nominal_load + 0.0018)
    assert rise["range_ff"] == pytest.approx([min(order) + 0.01 + 0.01 + 0.0018, max(order) + 1.0 + 0.1 + 0.0018])
    assert rise["min_at"] == {"slew_ns": 0.01, "load_ff": 1.0, "side": dict(zip("BC", states[int(np.argmin(order))]))}
    assert rise["max_at"]["slew_ns"] == 1.0 and rise["max_at"]["load_ff"] == 10.0
    assert result["A"]["fall"]["total_ff"] == pytest.approx(rise["total_ff"] + 1.0)
    # every unseen point marches at its own supply, in the same batch as the index
    assert {point["vdd"] for point in unseen} == set(conditions.UNSEEN_VDD)
    for point in unseen:
        expected = model.total(point["pin"], point["edge"], point["side"], point["vdd"], point["slew_ns"],
                               point["load_ff"])
        assert point["total_ff"] == pytest.approx(expected)
    assert len(model.marches) == 1


def test_pins_of_a_cell_march_together_and_keep_their_own_values():
    states = [(0, 1), (1, 0), (1, 1)]
    model = FakeModel({})
    cell = SimpleNamespace(name="uf_test", inputs=["B", "C"], outputs=["Y"], function={"Y": "!(B|C)"},
                           three_state={"Y": ""})
    result, unseen = caps.capacitances(model, cell, 1.8, INDEX, BASE)
    assert len(model.marches) == 1 and set(model.marches[0]) == {"B", "C"}
    # B rows carry their 0.5 fF and C rows do not, so a row put back in the wrong pin shows
    assert result["B"]["rise"]["total_ff"] - result["C"]["rise"]["total_ff"] == pytest.approx(0.5)
    assert {point["pin"] for point in unseen} == {"B", "C"}


def test_rows_that_hold_a_floating_output_march_apart():
    model = FakeModel({(0, 0): 1.0})
    rows = [{"pin": "A", "output": "Y", "edge": "rise", "side": side, "vdd": 1.8, "slew_ns": 0.1, "load_ff": 1.0}
            for side in ({"B": 0}, {"B": 0, "Y": 1}, {"B": 0})]
    parts = caps.march_rows(model, rows)
    assert [len(pins) for pins in model.marches] == [2, 1]
    assert parts[0] == parts[2]


def test_pick_in_both_orders():
    labels = [{"k": 0}, {"k": 1}]
    assert caps._pick(np.array([1.0, 2.0]), labels, np.argmax) == (2.0, {"k": 1})
    assert caps._pick(np.array([2.0, 1.0]), labels, np.argmax) == (2.0, {"k": 0})
    assert caps._pick(np.array([1.0, 2.0]), labels, np.argmin) == (1.0, {"k": 0})
    assert caps._pick(np.array([2.0, 1.0]), labels, np.argmin) == (1.0, {"k": 1})


def test_pin_that_drives_no_output_fails():
    cell = SimpleNamespace(name="uf_test", inputs=["A", "D"], outputs=["Y"], function={"Y": "!A"}, three_state={"Y": ""})
    with pytest.raises(Exception):
        caps.output_of(cell, "D")


class DriverOffModel:
    """Z totals by the level of A and the edge, with the driver off."""

    def __init__(self, totals, to_threshold=None):
        self.totals = totals
        self.to_threshold = to_threshold or {}

    def march(self, pin, edge, side, vdd, slews, loads, output, to_threshold=False, window=None):
        assert (pin, output, side["TE_B"], set(loads), to_threshold) == ("Z", "Z", 1, {0.0}, True)
        # the output with its driver off keeps the 20 to 80 percent window
        assert window == iam.SLEW_WINDOW
        total = self.totals[(side["A"], edge)] + 0.1 * np.asarray(slews)
        # the charge up to the threshold, as a share of the one between the slew thresholds
        delay = self.to_threshold.get((side["A"], edge), 0.9) * total
        return {"total_ff": total, "gate_ff": 0.5 * total, "overlap_ff": 0.2 * total, "miller_ff": 0.0 * total,
                "conducted_ff": 0.3 * total, "gain": 0.0 * total, "delay_ff": delay}


EBUFN = SimpleNamespace(name="uf_ebufn_2", inputs=["A", "TE_B"], outputs=["Z"], function={"Z": "A"},
                        three_state={"Z": "TE_B"})


@pytest.mark.parametrize("low, high", [(2.6, 2.3), (2.3, 2.6)])
def test_driver_off_writes_the_larger_state_in_both_orders(low, high):
    model = DriverOffModel({(0, "rise"): low, (1, "rise"): high, (0, "fall"): 2.5, (1, "fall"): 2.9})
    found = caps.driver_off(model, EBUFN, 1.8, BASE)["Z"]
    nominal = BASE["slew_ns"][conditions.NOMINAL_POSITION]
    assert found["rise"]["total_ff"] == pytest.approx(max(low, high) + 0.1 * nominal)
    assert found["rise"]["side"] == {"A": 0 if low > high else 1, "TE_B": 1}
    # the range spans every state at every base slew, and names where its ends lie
    first, last = BASE["slew_ns"][0], BASE["slew_ns"][-1]
    assert found["rise"]["range_ff"] == pytest.approx([min(low, high) + 0.1 * first, max(low, high) + 0.1 * last])
    assert found["rise"]["min_at"] == {"slew_ns": first, "side": {"A": 1 if low > high else 0, "TE_B": 1}}
    assert found["rise"]["max_at"] == {"slew_ns": last, "side": {"A": 0 if low > high else 1, "TE_B": 1},
                                       "measure": "total_ff"}
    assert [state["side"]["A"] for state in found["rise"]["states"]] == [0, 1]
    assert found["fall"]["total_ff"] == pytest.approx(2.9 + 0.1 * nominal)
    # every base slew is kept for the gate
    slow = found["rise"]["states"][0]["by_slew"][-1]
    assert slow == pytest.approx({"slew_ns": BASE["slew_ns"][-1], "total_ff": low + 0.1 * BASE["slew_ns"][-1],
                                  "delay_ff": 0.9 * (low + 0.1 * BASE["slew_ns"][-1])})


@pytest.mark.parametrize("share", [1.05, 1.3])
def test_driver_off_range_reaches_the_charge_up_to_the_threshold(share):
    # the smaller state's charge up to the threshold tops the larger state's between the slew
    # thresholds once share passes 2.75 / 2.45, at the slowest slew
    model = DriverOffModel({(0, "rise"): 2.6, (1, "rise"): 2.3, (0, "fall"): 2.5, (1, "fall"): 2.9},
                           {(1, "rise"): share})
    found = caps.driver_off(model, EBUFN, 1.8, BASE)["Z"]["rise"]
    last = BASE["slew_ns"][-1]
    upper = max(2.6 + 0.1 * last, share * (2.3 + 0.1 * last))
    assert found["range_ff"][1] == pytest.approx(upper)
    assert found["max_at"] == ({"slew_ns": last, "side": {"A": 1, "TE_B": 1}, "measure": "delay_ff"} if share > 1.2
                               else {"slew_ns": last, "side": {"A": 0, "TE_B": 1}, "measure": "total_ff"})
    # the written value and the lower end stay those between the slew thresholds
    assert found["total_ff"] == pytest.approx(2.6 + 0.1 * BASE["slew_ns"][conditions.NOMINAL_POSITION])
    assert found["range_ff"][0] == pytest.approx(2.3 + 0.1 * BASE["slew_ns"][0])


def test_enable_pin_drives_its_three_state_output():
    assert caps.output_of(EBUFN, "TE_B") == "Z"
    assert caps.pin_states(EBUFN, "A", "rise") == [{"TE_B": 0}]
    assert caps.pin_states(EBUFN, "TE_B", "fall")[1] == {"A": 0, "Z": 1}


# The caps step's values at tt from the march before it was batched and before the drain current took
# its log rule, on today's tables and input-pin window (written by tests/cases/caps_bilinear_case.py):
# the nominal parts, both ends of each range, the unseen points, the thresholds and the driver-off
# values of every pin of the six twins. With the linear current the march must keep each within
# 0.1 percent; a part under 1e-9 fF (the conducted part at a gate) within that.
BEFORE = json.loads((CASES / "caps_bilinear_tt_025C_1v80.json").read_text())


def assert_close(found, expected, where):
    assert found == pytest.approx(expected, rel=1e-3, abs=1e-9), where


@pytest.mark.parametrize("name", sorted(BEFORE["cells"]))
def test_linear_current_keeps_the_values_from_before(name, tt):
    case = BEFORE["cells"][name]
    cell = cells.load_cell(name)
    model = iam.CellModel(cell, iam.load_tables(caps.geometries(cell), tt.process, tt.temp, log_current=False))
    rows, expected = [], []
    for pin, edges in case["pins"].items():
        for edge, found in edges.items():
            row = {"pin": pin, "output": caps.output_of(cell, pin), "edge": edge, "vdd": case["vdd"]}
            rows.append(row | {key: found[key] for key in ("side", "slew_ns", "load_ff")})
            expected.append({part: found[part] for part in caps.PARTS if part != "gain"})
            for end, total in zip(("min_at", "max_at"), found["range_ff"]):
                rows.append(row | found[end])
                expected.append({"total_ff": total})
    for point in case["unseen"]:
        rows.append({"output": caps.output_of(cell, point["pin"])}
                    | {key: point[key] for key in ("pin", "edge", "side", "vdd", "slew_ns", "load_ff")})
        expected.append({part: point[part] for part in caps.PARTS if part != "gain"})
    for row, found, before in zip(rows, caps.march_rows(model, rows), expected):
        for part, value in before.items():
            assert_close(found[part], value, (row, part))

    thresholds = caps.thresholds(model, cell, case["vdd"])
    assert [(t["pin"], t["side"]) for t in thresholds] == [(t["pin"], t["side"]) for t in case["dc_threshold"]]
    for found, before in zip(thresholds, case["dc_threshold"]):
        assert_close(found["vm"], before["vm"], before)

    if case["outputs"]:
        slews = [entry["slew_ns"] for entry in next(iter(case["outputs"].values()))["rise"][0]["by_slew"]]
        outputs = caps.driver_off(model, cell, case["vdd"], {"slew_ns": slews})
        for output, edges in case["outputs"].items():
            for edge, states in edges.items():
                for found, before in zip(outputs[output][edge]["states"], states):
                    assert found["side"] == before["side"]
                    for part in caps.PARTS:
                        if part != "gain":
                            assert_close(found[part], before[part], (output, edge, before["side"], part))
                    for slow, slow_before in zip(found["by_slew"], before["by_slew"]):
                        assert_close(slow["total_ff"], slow_before["total_ff"], (output, edge, slow_before))


# what the march costs beside ngspice

def test_process_cpu_reads_user_and_system_time():
    ticks = os.sysconf("SC_CLK_TCK")
    stat = f"4242 (ngspice -p) S 1 2 3 4 5 6 7 8 9 10 {3 * ticks} {ticks} 0 0 20 0 1"
    assert caps.process_cpu(stat) == pytest.approx(4.0)
    assert caps.process_cpu(Path(f"/proc/{os.getpid()}/stat").read_text()) > 0


@pytest.mark.parametrize("stat", ["", "4242 (ngspice) S 1 2", "4242 (ngspice) S 1 2 3 4 5 6 7 8 9 10 x 3 0"])
def test_process_cpu_refuses_a_garbled_stat(stat):
    with pytest.raises(caps.CostError):
        caps.process_cpu(stat)


RC_DECK = """* timed session: one resistor and capacitor
r1 a b 1k
c1 b 0 1p
v1 a 0 dc 0 pulse(0 1 1n 1n 1n 5n 10n)
"""


def test_timed_session_prices_each_batch_of_commands(tmp_path):
    session = caps.TimedSession(RC_DECK, tmp_path)
    try:
        output, spent = session.run(["tran 10p 1u", "meas tran q integ i(v1) from=1n to=9n", 'echo "result q $&q"'])
        again, none = session.run(["echo nothing"])
    finally:
        session.close()
    assert "result q" in output and spent > 0
    assert "nothing" in again and none < spent


def test_timed_session_fails_on_a_fatal_line(tmp_path):
    # two sources in parallel give no operating point, and ngspice goes on to read the next command
    session = caps.TimedSession(RC_DECK + "v2 a 0 dc 1\n", tmp_path)
    with pytest.raises(ngspice.NgspiceError, match="singular matrix"):
        session.run(["op"])


def test_timed_session_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="not on the PATH"):
        caps.TimedSession(RC_DECK, tmp_path)


@pytest.mark.parametrize("zero", ["batched_s", "single_s", "ngspice_s"])
def test_cost_line_refuses_a_zero(zero):
    found = {"cell": "uf_test", "pin": "A", "corner": "tt_025C_1v80", "batch": 10, "transients": 6,
             "batched_s": 0.002, "single_s": 0.1, "ngspice_s": 0.04}
    assert "over batched march 20.0" in caps.cost_line(found)
    with pytest.raises(caps.CostError):
        caps.cost_line(found | {zero: 0.0})
