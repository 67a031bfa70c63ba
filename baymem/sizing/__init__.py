"""Device sizing from gm/ID tables"""

from .corners import CORNER_NAMES, CORNERS, FAST, NOMINAL, SLOW, Corner, corner
from .design import Requirement, Sized, SizingError, greatest, least, size
from .lookup import TABLE_FOLDER, Point, Table, TableError, load_table, load_tables
from .memory import (
    CASCODE,
    CASCODE_BIAS,
    DESIGN_CURRENT,
    LARGEST_CURRENT,
    MEMORY,
    PEDESTAL_CURRENT,
    SIGNAL_CURRENT,
    size_cascode,
    size_cascode_bias,
    size_memory,
)
from .ngspice import KIT, SimulationError

__all__ = [
    "CASCODE",
    "CASCODE_BIAS",
    "CORNERS",
    "CORNER_NAMES",
    "Corner",
    "DESIGN_CURRENT",
    "FAST",
    "KIT",
    "LARGEST_CURRENT",
    "MEMORY",
    "NOMINAL",
    "PEDESTAL_CURRENT",
    "Point",
    "Requirement",
    "SIGNAL_CURRENT",
    "SLOW",
    "SimulationError",
    "Sized",
    "SizingError",
    "TABLE_FOLDER",
    "Table",
    "TableError",
    "corner",
    "greatest",
    "least",
    "load_table",
    "load_tables",
    "size",
    "size_cascode",
    "size_cascode_bias",
    "size_memory",
]
