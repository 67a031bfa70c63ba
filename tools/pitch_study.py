"""15 um pitch study"""

import concurrent.futures
import csv
import dataclasses
import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY))

from baymem.cells import dual_memory  # noqa: E402
from baymem.devices import Mim, Mos  # noqa: E402
from baymem.netlist import Circuit  # noqa: E402
from baymem.primitives.ring_ptap import WIDTH as RING_WIDTH_NM  # noqa: E402
from baymem.sizing import corners as sizing_corners  # noqa: E402
from baymem.sizing import ngspice  # noqa: E402
from baymem.sizing.kit import cmim_value  # noqa: E402
from baymem.tech import RULES  # noqa: E402

RUN_FOLDER = REPOSITORY / "build" / "studies" / "pitch"
CONFIG = REPOSITORY / "signoff" / "dual_memory.toml"
SCHEMATIC_LINE = 'schematic = "build/netlist/{cell}.spice"'
BUILT_NETLISTS = REPOSITORY / "build" / "netlist"
GENERATOR = "tools/pitch_study.py candidates"
KIT_RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
CAPACITOR_CARD = "libs.tech/ngspice/models/capacitors_mod.lib"
CAPACITOR_LIBRARY = "libs.tech/ngspice/models/cornerCAP.lib"

# Cell outline and the decided capacitors, in nm
PITCH = 15000
DRAWN_STORAGE = (8050, 5850)
DRAWN_HOLD = (1900, 3300)
FIRST_CUT_STORAGE = (8200, 8200)
FIRST_CUT_HOLD = (2500, 2500)
FIRST_CUT_AREA_UM2 = 376.07
STORAGE_COUNT = 2

# Frame, sensor currents and hold time of the budgets
FRAME_S = 10e-6
HOLD_S = 20e-6
PEDESTAL_A = 1.0e-6
LARGEST_A = 1.2e-6
COUPLING_LIMIT_F = 20e-18
COUPLING_SHARE_A = 3e-9
BOLTZMANN = 1.380649e-23

# Capacitor section of cornerCAP.lib at each sign-off corner
CAPACITOR_SECTIONS = {"tt": "cap_typ", "ss_cold": "cap_wcs", "ff_hot": "cap_bcs"}

# First-cut figures of make signoff at 8401283, extracted, from doc/dual_memory.rst
FIRST_CUT = {
    "gain_error_pct": {"tt": 0.387, "ss_cold": 1.003, "ff_hot": 1.177},
    "noise_na": {"tt": 3.52, "ss_cold": 2.95, "ff_hot": 3.67},
    "droop_na": {"tt": 4.73, "ss_cold": 2.05, "ff_hot": 9.52},
}

# Common-mode charge injection below the input at 1 uA, the plan's schematic figure for the first cut
PLAN_INJECTION_A = 22e-9

# Least global Metal5 density of the kit (Mn.j), taken for the chip outside the array
METAL5_LEAST = 0.35

# Benches of each candidate run, and the rows that the study reads from signoff's values.csv
BENCHES = ("cds", "droop")
ROWS = {"offset": "offset_abs_na", "gain_error": "gain_error_pct", "input_headroom": "iin_max_v",
        "droop": "droop_abs_na"}

# Stretch rows, which signoff prints as missed without failing the run
STRETCH = ("droop",)

# Mismatch runs at the corner where the input node runs out of headroom
MISMATCH_CORNER = "ss_cold"
MISMATCH_SAMPLES = 40
HEADROOM_LIMIT_V = 0.75


@dataclasses.dataclass(frozen=True)
class Candidate:
    """One memory transistor and capacitor pair of the study."""

    name: str
    memory: Mos
    storage: Mim
    hold: Mim
    hold_turned: bool
    area_um2: float
    about: str
    store_switch: Mos = Mos("sg13_lv_nmos", w=0.3, l=0.13, fingers=2)
    dummy: Mos = Mos("sg13_lv_nmos", w=0.15, l=0.13, fingers=1)


def memory(width, length):
    return Mos("sg13_lv_nmos", w=width, l=length, fingers=1)


def switch(width, fingers):
    return Mos("sg13_lv_nmos", w=width, l=0.13, fingers=fingers)


SQUARE_STORAGE = Mim(w=DRAWN_STORAGE[0] / 1000, l=DRAWN_STORAGE[1] / 1000)
SQUARE_HOLD = Mim(w=DRAWN_HOLD[0] / 1000, l=DRAWN_HOLD[1] / 1000)

# The capacitors of the laid-out square cell, larger than the budget found because the cap_cmim
# PCell draws its TopMetal1 inside the MIM
LAYOUT_STORAGE = Mim(w=11.46, l=4.04)
LAYOUT_HOLD = Mim(w=5.2, l=1.2)
SQUARE_AREA_UM2 = (PITCH / 1000) ** 2

CANDIDATES = (
    Candidate("first_cut", memory(0.59, 1.7), Mim(w=8.2, l=8.2), Mim(w=2.5, l=2.5), False, FIRST_CUT_AREA_UM2,
              "first cut, as built"),
    Candidate("square_059_170", memory(0.59, 1.7), SQUARE_STORAGE, SQUARE_HOLD, True, SQUARE_AREA_UM2,
              "square cell, first-cut Mm"),
    Candidate("square_050_145", memory(0.50, 1.45), SQUARE_STORAGE, SQUARE_HOLD, True, SQUARE_AREA_UM2,
              "square cell, Mm of the first cut's W/L between 0.59/1.7 and 0.42/1.2"),
    Candidate("square_042_120", memory(0.42, 1.2), SQUARE_STORAGE, SQUARE_HOLD, True, SQUARE_AREA_UM2,
              "square cell, the plan's 0.42/1.2"),
    Candidate("square_045_110", memory(0.45, 1.1), SQUARE_STORAGE, SQUARE_HOLD, True, SQUARE_AREA_UM2,
              "square cell, about the gate area of 0.42/1.2 at a larger W/L"),
    Candidate("square_040_100", memory(0.40, 1.0), SQUARE_STORAGE, SQUARE_HOLD, True, SQUARE_AREA_UM2,
              "square cell, a shorter gate at a larger W/L"),
    Candidate("square_038_110", memory(0.38, 1.1), SQUARE_STORAGE, SQUARE_HOLD, True, SQUARE_AREA_UM2,
              "square cell, Mm of the first cut's W/L between 0.42/1.2 and 0.35/1.0"),
    Candidate("square_035_100", memory(0.35, 1.0), SQUARE_STORAGE, SQUARE_HOLD, True, SQUARE_AREA_UM2,
              "square cell, the plan's 0.35/1.0"),
    Candidate("layout_072_055", memory(0.72, 0.55), LAYOUT_STORAGE, LAYOUT_HOLD, True, SQUARE_AREA_UM2,
              "as laid out, the age offset's own pick without a bound on gm"),
    Candidate("layout_069_170", memory(0.69, 1.7), LAYOUT_STORAGE, LAYOUT_HOLD, True, SQUARE_AREA_UM2,
              "as laid out, the sizing's Mm with the plan's storage-side switch"),
    Candidate("layout_069_170_s044", memory(0.69, 1.7), LAYOUT_STORAGE, LAYOUT_HOLD, True, SQUARE_AREA_UM2,
              "as laid out, the sizing's Mm, storage-side switch 0.44 um with a 0.22 um dummy",
              switch(0.44, 2), switch(0.22, 1)),
    Candidate("layout_069_170_s050", memory(0.69, 1.7), LAYOUT_STORAGE, LAYOUT_HOLD, True, SQUARE_AREA_UM2,
              "as laid out, the sizing's Mm, storage-side switch 0.5 um with a 0.25 um dummy",
              switch(0.5, 2), switch(0.25, 1)),
)

MEMORY_NAMES = ("memory_a", "memory_b", "replica_memory")
STORAGE_NAMES = ("storage_a", "storage_b")
STORE_SWITCH_NAMES = ("series_store_a", "series_store_b")
DUMMY_NAMES = ("dummy_a", "dummy_b")


class StudyError(RuntimeError):
    """A study input that cannot be used, or a run whose figures cannot be read."""


class Study:
    """One study's printed lines, kept for its report file."""

    def __init__(self, name):
        self.name = name
        self.lines = []

    def report(self, line):
        print(line, flush=True)
        self.lines.append(line)

    def save(self):
        RUN_FOLDER.mkdir(parents=True, exist_ok=True)
        (RUN_FOLDER / f"{self.name}.txt").write_text("\n".join(self.lines) + "\n")


def kit_file(relative):
    path = ngspice.kit_folder() / relative
    if not path.is_file():
        raise StudyError(f"kit file {path} is missing")
    return path


def kit_rules(path=None):
    """The kit's rule values, in um or as fractions, from its KLayout rule table."""
    path = Path(path) if path else kit_file(KIT_RULES)
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"{path} holds no readable drc_rules table") from error
    wanted = ("TM1_a", "TM1_b", "TM1_c", "TM1_d", "TM2_a", "TM2_b", "TM2_c", "TM2_d", "MFil_k", "Mn_k", "Mn_b",
              "Mim_c", "Mim_gR", "TV1_a", "TV1_c", "TV1_d", "TV2_a", "TV2_c", "TV2_d")
    missing = [name for name in wanted if name not in rules]
    if missing:
        raise StudyError(f"{path} lacks {', '.join(missing)}")
    values = {}
    for name in wanted:
        value = rules[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{path} gives {name} = {value!r}, not a number")
        values[name] = float(value)
    return values


def check_rules_agree(kit):
    """Refuse a kit table that disagrees with baymem's own rule values."""
    pairs = (("TopMetal1.width", "TM1_a"), ("TopMetal1.space", "TM1_b"), ("TopMetal2.width", "TM2_a"),
             ("TopMetal2.space", "TM2_b"), ("Metal5.space", "Mn_b"), ("MIM.bottom_enclosure", "Mim_c"),
             ("TopVia1.size", "TV1_a"), ("TopVia1.bottom_enclosure", "TV1_c"), ("TopVia1.top_enclosure", "TV1_d"),
             ("TopVia2.size", "TV2_a"), ("TopVia2.enclosure", "TV2_c"))
    for ours, theirs in pairs:
        if round(kit[theirs] * 1000) != RULES[ours]:
            raise StudyError(f"baymem.tech gives {ours} = {RULES[ours]} nm, the kit's {theirs} is {kit[theirs]} um")


def floorplan(storage_drawn=DRAWN_STORAGE, hold_drawn=DRAWN_HOLD, pitch=PITCH, rules=RULES):
    """Largest storage MIM and the tiled cell's metal areas, all lengths in nm and areas in nm2."""

    # Keep every TopMetal1 shape half a space from the outline
    margin = rules["TopMetal1.space"] // 2
    space = rules["TopMetal1.space"]

    # Stack A and B with one TopMetal1 space between their plates
    height = (pitch - 2 * margin - space) // 2

    # Pay for the storage via tab on the left
    tab = (rules["MIM.bottom_enclosure"] + rules["Metal5.space"] + rules["TopVia1.bottom_enclosure"]
           + rules["TopVia1.size"] + rules["TopVia1.top_enclosure"])

    # Pay for the hold column on the right, as wide as a TopVia2 cut and its enclosure
    column = max(rules["TopVia2.size"] + 2 * rules["TopVia2.enclosure"], rules["TopMetal1.width"])
    width = pitch - 2 * margin - tab - space - column

    # Refuse a drawn capacitor larger than the bound
    storage_width, storage_height = storage_drawn
    hold_width, hold_height = hold_drawn
    if storage_width > width or storage_height > height:
        raise StudyError(f"storage MIM {storage_width} x {storage_height} nm exceeds the bound {width} x {height} nm")
    if hold_width > column:
        raise StudyError(f"hold MIM width {hold_width} nm exceeds the column of {column} nm")
    if hold_height > pitch - 2 * margin:
        raise StudyError(f"hold MIM height {hold_height} nm exceeds the column's {pitch - 2 * margin} nm")

    # Place the storage MIM after the tab
    mim_left = margin + tab
    enclosure = rules["MIM.bottom_enclosure"]

    # Metal5: bottom plates, via islands and the hold's bottom plate
    island = rules["TopVia1.size"] + 2 * rules["TopVia1.bottom_enclosure"]
    metal5 = {
        "storage bottom plates": STORAGE_COUNT * (storage_width + 2 * enclosure) * (storage_height + 2 * enclosure),
        "storage via islands": STORAGE_COUNT * island * island,
        "hold bottom plate": (hold_width + 2 * enclosure) * (hold_height + 2 * enclosure),
    }

    # TopMetal1: plates, via tabs at the minimum width and the full-height vss column
    tab_height = max(rules["TopMetal1.width"], rules["TopVia1.size"] + 2 * rules["TopVia1.top_enclosure"])
    topmetal1 = {
        "storage plates": STORAGE_COUNT * storage_width * storage_height,
        "storage via tabs": STORAGE_COUNT * tab * tab_height,
        "vss column": column * (pitch - 2 * margin),
    }

    # TopMetal2: a full-height strip over the storage MIMs and a bridge over the hold MIM
    strip_right = mim_left + storage_width
    hold_right = pitch - margin
    topmetal2 = {
        "strip": storage_width * pitch,
        "hold bridge": (hold_right - strip_right) * hold_height,
    }
    return {
        "margin": margin, "height": height, "tab": tab, "column": column, "width": width, "mim_left": mim_left,
        "mim_right": strip_right, "hold_left": hold_right - hold_width, "hold_right": hold_right,
        "bridge_width": hold_right - strip_right, "tab_height": tab_height, "island": island,
        "metal5": metal5, "topmetal1": topmetal1, "topmetal2": topmetal2,
        "mim_area": STORAGE_COUNT * storage_width * storage_height + hold_width * hold_height,
    }


def coverage(areas, pitch=PITCH):
    """Share of the tiled cell that a layer's shapes cover."""
    return sum(areas.values()) / pitch ** 2


def capacitor_card(card_text=None, library_text=None):
    """Areal and perimeter terms of cmim_core, and the areal scale of each corner's section."""
    card_text = card_text if card_text is not None else kit_file(CAPACITOR_CARD).read_text(errors="replace")
    library_text = library_text if library_text is not None else kit_file(CAPACITOR_LIBRARY).read_text(errors="replace")
    model = re.search(r"(?m)^\.model cmim_core C \((.*)\)\s*$", card_text)
    if not model:
        raise StudyError(f"no '.model cmim_core C (...)' line in {CAPACITOR_CARD}")
    fields = dict(re.findall(r"(\w+)=(\S+)", model.group(1)))
    if fields.get("CJ") != "cap_carea" or "CJSW" not in fields:
        raise StudyError(f"cmim_core of {CAPACITOR_CARD} is not CJ=cap_carea with a CJSW, found {model.group(1)!r}")
    perimeter = parse_number(fields["CJSW"], "CJSW of cmim_core")

    # Read cap_carea of each section, a plain number or a factor times one
    areal = {}
    for corner_name, section in CAPACITOR_SECTIONS.items():
        block = re.search(rf"(?ms)^\.LIB {section}$(.*?)^\.ENDL {section}$", library_text)
        if not block:
            raise StudyError(f"no section {section} in {CAPACITOR_LIBRARY}")
        value = re.search(r"(?m)^\.param cap_carea = (\S+)\s*$", block.group(1))
        if not value:
            raise StudyError(f"section {section} of {CAPACITOR_LIBRARY} does not set cap_carea")
        factors = value.group(1).split("*")
        areal[corner_name] = math.prod(parse_number(factor, f"cap_carea of {section}") for factor in factors)
    return areal, perimeter


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise StudyError(f"{what} is {text!r}, not a plain number") from error
    if not math.isfinite(value):
        raise StudyError(f"{what} is {text!r}")
    return value


def capacitance(mim, areal, perimeter):
    """cmim_core's value in F at one corner's areal term, as the sizing takes it."""
    return cmim_value(mim, areal, perimeter)


def git_state():
    """The commit and whether the tree holds changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=REPOSITORY, capture_output=True, text=True,
                                check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=REPOSITORY, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError("cannot read the commit of the clone") from error
    return commit, "clean" if not changes else "dirty"


def budget(study):
    """The capacitor budget by hand from baymem's rules and the kit's rule table."""
    kit = kit_rules()
    check_rules_agree(kit)
    plan = floorplan()
    study.report(f"rules from baymem.tech and {KIT_RULES}, ptap ring {RING_WIDTH_NM} nm")
    study.report(f"inside the ring {(PITCH - 2 * RING_WIDTH_NM) / 1000:.2f} um square")
    study.report(f"TopMetal1 margin to the outline {plan['margin'] / 1000:.2f} um, "
                 f"MIM height bound {plan['height'] / 1000:.2f} um, drawn {DRAWN_STORAGE[1] / 1000:.2f} um")
    study.report(f"via tab {plan['tab'] / 1000:.2f} um, MIM left edge {plan['mim_left'] / 1000:.2f} um from the outline")
    study.report(f"hold column {plan['column'] / 1000:.2f} um, MIM width bound {plan['width'] / 1000:.2f} um, "
                 f"drawn {DRAWN_STORAGE[0] / 1000:.2f} um")
    study.report(f"hold MIM {DRAWN_HOLD[0] / 1000:.2f} x {DRAWN_HOLD[1] / 1000:.2f} um at "
                 f"{plan['hold_left'] / 1000:.2f} to {plan['hold_right'] / 1000:.2f} um, "
                 f"TopMetal2 bridge {plan['bridge_width'] / 1000:.2f} um wide")

    # Give each layer's shapes and its coverage against the kit's limits
    limits = {"metal5": (("MFil.k", kit["MFil_k"], "max, every 800 um window"),
                         ("Mn.k", kit["Mn_k"], "max, global")),
              "topmetal1": (("TM1.c", kit["TM1_c"], "min, global"), ("TM1.d", kit["TM1_d"], "max, global")),
              "topmetal2": (("TM2.c", kit["TM2_c"], "min, global"), ("TM2.d", kit["TM2_d"], "max, global"))}
    for layer, checks in limits.items():
        for shape, area in plan[layer].items():
            study.report(f"  {layer} {shape}: {area / 1e6:.4f} um2")
        share = coverage(plan[layer])
        against = ", ".join(f"{rule} {limit * 100:.0f} % {kind}" for rule, limit, kind in checks)
        study.report(f"{layer} {sum(plan[layer].values()) / 1e6:.3f} um2, coverage {share * 100:.2f} % ({against})")

    # Give the Metal5 left for wiring and the array's largest share of a chip under Mn.k
    metal5 = coverage(plan["metal5"])
    study.report(f"metal5 left under MFil.k {(kit['MFil_k'] - metal5) * PITCH ** 2 / 1e6:.1f} um2 a cell, "
                 f"array at most {(kit['Mn_k'] - METAL5_LEAST) / (metal5 - METAL5_LEAST) * 100:.1f} % of a chip "
                 f"whose rest holds {METAL5_LEAST * 100:.0f} % Metal5")

    # Give the largest array that the recommended MIM total allows
    mim_um2 = plan["mim_area"] / 1e6
    cells = math.floor(kit["Mim_gR"] / mim_um2)
    side = math.isqrt(cells)
    study.report(f"MIM per cell {mim_um2:.4f} um2, MIM.gR {kit['Mim_gR']:.0f} um2 allows {cells} cells, "
                 f"{side} x {side} as a square array")

    # Give each capacitor's value from the kit's card at each corner's section
    areal, perimeter = capacitor_card()
    study.report(f"cmim_core: CJSW {perimeter:g}, cap_carea " + ", ".join(
        f"{CAPACITOR_SECTIONS[name]} {value:g}" for name, value in areal.items()))
    for label, mim in (("first-cut storage", Mim(8.2, 8.2)), ("square storage", SQUARE_STORAGE),
                       ("first-cut hold", Mim(2.5, 2.5)), ("square hold", SQUARE_HOLD)):
        values = ", ".join(f"{name} {capacitance(mim, areal[name], perimeter) * 1e15:.3f} fF" for name in areal)
        study.report(f"{label} {mim.w:g} x {mim.l:g} um: {values}")


def capacitor_deck(mims, section):
    """An AC deck that prints the value of each MIM in fF."""
    library = kit_file(CAPACITOR_LIBRARY)
    lines = ["* cap_cmim values", f".lib {library} {section}"]
    for index, mim in enumerate(mims):
        lines += [f"v{index} n{index} 0 dc 0 ac 1", f"x{index} n{index} 0 cap_cmim w={mim.w:g}u l={mim.l:g}u"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    lines += [f"let c{index}_ff = -imag(i(v{index})) / (2 * pi * 1e6) * 1e15" for index in range(len(mims))]
    lines += [f"print c{index}_ff" for index in range(len(mims))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_printed(log_path, names):
    """Values that ngspice printed as 'name = value', each once and finite."""
    if not Path(log_path).is_file():
        raise StudyError(f"{log_path} is missing")
    text = Path(log_path).read_text(errors="replace")
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", text):
        if name in names:
            if name in found:
                raise StudyError(f"{log_path} prints {name} twice")
            found[name] = parse_number(value, f"{name} in {log_path}")
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{log_path} lacks {', '.join(missing)}")
    return found


def simulated_capacitance(study):
    """The MIM values from ngspice on the kit's card, beside the hand figures."""
    mims = (Mim(8.2, 8.2), SQUARE_STORAGE, SQUARE_HOLD)
    areal, perimeter = capacitor_card()
    for corner_name, section in CAPACITOR_SECTIONS.items():
        folder = RUN_FOLDER / "capacitance" / corner_name
        ngspice.run(capacitor_deck(mims, section), folder, [])
        names = [f"c{index}_ff" for index in range(len(mims))]
        printed = read_printed(folder / ngspice.LOG, names)
        for index, mim in enumerate(mims):
            hand = capacitance(mim, areal[corner_name], perimeter) * 1e15
            study.report(f"{corner_name:8s} {section} {mim.w:g} x {mim.l:g} um: ngspice {printed[f'c{index}_ff']:.3f} fF,"
                         f" hand {hand:.3f} fF")


def operating_deck(devices, corner):
    """A gate sweep of each memory transistor at the tables' 0.2 V drain."""
    library = ngspice.model_library()
    lines = [f"* memory transistors at {corner.name}", f".lib {library} {corner.section}", f".temp {corner.temp:g}",
             "vd d 0 0.2", "vg g 0 0.1"]
    for index, device in enumerate(devices):
        lines.append(f"x{index} d g 0 0 {device.model} w={device.w:g}u l={device.l:g}u ng={device.fingers}")
    quantities = ("ids", "gm", "ige", "cgg")
    saved = [f"{ngspice.instance(index)}[{quantity}]" for index in range(len(devices)) for quantity in quantities]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              "save " + " ".join(saved), "dc vg 0.1 0.9 0.0005"]
    names = []
    for index in range(len(devices)):
        for quantity in quantities:
            lines.append(f"let {quantity}_{index} = {ngspice.instance(index)}[{quantity}]")
            names.append(f"{quantity}_{index}")
    lines += ["wrdata sweep.txt " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines), names


def at_current(currents, values, target):
    """Linear interpolation of values where the rising currents reach target."""
    for index in range(1, len(currents)):
        low, high = currents[index - 1], currents[index]
        if low <= target <= high and high > low:
            share = (target - low) / (high - low)
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise StudyError(f"the sweep never carries {target * 1e6:g} uA")


def operating_points(devices):
    """Vgs, gm, gate current and Cgg of each device at each corner, at the pedestal and the largest current."""
    points = {}
    for corner in sizing_corners.CORNERS:
        netlist, names = operating_deck(devices, corner)
        folder = RUN_FOLDER / "operating_points" / corner.name
        (sweep,) = ngspice.run(netlist, folder, ["sweep.txt"])
        columns = ngspice.read_columns(sweep, names)
        voltages = [0.1 + 0.0005 * step for step in range(len(columns[names[0]]))]
        for index, device in enumerate(devices):
            currents = columns[f"ids_{index}"]
            for current in (PEDESTAL_A, LARGEST_A):
                points[(device, corner.name, current)] = {
                    "vgs": at_current(currents, voltages, current),
                    "gm": at_current(currents, columns[f"gm_{index}"], current),
                    "ig": abs(at_current(currents, columns[f"ige_{index}"], current)),
                    "cgg": at_current(currents, columns[f"cgg_{index}"], current),
                }
    return points


def age_offset(gm, gate_current, storage):
    """The one-frame age term of the offset, gm x IG x frame / Cs, in A."""
    if storage <= 0:
        raise StudyError(f"storage capacitance {storage!r} F is not positive")
    return gm * gate_current * FRAME_S / storage


def sample_noise(gm, storage, celsius):
    """kT/C noise of one held sample and of the CDS difference of two, in A rms."""
    if storage <= 0:
        raise StudyError(f"storage capacitance {storage!r} F is not positive")
    one = gm * math.sqrt(BOLTZMANN * (celsius + 273.15) / storage)
    return one, math.sqrt(2) * one


def rebudget(study):
    """Offset, gain error, noise and droop budgets of every candidate at its Cs, by hand."""
    areal, perimeter = capacitor_card()
    devices = list(dict.fromkeys(candidate.memory for candidate in CANDIDATES))
    points = operating_points(devices)
    first = CANDIDATES[0]
    temperatures = {corner.name: corner.temp for corner in sizing_corners.CORNERS}
    supplies = {corner.name: corner.vdd for corner in sizing_corners.CORNERS}
    for candidate in CANDIDATES:
        study.report(f"{candidate.name}: Mm {candidate.memory.w:g}/{candidate.memory.l:g} um, "
                     f"Cs {candidate.storage.w:g} x {candidate.storage.l:g} um")
        for corner_name in CAPACITOR_SECTIONS:
            storage = capacitance(candidate.storage, areal[corner_name], perimeter)
            first_storage = capacitance(first.storage, areal[corner_name], perimeter)
            high = points[(candidate.memory, corner_name, LARGEST_A)]
            low = points[(candidate.memory, corner_name, PEDESTAL_A)]
            first_high = points[(first.memory, corner_name, LARGEST_A)]

            # Age term, coupling share and kT/C
            age = age_offset(high["gm"], high["ig"], storage)
            coupling = high["gm"] * COUPLING_LIMIT_F * supplies[corner_name] / storage
            one, difference = sample_noise(low["gm"], storage, temperatures[corner_name])

            # Split the first cut's droop into Mm's gate current and the rest, then scale
            droop_first = FIRST_CUT["droop_na"][corner_name] * 1e-9
            leak_first = droop_first * first_storage / (first_high["gm"] * HOLD_S)
            rest = leak_first - first_high["ig"]
            droop = high["gm"] * (high["ig"] + rest) * HOLD_S / storage
            gain = FIRST_CUT["gain_error_pct"][corner_name] * first_storage / storage
            noise = FIRST_CUT["noise_na"][corner_name] * math.sqrt(first_storage / storage)
            injection = PLAN_INJECTION_A * first_storage / storage
            study.report(
                f"  {corner_name:8s} Cs {storage * 1e15:.2f} fF, Vgs {high['vgs']:.4f} V at 1.2 uA "
                f"({low['vgs']:.4f} V at 1.0 uA), gm {high['gm'] * 1e6:.2f} uS, IG {high['ig'] * 1e12:.3f} pA, "
                f"Cgg {high['cgg'] * 1e15:.2f} fF; age offset {age * 1e9:.3f} nA, "
                f"coupling of 20 aF {coupling * 1e9:.2f} nA ({COUPLING_SHARE_A / coupling * 20:.1f} aF for 3 nA), "
                f"kT/C {one * 1e9:.2f} nA a sample, {difference * 1e9:.2f} nA CDS, "
                f"droop {droop * 1e9:.2f} nA (first cut's net leak {leak_first * 1e12:.3f} pA, "
                f"Mm {first_high['ig'] * 1e12:.3f} pA), gain error scaled by Cs {gain:.3f} %, "
                f"noise scaled by Cs {noise:.2f} nA, injection scaled by Cs {injection * 1e9:.1f} nA")


def candidate_circuit(candidate):
    """The product's devices with Mm, Cs and the hold capacitor of the candidate."""
    changed = []
    for item in dual_memory.devices():
        if item.name in MEMORY_NAMES:
            item = dataclasses.replace(item, device=candidate.memory)
        elif item.name in STORAGE_NAMES:
            item = dataclasses.replace(item, device=candidate.storage)
        elif item.name in STORE_SWITCH_NAMES:
            item = dataclasses.replace(item, device=candidate.store_switch)
        elif item.name in DUMMY_NAMES:
            item = dataclasses.replace(item, device=candidate.dummy)
        elif item.name == "hold_cap":
            # Turn the hold capacitor over, top plate on vss and bottom plate on vhold
            nets = (("top", "vss"), ("bottom", "vhold")) if candidate.hold_turned else item.nets
            item = dataclasses.replace(item, device=candidate.hold, nets=nets)
        changed.append(item)
    names = [item.name for item in changed]
    for wanted in (*MEMORY_NAMES, *STORAGE_NAMES, *STORE_SWITCH_NAMES, *DUMMY_NAMES, "hold_cap"):
        if wanted not in names:
            raise StudyError(f"dual_memory.devices() has no device {wanted}")
    return Circuit.of(dual_memory.NAME, dual_memory.PORTS, changed)


def candidate_config(folder, config_text):
    """A copy of the sign-off configuration whose schematics are the candidate's."""
    if config_text.count(SCHEMATIC_LINE) != 1:
        raise StudyError(f"{CONFIG} does not hold the line {SCHEMATIC_LINE!r} once")
    netlists = (folder / "netlist").relative_to(REPOSITORY)
    return config_text.replace(SCHEMATIC_LINE, f'schematic = "{netlists}/{{cell}}.spice"')


def prepare(candidate, config_text):
    """Write the candidate's netlists and configuration, and return the configuration's path."""
    folder = RUN_FOLDER / "candidates" / candidate.name
    netlists = folder / "netlist"
    netlists.mkdir(parents=True, exist_ok=True)
    candidate_circuit(candidate).write(netlists / f"{dual_memory.NAME}.spice", GENERATOR)

    # Copy every other cell's schematic as built
    for built in BUILT_NETLISTS.glob("*.spice"):
        if built.name != f"{dual_memory.NAME}.spice":
            (netlists / built.name).write_text(built.read_text())
    config = folder / "dual_memory.toml"
    config.write_text(candidate_config(folder, config_text))
    return config


def read_values(path):
    """The study's rows of one corner from signoff's values.csv, each once and finite."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    found = {}
    with path.open(newline="") as handle:
        for row in csv.DictReader(handle):
            name = row.get("row")
            if name not in ROWS:
                continue
            if name in found:
                raise StudyError(f"{path} gives row {name} twice")
            if row.get("netlist") != "schematic":
                raise StudyError(f"{path} gives row {name} on the {row.get('netlist')!r} netlist, not the schematic")
            found[name] = parse_number(row.get("value") or "", f"row {name} in {path}")
    missing = [name for name in ROWS if name not in found]
    if missing:
        raise StudyError(f"{path} lacks {', '.join(missing)}")
    return {ROWS[name]: value for name, value in found.items()}


def shown(path):
    """A path relative to the clone when it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(REPOSITORY) if path.is_relative_to(REPOSITORY) else path)


def simulate(config, corner_name, folder):
    """One schematic run of the candidate's benches through signoff."""
    command = ["signoff", "sim", shown(config), *BENCHES, "--corner", corner_name, "--schematic", "--out",
               shown(folder), "-j", "1"]
    result = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder.parent / f"{folder.name}.log").write_text(result.stdout + result.stderr)

    # Take exit status 1 only from a run that missed a binding or design row, and 0 from one that missed none
    missed = re.findall(r"(?m)^row (\w+), missed on the schematic", result.stdout)
    gating = [name for name in missed if name not in STRETCH]
    if result.returncode not in (0, 1) or (result.returncode == 1) != bool(gating):
        raise StudyError(f"{' '.join(command)} exited with {result.returncode}, see {folder.parent / folder.name}.log")
    return " ".join(command), read_values(folder / "spec" / "values.csv"), missed


def candidates(study):
    """Schematic runs of the cds and droop benches for every candidate at every corner, four at a time."""
    commit, tree = git_state()
    study.report(f"commit {commit}, tree {tree}")
    config_text = CONFIG.read_text()
    jobs = []
    for candidate in CANDIDATES:
        config = prepare(candidate, config_text)
        for corner_name in CAPACITOR_SECTIONS:
            jobs.append((candidate, corner_name, config, config.parent / corner_name))

    for candidate in CANDIDATES:
        study.report(f"{candidate.name}: {candidate.about}")

    # Run at most four benches at once, one core each
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        futures = [(job, pool.submit(simulate, job[2], job[1], job[3])) for job in jobs]
        for (candidate, corner_name, _, _), future in futures:
            command, values, missed = future.result()
            study.report(f"{candidate.name:11s} {corner_name:8s} Mm {candidate.memory.w:g}/{candidate.memory.l:g} "
                         f"Cs {candidate.storage.w:g}x{candidate.storage.l:g} area {candidate.area_um2:.2f} um2 "
                         f"offset {values['offset_abs_na']:.3f} nA gain_error {values['gain_error_pct']:.3f} % "
                         f"iin_max {values['iin_max_v']:.4f} V droop {values['droop_abs_na']:.3f} nA missed {', '.join(missed) or 'none'} ({command})")


def read_samples(folder, corner_name, count):
    """iin_max_v of each mismatch sample from its ngspice log, every sample present once."""
    values = []
    for index in range(1, count + 1):
        log = Path(folder) / "spec" / "mismatch" / f"{corner_name}_sample_{index}" / "run.log"
        values.append(read_printed(log, ["iin_max_v"])["iin_max_v"])
    return values


def simulate_mismatch(config, corner_name, folder):
    """One schematic run of the mismatch bench's samples through signoff."""
    command = ["signoff", "sim", shown(config), "mismatch", "--corner", corner_name, "--schematic", "--samples",
               str(MISMATCH_SAMPLES), "--out", shown(folder), "-j", "1"]
    result = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder.parent / f"{folder.name}.log").write_text(result.stdout + result.stderr)

    # Take exit status 1 only from a run that missed a row, such as the headroom of every sample
    missed = re.findall(r"(?m)^row (\w+), missed on the schematic", result.stdout)
    if result.returncode != 0 and not (result.returncode == 1 and missed):
        raise StudyError(f"{' '.join(command)} exited with {result.returncode}, see {folder.parent / folder.name}.log")
    return " ".join(command), read_samples(folder, corner_name, MISMATCH_SAMPLES)


def mismatch(study):
    """The input node's peak in each mismatch sample of every candidate at the slow corner, four runs at a time."""
    commit, tree = git_state()
    study.report(f"commit {commit}, tree {tree}")
    config_text = CONFIG.read_text()
    jobs = [(candidate, prepare(candidate, config_text)) for candidate in CANDIDATES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        futures = [(candidate, pool.submit(simulate_mismatch, config, MISMATCH_CORNER,
                                           config.parent / f"mismatch_{MISMATCH_CORNER}"))
                   for candidate, config in jobs]
        for candidate, future in futures:
            command, peaks = future.result()
            over = sum(peak > HEADROOM_LIMIT_V for peak in peaks)
            ordered = sorted(peaks)
            study.report(f"{candidate.name:14s} {MISMATCH_CORNER} iin_max_v of {len(peaks)} samples: "
                         f"least {ordered[0]:.4f} V, median {ordered[len(ordered) // 2]:.4f} V, "
                         f"greatest {ordered[-1]:.4f} V, {over} over {HEADROOM_LIMIT_V} V ({command})")


RUNS = {"budget": budget, "capacitance": simulated_capacitance, "rebudget": rebudget, "candidates": candidates,
        "mismatch": mismatch}


def run_parts(title, runs, folder, study_class, arguments):
    """Run the named parts of a study, or all of them, each into its own report file."""
    chosen = arguments or ["all"]
    names = list(runs) if chosen == ["all"] else chosen
    unknown = [name for name in names if name not in runs]
    if unknown:
        raise SystemExit(f"unknown study {', '.join(unknown)}; give all or any of {', '.join(runs)}")
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        print(f"{title}: {name}, results in {shown(folder / name)}.txt", flush=True)
        study = study_class(name)
        start = time.monotonic()
        runs[name](study)
        study.report(f"{name} took {time.monotonic() - start:.0f} s")
        study.save()


def main(arguments):
    run_parts("pitch study", RUNS, RUN_FOLDER, Study, arguments)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (StudyError, ngspice.SimulationError) as error:
        raise SystemExit(f"pitch study failed: {error}")
