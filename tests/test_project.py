import ast
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from pincap import gates, kit

ROOT = kit.ROOT
CONFIG = tomllib.loads((ROOT / "signoff" / "pincap.toml").read_text())
PENDING = dict(gates.pending_rows())

# the faults that the specification names, by the key each stands under while its part is missing
SPECIFICATION_FAULTS = {
    "miller_factor_one": "pincap-faults:miller_factor_one",
    "mux2i_1_select_rise_fall_swap": "pincap-faults:mux2i_1_select_rise_fall_swap",
    "pf_written_as_ff": "pincap-faults:pf_written_as_ff",
    "a21oi_nfet_length": "pincap-faults:a21oi_nfet_length",
    "ebufn_2_driver_enabled": "pincap-faults:ebufn_2_driver_enabled",
}


@pytest.mark.parametrize("fault", CONFIG["fault"], ids=lambda f: f["name"])
def test_fault_patch_is_marked_and_applies(fault):
    path = ROOT / fault["patch"]
    assert path.read_text().lower().startswith("deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_every_specification_fault_is_an_entry_or_pending():
    entries = {f["name"] for f in CONFIG["fault"]}
    for name, key in SPECIFICATION_FAULTS.items():
        assert name in entries or key in PENDING, name


def test_every_twin_and_corner_is_built_or_pending():
    built = {c["name"] for c in CONFIG.get("corner", []) if c.get("lib")}
    for corner in kit.CORNERS:
        if corner not in built:
            assert f"pincap:liberty:{corner}/present" in PENDING, corner
    for corner in built:
        library = (ROOT / "build" / "lib" / f"pincap_{corner}.lib")
        text = library.read_text() if library.is_file() else ""
        for cell in CONFIG["library"]["cells"]:
            if f'cell ("{cell}")' not in text:
                assert f"pincap:liberty:{cell}/{corner}/present" in PENDING, (cell, corner)


def test_listed_misses_stand_on_the_pending_list():
    for path in (ROOT / "tests").glob("test_*.py"):
        for key in re.findall(r"listed miss: ([\w:.-]+)", path.read_text()):
            assert key in PENDING, (path.name, key)


def test_no_accuracy_gate_on_the_pending_list():
    assert gates.gates_on_pending_list(gates.pending_rows()) == []


def test_pending_rows_have_reasons():
    for key, reason in gates.pending_rows():
        assert reason, key


# imports among the package's own modules

def imported_modules(path: Path, package: str, modules: set[str]) -> set[str]:
    """Own modules that one file imports, at module level or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            names = [alias.name.split(".") for alias in node.names]
            found |= {parts[1] for parts in names if parts[0] == package and len(parts) > 1}
        elif isinstance(node, ast.ImportFrom):
            parts = node.module.split(".") if node.module else []
            if node.level == 0:
                if not parts or parts[0] != package:
                    continue
                parts = parts[1:]
            if parts:
                found.add(parts[0])
            else:
                found |= {alias.name for alias in node.names if alias.name in modules}
    return found & modules


def import_cycle(folder: Path) -> list[str] | None:
    """The first circle of imports among the modules of a package folder, as module names, or None."""
    modules = {path.stem for path in folder.glob("*.py")}
    graph = {path.stem: sorted(imported_modules(path, folder.name, modules) - {path.stem})
             for path in folder.glob("*.py")}
    done, trail = set(), []

    def visit(module):
        if module in trail:
            return trail[trail.index(module):] + [module]
        if module in done:
            return None
        trail.append(module)
        for target in graph[module]:
            cycle = visit(target)
            if cycle:
                return cycle
        trail.pop()
        done.add(module)
        return None

    for module in sorted(graph):
        cycle = visit(module)
        if cycle:
            return cycle
    return None


def test_package_imports_form_no_cycle():
    cycle = import_cycle(ROOT / "pincap")
    assert cycle is None, "pincap modules import each other in a circle: " + " -> ".join(cycle)


def test_import_cycle_is_found(tmp_path):
    package = tmp_path / "loop"
    package.mkdir()
    (package / "__init__.py").write_text("")
    (package / "first.py").write_text("from . import second\n")
    (package / "second.py").write_text("def back():\n    from loop.first import back\n")
    assert import_cycle(package) == ["first", "second", "first"]
