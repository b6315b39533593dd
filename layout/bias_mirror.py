"""bias_mirror: wide-swing mirror with its cascode bias, Rf/Cf filter and clamps."""

import math

import gdstk

from parts import centre, kit_devices, label, mim_parts, place, rect, shapes, snap, stack, via

# Rf is 328.2 um in eight segments. Magic's generator snaps a length to
# 10 nm, so the lower four are 41.03 and the upper four 41.02.
RF_ROWS = 4
RF_PITCH = 0.83
RCAS_L = 15.0

# unit source resistors, 39 ohm each, under the band
SOURCE_W = 10.0
SOURCE_L = 8.05
SOURCE_GAP = 1.0

# capm keeps 1.34 um from any met3 that is not its own plate
CAPM_CLEAR = 1.5

GUARD = {"guard": 1, "viagb": 100}
LVT = "sky130_fd_pr__nfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"

DEVICES = {
    "mirror_unit": (LVT, {"w": 2.5, "l": 0.15, "nf": 6, **GUARD}),
    "ref_switch": (LVT, {"w": 5.0, "l": 0.5, "nf": 8, **GUARD}),
    "ref_cascode": (NFET, {"w": 5.0, "l": 0.15, "nf": 2, **GUARD}),
    "lvt_switch": (LVT, {"w": 5.0, "l": 0.15, "nf": 2, **GUARD}),
    "clamp": (NFET, {"w": 1.0, "l": 0.15, "nf": 1, **GUARD}),
    "cas_diode": (NFET, {"w": 1.0, "l": 1.3, "nf": 1, **GUARD}),
    "cas_switch": ("sky130_fd_pr__pfet_01v8", {"w": 1.0, "l": 0.5, "nf": 1, **GUARD}),
    "filter_cap": ("sky130_fd_pr__cap_mim_m3_1", {"w": 19.3, "l": 19.3}),
    "filter_res_long": ("sky130_fd_pr__res_high_po_0p35", {"l": 41.03, "nx": RF_ROWS, "guard": 0}),
    "filter_res_short": ("sky130_fd_pr__res_high_po_0p35", {"l": 41.02, "nx": RF_ROWS, "guard": 0}),
    "cas_res": ("sky130_fd_pr__res_high_po_0p35", {"l": RCAS_L, "guard": 0}),
    "source_res": ("sky130_fd_pr__res_generic_po", {"w": SOURCE_W, "l": SOURCE_L, "guard": 0}),
}

# mirror units, each its own island: two dummies, the unit, two dummies
# Each unit's source goes down to its own resistor, left to right in the
# order of the islands.
UNITS = [("XMe1", "low1_source", "extra"), ("XMd", "ref_source", "ref"), ("XMe2", "low2_source", "extra")]
UNIT_GATES = ["vss", "vss", "vbn", "vbn", "vss", "vss"]
SOURCES = [source for _, source, _ in UNITS]


def unit_strips(source, drain):
    return ["vss", "vss", source, drain, source, "vss", "vss"]


# band of transistors, left to right: cell, strip nets, gate net
BAND = [
    ("XMref", "ref_switch", ["vbn", "iref"] * 4 + ["vbn"], "en"),
    *[(name, "mirror_unit", unit_strips(source, drain), "vbn") for name, source, drain in UNITS],
    ("XMcr", "ref_cascode", ["ref", "vbn", "ref"], "vcas"),
    ("XMmode", "lvt_switch", ["ref", "extra", "ref"], "mode_b"),
    ("XMbyp", "lvt_switch", ["vbias", "vbn", "vbias"], "byp"),
    ("XMclamp", "clamp", ["vss", "vbn"], "en_b"),
    ("XMclamp_bias", "clamp", ["vss", "vbias"], "en_b"),
    ("XMclamp_cas", "clamp", ["vss", "vcas"], "en_b"),
    ("XMcd", "cas_diode", ["vcas", "vss"], "vcas"),
    ("XMcas_switch", "cas_switch", ["vdd", "vcas_feed"], "en_b"),
]

GAP = 1.3
TRACK_PITCH = 0.8
ROW_PITCH = 2.4
FILTER_X = 2.6


def middle(box):
    return (box[1] + box[3]) / 2


class Device:
    """A transistor cell placed at (x, 0), with its met1 terminals."""

    def __init__(self, wrapper, x):
        origin = (x, 0)
        metal = shapes(wrapper, "met1", origin)
        diff = shapes(wrapper, "diff", origin)[0]
        taps = shapes(wrapper, "tap", origin)
        (left, _), (right, _) = wrapper.bounding_box()
        self.left, self.right = x + left, x + right
        self.top = max(b[3] for b in taps)
        self.ring = min(metal, key=lambda b: b[1])
        self.diff = diff
        self.strips = sorted(
            (b for b in metal if b[1] >= diff[1] - 0.1 and b[3] <= diff[3] + 0.1 and b[2] - b[0] < 0.3),
            key=lambda b: b[0],
        )
        self.top_pads = sorted((b for b in metal if diff[3] < b[1] < self.top), key=lambda b: b[0])
        self.bottom_pads = sorted(
            (b for b in metal if b is not self.ring and self.ring[3] < b[3] < diff[1]), key=lambda b: b[0]
        )
        # met1 band just above the ring, where gates leave the cell
        self.exit = (self.top + 0.29, self.top + 0.61)


def gate_exit(block, pad, device, x):
    """Takes a top gate pad up over the ring and along to x; returns the landing."""
    y0, y1 = device.exit
    rect(block, "met1", pad[0], pad[1], pad[2], y1)
    rect(block, "met1", min(pad[0], x - 0.16), y0, max(pad[2], x + 0.16), y1)
    return (x - 0.16, y0, x + 0.16, y1)


def gate_loop(block, device):
    """Joins a two-finger row's bottom pad to its top pad round the left side."""
    bottom, top = device.bottom_pads[0], device.top_pads[0]
    x = device.left - 0.45
    y0, y1 = device.exit
    rect(block, "met1", x - 0.15, bottom[1], bottom[2], bottom[3])
    rect(block, "met1", x - 0.15, bottom[1], x + 0.15, y1)
    rect(block, "met1", top[0], top[1], top[2], y1)
    rect(block, "met1", x - 0.15, y0, top[2], y1)
    return (x - 0.16, y0, x + 0.16, y1)


def finger_of(device, pad):
    centres = [(centre(a) + centre(b)) / 2 for a, b in zip(device.strips, device.strips[1:])]
    return min(range(len(centres)), key=lambda f: abs(centres[f] - centre(pad)))


def resistor_pads(cell, x, y, block=None):
    """met1 end pads of a resistor cell turned a quarter round to run along x."""
    reference = gdstk.Reference(cell, (x, y), rotation=-math.pi / 2)
    if block is not None:
        block.add(reference)
    boxes = []
    for polygon in reference.get_polygons(layer=68, datatype=20):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return boxes


def row_ends(pads):
    """(left, right) end pads of each segment, bottom row first."""
    ends = []
    for y in sorted({middle(b) for b in pads}):
        row = sorted((b for b in pads if middle(b) == y), key=lambda b: b[0])
        ends.append((row[0], row[-1]))
    return ends


def filter_pads(devices, x, y, into=None):
    """Both halves of Rf, the longer one lower, with its lowest row at y."""
    top = y + 0.3 + (RF_ROWS - 1) * RF_PITCH
    lower = resistor_pads(devices["filter_res_long"], x, top, into)
    upper = resistor_pads(devices["filter_res_short"], x, top + RF_ROWS * RF_PITCH, into)
    if into is not None:
        # psdm across the seam, which the two arrays leave 0.26 um apart
        implant = shapes(devices["filter_res_long"], "psdm")[0]
        rect(into, "psdm", x + implant[1], top, x + implant[3], top + RF_PITCH)
    return lower + upper


def to_ring(block, device, strip):
    """A source strip down to the cell's own ring on met2."""
    x, y = centre(strip), strip[1] + 0.16
    via(block, "via1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(block, "met2", x - 0.13, device.ring[1], x + 0.13, y + 0.16)
    via(block, "via1", x - 0.13, device.ring[1], x + 0.13, device.ring[3])


def draw(folder):
    devices = kit_devices(DEVICES, folder)
    block = gdstk.Cell("bias_mirror")
    cells = [block] + [c for wrapper in devices.values() for c in [wrapper] + wrapper.dependencies(True)]

    # met2 columns that rise from the band into the channel: (net, x, bottom)
    rising = []
    cas_res = devices["cas_res"]

    # resistor ends that drop into the channel, left of the band
    # Their x is known before the channel sets their height.
    cas_left, cas_right = row_ends(resistor_pads(cas_res, 0, 0))[0]
    filter_ends = row_ends(filter_pads(devices, FILTER_X, 0))
    vbn_end, vbias_end = filter_ends[0][0], filter_ends[-1][len(filter_ends) % 2]
    x_vbias = vbias_end[0] + 1.25
    falling = [
        ("vcas", cas_left[0] + 0.35),
        ("vcas_feed", cas_right[2] - 0.35),
        ("vbn", vbn_end[0] + 0.35),
        ("vbias", x_vbias),
    ]

    # transistor band
    x = max(x for net, x in falling if net != "vcas_feed") + 0.4
    band = {}
    for name, cell, nets, gate in BAND:
        wrapper = devices[cell]
        (left, _), (right, _) = wrapper.bounding_box()
        x = snap(x - left)
        place(block, wrapper, x, 0)
        band[name] = Device(wrapper, x)
        x += right + GAP
    band_right = max(device.right for device in band.values())

    # unit sources go down past the bus to their resistors on met2
    sinking = []
    for name, cell, nets, gate in BAND:
        device = band[name]
        for strip, net in zip(device.strips, nets):
            if net in ("vss", "vdd"):
                to_ring(block, device, strip)
            elif net in SOURCES:
                x_strip, y = centre(strip), strip[1] + 0.16
                via(block, "via1", x_strip - 0.13, y - 0.16, x_strip + 0.13, y + 0.16)
                sinking.append((net, x_strip, y + 0.16))
            else:
                # vias at the strip's top, so that they clear a neighbour's,
                # which goes down from the strip's bottom
                x_strip, y = centre(strip), strip[3] - 0.16
                via(block, "via1", x_strip - 0.13, y - 0.16, x_strip + 0.13, y + 0.16)
                rising.append((net, x_strip, y - 0.16))

    # reference switch: top pads joined, en labelled there
    switch = band["XMref"]
    pads = switch.top_pads
    rect(block, "met1", pads[0][0], pads[0][1], pads[-1][2], pads[-1][3])
    label(block, "en", "met1", centre(switch.diff), middle(pads[0]))

    # mirror units
    # A dummy's gate pad is tied to the nearest vss strip along the strip
    # itself, since the unit's source strip sits right beside the pad.
    for name, _, _ in UNITS:
        unit = band[name]
        for pad in unit.top_pads + unit.bottom_pads:
            finger = finger_of(unit, pad)
            if UNIT_GATES[finger] != "vss":
                continue
            nets = [net for n, _, net, _ in BAND if n == name][0]
            sides = (finger + 1, finger) if finger < len(UNIT_GATES) // 2 else (finger, finger + 1)
            strip = unit.strips[next(side for side in sides if nets[side] == "vss")]
            above = pad[1] > unit.diff[3]
            rect(block, "met1", strip[0], strip[1] if above else pad[1], strip[2], pad[3] if above else strip[3])
            rect(block, "met1", min(pad[0], strip[0]), pad[1], max(pad[2], strip[2]), pad[3])

        # active gates: the kit puts the two pads on opposite sides, so the
        # bottom one climbs on met3 over the drain strip, whose met2 leaves
        # upwards, and lands beside the top one over a source strip, whose
        # met2 leaves downwards
        top = [p for p in unit.top_pads if UNIT_GATES[finger_of(unit, p)] == "vbn"][0]
        bottom = [p for p in unit.bottom_pads if UNIT_GATES[finger_of(unit, p)] == "vbn"][0]
        x_drain = centre(unit.strips[UNIT_GATES.index("vbn") + 1])
        x_source = centre(unit.strips[UNIT_GATES.index("vbn") + 2])
        climb = (x_drain - 0.185, bottom[3] - 0.37, x_drain + 0.185, bottom[3])
        rect(block, "met1", bottom[0], bottom[1], climb[2], bottom[3])
        stack(block, "met1", "met3", *climb)
        landing = (x_source - 0.155, top[1], x_source + 0.215, top[1] + 0.37)
        rect(block, "met1", top[0], top[1], landing[2], top[3])
        stack(block, "met1", "met3", *landing)
        rect(block, "met3", climb[0], climb[1], climb[2], landing[3])
        rect(block, "met3", climb[0], landing[1], landing[2], landing[3])
        out = gate_exit(block, top, unit, unit.left - 0.4)
        via(block, "via1", *out)
        rising.append(("vbn", centre(out), out[1]))

    # two-finger rows: gate loops
    loop = gate_loop(block, band["XMcr"])
    via(block, "via1", *loop)
    rising.append(("vcas", centre(loop), loop[1]))
    for name in ("XMmode", "XMbyp"):
        loop = gate_loop(block, band[name])
        gate = [g for n, _, _, g in BAND if n == name][0]
        label(block, gate, "met1", centre(loop), middle(loop))

    # clamps and the pfet: gates along to a column left of the cell
    for name in ("XMclamp", "XMclamp_bias", "XMclamp_cas", "XMcas_switch"):
        device = band[name]
        landing = gate_exit(block, device.top_pads[0], device, device.left - 0.4)
        via(block, "via1", *landing)
        rising.append(("en_b", centre(landing), landing[1]))
    label(block, "vdd", "met1", centre(band["XMcas_switch"].ring), middle(band["XMcas_switch"].ring))

    # unused bottom pads of the clamps, widened to met1's least area
    for name in ("XMclamp", "XMclamp_bias", "XMclamp_cas"):
        pad = band[name].bottom_pads[0]
        rect(block, "met1", pad[0] - 0.1, pad[1], pad[2] + 0.1, pad[3])

    # cascode diode: drain strip up into the gate pad
    diode = band["XMcd"]
    drain, pad = diode.strips[0], diode.top_pads[0]
    rect(block, "met1", drain[0], middle(drain), pad[0] + 0.1, pad[3])

    # vss bus under every nfet ring
    nfets = [device for name, device in band.items() if name != "XMcas_switch"]
    bus = (min(d.ring[0] for d in nfets), -1.3, max(d.ring[2] for d in nfets), nfets[0].ring[3])
    rect(block, "met1", *bus)
    label(block, "vss", "met1", bus[0] + 0.5, middle(bus))

    # unit source resistors under the bus, in the islands' order
    # The leftmost island takes the lowest met2 track, so that no track
    # crosses another net's column.
    resistor = devices["source_res"]
    bottom_pad, top_pad = sorted(shapes(resistor, "met1"), key=lambda b: b[1])
    (res_left, _), (res_right, _) = resistor.bounding_box()
    pitch = snap(res_right - res_left + SOURCE_GAP)
    track_y = {net: bus[1] - 0.65 - (len(SOURCES) - 1 - index) * TRACK_PITCH for index, net in enumerate(SOURCES)}
    res_y = snap(min(track_y.values()) - 0.75 - top_pad[3])
    middle_x = sum(x for net, x, _ in sinking if net == SOURCES[1]) / 2
    first_x = snap(middle_x - (len(SOURCES) - 1) / 2 * pitch - centre(top_pad))
    segments = []
    for index, net in enumerate(SOURCES):
        res_x = first_x + index * pitch
        place(block, resistor, res_x, res_y)
        pad = (top_pad[0] + res_x, top_pad[1] + res_y, top_pad[2] + res_x, top_pad[3] + res_y)
        columns = [x for n, x, _ in sinking if n == net]
        drop = min(max(sum(columns) / len(columns), pad[0] + 0.4), pad[2] - 0.4)
        y = track_y[net]
        for x, top in [(x, y_top) for n, x, y_top in sinking if n == net]:
            rect(block, "met2", x - 0.13, y - 0.15, x + 0.13, top)
            segments.append((net, x - 0.13, y - 0.15, x + 0.13, top))
        low, high = min(columns + [drop]), max(columns + [drop])
        rect(block, "met2", low - 0.13, y - 0.15, high + 0.13, y + 0.15)
        segments.append((net, low - 0.13, y - 0.15, high + 0.13, y + 0.15))
        via(block, "via1", drop - 0.15, pad[3] - 0.4, drop + 0.15, pad[3] - 0.1)
        rect(block, "met2", drop - 0.15, pad[3] - 0.4, drop + 0.15, y + 0.15)
        segments.append((net, drop - 0.15, pad[3] - 0.4, drop + 0.15, y + 0.15))
        label(block, net, "met2", drop, y)
    for index, (net, *box) in enumerate(segments):
        for other, *box2 in segments[index + 1:]:
            apart = box[2] + 0.14 <= box2[0] or box2[2] + 0.14 <= box[0] or box[3] + 0.14 <= box2[1] or box2[3] + 0.14 <= box[1]
            if net != other and not apart:
                raise RuntimeError(f"source routes of {net} and {other} collide near x = {box[0]:.2f}")

    # their far ends: a met1 bar under all three, up both sides onto the bus
    last_x = first_x + (len(SOURCES) - 1) * pitch
    floor = (first_x + bottom_pad[0], res_y + bottom_pad[1], last_x + bottom_pad[2], res_y + bottom_pad[3])
    rect(block, "met1", *floor)
    for x in (first_x + res_left - 0.6, last_x + res_right + 0.2):
        rect(block, "met1", x, floor[1], x + 0.4, bus[3])
        rect(block, "met1", min(x, floor[0]), floor[1], max(x + 0.4, floor[2]), floor[3])

    # channel: one met3 track per net, shared where spans allow
    spans = {}
    for net, x in [(net, x) for net, x, _ in rising] + falling:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    tracks, assigned = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        free = [index for index, end in enumerate(tracks) if end + 1.0 < low]
        if free:
            assigned[net] = free[0]
            tracks[free[0]] = high
        else:
            assigned[net] = len(tracks)
            tracks.append(high)
    channel_y = max(d.exit[1] for d in band.values()) + 0.9
    track_y = {net: channel_y + index * TRACK_PITCH for net, index in assigned.items()}
    for net, (low, high) in spans.items():
        y = track_y[net]
        rect(block, "met3", low - 0.2, y - 0.15, high + 0.2, y + 0.15)
        label(block, net, "met3", (low + high) / 2, y)

    # Rcas, one straight segment, lowest of the resistor rows
    resistor_y = channel_y + len(tracks) * TRACK_PITCH + 1.0
    (cas_left, cas_right), = row_ends(resistor_pads(cas_res, 0, resistor_y, block))

    # Rf, eight segments from two of the kit's arrays, in series
    pads = filter_pads(devices, FILTER_X, resistor_y + ROW_PITCH, block)
    filter_ends = row_ends(pads)
    side = 1
    for lower, upper in zip(filter_ends, filter_ends[1:]):
        a, b = lower[side], upper[side]
        rect(block, "met1", a[0], a[1], a[2], b[3])
        side = 1 - side
    vbn_end, vbias_end = filter_ends[0][0], filter_ends[-1][side]
    filter_top = max(b[3] for b in pads)

    # columns up from the band and down from the resistor ends
    tops = {"vcas": cas_left, "vcas_feed": cas_right, "vbn": vbn_end, "vbias": vbias_end}
    columns = [(net, x, y, track_y[net]) for net, x, y in rising]
    columns += [(net, x, middle(tops[net]), track_y[net]) for net, x in falling]
    for net, x, y, ty in columns:
        if y > ty:
            via(block, "via1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        rect(block, "met2", x - 0.13, min(y, ty - 0.15), x + 0.13, max(y, ty + 0.15))
        via(block, "via2", x - 0.13, ty - 0.15, x + 0.13, ty + 0.15)
    for index, (net, x, y, ty) in enumerate(columns):
        for other, x2, y2, ty2 in columns[index + 1:]:
            apart = min(max(y, ty), max(y2, ty2)) < max(min(y, ty), min(y2, ty2))
            if net != other and abs(x - x2) < 0.46 and not apart:
                raise RuntimeError(f"columns of {net} and {other} collide near x = {x:.2f}")

    # the filter capacitor: four units, bottom-plate contacts facing a
    # shared vss bar in the middle, top plates joined over the top
    cap = devices["filter_cap"]
    _, plate, contact, capm = mim_parts(cap)
    (_, _), (cap_w, cap_h) = cap.bounding_box()
    gap = 1.5
    width = 2 * cap_w + gap
    block_right = max(band_right, cas_right[2])
    cap_x = snap(block_right / 2 - width / 2)
    cap_y = filter_top + 2.5
    pitch_y = cap_h + CAPM_CLEAR - capm[1] + 0.1
    plates = []
    for level in range(2):
        y = cap_y + level * pitch_y
        place(block, cap, cap_x, y)
        block.add(gdstk.Reference(cap, (cap_x + width, y), rotation=math.pi, x_reflection=True))
        plates.append((plate[0] + cap_x, plate[1] + y, plate[2] + cap_x, plate[3] + y))
        plates.append((cap_x + width - plate[2], plate[1] + y, cap_x + width - plate[0], plate[3] + y))
    bar = (cap_x + contact[0], cap_x + width - contact[0])
    top_y = cap_y + pitch_y + contact[3]
    rect(block, "met4", bar[0], cap_y + contact[1], bar[1], top_y)

    # top plates: each column joined across its gap, both over the top
    for lower, upper in (plates[0::2], plates[1::2]):
        x0 = centre(lower) - 4.0
        rect(block, "met4", x0, lower[3] - 0.5, x0 + 8.0, upper[1] + 0.5)
        rect(block, "met4", x0, upper[3] - 0.5, x0 + 8.0, top_y + 1.5)
    rect(block, "met4", centre(plates[0]) - 4.0, top_y + 0.7, centre(plates[1]) + 4.0, top_y + 1.5)

    # vbias: the end of Rf up into the lower left top plate
    y = middle(vbias_end)
    stack(block, "met1", "met4", x_vbias - 0.3, y - 0.25, x_vbias + 0.3, y + 0.25)
    x_plate = min(max(x_vbias, plates[0][0] + 0.5), plates[0][2] - 0.5)
    jog = cap_y - 1.0
    rect(block, "met4", x_vbias - 0.5, y - 0.19, x_vbias + 0.5, jog + 0.5)
    rect(block, "met4", min(x_vbias, x_plate) - 0.5, jog - 0.5, max(x_vbias, x_plate) + 0.5, jog + 0.5)
    rect(block, "met4", x_plate - 0.5, jog - 0.5, x_plate + 0.5, plates[0][1] + 0.5)

    # vss: the middle bar down past the band onto the bus
    x_vss = (bar[0] + bar[1]) / 2
    rect(block, "met4", x_vss - 0.5, bus[1], x_vss + 0.5, cap_y + contact[1] + 0.5)
    stack(block, "met1", "met4", x_vss - 0.5, bus[1], x_vss + 0.5, bus[1] + 0.6)
    return block, cells
