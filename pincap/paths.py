"""Timed paths: OpenSTA delays of a Yosys-mapped design against ngspice on its transistor netlist."""

import dataclasses
import itertools
import json
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import conditions, kit, ngspice
from .built import library_path
from .cells import CellError, load_cell
from .liberty import LibertyError
from .reference import GROUND, POWER, MeasurementError, parse_results

DESIGNS = kit.ROOT / "designs"
CELLS = kit.ROOT / "cells"
DECK = kit.ROOT / "decks" / "path_delay.sp"
MAP_SCRIPT = Path(__file__).with_name("yosys_map.tcl")
GATE_MAP = Path(__file__).with_name("yosys_gates.v")

# Yosys's internal gates that a twin can stand for (yosys_gates.v); ABC's NOT always needs uf_clkinv_4
GATE_CELLS = {"NOR": "uf_nor3_1", "AOI3": "uf_a21oi_1", "NMUX": "uf_mux2i_1"}
STA_SCRIPT = Path(__file__).with_name("sta_paths.tcl")

# designs timed as they are written, with the reason that Yosys does not map them
INSTANTIATED = {"shared_bus": "Yosys warns on a net with two drivers, and ABC maps no three-state driver",
                "enable_path": "ABC maps no three-state driver"}

GATE_NAME = "timed_paths"
BOUND_PCT = 10.0
HELD_KINDS = ("ties", "case analysis", "none")
MIN_HELD_PATHS = 100
INPUT_SLEW_NS = conditions.PATH_SLEW_NS
OUTPUT_LOAD_FF = conditions.PATH_LOAD_FF
EDGES = ("rise", "fall")
ANALYSES = ("max", "min")

# The input rests this long before its first edge. After each edge the bench waits for OpenSTA's
# latest late arrival from that input plus SETTLE_SLEWS of the slowest slew at a path's end (50 to
# 1 percent of a single pole is 2.8 slews of 20 to 80 percent), and never less than SETTLE_LEAST_NS.
# A bench whose outputs did not settle runs again with SETTLE_GROWTH times the wait, at most
# SETTLE_RETRIES times. With a wait of 4 ns for every bench, the benches took 1037 of the step's
# 1183 CPU seconds at tt, most of it in runs where the outputs had long settled.
LEAD_NS = 0.1
SETTLE_NS = 4.0
SETTLE_SLEWS = 3.0
SETTLE_LEAST_NS = 0.5
SETTLE_GROWTH = 3.0
SETTLE_RETRIES = 2
RAMP_STEPS = 200
HOLD_RELEASE_NS = 0.001
SETTLED_FRACTION = 0.01
MAX_SIDE_STATES = 64

CONSTANT_LOW = "1'b0"
CONSTANT_HIGH = "1'b1"

_COMPLAINT = re.compile(r"^\s*(ABC:\s*)?(warning|error)", re.IGNORECASE)
_VERILOG_TOKEN = re.compile(
    r"\\\S+"
    r"|\d*'[bBhHdDoO][0-9a-fA-FxXzZ_]+"
    r"|[A-Za-z_][A-Za-z0-9_$]*(?:\s*\[\s*\d+\s*\])?"
    r"|\d+"
    r"|\S"
)
_CONSTANT = re.compile(r"\d*'([bBhHdDoO])([0-9a-fA-F_]+)")
_DECLARATIONS = ("input", "output", "wire")
_POINT = re.compile(r"^\s*((?:[-+]?\d+\.\d+\s+)+)([\^v])\s+(.+?)\s*$")
_ARRIVAL = re.compile(r"^\s*([-+]?\d+\.\d+)\s+data arrival time\s*$")
_MARK = "pincap_path"
_ANALYSIS_MARK = "pincap_analysis"
_CELL_PIN = re.compile(r"^(.+)/([^/\s]+) \(([^()\s]+)\)$")
_UNSETTLED = object()
_OFF = object()


class PathError(RuntimeError):
    pass


class Unsettled(PathError):
    pass


def opposite(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


# library

@dataclass(frozen=True)
class Thresholds:
    """Delay and slew thresholds of a library, as fractions of VDD, by edge."""

    input: dict
    output: dict
    slew_span: dict
    derate: float

    def ramp_ns(self, slew_ns: float, edge: str) -> float:
        """Full 0 to 100 percent ramp of a straight edge whose library slew is slew_ns."""
        return slew_ns * self.derate / self.slew_span[edge]


@dataclass
class Library:
    path: Path
    cells: dict
    thresholds: Thresholds


def _unquoted(value) -> str:
    return str(value).strip('"')


def read_library(path) -> Library:
    """Cells (name to pin directions) and thresholds of a Liberty file."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise PathError(f"no library at {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:  # the parser raises several kinds on a garbled file
        raise PathError(f"{path}: cannot parse: {error}") from None

    def fraction(name: str) -> float:
        value = library[name]
        if value is None:
            raise PathError(f"{path} has no {name}")
        return float(value) / 100

    spans = {}
    for edge in EDGES:
        spans[edge] = fraction(f"slew_upper_threshold_pct_{edge}") - fraction(f"slew_lower_threshold_pct_{edge}")
        if spans[edge] <= 0:
            raise PathError(f"{path}: the {edge} slew thresholds are not in order")
    derate = library["slew_derate_from_library"]
    thresholds = Thresholds(
        input={edge: fraction(f"input_threshold_pct_{edge}") for edge in EDGES},
        output={edge: fraction(f"output_threshold_pct_{edge}") for edge in EDGES},
        slew_span=spans,
        derate=1.0 if derate is None else float(derate),
    )

    cells = {}
    for group in library.get_groups("cell"):
        pins = {_unquoted(pin.args[0]): _unquoted(pin["direction"]) for pin in group.get_groups("pin")}
        cells[_unquoted(group.args[0])] = pins
    if not cells:
        raise PathError(f"{path} holds no cells")
    return Library(path, cells, thresholds)


# mapped netlist

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Netlist:
    top: str
    inputs: list
    outputs: list
    instances: list
    groups: dict = field(default_factory=dict)

    def node(self, net: str) -> str:
        """The one name that a net and everything assigned to it go by."""
        try:
            return self.groups[net]
        except KeyError:
            raise PathError(f"{self.top}: net {net} is not declared") from None

    def cells(self) -> list[str]:
        return sorted({instance.cell for instance in self.instances})


def _net_token(token: str, where: str) -> str:
    match = _CONSTANT.fullmatch(token)
    if match:
        base = {"b": 2, "h": 16, "d": 10, "o": 8}[match.group(1).lower()]
        value = int(match.group(2).replace("_", ""), base)
        if value not in (0, 1):
            raise PathError(f"{where}: constant {token} is wider than a bit")
        return CONSTANT_HIGH if value else CONSTANT_LOW
    if token.startswith("\\"):
        return token[1:]
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*(\[\d+\])?", re.sub(r"\s+", "", token)):
        raise PathError(f"{where}: cannot read net {token!r}")
    return re.sub(r"\s+", "", token)


def _statements(text: str) -> list[list[str]]:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    statements, current = [], []
    for token in _VERILOG_TOKEN.findall(text):
        if token == ";":
            statements.append(current)
            current = []
        elif token == "endmodule":
            if current:
                raise PathError(f"statement before endmodule has no semicolon: {' '.join(current)}")
            statements.append([token])
        else:
            current.append(token)
    if current:
        raise PathError(f"text after the last statement: {' '.join(current)}")
    return statements


def _declared(tokens: list[str], where: str) -> list[str]:
    names = tokens[1:]
    bits = None
    if names and names[0] == "[":
        if len(names) < 5 or names[2] != ":" or names[4] != "]":
            raise PathError(f"{where}: cannot read the range of {' '.join(tokens)}")
        high, low = int(names[1]), int(names[3])
        bits = range(min(high, low), max(high, low) + 1)
        names = names[5:]
    if not names or names[1::2] != [","] * (len(names) // 2) or len(names) % 2 == 0:
        raise PathError(f"{where}: cannot read {' '.join(tokens)}")
    plain = [_net_token(name, where) for name in names[0::2]]
    if bits is None:
        return plain
    return [f"{name}[{bit}]" for name in plain for bit in bits]


def _instance(tokens: list[str], where: str) -> Instance:
    if len(tokens) < 4 or tokens[2] != "(" or tokens[-1] != ")":
        raise PathError(f"{where}: cannot read {' '.join(tokens)}")
    body = tokens[3:-1]
    pins = {}
    position = 0
    while position < len(body):
        piece = body[position:position + 5]
        if len(piece) < 4 or piece[0] != "." or piece[2] != "(":
            raise PathError(f"{where}: {tokens[1]} has a connection that is not .PIN(net)")
        if piece[3] == ")":
            position += 4
        elif len(piece) == 5 and piece[4] == ")":
            pins[piece[1]] = _net_token(piece[3], where)
            position += 5
        else:
            raise PathError(f"{where}: {tokens[1]}.{piece[1]} connects to more than one net")
        if position < len(body):
            if body[position] != ",":
                raise PathError(f"{where}: {tokens[1]} connections are not separated by commas")
            position += 1
    return Instance(_net_token(tokens[1], where), _net_token(tokens[0], where), pins)


def read_mapped(text: str, where: str = "mapped netlist") -> Netlist:
    """The one module of a netlist as Yosys writes it (write_verilog -noattr), assignments merged."""
    top, ports = None, []
    inputs, outputs, wires, instances, assigns = [], [], [], [], []
    ended = False
    for tokens in _statements(text):
        if not tokens:
            continue
        word = tokens[0]
        if ended:
            raise PathError(f"{where}: more than one module")
        if word == "module":
            if top is not None or len(tokens) < 4 or tokens[2] != "(" or tokens[-1] != ")":
                raise PathError(f"{where}: cannot read {' '.join(tokens)}")
            top = _net_token(tokens[1], where)
            ports = [_net_token(name, where) for name in tokens[3:-1] if name != ","]
        elif top is None:
            raise PathError(f"{where}: {word} before the module line")
        elif word == "endmodule":
            ended = True
        elif word in _DECLARATIONS:
            names = _declared(tokens, where)
            {"input": inputs, "output": outputs, "wire": wires}[word].extend(names)
        elif word == "assign":
            if len(tokens) != 4 or tokens[2] != "=":
                raise PathError(f"{where}: only single-bit assignments are read, got {' '.join(tokens)}")
            assigns.append((_net_token(tokens[1], where), _net_token(tokens[3], where)))
        elif word in ("inout", "reg", "always", "initial", "parameter", "supply0", "supply1"):
            raise PathError(f"{where}: {word} has no place in a mapped netlist")
        else:
            instances.append(_instance(tokens, where))
    if top is None or not ended:
        raise PathError(f"{where}: no complete module")
    declared_ports = {name.split("[")[0] for name in inputs + outputs}
    if declared_ports != set(ports):
        raise PathError(f"{where}: ports {ports} against declared inputs and outputs {sorted(declared_ports)}")

    parent = {name: name for name in inputs + outputs + wires + [CONSTANT_LOW, CONSTANT_HIGH]}

    def root(name: str) -> str:
        if name not in parent:
            raise PathError(f"{where}: net {name} is not declared")
        while parent[name] != name:
            name = parent[name]
        return name

    rank = {name: position for position, name in enumerate([CONSTANT_LOW, CONSTANT_HIGH] + inputs + outputs)}
    for left, right in assigns:
        a, b = root(left), root(right)
        if a == b:
            continue
        if {a, b} == {CONSTANT_LOW, CONSTANT_HIGH}:
            raise PathError(f"{where}: assignments tie 0 to 1")
        keep, drop = sorted((a, b), key=lambda name: (rank.get(name, len(rank)), name))
        parent[drop] = keep
    groups = {name: root(name) for name in parent}
    for instance in instances:
        for net in instance.pins.values():
            root(net)
    return Netlist(top, inputs, outputs, instances, groups)


# logic

@dataclass
class Stimulus:
    """One input that switches while the others are held, and the edge that each output makes.

    With edge None the input rises and then falls, and moves gives each output's edge on the rise.
    With edge set, only that edge of the input is driven, every net in held is held at its level
    until the edge, and moves gives each output's edge on it. together names, for each output, the
    instances in its fan-in where two or more inputs switch on the edge.
    """

    input: str
    side: dict
    moves: dict
    edge: str | None = None
    held: dict = field(default_factory=dict)
    together: dict = field(default_factory=dict)

    def paths(self) -> list[tuple]:
        if self.edge is None:
            return [(self.input, from_edge, output, edge if from_edge == "rise" else opposite(edge))
                    for output, edge in self.moves.items() for from_edge in EDGES]
        return [(self.input, self.edge, output, edge) for output, edge in self.moves.items()]


def twins_of(netlist: Netlist, cells_dir) -> dict:
    found = {}
    for name in netlist.cells():
        try:
            found[name] = load_cell(name, cells_dir)
        except CellError as error:
            raise PathError(f"{netlist.top}: {error}") from None
        if found[name].name != name:
            raise PathError(f"{netlist.top}: {name} is not one of our twins")
    return found


def _support(function: str) -> set:
    return set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", function))


def settle(netlist: Netlist, twins: dict, values: dict, held: dict | None = None) -> tuple[dict, set]:
    """Logic level of every node, and the nodes whose every driver is off.

    A node floats (None) while every driver is off, unless held gives it a level. A node is also
    None where some input of its driver is unknown.
    """
    held = held or {}
    levels = {netlist.node(CONSTANT_LOW): False, netlist.node(CONSTANT_HIGH): True}
    for name, value in values.items():
        levels[netlist.node(name)] = bool(value)

    # a net of several three-state drivers takes its level once every driver has been evaluated
    drivers: dict = {}
    for instance in netlist.instances:
        for output in twins[instance.cell].outputs:
            if output in instance.pins:
                drivers.setdefault(netlist.node(instance.pins[output]), []).append(
                    (instance.name, bool(twins[instance.cell].three_state.get(output))))
    for node, found in drivers.items():
        if len(found) > 1 and not all(three_state for _, three_state in found):
            names = ", ".join(name for name, _ in found)
            raise PathError(f"{netlist.top}: {names} drive one net, and not all of them are three-state")
    stray = sorted(set(held) - set(drivers))
    if stray:
        raise PathError(f"{netlist.top}: {', '.join(stray)} can be held only where a cell drives it")
    driven: dict = {}
    floating = set()

    pending = list(netlist.instances)
    while pending:
        waiting = []
        for instance in pending:
            twin = twins[instance.cell]
            inputs = {pin: levels.get(netlist.node(instance.pins[pin]), _UNSETTLED) for pin in twin.inputs}
            if any(value is _UNSETTLED for value in inputs.values()):
                waiting.append(instance)
                continue
            known = {pin: value for pin, value in inputs.items() if value is not None}
            for output in twin.outputs:
                if output not in instance.pins:
                    continue
                enable = twin.three_state.get(output, "")
                if enable and _support(enable) <= set(known) and conditions.evaluate(enable, known):
                    level = _OFF
                elif None in inputs.values():
                    level = None
                else:
                    level = conditions.evaluate(twin.function[output], inputs)
                node = netlist.node(instance.pins[output])
                driven.setdefault(node, []).append(level)
                if len(driven[node]) < len(drivers[node]):
                    continue
                known_levels = {value for value in driven[node] if value is not None and value is not _OFF}
                if len(known_levels) > 1:
                    raise PathError(f"{netlist.top}: the drivers of {instance.pins[output]} fight")
                if all(value is _OFF for value in driven[node]):
                    floating.add(node)
                    levels[node] = held.get(node)
                    continue
                if node in held:
                    raise PathError(f"{netlist.top}: {instance.pins[output]} is held while a driver is on")
                levels[node] = known_levels.pop() if known_levels else None
        if len(waiting) == len(pending):
            names = ", ".join(instance.name for instance in waiting[:4])
            raise PathError(f"{netlist.top}: {names} never settle, a loop or an undriven net")
        pending = waiting
    return levels, floating


def evaluate(netlist: Netlist, twins: dict, values: dict, held: dict | None = None) -> dict:
    """Logic level of every node for the given input levels, None where a node floats or is unknown."""
    return settle(netlist, twins, values, held)[0]


def held_start(netlist: Netlist, twins: dict, before: dict, after: dict) -> dict:
    """Nets that float before an edge and are driven after it, each at the level opposite to its driven one.

    Holding one net can switch on a driver further down, so the search repeats until nothing new floats.
    """
    driven_after = evaluate(netlist, twins, after)
    held: dict = {}
    while True:
        _, floating = settle(netlist, twins, before, held)
        new = {node: not driven_after[node] for node in sorted(floating - set(held))
               if driven_after.get(node) is not None}
        if not new:
            return held
        held |= new


def fan_in(netlist: Netlist, twins: dict) -> dict:
    """Instances in the fan-in cone of each output port, by port."""
    driver_of: dict = {}
    for instance in netlist.instances:
        for output in twins[instance.cell].outputs:
            if output in instance.pins:
                driver_of.setdefault(netlist.node(instance.pins[output]), []).append(instance)
    cones = {}
    for port in netlist.outputs:
        seen: dict = {}
        stack = list(driver_of.get(netlist.node(port), []))
        while stack:
            instance = stack.pop()
            if instance.name in seen:
                continue
            seen[instance.name] = instance
            for pin in twins[instance.cell].inputs:
                stack += driver_of.get(netlist.node(instance.pins[pin]), [])
        cones[port] = seen
    return cones


def switching_together(netlist: Netlist, twins: dict, cones: dict, before: dict, after: dict) -> dict:
    """For each output port, the instances of its cone where two or more inputs change between two states."""
    found = {}
    for port, cone in cones.items():
        names = []
        for name, instance in sorted(cone.items()):
            moved = [pin for pin in twins[instance.cell].inputs
                     if before.get(netlist.node(instance.pins[pin])) != after.get(netlist.node(instance.pins[pin]))]
            if len(moved) > 1:
                names.append(f"{name} ({', '.join(moved)})")
        if names:
            found[port] = names
    return found


def stimuli(netlist: Netlist, twins: dict, fixed: dict | None = None) -> list[Stimulus]:
    """Every input and side state under which some output follows that input.

    Inputs in fixed keep their level (case analysis) and neither switch nor take other states.
    An edge that switches a three-state driver on is also taken alone, with the nets that float
    before it held at a level, so that the outputs downstream start from a known level.
    """
    fixed = dict(fixed or {})
    stray = sorted(set(fixed) - set(netlist.inputs))
    if stray:
        raise PathError(f"{netlist.top}: {', '.join(stray)} held by case analysis but not inputs")
    cones = fan_in(netlist, twins)
    feeds = {port: {name for name in netlist.inputs
                    if any(netlist.node(name) == netlist.node(instance.pins[pin])
                           for instance in cone.values() for pin in twins[instance.cell].inputs)}
             for port, cone in cones.items()}
    found = []
    for pin in netlist.inputs:
        if pin in fixed:
            continue
        # only inputs that share an output cone with pin take both levels; the others rest low
        near = set().union(*(feeds[port] for port in netlist.outputs if pin in feeds[port]))
        sides = [name for name in netlist.inputs if name != pin and name not in fixed and name in near]
        resting = {name: 0 for name in netlist.inputs if name != pin and name not in fixed and name not in near}
        if 2 ** len(sides) > MAX_SIDE_STATES:
            raise PathError(f"{netlist.top}: {len(sides)} side inputs are too many to try every state")
        for bits in itertools.product((0, 1), repeat=len(sides)):
            side = fixed | resting | dict(zip(sides, bits))
            low = evaluate(netlist, twins, side | {pin: 0})
            high = evaluate(netlist, twins, side | {pin: 1})
            moves = {}
            for output in netlist.outputs:
                before, after = low.get(netlist.node(output)), high.get(netlist.node(output))
                if before is not None and after is not None and before != after:
                    moves[output] = "rise" if after else "fall"
            if moves:
                together = switching_together(netlist, twins, cones, low, high)
                found.append(Stimulus(pin, side, moves,
                                      together={port: names for port, names in together.items() if port in moves}))

            # enabling edges
            for edge, start, end in (("rise", low, high), ("fall", high, low)):
                start_level = 0 if edge == "rise" else 1
                held = held_start(netlist, twins, side | {pin: start_level}, side | {pin: 1 - start_level})
                if not held:
                    continue
                before = evaluate(netlist, twins, side | {pin: start_level}, held)
                moves = {}
                for output in netlist.outputs:
                    node = netlist.node(output)
                    if start.get(node) is not None or None in (before.get(node), end.get(node)):
                        continue
                    if before[node] != end[node]:
                        moves[output] = "rise" if end[node] else "fall"
                if moves:
                    together = switching_together(netlist, twins, cones, before, end)
                    found.append(Stimulus(pin, side, moves, edge, {node: int(level) for node, level in held.items()},
                                          {port: names for port, names in together.items() if port in moves}))
    return found


def logic_paths(found: list[Stimulus]) -> set:
    return {path for stimulus in found for path in stimulus.paths()}


# ngspice deck

def _spice_name(prefix: str, name: str) -> str:
    return prefix + re.sub(r"[^A-Za-z0-9_]", "_", name)


def _seconds(value_ns: float) -> str:
    return f"{value_ns * 1e-9:.9g}"


@dataclass
class Bench:
    """An ngspice deck for one stimulus, the keys it echoes, the levels to check and the delays to read.

    checks holds (key, output, volts) and delays holds (key, output, input edge).
    """

    deck: str
    keys: list
    checks: list
    delays: list
    vdd: float


def spice_nodes(netlist: Netlist) -> dict:
    nodes = {}
    used = {}
    for net, group in netlist.groups.items():
        if group == CONSTANT_LOW:
            nodes[net] = "0"
        elif group == CONSTANT_HIGH:
            nodes[net] = "vpwr"
        else:
            nodes[net] = _spice_name("net_", group)
            if used.setdefault(nodes[net], group) != group:
                raise PathError(f"{netlist.top}: nets {group} and {used[nodes[net]]} share the node {nodes[net]}")
    return nodes


def instance_lines(netlist: Netlist, twins: dict, nodes: dict) -> list[str]:
    lines, names = [], set()
    for instance in netlist.instances:
        twin = twins[instance.cell]
        signals = twin.inputs + twin.outputs
        stray = sorted(set(instance.pins) - set(signals))
        if stray:
            raise PathError(f"{netlist.top}: {instance.name} connects {stray}, which {twin.name} does not have")
        terminals = []
        for port in twin.ports:
            if port in POWER:
                terminals.append("vpwr")
            elif port in GROUND:
                terminals.append("0")
            elif port in instance.pins:
                terminals.append(nodes[instance.pins[port]])
            elif port in twin.outputs:
                terminals.append(_spice_name("open_", f"{instance.name}_{port}"))
            else:
                raise PathError(f"{netlist.top}: input {port} of {instance.name} is not connected")
        name = _spice_name("x", instance.name)
        if name in names:
            raise PathError(f"{netlist.top}: two instances become {name}")
        names.add(name)
        lines.append(f"{name} {' '.join(terminals)} {twin.name}")
    return lines


def _port_value(value, port: str, what: str) -> float:
    """One figure for every port, or a port's own from a mapping."""
    if isinstance(value, dict):
        if port not in value:
            raise PathError(f"no {what} for {port}")
        value = value[port]
    value = float(value)
    if not math.isfinite(value) or value < 0 or (what == "input slew" and value == 0):
        raise PathError(f"{what} of {port} is {value}")
    return value


def path_bench(netlist: Netlist, twins: dict, stimulus: Stimulus, corner, thresholds: Thresholds,
               slew_ns: float = INPUT_SLEW_NS, load_ff: float = OUTPUT_LOAD_FF, cells_dir=CELLS,
               settle_ns: float = SETTLE_NS) -> Bench:
    vdd = corner.vdd
    nodes = spice_nodes(netlist)
    slew_ns = _port_value(slew_ns, stimulus.input, "input slew")
    rise_ns = thresholds.ramp_ns(slew_ns, "rise")
    fall_ns = thresholds.ramp_ns(slew_ns, "fall")
    if stimulus.edge is None:
        second_ns = LEAD_NS + rise_ns + settle_ns
        stop_ns = second_ns + fall_ns + settle_ns
        wave = [(0.0, 0.0), (LEAD_NS, 0.0), (LEAD_NS + rise_ns, vdd), (second_ns, vdd), (second_ns + fall_ns, 0.0)]
    else:
        start, end = (0.0, vdd) if stimulus.edge == "rise" else (vdd, 0.0)
        ramp_ns = rise_ns if stimulus.edge == "rise" else fall_ns
        stop_ns = LEAD_NS + ramp_ns + settle_ns
        wave = [(0.0, start), (LEAD_NS, start), (LEAD_NS + ramp_ns, end)]
    source = nodes[stimulus.input]

    step_ns = min(rise_ns, fall_ns) / RAMP_STEPS

    sides = []
    for position, (name, level) in enumerate(sorted(stimulus.side.items())):
        sides.append(f"vside{position} {nodes[name]} 0 {vdd if level else 0:g}")

    # The switch lets go as the input's ramp starts, so the net keeps its held charge until its
    # driver turns on. Open, it leaks 1e-15 S, far under the devices' own leakage.
    holds = []
    release = f"{_seconds(LEAD_NS)} 1 {_seconds(LEAD_NS + HOLD_RELEASE_NS)} 0"
    for position, (node, level) in enumerate(sorted(stimulus.held.items())):
        holds += [f"shold{position} {nodes[node]} hold{position} gate{position} 0 hold_switch",
                  f"vhold{position} hold{position} 0 {vdd if level else 0:g}",
                  f"vgate{position} gate{position} 0 pwl(0 1 {release})"]
    if holds:
        holds.append(".model hold_switch sw vt=0.5 vh=0.2 ron=1 roff=1e15")

    loads = [f"cload{position} {nodes[output]} 0 {_port_value(load_ff, output, 'load'):g}f"
             for position, output in enumerate(netlist.outputs)]

    measures, keys, checks, delays = [], [], [], []
    stop = _seconds(stop_ns)
    for position, output in enumerate(sorted(stimulus.moves)):
        edge = stimulus.moves[output]
        probe = f"v({nodes[output]})"
        first, last = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        measures.append(f"* {output}")
        if stimulus.edge is None:
            second = _seconds(second_ns)
            back = opposite(edge)
            keys += [f"rise{position}", f"fall{position}", f"start{position}", f"middle{position}", f"end{position}"]
            checks += [(f"start{position}", output, first), (f"middle{position}", output, last),
                       (f"end{position}", output, first)]
            delays += [(f"rise{position}", output, "rise"), (f"fall{position}", output, "fall")]
            measures += [
                f"meas tran rise{position} trig v({source}) val={thresholds.input['rise'] * vdd:.6g} rise=1 "
                f"targ {probe} val={thresholds.output[edge] * vdd:.6g} {edge}=1",
                f"meas tran fall{position} trig v({source}) val={thresholds.input['fall'] * vdd:.6g} fall=1 td={second} "
                f"targ {probe} val={thresholds.output[back] * vdd:.6g} {back}=1 td={second}",
                f"meas tran start{position} find {probe} at={_seconds(LEAD_NS)}",
                f"meas tran middle{position} find {probe} at={second}",
                f"meas tran end{position} find {probe} at={stop}",
            ]
        else:
            from_edge = stimulus.edge
            keys += [f"{from_edge}{position}", f"start{position}", f"end{position}"]
            checks += [(f"start{position}", output, first), (f"end{position}", output, last)]
            delays.append((f"{from_edge}{position}", output, from_edge))
            measures += [
                f"meas tran {from_edge}{position} trig v({source}) val={thresholds.input[from_edge] * vdd:.6g} "
                f"{from_edge}=1 targ {probe} val={thresholds.output[edge] * vdd:.6g} {edge}=1",
                f"meas tran start{position} find {probe} at={_seconds(LEAD_NS)}",
                f"meas tran end{position} find {probe} at={stop}",
            ]
    measures += [f'echo "result {key} $&{key}"' for key in keys]

    includes = [f'.include "{Path(cells_dir).resolve() / (name + ".spice")}"' for name in sorted(twins)]
    side_text = ", ".join(f"{name}={level}" for name, level in sorted(stimulus.side.items())) or "none"
    if stimulus.edge is not None:
        side_text += f", {stimulus.edge} only"
    if stimulus.held:
        side_text += ", held " + ", ".join(f"{node}={level}" for node, level in sorted(stimulus.held.items()))
    # The run goes one step past the end check, because the printed stop time can round to just
    # below the check's and ngspice then finds no value there.
    deck = Template(DECK.read_text()).substitute(
        design=netlist.top, input=stimulus.input, corner=corner.name, side_text=side_text,
        models=kit.models_text(corner.process), process=corner.process, temp=f"{corner.temp:g}", includes="\n".join(includes),
        vdd=f"{vdd:g}", input_node=source, input_wave=" ".join(f"{_seconds(t)} {v:g}" for t, v in wave),
        side_sources="\n".join(sides), holds="\n".join(holds),
        instances="\n".join(instance_lines(netlist, twins, nodes)),
        loads="\n".join(loads), step=_seconds(step_ns), stop=_seconds(stop_ns + step_ns),
        measures="\n".join(measures),
    )
    return Bench(deck, keys, checks, delays, vdd)


def read_bench(bench: Bench, output: str) -> dict:
    """Delays in ns by output and input edge, after checking that every output settled."""
    try:
        values = parse_results(output, bench.keys)
    except MeasurementError as error:
        raise PathError(str(error)) from None
    for key, name, expected in bench.checks:
        if abs(values[key] - expected) > SETTLED_FRACTION * bench.vdd:
            raise Unsettled(f"{name} sits at {values[key]:.4f} V, not {expected:g} V ({key}), so it never settled")
    delays: dict = {}
    for key, name, edge in bench.delays:
        delays.setdefault(name, {})[edge] = values[key] * 1e9
    return delays


def _simulate(job: tuple) -> str:
    deck, folder = job
    return ngspice.run(deck, folder)


# tools

def run_tool(command: list, settings: dict, folder: Path, log_name: str) -> str:
    """Run Yosys or OpenSTA; a non-zero exit or any warning or error line fails."""
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, **{key: str(value) for key, value in settings.items()})
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env, check=False)
    except FileNotFoundError:
        raise PathError(f"{command[0]} is not on the PATH") from None
    output = done.stdout + done.stderr
    (folder / log_name).write_text(output)
    complaints = [line.strip() for line in output.splitlines() if _COMPLAINT.match(line)]
    if done.returncode != 0 or complaints:
        shown = "\n".join(complaints[:8]) or output[-2000:]
        raise PathError(f"{command[0]} failed (exit {done.returncode}, log {folder / log_name}):\n{shown}")
    return output


def design_top(path: Path) -> str:
    modules = re.findall(r"^\s*module\s+([A-Za-z_]\w*)", path.read_text(), re.MULTILINE)
    if modules != [path.stem]:
        raise PathError(f"{path} must hold exactly the module {path.stem}, found {modules}")
    return path.stem


def design_cells(path: Path) -> set:
    text = re.sub(r"/\*.*?\*/|//[^\n]*", " ", path.read_text(), flags=re.DOTALL)
    return set(re.findall(r"\buf_\w+", text))


def map_design(design: Path, library: Library, mapped: Path, folder: Path) -> Netlist:
    """Yosys maps the design onto the library; the result may hold nothing but library cells."""
    folder.mkdir(parents=True, exist_ok=True)
    mapped.parent.mkdir(parents=True, exist_ok=True)
    if mapped.exists():
        mapped.unlink()
    gates = ",".join(gate for gate, cell in GATE_CELLS.items() if cell in library.cells)
    run_tool(["yosys", "-c", str(MAP_SCRIPT)],
             {"PINCAP_LIBERTY": library.path.resolve(), "PINCAP_DESIGN": design.resolve(),
              "PINCAP_TOP": design_top(design), "PINCAP_MAPPED": mapped.resolve(), "PINCAP_WORK": folder.resolve(),
              "PINCAP_GATES": gates, "PINCAP_GATE_MAP": GATE_MAP.resolve()},
             folder, "yosys.log")
    if not mapped.is_file():
        raise PathError(f"Yosys wrote no {mapped}")
    netlist = read_mapped(mapped.read_text(), str(mapped))
    check_mapped(netlist, library)
    return netlist


def check_mapped(netlist: Netlist, library: Library) -> None:
    if not netlist.instances:
        raise PathError(f"{netlist.top}: the mapped netlist holds no cells")
    for instance in netlist.instances:
        if instance.cell not in library.cells:
            raise PathError(f"{netlist.top}: {instance.name} is a {instance.cell}, which the library does not hold")
        stray = sorted(set(instance.pins) - set(library.cells[instance.cell]))
        if stray:
            raise PathError(f"{netlist.top}: {instance.name} connects {stray}, which {instance.cell} does not have")


# setups: the design's own SDC lines

DEFAULT_SETUP = "default"
_SDC_LINE = re.compile(
    r"(set_input_transition|set_load|set_case_analysis)\s+(\S+)\s+"
    r"\[\s*(?:(all_inputs|all_outputs)|get_ports\s+(?:\{([^{}]*)\}|([^\s\[\]{}]+)))\s*\]")


@dataclass(frozen=True)
class Setup:
    """Input slews (ns), output loads (fF) and case-analysis levels of one timing run of a design."""

    name: str
    sdc: Path | None
    slews: dict
    loads: dict
    case: dict


def read_setup(text: str, name: str, inputs: list[str], outputs: list[str], sdc: Path | None = None) -> Setup:
    """The few SDC commands that a setup may hold; a later line wins, as in Tcl."""
    where = str(sdc) if sdc else name
    slews = {port: INPUT_SLEW_NS for port in inputs}
    loads = {port: OUTPUT_LOAD_FF for port in outputs}
    case = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = _SDC_LINE.fullmatch(line)
        if not match:
            raise PathError(f"{where}:{number}: cannot read {line!r}")
        command, value, every, listed, single = match.groups()
        if every:
            ports = inputs if every == "all_inputs" else outputs
        else:
            ports = (listed or single).split()
        if not ports:
            raise PathError(f"{where}:{number}: no ports in {line!r}")
        allowed = outputs if command == "set_load" else inputs
        stray = [port for port in ports if port not in allowed]
        if stray:
            kind = "outputs" if command == "set_load" else "inputs"
            raise PathError(f"{where}:{number}: {', '.join(stray)} are not {kind} of the design")
        if command == "set_case_analysis":
            if value not in ("0", "1"):
                raise PathError(f"{where}:{number}: case value {value!r} is not 0 or 1")
            case |= {port: int(value) for port in ports}
            continue
        try:
            figure = float(value)
        except ValueError:
            raise PathError(f"{where}:{number}: {value!r} is not a number") from None
        if not math.isfinite(figure) or figure < 0:
            raise PathError(f"{where}:{number}: {command} {value} is out of range")
        target = loads if command == "set_load" else slews
        target |= {port: figure for port in ports}
    if case and set(case) >= set(inputs):
        raise PathError(f"{where}: case analysis holds every input, so nothing switches")
    still = sorted(port for port in inputs if port not in case and slews[port] == 0)
    if still:
        raise PathError(f"{where}: {', '.join(still)} switch with a transition of 0")
    return Setup(name, sdc, slews, loads, case)


def moving_held(setup: Setup, folder: Path) -> Setup:
    """The setup with every held input at the free inputs' largest transition, as a user's
    set_input_transition on all inputs leaves them; OpenSTA 3.1 still times a held pin's arcs."""
    free = [slew for port, slew in setup.slews.items() if port not in setup.case]
    figure = max(free)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{setup.name}_held_moving.sdc"
    held = " ".join(sorted(setup.case))
    path.write_text(setup.sdc.read_text() + f"set_input_transition {figure:g} [get_ports {{{held}}}]\n")
    return Setup(setup.name, path, setup.slews | {port: figure for port in setup.case}, setup.loads, setup.case)


def design_setups(design: Path, netlist: Netlist) -> list[Setup]:
    """Each designs/NAME.SETUP.sdc, or one setup of the default slew and load where there is none."""
    files = sorted(design.parent.glob(f"{design.stem}.*.sdc"))
    if not files:
        return [read_setup("", DEFAULT_SETUP, netlist.inputs, netlist.outputs)]
    setups = []
    for path in files:
        name = path.name[len(design.stem) + 1:-len(".sdc")]
        if not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise PathError(f"{path}: setup name {name!r} is not a plain word")
        setups.append(read_setup(path.read_text(), name, netlist.inputs, netlist.outputs, path))
    return setups


def held_by(netlist: Netlist, setup: Setup) -> str:
    """How a setup holds side inputs: by case analysis, by ties in the netlist, or not at all."""
    if setup.case:
        return "case analysis"
    constants = {netlist.node(CONSTANT_LOW), netlist.node(CONSTANT_HIGH)}
    if any(netlist.node(net) in constants for instance in netlist.instances for net in instance.pins.values()):
        return "ties"
    return "none"


# OpenSTA

@dataclass(frozen=True)
class TimedPath:
    """One path as OpenSTA reports it: the delay and every cell pin it passes, as (instance, pin, cell, edge).

    figures holds each of those pins' report columns in order: (slew, delay, time) at an input pin and
    (capacitance, slew, delay, time) at an output pin, in ns and fF.
    """

    delay_ns: float
    points: tuple = ()
    figures: tuple = ()


def run_sta(library: Library, mapped: Path, netlist: Netlist, folder: Path,
            slew_ns: float = INPUT_SLEW_NS, load_ff: float = OUTPUT_LOAD_FF, setup: Setup | None = None) -> dict:
    """Late and early paths from every free input to every output; the setup's SDC follows the defaults."""
    free = [name for name in netlist.inputs if setup is None or name not in setup.case]
    output = run_tool(["sta", "-no_init", "-exit", str(STA_SCRIPT)],
                      {"PINCAP_LIBERTY": library.path.resolve(), "PINCAP_NETLIST": mapped.resolve(),
                       "PINCAP_TOP": netlist.top, "PINCAP_SLEW_NS": f"{slew_ns:g}", "PINCAP_LOAD_FF": f"{load_ff:g}",
                       "PINCAP_SDC": setup.sdc.resolve() if setup and setup.sdc else "",
                       "PINCAP_INPUTS": " ".join(free), "PINCAP_OUTPUTS": " ".join(netlist.outputs)},
                      folder, "sta.log")
    found = parse_sta_report(output)
    expected = {(i, a, o, b) for i in free for o in netlist.outputs for a in EDGES for b in EDGES}
    for analysis in ANALYSES:
        if set(found[analysis]) != expected:
            raise PathError(f"OpenSTA answered {len(found[analysis])} of the {len(expected)} {analysis} path queries")
    return found


def _timed_path(lines: list[str], key: tuple, analysis: str) -> TimedPath | None:
    source, from_edge, sink, to_edge = key
    where = f"OpenSTA {analysis} report for {source} {from_edge} to {sink} {to_edge}"
    text = [line for line in lines if line.strip()]
    if [line.strip() for line in text] == ["No paths found."]:
        return None
    if not any(line.strip() == f"Startpoint: {source} (input port)" for line in text):
        raise PathError(f"{where}: no startpoint {source}")
    if not any(line.strip() == f"Endpoint: {sink} (output port)" for line in text):
        raise PathError(f"{where}: no endpoint {sink}")
    types = [line.strip() for line in text if line.strip().startswith("Path Type:")]
    if types != [f"Path Type: {analysis}"]:
        raise PathError(f"{where}: path type {types}, not {analysis}")
    points = {}
    cells, figures = [], []
    arrivals = []
    for line in text:
        match = _POINT.match(line)
        if match:
            time = float(match.group(1).split()[-1])
            points.setdefault(match.group(3), []).append((match.group(2), time))
            pin = _CELL_PIN.match(match.group(3))
            if pin:
                cells.append(pin.groups() + ({"^": "rise", "v": "fall"}[match.group(2)],))
                figures.append(tuple(float(word) for word in match.group(1).split()))
        match = _ARRIVAL.match(line)
        if match:
            arrivals.append(float(match.group(1)))
    marks = {"rise": "^", "fall": "v"}
    start, end = points.get(f"{source} (in)", []), points.get(f"{sink} (out)", [])
    if len(start) != 1 or len(end) != 1 or len(arrivals) != 1:
        raise PathError(f"{where}: expected one input point, one output point and one arrival time")
    if start[0][0] != marks[from_edge] or end[0][0] != marks[to_edge]:
        raise PathError(f"{where}: the report's edges {start[0][0]} and {end[0][0]} are not the ones asked for")
    if abs(arrivals[0] - end[0][1]) > 1e-9:
        raise PathError(f"{where}: arrival {arrivals[0]} differs from the output point's time {end[0][1]}")
    return TimedPath(end[0][1] - start[0][1], tuple(cells), tuple(figures))


def parse_sta_report(text: str) -> dict:
    """Paths by analysis (max, min) and by (input, input edge, output, output edge), None where OpenSTA finds none."""
    lines = text.splitlines()
    complaints = [line.strip() for line in lines if _COMPLAINT.match(line)]
    if complaints:
        raise PathError("OpenSTA complained: " + "; ".join(complaints[:4]))
    try:
        units = lines.index("pincap_units")
        checks = lines.index("pincap_checks")
        end = lines.index("pincap_end")
    except ValueError:
        raise PathError("the OpenSTA report lacks its units, its design-rule checks or its end marker") from None
    if not units < checks < end:
        raise PathError("the OpenSTA report's markers are out of order")
    violations = [line.strip() for line in lines[checks + 1:end] if line.strip()]
    if violations:
        shown = [line for line in violations if "VIOLATED" in line] or violations[:1]
        raise PathError("the setup breaks the library's design rules (max_transition, max_capacitance): "
                        + "; ".join(shown[:6]))
    unit_lines = {line.strip() for line in lines[units + 1:units + 9]}
    if not {"time 1ns", "capacitance 1fF"} <= unit_lines:
        raise PathError(f"OpenSTA reports in units {sorted(unit_lines)}, not ns and fF")

    sections: dict = {}
    analysis = key = None
    for line in lines[units + 1:checks]:
        if line.startswith(_ANALYSIS_MARK + " "):
            words = line.split()
            if len(words) != 2 or words[1] not in ANALYSES or words[1] in sections:
                raise PathError(f"cannot read the analysis marker {line!r}")
            analysis, key = words[1], None
            sections[analysis] = {}
        elif line.startswith(_MARK + " "):
            words = line.split()
            if analysis is None:
                raise PathError(f"the path marker {line!r} comes before any analysis marker")
            if len(words) != 5 or words[2] not in EDGES or words[4] not in EDGES:
                raise PathError(f"cannot read the marker {line!r}")
            key = tuple(words[1:])
            if key in sections[analysis]:
                raise PathError(f"the {analysis} report answers {key} twice")
            sections[analysis][key] = []
        elif key is not None:
            sections[analysis][key].append(line)
    missing = [name for name in ANALYSES if name not in sections]
    if missing:
        raise PathError(f"the OpenSTA report has no {' or '.join(missing)} section")
    if set(sections["max"]) != set(sections["min"]):
        raise PathError("the max and min sections of the OpenSTA report answer different queries")
    return {name: {key: _timed_path(body, key, name) for key, body in sections[name].items()} for name in ANALYSES}


def _turns_off(twin, output: str, pin: str, edge: str) -> bool:
    """Whether this edge of pin switches output's driver off (a three_state_disable arc)."""
    enable = twin.three_state.get(output, "")
    others = [name for name in twin.inputs if name != pin]
    start = 0 if edge == "rise" else 1
    off = on = False
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        before = conditions.driven(enable, side | {pin: start})
        after = conditions.driven(enable, side | {pin: 1 - start})
        off = off or (before and not after)
        on = on or (after and not before)
    if off and on:
        raise PathError(f"{twin.name}: {pin} {edge} switches {output} on in one state and off in another")
    return off


def disable_arc(path: TimedPath, twins: dict) -> str | None:
    """The first three_state_disable arc on an OpenSTA path, as 'instance PIN edge to OUTPUT'."""
    for (instance, pin, cell, edge), (next_instance, output, _, _) in zip(path.points, path.points[1:]):
        if instance != next_instance:
            continue
        if cell not in twins:
            raise PathError(f"OpenSTA passes {instance}, a {cell}, which the netlist does not hold")
        twin = twins[cell]
        enable = twin.three_state.get(output, "")
        if pin in twin.inputs and enable and pin in _support(enable) and _turns_off(twin, output, pin, edge):
            return f"{instance} {pin} {edge} to {output}"
    return None


def disable_only(sta: dict, measured: dict, twins: dict) -> dict:
    """Paths that OpenSTA times but no stimulus measures, where both analyses pass a disable arc, with the arc.

    Such an edge lets a net float and moves no voltage that ngspice could time, so the path is
    listed beside the gate. Any other unmeasured path stays out of this list and fails the gate.
    """
    listed = {}
    for key in sorted(set(sta["max"]) - set(measured)):
        timed = [sta[analysis][key] for analysis in ANALYSES if sta[analysis].get(key) is not None]
        if not timed:
            continue
        arcs = [disable_arc(path, twins) for path in timed]
        if all(arcs):
            listed[key] = arcs[0]
    return listed


# the gate

def path_error_pct(sta_ns, ngspice_ns) -> float:
    for value in (sta_ns, ngspice_ns):
        if value is None or not math.isfinite(value):
            raise PathError(f"not a delay: {value!r}")
    if ngspice_ns <= 0:
        raise PathError(f"ngspice delay {ngspice_ns} ns is not positive")
    return 100 * (sta_ns - ngspice_ns) / ngspice_ns


def worst_path(rows: list, error: str = "error_pct") -> dict | None:
    """The path with the largest error by magnitude, whatever its sign."""
    return max(rows, key=lambda row: abs(row[error])) if rows else None


def path_name(row: dict) -> str:
    design = row["design"]
    if row.get("setup", DEFAULT_SETUP) != DEFAULT_SETUP:
        design += f"[{row['setup']}]"
    return f"{design} {row['input']} {row['input_edge']} to {row['output']} {row['output_edge']}"


def judge(rows: list, bound_pct: float = BOUND_PCT) -> tuple[bool, str]:
    worst = worst_path(rows)
    if worst is None:
        return False, "no timed paths"
    figure = f"worst {worst['error_pct']:+.2f} % ({path_name(worst)}) of {len(rows)} paths, bound {bound_pct:g} %"
    return abs(worst["error_pct"]) <= bound_pct, figure


def early_figure(rows: list) -> str:
    worst = worst_path(rows, "early_error_pct")
    if worst is None:
        return "no timed paths"
    figure = f"worst {worst['early_error_pct']:+.2f} % ({path_name(worst)}"
    if worst["early_disable_arc"]:
        figure += f", OpenSTA through the disable arc {worst['early_disable_arc']}"
    figure += f") of {len(rows)} paths, not gated"
    plain = [row for row in rows if not row["early_disable_arc"]]
    if len(plain) < len(rows):
        plain_worst = worst_path(plain, "early_error_pct")
        figure += f"; {len(plain)} paths pass no disable arc"
        if plain_worst is not None:
            figure += f", worst {plain_worst['early_error_pct']:+.2f} % ({path_name(plain_worst)})"
    return figure


@dataclass(frozen=True)
class SideState:
    ns: float
    side: dict
    held: dict


def side_states(measurements) -> dict:
    """The slowest and the fastest side state of each path, from (path, ns, side, held) in any order."""
    found: dict = {}
    for key, value, side, held in measurements:
        state = SideState(value, dict(side), dict(held))
        if key not in found:
            found[key] = {"slowest": state, "fastest": state}
            continue
        if value > found[key]["slowest"].ns:
            found[key]["slowest"] = state
        if value < found[key]["fastest"].ns:
            found[key]["fastest"] = state
    return found


def _timed(paths: dict) -> set:
    return {key for key, path in paths.items() if path is not None}


def path_rows(design: str, sta: dict, measured: dict, twins: dict, without_ranges: dict | None = None,
              together: dict | None = None) -> list[dict]:
    """One row a path that both OpenSTA and the logic of the netlist find, late and early.

    Late compares OpenSTA's max analysis with the slowest side state, early its min analysis with
    the fastest. A path that OpenSTA times only through a disable arc has no row (disable_only).
    With without_ranges, the max analysis on the library stripped of its capacitance ranges, each
    row also gives that error and the share of the late error that the ranges make. A path in
    together (every state that moves it switches two inputs of a cell at once) has no row either.
    """
    together = together or {}
    timed = _timed(sta["max"])
    if _timed(sta["min"]) != timed:
        raise PathError(f"{design}: OpenSTA's max and min analyses time different paths")
    listed = disable_only(sta, set(measured) | set(together), twins)
    missing = sorted(set(together) - timed)
    if missing:
        raise PathError(f"{design}: OpenSTA does not time {missing}, which ngspice moves")
    gated = timed - set(listed) - set(together)
    if gated != set(measured):
        raise PathError(f"{design}: OpenSTA times {sorted(gated - set(measured))} that no input state moves, "
                        f"and misses {sorted(set(measured) - gated)}")
    if without_ranges is not None and _timed(without_ranges) != timed:
        raise PathError(f"{design}: OpenSTA times other paths once the capacitance ranges are taken out")
    rows = []
    for key in sorted(gated):
        source, from_edge, sink, to_edge = key
        late, early = sta["max"][key], sta["min"][key]
        slowest, fastest = measured[key]["slowest"], measured[key]["fastest"]
        error = path_error_pct(late.delay_ns, slowest.ns)
        early_error = path_error_pct(early.delay_ns, fastest.ns)
        row = {"design": design, "input": source, "input_edge": from_edge, "output": sink,
               "output_edge": to_edge, "side": slowest.side, "held": slowest.held, "sta_ns": round(late.delay_ns, 6),
               "ngspice_ns": round(slowest.ns, 6), "error_pct": round(error, 4), "ok": abs(error) <= BOUND_PCT,
               "late_disable_arc": disable_arc(late, twins),
               "sta_min_ns": round(early.delay_ns, 6), "ngspice_fastest_ns": round(fastest.ns, 6),
               "fastest_side": fastest.side, "fastest_held": fastest.held,
               "early_error_pct": round(early_error, 4), "early_disable_arc": disable_arc(early, twins)}
        if without_ranges is not None:
            bare = path_error_pct(without_ranges[key].delay_ns, slowest.ns)
            row |= {"sta_without_ranges_ns": round(without_ranges[key].delay_ns, 6),
                    "error_without_ranges_pct": round(bare, 4), "range_share_pct": round(error - bare, 4)}
        rows.append(row)
    return rows


def together_rows(design: str, sta: dict, together: dict) -> list[dict]:
    """Paths whose every state switches two inputs of one cell at once, beside the gate with OpenSTA's error."""
    rows = []
    for key, state in sorted(together.items()):
        source, from_edge, sink, to_edge = key
        late = sta["max"][key].delay_ns
        rows.append({"design": design, "input": source, "input_edge": from_edge, "output": sink,
                     "output_edge": to_edge, "sta_ns": round(late, 6), "sta_min_ns": round(sta["min"][key].delay_ns, 6),
                     "ngspice_ns": round(state["ns"], 6), "error_pct": round(path_error_pct(late, state["ns"]), 4),
                     "side": state["side"], "instances": state["instances"],
                     "reason": f"two or more inputs of {'; '.join(state['instances'])} switch at once on this edge, "
                               "which no single-input arc of a library describes"})
    return rows


def listed_rows(design: str, sta: dict, listed: dict) -> list[dict]:
    rows = []
    for key, arc in sorted(listed.items()):
        source, from_edge, sink, to_edge = key
        rows.append({"design": design, "input": source, "input_edge": from_edge, "output": sink,
                     "output_edge": to_edge, "sta_ns": round(sta["max"][key].delay_ns, 6),
                     "sta_min_ns": round(sta["min"][key].delay_ns, 6), "disable_arc": arc,
                     "reason": f"OpenSTA times it only through the three_state_disable arc {arc}, an edge that "
                               "lets the net float and moves no voltage that ngspice could time"})
    return rows


_RANGE_LINE = re.compile(r"^[ \t]*(?:rise|fall)_capacitance_range\s*\([^)]*\)\s*;[ \t]*\n", re.MULTILINE)


def without_ranges(library: Library, folder: Path) -> tuple[Library, int]:
    """A scratch copy of the library with no capacitance range, and how many range lines it lost.

    OpenSTA loads a net with the upper end of each range in a max-delay analysis, and with
    rise_capacitance and fall_capacitance where there is none, so timing both copies shows what
    the ranges add to a path.
    """
    text, count = _RANGE_LINE.subn("", library.path.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{library.path.stem}_without_ranges.lib"
    path.write_text(text)
    return read_library(path), count


def path_stages(path: TimedPath) -> list[dict]:
    """Each cell that a timed path passes, with OpenSTA's input slew, net load and delay there."""
    stages = []
    for (instance, pin, cell, edge), figures, (next_instance, output, _, output_edge), next_figures in zip(
            path.points, path.figures, path.points[1:], path.figures[1:]):
        if instance != next_instance:
            continue
        if len(figures) != 3 or len(next_figures) != 4:
            raise PathError(f"cannot read OpenSTA's slew, load and delay at {instance} {pin} to {output}")
        stages.append({"instance": instance, "cell": cell, "pin": pin, "input_edge": edge, "output": output,
                       "edge": output_edge, "slew_ns": figures[0], "load_ff": next_figures[0],
                       "delay_ns": next_figures[2]})
    return stages


def stage_arc(twin, stage: dict, levels: dict, arcs: tuple | None = None):
    """The timing step's arc of one stage under the side levels around it, or None for a disable arc.

    arcs is the twin's timing.cell_arcs, where the caller already has them."""
    from . import timing

    measured, listed = arcs or timing.cell_arcs(twin)
    pin, output = stage["pin"], stage["output"]
    if twin.three_state.get(output) and pin in _support(twin.three_state[output]):
        if _turns_off(twin, output, pin, stage["input_edge"]):
            return None
        found = [arc for arc in listed if (arc.related_pin, arc.output, arc.timing_type) == (pin, output, "three_state_enable")]
    else:
        found = [arc for arc in measured if arc.related_pin == pin and arc.output == output
                 and all(levels.get(name) == level for name, level in arc.side)]
    if len(found) != 1:
        raise PathError(f"{stage['instance']} ({twin.name}) {pin} to {output}: {len(found)} arcs fit the levels {levels}")
    return found[0]


def table_shares(netlist: Netlist, twins: dict, corner, library: Library, rows: list[dict], late: dict,
                 folder: Path, cells_dir=CELLS) -> None:
    """Each row's share of the tables between points: every stage of its late path is run alone in
    ngspice at OpenSTA's own input slew and load. What is left of the late error once the ranges'
    share and the tables' are taken out is the written values' share, the receivers' real charge
    and waveforms against a capacitor.

    A path through a disable arc gets no split.
    """
    from . import timing
    from .liberty import read_back

    written = read_back(library.path)
    instances = {instance.name: instance for instance in netlist.instances}
    arcs_of = {name: timing.cell_arcs(twin) for name, twin in twins.items()}
    wanted: dict = {}
    plans = []
    for row in rows:
        key = (row["input"], row["input_edge"], row["output"], row["output_edge"])
        start = 0 if row["input_edge"] == "rise" else 1
        levels = evaluate(netlist, twins, row["side"] | {row["input"]: start}, row["held"])
        plan = []
        for stage in path_stages(late[key]):
            twin = twins[stage["cell"]]
            instance = instances[stage["instance"]]
            side = {pin: int(levels[netlist.node(instance.pins[pin])]) for pin in twin.inputs
                    if pin != stage["pin"] and levels.get(netlist.node(instance.pins[pin])) is not None}
            arc = stage_arc(twin, stage, side, arcs_of[twin.name])
            if arc is None:
                plan = None
                break
            load = stage["load_ff"]
            if twin.three_state.get(stage["output"]):
                load -= written[twin.name][stage["output"]][f"{stage['edge']}_capacitance_range"][1]
            if load < 0:
                raise PathError(f"{stage['instance']}: OpenSTA's load {stage['load_ff']} fF is under the pin's own")
            point = (round(stage["slew_ns"], 6), round(load, 6))
            wanted.setdefault(twin.name, {}).setdefault(arc, set()).add(point)
            plan.append((stage, twin.name, arc, point))
        plans.append(plan)

    def alone(item):
        name, arcs = item
        twin = load_cell(name, cells_dir)
        sessions = timing.Sessions(twin, corner, timing.header_of(), Path(cells_dir) / f"{name}.spice",
                                   folder / name, None)
        return name, sessions.measure({arc: arc for arc in arcs}, {arc: sorted(points) for arc, points in arcs.items()})

    with ThreadPoolExecutor(max_workers=max(1, len(wanted))) as threads:
        found = dict(threads.map(alone, sorted(wanted.items())))

    for row, plan in zip(rows, plans):
        if plan is None:
            row |= {"tables_share_pct": None, "written_share_pct": None, "stages": []}
            continue
        stages, difference = [], 0.0
        for stage, name, arc, point in plan:
            alone = found[name][arc][point][f"cell_{stage['edge']}"]
            difference += stage["delay_ns"] - alone
            stages.append({"instance": stage["instance"], "arc": f"{arc.name}", "slew_ns": point[0], "load_ff": point[1],
                           "sta_ns": stage["delay_ns"], "ngspice_ns": round(alone, 6)})
        tables = 100 * difference / row["ngspice_ns"]
        row |= {"tables_share_pct": round(tables, 4),
                "written_share_pct": round(row["error_pct"] - row["range_share_pct"] - tables, 4), "stages": stages}


def settle_time(late: dict, source: str) -> float:
    """How long a bench waits after an edge of source, from OpenSTA's late paths that start there."""
    ends = []
    for key, path in late.items():
        if key[0] != source or path is None:
            continue
        if not path.figures or len(path.figures[-1]) != 4:
            raise PathError(f"cannot read OpenSTA's slew at the end of {key}")
        ends.append(path.delay_ns + SETTLE_SLEWS * path.figures[-1][1])
    if not ends:
        raise PathError(f"OpenSTA times no path from {source}")
    return max(SETTLE_LEAST_NS, max(ends))


def simulate_paths(netlist: Netlist, twins: dict, corner, thresholds: Thresholds, folder: Path,
                   slew_ns=INPUT_SLEW_NS, load_ff=OUTPUT_LOAD_FF, cells_dir=CELLS,
                   fixed: dict | None = None, late: dict | None = None) -> tuple[dict, dict]:
    """The slowest and the fastest ngspice delay of each path over the side states that sensitize it
    with one input of each cell switching, and the paths that only move with two inputs of a cell at
    once, each with its slowest such state. With OpenSTA's late paths each bench waits as long as
    they need (settle_time), or else SETTLE_NS.

    Each edge is its own run from the DC operating point, as in the timing tables' benches. A fall
    run right after a rise carried the slow nodes of the rise with it (stack nodes, side branches),
    which moved chain_case's a0 fall by 0.4 percent once the wait between them was cut to 0.7 ns.
    """
    found = stimuli(netlist, twins, fixed)
    if not found:
        raise PathError(f"{netlist.top}: no input moves an output")
    runs = []
    for stimulus in found:
        if stimulus.edge is None:
            runs += [dataclasses.replace(stimulus, edge="rise"),
                     dataclasses.replace(stimulus, edge="fall",
                                         moves={output: opposite(edge) for output, edge in stimulus.moves.items()})]
        else:
            runs.append(stimulus)
    waits = [SETTLE_NS if late is None else settle_time(late, stimulus.input) for stimulus in runs]
    read = [None] * len(runs)
    todo = list(range(len(runs)))
    for attempt in range(SETTLE_RETRIES + 1):
        benches = {position: path_bench(netlist, twins, runs[position], corner, thresholds, slew_ns, load_ff,
                                        cells_dir, waits[position]) for position in todo}
        jobs = [(benches[position].deck, folder / f"stimulus{position}") for position in todo]
        again = []
        for position, output in zip(todo, ngspice.run_all(_simulate, jobs, label="paths")):
            try:
                read[position] = read_bench(benches[position], output)
            except Unsettled as error:
                if attempt == SETTLE_RETRIES:
                    raise Unsettled(f"{netlist.top} stimulus {position} after {waits[position]:.3g} ns: {error}") from None
                waits[position] *= SETTLE_GROWTH
                again.append(position)
        todo = again
        if not todo:
            break
    single, joint = [], {}
    for stimulus, delays in zip(runs, read):
        for key in stimulus.paths():
            _, from_edge, sink, _ = key
            value = delays[sink][from_edge]
            if sink not in stimulus.together:
                single.append((key, value, stimulus.side, stimulus.held))
            elif key not in joint or value > joint[key]["ns"]:
                joint[key] = {"ns": value, "side": dict(stimulus.side), "held": dict(stimulus.held),
                              "instances": stimulus.together[sink]}
    measured = side_states(single)
    together = {key: state for key, state in joint.items() if key not in measured}
    if set(measured) | set(together) != logic_paths(found):
        raise PathError(f"{netlist.top}: measured paths differ from the paths that the logic moves")
    return measured, together


def time_design(design: Path, library: Library, corner, out_dir: Path, run_dir: Path, cells_dir=CELLS) -> dict:
    """Every setup of a design: OpenSTA with and without the ranges, and ngspice on the twins."""
    top = design_top(design)
    folder = run_dir / top
    mapped = out_dir / f"{top}.v"
    report = out_dir / f"{top}.json"
    if report.exists():
        report.unlink()
    if top in INSTANTIATED:
        mapped.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(design, mapped)
        netlist = read_mapped(mapped.read_text(), str(design))
        check_mapped(netlist, library)
    else:
        netlist = map_design(design, library, mapped, folder)
    twins = twins_of(netlist, cells_dir)
    for name, twin in twins.items():
        pins = library.cells[name]
        if sorted(pins) != sorted(twin.inputs + twin.outputs):
            raise PathError(f"{name}: library pins {sorted(pins)} against the twin's {twin.inputs + twin.outputs}")
    bare, ranges = without_ranges(library, folder / "without_ranges")

    rows, listed, together, setups = [], [], [], {}
    for setup in design_setups(design, netlist):
        where = folder / setup.name
        sta = run_sta(library, mapped, netlist, where, setup=setup)
        sta_bare = run_sta(bare, mapped, netlist, where / "without_ranges", setup=setup)
        measured, joint = simulate_paths(netlist, twins, corner, library.thresholds, where, setup.slews, setup.loads,
                                         cells_dir, setup.case, sta["max"])
        kind = held_by(netlist, setup)
        moving = None
        if setup.case:
            moving = run_sta(library, mapped, netlist, where / "held_moving",
                             setup=moving_held(setup, where / "held_moving"))["max"]
        extra = {"setup": setup.name, "held_by": kind}
        found = path_rows(top, sta, measured, twins, sta_bare["max"], joint)
        table_shares(netlist, twins, corner, library, found, sta["max"], where / "stages", cells_dir)
        for row in found:
            key = (row["input"], row["input_edge"], row["output"], row["output_edge"])
            row |= extra | {"input_slew_ns": setup.slews[row["input"]], "output_load_ff": setup.loads[row["output"]]}
            if moving is not None:
                if moving.get(key) is None:
                    raise PathError(f"{top}[{setup.name}]: OpenSTA loses {key} once the held inputs move")
                shifted = path_error_pct(moving[key].delay_ns, row["ngspice_ns"])
                row |= {"error_held_moving_pct": round(shifted, 4), "case_share_pct": round(shifted - row["error_pct"], 4)}
            rows.append(row)
        listed += [row | extra for row in listed_rows(top, sta, disable_only(sta, set(measured) | set(joint), twins))]
        together += [row | extra for row in together_rows(top, sta, joint)]
        setups[setup.name] = {"sdc": str(setup.sdc) if setup.sdc else None, "held_by": kind, "input_slew_ns": setup.slews,
                              "output_load_ff": setup.loads, "case_analysis": setup.case}
    passed, figure = judge(rows)
    worst = worst_path(rows)
    result = {"design": top, "corner": corner.name, "library": str(library.path), "setups": setups,
              "cells": netlist.cells(), "instances": len(netlist.instances),
              "bound_pct": BOUND_PCT, "worst_error_pct": worst["error_pct"], "passed": passed, "figure": figure,
              "range_lines_taken_out": ranges, "worst_error_without_ranges_pct": worst_path(
                  [{"error_pct": row["error_without_ranges_pct"]} for row in rows])["error_pct"],
              "early_worst_error_pct": worst_path(rows, "early_error_pct")["early_error_pct"],
              "early_figure": early_figure(rows), "paths": rows, "disable_only": listed, "together": together}
    report.write_text(json.dumps(result, indent=1) + "\n")
    return result


def timed_paths_gate(corner_name: str, designs_dir=DESIGNS, names: list[str] | None = None) -> dict:
    """OpenSTA against ngspice over every design whose cells the corner's merged library holds.

    The late figure gates. The early figure and the disable-only paths are reported beside it. A
    run over some designs only (names) is judged on their paths, without the count of paths.
    """
    gate = {"name": GATE_NAME, "corner": corner_name, "passed": False, "figure": "", "early_figure": "",
            "rows": [], "disable_only": [], "together": [], "problems": [], "skipped": []}
    try:
        corner = kit.corner(corner_name)
        library = read_library(library_path(corner_name))
        designs = sorted(Path(designs_dir).glob("*.v"))
        if not designs:
            raise PathError(f"no designs in {designs_dir}")
        if names:
            unknown = sorted(set(names) - {design.stem for design in designs})
            if unknown:
                raise PathError(f"no design {', '.join(unknown)} in {designs_dir}")
            designs = [design for design in designs if design.stem in names]
    except (PathError, kit.KitError) as error:
        gate["problems"].append(str(error))
        gate["figure"] = "cannot run"
        return gate

    out_dir = kit.BUILD / "paths" / corner_name
    out_dir.mkdir(parents=True, exist_ok=True)
    run_dir = kit.BUILD / "run" / "paths" / corner_name

    def timed(design: Path):
        try:
            return time_design(design, library, corner, out_dir, run_dir)
        except (PathError, CellError, LibertyError, ngspice.NgspiceError, kit.KitError) as error:
            failure = {"design": design.stem, "corner": corner_name, "passed": False, "problem": str(error)}
            (out_dir / f"{design.stem}.json").write_text(json.dumps(failure, indent=1) + "\n")
            return error

    held = []
    for design in designs:
        missing = sorted(design_cells(design) - set(library.cells))
        if missing:
            gate["skipped"].append(f"{design.stem}: the library holds no {', '.join(missing)}")
        else:
            held.append(design)
    # the designs run side by side, and their ngspice jobs share the workers of one pool
    with ThreadPoolExecutor(max_workers=max(1, len(held))) as threads:
        results = list(threads.map(timed, held))
    for design, result in zip(held, results):
        if isinstance(result, Exception):
            gate["problems"].append(f"{design.stem}: {result}")
            continue
        gate["rows"] += result["paths"]
        gate["disable_only"] += result["disable_only"]
        gate["together"] += result["together"]

    passed, figure = judge(gate["rows"])
    counts = {kind: sum(row["held_by"] == kind for row in gate["rows"]) for kind in HELD_KINDS}
    gate["figure"] = figure + "; side inputs " + ", ".join(f"{kind}: {count}" for kind, count in counts.items())
    if names:
        gate["figure"] += f"; over {', '.join(sorted(names))} only, so the count of paths is not judged"
    short = [kind for kind in HELD_KINDS[:2] if counts[kind] < MIN_HELD_PATHS]
    if short and not names:
        gate["problems"].append(f"fewer than {MIN_HELD_PATHS} gated paths with side inputs held by "
                                + " or ".join(short))
    gate["early_figure"] = early_figure(gate["rows"])
    gate["problems"] += [f"missed: {path_name(row)}, {row['error_pct']:+.2f} %"
                         for row in gate["rows"] if not row["ok"]]
    gate["passed"] = passed and not gate["problems"]
    return gate


def share_figure(rows: list) -> str:
    """The largest share of each kind over the rows, by magnitude, with its path."""
    parts = []
    for name, label in (("range_share_pct", "ranges"), ("tables_share_pct", "tables between points"),
                        ("written_share_pct", "written values"), ("case_share_pct", "held ports moving")):
        found = [row for row in rows if row.get(name) is not None]
        if found:
            worst = max(found, key=lambda row: abs(row[name]))
            parts.append(f"{label} {worst[name]:+.2f} points ({path_name(worst)})")
    return "; ".join(parts) or "none"


def _held_text(held: dict) -> str:
    return ", ".join(f"{node} held {'high' if level else 'low'}" for node, level in sorted(held.items()))


def main_paths(corners: list[str], names: list[str] | None = None) -> int:
    from .gates import corner_left_out

    failed = False
    out = {name: reason for name in corners if (reason := corner_left_out(name)) is not None}
    for corner_name, reason in out.items():
        print(f"paths {corner_name}: not run, because signoff/pending leaves the corner out of the library: {reason}")
    corners = [name for name in corners if name not in out]
    found = []
    if corners:
        with ngspice.shared_pool(), ThreadPoolExecutor(max_workers=len(corners)) as threads:
            found = list(threads.map(lambda corner_name: timed_paths_gate(corner_name, names=names), corners))
    for corner_name, gate in zip(corners, found):
        for row in gate["rows"]:
            line = (f"paths {corner_name} {path_name(row)}: late OpenSTA {row['sta_ns'] * 1e3:.2f} ps, ngspice {row['ngspice_ns'] * 1e3:.2f} ps, "
                    f"{row['error_pct']:+.2f} % ({row['error_without_ranges_pct']:+.2f} % without the capacitance ranges); "
                    f"early OpenSTA {row['sta_min_ns'] * 1e3:.2f} ps, ngspice {row['ngspice_fastest_ns'] * 1e3:.2f} ps, "
                    f"{row['early_error_pct']:+.2f} %")
            if row.get("tables_share_pct") is not None:
                line += (f"; shares of the late error: ranges {row['range_share_pct']:+.2f}, tables between points "
                         f"{row['tables_share_pct']:+.2f}, written values {row['written_share_pct']:+.2f}")
            if row.get("case_share_pct") is not None:
                line += f", held ports moving would add {row['case_share_pct']:+.2f}"
            notes = [f"max through the disable arc {row['late_disable_arc']}"] if row["late_disable_arc"] else []
            if row["early_disable_arc"]:
                notes.append(f"min through the disable arc {row['early_disable_arc']}")
            if row["held"] == row["fastest_held"] and row["held"]:
                notes.append(_held_text(row["held"]) + " until the edge")
            elif row["held"] != row["fastest_held"]:
                notes.append(f"slowest with {_held_text(row['held']) or 'nothing held'}, "
                             f"fastest with {_held_text(row['fastest_held']) or 'nothing held'}")
            print(line + (f" ({'; '.join(notes)})" if notes else ""))
        for row in gate["disable_only"]:
            print(f"paths {corner_name} listed, not gated: {path_name(row)}: OpenSTA {row['sta_ns'] * 1e3:.2f} ps late, "
                  f"{row['sta_min_ns'] * 1e3:.2f} ps early; {row['reason']}")
        for row in gate["together"]:
            print(f"paths {corner_name} listed, not gated: {path_name(row)}: late OpenSTA {row['sta_ns'] * 1e3:.2f} ps, "
                  f"ngspice {row['ngspice_ns'] * 1e3:.2f} ps, {row['error_pct']:+.2f} %; {row['reason']}")
        for note in gate["skipped"]:
            print(f"paths {corner_name} skipped {note}")
        print(f"paths {corner_name}: {'pass' if gate['passed'] else 'FAIL'}, late {gate['figure']}")
        print(f"paths {corner_name}: early, not gated yet, {gate['early_figure']}")
        print(f"paths {corner_name}: shares of the late error, not gated: {share_figure(gate['rows'])}")
        for problem in gate["problems"]:
            print(f"  {problem}")
        failed = failed or not gate["passed"]
    reports = kit.BUILD / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    summary = {corner_name: {key: gate[key] for key in ("passed", "figure", "early_figure", "problems", "skipped")}
               | {"paths": len(gate["rows"]), "shares": share_figure(gate["rows"])}
               for corner_name, gate in zip(corners, found)}
    summary |= {corner_name: {"passed": None, "left_out": reason} for corner_name, reason in out.items()}
    (reports / "paths.json").write_text(json.dumps(summary, indent=1) + "\n")
    return 1 if failed else 0
