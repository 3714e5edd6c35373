import dataclasses
from pathlib import Path
from string import Template

import numpy as np
import pytest

from pincap import caps, cells, conditions, iam, kit, ngspice, tables

CASES = Path(__file__).parent / "cases"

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


@pytest.mark.parametrize("corner_name", list(kit.CORNERS))
@pytest.mark.parametrize("name", kit.TWINS)
def test_fastest_slew_into_lightest_load_stays_on_the_grid(name, corner_name):
    # the output overshoots both rails here, which swaps drain and source of its devices; at ss and
    # -55 C clkinv_4's output went furthest in the design review (2.30 V and -0.49 V)
    corner = kit.corner(corner_name)
    cell = cells.load_cell(name)
    model = caps.model_for(cell, corner)
    slew, load = conditions.SLEW_RANGE_NS[0], conditions.LOAD_MIN_FF
    for pin in cell.inputs:
        for edge in ("rise", "fall"):
            for side in caps.pin_states(cell, pin, edge):
                result = model.march(pin, edge, side, corner.vdd, [slew], [load], caps.output_of(cell, pin))
                assert np.isfinite(result["total_ff"]).all()


@pytest.mark.parametrize("vdd", [1.8, 1.98])
def test_select_overshoot_is_ngspice_own_and_on_the_grid(vdd, tmp_path):
    # mux2i_1's n27_297 is pushed above the rail through S's overlap; the march once left the
    # grid here, so ngspice must show the same overshoot and the grid must reach past it
    ramp = conditions.ramp_time(conditions.SLEW_RANGE_NS[0]) * 1e-9
    start = 20e-12
    deck = Template((CASES / "mux2i_1_select_overshoot.sp").read_text()).substitute(
        models=kit.models_text("tt"), netlist=cells.CELLS / "uf_mux2i_1.spice", vdd=vdd, start=start,
        stop=start + ramp, end=start + ramp + 100e-12, step=ramp / 400, load=f"{conditions.LOAD_MIN_FF}f")
    output = ngspice.run(deck, tmp_path)
    found = {line.split()[1]: float(line.split()[2]) for line in output.splitlines() if line.startswith("overshoot ")}
    assert found["ramp_vds"] > 2.4 if vdd == 1.8 else found["ramp_vds"] > 2.6
    assert found["whole_vds"] < tables.VDS[-1]
    assert found["whole_vbs"] < tables.VBS[-1]
    cell = cells.load_cell("uf_mux2i_1")
    result = caps.model_for(cell, kit.corner("tt_025C_1v80")).march(
        "S", "rise", {"A0": 1, "A1": 0}, vdd, [conditions.SLEW_RANGE_NS[0]], [conditions.LOAD_MIN_FF], "Y")
    assert np.isfinite(result["total_ff"]).all()


def test_parts_add_up_and_miller_is_the_gain(model):
    result = model.march("A", "rise", {}, 1.8, [1.5, 0.0856], [8.8, 8.8], "Y")
    total = result["gate_ff"] + result["overlap_ff"] + result["miller_ff"]
    assert result["total_ff"] == pytest.approx(total)
    assert result["gain"] == pytest.approx(np.abs(result["miller_ff"] / result["overlap_ff"]))
    miller, overlap, gate = result["miller_ff"], result["overlap_ff"], result["gate_ff"]
    assert 0 < miller[0] < overlap[0] < gate[0]
    # Up to the 50 percent crossing a fast ramp has only kicked the output the pin's way through
    # Cgd, so its Miller part is negative and the gain is its size.
    assert miller[1] < 0 < overlap[1] < gate[1]


@pytest.mark.parametrize("slew", [0.0856, 1.5])
def test_heavier_load_means_less_miller(model, slew):
    # a heavy load holds the output still, whichever way it first moves
    light, heavy = model.march("A", "fall", {}, 1.8, [slew, slew], [0.5, 200.0], "Y")["miller_ff"]
    assert abs(heavy) < abs(light)


@pytest.mark.parametrize("window", [(0, 401), (-1, 200), (200, 200), (320, 80)])
def test_march_refuses_a_window_outside_the_ramp(model, window):
    with pytest.raises(iam.ModelError, match="window"):
        model.march("A", "rise", {}, 1.8, [0.0856], [8.8], "Y", window=window)


def test_window_is_chosen_by_the_caller(model):
    pin = model.march("A", "rise", {}, 1.8, [0.0856], [8.8], "Y")
    assert pin["total_ff"] == model.march("A", "rise", {}, 1.8, [0.0856], [8.8], "Y", window=iam.WINDOW)["total_ff"]
    slew = model.march("A", "rise", {}, 1.8, [0.0856], [8.8], "Y", window=iam.SLEW_WINDOW)
    assert abs(slew["total_ff"][0] - pin["total_ff"][0]) > 0.1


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


# DC solve

# Cases from a random draw of pins, edges and rails; each once stopped the DC solve, at any slew
# and load. The first three cycled on a stack node held by leakage, and the mux2i_1 select case
# walked a node off the grid from its first guess.
DRAWN = [
    ("uf_nor3_1", "B", "fall", {"A": 0, "C": 0}, 1.64),
    ("uf_a21oi_1", "A2", "rise", {"A1": 1, "B1": 0}, 1.82),
    ("uf_mux2i_1", "A1", "fall", {"A0": 0, "S": 1}, 1.652),
    ("uf_mux2i_1", "S", "rise", {"A0": 1, "A1": 0}, 1.816),
    ("uf_mux2i_1", "S", "fall", {"A0": 1, "A1": 0}, 1.816),
]


@pytest.mark.parametrize("name, pin, edge, side, vdd", DRAWN, ids=lambda v: str(v))
def test_drawn_case_marches(name, pin, edge, side, vdd, tt):
    cell = cells.load_cell(name)
    model = caps.model_for(cell, tt)
    result = model.march(pin, edge, side, vdd, [0.1, 0.02], [5.0, 1.0], caps.output_of(cell, pin))
    assert np.isfinite(result["total_ff"]).all() and (result["total_ff"] > 0).all()


def test_solve_jacobian_is_the_slope_of_the_table_currents(tt):
    cell = cells.load_cell("uf_nor3_1")
    model = caps.model_for(cell, tt)
    volts = np.zeros((1, len(model.nodes)))
    for name, value in {"VPWR": 1.64, "VPB": 1.64, "A": 0.31, "B": 1.23, "C": 0.72, "Y": 0.41,
                        "n109_297": 0.463, "n193_297": 1.27}.items():
        volts[0, model.index[name]] = value
    current, jacobian = model.current_slopes(volts)
    assert current == pytest.approx(model.stamps(volts).current, rel=1e-12, abs=1e-30)
    # no bias lies within the step of a grid line, and the tolerance sits above the round-off of
    # a difference of currents near 100 uA
    step = 1e-4
    floor = 1e-9 * np.abs(jacobian).max()
    for node in ("Y", "n109_297", "B"):
        k = model.index[node]
        up, down = volts.copy(), volts.copy()
        up[0, k] += step
        down[0, k] -= step
        difference = (model.current_slopes(up)[0] - model.current_slopes(down)[0]) / (2 * step)
        assert jacobian[0, :, k] == pytest.approx(difference[0], rel=1e-6, abs=floor)


def test_dc_solve_converges_at_every_rail_for_every_pin_state(tt):
    rails = np.round(np.arange(1.6, 2.0 + 1e-9, 0.005), 4)
    for short in kit.TWINS:
        cell = cells.load_cell(short)
        model = caps.model_for(cell, tt)
        for state in conditions.pin_states(cell):
            for start in (0, 1):
                levels = {n: rails for n in iam.RAIL_HIGH} | {n: 0 * rails for n in iam.RAIL_LOW}
                levels |= {n: bit * rails for n, bit in state.side.items()} | {state.pin: start * rails}
                volts = model.dc_solve(levels, 1.8, len(rails))
                free = [model.index[n] for n in model.nodes if n not in levels]
                assert (volts[:, free] >= -1e-12).all() and (volts[:, free] <= rails[:, None] + 1e-12).all()


# three-state cell

@pytest.fixture(scope="module")
def ebufn(tt):
    cell = cells.load_cell("uf_ebufn_2")
    return cell, caps.model_for(cell, tt)


def test_conducted_charge_is_nothing_at_a_gate(model):
    result = model.march("A", "rise", {}, 1.8, [0.0856, 0.01], [8.8, 0.5], "Y")
    assert np.abs(result["conducted_ff"]).max() < 1e-6


def test_driver_off_output_charges_the_stack_behind_it(ebufn):
    # with the driver off, Z still reaches n392_47 (A low) or n320_309 (A high) through X1 and
    # X11 or X4 and X8, so much of its charge is conducted, not displaced
    cell, model = ebufn
    for a in (0, 1):
        for edge in ("rise", "fall"):
            result = model.march("Z", edge, {"A": a, "TE_B": 1}, 1.8, [0.0856], [0.0], "Z", window=iam.SLEW_WINDOW)
            assert 0.5 < result["conducted_ff"][0] < 0.6 * result["total_ff"][0]
            assert 2.0 < result["total_ff"][0] < 3.2
            # the same march read up to the threshold too leaves every other figure as it was
            both = model.march("Z", edge, {"A": a, "TE_B": 1}, 1.8, [0.0856], [0.0], "Z", to_threshold=True,
                               window=iam.SLEW_WINDOW)
            assert all(both[name][0] == result[name][0] for name in result)
            assert 1.0 < both["delay_ff"][0] < 6.0
    assert "delay_ff" not in result


def test_floating_output_start_changes_the_enable_pin_charge(ebufn):
    cell, model = ebufn
    low = model.march("TE_B", "fall", {"A": 1, "Z": 0}, 1.8, [0.0856], [5.0], "Z")["total_ff"][0]
    high = model.march("TE_B", "fall", {"A": 1, "Z": 1}, 1.8, [0.0856], [5.0], "Z")["total_ff"][0]
    # Z rises from 0 only when it starts low, and the Miller charge through X4 and X8 follows it
    assert abs(high - low) > 0.05
    assert caps.output_of(cell, "TE_B") == "Z"


# batches

@pytest.mark.parametrize("size", [1, 2, 3, 4])
def test_small_systems_against_lapack(size):
    rng = np.random.default_rng(size)
    a = rng.standard_normal((20, size, size)) + 3 * np.eye(size)
    b = rng.standard_normal((20, size))
    assert iam.solve(a, b) == pytest.approx(np.linalg.solve(a, b[..., None])[..., 0], rel=1e-12, abs=1e-14)


def test_fingers_drawn_alike_stamp_with_their_count(clkinv, tt):
    # X1, X7 and X8 are drawn Y A VPWR, so they are looked up once and counted three times
    one = caps.model_for(only(clkinv, {"X1"}), tt)
    three = caps.model_for(only(clkinv, {"X1", "X7", "X8"}), tt)
    assert len(three.which) == 1 and three.count.tolist() == [3.0]
    volts = np.zeros((2, len(one.nodes)))
    for row, (a, y) in enumerate([(0.4, 1.7), (1.1, 0.6)]):
        volts[row, one.index["A"]], volts[row, one.index["Y"]] = a, y
        volts[row, [one.index["VPWR"], one.index["VPB"]]] = 1.8
    single, triple = one.stamps(volts), three.stamps(volts)
    for a, b in ((single.current, triple.current), (single.conductance, triple.conductance),
                 (single.capacitance, triple.capacitance)):
        assert b == pytest.approx(3 * a, rel=1e-12, abs=1e-30)
    run = {"pin": "A", "edge": "rise", "side": {}, "vdd": 1.8, "slews_ns": [0.05], "loads_ff": [0.0], "output": "Y"}
    march_one = one.march(*run.values())
    march_three = three.march(*run.values())
    # with no load on Y, three fingers move it as one does and draw three times the charge
    assert march_three["total_ff"] == pytest.approx(3 * march_one["total_ff"], rel=1e-4)


def test_pins_march_together_as_alone(tt):
    cell = cells.load_cell("uf_nor3_1")
    model = caps.model_for(cell, tt)
    rows = [("A", "rise", {"B": 0, "C": 0}, 0.1, 5.0), ("B", "fall", {"A": 0, "C": 0}, 0.3, 1.0),
            ("C", "rise", {"A": 0, "B": 0}, 0.02, 20.0), ("A", "fall", {"B": 0, "C": 0}, 0.05, 2.0)]
    pins, edges, sides, slews, loads = (list(column) for column in zip(*rows))
    together = model.march(pins, edges, sides, 1.8, slews, loads, "Y")
    for k, (pin, edge, side, slew, load) in enumerate(rows):
        alone = model.march(pin, edge, side, 1.8, [slew], [load], "Y")
        for part in ("total_ff", "gate_ff", "overlap_ff", "miller_ff"):
            assert together[part][k] == pytest.approx(alone[part][0], rel=1e-6, abs=1e-9)


def test_march_refuses_rows_that_name_other_nodes(model, tt):
    nor3 = caps.model_for(cells.load_cell("uf_nor3_1"), tt)
    with pytest.raises(iam.ModelError, match="same nodes"):
        nor3.march(["A", "B"], "rise", [{"B": 0, "C": 0}, {"A": 0}], 1.8, [0.1, 0.1], [1.0, 1.0], "Y")
    with pytest.raises(iam.ModelError, match="no node"):
        model.march("Q", "rise", {}, 1.8, [0.1], [1.0], "Y")
    with pytest.raises(iam.ModelError, match="supplies"):
        model.march("A", "rise", {}, [1.8, 1.7, 1.6], [0.1, 0.1], [1.0, 1.0], "Y")


def test_drain_current_rule_leaves_the_march_within_its_own_step_error(clkinv, tt):
    # the log rule moves the pin's charge by far less than the march's 400 steps resolve
    linear = iam.CellModel(clkinv, iam.load_tables(caps.geometries(clkinv), tt.process, tt.temp, log_current=False))
    geometric = caps.model_for(clkinv, tt)
    run = ("A", "rise", {}, 1.8, [0.0856, 0.01], [8.8, 0.5], "Y")
    assert geometric.march(*run)["total_ff"] == pytest.approx(linear.march(*run)["total_ff"], rel=2e-3)
