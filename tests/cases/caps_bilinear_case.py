"""Write caps_bilinear_tt_025C_1v80.json from the caps step's output of the march before its batching.

Run from a checkout of that march with today's tables built, after its caps step:
    python tests/cases/caps_bilinear_case.py build/caps/tt_025C_1v80 > tests/cases/caps_bilinear_tt_025C_1v80.json
"""

import json
import sys
from pathlib import Path

PARTS = ("total_ff", "gate_ff", "overlap_ff", "miller_ff", "conducted_ff")


def case_of(caps: dict) -> dict:
    pins = {pin: {edge: {key: found[key] for key in PARTS + ("side", "slew_ns", "load_ff", "range_ff", "min_at", "max_at")}
                  for edge, found in edges.items()} for pin, edges in caps["pins"].items()}
    outputs = {output: {edge: [{key: state[key] for key in PARTS + ("side", "slew_ns", "by_slew")}
                               for state in found["states"]] for edge, found in edges.items()}
               for output, edges in caps["outputs"].items()}
    unseen = [{key: point[key] for key in PARTS + ("pin", "edge", "side", "vdd", "slew_ns", "load_ff")}
              for point in caps["unseen"]]
    return {"vdd": caps["vdd"], "pins": pins, "unseen": unseen, "dc_threshold": caps["dc_threshold"], "outputs": outputs}


def main(folder: str) -> None:
    paths = sorted(Path(folder).glob("*.json"))
    if not paths:
        raise SystemExit(f"no caps output in {folder}")
    corners = {json.loads(path.read_text())["corner"] for path in paths}
    if len(corners) != 1:
        raise SystemExit(f"caps output of several corners: {sorted(corners)}")
    cells = {path.stem: case_of(json.loads(path.read_text())) for path in paths}
    print(json.dumps({"generated_by": "tests/cases/caps_bilinear_case.py", "corner": corners.pop(), "cells": cells}, indent=1))


if __name__ == "__main__":
    main(sys.argv[1])
