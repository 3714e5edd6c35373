import numpy as np
import pytest

from pincap import kit, ngspice, tables
from pincap.interp import Table

NFET = tables.Geometry("nfet_01v8", 0.42, 0.15)
PFET = tables.Geometry("pfet_01v8_hvt", 1.0, 0.15)


def one_device_deck(geometry, vgs, vds, vbs, process="tt", temp=25.0):
    p = geometry.polarity
    return f"""* one device: {geometry.tag} at one bias, op and ac
.lib "{kit.models_lib()}" {process}
x1 d g 0 b sky130_fd_pr__{geometry.device} w={geometry.w:g} l={geometry.l:g}
vd d 0 dc {p * vds} ac 0
vg g 0 dc {p * vgs} ac 1
vb b 0 dc {p * vbs} ac 0
.control
option temp={temp}
op
print -i(vd)
let cin = @m.x1.msky130_fd_pr__{geometry.device}[cgg] + @m.x1.msky130_fd_pr__{geometry.device}[cgso] + @m.x1.msky130_fd_pr__{geometry.device}[cgdo] + @m.x1.msky130_fd_pr__{geometry.device}[cgbo]
print cin
ac lin 1 1meg 1meg
let cac = -imag(i(vg)) / (2 * pi * 1e6)
let gm = -real(i(vd))
print cac gm
.endc
.end
"""


def read_printed(output, name):
    for line in output.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            return float(parts[1].split()[0])
    raise AssertionError(f"{name} not printed")


@pytest.fixture(scope="module")
def nfet_table(tt):
    path = tables.table_path(NFET, tt.process, tt.temp)
    if not path.is_file():
        pytest.fail(f"no nfet table at {path}: run make tables first")
    return Table.load(path)


@pytest.fixture(scope="module")
def off_grid_point(nfet_table, tmp_path_factory):
    """The table and a fresh op at Vgs 0.87, Vds 0.93, Vbs -0.07 V, off the grid on all three axes."""
    vgs, vds, vbs = 0.87, 0.93, -0.07
    output = ngspice.run(one_device_deck(NFET, vgs, vds, vbs), tmp_path_factory.mktemp("off_grid"))
    return dict(zip(tables.FIELDS, nfet_table(vgs, vds, vbs))), output


def test_off_grid_current_against_a_fresh_run(off_grid_point):
    # near threshold the current is geometric along vgs in the table; bilinear it read +2.9 %
    values, output = off_grid_point
    assert values["id"] == pytest.approx(read_printed(output, "-i(vd)"), rel=0.02)


def test_off_grid_capacitance_against_a_fresh_run(off_grid_point):
    values, output = off_grid_point
    assert values["c_gg"] == pytest.approx(read_printed(output, "cac"), rel=0.01)


def test_off_grid_gm_against_a_fresh_run(off_grid_point):
    values, output = off_grid_point
    assert values["g_dg"] == pytest.approx(read_printed(output, "gm"), rel=0.03)


def test_strong_inversion_point_against_a_fresh_run(nfet_table, tmp_path):
    vgs, vds, vbs = 1.63, 0.27, -0.41
    output = ngspice.run(one_device_deck(NFET, vgs, vds, vbs), tmp_path)
    values = dict(zip(tables.FIELDS, nfet_table(vgs, vds, vbs)))
    assert values["id"] == pytest.approx(read_printed(output, "-i(vd)"), rel=0.02)
    assert values["c_gg"] == pytest.approx(read_printed(output, "cac"), rel=0.01)
    assert values["g_dg"] == pytest.approx(read_printed(output, "gm"), rel=0.03)


def test_op_capacitances_miss_the_ac_ones(tmp_path):
    # this is why every table takes its capacitances from terminal ac runs
    output = ngspice.run(one_device_deck(NFET, 0.9, 0.9, 0.0), tmp_path)
    op, ac = read_printed(output, "cin"), read_printed(output, "cac")
    assert abs(op / ac - 1) > 0.005


def test_pfet_table_is_stored_in_the_nfet_sense(tt):
    table = Table.load(tables.table_path(PFET, tt.process, tt.temp))
    values = dict(zip(tables.FIELDS, table(1.8, 1.8, 0.0)))
    # an on pfet with its source high carries a positive oriented current and positive gm
    assert values["id"] > 1e-4
    assert values["g_dg"] > 0
    assert values["c_gg"] > 0 > values["c_gd"]


def test_matrices_sum_to_zero(nfet_table):
    values = nfet_table(0.83, 0.41, -0.2)
    for part in (tables.G_SLICE, tables.C_SLICE):
        matrix = values[part].reshape(4, 4)
        scale = np.abs(matrix).max()
        assert np.abs(matrix.sum(axis=0)).max() < 1e-5 * scale
        assert np.abs(matrix.sum(axis=1)).max() < 1e-5 * scale


def test_deck_starts_with_a_title_and_flips_a_pfet():
    job = tables.TableJob(PFET, "tt", 25.0, (0.5, 1.0))
    deck = tables.deck_text(job)
    assert deck.startswith("* device table: pfet_01v8_hvt")
    assert "vg0d g0d 0 dc -0.5" in deck
    assert "foreach vds -0 -0.05" in deck


def test_cache_key_follows_deck_models_and_version(monkeypatch):
    deck = tables.deck_text(tables.TableJob(NFET, "tt", 25.0, (0.5,)))
    key = ngspice.deck_key(deck)
    assert ngspice.deck_key(deck + "\n") != key
    monkeypatch.setattr(ngspice, "_models_digest_cached", lambda: "other models")
    assert ngspice.deck_key(deck) != key
    monkeypatch.undo()
    monkeypatch.setattr(ngspice, "version", lambda: "ngspice-0")
    assert ngspice.deck_key(deck) != key


# parsing with a small grid

def small_grid(monkeypatch):
    monkeypatch.setattr(tables, "VBS", np.array([-0.3, 0.0]))
    monkeypatch.setattr(tables, "VDS", np.array([0.0, 0.5]))
    return tables.TableJob(NFET, "tt", 25.0, (0.4,))


def write_files(folder, rows, drop=None, garble=False):
    dc_head = "dm v(dm) v(bm) v(g0d) i(vd0d) i(vg0d) i(vb0d)"
    ac_names = [f"i(v{t}0{k})" for k in "dgb" for t in "dgsb"]
    ac_head = "frequency " + " ".join(f"{n} {n}" for n in ac_names)
    dc_lines, ac_lines = [], []
    for n, (vbs, vds) in enumerate(rows):
        if n == drop:
            continue
        dc_lines += [dc_head, f"0 {vds} {vbs} 0.4 -1e-6 0 1e-12"]
        ac_values = " ".join(f"{-1e-6 * (j + 1)} {-1e-9 * (j + 1)}" for j in range(len(ac_names)))
        ac_lines += [ac_head, f"1e6 {ac_values}"]
    if garble:
        dc_lines[-1] = dc_lines[-1].replace("0.4", "zero")
    (folder / "dc.txt").write_text("\n".join(dc_lines) + "\n")
    (folder / "ac.txt").write_text("\n".join(ac_lines) + "\n")


def test_parse_keeps_every_point(monkeypatch, tmp_path):
    job = small_grid(monkeypatch)
    write_files(tmp_path, [(b, d) for b in (-0.3, 0.0) for d in (0.0, 0.5)])
    data, failures = tables.parse_job(job, tmp_path)
    assert failures == [] and not np.isnan(data).any()
    assert data[0, 0, 0, 0] == pytest.approx(1e-6)
    capacitance = data[1, 0, 1, tables.C_SLICE].reshape(4, 4)
    # column of the excited gate: -imag / omega of the gate copy's four sources
    assert capacitance[1, 1] == pytest.approx(6e-9 / (2 * np.pi * 1e6))


def test_failed_op_is_recorded_as_nan(monkeypatch, tmp_path):
    job = small_grid(monkeypatch)
    write_files(tmp_path, [(b, d) for b in (-0.3, 0.0) for d in (0.0, 0.5)], drop=2)
    data, failures = tables.parse_job(job, tmp_path)
    assert len(failures) == 1
    assert (failures[0]["vbs"], failures[0]["vds"]) == (0.0, 0.0)
    assert np.isnan(data[1, 0, 0]).all() and not np.isnan(data[1, 0, 1]).any()


def test_garbled_or_missing_output_fails(monkeypatch, tmp_path):
    job = small_grid(monkeypatch)
    write_files(tmp_path, [(b, d) for b in (-0.3, 0.0) for d in (0.0, 0.5)], garble=True)
    with pytest.raises(ngspice.NgspiceError):
        tables.parse_job(job, tmp_path)
    (tmp_path / "ac.txt").unlink()
    with pytest.raises(ngspice.NgspiceError):
        tables.parse_job(job, tmp_path)


def test_node_just_past_the_tolerance_fails_the_point(monkeypatch, tmp_path):
    job = small_grid(monkeypatch)
    rows = [(b, d) for b in (-0.3, 0.0) for d in (0.0, 0.5)]
    write_files(tmp_path, rows)
    text = (tmp_path / "dc.txt").read_text().replace(" 0.4 ", " 0.4000011 ", 1)
    (tmp_path / "dc.txt").write_text(text)
    data, failures = tables.parse_job(job, tmp_path)
    assert len(failures) == 1 and "gate node" in failures[0]["reason"]
    text = (tmp_path / "dc.txt").read_text().replace("0.4000011", "0.4000009")
    (tmp_path / "dc.txt").write_text(text)
    assert tables.parse_job(job, tmp_path)[1] == []


def _square(value):
    return value * value


@pytest.mark.parametrize("count", [1, 2])
def test_run_all_keeps_order_and_counts_each_finished_job(count, capsys):
    assert ngspice.run_all(_square, [3, 1, 2], count, label="squares") == [9, 1, 4]
    lines = capsys.readouterr().err.splitlines()
    assert lines == [f"squares: {k} of 3 jobs done" for k in (1, 2, 3)]
