import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pincap import kit, ngspice
from pincap.cells import (
    CELLS, CellError, check_all, format_um, geometry_um, kit_cells, legal_net, load_cell, netlist_text,
    cdl_text, read_cdl, read_netlist, toml_text, twin_check,
)
from pincap.conditions import evaluate

CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"
TWINS = [kit.twin_name(cell) for cell in kit.TWINS]
VDD = 1.8


def copy_cells(tmp_path):
    target = tmp_path / "cells"
    shutil.copytree(CELLS, target)
    return target


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# netlist contents

def test_clkinv_4_devices():
    cell = load_cell("uf_clkinv_4")
    nfets = [d for d in cell.devices if d.polarity == 1]
    pfets = [d for d in cell.devices if d.polarity == -1]
    assert len(nfets) == 4 and len(pfets) == 6
    assert {(d.model, d.w_um, d.l_um) for d in nfets} == {("sky130_fd_pr__nfet_01v8", 0.42, 0.15)}
    assert {(d.model, d.w_um, d.l_um) for d in pfets} == {("sky130_fd_pr__pfet_01v8_hvt", 1.00, 0.15)}
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cell.internal_nets() == []
    assert cell.function == {"Y": "!A"} and cell.three_state == {"Y": ""}


def test_scale_resolution_by_hand():
    # 420000u is 0.42e-6 as a number and one unit is 1 um under .option scale=1.0u
    assert geometry_um("420000u", "test") == 0.42
    assert geometry_um("1e+06u", "test") == 1.0
    assert geometry_um("150000u", "test") == 0.15
    assert format_um(0.42) == "0.42" and format_um(1.0) == "1.00" and format_um(0.3) == "0.30"
    (_, _, devices), = read_netlist(kit.cell_spice(), ["sky130_fd_sc_hd__a21oi_1"])
    assert {(d.w_um, d.l_um) for d in devices if d.polarity == 1} == {(0.65, 0.15)}


def test_unscaled_or_garbled_geometry_fails():
    # 0.42u written for a simulator without the scale option would be 4.2e-7 um here
    with pytest.raises(CellError, match="outside"):
        geometry_um("0.42u", "test")
    with pytest.raises(CellError, match="not a SPICE number"):
        geometry_um("0.4x2", "test")


def test_net_renaming():
    assert legal_net("a_27_47#") == "n27_47"
    assert legal_net("Y") == "Y"
    with pytest.raises(CellError, match="no rule"):
        legal_net("sky130_fd_sc_hd__conb_1_0/HI")
    cell = load_cell("uf_mux2i_1")
    assert cell.internal_nets() == ["n283_205", "n27_297", "n193_47", "n204_297", "n27_47"]
    assert cell.device("X4").gate == "n283_205"


def test_area_from_lef_size():
    assert load_cell("uf_clkinv_4").area == pytest.approx(3.22 * 2.72, abs=1e-9)
    assert load_cell("uf_buf_8").area == pytest.approx(5.52 * 2.72, abs=1e-9)


def test_committed_files_are_current():
    for cell in kit_cells():
        assert (CELLS / f"{cell.name}.spice").read_text() == netlist_text(cell)
        assert (CELLS / f"{cell.name}.cdl").read_text() == cdl_text(cell)
    assert (CELLS / "cells.toml").read_text() == toml_text(kit_cells())


@pytest.mark.parametrize("name", TWINS)
def test_cdl_matches_netlist(name):
    cell = load_cell(name)
    cdl_name, ports, pins, devices = read_cdl(CELLS / f"{name}.cdl")
    assert (cdl_name, ports, devices) == (cell.name, cell.ports, cell.devices)
    assert {p for p, d in pins.items() if d == "I"} == set(cell.inputs)
    assert {p for p, d in pins.items() if d == "O"} == set(cell.outputs)
    assert {p for p, d in pins.items() if d == "B"} == set(cell.supplies) == {"VPWR", "VGND", "VPB", "VNB"}


# twin check

@pytest.mark.parametrize("name", TWINS)
def test_twin_check_passes(name):
    assert twin_check(name) == []


def test_check_all_passes():
    check_all()


def test_doubled_nfet_length_fails(tmp_path):
    cells = copy_cells(tmp_path)
    edit(cells / "uf_a21oi_1.spice", "X5 Y A1 n199_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
         "X5 Y A1 n199_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.30")
    differences = twin_check("uf_a21oi_1", cells)
    assert differences[0] == "uf_a21oi_1 X5: L 0.30 um against the kit's 0.15 um"
    with pytest.raises(CellError, match="X5: L 0.30"):
        check_all(cells)


def test_fault_patch_fails_on_length(tmp_path):
    patch = FAULTS / "a21oi_nfet_length.patch"
    preamble = patch.read_text().split("\n---", 1)[0]
    assert preamble.startswith("Deliberate test bug")
    copy_cells(tmp_path)
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    differences = twin_check("uf_a21oi_1", tmp_path / "cells")
    assert differences == ["uf_a21oi_1 X0: L 0.30 um against the kit's 0.15 um"]


def test_width_and_model_differences_named(tmp_path):
    cells = copy_cells(tmp_path)
    edit(cells / "uf_ebufn_2.spice", "X6 VPWR TE_B n320_309 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94",
         "X6 VPWR TE_B n320_309 VPB sky130_fd_pr__pfet_01v8 w=0.64")
    assert twin_check("uf_ebufn_2", cells) == [
        "uf_ebufn_2 X6: model sky130_fd_pr__pfet_01v8 against the kit's sky130_fd_pr__pfet_01v8_hvt",
        "uf_ebufn_2 X6: W 0.64 um against the kit's 0.94 um",
    ]


def test_swapped_drain_source_and_renamed_net_pass(tmp_path):
    cells = copy_cells(tmp_path)
    path = cells / "uf_a21oi_1.spice"
    edit(path, "X0 n199_47 A2 VGND VNB", "X0 VGND A2 n199_47 VNB")
    path.write_text(path.read_text().replace("n113_297", "pull_up"))
    assert twin_check("uf_a21oi_1", cells) == []


def test_changed_connection_fails(tmp_path):
    cells = copy_cells(tmp_path)
    edit(cells / "uf_a21oi_1.spice", "X3 VGND B1 Y VNB", "X3 VGND A1 Y VNB")
    differences = twin_check("uf_a21oi_1", cells)
    assert len(differences) == 1 and "X3" in differences[0] and "no renaming" in differences[0]

    # two internal nets merged into one
    cells = copy_cells(tmp_path / "merged")
    path = cells / "uf_mux2i_1.spice"
    path.write_text(path.read_text().replace("n193_47", "n27_47"))
    assert "no renaming" in twin_check("uf_mux2i_1", cells)[0]


def test_port_order_fails(tmp_path):
    cells = copy_cells(tmp_path)
    edit(cells / "uf_nor3_1.spice", ".subckt uf_nor3_1 A B C", ".subckt uf_nor3_1 B A C")
    assert twin_check("uf_nor3_1", cells)[0].startswith("uf_nor3_1: ports B A C")


def test_garbled_line_fails(tmp_path):
    with pytest.raises(CellError, match=r"garbled_netlist.spice:6: expected"):
        read_netlist(CASES / "garbled_netlist.spice")
    cells = copy_cells(tmp_path)
    shutil.copy(CASES / "garbled_netlist.spice", cells / "uf_a21oi_1.spice")
    with pytest.raises(CellError, match=":6: expected"):
        twin_check("uf_a21oi_1", cells)
    with pytest.raises(CellError, match=":6: expected"):
        check_all(cells)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(CellError, match="has no cell uf_nand2_1"):
        load_cell("uf_nand2_1")
    with pytest.raises(CellError, match="no netlist"):
        twin_check("uf_nand2_1")
    cells = copy_cells(tmp_path)
    (cells / "uf_buf_8.spice").unlink()
    with pytest.raises(CellError, match="no netlist"):
        check_all(cells)
    with pytest.raises(CellError, match="no subckt sky130_fd_sc_hd__nokit_1"):
        read_netlist(kit.cell_spice(), ["sky130_fd_sc_hd__nokit_1"])


def test_cell_table_must_agree(tmp_path):
    cells = copy_cells(tmp_path)
    edit(cells / "cells.toml", 'ports = ["A1", "A2", "B1",', 'ports = ["A2", "A1", "B1",')
    with pytest.raises(CellError, match="cells.toml ports"):
        load_cell("uf_a21oi_1", cells)
    cells = copy_cells(tmp_path / "function")
    edit(cells / "cells.toml", 'function = { Y = "!((A1&A2)|B1)" }', 'function = { Y = "!((A1&A3)|B1)" }')
    with pytest.raises(CellError, match="not inputs"):
        load_cell("uf_a21oi_1", cells)


# functions by ngspice

DECK = (CASES / "cell_function_op.sp").read_text()


def input_vectors(cell):
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((False, True), repeat=len(cell.inputs))]


def function_deck(cell, vectors):
    sources = "\n".join(f"V{pin} {pin.lower()} 0 0" for pin in cell.inputs)
    pulls = "\n".join(f"Rpull{pin} {pin.lower()} mid 1meg" for pin in cell.outputs)
    steps = []
    for index, vector in enumerate(vectors):
        steps += [f"alter V{pin} dc={VDD if high else 0}" for pin, high in vector.items()]
        steps += ["op", f"echo vector {index}"]
        steps += [f"print v({pin.lower()})" for pin in cell.outputs]
        steps.append("destroy all")
    return DECK.format(
        cell=cell.name, models=kit.models_text("tt"), netlist=CELLS / f"{cell.name}.spice", vdd=VDD, mid=VDD / 2,
        sources=sources, nodes=" ".join(p.lower() for p in cell.ports), pulls=pulls, steps="\n".join(steps),
    )


def read_vectors(output, cell, count):
    """Output voltages per vector from the printed values, in vector order."""
    results = {}
    current = None
    for line in output.splitlines():
        marker = re.fullmatch(r"\s*vector (\d+)\s*", line)
        value = re.fullmatch(r"\s*v\((\w+)\)\s*=\s*(\S+)\s*", line)
        if marker:
            current = int(marker.group(1))
            results[current] = {}
        elif value and current is not None:
            results[current][value.group(1)] = float(value.group(2))
    table = []
    for index in range(count):
        row = results.get(index, {})
        missing = [pin for pin in cell.outputs if pin.lower() not in row]
        if missing:
            raise AssertionError(f"{cell.name} vector {index}: no value for {missing}")
        table.append({pin: row[pin.lower()] for pin in cell.outputs})
    return table


def run_function_check(job):
    name, folder = job
    cell = load_cell(name)
    vectors = input_vectors(cell)
    output = ngspice.run(function_deck(cell, vectors), Path(folder))
    return name, vectors, read_vectors(output, cell, len(vectors))


def expected_level(cell, output, vector):
    """Rail voltage that the function asks for, or None where the output must float."""
    condition = cell.three_state[output]
    if condition and evaluate(condition, vector):
        return None
    return VDD if evaluate(cell.function[output], vector) else 0.0


def level_holds(voltage, expected):
    """Within 10 percent of VDD of the rail, or of the mid-rail pull where the output floats."""
    target = VDD / 2 if expected is None else expected
    return abs(voltage - target) <= 0.1 * VDD


def mismatches(cell, vectors, table):
    found = []
    for vector, voltages in zip(vectors, table):
        for output, voltage in voltages.items():
            expected = expected_level(cell, output, vector)
            if not level_holds(voltage, expected):
                found.append(f"{cell.name} {output} at {vector}: {voltage:.3f} V, expected "
                             + ("floating" if expected is None else f"{expected} V"))
    return found


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    root = tmp_path_factory.mktemp("function_op")
    jobs = [(name, str(root / name)) for name in TWINS]
    return {name: (vectors, table) for name, vectors, table in ngspice.run_all(run_function_check, jobs, count=2)}


def test_level_limits():
    assert level_holds(VDD - 0.179, VDD) and not level_holds(VDD - 0.181, VDD)
    assert level_holds(0.179, 0.0) and not level_holds(0.181, 0.0)
    assert level_holds(0.9 + 0.179, None) and not level_holds(0.9 - 0.181, None)
    assert not level_holds(VDD, None) and not level_holds(0.0, None)


@pytest.mark.parametrize("name", TWINS)
def test_function_by_ngspice(operating_points, name):
    cell = load_cell(name)
    vectors, table = operating_points[name]
    assert len(vectors) == 2 ** len(cell.inputs)
    assert mismatches(cell, vectors, table) == []


def test_wrong_functions_are_caught(operating_points):
    cell = load_cell("uf_clkinv_4")
    cell.function = {"Y": "A"}
    assert len(mismatches(cell, *operating_points["uf_clkinv_4"])) == 2

    cell = load_cell("uf_mux2i_1")
    cell.function = {"Y": "!((A0&S)|(A1&!S))"}
    assert len(mismatches(cell, *operating_points["uf_mux2i_1"])) == 4

    # driven output taken for a floating one, and the reverse
    cell = load_cell("uf_ebufn_2")
    cell.three_state = {"Z": "!TE_B"}
    assert len(mismatches(cell, *operating_points["uf_ebufn_2"])) == 4
    cell.three_state = {"Z": ""}
    assert len(mismatches(cell, *operating_points["uf_ebufn_2"])) == 2
