"""Device sizing from requirements"""

import math
from dataclasses import dataclass

from baymem.devices import GRID_UM, Mos

from .corners import CORNER_NAMES, FAST, NOMINAL, SLOW, corner
from .lookup import TableError, load_tables
from .ngspice import KIT

FINGER_STEP_UM = 0.01
MIN_FINGER_UM = 0.15
MIN_LENGTH_UM = 0.13
TABLE_MODEL = "sg13_lv_nmos"
PICKS = ("shortest", "longest")


class SizingError(ValueError):
    """Requirements that no length in the tables can meet."""


@dataclass(frozen=True)
class Requirement:
    """What one device must do, stated at its design current.

    gm_over_id is the inversion level at the nominal corner and sets the width when given.
    max_vgs_slow is the headroom limit on Vgs at the slow corner. It sets the width when
    gm_over_id is absent and is checked otherwise. min_gain bounds gm/gds at every corner,
    max_gate_current_fast bounds the gate current at the fast corner. lengths lists the
    candidate gate lengths in um, all table lengths when empty. pick chooses among the lengths
    that meet every requirement, the shortest or the longest.
    """

    device: str
    current: float
    gm_over_id: float | None = None
    max_vgs_slow: float | None = None
    min_gain: float | None = None
    max_gate_current_fast: float | None = None
    fingers: int = 1
    lengths: tuple = ()
    pick: str = "shortest"
    model: str = TABLE_MODEL

    def __post_init__(self):
        if self.model != TABLE_MODEL:
            raise ValueError(f"{self.device}: no gm/ID tables for {self.model!r}, only for {TABLE_MODEL}")
        if not (math.isfinite(self.current) and self.current > 0):
            raise ValueError(f"{self.device}: drain current must be positive, got {self.current!r} A")
        if self.gm_over_id is None and self.max_vgs_slow is None:
            raise ValueError(f"{self.device}: give gm_over_id or max_vgs_slow to set the width")
        if self.gm_over_id is not None and not self.gm_over_id > 0:
            raise ValueError(f"{self.device}: gm/ID must be positive, got {self.gm_over_id!r} /V")
        if self.max_vgs_slow is not None and not self.max_vgs_slow > 0:
            raise ValueError(f"{self.device}: Vgs limit must be positive, got {self.max_vgs_slow!r} V")
        if self.min_gain is not None and not self.min_gain > 1:
            raise ValueError(f"{self.device}: minimum gain gm/gds must exceed 1, got {self.min_gain!r}")
        if self.max_gate_current_fast is not None and not self.max_gate_current_fast > 0:
            raise ValueError(
                f"{self.device}: gate current limit must be positive, got {self.max_gate_current_fast!r} A"
            )
        if self.fingers < 1:
            raise ValueError(f"{self.device}: finger count must be at least 1, got {self.fingers}")
        if self.pick not in PICKS:
            raise ValueError(f"{self.device}: pick must be one of {', '.join(PICKS)}, got {self.pick!r}")
        for length in self.lengths:
            if length < MIN_LENGTH_UM - 1e-9 or abs(length / GRID_UM - round(length / GRID_UM)) > 1e-6:
                raise ValueError(f"{self.device}: candidate L {length} um is under 0.13 um or off the 5 nm grid")


def least(values):
    """Corner and value of the smallest entry of a corner-to-value mapping."""
    if not values:
        raise ValueError("no values to compare")
    name = min(values, key=lambda key: (values[key], CORNER_NAMES.index(key)))
    return name, values[name]


def greatest(values):
    """Corner and value of the largest entry of a corner-to-value mapping."""
    if not values:
        raise ValueError("no values to compare")
    name = max(values, key=lambda key: (values[key], -CORNER_NAMES.index(key)))
    return name, values[name]


@dataclass(frozen=True)
class Sized:
    """A sized device and its table operating point at every corner."""

    requirement: Requirement
    device: Mos
    points: dict

    def point(self, corner_name):
        corner(corner_name)
        return self.points[corner_name]

    def vgs(self, corner_name):
        return self.point(corner_name).vgs

    def gm(self, corner_name):
        return self.point(corner_name).gm_over_id * self.requirement.current

    def gain(self, corner_name):
        return self.point(corner_name).gain

    def gate_current(self, corner_name):
        return self.point(corner_name).ig_per_area * self.device.gate_area

    def gate_capacitance(self, corner_name):
        return self.point(corner_name).cgg_per_w * self.device.w

    @property
    def worst_gain(self):
        return least({name: self.gain(name) for name in self.points})

    @property
    def lowest_vgs(self):
        return least({name: self.vgs(name) for name in self.points})

    @property
    def highest_vgs(self):
        return greatest({name: self.vgs(name) for name in self.points})

    @property
    def largest_gate_current(self):
        return greatest({name: abs(self.gate_current(name)) for name in self.points})

    def report(self):
        """Lines that describe the device at every corner."""
        device = self.device
        lines = [
            f"{self.requirement.device}: W {device.w:g} um, L {device.l:g} um, {device.fingers} finger(s),"
            f" {self.requirement.current * 1e6:g} uA",
            "  corner    Vgs [V]  gm/ID [1/V]  gm/gds  IG [pA]  Cgg [fF]",
        ]
        for name in self.points:
            lines.append(
                f"  {name:<8} {self.vgs(name):8.3f} {self.point(name).gm_over_id:12.1f} {self.gain(name):7.1f}"
                f" {self.gate_current(name) * 1e12:8.2f} {self.gate_capacitance(name) * 1e15:9.2f}"
            )
        return lines


def _finger_width(width, fingers, round_up):
    """Finger width on the 10 nm finger step, up to cover a minimum or to the nearest."""
    steps = width / fingers / FINGER_STEP_UM
    steps = math.ceil(steps - 1e-9) if round_up else round(steps)
    return round(steps * FINGER_STEP_UM, 6)


def _try_length(requirement, tables, length):
    """Size the device at one length. Returns a Sized, or the reason the length fails."""
    current = requirement.current
    fingers = requirement.fingers

    # Find the width that sets the inversion level or meets the headroom
    try:
        if requirement.gm_over_id is not None:
            point = tables[NOMINAL].at_gm_over_id(length, requirement.gm_over_id)
            finger = _finger_width(current / point.id_per_w, fingers, round_up=False)
            if finger < MIN_FINGER_UM - 1e-9:
                return f"gm/ID {requirement.gm_over_id:g} /V needs a finger of {finger:g} um, under 0.15 um"
        else:
            point = tables[SLOW].at_vgs(length, requirement.max_vgs_slow)
            finger = max(MIN_FINGER_UM, _finger_width(current / point.id_per_w, fingers, round_up=True))
    except TableError as error:
        return str(error)
    device = Mos(requirement.model, round(finger * fingers, 6), length, fingers)

    # Evaluate every corner at the snapped width
    try:
        points = {name: tables[name].at_current_density(length, current / device.w) for name in CORNER_NAMES}
    except TableError as error:
        return str(error)
    sized = Sized(requirement, device, points)

    # Check the requirements on the snapped device
    failures = []
    if requirement.max_vgs_slow is not None and sized.vgs(SLOW) > requirement.max_vgs_slow + 1e-6:
        failures.append(f"Vgs {sized.vgs(SLOW):.3f} V at {SLOW} exceeds {requirement.max_vgs_slow:g} V")
    if requirement.min_gain is not None:
        name, gain = sized.worst_gain
        if gain < requirement.min_gain:
            failures.append(f"gm/gds {gain:.1f} at {name} is under {requirement.min_gain:g}")
    if requirement.max_gate_current_fast is not None:
        leakage = abs(sized.gate_current(FAST))
        if leakage > requirement.max_gate_current_fast:
            failures.append(
                f"gate current {leakage * 1e12:.2f} pA at {FAST} exceeds {requirement.max_gate_current_fast * 1e12:g} pA"
            )
    if failures:
        return f"W {device.w:g} um: " + ", ".join(failures)
    return sized


def size(requirement, kit=KIT, tables=None):
    """The shortest or longest candidate length, and its width, that meets every requirement."""
    if tables is None:
        tables = load_tables(kit)
    available = tables[NOMINAL].lengths
    lengths = sorted(set(requirement.lengths or available), reverse=requirement.pick == "longest")

    # Try lengths in the order of the pick and keep the first that passes
    reasons = []
    for length in lengths:
        outcome = _try_length(requirement, tables, length)
        if isinstance(outcome, Sized):
            return outcome
        reasons.append(f"  L {length:g} um: {outcome}")
    raise SizingError(f"{requirement.device}: no candidate length meets the requirements\n" + "\n".join(reasons))
