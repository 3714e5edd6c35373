"""Delay and slew tables of every arc, from direct ngspice transients."""

import bisect
import dataclasses
import hashlib
import itertools
import json
import math
import os
import re
import resource
import shutil
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np
from lmfit.models import LinearModel

from . import cells as cellmod
from . import conditions, kit, ngspice
from .built import timing_path

DECK = kit.ROOT / "decks" / "arc_delay.sp"
DISABLE_DECK = kit.ROOT / "decks" / "arc_disable.sp"
HELD_DECK = kit.ROOT / "decks" / "arc_disable_held.sp"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
HALVES = ("rise", "fall")
# what each output edge of a three_state_disable arc stands for
EDGE_NAMES = {"rise": "0 to Z", "fall": "1 to Z"}

POWER = ("VPWR", "VPB")
GROUND = ("VGND", "VNB")

# midpoint bound: the larger of the two
BOUND_PCT = 5.0
BOUND_NS = 0.002
ROUNDS = 4

SECANT_LIMIT = 6
SECANT_TOLERANCE = 0.01
PROBE_LOADS_FF = (0.5, 100.0, 400.0)

# time step and settling
# The step is the estimate's output transition over STEPS_PER_EDGE, and a ramp longer than one step
# gets RAMP_STEPS. Against runs with a tenth of the step, at the corners of the index and at the
# heavy load between 0.04 and 0.36 ns, every delay and transition of uf_clkinv_4, uf_nor3_1,
# uf_mux2i_1 S, uf_buf_8 and uf_ebufn_2 A and TE_B stays within a tenth of the arc bound, at worst
# 0.094 of it (uf_ebufn_2 TE_B falling at 0.01 ns into 138 fF).
STEPS_PER_EDGE = 16
RAMP_STEPS = 8
STEPS_ACCEPTED = 10
MIN_STEP_NS = 5e-5
RETRIES = 2

# A run is one output edge from the DC state before it. It must end with the output within
# SETTLE_FRACTION of the rail, past both slew thresholds, and ngspice stops it at STOP_FRACTION,
# because nothing after the last threshold enters a measurement. The stop level lies inside the
# band, since ngspice ends the run at a time point on either side of it.
SETTLE_FRACTION = 0.15
STOP_FRACTION = 0.1

# The stop time is only an upper bound: STOP_SPREAD times the estimate of the delay plus
# SETTLE_TRANSITIONS output transitions after the ramp, because the estimate's settling time is
# short by up to 2.8 times inside the index.
SETTLE_TRANSITIONS = 3.0
STOP_SPREAD = 3.0
LEAD_NS = 0.001

# three-state disable
# The written delay holds the output at the threshold by a source, as a driver that takes the bus
# over would, and runs until the channel current of the devices on the output falls through
# HELD_SHARE of its value before the edge, when the driver has let go. The current into the source
# would not do: it also carries the edge's coupling, which stops when the ramp ends, and where that
# falls near the crossing the delay jumped by 4 to 8 ps between slews 0.5 ps apart (1 to Z at seven
# of the nine corners), which no table point can follow. The channel current moves by at most
# 0.39 ps between such slews at every corner. The current into the source at
# HELD_REPORTED_SHARE, our earlier definition, is kept beside it as a reported figure. The run
# goes on this long past the ramp, in steps of a two-hundredth of the ramp or of 0.5 ns, whichever
# is shorter, and never under 0.5 ps. At the eight base slews these steps stay within 0.013 of the
# arc bound of a step ten times finer, where a hundredth had reached 0.10 at 0.358 ns.
HELD_SHARE = 0.1
HELD_REPORTED_SHARE = 0.5
HELD_TAIL_NS = 0.5
HELD_STEP_SPAN_NS = 0.5
HELD_STEPS = 200
HELD_LEAST_STEP_NS = 5e-4
HELD_LEAST_A = 1e-6

# A resistor to the other rail pulls the disabled output away from its driven level (a pull-up for
# 0 to Z, a pull-down for 1 to Z) beside a load, and the delay runs until the output has moved
# DISABLE_SHARE of VDD. This is reported beside the written tables at two loads. Before the edge
# the driven level must lie within DISABLE_LEVEL_LIMIT of VDD from its rail, and the resistor is
# the round value that keeps it there at every corner with room to spare. uf_ebufn_2 pulls Z up
# through about 4.5 kohm, so 1 Mohm leaves the high level 0.43 percent low at tt and 0.50 percent
# at ss_125C, the worst of the nine corners, where 500 kohm already sits on the limit (1.00 percent).
# Above about 300 kohm the delay grows in proportion to the resistor, so this figure mostly
# measures the resistor and the load.
DISABLE_RESISTOR_OHM = 1e6
DISABLE_SHARE = 0.1
DISABLE_LEVEL_LIMIT = 0.01

# The step is the longer of the ramp and DISABLE_SHARE of the resistor's time constant, over
# DISABLE_STEPS, and the ramp gets DISABLE_RAMP_STEPS at least. Into 138 fF the output crosses the
# move at about 12 mV/ns, so a few mV of charge that the edge couples in shifts the delay by
# hundreds of ps, and a ramp of one or two steps moved it by up to 0.35 of the arc bound. The
# time constant counts DISABLE_OWN_FF of the cell's own, under the 2.3 to 2.9 fF of Z alone, so
# the step errs fine. Against runs with a tenth of the step at the eight base slews, at 0.5, 5.6
# and 138 fF, the delays stay within 0.038 of the arc bound.
# The run stops past the ramp once the output is DISABLE_STOP_SHARE of VDD from its rail, which
# lies past the move from any driven level inside the limit. Otherwise it stops one time constant
# after the ramp, counting DISABLE_STOP_OWN_FF of the cell's own, where an RC load would have moved
# 63 percent. A run that has not made the move by then raises.
DISABLE_STEPS = 200
DISABLE_RAMP_STEPS = 8
DISABLE_OWN_FF = 2.0
DISABLE_STOP_SHARE = 0.2
DISABLE_STOP_OWN_FF = 20.0


# A session spends about 0.1 s loading the cell's models and 10 to 30 ms on a run, so a batch is
# split between workers only where each share still holds 100 or more runs.
MIN_SESSION_POINTS = 100
MAX_SESSION_POINTS = 400

# the kit's file of every FET model, of which a session loads only the cell's own subcircuits, and
# the files of the other devices and the legacy discrete models, which it leaves out
FET_MODELS = "models_fet.spice"
OTHER_DEVICES = re.compile(r"^(continuous/models_(bjt|diodes|resistors|capacitors)\.spice|corners/.*|rescap/.*)$")

_MODEL_NAME = re.compile(r"\bsky130_fd_pr__\w+")
_INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
_CELL_GROUP = re.compile(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{', re.MULTILINE)
_BRACE = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.DOTALL)
_TIME_UNIT = re.compile(r"\s*([0-9.]+)\s*(ps|ns|us)\s*")
_POINT_FIELDS = ("delay", "slew", "settled")


class TimingError(RuntimeError):
    pass


# interpolation

def _interval(axis, value: float, label: str) -> int:
    if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise ValueError(f"{label} axis must rise strictly and hold two points: {list(axis)}")
    tolerance = 1e-9 * (axis[-1] - axis[0])
    if not (axis[0] - tolerance <= value <= axis[-1] + tolerance):
        raise ValueError(f"{label} {value:g} is outside {axis[0]:g}..{axis[-1]:g}")
    return min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)


def bilinear(slews, loads, values, slew: float, load: float) -> float:
    """values[i][j] at slews[i] and loads[j], interpolated inside the grid only."""
    i = _interval(slews, slew, "slew")
    j = _interval(loads, load, "load")
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def bound_ns(value: float) -> float:
    return max(BOUND_PCT / 100 * abs(value), BOUND_NS)


# midpoint refinement

def _middle(a: float, b: float) -> float:
    return 0.5 * (a + b)


def _grid(slews, loads) -> list[tuple[float, float]]:
    return [(s, c) for s in slews for c in loads]


def _midpoints(slews, loads) -> list[tuple[float, float]]:
    return [(_middle(slews[i], slews[i + 1]), _middle(loads[j], loads[j + 1]))
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)]


def _table(values, slews, loads, name) -> list[list[float]]:
    return [[values[(s, c)][name] for c in loads] for s in slews]


def _error(measured: float, predicted: float, at) -> dict:
    error = abs(measured - predicted)
    return {
        "ratio": error / bound_ns(measured),
        "error_pct": 100 * error / abs(measured) if measured else None,
        "error_ps": 1000 * error,
        "bound_ps": 1000 * bound_ns(measured),
        "at": list(at),
    }


def midpoint_errors(slews, loads, values) -> list[dict]:
    """One entry a grid cell: its midpoint error in every table."""
    tables = {name: _table(values, slews, loads, name) for name in TABLES}
    found = []
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            point = (_middle(slews[i], slews[i + 1]), _middle(loads[j], loads[j + 1]))
            errors = {name: _error(values[point][name], bilinear(slews, loads, tables[name], *point), point)
                      for name in TABLES}
            found.append({"cell": (i, j), "errors": errors})
    return found


def _failing(errors) -> list[tuple[int, int]]:
    return [entry["cell"] for entry in errors if max(e["ratio"] for e in entry["errors"].values()) > 1]


def _edge_probes(slews, loads, i, j) -> dict[str, list]:
    slew = _middle(slews[i], slews[i + 1])
    load = _middle(loads[j], loads[j + 1])
    return {
        "slew": [((slew, loads[j]), (slews[i], loads[j]), (slews[i + 1], loads[j])),
                 ((slew, loads[j + 1]), (slews[i], loads[j + 1]), (slews[i + 1], loads[j + 1]))],
        "load": [((slews[i], load), (slews[i], loads[j]), (slews[i], loads[j + 1])),
                 ((slews[i + 1], load), (slews[i + 1], loads[j]), (slews[i + 1], loads[j + 1]))],
    }


def _edge_ratio(probes, values) -> float:
    worst = 0.0
    for point, first, second in probes:
        for name in TABLES:
            measured = values[point][name]
            predicted = _middle(values[first][name], values[second][name])
            worst = max(worst, abs(measured - predicted) / bound_ns(measured))
    return worst


@dataclass
class Outcome:
    slews: list[float]
    loads: list[float]
    tables: dict[str, list[list[float]]]
    worst: dict[str, dict]
    missed: bool
    rounds: int
    history: list[dict]


def refinement(slews, loads, rounds: int = ROUNDS):
    """Generator: yields the points it needs, takes {point: {table: value}}, returns an Outcome.

    A grid cell whose midpoint misses the bound is probed along its edges. The edges that miss
    say which axis gains the midpoint; where neither does, the axis with the larger error gains it.
    """
    slews, loads = sorted(slews), sorted(loads)
    values = {}
    values.update((yield _grid(slews, loads) + _midpoints(slews, loads)))

    used = 0
    history = []
    while used < rounds:
        errors = midpoint_errors(slews, loads, values)
        failing = _failing(errors)
        history.append({"cells": len(errors), "missed": len(failing)})
        if not failing:
            break
        used += 1

        # edge probes
        probes = {cell: _edge_probes(slews, loads, *cell) for cell in failing}
        wanted = {p[0] for found in probes.values() for edge in found.values() for p in edge}
        wanted = sorted(wanted - set(values))
        if wanted:
            values.update((yield wanted))

        # insertion
        new_slews, new_loads = set(), set()
        for (i, j), found in probes.items():
            slew_ratio = _edge_ratio(found["slew"], values)
            load_ratio = _edge_ratio(found["load"], values)
            if slew_ratio > 1 or (load_ratio <= 1 and slew_ratio >= load_ratio):
                new_slews.add(_middle(slews[i], slews[i + 1]))
            if load_ratio > 1 or (slew_ratio <= 1 and load_ratio > slew_ratio):
                new_loads.add(_middle(loads[j], loads[j + 1]))
        slews = sorted(set(slews) | new_slews)
        loads = sorted(set(loads) | new_loads)

        wanted = sorted(set(_grid(slews, loads) + _midpoints(slews, loads)) - set(values))
        if wanted:
            values.update((yield wanted))

    errors = midpoint_errors(slews, loads, values)
    failing = _failing(errors)
    if len(history) == used:
        history.append({"cells": len(errors), "missed": len(failing)})
    worst = {}
    for name in TABLES:
        entry = max((e["errors"][name] for e in errors), key=lambda e: e["ratio"])
        worst[name] = {key: entry[key] for key in ("error_pct", "error_ps", "bound_ps", "at")}
    tables = {name: _table(values, slews, loads, name) for name in TABLES}
    return Outcome(slews, loads, tables, worst, bool(failing), used, history)


def drive(generators: dict, measure) -> dict:
    """Run several point generators in lockstep, one measure call for all their requests."""
    wanted, results = {}, {}
    for key, generator in generators.items():
        try:
            wanted[key] = next(generator)
        except StopIteration as stop:
            results[key] = stop.value
    while wanted:
        measured = measure(dict(wanted))
        for key in list(wanted):
            try:
                wanted[key] = generators[key].send(measured[key])
            except StopIteration as stop:
                results[key] = stop.value
                del wanted[key]
    return results


def refine(evaluate, slews, loads, rounds: int = ROUNDS) -> Outcome:
    """One table set, with evaluate(points) -> {point: {table: value}}."""
    return drive({0: refinement(slews, loads, rounds)}, lambda wanted: {0: evaluate(wanted[0])})[0]


# kit Liberty

def _group_end(text: str, start: int) -> int:
    depth = 0
    for match in _BRACE.finditer(text, start):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.end()
    raise TimingError("unbalanced braces")


def liberty_group(path, cell: str | None = None):
    """The library group of a Liberty file, holding only its header and the one cell asked for."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise TimingError(f"no Liberty file at {path}")
    text = path.read_text()
    first = _CELL_GROUP.search(text)
    head = text[:first.start()] if first else text[:text.rindex("}")]
    body = ""
    if cell is not None:
        found = [m for m in _CELL_GROUP.finditer(text) if m.group(1) == cell]
        if len(found) != 1:
            raise TimingError(f"{path}: {len(found)} cell groups named {cell}")
        try:
            body = text[found[0].start():_group_end(text, found[0].start())]
        except TimingError as error:
            raise TimingError(f"{path}: cell {cell}: {error}") from None
    try:
        return parse_liberty(head + "\n" + body + "\n}\n")
    except Exception as error:
        raise TimingError(f"{path}: does not parse: {error}") from None


def _text(value) -> str:
    return str(getattr(value, "value", value))


def _number(group, name: str, where) -> float:
    value = group.get(name)
    if value is None:
        raise TimingError(f"{where}: no {name}")
    return float(_text(value))


def time_scale_ns(library, where) -> float:
    match = _TIME_UNIT.fullmatch(_text(library.get("time_unit")))
    if not match:
        raise TimingError(f"{where}: cannot read time_unit {library.get('time_unit')!r}")
    return float(match.group(1)) * {"ps": 1e-3, "ns": 1.0, "us": 1e3}[match.group(2)]


def load_scale_ff(library, where) -> float:
    value = library.get("capacitive_load_unit")
    units = {"ff": 1.0, "pf": 1e3}
    if not isinstance(value, list) or len(value) != 2 or _text(value[1]).lower() not in units:
        raise TimingError(f"{where}: cannot read capacitive_load_unit {value!r}")
    return float(value[0]) * units[_text(value[1]).lower()]


@dataclass(frozen=True)
class Header:
    max_transition_ns: float
    slew_derate: float
    slew_low: float
    slew_high: float
    threshold: float


def read_header(path=None) -> Header:
    path = path or kit.header_liberty()
    library = liberty_group(path)
    scale = time_scale_ns(library, path)

    def pair(name):
        rise = _number(library, f"{name}_rise", path)
        fall = _number(library, f"{name}_fall", path)
        if rise != fall:
            raise TimingError(f"{path}: {name}_rise {rise} differs from {name}_fall {fall}")
        return rise / 100

    low, high = pair("slew_lower_threshold_pct"), pair("slew_upper_threshold_pct")
    threshold = pair("input_threshold_pct")
    if pair("output_threshold_pct") != threshold:
        raise TimingError(f"{path}: input and output thresholds differ")
    if abs((high - low) - conditions.SLEW_SPAN) > 1e-9:
        raise TimingError(f"{path}: slew thresholds {low}..{high} do not span {conditions.SLEW_SPAN}")
    return Header(
        max_transition_ns=_number(library, "default_max_transition", path) * scale,
        slew_derate=_number(library, "slew_derate_from_library", path),
        slew_low=low, slew_high=high, threshold=threshold,
    )


def header_of(path=None, cache: Path | None = None) -> Header:
    """read_header, kept in cache under the SHA-256 of the Liberty file.

    Importing the Liberty parser takes about a second of CPU, which every timing process would pay
    for the same seven numbers. A cache that is missing, garbled or of another file is read again.
    """
    path = Path(path or kit.header_liberty())
    cache = Path(cache or kit.BUILD / "timing" / "header.json")
    if not path.is_file():
        raise TimingError(f"no Liberty file at {path}")
    digest = hashlib.sha256(path.read_bytes()).hexdigest()
    try:
        kept = json.loads(cache.read_text())
        if kept["sha256"] == digest:
            return Header(**kept["header"])
    except (OSError, ValueError, KeyError, TypeError):
        pass
    header = read_header(path)
    # written whole and then renamed, so a process running beside this one never reads half of it
    cache.parent.mkdir(parents=True, exist_ok=True)
    written = cache.with_name(f"{cache.name}.{os.getpid()}")
    written.write_text(json.dumps({"source": str(path), "sha256": digest, "header": dataclasses.asdict(header)}, indent=1))
    written.replace(cache)
    return header


# arcs

@dataclass(frozen=True)
class Arc:
    output: str
    related_pin: str
    side: tuple[tuple[str, int], ...]
    timing_sense: str
    when: str
    timing_type: str = "combinational"

    @property
    def name(self) -> str:
        text = f"{self.related_pin}->{self.output}"
        if self.timing_type != "combinational":
            text += f" {self.timing_type}"
        return text + (f" when {self.when}" if self.when else "")


def cell_arcs(cell) -> tuple[list[Arc], list[Arc]]:
    """Combinational arcs, and the three-state enable and disable arcs of each enable pin."""
    measured, listed = [], []
    for output in cell.outputs:
        function = cell.function[output]
        disable = cell.three_state.get(output, "")
        for pin in cell.inputs:
            states = conditions.sensitizing_states(function, cell.inputs, pin)
            if disable:
                states = [s for s in states
                          if not any(conditions.evaluate(disable, {**s, pin: level}) for level in (False, True))]
            for state in states:
                measured.append(Arc(
                    output, pin, tuple(state.items()), conditions.sense(function, cell.inputs, pin, state),
                    conditions.when_text(state, cell.inputs) if len(states) > 1 else ""))
        if disable:
            for pin in cell.inputs:
                if pin not in re.findall(r"[A-Za-z_][A-Za-z_0-9]*", disable):
                    continue
                others = {name: 0 for name in cell.inputs if name != pin}
                high_disables = conditions.evaluate(disable, {**others, pin: True})
                enable_sense = "negative_unate" if high_disables else "positive_unate"
                disable_sense = "positive_unate" if high_disables else "negative_unate"
                listed.append(Arc(output, pin, (), enable_sense, "", "three_state_enable"))
                listed.append(Arc(output, pin, (), disable_sense, "", "three_state_disable"))
    return measured, listed


def enable_side(cell, arc: Arc, edge: str) -> tuple[dict[str, int], int]:
    """Side state and enabling level of arc's pin in which the output ends at edge's level.

    The first such state of the other inputs is taken, as for the kit's own enable arcs.
    """
    function, three_state = cell.function[arc.output], cell.three_state[arc.output]
    others = [name for name in cell.inputs if name != arc.related_pin]
    for side in (dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))):
        enabling = [level for level in (0, 1) if conditions.driven(three_state, side | {arc.related_pin: level})]
        if len(enabling) == 1 and conditions.evaluate(function, side | {arc.related_pin: enabling[0]}) == (edge == "rise"):
            return side, enabling[0]
    raise TimingError(f"{cell.name}: no state lets {arc.related_pin} enable {arc.output} {edge}")


@dataclass(frozen=True)
class Run:
    """One transient of a session: each pin's level before and after its edge, the measured output,
    whether it falls, and a level to hold it at until the edge, if any."""
    levels: dict
    output: str
    falls: bool
    hold: float | None = None


def run_of(cell, arc: Arc, half: str, vdd: float) -> Run:
    """The run of arc whose output edge is half (rise or fall), from the DC state before the edge."""
    if half not in HALVES:
        raise TimingError(f"{arc.name}: no output edge {half!r}")
    if arc.timing_type == "combinational":
        side = dict(arc.side)
        rising_pin = (half == "rise") == (arc.timing_sense == "positive_unate")
        edge = (0.0, vdd) if rising_pin else (vdd, 0.0)
        levels = {pin: edge if pin == arc.related_pin else (vdd * side.get(pin, 0),) * 2 for pin in cell.inputs}
        return Run(levels, arc.output, half == "fall")
    # an enabling edge, its output held at the other rail until then
    side, enabling = enable_side(cell, arc, half)
    levels = {pin: (vdd * (1 - enabling), vdd * enabling) if pin == arc.related_pin else (vdd * side[pin],) * 2
              for pin in cell.inputs}
    return Run(levels, arc.output, half == "fall", hold=vdd if half == "fall" else 0.0)


# models

def netlist_models(netlist: Path) -> list[str]:
    """The sky130_fd_pr models that a netlist instantiates."""
    lines = [line for line in Path(netlist).read_text().splitlines() if not line.lstrip().startswith("*")]
    names = sorted({name for line in lines for name in _MODEL_NAME.findall(line)})
    if not names:
        raise TimingError(f"{netlist}: instantiates no sky130_fd_pr model")
    return names


def _subcircuits(text: str, names: list[str], where) -> str:
    blocks = []
    for name in names:
        starts = [m.start() for m in re.finditer(rf"^\.subckt\s+{re.escape(name)}\s", text, re.MULTILINE | re.IGNORECASE)]
        if len(starts) != 1:
            raise TimingError(f"{where}: {len(starts)} subcircuits named {name}")
        end = re.compile(r"^\.ends\b.*$", re.MULTILINE | re.IGNORECASE).search(text, starts[0])
        following = re.compile(r"^\.subckt\s", re.MULTILINE | re.IGNORECASE).search(text, starts[0] + 1)
        if end is None or (following is not None and following.start() < end.start()):
            raise TimingError(f"{where}: subcircuit {name} has no .ends")
        blocks.append(text[starts[0]:end.end()] + "\n")
    return "\n".join(blocks)


def model_library(process: str, netlist: Path, folder: Path, library: Path | None = None) -> Path:
    """A copy of the kit's .lib section of process that holds, of the FET models, only the
    subcircuits that netlist instantiates, each verbatim, and none of the other devices' models.

    ngspice spends about 8 s of CPU parsing every model of the section and 0.1 s on the parameters
    and a cell's two FETs. Every other line of the section, its parameters included, is kept.
    """
    library = Path(library or kit.models_lib())
    if not library.is_file():
        raise TimingError(f"no model library at {library}")
    lines = library.read_text().splitlines()
    opening = [k for k, line in enumerate(lines) if line.split()[:2] == [".lib", process]]
    closing = [k for k, line in enumerate(lines) if line.split()[:2] == [".endl", process]]
    if len(opening) != 1 or len(closing) != 1 or closing[0] < opening[0]:
        raise TimingError(f"{library}: no single .lib {process} section")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    section, trimmed = [], 0
    for line in lines[opening[0] + 1:closing[0]]:
        if line.lstrip().lower().startswith(".lib"):
            raise TimingError(f"{library}: .lib {process} refers to another section ({line.strip()})")
        match = _INCLUDE.match(line.strip())
        if not match:
            section.append(line)
            continue
        if OTHER_DEVICES.match(match.group(1)):
            continue
        path = (library.parent / match.group(1)).resolve()
        if not path.is_file():
            raise TimingError(f"{library}: .lib {process} includes {path}, which is missing")
        if path.name == FET_MODELS:
            names = netlist_models(netlist)
            kept = folder / FET_MODELS
            kept.write_text(f"* {', '.join(names)} from {path}\n" + _subcircuits(path.read_text(), names, path))
            path, trimmed = kept, trimmed + 1
        section.append(f'.include "{path}"')
    if trimmed != 1:
        raise TimingError(f"{library}: .lib {process} includes {FET_MODELS} {trimmed} times, not once")

    written = folder / "models.lib"
    written.write_text(f"* {library} section {process}, FET models cut down to {netlist}\n"
                       f".lib {process}\n" + "\n".join(section) + f"\n.endl {process}\n")
    return written


# deck

@dataclass(frozen=True)
class Edge:
    """One output edge's transition and delay, linear in load and input slew, used only to size its runs."""
    transition_ns: float
    transition_per_ff: float
    transition_per_slew: float
    delay_ns: float
    delay_per_ff: float

    def transition(self, slew_ns: float, load_ff: float) -> float:
        return self.transition_ns + self.transition_per_ff * load_ff + self.transition_per_slew * slew_ns

    def delay(self, load_ff: float) -> float:
        return self.delay_ns + self.delay_per_ff * load_ff


@dataclass(frozen=True)
class Estimate:
    """Each output edge of an arc, and how far it may be off: the step is spread times shorter and
    the stop time spread times later than the edge alone would ask."""
    edges: dict
    spread: float

    def plan(self, slew_ns: float, load_ff: float, header: Header, half: str) -> dict:
        edge = self.edges[half]
        transition = max(edge.transition(slew_ns, load_ff), MIN_STEP_NS * STEPS_PER_EDGE)
        ramp = slew_ns * header.slew_derate / conditions.SLEW_SPAN
        settle = max(edge.delay(load_ff), 0.0) + SETTLE_TRANSITIONS * transition
        step = transition / (self.spread * STEPS_PER_EDGE)
        if ramp > step:
            step = min(step, ramp / RAMP_STEPS)
        return {
            "ramp": ramp,
            "step": max(step, MIN_STEP_NS),
            "stop": LEAD_NS + ramp + STOP_SPREAD * self.spread * settle,
        }


def _both(edge: Edge) -> dict:
    return {half: edge for half in HALVES}


# wide enough for any twin at any corner until the probes have run
PRIOR = Estimate(_both(Edge(0.02, 0.006, 0.0, 0.05, 0.006)), spread=6.0)

# From the fastest to the slowest slew the output transition of the twins at tt grows by 0.004 to
# 0.13 of the input slew. The run that finds an arc's own share sizes the others only, and its
# value is not kept.
SLEW_SHARE_PRIOR = 0.02

# Inside the index the fitted estimate's transition is at most 1.17 times the measured one, so its
# step is cut by this much more to keep the run from coming back coarse.
FITTED_SPREAD = 1.25


def _vector(values, scale: float) -> str:
    values = list(values)
    return " ".join(f"{v * scale:.7g}" for v in values + values[-1:])


def _cell_nodes(cell) -> list[str]:
    """The deck's node for each port of the cell, in port order."""
    nodes = []
    for port in cell.ports:
        if port in POWER:
            nodes.append("vdd")
        elif port in GROUND:
            nodes.append("0")
        elif port in cell.inputs or port in cell.outputs:
            nodes.append(port.lower())
        else:
            raise TimingError(f"{cell.name}: port {port} is neither a pin nor a known supply")
    return nodes


def deck_text(cell, corner, requests: list[tuple], netlist: Path, header: Header, models: Path | None = None) -> str:
    """One session over (arc, point, plan, half) requests, any arcs of one cell."""
    vdd = corner.vdd
    nodes = _cell_nodes(cell)
    runs = [run_of(cell, arc, half, vdd) for arc, _, _, half in requests]
    plans = [request[2] for request in requests]

    # pin sources and their levels per run
    sources, vectors, alters = [], [], []
    for pin in cell.inputs:
        name = pin.lower()
        sources.append(f"vpin_{name} {name} 0 pulse(0 0 1p 10p 10p 1n 2)")
        vectors += [f"compose low_{name} values {_vector((run.levels[pin][0] for run in runs), 1.0)}",
                    f"compose high_{name} values {_vector((run.levels[pin][1] for run in runs), 1.0)}"]
        alters += [f"  let low = low_{name}[k]", f"  let high = high_{name}[k]",
                   f"  alter @vpin_{name}[pulse] = [ $&low $&high $&lead $&r $&r $&w 2 ]"]

    # output loads, holds and the measured node
    loads, holds = [], []
    for output in cell.outputs:
        loads.append(f"cload_{output.lower()} {output.lower()} 0 1f")
        alters.append(f"  alter cload_{output.lower()} = $&c")
    for output in [name for name, enable in cell.three_state.items() if enable]:
        name = output.lower()
        holds += [f"shold_{name} {name} hold_{name} gate_{name} 0 hold_switch",
                  f"vhold_{name} hold_{name} 0 dc 0",
                  f"vgate_{name} gate_{name} 0 dc 0 pulse(0 0 0 1p 1p 1 2)"]
        vectors += [f"compose hold_{name} values {_vector((run.hold or 0.0 for run in runs), 1.0)}",
                    f"compose gate_{name} values "
                    f"{_vector((1.0 if run.hold is not None and run.output == output else 0.0 for run in runs), 1.0)}"]
        alters += [f"  let hold = hold_{name}[k]", f"  let gate = gate_{name}[k]",
                   f"  alter vhold_{name} dc = $&hold", f"  alter vgate_{name} dc = $&gate",
                   f"  alter @vgate_{name}[pulse] = [ $&gate 0 $&lead 1p 1p 1 2 ]"]
    if holds:
        # open, the switch leaks 1e-15 S, far under the devices' own leakage
        holds.append(".model hold_switch sw vt=0.5 vh=0.2 ron=1 roff=1e15")
    if not SETTLE_FRACTION < min(header.slew_low, 1 - header.slew_high):
        raise TimingError(f"settling band {SETTLE_FRACTION} does not lie past the slew thresholds")
    vectors.append(f"compose load values {_vector((request[1][1] for request in requests), 1e-15)}")
    vectors.append("compose output values " + _vector((cell.outputs.index(run.output) for run in runs), 1.0))
    alters.insert(0, "  let c = load[k]")
    alters.append("  let o = output[k]")
    for position, output in enumerate(cell.outputs):
        alters += [f"  if o = {position}", f"    set node = {output.lower()}", "  end"]

    return Template(DECK.read_text()).substitute(
        cell=cell.name, corner=corner.name, point_count=len(requests),
        models=models or kit.models_lib(), process=corner.process, temp=corner.temp, netlist=netlist, vdd=vdd,
        pin_sources="\n".join(sources), cell_nodes=" ".join(nodes), output_loads="\n".join(loads),
        output_holds="\n".join(holds), saved=" ".join(f"v({output.lower()})" for output in cell.outputs),
        ramps=_vector((p["ramp"] for p in plans), 1e-9), stops=_vector((p["stop"] for p in plans), 1e-9),
        steps=_vector((p["step"] for p in plans), 1e-9),
        falls=_vector((1.0 if run.falls else 0.0 for run in runs), 1.0),
        vectors="\n".join(vectors), alters="\n".join(alters),
        half=f"{header.threshold * vdd:.6g}", low=f"{header.slew_low * vdd:.6g}",
        high=f"{header.slew_high * vdd:.6g}",
        lead=f"{LEAD_NS * 1e-9:.6g}", settled_low=f"{STOP_FRACTION * vdd:.6g}", settled_high=f"{(1 - STOP_FRACTION) * vdd:.6g}",
    )


def parse_points(output: str, count: int, tag: str = "arc_point", names: tuple = _POINT_FIELDS) -> list[dict]:
    """The tagged lines of one session, in order; anything missing or garbled raises."""
    lines = [line.split() for line in output.splitlines() if line.startswith(tag)]
    if len(lines) != count:
        raise TimingError(f"expected {count} {tag} lines, found {len(lines)}")
    points = []
    for k, fields in enumerate(lines):
        if len(fields) != 2 + len(names):
            raise TimingError(f"{tag} {k}: expected {len(names)} values in {' '.join(fields)!r}")
        try:
            position = int(float(fields[1]))
            values = [float(text) for text in fields[2:]]
        except ValueError:
            raise TimingError(f"{tag} {k}: garbled line {' '.join(fields)!r}") from None
        if position != k or not all(math.isfinite(v) for v in values):
            raise TimingError(f"{tag} {k}: garbled line {' '.join(fields)!r}")
        points.append(dict(zip(names, values)))
    return points


def tables_of(point: dict, header: Header, half: str) -> dict[str, float]:
    """The two Liberty table entries in ns of one output edge, from its run's measurements in seconds."""
    return {f"cell_{half}": point["delay"] * 1e9, f"{half}_transition": point["slew"] * 1e9 / header.slew_derate}


def point_problem(point: dict, plan: dict, vdd: float, half: str) -> str | None:
    """Why a run's waveform cannot be trusted, or None."""
    target = vdd if half == "rise" else 0.0
    if abs(point["settled"] - target) > SETTLE_FRACTION * vdd:
        return f"output at {point['settled']:.4f} V, not settled to {target} V ({half})"
    shortest = point["slew"] * 1e9
    if shortest <= 0:
        return f"output transition {shortest} ns ({half})"
    if shortest < STEPS_ACCEPTED * plan["step"]:
        return (f"output transition {shortest * 1e3:.3f} ps under {STEPS_ACCEPTED} steps "
                f"of {plan['step'] * 1e3:.3f} ps ({half})")
    return None


def _session(job: dict) -> tuple[str, float]:
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = ngspice.run(job["deck"], Path(job["folder"]))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return output, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


class Sessions:
    """ngspice sessions of one cell and corner, with their run and CPU counts."""

    def __init__(self, cell, corner, header: Header, netlist: Path, folder: Path, count: int | None):
        self.cell, self.corner, self.header = cell, corner, header
        self.netlist, self.folder, self.count = Path(netlist).resolve(), Path(folder), count
        shutil.rmtree(self.folder, ignore_errors=True)
        self.estimates: dict = {}
        self.runs = 0
        self.sessions = 0
        self.cpu_seconds = 0.0
        self.levels: dict = {}
        self._models = None

    @property
    def models(self) -> Path:
        if self._models is None:
            self._models = model_library(self.corner.process, self.netlist, self.folder / "models")
        return self._models

    def _chunks(self, requests: list) -> list[list]:
        workers = self.count or ngspice.workers()
        size = min(MAX_SESSION_POINTS, max(MIN_SESSION_POINTS, math.ceil(len(requests) / workers)))
        pieces = math.ceil(len(requests) / size)
        share = math.ceil(len(requests) / pieces) if pieces else 0
        return [requests[start:start + share] for start in range(0, len(requests), share or 1)]

    def _run(self, arcs: dict, requests: list) -> list[dict]:
        """requests: (key, point, half, plan); returns each run's measured values, in order."""
        chunks = self._chunks(requests)
        jobs = []
        for chunk in chunks:
            self.sessions += 1
            deck = deck_text(self.cell, self.corner, [(arcs[key], point, plan, half) for key, point, half, plan in chunk],
                             self.netlist, self.header, self.models)
            jobs.append({"deck": deck, "folder": str(self.folder / f"session{self.sessions:04d}")})
        done = ngspice.run_all(_session, jobs, self.count, label="timing")
        measured = []
        for chunk, (output, cpu) in zip(chunks, done):
            self.cpu_seconds += cpu
            self.runs += len(chunk)
            measured += parse_points(output, len(chunk))
        return measured

    def held(self, arc: Arc, slews: list[float]) -> dict:
        """{slew: {"cell_rise": ns, "cell_fall": ns, "reported_rise": ns, "reported_fall": ns}} of one disable
        arc held at the threshold, 0 to Z and 1 to Z, at HELD_SHARE and at HELD_REPORTED_SHARE."""
        requests = [(arc, slew, half) for slew in slews for half in HALVES]
        self.sessions += 1
        deck = held_deck(self.cell, self.corner, requests, self.netlist, self.header, self.models)
        output, cpu = _session({"deck": deck, "folder": str(self.folder / f"session{self.sessions:04d}")})
        self.cpu_seconds += cpu
        self.runs += len(requests)
        found = {}
        for (_, slew, half), point in zip(requests, parse_held(output, len(requests))):
            problem = held_problem(point)
            if problem:
                raise TimingError(f"{self.cell.name} {self.corner.name} {arc.name} at slew {slew:.4g} ns, "
                                  f"{EDGE_NAMES[half]}: {problem}")
            found.setdefault(slew, {}).update({f"cell_{half}": point["delay"] * 1e9,
                                               f"reported_{half}": point["reported"] * 1e9})
        return found

    def disable(self, arc: Arc, points: list[tuple[float, float]]) -> dict:
        """{(slew, load): {"cell_rise": ns, "cell_fall": ns}} of one disable arc, 0 to Z and 1 to Z.

        Each run's driven level before the edge, as a share of VDD off its rail, is kept in levels.
        """
        requests = [(arc, point, half) for point in points for half in HALVES]
        chunks = self._chunks(requests)
        jobs = []
        for chunk in chunks:
            self.sessions += 1
            jobs.append({"deck": disable_deck(self.cell, self.corner, chunk, self.netlist, self.header, self.models),
                         "folder": str(self.folder / f"session{self.sessions:04d}")})
        done = ngspice.run_all(_session, jobs, self.count, label="disable")
        found = {}
        for chunk, (output, cpu) in zip(chunks, done):
            self.cpu_seconds += cpu
            self.runs += len(chunk)
            for (_, point, half), values in zip(chunk, parse_disable(output, len(chunk))):
                problem = disable_problem(values, self.corner.vdd, half)
                if problem:
                    raise TimingError(f"{self.cell.name} {self.corner.name} {arc.name} at slew {point[0]:.4g} ns, "
                                      f"load {point[1]:.4g} fF: {problem}")
                found.setdefault(point, {})[f"cell_{half}"] = values["delay"] * 1e9
                self.levels.setdefault(arc, []).append((half, driven_offset(values, self.corner.vdd, half), point))
        return found

    def measure(self, arcs: dict, wanted: dict) -> dict:
        """{key: [(slew, load)]} -> {key: {(slew, load): {table: value}}}, one run an output edge.

        A run that did not settle is run again with three times its time after the ramp, and one whose
        output edge took fewer than STEPS_ACCEPTED steps again with a step from that edge.
        """
        pending = [(key, point, half, self.estimates.get(arcs[key], PRIOR).plan(*point, self.header, half))
                   for key, points in wanted.items() for point in points for half in HALVES]
        results = {key: {point: {} for point in points} for key, points in wanted.items()}
        for attempt in range(RETRIES + 1):
            retry = []
            for (key, point, half, plan), values in zip(pending, self._run(arcs, pending)):
                problem = point_problem(values, plan, self.corner.vdd, half)
                if problem is None:
                    results[key][point] |= tables_of(values, self.header, half)
                    continue
                if attempt == RETRIES:
                    raise TimingError(f"{self.cell.name} {self.corner.name} {arcs[key].name} at slew "
                                      f"{point[0]:.4g} ns, load {point[1]:.4g} fF: {problem}")
                plan = dict(plan)
                shortest = values["slew"] * 1e9
                if shortest > 0:
                    plan["step"] = min(plan["step"], max(shortest / STEPS_PER_EDGE, MIN_STEP_NS))
                plan["stop"] = plan["stop"] + 2 * (plan["stop"] - LEAD_NS - plan["ramp"])
                retry.append((key, point, half, plan))
            if not retry:
                break
            pending = retry
        return results


# three-state disable

def disable_side(cell, arc: Arc, half: str) -> tuple[dict[str, int], int]:
    """Side state and enabling level of arc's pin in which the output is driven low (half rise, 0 to Z)
    or high (half fall, 1 to Z) until the pin turns the driver off."""
    side, enabling = enable_side(cell, arc, "fall" if half == "rise" else "rise")
    return side, enabling


def disable_plan(slew_ns: float, load_ff: float, header: Header) -> dict:
    """Ramp, step and stop time in ns of one disable run."""
    ramp = slew_ns * header.slew_derate / conditions.SLEW_SPAN
    # 1 ohm times 1 fF is 1e-6 ns
    own = DISABLE_RESISTOR_OHM * (load_ff + DISABLE_OWN_FF) * 1e-6
    step = min(max(ramp, DISABLE_SHARE * own) / DISABLE_STEPS, ramp / DISABLE_RAMP_STEPS)
    return {
        "ramp": ramp,
        "step": step,
        "stop": LEAD_NS + ramp + DISABLE_RESISTOR_OHM * (load_ff + DISABLE_STOP_OWN_FF) * 1e-6,
    }


def _disabling_sources(cell, requests: list[tuple], vdd: float) -> tuple[list, list, list]:
    """Pin sources, their level vectors and alters for (arc, point, half) requests of disable runs:
    the arc's pin moves from its enabling level to the other, the other pins hold their side state."""
    settings = [disable_side(cell, arc, half) for arc, _, half in requests]
    sources, vectors, alters = [], [], []
    for pin in cell.inputs:
        name = pin.lower()
        lows, highs = [], []
        for (arc, _, _), (side, enabling) in zip(requests, settings):
            if pin == arc.related_pin:
                lows.append(vdd * enabling)
                highs.append(vdd * (1 - enabling))
            else:
                lows.append(vdd * side[pin])
                highs.append(vdd * side[pin])
        sources.append(f"vpin_{name} {name} 0 pulse(0 0 1p 10p 10p 1n 2)")
        vectors += [f"compose low_{name} values {_vector(lows, 1.0)}", f"compose high_{name} values {_vector(highs, 1.0)}"]
        alters += [f"  let low = low_{name}[k]", f"  let high = high_{name}[k]",
                   f"  alter @vpin_{name}[pulse] = [ $&low $&high $&lead $&r $&r $&w 2 ]"]
    return sources, vectors, alters


def disable_deck(cell, corner, requests: list[tuple[Arc, tuple[float, float], str]], netlist: Path, header: Header,
                 models: Path | None = None) -> str:
    """One session over (arc, (slew, load), half) requests of three_state_disable arcs."""
    vdd = corner.vdd
    if not DISABLE_STOP_SHARE > DISABLE_SHARE + DISABLE_LEVEL_LIMIT:
        raise TimingError(f"stop level {DISABLE_STOP_SHARE} does not lie past the move from every accepted driven level")
    nodes = _cell_nodes(cell)
    sources, vectors, alters = _disabling_sources(cell, requests, vdd)

    # the load and the resistor to the rail that the output leaves
    loads = []
    for output in cell.outputs:
        name = output.lower()
        loads += [f"cload_{name} {name} 0 1f", f"rpull_{name} {name} rail_{name} {DISABLE_RESISTOR_OHM:g}",
                  f"vrail_{name} rail_{name} 0 dc 0"]
        rails = [vdd if arc.output == output and half == "rise" else 0.0 for arc, _, half in requests]
        vectors.append(f"compose rail_{name} values {_vector(rails, 1.0)}")
        alters += [f"  alter cload_{name} = $&c", f"  let rail = rail_{name}[k]", f"  alter vrail_{name} dc = $&rail"]
    vectors.append(f"compose load values {_vector((point[1] for _, point, _ in requests), 1e-15)}")
    vectors.append("compose output values " + _vector((cell.outputs.index(arc.output) for arc, _, _ in requests), 1.0))
    alters.insert(0, "  let c = load[k]")
    alters.append("  let o = output[k]")
    for position, output in enumerate(cell.outputs):
        alters += [f"  if o = {position}", f"    set node = {output.lower()}", "  end"]

    plans = [disable_plan(*point, header) for _, point, _ in requests]
    return Template(DISABLE_DECK.read_text()).substitute(
        cell=cell.name, corner=corner.name, point_count=len(requests),
        models=models or kit.models_lib(), process=corner.process, temp=corner.temp, netlist=netlist, vdd=vdd,
        pin_sources="\n".join(sources), cell_nodes=" ".join(nodes), output_loads="\n".join(loads),
        saved=" ".join(f"v({output.lower()})" for output in cell.outputs),
        ramps=_vector((p["ramp"] for p in plans), 1e-9), stops=_vector((p["stop"] for p in plans), 1e-9),
        steps=_vector((p["step"] for p in plans), 1e-9),
        rising=_vector((1.0 if half == "rise" else 0.0 for _, _, half in requests), 1.0),
        vectors="\n".join(vectors), alters="\n".join(alters),
        half=f"{header.threshold * vdd:.6g}", moved=f"{DISABLE_SHARE * vdd:.6g}", lead=f"{LEAD_NS * 1e-9:.6g}",
        stop_high=f"{DISABLE_STOP_SHARE * vdd:.6g}", stop_low=f"{(1 - DISABLE_STOP_SHARE) * vdd:.6g}",
    )


def parse_disable(output: str, count: int) -> list[dict]:
    """Each disable run's driven level and last level in V and its delay in s, None where the
    output never moved far enough; anything missing or garbled raises."""
    tag = "disable_point"
    lines = [line.split() for line in output.splitlines() if line.startswith(tag)]
    if len(lines) != count:
        raise TimingError(f"expected {count} {tag} lines, found {len(lines)}")
    points = []
    for k, fields in enumerate(lines):
        text = " ".join(fields)
        if len(fields) != 5:
            raise TimingError(f"{tag} {k}: expected 3 values in {text!r}")
        try:
            position = int(float(fields[1]))
            values = [float(field) for field in fields[2:4]]
            delay = None if fields[4] == "none" else float(fields[4])
        except ValueError:
            raise TimingError(f"{tag} {k}: garbled line {text!r}") from None
        if position != k or not all(math.isfinite(v) for v in values + [delay or 0.0]):
            raise TimingError(f"{tag} {k}: garbled line {text!r}")
        points.append({"before": values[0], "last": values[1], "delay": delay})
    return points


def driven_offset(point: dict, vdd: float, half: str) -> float:
    """How far the driven level before the edge lies from its rail, as a share of VDD."""
    return abs(point["before"] - (0.0 if half == "rise" else vdd)) / vdd


def disable_problem(point: dict, vdd: float, half: str) -> str | None:
    """Why a disable run cannot be trusted: a driven level off its rail, or an output that never made the move."""
    offset = driven_offset(point, vdd, half)
    if offset > DISABLE_LEVEL_LIMIT:
        return (f"the driven level before the edge is {point['before']:.4f} V, {100 * offset:.2f} % of VDD "
                f"from its rail, over {100 * DISABLE_LEVEL_LIMIT:g} % ({EDGE_NAMES[half]})")
    travel = (point["last"] - point["before"]) * (1 if half == "rise" else -1)
    if travel < DISABLE_SHARE * vdd:
        return f"the output moved {travel:.4f} V, under {DISABLE_SHARE * vdd:.4g} V ({EDGE_NAMES[half]})"
    if point["delay"] is None:
        return f"the output moved {travel:.4f} V but no delay was measured ({EDGE_NAMES[half]})"
    return None


def worst_level(levels: list[tuple[str, float, tuple]]) -> dict:
    """{half: {"offset_pct", "at"}}, the driven level furthest from its rail of each output edge."""
    worst = {}
    for half, offset, point in levels:
        if half not in worst or offset > worst[half]["offset_pct"] / 100:
            worst[half] = {"offset_pct": 100 * offset, "at": list(point)}
    return worst


def held_deck(cell, corner, requests: list[tuple[Arc, float, str]], netlist: Path, header: Header,
              models: Path | None = None) -> str:
    """One session over (arc, slew, half) requests of disable arcs by the held definition."""
    vdd = corner.vdd
    nodes = _cell_nodes(cell)
    sources, vectors, alters = _disabling_sources(cell, requests, vdd)
    holds = [f"vheld_{output.lower()} {output.lower()} 0 dc {header.threshold * vdd:.6g}" for output in cell.outputs]
    vectors.append("compose output values " + _vector((cell.outputs.index(arc.output) for arc, _, _ in requests), 1.0))
    alters.append("  let o = output[k]")
    for position, output in enumerate(cell.outputs):
        alters += [f"  if o = {position}", f"    set node = {output.lower()}", "  end"]
    ramps = [slew * header.slew_derate / conditions.SLEW_SPAN for _, slew, _ in requests]
    steps = [max(min(ramp, HELD_STEP_SPAN_NS) / HELD_STEPS, HELD_LEAST_STEP_NS) for ramp in ramps]
    stops = [ramp + HELD_TAIL_NS for ramp in ramps]
    saves = ["v(reference)"] + [f"i(vheld_{output.lower()})" for output in cell.outputs]
    channels = []
    for position, output in enumerate(cell.outputs):
        currents = output_channels(cell, output)
        saves += currents
        channels += [f"  if o = {position}", f"    let driven = {' + '.join(currents)}", "  end"]
    return Template(HELD_DECK.read_text()).substitute(
        cell=cell.name, corner=corner.name, point_count=len(requests), share=f"{HELD_SHARE:g}",
        reported_share=f"{HELD_REPORTED_SHARE:g}",
        models=models or kit.models_lib(), process=corner.process, temp=corner.temp, netlist=netlist, vdd=vdd,
        pin_sources="\n".join(sources), cell_nodes=" ".join(nodes), output_holds="\n".join(holds),
        ramps=_vector(ramps, 1e-9), stops=_vector(stops, 1e-9), steps=_vector(steps, 1e-9),
        vectors="\n".join(vectors), alters="\n".join(alters), half=f"{header.threshold * vdd:.6g}",
        saves=" ".join(saves), channels="\n".join(channels),
    )


def output_channels(cell, output: str) -> list[str]:
    """The drain currents of every device with its drain or source on output, as ngspice names them.

    The kit wraps each model card in a subcircuit whose device is m followed by the model's name.
    ngspice gives [id] unsigned, whichever way a device is written or conducts, so the currents add.
    """
    found = [f"@m.xcell.{device.name.lower()}.m{device.model}[id]" for device in cell.devices
             if output in (device.drain, device.source)]
    if not found:
        raise TimingError(f"{cell.name}: no device has a drain or source on {output}")
    return found


def parse_held(output: str, count: int) -> list[dict]:
    return parse_points(output, count, "disable_point", ("delay", "reported", "before", "after"))


def held_problem(point: dict) -> str | None:
    """Why a held run cannot be trusted: no current to lose, or current still flowing at the end."""
    if abs(point["before"]) < HELD_LEAST_A:
        return f"the driver carries {point['before']:.3g} A into the held output before the edge"
    if abs(point["after"]) > HELD_SHARE * abs(point["before"]):
        return f"the driver still carries {point['after']:.3g} A of {point['before']:.3g} A at the end"
    return None


# maximum capacitance

def _secant(slew: float, target: float):
    """Generator over loads at one slew: the load where the slower output transition reaches target."""
    measured = yield [(slew, load) for load in PROBE_LOADS_FF]
    history = [(load, max(measured[(slew, load)]["rise_transition"], measured[(slew, load)]["fall_transition"]),
                measured[(slew, load)]) for load in PROBE_LOADS_FF]
    for _ in range(SECANT_LIMIT):
        (x0, f0, _), (x1, f1, _) = sorted(history[-2:], key=lambda h: h[0])
        if f1 == f0:
            raise TimingError(f"output transition {f1} ns does not move with load")
        slope = (f1 - f0) / (x1 - x0)
        latest = history[-1]
        if abs(target - latest[1]) / slope <= SECANT_TOLERANCE * latest[0]:
            return latest[0], latest[1], history
        load = latest[0] + (target - latest[1]) / slope
        if not load > 0:
            raise TimingError(f"secant on load went to {load:.4g} fF")
        found = (yield [(slew, load)])[(slew, load)]
        history.append((load, max(found["rise_transition"], found["fall_transition"]), found))
    raise TimingError(f"maximum capacitance not within {SECANT_TOLERANCE:.0%} after {SECANT_LIMIT} secant steps")


def drive_fit(loads_ff, transitions_ns) -> tuple[float, float]:
    """Intercept (ns) and slope (ns/fF) of output transition against load, by least squares."""
    if len(loads_ff) < 2:
        raise TimingError("a drive fit needs two loads at least")
    model = LinearModel()
    fit = model.fit(np.asarray(transitions_ns, float), model.make_params(slope=0.0, intercept=0.0),
                    x=np.asarray(loads_ff, float))
    if not fit.success:
        raise TimingError(f"drive fit failed: {fit.message}")
    return float(fit.params["intercept"].value), float(fit.params["slope"].value)


def fit_estimate(slew_ns: float, runs: dict, slew_share: float = SLEW_SHARE_PRIOR) -> Estimate:
    """An arc's estimate from its tables at one fast slew and three or more loads, {load: tables}."""
    loads = sorted(runs)
    if len(loads) < 3:
        raise TimingError(f"an estimate needs three loads, not {len(loads)}")
    light, heavy = loads[0], loads[1:]
    edges = {}
    for half in HALVES:
        # the transition is linear in load once the load dwarfs the cell's own output capacitance
        per_ff = drive_fit(heavy, [runs[c][f"{half}_transition"] for c in heavy])[1]
        delay_per_ff = drive_fit(heavy, [runs[c][f"cell_{half}"] for c in heavy])[1]
        edges[half] = Edge(
            transition_ns=runs[light][f"{half}_transition"] - per_ff * light - slew_share * slew_ns,
            transition_per_ff=per_ff, transition_per_slew=slew_share,
            delay_ns=runs[light][f"cell_{half}"] - delay_per_ff * light, delay_per_ff=delay_per_ff)
    return Estimate(edges, FITTED_SPREAD)


def with_slew_share(estimate: Estimate, slew_ns: float, load_ff: float, tables: dict) -> Estimate:
    """estimate with each edge's growth of transition with input slew taken from one slow run."""
    edges = {}
    for half, edge in estimate.edges.items():
        fast = edge.transition_ns + edge.transition_per_ff * load_ff
        share = max((tables[f"{half}_transition"] - fast) / slew_ns, 0.0)
        edges[half] = Edge(edge.transition_ns, edge.transition_per_ff, share, edge.delay_ns, edge.delay_per_ff)
    return Estimate(edges, estimate.spread)


def _max_capacitance(sessions: Sessions, arcs: list[Arc]) -> tuple[float, float]:
    keys = dict(enumerate(arcs))
    slew = conditions.SLEW_RANGE_NS[0]
    target = sessions.header.max_transition_ns
    runs = {key: {} for key in keys}

    # the probes' estimates size the secant's own runs
    def measure(wanted):
        found = sessions.measure(keys, wanted)
        for key, values in found.items():
            runs[key].update({load: tables for (_, load), tables in values.items()})
            sessions.estimates[keys[key]] = fit_estimate(slew, runs[key])
        return found

    found = drive({key: _secant(slew, target) for key in keys}, measure)
    load, transition, _ = min(found.values(), key=lambda f: f[0])
    return load, transition


def size_runs(sessions: Sessions, arcs: list[Arc], combinational: list[Arc], slow: tuple[float, float]) -> None:
    """Estimates of arcs after the secant: its fit at the fastest slew, with each edge's growth with
    slew from one run at slow, the slowest and lightest point of the index."""
    # an enabling edge turns on the same output stage, so its runs start from that stage's estimate
    for arc in arcs:
        driving = [known for known in combinational if known.output == arc.output and known in sessions.estimates]
        if arc not in sessions.estimates and driving:
            sessions.estimates[arc] = sessions.estimates[driving[0]]
    keys = dict(enumerate(arcs))
    found = sessions.measure(keys, {key: [slow] for key in keys})
    for key, arc in keys.items():
        sessions.estimates[arc] = with_slew_share(sessions.estimates.get(arc, PRIOR), *slow, found[key][slow])


def _netlist(cell) -> Path:
    return cellmod.CELLS / f"{cell.name}.spice"


def _run_folder(cell, corner) -> Path:
    return kit.BUILD / "timing" / corner.name / "runs" / cell.name


def max_capacitance(cell, corner, count: int | None = None, netlist: Path | None = None) -> float:
    """Load in fF at which the slower output transition at the fastest index slew reaches default_max_transition."""
    cell = cellmod.load_cell(cell) if isinstance(cell, str) else cell
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    arcs, _ = cell_arcs(cell)
    sessions = Sessions(cell, corner, header_of(), netlist or _netlist(cell), _run_folder(cell, corner), count)
    return _max_capacitance(sessions, arcs)[0]


# characterisation

def _state_groups(items, key) -> list[list]:
    """Side states of one output, pin, type and sense, in their first order."""
    groups: dict[tuple, list] = {}
    for item in items:
        groups.setdefault(key(item), []).append(item)
    return list(groups.values())


def _arc_group_key(arc: "Arc") -> tuple:
    return arc.output, arc.related_pin, arc.timing_type, arc.timing_sense


def _entry_group_key(entry: dict) -> tuple:
    return entry["output"], entry["related_pin"], entry["timing_type"], entry["timing_sense"]


def slowest_of(states: list[dict]) -> dict:
    """Table entries of the slowest side state at one point, edge by edge, with which state that was.

    Each output edge takes its delay and its transition from the state with the larger delay there,
    so the transition always belongs to the same run as the delay.
    """
    if not states:
        raise TimingError("no side state to take the slowest of")
    values, chosen = {}, {}
    for edge in ("rise", "fall"):
        position = max(range(len(states)), key=lambda k: states[k][f"cell_{edge}"])
        values[f"cell_{edge}"] = states[position][f"cell_{edge}"]
        values[f"{edge}_transition"] = states[position][f"{edge}_transition"]
        chosen[edge] = position
    return values | {"from": chosen}


class Envelopes:
    """Measures each state of a multi-state group once a point, and gives the group's slowest values too.

    keys maps a state's key to its Arc; groups maps an envelope key to the keys of its states. Every
    measured point is kept, so a point that a state and its envelope both ask for is run once.
    """

    def __init__(self, sessions: "Sessions", keys: dict, groups: dict):
        self.sessions, self.keys, self.groups = sessions, keys, groups
        self.known: dict = {}
        self.chosen: dict = {key: {} for key in groups}

    def __call__(self, wanted: dict) -> dict:
        needed: dict = {}
        for key, points in wanted.items():
            for member in self.groups.get(key, [key]):
                needed.setdefault(member, set()).update(p for p in points if (member, p) not in self.known)
        if any(needed.values()):
            found = self.sessions.measure(self.keys, {k: sorted(p) for k, p in needed.items() if p})
            for member, values in found.items():
                for point, tables in values.items():
                    self.known[(member, point)] = tables
        answer = {}
        for key, points in wanted.items():
            if key not in self.groups:
                answer[key] = {p: self.known[(key, p)] for p in points}
                continue
            answer[key] = {}
            for point in points:
                combined = slowest_of([self.known[(member, point)] for member in self.groups[key]])
                self.chosen[key][point] = combined.pop("from")
                answer[key][point] = combined
        return answer


def state_difference(entry: dict, slowest: dict) -> dict:
    """Largest difference of one side state from the slowest, against the arc bound of the slowest's value.

    Only points that both were run at are compared, so no interpolation enters. slower holds the
    largest excess of this state's delay over the slowest's, if it has one.
    """
    points = _shared_points(entry, slowest)
    if not points:
        raise TimingError(f"{entry['related_pin']} when {entry['when']}: no index point shared with the slowest state")
    worst = {"ratio": -1.0}
    slower = {"ratio": -1.0}
    for name in TABLES:
        for i, j, k, l in points:
            ours, theirs = entry[name][i][j], slowest[name][k][l]
            ratio = abs(ours - theirs) / bound_ns(theirs)
            found = {"ratio": ratio, "table": name, "slew_ns": entry["slew_ns"][i], "load_ff": entry["load_ff"][j],
                     "state_ns": ours, "slowest_ns": theirs}
            if ratio > worst["ratio"]:
                worst = found
            if name.startswith("cell_") and ours > theirs and ratio > slower["ratio"]:
                slower = found
    return {"worst": worst, "slower": slower if slower["ratio"] >= 0 else None, "points": len(points)}


def _shared_points(first: dict, second: dict) -> list[tuple[int, int, int, int]]:
    """Index positions (i, j) in first and (k, l) in second of every point that both were run at."""
    slews = [(i, second["slew_ns"].index(s)) for i, s in enumerate(first["slew_ns"]) if s in second["slew_ns"]]
    loads = [(j, second["load_ff"].index(c)) for j, c in enumerate(first["load_ff"]) if c in second["load_ff"]]
    return [(i, j, k, l) for i, k in slews for j, l in loads]


def split_states(entries: list[dict]) -> None:
    """Review case S1: a side state that differs from the slowest by more than the arc bound gets its own group.

    In a group of several states the entry flagged slowest is the group's envelope, the slowest
    state at each point, and it fills the group without `when`. A state slower than it by more than
    the bound at a shared point would break that, so the envelope is then marked missed.
    """
    for members in _state_groups(entries, _entry_group_key):
        if len(members) == 1:
            members[0]["own_group"] = bool(members[0]["when"])
            continue
        flagged = [entry for entry in members if entry["slowest"]]
        if len(flagged) != 1:
            raise TimingError(f"{members[0]['related_pin']}: {len(flagged)} side states flagged slowest")
        slowest = flagged[0]
        slowest["own_group"] = False
        for entry in members:
            if entry is slowest:
                continue
            found = state_difference(entry, slowest)
            entry["against_slowest"] = found["worst"] | {"points": found["points"]}
            entry["own_group"] = found["worst"]["ratio"] > 1
            if found["slower"] is not None and found["slower"]["ratio"] > 1:
                slowest["missed"] = True
                slowest["reason"] = (f"side state {entry['when']} is slower than the slowest state by "
                                     f"{found['slower']['ratio']:.2f} times the bound ({found['slower']})")


def _disable_outcome(sessions: Sessions, arc: Arc, slews, loads) -> tuple[Outcome, dict]:
    """A disable arc's table, refined along the slews, and the held runs by slew. Its output is held,
    so no load enters it and each slew is run once for every load. The output floats afterwards, so
    the transitions are 0."""
    known: dict = {}

    def evaluate(points):
        missing = sorted({slew for slew, _ in points} - set(known))
        if missing:
            known.update(sessions.held(arc, missing))
        return {(slew, load): {name: known[slew][name] for name in ("cell_rise", "cell_fall")}
                | {"rise_transition": 0.0, "fall_transition": 0.0} for slew, load in points}

    return refine(evaluate, slews, loads), known


def held_definition(share: float, channel: bool = True) -> str:
    current = "the channel current of the devices on the output" if channel else "the current into the source"
    return ("output held at the threshold by a source; from the input's threshold crossing until "
            f"{current} falls through {share:g} of its value before the edge")


def reported_figures(sessions: Sessions, arc: Arc, slews, loads, held: dict) -> dict:
    """The earlier held definition at each slew and the resistor definition at the first and the
    nominal load, kept beside the written tables and not written to Liberty."""
    points = [(slew, load) for slew in slews for load in loads]
    found = sessions.disable(arc, points)
    return {
        "held_half": {
            "definition": held_definition(HELD_REPORTED_SHARE, channel=False), "share": HELD_REPORTED_SHARE, "slew_ns": list(slews),
            **{f"cell_{half}": [held[slew][f"reported_{half}"] for slew in slews] for half in HALVES}},
        "resistor": {
            "definition": (f"a {DISABLE_RESISTOR_OHM:g} ohm resistor to the other rail beside the load; from the "
                           f"input's threshold crossing until the output has moved {DISABLE_SHARE:g} of VDD"),
            "resistor_ohm": DISABLE_RESISTOR_OHM, "share": DISABLE_SHARE, "level_limit": DISABLE_LEVEL_LIMIT,
            "driven_level": worst_level(sessions.levels[arc]), "slew_ns": list(slews), "load_ff": list(loads),
            **{f"cell_{half}": [[found[(slew, load)][f"cell_{half}"] for load in loads] for slew in slews]
               for half in HALVES}},
    }


def characterise(cell_name: str, corner_name: str, count: int | None = None, cell=None,
                 netlist: Path | None = None, write: bool = True) -> dict:
    started, cpu_started = time.perf_counter(), time.process_time()
    corner = kit.corner(corner_name)
    cell = cell or cellmod.load_cell(cell_name)
    header = header_of()
    combinational, listed = cell_arcs(cell)
    if not combinational:
        raise TimingError(f"{cell.name} has no combinational arc")
    sessions = Sessions(cell, corner, header, netlist or _netlist(cell), _run_folder(cell, corner), count)

    max_load, max_load_transition = _max_capacitance(sessions, combinational)
    arcs = combinational + [arc for arc in listed if arc.timing_type == "three_state_enable"]
    base_slews = conditions.base_slews()
    base_loads = conditions.base_loads(max_load)
    size_runs(sessions, arcs, combinational, (base_slews[-1], base_loads[0]))
    keys = dict(enumerate(arcs))
    # several states of one sense share a group whose table is refined on their slowest values
    groups = {}
    for members in _state_groups(list(keys), lambda key: _arc_group_key(keys[key])):
        if len(members) > 1:
            groups[f"slowest {keys[members[0]].related_pin}->{keys[members[0]].output} {members[0]}"] = members
    measure = Envelopes(sessions, keys, groups)
    outcomes = drive({key: refinement(base_slews, base_loads) for key in list(keys) + list(groups)}, measure)

    entries = []
    for key, arc in keys.items():
        outcome = outcomes[key]
        lone = not any(key in members for members in groups.values())
        entries.append({
            "output": arc.output, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
            "timing_sense": arc.timing_sense, "when": arc.when, "side": dict(arc.side), "slowest": lone,
            "slew_ns": outcome.slews, "load_ff": outcome.loads, **outcome.tables,
            "midpoint_worst": outcome.worst, "midpoint_rounds": outcome.history, "rounds": outcome.rounds,
            "missed": outcome.missed,
        })
    for key, members in groups.items():
        outcome, arc = outcomes[key], keys[members[0]]
        counts = {keys[m].when: {"rise": 0, "fall": 0} for m in members}
        for point in _grid(outcome.slews, outcome.loads):
            for edge, position in measure.chosen[key][point].items():
                counts[keys[members[position]].when][edge] += 1
        entries.append({
            "output": arc.output, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
            "timing_sense": arc.timing_sense, "when": "", "side": {}, "slowest": True,
            "slowest_of": counts,
            "slew_ns": outcome.slews, "load_ff": outcome.loads, **outcome.tables,
            "midpoint_worst": outcome.worst, "midpoint_rounds": outcome.history, "rounds": outcome.rounds,
            "missed": outcome.missed,
        })
    split_states(entries)
    for arc in listed:
        if arc.timing_type != "three_state_disable":
            continue
        outcome, held = _disable_outcome(sessions, arc, base_slews, base_loads)
        entries.append({
            "output": arc.output, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
            "timing_sense": arc.timing_sense, "when": "", "side": {}, "slowest": True, "own_group": False,
            "slew_ns": outcome.slews, "load_ff": outcome.loads, **outcome.tables,
            "transition": "none: the output is left floating, so the transitions are written as 0",
            "definition": held_definition(HELD_SHARE), "share": HELD_SHARE,
            **reported_figures(sessions, arc, outcome.slews,
                               [base_loads[0], base_loads[conditions.NOMINAL_POSITION]], held),
            "midpoint_worst": outcome.worst, "midpoint_rounds": outcome.history, "rounds": outcome.rounds,
            "missed": outcome.missed,
        })

    measured = [e for e in entries if "slew_ns" in e]
    result = {
        "cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
        "extrapolated": corner.extrapolated,
        "max_capacitance_ff": max_load, "max_capacitance_transition_ns": max_load_transition,
        "max_transition_ns": header.max_transition_ns,
        "index": {"slew_ns": sorted({s for e in measured for s in e["slew_ns"]}),
                  "load_ff": sorted({c for e in measured for c in e["load_ff"]})},
        "base_index": {"slew_ns": base_slews, "load_ff": base_loads},
        "arcs": entries,
        "runs": sessions.runs, "sessions": sessions.sessions,
        "cpu_seconds": round(sessions.cpu_seconds + time.process_time() - cpu_started, 2),
        "wall_seconds": round(time.perf_counter() - started, 2),
    }
    if write:
        path = timing_path(cell.name, corner.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1))
    return result


# kit comparison

def _normal_when(text) -> str:
    return re.sub(r"[\s()]", "", _text(text or ""))


def _kit_groups(cell_group, arc: dict, where) -> list:
    pins = cell_group.get_groups("pin", arc["output"])
    if len(pins) != 1:
        raise TimingError(f"{where}: kit cell has {len(pins)} pins named {arc['output']}")
    candidates = [g for g in pins[0].get_groups("timing")
                  if _text(g.get("related_pin")) == arc["related_pin"]
                  and _text(g.get("timing_type") or "combinational") == arc["timing_type"]
                  and _text(g.get("timing_sense") or arc["timing_sense"]) == arc["timing_sense"]]
    same = [g for g in candidates if _normal_when(g.get("when")) == _normal_when(arc["when"])]
    if same:
        return same
    if arc["slowest"]:
        return [g for g in candidates if not g.get("when")]
    return []


# The kit does not say how it measured its disable tables, so they stay out of the kit median and
# disable_comparison sets them beside each of our definitions.
NOT_COMPARED = {"three_state_disable": "the kit's disable tables follow a definition that it does not state; "
                                       "they are compared on their own"}


def _kit_table(group, name: str, time_scale: float, load_scale: float, where) -> tuple[list, list, list]:
    """Slews in ns, loads in fF and values in ns of one kit table."""
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise TimingError(f"{where}: kit has {len(tables)} {name} tables")
    try:
        slews = [float(s) * time_scale for s in tables[0].get_array("index_1")[0]]
        loads = [float(c) * load_scale for c in tables[0].get_array("index_2")[0]]
        values = [[float(v) * time_scale for v in row] for row in tables[0].get_array("values")]
    except (KeyError, ValueError, IndexError, TypeError) as error:
        raise TimingError(f"{where}: {name} does not read: {error}") from None
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise TimingError(f"{where}: {name} values do not fit the index")
    return slews, loads, values


def kit_output_shift_ff(cell_group, output: str, load_scale: float, where) -> float:
    """What the kit's index_2 of an output's tables holds beyond the capacitor outside the cell.

    The kit indexes a three-state output's timing tables by the net capacitance, its own pin's
    included (ebufn_2 Z starts at 0.0032537 pF, its power tables at 0.0005 pF, and Z carries
    0.002754 pF), as we do. Our bench index is the outside capacitor, so comparing at the same
    outside capacitor takes that pin capacitance off the kit's index.
    """
    pins = cell_group.get_groups("pin", output)
    if len(pins) != 1:
        raise TimingError(f"{where}: kit cell has {len(pins)} pins named {output}")
    if pins[0].get("three_state") is None:
        return 0.0
    value = pins[0].get("capacitance")
    if value is None:
        raise TimingError(f"{where}: the kit's three-state {output} has no capacitance")
    return float(value) * load_scale


def _kit_cell(timing_json, kit_liberty_path, kit_cell: str) -> tuple:
    """Our timing result, the kit cell's group and the kit's ns and fF a unit."""
    timing = timing_json if isinstance(timing_json, dict) else json.loads(Path(timing_json).read_text())
    library = liberty_group(kit_liberty_path, kit_cell)
    return (timing, library.get_groups("cell")[0], time_scale_ns(library, kit_liberty_path),
            load_scale_ff(library, kit_liberty_path))


def kit_comparison(timing_json, kit_liberty_path, kit_cell: str) -> list[tuple]:
    """(table, slew ns, load fF, ours, kit, error %) at our index points inside the kit's index range."""
    timing, cell_group, time_scale, load_scale = _kit_cell(timing_json, kit_liberty_path, kit_cell)

    rows = []
    for arc in timing["arcs"]:
        if arc["missed"] or arc["timing_type"] in NOT_COMPARED:
            continue
        where = f"{kit_liberty_path}: {kit_cell} {arc['related_pin']}->{arc['output']}"
        own_ff = kit_output_shift_ff(cell_group, arc["output"], load_scale, where)
        groups = _kit_groups(cell_group, arc, where)
        if not groups:
            continue
        if len(groups) > 1:
            raise TimingError(f"{where}: {len(groups)} kit timing groups match")
        for name in TABLES:
            kit_slews, kit_loads, kit_values = _kit_table(groups[0], name, time_scale, load_scale, where)
            kit_loads = [load - own_ff for load in kit_loads]
            for i, slew in enumerate(arc["slew_ns"]):
                for j, load in enumerate(arc["load_ff"]):
                    if not (kit_slews[0] <= slew <= kit_slews[-1] and kit_loads[0] <= load <= kit_loads[-1]):
                        continue
                    theirs = bilinear(kit_slews, kit_loads, kit_values, slew, load)
                    ours = arc[name][i][j]
                    if theirs == 0:
                        raise TimingError(f"{where}: kit {name} is 0 at {slew:g} ns, {load:g} fF")
                    rows.append((name, slew, load, ours, theirs, 100 * (ours - theirs) / abs(theirs)))
    if not rows:
        raise TimingError(f"{kit_liberty_path}: no {kit_cell} table point to compare")
    return rows


def median_error(rows: list[tuple]) -> float:
    if not rows:
        raise TimingError("no comparison rows")
    return statistics.median(abs(row[5]) for row in rows)


DISABLE_DEFINITIONS = ("written", "held_half", "resistor")


def _reported_value(arc: dict, definition: str, name: str, slew: float, load: float) -> float | None:
    """One definition's value at a slew and load, or None outside its own points."""
    if definition == "written":
        return bilinear(arc["slew_ns"], arc["load_ff"], arc[name], slew, load)
    figure = arc[definition]
    if not figure["slew_ns"][0] <= slew <= figure["slew_ns"][-1]:
        return None
    if definition == "held_half":
        return float(np.interp(slew, figure["slew_ns"], figure[name]))
    if not figure["load_ff"][0] <= load <= figure["load_ff"][-1]:
        return None
    return bilinear(figure["slew_ns"], figure["load_ff"], figure[name], slew, load)


def disable_comparison(timing_json, kit_liberty_path, kit_cell: str) -> list[dict]:
    """Every definition of each disable arc beside the kit's, at our index points inside its index,
    the kit's index less its output's own capacitance (kit_output_shift_ff). A definition run at
    fewer points than the table gives None elsewhere."""
    timing, cell_group, time_scale, load_scale = _kit_cell(timing_json, kit_liberty_path, kit_cell)

    rows = []
    for arc in timing["arcs"]:
        if arc["timing_type"] != "three_state_disable":
            continue
        where = f"{kit_liberty_path}: {kit_cell} {arc['related_pin']}->{arc['output']} three_state_disable"
        groups = _kit_groups(cell_group, arc, where)
        if len(groups) != 1:
            raise TimingError(f"{where}: {len(groups)} kit timing groups match")
        own = kit_output_shift_ff(cell_group, arc["output"], load_scale, where)
        for definition in DISABLE_DEFINITIONS[1:]:
            if definition not in arc:
                raise TimingError(f"{where}: no {definition} figure beside the written tables")
        for name in ("cell_rise", "cell_fall"):
            kit_slews, kit_loads, kit_values = _kit_table(groups[0], name, time_scale, load_scale, where)
            outside = [load - own for load in kit_loads]
            for slew in arc["slew_ns"]:
                for load in arc["load_ff"]:
                    if not (kit_slews[0] <= slew <= kit_slews[-1] and outside[0] <= load <= outside[-1]):
                        continue
                    row = {"table": name, "edge": EDGE_NAMES[name.removeprefix("cell_")], "slew_ns": slew,
                           "load_ff": load, "kit_ns": bilinear(kit_slews, outside, kit_values, slew, load)}
                    row |= {f"{definition}_ns": _reported_value(arc, definition, name, slew, load)
                            for definition in DISABLE_DEFINITIONS}
                    rows.append(row)
    if not rows:
        raise TimingError(f"{kit_liberty_path}: no {kit_cell} disable table point to compare")
    return rows


def disable_medians(rows: list[dict]) -> dict:
    """{table: {definition: medians in ns of the kit and of the definition over its own points, and of their difference}}."""
    found = {}
    for name in sorted({row["table"] for row in rows}):
        found[name] = {}
        for definition in DISABLE_DEFINITIONS:
            picked = [row for row in rows if row["table"] == name and row[f"{definition}_ns"] is not None]
            if not picked:
                raise TimingError(f"no point of {definition} {name} lies inside the kit's index")
            found[name][definition] = {
                "points": len(picked), "kit_ns": statistics.median(r["kit_ns"] for r in picked),
                "ours_ns": statistics.median(r[f"{definition}_ns"] for r in picked),
                "minus_kit_ns": statistics.median(r[f"{definition}_ns"] - r["kit_ns"] for r in picked)}
    return found


def disable_at(arc: dict, slew_ns: float, load_ff: float) -> dict:
    """Every definition of one disable arc at a slew and load, in ns, None outside its own points."""
    return {definition: {name: _reported_value(arc, definition, name, slew_ns, load_ff)
                         for name in ("cell_rise", "cell_fall")} for definition in DISABLE_DEFINITIONS}


# command line

def _print_disable(result: dict, corner_name: str) -> None:
    """Every definition at the timed-path gate's slew and load, and their medians against the kit."""
    INPUT_SLEW_NS, OUTPUT_LOAD_FF = conditions.PATH_SLEW_NS, conditions.PATH_LOAD_FF

    def ps(value):
        return "outside its points" if value is None else f"{1000 * value:.1f} ps"

    arcs = [arc for arc in result["arcs"] if arc["timing_type"] == "three_state_disable"]
    for arc in arcs:
        found = disable_at(arc, INPUT_SLEW_NS, OUTPUT_LOAD_FF)
        for half in HALVES:
            print(f"disable {result['cell']} {arc['related_pin']}->{arc['output']} {EDGE_NAMES[half]} at "
                  f"{INPUT_SLEW_NS:g} ns, {OUTPUT_LOAD_FF:g} fF: " + ", ".join(
                      f"{definition} {ps(found[definition][f'cell_{half}'])}" for definition in DISABLE_DEFINITIONS))
    kit_lib = kit.kit_liberty(corner_name)
    if arcs and kit_lib is not None:
        medians = disable_medians(disable_comparison(result, kit_lib, kit.kit_name(result["cell"].removeprefix("uf_"))))
        for name, definitions in medians.items():
            print(f"disable {result['cell']} {name} against the kit, medians: " + "; ".join(
                f"{definition} {1000 * found['ours_ns']:.1f} ps against the kit's {1000 * found['kit_ns']:.1f} ps "
                f"over {found['points']} points" for definition, found in definitions.items()))


def main_timing(corners: list[str], cells: list[str], count: int | None = None) -> int:
    missed = []
    for corner_name in corners:
        for cell_name in cells:
            result = characterise(cell_name, corner_name, count)
            arcs = [a for a in result["arcs"] if "slew_ns" in a]
            sizes = ", ".join(f"{a['related_pin']}{' ' + a['when'] if a['when'] else ''} "
                              f"{len(a['slew_ns'])}x{len(a['load_ff'])}" for a in arcs)
            print(f"timing {corner_name} {result['cell']}: max load {result['max_capacitance_ff']:.1f} fF, "
                  f"{sizes}; {result['runs']} transients, {result['cpu_seconds']} s CPU, "
                  f"{result['wall_seconds']} s wall")
            _print_disable(result, corner_name)
            for arc in result["arcs"]:
                if arc["missed"]:
                    name = Arc(arc["output"], arc["related_pin"], (), arc["timing_sense"], arc["when"],
                               arc["timing_type"]).name
                    why = arc.get("reason") or json.dumps(arc["midpoint_worst"])
                    missed.append(f"{result['cell']}/{corner_name}/{name}: {why}")
    for line in missed:
        print(f"missed arc: {line}", file=sys.stderr)
    return 0
