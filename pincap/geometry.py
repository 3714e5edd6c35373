"""The W by L loop: tables at W 0.42 and 2.0 um by L 0.15 and 0.5 um, and how well W scales."""

import json

import numpy as np

from . import kit, tables

DEVICES = ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")
WIDTHS = (0.42, 2.0)
LENGTHS = (0.15, 0.5)
PROCESS = "tt"
TEMP = 25.0

# fields compared, with the names a timing engineer reads them by
COMPARED = {"id": "id", "g_dg": "gm", "g_dd": "gds", "c_gg": "cgg", "c_gd": "cgd", "c_dd": "cdd"}

# the bias region the twins work in (oriented), and the share of a field's largest value below
# which a point is too small to give a meaningful ratio
REGION = {"vgs": (0.0, 1.8), "vds": (0.05, 1.8), "vbs": (-1.8, 0.0)}
FLOOR_SHARE = 1e-3


def geometries() -> list[tables.Geometry]:
    return [tables.Geometry(device, w, l) for device in DEVICES for w in WIDTHS for l in LENGTHS]


def region_mask(vgs, vds, vbs) -> np.ndarray:
    """Boolean mask [vbs, vgs, vds] of the working region."""
    inside = [(axis >= low - 1e-9) & (axis <= high + 1e-9)
              for axis, (low, high) in ((vbs, REGION["vbs"]), (vgs, REGION["vgs"]), (vds, REGION["vds"]))]
    return inside[0][:, None, None] & inside[1][None, :, None] & inside[2][None, None, :]


def scaling_error(source: np.ndarray, w_source: float, fresh: np.ndarray, w_fresh: float, mask: np.ndarray) -> dict:
    """Relative error of a table scaled by W against a fresh table of the same field, over the mask."""
    if source.shape != fresh.shape or mask.shape != fresh.shape:
        raise ValueError(f"tables of shapes {source.shape} and {fresh.shape} with mask {mask.shape}")
    scaled = source * (w_fresh / w_source)
    values = fresh[mask]
    if values.size == 0 or np.isnan(values).any() or np.isnan(scaled[mask]).any():
        raise ValueError("no points, or a NaN point, in the compared region")
    floor = FLOOR_SHARE * np.max(np.abs(values))
    if floor == 0:
        raise ValueError("the fresh table is zero over the compared region")
    keep = np.abs(values) >= floor
    error = (scaled[mask][keep] - values[keep]) / values[keep]
    worst = int(np.argmax(np.abs(error)))
    return {"points": int(keep.sum()), "median_pct": float(100 * np.median(np.abs(error))),
            "p95_pct": float(100 * np.percentile(np.abs(error), 95)), "worst_pct": float(100 * error[worst])}


def main_geometry(count: int | None = None) -> int:
    paths = tables.build(geometries(), PROCESS, [TEMP], count, by="device")
    data = {}
    for (tag, _), path in paths.items():
        with np.load(path) as stored:
            data[tag] = stored["data"].astype(float)
            axes = stored["vgs"], stored["vds"], stored["vbs"]
    mask = region_mask(*axes)

    rows = []
    for device in DEVICES:
        for l in LENGTHS:
            narrow, wide = (tables.Geometry(device, w, l) for w in WIDTHS)
            for source, target in ((narrow, wide), (wide, narrow)):
                for index, name in enumerate(tables.FIELDS):
                    if name not in COMPARED:
                        continue
                    figure = scaling_error(data[source.tag][..., index], source.w, data[target.tag][..., index],
                                           target.w, mask)
                    rows.append({"device": device, "l": l, "from_w": source.w, "to_w": target.w,
                                 "field": COMPARED[name]} | figure)

    report = kit.BUILD / "reports" / "geometry.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(json.dumps({"process": PROCESS, "temp": TEMP, "region": REGION, "rows": rows}, indent=1))
    print(f"W scaling at {PROCESS} {TEMP:g} C, relative error of a table scaled by W against a fresh one")
    print(f"{'device':15} {'L':>5} {'W from':>7} {'to':>5} {'field':6} {'median %':>9} {'95th %':>8} {'worst %':>8}")
    for row in rows:
        print(f"{row['device']:15} {row['l']:5g} {row['from_w']:7g} {row['to_w']:5g} {row['field']:6} "
              f"{row['median_pct']:9.2f} {row['p95_pct']:8.2f} {row['worst_pct']:8.2f}")
    return 0
