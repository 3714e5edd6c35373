"""Timed paths: OpenSTA delays of a Yosys-mapped design against ngspice on its transistor netlist."""

import itertools
import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import conditions, kit, ngspice
from .built import library_path
from .cells import CellError, load_cell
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
INSTANTIATED = {"shared_bus": "Yosys warns on a net with two drivers, and ABC maps no three-state driver"}

GATE_NAME = "timed_paths"
BOUND_PCT = 10.0
INPUT_SLEW_NS = 0.1
OUTPUT_LOAD_FF = 5.0
EDGES = ("rise", "fall")

# the input rests this long before its first edge, and every edge gets SETTLE_NS to ripple through
LEAD_NS = 0.1
SETTLE_NS = 2.0
RAMP_STEPS = 200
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
_UNSETTLED = object()


class PathError(RuntimeError):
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
    """One input that switches while the others are held, and the edge that each output makes on its rise."""

    input: str
    side: dict
    moves: dict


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


def evaluate(netlist: Netlist, twins: dict, values: dict) -> dict:
    """Logic level of every node for the given input levels, None where a node floats."""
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
    driven: dict = {}

    pending = list(netlist.instances)
    while pending:
        waiting = []
        for instance in pending:
            twin = twins[instance.cell]
            inputs = {pin: levels.get(netlist.node(instance.pins[pin]), _UNSETTLED) for pin in twin.inputs}
            if any(value is _UNSETTLED for value in inputs.values()):
                waiting.append(instance)
                continue
            for output in twin.outputs:
                if output not in instance.pins:
                    continue
                if None in inputs.values():
                    level = None
                elif twin.three_state[output] and conditions.evaluate(twin.three_state[output], inputs):
                    level = None
                else:
                    level = conditions.evaluate(twin.function[output], inputs)
                node = netlist.node(instance.pins[output])
                driven.setdefault(node, []).append(level)
                if len(driven[node]) < len(drivers[node]):
                    continue
                known = {value for value in driven[node] if value is not None}
                if len(known) > 1:
                    raise PathError(f"{netlist.top}: the drivers of {instance.pins[output]} fight")
                levels[node] = known.pop() if known else None
        if len(waiting) == len(pending):
            names = ", ".join(instance.name for instance in waiting[:4])
            raise PathError(f"{netlist.top}: {names} never settle, a loop or an undriven net")
        pending = waiting
    return levels


def stimuli(netlist: Netlist, twins: dict) -> list[Stimulus]:
    """Every input and side state under which some output follows that input."""
    found = []
    for pin in netlist.inputs:
        sides = [name for name in netlist.inputs if name != pin]
        if 2 ** len(sides) > MAX_SIDE_STATES:
            raise PathError(f"{netlist.top}: {len(sides)} side inputs are too many to try every state")
        for bits in itertools.product((0, 1), repeat=len(sides)):
            side = dict(zip(sides, bits))
            low = evaluate(netlist, twins, side | {pin: 0})
            high = evaluate(netlist, twins, side | {pin: 1})
            moves = {}
            for output in netlist.outputs:
                before, after = low.get(netlist.node(output)), high.get(netlist.node(output))
                if before is not None and after is not None and before != after:
                    moves[output] = "rise" if after else "fall"
            if moves:
                found.append(Stimulus(pin, side, moves))
    return found


def logic_paths(found: list[Stimulus]) -> set:
    keys = set()
    for stimulus in found:
        for output, edge in stimulus.moves.items():
            keys.add((stimulus.input, "rise", output, edge))
            keys.add((stimulus.input, "fall", output, opposite(edge)))
    return keys


# ngspice deck

def _spice_name(prefix: str, name: str) -> str:
    return prefix + re.sub(r"[^A-Za-z0-9_]", "_", name)


def _seconds(value_ns: float) -> str:
    return f"{value_ns * 1e-9:.9g}"


@dataclass
class Bench:
    """An ngspice deck for one stimulus, the keys it echoes and the levels each output must settle to."""

    deck: str
    keys: list
    outputs: list
    levels: dict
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


def path_bench(netlist: Netlist, twins: dict, stimulus: Stimulus, corner, thresholds: Thresholds,
               slew_ns: float = INPUT_SLEW_NS, load_ff: float = OUTPUT_LOAD_FF, cells_dir=CELLS) -> Bench:
    vdd = corner.vdd
    nodes = spice_nodes(netlist)
    rise_ns = thresholds.ramp_ns(slew_ns, "rise")
    fall_ns = thresholds.ramp_ns(slew_ns, "fall")
    second_ns = LEAD_NS + rise_ns + SETTLE_NS
    stop_ns = second_ns + fall_ns + SETTLE_NS
    wave = [(0.0, 0.0), (LEAD_NS, 0.0), (LEAD_NS + rise_ns, vdd), (second_ns, vdd), (second_ns + fall_ns, 0.0)]
    source = nodes[stimulus.input]

    sides = []
    for position, (name, level) in enumerate(sorted(stimulus.side.items())):
        sides.append(f"vside{position} {nodes[name]} 0 {vdd if level else 0:g}")

    loads = [f"cload{position} {nodes[output]} 0 {load_ff:g}f" for position, output in enumerate(netlist.outputs)]

    measures, keys, outputs, levels = [], [], [], {}
    second, stop = _seconds(second_ns), _seconds(stop_ns)
    for position, output in enumerate(sorted(stimulus.moves)):
        edge = stimulus.moves[output]
        probe = f"v({nodes[output]})"
        keys += [f"rise{position}", f"fall{position}", f"start{position}", f"middle{position}", f"end{position}"]
        outputs.append(output)
        levels[output] = (0.0 if edge == "rise" else vdd, vdd if edge == "rise" else 0.0)
        back = opposite(edge)
        measures += [
            f"* {output}",
            f"meas tran rise{position} trig v({source}) val={thresholds.input['rise'] * vdd:.6g} rise=1 "
            f"targ {probe} val={thresholds.output[edge] * vdd:.6g} {edge}=1",
            f"meas tran fall{position} trig v({source}) val={thresholds.input['fall'] * vdd:.6g} fall=1 td={second} "
            f"targ {probe} val={thresholds.output[back] * vdd:.6g} {back}=1 td={second}",
            f"meas tran start{position} find {probe} at={_seconds(LEAD_NS)}",
            f"meas tran middle{position} find {probe} at={second}",
            f"meas tran end{position} find {probe} at={stop}",
        ]
    measures += [f'echo "result {key} $&{key}"' for key in keys]

    includes = [f'.include "{Path(cells_dir).resolve() / (name + ".spice")}"' for name in sorted(twins)]
    side_text = ", ".join(f"{name}={level}" for name, level in sorted(stimulus.side.items())) or "none"
    deck = Template(DECK.read_text()).substitute(
        design=netlist.top, input=stimulus.input, corner=corner.name, side_text=side_text,
        models=kit.models_text(corner.process), process=corner.process, temp=f"{corner.temp:g}", includes="\n".join(includes),
        vdd=f"{vdd:g}", input_node=source, input_wave=" ".join(f"{_seconds(t)} {v:g}" for t, v in wave),
        side_sources="\n".join(sides), instances="\n".join(instance_lines(netlist, twins, nodes)),
        loads="\n".join(loads), step=_seconds(min(rise_ns, fall_ns) / RAMP_STEPS), stop=stop,
        measures="\n".join(measures),
    )
    return Bench(deck, keys, outputs, levels, vdd)


def read_bench(bench: Bench, output: str) -> dict:
    """Delays in ns by output and input edge, after checking that every output settled."""
    try:
        values = parse_results(output, bench.keys)
    except MeasurementError as error:
        raise PathError(str(error)) from None
    delays = {}
    for position, name in enumerate(bench.outputs):
        low_in, high_in = bench.levels[name]
        for key, expected in ((f"start{position}", low_in), (f"middle{position}", high_in), (f"end{position}", low_in)):
            if abs(values[key] - expected) > SETTLED_FRACTION * bench.vdd:
                raise PathError(f"{name} sits at {values[key]:.4f} V, not {expected:g} V ({key}), so it never settled")
        delays[name] = {"rise": values[f"rise{position}"] * 1e9, "fall": values[f"fall{position}"] * 1e9}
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


# OpenSTA

def run_sta(library: Library, mapped: Path, netlist: Netlist, folder: Path,
            slew_ns: float = INPUT_SLEW_NS, load_ff: float = OUTPUT_LOAD_FF) -> dict:
    output = run_tool(["sta", "-no_init", "-exit", str(STA_SCRIPT)],
                      {"PINCAP_LIBERTY": library.path.resolve(), "PINCAP_NETLIST": mapped.resolve(),
                       "PINCAP_TOP": netlist.top, "PINCAP_SLEW_NS": f"{slew_ns:g}", "PINCAP_LOAD_FF": f"{load_ff:g}",
                       "PINCAP_INPUTS": " ".join(netlist.inputs), "PINCAP_OUTPUTS": " ".join(netlist.outputs)},
                      folder, "sta.log")
    found = parse_sta_report(output)
    expected = {(i, a, o, b) for i in netlist.inputs for o in netlist.outputs for a in EDGES for b in EDGES}
    if set(found) != expected:
        raise PathError(f"OpenSTA answered {len(found)} of the {len(expected)} path queries")
    return found


def _path_delay(lines: list[str], key: tuple) -> float | None:
    source, from_edge, sink, to_edge = key
    where = f"OpenSTA report for {source} {from_edge} to {sink} {to_edge}"
    text = [line for line in lines if line.strip()]
    if [line.strip() for line in text] == ["No paths found."]:
        return None
    if not any(line.strip() == f"Startpoint: {source} (input port)" for line in text):
        raise PathError(f"{where}: no startpoint {source}")
    if not any(line.strip() == f"Endpoint: {sink} (output port)" for line in text):
        raise PathError(f"{where}: no endpoint {sink}")
    points = {}
    arrivals = []
    for line in text:
        match = _POINT.match(line)
        if match:
            time = float(match.group(1).split()[-1])
            points.setdefault(match.group(3), []).append((match.group(2), time))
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
    return end[0][1] - start[0][1]


def parse_sta_report(text: str) -> dict:
    """Path delay in ns by (input, input edge, output, output edge), None where OpenSTA finds no path."""
    lines = text.splitlines()
    complaints = [line.strip() for line in lines if _COMPLAINT.match(line)]
    if complaints:
        raise PathError("OpenSTA complained: " + "; ".join(complaints[:4]))
    try:
        units = lines.index("pincap_units")
        end = lines.index("pincap_end")
    except ValueError:
        raise PathError("the OpenSTA report lacks its units or its end marker") from None
    unit_lines = {line.strip() for line in lines[units + 1:units + 9]}
    if not {"time 1ns", "capacitance 1fF"} <= unit_lines:
        raise PathError(f"OpenSTA reports in units {sorted(unit_lines)}, not ns and fF")

    sections = {}
    key = None
    for line in lines[units + 1:end]:
        if line.startswith(_MARK + " "):
            words = line.split()
            if len(words) != 5 or words[2] not in EDGES or words[4] not in EDGES:
                raise PathError(f"cannot read the marker {line!r}")
            key = tuple(words[1:])
            if key in sections:
                raise PathError(f"the report answers {key} twice")
            sections[key] = []
        elif key is not None:
            sections[key].append(line)
    return {key: _path_delay(body, key) for key, body in sections.items()}


# the gate

def path_error_pct(sta_ns, ngspice_ns) -> float:
    for value in (sta_ns, ngspice_ns):
        if value is None or not math.isfinite(value):
            raise PathError(f"not a delay: {value!r}")
    if ngspice_ns <= 0:
        raise PathError(f"ngspice delay {ngspice_ns} ns is not positive")
    return 100 * (sta_ns - ngspice_ns) / ngspice_ns


def worst_path(rows: list) -> dict | None:
    """The path with the largest error by magnitude, whatever its sign."""
    return max(rows, key=lambda row: abs(row["error_pct"])) if rows else None


def judge(rows: list, bound_pct: float = BOUND_PCT) -> tuple[bool, str]:
    worst = worst_path(rows)
    if worst is None:
        return False, "no timed paths"
    figure = (f"worst {worst['error_pct']:+.2f} % ({worst['design']} {worst['input']} {worst['input_edge']} to "
              f"{worst['output']} {worst['output_edge']}) of {len(rows)} paths, bound {bound_pct:g} %")
    return abs(worst["error_pct"]) <= bound_pct, figure


def path_rows(design: str, sta: dict, measured: dict, without_ranges: dict | None = None) -> list[dict]:
    """One row a path that both OpenSTA and the logic of the netlist find.

    With without_ranges, the OpenSTA delays on the library stripped of its capacitance ranges, each
    row also gives that error and the share of the error that the ranges make.
    """
    timed = {key for key, value in sta.items() if value is not None}
    if timed != set(measured):
        raise PathError(f"{design}: OpenSTA times {sorted(timed - set(measured))} that no input state moves, "
                        f"and misses {sorted(set(measured) - timed)}")
    if without_ranges is not None and {key for key, value in without_ranges.items() if value is not None} != timed:
        raise PathError(f"{design}: OpenSTA times other paths once the capacitance ranges are taken out")
    rows = []
    for key in sorted(timed):
        source, from_edge, sink, to_edge = key
        ngspice_ns, side = measured[key]
        error = path_error_pct(sta[key], ngspice_ns)
        row = {"design": design, "input": source, "input_edge": from_edge, "output": sink,
               "output_edge": to_edge, "side": side, "sta_ns": round(sta[key], 6),
               "ngspice_ns": round(ngspice_ns, 6), "error_pct": round(error, 4), "ok": abs(error) <= BOUND_PCT}
        if without_ranges is not None:
            bare = path_error_pct(without_ranges[key], ngspice_ns)
            row |= {"sta_without_ranges_ns": round(without_ranges[key], 6), "error_without_ranges_pct": round(bare, 4),
                    "range_share_pct": round(error - bare, 4)}
        rows.append(row)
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


def simulate_paths(netlist: Netlist, twins: dict, corner, thresholds: Thresholds, folder: Path,
                   slew_ns: float = INPUT_SLEW_NS, load_ff: float = OUTPUT_LOAD_FF, cells_dir=CELLS) -> dict:
    """ngspice delay in ns and its side state by path, the slowest over the side states that sensitize it."""
    found = stimuli(netlist, twins)
    if not found:
        raise PathError(f"{netlist.top}: no input moves an output")
    benches = [path_bench(netlist, twins, s, corner, thresholds, slew_ns, load_ff, cells_dir) for s in found]
    jobs = [(bench.deck, folder / f"stimulus{position}") for position, bench in enumerate(benches)]
    outputs = ngspice.run_all(_simulate, jobs, label="paths")
    measured = {}
    for stimulus, bench, output in zip(found, benches, outputs):
        delays = read_bench(bench, output)
        for sink, edge in stimulus.moves.items():
            for from_edge, to_edge in (("rise", edge), ("fall", opposite(edge))):
                key = (stimulus.input, from_edge, sink, to_edge)
                value = delays[sink][from_edge]
                if key not in measured or value > measured[key][0]:
                    measured[key] = (value, dict(stimulus.side))
    if set(measured) != logic_paths(found):
        raise PathError(f"{netlist.top}: measured paths differ from the paths that the logic moves")
    return measured


def time_design(design: Path, library: Library, corner, out_dir: Path, run_dir: Path,
                slew_ns: float = INPUT_SLEW_NS, load_ff: float = OUTPUT_LOAD_FF, cells_dir=CELLS) -> dict:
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
    sta = run_sta(library, mapped, netlist, folder, slew_ns, load_ff)
    bare, ranges = without_ranges(library, folder / "without_ranges")
    sta_bare = run_sta(bare, mapped, netlist, folder / "without_ranges", slew_ns, load_ff)
    measured = simulate_paths(netlist, twins, corner, library.thresholds, folder, slew_ns, load_ff, cells_dir)
    rows = path_rows(top, sta, measured, sta_bare)
    passed, figure = judge(rows)
    worst = worst_path(rows)
    result = {"design": top, "corner": corner.name, "library": str(library.path), "input_slew_ns": slew_ns,
              "output_load_ff": load_ff, "cells": netlist.cells(), "instances": len(netlist.instances),
              "bound_pct": BOUND_PCT, "worst_error_pct": worst["error_pct"], "passed": passed, "figure": figure,
              "range_lines_taken_out": ranges, "worst_error_without_ranges_pct": worst_path(
                  [{"error_pct": row["error_without_ranges_pct"]} for row in rows])["error_pct"],
              "paths": rows}
    report.write_text(json.dumps(result, indent=1) + "\n")
    return result


def timed_paths_gate(corner_name: str, designs_dir=DESIGNS) -> dict:
    """OpenSTA against ngspice over every design whose cells the corner's merged library holds."""
    gate = {"name": GATE_NAME, "corner": corner_name, "passed": False, "figure": "", "rows": [],
            "problems": [], "skipped": []}
    try:
        corner = kit.corner(corner_name)
        library = read_library(library_path(corner_name))
        designs = sorted(Path(designs_dir).glob("*.v"))
        if not designs:
            raise PathError(f"no designs in {designs_dir}")
    except (PathError, kit.KitError) as error:
        gate["problems"].append(str(error))
        gate["figure"] = "cannot run"
        return gate

    out_dir = kit.BUILD / "paths" / corner_name
    out_dir.mkdir(parents=True, exist_ok=True)
    run_dir = kit.BUILD / "run" / "paths" / corner_name
    for design in designs:
        missing = sorted(design_cells(design) - set(library.cells))
        if missing:
            gate["skipped"].append(f"{design.stem}: the library holds no {', '.join(missing)}")
            continue
        try:
            result = time_design(design, library, corner, out_dir, run_dir)
        except (PathError, CellError, ngspice.NgspiceError, kit.KitError) as error:
            gate["problems"].append(f"{design.stem}: {error}")
            failure = {"design": design.stem, "corner": corner_name, "passed": False, "problem": str(error)}
            (out_dir / f"{design.stem}.json").write_text(json.dumps(failure, indent=1) + "\n")
            continue
        gate["rows"] += result["paths"]

    passed, figure = judge(gate["rows"])
    gate["figure"] = figure
    gate["problems"] += [f"missed: {row['design']} {row['input']} {row['input_edge']} to {row['output']} "
                         f"{row['output_edge']}, {row['error_pct']:+.2f} %" for row in gate["rows"] if not row["ok"]]
    gate["passed"] = passed and not gate["problems"]
    return gate


def main_paths(corners: list[str]) -> int:
    failed = False
    for corner_name in corners:
        gate = timed_paths_gate(corner_name)
        for row in gate["rows"]:
            print(f"paths {corner_name} {row['design']} {row['input']} {row['input_edge']} -> {row['output']} "
                  f"{row['output_edge']}: OpenSTA {row['sta_ns'] * 1e3:.2f} ps, ngspice {row['ngspice_ns'] * 1e3:.2f} ps, "
                  f"{row['error_pct']:+.2f} % ({row['error_without_ranges_pct']:+.2f} % without the capacitance ranges)")
        for note in gate["skipped"]:
            print(f"paths {corner_name} skipped {note}")
        print(f"paths {corner_name}: {'pass' if gate['passed'] else 'FAIL'}, {gate['figure']}")
        for problem in gate["problems"]:
            print(f"  {problem}")
        failed = failed or not gate["passed"]
    return 1 if failed else 0
