import dataclasses

import numpy as np
import pytest

from pincap import caps, cells, conditions, iam, kit, tables

OMEGA = 2 * np.pi * 1e6


@pytest.fixture(scope="module")
def clkinv():
    return cells.load_cell("uf_clkinv_4")


@pytest.fixture(scope="module")
def model(clkinv, tt):
    return caps.model_for(clkinv, tt)


def only(cell, names):
    return dataclasses.replace(cell, devices=[d for d in cell.devices if d.name in names])


def test_mirror_pair_gives_equal_stamps(clkinv, tt):
    # X2 is written VGND A Y and X3 is Y A VGND; both must stamp the same, also past the rail
    first = caps.model_for(only(clkinv, {"X2"}), tt)
    second = caps.model_for(only(clkinv, {"X3"}), tt)
    volts = np.zeros((4, len(first.nodes)))
    for row, (a, y) in enumerate([(0.0, 1.8), (0.9, 0.7), (1.8, 0.02), (1.5, -0.3)]):
        volts[row, first.index["A"]] = a
        volts[row, first.index["Y"]] = y
        volts[row, first.index["VPWR"]] = volts[row, first.index["VPB"]] = 1.8
    one, two = first.stamps(volts), second.stamps(volts)
    for a, b in ((one.current, two.current), (one.conductance, two.conductance), (one.capacitance, two.capacitance)):
        assert np.allclose(a, b, rtol=1e-6, atol=1e-20)


def test_stamps_sum_to_zero(model):
    volts = np.zeros((1, len(model.nodes)))
    volts[0, model.index["A"]] = 0.83
    volts[0, model.index["Y"]] = 1.1
    volts[0, [model.index["VPWR"], model.index["VPB"]]] = 1.8
    s = model.stamps(volts)
    for matrix in (s.conductance[0], s.capacitance[0]):
        scale = np.abs(matrix).max()
        assert np.abs(matrix.sum(axis=0)).max() < 1e-5 * scale
        assert np.abs(matrix.sum(axis=1)).max() < 1e-5 * scale
    assert abs(s.current[0].sum()) < 1e-5 * np.abs(s.current[0]).max()


def test_fastest_slew_into_lightest_load_stays_on_the_grid(model):
    # the output overshoots both rails here, which swaps drain and source of every device
    slew, load = conditions.SLEW_RANGE_NS[0], conditions.LOAD_MIN_FF
    for edge in ("rise", "fall"):
        result = model.march("A", edge, {}, 1.8, [slew], [load], "Y")
        assert np.isfinite(result["total_ff"]).all()


def test_parts_add_up_and_miller_is_the_gain(model):
    result = model.march("A", "rise", {}, 1.8, [0.0856], [8.8], "Y")
    total = result["gate_ff"] + result["overlap_ff"] + result["miller_ff"]
    assert result["total_ff"] == pytest.approx(total)
    assert result["gain"] == pytest.approx(result["miller_ff"] / result["overlap_ff"])
    assert 0 < result["miller_ff"][0] < result["overlap_ff"][0] < result["gate_ff"][0]


def test_heavier_load_means_more_miller(model):
    light, heavy = model.march("A", "fall", {}, 1.8, [0.0856, 0.0856], [0.5, 200.0], "Y")["miller_ff"]
    assert heavy < light


def test_av1_and_z1_against_the_inverter_formulas(model, clkinv, tt):
    vm = model.switching_threshold("A", {}, 1.8, "Y")
    volts = model.dc_solve(model.driven_levels(1.8, {"A": vm}), 1.8, 1)[0]
    load = 8.8e-15

    # device parameters by hand from each device's own oriented table entry
    sums = dict.fromkeys(["gm1", "gm2", "go", "cgd_in", "cgd_out", "c_out", "c_in"], 0.0)
    tables_by_key = iam.load_tables(caps.geometries(clkinv), tt.process, tt.temp)
    for device in clkinv.devices:
        key = (device.model.split("__")[-1], round(device.w_um, 4), round(device.l_um, 4))
        p = device.polarity
        v = {n: volts[model.index[n]] for n in device.terminals}
        drain, source = (device.drain, device.source)
        if p * (v[drain] - v[source]) < 0:
            drain, source = source, drain
        values = dict(zip(tables.FIELDS, tables_by_key[key](
            p * (v[device.gate] - v[source]), p * (v[drain] - v[source]), p * (v[device.bulk] - v[source]))))
        assert drain == "Y"
        sums["gm1" if p > 0 else "gm2"] += values["g_dg"]
        sums["go"] += values["g_dd"]
        sums["cgd_in"] += -values["c_gd"]
        sums["cgd_out"] += -values["c_dg"]
        sums["c_out"] += values["c_dd"]
        sums["c_in"] += values["c_gg"]

    # BSIM4's transcapacitances are not reciprocal, so the paper's one Cgd is the drain row's
    # cdg in A_v1 and the gate row's cgd in Z1
    def formulas(cgd):
        return iam.inverter_formulas(sums["gm1"], sums["gm2"], sums["go"], 0.0, 0.0, cgd, sums["c_out"] - cgd,
                                     sums["c_in"] - cgd, 0.0, load, OMEGA)

    gain = formulas(sums["cgd_out"])[0]
    z1 = formulas(sums["cgd_in"])[1]
    driven = list(model.driven_levels(1.8, {"A": vm}))
    y_in, av1 = model.input_admittance(volts, "A", driven, OMEGA, load * 1e15, "Y")
    assert av1 == pytest.approx(gain, rel=1e-3)
    assert (1 / z1).imag == pytest.approx(y_in.imag, rel=1e-3)
    assert abs(av1) > 5


def test_threshold_inside_the_rails(model):
    vm = model.switching_threshold("A", {}, 1.8, "Y")
    assert 0.6 < vm < 1.1


def test_missing_table_is_an_error(clkinv):
    with pytest.raises(iam.ModelError):
        iam.CellModel(clkinv, {})


def test_unknown_edge_is_an_error(model):
    with pytest.raises(iam.ModelError):
        model.march("A", "up", {}, 1.8, [0.1], [1.0], "Y")
