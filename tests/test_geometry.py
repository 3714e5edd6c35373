import numpy as np
import pytest

from pincap import geometry, tables


def test_scaled_table_error_by_hand():
    fresh = np.array([10.0, 20.0, 40.0, 80.0])
    source = np.array([2.0, 4.2, 8.0, 16.8])   # at a fifth of the width
    mask = np.ones(4, dtype=bool)
    figure = geometry.scaling_error(source, 1.0, fresh, 5.0, mask)
    # scaled: 10, 21, 40, 84, so errors 0, +5, 0, +5 percent
    assert figure["points"] == 4
    assert figure["median_pct"] == pytest.approx(2.5)
    assert figure["worst_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_keeps_its_sign_whichever_comes_first(order):
    fresh = np.array([10.0, 10.0])
    source = np.array([9.0, 10.5])[::order]
    figure = geometry.scaling_error(source, 1.0, fresh, 1.0, np.ones(2, dtype=bool))
    assert figure["worst_pct"] == pytest.approx(-10.0)


def test_points_below_the_floor_are_left_out_just_past_it():
    peak = 1.0
    fresh = np.array([peak, 0.99e-3 * peak, 1.01e-3 * peak])
    source = np.array([peak, 0.0, 1.01e-3 * peak])
    figure = geometry.scaling_error(source, 1.0, fresh, 1.0, np.ones(3, dtype=bool))
    assert figure["points"] == 2 and figure["worst_pct"] == 0.0


def test_nan_empty_or_mismatched_tables_fail():
    mask = np.ones(2, dtype=bool)
    with pytest.raises(ValueError):
        geometry.scaling_error(np.array([1.0, np.nan]), 1.0, np.array([1.0, 1.0]), 1.0, mask)
    with pytest.raises(ValueError):
        geometry.scaling_error(np.ones(2), 1.0, np.ones(2), 1.0, np.zeros(2, dtype=bool))
    with pytest.raises(ValueError):
        geometry.scaling_error(np.ones(3), 1.0, np.ones(2), 1.0, mask)


def test_region_covers_the_working_biases_only():
    mask = geometry.region_mask(tables.VGS, tables.VDS, tables.VBS)
    assert mask.shape == (len(tables.VBS), len(tables.VGS), len(tables.VDS))
    vbs, vgs, vds = (axis[np.any(mask, axis=tuple(i for i in range(3) if i != k))]
                     for k, axis in enumerate((tables.VBS, tables.VGS, tables.VDS)))
    assert (vbs.min(), vbs.max()) == (-1.8, 0.0)
    assert (vgs.min(), vgs.max()) == (0.0, 1.8)
    assert (vds.min(), vds.max()) == (0.05, 1.8)


def test_study_covers_every_device_at_both_widths_and_lengths():
    assert len(geometry.geometries()) == 12
    sessions = tables.sessions_of([tables.Spec(g, "tt", 25.0) for g in geometry.geometries()], by="device")
    assert len(sessions) == 3 and all(len(s.specs) == 4 for s in sessions)
