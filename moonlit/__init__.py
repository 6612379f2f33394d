"""Layout primitives for sky130A analog design, drawn with klayout.db."""

__version__ = "0.1.0"
