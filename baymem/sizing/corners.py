"""Sizing corners"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

# Read the corners from the locked sign-off limits so the sizing cannot drift from them
REPOSITORY = Path(__file__).resolve().parents[2]
LIMITS_FILE = REPOSITORY / "signoff" / "dual_memory.limits.toml"

NOMINAL = "tt"
SLOW = "ss_cold"
FAST = "ff_hot"


@dataclass(frozen=True)
class Corner:
    """One process, temperature and supply corner of the memory sign-off."""

    name: str
    process: str
    temp: float
    vdd: float

    @property
    def section(self):
        """Section of cornerMOSlv.lib that holds this process corner."""
        return f"mos_{self.process}"


def load_corners(path=LIMITS_FILE):
    """Read the corner list of a sign-off limits file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"sign-off limits file {path} is missing")
    with path.open("rb") as handle:
        limits = tomllib.load(handle)

    # Check every entry before trusting it
    corners = []
    for entry in limits.get("corner", []):
        missing = [key for key in ("name", "process", "temp", "vdd") if key not in entry]
        if missing:
            raise ValueError(f"corner entry {entry} in {path} lacks {', '.join(missing)}")
        corners.append(Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"])))

    # Require the three corners the sizing names
    names = [corner.name for corner in corners]
    for name in (NOMINAL, SLOW, FAST):
        if name not in names:
            raise ValueError(f"{path} has no corner {name!r}, found {names}")
    return tuple(corners)


CORNERS = load_corners()
CORNER_NAMES = tuple(corner.name for corner in CORNERS)


def corner(name):
    """The corner called name, or a ValueError that lists the known ones."""
    for candidate in CORNERS:
        if candidate.name == name:
            return candidate
    raise ValueError(f"unknown corner {name!r}, expected one of {', '.join(CORNER_NAMES)}")
