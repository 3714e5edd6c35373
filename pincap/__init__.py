"""Device tables and Miller-aware pin capacitance for our sky130 twin cells."""

import os

# numpy's OpenBLAS would start a spinning thread a core on import, about 0.8 s of CPU a process,
# for arrays of a few values; set here so that every step and worker gets it before numpy loads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

__version__ = "0.1.0"
