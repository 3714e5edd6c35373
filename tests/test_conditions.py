import pytest

from pincap import conditions, kit


def test_load_index_reads_back_both_indexes(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "BUILD", tmp_path)
    path = conditions.index_path("clkinv_4", "tt_025C_1v80")
    path.parent.mkdir(parents=True)
    path.write_text('{"index": {"slew_ns": [0.01, 0.05, 1.5], "load_ff": [0.5, 2, 800]},'
                    ' "base_index": {"slew_ns": [0.01, 1.5], "load_ff": [0.5, 800]}}')
    assert conditions.load_index("uf_clkinv_4", "tt_025C_1v80")["load_ff"] == [0.5, 2.0, 800.0]
    assert conditions.load_base_index("clkinv_4", "tt_025C_1v80")["slew_ns"] == [0.01, 1.5]


@pytest.mark.parametrize("text", [None, "{", '{"index": {"slew_ns": [0.01, 0.05]}}',
                                  '{"index": {"slew_ns": [0.05, 0.01], "load_ff": [0.5, 2]}}'])
def test_load_index_rejects_a_missing_or_garbled_file(tmp_path, monkeypatch, text):
    monkeypatch.setattr(kit, "BUILD", tmp_path)
    path = conditions.index_path("clkinv_4", "tt_025C_1v80")
    if text is not None:
        path.parent.mkdir(parents=True)
        path.write_text(text)
    with pytest.raises(conditions.IndexFileError):
        conditions.load_index("clkinv_4", "tt_025C_1v80")
