"""Guard ring and shield rule check"""

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from baymem.layout.connectivity import Nets, read
from baymem.tech import LAYERS

# Ports that the top cell must label
PORTS = ["vss", "iin", "col", "vcas", "samp_a", "samp_a_n", "samp_b", "samp_b_n", "in_a", "in_b", "read_a", "read_b",
         "park"]
CLOCKS = ["samp_a", "samp_a_n", "samp_b", "samp_b_n", "in_a", "in_b", "read_a", "read_b", "park"]
GROUND = "vss"
CELLS = ("a", "b")

# Wiring layers on which the shield rule is applied
WIRING = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Reach of the shield rule around a storage net, in nm
REACH = 2000

SIDECAR_SUFFIX = ".structure.json"


class Failure(Exception):
    """A violation or an input that the check can't use."""


def region(layout, name):
    """The merged shapes of one drawing layer, flat."""
    number, datatype = LAYERS[name]
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(number, datatype))).merged()


def um(value):
    return f"{value / 1000:.3f}"


def box_text(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"


def sidecar_path(gds):
    path = Path(gds)
    return path.with_name(path.stem + SIDECAR_SUFFIX)


def read_sidecar(path):
    """Windows and storage points that the layout build wrote beside the GDS."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"sidecar {path} is missing; build the layouts with python -m baymem.build layouts")
    try:
        data = json.loads(path.read_text())
        cell_name = str(data["cell"])
        windows = {cell: db.Box(*[int(v) for v in data["windows"][cell]]) for cell in CELLS}
        storage = {cell: (data["storage"][cell]["layer"], int(data["storage"][cell]["x"]),
                          int(data["storage"][cell]["y"])) for cell in CELLS}
    except (ValueError, KeyError, TypeError, RuntimeError) as error:
        raise Failure(f"can't read sidecar {path}: {error!r}") from error
    for cell in CELLS:
        if windows[cell].empty() or windows[cell].width() <= 0 or windows[cell].height() <= 0:
            raise Failure(f"sidecar {path}: window of cell {cell} is empty")
        if storage[cell][0] not in LAYERS:
            raise Failure(f"sidecar {path}: unknown layer {storage[cell][0]!r} for cell {cell}")
    return cell_name, windows, storage


def check_labels(nets):
    """Fail on any port that the top cell does not label."""
    found = nets.labels()
    missing = [port for port in PORTS if port not in found]
    if missing:
        raise Failure(f"missing labels: {', '.join(missing)} (found {', '.join(found) or 'none'})")
    print(f"labels: all {len(PORTS)} ports found")


def check_ring(layout, nets):
    """The ptap ring is one closed loop, tied to vss, with every gate and MIM inside its hole.

    Returns the hole as a region and the problems found.
    """
    problems = []

    # Take the tie diffusion, active inside the p+ implant
    tie = (region(layout, "Activ") & region(layout, "pSD")).merged()
    polygons = list(tie.each())
    holes = [polygon.holes() for polygon in polygons]
    print(f"ring: {len(polygons)} tie region(s) with {sum(holes)} hole(s)")
    if len(polygons) != 1 or holes != [1]:
        raise Failure(f"ptap ring is not one closed loop: {len(polygons)} tie region(s) with {sum(holes)} hole(s), "
                      "one region with one hole expected")
    ring = polygons[0]
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    print(f"ring: outer {box_text(ring.bbox())}, hole {box_text(hole.bbox())}")

    # Check that every contact on the ring sits under vss Metal1
    contacts = region(layout, "Cont") & tie
    ground = nets.shapes(GROUND, "Metal1")
    loose = contacts - ground
    print(f"ring: {contacts.count()} contacts, {loose.count()} not under vss Metal1")
    if contacts.is_empty():
        problems.append("ptap ring has no contacts")
    elif not loose.is_empty():
        problems.append(f"{loose.count()} ring contacts are not under vss Metal1, within {box_text(loose.bbox())}")

    # Check that every gate and every MIM lies in the hole
    gates = (region(layout, "GatPoly") & (region(layout, "Activ") - tie)).merged()
    mims = region(layout, "MIM")
    for kind, found in (("gate", gates), ("MIM", mims)):
        inside = 0
        for polygon in found.each():
            outside = db.Region(polygon) - hole
            if outside.is_empty():
                inside += 1
            else:
                problems.append(f"{kind} at {box_text(polygon.bbox())} is not inside the ring's hole, "
                                f"{outside.area() / 1e6:.4f} um2 outside at {box_text(outside.bbox())}")
        print(f"ring: {inside} of {found.count()} {kind}s inside the hole")
    if gates.is_empty():
        problems.append("no transistor gate found")
    return hole, problems


def storage_nets(layout, nets, storage):
    """Find store_a and store_b as the nets of the TopMetal1 plates over the two largest MIMs.

    The sidecar's storage points name which is which and must land on them.
    """
    mims = sorted(region(layout, "MIM").each(), key=lambda polygon: polygon.area(), reverse=True)
    if len(mims) < 2:
        raise Failure(f"found {len(mims)} MIM area(s), the two storage capacitors need two")
    if len(mims) > 2 and mims[1].area() == mims[2].area():
        raise Failure("the second and third largest MIM areas are equal, so the storage capacitors can't be told")
    plates = []
    for polygon in mims[:2]:
        over = [net for net in nets.circuit.each_net()
                if not (nets.extractor.shapes_of_net(net, nets.layers["TopMetal1"], True) & db.Region(polygon)).is_empty()]
        if len(over) != 1:
            raise Failure(f"MIM at {box_text(polygon.bbox())} has {len(over)} TopMetal1 nets over it, one expected")
        if over[0].name:
            raise Failure(f"storage plate over the MIM at {box_text(polygon.bbox())} is on the port net {over[0].name}")
        plates.append((over[0], polygon))
    if plates[0][0].cluster_id == plates[1][0].cluster_id:
        raise Failure("both storage plates are on one net")

    # Name each plate's net from the sidecar's storage point
    found = {}
    for cell in CELLS:
        layer, x, y = storage[cell]
        if layer not in nets.layers:
            raise Failure(f"sidecar storage point of cell {cell} is on {layer}, which the extraction does not hold")
        net = nets.extractor.probe_net(nets.layers[layer], db.DPoint(x / 1000, y / 1000))
        match = [plate for plate in plates if net is not None and plate[0].cluster_id == net.cluster_id]
        if not match:
            raise Failure(f"sidecar storage point of cell {cell} at ({um(x)}, {um(y)}) um on {layer} is not on a "
                          "storage plate's net")
        found[f"store_{cell}"] = match[0][0]
        print(f"storage: store_{cell} has its plate over the MIM at {box_text(match[0][1].bbox())}")
    if found["store_a"].cluster_id == found["store_b"].cluster_id:
        raise Failure("the sidecar names one storage net for both cells")
    return found


def check_windows(windows, hole):
    """The two windows are exact images about the ring's horizontal centre line.

    The square cell stacks cell B over cell A as its mirror image, so each window keeps its x
    span and takes the other's height reflected.
    """
    box = hole.bbox()
    doubled = box.bottom + box.top
    a, b = windows["a"], windows["b"]
    print(f"windows: A {box_text(a)}, B {box_text(b)}, mirror axis at y = {doubled / 2000:.3f} um")
    if (a.bottom + b.top, a.top + b.bottom, a.left, a.right) != (doubled, doubled, b.left, b.right):
        return ["the keep-out windows of A and B are not mirror images about the ring's horizontal centre line"]
    return []


def nearest(segment, side, foreign, ground):
    """Walk one side of a segment and return the vss distance in nm, or a problem.

    The side is cut into slices at every corner of the shapes near it, so that each Manhattan
    shape spans a slice that it enters. In each slice the nearest shape of another net within
    the reach must be vss.
    """
    box = segment.bbox()
    horizontal = side in ("below", "above")
    if side == "above":
        band = db.Box(box.left, box.top, box.right, box.top + REACH)
    elif side == "below":
        band = db.Box(box.left, box.bottom - REACH, box.right, box.bottom)
    elif side == "right":
        band = db.Box(box.right, box.bottom, box.right + REACH, box.top)
    else:
        band = db.Box(box.left - REACH, box.bottom, box.left, box.top)
    near = (foreign & db.Region(band)).merged()
    near_ground = (ground & db.Region(band)).merged()

    # Cut the side into slices at every corner
    cuts = {box.left, box.right} if horizontal else {box.bottom, box.top}
    for polygon in list(near.each()) + list(near_ground.each()):
        corners = list(polygon.each_point_hull()) + [point for hole in range(polygon.holes())
                                                     for point in polygon.each_point_hole(hole)]
        cuts |= {point.x if horizontal else point.y for point in corners}
    low, high = (box.left, box.right) if horizontal else (box.bottom, box.top)
    cuts = sorted(value for value in cuts if low <= value <= high)

    # Find the nearest shape in each slice
    worst = 0
    for start, end in zip(cuts, cuts[1:]):
        if end <= start:
            continue
        if horizontal:
            slice_box = db.Box(start, band.bottom, end, band.top)
        else:
            slice_box = db.Box(band.left, start, band.right, end)
        distances = {}
        for kind, shapes in (("vss", near_ground), ("other", near)):
            piece = shapes & db.Region(slice_box)
            if piece.is_empty():
                continue
            extent = piece.bbox()
            distances[kind] = {"above": extent.bottom - box.top, "below": box.bottom - extent.top,
                               "right": extent.left - box.right, "left": box.left - extent.right}[side]
        span = f"{um(start)} to {um(end)} um"
        if "vss" not in distances:
            blocker = "no shape" if "other" not in distances else f"another net at {um(distances['other'])} um"
            return None, f"no vss neighbour {side} within {um(REACH)} um from {span} ({blocker})"
        if "other" in distances and distances["other"] < distances["vss"]:
            return None, (f"another net lies {side} at {um(distances['other'])} um, nearer than vss at "
                          f"{um(distances['vss'])} um, from {span}")
        worst = max(worst, distances["vss"])
    return worst, None


def check_shields(nets, stores, windows):
    """Every clock segment near a storage net has vss on both sides, layer by layer, outside the windows."""
    problems = []
    keep_out = db.Region()
    for box in windows.values():
        keep_out.insert(box)
    clocks = [name for name in CLOCKS if name in nets.labels()]
    checked = 0
    for layer in WIRING:
        storage = db.Region()
        for net in stores.values():
            storage += nets.extractor.shapes_of_net(net, nets.layers[layer], True)
        storage.merge()
        if storage.is_empty():
            print(f"shield: {layer}: no storage shape")
            continue

        # Take the zone within the reach of a storage net, windows left out
        # Sizing keeps square corners, so the zone reaches a little past 2 um at corners
        zone = storage.sized(REACH) - keep_out
        every = db.Region()
        for net in nets.circuit.each_net():
            every += nets.extractor.shapes_of_net(net, nets.layers[layer], True)
        ground = nets.shapes(GROUND, layer).merged()
        found = 0
        for clock in clocks:
            own = nets.shapes(clock, layer).merged()
            foreign = (every - own - ground).merged()

            # Cut the clock's shapes in the zone into trapezoids, so that each piece has one run
            pieces = (own & zone).merged().decompose_trapezoids_to_region()
            for segment in pieces.each():
                found += 1
                box = segment.bbox()

                # Look across the run, both ways for a square
                if box.width() > box.height():
                    pairs = [("below", "above")]
                elif box.height() > box.width():
                    pairs = [("left", "right")]
                else:
                    pairs = [("below", "above"), ("left", "right")]
                results = []
                for pair in pairs:
                    results.append([(side,) + nearest(segment, side, foreign, ground) for side in pair])
                good = [result for result in results if all(item[2] is None for item in result)]
                shown = good[0] if good else results[0]
                line = ", ".join(f"{side} vss at {um(distance)} um" if problem is None else problem
                                 for side, distance, problem in shown)
                print(f"shield: {layer} {clock} {box_text(box)}: {line}")
                if not good:
                    problems.append(f"{layer} segment of {clock} at {box_text(box)} lacks a vss neighbour: "
                                    + "; ".join(problem for _, _, problem in shown if problem))
        print(f"shield: {layer}: {storage.count()} storage shape(s), {found} clock segment(s) within "
              f"{um(REACH)} um outside the windows")
        checked += found
    print(f"shield: {checked} clock segment(s) checked in all")
    return problems


def square_um(shapes):
    return f"{shapes.area() / 1e6:.6f}"


def check_plate(layout, nets):
    """Every MIM lies wholly under TopMetal2 of the vss net.

    Returns the problems found, one for each MIM that is not covered, with the reason.
    """
    problems = []
    mims = region(layout, "MIM")
    cover = region(layout, "TopMetal2")

    # Take the vss plate, failing where the vss label sits on more than one net
    grounds = [net for net in nets.circuit.each_net() if net.name == GROUND]
    if len(grounds) > 1:
        problems.append(f"the {GROUND} label sits on {len(grounds)} separate nets, so the plate's net can't be told")
    ground = nets.shapes(GROUND, "TopMetal2").merged() if grounds else db.Region()
    shown = box_text(cover.bbox()) if not cover.is_empty() else "none"
    print(f"plate: {mims.count()} MIM(s), TopMetal2 within {shown}, {GROUND} TopMetal2 {square_um(ground)} um2")
    if mims.is_empty():
        problems.append("no MIM found, so the TopMetal2 plate rule has no capacitor to hold")

    # Check each MIM and name why any part is bare
    under = 0
    for polygon in mims.each():
        bare = db.Region(polygon) - ground
        if bare.is_empty():
            under += 1
            continue
        if cover.is_empty():
            reasons = ["the layout has no TopMetal2"]
        else:
            reasons = []
            open_part = bare - cover
            if not open_part.is_empty():
                reasons.append(f"{square_um(open_part)} um2 under no TopMetal2 within {box_text(open_part.bbox())}")
            for net in nets.circuit.each_net():
                foreign = bare & nets.extractor.shapes_of_net(net, nets.layers["TopMetal2"], True)
                if not foreign.is_empty():
                    owner = f"net {net.name}" if net.name else "an unlabelled net"
                    reasons.append(f"{square_um(foreign)} um2 under TopMetal2 of {owner} within "
                                   f"{box_text(foreign.bbox())}")
        problems.append(f"MIM at {box_text(polygon.bbox())} is not under the TopMetal2 {GROUND} plate, "
                        f"{square_um(bare)} um2 uncovered: " + "; ".join(reasons))
    print(f"plate: {under} of {mims.count()} MIMs under the TopMetal2 {GROUND} plate")
    return problems


def uncovered(lower, upper, blockers, shield, left, right):
    """Where a lower and an upper plate face each other over an x span with no vss crossing the gap.

    Returns the x spans where the two face each other and the x spans among them that no vss
    piece crosses. The span is cut into slices at every corner of the plates and of the
    storage shapes that might lie between, so that in each slice the gap is one box.
    """
    floor, ceiling = lower.bbox().bottom, upper.bbox().top
    cuts = {left, right}
    near = blockers & db.Region(db.Box(left, floor, right, ceiling))
    for polygon in [lower, upper] + list(near.each()):
        corners = list(polygon.each_point_hull()) + [point for hole in range(polygon.holes())
                                                     for point in polygon.each_point_hole(hole)]
        cuts |= {point.x for point in corners if left < point.x < right}
    cuts = sorted(cuts)

    # Find the gap in each slice and the vss pieces across it
    facing, bare = [], []
    for start, end in zip(cuts, cuts[1:]):
        column = db.Region(db.Box(start, floor, end, ceiling))
        below = db.Region(lower) & column
        above = db.Region(upper) & column
        if below.is_empty() or above.is_empty():
            continue
        bottom, top = below.bbox().top, above.bbox().bottom

        # Plates that touch have no gap for vss, so the slice is bare
        if top <= bottom:
            facing.append((start, end))
            bare.append((start, end))
            continue

        # Skip a slice where another storage plate lies between, which faces each of the two in turn
        gap = db.Region(db.Box(start, bottom, end, top))
        if not (blockers & gap).is_empty():
            continue
        facing.append((start, end))

        # Stretch each vss piece in the gap to the gap's height, as a piece that crosses it
        crossing = db.Region()
        for piece in (shield & gap).each():
            box = piece.bbox()
            crossing.insert(db.Box(box.left, bottom, box.right, top))
        for piece in (gap - crossing).merged().each():
            bare.append((piece.bbox().left, piece.bbox().right))
    return joined(facing), joined(bare)


def joined(spans):
    """Sorted x spans with those that meet made one."""
    result = []
    for start, end in sorted(spans):
        if result and start <= result[-1][1]:
            result[-1] = (result[-1][0], max(result[-1][1], end))
        else:
            result.append((start, end))
    return result


def length(spans):
    return sum(end - start for start, end in spans)


def spans_text(spans):
    return ", ".join(f"{um(start)} to {um(end)}" for start, end in spans) + " um"


def check_neighbours(layout, nets, stores):
    """No storage plate faces a storage plate of the pixel above or below without vss TopMetal1 between.

    The array tiles the cell by abutment, so the top cell's extent is the outline and its height
    the vertical pitch. The pixels to the left and right are left out on purpose: there cell A
    faces cell A of the same row, which samples at the same time.
    """
    problems = []
    extent = layout.top_cell().bbox()
    if extent.empty() or extent.height() <= 0:
        raise Failure("the top cell is empty, so the array's pitch can't be told")
    pitch = extent.height()

    # Take the storage plates and the vss TopMetal1 of this pixel
    plates = {}
    for name in sorted(stores):
        plates[name] = nets.extractor.shapes_of_net(stores[name], nets.layers["TopMetal1"], True).merged()
        if plates[name].is_empty():
            raise Failure(f"{name} has no TopMetal1, so the neighbour rule has no plate to hold")
    ground = db.Region()
    for net in nets.circuit.each_net():
        if net.name == GROUND:
            ground += nets.extractor.shapes_of_net(net, nets.layers["TopMetal1"], True)
    ground.merge()
    print(f"neighbours: pitch {um(pitch)} um from the outline {box_text(extent)}, "
          f"{GROUND} TopMetal1 {square_um(ground)} um2")

    # Add the plates and the vss TopMetal1 of the pixels above and below
    shield = (ground + ground.moved(0, pitch) + ground.moved(0, -pitch)).merged()
    every = db.Region()
    for shapes in plates.values():
        every += shapes + shapes.moved(0, pitch) + shapes.moved(0, -pitch)
    every.merge()

    # Check each own plate against each plate of the neighbour above, then below
    checked = 0
    for shift, where, edge in ((pitch, "above", "top"), (-pitch, "below", "bottom")):
        for own_name, own_shapes in plates.items():
            for own in own_shapes.each():
                for other_name, other_shapes in plates.items():
                    for other in other_shapes.moved(0, shift).each():
                        checked += 1
                        pair = f"{own_name} {box_text(own.bbox())} and {other_name} of the pixel {where} " \
                               f"{box_text(other.bbox())}"
                        left = max(own.bbox().left, other.bbox().left)
                        right = min(own.bbox().right, other.bbox().right)
                        if right <= left:
                            print(f"neighbours: {pair}: no x overlap")
                            continue
                        lower, upper = (own, other) if shift > 0 else (other, own)
                        blockers = every - db.Region(lower) - db.Region(upper)
                        facing, bare = uncovered(lower, upper, blockers, shield, left, right)
                        if not facing:
                            print(f"neighbours: {pair}: overlap {um(left)} to {um(right)} um, another storage "
                                  "plate lies between all along")
                            continue
                        print(f"neighbours: {pair}: overlap {um(left)} to {um(right)} um, facing over "
                              f"{um(length(facing))} um, no vss between over {um(length(bare))} um")
                        if bare:
                            problems.append(f"{own_name} faces {other_name} of the pixel {where} across the {edge} "
                                            f"edge over {um(length(bare))} um with no vss TopMetal1 between, at x = "
                                            f"{spans_text(bare)}, between y = {um(lower.bbox().top)} and "
                                            f"{um(upper.bbox().bottom)} um")
    print(f"neighbours: {checked} plate pair(s) checked")
    return problems


def check(gds, sidecar=None):
    """Run every rule on one layout and return the problems found."""
    gds = Path(gds)
    print(f"structure: reading {gds}")
    if not gds.is_file():
        raise Failure(f"layout {gds} is missing")
    try:
        layout = read(gds)
        nets = Nets(layout)
    except (ValueError, RuntimeError) as error:
        raise Failure(str(error)) from error
    print(f"structure: top cell {layout.top_cell().name}")
    check_labels(nets)
    cell_name, windows, storage = read_sidecar(sidecar or sidecar_path(gds))
    if cell_name != layout.top_cell().name:
        raise Failure(f"the sidecar was written for {cell_name}, not for {layout.top_cell().name}")
    hole, problems = check_ring(layout, nets)
    problems += check_windows(windows, hole)
    stores = storage_nets(layout, nets, storage)
    problems += check_shields(nets, stores, windows)
    problems += check_plate(layout, nets)
    problems += check_neighbours(layout, nets, stores)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m baymem.checks.structure",
                                     description="Check the guard ring, the clock shields, the TopMetal2 plate and "
                                                 "the TopMetal1 shield between vertically adjacent pixels of drawn "
                                                 "layouts.")
    parser.add_argument("layouts", nargs="+", help="GDS files, each with its sidecar beside it")
    parser.add_argument("--sidecar", help="sidecar file, when only one layout is given")
    arguments = parser.parse_args(argv)
    if arguments.sidecar and len(arguments.layouts) != 1:
        parser.error("--sidecar needs exactly one layout")

    # Check each layout in turn
    failed = 0
    for gds in arguments.layouts:
        try:
            problems = check(gds, arguments.sidecar)
        except Failure as error:
            problems = [str(error)]
        for problem in problems:
            print(f"structure: FAIL {gds}: {problem}")
        if problems:
            failed += 1
        else:
            print(f"structure: PASS {gds}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
