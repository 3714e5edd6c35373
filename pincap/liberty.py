"""Liberty libraries of our twins, one file a cell and corner, merged per corner."""

import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import conditions, kit
from .built import cell_path, merged_path

CELLS_TOML = kit.ROOT / "cells" / "cells.toml"
PENDING = kit.ROOT / "signoff" / "pending"
SIGNOFF_NAME = "pincap"

DIGITS = 10

# header attributes taken over as the kit writes them
HEADER_REQUIRED = [
    "delay_model",
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "default_max_transition",
]
HEADER_OPTIONAL = [
    "technology", "bus_naming_style", "default_fanout_load",
    "default_input_pin_cap", "default_output_pin_cap", "default_inout_pin_cap",
]

PG_PINS = {
    "VPWR": ("primary_power", "VPB"),
    "VGND": ("primary_ground", "VNB"),
    "VPB": ("nwell", None),
    "VNB": ("pwell", None),
}

TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
_CELL_START = re.compile(r"^\s*cell\s*\(", re.MULTILINE)
_GROUP = re.compile(r"(cell|lu_table_template)\s*\(")
_LITERAL = re.compile(r"\s*(!?)\s*([A-Za-z_][A-Za-z_0-9]*)\s*")


class LibertyError(RuntimeError):
    pass


class LeftOut(LibertyError):
    """The cell or corner stands in signoff/pending as left out."""


class MissedArcs(LibertyError):
    """The library was written without these arcs, whose tables missed their bound."""

    def __init__(self, path: Path, arcs: list[str]):
        self.path = path
        self.arcs = arcs
        super().__init__(f"{path}: left out {len(arcs)} missed arc(s): " + "; ".join(arcs))


def number(value: float) -> str:
    if not math.isfinite(value):
        raise LibertyError(f"not a finite number: {value}")
    return f"{value:.{DIGITS}g}"


def quoted(text: str) -> str:
    return f'"{text}"'


# header

@dataclass
class Header:
    attributes: list[tuple[str, object]]
    time_s: float
    voltage_v: float
    capacitance_f: float

    def time(self, ns: float) -> str:
        return number(ns * 1e-9 / self.time_s)

    def capacitance(self, ff: float) -> str:
        return number(ff * 1e-15 / self.capacitance_f)

    def voltage(self, volts: float) -> str:
        return number(volts / self.voltage_v)

    def read_ff(self, text: str) -> float:
        """fF of a capacitance as written, so a shift equals the value that a reader sees."""
        return float(text) * self.capacitance_f / 1e-15


def _scale(text: str, base: str, what: str) -> float:
    match = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([fpnumk]?)" + base + r"\s*", text)
    if not match:
        raise LibertyError(f"cannot read {what} {text!r}")
    return float(match.group(1)) * _PREFIX[match.group(2)]


def _text(value) -> str:
    return str(getattr(value, "value", value))


def capacitance_unit(value) -> float:
    """Farads in one capacitive_load_unit, from liberty-parser's [multiplier, unit]."""
    if not isinstance(value, list) or len(value) != 2:
        raise LibertyError(f"cannot read capacitive_load_unit {value!r}")
    multiplier, unit = value
    unit = _text(unit).lower()
    if unit not in ("ff", "pf"):
        raise LibertyError(f"unknown capacitive_load_unit {unit!r}")
    return float(multiplier) * _PREFIX[unit[0]]


def header_group(path: Path):
    """The library group of a Liberty file, cut before its first cell if it has one."""
    with open(path) as stream:
        text = ""
        while True:
            chunk = stream.read(1 << 20)
            text += chunk
            match = _CELL_START.search(text)
            if match or not chunk:
                break
    if match:
        text = text[:match.start()] + "\n}\n"
    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: header does not parse: {error}") from None


def read_header(path: Path) -> Header:
    library = header_group(path)
    attributes = []
    for name in HEADER_REQUIRED + HEADER_OPTIONAL:
        values = library.get_attributes(name)
        if not values:
            if name in HEADER_REQUIRED:
                raise LibertyError(f"{path}: header has no {name}")
            continue
        if len(values) > 1:
            raise LibertyError(f"{path}: header has {len(values)} {name} attributes")
        attributes.append((name, values[0]))

    # Liberty wants technology ahead of every other attribute
    attributes.sort(key=lambda pair: pair[0] != "technology")
    found = dict(attributes)
    return Header(
        attributes=attributes,
        time_s=_scale(_text(found["time_unit"]), "s", "time_unit"),
        voltage_v=_scale(_text(found["voltage_unit"]), "V", "voltage_unit"),
        capacitance_f=capacitance_unit(found["capacitive_load_unit"]),
    )


def _value_text(value) -> str:
    if hasattr(value, "value"):
        return quoted(value.value)
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return number(float(value))
    return str(value)


def attribute_line(name: str, value) -> str:
    if isinstance(value, list):
        return f"{name} ({', '.join(_value_text(item) for item in value)});"
    return f"{name} : {_value_text(value)};"


# inputs

def _twin(cell_name: str) -> str:
    short = cell_name.removeprefix("uf_")
    if short not in kit.TWINS:
        raise LibertyError(f"{cell_name} is not one of our twins {kit.TWINS}")
    return kit.twin_name(short)


def _short(twin: str) -> str:
    return twin.removeprefix("uf_")


def left_out(pending: Path | None = None) -> set[str]:
    """Keys of signoff/pending; a liberty row there keeps that cell or corner out."""
    pending = PENDING if pending is None else pending
    if not pending.is_file():
        raise LibertyError(f"{pending} is missing, so we cannot tell which cells are left out")
    keys = set()
    for line in pending.read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def _cell_key(twin: str, corner_name: str) -> str:
    return f"{SIGNOFF_NAME}:liberty:{twin}/{corner_name}/present"


def cell_key(cell_name: str, corner_name: str) -> str:
    """The pending key that leaves one cell out at one corner."""
    return _cell_key(_twin(cell_name), corner_name)


def corner_key(corner_name: str) -> str:
    """The pending key that leaves a whole corner out."""
    return f"{SIGNOFF_NAME}:liberty:{corner_name}/present"


def _check_left_out(keys: set[str], corner_name: str, twin: str | None = None):
    if corner_key(corner_name) in keys:
        raise LeftOut(f"{corner_name} is left out by {corner_key(corner_name)}")
    if twin and _cell_key(twin, corner_name) in keys:
        raise LeftOut(f"{twin} at {corner_name} is left out by {_cell_key(twin, corner_name)}")


def cell_entry(twin: str) -> dict:
    try:
        table = tomllib.loads(CELLS_TOML.read_text())
    except FileNotFoundError:
        raise LibertyError(f"{CELLS_TOML} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise LibertyError(f"{CELLS_TOML}: {error}") from None
    if twin not in table:
        raise LibertyError(f"{CELLS_TOML} has no [{twin}]")
    entry = table[twin]
    for key in ("inputs", "outputs", "supplies", "function", "area"):
        if key not in entry:
            raise LibertyError(f"{CELLS_TOML}: [{twin}] has no {key}")
    return entry


def _step_json(step: str, twin: str, corner_name: str) -> tuple[Path, dict]:
    # We take clkinv_4.json or uf_clkinv_4.json, but never both, because a stale
    # file under the other name would otherwise go unnoticed.
    folder = kit.BUILD / step / corner_name
    found = [path for path in (folder / f"{_short(twin)}.json", folder / f"{twin}.json") if path.is_file()]
    if not found:
        raise LibertyError(f"no {step} result for {twin} at {corner_name} in {folder}")
    if len(found) > 1:
        raise LibertyError(f"two {step} results for {twin} at {corner_name}: {found[0]} and {found[1]}")
    path = found[0]
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise LibertyError(f"{path}: not a JSON object")

    corner = kit.corner(corner_name)
    expected = {"cell": twin, "corner": corner_name, "vdd": corner.vdd, "temp": corner.temp}
    for key, value in expected.items():
        if key not in data:
            raise LibertyError(f"{path}: no {key}")
        found = data[key]
        if key == "cell" and isinstance(found, str):
            found = kit.twin_name(_short(found))
        same = found == value if isinstance(value, str) else _close(found, value)
        if not same:
            raise LibertyError(f"{path}: {key} is {data[key]!r}, expected {value!r}")
    return path, data


def _close(found, expected) -> bool:
    return isinstance(found, (int, float)) and abs(found - expected) <= 1e-9 * max(1.0, abs(expected))


def _field(mapping, key: str, where: str):
    if not isinstance(mapping, dict) or key not in mapping:
        raise LibertyError(f"{where}: no {key}")
    return mapping[key]


def _positive(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise LibertyError(f"{where}: {value!r} is not a positive number")
    return float(value)


def _edge(caps_pin: dict, edge: str, where: str) -> tuple[float, float, float]:
    """Total and range of one edge, in fF."""
    data = _field(caps_pin, edge, where)
    total = _positive(_field(data, "total_ff", f"{where}/{edge}"), f"{where}/{edge}/total_ff")
    bounds = _field(data, "range_ff", f"{where}/{edge}")
    if not isinstance(bounds, list) or len(bounds) != 2:
        raise LibertyError(f"{where}/{edge}/range_ff: {bounds!r} is not [min, max]")
    low, high = (_positive(value, f"{where}/{edge}/range_ff") for value in bounds)
    slack = 1e-9 * high
    if not (low - slack <= total <= high + slack):
        raise LibertyError(f"{where}/{edge}: total {total} fF lies outside its range [{low}, {high}]")
    return total, low, high


def _axis(values, where: str) -> list[float]:
    if not isinstance(values, list) or len(values) < 2:
        raise LibertyError(f"{where}: {values!r} is not an index of two or more points")
    points = [_positive(value, where) for value in values]
    if any(b <= a for a, b in zip(points, points[1:])):
        raise LibertyError(f"{where}: index is not increasing")
    return points


def _table(values, rows: int, columns: int, where: str) -> list[list[float]]:
    if not isinstance(values, list) or len(values) != rows:
        raise LibertyError(f"{where}: expected {rows} rows of slews")
    for row in values:
        if not isinstance(row, list) or len(row) != columns:
            raise LibertyError(f"{where}: expected {columns} loads in every row")
        for value in row:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise LibertyError(f"{where}: {value!r} is not a number")
    return values


# arcs

def sdf_condition(when: str, inputs: list[str]) -> str:
    """SDF form of a `when` that is a product of input literals, A1&!A2 giving A1 == 1'b1 && A2 == 1'b0."""
    terms = []
    for literal in when.split("&"):
        match = _LITERAL.fullmatch(literal)
        if not match or match.group(2) not in inputs:
            raise LibertyError(f"when {when!r} is not a product of the inputs {inputs}")
        terms.append(f"{match.group(2)} == 1'b{0 if match.group(1) else 1}")
    return " && ".join(terms)


def arc_name(twin: str, corner_name: str, arc: dict) -> str:
    name = f"{twin}/{corner_name}/{arc.get('related_pin')}->{arc.get('output')}"
    if arc.get("timing_type", "combinational") != "combinational":
        name += f" {arc['timing_type']}"
    if arc.get("when"):
        name += f" when {arc['when']}"
    return name


def select_arcs(timing: dict, twin: str, corner_name: str, entry: dict, where: str) -> tuple[list[dict], list[str]]:
    """Arcs to write and names of the missed ones.

    Every side state is written as its own group with its `when`, and a group of several states
    loses its envelope (the slowest state at each point), so that case analysis and ties leave
    OpenSTA only the arcs of the states that can occur. With no constants OpenSTA takes the worst
    of the states, which is the envelope. An arc with no side input has no `when`.
    """
    arcs = _field(timing, "arcs", where)
    if not isinstance(arcs, list) or not arcs:
        raise LibertyError(f"{where}: no arcs")

    groups: dict[tuple, list[dict]] = {}
    for position, arc in enumerate(arcs):
        at = f"{where}: arc {position}"
        output = _field(arc, "output", at)
        related = _field(arc, "related_pin", at)
        timing_type = _field(arc, "timing_type", at)
        if output not in entry["outputs"]:
            raise LibertyError(f"{at}: {output} is not an output of {twin}")
        if related not in entry["inputs"]:
            raise LibertyError(f"{at}: {related} is not an input of {twin}")
        if timing_type not in TIMING_TYPES:
            raise LibertyError(f"{at}: unknown timing_type {timing_type!r}")
        if _field(arc, "timing_sense", at) not in TIMING_SENSES:
            raise LibertyError(f"{at}: unknown timing_sense {arc['timing_sense']!r}")
        for flag in ("missed", "slowest"):
            if not isinstance(_field(arc, flag, at), bool):
                raise LibertyError(f"{at}: {flag} is not true or false")
        if not isinstance(_field(arc, "side", at), dict):
            raise LibertyError(f"{at}: side is not a mapping of input levels")
        key = (output, related, timing_type, arc["timing_sense"])
        groups.setdefault(key, []).append(arc)

    chosen = []
    for members in groups.values():
        if len(members) > 1:
            # the envelope is the one arc flagged slowest with no side state of its own
            envelopes = [arc for arc in members if arc["slowest"] and not arc["side"]]
            flagged = [arc for arc in members if arc["slowest"]]
            if len(envelopes) != 1 or len(flagged) != 1:
                raise LibertyError(
                    f"{where}: {len(flagged)} arcs flagged slowest, {len(envelopes)} of them without a side state, "
                    f"for {arc_name(twin, corner_name, members[0])}")
            members = [arc for arc in members if arc is not envelopes[0]]
        for arc in members:
            state = arc["side"]
            if arc["timing_type"] == "combinational" and state:
                stray = sorted(set(state) - set(entry["inputs"]))
                if stray or arc["related_pin"] in state:
                    raise LibertyError(f"{where}: side state {state} of {arc_name(twin, corner_name, arc)}")
                arc = arc | {"when": conditions.when_text(state, entry["inputs"])}
            elif len(members) > 1:
                raise LibertyError(f"{where}: {arc_name(twin, corner_name, arc)} shares its group but has no side state")
            chosen.append(arc)

    written = set()
    for arc in chosen:
        key = (arc["output"], arc["related_pin"], arc["timing_type"], arc["timing_sense"], arc.get("when") or "")
        if key in written:
            raise LibertyError(f"{where}: two groups for {arc_name(twin, corner_name, arc)}")
        written.add(key)

    missed = [arc_name(twin, corner_name, arc) for arc in chosen if arc["missed"]]
    return [arc for arc in chosen if not arc["missed"]], missed


# writing

class Templates:
    def __init__(self, twin: str):
        self.twin = twin
        self.names: dict[tuple, str] = {}

    def name(self, slews: list[float], loads: list[float]) -> str:
        key = (tuple(slews), tuple(loads))
        if key not in self.names:
            base = f"{self.twin}_{len(slews)}x{len(loads)}"
            taken = sum(1 for name in self.names.values() if name == base or name.startswith(base + "_"))
            self.names[key] = base if not taken else f"{base}_{taken + 1}"
        return self.names[key]

    def lines(self, header: Header) -> list[str]:
        lines = []
        for (slews, loads), name in self.names.items():
            lines += [
                f"lu_table_template ({quoted(name)}) {{",
                "  variable_1 : input_net_transition;",
                "  variable_2 : total_output_net_capacitance;",
                f"  index_1 ({quoted(', '.join(header.time(s) for s in slews))});",
                f"  index_2 ({quoted(', '.join(header.capacitance(c) for c in loads))});",
                "}",
            ]
        return lines


def indent(lines: list[str], depth: int = 1) -> list[str]:
    return ["  " * depth + line if line else line for line in lines]


def header_lines(header: Header, corner_name: str) -> list[str]:
    corner = kit.corner(corner_name)
    lines = [attribute_line(name, value) for name, value in header.attributes]

    note = "generated by python -m pincap lib from our own ngspice runs of the uf_ twins"
    if corner.extrapolated:
        low, high = kit.MODEL_TEMP_RANGE
        note += (f"; {corner_name} is at {corner.temp:g} C, outside the models' {low:g} to {high:g} C range, "
                 "so every value here is an extrapolation of the models")
    lines.append(f"comment : {quoted(note)};")

    # process is a derating factor here, 1 at every corner as in the kit's own files
    lines += [
        "nom_process : 1;",
        f"nom_voltage : {header.voltage(corner.vdd)};",
        f"nom_temperature : {number(corner.temp)};",
        f"operating_conditions ({quoted(corner_name)}) {{",
        "  process : 1;",
        f"  voltage : {header.voltage(corner.vdd)};",
        f"  temperature : {number(corner.temp)};",
        '  tree_type : "balanced_tree";',
        "}",
        f"default_operating_conditions : {quoted(corner_name)};",
    ]
    for supply, level in (("VPWR", corner.vdd), ("VGND", 0.0), ("VPB", corner.vdd), ("VNB", 0.0)):
        lines.append(f"voltage_map ({quoted(supply)}, {header.voltage(level)});")
    return lines


def _pg_pin_lines(supply: str) -> list[str]:
    if supply not in PG_PINS:
        raise LibertyError(f"unknown supply {supply}")
    pg_type, bias = PG_PINS[supply]
    lines = [f"pg_pin ({quoted(supply)}) {{", f"  pg_type : {pg_type};", f"  voltage_name : {quoted(supply)};"]
    if bias:
        lines.append(f"  related_bias_pin : {quoted(bias)};")
    else:
        lines.append("  physical_connection : device_layer;")
    return lines + ["}"]


def pin_values(caps_pin: dict, where: str) -> dict:
    """What an input pin is written with, in fF. Its rise and fall values are the upper ends of their
    ranges, so that a reader without ranges loads a net as OpenSTA's late analysis does."""
    _, rise_low, rise_high = _edge(caps_pin, "rise", where)
    _, fall_low, fall_high = _edge(caps_pin, "fall", where)
    return {"capacitance": 0.5 * (rise_high + fall_high), "rise_capacitance": rise_high, "fall_capacitance": fall_high,
            "rise_capacitance_range": (rise_low, rise_high), "fall_capacitance_range": (fall_low, fall_high)}


def _input_lines(pin: str, caps_pin: dict, max_slew_ns: float, header: Header, where: str) -> list[str]:
    values = pin_values(caps_pin, where)
    rise_low, rise_high = values["rise_capacitance_range"]
    fall_low, fall_high = values["fall_capacitance_range"]
    return [
        f"pin ({quoted(pin)}) {{",
        "  direction : input;",
        f"  capacitance : {header.capacitance(values['capacitance'])};",
        f"  rise_capacitance : {header.capacitance(rise_high)};",
        f"  fall_capacitance : {header.capacitance(fall_high)};",
        f"  rise_capacitance_range ({header.capacitance(rise_low)}, {header.capacitance(rise_high)});",
        f"  fall_capacitance_range ({header.capacitance(fall_low)}, {header.capacitance(fall_high)});",
        '  related_power_pin : "VPWR";',
        '  related_ground_pin : "VGND";',
        f"  max_transition : {header.time(max_slew_ns)};",
        "}",
    ]


def _values_lines(table: list[list[float]], header: Header) -> list[str]:
    rows = [quoted(", ".join(header.time(value) for value in row)) for row in table]
    lines = [f"values ({rows[0]}" + (", \\" if len(rows) > 1 else ");")]
    for position, row in enumerate(rows[1:], start=2):
        lines.append(f"  {row}" + (", \\" if position < len(rows) else ");"))
    return lines


def _timing_lines(arc: dict, timing: dict, inputs: list[str], templates: Templates, header: Header,
                  where: str, shift_ff: dict | None = None) -> list[str]:
    """One timing group. shift_ff moves index_2 of the rise tables by its "rise" value and of the fall
    tables by its "fall" value, so that the index is the net capacitance that OpenSTA loads the
    output with, the output's own pin capacitance included."""
    index = timing["index"]
    slews = _axis(arc.get("slew_ns", index["slew_ns"]), f"{where}/slew_ns")
    loads = _axis(arc.get("load_ff", index["load_ff"]), f"{where}/load_ff")
    shift_ff = shift_ff or {"rise": 0.0, "fall": 0.0}

    lines = [
        "timing () {",
        f"  related_pin : {quoted(arc['related_pin'])};",
        f"  timing_type : {arc['timing_type']};",
        f"  timing_sense : {arc['timing_sense']};",
    ]
    if arc.get("when"):
        lines.append(f"  when : {quoted(arc['when'])};")
        lines.append(f"  sdf_cond : {quoted(sdf_condition(arc['when'], inputs))};")

    # OpenSTA warns on a disable arc without transition tables, so every arc needs all four. A
    # disable arc's output floats instead of moving, so its transitions are the scalar 0.
    for kind in TABLES:
        if arc["timing_type"] == "three_state_disable" and kind.endswith("_transition"):
            if "transition" not in arc:
                raise LibertyError(f"{where}: a disable arc must say why it has no {kind}")
            lines += indent([f'{kind} ("scalar") {{', '  values ("0");', "}"])
            continue
        table = _table(_field(arc, kind, where), len(slews), len(loads), f"{where}/{kind}")
        edge = "rise" if kind in ("cell_rise", "rise_transition") else "fall"
        net_loads = [load + shift_ff[edge] for load in loads]
        lines += indent([
            f"{kind} ({quoted(templates.name(slews, net_loads))}) {{",
            f"  index_1 ({quoted(', '.join(header.time(s) for s in slews))});",
            f"  index_2 ({quoted(', '.join(header.capacitance(c) for c in net_loads))});",
            *indent(_values_lines(table, header)),
            "}",
        ])
    return lines + ["}"]


def _output_lines(pin: str, entry: dict, caps: dict, timing: dict, arcs: list[dict], templates: Templates,
                  header: Header, caps_path: Path, timing_path: Path) -> list[str]:
    function = _field(entry["function"], pin, f"{CELLS_TOML} function")
    enable = (entry.get("three_state") or {}).get(pin, "")
    outputs = caps.get("outputs") or {}

    lines = [f"pin ({quoted(pin)}) {{", "  direction : output;", f"  function : {quoted(function)};"]
    shift_ff = None
    if enable:
        lines.append(f"  three_state : {quoted(enable)};")
        caps_pin = _field(outputs, pin, f"{caps_path}: outputs")
        rise, rise_low, rise_high = _edge(caps_pin, "rise", f"{caps_path}: outputs/{pin}")
        fall, fall_low, fall_high = _edge(caps_pin, "fall", f"{caps_path}: outputs/{pin}")
        lines += [f"  capacitance : {header.capacitance(max(rise, fall))};",
                  f"  rise_capacitance : {header.capacitance(rise)};",
                  f"  fall_capacitance : {header.capacitance(fall)};",
                  f"  rise_capacitance_range ({header.capacitance(rise_low)}, {header.capacitance(rise_high)});",
                  f"  fall_capacitance_range ({header.capacitance(fall_low)}, {header.capacitance(fall_high)});"]
        # A late analysis loads the driving output with the upper end of its range, so the tables
        # move by exactly that. An early analysis loads it with the lower end and reads the tables
        # below the bench's capacitor, which gives the shorter delay that a min analysis wants.
        shift_ff = {"rise": header.read_ff(header.capacitance(rise_high)),
                    "fall": header.read_ff(header.capacitance(fall_high))}
    elif pin in outputs:
        raise LibertyError(f"{caps_path}: gives a capacitance for {pin}, which is not a three-state output")

    max_load = _positive(_field(timing, "max_capacitance_ff", str(timing_path)), f"{timing_path}: max_capacitance_ff")
    max_slew = _positive(_field(timing, "max_transition_ns", str(timing_path)), f"{timing_path}: max_transition_ns")
    lines += [
        f"  max_capacitance : {header.capacitance(max_load)};",
        f"  max_transition : {header.time(max_slew)};",
        '  related_power_pin : "VPWR";',
        '  related_ground_pin : "VGND";',
    ]
    for arc in arcs:
        if arc["output"] == pin:
            where = f"{timing_path}: {arc['related_pin']}->{pin}"
            lines += indent(_timing_lines(arc, timing, entry["inputs"], templates, header, where, shift_ff))
    return lines + ["}"]


def cell_lines(twin: str, corner_name: str, header: Header) -> tuple[list[str], list[str], list[str]]:
    """Template lines, cell lines and names of missed arcs for one cell and corner."""
    entry = cell_entry(twin)
    caps_path, caps = _step_json("caps", twin, corner_name)
    timing_path, timing = _step_json("timing", twin, corner_name)

    index = _field(timing, "index", str(timing_path))
    slews = _axis(_field(index, "slew_ns", f"{timing_path}: index"), f"{timing_path}: index/slew_ns")
    _axis(_field(index, "load_ff", f"{timing_path}: index"), f"{timing_path}: index/load_ff")
    arcs, missed = select_arcs(timing, twin, corner_name, entry, str(timing_path))

    pins = _field(caps, "pins", str(caps_path))
    if not isinstance(pins, dict) or set(pins) != set(entry["inputs"]):
        raise LibertyError(f"{caps_path}: pins {sorted(pins) if isinstance(pins, dict) else pins!r} "
                           f"against the inputs {entry['inputs']}")

    templates = Templates(twin)
    lines = [f"cell ({quoted(twin)}) {{", f"  area : {number(_positive(entry['area'], f'{twin} area'))};"]
    for supply in entry["supplies"]:
        lines += indent(_pg_pin_lines(supply))
    for pin in entry["inputs"]:
        lines += indent(_input_lines(pin, pins[pin], max(slews), header, f"{caps_path}: pins/{pin}"))
    for pin in entry["outputs"]:
        lines += indent(_output_lines(pin, entry, caps, timing, arcs, templates, header, caps_path, timing_path))
    lines.append("}")
    return templates.lines(header), lines, missed


def library_text(corner_name: str, header_part: list[str], bodies: list[list[str]]) -> str:
    lines = [f"library ({quoted(f'pincap_{corner_name}')}) {{"]
    lines += indent(header_part)
    for body in bodies:
        lines.append("")
        lines += indent(body)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_cell(cell_name: str, corner_name: str) -> Path:
    """Write build/lib/CORNER/uf_CELL.lib; raises MissedArcs after writing when arcs were left out."""
    twin = _twin(cell_name)
    kit.corner(corner_name)
    _check_left_out(left_out(), corner_name, twin)

    header = read_header(kit.header_liberty())
    templates, cell, missed = cell_lines(twin, corner_name, header)
    path = cell_path(twin, corner_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(corner_name, header_lines(header, corner_name), [templates, cell]))
    if missed:
        raise MissedArcs(path, missed)
    return path


# merging

def top_level_statements(text: str, where: str) -> list[str]:
    """Statements directly inside the library group, each with its nested groups."""
    start = text.find("{")
    if not text.lstrip().startswith("library") or start < 0:
        raise LibertyError(f"{where}: not a library")
    statements, depth, current, in_string = [], 0, [], False
    for character in text[start + 1:]:
        if in_string:
            current.append(character)
            in_string = character != '"'
            continue
        if character == '"':
            in_string = True
        elif character == "{":
            depth += 1
        elif character == "}":
            if depth == 0:
                break
            depth -= 1
            if depth == 0:
                current.append(character)
                statements.append("".join(current).strip())
                current = []
                continue
        elif character == ";" and depth == 0:
            current.append(character)
            statements.append("".join(current).strip())
            current = []
            continue
        current.append(character)
    else:
        raise LibertyError(f"{where}: library group is not closed")
    if "".join(current).strip():
        raise LibertyError(f"{where}: unterminated statement at the end of the library")
    return statements


def _kind(statement: str) -> str:
    match = _GROUP.match(statement)
    return match.group(1) if match else "header"


def merge(corner_name: str) -> Path:
    kit.corner(corner_name)
    keys = left_out()
    _check_left_out(keys, corner_name)

    folder = kit.BUILD / "lib" / corner_name
    known = {kit.twin_name(cell) for cell in kit.TWINS}
    files = sorted(folder.glob("*.lib")) if folder.is_dir() else []
    for path in files:
        if path.stem not in known:
            raise LibertyError(f"{path} is not a file of our twins")
    files = [path for path in files if _cell_key(path.stem, corner_name) not in keys]
    if not files:
        raise LibertyError(f"no cell is written for {corner_name} in {folder}, so there is nothing to merge")

    header, templates, cells = None, [], []
    for path in files:
        statements = top_level_statements(path.read_text(), str(path))
        own = [s for s in statements if _kind(s) == "header"]
        cell = [s for s in statements if _kind(s) == "cell"]
        if len(cell) != 1:
            raise LibertyError(f"{path}: holds {len(cell)} cells, expected one")
        if header is None:
            header = own
        elif own != header:
            raise LibertyError(f"{path}: header differs from {files[0].name}'s, so the files are not of one build")
        templates += [s for s in statements if _kind(s) == "lu_table_template"]
        cells += cell

    path = merged_path(corner_name)
    path.write_text(f'library ("pincap_{corner_name}") {{\n'
                    + "".join(f"  {s}\n" for s in header) + "\n"
                    + "".join(f"  {s}\n" for s in templates)
                    + "".join(f"\n  {s}\n" for s in cells) + "}\n")
    return path


# reading back

CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
RANGES = ("rise_capacitance_range", "fall_capacitance_range")


def _femtofarads(value, to_ff: float) -> float:
    # two more digits than we write, which drops the float noise of the unit change
    return float(f"{float(value) * to_ff:.{DIGITS + 2}g}")


def read_back(path: Path) -> dict:
    """Pin capacitances of every cell in a written library, in fF, ranges as (min, max)."""
    try:
        library = parse_liberty(Path(path).read_text())
    except FileNotFoundError:
        raise LibertyError(f"{path} is missing") from None
    except Exception as error:
        raise LibertyError(f"{path} does not parse: {error}") from None

    units = library.get_attributes("capacitive_load_unit")
    if len(units) != 1:
        raise LibertyError(f"{path}: {len(units)} capacitive_load_unit attributes")
    to_ff = capacitance_unit(units[0]) / 1e-15

    result = {}
    for cell in library.get_groups("cell"):
        pins = {}
        for pin in cell.get_groups("pin"):
            values = {}
            for name in CAPACITANCES:
                value = pin.get_attribute(name)
                if value is not None:
                    values[name] = _femtofarads(value, to_ff)
            for name in RANGES:
                value = pin.get_attribute(name)
                if value is not None:
                    if not isinstance(value, list) or len(value) != 2:
                        raise LibertyError(f"{path}: {_text(cell.args[0])}/{_text(pin.args[0])} {name} is {value!r}")
                    values[name] = (_femtofarads(value[0], to_ff), _femtofarads(value[1], to_ff))
            if values:
                pins[_text(pin.args[0])] = values
        result[_text(cell.args[0])] = pins
    return result


# command line

def arc_key(name: str) -> str:
    """The pending key that leaves one missed arc out of the library: its name with slashes for spaces."""
    return f"{SIGNOFF_NAME}-arc:" + name.replace(" ", "/")


def main_lib(corners: list[str], cells: list[str]) -> int:
    keys = left_out()
    missed = []
    written = []
    for corner_name in corners:
        if corner_key(corner_name) in keys:
            print(f"{corner_name}: left out by signoff/pending")
            continue
        for cell_name in cells:
            twin = _twin(cell_name)
            if _cell_key(twin, corner_name) in keys:
                print(f"{twin} at {corner_name}: left out by signoff/pending")
                continue
            written.append(f"{twin}/{corner_name}/")
            try:
                print(f"wrote {write_cell(twin, corner_name)}")
            except MissedArcs as error:
                print(f"wrote {error.path} without {len(error.arcs)} missed arc(s)")
                missed += error.arcs
        print(f"merged {merge(corner_name)}")

    # a missed arc is left out of the library; only a row of signoff/pending that names it lets the build pass
    failed = False
    for name in missed:
        if arc_key(name) in keys:
            print(f"missed arc, left out by signoff/pending: {name}")
        else:
            print(f"missed arc, not written: {name}", file=sys.stderr)
            failed = True
    listed = {arc_key(name) for name in missed}
    prefix = f"{SIGNOFF_NAME}-arc:"
    for key in sorted(keys):
        if key.startswith(prefix) and key[len(prefix):].startswith(tuple(written)) and key not in listed:
            print(f"signoff/pending leaves out {key}, but that arc meets its bound: remove the row", file=sys.stderr)
            failed = True
    return 1 if failed else 0
