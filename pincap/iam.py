"""The cell's indefinite admittance matrix from the device tables, and the march along an input ramp.

Every device is looked up with its source at the lower potential (higher for a pfet), so a device
whose drain and source trade places during a transition is swapped back at each step. Its currents,
conductances and capacitances are stamped into one admittance matrix of the whole cell, whose rows
and columns sum to zero. The march takes one linearised backward-Euler step of that matrix per
slice of the input ramp and sums the charge that flows into the pin.
"""

import functools
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import tables
from .interp import Bank, Follower, GridError, Table

RAIL_HIGH = ("VPWR", "VPB")
RAIL_LOW = ("VGND", "VNB")
STEPS = 400
WINDOW = (0, 200)  # an input pin's capacitance: from the ramp's start to its 50 percent crossing
SLEW_WINDOW = (80, 320)  # steps of the 20 and 80 percent crossings of the ramp
DELAY_WINDOW = (0, 200)  # from the ramp's start to its 50 percent crossing
DC_ITERATIONS = 200
DC_LIMIT_V = 0.2
DC_TOLERANCE_V = 1e-9
DC_SETTLE_V = 1e-4  # the linear current's stage only brings Newton near the root
THRESHOLD_ITERATIONS = 60
THRESHOLD_TOLERANCE_V = 1e-6

ALL_FIELDS = tuple(range(len(tables.FIELDS)))


@functools.cache
def _payload(fields: tuple) -> tuple:
    """(matrix, row, column) of each table field in the stamps, or None for a current."""
    out = []
    for field in fields:
        if field < tables.G_SLICE.start:
            out.append(None)
        else:
            kind, entry = divmod(field - tables.G_SLICE.start, 16)
            out.append((kind, *divmod(entry, 4)))
    return tuple(out)


# the Jacobian of the DC solve, one (4, 4) matrix a device
SLOPE_PAYLOAD = tuple((0, r, c) for r in range(4) for c in range(4))


class ModelError(RuntimeError):
    pass


@dataclass
class Stamps:
    current: np.ndarray  # (B, N) into the devices from each node
    conductance: np.ndarray  # (B, N, N)
    capacitance: np.ndarray  # (B, N, N)


class Frame:
    """Node numbers of every device's terminals, (D, 4) for all rows alike or (B, D, 4) one set a
    row, and the stamp bins that follow from them."""

    def __init__(self, terminals: np.ndarray):
        self.terminals = terminals
        self.layouts = {}
        self._flat = None

    def flat_terminals(self, count: int) -> np.ndarray:
        """Places of the terminals' voltages in a flattened (B, N) array, (4, B, D)."""
        if self._flat is None:
            rows = np.arange(self.terminals.shape[0])[:, None, None]
            self._flat = np.moveaxis(rows * count + self.terminals, -1, 0).copy()
        return self._flat


class Slots:
    """Where a row of summed stamps keeps each node's current (vector, (N,)) and each entry of G and
    C (matrix, (2, N, N)); -1 leaves it out. Entries that share a slot are summed."""

    def __init__(self, vector: np.ndarray, matrix: np.ndarray):
        self.vector = vector
        self.matrix = matrix
        self.vector_size = int(vector.max()) + 1
        self.matrix_size = int(matrix.max()) + 1
        self.key = (vector.tobytes(), matrix.tobytes())


class CellModel:
    def __init__(self, cell, tables_by_geometry: dict):
        self.cell = cell
        self.nodes = sorted({n for d in cell.devices for n in (d.drain, d.gate, d.source, d.bulk)} | set(cell.ports))
        self.index = {name: i for i, name in enumerate(self.nodes)}
        members, which, terminals, polarity, names = [], [], [], [], []
        for key, table in tables_by_geometry.items():
            devices = [d for d in cell.devices if (d.model.split("__")[-1], round(d.w_um, 4), round(d.l_um, 4)) == key]
            if not devices:
                continue
            members.append(table)
            for d in devices:
                which.append(len(members) - 1)
                terminals.append(tuple(self.index[n] for n in (d.drain, d.gate, d.source, d.bulk)))
                polarity.append(tables.POLARITY[key[0]])
                names.append(d.name)
        if len(names) != len(cell.devices):
            have = {(d.model.split("__")[-1], round(d.w_um, 4), round(d.l_um, 4)) for d in cell.devices}
            raise ModelError(f"{cell.name}: no table for {sorted(have - set(tables_by_geometry))}")
        try:
            self.bank = Bank(members)
        except GridError as error:
            raise ModelError(f"{cell.name}: {error}") from None

        # Fingers drawn alike (one geometry, the same nodes in the same order) stamp alike, so each
        # such set is looked up once and stamped with its count. A mirrored finger is kept apart,
        # because at exactly zero drain-source voltage the drawn order picks the table's drain.
        alike = {}
        for k, key in enumerate(zip(which, terminals)):
            alike.setdefault(key, []).append(k)
        self.which = np.array([key[0] for key in alike])
        self.terminals = np.array([key[1] for key in alike])
        self.frame = Frame(self.terminals)
        self.polarity = np.array([polarity[k[0]] for k in alike.values()], dtype=float)
        self.count = np.array([len(k) for k in alike.values()], dtype=float)
        self.fingers = bool((self.count != 1).any())
        self.device_names = [" ".join(names[i] for i in k) for k in alike.values()]
        count = len(self.nodes)
        self.slots = Slots(np.arange(count), np.arange(2 * count * count).reshape(2, count, count))

    # stamping

    def _oriented(self, volts: np.ndarray, frame: "Frame"):
        """Which devices have drain and source traded by potential, and every device's biases, each (B, D)."""
        if frame.terminals.ndim == 2:
            vd, vg, vs, vb = np.moveaxis(np.take(volts, frame.terminals, axis=1), -1, 0)
        else:
            vd, vg, vs, vb = np.take(volts, frame.flat_terminals(volts.shape[1]))
        polarity = self.polarity
        swap = polarity * (vd - vs) < 0
        if swap.any():
            vd, vs = np.where(swap, vs, vd), np.where(swap, vd, vs)
        return swap, (polarity * (vg - vs), polarity * (vd - vs), polarity * (vb - vs))

    def _look_up(self, bias, fields=slice(None), slopes: bool = False, follower: Follower | None = None,
                 linear: bool = False):
        """Table values of every device, (B, D, F) each, or (F, B, D) float32 from a follower."""
        try:
            if follower is not None:
                return follower(*bias).reshape((-1,) + bias[0].shape)
            return self.bank.evaluate(self.which, *bias, fields=fields, slopes=slopes, linear=linear)
        except GridError as error:
            refused = []
            for k, name in enumerate(self.device_names):
                try:
                    self.bank.evaluate(self.which[k], *(b[:, k] for b in bias), fields=slice(0, 1))
                except GridError:
                    refused.append(name)
            raise ModelError(f"{self.cell.name}: {error} (devices {', '.join(refused)})") from None

    def _terminal_currents(self, values):
        """Currents into d, g, s and b of each device, (4, B, D), from id, ig and ib in values (3.., B, D)."""
        id_, ig, ib = (self.polarity * values[k] for k in range(3))
        return np.stack([id_, ig, -(id_ + ig + ib), ib])

    def _layout(self, swap: np.ndarray, payload: tuple, frame: "Frame", slots: "Slots"):
        """Bins of each device's terminal vector (4, B, D) and of its matrix payload (W, B, D).

        Each payload entry is (matrix, row, column) in the oriented terminals d, g, s, b, or None for
        a current. slots places a node, or a (matrix, row, column) of nodes, in a row of the sums; a
        current and anything that slots leaves out go to one spare bin past the last row. The bins
        follow the devices whose drain and source traded places, and are kept until that changes.
        """
        batch = swap.shape[0]
        key = (batch, payload, slots.key)
        if key not in frame.layouts:
            rows = np.arange(batch)[:, None]
            found = []
            for terminals in (frame.terminals, frame.terminals[..., [2, 1, 0, 3]]):
                terminals = np.broadcast_to(terminals, (batch,) + terminals.shape[-2:])
                places = np.array([np.full(terminals.shape[:2], -1) if entry is None else
                                   slots.matrix[entry[0], terminals[..., entry[1]], terminals[..., entry[2]]]
                                   for entry in payload])
                matrix = np.where(places < 0, batch * slots.matrix_size, places + rows * slots.matrix_size)
                vector = slots.vector[np.moveaxis(terminals, -1, 0)]
                vector = np.where(vector < 0, batch * slots.vector_size, vector + rows * slots.vector_size)
                found.append((vector, matrix))
            frame.layouts[key] = [found, None, None]
        found, last, bins = frame.layouts[key]
        if last is None:
            last = np.zeros_like(swap)
            bins = tuple(at.copy() for at in found[0])
        changed = np.nonzero(swap != last)
        if len(changed[0]):
            # only the devices that traded places since the last step take the other bins
            for at, (drawn, traded) in zip(bins, zip(*found)):
                at[:, changed[0], changed[1]] = np.where(swap[changed], traded[:, changed[0], changed[1]],
                                                         drawn[:, changed[0], changed[1]])
            frame.layouts[key] = [found, swap.copy(), bins]
        return bins

    def _sum_into_nodes(self, swap, vectors, matrices, payload: tuple, frame: "Frame", slots: "Slots",
                        counted: bool = False):
        """Add per-device terminal vectors (4, B, D) and matrix payloads (W, B, D) into the slots of
        each row, (B, vector slots) and (B, matrix slots).

        Each device stands for its count of fingers, unless counted says the values already do.
        """
        batch = swap.shape[0]
        vector_at, matrix_at = self._layout(swap, payload, frame, slots)
        if self.fingers and not counted:
            vectors = vectors * self.count
            matrices = matrices * self.count
        size = batch * slots.vector_size
        vector = np.bincount(vector_at.ravel(), weights=vectors.ravel(), minlength=size + 1)[:size]
        size = batch * slots.matrix_size
        matrix = np.bincount(matrix_at.ravel(), weights=matrices.ravel(), minlength=size + 1)[:size]
        return vector.reshape(batch, -1), matrix.reshape(batch, -1)

    def stamps(self, volts: np.ndarray) -> Stamps:
        """Currents into the devices from each node, G and C of the cell."""
        swap, bias = self._oriented(volts, self.frame)
        values = np.moveaxis(self._look_up(bias)[0], -1, 0)
        current, both = self._sum_into_nodes(swap, self._terminal_currents(values), values, _payload(ALL_FIELDS),
                                             self.frame, self.slots)
        count = len(self.nodes)
        both = both.reshape(-1, 2, count, count)
        return Stamps(current, both[:, 0], both[:, 1])

    def march_fields(self, pin: int, free, frame: "Frame") -> tuple:
        """Table fields that the march reads: the currents, and every G and C entry between the pin and
        free nodes, and the pin's row of C, for every device in either orientation."""
        read = set(np.asarray(free).tolist()) | {pin}
        needed = set(range(len(tables.CURRENTS)))
        drawn = np.unique(frame.terminals.reshape(-1, *self.terminals.shape), axis=0)
        for terminals in (drawn, drawn[..., [2, 1, 0, 3]]):
            for nodes in terminals.reshape(-1, 4).tolist():
                for r, c in np.ndindex(4, 4):
                    if nodes[r] in read and nodes[c] in read:
                        needed |= {tables.G_SLICE.start + 4 * r + c, tables.C_SLICE.start + 4 * r + c}
                    if nodes[r] == pin:
                        needed.add(tables.C_SLICE.start + 4 * r + c)
        return tuple(sorted(needed))

    def current_slopes(self, volts: np.ndarray, linear: bool = False) -> tuple[np.ndarray, np.ndarray]:
        """Table currents into the devices and their exact derivatives in the node voltages.

        The DC solve needs these rather than the tables' own gm and gds. Those are ngspice's slopes at
        the grid points, and they differ from the slope of the interpolated current across a grid
        line, which made Newton cycle on a stack node held only by leakage. linear takes the drain
        current linear along vgs (see Bank.evaluate).
        """
        swap, bias = self._oriented(volts, self.frame)
        values, by_vgs, by_vds, by_vbs = self._look_up(bias, fields=slice(0, 3), slopes=True, linear=linear)
        # rows d, g and b from the id, ig and ib fields; the polarity cancels, since each bias is
        # polarity times a node difference; the source column and row close the indefinite matrix
        three = np.stack([by_vds, by_vgs, -(by_vds + by_vgs + by_vbs), by_vbs], axis=-1)
        matrix = np.stack([three[..., 0, :], three[..., 1, :], -three.sum(axis=-2), three[..., 2, :]], axis=-2)
        current, jacobian = self._sum_into_nodes(swap, self._terminal_currents(np.moveaxis(values, -1, 0)),
                                                 np.moveaxis(matrix.reshape(matrix.shape[:2] + (16,)), -1, 0),
                                                 SLOPE_PAYLOAD, self.frame, self.slots)
        count = len(self.nodes)
        return current, jacobian.reshape(-1, 2, count, count)[:, 0]

    # driven and free nodes

    def partition(self, driven: list[str]):
        missing = [n for n in driven if n not in self.index]
        if missing:
            raise ModelError(f"{self.cell.name}: no node {missing}")
        fixed = np.array([self.index[n] for n in driven])
        free = np.array([i for i in range(len(self.nodes)) if i not in set(fixed.tolist())])
        return fixed, free

    def driven_levels(self, vdd: float, levels: dict[str, float]) -> dict[str, float]:
        out = {n: vdd for n in RAIL_HIGH} | {n: 0.0 for n in RAIL_LOW}
        out.update(levels)
        return out

    def initial_guess(self, batch: int, vdd, fixed_values: dict) -> np.ndarray:
        """Inner nodes at half the supply and each output at its logic level, row by row."""
        supply = np.broadcast_to(np.asarray(vdd, float), (batch,))
        volts = np.repeat(0.5 * supply[:, None], len(self.nodes), axis=1)
        levels = {n: np.broadcast_to(np.asarray(v, float), (batch,)) for n, v in fixed_values.items()}
        inputs = [n for n in levels if n in self.cell.inputs]
        bits = np.array([levels[n] > 0.5 * supply for n in inputs]).reshape(len(inputs), batch)
        from .conditions import evaluate

        for state in {tuple(column) for column in bits.T}:
            rows = (bits == np.array(state, bool)[:, None]).all(axis=0)
            for output, function in self.cell.function.items():
                try:
                    high = evaluate(function, dict(zip(inputs, state)))
                except ValueError:
                    continue
                volts[rows, self.index[output]] = supply[rows] if high else 0.0
        for name, value in levels.items():
            volts[:, self.index[name]] = value
        return volts

    def dc_solve(self, fixed_values: dict[str, np.ndarray | float], vdd: float, batch: int,
                 guess: np.ndarray | None = None) -> np.ndarray:
        """Newton on the free nodes with the table currents and their exact slopes.

        No conductance to ground is added. ngspice's gmin sits across each device's junctions, and the
        table currents already carry it, so a node between two off devices is held as in ngspice.
        """
        names = list(fixed_values)
        fixed, free = self.partition(names)
        volts = guess.copy() if guess is not None else self.initial_guess(batch, vdd, fixed_values)
        for name in names:
            volts[:, self.index[name]] = fixed_values[name]
        if len(free) == 0:
            return volts

        # Every channel and junction carries current from the higher node to the lower one, so no
        # free node of a DC solution lies outside the driven levels. Iterates are held inside them,
        # because a poor first guess otherwise walks a node off the table grid.
        lowest = volts[:, fixed].min(axis=1, keepdims=True)
        highest = volts[:, fixed].max(axis=1, keepdims=True)

        # Newton on a drain current that is geometric along vgs swings about a node held only by
        # leakage (uf_mux2i_1's n204_297 between 0.6 and 0.8 V at a 1.95 V rail), so the solve first
        # settles with the current linear along vgs, within millivolts of the root, and then refines.
        stages = ((True, DC_SETTLE_V), (False, DC_TOLERANCE_V)) if self.bank.log_current else ((False, DC_TOLERANCE_V),)
        for linear, tolerance in stages:
            for _ in range(DC_ITERATIONS):
                current, slopes = self.current_slopes(volts, linear)
                residual = current[:, free]
                jacobian = slopes[:, free][:, :, free]
                step = -np.linalg.solve(jacobian, residual[..., None])[..., 0]
                step = np.clip(step, -DC_LIMIT_V, DC_LIMIT_V)
                moved = np.clip(volts[:, free] + step, lowest, highest) - volts[:, free]
                volts[:, free] += moved
                if np.max(np.abs(moved)) < tolerance:
                    break
            else:
                raise ModelError(f"{self.cell.name}: DC solve did not converge in {DC_ITERATIONS} iterations")
        return volts

    # march

    def march(self, pin, edge, side, vdd, slews_ns, loads_ff, output: str, to_threshold: bool = False,
              window: tuple[int, int] = WINDOW):
        """Charge into pin along a straight ramp for each (slew, load), over the steps of window. Returns arrays in fF.

        With to_threshold, delay_ff is also given, the charge from the ramp's start to its 50 percent
        crossing over that half swing.

        side gives the other inputs' levels as 0 or 1, and the starting level of any floating output.
        The pin, the edge, the side state and the supply are each one for every condition or one a
        condition, and each condition marches on its own. The pin and side state of every condition
        must name the same nodes between them.
        """
        slews = np.asarray(slews_ns, float) * 1e-9
        loads = np.asarray(loads_ff, float) * 1e-15
        if slews.ndim != 1 or slews.shape != loads.shape:
            raise ModelError("slews and loads must pair up")
        batch = len(slews)
        pins = [pin] * batch if isinstance(pin, str) else list(pin)
        edges = [edge] * batch if isinstance(edge, str) else list(edge)
        sides = [side] * batch if isinstance(side, dict) else list(side)
        try:
            vdd = np.broadcast_to(np.asarray(vdd, float), (batch,)).copy()
        except ValueError:
            raise ModelError(f"{np.size(vdd)} supplies for {batch} conditions") from None
        if not len(pins) == len(edges) == len(sides) == batch:
            raise ModelError(f"{len(pins)} pins, {len(edges)} edges and {len(sides)} side states for {batch} conditions")
        unknown = sorted(set(edges) - {"rise", "fall"})
        if unknown:
            raise ModelError(f"unknown edge {unknown[0]!r}")
        missing = sorted(set(pins) - set(self.index))
        if missing:
            raise ModelError(f"{self.cell.name}: no node {missing}")
        named = {pins[0], *sides[0]} if batch else set()
        if any({p, *s} != named or p in s for p, s in zip(pins, sides)):
            raise ModelError(f"{self.cell.name}: the pin and side state of every condition must name the same nodes")
        rising = np.array([e == "rise" for e in edges], bool)
        start, stop = np.where(rising, 0.0, vdd), np.where(rising, vdd, 0.0)

        # a side entry that is no input is a floating output, held at its level until the ramp starts
        ramped = {name: np.array([p == name for p in pins]) for name in named}
        bits = {name: np.array([s.get(name, 0) for s in sides], float) for name in named}
        inputs = {name: np.where(ramped[name], start, vdd * bits[name])
                  for name in sorted(named) if name in self.cell.inputs or ramped[name].any()}
        held = {name: vdd * bits[name] for name in sorted(named) if name not in inputs}
        levels = self.driven_levels(vdd, inputs)
        fixed, free = self.partition(list(levels))
        volts = self.dc_solve(levels | held, vdd, batch)

        # Rows that ramp different pins march together: in each row the pin trades node numbers with
        # the first row's pin, so that one column ramps and every other block is common.
        p = self.index[pins[0]]
        out = self.index[output]
        frame = self.frame
        if len(set(pins)) > 1:
            trade = np.tile(np.arange(len(self.nodes)), (batch, 1))
            own = np.array([self.index[name] for name in pins])
            trade[np.arange(batch), own] = p
            trade[:, p] = own
            if out in own and (own != p).any():
                raise ModelError(f"{self.cell.name}: {output} is ramped in some rows only")
            volts = np.take_along_axis(volts, trade, axis=1)
            frame = Frame(trade[:, self.terminals])

        from .conditions import SLEW_SPAN

        dt = (slews / SLEW_SPAN) / STEPS
        dv_pin = (stop - start) / STEPS
        gate = np.zeros(batch)
        overlap = np.zeros(batch)
        miller = np.zeros(batch)
        conducted = np.zeros(batch)
        to_half = np.zeros(batch)
        other_driven = fixed[fixed != p]

        # the slots of a row: currents into the free nodes and the pin, then G and C between the pin
        # and the free nodes, and the pin's coupling to every other driven node summed in one
        count, width = len(self.nodes), len(free)
        vector = np.full(count, -1)
        vector[free] = np.arange(width)
        vector[p] = width
        matrix = np.full((2, count, count), -1)
        blocks = {}
        for kind, name in ((0, "g"), (1, "c")):
            for label, rows, columns in (("ff", free, free), ("fp", free, [p]), ("pf", [p], free), ("pp", [p], [p])):
                first = int(matrix.max()) + 1
                matrix[kind][np.ix_(rows, columns)] = first + np.arange(len(rows) * len(columns)).reshape(len(rows), -1)
                blocks[name + label] = slice(first, first + len(rows) * len(columns))
        blocks["cpo"] = int(matrix.max()) + 1
        matrix[1, p, other_driven] = blocks["cpo"]
        slots = Slots(vector, matrix)
        shape = (batch, width, width)
        load = (list(free).index(out) * (width + 1)) if out in free else None
        fields = self.march_fields(p, free, frame)
        payload = _payload(fields)
        points = (batch, len(self.which))
        follower = Follower(self.bank, np.broadcast_to(self.which, points), fields,
                            np.broadcast_to(self.count, points) if self.fingers else None)
        if not 0 <= window[0] < window[1] <= STEPS:
            raise ModelError(f"window {window} is not within the {STEPS} steps of the ramp")
        # nothing after the window's end reaches a result, so the march stops there
        for step in range(max(window[1], DELAY_WINDOW[1] if to_threshold else 0)):
            swap, bias = self._oriented(volts, frame)
            values = self._look_up(bias, follower=follower)
            current, sums = self._sum_into_nodes(swap, self._terminal_currents(values), values, payload, frame,
                                                 slots, counted=True)
            g_ff, c_ff = sums[:, blocks["gff"]], sums[:, blocks["cff"]]
            if load is not None:
                c_ff[:, load] += loads
            a = (g_ff + c_ff / dt[:, None]).reshape(shape)
            coupling = sums[:, blocks["gfp"]] + sums[:, blocks["cfp"]] / dt[:, None]
            rhs = -current[:, :width] - coupling * dv_pin[:, None]
            dv_free = solve(a, rhs)
            in_window = window[0] <= step < window[1]
            in_delay = to_threshold and DELAY_WINDOW[0] <= step < DELAY_WINDOW[1]
            if in_window or in_delay:
                to_free = sums[:, blocks["cpf"]]
                parts = (-sums[:, blocks["cpo"]] * dv_pin, -to_free.sum(axis=1) * dv_pin,
                         (to_free * dv_free).sum(axis=1))
                # current that leaves the pin through channels and junctions at the end of the step;
                # next to nothing at a gate, but an output with its driver off feeds the stack behind it
                ending = (current[:, width] + (sums[:, blocks["gpf"]] * dv_free).sum(axis=1)
                          + sums[:, blocks["gpp"]][:, 0] * dv_pin) * dt
                if in_window:
                    gate += parts[0]
                    overlap += parts[1]
                    miller += parts[2]
                    conducted += ending
                if in_delay:
                    to_half += parts[0] + parts[1] + parts[2] + ending
            volts[:, free] += dv_free
            volts[:, p] += dv_pin
        swing = (stop - start) * (window[1] - window[0]) / STEPS
        result = {
            "gate_ff": gate / swing * 1e15,
            "overlap_ff": overlap / swing * 1e15,
            "miller_ff": miller / swing * 1e15,
            "conducted_ff": conducted / swing * 1e15,
        }
        result["total_ff"] = result["gate_ff"] + result["overlap_ff"] + result["miller_ff"] + result["conducted_ff"]
        if to_threshold:
            result["delay_ff"] = to_half / ((stop - start) * (DELAY_WINDOW[1] - DELAY_WINDOW[0]) / STEPS) * 1e15
        with np.errstate(divide="ignore", invalid="ignore"):
            result["gain"] = np.abs(result["miller_ff"] / result["overlap_ff"])
        return result

    # small signal

    def admittance(self, volts: np.ndarray, omega: float, load_ff: float, output: str) -> np.ndarray:
        s = self.stamps(volts[None, :])
        y = s.conductance[0] + 1j * omega * s.capacitance[0]
        y[self.index[output], self.index[output]] += 1j * omega * load_ff * 1e-15
        return y

    def input_admittance(self, volts: np.ndarray, pin: str, driven: list[str], omega: float,
                         load_ff: float, output: str) -> tuple[complex, complex]:
        """Y_in = 1/Z1 and A_v1 of the pin with the free nodes reduced, as in Eq. (1) and (2) of the IAM paper."""
        y = self.admittance(volts, omega, load_ff, output)
        fixed, free = self.partition(driven)
        p = self.index[pin]
        o = self.index[output]
        y_ff = y[np.ix_(free, free)]
        y_fp = y[free, p]
        y_pf = y[p, free]
        response = -np.linalg.solve(y_ff, y_fp)  # free node voltages per volt on the pin
        y_in = y[p, p] + y_pf @ response
        gain = response[list(free).index(o)]
        return complex(y_in), complex(gain)

    def switching_threshold(self, pin: str, side: dict[str, int], vdd: float, output: str) -> float:
        """Input voltage at which the output equals the input, by bisection on DC solves."""
        levels = self.driven_levels(vdd, {name: vdd * bit for name, bit in side.items()})

        def difference(vin: float) -> float:
            volts = self.dc_solve(levels | {pin: vin}, vdd, 1)
            return volts[0, self.index[output]] - vin

        if difference(0.0) * difference(vdd) >= 0:
            raise ModelError(f"{self.cell.name}: {output} never equals {pin} between the rails")
        try:
            return float(brentq(difference, 0.0, vdd, xtol=THRESHOLD_TOLERANCE_V, maxiter=THRESHOLD_ITERATIONS))
        except RuntimeError as error:
            raise ModelError(f"{self.cell.name}: switching threshold of {pin}: {error}") from None


def solve(a: np.ndarray, b: np.ndarray) -> np.ndarray:
    """x of a x = b for a batch of small systems, a (B, F, F) and b (B, F).

    Up to three unknowns we take the adjugate, because one LAPACK call for each matrix costs more
    than the rest of a march step at a batch of a few hundred.
    """
    size = a.shape[-1]
    if size == 1:
        return b / a[:, :, 0]
    if size == 2:
        det = a[:, 0, 0] * a[:, 1, 1] - a[:, 0, 1] * a[:, 1, 0]
        return np.stack([a[:, 1, 1] * b[:, 0] - a[:, 0, 1] * b[:, 1],
                         a[:, 0, 0] * b[:, 1] - a[:, 1, 0] * b[:, 0]], axis=1) / det[:, None]
    if size == 3:
        # row i of the cofactor matrix is the cross product of rows i + 1 and i + 2
        first, second = a[:, [1, 2, 0], :], a[:, [2, 0, 1], :]
        cofactor = (first[:, :, [1, 2, 0]] * second[:, :, [2, 0, 1]] - first[:, :, [2, 0, 1]] * second[:, :, [1, 2, 0]])
        det = (a[:, 0, :] * cofactor[:, 0, :]).sum(axis=1)
        return np.einsum("bij,bi->bj", cofactor, b) / det[:, None]
    return np.linalg.solve(a, b[..., None])[..., 0]


def inverter_formulas(gm1, gm2, gds1, gds2, gbd, cgd, cdb, cgs, cgb, load, omega):
    """A_v1 and Z1 of a CMOS inverter as written in Section III.A of the IAM paper."""
    s = 1j * omega
    beta1 = gds1 + gds2 + gbd
    c1 = cgd + cdb + load
    c2 = cgd + cgs + cgb
    gm = gm1 + gm2
    gain = (-gm1 - gm2 + s * cgd) / (beta1 + s * c1)
    z1 = (beta1 + s * c1) / (s**2 * (c2 * c1 - cgd**2) + s * (c2 * beta1 + gm * cgd))
    return gain, z1


def load_tables(geometries, process: str, temp: float, log_current: bool = True) -> dict:
    out = {}
    for g in geometries:
        path = tables.table_path(g, process, temp)
        if not path.is_file():
            raise ModelError(f"no table for {g.tag} at {process} {temp} C; run the tables step")
        out[(g.device, round(g.w, 4), round(g.l, 4))] = Table.load(path, f"{g.tag} {process} {temp:g}C", log_current)
    return out
