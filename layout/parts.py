"""Layers, vias, labels and the kit's device cells for the Siewake layouts."""

import os
import subprocess

import gdstk

GRID = 0.005

LAYER = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "npc": (95, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "capm": (89, 44),
}

TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

METALS = ["li", "met1", "met2", "met3", "met4"]

# cut: (lower, upper, size, space, lower enclosure, upper enclosure)
# Enclosures are the larger of each rule's two values on every side, which
# costs a little area and keeps every via legal whichever way it is entered.
CUT = {
    "mcon": ("li", "met1", 0.17, 0.19, 0.0, 0.06),
    "via1": ("met1", "met2", 0.15, 0.17, 0.085, 0.085),
    "via2": ("met2", "met3", 0.20, 0.20, 0.085, 0.065),
    "via3": ("met3", "met4", 0.20, 0.20, 0.09, 0.065),
}
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}

# least widths of the routing metals
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, kind = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))
    return (x0, y0, x1, y1)


def via(cell, cut, x0, y0, x1, y1):
    """Both metals over the box and as many cuts as fit inside it."""
    lower, upper, size, space, enclose_low, enclose_up = CUT[cut]
    margin = max(enclose_low, enclose_up)
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    least = size + 2 * margin
    if x1 - x0 < least:
        middle = (x0 + x1) / 2
        x0, x1 = middle - least / 2, middle + least / 2
    if y1 - y0 < least:
        middle = (y0 + y1) / 2
        y0, y1 = middle - least / 2, middle + least / 2
    rect(cell, lower, x0, y0, x1, y1)
    rect(cell, upper, x0, y0, x1, y1)
    pitch = size + space
    columns = max(1, int((x1 - x0 - 2 * margin + space) / pitch + 1e-9))
    rows = max(1, int((y1 - y0 - 2 * margin + space) / pitch + 1e-9))
    start_x = (x0 + x1) / 2 - (columns * pitch - space) / 2
    start_y = (y0 + y1) / 2 - (rows * pitch - space) / 2
    for column in range(columns):
        for row in range(rows):
            cx = snap(start_x + column * pitch)
            cy = snap(start_y + row * pitch)
            rect(cell, cut, cx, cy, cx + size, cy + size)
    return (x0, y0, x1, y1)


def stack(cell, lower, upper, x0, y0, x1, y1):
    """Vias from one metal up to another over the same box."""
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for metal in levels[:-1]:
        via(cell, CUT_ABOVE[metal], x0, y0, x1, y1)


def label(cell, text, metal, x, y):
    number, kind = TEXT[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


def centre(box):
    return (box[0] + box[2]) / 2


def box_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))


# Magic's device generators
# Each device is drawn by the kit's own generator into a wrapper cell of our
# name, so that the geometry inside every device is the kit's and DRC clean.

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")


def kit_devices(specs, folder):
    """Draw each (generator, parameters) of specs in Magic; return the wrapper cells by name."""
    os.makedirs(folder, exist_ok=True)
    lines = []
    for name, (generator, parameters) in specs.items():
        values = " ".join(f"{key} {value}" for key, value in parameters.items())
        lines += [
            f"load {name} -silent",
            "box 0 0 0 0",
            f"magic::gencell sky130::{generator} device {values}",
            f"gds write {name}.gds",
        ]
    lines.append("quit -noprompt")
    script = os.path.join(folder, "devices.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "devices.tcl"],
        cwd=folder, capture_output=True, text=True, timeout=600,
    )
    with open(os.path.join(folder, "magic.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    cells = {}
    for name in specs:
        path = os.path.join(folder, f"{name}.gds")
        if result.returncode != 0 or not os.path.exists(path):
            raise RuntimeError(f"Magic did not draw {name}; see {folder}/magic.log")
        library = gdstk.read_gds(path)
        tops = [cell for cell in library.top_level() if cell.name == name]
        if not tops:
            raise RuntimeError(f"{path} has no cell {name}")
        cells[name] = tops[0]
    return cells


def shapes(cell, layer, origin=(0, 0)):
    """Boxes of one layer in a cell's flattened copy, moved to origin."""
    flat = cell.copy(cell.name + "_flat").flatten()
    number, kind = LAYER[layer]
    dx, dy = origin
    found = []
    for polygon in flat.polygons:
        if (polygon.layer, polygon.datatype) == (number, kind):
            x0, y0, x1, y1 = box_of(polygon)
            found.append((round(x0 + dx, 3), round(y0 + dy, 3), round(x1 + dx, 3), round(y1 + dy, 3)))
    return found


class Mos:
    """A finger row drawn by the kit's generator, with its met1 terminals.

    strips are the source and drain strips from left to right, and gates the
    gate pads by finger, each a box in the placing cell's coordinates.
    """

    def __init__(self, wrapper, origin, width):
        self.origin = origin
        self.bounds = tuple(round(value, 3) for pair in wrapper.bounding_box() for value in pair)
        self.bounds = (self.bounds[0] + origin[0], self.bounds[1] + origin[1],
                       self.bounds[2] + origin[0], self.bounds[3] + origin[1])
        metal = shapes(wrapper, "met1", origin)
        diff = shapes(wrapper, "diff", origin)[0]
        self.diff = diff
        self.strips = sorted(
            (b for b in metal if b[3] - b[1] > 0.7 * width and b[2] - b[0] < 0.3 and b[1] >= diff[1] - 0.1),
            key=lambda b: b[0],
        )
        centres = [((a[0] + a[2]) / 2 + (b[0] + b[2]) / 2) / 2 for a, b in zip(self.strips, self.strips[1:])]
        self.fingers = centres
        self.gates = {}
        for b in metal:
            if b[3] - b[1] < 0.3 and b[2] - b[0] < 0.35 and (b[1] > diff[3] or b[3] < diff[1]):
                middle = (b[0] + b[2]) / 2
                finger = min(range(len(centres)), key=lambda i: abs(centres[i] - middle))
                self.gates[finger] = b
        self.ring = [b for b in metal if b not in self.strips and b not in self.gates.values()]
        if len(self.gates) != len(centres):
            raise RuntimeError("a finger row without a gate pad on every finger")


def mim_parts(wrapper):
    """A kit MIM cell's met3 bottom plate, met4 top plate, met4 bottom-plate contact and capm."""
    met4 = shapes(wrapper, "met4")
    plate = max(met4, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    contact = min(met4, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    return shapes(wrapper, "met3")[0], plate, contact, shapes(wrapper, "capm")[0]


def place(block, wrapper, x, y):
    block.add(gdstk.Reference(wrapper, (snap(x), snap(y))))
