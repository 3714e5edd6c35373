"""Where each step leaves its files."""

from pathlib import Path

from . import kit


def _twin(cell_name: str) -> str:
    return kit.twin_name(cell_name.removeprefix("uf_"))


def netlist_path(cell_name: str) -> Path:
    return kit.ROOT / "cells" / f"{_twin(cell_name)}.spice"


def index_path(cell_name: str, corner_name: str) -> Path:
    """The timing step's result of one cell and corner, which holds both indexes."""
    return kit.BUILD / "timing" / corner_name / f"{_twin(cell_name)}.json"


def timing_path(cell_name: str, corner_name: str) -> Path:
    return index_path(cell_name, corner_name)


def caps_path(cell_name: str, corner_name: str) -> Path:
    return kit.BUILD / "caps" / corner_name / f"{cell_name}.json"


def reference_path(cell_name: str, corner_name: str) -> Path:
    return kit.BUILD / "reference" / corner_name / f"{_twin(cell_name)}.json"


def cell_path(twin: str, corner_name: str) -> Path:
    return kit.BUILD / "lib" / corner_name / f"{twin}.lib"


def merged_path(corner_name: str) -> Path:
    return kit.BUILD / "lib" / f"pincap_{corner_name}.lib"


def library_path(corner_name: str) -> Path:
    return merged_path(corner_name)
