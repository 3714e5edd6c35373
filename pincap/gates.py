"""Accuracy gates on what the flow has written. Each one fails the build when missed."""

import json
import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit
from .built import caps_path, merged_path, reference_path, timing_path
from .timing import NOT_COMPARED

RELATIVE = 0.05
ABSOLUTE_FF = 0.2
THRESHOLD_V = 0.005
KIT_MEDIAN_PCT = 25.0
OMEGA = 2 * math.pi * 1e6
MATCH = 1e-6

ACCURACY_GATES = ("written_values", "slew_threshold_charge", "three_state_output", "kit_capacitance", "kit_timing",
                  "unseen_points", "miller_share", "small_signal", "dc_threshold", "timed_paths")

# The one accuracy gate that may stand on the list of unmet figures, by this row alone: the
# specification's capacitance row, which no library meets together with its timed-path row. While
# the row stands the gate runs and prints its misses without failing the build; a pass while it
# stands fails, so that the row is removed.
LISTED_MISS = {"slew_threshold_charge": "pincap-accuracy:slew_threshold_charge"}


class GateError(RuntimeError):
    pass


@dataclass
class Gate:
    name: str
    corner: str
    rows: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    figure: str = ""
    kit_corner: str = ""
    gated: bool = True
    # a miss that stands on the pending list by the gate's own row (LISTED_MISS)
    listed: bool = False

    @property
    def passed(self) -> bool:
        return not self.problems and bool(self.rows)

    def as_dict(self):
        return {"name": self.name, "corner": self.corner, "passed": self.passed, "figure": self.figure,
                "problems": self.problems, "rows": self.rows} | (
            {"kit_corner": self.kit_corner} if self.kit_corner else {}) | ({} if self.gated else {"gated": False}) | (
            {"listed": LISTED_MISS[self.name]} if self.listed else {})


def allowed_ff(reference: float) -> float:
    return max(RELATIVE * abs(reference), ABSOLUTE_FF)


def compare_ff(model: float, reference: float) -> dict:
    for value in (model, reference):
        if value is None or not math.isfinite(value):
            raise GateError(f"not a number: {value!r}")
    error = model - reference
    return {"model_ff": model, "reference_ff": reference, "error_ff": error,
            "error_pct": 100 * error / reference if reference else math.inf,
            "allowed_ff": allowed_ff(reference), "ok": abs(error) <= allowed_ff(reference)}


def worst(rows: list[dict], key: str = "error_ff") -> dict | None:
    """The row with the largest error by magnitude, whatever the sign."""
    return max(rows, key=lambda row: abs(row[key])) if rows else None


def median_abs(values) -> float:
    values = [abs(v) for v in values]
    if not values:
        raise GateError("no values for a median")
    return float(np.median(values))


def histogram(errors_pct, edges=(-50, -40, -30, -25, -20, -10, -5, 0, 5, 10, 20, 25, 30, 40, 50)) -> str:
    counts = np.histogram(np.clip(errors_pct, edges[0], edges[-1]), bins=edges)[0]
    lines = []
    for low, high, count in zip(edges[:-1], edges[1:], counts):
        lines.append(f"{low:+4d} to {high:+4d} % | {'#' * int(count)} {count}")
    return "\n".join(lines)


# reference look-ups

def _same(a: dict, b: dict) -> bool:
    return all(abs(float(a[k]) - float(b[k])) <= MATCH * max(1.0, abs(float(b[k]))) for k in ("vdd", "slew_ns", "load_ff"))


def find_transient(reference: dict, pin: str, edge: str, side: dict, point: dict) -> dict:
    for entry in reference.get("transient", []):
        if entry["pin"] == pin and entry["edge"] == edge and entry["side"] == side and _same(entry, point):
            return entry
    raise GateError(f"no transient for {pin} {edge} {side} at {point}")


def load_json(path: Path) -> dict:
    if not path.is_file():
        raise GateError(f"missing {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise GateError(f"{path}: {error}") from None


# the gates

def written_values(corner, caps: dict, reference: dict, written: dict) -> Gate:
    """The written values against the transients' charge up to the 50 percent crossing."""
    gate = Gate("written_values", corner.name)
    return _finish(_against_transients(gate, corner, caps, reference, written, "total_ff", mean=True))


def slew_threshold_charge(corner, caps: dict, reference: dict, written: dict) -> Gate:
    """The written values against the same transients' charge between the 20 and 80 percent
    crossings, the specification's reference window."""
    gate = Gate("slew_threshold_charge", corner.name)
    return _name_worst(_finish(_against_transients(gate, corner, caps, reference, written, "slew_ff", mean=False)))


def _name_worst(gate: Gate) -> Gate:
    """The count of misses, and the worst row in fF and in percent by cell, pin, value and condition."""
    if not gate.rows:
        return gate

    def named(row):
        at = f" at {row['at']['slew_ns']:g} ns, {row['at']['load_ff']:g} fF" if "at" in row else ""
        return (f"{row['cell']} {row['pin']} {row['value']}{at}: {row['model_ff']:.3f} against "
                f"{row['reference_ff']:.3f} fF ({row['error_pct']:+.2f} %)")

    missed = sum(1 for row in gate.rows if not row["ok"])
    by_ff, by_pct = worst(gate.rows), worst(gate.rows, "error_pct")
    gate.figure = f"{missed} of {len(gate.rows)} values miss; worst {named(by_ff)}"
    if by_pct is not by_ff:
        gate.figure += f"; worst in percent {named(by_pct)}"
    return gate


def _charge(entry: dict, key: str) -> float:
    value = entry.get(key)
    where = f"the transient of {entry['pin']} {entry['edge']} {entry['side']} at {entry['slew_ns']} ns, {entry['load_ff']} fF"
    if value is None:
        raise GateError(f"{where} has no {key}; run the reference step again")
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GateError(f"{where}: {key} is not a number: {value!r}")
    return value


def _against_transients(gate: Gate, corner, caps: dict, reference: dict, written: dict, key: str, mean: bool) -> Gate:
    """Each pin's written rise and fall values and both range ends against the transients' charge
    named by key: at the conditions where the model puts its range ends, and at the transients'
    own least and greatest. With mean, also the written capacitance against the upper ends' mean."""
    cell = caps["cell"]
    pins = written.get(cell)
    if pins is None:
        gate.problems.append(f"{cell} is not in the written library")
        return gate
    for pin, model in caps["pins"].items():
        if pin not in pins:
            gate.problems.append(f"{cell}/{pin} is not in the written library")
            continue
        values = pins[pin]
        measured = {}
        for edge in ("rise", "fall"):
            nominal = model[edge]
            low_at, high_at = nominal["min_at"], nominal["max_at"]
            low = _charge(find_transient(reference, pin, edge, low_at["side"], {"vdd": corner.vdd} | low_at), key)
            high = _charge(find_transient(reference, pin, edge, high_at["side"], {"vdd": corner.vdd} | high_at), key)
            # the written value is the range's upper end, so it meets the transient at that end's condition
            measured[edge] = high
            written_range = values[f"{edge}_capacitance_range"]
            checks = [(f"{edge}_capacitance, against the transient at the range's upper end", values[f"{edge}_capacitance"],
                       measured[edge]),
                      (f"{edge}_capacitance_range min", written_range[0], low),
                      (f"{edge}_capacitance_range max", written_range[1], high)]
            # the range must also reach the transients' own extremes, wherever those lie
            runs = [t for t in reference.get("transient", [])
                    if t["pin"] == pin and t["edge"] == edge and abs(t["vdd"] - corner.vdd) <= MATCH]
            gate.problems += _border_missing(cell, pin, edge, nominal, caps, runs)
            least = min(runs, key=lambda t: _charge(t, key))
            greatest = max(runs, key=lambda t: _charge(t, key))
            checks += [(f"{edge}_capacitance_range min, against the least transient", written_range[0], least[key]),
                       (f"{edge}_capacitance_range max, against the greatest transient", written_range[1], greatest[key])]
            for name, value, truth in checks:
                gate.rows.append({"cell": cell, "pin": pin, "value": name} | compare_ff(value, truth))
            for row, extreme in zip(gate.rows[-2:], (least, greatest)):
                row["at"] = {"side": extreme["side"], "slew_ns": extreme["slew_ns"], "load_ff": extreme["load_ff"]}
        if mean:
            average = 0.5 * (measured["rise"] + measured["fall"])
            gate.rows.append({"cell": cell, "pin": pin, "value": "capacitance"} | compare_ff(values["capacitance"], average))
    return gate


def _border_missing(cell: str, pin: str, edge: str, nominal: dict, caps: dict, runs: list[dict]) -> list[str]:
    """The reference runs only the border of the index and a few inner points, so the least and
    greatest transients are known only where every state has the whole border."""
    from .reference import border

    index = caps.get("index")
    if not index:
        return [f"{cell}: no index, so the transients' extremes cannot be shown to cover its border"]
    sides = [nominal["side"], nominal["min_at"]["side"], nominal["max_at"]["side"]]
    sides += [point["side"] for point in caps.get("unseen", []) if point["pin"] == pin and point["edge"] == edge]
    sides += [t["side"] for t in runs]
    problems = []
    for side in {json.dumps(side, sort_keys=True): side for side in sides}.values():
        ran = [t for t in runs if t["side"] == side]
        missing = [(slew, load) for slew, load in border(index)
                   if not any(_same(t, {"vdd": t["vdd"], "slew_ns": slew, "load_ff": load}) for t in ran)]
        if missing:
            problems.append(f"{cell}/{pin} {edge} {side}: no transient at {len(missing)} of {len(border(index))} "
                            f"border points of the index, first {missing[0][0]} ns, {missing[0][1]} fF, so the "
                            "least and greatest transients are not known")
    return problems


HELD_AC_REASON = ("reported beside the gate, not gated: with the driver off the held AC forces every net, "
                  "while the ramp also charges the stack nodes behind the driver through the devices that still conduct")


def three_state_output(corner, caps: dict, reference: dict, written: dict | None = None) -> Gate:
    """The driver-off model of each three-state output against the driver-off ramp, state by state
    at every slew, between the slew thresholds and up to the output's threshold, and the written
    values against the ramps. The held AC is reported beside the rows at the nominal slew."""
    gate = Gate("three_state_output", corner.name)
    cell = caps["cell"]
    outputs = caps.get("outputs") or {}
    if not outputs:
        gate.problems.append(f"{cell}: no driver-off model")
    for output, model in outputs.items():
        measured = [m for m in reference.get("three_state", []) if m["pin"] == output]
        if not measured:
            gate.problems.append(f"no driver-off measurement of {output}")
            continue
        for entry in measured:
            states = [state for state in (model.get(entry["edge"]) or {}).get("states", []) if state["side"] == entry["side"]]
            if len(states) != 1:
                gate.problems.append(f"{len(states)} {entry['edge']} models of {output} in {entry['side']}")
                continue
            at = [point for point in states[0].get("by_slew", [])
                  if math.isclose(point["slew_ns"], entry["slew_ns"], rel_tol=MATCH)]
            if len(at) != 1 or entry.get("total_ff") is None:
                gate.problems.append(f"no model or no ramp for {output} {entry['edge']} {entry['side']} "
                                     f"at {entry['slew_ns']} ns")
                continue
            row = {"cell": cell, "pin": output, "edge": entry["edge"], "side": entry["side"], "slew_ns": entry["slew_ns"]}
            if entry.get("held_ac_ff") is not None:
                row |= {"held_ac_ff": entry["held_ac_ff"], "held_ac": HELD_AC_REASON}
            gate.rows.append(row | compare_ff(at[0]["total_ff"], entry["total_ff"]))
            if at[0].get("delay_ff") is None or entry.get("delay_ff") is None:
                gate.problems.append(f"no charge up to the threshold in the model or the ramp of {output} "
                                     f"{entry['edge']} {entry['side']} at {entry['slew_ns']} ns")
                continue
            gate.rows.append(row | {"value": "up to the threshold"} | compare_ff(at[0]["delay_ff"], entry["delay_ff"]))
        if written is None:
            continue
        values = (written.get(cell) or {}).get(output, {})
        slew = next((data.get("slew_ns") for data in model.values() if data.get("slew_ns")), None)
        nominal = [entry for entry in measured if slew and math.isclose(entry["slew_ns"], slew, rel_tol=MATCH)]
        if not nominal:
            gate.problems.append(f"no ramp of {output} at the nominal slew")
            continue
        # each edge's range also moves the index of that edge's tables, so every value is held to
        # its own edge's ramps
        for name, edges in (("capacitance", ("rise", "fall")), ("rise_capacitance", ("rise",)),
                            ("fall_capacitance", ("fall",))):
            ramps = [entry["total_ff"] for entry in nominal if entry["edge"] in edges]
            if values.get(name) is None or not ramps:
                gate.problems.append(f"{cell}/{output} has no {name} in the written library, or no ramp to hold it to")
                continue
            gate.rows.append({"cell": cell, "pin": output, "value": f"{name}, against the largest ramp"}
                             | compare_ff(values[name], max(ramps)))
        for edge in ("rise", "fall"):
            gate.problems += _ramps_missing(output, edge, model, measured)
            ramps = [entry["total_ff"] for entry in measured if entry["edge"] == edge and entry.get("total_ff") is not None]
            # the upper end also covers the charge up to the threshold, which an off driver takes from a bus
            upper = [entry[name] for entry in measured if entry["edge"] == edge
                     for name in ("total_ff", "delay_ff") if entry.get(name) is not None]
            written_range = values.get(f"{edge}_capacitance_range")
            if written_range is None or not ramps:
                gate.problems.append(f"{cell}/{output} has no {edge}_capacitance_range, or no {edge} ramp to hold it to")
                continue
            for end, truth, which in ((written_range[0], min(ramps), "least"), (written_range[1], max(upper), "greatest")):
                gate.rows.append({"cell": cell, "pin": output,
                                  "value": f"{edge}_capacitance_range {'min' if which == 'least' else 'max'}, "
                                           f"against the {which} ramp"} | compare_ff(end, truth))
    return _finish(gate)


def _ramps_missing(output: str, edge: str, model: dict, measured: list[dict]) -> list[str]:
    """A range end is held to the least and greatest ramp only where every state has a ramp at every slew."""
    problems = []
    for state in (model.get(edge) or {}).get("states", []):
        for point in state.get("by_slew", []):
            if not any(entry["edge"] == edge and entry["side"] == state["side"]
                       and math.isclose(entry["slew_ns"], point["slew_ns"], rel_tol=MATCH) for entry in measured):
                problems.append(f"no {edge} ramp of {output} in {state['side']} at {point['slew_ns']} ns, so the "
                                "least and greatest ramps are not known")
    return problems


def _seen(point: dict, index: dict) -> list[str]:
    """Why a point is not unseen: a slew or load of the final index, or a rail on the tables' bias grid."""
    from .tables import VDS

    found = []
    if any(math.isclose(point["slew_ns"], s, rel_tol=MATCH) for s in index["slew_ns"]):
        found.append("its slew is an index slew")
    if any(math.isclose(point["load_ff"], c, rel_tol=MATCH) for c in index["load_ff"]):
        found.append("its load is an index load")
    if any(abs(point["vdd"] - v) <= 1e-9 for v in VDS):
        found.append("its rail is a table grid voltage")
    return found


def unseen_points(corner, caps: dict, reference: dict) -> Gate:
    gate = Gate("unseen_points", corner.name)
    index = caps.get("index")
    if not index:
        gate.problems.append(f"{caps['cell']}: no index, so the points cannot be shown to be unseen")
        return gate
    for point in caps.get("unseen", []):
        seen = _seen(point, index)
        if seen:
            gate.problems.append(f"{caps['cell']} {point['pin']} {point['edge']} at {point['vdd']} V, "
                                 f"{point['slew_ns']} ns, {point['load_ff']} fF is not unseen: {', '.join(seen)}")
        truth = find_transient(reference, point["pin"], point["edge"], point["side"], point)
        gate.rows.append({"cell": caps["cell"], "pin": point["pin"], "edge": point["edge"], "vdd": point["vdd"],
                          "slew_ns": point["slew_ns"], "load_ff": point["load_ff"]}
                         | compare_ff(point["total_ff"], truth["total_ff"]))
    return _finish(gate)


def miller_share(corner, caps: dict, reference: dict) -> Gate:
    gate = Gate("miller_share", corner.name)
    for point in caps.get("unseen", []):
        truth = find_transient(reference, point["pin"], point["edge"], point["side"], point)
        if truth.get("miller_ff") is None:
            gate.problems.append(f"no held AC at {point['pin']} {point['edge']} {point['vdd']} V")
            continue
        gate.rows.append({"cell": caps["cell"], "pin": point["pin"], "edge": point["edge"], "vdd": point["vdd"]}
                         | compare_ff(point["miller_ff"], truth["miller_ff"]))
    return _finish(gate)


def small_signal(corner, model, cell, reference: dict) -> Gate:
    """Im(1/Z1)/omega with the IAM built at ngspice's own operating point, against the AC run."""
    gate = Gate("small_signal", corner.name)
    from .caps import output_of

    for entry in reference.get("small_signal", []):
        volts = np.zeros(len(model.nodes))
        for name, value in entry["nodes"].items():
            if name in model.index:
                volts[model.index[name]] = value
        missing = [n for n in model.nodes if n not in entry["nodes"]]
        if missing:
            gate.problems.append(f"no ngspice voltage for {missing}")
            continue
        pin = entry["pin"]
        driven = list(model.driven_levels(entry["vdd"], {s: 0 for s in entry["side"]} | {pin: 0}))
        y_in, gain = model.input_admittance(volts, pin, driven, OMEGA, entry["load_ff"], output_of(cell, pin))
        gate.rows.append({"cell": cell.name, "pin": pin, "vin": entry["vin"], "vdd": entry["vdd"], "gain": abs(gain)}
                         | compare_ff(y_in.imag / OMEGA * 1e15, entry["ac_ff"]))
    return _finish(gate)


def dc_threshold(corner, caps: dict, reference: dict) -> Gate:
    gate = Gate("dc_threshold", corner.name)
    measured = reference.get("dc_threshold", [])
    for entry in caps.get("dc_threshold", []):
        match = [m for m in measured if m["pin"] == entry["pin"] and m["side"] == entry["side"]
                 and abs(m["vdd"] - entry["vdd"]) < MATCH]
        if not match:
            gate.problems.append(f"no ngspice threshold for {entry['pin']} {entry['side']}")
            continue
        error = entry["vm"] - match[0]["vm"]
        gate.rows.append({"cell": caps["cell"], "pin": entry["pin"], "model_v": entry["vm"], "ngspice_v": match[0]["vm"],
                          "error_mv": 1e3 * error, "ok": abs(error) <= THRESHOLD_V})
    return _finish(gate, key="error_mv", unit="mV")


def kit_capacitance(corner, written: dict, kit_pins: dict, kit_corner: str | None = None) -> Gate:
    """Median error of every written rise and fall capacitance against the kit's table of the same
    cell, at the kit corner named (this corner's own where the kit ships it)."""
    gate = Gate("kit_capacitance", corner.name)
    gate.kit_corner = kit_corner or corner.name
    for cell, pins in written.items():
        theirs = kit_pins.get(cell)
        if theirs is None:
            gate.problems.append(f"the kit has no {cell}")
            continue
        for pin, values in pins.items():
            if pin not in theirs:
                continue
            for name in ("rise_capacitance", "fall_capacitance"):
                ours, kits = values[name], theirs[pin][name]
                gate.rows.append({"cell": cell, "pin": pin, "value": name, "ours_ff": ours, "kit_ff": kits,
                                  "error_pct": 100 * (ours - kits) / kits})
    if gate.rows:
        median = median_abs(r["error_pct"] for r in gate.rows)
        gate.figure = f"median {median:.1f} % of {len(gate.rows)} values (bound {KIT_MEDIAN_PCT:g} %)"
        if gate.kit_corner != corner.name:
            gate.figure += f" against the kit's {gate.kit_corner}"
        if median > KIT_MEDIAN_PCT:
            gate.problems.append(gate.figure)
    return gate


def kit_timing(corner, rows: list) -> Gate:
    gate = Gate("kit_timing", corner.name)
    gate.rows = [{"table": r[0], "slew_ns": r[1], "load_ff": r[2], "ours": r[3], "kit": r[4], "error_pct": r[5]} for r in rows]
    if gate.rows:
        median = median_abs(r["error_pct"] for r in gate.rows)
        gate.figure = f"median {median:.1f} % of {len(gate.rows)} entries (bound {KIT_MEDIAN_PCT:g} %)"
        for kind, reason in NOT_COMPARED.items():
            gate.figure += f"; {kind} arcs not compared, because {reason}"
        if median > KIT_MEDIAN_PCT:
            gate.problems.append(gate.figure)
    return gate


def _finish(gate: Gate, key: str = "error_ff", unit: str = "fF") -> Gate:
    bad = [r for r in gate.rows if not r["ok"]]
    top = worst(gate.rows, key)
    if top is not None:
        extra = f" ({top['error_pct']:+.2f} %)" if "error_pct" in top else ""
        gate.figure = f"worst {top[key]:+.3f} {unit}{extra} of {len(gate.rows)} values"
    for row in bad:
        gate.problems.append("missed: " + ", ".join(f"{k}={v}" for k, v in row.items() if k != "ok"))
    return gate


# kit values that the gates compare against

def kit_pin_capacitance(path: Path, kit_cells: dict[str, str]) -> dict:
    """Rise and fall capacitance of the kit's cells, in fF, for comparison only."""
    from liberty.parser import parse_liberty

    library = parse_liberty(path.read_text())
    unit = library["capacitive_load_unit"]
    scale = float(unit[0]) * {"pf": 1e3, "ff": 1.0}[str(unit[1]).strip('"').lower()]
    out = {}
    for group in library.get_groups("cell"):
        name = str(group.args[0]).strip('"')
        if name not in kit_cells.values():
            continue
        ours = next(k for k, v in kit_cells.items() if v == name)
        pins = {}
        for pin in group.get_groups("pin"):
            if str(pin["direction"]).strip('"') not in ("input", "inout"):
                continue
            if pin["rise_capacitance"] is None or pin["fall_capacitance"] is None:
                continue
            pins[str(pin.args[0]).strip('"')] = {
                "rise_capacitance": float(pin["rise_capacitance"]) * scale,
                "fall_capacitance": float(pin["fall_capacitance"]) * scale,
            }
        out[ours] = pins
    return out


def pending_rows(path: Path | None = None) -> list[tuple[str, str]]:
    from .liberty import PENDING

    path = PENDING if path is None else path
    rows = []
    if not path.is_file():
        return rows
    for line in path.read_text().splitlines():
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, _, reason = text.partition(" ")
        rows.append((key, reason.strip()))
    return rows


def corner_left_out(corner_name: str) -> str | None:
    """The reason of the pending row that leaves a whole corner out, or None."""
    from .liberty import corner_key

    return dict(pending_rows()).get(corner_key(corner_name))


def gates_on_pending_list(rows) -> list[str]:
    """Keys of the rows that put an accuracy gate on the list, but for the listed miss's own row."""
    allowed = set(LISTED_MISS.values())
    return [key for key, _ in rows if key not in allowed
            and any(key.split(":")[-1].startswith(g) or f":{g}" in key for g in ACCURACY_GATES)]


def listed_misses(rows) -> set[str]:
    """The gates whose misses stand on the pending list by their own row."""
    keys = {key for key, _ in rows}
    return {name for name, key in LISTED_MISS.items() if key in keys}


def run_corner(corner_name: str, cells: list[str]) -> list[Gate]:
    from . import caps as capsmod
    from . import cells as cellmod
    from . import liberty, timing

    corner = kit.corner(corner_name)
    keys = liberty.left_out()
    lib_path = merged_path(corner_name)
    # A corner left out of the library still has its models held to the references, and the values
    # it would be written with to the transients; the kit comparison is only reported.
    corner_out = liberty.corner_key(corner_name) in keys
    if corner_out:
        written = {}
    elif not lib_path.is_file():
        raise GateError(f"missing {lib_path}")
    else:
        written = liberty.read_back(lib_path)
    gates = []
    kit_rows = []
    for cell_name in cells:
        # A cell that a pending row leaves out of the library still has its model held to the
        # references; only what is read back from the library is not judged.
        is_written = corner_out or cell_name in written
        if not is_written and liberty.cell_key(cell_name, corner_name) not in keys:
            raise GateError(f"{cell_name} is not in {lib_path}, and no row of signoff/pending leaves it out")
        caps = load_json(caps_path(cell_name, corner_name))
        if corner_out:
            written[cell_name] = {pin: liberty.pin_values(data, f"{caps_path(cell_name, corner_name)}: pins/{pin}")
                                  for pin, data in caps["pins"].items()}
        reference = load_json(reference_path(cell_name, corner_name))
        cell = cellmod.load_cell(cell_name)
        model = capsmod.model_for(cell, corner)
        gates += [
            *([written_values(corner, caps, reference, written),
               slew_threshold_charge(corner, caps, reference, written)] if is_written else []),
            *([three_state_output(corner, caps, reference, written if is_written and not corner_out else None)]
              if caps.get("outputs") or cell.three_state_outputs() else []),
            unseen_points(corner, caps, reference),
            miller_share(corner, caps, reference),
            small_signal(corner, model, cell, reference),
            dc_threshold(corner, caps, reference),
        ]
        kit_lib = kit.kit_liberty(corner_name)
        if kit_lib is not None and is_written and not corner_out:
            kit_rows += timing.kit_comparison(load_json(timing_path(cell_name, corner_name)), kit_lib,
                                              kit.kit_name(cell_name.removeprefix("uf_")))
    # Capacitance moves little with temperature and supply, so every corner is held to the kit's
    # table of the same process nearest in temperature, then voltage. Delay and slew move a lot,
    # so the kit timing gate runs only where the kit ships this very corner.
    nearest = kit.nearest_kit_corner(corner)
    names = {c: kit.kit_name(c.removeprefix("uf_")) for c in written}
    kit_gate = kit_capacitance(corner, written, kit_pin_capacitance(nearest.path, names), nearest.name)
    if corner_out:
        kit_gate.gated = False
        kit_gate.figure += "; reported only, because the corner is left out of the library"
    gates.append(kit_gate)
    if kit.kit_liberty(corner_name) is not None and not corner_out:
        gates.append(kit_timing(corner, kit_rows))
    return _merge_by_name(gates)


def _merge_by_name(gates: list[Gate]) -> list[Gate]:
    merged = {}
    for gate in gates:
        if gate.name not in merged:
            merged[gate.name] = gate
            continue
        into = merged[gate.name]
        into.rows += gate.rows
        into.problems += gate.problems
    for gate in merged.values():
        if gate.name in ("kit_capacitance", "kit_timing"):
            continue
        gate.problems = [p for p in gate.problems if not p.startswith("missed:")]
        key, unit = ("error_mv", "mV") if gate.name == "dc_threshold" else ("error_ff", "fF")
        _finish(gate, key, unit)
        if gate.name == "slew_threshold_charge":
            _name_worst(gate)
    return list(merged.values())


def report_markdown(corner_name: str, gates: list[Gate], kit_histogram: str, left_out_cells=(),
                    corner_out: str = "") -> str:
    corner = kit.corner(corner_name)
    lines = [f"# Accuracy gates at {corner_name}", ""]
    if corner_out:
        lines += [f"{corner_name} is left out of the library by signoff/pending ({corner_out}). Its models, and "
                  "the values that it would be written with, are gated against the references. The kit "
                  "comparison is reported and not gated.", ""]
    for cell_name in left_out_cells:
        lines += [f"{cell_name} is left out of the library by signoff/pending. Its model is gated against "
                  "the references, and nothing read back from the library is judged for it.", ""]
    if corner.extrapolated:
        lines += [f"This corner's {corner.temp:g} C lies outside the models' -40 to 125 C, "
                  "so every figure here is an extrapolation of the models.", ""]
    lines += ["| gate | result | figure |", "|---|---|---|"]
    for gate in gates:
        result = ("pass" if gate.passed else "FAIL") if gate.gated else "not gated"
        if gate.listed and not gate.passed:
            result = f"FAIL, listed in signoff/pending ({LISTED_MISS[gate.name]})"
        lines.append(f"| {gate.name} | {result} | {gate.figure} |")
    if not corner_out and not any(gate.name == "kit_timing" for gate in gates):
        nearest = kit.nearest_kit_corner(corner)
        lines += ["", f"Kit timing is not gated at {corner_name}: the kit ships no Liberty at this corner, and "
                  f"delay and slew move too far with process, temperature and supply to be held to its "
                  f"nearest, {nearest.name}."]
    kit_gate = next((gate for gate in gates if gate.name == "kit_capacitance"), None)
    if kit_histogram:
        against = kit_gate.kit_corner if kit_gate is not None and kit_gate.kit_corner else corner_name
        lines += ["", f"Kit capacitance error at {corner_name} (ours against the kit's {against} table):", "",
                  "```", kit_histogram, "```"]
    return "\n".join(lines) + "\n"


def _corner_or_error(job: tuple) -> list[Gate] | Exception:
    corner_name, cells = job
    try:
        return run_corner(corner_name, cells)
    except Exception as error:
        return GateError(str(error) or type(error).__name__)


def _run_corners(corners: list[str], cells: list[str]) -> list:
    """Each corner's gates, or the error that stopped them, in the order of corners."""
    from .ngspice import workers

    jobs = [(corner_name, cells) for corner_name in corners]
    count = min(workers(), len(jobs))
    if count <= 1:
        return [_corner_or_error(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=count) as pool:
        return list(pool.map(_corner_or_error, jobs))


def main_gates(corners: list[str], cells: list[str]) -> int:
    failed = False
    rows = pending_rows()
    on_list = gates_on_pending_list(rows)
    if on_list:
        print(f"gates: accuracy gates stand on the pending list, which is not allowed: {on_list}")
        failed = True
    listed = listed_misses(rows)
    listed_ran, listed_missed = set(), set()
    reports = kit.BUILD / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    everything = {}
    for corner_name, gates in zip(corners, _run_corners(corners, cells)):
        if isinstance(gates, Exception):  # a gate that can't run fails
            print(f"gates {corner_name}: cannot run: {gates}")
            failed = True
            continue
        for gate in gates:
            if gate.name in listed and gate.gated:
                gate.listed = True
                listed_ran.add(gate.name)
                if not gate.passed:
                    listed_missed.add(gate.name)
        kit_gate = next((g for g in gates if g.name == "kit_capacitance"), None)
        text = histogram([r["error_pct"] for r in kit_gate.rows]) if kit_gate and kit_gate.rows else ""
        from .liberty import cell_key, left_out

        keys = left_out()
        left = [name for name in cells if cell_key(name, corner_name) in keys]
        text = report_markdown(corner_name, gates, text, left, corner_left_out(corner_name) or "")
        (reports / f"{corner_name}.md").write_text(text)
        print(text)
        for gate in gates:
            if gate.listed and gate.rows and not gate.passed:
                # a miss that its own row lists: printed in full, and not failing the build
                print(f"gate {gate.name} at {corner_name}: FAIL, listed in signoff/pending "
                      f"({LISTED_MISS[gate.name]}), so the build goes on: {gate.figure}")
                for problem in gate.problems[:5]:
                    print(f"  {problem}")
            elif not gate.passed and gate.gated:
                failed = True
                print(f"gate {gate.name} at {corner_name} FAILED:")
                for problem in gate.problems[:20] or ["nothing to judge"]:
                    print(f"  {problem}")
        everything[corner_name] = [g.as_dict() for g in gates]
    (reports / "gates.json").write_text(json.dumps(everything, indent=1))
    # a listed miss that passes wherever it ran, over every twin, is no longer a miss
    every_twin = {kit.twin_name(name) for name in kit.TWINS} <= set(cells)
    for name in sorted(listed_ran - listed_missed):
        if every_twin:
            print(f"gates: {name} passes at every corner run, but signoff/pending still lists it "
                  f"({LISTED_MISS[name]}): remove the row")
            failed = True
    return 1 if failed else 0
