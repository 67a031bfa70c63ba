"""Primitive mismatch against Pelgrom estimates"""

import math
import re
import tomllib
from pathlib import Path

import pytest

import deck_runs
from kit_models import models_folder, number, section
from test_mirror_bench import PROBE_V, REFERENCE

ROOT = deck_runs.ROOT
CASES = ROOT / "tests" / "cases" / "mismatch_models"
NETLISTS = ROOT / "build" / "netlist"

# Boltzmann constant over the electron charge, in V/K
K_OVER_Q = 8.617333262e-5

# Each stretch row's max is this many times its estimate at tt
MARGIN = 1.5

# The rows write their max to two digits
ROUNDING = 0.02



def progress(message):
    print(message, flush=True)


# Kit mismatch parameters


def read_model(folder, name):
    """The text of one model file, which must exist."""
    path = Path(folder) / name
    if not path.is_file():
        raise ValueError(f"model file {path} is missing")

    # Read as Latin-1, since the kit's HBT file carries a byte outside UTF-8
    return path.read_text(encoding="latin-1")


def subcircuit(text, name):
    """The body of one .subckt of a model file."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b", text)
    if not found:
        raise ValueError(f"no .subckt {name}")
    return found.group(0)


def check_section_includes(folder, corner_file, name, included):
    """Refuse a corner section that does not load the given model files."""
    body = section(read_model(folder, corner_file), name)
    for model in included:
        if not re.search(rf"(?im)^\s*\.include\s+{re.escape(model)}\s*$", body):
            raise ValueError(f"section {name} of {corner_file} does not include {model}")
    return body


def mos_mismatch(folder):
    """Mismatch terms of sg13_lv_nmos: delvto in V um, factuo in um, dw and dl in m.

    The kit divides delvto and factuo by the square root of the instance's m l w in um2 and draws
    w and l of each instance with a fixed absolute spread.
    """
    check_section_includes(folder, "cornerMOSlv.lib", "mos_tt_mismatch",
                           ["sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"])

    # Read the four one-sigma values
    text = read_model(folder, "sg13g2_moslv_mismatch.lib")
    terms = {}
    for term in ("delvto", "factuo", "dw", "dl"):
        line = re.search(rf"(?im)^\.param\s+sg13g2_lv_nmos_{term}_mm\s*=\s*(\S+)\s*$", text)
        if not line:
            raise ValueError(f"sg13g2_moslv_mismatch.lib sets no sg13g2_lv_nmos_{term}_mm")
        terms[term] = number(line.group(1))

    # Check that the device model scales them as the estimate assumes
    body = subcircuit(read_model(folder, "sg13g2_moslv_mod_mismatch.lib"), "sg13_lv_nmos")
    forms = {
        "delvto": "delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)",
        "factuo": "factuo='agauss(1, sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12)",
        "dw": "w='agauss(w, sg13g2_lv_nmos_dw_mm,",
        "dl": "l='agauss(l, sg13g2_lv_nmos_dl_mm,",
    }
    for term, form in forms.items():
        if form.replace(" ", "") not in body.replace(" ", ""):
            raise ValueError(f"sg13_lv_nmos does not draw {term} as {form}")
    return terms


def mim_mismatch(folder):
    """Relative one-sigma spread of a 1 um2 cap_cmim, and the typical area and edge terms."""
    body = check_section_includes(folder, "cornerCAP.lib", "cap_typ_mismatch", ["capacitors_mod_mismatch.lib"])
    area = re.search(r"(?im)^\.param\s+cap_carea\s*=\s*(\S+)\s*$", body)
    if not area:
        raise ValueError("section cap_typ_mismatch sets no cap_carea")

    # Read the spread and check that it shrinks with the square root of the area in um2
    text = read_model(folder, "capacitors_mod_mismatch.lib")
    cell = subcircuit(text, "cap_cmim")
    spread = re.search(r"(?i)cap_carea_mm\s*=\s*'agauss\(1,\s*([^,]+),", cell)
    if not spread:
        raise ValueError("cap_cmim draws no cap_carea_mm")
    if "scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'" not in cell.replace(" ", ""):
        raise ValueError("cap_cmim does not scale its spread by the square root of its area")

    # Read the edge term of the core model
    model = re.search(r"(?im)^\.model\s+cmim_core\s+c\s*\((.*?)\)", text)
    edge = re.search(r"(?i)\bcjsw\s*=\s*(\S+)", model.group(1)) if model else None
    if not edge:
        raise ValueError("capacitors_mod_mismatch.lib has no cmim_core edge term")
    return number(spread.group(1)), number(area.group(1)), number(edge.group(1))


def hbt_mismatch(folder):
    """Relative one-sigma area spread of an npn13G2 instance, its nf and its tnf per K."""
    check_section_includes(folder, "cornerHBT.lib", "hbt_typ_mismatch", ["sg13g2_hbt_mod_mismatch.lib"])
    cell = subcircuit(read_model(folder, "sg13g2_hbt_mod_mismatch.lib"), "npn13G2")

    # Read the area spread, which the kit draws once an instance whatever its size
    spread = re.search(r"(?i)qarea\s*=\s*'agauss\(1,\s*([^,]+),", cell)
    if not spread:
        raise ValueError("npn13G2 draws no qarea")
    if not re.search(r"(?im)^Q\w+\s.*\barea\s*=\s*qarea\b", cell):
        raise ValueError("npn13G2 does not give qarea to its transistor")

    # Read the emission coefficient and its temperature slope
    values = {}
    for name in ("nf", "tnf"):
        line = re.search(rf"(?im)^\+\s*{name}\s*=\s*(\S+)\s*$", cell)
        if not line:
            raise ValueError(f"npn13G2 sets no {name}")
        values[name] = number(line.group(1))
    return number(spread.group(1)), values["nf"], values["tnf"]


# Drawn devices


def spice_size(text):
    """A size such as 0.25u or 8u, in metres."""
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(u?)", text, re.I)
    if not found:
        raise ValueError(f"can't read {text!r} as a size")
    return float(found[1]) * (1e-6 if found[2] else 1)


def drawn_devices(cell):
    """Instance name to its parameters, from the schematic netlist of a cell."""
    path = NETLISTS / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; run python -m baymem.build netlists"
    devices = {}
    for line in path.read_text().splitlines():
        if line[:1].upper() == "X":
            fields = line.split()
            parameters = dict(field.split("=", 1) for field in fields if "=" in field)
            devices[fields[0]] = {name: spice_size(value) if name in ("w", "l", "le", "we") else value
                                  for name, value in parameters.items()}
    assert devices, f"{path} holds no instance"
    return devices


# Pelgrom estimates


def side_spread(devices, terms, gm_over_id):
    """Relative current spread of devices in parallel at one gate voltage, as a fraction.

    devices is a list of (w, l) in metres, one a kit instance, each drawn on its own. Each carries
    a share of the current in proportion to w / l.
    """
    weights = [w / l for w, l in devices]
    total = sum(weights)
    variance = 0.0
    for (w, l), weight in zip(devices, weights):
        area = w * l * 1e12
        own = ((gm_over_id * terms["delvto"]) ** 2 + terms["factuo"] ** 2) / area
        own += (terms["dw"] / w) ** 2 + (terms["dl"] / l) ** 2
        variance += (weight / total) ** 2 * own
    return math.sqrt(variance)


def pair_estimate_pct(side_a, side_b, terms, gm_over_id):
    """Sigma in % of the current difference of two sides over their mean."""
    return 100 * math.hypot(side_spread(side_a, terms, gm_over_id), side_spread(side_b, terms, gm_over_id))


def mim_estimate_pct(width, length, spread, dilution=1.0):
    """Sigma in % of the difference of two equal capacitors over their mean.

    dilution is the capacitor's share of the plate capacitance that the bench reads.
    """
    return 100 * math.sqrt(2) * spread / math.sqrt(width * length * 1e12) * dilution


def npn_estimate_mv(array_size, spread, nf, tnf, temperature):
    """Sigma in mV of delta Vbe of one unit against an array of array_size in parallel."""
    emission = nf * (1 + tnf * (temperature - 27))
    volts = emission * K_OVER_Q * (temperature + 273.15)
    return 1000 * volts * math.sqrt(spread ** 2 + spread ** 2 / array_size)


# Kit runs


def kit_head(sections):
    """Corner lines of a run at tt and the kit's start-up file."""
    models = models_folder()
    start_file = models.parent / ".spiceinit"
    assert start_file.is_file(), f"kit start-up file missing at {start_file}"
    lines = [f".lib {models / name} {corner}" for name, corner in sections]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", ".temp 27", ".param vdd=1.2"]
    return "\n".join(lines), start_file


def cells_text(cells):
    return "\n".join((NETLISTS / f"{cell}.spice").read_text() for cell in cells)


def operating_gm(folder, name, lines, gm_of):
    """gm in S of one kit device at a typical-corner operating point."""
    head, start_file = kit_head(deck_runs.TYPICAL_SECTIONS)
    deck = "\n".join([name, head, *lines, ".control", "op", f"let device_gm = @{gm_of}[gm]",
                      "print device_gm", ".endc", ".end", ""])
    return deck_runs.run_sound(folder, "operating", deck, start_file)["device_gm"]


def pair_gm_over_id(folder, cell):
    """gm / Id of half A of a pair at the pairs bench's bias."""
    text = (ROOT / "benches" / "pairs.sp").read_text()
    bias = re.search(r"(?m)^\.param tail=(\S+)u gate=(\S+) load=(\S+)$", text)
    assert bias, "benches/pairs.sp has no .param line of tail, gate and load"
    tail, gate, load = float(bias[1]) * 1e-6, float(bias[2]), float(bias[3])
    lines = [cells_text([cell]), f"Vgate gate 0 {gate}", f"Vdrain drain 0 {1.2 - load}",
             f"Xpair drain drain gate gate source 0 {cell}", f"Itail source 0 {tail}"]
    return operating_gm(folder, f"Half A of {cell}", lines, "n.xpair.xa.nsg13_lv_nmos") / (tail / 2)


def mirror_gm_over_id(folder):
    """gm / Id of the mirror's input device at the mirror bench's bias, output at 0.6 V."""
    text = (ROOT / "benches" / "mirror.sp").read_text()
    bias = re.search(r"(?m)^\.param bias_w=(\S+) bias_l=(\S+)$", text)
    assert bias, "benches/mirror.sp has no .param line of bias_w and bias_l"
    lines = [cells_text(["mirror_cascode"]), "Vsupply supply 0 1.2", f"Ireference supply input {REFERENCE}",
             f"Ibias supply vcas {REFERENCE}", f"Xbias vcas vcas 0 0 sg13_lv_nmos w={bias[1]} l={bias[2]} ng=1",
             f"Voutput output 0 {PROBE_V}", "Xdut input output vcas 0 mirror_cascode"]
    return operating_gm(folder, "Input device of mirror_cascode", lines, "n.xdut.xm1.nsg13_lv_nmos") / REFERENCE


# Reading the kit


def test_kit_mismatch_terms():
    # Read each family's terms from the kit and compare with the figures the plan quotes
    terms = mos_mismatch(models_folder())
    spread, area, edge = mim_mismatch(models_folder())
    quantity, nf, tnf = hbt_mismatch(models_folder())
    progress(f"sg13_lv_nmos: delvto {terms['delvto'] * 1e3:g} mV um, factuo {terms['factuo'] * 100:g} % um, "
             f"dw {terms['dw'] * 1e9:g} nm, dl {terms['dl'] * 1e9:g} nm")
    progress(f"cap_cmim: {spread * 100:g} % um, {area * 1e15:g} fF/um2, {edge * 1e18:g} aF/um")
    progress(f"npn13G2: area spread {quantity * 100:g} %, nf {nf:g}, tnf {tnf:g} per K")
    assert terms == pytest.approx({"delvto": 3.9e-3, "factuo": 5e-3, "dw": 4e-9, "dl": 2e-9})
    assert (spread, area, edge) == pytest.approx((0.01, 1.5e-15, 40e-18))
    assert (quantity, nf, tnf) == pytest.approx((0.1, 1.018, 1.5e-4))


@pytest.mark.parametrize("reader, case, message", [
    (mos_mismatch, "missing", "is missing"),
    (mos_mismatch, "garbled_threshold", "as a number"),
    (mos_mismatch, "no_length", "sets no sg13g2_lv_nmos_dl_mm"),
    (mos_mismatch, "unscaled_threshold", "does not draw delvto"),
    (mos_mismatch, "no_mismatch_section", "no .LIB mos_tt_mismatch section"),
    (mim_mismatch, "garbled_spread", "as a number"),
    (mim_mismatch, "unscaled_spread", "square root of its area"),
    (mim_mismatch, "typical_without_mismatch", "does not include capacitors_mod_mismatch.lib"),
    (hbt_mismatch, "no_area_spread", "draws no qarea"),
    (mim_mismatch, "missing", "is missing"),
    (hbt_mismatch, "missing", "is missing"),
])
def test_bad_model_files_fail(reader, case, message):
    progress(f"{reader.__name__}: reading tests/cases/mismatch_models/{case}")
    with pytest.raises(ValueError, match=message):
        reader(CASES / case)


# Estimates and their comparison


def test_side_spread_adds_fingers_in_quadrature():
    # Check that eight fingers of 0.5 um spread as one device of 4 um in threshold and mobility,
    # and that their own width draws add up to 4 nm over 0.5 um divided by the square root of 8
    terms = {"delvto": 3.9e-3, "factuo": 5e-3, "dw": 0.0, "dl": 0.0}
    fingers = [(0.5e-6, 1e-6)] * 8
    assert side_spread(fingers, terms, 13.5) == pytest.approx(side_spread([(4e-6, 1e-6)], terms, 13.5), rel=1e-12)
    assert side_spread([(4e-6, 1e-6)], terms, 13.5) == pytest.approx(math.hypot(13.5 * 3.9e-3, 5e-3) / 2)
    width_only = {"delvto": 0.0, "factuo": 0.0, "dw": 4e-9, "dl": 0.0}
    assert side_spread(fingers, width_only, 13.5) == pytest.approx(4e-9 / 0.5e-6 / math.sqrt(8))


def test_npn_estimate_is_nf_kt_over_q():
    # Check 10 % a device at 27 C, 1.018 x 25.87 mV x sqrt(0.01 x 9 / 8), and the slope of nf when hot
    assert npn_estimate_mv(8, 0.1, 1.018, 0, 27) == pytest.approx(1.018 * 25.866 * math.sqrt(0.01125), rel=1e-4)
    hot = npn_estimate_mv(8, 0.1, 1.018, 1.5e-4, 60) / npn_estimate_mv(8, 0.1, 1.018, 0, 60)
    assert hot == pytest.approx(1 + 1.5e-4 * 33)


# Row bounds against the estimates
#
# The samples themselves are drawn by signoff, whose stretch rows print each sigma beside its
# max, a score that gates nothing. These tests hold each max at the estimate for the netlist that
# signoff samples, the extracted one, where each finger is a kit instance with its own draw of w
# and l.


def stretch_row(name):
    """One mismatch row of signoff/primitives.toml, which must be a 40-sample sigma stretch row."""
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["spec"]}
    assert name in rows, f"signoff/primitives.toml has no row {name}"
    row = rows[name]
    assert (row.get("samples"), row.get("statistic"), row.get("stretch")) == (40, "sigma", True), row
    return row


def fingers(device):
    """The kit instances that extraction makes of a schematic device, one a finger, as (w, l)."""
    count = int(device.get("ng", 1))
    return [(device["w"] / count, device["l"])] * count


def check_bound(name, estimate):
    row = stretch_row(name)
    progress(f"{name}: estimate {estimate:.4g}, max {row['max']:g}, {row['max'] / estimate:.3f} of the estimate")
    assert row["max"] == pytest.approx(MARGIN * estimate, rel=ROUNDING)


@pytest.mark.parametrize("cell, row", [
    ("pair_interdigitated", "pair_inter_sigma"),
    ("pair_centroid", "pair_centroid_sigma"),
])
def test_pair_row_is_bound_by_pelgrom(tmp_path, cell, row):
    # Estimate from the kit's terms, the drawn halves finger by finger and the half's gm / Id
    terms = mos_mismatch(models_folder())
    devices = drawn_devices(cell)
    gm_over_id = pair_gm_over_id(tmp_path, cell)
    halves = [fingers(devices[name]) for name in ("Xa", "Xb")]
    progress(f"{cell}: gm/Id {gm_over_id:.2f} per V")
    check_bound(row, pair_estimate_pct(*halves, terms, gm_over_id))


def test_mirror_row_is_bound_by_pelgrom(tmp_path):
    # Estimate from the two lower devices, since a cascode's offset moves only the drain of an 8 um device
    terms = mos_mismatch(models_folder())
    devices = drawn_devices("mirror_cascode")
    gm_over_id = mirror_gm_over_id(tmp_path)
    sides = [fingers(devices[name]) for name in ("Xm1", "Xm2")]
    progress(f"mirror_cascode: gm/Id {gm_over_id:.2f} per V")
    check_bound("mirror_ratio_sigma", pair_estimate_pct(*sides, terms, gm_over_id))


def test_mim_row_is_bound_by_pelgrom():
    # Estimate from the kit's spread and the drawn inner capacitors
    spread, _, _ = mim_mismatch(models_folder())
    devices = drawn_devices("mim_pair")
    sizes = {(devices[name]["w"], devices[name]["l"]) for name in ("Xca", "Xcb")}
    assert len(sizes) == 1, f"the inner capacitors differ in size: {sizes}"
    check_bound("mim_match_sigma", mim_estimate_pct(*sizes.pop(), spread))


def test_npn_row_is_bound_by_the_area_spread():
    # Estimate from the kit's area spread and the array's size
    spread, nf, tnf = hbt_mismatch(models_folder())
    devices = drawn_devices("npn_centroid")
    array = [name for name in devices if name.startswith("Xq_array_")]
    assert "Xq_unit" in devices and len(array) == 8, f"npn_centroid holds {sorted(devices)}"
    check_bound("npn_dvbe_sigma", npn_estimate_mv(len(array), spread, nf, tnf, 27))


def test_bound_check_fails_a_factor_of_two():
    # Check that a max twice or half the estimate fails, in both orders
    for estimate in (2 * 5.5 / MARGIN, 0.5 * 5.5 / MARGIN):
        with pytest.raises(AssertionError):
            check_bound("pair_inter_sigma", estimate)
