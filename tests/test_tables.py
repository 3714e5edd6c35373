import os

import numpy as np
import pytest

from pincap import kit, ngspice, tables
from pincap.interp import Table

NFET = tables.Geometry("nfet_01v8", 0.42, 0.15)
PFET = tables.Geometry("pfet_01v8_hvt", 1.0, 0.15)


def one_device_deck(geometry, vgs, vds, vbs, process="tt", temp=25.0):
    p = geometry.polarity
    return f"""* one device: {geometry.tag} at one bias, op and ac
{kit.models_text(process)}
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
    deck = tables.deck_text(tables.Session((tables.Spec(PFET, "tt", 25.0),)))
    assert deck.startswith("* device tables: pfet_01v8_hvt at tt, w=1 l=0.15 at 25 C")
    assert "alter vg0 dc = 2.4" in deck and "dc vdm 0 -2.8 -0.05" in deck
    assert "foreach vds -1e-09 -0.05" in deck
    assert "alterparam" not in deck[deck.index(".control"):]


def test_session_loops_geometry_by_alterparam_and_temperature_by_option():
    later = tables.Geometry("nfet_01v8", 0.65, 0.15)
    specs = (tables.Spec(NFET, "tt", -55.0), tables.Spec(NFET, "tt", 125.0), tables.Spec(later, "tt", 25.0))
    deck = tables.deck_text(tables.Session(specs))
    control = deck[deck.index(".control"):]
    assert control.count("reset") == 1 and control.count("option temp") == 3
    assert control.index("option temp = 125") < control.index("alterparam wdev = 0.65") < control.index("option temp = 25")
    assert ".param wdev=0.42 ldev=0.15" in deck


def test_session_holds_one_device_at_one_process():
    with pytest.raises(ValueError):
        tables.Session((tables.Spec(NFET, "tt", 25.0), tables.Spec(PFET, "tt", 25.0)))
    with pytest.raises(ValueError):
        tables.Session((tables.Spec(NFET, "tt", 25.0), tables.Spec(NFET, "ss", 25.0)))


def test_sessions_group_by_geometry_or_by_device():
    other = tables.Geometry("nfet_01v8", 0.65, 0.15)
    specs = [tables.Spec(g, "tt", temp) for g in (other, NFET, PFET) for temp in (125.0, 25.0)]
    by_geometry = tables.sessions_of(specs)
    assert len(by_geometry) == 3 and all(len(s.specs) == 2 for s in by_geometry)
    assert [s.temp for s in by_geometry[0].specs] == [25.0, 125.0]
    by_device = tables.sessions_of(specs, by="device")
    assert sorted(len(s.specs) for s in by_device) == [2, 4]


def test_cache_key_follows_deck_models_and_version(monkeypatch):
    spec = tables.Spec(NFET, "tt", 25.0)
    deck = tables.deck_text(tables.Session((spec,)))
    key = ngspice.deck_key(deck)
    assert tables.table_key(spec) == key
    assert tables.table_key(tables.Spec(NFET, "tt", 125.0)) != key
    assert ngspice.deck_key(deck + "\n") != key
    monkeypatch.setattr(ngspice, "_models_digest_cached", lambda: "other models")
    assert ngspice.deck_key(deck) != key
    monkeypatch.undo()
    monkeypatch.setattr(ngspice, "version", lambda: "ngspice-0")
    assert ngspice.deck_key(deck) != key


def small_grid(monkeypatch, vds=(0.25, 0.5)):
    monkeypatch.setattr(tables, "VGS", np.array([0.4, 0.8]))
    monkeypatch.setattr(tables, "VDS", np.array(vds))
    monkeypatch.setattr(tables, "VBS", np.array([-0.3, 0.0]))


def test_one_session_equals_fresh_sessions_for_each_table(monkeypatch):
    # W, L and temperature reached inside one session must give what a fresh parse gives, Vds = 0 too
    small_grid(monkeypatch, vds=(0.0, 0.25, 0.5))
    later = tables.Geometry("nfet_01v8", 0.65, 0.15)
    specs = (tables.Spec(NFET, "tt", 25.0), tables.Spec(NFET, "tt", 125.0), tables.Spec(later, "tt", 25.0))
    together, _ = tables.run_session(tables.Session(specs))
    alone = ngspice.run_all(tables.run_session, [tables.Session((s,)) for s in specs], 2, label="fresh")
    for (data, failures), ((fresh, fresh_failures),), _ in zip(together, (a[0] for a in alone), alone):
        assert failures == fresh_failures == []
        np.testing.assert_allclose(data, fresh, rtol=1e-6, atol=1e-21)
    # and the three tables differ, so the loop really moved
    assert together[0][0][0, 0, 2, 0] != together[1][0][0, 0, 2, 0] != together[2][0][0, 0, 2, 0]


def test_altered_width_inside_one_bin_misses_a_fresh_instance(tmp_path):
    # pfet_01v8_hvt 0.64 and 0.94 share a bin, yet alter keeps the subcircuit's delvto and nrd of the parse
    deck = f"""* alter against alterparam inside one bin
{kit.models_text("tt")}
.param wdev=0.64
x1 d1 g 0 0 sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
x2 d2 g 0 0 sky130_fd_pr__pfet_01v8_hvt w={{wdev}} l=0.15
x3 d3 g 0 0 sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
v1 d1 0 -1.0
v2 d2 0 -1.0
v3 d3 0 -1.0
vg g 0 -0.9
.control
alter @m.x1.msky130_fd_pr__pfet_01v8_hvt[w] = 0.94
op
print i(v1) i(v3)
alterparam wdev = 0.94
reset
op
print i(v2) i(v3)
.endc
.end
"""
    output = ngspice.run(deck, tmp_path, allow=("no model available",))
    values = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("i(v")]
    altered, fresh, reparsed, fresh_again = values
    assert abs(altered / fresh - 1) > 0.005
    assert reparsed == pytest.approx(fresh_again, rel=1e-9) and fresh == pytest.approx(fresh_again, rel=1e-9)


def test_altered_width_across_bins_keeps_the_bin_or_is_scaled_twice(tmp_path):
    # the models set .option scale=1.0u: a width in um keeps the parse's bin, one in metres is scaled again
    def deck(width):
        return f"""* alter of an nfet's width across bins
{kit.models_text("tt")}
x1 d1 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
x2 d2 g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
v1 d1 0 1.0
v2 d2 0 1.0
vg g 0 0.9
.control
alter @m.x1.msky130_fd_pr__nfet_01v8[w] = {width}
op
print i(v1) i(v2)
.endc
.end
"""
    output = ngspice.run(deck("0.65"), tmp_path / "um", allow=("no model available",))
    assert "no model available for w=  6.5000000e-01" in output
    altered, fresh = (float(line.split("=")[1]) for line in output.splitlines() if line.startswith("i(v"))
    assert abs(altered / fresh - 1) > 0.1
    with pytest.raises(ngspice.NgspiceError, match="Effective channel width <= 0"):
        ngspice.run(deck("0.65e-6"), tmp_path / "metres", allow=("no model available",))


# parsing with a small grid

# a device's 4 by 4 matrices, rows and columns d, g, s, b, each row and column summing to zero
G_HAND = np.array([[2e-5, 1e-4, -1.25e-4, 5e-6], [0, 0, 0, 0], [-2e-5, -1e-4, 1.25e-4, -5e-6], [0, 0, 0, 0]])
C_HAND = np.array([[0.4, -0.2, -0.1, -0.1], [-0.3, 0.9, -0.5, -0.1], [-0.05, -0.6, 0.8, -0.15],
                   [-0.05, -0.1, -0.2, 0.35]]) * 1e-15


def hand_currents(frequency):
    # currents into the terminals, as the sources report them (-i), for the x and b copies
    y = G_HAND + 2j * np.pi * frequency * C_HAND
    x = y[:, 0] + 1j * y[:, 1]
    return -x, -y[:, 3]


def write_block(folder, monkeypatch, drop_ac=False, garble=False, gate_off=None, shift_bulk=False, frequency=2e6):
    small_grid(monkeypatch)
    spec = tables.Spec(NFET, "tt", 25.0)
    sweep = tables._sweep_values()
    dc_names = ["v-sweep", "@vbm[dc]", "bm", "dm", "g0x", "g1x"] + [
        f"v{t}{j}x#branch" for j in range(2) for t in "dgb"]
    ac_names = ["@vbm[dc]", "@vdm[dc]"] + [f"v{t}{j}{k}#branch" for j in range(2) for k in "xb" for t in "dgsb"]
    dc_lines, ac_lines = [], []
    for vbs in (-0.3, 0.0):
        dc_lines.append(" ".join(dc_names))
        for vds in sweep:
            bulk = vbs + (2e-6 if shift_bulk and vds == 0.5 else 0.0)
            gate = 0.8 + (gate_off if gate_off is not None and vds == 0.5 and vbs == 0.0 else 0.0)
            dc_lines.append(f"{vds} {vbs} {bulk} {vds} 0.4 {gate} -1e-6 0 1e-12 -2e-6 0 2e-12")
        for vds in (0.25, 0.5):
            for f in (1e6, frequency):
                x, b = hand_currents(f)
                values = [vbs, 0, vds, 0]
                for _ in range(2):
                    values += [v for c in list(x) + list(b) for v in (c.real, c.imag)]
                head = "frequency " + " ".join(f"{n} {n}" for n in ac_names)
                ac_lines += [head, f"{f} " + " ".join(repr(float(v)) for v in values)]
    if drop_ac:
        ac_lines = ac_lines[:-2]
    if garble:
        dc_lines[3] = dc_lines[3].replace("0.4", "zero")
    (folder / "dc.txt").write_text("\n".join(dc_lines) + "\n")
    (folder / "ac.txt").write_text("\n".join(ac_lines) + "\n")
    return spec


def test_parse_keeps_every_point_and_recovers_g_and_c_by_hand(monkeypatch, tmp_path):
    spec = write_block(tmp_path, monkeypatch)
    data, failures = tables.parse_block(spec, (0.4, 0.8), tmp_path / "dc.txt", tmp_path / "ac.txt")
    assert failures == [] and not np.isnan(data).any()
    assert data.shape == (2, 2, 2, len(tables.FIELDS))
    assert data[0, 0, 0, 0] == pytest.approx(1e-6) and data[0, 1, 0, 0] == pytest.approx(2e-6)
    conductance = data[1, 0, 1, tables.G_SLICE].reshape(4, 4)
    capacitance = data[1, 0, 1, tables.C_SLICE].reshape(4, 4)
    np.testing.assert_allclose(conductance, G_HAND, atol=1e-15)
    np.testing.assert_allclose(capacitance, C_HAND, atol=1e-24)
    # a swapped drain and gate column, or C read from one frequency only, would miss by far more
    assert capacitance[1, 1] == pytest.approx(0.9e-15, rel=1e-9) and capacitance[1, 0] == pytest.approx(-0.3e-15)


def test_second_frequency_must_be_twice_the_first(monkeypatch, tmp_path):
    spec = write_block(tmp_path, monkeypatch, frequency=3e6)
    with pytest.raises(ngspice.NgspiceError, match="not at"):
        tables.parse_block(spec, (0.4, 0.8), tmp_path / "dc.txt", tmp_path / "ac.txt")


def test_missing_ac_row_or_garbled_or_missing_file_fails(monkeypatch, tmp_path):
    spec = write_block(tmp_path, monkeypatch, drop_ac=True)
    with pytest.raises(ngspice.NgspiceError):
        tables.parse_block(spec, (0.4, 0.8), tmp_path / "dc.txt", tmp_path / "ac.txt")
    spec = write_block(tmp_path, monkeypatch, garble=True)
    with pytest.raises(ngspice.NgspiceError):
        tables.parse_block(spec, (0.4, 0.8), tmp_path / "dc.txt", tmp_path / "ac.txt")
    (tmp_path / "ac.txt").unlink()
    with pytest.raises(ngspice.NgspiceError):
        tables.parse_block(spec, (0.4, 0.8), tmp_path / "dc.txt", tmp_path / "ac.txt")


def test_node_just_past_the_tolerance_fails_the_point(monkeypatch, tmp_path):
    spec = write_block(tmp_path, monkeypatch, gate_off=1.1e-6)
    data, failures = tables.parse_block(spec, (0.4, 0.8), tmp_path / "dc.txt", tmp_path / "ac.txt")
    assert len(failures) == 1 and "gate node" in failures[0]["reason"]
    assert (failures[0]["vgs"], failures[0]["vds"], failures[0]["vbs"]) == (0.8, 0.5, 0.0)
    assert np.isnan(data[1, 1, 1]).all() and not np.isnan(data[1, 0, 1]).any()
    spec = write_block(tmp_path, monkeypatch, gate_off=0.9e-6)
    assert tables.parse_block(spec, (0.4, 0.8), tmp_path / "dc.txt", tmp_path / "ac.txt")[1] == []


def test_bulk_node_off_its_source_fails_every_gate_value(monkeypatch, tmp_path):
    spec = write_block(tmp_path, monkeypatch, shift_bulk=True)
    data, failures = tables.parse_block(spec, (0.4, 0.8), tmp_path / "dc.txt", tmp_path / "ac.txt")
    assert len(failures) == 4 and {f["vds"] for f in failures} == {0.5}
    assert np.isnan(data[:, :, 1]).all() and not np.isnan(data[:, :, 0]).any()


def _square(value):
    return value * value


@pytest.mark.parametrize("count", [1, 2])
def test_run_all_keeps_order_and_counts_each_finished_job(count, capsys):
    assert ngspice.run_all(_square, [3, 1, 2], count, label="squares") == [9, 1, 4]
    lines = capsys.readouterr().err.splitlines()
    assert lines == [f"squares: {k} of 3 jobs done" for k in (1, 2, 3)]


def _worker_pid(value):
    return value, os.getpid()


def test_shared_pool_serves_every_run_all_inside_it(monkeypatch):
    # two steps side by side in threads send their jobs to the one pool, whose workers stay the same
    from concurrent.futures import ThreadPoolExecutor

    monkeypatch.setenv("PINCAP_JOBS", "2")
    with ngspice.shared_pool():
        with ThreadPoolExecutor(max_workers=2) as threads:
            first, second = threads.map(lambda values: ngspice.run_all(_worker_pid, values), [[1, 2, 3], [4, 5]])
        with pytest.raises(ngspice.NgspiceError, match="already open"):
            with ngspice.shared_pool():
                pass
        # a single job goes to the pool too, so threads never run more ngspice than it has workers
        (single,) = ngspice.run_all(_worker_pid, [6], 1)
    pids = {pid for _, pid in first + second + [single]}
    assert [value for value, _ in first + second + [single]] == [1, 2, 3, 4, 5, 6]
    assert len(pids) <= 2 and os.getpid() not in pids
    assert ngspice._shared is None
    # outside a shared pool a count of one runs in the calling process
    assert ngspice.run_all(_worker_pid, [7], 1) == [(7, os.getpid())]


def test_model_digest_follows_nested_includes(monkeypatch, tmp_path):
    combined, reference = tmp_path / "combined", tmp_path / "ref"
    (combined / "corners").mkdir(parents=True)
    reference.mkdir()
    (combined / "models.lib.spice").write_text('.lib tt\n.include "corners/tt.spice"\n.endl tt\n')
    (combined / "corners" / "tt.spice").write_text('.include "../../ref/nfet.pm3.spice"\n.lib "../../ref/other.lib" ss\n')
    (reference / "nfet.pm3.spice").write_text("* nfet\n")
    (reference / "other.lib").write_text("* other\n")
    assert {p.name for p in ngspice.model_files(combined)} == {"models.lib.spice", "tt.spice", "nfet.pm3.spice", "other.lib"}
    monkeypatch.setattr(kit, "models_dir", lambda: combined)
    before = ngspice.model_files_digest()
    (reference / "nfet.pm3.spice").write_text("* nfet, changed\n")
    assert ngspice.model_files_digest() != before
    (combined / "corners" / "tt.spice").write_text('.include "../../ref/absent.spice"\n')
    with pytest.raises(ngspice.NgspiceError, match="does not exist"):
        ngspice.model_files(combined)
