import json
import shutil
from pathlib import Path
from string import Template

import pytest

from conftest import require_tool
from pincap import kit, ngspice, paths
from pincap.built import library_path
from pincap.paths import PathError

CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "paths_inverter.lib"
CELLS = kit.ROOT / "cells"
ENABLE_REPORT = CASES / "paths_sta_enable_path.txt"


def row(error_pct, output="y", early_pct=0.0):
    return {"design": "d", "input": "a", "input_edge": "rise", "output": output, "output_edge": "fall",
            "error_pct": error_pct, "early_error_pct": early_pct, "early_disable_arc": None}


def both(delays: dict) -> dict:
    """The same delays in the max and the min analysis, none of them through a cell pin."""
    timed = {key: None if value is None else paths.TimedPath(value) for key, value in delays.items()}
    return {"max": timed, "min": dict(timed)}


def states(delays: dict) -> dict:
    return paths.side_states((key, value, {}, {}) for key, value in delays.items())


def enable_path():
    netlist = paths.read_mapped((kit.ROOT / "designs" / "enable_path.v").read_text())
    return netlist, paths.twins_of(netlist, CELLS)


# mapped netlist to SPICE

def test_mapped_pair_becomes_instances_by_hand():
    netlist = paths.read_mapped((CASES / "paths_mapped_pair.v").read_text())
    assert netlist.top == "paths_mapped_pair"
    assert (netlist.inputs, netlist.outputs) == (["a"], ["y", "z"])
    assert netlist.node("_0_") == netlist.node("mid") == "z"

    twins = paths.twins_of(netlist, CELLS)
    lines = paths.instance_lines(netlist, twins, paths.spice_nodes(netlist))
    assert lines == ["xfirst net_a 0 0 vpwr vpwr net_z uf_clkinv_4",
                     "xsecond net_z 0 0 vpwr vpwr net_y uf_clkinv_4"]

    found = paths.stimuli(netlist, twins)
    assert [(s.input, s.side, s.moves) for s in found] == [("a", {}, {"y": "rise", "z": "fall"})]
    assert paths.logic_paths(found) == {("a", "rise", "y", "rise"), ("a", "fall", "y", "fall"),
                                        ("a", "rise", "z", "fall"), ("a", "fall", "z", "rise")}


def test_bench_drives_ramp_and_loads(tt):
    netlist = paths.read_mapped((CASES / "paths_mapped_pair.v").read_text())
    twins = paths.twins_of(netlist, CELLS)
    thresholds = paths.read_library(LIBRARY).thresholds
    bench = paths.path_bench(netlist, twins, paths.stimuli(netlist, twins)[0], tt, thresholds)
    lines = bench.deck.splitlines()
    assert lines[0].startswith("* ")
    # 0.1 ns from 20 to 80 percent is a 0 to 100 percent ramp of 0.1 / 0.6 ns
    assert "vin net_a 0 pwl(0 0 1e-10 0 2.66666667e-10 1.8 " in bench.deck
    assert "cload0 net_y 0 5f" in lines and "cload1 net_z 0 5f" in lines
    assert any("targ v(net_z) val=0.9 fall=1" in line and "rise=1" in line for line in lines)


def test_shared_three_state_net_takes_the_enabled_driver():
    netlist = paths.read_mapped((kit.ROOT / "designs" / "shared_bus.v").read_text())
    twins = paths.twins_of(netlist, CELLS)
    for a, b, en in ((0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1)):
        levels = paths.evaluate(netlist, twins, {"a": a, "b": b, "en": en})
        assert levels[netlist.node("z")] == bool(b if en else a)
    # en moves z wherever a and b differ, through whichever driver it turns on
    moves = {(s.input, tuple(sorted(s.side.items()))): s.moves for s in paths.stimuli(netlist, twins)}
    assert moves[("en", (("a", 0), ("b", 1)))] == {"z": "rise"}
    assert moves[("en", (("a", 1), ("b", 0)))] == {"z": "fall"}
    assert ("en", (("a", 1), ("b", 1))) not in moves


def test_fighting_or_plain_drivers_on_one_net_fail():
    text = (kit.ROOT / "designs" / "shared_bus.v").read_text()
    both_on = paths.read_mapped(text.replace(".TE_B(en_n)", ".TE_B(en)"))
    twins = paths.twins_of(both_on, CELLS)
    with pytest.raises(PathError, match="fight"):
        paths.evaluate(both_on, twins, {"a": 0, "b": 1, "en": 0})
    assert paths.evaluate(both_on, twins, {"a": 1, "b": 1, "en": 0})[both_on.node("z")] is True
    assert paths.evaluate(both_on, twins, {"a": 0, "b": 1, "en": 1})[both_on.node("z")] is None
    plain = paths.read_mapped(text.replace(".A(en),\n    .Y(en_n)", ".A(en),\n    .Y(z)"))
    with pytest.raises(PathError, match="not all of them are three-state"):
        paths.evaluate(plain, paths.twins_of(plain, CELLS), {"a": 0, "b": 1, "en": 0})


def test_garbled_mapped_netlists_fail():
    text = (CASES / "paths_mapped_pair.v").read_text()
    for broken in (text.replace("    .Y(y)\n", "    .Y(y), .B(\n"),
                   text.replace("endmodule", ""),
                   text.replace("assign z = mid;", "assign z = {mid, a};"),
                   text.replace("wire mid;", "")):
        with pytest.raises(PathError):
            paths.read_mapped(broken)


def test_cell_outside_the_library_fails():
    netlist = paths.read_mapped((CASES / "paths_mapped_pair.v").read_text().replace(
        "uf_clkinv_4 second", "uf_buf_8 second"))
    with pytest.raises(PathError, match="does not hold"):
        paths.check_mapped(netlist, paths.read_library(LIBRARY))


# OpenSTA report

def test_captured_report_parses():
    found = paths.parse_sta_report(ENABLE_REPORT.read_text())
    assert sorted(found) == ["max", "min"] and len(found["max"]) == len(found["min"]) == 8
    late, early = found["max"][("a", "rise", "y", "fall")], found["min"][("a", "rise", "y", "fall")]
    assert late.delay_ns == pytest.approx(0.23990, abs=1e-9)
    assert early.delay_ns == pytest.approx(0.19377, abs=1e-9)
    assert late.points == (("driver", "A", "uf_ebufn_2", "rise"), ("driver", "Z", "uf_ebufn_2", "rise"),
                           ("receiver", "A", "uf_clkinv_4", "rise"), ("receiver", "Y", "uf_clkinv_4", "fall"))
    assert found["min"][("te_b", "rise", "y", "rise")].delay_ns == pytest.approx(-0.00918, abs=1e-9)
    assert found["max"][("a", "rise", "y", "rise")] is None and found["min"][("a", "rise", "y", "rise")] is None
    assert sum(path is not None for path in found["min"].values()) == 6


def test_garbled_reports_fail():
    text = ENABLE_REPORT.read_text()
    for broken in ((CASES / "paths_sta_garbled.txt").read_text(),
                   text.replace("0.23990   data arrival time", "0.23991   data arrival time"),
                   text.replace("0.23990 v y (out)", "0.23990 ^ y (out)"),
                   text.replace("capacitance 1fF", "capacitance 1pF"),
                   text.replace("pincap_end", ""),
                   text.replace("No paths found.", "Warning 101: sta.tcl line 1, object 'q' not found.", 1)):
        with pytest.raises(PathError):
            paths.parse_sta_report(broken)


def test_missing_or_garbled_min_section_fails():
    text = ENABLE_REPORT.read_text()
    max_part, min_part = text.split("pincap_analysis min\n")
    first_min = min_part.index("pincap_path a rise y fall")
    for broken, reason in (
            (max_part + "pincap_checks\npincap_end\n", "no min section"),
            (max_part + "pincap_end\n", "design-rule checks"),
            (text.replace("pincap_checks\n", "pincap_checks\nmax slew\n\nrejoin/Y   1.50   4.21   -2.71 (VIOLATED)\n"),
             "design rules.*rejoin/Y"),
            (text.replace("pincap_checks\n", "").replace("pincap_end\n", "pincap_end\npincap_checks\n"), "out of order"),
            # a report captured before the early analysis
            ((CASES / "paths_sta_report.txt").read_text(), "before any analysis marker"),
            (max_part + "pincap_analysis min\n" + min_part.replace("Path Type: min", "Path Type: max", 1), "path type"),
            (max_part + "pincap_analysis min\n" + min_part.replace("0.19377   data arrival time\n", "", 1),
             "one arrival time"),
            (max_part + "pincap_analysis min\n" + min_part[first_min:], "different queries"),
            (max_part + "pincap_analysis min\n" + min_part.replace("pincap_path a fall y rise", "pincap_path a rise y fall"),
             "twice"),
            (max_part + "pincap_analysis min\npincap_analysis min\n" + min_part, "analysis marker"),
            (max_part + "pincap_analysis early\n" + min_part, "analysis marker")):
        with pytest.raises(PathError, match=reason):
            paths.parse_sta_report(broken)


def test_tool_warning_fails(tmp_path):
    with pytest.raises(PathError, match="Warning"):
        paths.run_tool(["sh", "-c", "echo 'Warning: wire n1 is used but has no driver.'"], {}, tmp_path, "tool.log")
    with pytest.raises(PathError, match="not on the PATH"):
        paths.run_tool(["nokit-tool"], {}, tmp_path, "tool.log")


def test_sta_delay_is_the_table_value(tmp_path):
    require_tool("yosys")
    require_tool("sta")
    library = paths.read_library(LIBRARY)
    mapped = tmp_path / "mapped.v"
    netlist = paths.map_design(CASES / "paths_one_inverter.v", library, mapped, tmp_path)
    assert [(i.name, i.cell, i.pins) for i in netlist.instances] == [("only", "uf_clkinv_4", {"A": "a", "Y": "y"})]

    # 0.1 ns and 5 fF are index points, so the path is one table entry (in pF there it would be off the table)
    found = paths.run_sta(library, mapped, netlist, tmp_path, slew_ns=0.1, load_ff=5.0)
    for analysis in paths.ANALYSES:
        assert found[analysis][("a", "rise", "y", "fall")].delay_ns == pytest.approx(0.0284, abs=1e-9)
        assert found[analysis][("a", "fall", "y", "rise")].delay_ns == pytest.approx(0.0345, abs=1e-9)
        assert found[analysis][("a", "rise", "y", "rise")] is None and found[analysis][("a", "fall", "y", "fall")] is None


# what the capacitance ranges add

RANGES = ("      rise_capacitance_range (0.0047, 0.0095);\n"
          "      fall_capacitance_range (0.0045, 0.009);\n")


def ranged_library(tmp_path):
    text = LIBRARY.read_text().replace("      related_power_pin : \"VPWR\";\n      related_ground_pin : \"VGND\";\n"
                                       "      max_transition : 1.5;\n    }\n    pin (\"Y\")",
                                       RANGES + "      related_power_pin : \"VPWR\";\n      related_ground_pin : \"VGND\";\n"
                                       "      max_transition : 1.5;\n    }\n    pin (\"Y\")")
    assert text.count("capacitance_range") == 2
    path = tmp_path / "ranged.lib"
    path.write_text(text)
    return paths.read_library(path)


def test_ranges_taken_out_of_a_copy(tmp_path):
    library = ranged_library(tmp_path)
    bare, count = paths.without_ranges(library, tmp_path / "bare")
    assert count == 2 and "capacitance_range" not in bare.path.read_text()
    assert bare.path.read_text() == LIBRARY.read_text()
    assert library.path.read_text().count("capacitance_range") == 2


def test_range_share_by_hand(tmp_path):
    require_tool("yosys")
    require_tool("sta")
    library = ranged_library(tmp_path)
    bare, _ = paths.without_ranges(library, tmp_path / "bare")
    mapped = tmp_path / "mapped.v"
    netlist = paths.map_design(CASES / "paths_mapped_pair.v", library, mapped, tmp_path)
    ranged = paths.run_sta(library, mapped, netlist, tmp_path / "ranged")
    plain = paths.run_sta(bare, mapped, netlist, tmp_path / "plain")

    # mid carries the 5 fF of port z and the second inverter's A: the fall capacitance (4.5 fF)
    # or the top of the fall range (9 fF) on a falling mid, the rise values (4.7, 9.5 fF) on a rising one
    def cell_fall(load_ff):
        return 0.0284 + (load_ff - 5) / 15 * (0.0563 - 0.0284)

    def cell_rise(load_ff):
        return 0.0345 + (load_ff - 5) / 15 * (0.0702 - 0.0345)

    assert plain["max"][("a", "rise", "z", "fall")].delay_ns == pytest.approx(cell_fall(9.5), abs=1e-5)
    assert ranged["max"][("a", "rise", "z", "fall")].delay_ns == pytest.approx(cell_fall(14.0), abs=1e-5)
    assert plain["max"][("a", "fall", "z", "rise")].delay_ns == pytest.approx(cell_rise(9.7), abs=1e-5)
    assert ranged["max"][("a", "fall", "z", "rise")].delay_ns == pytest.approx(cell_rise(14.5), abs=1e-5)

    # the min analysis takes the lower end of each range, here the written rise and fall values
    assert ranged["min"][("a", "rise", "z", "fall")].delay_ns == pytest.approx(cell_fall(9.5), abs=1e-5)
    assert ranged["min"][("a", "fall", "z", "rise")].delay_ns == pytest.approx(cell_rise(9.7), abs=1e-5)

    rows = paths.path_rows("pair", ranged, states({("a", "rise", "z", "fall"): 0.04, ("a", "fall", "z", "rise"): 0.05,
                                                   ("a", "rise", "y", "rise"): 0.08, ("a", "fall", "y", "fall"): 0.08}),
                           paths.twins_of(netlist, CELLS), plain["max"])
    share = {(r["input_edge"], r["output"]): r["range_share_pct"] for r in rows}
    assert share[("rise", "z")] == pytest.approx(100 * (cell_fall(14.0) - cell_fall(9.5)) / 0.04, abs=0.03)
    assert share[("fall", "z")] == pytest.approx(100 * (cell_rise(14.5) - cell_rise(9.7)) / 0.05, abs=0.03)


def test_range_share_needs_the_same_paths():
    sta = both({("a", "rise", "y", "fall"): 0.03, ("a", "fall", "y", "rise"): 0.04})
    measured = states({key: 0.03 for key in sta["max"]})
    bare = both({("a", "rise", "y", "fall"): 0.03, ("a", "fall", "y", "rise"): None})["max"]
    with pytest.raises(PathError, match="ranges are taken out"):
        paths.path_rows("d", sta, measured, {}, bare)


# the gate

def test_bound_just_inside_and_just_past():
    assert paths.judge([row(9.99), row(-3.0, "z")])[0]
    assert paths.judge([row(-9.99), row(3.0, "z")])[0]
    assert not paths.judge([row(10.01), row(-3.0, "z")])[0]
    assert not paths.judge([row(-10.01), row(3.0, "z")])[0]
    assert not paths.judge([])[0]


def test_worst_path_either_order_and_sign():
    for rows in ([row(4.0), row(-7.0, "z")], [row(-7.0, "z"), row(4.0)]):
        assert paths.worst_path(rows)["error_pct"] == -7.0
    for rows in ([row(7.0), row(-4.0, "z")], [row(-4.0, "z"), row(7.0)]):
        assert paths.worst_path(rows)["error_pct"] == 7.0


def test_error_sign_and_bad_numbers():
    assert paths.path_error_pct(0.11, 0.10) == pytest.approx(10.0)
    assert paths.path_error_pct(0.09, 0.10) == pytest.approx(-10.0)
    for sta_ns, ngspice_ns in ((None, 0.1), (float("nan"), 0.1), (0.1, 0.0), (0.1, float("inf"))):
        with pytest.raises(PathError):
            paths.path_error_pct(sta_ns, ngspice_ns)


def test_paths_must_agree_between_sta_and_logic():
    delays = {("a", "rise", "y", "fall"): 0.1, ("a", "fall", "y", "rise"): 0.1, ("a", "rise", "y", "rise"): None}
    measured = states({("a", "rise", "y", "fall"): 0.1, ("a", "fall", "y", "rise"): 0.1})
    assert len(paths.path_rows("d", both(delays), measured, {})) == 2
    with pytest.raises(PathError, match="no input state moves"):
        paths.path_rows("d", both(delays | {("a", "rise", "y", "rise"): 0.1}), measured, {})
    with pytest.raises(PathError, match="misses"):
        paths.path_rows("d", both(delays | {("a", "rise", "y", "fall"): None}), measured, {})
    uneven = both(delays)
    uneven["min"][("a", "rise", "y", "fall")] = None
    with pytest.raises(PathError, match="max and min"):
        paths.path_rows("d", uneven, measured, {})


def test_missing_library_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")
    gate = paths.timed_paths_gate("tt_025C_1v80")
    assert gate["name"] == "timed_paths" and not gate["passed"]
    assert "no library" in gate["problems"][0]
    assert paths.main_paths(["tt_025C_1v80"]) == 1


def test_garbled_library_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text(LIBRARY.read_text().replace("slew_upper_threshold_pct_rise : 80;", ""))
    with pytest.raises(PathError, match="slew_upper_threshold_pct_rise"):
        paths.read_library(broken)
    broken.write_text(LIBRARY.read_text()[:2000])
    with pytest.raises(PathError):
        paths.read_library(broken)


def gate_folders(tmp_path, monkeypatch, design: str) -> Path:
    """A build holding only the test library at tt, and a designs folder holding only design."""
    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")
    (tmp_path / "build" / "lib").mkdir(parents=True)
    shutil.copy(LIBRARY, library_path("tt_025C_1v80"))
    designs = tmp_path / "designs"
    designs.mkdir()
    shutil.copy(CASES / design, designs)
    return designs


def test_design_the_library_cannot_hold_is_skipped(tmp_path, monkeypatch):
    designs = gate_folders(tmp_path, monkeypatch, "paths_needs_nor3.v")
    gate = paths.timed_paths_gate("tt_025C_1v80", designs)
    assert gate["skipped"] == ["paths_needs_nor3: the library holds no uf_nor3_1"]
    assert not gate["passed"] and gate["figure"].startswith("no timed paths")


# ngspice against a plain deck

def test_one_inverter_against_plain_deck(tmp_path, tt):
    netlist = paths.read_mapped((CASES / "paths_one_inverter.v").read_text())
    twins = paths.twins_of(netlist, CELLS)
    (stimulus,) = paths.stimuli(netlist, twins)
    bench = paths.path_bench(netlist, twins, stimulus, tt, paths.read_library(LIBRARY).thresholds)

    plain = Template((CASES / "paths_one_inverter_by_hand.sp").read_text()).substitute(
        models=kit.models_text("tt"), netlist=CELLS / "uf_clkinv_4.spice")
    jobs = [(bench.deck, tmp_path / "bench"), (plain, tmp_path / "plain")]
    bench_output, plain_output = ngspice.run_all(paths._simulate, jobs, 2)

    delays = paths.read_bench(bench, bench_output)["y"]
    hand = {}
    for line in plain_output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "hand":
            hand[words[1]] = float(words[2]) * 1e9
    assert set(hand) == {"out_fall", "out_rise"}
    assert abs(hand["out_fall"] - hand["out_rise"]) > 0.05 * hand["out_fall"]
    assert delays["rise"] == pytest.approx(hand["out_fall"], rel=0.01)
    assert delays["fall"] == pytest.approx(hand["out_rise"], rel=0.01)


def test_unsettled_output_fails(tt):
    netlist = paths.read_mapped((CASES / "paths_one_inverter.v").read_text())
    twins = paths.twins_of(netlist, CELLS)
    bench = paths.path_bench(netlist, twins, paths.stimuli(netlist, twins)[0], tt,
                             paths.read_library(LIBRARY).thresholds)
    values = {"rise0": 4.0e-11, "fall0": 5.0e-11, "start0": 1.8, "middle0": 0.0, "end0": 1.8}
    assert paths.read_bench(bench, "".join(f"result {k} {v}\n" for k, v in values.items()))["y"]["fall"] == 0.05
    values["middle0"] = 0.9
    with pytest.raises(PathError, match="never settled"):
        paths.read_bench(bench, "".join(f"result {k} {v}\n" for k, v in values.items()))


def test_design_that_cannot_map_fails(tmp_path, monkeypatch):
    require_tool("yosys")
    designs = gate_folders(tmp_path, monkeypatch, "paths_one_inverter.v")
    text = (designs / "paths_one_inverter.v").read_text()
    (designs / "paths_one_inverter.v").write_text(text.replace(".A(a)", ".B(a)"))
    gate = paths.timed_paths_gate("tt_025C_1v80", designs)
    assert not gate["passed"] and "yosys failed" in gate["problems"][0]
    report = tmp_path / "build" / "paths" / "tt_025C_1v80" / "paths_one_inverter.json"
    assert "yosys failed" in report.read_text()


# mapping onto the twins

SAMPLE = kit.ROOT / "lib" / "pincap_tt_025C_1v80.lib"


def test_yosys_maps_logic_onto_the_twins(tmp_path):
    require_tool("yosys")
    library = paths.read_library(SAMPLE)
    netlist = paths.map_design(kit.ROOT / "designs" / "mapped_logic.v", library, tmp_path / "mapped.v", tmp_path)
    assert sorted(i.cell for i in netlist.instances) == ["uf_a21oi_1", "uf_buf_8", "uf_clkinv_4", "uf_nor3_1"]
    (stack,) = [i for i in netlist.instances if i.cell == "uf_nor3_1"]
    assert netlist.node(stack.pins["C"]) == paths.CONSTANT_LOW

    # the mapped netlist does what the source says for every input
    twins = paths.twins_of(netlist, CELLS)
    for bits in range(16):
        a, b, c, d = ((bits >> k) & 1 for k in range(4))
        levels = paths.evaluate(netlist, twins, {"a": a, "b": b, "c": c, "d": d})
        p = not ((a and b) or c)
        q = not (p or d)
        assert (levels[netlist.node("p")], levels[netlist.node("q")], levels[netlist.node("y")]) == (p, q, not q)


def test_yosys_maps_a_select_onto_mux2i(tmp_path):
    require_tool("yosys")
    library = paths.read_library(SAMPLE)
    netlist = paths.map_design(kit.ROOT / "designs" / "select_paths.v", library, tmp_path / "mapped.v", tmp_path)
    assert sorted(i.cell for i in netlist.instances) == ["uf_mux2i_1", "uf_nor3_1"]
    twins = paths.twins_of(netlist, CELLS)
    for bits in range(16):
        a, b, s, d = ((bits >> k) & 1 for k in range(4))
        levels = paths.evaluate(netlist, twins, {"a": a, "b": b, "s": s, "d": d})
        y = not (b if s else a)
        assert (levels[netlist.node("y")], levels[netlist.node("q")]) == (y, not (y or d))


def test_logic_that_no_cell_can_take_fails(tmp_path):
    require_tool("yosys")
    design = tmp_path / "needs_a_gate.v"
    design.write_text("module needs_a_gate (a, b, y);\n  input a, b;\n  output y;\n  assign y = ~(a | b);\nendmodule\n")
    with pytest.raises(PathError, match="no cell for the"):
        paths.map_design(design, paths.read_library(LIBRARY), tmp_path / "mapped.v", tmp_path)


# three-state enables and the early analysis

def test_enabling_edge_starts_from_a_held_net():
    netlist, twins = enable_path()
    found = [s for s in paths.stimuli(netlist, twins) if s.input == "te_b"]
    assert [(s.side, s.edge, s.held, s.moves) for s in found] == [({"a": 0}, "fall", {"z": 1}, {"y": "rise"}),
                                                                  ({"a": 1}, "fall", {"z": 0}, {"y": "fall"})]
    assert paths.logic_paths(found) == {("te_b", "fall", "y", "rise"), ("te_b", "fall", "y", "fall")}
    assert paths.evaluate(netlist, twins, {"a": 0, "te_b": 1})[netlist.node("y")] is None
    assert paths.evaluate(netlist, twins, {"a": 0, "te_b": 1}, {"z": True})[netlist.node("y")] is False
    with pytest.raises(PathError, match="held while a driver is on"):
        paths.evaluate(netlist, twins, {"a": 0, "te_b": 0}, {"z": True})


def test_bench_holds_the_net_until_the_edge(tt):
    netlist, twins = enable_path()
    (stimulus,) = [s for s in paths.stimuli(netlist, twins) if s.held == {"z": 1}]
    bench = paths.path_bench(netlist, twins, stimulus, tt, paths.read_library(LIBRARY).thresholds)
    lines = bench.deck.splitlines()

    # te_b falls once, from 0.1 ns, and the switch on z opens as the ramp starts
    assert "vin net_te_b 0 pwl(0 1.8 1e-10 1.8 2.66666667e-10 0)" in lines
    assert "shold0 net_z hold0 gate0 0 hold_switch" in lines
    assert "vhold0 hold0 0 1.8" in lines
    assert "vgate0 gate0 0 pwl(0 1 1e-10 1 1.01e-10 0)" in lines
    assert ".model hold_switch sw vt=0.5 vh=0.2 ron=1 roff=1e15" in lines
    assert [line for line in lines if line.startswith("meas tran fall0")] == [
        "meas tran fall0 trig v(net_te_b) val=0.9 fall=1 targ v(net_y) val=0.9 rise=1"]
    assert not any(line.startswith("meas tran rise") for line in lines)
    assert bench.keys == ["fall0", "start0", "end0"]
    assert paths.read_bench(bench, "result fall0 1.5e-10\nresult start0 0.0\nresult end0 1.8\n") == {"y": {"fall": 0.15}}
    with pytest.raises(PathError, match="never settled"):
        paths.read_bench(bench, "result fall0 1.5e-10\nresult start0 0.9\nresult end0 1.8\n")


def test_disable_only_path_is_listed_with_its_reason():
    netlist, twins = enable_path()
    sta = paths.parse_sta_report(ENABLE_REPORT.read_text())
    measured = states({key: 0.2 for key in paths.logic_paths(paths.stimuli(netlist, twins))})
    listed = paths.disable_only(sta, measured, twins)
    assert listed == {("te_b", "rise", "y", "rise"): "driver TE_B rise to Z",
                      ("te_b", "rise", "y", "fall"): "driver TE_B rise to Z"}
    rows = paths.listed_rows("enable_path", sta, listed)
    assert [r["sta_min_ns"] for r in rows] == [0.05493, -0.00918]
    assert all("three_state_disable" in r["reason"] for r in rows)

    rows = paths.path_rows("enable_path", sta, measured, twins)
    assert len(rows) == 4 and not any(r["late_disable_arc"] or r["early_disable_arc"] for r in rows)

    # a plain path with no ngspice partner still fails
    del measured[("a", "rise", "y", "fall")]
    with pytest.raises(PathError, match="no input state moves"):
        paths.path_rows("enable_path", sta, measured, twins)


def test_disable_arc_path_with_an_ngspice_partner_is_gated():
    # a path that ngspice times is gated whichever arc OpenSTA takes (a hand-over whose late path
    # runs through the disable arc of the driver that turns off, design review T3)
    netlist, twins = enable_path()
    sta = paths.parse_sta_report(ENABLE_REPORT.read_text())
    keys = paths.logic_paths(paths.stimuli(netlist, twins))
    measured = states({key: 0.2 for key in keys} | {("te_b", "rise", "y", "rise"): 0.2, ("te_b", "rise", "y", "fall"): 0.2})
    assert paths.disable_only(sta, measured, twins) == {}
    rows = {(r["input"], r["input_edge"], r["output_edge"]): r for r in paths.path_rows("enable_path", sta, measured, twins)}
    assert len(rows) == 6
    for edge in ("rise", "fall"):
        assert rows[("te_b", "rise", edge)]["late_disable_arc"] == "driver TE_B rise to Z"
        assert not rows[("te_b", "rise", edge)]["ok"]


def test_slowest_and_fastest_side_states():
    key = ("a", "rise", "y", "fall")
    slow = (key, 0.30, {"b": 1}, {"z": 0})
    fast = (key, 0.20, {"b": 0}, {})
    for order in ([slow, fast], [fast, slow]):
        found = paths.side_states(order)[key]
        assert (found["slowest"].ns, found["slowest"].side, found["slowest"].held) == (0.30, {"b": 1}, {"z": 0})
        assert (found["fastest"].ns, found["fastest"].side, found["fastest"].held) == (0.20, {"b": 0}, {})


def test_early_error_takes_min_against_fastest():
    key = ("a", "rise", "y", "fall")
    sta = {"max": {key: paths.TimedPath(0.33)}, "min": {key: paths.TimedPath(0.18)}}
    measured = paths.side_states([(key, 0.30, {"b": 1}, {}), (key, 0.20, {"b": 0}, {})])
    (found,) = paths.path_rows("d", sta, measured, {})
    assert found["error_pct"] == pytest.approx(10.0) and found["side"] == {"b": 1}
    assert found["early_error_pct"] == pytest.approx(-10.0) and found["fastest_side"] == {"b": 0}


def test_early_worst_either_order_and_sign():
    for rows in ([row(1.0, early_pct=4.0), row(1.0, "z", -7.0)], [row(1.0, "z", -7.0), row(1.0, early_pct=4.0)]):
        assert paths.worst_path(rows, "early_error_pct")["early_error_pct"] == -7.0
    for rows in ([row(1.0, early_pct=7.0), row(1.0, "z", -4.0)], [row(1.0, "z", -4.0), row(1.0, early_pct=7.0)]):
        assert paths.worst_path(rows, "early_error_pct")["early_error_pct"] == 7.0
    assert "not gated" in paths.early_figure([row(1.0, early_pct=7.0)])


# setups

def test_setup_lines_later_wins_and_case_holds():
    text = ("# fast edges\n"
            "set_input_transition 0.4 [all_inputs]\n"
            "set_input_transition 0.05 [get_ports a]\n"
            "set_load 100 [get_ports {y z}]\n"
            "set_load 1 [get_ports z]\n"
            "set_case_analysis 1 [get_ports s]\n"
            "set_input_transition 0 [get_ports s]\n")
    setup = paths.read_setup(text, "fast", ["a", "b", "s"], ["y", "z"])
    assert setup.slews == {"a": 0.05, "b": 0.4, "s": 0.0}
    assert setup.loads == {"y": 100.0, "z": 1.0}
    assert setup.case == {"s": 1}


@pytest.mark.parametrize("line, match", [
    ("set_input_transition 0.1 [get_ports y]", "not inputs"),
    ("set_load 5 [get_ports a]", "not outputs"),
    ("set_case_analysis 2 [get_ports a]", "not 0 or 1"),
    ("set_load -1 [all_outputs]", "out of range"),
    ("set_load x [all_outputs]", "not a number"),
    ("set_input_transition 0.1 [get_pins u1/A]", "cannot read"),
    ("set_input_transition -rise 0.1 [all_inputs]", "cannot read"),
    ("set_input_transition 0 [get_ports a]", "transition of 0"),
    ("set_case_analysis 0 [all_inputs]", "every input"),
])
def test_garbled_or_unsupported_setup_fails(line, match):
    with pytest.raises(PathError, match=match):
        paths.read_setup(line + "\n", "bad", ["a", "b"], ["y"])


def test_setups_come_from_the_design_sdc_files(tmp_path):
    netlist = paths.read_mapped((CASES / "paths_mapped_pair.v").read_text())
    design = tmp_path / "paths_mapped_pair.v"
    shutil.copy(CASES / "paths_mapped_pair.v", design)
    (default,) = paths.design_setups(design, netlist)
    assert (default.name, default.sdc, default.slews, default.loads) == (
        "default", None, {"a": paths.INPUT_SLEW_NS}, {"y": paths.OUTPUT_LOAD_FF, "z": paths.OUTPUT_LOAD_FF})

    (tmp_path / "paths_mapped_pair.slow.sdc").write_text("set_input_transition 0.8 [all_inputs]\n")
    (tmp_path / "paths_mapped_pair.heavy.sdc").write_text("set_load 500 [all_outputs]\n")
    found = {setup.name: setup for setup in paths.design_setups(design, netlist)}
    assert sorted(found) == ["heavy", "slow"]
    assert found["slow"].slews == {"a": 0.8} and found["heavy"].loads == {"y": 500.0, "z": 500.0}

    (tmp_path / "paths_mapped_pair.not-a-word.sdc").write_text("")
    with pytest.raises(PathError, match="plain word"):
        paths.design_setups(design, netlist)


def test_held_by_names_case_ties_or_none():
    chain = paths.read_mapped((kit.ROOT / "designs" / "chain_tied.v").read_text())
    pair = paths.read_mapped((CASES / "paths_mapped_pair.v").read_text())
    plain = paths.read_setup("", "default", pair.inputs, pair.outputs)
    held = paths.read_setup("set_case_analysis 0 [get_ports a]\n", "held", ["a", "b"], pair.outputs)
    assert paths.held_by(chain, paths.read_setup("", "default", chain.inputs, chain.outputs)) == "ties"
    assert paths.held_by(pair, plain) == "none"
    assert paths.held_by(pair, held) == "case analysis"


@pytest.mark.parametrize("free", [(0.4, 0.8), (0.8, 0.4)])
def test_moving_held_takes_the_largest_free_transition(tmp_path, free):
    sdc = tmp_path / "d.case.sdc"
    sdc.write_text("set_input_transition 0 [get_ports s]\n")
    setup = paths.Setup("case", sdc, {"a": free[0], "b": free[1], "s": 0.0}, {"y": 1.0}, {"s": 0})
    moving = paths.moving_held(setup, tmp_path / "moving")
    assert moving.slews["s"] == 0.8 and moving.case == {"s": 0}
    assert moving.sdc.read_text().splitlines()[-1] == "set_input_transition 0.8 [get_ports {s}]"


def test_port_values_by_name_and_bad_ones():
    assert paths._port_value({"a": 0.4}, "a", "input slew") == 0.4
    assert paths._port_value(5.0, "y", "load") == 5.0
    with pytest.raises(PathError, match="no load for z"):
        paths._port_value({"y": 1.0}, "z", "load")
    with pytest.raises(PathError, match="input slew of a"):
        paths._port_value(0.0, "a", "input slew")


# case analysis and side states

def test_case_analysis_fixes_inputs_and_drops_unrelated_sides():
    netlist = paths.read_mapped((kit.ROOT / "designs" / "chain_case.v").read_text())
    twins = paths.twins_of(netlist, CELLS)
    found = paths.stimuli(netlist, twins, {"hold_low": 0, "hold_high": 1})
    assert {s.input for s in found} == {"a0", "a1", "s"}
    for stimulus in found:
        assert stimulus.side["hold_low"] == 0 and stimulus.side["hold_high"] == 1
    # a0 shares y0's cone with spare only, so a1 and s rest low and spare takes both levels
    a0 = [s for s in found if s.input == "a0"]
    assert sorted(s.side["spare"] for s in a0) == [0, 1]
    assert all(s.side["a1"] == 0 and s.side["s"] == 0 for s in a0)
    assert all(s.moves == {"y0": "rise"} for s in a0)

    with pytest.raises(PathError, match="not inputs"):
        paths.stimuli(netlist, twins, {"nokit": 0})


def test_reconverging_select_switches_two_inputs_at_once():
    netlist = paths.read_mapped((kit.ROOT / "designs" / "select_tied.v").read_text())
    twins = paths.twins_of(netlist, CELLS)
    found = {s.input: s for s in paths.stimuli(netlist, twins)}
    assert found["r"].together == {"y3": ["rejoin (A0, S)"]}
    assert found["d0"].together == {} and found["s"].together == {}


def test_path_of_two_inputs_at_once_is_listed_not_gated():
    key = ("r", "rise", "y3", "rise")
    single = ("d", "rise", "y", "fall")
    sta = both({key: 0.12, single: 0.20})
    together = {key: {"ns": 0.10, "side": {}, "held": {}, "instances": ["rejoin (A0, S)"]}}
    rows = paths.path_rows("d", sta, states({single: 0.19}), {}, together=together)
    assert [(r["input"], r["output"]) for r in rows] == [("d", "y")]
    (listed,) = paths.together_rows("d", sta, together)
    assert listed["error_pct"] == pytest.approx(20.0) and "rejoin (A0, S)" in listed["reason"]

    with pytest.raises(PathError, match="does not time"):
        paths.path_rows("d", both({single: 0.20, key: None}), states({single: 0.19}), {}, together=together)


def test_stages_read_from_the_report_by_hand():
    report = paths.parse_sta_report(ENABLE_REPORT.read_text())
    stages = paths.path_stages(report["max"][("a", "rise", "y", "fall")])
    assert [(s["instance"], s["pin"], s["output"], s["edge"]) for s in stages] == [
        ("driver", "A", "Z", "rise"), ("receiver", "A", "Y", "fall")]
    assert [(s["slew_ns"], s["load_ff"], s["delay_ns"]) for s in stages] == [
        (0.1, 12.83356, 0.19371), (0.15763, 5.0, 0.04619)]

    timed = report["max"][("a", "rise", "y", "fall")]
    garbled = paths.TimedPath(timed.delay_ns, timed.points, (timed.figures[0], timed.figures[1][:3]) + timed.figures[2:])
    with pytest.raises(PathError, match="cannot read"):
        paths.path_stages(garbled)


def test_stage_arc_follows_the_side_levels():
    twins = {name: paths.load_cell(name, CELLS) for name in ("uf_a21oi_1", "uf_ebufn_2")}
    stage = {"instance": "u", "pin": "B1", "output": "Y", "input_edge": "rise"}
    assert paths.stage_arc(twins["uf_a21oi_1"], stage, {"A1": 0, "A2": 1}).when == "!A1&A2"
    assert paths.stage_arc(twins["uf_a21oi_1"], stage, {"A1": 1, "A2": 0}).when == "A1&!A2"
    with pytest.raises(PathError, match="0 arcs"):
        paths.stage_arc(twins["uf_a21oi_1"], stage, {"A1": 1, "A2": 1})

    enable = {"instance": "u", "pin": "TE_B", "output": "Z", "input_edge": "fall"}
    assert paths.stage_arc(twins["uf_ebufn_2"], enable, {"A": 1}).timing_type == "three_state_enable"
    assert paths.stage_arc(twins["uf_ebufn_2"], enable | {"input_edge": "rise"}, {"A": 1}) is None


def test_stage_run_alone_meets_the_table_at_a_grid_point(tmp_path, tt):
    # a second simulation: the stage run at a grid point of uf_clkinv_4's index gives the table's own entry
    from pincap import timing
    from pincap.built import timing_path
    import json

    data = json.loads(timing_path("uf_clkinv_4", tt.name).read_text())
    (arc_data,) = data["arcs"]
    slew, load = arc_data["slew_ns"][3], arc_data["load_ff"][2]
    twin = paths.load_cell("uf_clkinv_4", CELLS)
    (arc,), _ = timing.cell_arcs(twin)
    sessions = timing.Sessions(twin, tt, timing.header_of(), CELLS / "uf_clkinv_4.spice", tmp_path, 1)
    found = sessions.measure({arc: arc}, {arc: [(slew, load)]})[arc][(slew, load)]
    for table in ("cell_rise", "cell_fall"):
        assert found[table] == pytest.approx(arc_data[table][3][2], rel=0.01)


@pytest.mark.parametrize("order", [(1, -3), (-3, 1)])
def test_share_figure_takes_the_largest_magnitude(order):
    rows = [row(5.0) | {"input": name, "range_share_pct": 0.0, "tables_share_pct": share, "written_share_pct": 5.0 - share}
            for name, share in zip(("a", "b"), order)]
    figure = paths.share_figure(rows)
    assert "tables between points -3.00 points (d b rise to y fall)" in figure or \
        "tables between points -3.00 points (d a rise to y fall)" in figure
    worst = next(r for r in rows if r["tables_share_pct"] == -3)
    assert f"({paths.path_name(worst)})" in figure.split("; ")[1]
    assert "written values +8.00 points" in figure and "held ports" not in figure
    assert paths.share_figure([]) == "none"


# how long a bench waits after an edge

def _ending(delay_ns, slew_ns):
    return paths.TimedPath(delay_ns, (("u1", "A", "uf_clkinv_4", "rise"), ("u1", "Y", "uf_clkinv_4", "fall")),
                           ((0.1, 0.0, 0.0), (5.0, slew_ns, delay_ns, delay_ns)))


def test_settle_time_takes_the_latest_end_from_the_input_in_both_orders():
    # 0.4 + 3 * 0.5 = 1.9 ns against 1.2 + 3 * 0.1 = 1.5 ns: the slow edge wins, not the late one
    slow, late = _ending(0.4, 0.5), _ending(1.2, 0.1)
    for first, second in ((slow, late), (late, slow)):
        found = {("a", "rise", "y", "fall"): first, ("a", "fall", "y", "rise"): second,
                 ("b", "rise", "y", "fall"): _ending(9.0, 9.0), ("a", "rise", "y", "rise"): None}
        assert paths.settle_time(found, "a") == pytest.approx(0.4 + paths.SETTLE_SLEWS * 0.5)
    assert paths.settle_time({("a", "rise", "y", "fall"): _ending(0.01, 0.02)}, "a") == paths.SETTLE_LEAST_NS
    with pytest.raises(PathError, match="no path from c"):
        paths.settle_time({("a", "rise", "y", "fall"): slow}, "c")
    garbled = paths.TimedPath(0.4, slow.points, (slow.figures[0], slow.figures[1][:3]))
    with pytest.raises(PathError, match="slew at the end"):
        paths.settle_time({("a", "rise", "y", "fall"): garbled}, "a")


def _stop_ns(deck):
    line = next(line for line in deck.splitlines() if line.startswith("tran "))
    return float(line.split()[2]) * 1e9


def test_unsettled_bench_runs_again_with_a_longer_wait(tmp_path, monkeypatch, tt):
    netlist = paths.read_mapped((CASES / "paths_one_inverter.v").read_text())
    twins = paths.twins_of(netlist, CELLS)
    late = {("a", "rise", "y", "fall"): _ending(0.05, 0.02), ("a", "fall", "y", "rise"): _ending(0.06, 0.03)}
    # each edge is its own run: a rise of a from 0 V with y from 1.8 V, then a fall the other way
    stops, unsettled = [], {"rise0": 4e-11, "fall0": 5e-11, "start0": 1.8, "end0": 0.5}

    def runs(function, jobs, count=None, label=None):
        stops.append(_stop_ns(jobs[0][0]))
        assert len(jobs) == 2
        settled = len(stops) == 2
        return ["".join(f"result {k} {v}\n" for k, v in (unsettled | {"end0": 0.0 if settled else 0.5}).items()),
                "".join(f"result {k} {v}\n" for k, v in (unsettled | {"start0": 0.0, "end0": 1.8 if settled else 1.0}).items())]

    monkeypatch.setattr(paths.ngspice, "run_all", runs)
    measured, _ = paths.simulate_paths(netlist, twins, tt, paths.read_library(LIBRARY).thresholds, tmp_path, late=late)
    # the wait after the edge is the least one first, then three times that
    wait = paths.SETTLE_LEAST_NS
    assert len(stops) == 2 and stops[1] - stops[0] == pytest.approx(wait * (paths.SETTLE_GROWTH - 1), abs=1e-3)
    assert measured[("a", "rise", "y", "fall")]["slowest"].ns == pytest.approx(0.04)
    assert measured[("a", "fall", "y", "rise")]["slowest"].ns == pytest.approx(0.05)

    stops.clear()
    monkeypatch.setattr(paths.ngspice, "run_all", lambda function, jobs, count=None, label=None: (
        stops.append(_stop_ns(jobs[0][0])), ["".join(f"result {k} {v}\n" for k, v in unsettled.items())] * len(jobs))[1])
    with pytest.raises(paths.Unsettled, match="never settled"):
        paths.simulate_paths(netlist, twins, tt, paths.read_library(LIBRARY).thresholds, tmp_path, late=late)
    assert len(stops) == paths.SETTLE_RETRIES + 1


def test_corner_left_out_is_not_run_and_says_why(tmp_path, monkeypatch, capsys):
    from pincap import liberty

    pending = tmp_path / "pending"
    pending.write_text("pincap:liberty:ff_n55C_1v80/present  corner ff_n55C_1v80 is left out: nokit reason\n")
    monkeypatch.setattr(liberty, "PENDING", pending)
    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")
    assert paths.main_paths(["ff_n55C_1v80"]) == 0
    assert "paths ff_n55C_1v80: not run, because signoff/pending leaves the corner out of the library: corner " \
           "ff_n55C_1v80 is left out: nokit reason" in capsys.readouterr().out
    summary = json.loads((tmp_path / "build" / "reports" / "paths.json").read_text())
    assert summary == {"ff_n55C_1v80": {"passed": None, "left_out": "corner ff_n55C_1v80 is left out: nokit reason"}}
    # a corner on the list does not excuse another one that cannot run
    assert paths.main_paths(["ff_n55C_1v80", "tt_025C_1v80"]) == 1


def test_library_that_cannot_be_read_back_fails_its_design(tmp_path, monkeypatch):
    from pincap.liberty import LibertyError

    designs = gate_folders(tmp_path, monkeypatch, "paths_one_inverter.v")

    def unreadable(*args, **kwargs):
        raise LibertyError("pincap_tt_025C_1v80.lib is missing")

    monkeypatch.setattr(paths, "time_design", unreadable)
    gate = paths.timed_paths_gate("tt_025C_1v80", designs)
    assert not gate["passed"] and gate["problems"][0] == "paths_one_inverter: pincap_tt_025C_1v80.lib is missing"
    report = tmp_path / "build" / "paths" / "tt_025C_1v80" / "paths_one_inverter.json"
    assert json.loads(report.read_text())["problem"] == "pincap_tt_025C_1v80.lib is missing"
