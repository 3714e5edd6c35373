"""Device tables: terminal currents and admittance matrices of sky130_fd_pr devices over bias."""

import csv
import json
import resource
import time
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from . import kit, ngspice

DECK = kit.ROOT / "decks" / "device_table.sp"

# oriented bias grid: source at the lower potential for an nfet (higher for a pfet), so vds >= 0
# Past the rails the grid reaches 2.8 V, because mux2i_1's n27_297 overshoots to 2.40 V at the
# fastest slew into the lightest load at 1.8 V, and X2 sees 2.64 V across it with rails at 1.98 V,
# in ngspice itself. Forward bias on a junction reaches 0.63 V there, so Vbs goes to +0.75 V in
# finer steps, where the junction current grows about tenfold every 80 mV.
VGS = np.round(np.concatenate([np.arange(-2.4, -0.15, 0.2), [-0.1], np.arange(0.0, 2.0001, 0.05),
                               [2.1, 2.2, 2.3, 2.4, 2.6, 2.8]]), 4)
VDS = np.round(np.concatenate([np.arange(0.0, 2.0001, 0.05), [2.1, 2.2, 2.3, 2.4, 2.6, 2.8]]), 4)
VBS = np.round(np.array([-2.4, -2.1, -1.8, -1.5, -1.2, -0.9, -0.6, -0.45, -0.3, -0.15, 0.0, 0.15, 0.3, 0.45, 0.6,
                         0.65, 0.7, 0.75]), 4)

# the drain's dc sweep steps by this and passes every VDS value
SWEEP_STEP = 0.05

# At Vds = 0 BSIM4 takes its mode from the sign of a difference near 1e-15 V, which moves the drain
# and source capacitances from run to run, so the ac runs of that grid line sit 1 nV on the
# oriented side, where the table's own convention (Vds >= 0) puts them.
ZERO_VDS_AC = 1e-9

TERMINALS = ("d", "g", "s", "b")
FREQUENCY = 1e6
# Two copies of each device give three columns of Y: the first has its drain driven at 0 degrees
# and its gate at 90 degrees, and an ac run at two frequencies (FREQUENCY and twice it) separates
# them, because Y = G + jwC holds for the quasi-static models. The second copy has its bulk driven.
# This needs one operating point fewer than a copy for each column, and it gives the same matrix
# to 1e-21 F and 1e-14 S once wrdata writes 15 digits.
COPIES = {"x": {"d": "ac 1", "g": "ac 1 90"}, "b": {"b": "ac 1"}}
# An op costs about the slowest of its devices to converge, so a few gate values a block run
# cheaper a point than twenty (0.32 against 0.47 ms a point of ac at tt, measured on nfet 0.65/0.15).
GATES_PER_BLOCK = 5

# field layout of one table point
CURRENTS = ("id", "ig", "ib")
FIELDS = CURRENTS + tuple(f"g_{r}{c}" for r in TERMINALS for c in TERMINALS) + tuple(
    f"c_{r}{c}" for r in TERMINALS for c in TERMINALS
)
G_SLICE = slice(3, 19)
C_SLICE = slice(19, 35)

POLARITY = {"nfet_01v8": 1, "pfet_01v8": -1, "pfet_01v8_hvt": -1}

# node voltages of a converged op must equal the sources they hang on
NODE_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Geometry:
    device: str
    w: float
    l: float

    @property
    def polarity(self) -> int:
        return POLARITY[self.device]

    @property
    def tag(self) -> str:
        return f"{self.device}_w{self.w:g}_l{self.l:g}"


@dataclass(frozen=True)
class Spec:
    """One table: a geometry at one process and temperature."""
    geometry: Geometry
    process: str
    temp: float


@dataclass(frozen=True)
class Session:
    """Tables of one device at one process, built in one ngspice session in this order."""
    specs: tuple

    def __post_init__(self):
        if not self.specs:
            raise ValueError("a session needs at least one table")
        first = self.specs[0]
        for spec in self.specs:
            if spec.process != first.process or spec.geometry.device != first.geometry.device:
                raise ValueError("a session holds one device at one process")

    @property
    def device(self) -> str:
        return self.specs[0].geometry.device

    @property
    def process(self) -> str:
        return self.specs[0].process

    @property
    def polarity(self) -> int:
        return self.specs[0].geometry.polarity


def _fmt(value: float) -> str:
    return f"{value:.6g}"


def blocks_of(values=None, size: int = GATES_PER_BLOCK) -> list[tuple]:
    values = list(VGS if values is None else values)
    return [tuple(values[i:i + size]) for i in range(0, len(values), size)]


def _slots() -> int:
    return max(len(block) for block in blocks_of())


def _instances(device: str) -> list[str]:
    model = f"sky130_fd_pr__{device}"
    lines = []
    for j in range(_slots()):
        lines.append(f"vg{j} gs{j} 0 dc 0")
        for k, drive in COPIES.items():
            name = f"{j}{k}"
            lines.append(f"x{name} d{name} g{name} s{name} b{name} {model} w={{wdev}} l={{ldev}}")
            lines.append(f"vd{name} d{name} dm dc 0 {drive.get('d', 'ac 0')}")
            lines.append(f"vg{name} g{name} gs{j} dc 0 {drive.get('g', 'ac 0')}")
            lines.append(f"vs{name} s{name} 0 dc 0 ac 0")
            lines.append(f"vb{name} b{name} bm dc 0 {drive.get('b', 'ac 0')}")
    return lines


def _saved() -> list[str]:
    names = ["@vdm[dc]", "@vbm[dc]", "v(dm)", "v(bm)"]
    for j in range(_slots()):
        names.append(f"v(g{j}x)")
        names += [f"i(v{t}{j}{k})" for k in COPIES for t in TERMINALS]
    return names


def data_files(table: int, block: int) -> tuple[str, str]:
    return f"t{table}b{block}_dc.txt", f"t{table}b{block}_ac.txt"


def _blocks(session: Session) -> list[str]:
    p = session.polarity
    sweep_stop = _fmt(p * VDS[-1])
    lines, current = [], (session.specs[0].geometry.w, session.specs[0].geometry.l)
    for t, spec in enumerate(session.specs):
        g = spec.geometry
        if (g.w, g.l) != current:
            lines += [f"alterparam wdev = {g.w:g}", f"alterparam ldev = {g.l:g}", "reset"]
            current = (g.w, g.l)
        lines.append(f"option temp = {_fmt(spec.temp)}")
        for b, block in enumerate(blocks_of()):
            dc_file, ac_file = data_files(t, b)
            padded = list(block) + [block[-1]] * (_slots() - len(block))
            lines.append(f"* table {t} ({g.tag} at {_fmt(spec.temp)} C), gate values {_fmt(block[0])} to {_fmt(block[-1])}")
            lines += [f"alter vg{j} dc = {_fmt(p * v)}" for j, v in enumerate(padded)]
            lines += [
                f"foreach vbs {' '.join(_fmt(p * v) for v in VBS)}",
                "  alter vbm dc = $vbs",
                f"  dc vdm 0 {sweep_stop} {_fmt(p * SWEEP_STEP)}",
                f"  wrdata {dc_file} all",
                "  destroy all",
                f"  foreach vds {' '.join(_fmt(p * (v or ZERO_VDS_AC)) for v in VDS)}",
                "    alter vdm dc = $vds",
                f"    ac oct 1 {FREQUENCY:g} {2 * FREQUENCY:g}",
                f"    wrdata {ac_file} all",
                "    destroy all",
                "  end",
                "end",
            ]
    return lines


def deck_text(session: Session) -> str:
    first = session.specs[0].geometry
    described = ", ".join(f"w={s.geometry.w:g} l={s.geometry.l:g} at {_fmt(s.temp)} C" for s in session.specs)
    return Template(DECK.read_text()).substitute(
        device=session.device, process=session.process, tables=described,
        models=kit.models_text(session.process), w=f"{first.w:g}", l=f"{first.l:g}",
        instances="\n".join(_instances(session.device)), saved=" ".join(_saved()),
        blocks="\n".join(_blocks(session)),
    )


def _read_wrdata(path: Path) -> tuple[list[str], np.ndarray]:
    """Rows of an appended wrdata file; each append repeats the header line, which we drop."""
    if not path.is_file():
        raise ngspice.NgspiceError(f"{path}: missing")
    header, rows = None, []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            if header is not None and fields != header:
                raise ngspice.NgspiceError(f"{path}: unexpected header {fields[:4]}") from None
            header = fields
    if header is None:
        raise ngspice.NgspiceError(f"{path}: no header line")
    if any(len(row) != len(header) for row in rows):
        raise ngspice.NgspiceError(f"{path}: ragged rows")
    return header, np.array(rows, dtype=float).reshape(len(rows), len(header))


def _first_columns(header: list[str], path: Path, names: list[str]) -> dict[str, int]:
    # wrdata gives a complex vector two columns under one name, real part first
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name, index)
    missing = [name for name in names if name not in columns]
    if missing:
        raise ngspice.NgspiceError(f"{path}: no column {missing[0]}")
    return columns


def _sweep_values() -> np.ndarray:
    count = int(round(VDS[-1] / SWEEP_STEP)) + 1
    return np.arange(count) * SWEEP_STEP


def _branch(source: str) -> str:
    return f"{source}#branch"


def admittance(copy_x: tuple[np.ndarray, np.ndarray], copy_b: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """G and C (4 by 4) from the terminal currents of the two copies.

    copy_x holds the currents into d, g, s, b of the drain-and-gate copy at FREQUENCY and at twice it,
    copy_b those of the bulk copy at FREQUENCY. Per row, y = G_d - wC_g + j(wC_d + G_g) for the first.
    """
    low, high = copy_x
    omega = 2 * np.pi * FREQUENCY
    conductance, capacitance = np.zeros((4, 4)), np.zeros((4, 4))
    d, g, s, b = (TERMINALS.index(t) for t in TERMINALS)
    capacitance[:, g] = (low.real - high.real) / omega
    conductance[:, d] = 2 * low.real - high.real
    capacitance[:, d] = (high.imag - low.imag) / omega
    conductance[:, g] = 2 * low.imag - high.imag
    conductance[:, b] = copy_b.real
    capacitance[:, b] = copy_b.imag / omega
    conductance[:, s] = -(conductance[:, d] + conductance[:, g] + conductance[:, b])
    capacitance[:, s] = -(capacitance[:, d] + capacitance[:, g] + capacitance[:, b])
    return conductance, capacitance


def parse_block(spec: Spec, block: tuple, dc_path: Path, ac_path: Path) -> tuple[np.ndarray, list[dict]]:
    """One block's data files as an array [vbs, gate value, vds, field] and its failed points."""
    p = spec.geometry.polarity
    out = np.full((len(VBS), len(block), len(VDS), len(FIELDS)), np.nan)
    failures = []

    gate_nodes = [f"g{j}x" for j in range(len(block))]
    dc_header, dc = _read_wrdata(dc_path)
    dcol = _first_columns(dc_header, dc_path, ["v-sweep", "dm", "bm"] + gate_nodes + [
        _branch(f"v{t}{j}x") for j in range(len(block)) for t in ("d", "g", "b")])
    ac_names = [_branch(f"v{t}{j}{k}") for j in range(len(block)) for k in COPIES for t in TERMINALS]
    ac_header, ac = _read_wrdata(ac_path)
    acol = _first_columns(ac_header, ac_path, ["frequency", "@vdm[dc]", "@vbm[dc]"] + ac_names)

    # the rows must follow the loops exactly: a missing or extra row means a broken run
    sweep = _sweep_values()
    if len(dc) != len(VBS) * len(sweep):
        raise ngspice.NgspiceError(f"{dc_path}: {len(dc)} rows, expected {len(VBS) * len(sweep)}")
    if len(ac) != 2 * len(VBS) * len(VDS):
        raise ngspice.NgspiceError(f"{ac_path}: {len(ac)} rows, expected {2 * len(VBS) * len(VDS)}")
    if not (np.allclose(ac[0::2, acol["frequency"]], FREQUENCY, rtol=1e-9)
            and np.allclose(ac[1::2, acol["frequency"]], 2 * FREQUENCY, rtol=1e-9)):
        raise ngspice.NgspiceError(f"{ac_path}: the ac rows are not at {FREQUENCY:g} and {2 * FREQUENCY:g} Hz in turn")
    on_grid = [int(np.argmin(np.abs(sweep - v))) for v in VDS]
    if max(abs(sweep[i] - v) for i, v in zip(on_grid, VDS)) > 1e-9:
        raise ValueError("the drain sweep misses a VDS value")

    def current(row, name):
        # a source's current flows into its + node, so the current into a terminal is -i(v)
        base = acol[_branch(name)]
        return -(row[base] + 1j * row[base + 1])

    for ib, vbs in enumerate(VBS):
        for id_, vds in enumerate(VDS):
            row = dc[ib * len(sweep) + on_grid[id_]]
            low, high = ac[2 * (ib * len(VDS) + id_)], ac[2 * (ib * len(VDS) + id_) + 1]
            for ac_row in (low, high):
                if abs(ac_row[acol["@vdm[dc]"]] - p * vds) > NODE_TOLERANCE \
                        or abs(ac_row[acol["@vbm[dc]"]] - p * vbs) > NODE_TOLERANCE:
                    raise ngspice.NgspiceError(f"{ac_path}: rows out of step at vbs {vbs}, vds {vds}")
            if abs(row[dcol["v-sweep"]] - p * vds) > NODE_TOLERANCE:
                raise ngspice.NgspiceError(f"{dc_path}: rows out of step at vbs {vbs}, vds {vds}")
            if abs(row[dcol["dm"]] - p * vds) > NODE_TOLERANCE or abs(row[dcol["bm"]] - p * vbs) > NODE_TOLERANCE:
                failures += [_failure(spec, vgs, vds, vbs, "drain or bulk node off its source") for vgs in block]
                continue
            for j, vgs in enumerate(block):
                gate_node = row[dcol[f"g{j}x"]]
                if abs(gate_node - p * vgs) > NODE_TOLERANCE:
                    failures.append(_failure(spec, vgs, vds, vbs, f"gate node at {gate_node:.6g} V"))
                    continue
                currents = [-row[dcol[_branch(f"v{t}{j}x")]] for t in ("d", "g", "b")]
                copy_x = tuple(np.array([current(r, f"v{t}{j}x") for t in TERMINALS]) for r in (low, high))
                copy_b = np.array([current(low, f"v{t}{j}b") for t in TERMINALS])
                conductance, capacitance = admittance(copy_x, copy_b)
                out[ib, j, id_] = np.concatenate([[p * c for c in currents], conductance.ravel(), capacitance.ravel()])
    return out, failures


def _failure(spec: Spec, vgs, vds, vbs, reason: str) -> dict:
    g = spec.geometry
    return {"device": g.device, "w": g.w, "l": g.l, "process": spec.process, "temp": spec.temp,
            "vgs": float(vgs), "vds": float(vds), "vbs": float(vbs), "reason": reason}


def parse_session(session: Session, folder: Path) -> list[tuple[np.ndarray, list[dict]]]:
    results = []
    for t, spec in enumerate(session.specs):
        parts, failures = [], []
        for b, block in enumerate(blocks_of()):
            dc_file, ac_file = data_files(t, b)
            data, failed = parse_block(spec, block, folder / dc_file, folder / ac_file)
            parts.append(data)
            failures += failed
        results.append((np.concatenate(parts, axis=1), failures))
    return results


def run_session(session: Session) -> tuple[list, float]:
    deck = deck_text(session)
    folder = kit.BUILD / "run" / "tables" / ngspice.deck_key(deck)[:16]
    start = _cpu_seconds()
    if folder.exists():
        for path in folder.glob("t*_*.txt"):
            path.unlink()
    ngspice.run(deck, folder)
    results = parse_session(session, folder)
    # the parsed tables are all we keep; the raw read-out is bulk
    for path in folder.glob("t*_*.txt"):
        path.unlink()
    return results, _cpu_seconds() - start


def _cpu_seconds() -> float:
    # our own time plus that of the ngspice runs this worker has waited for
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def table_key(spec: Spec) -> str:
    """The hash of the deck that builds this table alone, so grouping never changes a key."""
    return ngspice.deck_key(deck_text(Session((spec,))))


def table_path(geometry: Geometry, process: str, temp: float) -> Path:
    return kit.BUILD / "cache" / table_key(Spec(geometry, process, temp)) / "table.npz"


def sessions_of(specs: list[Spec], by: str = "geometry") -> list[Session]:
    """Group tables into sessions: one a geometry and process (every temperature in it), or one
    a device and process (every geometry and temperature in it)."""
    groups: dict[tuple, list[Spec]] = {}
    for spec in specs:
        g = spec.geometry
        key = (spec.process, g.device) + ((g.w, g.l) if by == "geometry" else ())
        groups.setdefault(key, []).append(spec)
    return [Session(tuple(sorted(group, key=lambda s: (s.geometry.w, s.geometry.l, s.temp))))
            for group in groups.values()]


def build(geometries: list[Geometry], process: str, temps, count: int | None = None, by: str = "geometry") -> dict:
    """Build every missing table of one process at the given temperatures. Returns {(tag, temp): path}."""
    paths, todo = {}, []
    for g in geometries:
        for temp in temps:
            path = table_path(g, process, temp)
            paths[(g.tag, temp)] = path
            if not path.is_file():
                todo.append(Spec(g, process, float(temp)))
    sessions = sessions_of(todo, by)
    started = time.time()
    results = ngspice.run_all(run_session, sessions, count, label="tables")
    wall = time.time() - started
    for session, (tables_built, cpu) in zip(sessions, results):
        points = len(session.specs) * len(VBS) * len(VGS) * len(VDS)
        for spec, (data, failures) in zip(session.specs, tables_built):
            g = spec.geometry
            path = paths[(g.tag, spec.temp)]
            path.parent.mkdir(parents=True, exist_ok=True)
            np.savez_compressed(
                path, data=data.astype(np.float32), vgs=VGS, vds=VDS, vbs=VBS, fields=np.array(FIELDS),
                polarity=g.polarity,
            )
            meta = {"device": g.device, "w": g.w, "l": g.l, "process": spec.process, "temp": spec.temp,
                    "points": int(data[..., 0].size), "failed": len(failures),
                    "ngspice": ngspice.version(), "wall_seconds_all_jobs": wall,
                    "session_tables": len(session.specs), "session_cpu_seconds": cpu,
                    "cpu_ms_a_point": 1e3 * cpu / points}
            (path.parent / "table.json").write_text(json.dumps(meta, indent=1))
            with open(path.parent / "failures.csv", "w", newline="") as handle:
                writer = csv.DictWriter(handle, ["device", "w", "l", "process", "temp", "vgs", "vds", "vbs", "reason"])
                writer.writeheader()
                writer.writerows(failures)
    return paths
