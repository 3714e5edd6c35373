"""Write caps_bilinear_tt_025C_1v80.json from the caps step of the march before its batching.

That march is the parent of commit ceedcca, with caps_bilinear_march.patch on top so that an input
pin is marched over today's window (ramp start to its 50 percent crossing) and an output with its
driver off over the 20 to 80 percent one. Run from this checkout with today's tables and timing built:
    git archive ceedcca^ | tar -x -C /tmp/before
    patch -d /tmp/before -p1 < tests/cases/caps_bilinear_march.patch
    build/venv/bin/python tests/cases/caps_bilinear_case.py /tmp/before > tests/cases/caps_bilinear_tt_025C_1v80.json
"""

import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNER = "tt_025C_1v80"
CELLS = ("uf_a21oi_1", "uf_buf_8", "uf_clkinv_4", "uf_ebufn_2", "uf_mux2i_1", "uf_nor3_1")
PARTS = ("total_ff", "gate_ff", "overlap_ff", "miller_ff", "conducted_ff")

# The old march reads this checkout's timing and tables, and its caps output is taken from stdout,
# so nothing under build/ is written. The cache keys of the tables have changed since that march,
# so each table's path is worked out here and handed over by its tag.
OLD_CAPS = """
import json, sys
from pathlib import Path
from pincap import caps, tables
paths = json.load(sys.stdin)
tables.table_path = lambda geometry, process, temp: Path(paths[geometry.tag])
print(json.dumps(caps.characterise(sys.argv[1], sys.argv[2])))
"""


def table_paths() -> dict:
    sys.path.insert(0, str(ROOT))
    from pincap import caps, cells, kit, tables

    corner = kit.corner(CORNER)
    paths = {}
    for name in CELLS:
        for geometry in caps.geometries(cells.load_cell(name)):
            paths[geometry.tag] = str(tables.table_path(geometry, corner.process, corner.temp))
    return paths


def old_caps(checkout: Path, cell: str, paths: dict) -> dict:
    env = os.environ | {"PINCAP_BUILD": str(ROOT / "build"), "OPENBLAS_NUM_THREADS": "1"}
    done = subprocess.run([sys.executable, "-c", OLD_CAPS, cell, CORNER], cwd=checkout, env=env,
                          input=json.dumps(paths), capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"old march of {cell} failed:\n{done.stderr}")
    return json.loads(done.stdout)


def case_of(caps: dict) -> dict:
    pins = {pin: {edge: {key: found[key] for key in PARTS + ("side", "slew_ns", "load_ff", "range_ff", "min_at", "max_at")}
                  for edge, found in edges.items()} for pin, edges in caps["pins"].items()}
    outputs = {output: {edge: [{key: state[key] for key in PARTS + ("side", "slew_ns", "by_slew")}
                               for state in found["states"]] for edge, found in edges.items()}
               for output, edges in caps["outputs"].items()}
    unseen = [{key: point[key] for key in PARTS + ("pin", "edge", "side", "vdd", "slew_ns", "load_ff")}
              for point in caps["unseen"]]
    return {"vdd": caps["vdd"], "pins": pins, "unseen": unseen, "dc_threshold": caps["dc_threshold"], "outputs": outputs}


def main(checkout: str) -> None:
    checkout = Path(checkout).resolve()
    if not (checkout / "pincap" / "iam.py").is_file():
        raise SystemExit(f"no checkout of the march in {checkout}")
    if "SLEW_WINDOW" not in (checkout / "pincap" / "iam.py").read_text():
        raise SystemExit(f"{checkout} lacks tests/cases/caps_bilinear_march.patch")
    paths = table_paths()
    cells = {cell: case_of(old_caps(checkout, cell, paths)) for cell in CELLS}
    print(json.dumps({"generated_by": "tests/cases/caps_bilinear_case.py", "corner": CORNER, "cells": cells}, indent=1))


if __name__ == "__main__":
    main(sys.argv[1])
