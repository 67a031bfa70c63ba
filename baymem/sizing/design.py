"""Device sizing from requirements"""

import functools
import math
import os
from dataclasses import dataclass
from pathlib import Path

from baymem.devices import GRID_UM, Mim, Mos

from . import kit as kit_models
from .corners import CORNER_NAMES, FAST, NOMINAL, SLOW, corner
from .lookup import Point, TableError, load_tables
from .ngspice import KIT
from .operating import RUN_FOLDER, operating_points

FINGER_STEP_UM = 0.01
MIN_FINGER_UM = 0.15
MIN_LENGTH_UM = 0.13
TABLE_MODEL = "sg13_lv_nmos"
PICKS = ("shortest", "longest")

# Drain of a device sized by direct operating points, as the gm/ID tables hold it.
# The memory transistor holds its drain between 0.15 and 0.25 V behind its cascode.
DRAIN_VOLTAGE = 0.2

# Width search of the direct sizing, finger widths in um on a coarse geometric grid
SEARCH_WIDEST_FINGER_UM = 4.0
SEARCH_RATIO = 1.15


class SizingError(ValueError):
    """Requirements that no candidate length or size can meet."""


@dataclass(frozen=True)
class Requirement:
    """What one device must do, stated at its design current.

    gm_over_id is the inversion level at the nominal corner and sets the width when given.
    max_vgs_slow is the headroom limit on Vgs at the slow corner. It sets the width when
    gm_over_id is absent and is checked otherwise. min_gain bounds gm/gds at every corner,
    max_gate_current_fast bounds the gate current at the fast corner, and max_gm_fast the
    transconductance there. lengths lists the
    candidate gate lengths in um, all table lengths when empty. pick chooses among the lengths
    that meet every requirement, the shortest or the longest.

    max_age_offset_fast sizes the device by direct ngspice operating points in place of the
    tables. It bounds gm times the gate current at the fast corner over the frame_time and the
    capacitance of the storage MIM, the offset that the gate current leaves between two samples
    one frame apart. The headroom then reads Vgs at the slow corner plus mismatch_sigmas times
    the kit's local Vth sigma of the device, and at each length the narrowest width within it is
    a candidate, as is each (W, L) pair in also_weigh. When no candidate reaches the offset
    target, the least offset inside the other limits is taken.
    """

    device: str
    current: float
    gm_over_id: float | None = None
    max_vgs_slow: float | None = None
    min_gain: float | None = None
    max_gate_current_fast: float | None = None
    max_gm_fast: float | None = None
    max_age_offset_fast: float | None = None
    frame_time: float | None = None
    storage: Mim | None = None
    mismatch_sigmas: float = 0.0
    also_weigh: tuple = ()
    fingers: int = 1
    lengths: tuple = ()
    pick: str = "shortest"
    model: str = TABLE_MODEL

    def __post_init__(self):
        # Hold the candidate lists as tuples, so that a requirement can key a cache
        object.__setattr__(self, "lengths", tuple(self.lengths))
        object.__setattr__(self, "also_weigh", tuple(tuple(pair) for pair in self.also_weigh))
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
        if self.max_gm_fast is not None and not (math.isfinite(self.max_gm_fast) and self.max_gm_fast > 0):
            raise ValueError(f"{self.device}: gm limit must be positive, got {self.max_gm_fast!r} S")
        if self.fingers < 1:
            raise ValueError(f"{self.device}: finger count must be at least 1, got {self.fingers}")
        if self.pick not in PICKS:
            raise ValueError(f"{self.device}: pick must be one of {', '.join(PICKS)}, got {self.pick!r}")
        for length in self.lengths:
            if length < MIN_LENGTH_UM - 1e-9 or abs(length / GRID_UM - round(length / GRID_UM)) > 1e-6:
                raise ValueError(f"{self.device}: candidate L {length} um is under 0.13 um or off the 5 nm grid")
        if self.max_age_offset_fast is None:
            self._check_table_sizing()
        else:
            self._check_direct_sizing()

    def _check_table_sizing(self):
        """Refuse the inputs that only the direct sizing reads."""
        given = [name for name in ("frame_time", "storage", "max_gm_fast") if getattr(self, name) is not None]
        given += ["mismatch_sigmas"] if self.mismatch_sigmas else []
        given += ["also_weigh"] if self.also_weigh else []
        if given:
            raise ValueError(f"{self.device}: {', '.join(given)} need max_age_offset_fast")

    def _check_direct_sizing(self):
        """Check the inputs of the age offset and the headroom with mismatch."""
        if not (math.isfinite(self.max_age_offset_fast) and self.max_age_offset_fast > 0):
            raise ValueError(f"{self.device}: age offset target must be positive, got {self.max_age_offset_fast!r} A")
        if self.frame_time is None or not (math.isfinite(self.frame_time) and self.frame_time > 0):
            raise ValueError(f"{self.device}: the age offset needs a positive frame_time, got {self.frame_time!r} s")
        if not isinstance(self.storage, Mim):
            raise ValueError(f"{self.device}: the age offset needs the storage capacitor as a Mim, got {self.storage!r}")
        if self.max_vgs_slow is None or self.gm_over_id is not None:
            raise ValueError(f"{self.device}: the direct sizing sets the width from max_vgs_slow alone")
        if not (math.isfinite(self.mismatch_sigmas) and self.mismatch_sigmas >= 0):
            raise ValueError(f"{self.device}: mismatch sigmas must be zero or more, got {self.mismatch_sigmas!r}")
        if not self.lengths:
            raise ValueError(f"{self.device}: the direct sizing needs its candidate lengths, it has no table grid")
        for pair in self.also_weigh:
            Mos(self.model, *pair, self.fingers)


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
    """A sized device and its operating point at every corner.

    The points come from the tables, or from direct ngspice runs when the requirement bounds the
    age offset. Then candidates holds every candidate weighed and chosen the one taken.
    """

    requirement: Requirement
    device: Mos
    points: dict
    candidates: tuple = ()
    chosen: object = None
    note: str = ""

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

    @property
    def age_offset(self):
        """Offset that the gate current leaves over one frame at the fast corner, in A."""
        if self.chosen is None:
            raise ValueError(f"{self.requirement.device} was sized without an age offset")
        return self.chosen.age_offset

    def report(self):
        """Lines that describe the device at every corner, and every candidate weighed."""
        device = self.device
        source = "direct ngspice operating points" if self.chosen is not None else "gm/ID tables"
        lines = [
            f"{self.requirement.device}: W {device.w:g} um, L {device.l:g} um, {device.fingers} finger(s),"
            f" {self.requirement.current * 1e6:g} uA, from {source}",
            "  corner    Vgs [V]  gm/ID [1/V]  gm/gds  IG [pA]  Cgg [fF]",
        ]
        for name in self.points:
            lines.append(
                f"  {name:<8} {self.vgs(name):8.3f} {self.point(name).gm_over_id:12.1f} {self.gain(name):7.1f}"
                f" {self.gate_current(name) * 1e12:8.2f} {self.gate_capacitance(name) * 1e15:9.2f}"
            )
        if self.candidates:
            lines += ["", *candidate_table(self.requirement, self.candidates, self.chosen), "", f"Taken: {self.note}."]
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


def size(requirement, kit=KIT, tables=None, folder=None):
    """The shortest or longest candidate length, and its width, that meets every requirement.

    A requirement that bounds the age offset is sized by direct operating points run in folder,
    build/sizing by default, and takes no tables.
    """
    if requirement.max_age_offset_fast is not None:
        return size_direct(requirement, kit, folder)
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


# Sizing by direct operating points


@dataclass(frozen=True)
class Candidate:
    """One size weighed against the age offset, with its direct operating point at every corner.

    origin says why it was weighed. failures lists the limits it breaks other than the age
    offset target. storage is the MIM capacitance in F.
    """

    requirement: Requirement
    device: Mos
    origin: str
    points: dict
    vth_sigma: float
    storage: float

    @property
    def vgs_slow(self):
        return self.points[SLOW].vgs

    @property
    def mismatch(self):
        """The mismatch term of the headroom, mismatch_sigmas times one sigma of Vth."""
        return self.requirement.mismatch_sigmas * self.vth_sigma

    @property
    def headroom(self):
        """Vgs at the slow corner plus the mismatch term."""
        return self.vgs_slow + self.mismatch

    @property
    def gm_fast(self):
        return self.points[FAST].gm

    @property
    def gate_current_fast(self):
        return abs(self.points[FAST].gate_current)

    @property
    def age_offset(self):
        """gm times the gate current at the fast corner over one frame and the storage capacitance."""
        return self.gm_fast * self.gate_current_fast * self.requirement.frame_time / self.storage

    @property
    def worst_gain(self):
        return least({name: point.gm / point.gds for name, point in self.points.items()})

    @property
    def failures(self):
        """The limits other than the age offset that this size breaks."""
        requirement = self.requirement
        found = []
        if self.headroom > requirement.max_vgs_slow + 1e-9:
            found.append(f"headroom {self.headroom:.4f} V over {requirement.max_vgs_slow:g} V")
        if requirement.min_gain is not None:
            name, gain = self.worst_gain
            if gain < requirement.min_gain:
                found.append(f"gm/gds {gain:.1f} at {name} under {requirement.min_gain:g}")
        limit = requirement.max_gate_current_fast
        if limit is not None and self.gate_current_fast > limit:
            found.append(f"gate current {self.gate_current_fast * 1e12:.2f} pA at {FAST} over {limit * 1e12:g} pA")
        limit = requirement.max_gm_fast
        if limit is not None and self.gm_fast > limit:
            found.append(f"gm {self.gm_fast * 1e6:.2f} uS at {FAST} over {limit * 1e6:g} uS")
        return tuple(found)

    @property
    def meets_target(self):
        return self.age_offset <= self.requirement.max_age_offset_fast

    def table_points(self):
        """The operating points as per-width Points, the form Sized reads."""
        device = self.device
        current = self.requirement.current
        return {
            name: Point(name, device.l, current / device.w, point.vgs, point.gm / current, point.gds / current,
                        point.cgg / device.w, point.gate_current / device.gate_area)
            for name, point in self.points.items()
        }


def choose(candidates, requirement):
    """The candidate taken, and a note that says why.

    Among the candidates that break no limit and reach the age offset target, the pick of the
    requirement decides: the longest or shortest length, then the least offset. When none reaches
    the target, the least age offset among those that break no other limit is taken.
    """
    sound = [candidate for candidate in candidates if not candidate.failures]
    if not sound:
        raise SizingError(
            f"{requirement.device}: no candidate meets the headroom and the other limits\n"
            + "\n".join(candidate_table(requirement, candidates))
        )

    # Take the pick among those that reach the target
    reaching = [candidate for candidate in sound if candidate.meets_target]
    if reaching:
        sign = -1 if requirement.pick == "longest" else 1
        chosen = min(reaching, key=lambda candidate: (sign * candidate.device.l, candidate.age_offset,
                                                      candidate.device.w))
        return chosen, f"{requirement.pick} length that reaches the age offset target"

    # Fall back to the least offset inside the limits
    chosen = min(sound, key=lambda candidate: (candidate.age_offset, candidate.headroom, candidate.device.l,
                                               candidate.device.w))
    return chosen, "no candidate reaches the age offset target, least age offset inside the limits"


def verdict(candidate, chosen):
    """Pass or fail of one candidate and the reason, as the table prints it."""
    if candidate.failures:
        return "fail", ", ".join(candidate.failures)
    target = candidate.requirement.max_age_offset_fast
    reason = (f"age offset {candidate.age_offset * 1e9:.3f} nA {'within' if candidate.meets_target else 'over'}"
              f" {target * 1e9:g} nA")
    if candidate is chosen:
        return "chosen", reason
    return ("pass" if candidate.meets_target else "over"), reason


def candidate_table(requirement, candidates, chosen=None):
    """Lines of a table of every candidate weighed."""
    sigmas = requirement.mismatch_sigmas
    lines = [
        f"{requirement.device} candidates at {requirement.current * 1e6:g} uA: headroom is Vgs at {SLOW} plus"
        f" {sigmas:g} sigma of Vth, at most {requirement.max_vgs_slow:g} V; age offset is gm x IG at {FAST}"
        f" x {requirement.frame_time * 1e6:g} us / Cs, target {requirement.max_age_offset_fast * 1e9:g} nA",
        f"  {'W [um]':>6} {'L [um]':>6} {'Vgs_ss [V]':>10} {f'{sigmas:g}sVth [mV]':>11} {'sum [V]':>8}"
        f" {'gm_ff [uS]':>10} {'IG_ff [pA]':>10} {'age [nA]':>8} {'gm/gds':>6}  verdict  reason (origin)",
    ]
    for candidate in candidates:
        device = candidate.device
        status, reason = verdict(candidate, chosen)
        lines.append(
            f"  {device.w:6.2f} {device.l:6.2f} {candidate.vgs_slow:10.4f} {candidate.mismatch * 1e3:11.1f}"
            f" {candidate.headroom:8.4f} {candidate.gm_fast * 1e6:10.2f} {candidate.gate_current_fast * 1e12:10.3f}"
            f" {candidate.age_offset * 1e9:8.3f} {candidate.worst_gain[1]:6.1f}  {status:<7}  {reason} ({candidate.origin})"
        )
    return lines


def search_widths(fingers, narrowest=None, widest=None):
    """Total widths of the coarse search grid, or every finger step from narrowest to widest."""
    if narrowest is not None:
        steps = range(round(narrowest / fingers / FINGER_STEP_UM), round(widest / fingers / FINGER_STEP_UM) + 1)
        return [round(step * FINGER_STEP_UM * fingers, 6) for step in steps]
    finger = MIN_FINGER_UM
    widths = []
    while finger <= SEARCH_WIDEST_FINGER_UM + 1e-9:
        widths.append(round(finger * fingers, 6))
        finger = round(max(finger * SEARCH_RATIO, finger + FINGER_STEP_UM), 2)
    return widths


def headroom_widths(requirement, coefficient, kit, folder):
    """The narrowest width within the headroom at each length, or the widest searched and False."""
    current = requirement.current
    fingers = requirement.fingers
    step = FINGER_STEP_UM * fingers

    def within(device, point):
        sigma = coefficient / math.sqrt(device.gate_area)
        return point.vgs + requirement.mismatch_sigmas * sigma <= requirement.max_vgs_slow + 1e-9

    # Run the coarse grid at every length at once
    coarse = [Mos(requirement.model, width, length, fingers) for length in requirement.lengths
              for width in search_widths(fingers)]
    points = operating_points(coarse, SLOW, current, DRAIN_VOLTAGE, folder / "search_coarse", full=False, kit=kit)

    # Bracket the narrowest width that passes at each length
    found, brackets = {}, {}
    for length in requirement.lengths:
        row = [(point.device, within(point.device, point)) for point in points if point.device.l == length]
        passing = [index for index, (_, ok) in enumerate(row) if ok]
        if not passing:
            found[length] = (row[-1][0], False)
        elif passing[0] == 0:
            found[length] = (row[0][0], True)
        else:
            low, high = row[passing[0] - 1][0].w, row[passing[0]][0].w
            brackets[length] = (row[passing[0]][0], search_widths(fingers, low + step, high - step))
            found[length] = (row[passing[0]][0], True)

    # Walk every finger step inside each bracket
    fine = [Mos(requirement.model, width, length, fingers) for length, (_, widths) in brackets.items()
            for width in widths]
    if fine:
        for point in operating_points(fine, SLOW, current, DRAIN_VOLTAGE, folder / "search_fine", full=False, kit=kit):
            device = point.device
            if within(device, point) and device.w < found[device.l][0].w:
                found[device.l] = (device, True)
    return [found[length] for length in requirement.lengths]


def weigh(requirement, kit=KIT, folder=None):
    """Every candidate of a requirement that bounds the age offset, in the order weighed."""
    if requirement.max_age_offset_fast is None:
        raise ValueError(f"{requirement.device}: weighing needs max_age_offset_fast")
    folder = Path(folder) if folder is not None else RUN_FOLDER / requirement.device
    return _weigh(requirement, kit, folder, os.environ.get("PDK_ROOT"))


@functools.lru_cache(maxsize=16)
def _weigh(requirement, kit, folder, root):
    """weigh() kept per process, keyed also on the kit root so that a changed PDK_ROOT runs again."""
    storage = kit_models.mim_capacitance(requirement.storage, kit=kit)
    coefficient = kit_models.vth_mismatch_coefficient(kit=kit)

    # Gather the narrowest width within the headroom at each length, then the sizes asked for
    devices, origins = [], []
    for device, within in headroom_widths(requirement, coefficient, kit, folder):
        devices.append(device)
        origins.append("narrowest W within the headroom" if within else "widest W searched")
    for width, length in requirement.also_weigh:
        device = Mos(requirement.model, width, length, requirement.fingers)
        if device not in devices:
            devices.append(device)
            origins.append("asked for")

    # Run every candidate at every corner
    points = {name: operating_points(devices, name, requirement.current, DRAIN_VOLTAGE, folder / name, kit=kit)
              for name in CORNER_NAMES}
    return tuple(
        Candidate(requirement, device, origin, {name: points[name][index] for name in CORNER_NAMES},
                  coefficient / math.sqrt(device.gate_area), storage)
        for index, (device, origin) in enumerate(zip(devices, origins))
    )


def size_direct(requirement, kit=KIT, folder=None):
    """Size a device against its age offset from direct operating points."""
    candidates = weigh(requirement, kit, folder)
    chosen, note = choose(candidates, requirement)
    return Sized(requirement, chosen.device, chosen.table_points(), candidates, chosen, note)
