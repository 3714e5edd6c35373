"""Reference pin capacitance from our own ngspice runs of each twin."""

import json
import math
import re
import resource
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import conditions, kit, ngspice
from .built import caps_path, netlist_path, reference_path

DECK = kit.ROOT / "decks" / "pin_charge.sp"

POWER = ("VPWR", "VPB")
GROUND = ("VGND", "VNB")
EDGES = ("rise", "fall")

HELD_POINTS = 16
LEVELS = (0.1, 0.3, 0.5, 0.7, 0.9)
FREQUENCY = 1e6
DC_STEP = 1e-3

# The time step is held to the ramp over this. Over the index border of the six twins at tt, 200
# stays within 0.13 percent of the charge at 1000, while 100 moved clkinv_4 by 0.32 percent.
RAMP_STEPS = 200
# The ramp starts this many steps after the op. A fixed 20 ps took 240 flat steps at the fastest
# slew, for a charge no closer to the one at 1000 steps.
DELAY_STEPS = 10
# stop just past the 80 percent crossing and short of the ramp's end: a pulse corner that falls
# exactly on the stop time can end the run with "timestep too small"
STOP_SHARE = 0.82

# elements that can be flattened into the held copy; a voltage source would fight the forcing sources
_NODE_COUNT = {"r": 2, "c": 2, "l": 2, "d": 2, "i": 2, "m": 4, "e": 4, "g": 4}
_RESULT = re.compile(r"^result (\S+) ?(.*)$")


class MeasurementError(RuntimeError):
    pass


# netlist

@dataclass
class Netlist:
    name: str
    ports: list[str]
    elements: list[tuple[str, list[str], list[str]]]
    text: str

    def nets(self) -> list[str]:
        names = list(self.ports)
        for _, nodes, _ in self.elements:
            names += [net for net in nodes if net not in names]
        return names


def _logical_lines(text: str) -> list[str]:
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _element(line: str) -> tuple[str, list[str], list[str]]:
    tokens = line.split()
    letter = tokens[0][0].lower()
    if letter == "x":
        positional = [t for t in tokens if "=" not in t]
        if len(positional) < 3 or tokens[: len(positional)] != positional:
            raise MeasurementError(f"cannot read subckt instance {line!r}")
        return tokens[0], positional[1:-1], tokens[len(positional) - 1:]
    count = _NODE_COUNT.get(letter)
    if count is None or len(tokens) < count + 2:
        raise MeasurementError(f"cannot read or flatten element {line!r}")
    return tokens[0], tokens[1: count + 1], tokens[count + 1:]


def read_subckt(text: str) -> Netlist:
    """The one subckt of a cell netlist, with its elements split into name, nodes and the rest."""
    found = []
    current = None
    for line in _logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            tokens = line.split()
            if current is not None or len(tokens) < 3:
                raise MeasurementError(f"bad .subckt line {line!r}")
            current = (tokens[1], tokens[2:], [])
        elif word == ".ends":
            if current is None:
                raise MeasurementError(".ends outside a subckt")
            found.append(current)
            current = None
        elif word == ".end":
            continue
        elif current is None:
            raise MeasurementError(f"line outside the subckt: {line!r}")
        else:
            current[2].append(_element(line))
    if current is not None:
        raise MeasurementError(f"subckt {current[0]} has no .ends")
    if len(found) != 1:
        raise MeasurementError(f"a cell netlist must hold exactly one subckt, found {len(found)}")
    name, ports, elements = found[0]
    if not elements:
        raise MeasurementError(f"subckt {name} is empty")
    return Netlist(name, ports, elements, text)


# conditions

@dataclass(frozen=True)
class Condition:
    vdd: float
    slew_ns: float
    load_ff: float
    held: bool = False


def side_key(pin: str, edge: str, side: dict) -> tuple:
    return pin, edge, tuple(sorted(side.items()))


@dataclass
class Plan:
    """Transient conditions run in every pin state, and those that only one state adds."""
    transient: list[Condition]
    small_signal: list[Condition]
    thresholds: list[float]
    three_state: list[Condition] = field(default_factory=list)
    own: dict = field(default_factory=dict)

    def conditions(self, pin: str, edge: str, side: dict) -> list[Condition]:
        return self.transient + self.own.get(side_key(pin, edge, side), [])


def _axes(index) -> tuple[list[float], list[float]]:
    try:
        slews, loads = [float(x) for x in index["slew_ns"]], [float(x) for x in index["load_ff"]]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"an index needs slew_ns and load_ff lists: {error}") from None
    if not slews or not loads or min(slews) <= 0 or min(loads) <= 0:
        raise MeasurementError(f"bad index {slews} ns by {loads} fF")
    return slews, loads


def _on(value: float, axis: list[float]) -> bool:
    return any(math.isclose(value, x, rel_tol=1e-9) for x in axis)


def border(index) -> list[tuple[float, float]]:
    """Every slew and load of the index with the slew or the load at an end of its axis."""
    slews, loads = _axes(index)
    return [(slew, load) for slew in slews for load in loads
            if slew in (slews[0], slews[-1]) or load in (loads[0], loads[-1])]


def plan(index, base=None, vdd: float = 1.8, extremes=()) -> Plan:
    """The index border, the nominal and unseen points of the base index, and the model's own range ends.

    An inner point of the index is run only as the nominal point or as one of the model's own
    extremes, which name their state. At tt every pin, edge and side state of the six twins had its
    least and greatest transient on the border.
    """
    slews, loads = _axes(index)
    base_slews, base_loads = _axes(base if base is not None else index)
    if min(len(base_slews), len(base_loads)) < 6:
        raise MeasurementError("the base index needs at least 6 slews and 6 loads for its unseen points")

    nominal = Condition(vdd, *conditions.nominal(base_slews, base_loads), held=True)
    transient = []
    for slew, load in border(index):
        on_nominal = math.isclose(slew, nominal.slew_ns, rel_tol=1e-9) and math.isclose(
            load, nominal.load_ff, rel_tol=1e-9)
        transient.append(nominal if on_nominal else Condition(vdd, slew, load))
    if nominal not in transient:
        transient.append(nominal)

    own = {}
    for extreme in extremes:
        slew, load = extreme["slew_ns"], extreme["load_ff"]
        if not (_on(slew, slews) and _on(load, loads)):
            raise MeasurementError(f"the model's extreme of {extreme['pin']} {extreme['edge']} at {slew} ns, "
                                   f"{load} fF is not on the index")
        known = transient + own.get(side_key(extreme["pin"], extreme["edge"], extreme["side"]), [])
        if any(math.isclose(slew, c.slew_ns, rel_tol=1e-9) and math.isclose(load, c.load_ff, rel_tol=1e-9)
               for c in known):
            continue
        own.setdefault(side_key(extreme["pin"], extreme["edge"], extreme["side"]), []).append(Condition(vdd, slew, load))

    unseen = [Condition(point["vdd"], point["slew_ns"], point["load_ff"], held=True)
              for point in conditions.unseen(base_slews, base_loads)]
    return Plan(
        transient=transient + unseen,
        small_signal=[nominal] + unseen,
        thresholds=[vdd],
        three_state=[nominal] + [Condition(vdd, slew, nominal.load_ff) for slew in base_slews if slew != nominal.slew_ns],
        own=own,
    )


def model_extremes(caps: dict, index, pins) -> list[dict]:
    """The conditions at which the model puts each pin and edge's least and greatest value.

    The written-values gate holds both range ends to the transient at exactly that condition, so a
    model made on another index than this one fails here instead of at the gate.
    """
    slews, loads = _axes(index)
    try:
        theirs = _axes(caps["index"])
    except KeyError:
        raise MeasurementError(f"the model of {caps.get('cell')} names no index") from None
    if len(theirs[0]) != len(slews) or len(theirs[1]) != len(loads) or not all(
            math.isclose(a, b, rel_tol=1e-9) for a, b in zip(theirs[0] + theirs[1], slews + loads)):
        raise MeasurementError(f"the model of {caps.get('cell')} was made on another index than the "
                               "timing step's; run caps again")
    found = []
    for pin in pins:
        for edge in EDGES:
            for which in ("min_at", "max_at"):
                try:
                    at = caps["pins"][pin][edge][which]
                    found.append({"pin": pin, "edge": edge, "side": dict(at["side"]),
                                  "slew_ns": float(at["slew_ns"]), "load_ff": float(at["load_ff"])})
                except (KeyError, TypeError, ValueError):
                    raise MeasurementError(f"the model of {caps.get('cell')} has no {which} for {pin} {edge}") from None
    return found


# deck

def _held_name(net: str) -> str:
    return "h_" + re.sub(r"[^a-z0-9_]", "_", net.lower())


class Bench:
    """Names of the cell's nets and sources in the deck, for the test copy, the driver-off copy and the held copy."""

    def __init__(self, cell, netlist: Netlist):
        if netlist.ports != list(cell.ports):
            raise MeasurementError(f"{cell.name}: netlist ports {netlist.ports} against the cell's {cell.ports}")
        known = set(cell.inputs) | set(cell.outputs) | set(POWER) | set(GROUND)
        stray = [port for port in netlist.ports if port not in known]
        if stray:
            raise MeasurementError(f"{cell.name}: ports {stray} are neither inputs, outputs nor rails")
        self.cell = cell
        self.netlist = netlist
        self.nets = netlist.nets()
        self.held = {net: _held_name(net) for net in self.nets}
        if len(set(self.held.values())) != len(self.nets):
            raise MeasurementError(f"{cell.name}: two nets share one held name")

    def node(self, copy: str, net: str) -> str:
        if net in self.netlist.ports:
            return f"{copy}_{net.lower()}"
        return f"x{copy}.{net.lower()}"

    def source(self, copy: str, net: str) -> str:
        return f"v{copy}_{net.lower()}"

    def copy_lines(self, copy: str, vdd: float, driven: tuple[str, ...] = ()) -> list[str]:
        lines = []
        for port in self.netlist.ports:
            node, source = self.node(copy, port), self.source(copy, port)
            if port in POWER:
                lines.append(f"{source} {node} 0 dc {_number(vdd)}")
            elif port in GROUND:
                lines.append(f"{source} {node} 0 dc 0")
            elif port in self.cell.inputs or port in driven:
                lines.append(f"{source} {node} 0 dc 0 ac 0 pulse(0 0 0 1p 1p 1 2)")
            else:
                lines.append(f"c{copy}_{port.lower()} {node} 0 1f")
                if self.cell.three_state.get(port):
                    lines += self.hold_lines(copy, port)
        nodes = " ".join(self.node(copy, port) for port in self.netlist.ports)
        lines.append(f"x{copy} {nodes} {self.netlist.name}")
        return lines

    def hold(self, copy: str, port: str) -> tuple[str, str]:
        """The level source and the switch's gate source that hold a floating output until an edge."""
        return f"v{copy}_{port.lower()}_level", f"v{copy}_{port.lower()}_hold"

    def hold_lines(self, copy: str, port: str) -> list[str]:
        # The switch is open unless a run closes it, and open it leaks 1e-15 S, well under the
        # devices' own leakage, so a floating output still settles where its devices put it.
        node, (level, gate) = self.node(copy, port), self.hold(copy, port)
        return [f"s{copy}_{port.lower()} {node} {level[1:]} {gate[1:]} 0 hold_switch",
                f"{level} {level[1:]} 0 dc 0",
                f"{gate} {gate[1:]} 0 dc 0 pulse(0 0 0 1p 1p 1 2)",
                ".model hold_switch sw vt=0.5 vh=0.2 ron=1 roff=1e15"]

    def held_lines(self) -> list[str]:
        lines = [f"v{self.held[net]} {self.held[net]} 0 dc 0 ac 0" for net in self.nets]
        for name, nodes, rest in self.netlist.elements:
            mapped = " ".join(self.held[net] for net in nodes)
            lines.append(f"{name[0]}h_{name[1:]} {mapped} {' '.join(rest)}")
        return lines

    def deck(self, corner, control: list[str], copies: tuple[str, ...]) -> str:
        """One session's deck with the copies it needs: d (test), o (driver off) and h (held)."""
        circuit = []
        if "d" in copies:
            circuit += ["* cell under test"] + self.copy_lines("d", corner.vdd)
        if "o" in copies:
            circuit += ["* driver-off copy, its outputs driven"] + self.copy_lines("o", corner.vdd, tuple(self.cell.outputs))
        if "h" in copies:
            circuit += ["* held copy"] + self.held_lines()
        return Template(DECK.read_text()).substitute(
            cell=self.netlist.name, corner=corner.name, process=corner.process, temp=f"{corner.temp:g}",
            models=kit.models_text(corner.process),
            netlist=self.netlist.text.strip(), circuit="\n".join(circuit), control="\n".join(control),
        )


def _number(value: float) -> str:
    return f"{value:.9g}"


def _pulse(low: float, high: float, delay: float, ramp: float) -> str:
    return f"[ {_number(low)} {_number(high)} {_number(delay)} {_number(ramp)} {_number(ramp)} 1 2 ]"


@dataclass
class Ramp:
    edge: str
    vdd: float
    slew_ns: float

    @property
    def ramp(self) -> float:
        return conditions.ramp_time(self.slew_ns) * 1e-9

    @property
    def step(self) -> float:
        return self.ramp / RAMP_STEPS

    @property
    def delay(self) -> float:
        return DELAY_STEPS * self.step

    @property
    def levels(self) -> tuple[float, float]:
        return (0.0, self.vdd) if self.edge == "rise" else (self.vdd, 0.0)

    @property
    def window(self) -> tuple[float, float]:
        """An input pin's capacitance window, from the ramp's start to its 50 percent crossing."""
        return self.to_threshold

    @property
    def swing(self) -> float:
        return self.half_swing

    @property
    def slew_window(self) -> tuple[float, float]:
        return self.delay + 0.2 * self.ramp, self.delay + 0.8 * self.ramp

    @property
    def slew_swing(self) -> float:
        return (1 if self.edge == "rise" else -1) * (1 - 2 * 0.2) * self.vdd

    @property
    def to_threshold(self) -> tuple[float, float]:
        """From the ramp's start to its 50 percent crossing."""
        return self.delay, self.delay + 0.5 * self.ramp

    @property
    def half_swing(self) -> float:
        return (1 if self.edge == "rise" else -1) * 0.5 * self.vdd

    def held_times(self, window=None) -> list[float]:
        start, stop = window or self.window
        return [start + (k + 0.5) / HELD_POINTS * (stop - start) for k in range(HELD_POINTS)]

    def tran(self) -> str:
        step = _number(self.step)
        return f"tran {step} {_number(self.delay + STOP_SHARE * self.ramp)} 0 {step}"


class Script:
    """The control block of one session over some copies of the cell, and the keys of the results it echoes."""

    def __init__(self, bench: Bench, copies: tuple[str, ...] = ("d",)):
        self.bench = bench
        self.copies = copies
        self.lines = []
        self.runs = 0
        self.keys = []
        self.serial = 0

    def key(self, prefix: str) -> str:
        self.serial += 1
        return f"{prefix}{self.serial}"

    def analysis(self, line: str) -> None:
        self.lines.append(line)
        self.runs += 1

    def echo(self, key: str, vector: str) -> None:
        self.lines.append(f'echo "result {key} $&{vector}"')
        self.keys.append(key)

    def drive(self, copy: str, vdd: float, levels: dict, ac: str | None = None, release: float = 0.0) -> None:
        """Rails, fixed inputs (flat pulses as well, for the next tran) and the one AC source of a copy.

        A three-state output of copy d that levels names is held there until release, and left free otherwise.
        """
        bench = self.bench
        if copy == "d":
            for output in [name for name, enable in bench.cell.three_state.items() if enable]:
                level, gate = bench.hold(copy, output)
                on = 1.0 if output in levels else 0.0
                self.lines.append(f"alter {level} dc = {_number(levels.get(output, 0) * vdd)}")
                self.lines.append(f"alter {gate} dc = {_number(on)}")
                self.lines.append(f"alter @{gate}[pulse] = {_pulse(on, 0.0, release, 1e-12) if on else _pulse(0, 0, 0, 1e-12)}")
        for port in bench.netlist.ports:
            source = bench.source(copy, port)
            if port in POWER:
                self.lines.append(f"alter {source} dc = {_number(vdd)}")
            elif port in levels and (port in bench.cell.inputs or copy == "o"):
                level = levels[port] * vdd
                self.lines.append(f"alter {source} dc = {_number(level)}")
                self.lines.append(f"alter @{source}[pulse] = {_pulse(level, level, 0, 1e-12)}")
        for port in list(bench.cell.inputs) + (list(bench.cell.outputs) if copy == "o" else []):
            self.lines.append(f"alter @{bench.source(copy, port)}[acmag] = {1 if port == ac else 0}")

    def ramp(self, copy: str, port: str, ramp: Ramp) -> None:
        source = self.bench.source(copy, port)
        low, high = ramp.levels
        self.lines.append(f"alter {source} dc = {_number(low)}")
        self.lines.append(f"alter @{source}[pulse] = {_pulse(low, high, ramp.delay, ramp.ramp)}")

    def loads(self, load_ff: float) -> None:
        for output in self.bench.cell.outputs:
            self.lines.append(f"alter cd_{output.lower()} = {_number(load_ff * 1e-15)}")

    def charge(self, key: str, copy: str, port: str, ramp: Ramp, name: str = "q", window=None) -> None:
        start, stop = window or ramp.window
        source = self.bench.source(copy, port)
        self.lines.append(f"meas tran {name} integ i({source}) from={_number(start)} to={_number(stop)}")
        self.echo(f"{key}.{name}", name)

    def node_voltages(self, key: str, copy: str, ramp: Ramp, window=None) -> None:
        """Every net's voltage at the held points of the transient just run."""
        bench = self.bench
        for k, moment in enumerate(ramp.held_times(window)):
            for j, net in enumerate(bench.nets):
                name = f"p{k}n{j}"
                self.lines.append(f"meas tran {name} find v({bench.node(copy, net)}) at={_number(moment)}")
                self.echo(f"{key}.h{k}.n{j}", name)

    def held(self, key: str, port: str, points: list[list[float]]) -> None:
        """Force the held copy to each point's net voltages and take its AC current at port."""
        bench = self.bench
        for net in bench.nets:
            self.lines.append(f"alter @v{bench.held[net]}[acmag] = {1 if net == port else 0}")
        for k, volts in enumerate(points):
            for net, value in zip(bench.nets, volts, strict=True):
                self.lines.append(f"alter v{bench.held[net]} dc = {_number(value)}")
            self.analysis(f"ac lin 1 {_number(FREQUENCY)} {_number(FREQUENCY)}")
            self.lines.append(f"let y = imag(i(v{bench.held[port]}))")
            self.echo(f"{key}.h{k}.y", "y")
            self.lines.append("destroy all")

    def transient(self, state: conditions.PinState, edge: str, condition: Condition, side: dict | None = None) -> dict:
        key = self.key("t")
        side = state.side if side is None else side
        ramp = Ramp(edge, condition.vdd, condition.slew_ns)
        self.drive("d", condition.vdd, side, ac=state.pin, release=ramp.delay)
        self.ramp("d", state.pin, ramp)
        self.loads(condition.load_ff)
        self.analysis(ramp.tran())
        self.charge(key, "d", state.pin, ramp)
        # the same run's charge between the slew thresholds, the specification's reference window
        self.charge(key, "d", state.pin, ramp, "q_slew", ramp.slew_window)
        if condition.held:
            self.node_voltages(key, "d", ramp)
        self.lines.append("destroy all")
        return {"kind": "transient", "key": key, "held": condition.held, "swing": ramp.swing,
                "slew_swing": ramp.slew_swing, "port": state.pin,
                "entry": {"pin": state.pin, "edge": edge, "side": side, "vdd": condition.vdd,
                          "slew_ns": condition.slew_ns, "load_ff": condition.load_ff}}

    def small_signal(self, state: conditions.PinState, condition: Condition, fraction: float) -> dict:
        key = self.key("s")
        level = fraction * condition.vdd
        self.drive("d", condition.vdd, state.side, ac=state.pin)
        self.lines.append(f"alter {self.bench.source('d', state.pin)} dc = {_number(level)}")
        self.loads(condition.load_ff)
        self.analysis("op")
        for j, net in enumerate(self.bench.nets):
            self.lines.append(f"let n{j} = v({self.bench.node('d', net)})")
            self.echo(f"{key}.n{j}", f"n{j}")
        self.lines.append("destroy all")
        self.analysis(f"ac lin 1 {_number(FREQUENCY)} {_number(FREQUENCY)}")
        self.lines.append(f"let y = imag(i({self.bench.source('d', state.pin)}))")
        self.echo(f"{key}.y", "y")
        self.lines.append("destroy all")
        return {"kind": "small_signal", "key": key,
                "entry": {"pin": state.pin, "side": state.side, "vdd": condition.vdd,
                          "load_ff": condition.load_ff, "vin": level}}

    def threshold(self, state: conditions.PinState, vdd: float) -> dict:
        """Where the output of an inverting pin state meets its input."""
        if state.sense != "negative_unate":
            raise MeasurementError(f"{state.pin} {state.side} is {state.sense}, and only inverting states have a threshold")
        key = self.key("d")
        bench = self.bench
        pin, output = bench.node("d", state.pin), bench.node("d", state.output)
        self.drive("d", vdd, state.side)
        self.analysis(f"dc {bench.source('d', state.pin)} 0 {_number(vdd)} {_number(DC_STEP)}")
        self.lines.append(f"meas dc vm when v({output})=v({pin})")
        self.echo(f"{key}.vm", "vm")
        self.lines.append("destroy all")
        return {"kind": "dc_threshold", "key": key,
                "entry": {"pin": state.pin, "side": state.side, "vdd": vdd, "output": state.output}}

    def driver_off(self, output: str, values: dict, edge: str, condition: Condition) -> dict:
        key = self.key("z")
        ramp = Ramp(edge, condition.vdd, condition.slew_ns)
        self.drive("o", condition.vdd, values, ac=output)
        self.ramp("o", output, ramp)
        self.analysis(ramp.tran())
        self.charge(key, "o", output, ramp, window=ramp.slew_window)
        self.charge(key, "o", output, ramp, "q_threshold", ramp.to_threshold)
        if condition.held:
            self.node_voltages(key, "o", ramp, ramp.slew_window)
        self.lines.append("destroy all")
        return {"kind": "three_state", "key": key, "held": condition.held, "swing": ramp.slew_swing,
                "half_swing": ramp.half_swing, "port": output,
                "entry": {"pin": output, "edge": edge, "side": values, "vdd": condition.vdd,
                          "slew_ns": condition.slew_ns}}


# results

def parse_results(output: str, keys: list[str]) -> dict[str, float]:
    """The echoed results of a session by key. A failed meas, a garbled value or a missing key raises."""
    failed = [line.strip() for line in output.splitlines() if re.search(r"\bmeas\b.*\bfailed\b", line, re.I)]
    if failed:
        raise MeasurementError("measurement failed: " + "; ".join(failed[:4]))
    values = {}
    for line in output.splitlines():
        match = _RESULT.match(line.strip())
        if not match:
            continue
        key, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"cannot read {key}: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{key} is not finite: {line.strip()!r}")
        if key in values:
            raise MeasurementError(f"{key} echoed twice")
        values[key] = value
    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasurementError(f"{len(missing)} results missing, first {missing[0]}")
    return values


def _ff(value: float) -> float:
    return round(value * 1e15, 5)


def _assemble(record: dict, values: dict, bench: Bench) -> dict:
    key, kind, entry = record["key"], record["kind"], dict(record["entry"])
    omega = 2 * math.pi * FREQUENCY
    if kind == "small_signal":
        entry["ac_ff"] = _ff(-values[f"{key}.y"] / omega)
        entry["nodes"] = {net: round(values[f"{key}.n{j}"], 6) for j, net in enumerate(bench.nets)}
        return entry
    if kind == "dc_threshold":
        entry["vm"] = round(values[f"{key}.vm"], 6)
        return entry

    total = -values[f"{key}.q"] / record["swing"]
    entry["total_ff"] = _ff(total)
    if kind == "three_state":
        entry["delay_ff"] = _ff(-values[f"{key}.q_threshold"] / record["half_swing"])
    if kind == "transient":
        entry["slew_ff"] = _ff(-values[f"{key}.q_slew"] / record["slew_swing"])
    if not record["held"]:
        return entry | {"held_ac_ff": None, "miller_ff": None, "held": []}
    port = bench.nets.index(record["port"])
    held = [(values[f"{key}.h{k}.n{port}"], -values[f"{key}.h{k}.y"] / omega) for k in range(HELD_POINTS)]
    average = sum(c for _, c in held) / HELD_POINTS
    entry["held_ac_ff"] = _ff(average)
    if kind == "transient":
        entry["miller_ff"] = _ff(total - average)
    entry["held"] = [[round(v, 6), _ff(c)] for v, c in held]
    return entry


def _session(bench: Bench, corner, script: Script, folder: Path, values: dict) -> None:
    output = ngspice.run(bench.deck(corner, script.lines, script.copies), folder)
    found = parse_results(output, script.keys)
    twice = sorted(set(found) & set(values))
    if twice:
        raise MeasurementError(f"{len(twice)} results echoed by two sessions, first {twice[0]}")
    values |= found


def measure(cell, netlist_text: str, corner, test_plan: Plan, folder: Path) -> dict:
    """Every pin state, edge and condition of the plan, in up to three ngspice sessions.

    The cell's own runs, the driver-off ramps and the held AC each get a session with only the copy
    of the cell that they drive, because every device of every copy is evaluated at each time step.
    The held AC runs last, at the net voltages that the first two sessions echo.
    """
    bench = Bench(cell, read_subckt(netlist_text))
    states = conditions.pin_states(cell)
    own = set(test_plan.own)
    cell_script = Script(bench, ("d",))
    records = []
    for state in states:
        for edge in EDGES:
            for side in conditions.state_sides(cell, state, edge):
                own.discard(side_key(state.pin, edge, side))
                records += [cell_script.transient(state, edge, condition, side)
                            for condition in test_plan.conditions(state.pin, edge, side)]
    if own:
        raise MeasurementError(f"{cell.name}: the plan names states that no pin has: {sorted(own)}")
    for state in states:
        for condition in test_plan.small_signal:
            records += [cell_script.small_signal(state, condition, fraction) for fraction in LEVELS]
    for state in states:
        if state.sense == "negative_unate":
            records += [cell_script.threshold(state, vdd) for vdd in test_plan.thresholds]
    scripts = [("cell", cell_script)]

    off_script = Script(bench, ("o",))
    for output, values in conditions.driver_off_states(cell):
        for edge in EDGES:
            records += [off_script.driver_off(output, values, edge, condition) for condition in test_plan.three_state]
    if off_script.lines:
        scripts.append(("driver_off", off_script))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.perf_counter()
    values = {}
    for name, script in scripts:
        _session(bench, corner, script, folder / name, values)
    held_script = Script(bench, ("h",))
    for record in records:
        if record.get("held"):
            points = [[values[f"{record['key']}.h{k}.n{j}"] for j in range(len(bench.nets))] for k in range(HELD_POINTS)]
            held_script.held(record["key"], record["port"], points)
    if held_script.lines:
        scripts.append(("held", held_script))
        _session(bench, corner, held_script, folder / "held", values)
    wall = time.perf_counter() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    result = {"cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
              "transient": [], "small_signal": [], "dc_threshold": [], "three_state": []}
    for record in records:
        result[record["kind"]].append(_assemble(record, values, bench))
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    result |= {"runs": sum(script.runs for _, script in scripts), "sessions": len(scripts),
               "cpu_seconds": round(cpu, 2), "wall_seconds": round(wall, 2)}
    return result


# entry points

def load_caps(cell_name: str, corner_name: str) -> dict:
    path = caps_path(cell_name, corner_name)
    if not path.is_file():
        raise MeasurementError(f"no capacitance model at {path}; the reference runs at the model's own "
                               "range ends, so run `python -m pincap caps` first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None


def reference(cell_name: str, corner_name: str, index, base, caps: dict) -> dict:
    from .cells import load_cell

    path = netlist_path(cell_name)
    if not path.is_file():
        raise MeasurementError(f"no netlist for cell {cell_name} at {path}")
    corner = kit.corner(corner_name)
    cell = load_cell(cell_name)
    folder = kit.BUILD / "run" / "reference" / corner_name / cell.name
    extremes = model_extremes(caps, index, cell.inputs)
    result = measure(cell, path.read_text(), corner, plan(index, base, corner.vdd, extremes), folder)
    return result | {"index": {"slew_ns": list(index["slew_ns"]), "load_ff": list(index["load_ff"])}}


def _job(job: tuple) -> dict:
    return reference(*job)


def main_reference(corners: list[str], cells: list[str], count: int | None = None) -> int:
    jobs = []
    for corner_name in corners:
        for cell_name in cells:
            index = conditions.load_index(cell_name, corner_name)
            base = conditions.load_base_index(cell_name, corner_name)
            jobs.append((cell_name, corner_name, index, base, load_caps(cell_name, corner_name)))
    for (cell_name, corner_name, *_), result in zip(jobs, ngspice.run_all(_job, jobs, count, label="reference")):
        path = reference_path(cell_name, corner_name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1))
        nominal = [t for t in result["transient"] if t["held_ac_ff"] is not None and t["vdd"] == result["vdd"]]
        shown = ", ".join(f"{t['pin']} {t['edge']} {t['total_ff']:.3f} fF" for t in nominal)
        print(f"reference {corner_name} {result['cell']}: {result['runs']} analyses in {result['sessions']} sessions, "
              f"{result['cpu_seconds']} s CPU; {shown}")
    return 0
