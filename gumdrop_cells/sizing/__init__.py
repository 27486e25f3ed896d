"""Batch ngspice runs of the project's benches on the schematic, for sizing studies."""
