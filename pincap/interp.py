"""Table look-up: bilinear in vgs and vds, linear in vbs between the two nearest planes, drain current geometric in vgs."""

from pathlib import Path

import numpy as np

# the field that is interpolated in its logarithm along vgs
CURRENT = "id"


class GridError(ValueError):
    pass


class Table:
    """One device's table.

    The drain current is interpolated along vgs in its logarithm wherever the two grid values of a
    vgs interval have the same sign and neither is zero, because near and below threshold it grows
    about exponentially and a straight line over 0.05 V bends away from it. Across a sign change or
    a zero it is linear. Along vds and vbs it is linear as every other field is, so it stays exact on
    the grid and continuous across cell edges, because the rule of an interval depends only on its
    two grid values and both cells that share an edge see the same interval.
    """

    def __init__(self, vgs, vds, vbs, data, fields=(), name="table", log_current: bool = True):
        self.vgs = np.asarray(vgs, dtype=float)
        self.vds = np.asarray(vds, dtype=float)
        self.vbs = np.asarray(vbs, dtype=float)
        # read only, because the failed cells and the current's logarithms are worked out once from it
        self.data = np.array(data, dtype=float)
        self.data.flags.writeable = False
        self.fields = tuple(fields)
        self.name = name
        shape = (len(self.vbs), len(self.vgs), len(self.vds))
        if self.data.ndim != 4 or self.data.shape[:3] != shape:
            raise GridError(f"{name}: data {self.data.shape} does not fit axes {shape}")
        for axis, label in ((self.vgs, "vgs"), (self.vds, "vds"), (self.vbs, "vbs")):
            if len(axis) < 2 or np.any(np.diff(axis) <= 0):
                raise GridError(f"{name}: {label} axis must rise strictly and hold two points")
        self.current = self.fields.index(CURRENT) if CURRENT in self.fields else None
        self.log_current = log_current and self.current is not None
        self.bank = Bank([self])

    @classmethod
    def load(cls, path: Path, name: str | None = None, log_current: bool = True) -> "Table":
        with np.load(path) as store:
            return cls(store["vgs"], store["vds"], store["vbs"], store["data"],
                       [str(f) for f in store["fields"]], name or str(path), log_current)

    def same_grid(self, other: "Table") -> bool:
        return all(np.array_equal(a, b) for a, b in ((self.vgs, other.vgs), (self.vds, other.vds), (self.vbs, other.vbs)))

    def __call__(self, vgs, vds, vbs) -> np.ndarray:
        """Values at each bias, shape (..., fields). A cell touching a failed point raises."""
        return self.bank.evaluate(0, vgs, vds, vbs)[0]

    def slopes(self, vgs, vds, vbs, fields=slice(None)) -> tuple[np.ndarray, ...]:
        """Values of the chosen fields and their derivatives in vgs, vds and vbs, of the interpolant itself.

        These are the slopes of what __call__ returns, so a Newton solve on the interpolated currents
        can use them as its Jacobian. Inside a cell each is linear in the other two axes (the drain
        current's geometric along vgs), and on a grid line the cell above wins.
        """
        return self.bank.evaluate(0, vgs, vds, vbs, fields, slopes=True)


class Bank:
    """Tables on one grid, stacked so that every device of a cell is looked up in one pass."""

    def __init__(self, members: list[Table]):
        if not members:
            raise GridError("a bank needs at least one table")
        first = members[0]
        for table in members[1:]:
            if not table.same_grid(first) or table.data.shape[3] != first.data.shape[3]:
                raise GridError(f"{table.name} and {first.name} lie on different grids")
            if (table.current, table.log_current) != (first.current, first.log_current):
                raise GridError(f"{table.name} and {first.name} interpolate their current differently")
        self.members = list(members)
        self.current = first.current
        self.log_current = first.log_current
        self.axes = (first.vbs, first.vgs, first.vds)
        self.labels = ("vbs", "vgs", "vds")

        # the three axes end to end, so that one take finds a bias's grid value on any of them
        self.grid = np.concatenate(self.axes)
        self.widths = np.concatenate([np.append(np.diff(axis), 1.0) for axis in self.axes])
        self.first = np.cumsum([0] + [len(axis) for axis in self.axes[:2]])[:, None]
        self.last_interval = np.array([len(axis) - 2 for axis in self.axes])[:, None]
        self.low = np.array([axis[0] - 1e-12 for axis in self.axes])[:, None]
        self.high = np.array([axis[-1] + 1e-12 for axis in self.axes])[:, None]

        count = len(first.vds)
        plane = len(first.vgs) * count
        self.table_stride = len(first.vbs) * plane
        self.strides = np.array([plane, count, 1])[:, None]
        # corners in (vbs, vgs, vds) order, each 0 or 1 above the cell's lower corner
        self.corners = np.array([(b, g, d) for b in (0, 1) for g in (0, 1) for d in (0, 1)])
        self.offsets = (self.corners @ self.strides)[:, :1]
        data = np.stack([table.data for table in members])
        self.flat = data.reshape(-1, data.shape[-1])
        self.flat.flags.writeable = False
        self._columns = {}
        self.log_ratio = np.full(len(self.flat), np.nan)

        # a cell is refused when any of its eight corners failed
        failed = np.isnan(data).any(axis=-1)
        touched = np.zeros(failed.shape, bool)
        for db, dg, dd in self.corners:
            touched[:, :failed.shape[1] - db, :failed.shape[2] - dg, :failed.shape[3] - dd] |= \
                failed[:, db:, dg:, dd:]
        self.refused = touched.reshape(-1)
        self.any_refused = bool(self.refused.any())

        if self.log_current:
            self._log_intervals(data[..., self.current])

    def _log_intervals(self, current: np.ndarray) -> None:
        """ln(high / low) of the current over each vgs interval, or NaN where the interval is linear."""
        low, high = current[:, :, :-1, :], current[:, :, 1:, :]
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            geometric = (low * high > 0) & np.isfinite(low) & np.isfinite(high)
            rate = np.where(geometric, np.log(np.where(geometric, high / low, 1.0)), np.nan)
        last = np.full(current.shape[:2] + (1,) + current.shape[3:], np.nan)
        self.log_ratio = np.concatenate([rate, last], axis=2).reshape(-1)

    def _fields(self, fields, single: bool = False) -> tuple[np.ndarray, int | None]:
        """The chosen columns as one contiguous array, in single or double precision, and where the
        current sits among them if it is interpolated by its own rule."""
        key = ((fields.start, fields.stop, fields.step) if isinstance(fields, slice) else tuple(np.ravel(fields)), single)
        if key not in self._columns:
            chosen = np.atleast_1d(np.arange(self.flat.shape[1])[fields if isinstance(fields, slice) else list(fields)])
            columns = np.ascontiguousarray(self.flat[:, chosen], dtype=np.float32 if single else float)
            found = np.flatnonzero(chosen == self.current) if self.log_current else []
            self._columns[key] = (columns, int(found[0]) if len(found) else None)
        return self._columns[key]

    def _locate(self, biases, which):
        """Lower grid index, fraction and span of each bias, each (3, M) in vbs, vgs, vds order."""
        inside = (biases >= self.low) & (biases <= self.high)
        if not inside.all():
            axis, k = (int(i[0]) for i in np.nonzero(~inside))
            low, high = self.axes[axis][0], self.axes[axis][-1]
            raise GridError(f"{self.members[int(which[k])].name}: {self.labels[axis]}={biases[axis, k]:.4f} V "
                            f"is outside {low:g}..{high:g} V")
        lower = np.empty(biases.shape, dtype=np.intp)
        for k, axis in enumerate(self.axes):
            lower[k] = np.searchsorted(axis, biases[k], side="right")
        lower -= 1
        np.minimum(lower, self.last_interval, out=lower)
        np.maximum(lower, 0, out=lower)
        on_grid = lower + self.first
        span = self.widths[on_grid]
        fraction = (biases - self.grid[on_grid]) / span
        np.minimum(fraction, 1.0, out=fraction)
        np.maximum(fraction, 0.0, out=fraction)
        return lower, fraction, span

    def _cells(self, which, lower) -> np.ndarray:
        """Flat index of each bias's lower corner; a cell that touches a failed point raises."""
        base = which * self.table_stride + (lower * self.strides).sum(axis=0)
        if self.any_refused:
            refused = self.refused[base]
            if refused.any():
                self._refuse(base[refused][0])
        return base

    def evaluate(self, which, vgs, vds, vbs, fields=slice(None), slopes: bool = False,
                 linear: bool = False) -> tuple[np.ndarray, ...]:
        """Values of table which at each bias (and their slopes in vgs, vds and vbs), shape (..., fields).

        linear takes the current linear along vgs everywhere, as every other field is.
        """
        vgs, vds, vbs, which = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float),
                                                   np.asarray(vbs, float), np.asarray(which, int))
        shape = vgs.shape
        which = which.ravel()
        biases = np.array([vbs.ravel(), vgs.ravel(), vds.ravel()])
        lower, fraction, span = self._locate(biases, which)
        points = self._cells(which, lower) + self.offsets  # (8, M)
        columns, position = self._fields(fields)
        corners = np.take(columns, points, axis=0)  # (8, M, F)

        # linear weights of each axis, lower corner first; their slopes are -1 and +1 over the span
        weight = np.array([1 - fraction, fraction])  # (2, 3, M)
        wb, wg, wd = weight[:, 0], weight[:, 1], weight[:, 2]
        weights = [_outer(wb, wg, wd)]
        if slopes:
            step = np.array([-1 / span, 1 / span])
            weights += [_outer(wb, step[:, 1], wd), _outer(wb, wg, step[:, 2]), _outer(step[:, 0], wg, wd)]
        sums = [np.einsum("km,kmf->mf", w, corners) for w in weights]

        if position is not None:
            # the four vgs intervals of the cell, one for each (vbs, vds) corner pair, (4, M)
            low, high = corners[_LOW_VGS, :, position], corners[_HIGH_VGS, :, position]
            rate = np.full(low.shape, np.nan) if linear else self.log_ratio[points[_LOW_VGS]]
            along = _along_vgs(low, high, rate, fraction[1])
            outer = (wb[:, None, :] * wd[None, :, :]).reshape(4, -1)
            sums[0][:, position] = np.einsum("km,km->m", outer, along)
            if slopes:
                by_vgs = np.where(np.isnan(rate), high - low, along * rate)
                sums[1][:, position] = np.einsum("km,km->m", outer, by_vgs) / span[1]
                # along is indexed (vbs, vds): rows 0 and 1 on the lower vbs plane, 0 and 2 at the lower vds
                sums[2][:, position] = (wb[0] * (along[1] - along[0]) + wb[1] * (along[3] - along[2])) / span[2]
                sums[3][:, position] = (wd[0] * (along[2] - along[0]) + wd[1] * (along[3] - along[1])) / span[0]
        return tuple(total.reshape(shape + (total.shape[-1],)) for total in sums)

    def _refuse(self, base) -> None:
        for offset in self.offsets[:, 0]:
            point = int(base + offset)
            if np.isnan(self.flat[point]).any():
                table, rest = divmod(point, self.table_stride)
                ib, rest = divmod(rest, int(self.strides[0, 0]))
                ig, idd = divmod(rest, int(self.strides[1, 0]))
                vbs, vgs, vds = self.axes
                raise GridError(f"{self.members[table].name}: failed table point at vgs={vgs[ig]:g} "
                                f"vds={vds[idd]:g} vbs={vbs[ib]:g} V")
        raise GridError("a refused cell without a failed corner")


class Follower:
    """Values of a fixed set of points that move a little at a time, as the march's devices do.

    A device crosses a grid line every ten steps or so, so the eight corners of each point's cell
    are kept, field by field, and read again only for the points that left their cell. Values are
    summed in single precision, as the tables are stored, which rounds them by about 1e-7 of
    themselves and halves the memory traffic of a large batch.
    """

    def __init__(self, bank: Bank, which, fields, scale=None):
        self.bank = bank
        self.which = np.ravel(which)
        # every value of a point times its scale (a count of fingers), applied once a cell is read
        self.scale = None if scale is None else np.ravel(scale).astype(np.float32)
        self.columns, self.position = bank._fields(fields, single=True)
        self.rates = bank.log_ratio.astype(np.float32)
        count = len(self.which)
        self.base = np.full(count, -1)
        self.low = np.full((3, count), np.inf)  # each point's cell on the vbs, vgs and vds axes
        self.high = np.full((3, count), -np.inf)
        self.last = np.zeros((3, count), bool)  # the last interval of an axis also holds its end
        self.corners = np.zeros((8, self.columns.shape[1], count), np.float32)  # (corner, field, point)
        self.rate = np.zeros((4, count), np.float32)

    def __call__(self, vgs, vds, vbs) -> np.ndarray:
        """Values at each bias, (fields, M) float32, in the order of the points."""
        biases = np.array([np.ravel(vbs), np.ravel(vgs), np.ravel(vds)])
        inside = (biases >= self.low) & ((biases < self.high) | (self.last & (biases <= self.high)))
        left = np.flatnonzero(~inside.all(axis=0))
        if len(left):
            self._move(biases[:, left], left)
        fraction = (biases - self.low) / (self.high - self.low)

        tb, tg, td = fraction.astype(np.float32)
        weights = _outer(np.array([1 - tb, tb]), np.array([1 - tg, tg]), np.array([1 - td, td]))
        values = np.einsum("km,kfm->fm", weights, self.corners)
        if self.position is not None:
            current = self.corners[:, self.position]
            along = _along_vgs(current[_LOW_VGS], current[_HIGH_VGS], self.rate, tg)
            outer = (np.array([1 - tb, tb])[:, None, :] * np.array([1 - td, td])[None, :, :]).reshape(4, -1)
            values[self.position] = np.einsum("km,km->m", outer, along)
        return values

    def _move(self, biases, left) -> None:
        """Find the cells of the points that left theirs, and read the corners of any new cell."""
        bank = self.bank
        lower, _, _ = bank._locate(biases, self.which[left])
        on_grid = lower + bank.first
        self.low[:, left] = bank.grid[on_grid]
        self.high[:, left] = bank.grid[on_grid + 1]
        self.last[:, left] = lower == bank.last_interval
        base = bank._cells(self.which[left], lower)
        moved = base != self.base[left]
        base, left = base[moved], left[moved]
        points = base + bank.offsets
        corners = np.take(self.columns, points, axis=0)
        if self.scale is not None:
            corners *= self.scale[left][:, None]
        self.corners[:, :, left] = corners.transpose(0, 2, 1)
        self.rate[:, left] = self.rates[points[_LOW_VGS]]
        self.base[left] = base


# corners of the bank with the lower and the upper vgs, in (vbs, vds) order
_LOW_VGS = [0, 1, 4, 5]
_HIGH_VGS = [2, 3, 6, 7]


def _outer(b, g, d) -> np.ndarray:
    """(8, M) products of per-axis weights (2, M), in the corner order of the bank."""
    return (b[:, None, None, :] * g[None, :, None, :] * d[None, None, :, :]).reshape(8, -1)


def _along_vgs(low, high, rate, fraction):
    """The current at a fraction of each vgs interval: geometric where rate is finite, else linear."""
    linear = low + fraction * (high - low)
    return np.where(np.isnan(rate), linear, low * np.exp(fraction * rate))
