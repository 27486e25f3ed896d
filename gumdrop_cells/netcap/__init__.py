"""Extracted capacitance of the nets of matched groups."""

from gumdrop_cells.netcap.measure import LIMIT, Comparison, Row, measure, roles, spread_line, table
from gumdrop_cells.netcap.spice import NetcapError, Subcircuit, net_of, parse_value, read_subcircuit
