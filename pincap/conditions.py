"""Index points, nominal and unseen conditions, and sensitizing side states."""

import itertools
import json
import re
from dataclasses import dataclass

import numpy as np

from .built import index_path

SLEW_RANGE_NS = (0.01, 1.5)
LOAD_MIN_FF = 0.5
INDEX_POINTS = 8
NOMINAL_POSITION = 3
# the timed paths' input slew and output load where a design's setup gives none
PATH_SLEW_NS = 0.1
PATH_LOAD_FF = 5.0

# the slew thresholds of the kit's header; the ramp runs 0 to 100 percent in slew / SLEW_SPAN
SLEW_SPAN = 0.6

UNSEEN_VDD = (1.62, 1.71)


def log_axis(low: float, high: float, points: int = INDEX_POINTS) -> list[float]:
    if not (0 < low < high) or points < 2:
        raise ValueError(f"bad axis {low}..{high} in {points} points")
    return [float(x) for x in np.geomspace(low, high, points)]


def base_slews() -> list[float]:
    return log_axis(*SLEW_RANGE_NS)


def base_loads(max_capacitance_ff: float) -> list[float]:
    return log_axis(LOAD_MIN_FF, max_capacitance_ff)


def nominal(slews: list[float], loads: list[float]) -> tuple[float, float]:
    return slews[NOMINAL_POSITION], loads[NOMINAL_POSITION]


# a fraction of the interval, not its middle, because midpoint runs may join the index
UNSEEN_FRACTION = 0.35


def unseen(slews: list[float], loads: list[float]) -> list[dict]:
    """Points that no table or index held: off-grid rails, and a slew and load between index points."""
    points = []
    for vdd, position in zip(UNSEEN_VDD, (2, 4)):
        points.append({
            "vdd": vdd,
            "slew_ns": slews[position] + UNSEEN_FRACTION * (slews[position + 1] - slews[position]),
            "load_ff": loads[position] + UNSEEN_FRACTION * (loads[position + 1] - loads[position]),
        })
    return points


def ramp_time(slew_ns: float) -> float:
    return slew_ns / SLEW_SPAN


# the index that the timing step settled on, which caps and reference read too

class IndexFileError(RuntimeError):
    pass


def _read_index_file(cell_name: str, corner_name: str) -> dict:
    path = index_path(cell_name, corner_name)
    if not path.is_file():
        raise IndexFileError(f"no timing tables at {path}; run `python -m pincap timing` first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise IndexFileError(f"{path}: {error}") from None


def _index(found: dict, key: str, where) -> dict:
    try:
        index = {"slew_ns": [float(s) for s in found[key]["slew_ns"]],
                 "load_ff": [float(c) for c in found[key]["load_ff"]]}
    except (KeyError, TypeError, ValueError):
        raise IndexFileError(f"{where}: no readable {key}") from None
    for axis in index.values():
        if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])) or axis[0] <= 0:
            raise IndexFileError(f"{where}: {key} axis {axis} must be positive and rise strictly")
    return index


def load_index(cell_name: str, corner_name: str) -> dict:
    """Every slew and load that any arc of the cell was run at."""
    return _index(_read_index_file(cell_name, corner_name), "index", index_path(cell_name, corner_name))


def load_base_index(cell_name: str, corner_name: str) -> dict:
    """The 8 by 8 index that every arc starts from; its fourth slew and load are the nominal condition."""
    return _index(_read_index_file(cell_name, corner_name), "base_index", index_path(cell_name, corner_name))


# Liberty function strings

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|(.))")


def to_python(function: str) -> str:
    out = []
    for name, symbol in _TOKEN.findall(function):
        if name:
            out.append(f"v[{name!r}]")
        elif symbol in "!'":
            out.append(" not ")
        elif symbol in "&*":
            out.append(" and ")
        elif symbol in "|+":
            out.append(" or ")
        elif symbol == "^":
            out.append(" != ")
        elif symbol in "()":
            out.append(symbol)
        elif symbol.strip():
            raise ValueError(f"unknown symbol {symbol!r} in function {function!r}")
    return "".join(out)


def evaluate(function: str, values: dict[str, bool]) -> bool:
    try:
        return bool(eval(to_python(function), {"__builtins__": {}}, {"v": values}))
    except KeyError as missing:
        raise ValueError(f"function {function!r} needs input {missing}") from None


def sensitizing_states(function: str, inputs: list[str], pin: str) -> list[dict[str, int]]:
    """Side-input states under which the output follows pin (the Boolean difference is true)."""
    if pin not in inputs:
        raise ValueError(f"{pin} is not an input of {inputs}")
    sides = [name for name in inputs if name != pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(sides)):
        state = dict(zip(sides, bits))
        low = evaluate(function, {**state, pin: False})
        high = evaluate(function, {**state, pin: True})
        if low != high:
            states.append(state)
    return states


def when_text(state: dict[str, int], inputs: list[str]) -> str:
    """A side state as a Liberty `when`, in the cell's input order (A1&!A2)."""
    return "&".join(pin if state[pin] else f"!{pin}" for pin in inputs if pin in state)


def sense(function: str, inputs: list[str], pin: str, state: dict[str, int]) -> str:
    low = evaluate(function, {**state, pin: False})
    high = evaluate(function, {**state, pin: True})
    if low == high:
        raise ValueError(f"{pin} does not sensitize {function!r} in state {state}")
    return "positive_unate" if high else "negative_unate"


# pin states of a cell, three-state outputs included

_NAME = re.compile(r"[A-Za-z_][A-Za-z_0-9]*")


def driven(three_state: str, values: dict) -> bool:
    return not three_state or not evaluate(three_state, {k: bool(v) for k, v in values.items()})


def pin_sides(cell, pin: str) -> list[tuple[str, dict[str, int], str]]:
    """(output, side state, sense) for every state in which pin moves an output.

    A pin moves an output through its function while the driver is on at both levels of the pin,
    or by turning the driver on and off, which has the sense "enable".
    """
    found = []
    for output in cell.outputs:
        function, three_state = cell.function[output], cell.three_state.get(output, "")
        if pin in _NAME.findall(function):
            for side in sensitizing_states(function, cell.inputs, pin):
                if driven(three_state, side | {pin: 0}) and driven(three_state, side | {pin: 1}):
                    found.append((output, side, sense(function, cell.inputs, pin, side)))
        if three_state and pin in _NAME.findall(three_state):
            others = [name for name in cell.inputs if name != pin]
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                if driven(three_state, side | {pin: 0}) != driven(three_state, side | {pin: 1}):
                    found.append((output, side, "enable"))
    return found


def enabling_edge(cell, output: str, pin: str, side: dict[str, int]) -> str:
    """The edge of pin that turns output's driver on in this side state."""
    three_state = cell.three_state.get(output, "")
    return "rise" if driven(three_state, side | {pin: 1}) else "fall"


def starting_sides(cell, output: str, pin: str, side: dict[str, int], kind: str, edge: str) -> list[dict[str, int]]:
    """One state's sides for one edge of pin. An edge that turns a driver on starts with its output
    floating, so that state is taken twice, with the output held at either rail until the edge; the
    output then appears in the side state with its starting level."""
    if kind == "enable" and enabling_edge(cell, output, pin, side) == edge:
        return [side | {output: level} for level in (0, 1)]
    return [side]


def edge_sides(cell, pin: str, edge: str) -> list[dict[str, int]]:
    """Side states of one edge of pin, over every state in which pin moves an output."""
    return [start for output, side, kind in pin_sides(cell, pin)
            for start in starting_sides(cell, output, pin, side, kind, edge)]


@dataclass
class PinState:
    pin: str
    side: dict
    output: str
    sense: str


def pin_states(cell) -> list[PinState]:
    """Every (pin, side state) that moves an output: through its function, or by switching its driver."""
    states = []
    for pin in cell.inputs:
        found = [PinState(pin, side, output, sense) for output, side, sense in pin_sides(cell, pin)]
        if not found:
            raise ValueError(f"{cell.name}: no side state lets {pin} move an output")
        seen = set()
        for state in found:
            key = (state.pin, tuple(sorted(state.side.items())))
            if key not in seen:
                seen.add(key)
                states.append(state)
    return states


def state_sides(cell, state: PinState, edge: str) -> list[dict[str, int]]:
    """Side states of one edge of one pin state."""
    return starting_sides(cell, state.output, state.pin, state.side, state.sense, edge)


def driver_off_states(cell) -> list[tuple[str, dict[str, int]]]:
    """(output, every input) with the output's driver off, one a combination of the inputs."""
    states = []
    for output in cell.outputs:
        three_state = cell.three_state.get(output, "")
        if not three_state:
            continue
        for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
            values = dict(zip(cell.inputs, bits))
            if not driven(three_state, values):
                states.append((output, values))
    return states
