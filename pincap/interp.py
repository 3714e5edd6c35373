"""Table look-up: bilinear in vgs and vds, linear in vbs between the two nearest planes."""

from pathlib import Path

import numpy as np


class GridError(ValueError):
    pass


class Table:
    def __init__(self, vgs, vds, vbs, data, fields=(), name="table"):
        self.vgs = np.asarray(vgs, dtype=float)
        self.vds = np.asarray(vds, dtype=float)
        self.vbs = np.asarray(vbs, dtype=float)
        self.data = np.asarray(data, dtype=float)
        self.fields = tuple(fields)
        self.name = name
        shape = (len(self.vbs), len(self.vgs), len(self.vds))
        if self.data.shape[:3] != shape:
            raise GridError(f"{name}: data {self.data.shape} does not fit axes {shape}")
        for axis, label in ((self.vgs, "vgs"), (self.vds, "vds"), (self.vbs, "vbs")):
            if len(axis) < 2 or np.any(np.diff(axis) <= 0):
                raise GridError(f"{name}: {label} axis must rise strictly and hold two points")

    @classmethod
    def load(cls, path: Path, name: str | None = None) -> "Table":
        with np.load(path) as store:
            return cls(store["vgs"], store["vds"], store["vbs"], store["data"],
                       [str(f) for f in store["fields"]], name or str(path))

    def _locate(self, axis, values, label):
        values = np.asarray(values, dtype=float)
        low, high = axis[0], axis[-1]
        outside = (values < low - 1e-12) | (values > high + 1e-12) | ~np.isfinite(values)
        if np.any(outside):
            bad = values[outside][0]
            raise GridError(f"{self.name}: {label}={bad:.4f} V is outside {low:g}..{high:g} V")
        index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, len(axis) - 2)
        fraction = (values - axis[index]) / (axis[index + 1] - axis[index])
        return index, np.clip(fraction, 0.0, 1.0)

    def __call__(self, vgs, vds, vbs) -> np.ndarray:
        """Values at each bias, shape (..., fields). A cell touching a failed point raises."""
        return self._evaluate(vgs, vds, vbs, slice(None), False)[0]

    def slopes(self, vgs, vds, vbs, fields=slice(None)) -> tuple[np.ndarray, ...]:
        """Values of the chosen fields and their derivatives in vgs, vds and vbs, of the interpolant itself.

        These are the slopes of what __call__ returns, so a Newton solve on the interpolated currents
        can use them as its Jacobian. Inside a cell each is linear in the other two axes, and on a grid
        line the cell above wins.
        """
        return self._evaluate(vgs, vds, vbs, fields, True)

    def _evaluate(self, vgs, vds, vbs, fields, slopes: bool):
        vgs, vds, vbs = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float), np.asarray(vbs, float))
        shape = vgs.shape
        vgs, vds, vbs = vgs.ravel(), vds.ravel(), vbs.ravel()
        ig, tg = self._locate(self.vgs, vgs, "vgs")
        idd, td = self._locate(self.vds, vds, "vds")
        ib, tb = self._locate(self.vbs, vbs, "vbs")
        spans = [(self.vbs[ib + 1] - self.vbs[ib]), (self.vgs[ig + 1] - self.vgs[ig]), (self.vds[idd + 1] - self.vds[idd])]
        sums = [0.0, 0.0, 0.0, 0.0] if slopes else [0.0]
        for db, wb in ((0, 1 - tb), (1, tb)):
            for dg, wg in ((0, 1 - tg), (1, tg)):
                for dd, wd in ((0, 1 - td), (1, td)):
                    corner = self.data[ib + db, ig + dg, idd + dd]
                    bad = np.isnan(corner).any(axis=1)
                    if np.any(bad):
                        k = int(np.flatnonzero(bad)[0])
                        raise GridError(
                            f"{self.name}: failed table point at vgs={self.vgs[ig[k] + dg]:g} "
                            f"vds={self.vds[idd[k] + dd]:g} vbs={self.vbs[ib[k] + db]:g} V"
                        )
                    corner = corner[:, fields]
                    weights = [wb * wg * wd]
                    if slopes:
                        # the derivative of each linear weight is +1 or -1 over its interval
                        sign_b, sign_g, sign_d = (2 * db - 1), (2 * dg - 1), (2 * dd - 1)
                        weights += [wb * sign_g / spans[1] * wd, wb * wg * sign_d / spans[2], sign_b / spans[0] * wg * wd]
                    for position, weight in enumerate(weights):
                        sums[position] = sums[position] + weight[:, None] * corner
        return tuple(total.reshape(shape + (total.shape[-1],)) for total in sums)
