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

TERMINALS = ("d", "g", "s", "b")
EXCITED = ("d", "g", "b")
FREQUENCY = 1e6
GATES_PER_DECK = 20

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
class TableJob:
    geometry: Geometry
    process: str
    temp: float
    vgs: tuple


def _fmt(value: float) -> str:
    return f"{value:.6g}"


def deck_text(job: TableJob) -> str:
    g = job.geometry
    p = g.polarity
    model = f"sky130_fd_pr__{g.device}"
    lines, dc_vectors, ac_vectors = [], ["v(dm)", "v(bm)"], []
    for j, vgs in enumerate(job.vgs):
        for k in EXCITED:
            name = f"{j}{k}"
            lines.append(f"x{name} d{name} g{name} s{name} b{name} {model} w={g.w:g} l={g.l:g}")
            lines.append(f"vd{name} d{name} dm dc 0 ac {1 if k == 'd' else 0}")
            lines.append(f"vg{name} g{name} 0 dc {_fmt(p * vgs)} ac {1 if k == 'g' else 0}")
            lines.append(f"vs{name} s{name} 0 dc 0 ac 0")
            lines.append(f"vb{name} b{name} bm dc 0 ac {1 if k == 'b' else 0}")
            ac_vectors += [f"i(v{t}{name})" for t in TERMINALS]
        dc_vectors += [f"v(g{j}d)", f"i(vd{j}d)", f"i(vg{j}d)", f"i(vb{j}d)"]
    return Template(DECK.read_text()).substitute(
        device=g.device, w=f"{g.w:g}", l=f"{g.l:g}", process=job.process, temp=_fmt(job.temp),
        first_vgs=_fmt(job.vgs[0]), last_vgs=_fmt(job.vgs[-1]),
        models=kit.models_lib(), instances="\n".join(lines),
        vbs_values=" ".join(_fmt(p * v) for v in VBS), vds_values=" ".join(_fmt(p * v) for v in VDS),
        dc_file="dc.txt", ac_file="ac.txt",
        dc_vectors=" ".join(dc_vectors), ac_vectors=" ".join(ac_vectors),
    )


def _read_wrdata(path: Path) -> tuple[list[str], np.ndarray]:
    """Rows of an appended wrdata file; each append repeats the header line, which we drop."""
    if not path.is_file():
        return [], np.zeros((0, 0))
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
    data = np.array(rows, dtype=float)
    if data.ndim != 2 or (len(rows) and data.shape[1] != len(header)):
        raise ngspice.NgspiceError(f"{path}: ragged rows")
    return header, data


def parse_job(job: TableJob, folder: Path) -> tuple[np.ndarray, list[dict]]:
    """Turn one job's wrdata files into an array [vbs, vgs_chunk, vds, field] and its failed points."""
    g = job.geometry
    p = g.polarity
    n_gate = len(job.vgs)
    out = np.full((len(VBS), n_gate, len(VDS), len(FIELDS)), np.nan)
    failures = []

    dc_header, dc = _read_wrdata(folder / "dc.txt")
    ac_header, ac = _read_wrdata(folder / "ac.txt")
    if len(dc) != len(ac):
        raise ngspice.NgspiceError(f"{folder}: {len(dc)} op rows but {len(ac)} ac rows")

    # a failed op writes no row, so rows are matched to biases by the drain and bulk voltages
    expected = [(b, d) for b in VBS for d in VDS]
    if len(dc) > len(expected):
        raise ngspice.NgspiceError(f"{folder}: more rows than bias points")
    col = _first_columns(dc_header)
    acol = _first_columns(ac_header)
    row = 0
    for bias_index, (vbs, vds) in enumerate(expected):
        ib_index, id_index = divmod(bias_index, len(VDS))
        if row < len(dc):
            vd_node, vb_node = dc[row, col["v(dm)"]], dc[row, col["v(bm)"]]
            matches = abs(vd_node - p * vds) <= NODE_TOLERANCE and abs(vb_node - p * vbs) <= NODE_TOLERANCE
        else:
            matches = False
        if not matches:
            for vgs in job.vgs:
                failures.append(_failure(job, vgs, vds, vbs, "op did not converge"))
            continue
        for j, vgs in enumerate(job.vgs):
            gate_node = dc[row, col[f"v(g{j}d)"]]
            if abs(gate_node - p * vgs) > NODE_TOLERANCE:
                failures.append(_failure(job, vgs, vds, vbs, f"gate node at {gate_node:.6g} V"))
                continue
            # a source's current flows into its + node, so the current into a terminal is -i(v)
            i_d = -dc[row, col[f"i(vd{j}d)"]]
            i_g = -dc[row, col[f"i(vg{j}d)"]]
            i_b = -dc[row, col[f"i(vb{j}d)"]]
            y = np.zeros((4, 4), dtype=complex)
            for k in EXCITED:
                column = TERMINALS.index(k)
                for r, t in enumerate(TERMINALS):
                    name = f"i(v{t}{j}{k})"
                    base = acol[name]
                    # singlescale wrdata writes a complex vector as real and imaginary columns
                    y[r, column] = -(ac[row, base] + 1j * ac[row, base + 1])
            y[:, 2] = -(y[:, 0] + y[:, 1] + y[:, 3])
            conductance = y.real
            capacitance = y.imag / (2 * np.pi * FREQUENCY)
            values = np.concatenate([[p * i_d, p * i_g, p * i_b], conductance.ravel(), capacitance.ravel()])
            out[ib_index, j, id_index] = values
        row += 1
    if row != len(dc):
        raise ngspice.NgspiceError(f"{folder}: {len(dc) - row} op rows match no bias point")
    return out, failures


def _failure(job: TableJob, vgs, vds, vbs, reason: str) -> dict:
    g = job.geometry
    return {"device": g.device, "w": g.w, "l": g.l, "process": job.process, "temp": job.temp,
            "vgs": float(vgs), "vds": float(vds), "vbs": float(vbs), "reason": reason}


def _first_columns(header: list[str]) -> dict[str, int]:
    # wrdata gives a complex vector two columns under one name, real part first
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name, index)
    return columns


def run_job(job: TableJob) -> tuple[np.ndarray, list[dict], float]:
    deck = deck_text(job)
    key = ngspice.deck_key(deck)
    folder = kit.BUILD / "run" / "tables" / key[:16]
    start = _cpu_seconds()
    if folder.exists():
        for name in ("dc.txt", "ac.txt"):
            (folder / name).unlink(missing_ok=True)
    ngspice.run(deck, folder)
    data, failures = parse_job(job, folder)
    # the parsed table is all we keep; the raw read-out is bulk
    for name in ("dc.txt", "ac.txt"):
        (folder / name).unlink()
    return data, failures, _cpu_seconds() - start


def _cpu_seconds() -> float:
    # our own time plus that of the ngspice runs this worker has waited for
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def chunks(values, size=GATES_PER_DECK):
    values = list(values)
    count = -(-len(values) // size)
    step = -(-len(values) // count)
    return [tuple(values[i:i + step]) for i in range(0, len(values), step)]


def table_key(geometry: Geometry, process: str, temp: float) -> str:
    decks = "".join(deck_text(TableJob(geometry, process, temp, c)) for c in chunks(VGS))
    return ngspice.deck_key(decks)


def table_path(geometry: Geometry, process: str, temp: float) -> Path:
    return kit.BUILD / "cache" / table_key(geometry, process, temp) / "table.npz"


def build(geometries: list[Geometry], process: str, temp: float, count: int | None = None) -> dict:
    """Build every missing table of one process and temperature. Returns {tag: path}."""
    paths, todo = {}, []
    for g in geometries:
        path = table_path(g, process, temp)
        paths[g.tag] = path
        if not path.is_file():
            todo.append(g)
    jobs = [TableJob(g, process, temp, c) for g in todo for c in chunks(VGS)]
    started = time.time()
    results = ngspice.run_all(run_job, jobs, count, label="tables")
    wall = time.time() - started
    for g in todo:
        parts = [(job, r) for job, r in zip(jobs, results) if job.geometry == g]
        data = np.concatenate([r[0] for _, r in parts], axis=1)
        failures = [f for _, r in parts for f in r[1]]
        cpu = sum(r[2] for _, r in parts)
        path = paths[g.tag]
        path.parent.mkdir(parents=True, exist_ok=True)
        np.savez_compressed(
            path, data=data.astype(np.float32), vgs=VGS, vds=VDS, vbs=VBS, fields=np.array(FIELDS),
            polarity=g.polarity,
        )
        meta = {"device": g.device, "w": g.w, "l": g.l, "process": process, "temp": temp,
                "points": int(data[..., 0].size), "failed": len(failures),
                "ngspice": ngspice.version(), "wall_seconds_all_jobs": wall, "cpu_seconds": cpu,
                "cpu_ms_a_point": 1e3 * cpu / data[..., 0].size}
        (path.parent / "table.json").write_text(json.dumps(meta, indent=1))
        with open(path.parent / "failures.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, ["device", "w", "l", "process", "temp", "vgs", "vds", "vbs", "reason"])
            writer.writeheader()
            writer.writerows(failures)
    return paths
