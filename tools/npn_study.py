"""npn delta Vbe study"""

import math
import re
import shutil
import sys
import tomllib
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY))

from baymem.sizing import ngspice  # noqa: E402

BENCH = REPOSITORY / "benches" / "npn.sp"
LIMITS_FILE = REPOSITORY / "signoff" / "primitives.limits.toml"
LAYOUT = REPOSITORY / "build" / "gds" / "npn_centroid.gds"
EXTRACTED = REPOSITORY / "build" / "extracted" / "npn_centroid.spice"
EXTRACT_COMMAND = "signoff extract signoff/primitives.toml npn_centroid"
RUN_FOLDER = REPOSITORY / "build" / "studies" / "npn_dvbe"

# Study's copy of the kit's card, written into each run folder
CARD_FILE = "npn13g2_study.lib"
KIT_CARD = "sg13g2_hbt_mod.lib"
HBT_LIBRARY = "cornerHBT.lib"
STUDY_DEVICE = "npn13g2_study"

# Figures every run must print
FIGURES = ("temperature_c", "vbe_unit_v", "dvbe_mv", "ideal_mv", "dvbe_error_signed_mv", "dvbe_error_mv")

# Model cards of the study, each a set of overrides on the kit's npn13G2
VARIANTS = {
    "kit": {},
    "nf_ideal": {"nf": "1", "tnf": "0"},
    "ver_off": {"ver": "1e6"},
    "both": {"nf": "1", "tnf": "0", "ver": "1e6"},
}

# Constants of the hand calculation
BENCH_K_OVER_Q = 8.617333262e-5
MODEL_K_OVER_Q = 1.380662e-23 / 1.602189e-19
NOMINAL_KELVIN = 300.15
CARD_PARAMETERS = ("nf", "tnf", "ver", "vef", "pe", "me", "pc", "mc", "eaie", "eaic")

SWEEP_TEMPERATURES = (-20, 0, 27, 45, 60)


class StudyError(RuntimeError):
    """A study input that cannot be used, or a run whose figures cannot be read."""


def models_folder():
    return ngspice.kit_folder() / "libs.tech" / "ngspice" / "models"


def load_corners(path=LIMITS_FILE):
    """Corners of the locked primitive limits, each as hbt section, temperature and supply."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"limits file {path} is missing")
    with path.open("rb") as handle:
        limits = tomllib.load(handle)

    # Take the typical hbt section where a corner names none, as signoff does at tt
    corners = {}
    for entry in limits.get("corner", []):
        missing = [key for key in ("name", "temp", "vdd") if key not in entry]
        if missing:
            raise StudyError(f"corner entry {entry} in {path} lacks {', '.join(missing)}")
        corners[entry["name"]] = (f"hbt_{entry.get('hbt', 'typ')}", entry["temp"], entry["vdd"])
    if not corners:
        raise StudyError(f"{path} lists no corner")
    return corners


def read_figures(log_path):
    """The bench's figures from an ngspice log, each printed once as a finite number."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise StudyError(f"log {log_path} is missing")
    text = log_path.read_text(errors="replace")

    # Collect every name = value line of the expected names
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", text):
        if name not in FIGURES:
            continue
        if name in found:
            raise StudyError(f"{log_path} prints {name} twice")
        try:
            number = float(value)
        except ValueError as error:
            raise StudyError(f"{log_path} prints {name} = {value!r}, which is not a number") from error
        if not math.isfinite(number):
            raise StudyError(f"{log_path} prints {name} = {value!r}")
        found[name] = number

    # Refuse a log that lacks any figure
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise StudyError(f"{log_path} lacks {', '.join(missing)}")
    return found


def number(text, what):
    """A card value as a float, or a StudyError that names it."""
    try:
        return float(text)
    except ValueError as error:
        raise StudyError(f"{what} is {text!r}, not a plain number") from error


def card_lines(text):
    """The kit's npn13G2 subcircuit from the text of its model file."""
    start = text.find(".subckt npn13G2 c b e bn")
    end = text.find(".ends npn13G2", start)
    if start < 0 or end < 0:
        raise StudyError(f"no npn13G2 subcircuit in {KIT_CARD}")
    return text[start:end + len(".ends npn13G2")]


def study_card(text, overrides):
    """The kit's npn13G2 under the study's name, with the given parameters replaced."""
    card = card_lines(text)
    for name, value in overrides.items():
        card, count = re.subn(rf"(?m)^\+ {name} = \S+$", f"+ {name} = {value}", card)
        if count != 1:
            raise StudyError(f"parameter {name} found {count} times in the npn13G2 card")

    # Rename the subcircuit and its model so that the kit's own stay untouched
    card = card.replace(".subckt npn13G2 ", f".subckt {STUDY_DEVICE} ")
    card = card.replace(".ends npn13G2", f".ends {STUDY_DEVICE}")
    return card.replace("npn13G2_NX_vbic", f"{STUDY_DEVICE}_vbic") + "\n"


def card_values(text):
    """Plain parameters of the hand calculation, and the emitter resistance of one emitter before scaling."""
    card = card_lines(text)
    values = {}
    for name in CARD_PARAMETERS:
        match = re.search(rf"(?m)^\+ {name} = (\S+)$", card)
        if not match:
            raise StudyError(f"parameter {name} is not in the npn13G2 card")
        values[name] = number(match.group(1), f"parameter {name} of the npn13G2 card")
    match = re.search(r"(?m)^\+ re = '(\S+)\*\(4/Nx\)\*\*1\*vbic_re'$", card)
    if not match:
        raise StudyError("the emitter resistance of the npn13G2 card is not of the form 'R*(4/Nx)**1*vbic_re'")

    # Scale the card's four-emitter figure to one emitter
    values["re_nx1"] = number(match.group(1), "the emitter resistance of the npn13G2 card") * 4
    return values


def section_value(text, section, name):
    """A parameter that a section of cornerHBT.lib sets."""
    match = re.search(rf"(?ms)^\.LIB {section}$(.*?)^\.ENDL {section}$", text)
    if not match:
        raise StudyError(f"no section {section} in {HBT_LIBRARY}")
    value = re.search(rf"(?m)^\.param {name} = (\S+)$", match.group(1))
    if not value:
        raise StudyError(f"section {section} of {HBT_LIBRARY} does not set {name}")
    return number(value.group(1), f"{name} of section {section} in {HBT_LIBRARY}")


def extracted_cells(path=EXTRACTED, layout=LAYOUT):
    """The extracted array with the study's device in place of the kit's, and the device names."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing; run {EXTRACT_COMMAND}")
    if Path(layout).is_file() and Path(layout).stat().st_mtime > path.stat().st_mtime:
        raise StudyError(f"{path} is older than {layout}; run {EXTRACT_COMMAND}")
    text = path.read_text()
    devices = re.findall(r"(?mi)^(x\w+) .* npn13g2 nx=1$", text)
    if len(devices) != 9:
        raise StudyError(f"{path} holds {len(devices)} npn13g2 of nx=1, the array has nine")
    return text, [device.lower() for device in devices]


def bench_body(bias, headroom, collector_on_base):
    """benches/npn.sp without its title and end, at the given bias and headroom."""
    lines = BENCH.read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if line.strip().lower() != ".end")
    body, count = re.subn(r"(?m)^\.param bias=\S+ headroom=\S+$", f".param bias={bias} headroom={headroom}", body)
    if count != 1:
        raise StudyError(f"{BENCH} has {count} lines '.param bias=... headroom=...', the study needs one")

    # Hold each collector at the common base instead of below vdd
    if collector_on_base:
        body, count = re.subn(r"(?m)^Vtarget target 0 .*$", "Etarget target 0 base 0 1", body)
        if count != 1:
            raise StudyError(f"{BENCH} has {count} Vtarget lines, the study needs one")
    return body


def bench_headroom(text):
    """The collectors' headroom below vdd that the bench sets, in V."""
    match = re.search(r"(?m)^\.param bias=\S+ headroom=(\S+)$", text)
    if not match:
        raise StudyError(f"{BENCH} sets no headroom on its '.param bias=... headroom=...' line")
    try:
        return float(match.group(1))
    except ValueError as error:
        raise StudyError(f"{BENCH} sets headroom={match.group(1)}, which is not a number in V") from error


def deck(corner, cells, devices, variant="kit", nx=1, bias="0.3u", headroom="0.1", selft=1,
         collector_on_base=False, temp=None, gmin=None):
    """The bench at a corner on the study's card and conditions."""
    section, corner_temp, vdd = corner
    temp = corner_temp if temp is None else temp
    cells = cells.replace("npn13g2 nx=1", f"{STUDY_DEVICE} nx={nx} selft={selft}")

    # Start the loops near their answer, since the ideal cards leave the first Newton steps singular
    vbe_guess = round(0.633 - 0.0019 * (temp - 27), 3)

    # Start every thermal node at no rise, since self-heating otherwise meets NaN at ss and 60 C
    thermal = " ".join(f"v(xdut.{device}.t)=0" for device in devices)

    options = [f".options gmin={gmin}"] if gmin else []
    title = (f"npn study {variant} temp={temp} nx={nx} bias={bias} headroom={headroom} selft={selft} "
             f"collector_on_base={collector_on_base}")
    lines = [title, f".lib {models_folder() / HBT_LIBRARY} {section}", f".temp {temp}", f".param vdd={vdd}",
             *options, f".include {CARD_FILE}", cells, bench_body(bias, headroom, collector_on_base),
             f".nodeset v(base)={vbe_guess} v(emitter_array)=0.05", f".nodeset {thermal}", ".end"]
    return "\n".join(lines) + "\n"


class Study:
    """Runs of one study, each in its own folder, and the lines it reports."""

    def __init__(self, name):
        self.name = name
        self.lines = []

        # Clear the study's earlier runs and record, so that a failed run leaves none behind
        shutil.rmtree(RUN_FOLDER / name, ignore_errors=True)
        (RUN_FOLDER / f"{name}.txt").unlink(missing_ok=True)
        self.corners = load_corners()
        self.cells, self.devices = extracted_cells()
        self.kit_text = (models_folder() / KIT_CARD).read_text(errors="replace")

    def report(self, line):
        print(line, flush=True)
        self.lines.append(line)

    def run(self, case, corner_name, variant="kit", **options):
        """Run one case at one corner and read its figures."""
        folder = RUN_FOLDER / self.name / f"{case}_{corner_name}"
        folder.mkdir(parents=True, exist_ok=True)

        # Copy the kit's card with the variant's edits beside the deck
        (folder / CARD_FILE).write_text(study_card(self.kit_text, VARIANTS[variant]))
        text = deck(self.corners[corner_name], self.cells, self.devices, variant=variant, **options)
        ngspice.run(text, folder, [])
        return read_figures(folder / ngspice.LOG)

    def table(self, cases):
        """Run each case at every corner, report the signed error in mV and return it."""
        errors = {}
        for case, options in cases:
            row = []
            errors[case] = {}
            for corner_name in self.corners:
                figures = self.run(case, corner_name, **options)
                errors[case][corner_name] = figures["dvbe_error_signed_mv"]
                row.append(f"{corner_name} {figures['dvbe_error_signed_mv']:+.4f} (vbe {figures['vbe_unit_v']:.5f})")
            self.report(f"{case:26s} " + "  ".join(row))
        return errors

    def save(self):
        path = RUN_FOLDER / f"{self.name}.txt"
        path.write_text("\n".join(self.lines) + "\n")
        print(f"npn study: {self.name} written to {path.relative_to(REPOSITORY)}", flush=True)


def nf_at(nf, tnf, kelvin):
    """Emission coefficient at a temperature, as VBIC maps it."""
    return nf * (1 + tnf * (kelvin - NOMINAL_KELVIN))


def emission_share(nf, tnf, celsius):
    """Share of the emission coefficient in the delta Vbe error, in V."""
    kelvin = celsius + 273.15
    return (nf_at(nf, tnf, kelvin) - 1) * BENCH_K_OVER_Q * kelvin * math.log(8)


def potential(nominal, kelvin, gap):
    """Junction potential at a temperature, as VBIC maps it."""
    thermal, ratio = MODEL_K_OVER_Q * kelvin, kelvin / NOMINAL_KELVIN
    intrinsic = 2 * (thermal / ratio) * math.log(math.exp(0.5 * nominal * ratio / thermal)
                                                 - math.exp(-0.5 * nominal * ratio / thermal))
    mapped = intrinsic * ratio - 3 * thermal * math.log(ratio) - gap * (ratio - 1)
    return mapped + 2 * thermal * math.log(0.5 * (1 + math.sqrt(1 + 4 * math.exp(-mapped / thermal))))


def depletion_charge(voltage, built_in, grading):
    """Normalised depletion charge below the forward limit."""
    return built_in * (1 - (1 - voltage / built_in) ** (1 - grading)) / (1 - grading)


def early_share(card, celsius, vdd, headroom, vbe_unit, vbe_array):
    """Share of the reverse Early voltage in the delta Vbe error, in V, and the two q1."""
    kelvin = celsius + 273.15
    vbc = vbe_unit - (vdd - headroom)
    emitter = potential(card["pe"], kelvin, card["eaie"])
    collector = potential(card["pc"], kelvin, card["eaic"])

    # Both collectors sit at one voltage on one base, so the collector term is common
    q1_unit = (1 + depletion_charge(vbe_unit, emitter, card["me"]) / card["ver"]
               + depletion_charge(vbc, collector, card["mc"]) / card["vef"])
    q1_array = (1 + depletion_charge(vbe_array, emitter, card["me"]) / card["ver"]
                + depletion_charge(vbc, collector, card["mc"]) / card["vef"])
    share = nf_at(card["nf"], card["tnf"], kelvin) * MODEL_K_OVER_Q * kelvin * math.log(q1_unit / q1_array)
    return share, emitter, q1_unit, q1_array


def trim_residue(celsius, gain, gain_at_trim):
    """Temperature left after a one-point gain trim, in K."""
    return (celsius + 273.15) * (gain / gain_at_trim - 1)


def shares(study):
    # Run the kit card against the bench, then each ideal card
    errors = study.table([(variant, {"variant": variant}) for variant in VARIANTS])

    # Split the kit's error into its two shares
    for corner_name in study.corners:
        emission = errors["ver_off"][corner_name] - errors["both"][corner_name]
        early = errors["kit"][corner_name] - errors["ver_off"][corner_name]
        study.report(f"{corner_name:8s} emission share {emission:.4f} mV, Early share {early:.4f} mV")

    # Switch self-heating off in all four
    study.table([(f"{variant}_no_self_heating", {"variant": variant, "selft": 0}) for variant in VARIANTS])
    study.table([("kit_3u", {"bias": "3u"}), ("kit_3u_no_self_heating", {"selft": 0, "bias": "3u"})])


def collector(study):
    # Hold each collector on the base, then far below vdd
    study.table([("vcb0", {"collector_on_base": True}), ("headroom0.6", {"headroom": "0.6"})])


def unit(study):
    # Draw every device with more emitters, the ratio still 1:8
    study.table([(f"nx{nx}", {"nx": nx}) for nx in (1, 2, 4, 10)])
    study.table([(f"nx{nx}_3u", {"nx": nx, "bias": "3u"}) for nx in (1, 10)])


def gmin(study):
    # Lower ngspice's junction gmin at the lowest current and at the bench's
    study.table([("30n", {"bias": "30n"}), ("30n_gmin1e-15", {"bias": "30n", "gmin": "1e-15"}),
                 ("0.3u_gmin1e-15", {"gmin": "1e-15"})])


def sweep(study):
    """Temperature left after a one-point gain trim at 27 C, and the row's figure with a trimmed ratio."""
    for corner_name in study.corners:
        figures = {temp: study.run(f"temp{temp}", corner_name, temp=temp) for temp in SWEEP_TEMPERATURES}

        # Read the gain at 27 C, as the trim does
        gain = {temp: values["dvbe_mv"] / values["ideal_mv"] for temp, values in figures.items()}
        for temp in SWEEP_TEMPERATURES:
            left = trim_residue(temp, gain[temp], gain[27])
            trimmed = figures[temp]["dvbe_mv"] - figures[temp]["ideal_mv"] * gain[27]
            study.report(f"{corner_name:8s} {temp:+4d} C error {figures[temp]['dvbe_error_signed_mv']:+.4f} mV "
                         f"gain {gain[temp]:.6f} left after trim {left:+.3f} K "
                         f"error with ratio {8 ** gain[27]:.3f} {trimmed:+.4f} mV")

    # Give the part of the slope tnf alone
    card = card_values(study.kit_text)
    for temp in (-20, 60):
        kelvin = temp + 273.15
        left = kelvin * card["tnf"] * (kelvin - NOMINAL_KELVIN)
        study.report(f"tnf alone  {temp:+4d} C left after trim {left:+.3f} K")


def hand(study):
    """Hand shares of the error at each corner, from the kit's card and the bench's Vbe."""
    card = card_values(study.kit_text)
    headroom = bench_headroom(BENCH.read_text())
    study.report("card " + " ".join(f"{name}={card[name]:g}" for name in CARD_PARAMETERS))
    for corner_name, (_, celsius, vdd) in study.corners.items():
        figures = study.run("kit", corner_name)
        kelvin = celsius + 273.15
        ideal = BENCH_K_OVER_Q * kelvin * math.log(8)
        emission = emission_share(card["nf"], card["tnf"], celsius)

        # Place the array's Vbe below the unit's by the bench's delta Vbe
        vbe_unit = figures["vbe_unit_v"]
        vbe_array = vbe_unit - figures["dvbe_mv"] / 1000
        early, emitter, q1_unit, q1_array = early_share(card, celsius, vdd, headroom, vbe_unit, vbe_array)
        study.report(f"{corner_name:8s} T={celsius:+4d} C nf(T)={nf_at(card['nf'], card['tnf'], kelvin):.6f} "
                     f"kT/q ln8={ideal * 1000:.3f} mV emission share={emission * 1000:.3f} mV "
                     f"pe(T)={emitter:.4f} V q1 unit={q1_unit:.5f} array={q1_array:.5f} "
                     f"Early share={early * 1000:.3f} mV sum={(emission + early) * 1000:.3f} mV "
                     f"bench={figures['dvbe_error_signed_mv']:.3f} mV vbe={vbe_unit:.5f} V "
                     f"vdd-vbe={vdd - vbe_unit:.5f} V")

    # Give the emitter drop at 3 uA, the unit against an array device
    typical = card["re_nx1"] * section_value((models_folder() / HBT_LIBRARY).read_text(errors="replace"),
                                             "hbt_typ", "vbic_re")
    drop = typical * (3e-6 - 3e-6 / 8)
    study.report(f"re at Nx=1, hbt_typ {typical:.2f} ohm, unit less array drop at 3 uA {drop * 1000:.4f} mV")


RUNS = {"shares": shares, "collector": collector, "unit": unit, "gmin": gmin, "sweep": sweep, "hand": hand}


def main(arguments):
    chosen = arguments or ["all"]
    names = list(RUNS) if chosen == ["all"] else chosen
    unknown = [name for name in names if name not in RUNS]
    if unknown:
        raise SystemExit(f"unknown study {', '.join(unknown)}; give all or any of {', '.join(RUNS)}")
    RUN_FOLDER.mkdir(parents=True, exist_ok=True)
    for name in names:
        print(f"npn study: {name}, runs in {(RUN_FOLDER / name).relative_to(REPOSITORY)}", flush=True)
        study = Study(name)
        RUNS[name](study)
        study.save()


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (StudyError, ngspice.SimulationError) as error:
        raise SystemExit(f"npn study failed: {error}")
