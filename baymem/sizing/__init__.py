"""Device sizing from gm/ID tables"""

from .corners import CORNER_NAMES, CORNERS, FAST, NOMINAL, SLOW, Corner, corner
from .design import Candidate, Requirement, Sized, SizingError, choose, greatest, least, size, weigh
from .kit import KitModelError, mim_capacitance, vth_mismatch_coefficient
from .lookup import TABLE_FOLDER, Point, Table, TableError, load_table, load_tables
from .memory import (
    CASCODE,
    CASCODE_BIAS_DIODE,
    DESIGN_CURRENT,
    FRAME_TIME,
    LARGEST_CURRENT,
    MEMORY,
    PEDESTAL_CURRENT,
    SIGNAL_CURRENT,
    STORAGE,
    size_cascode,
    size_memory,
)
from .ngspice import KIT, SimulationError

__all__ = [
    "Candidate",
    "CASCODE",
    "CASCODE_BIAS_DIODE",
    "CORNERS",
    "CORNER_NAMES",
    "Corner",
    "DESIGN_CURRENT",
    "FAST",
    "FRAME_TIME",
    "KIT",
    "KitModelError",
    "LARGEST_CURRENT",
    "MEMORY",
    "NOMINAL",
    "PEDESTAL_CURRENT",
    "Point",
    "Requirement",
    "SIGNAL_CURRENT",
    "SLOW",
    "STORAGE",
    "SimulationError",
    "Sized",
    "SizingError",
    "TABLE_FOLDER",
    "Table",
    "TableError",
    "choose",
    "corner",
    "greatest",
    "least",
    "load_table",
    "load_tables",
    "mim_capacitance",
    "size",
    "size_cascode",
    "size_memory",
    "vth_mismatch_coefficient",
    "weigh",
]
