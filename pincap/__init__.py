"""Device tables and Miller-aware pin capacitance for our sky130 twin cells."""

__version__ = "0.1.0"
