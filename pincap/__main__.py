"""Command line: one subcommand a flow step."""

import argparse
import json
import sys

from . import kit


def _tables(args) -> int:
    from . import caps, cells, tables

    wanted = {}
    for name in args.cells:
        for g in caps.geometries(cells.load_cell(name)):
            wanted[g.tag] = g
    # the plan's extra device, so every model of the twins has a table
    extra = tables.Geometry("pfet_01v8", 1.0, 0.15)
    wanted.setdefault(extra.tag, extra)

    # one session a geometry and process reaches every temperature of that process
    corners = [kit.corner(name) for name in args.corners]
    for process in dict.fromkeys(c.process for c in corners):
        temps = sorted({c.temp for c in corners if c.process == process})
        paths = tables.build(list(wanted.values()), process, temps)
        for (tag, temp), path in paths.items():
            meta = json.loads((path.parent / "table.json").read_text())
            cost = f", {meta['cpu_ms_a_point']:.2f} ms CPU a point" if "cpu_ms_a_point" in meta else ""
            print(f"table {process} {temp:g} C {tag}: {meta['points']} points, {meta['failed']} failed{cost} "
                  f"({path.parent.name[:16]})")
    return 0


def _geometry(args) -> int:
    from .geometry import main_geometry

    return main_geometry()


def _cells(args) -> int:
    from .cells import main_cells

    return main_cells(args.into) or 0


def _timing(args) -> int:
    from .timing import main_timing

    return main_timing(args.corners, args.cells) or 0


def _caps(args) -> int:
    from .caps import main_caps

    return main_caps(args.corners, args.cells) or 0


def _cost(args) -> int:
    from .caps import main_cost

    return main_cost(args.corners)


def _reference(args) -> int:
    from .reference import main_reference

    return main_reference(args.corners, args.cells) or 0


def _lib(args) -> int:
    from .liberty import main_lib

    return main_lib(args.corners, args.cells) or 0


def _merge(args) -> int:
    from .liberty import corner_key, left_out, merge

    keys = left_out()
    for name in args.corners:
        if corner_key(name) in keys:
            print(f"{name}: left out by signoff/pending, so nothing is merged")
            continue
        print(merge(name))
    return 0


def _gates(args) -> int:
    from .gates import main_gates

    return main_gates(args.corners, args.cells)


def _paths(args) -> int:
    from .paths import main_paths

    return main_paths(args.corners, args.designs)


STEPS = {
    "tables": _tables, "geometry": _geometry, "cells": _cells, "timing": _timing, "caps": _caps, "cost": _cost,
    "reference": _reference,
    "lib": _lib, "merge": _merge, "gates": _gates, "paths": _paths,
}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="pincap")
    parser.add_argument("step", choices=sorted(STEPS))
    parser.add_argument("--corners", nargs="+", default=kit.DEFAULT_CORNERS)
    parser.add_argument("--cells", nargs="+", default=["uf_clkinv_4"])
    parser.add_argument("--into", help="folder for the cells step (default build/cells)")
    parser.add_argument("--designs", nargs="+", help="designs of the paths step (default every one in designs/)")
    args = parser.parse_args(argv)
    for name in args.corners:
        kit.corner(name)
    return STEPS[args.step](args)


if __name__ == "__main__":
    sys.exit(main())
