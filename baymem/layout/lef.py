"""LEF view of a drawn cell"""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from baymem.netlist import subckt_ports
from baymem.tech import LAYERS, METALS, TEXT_DATATYPE
from baymem.tech.pcell import kit_root

# The kit's technology LEF, which names the routing layers
TECH_LEF = ("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    shapes: dict = field(default_factory=dict)


@dataclass
class Macro:
    """A cell's abstract in database units: outline, pins and obstructions."""

    name: str
    dbu: float
    outline: db.Box
    pins: list
    obstructions: dict


def tech_lef():
    """The kit's technology LEF under PDK_ROOT."""
    path = Path(kit_root()).joinpath(*TECH_LEF)
    if not path.is_file():
        raise FileNotFoundError(f"the kit's technology LEF {path} is missing")
    return path


def routing_layers(path):
    """Names of the ROUTING layers of a technology LEF, from the bottom up."""
    text = re.sub(r"#.*", "", Path(path).read_text())
    found = [name for name, body in re.findall(r"(?ms)^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\b", text)
             if re.search(r"\bTYPE\s+ROUTING\s*;", body)]
    if not found:
        raise ValueError(f"{path} defines no ROUTING layer")
    return found


def lef_layers(path=None):
    """LEF name of each metal of baymem.tech, checked against the kit's technology LEF."""
    path = tech_lef() if path is None else Path(path)
    routing = routing_layers(path)
    if routing != METALS:
        raise ValueError(f"{path} names the routing layers {' '.join(routing)}, and baymem draws {' '.join(METALS)}")
    return dict(zip(METALS, routing))


def read_layout(gds, cell):
    """The layout and its cell of the given name, refusing a missing or empty one."""
    path = Path(gds)
    if not path.is_file():
        raise FileNotFoundError(f"{cell}: layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{cell}: can't read layout {path}: {error}") from error
    top = layout.cell(cell)
    if top is None:
        if layout.cells() == 0:
            raise ValueError(f"{cell}: layout {path} is empty, it holds no cell")
        raise ValueError(f"{cell}: layout {path} holds no cell named {cell}")
    if top.bbox().empty():
        raise ValueError(f"{cell}: layout {path} is empty, its cell {cell} draws nothing")
    return layout, top


def metal_region(layout, top, metal):
    """Merged drawn shapes of one metal, subcells flattened."""
    number, datatype = LAYERS[metal]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def labels(layout, top, metal):
    """Text and point of each label on a metal's text layer in the top cell."""
    number, _ = LAYERS[metal]
    index = layout.find_layer(number, TEXT_DATATYPE)
    if index is None:
        return []
    return [(shape.text_string, shape.text_pos) for shape in top.shapes(index).each() if shape.is_text()]


def rectangles(region, cell, layer):
    """Boxes that tile a Manhattan region, in a fixed order."""
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise ValueError(f"{cell}: {layer} at {polygon.bbox()} is not Manhattan, so it can't be written as rectangles")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def abstract(gds, netlist, cell, roles, layers=None):
    """Build a cell's Macro from its layout and the port list of its netlist.

    roles maps each port to its LEF direction and use. Each port's pin is the merged metal of its
    label's layer under each of its labels. All other metal goes under OBS.
    """
    layers = lef_layers() if layers is None else layers
    names = subckt_ports(netlist, cell)
    layout, top = read_layout(gds, cell)

    # Check the directions and uses
    unnamed = [name for name in names if name not in roles]
    if unnamed:
        raise ValueError(f"{cell}: no direction and use given for the ports {' '.join(unnamed)}")
    stray = [name for name in roles if name not in names]
    if stray:
        raise ValueError(f"{cell}: direction and use given for {' '.join(stray)}, which are no ports of {netlist}")
    for name in names:
        direction, use = roles[name]
        if direction not in DIRECTIONS or use not in USES:
            raise ValueError(f"{cell}: port {name} has direction {direction} and use {use}, "
                             f"not one of {'/'.join(DIRECTIONS)} and {'/'.join(USES)}")

    # Find the metal under each label
    metals = {metal: metal_region(layout, top, metal) for metal in METALS}
    if all(region.is_empty() for region in metals.values()):
        raise ValueError(f"{cell}: layout {gds} has no metal")
    found = {name: {} for name in names}
    for metal in METALS:
        for text, point in labels(layout, top, metal):
            where = f"{metal} at ({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) um"
            if text not in found:
                raise ValueError(f"{cell}: the label {text} on {where} names no port (ports: {' '.join(names)})")
            under = [polygon for polygon in metals[metal].each() if polygon.inside(point)]
            if not under:
                raise ValueError(f"{cell}: the label of port {text} on {where} lies on no {metal}, "
                                 f"so its pin would be off its own net's metal")
            found[text].setdefault(metal, db.Region()).insert(under)
    missing = [name for name in names if not found[name]]
    if missing:
        raise ValueError(f"{cell}: the ports {' '.join(missing)} have no label on metal in the top cell")
    pins = [Pin(name, *roles[name], {layers[metal]: rectangles(region.merged(), cell, metal)
                                     for metal, region in found[name].items()}) for name in names]

    # Put all other metal under OBS
    obstructions = {}
    for metal in METALS:
        rest = metals[metal].dup()
        for regions in found.values():
            rest -= regions.get(metal, db.Region())
        if not rest.is_empty():
            obstructions[layers[metal]] = rectangles(rest, cell, metal)
    return Macro(cell, layout.dbu, top.bbox(), pins, obstructions)


def render(macro, generator):
    """LEF 5.8 text of a Macro."""
    um = lambda value: f"{value * macro.dbu:.3f}"
    box = macro.outline

    def rects(indent, boxes):
        return [f"{indent}RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in boxes]

    lines = [
        f"# Generated by {generator} from the layout and schematic netlist of {macro.name}; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {macro.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
        f"  FOREIGN {macro.name} ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
        "  SYMMETRY X Y ;",
    ]

    # Write the pins in port order
    for pin in macro.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;", "    PORT"]
        for layer, boxes in pin.shapes.items():
            lines += [f"      LAYER {layer} ;"] + rects("        ", boxes)
        lines += ["    END", f"  END {pin.name}"]

    # Write the obstructions layer by layer
    if macro.obstructions:
        lines.append("  OBS")
        for layer, boxes in macro.obstructions.items():
            lines += [f"    LAYER {layer} ;"] + rects("      ", boxes)
        lines.append("  END")
    lines += [f"END {macro.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds, netlist, path, cell, roles, generator, layers=None):
    """Write a cell's LEF view to path and return the Macro written."""
    macro = abstract(gds, netlist, cell, roles, layers)
    os.makedirs(os.path.dirname(str(path)) or ".", exist_ok=True)
    Path(path).write_text(render(macro, generator))
    return macro
