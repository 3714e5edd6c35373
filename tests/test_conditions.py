from types import SimpleNamespace

import pytest

from pincap import conditions, kit
from pincap.built import index_path


def test_load_index_reads_back_both_indexes(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "BUILD", tmp_path)
    path = index_path("clkinv_4", "tt_025C_1v80")
    path.parent.mkdir(parents=True)
    path.write_text('{"index": {"slew_ns": [0.01, 0.05, 1.5], "load_ff": [0.5, 2, 800]},'
                    ' "base_index": {"slew_ns": [0.01, 1.5], "load_ff": [0.5, 800]}}')
    assert conditions.load_index("uf_clkinv_4", "tt_025C_1v80")["load_ff"] == [0.5, 2.0, 800.0]
    assert conditions.load_base_index("clkinv_4", "tt_025C_1v80")["slew_ns"] == [0.01, 1.5]


@pytest.mark.parametrize("text", [None, "{", '{"index": {"slew_ns": [0.01, 0.05]}}',
                                  '{"index": {"slew_ns": [0.05, 0.01], "load_ff": [0.5, 2]}}'])
def test_load_index_rejects_a_missing_or_garbled_file(tmp_path, monkeypatch, text):
    monkeypatch.setattr(kit, "BUILD", tmp_path)
    path = index_path("clkinv_4", "tt_025C_1v80")
    if text is not None:
        path.parent.mkdir(parents=True)
        path.write_text(text)
    with pytest.raises(conditions.IndexFileError):
        conditions.load_index("clkinv_4", "tt_025C_1v80")


# pin states

EBUFN = SimpleNamespace(name="ebufn", inputs=["A", "TE_B"], outputs=["Z"], function={"Z": "A"},
                        three_state={"Z": "TE_B"})
MUX2I = SimpleNamespace(name="mux2i", inputs=["A0", "A1", "S"], outputs=["Y"], function={"Y": "!((A0&!S)|(A1&S))"},
                        three_state={"Y": ""})


def test_select_pin_has_a_state_of_each_sense():
    assert conditions.pin_sides(MUX2I, "S") == [("Y", {"A0": 0, "A1": 1}, "negative_unate"),
                                               ("Y", {"A0": 1, "A1": 0}, "positive_unate")]
    assert conditions.edge_sides(MUX2I, "A0", "rise") == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]


def test_enable_pin_states_and_their_starts():
    # A moves Z only while the driver is on, and TE_B moves it by switching the driver
    assert conditions.pin_sides(EBUFN, "A") == [("Z", {"TE_B": 0}, "positive_unate")]
    assert conditions.pin_sides(EBUFN, "TE_B") == [("Z", {"A": 0}, "enable"), ("Z", {"A": 1}, "enable")]
    assert conditions.enabling_edge(EBUFN, "Z", "TE_B", {"A": 1}) == "fall"
    active_high = SimpleNamespace(**{**vars(EBUFN), "three_state": {"Z": "!EN"}, "inputs": ["A", "EN"]})
    assert conditions.enabling_edge(active_high, "Z", "EN", {"A": 1}) == "rise"
    # the enabling edge starts with Z floating, so it is taken from either rail
    assert conditions.edge_sides(EBUFN, "TE_B", "rise") == [{"A": 0}, {"A": 1}]
    assert conditions.edge_sides(EBUFN, "TE_B", "fall") == [{"A": 0, "Z": 0}, {"A": 0, "Z": 1},
                                                            {"A": 1, "Z": 0}, {"A": 1, "Z": 1}]
    assert conditions.edge_sides(active_high, "EN", "rise")[0] == {"A": 0, "Z": 0}


def test_driver_off_states():
    assert conditions.driver_off_states(EBUFN) == [("Z", {"A": 0, "TE_B": 1}), ("Z", {"A": 1, "TE_B": 1})]
    assert conditions.driver_off_states(MUX2I) == []
