import numpy as np
import pytest

from pincap.interp import Bank, Follower, GridError, Table


def corners_table(failed=None):
    # every corner value differs, so a swapped axis or weight shows
    vgs, vds, vbs = [0.0, 0.5], [0.0, 0.2], [-0.3, 0.0]
    data = np.zeros((2, 2, 2, 1))
    values = iter([1.0, 2.0, 3.5, 7.0, 11.0, 13.0, 17.5, 19.0])
    for b in range(2):
        for g in range(2):
            for d in range(2):
                data[b, g, d, 0] = next(values)
    if failed is not None:
        data[failed] = np.nan
    return Table(vgs, vds, vbs, data, ["x"])


def test_bilinear_by_hand_off_grid_in_both_axes():
    table = corners_table()
    # vgs 0.1 -> 0.2 of the way, vds 0.15 -> 0.75, vbs -0.3 plane
    expected = (0.8 * 0.25 * 1.0 + 0.8 * 0.75 * 2.0 + 0.2 * 0.25 * 3.5 + 0.2 * 0.75 * 7.0)
    assert table(0.1, 0.15, -0.3)[0] == pytest.approx(expected, rel=1e-12)


def test_linear_between_vbs_planes():
    table = corners_table()
    low = table(0.1, 0.15, -0.3)[0]
    high = table(0.1, 0.15, 0.0)[0]
    assert table(0.1, 0.15, -0.1)[0] == pytest.approx(low + (high - low) * (0.2 / 0.3), rel=1e-12)


def bilinear_table():
    """3 + 2 vgs + 5 vds + 7 vgs vds + 11 vbs on an uneven grid, which interpolation returns exactly."""
    vgs = np.array([0.0, 0.1, 0.3, 0.6])
    vds = np.array([0.0, 0.2, 0.5])
    vbs = np.array([-1.0, -0.5, 0.0])
    g, d, b = np.meshgrid(vgs, vds, vbs, indexing="ij")
    values = (3 + 2 * g + 5 * d + 7 * g * d + 11 * b).transpose(2, 0, 1)[..., None]
    return Table(vgs, vds, vbs, values, ["x"])


def test_last_interval_of_each_axis():
    table = bilinear_table()
    # a bilinear function comes back exactly, also in each axis's last interval
    for point in [(0.45, 0.35, -0.25), (0.59, 0.49, -0.01), (0.6, 0.5, 0.0), (0.05, 0.1, -0.75)]:
        gq, dq, bq = point
        assert table(*point)[0] == pytest.approx(3 + 2 * gq + 5 * dq + 7 * gq * dq + 11 * bq, rel=1e-12)


def test_outside_the_grid_raises():
    table = corners_table()
    for point in [(0.51, 0.1, -0.1), (-0.01, 0.1, -0.1), (0.2, 0.21, -0.1), (0.2, 0.1, 0.01), (0.2, 0.1, -0.31)]:
        with pytest.raises(GridError, match="outside"):
            table(*point)


def test_failed_point_is_refused_by_name():
    table = corners_table(failed=(1, 1, 0, 0))
    with pytest.raises(GridError, match=r"vgs=0.5 vds=0 vbs=0"):
        table(0.4, 0.05, -0.05)


def test_failed_point_spoils_only_its_own_cells():
    data = np.arange(12.0).reshape(2, 3, 2, 1)
    data[:, 2, :, 0] = np.nan
    table = Table([0.0, 0.5, 1.0], [0.0, 0.2], [-0.3, 0.0], data)
    assert np.isfinite(table(0.25, 0.1, -0.1)[0])
    with pytest.raises(GridError, match="vgs=1"):
        table(0.75, 0.1, -0.1)


def test_nan_input_raises():
    with pytest.raises(GridError):
        corners_table()(np.nan, 0.1, -0.1)


def test_axes_must_rise():
    with pytest.raises(GridError):
        Table([0.0, 0.0], [0.0, 1.0], [0.0, 1.0], np.zeros((2, 2, 2, 1)))


def test_slopes_by_hand_off_grid_in_both_axes():
    table = corners_table()
    values, by_vgs, by_vds, by_vbs = table.slopes(0.1, 0.15, -0.1)
    # on the vbs = -0.3 plane (corners 1, 2, 3.5, 7) and the vbs = 0 plane (11, 13, 17.5, 19)
    low_vgs = (0.25 * (3.5 - 1.0) + 0.75 * (7.0 - 2.0)) / 0.5
    high_vgs = (0.25 * (17.5 - 11.0) + 0.75 * (19.0 - 13.0)) / 0.5
    assert by_vgs[0] == pytest.approx(low_vgs + (high_vgs - low_vgs) * (0.2 / 0.3), rel=1e-12)
    low_vds = (0.8 * (2.0 - 1.0) + 0.2 * (7.0 - 3.5)) / 0.2
    high_vds = (0.8 * (13.0 - 11.0) + 0.2 * (19.0 - 17.5)) / 0.2
    assert by_vds[0] == pytest.approx(low_vds + (high_vds - low_vds) * (0.2 / 0.3), rel=1e-12)
    assert by_vbs[0] == pytest.approx((table(0.1, 0.15, 0.0)[0] - table(0.1, 0.15, -0.3)[0]) / 0.3, rel=1e-12)
    assert values[0] == pytest.approx(table(0.1, 0.15, -0.1)[0], rel=1e-12)


def test_slopes_in_last_interval_are_the_interpolants_own():
    table = bilinear_table()
    for gq, dq, bq in [(0.45, 0.35, -0.25), (0.59, 0.49, -0.01), (0.05, 0.1, -0.75)]:
        _, by_vgs, by_vds, by_vbs = table.slopes(gq, dq, bq)
        assert by_vgs[0] == pytest.approx(2 + 7 * dq, rel=1e-12)
        assert by_vds[0] == pytest.approx(5 + 7 * gq, rel=1e-12)
        assert by_vbs[0] == pytest.approx(11, rel=1e-12)


def test_slopes_match_a_finite_difference_of_the_values():
    table = corners_table()
    step = 1e-7
    point = np.array([0.37, 0.04, -0.22])
    slopes = [s[0] for s in table.slopes(*point)[1:]]
    for axis in range(3):
        shift = np.zeros(3)
        shift[axis] = step
        difference = (table(*(point + shift))[0] - table(*(point - shift))[0]) / (2 * step)
        assert slopes[axis] == pytest.approx(difference, rel=1e-6)


def test_slopes_refuse_what_values_refuse():
    table = corners_table()
    with pytest.raises(GridError, match="outside"):
        table.slopes(0.51, 0.1, -0.1)
    table = corners_table(failed=(1, 1, 0, 0))
    with pytest.raises(GridError, match="failed table point"):
        table.slopes(0.4, 0.05, -0.05)


# the drain current's rule: geometric along vgs where an interval keeps its sign, linear elsewhere

CURRENT_VGS = [0.0, 0.5, 1.0]
CURRENT_VDS = [0.0, 0.2, 0.4]
CURRENT_VBS = [-0.3, 0.0]


def current_table(log_current=True, id_values=None):
    """id over a 2 x 3 x 3 grid whose values all differ, beside a field x that stays trilinear."""
    shape = (len(CURRENT_VBS), len(CURRENT_VGS), len(CURRENT_VDS))
    if id_values is None:
        id_values = np.array([1e-9, 3e-9, 4e-9, 2e-6, 5e-6, 7e-6, 1e-4, 3e-4, 4e-4,
                              3e-10, 7e-10, 8e-10, 5e-7, 9e-7, 1.1e-6, 2e-5, 6e-5, 9e-5]).reshape(shape)
    data = np.stack([id_values, np.arange(18.0).reshape(shape) ** 1.5], axis=-1)
    return Table(CURRENT_VGS, CURRENT_VDS, CURRENT_VBS, data, ["id", "x"], log_current=log_current)


def current_by_hand(table, vgs, vds, vbs):
    """The rule written out: each (vbs, vds) corner along vgs, then linear in vds and vbs."""
    ig = min(np.searchsorted(table.vgs, vgs, side="right") - 1, len(table.vgs) - 2)
    idd = min(np.searchsorted(table.vds, vds, side="right") - 1, len(table.vds) - 2)
    tg = (vgs - table.vgs[ig]) / (table.vgs[ig + 1] - table.vgs[ig])
    td = (vds - table.vds[idd]) / (table.vds[idd + 1] - table.vds[idd])
    tb = (vbs - table.vbs[0]) / (table.vbs[1] - table.vbs[0])
    total = 0.0
    for b, wb in ((0, 1 - tb), (1, tb)):
        for d, wd in ((0, 1 - td), (1, td)):
            low, high = table.data[b, ig, idd + d, 0], table.data[b, ig + 1, idd + d, 0]
            along = low * (high / low) ** tg if low * high > 0 else low + tg * (high - low)
            total += wb * wd * along
    return total


@pytest.mark.parametrize("point", [(0.2, 0.15, -0.1), (0.8, 0.33, -0.05), (0.95, 0.39, -0.29), (0.05, 0.01, -0.2)])
def test_current_is_geometric_along_vgs_off_the_grid(point):
    # the second and third points lie in the last interval of vgs and vds
    table = current_table()
    assert table(*point)[0] == pytest.approx(current_by_hand(table, *point), rel=1e-12)
    linear = current_table(log_current=False)
    assert table(*point)[1] == pytest.approx(linear(*point)[1], rel=1e-12)
    # a convex current in vgs lies below the straight line through its grid values
    assert table(*point)[0] < linear(*point)[0]


def test_current_is_exact_on_the_grid():
    table = current_table()
    for b, vbs in enumerate(table.vbs):
        for g, vgs in enumerate(table.vgs):
            for d, vds in enumerate(table.vds):
                assert table(vgs, vds, vbs)[0] == pytest.approx(table.data[b, g, d, 0], rel=1e-12)


@pytest.mark.parametrize("edge, axis", [(0.5, 0), (0.2, 1)])
def test_current_is_continuous_across_cell_edges(edge, axis):
    table = current_table()
    point = np.array([0.3, 0.27, -0.12])
    below, above = point.copy(), point.copy()
    below[axis], above[axis] = edge - 1e-12, edge
    assert table(*below)[0] == pytest.approx(table(*above)[0], rel=1e-9)


def test_current_falls_back_to_linear_across_a_sign_change_and_a_zero():
    values = current_table().data[..., 0].copy()
    values[:, 0, 0] = 0.0  # the first vgs interval at vds 0 starts at zero
    values[:, 1, 1] = -values[:, 1, 1]  # both vgs intervals at vds 0.2 change sign
    table = current_table(id_values=values)
    for point in [(0.2, 0.0, -0.3), (0.2, 0.1, -0.3), (0.7, 0.2, 0.0), (0.7, 0.3, -0.1)]:
        assert table(*point)[0] == pytest.approx(current_by_hand(table, *point), rel=1e-12)
    # on the vds 0 row the second interval keeps its sign, so it stays geometric
    low, high = values[1, 1, 0], values[1, 2, 0]
    assert table(0.75, 0.0, 0.0)[0] == pytest.approx(low * (high / low) ** 0.5, rel=1e-12)
    assert table(0.25, 0.0, 0.0)[0] == pytest.approx(0.5 * values[1, 1, 0], rel=1e-12)


def test_current_slopes_match_a_finite_difference_under_both_rules():
    values = current_table().data[..., 0].copy()
    values[:, 1, 1] = -values[:, 1, 1]
    step = 1e-7
    for table in (current_table(), current_table(id_values=values)):
        for point in ([0.31, 0.13, -0.17], [0.77, 0.26, -0.08]):
            point = np.array(point)
            slopes = [s[0] for s in table.slopes(*point, fields=slice(0, 1))[1:]]
            for axis in range(3):
                shift = np.zeros(3)
                shift[axis] = step
                difference = (table(*(point + shift))[0] - table(*(point - shift))[0]) / (2 * step)
                assert slopes[axis] == pytest.approx(difference, rel=1e-5)


def test_bank_refuses_tables_on_different_grids():
    other = Table([0.0, 0.6, 1.0], CURRENT_VDS, CURRENT_VBS, np.ones((2, 3, 3, 2)), ["id", "x"])
    with pytest.raises(GridError, match="different grids"):
        Bank([current_table(), other])
    with pytest.raises(GridError, match="differently"):
        Bank([current_table(), current_table(log_current=False)])


def test_follower_keeps_to_the_table_while_points_move():
    table = current_table()
    bank = Bank([table, current_table(log_current=True, id_values=-current_table().data[..., 0])])
    follower = Follower(bank, [0, 1, 0], [0, 1])
    rng = np.random.default_rng(5)
    start = np.array([[0.2, 0.1, -0.2], [0.6, 0.3, -0.1], [0.9, 0.05, -0.25]])
    for step in range(40):
        point = np.clip(start + 0.02 * step * rng.standard_normal(start.shape), [0, 0, -0.3], [1.0, 0.4, 0.0])
        found = follower(point[:, 0], point[:, 1], point[:, 2])
        expected = bank.evaluate([0, 1, 0], point[:, 0], point[:, 1], point[:, 2])[0]
        # single precision, as the tables are stored
        assert found.T == pytest.approx(expected, rel=2e-6)
    with pytest.raises(GridError, match="outside"):
        follower([0.2, 1.01, 0.3], [0.1, 0.1, 0.1], [-0.1, -0.1, -0.1])


def test_follower_refuses_a_cell_with_a_failed_point():
    data = current_table().data.copy()
    data[1, 2, 2] = np.nan
    follower = Follower(Bank([Table(CURRENT_VGS, CURRENT_VDS, CURRENT_VBS, data, ["id", "x"])]), [0], [0, 1])
    follower([0.2], [0.1], [-0.1])
    with pytest.raises(GridError, match="vgs=1 vds=0.4 vbs=0"):
        follower([0.8], [0.3], [-0.1])
