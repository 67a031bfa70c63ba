"""Low-voltage cascode mirror"""

from baymem.devices import Mos
from baymem.layout.drawing import Box
from baymem.netlist import element
from baymem.primitives.pair_centroid import riser
from baymem.primitives.pair_interdigitated import UNIT_FINGERS, check_device, row, unit_of
from baymem.tech import KIT, RULES, require_kit
from baymem.tech.grids import PLACEMENT_PITCH

# Space in nm between the two rows' straps
ROW_GAP = 700

# Names of the nets inside the mirror, the lower drains
INNER = {"input_inner": "input_inner", "output_inner": "output_inner"}


def check_ratio(ratio):
    """Refuse a ratio that is not a whole number of output units a unit of input."""
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise ValueError(f"ratio {ratio!r} must be a whole number of output units a unit of input, 1 or more")


def scaled(device, ratio):
    """ratio copies of a device's units, as one device."""
    return Mos(device.model, round(device.w * ratio, 6), device.l, device.fingers * ratio)


def interleaved(counts):
    """Spread the units of each name along a row, mirrored about its middle where the counts allow.

    counts maps each name to its number of units, in order. With every count even, or one odd
    count that sits in the middle, the pattern reads the same both ways, so each name's centroid
    is at the middle.
    """
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) <= 1:
        half = spread({name: count // 2 for name, count in counts.items()})
        return half + "".join(odd) + half[::-1]
    return spread(counts)


def spread(counts):
    """Place units one by one, each time of the name furthest behind its even share."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    pattern = ""
    for position in range(total):
        name = max(counts, key=lambda key: counts[key] * (position + 1) / total - placed[key])
        placed[name] += 1
        pattern += name
    return pattern


def mirror_devices(lower, upper, ratio, nets):
    """The four devices: M1 and M2 below, their cascodes M3 and M4 above, output scaled by ratio.

    The input current flows into M3's drain, which drives the lower gates, so the lower drains
    sit at vcas less a cascode's Vgs and the output works down to a few hundred millivolts.
    """
    check_ratio(ratio)
    inner = {**INNER, **{key: nets[key] for key in INNER if key in nets}}
    return [
        element("m1", lower, d=inner["input_inner"], g=nets["input"], s=nets["vss"], b=nets["vss"]),
        element("m2", scaled(lower, ratio), d=inner["output_inner"], g=nets["input"], s=nets["vss"], b=nets["vss"]),
        element("m3", upper, d=nets["input"], g=nets["vcas"], s=inner["input_inner"], b=nets["vss"]),
        element("m4", scaled(upper, ratio), d=nets["output"], g=nets["vcas"], s=inner["output_inner"], b=nets["vss"]),
    ]


def mirror_cascode(drawing, lower, upper, left, bottom, nets, ratio=1, kit=KIT):
    """Draw the mirror in two rows: M1 and M2 interleaved below, the cascodes M3 and M4 above.

    lower is M1 and upper is M3, each an even number of fingers; M2 and M4 are ratio times as
    many units of the same fingers. nets holds input, output, vcas and vss, and may name the
    inner nets input_inner and output_inner. The lower row shares its vss source strips. The
    cascodes stand on their own diffusions, since their sources differ. Metal3 risers join
    each lower drain to its cascode's source and the input to the lower gates. The caller ties
    the lower sources' Metal2 strap, returned as vss, to its ground. Returns both rows, the
    risers and the pattern of the lower row.
    """
    require_kit(kit)
    check_device(lower, kit)
    check_device(upper, kit)
    check_ratio(ratio)
    if left % PLACEMENT_PITCH or bottom % PLACEMENT_PITCH:
        raise ValueError(f"corner ({left}, {bottom}) is off the {PLACEMENT_PITCH} nm grid")
    inner = {**INNER, **{key: nets[key] for key in INNER if key in nets}}
    input_units = lower.fingers // UNIT_FINGERS
    cascode_units = upper.fingers // UNIT_FINGERS

    # Draw the lower devices interleaved, their gates on the input
    low_nets = {"I": {"gate": nets["input"], "drain": inner["input_inner"], "source": nets["vss"]},
                "O": {"gate": nets["input"], "drain": inner["output_inner"], "source": nets["vss"]}}
    pattern = interleaved({"I": input_units, "O": input_units * ratio})
    low = row(drawing, unit_of(lower), pattern, low_nets, left, bottom, "lower")

    # Draw the cascodes a gap above, input cascode first
    high_nets = {"I": {"gate": nets["vcas"], "drain": nets["input"], "source": inner["input_inner"]},
                 "O": {"gate": nets["vcas"], "drain": nets["output"], "source": inner["output_inner"]}}
    depth = bottom - low["extent"].bottom
    high_bottom = low["extent"].top + ROW_GAP + depth
    high_bottom += (-high_bottom) % 10
    high = row(drawing, unit_of(upper), "I" * cascode_units + "O" * cascode_units * ratio, high_nets, left,
               high_bottom, "upper")

    # Raise each lower drain to its cascode's outermost source strip, the input's on the left
    risers = {}
    input_strips = high["source_strips"][inner["input_inner"]][0]
    output_strips = high["source_strips"][inner["output_inner"]][-1]
    columns = ((inner["input_inner"], input_strips[1].center_x), (inner["output_inner"], output_strips[-2].center_x))
    for net, x in columns:
        strap = low["drains"][net]
        widen(drawing, strap, x, net)
        risers[net] = riser(drawing, x, strap.center_y, sum(high["active"]) // 2, net, "Metal1", "Metal2")

    # Take the input from the input cascode's drain down to the lower gate pad
    pad = low["gates"][nets["input"]]
    strap = high["drains"][nets["input"]]
    widen(drawing, strap, pad.center_x, nets["input"])
    risers[nets["input"]] = riser(drawing, pad.center_x, pad.center_y, strap.center_y, nets["input"],
                                  landing=("s", "mh"))

    extent = Box(min(low["extent"].left, high["extent"].left), low["extent"].bottom,
                 max(low["extent"].right, high["extent"].right), high["extent"].top)
    return {"lower": low, "upper": high, "risers": risers, "pattern": pattern,
            "vss": low["sources"][nets["vss"]][0], "extent": extent}


def widen(drawing, strap, x, net):
    """Lengthen a Metal1 strap so that a riser's pad at x lands on it."""
    reach = RULES["Via.size"] // 2 + RULES["Via.enclosure"] + RULES["grid"]
    if strap.left <= x - reach and x + reach <= strap.right:
        return strap
    return drawing.rect("Metal1", min(strap.left, x - reach), strap.bottom, max(strap.right, x + reach), strap.top, net)
