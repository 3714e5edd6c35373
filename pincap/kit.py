"""Where the sky130 kit keeps what we read, and the corners we characterise."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("PINCAP_BUILD", ROOT / "build"))

KIT_LIBRARY = "sky130_fd_sc_hd"
TWINS = ["clkinv_4", "nor3_1", "a21oi_1", "mux2i_1", "ebufn_2", "buf_8"]

# the models' own temperature range; anything outside is an extrapolation
MODEL_TEMP_RANGE = (-40.0, 125.0)


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set")
    path = Path(value) / os.environ.get("PDK", "sky130A")
    if not path.is_dir():
        raise KitError(f"no kit at {path}")
    return path


def models_lib() -> Path:
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def models_section(library: Path, process: str) -> list[str]:
    """The lines of one process section of the kit's combined library, each include by its whole path.

    We include the section's files directly because ngspice 45 took 7.4 s to load a `.lib` line of
    the combined library and 0.26 s for the same files, with identical results.
    """
    if not library.is_file():
        raise KitError(f"no model library at {library}")
    lines, inside, closed = [], False, False
    for number, raw in enumerate(library.read_text().splitlines(), start=1):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if not inside:
            inside = keyword == ".lib" and words[1:] == [process]
            continue
        if keyword == ".endl":
            closed = True
            break
        if keyword in (".include", ".inc"):
            if len(words) != 2:
                raise KitError(f"{library}:{number}: cannot read {raw.strip()!r}")
            path = library.parent / words[1].strip("\"'")
            if not path.is_file():
                raise KitError(f"{library}:{number}: no file {path}")
            lines.append(f'.include "{path}"')
        elif keyword == ".param":
            lines.append(raw.strip())
        else:
            raise KitError(f"{library}:{number}: unexpected line in section {process}: {raw.strip()!r}")
    if not closed:
        raise KitError(f"{library} has no closed section {process}")
    if not lines:
        raise KitError(f"section {process} of {library} is empty")
    return lines


def models_text(process: str) -> str:
    return "\n".join(models_section(models_lib(), process))


def models_dir() -> Path:
    return models_lib().parent


def cell_spice() -> Path:
    return pdk_root() / "libs.ref" / KIT_LIBRARY / "spice" / f"{KIT_LIBRARY}.spice"


def cell_lef() -> Path:
    return pdk_root() / "libs.ref" / KIT_LIBRARY / "lef" / f"{KIT_LIBRARY}.lef"


def kit_liberty(corner_name: str) -> Path | None:
    path = pdk_root() / "libs.ref" / KIT_LIBRARY / "lib" / f"{KIT_LIBRARY}__{corner_name}.lib"
    return path if path.is_file() else None


_KIT_CORNER = re.compile(r"(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)")


@dataclass(frozen=True)
class KitCorner:
    """One corner that the kit ships a Liberty for, read from the file's name."""
    name: str
    process: str
    temp: float
    vdd: float
    path: Path


def kit_corners(folder: Path | None = None) -> list[KitCorner]:
    """Every corner of the kit's Liberty folder, by file name; the _ccsnoise copies are left out."""
    folder = Path(folder) if folder is not None else pdk_root() / "libs.ref" / KIT_LIBRARY / "lib"
    if not folder.is_dir():
        raise KitError(f"no kit Liberty folder at {folder}")
    found = []
    for path in sorted(folder.glob(f"{KIT_LIBRARY}__*.lib")):
        name = path.name.removeprefix(f"{KIT_LIBRARY}__").removesuffix(".lib")
        match = _KIT_CORNER.fullmatch(name)
        if match is None:
            continue
        process, minus, degrees, volts, hundredths = match.groups()
        temp = -float(degrees) if minus else float(degrees)
        found.append(KitCorner(name, process, temp, int(volts) + int(hundredths) / 100, path))
    return found


def nearest_kit_corner(ours: "Corner", shipped: list[KitCorner] | None = None) -> KitCorner:
    """The kit's corner of the same process that is nearest in temperature, then in voltage.

    A tie in both is settled towards the higher voltage and then the higher temperature, so the
    choice never hangs on the order of the files. Voltages are compared in hundredths of a volt,
    as the names write them, so 1.95 and 1.65 V are equally far from 1.80 V.
    """
    shipped = kit_corners() if shipped is None else shipped
    same = [c for c in shipped if c.process == ours.process]
    if not same:
        raise KitError(f"the kit ships no {ours.process} Liberty")
    return min(same, key=lambda c: (abs(c.temp - ours.temp), abs(round(100 * c.vdd) - round(100 * ours.vdd)),
                                    -c.vdd, -c.temp))


def header_liberty() -> Path:
    """The kit Liberty whose header (units, thresholds, derate) every file we write follows."""
    path = kit_liberty("tt_025C_1v80")
    if path is None:
        raise KitError("the kit's tt_025C_1v80 Liberty is missing")
    return path


def kit_name(cell: str) -> str:
    return f"{KIT_LIBRARY}__{cell}"


def twin_name(cell: str) -> str:
    return f"uf_{cell}"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def extrapolated(self) -> bool:
        low, high = MODEL_TEMP_RANGE
        return not (low <= self.temp <= high)


def _corner(process: str, temp: int) -> Corner:
    tag = f"n{-temp}" if temp < 0 else f"{temp:03d}"
    return Corner(f"{process}_{tag}C_1v80", process, 1.8, float(temp))


CORNERS = {c.name: c for c in (_corner(p, t) for t in (25, -55, 125) for p in ("tt", "ss", "ff"))}
DEFAULT_CORNERS = ["tt_025C_1v80"]


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}") from None
