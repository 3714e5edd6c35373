"""Pin capacitance from the IAM march: nominal value, its parts, and the range over the index."""

import json
import os
import subprocess
import time
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import conditions, iam, kit, ngspice, reference, tables
from .built import caps_path, netlist_path

PARTS = ("total_ff", "gate_ff", "overlap_ff", "miller_ff", "conducted_ff", "gain")


def geometries(cell) -> list:
    seen = {}
    for d in cell.devices:
        device = d.model.split("__")[-1]
        seen[(device, round(d.w_um, 4), round(d.l_um, 4))] = tables.Geometry(device, round(d.w_um, 4), round(d.l_um, 4))
    return list(seen.values())


def model_for(cell, corner) -> iam.CellModel:
    return iam.CellModel(cell, iam.load_tables(geometries(cell), corner.process, corner.temp))


def output_of(cell, pin: str) -> str:
    outputs = sorted({output for output, _, _ in conditions.pin_sides(cell, pin)})
    if len(outputs) != 1:
        raise iam.ModelError(f"{cell.name}: pin {pin} must drive exactly one output, found {outputs}")
    return outputs[0]


def pin_states(cell, pin: str, edge: str) -> list[dict]:
    states = conditions.edge_sides(cell, pin, edge)
    if not states:
        raise iam.ModelError(f"{cell.name}: no side state sensitizes {pin}")
    return states


def _pick(values: np.ndarray, labels: list[dict], which) -> tuple[float, dict]:
    k = int(which(values))
    return float(values[k]), labels[k]


def march_rows(model, rows: list[dict]) -> list[dict]:
    """The parts of each row (pin, output, edge, side, vdd, slew_ns, load_ff), in as few marches as can be.

    Rows march together whenever they drive one output and their pin and side state name the same
    nodes, whatever their pin, edge, state or supply, because a march costs far less a condition in
    a batch of hundreds than alone.
    """
    batches = {}
    for k, row in enumerate(rows):
        batches.setdefault((row["output"], tuple(sorted({row["pin"], *row["side"]}))), []).append(k)
    found = [None] * len(rows)
    for (output, _), members in batches.items():
        chosen = [rows[k] for k in members]
        march = model.march(*([r[key] for r in chosen] for key in ("pin", "edge", "side", "vdd", "slew_ns", "load_ff")),
                            output)
        for j, k in enumerate(members):
            found[k] = {name: float(march[name][j]) for name in PARTS}
    return found


def pin_rows(cell, pin: str, vdd: float, index: dict, base: dict) -> list[dict]:
    """Every condition that one pin marches: each edge and sensitizing state over the final index and at
    the nominal point of the base index, then the unseen points."""
    output = output_of(cell, pin)
    nominal_slew, nominal_load = conditions.nominal(base["slew_ns"], base["load_ff"])
    grid = [(float(s), float(l)) for s, l in zip(*(a.ravel() for a in np.meshgrid(index["slew_ns"], index["load_ff"],
                                                                                  indexing="ij")))]
    rows = []
    for edge in ("rise", "fall"):
        for side in pin_states(cell, pin, edge):
            rows += [{"edge": edge, "side": side, "vdd": vdd, "slew_ns": slew, "load_ff": load, "grid": True}
                     for slew, load in grid]
            rows.append({"edge": edge, "side": side, "vdd": vdd, "slew_ns": nominal_slew, "load_ff": nominal_load,
                         "grid": False})
    for point in conditions.unseen(base["slew_ns"], base["load_ff"]):
        for edge in ("rise", "fall"):
            rows += [point | {"edge": edge, "side": side, "unseen": True} for side in pin_states(cell, pin, edge)]
    return [row | {"pin": pin, "output": output} for row in rows]


def capacitances(model, cell, vdd: float, index: dict, base: dict) -> tuple[dict, list[dict]]:
    """Rise and fall capacitance of every input pin over every slew, load and sensitizing state, and
    the unseen points, from one march of the whole cell where the side states allow."""
    rows = [row for pin in cell.inputs for row in pin_rows(cell, pin, vdd, index, base)]
    parts = march_rows(model, rows)
    nominal_slew, nominal_load = conditions.nominal(base["slew_ns"], base["load_ff"])
    pins = {}
    for pin in cell.inputs:
        pins[pin] = {}
        for edge in ("rise", "fall"):
            totals, labels, nominal = [], [], None
            for row, found in zip(rows, parts):
                if row["pin"] != pin or row["edge"] != edge or row.get("unseen"):
                    continue
                if row["grid"]:
                    totals.append(found["total_ff"])
                    labels.append({"slew_ns": row["slew_ns"], "load_ff": row["load_ff"], "side": row["side"]})
                    continue
                candidate = found | {"side": row["side"]}
                # several sensitizing states, or both starts of a floating output: the written value is the largest
                if nominal is None or candidate["total_ff"] > nominal["total_ff"]:
                    nominal = candidate
            totals = np.array(totals)
            low, low_at = _pick(totals, labels, np.argmin)
            high, high_at = _pick(totals, labels, np.argmax)
            pins[pin][edge] = nominal | {
                "slew_ns": nominal_slew, "load_ff": nominal_load,
                "range_ff": [low, high], "min_at": low_at, "max_at": high_at,
            }
    unseen = [{"vdd": row["vdd"], "slew_ns": row["slew_ns"], "load_ff": row["load_ff"], "pin": row["pin"],
               "edge": row["edge"], "side": row["side"]} | found
              for row, found in zip(rows, parts) if row.get("unseen")]
    return pins, unseen


def thresholds(model, cell, vdd: float) -> list[dict]:
    out = []
    for pin in cell.inputs:
        for output, side, sense in conditions.pin_sides(cell, pin):
            if sense != "negative_unate":
                continue
            out.append({"pin": pin, "side": side, "vdd": vdd, "output": output,
                        "vm": model.switching_threshold(pin, side, vdd, output)})
    return out


def driver_off(model, cell, vdd: float, base: dict) -> dict:
    """Capacitance of each three-state output with its driver off, by a ramp on the output itself.

    Every state of the inputs that turns the driver off is marched at every base slew. The written
    value of an edge is the largest state at the nominal slew, and its range spans every state and
    slew, because the charge that reaches the stack behind the driver grows with the slew. The
    range's upper end also covers the charge up to the output's threshold (delay_ff), which is
    larger than between the slew thresholds while the stack node still follows, because an off
    driver on a bus loads the driving one with that charge until the bus crosses its threshold.
    """
    slews = list(base["slew_ns"])
    nominal = conditions.NOMINAL_POSITION
    outputs = {}
    for output, values in conditions.driver_off_states(cell):
        for edge in ("rise", "fall"):
            march = model.march(output, edge, values, vdd, slews, [0.0] * len(slews), output, to_threshold=True,
                                window=iam.SLEW_WINDOW)
            found = {name: float(march[name][nominal]) for name in PARTS} | {
                "side": values, "slew_ns": slews[nominal], "delay_ff": float(march["delay_ff"][nominal]),
                "by_slew": [{"slew_ns": slew, "total_ff": float(total), "delay_ff": float(delay)}
                            for slew, total, delay in zip(slews, march["total_ff"], march["delay_ff"])]}
            outputs.setdefault(output, {}).setdefault(edge, {"states": []})["states"].append(found)
    for edges in outputs.values():
        for edge, data in edges.items():
            largest = max(data["states"], key=lambda state: state["total_ff"])
            points = [(point["total_ff"], point["slew_ns"], state["side"])
                      for state in data["states"] for point in state["by_slew"]]
            upper = [(point[window], point["slew_ns"], state["side"], window)
                     for state in data["states"] for point in state["by_slew"] for window in ("total_ff", "delay_ff")]
            least, greatest = min(points, key=lambda point: point[0]), max(upper, key=lambda point: point[0])
            data |= {name: largest[name] for name in PARTS} | {
                "side": largest["side"], "slew_ns": slews[nominal], "range_ff": [least[0], greatest[0]],
                "min_at": {"slew_ns": least[1], "side": least[2]},
                "max_at": {"slew_ns": greatest[1], "side": greatest[2], "measure": greatest[3]}}
    return outputs


def characterise(cell_name: str, corner_name: str) -> dict:
    corner = kit.corner(corner_name)
    cell = cellmod.load_cell(cell_name)
    model = model_for(cell, corner)
    index = conditions.load_index(cell_name, corner_name)
    base = conditions.load_base_index(cell_name, corner_name)
    started = time.process_time()
    pins, unseen = capacitances(model, cell, corner.vdd, index, base)
    return {
        "cell": cell_name, "corner": corner_name, "vdd": corner.vdd, "temp": corner.temp,
        "index": index, "base_index": base, "pins": pins, "unseen": unseen,
        "dc_threshold": thresholds(model, cell, corner.vdd),
        "outputs": driver_off(model, cell, corner.vdd, base),
        "cpu_seconds": time.process_time() - started,
    }


def main_caps(corners: list[str], cells: list[str]) -> None:
    for corner_name in corners:
        for cell_name in cells:
            data = characterise(cell_name, corner_name)
            path = caps_path(cell_name, corner_name)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(data, indent=1))
            print(f"caps {corner_name} {cell_name}: " + ", ".join(
                f"{pin} rise {p['rise']['total_ff']:.3f} fall {p['fall']['total_ff']:.3f} fF"
                for pin, p in data["pins"].items()))


# what the march costs beside ngspice

# pins, and base index positions (slew and load alike, the diagonal) that the cost report runs in ngspice
COST_PINS = (("uf_clkinv_4", "A"), ("uf_nor3_1", "A"))
COST_POSITIONS = tuple(range(conditions.INDEX_POINTS))


class CostError(RuntimeError):
    pass


def process_cpu(stat: str) -> float:
    """User and system CPU seconds of a process from the text of its /proc/<pid>/stat."""
    try:
        fields = stat.rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (IndexError, ValueError):
        raise CostError(f"cannot read CPU times from {stat[:80]!r}") from None


class TimedSession:
    """An interactive ngspice session whose own CPU is read between commands.

    ngspice waits for its next command once it has echoed our marker, so the CPU read from /proc
    then counts exactly the commands before it. That prices the analyses apart from loading the
    models, which takes seconds and would drown a few transients.
    """

    def __init__(self, deck: str, folder: Path):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(ngspice.SPICEINIT)
        (folder / "deck.sp").write_text(deck)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, env=env)
        except FileNotFoundError:
            raise ngspice.NgspiceError("ngspice is not on the PATH") from None
        self.markers = 0
        self.run(["source deck.sp"])

    def cpu(self) -> float:
        try:
            return process_cpu(Path(f"/proc/{self.process.pid}/stat").read_text())
        except OSError as error:
            raise CostError(f"cannot read the CPU time of ngspice: {error}") from None

    def run(self, commands: list[str]) -> tuple[str, float]:
        """Output of the commands and the CPU seconds that ngspice spent on them."""
        self.markers += 1
        marker = f"pincap_done_{self.markers}"
        before = self.cpu()
        self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise ngspice.NgspiceError("ngspice ended before its commands did:\n" + "".join(lines[-20:]))
            if line.strip() == marker:
                break
            lines.append(line)
        spent = self.cpu() - before
        output = "".join(lines)
        bad = ngspice.fatal_lines(output)
        if bad:
            self.close()
            raise ngspice.NgspiceError("ngspice failed:\n" + "\n".join(bad[:8]))
        return output, spent

    def close(self) -> None:
        if self.process.poll() is None:
            self.process.communicate("quit\n")


def ngspice_cost(job: tuple) -> float:
    """CPU seconds a transient of the reference step for each row, on its own bench and after the models load."""
    cell_name, pin, corner_name, rows = job
    corner = kit.corner(corner_name)
    cell = cellmod.load_cell(cell_name)
    bench = reference.Bench(cell, reference.read_subckt(netlist_path(cell.name).read_text()))
    state = next(s for s in conditions.pin_states(cell) if s.pin == pin)
    script = reference.Script(bench)
    for row in rows:
        script.transient(state, row["edge"], reference.Condition(row["vdd"], row["slew_ns"], row["load_ff"]), row["side"])
    session = TimedSession(bench.deck(corner, [], script.copies), kit.BUILD / "run" / "cost" / corner_name / cell.name)
    try:
        output, spent = session.run(script.lines)
    finally:
        session.close()
    reference.parse_results(output, script.keys)
    return spent / len(rows)


def march_cost(cell_name: str, pin: str, corner_name: str) -> dict:
    """CPU a condition of the caps step's own batch and of one condition alone, and the conditions
    that ngspice is to run."""
    corner = kit.corner(corner_name)
    cell = cellmod.load_cell(cell_name)
    model = model_for(cell, corner)
    index = conditions.load_index(cell_name, corner_name)
    base = conditions.load_base_index(cell_name, corner_name)
    rows = [row for name in cell.inputs for row in pin_rows(cell, name, corner.vdd, index, base)]
    started = time.process_time()
    march_rows(model, rows)
    batched = (time.process_time() - started) / len(rows)

    chosen = [{"pin": pin, "output": output_of(cell, pin), "edge": edge, "side": pin_states(cell, pin, edge)[0],
               "vdd": corner.vdd, "slew_ns": base["slew_ns"][k], "load_ff": base["load_ff"][k]}
              for k in COST_POSITIONS for edge in ("rise", "fall")]
    started = time.process_time()
    march_rows(model, chosen[:1])
    single = time.process_time() - started
    return {"cell": cell_name, "pin": pin, "corner": corner_name, "batch": len(rows), "transients": len(chosen),
            "batched_s": batched, "single_s": single, "rows": chosen}


def cost_line(found: dict) -> str:
    if min(found["batched_s"], found["single_s"], found["ngspice_s"]) <= 0:
        raise CostError(f"{found['cell']} {found['pin']}: a CPU time of zero, {found}")
    return (f"cost {found['corner']} {found['cell']} {found['pin']}: march {1e3 * found['batched_s']:.2f} ms CPU a "
            f"condition batched ({found['batch']} conditions), {1e3 * found['single_s']:.0f} ms alone; ngspice "
            f"{1e3 * found['ngspice_s']:.1f} ms CPU a transient ({found['transients']} transients); ngspice over "
            f"batched march {found['ngspice_s'] / found['batched_s']:.1f}, over a march alone "
            f"{found['ngspice_s'] / found['single_s']:.2f}")


def main_cost(corners: list[str]) -> int:
    for corner_name in corners:
        # the marches first, alone in this process, then the ngspice sessions side by side
        found = [march_cost(cell_name, pin, corner_name) for cell_name, pin in COST_PINS]
        jobs = [(f["cell"], f["pin"], corner_name, f["rows"]) for f in found]
        for entry, spice in zip(found, ngspice.run_all(ngspice_cost, jobs, label="cost")):
            print(cost_line(entry | {"ngspice_s": spice}), flush=True)
    return 0
