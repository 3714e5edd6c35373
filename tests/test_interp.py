import numpy as np
import pytest

from pincap.interp import GridError, Table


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

