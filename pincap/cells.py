"""Our flat twins of the kit cells: netlist reader, writer and twin check."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .ngspice import spice_number

CELLS = kit.ROOT / "cells"
SUPPLIES = ["VPWR", "VGND", "VPB", "VNB"]
GENERATOR = "python -m pincap cells"

# function and three-state condition per output, in Liberty syntax
FUNCTIONS = {
    "clkinv_4": {"Y": ("!A", "")},
    "nor3_1": {"Y": ("!(A|B|C)", "")},
    "a21oi_1": {"Y": ("!((A1&A2)|B1)", "")},
    "mux2i_1": {"Y": ("!((A0&!S)|(A1&S))", "")},
    "ebufn_2": {"Z": ("A", "TE_B")},
    "buf_8": {"X": ("A", "")},
}

_LEGAL_NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
_KIT_NET = re.compile(r"a_(n?\d+)_(n?\d+)#")
_MODEL = re.compile(r"sky130_fd_pr__\w*[np]fet\w*")
_IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z_0-9]*")

# one unit of W or L is one micron under the models' .option scale=1.0u
GEOMETRY_RANGE_UM = (0.01, 1000.0)


class CellError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w_um: float
    l_um: float

    @property
    def polarity(self) -> int:
        kind = self.model.removeprefix("sky130_fd_pr__")
        if "nfet" in kind:
            return 1
        if "pfet" in kind:
            return -1
        raise CellError(f"{self.name}: cannot tell the polarity of model {self.model}")

    @property
    def terminals(self) -> tuple[str, str, str, str]:
        return self.drain, self.gate, self.source, self.bulk


@dataclass
class Cell:
    name: str
    ports: list[str]
    devices: list[Device]
    inputs: list[str]
    outputs: list[str]
    supplies: list[str]
    function: dict[str, str]
    three_state: dict[str, str]
    area: float
    kit_name: str = ""

    def nodes(self) -> list[str]:
        names = list(self.ports)
        for device in self.devices:
            for net in device.terminals:
                if net not in names:
                    names.append(net)
        return names

    def internal_nets(self) -> list[str]:
        return [net for net in self.nodes() if net not in self.ports]

    def three_state_outputs(self) -> list[str]:
        return [output for output, enable in self.three_state.items() if enable]

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise CellError(f"{self.name} has no device {name}")


def format_um(value: float) -> str:
    """0.42 -> "0.42", 1.0 -> "1.00", 0.3 -> "0.30"."""
    whole, _, fraction = f"{value:.6f}".rstrip("0").partition(".")
    return f"{whole}.{fraction.ljust(2, '0')}"


def legal_net(name: str) -> str:
    """Kit net name to one that every netlist reader takes (a_27_47# -> n27_47)."""
    if _LEGAL_NET.fullmatch(name):
        return name
    match = _KIT_NET.fullmatch(name)
    if not match:
        raise CellError(f"no rule to rename net {name!r}")
    return f"n{match.group(1)}_{match.group(2)}"


def geometry_um(text: str, where: str) -> float:
    """W or L in um from its netlist text, with the models' scale option assumed (420000u -> 0.42)."""
    try:
        value = round(spice_number(text), 6)
    except ValueError as error:
        raise CellError(f"{where}: {error}") from None
    low, high = GEOMETRY_RANGE_UM
    if not low <= value <= high:
        raise CellError(f"{where}: {text} is {value} um under scale 1u, outside {low} to {high} um")
    return value


# netlist reading

def _logical_lines(path: Path):
    """(line number, text) with continuation lines joined and comments dropped."""
    pending = None
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if pending is None:
                raise CellError(f"{path}:{number}: continuation with no line before it")
            pending = (pending[0], pending[1] + " " + line[1:].strip())
            continue
        if pending is not None:
            yield pending
            pending = None
        if not line or line.startswith("*"):
            continue
        pending = (number, line)
    if pending is not None:
        yield pending


def _device(text: str, where: str) -> Device:
    tokens = text.split()
    positional = [token for token in tokens if "=" not in token]
    parameters = [token for token in tokens if "=" in token]
    if len(positional) != 6 or tokens[: len(positional)] != positional or tokens[0][0] not in "Xx":
        raise CellError(f"{where}: expected 'Xname drain gate source bulk model w=.. l=..', got {text!r}")
    name, drain, gate, source, bulk, model = positional
    if not _MODEL.fullmatch(model):
        raise CellError(f"{where}: {model} is not a sky130_fd_pr MOSFET")
    values = {}
    for token in parameters:
        key, _, value = token.partition("=")
        values[key.lower()] = value
    if sorted(values) != ["l", "w"]:
        raise CellError(f"{where}: expected exactly w= and l=, got {' '.join(parameters)!r}")
    return Device(
        name, model, drain, gate, source, bulk,
        geometry_um(values["w"], f"{where} w"), geometry_um(values["l"], f"{where} l"),
    )


def read_netlist(path, names=None) -> list[tuple[str, list[str], list[Device]]]:
    """Subcircuits of a flat netlist as (name, ports, devices), W and L in um.

    With names, only those subcircuits are read and the rest of the file is passed over,
    which is how the kit's SPICE is read. Every name asked for must be found.
    """
    path = Path(path)
    if not path.is_file():
        raise CellError(f"no netlist at {path}")
    wanted = set(names) if names is not None else None
    found = []
    current = None
    skipping = False
    for number, line in _logical_lines(path):
        where = f"{path}:{number}"
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None or skipping:
                raise CellError(f"{where}: .subckt inside a subckt")
            tokens = line.split()
            if len(tokens) < 2:
                raise CellError(f"{where}: .subckt with no name")
            if wanted is not None and tokens[1] not in wanted:
                skipping = True
                continue
            current = (tokens[1], tokens[2:], [])
        elif word == ".ends":
            tokens = line.split()
            if skipping:
                skipping = False
                continue
            if current is None:
                raise CellError(f"{where}: .ends outside a subckt")
            if len(tokens) > 1 and tokens[1] != current[0]:
                raise CellError(f"{where}: .ends {tokens[1]} closes {current[0]}")
            found.append(current)
            current = None
        elif skipping:
            continue
        elif current is not None:
            current[2].append(_device(line, where))
        elif word == ".end":
            continue
        else:
            raise CellError(f"{where}: unexpected line outside a subckt: {line!r}")
    if current is not None or skipping:
        raise CellError(f"{path}: a subckt has no .ends")
    if wanted is not None:
        missing = sorted(wanted - {name for name, _, _ in found})
        if missing:
            raise CellError(f"{path} has no subckt {', '.join(missing)}")
    for name, ports, devices in found:
        if not devices:
            raise CellError(f"{path}: subckt {name} has no devices")
        if len(set(ports)) != len(ports):
            raise CellError(f"{path}: subckt {name} repeats a port")
        seen = set()
        for device in devices:
            if device.name in seen:
                raise CellError(f"{path}: subckt {name} repeats device {device.name}")
            seen.add(device.name)
    return found


def read_cdl(path) -> tuple[str, list[str], dict[str, str], list[Device]]:
    """Our CDL view back as (name, ports, pin directions, devices), models with their sky130_fd_pr__ prefix."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"no CDL at {path}")
    name, ports, pins, devices = None, [], {}, []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        where = f"{path}:{number}"
        if line.startswith("*.PININFO"):
            for item in line.split()[1:]:
                pin, _, direction = item.partition(":")
                if direction not in ("I", "O", "B"):
                    raise CellError(f"{where}: bad pin direction {item!r}")
                pins[pin] = direction
        elif not line or line.startswith("*"):
            continue
        elif line.upper().startswith(".SUBCKT"):
            name, ports = line.split()[1], line.split()[2:]
        elif line.upper().startswith(".ENDS"):
            break
        elif line[0] in "Mm":
            tokens = line.split()
            if len(tokens) < 6:
                raise CellError(f"{where}: short device line {line!r}")
            parameters = dict(token.split("=", 1) for token in tokens[6:] if "=" in token)
            if parameters.get("m", "1") != "1":
                raise CellError(f"{where}: m= other than 1")
            text = f"{tokens[0][1:]} {' '.join(tokens[1:5])} sky130_fd_pr__{tokens[5]} w={parameters.get('w')} l={parameters.get('l')}"
            devices.append(_device(text, where))
        else:
            raise CellError(f"{where}: unexpected line {line!r}")
    if name is None:
        raise CellError(f"{path} has no .SUBCKT")
    if sorted(pins) != sorted(ports):
        raise CellError(f"{path}: PININFO names {sorted(pins)}, ports are {sorted(ports)}")
    return name, ports, pins, devices


def read_lef(path, names) -> dict[str, dict]:
    """Per macro: size (x, y) in um and per pin (direction, use)."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"no LEF at {path}")
    macros = {}
    macro = pin = None
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        tokens = raw.replace(";", " ").split()
        if not tokens:
            continue
        if tokens[0] == "MACRO" and len(tokens) > 1:
            macro = tokens[1] if tokens[1] in names else None
            if macro:
                macros[macro] = {"size": None, "pins": {}}
        elif macro is None:
            continue
        elif tokens[0] == "END" and len(tokens) > 1 and tokens[1] == macro:
            macro = pin = None
        elif tokens[0] == "SIZE":
            if len(tokens) != 4 or tokens[2] != "BY":
                raise CellError(f"{path}:{number}: cannot read {raw.strip()!r}")
            macros[macro]["size"] = (float(tokens[1]), float(tokens[3]))
        elif tokens[0] == "PIN" and len(tokens) > 1:
            pin = tokens[1]
            macros[macro]["pins"][pin] = {"direction": None, "use": None}
        elif tokens[0] == "END" and len(tokens) > 1 and tokens[1] == pin:
            pin = None
        elif pin and tokens[0] in ("DIRECTION", "USE") and len(tokens) > 1:
            macros[macro]["pins"][pin][tokens[0].lower()] = " ".join(tokens[1:])
    missing = sorted(set(names) - set(macros))
    if missing:
        raise CellError(f"{path} has no macro {', '.join(missing)}")
    for name, entry in macros.items():
        if entry["size"] is None:
            raise CellError(f"{path}: macro {name} has no SIZE")
    return macros


# writing

def _short(name: str) -> str:
    return name.removeprefix("uf_")


def _twin(cell: str, ports: list[str], kit_devices: list[Device], macro: dict) -> Cell:
    kit_name = kit.kit_name(cell)
    rename = {}
    for device in kit_devices:
        for net in device.terminals:
            if net not in rename:
                rename[net] = net if net in ports else legal_net(net)
    renamed = list(rename.values())
    if len(set(renamed)) != len(renamed):
        raise CellError(f"{kit_name}: renaming internal nets makes two nets one")
    devices = [
        Device(d.name, d.model, rename[d.drain], rename[d.gate], rename[d.source], rename[d.bulk], d.w_um, d.l_um)
        for d in kit_devices
    ]

    pins = macro["pins"]
    if sorted(pins) != sorted(ports):
        raise CellError(f"{kit_name}: LEF pins {sorted(pins)} against SPICE ports {sorted(ports)}")
    inputs = [p for p in ports if pins[p]["direction"] == "INPUT" and pins[p]["use"] == "SIGNAL"]
    outputs = [p for p in ports if pins[p]["direction"] == "OUTPUT" and pins[p]["use"] == "SIGNAL"]
    supplies = [p for p in SUPPLIES if p in ports and pins[p]["use"] in ("POWER", "GROUND")]
    if sorted(inputs + outputs + supplies) != sorted(ports):
        raise CellError(f"{kit_name}: LEF pins do not split into inputs, outputs and {SUPPLIES}")

    table = FUNCTIONS.get(cell)
    if table is None:
        raise CellError(f"no function is known for {cell}")
    if sorted(table) != sorted(outputs):
        raise CellError(f"{kit_name}: functions for {sorted(table)}, LEF outputs {outputs}")
    function = {output: table[output][0] for output in outputs}
    three_state = {output: table[output][1] for output in outputs}
    used = set()
    for text in list(function.values()) + list(three_state.values()):
        used |= set(_IDENTIFIER.findall(text))
    if used != set(inputs):
        raise CellError(f"{kit_name}: functions use {sorted(used)}, LEF inputs are {inputs}")

    width, height = macro["size"]
    return Cell(kit.twin_name(cell), list(ports), devices, inputs, outputs, supplies,
                function, three_state, round(width * height, 6), kit_name)


def netlist_text(cell: Cell) -> str:
    lines = [
        f"* {cell.name}, generated by `{GENERATOR}` from the kit subckt {cell.kit_name}",
        "* W and L in um, for the models' .option scale=1.0u",
        f".subckt {cell.name} {' '.join(cell.ports)}",
    ]
    for d in cell.devices:
        lines.append(f"{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} w={format_um(d.w_um)} l={format_um(d.l_um)}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def cdl_text(cell: Cell) -> str:
    direction = {**{p: "I" for p in cell.inputs}, **{p: "O" for p in cell.outputs}, **{p: "B" for p in cell.supplies}}
    lines = [
        f"* {cell.name} CDL, generated by `{GENERATOR}` from the kit subckt {cell.kit_name}",
        f".SUBCKT {cell.name} {' '.join(cell.ports)}",
        "*.PININFO " + " ".join(f"{p}:{direction[p]}" for p in cell.ports),
    ]
    for d in cell.devices:
        model = d.model.removeprefix("sky130_fd_pr__")
        lines.append(f"M{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {model} m=1 w={format_um(d.w_um)} l={format_um(d.l_um)}")
    lines.append(f".ENDS {cell.name}")
    return "\n".join(lines) + "\n"


def _toml_list(items) -> str:
    return "[" + ", ".join(f'"{item}"' for item in items) + "]"


def _toml_table(mapping) -> str:
    return "{ " + ", ".join(f'{key} = "{value}"' for key, value in mapping.items()) + " }"


def toml_text(cells: list[Cell]) -> str:
    lines = [f"# generated by `{GENERATOR}` from the kit's SPICE and LEF (area in um^2 from the LEF SIZE)"]
    for cell in cells:
        lines += [
            "",
            f"[{cell.name}]",
            f'kit = "{cell.kit_name}"',
            f"ports = {_toml_list(cell.ports)}",
            f"inputs = {_toml_list(cell.inputs)}",
            f"outputs = {_toml_list(cell.outputs)}",
            f"supplies = {_toml_list(cell.supplies)}",
            f"function = {_toml_table(cell.function)}",
            f"three_state = {_toml_table(cell.three_state)}",
            f"area = {cell.area!r}",
        ]
    return "\n".join(lines) + "\n"


def kit_cells(spice=None, lef=None, cells=None) -> list[Cell]:
    """The twins as built from the kit, before anything is written."""
    cells = list(cells or kit.TWINS)
    names = [kit.kit_name(cell) for cell in cells]
    subckts = {name: (ports, devices) for name, ports, devices in read_netlist(spice or kit.cell_spice(), names)}
    macros = read_lef(lef or kit.cell_lef(), names)
    return [_twin(cell, *subckts[kit.kit_name(cell)], macros[kit.kit_name(cell)]) for cell in cells]


def write_all(out_dir=CELLS) -> list[Path]:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    cells = kit_cells()
    written = []
    for cell in cells:
        for suffix, text in ((".spice", netlist_text(cell)), (".cdl", cdl_text(cell))):
            path = out_dir / f"{cell.name}{suffix}"
            path.write_text(text)
            written.append(path)
    path = out_dir / "cells.toml"
    path.write_text(toml_text(cells))
    written.append(path)
    return written


# loading

def load_cell(name: str, cells_dir=CELLS) -> Cell:
    cells_dir = Path(cells_dir)
    name = kit.twin_name(_short(name))
    table_path = cells_dir / "cells.toml"
    if not table_path.is_file():
        raise CellError(f"no cell table at {table_path}")
    try:
        table = tomllib.loads(table_path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{table_path}: {error}") from None
    if name not in table:
        raise CellError(f"{table_path} has no cell {name}")
    entry = table[name]

    subckts = read_netlist(cells_dir / f"{name}.spice")
    if len(subckts) != 1 or subckts[0][0] != name:
        raise CellError(f"{cells_dir / (name + '.spice')} must hold exactly the subckt {name}")
    _, ports, devices = subckts[0]
    try:
        cell = Cell(name, ports, devices, list(entry["inputs"]), list(entry["outputs"]), list(entry["supplies"]),
                    dict(entry["function"]), dict(entry["three_state"]), float(entry["area"]), entry["kit"])
        listed_ports = list(entry["ports"])
    except KeyError as missing:
        raise CellError(f"{table_path}: {name} has no {missing}") from None

    if listed_ports != ports:
        raise CellError(f"{name}: cells.toml ports {listed_ports} against netlist ports {ports}")
    if sorted(cell.inputs + cell.outputs + cell.supplies) != sorted(ports):
        raise CellError(f"{name}: inputs, outputs and supplies do not split the ports {ports}")
    if sorted(cell.function) != sorted(cell.outputs) or sorted(cell.three_state) != sorted(cell.outputs):
        raise CellError(f"{name}: function and three_state must name exactly the outputs {cell.outputs}")
    for text in list(cell.function.values()) + list(cell.three_state.values()):
        stray = set(_IDENTIFIER.findall(text)) - set(cell.inputs)
        if stray:
            raise CellError(f"{name}: {text!r} uses {sorted(stray)}, which are not inputs")
    if not cell.area > 0:
        raise CellError(f"{name}: area {cell.area} is not positive")
    for net in cell.nodes():
        if not _LEGAL_NET.fullmatch(net):
            raise CellError(f"{name}: net {net!r} is not a legal name")
    return cell


# twin check

def compare(ours: tuple, theirs: tuple) -> list[str]:
    """Differences between two subckts (name, ports, devices), devices paired by name, internal nets free."""
    our_name, our_ports, our_devices = ours
    kit_name, kit_ports, kit_devices = theirs
    differences = []
    if our_ports != kit_ports:
        differences.append(f"{our_name}: ports {' '.join(our_ports)} against the kit's {' '.join(kit_ports)}")

    ours_by_name = {d.name: d for d in our_devices}
    kit_by_name = {d.name: d for d in kit_devices}
    for name in kit_by_name:
        if name not in ours_by_name:
            differences.append(f"{our_name}: device {name} of {kit_name} is missing")
    for name in ours_by_name:
        if name not in kit_by_name:
            differences.append(f"{our_name}: device {name} is not in {kit_name}")
    pairs = [(ours_by_name[d.name], d) for d in kit_devices if d.name in ours_by_name]
    for mine, theirs_device in pairs:
        if mine.model != theirs_device.model:
            differences.append(f"{our_name} {mine.name}: model {mine.model} against the kit's {theirs_device.model}")
        for label, value, reference in (("W", mine.w_um, theirs_device.w_um), ("L", mine.l_um, theirs_device.l_um)):
            if abs(value - reference) > 1e-9:
                differences.append(
                    f"{our_name} {mine.name}: {label} {format_um(value)} um against the kit's {format_um(reference)} um"
                )
    if differences:
        return differences

    problem = _match_connections(pairs, set(our_ports))
    if problem:
        mine, theirs_device = problem
        differences.append(
            f"{our_name} {mine.name}: d g s b {' '.join(mine.terminals)} match the kit's "
            f"{' '.join(theirs_device.terminals)} under no renaming of internal nets"
        )
    return differences


def _match_connections(pairs, ports):
    """None if a renaming of internal nets maps every pair, else the pair where the search got stuck."""
    forward, backward = {}, {}
    deepest = [0]

    def bind(mine, theirs, undo):
        if mine in ports or theirs in ports:
            return mine == theirs
        if mine in forward:
            return forward[mine] == theirs
        if theirs in backward:
            return False
        forward[mine], backward[theirs] = theirs, mine
        undo.append(mine)
        return True

    def release(undo):
        for mine in undo:
            del backward[forward.pop(mine)]
        undo.clear()

    def search(index):
        deepest[0] = max(deepest[0], index)
        if index == len(pairs):
            return True
        mine, theirs = pairs[index]
        # drain and source are symmetric, so either orientation may match
        for drain, source in ((mine.drain, mine.source), (mine.source, mine.drain)):
            undo = []
            if (bind(mine.gate, theirs.gate, undo) and bind(mine.bulk, theirs.bulk, undo)
                    and bind(drain, theirs.drain, undo) and bind(source, theirs.source, undo)
                    and search(index + 1)):
                return True
            release(undo)
        return False

    if search(0):
        return None
    return pairs[deepest[0]]


def twin_check(cell_name: str, cells_dir=CELLS, kit_spice=None) -> list[str]:
    cell = _short(cell_name)
    twin = kit.twin_name(cell)
    ours = read_netlist(Path(cells_dir) / f"{twin}.spice")
    if len(ours) != 1 or ours[0][0] != twin:
        return [f"{Path(cells_dir) / (twin + '.spice')} must hold exactly the subckt {twin}"]
    theirs = read_netlist(kit_spice or kit.cell_spice(), [kit.kit_name(cell)])
    return compare(ours[0], theirs[0])


def check_all(cells_dir=CELLS, kit_spice=None) -> None:
    differences = []
    for cell in kit.TWINS:
        load_cell(kit.twin_name(cell), cells_dir)
        differences += twin_check(cell, cells_dir, kit_spice)
    if differences:
        raise CellError("twin check failed:\n" + "\n".join(differences))


def main_cells(out_dir=None) -> int:
    """Write the twins into build/cells (signoff compares them with the committed cells/), then check both."""
    out_dir = Path(out_dir) if out_dir else kit.BUILD / "cells"
    written = write_all(out_dir)
    check_all(out_dir)
    check_all()
    print(f"wrote {len(written)} files to {out_dir}, twin check passed for {len(kit.TWINS)} cells")
    return 0
