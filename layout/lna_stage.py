"""lna_stage: the cascode stage with its DC block, fixed C_F, gate bias and cascode decoupling."""

import math

import gdstk

from parts import Mos, centre, kit_devices, label, mim_parts, place, rect, shapes, stack, via

M1_ROWS = 4
M1_FINGER_W = 2.5
M2_FINGER_W = 5.0

# capm keeps 1.34 um from any met3 that is not its own plate
CAPM_CLEAR = 1.5

# Each row contacts the ring side below it, and M2 its top side as well. The
# generator's side and bottom contacts crowd each other at the corners, so the
# left and right sides are contacted by side_contacts instead.
RING_METAL = {"viagb": 100}

DEVICES = {
    # each M1 row holds 36 active fingers between two dummies at each end
    # The rows share their ring sides, and every side carries met1 on a full
    # row of contacts, because the tap's li alone is 75 ohm per um.
    "stage_m1": ("sky130_fd_pr__nfet_01v8_lvt", {
        "w": M1_FINGER_W, "l": 0.15, "nf": 40, "guard": 1, **RING_METAL,
    }),
    "stage_m2": ("sky130_fd_pr__nfet_01v8", {
        "w": M2_FINGER_W, "l": 0.15, "nf": 40, "guard": 1, "viagb": 100, "viagt": 100,
    }),
    "stage_bypass": ("sky130_fd_pr__nfet_01v8", {
        "w": 0.42, "l": 0.4, "nf": 1, "guard": 1, "viagb": 100,
    }),
    "stage_cb": ("sky130_fd_pr__cap_mim_m3_1", {"w": 27.2, "l": 27.2}),
    "stage_cf": ("sky130_fd_pr__cap_mim_m3_1", {"w": 2.9, "l": 2.9}),
    "stage_cas": ("sky130_fd_pr__cap_mim_m3_1", {"w": 22.2, "l": 22.2}),
    "stage_rb": ("sky130_fd_pr__res_high_po_0p35", {"l": 14.1, "guard": 0}),
}

# gate straps, this far beyond each edge of the diffusion
GATE_STRAP = (0.145, 0.485)

# source and drain bars, in the row's own coordinates
M1_SOURCE_BAR = (1.0, 1.95)
M1_DRAIN_BAR = (2.15, 3.05)
M2_MID_BAR = (1.05, 3.2)
M2_DRAIN_BAR = (3.37, 5.52)

# met3 columns over the rows: even ones carry source (drain over M2), odd ones mid
COLUMNS = 9
COLUMN_W = 1.3

SPINE_W = 1.6
# vss bars beside the rings, between the rings and the gate spines
VSS_BAR_W = 1.6
SPINE_GAP = VSS_BAR_W + 0.7

# gate comb: poly bar, licon and met1 beyond each diffusion edge
POLY_BAR = (0.11, 0.44)
CONTACT_BAR = (0.19, 0.36)
GATE_METAL = (0.145, 0.405)


def moved(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def mirrored(box, axis_x, dy):
    """A box of a cell placed with x -> axis_x - x."""
    return (axis_x - box[2], box[1] + dy, axis_x - box[0], box[3] + dy)


def m1_strip_net(index, strips):
    if index <= 1 or index >= strips - 2:
        return "vss"
    return "source" if index % 2 == 0 else "mid"


def m1_gate_net(finger, fingers):
    return "vss" if finger < 2 or finger >= fingers - 2 else "gate"


def tie_dummies(block, row, nets, strip_nets):
    """Dummy gate pads and vss strips straight to the ring met1 on their side."""
    low = row.diff[1] - 0.785 + 0.115
    high = row.diff[3] + 0.785 - 0.115
    for finger, net in enumerate(nets):
        if net != "vss":
            continue
        pad = row.gates[finger]
        if pad[1] > row.diff[3]:
            rect(block, "met1", pad[0], pad[1], pad[2], high)
        else:
            rect(block, "met1", pad[0], low, pad[2], pad[3])
    for strip, net in zip(row.strips, strip_nets):
        if net == "vss":
            rect(block, "met1", strip[0], low, strip[2], high)


def side_contacts(block, taps, y0, y1):
    """A column of mcon on the li of both vertical ring sides, clear of the corners."""
    for side in (min(taps, key=lambda b: b[0]), max(taps, key=lambda b: b[2])):
        x = centre(side)
        y = y0 + 0.35
        while y + 0.17 <= y1 - 0.35:
            rect(block, "mcon", x - 0.085, y, x + 0.085, y + 0.17)
            y += 0.36


def gate_comb(block, row, nets):
    """Both ends of every active finger on a poly bar, contacted at each finger.

    At this length the kit's generator contacts each finger at one end only,
    alternating, so we join the finger ends on both sides with our own poly
    bar and put a licon, mcon and via1 over every finger.
    """
    active = [f for f, net in enumerate(nets) if net == "gate"]
    first, last = active[0], active[-1]
    centres = row.fingers
    for side in ("low", "high"):
        if side == "low":
            edge, sign = row.diff[1], -1
        else:
            edge, sign = row.diff[3], 1

        def band(pair):
            a, b = edge + sign * pair[0], edge + sign * pair[1]
            return min(a, b), max(a, b)

        def padded(finger):
            pad = row.gates[finger]
            return (pad[1] > row.diff[3]) == (side == "high")

        left = centres[first] - (0.165 if padded(first) else 0.075)
        right = centres[last] + (0.165 if padded(last) else 0.075)
        y0, y1 = band(POLY_BAR)
        rect(block, "poly", left, y0, right, y1)
        contacted = [f for f in active if centres[f] - 0.135 >= left - 1e-6 and centres[f] + 0.135 <= right + 1e-6]
        c0, c1 = band(CONTACT_BAR)
        for f in contacted:
            x = centres[f]
            rect(block, "licon", x - 0.085, c0, x + 0.085, c1)
            rect(block, "mcon", x - 0.085, c0, x + 0.085, c1)
        x_first, x_last = centres[contacted[0]], centres[contacted[-1]]
        rect(block, "npc", x_first - 0.185, c0 - 0.1, x_last + 0.185, c1 + 0.1)
        rect(block, "li", x_first - 0.165, c0, x_last + 0.165, c1)
        m0, m1 = band(GATE_METAL)
        rect(block, "met1", x_first - 0.165, m0, x_last + 0.165, m1)
        middle = (m0 + m1) / 2
        for f in contacted:
            x = centres[f]
            rect(block, "via1", x - 0.075, middle - 0.075, x + 0.075, middle + 0.075)


def strip_via(block, strip, band, y0):
    """A source or drain strip up to met2 over one band of its row."""
    x = centre(strip)
    via(block, "via1", x - 0.13, y0 + band[0], x + 0.13, y0 + band[1])


def gate_straps(block, row, x0, x1):
    """met2 straps over the gate bars on both sides of a row."""
    low = (row.diff[1] - GATE_STRAP[1], row.diff[1] - GATE_STRAP[0])
    high = (row.diff[3] + GATE_STRAP[0], row.diff[3] + GATE_STRAP[1])
    for band in (low, high):
        rect(block, "met2", x0, band[0], x1, band[1])
    return [low, high]


def pad_straps(block, row, x0, x1):
    """M2's gate pads to met2 straps on both sides, one via1 a pad."""
    for pad in row.gates.values():
        x, y = centre(pad), (pad[1] + pad[3]) / 2
        rect(block, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        rect(block, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    return gate_straps(block, row, x0, x1)


def draw(folder):
    devices = kit_devices(DEVICES, folder)
    block = gdstk.Cell("lna_stage")
    cells = [block] + [c for wrapper in devices.values() for c in [wrapper] + wrapper.dependencies(True)]

    # M1 rows and M2 share their guard rings
    m1_cell = devices["stage_m1"]
    first = Mos(m1_cell, (0, 0), M1_FINGER_W)
    taps = shapes(m1_cell, "tap")
    pitch = round(max(b[1] for b in taps) - min(b[1] for b in taps), 3)
    rows = []
    for index in range(M1_ROWS):
        y = index * pitch
        place(block, m1_cell, 0, y)
        rows.append((y, Mos(m1_cell, (0, y), M1_FINGER_W)))
    m2_y = M1_ROWS * pitch
    place(block, devices["stage_m2"], 0, m2_y)
    m2 = Mos(devices["stage_m2"], (0, m2_y), M2_FINGER_W)

    fingers = len(first.fingers)
    strips = len(first.strips)
    ring_bottom = min(first.ring, key=lambda b: b[1])

    # source and drain strips up to their met2 bars, dummies to the ring
    m1_gates = [m1_gate_net(f, fingers) for f in range(fingers)]
    strip_nets = [m1_strip_net(i, strips) for i in range(strips)]
    for y, row in rows:
        for strip, net in zip(row.strips, strip_nets):
            if net != "vss":
                strip_via(block, strip, M1_SOURCE_BAR if net == "source" else M1_DRAIN_BAR, y)
        source = [s for s, net in zip(row.strips, strip_nets) if net == "source"]
        drain = [s for s, net in zip(row.strips, strip_nets) if net == "mid"]
        rect(block, "met2", source[0][0] - 0.045, y + M1_SOURCE_BAR[0], source[-1][2] + 0.045, y + M1_SOURCE_BAR[1])
        rect(block, "met2", drain[0][0] - 0.045, y + M1_DRAIN_BAR[0], drain[-1][2] + 0.045, y + M1_DRAIN_BAR[1])
        tie_dummies(block, row, m1_gates, strip_nets)
        gate_comb(block, row, m1_gates)
    for index, strip in enumerate(m2.strips):
        strip_via(block, strip, M2_MID_BAR if index % 2 == 0 else M2_DRAIN_BAR, m2_y)
    rect(block, "met2", m2.strips[0][0] - 0.045, m2_y + M2_MID_BAR[0], m2.strips[-1][2] + 0.045, m2_y + M2_MID_BAR[1])
    rect(block, "met2", m2.strips[1][0] - 0.045, m2_y + M2_DRAIN_BAR[0], m2.strips[-2][2] + 0.045, m2_y + M2_DRAIN_BAR[1])

    # mcon on both vertical ring sides of every row
    for y, row in rows + [(m2_y, m2)]:
        row_taps = shapes(m1_cell if row is not m2 else devices["stage_m2"], "tap", (0, y))
        side_contacts(block, [b for b in row_taps if b[3] - b[1] > 1.0], y + 0.085, max(b[3] for b in row_taps) - 0.085)

    # vss bars on met1 outside both ring sides, from the lowest ring to M2's top ring
    ring_outer = (min(b[0] for b in taps), max(b[2] for b in taps))
    vss_low = ring_bottom[1] - 2.4
    vss_top = m2.bounds[3]
    vss_bars = [(ring_outer[0] - VSS_BAR_W, ring_outer[0] + 0.23), (ring_outer[1] - 0.23, ring_outer[1] + VSS_BAR_W)]
    for x0, x1 in vss_bars:
        rect(block, "met1", x0, vss_low, x1, vss_top)

    # spines: gate on both sides of M1, vcas on the right of M2
    left_spine = (first.bounds[0] - SPINE_GAP - SPINE_W, first.bounds[0] - SPINE_GAP)
    right_edge = first.bounds[2]
    right_spine = (right_edge + SPINE_GAP, right_edge + SPINE_GAP + SPINE_W)

    # gate straps on both sides of every row, fed from both spines
    gate_bands = []
    for y, row in rows:
        gate_bands += gate_straps(block, row, left_spine[0], right_spine[1])
    # four via2 cuts at each strap end, grown away from the ring
    for index, (low, high) in enumerate(gate_bands):
        if index % 2 == 0:
            landing = (low - 0.1, low + 0.7)
        else:
            landing = (high - 0.7, high + 0.1)
        for spine in (left_spine, right_spine):
            via(block, "via2", spine[0], landing[0], spine[1], landing[1])

    # vcas straps on M2, out to the right
    vcas_bands = pad_straps(block, m2, m2.gates[0][0] - 0.2, right_spine[1])
    for low, high in vcas_bands:
        via(block, "via2", right_spine[0], low - 0.1, right_spine[1], high + 0.1)
    vcas_spine = (right_spine[0], vcas_bands[0][0] - 0.1, right_spine[1], vcas_bands[1][1] + 0.1)
    rect(block, "met3", *vcas_spine)

    # met3 columns, spread over the source bar
    source_strips = [s for s, net in zip(first.strips, strip_nets) if net == "source"]
    row_centre = (source_strips[0][0] + source_strips[-1][2]) / 2
    span = source_strips[-1][2] - source_strips[0][0] + 0.09
    column_pitch = (span - COLUMN_W) / (COLUMNS - 1)
    start = row_centre - span / 2
    columns = [(start + i * column_pitch, start + i * column_pitch + COLUMN_W) for i in range(COLUMNS)]
    source_columns = columns[0::2]
    mid_columns = columns[1::2]

    # source: down to a met4 bus under the rows, then to the bottom edge
    bus = (-2.6, -0.8)
    crossbar = (-5.9, -2.9)
    bottom = crossbar[0]
    top_source = rows[-1][0] + M1_SOURCE_BAR[1]
    for x0, x1 in source_columns:
        rect(block, "met3", x0, bus[0], x1, top_source)
        for y, row in rows:
            via(block, "via2", x0, y + M1_SOURCE_BAR[0], x1, y + M1_SOURCE_BAR[1])
        via(block, "via3", x0, bus[0], x1, top_source)
    # a met4 plate over the rows carries the source current down in parallel with the columns
    rect(block, "met4", source_columns[0][0], bus[0], source_columns[-1][1], top_source)
    source_port = (row_centre - 4.0, bottom, row_centre + 4.0, bus[1])
    rect(block, "met4", *source_port)
    label(block, "source", "met4", row_centre, bottom + 0.5)

    # mid: from every M1 drain bar up to M2's lower bar
    mid_top = m2_y + M2_MID_BAR[1]
    for x0, x1 in mid_columns:
        rect(block, "met3", x0, M1_DRAIN_BAR[0], x1, mid_top)
        for y, row in rows:
            via(block, "via2", x0, y + M1_DRAIN_BAR[0], x1, y + M1_DRAIN_BAR[1])
        via(block, "via2", x0, m2_y + M2_MID_BAR[0], x1, m2_y + M2_MID_BAR[1])
    middle = mid_columns[len(mid_columns) // 2]
    label(block, "mid", "met3", sum(middle) / 2, (rows[-1][0] + m2_y) / 2 + 1.0)

    # drain: from M2's upper bar up to a met4 bus over the ring
    drain_bus = (m2.bounds[3] + 0.4, m2.bounds[3] + 2.4)
    for x0, x1 in source_columns:
        rect(block, "met3", x0, m2_y + M2_DRAIN_BAR[0], x1, drain_bus[1])
        via(block, "via2", x0, m2_y + M2_DRAIN_BAR[0], x1, m2_y + M2_DRAIN_BAR[1])
        via(block, "via3", x0, drain_bus[0], x1, drain_bus[1])
    rect(block, "met4", source_columns[0][0], drain_bus[0], source_columns[-1][1], drain_bus[1])

    # gate spines doubled on met4, joined on met3 under the source port
    spine_top = gate_bands[-1][1] + 0.1
    for spine in (left_spine, right_spine):
        via(block, "via3", spine[0], bottom, spine[1], spine_top)
    rect(block, "met3", left_spine[0], crossbar[0], right_spine[1], crossbar[1])

    # fixed C_F left of the gate spine, mirrored so that its plate contact faces away
    cap = devices["stage_cf"]
    _, plate, contact, capm = mim_parts(cap)
    cf_axis = left_spine[0] - CAPM_CLEAR + capm[0]
    block.add(gdstk.Reference(cap, (cf_axis, bottom), rotation=math.pi, x_reflection=True))
    cf_metal = mirrored(shapes(cap, "met3")[0], cf_axis, bottom)
    cf_plate = mirrored(plate, cf_axis, bottom)
    cf_contact = mirrored(contact, cf_axis, bottom)

    # gate port: C_F's top plate joined to the spine's foot on met4
    foot = (cf_plate[2] - 0.5, bottom, left_spine[1], bus[1] - 0.2)
    rect(block, "met4", *foot)
    label(block, "gate", "met4", sum(left_spine) / 2, bottom + 0.5)

    # vss plate under the rows, joining both bars, the lowest ring and the pin
    plate_box = (vss_bars[0][0], vss_low, vss_bars[1][1], ring_bottom[3])
    rect(block, "met1", *plate_box)
    via(block, "via1", plate_box[0], plate_box[1], plate_box[2], ring_bottom[1] - 0.2)
    vss_pin = (source_port[2] + 0.6, bottom, source_port[2] + 3.6, vss_low + 0.5)
    rect(block, "met2", *vss_pin)
    label(block, "vss", "met2", centre(vss_pin), bottom + 0.5)

    # vss: the lowest ring to C_F's bottom plate, through a met3 tab of the plate
    tab = (cf_metal[2] - 0.1, ring_bottom[1] - 0.5, left_spine[0] - 0.3, ring_bottom[3] + 0.2)
    stack(block, "met1", "met3", *tab)
    rect(block, "met3", cf_metal[2] - 0.6, cf_metal[3] - 0.6, cf_metal[2], tab[3])
    rect(block, "met1", tab[0], ring_bottom[1], ring_bottom[0] + 0.3, ring_bottom[3])

    # second vss pin, C_F's bottom-plate contact down to the block's edge
    cf_pin = rect(block, "met4", cf_contact[0], bottom, cf_contact[2], cf_contact[3])
    label(block, "vss", "met4", centre(cf_pin), bottom + 0.5)

    # DC block Cb, two units stacked on the left
    cb = devices["stage_cb"]
    cb_metal, cb_plate, cb_contact, cb_capm = mim_parts(cb)
    cb_x = cf_metal[0] - 0.5 - cb_metal[2]
    cb_step = cb_capm[3] + CAPM_CLEAR
    for unit in range(2):
        place(block, cb, cb_x, bottom + unit * cb_step)
    plates = [moved(cb_plate, cb_x, bottom + unit * cb_step) for unit in range(2)]
    contacts = [moved(cb_contact, cb_x, bottom + unit * cb_step) for unit in range(2)]
    # top plates joined on their left, contacts on their right
    rect(block, "met4", plates[0][0], plates[0][3] - 1.0, plates[0][0] + 2.0, plates[1][1] + 1.0)
    rect(block, "met4", contacts[0][0], contacts[0][3] - 1.0, contacts[0][2], contacts[1][1] + 1.0)
    lgin_pad = (plates[0][0] + 2.0, bottom, plates[0][0] + 10.0, plates[0][1] + 0.5)
    rect(block, "met4", *lgin_pad)
    label(block, "lgin", "met4", centre(lgin_pad), bottom + 0.2)
    label(block, "rfin", "met3", cb_x + 0.1, bottom + 10.0)

    # Rb beside the gate spine, with its bypass at the far end
    rb = devices["stage_rb"]
    pads = shapes(rb, "met1")
    pad_low = min(pads, key=lambda b: b[1])
    pad_high = max(pads, key=lambda b: b[1])
    rb_x = left_spine[0] - 3.4
    rb_y = gate_bands[2][0] - (pad_low[1] + 0.1)
    place(block, rb, rb_x, rb_y)
    rb_low = moved(pad_low, rb_x, rb_y)
    rb_high = moved(pad_high, rb_x, rb_y)
    strap_low, strap_high = gate_bands[2]
    via(block, "via1", rb_low[0] - 0.035, strap_low, rb_low[2] + 0.035, strap_high)
    rect(block, "met2", rb_low[0] - 0.035, strap_low, left_spine[1], strap_high)

    bypass = devices["stage_bypass"]
    bypass_x = rb_x + 1.6
    bypass_y = rb_high[1] + 1.0
    place(block, bypass, bypass_x, bypass_y)
    bypass_metal = shapes(bypass, "met1", (bypass_x, bypass_y))
    bypass_diff = shapes(bypass, "diff", (bypass_x, bypass_y))[0]
    terminals = sorted((b for b in bypass_metal if b[1] >= bypass_diff[1] - 0.01 and b[3] <= bypass_diff[3] + 0.01),
                       key=lambda b: b[0])
    bypass_gate = max((b for b in bypass_metal if b[1] > bypass_diff[3]), key=lambda b: b[1])
    drain_strip, source_strip = terminals[0], terminals[-1]
    # the unused lower gate pad alone is under met1's least area
    spare = min((b for b in bypass_metal if b[3] < bypass_diff[1] and b[1] > bypass_y + 0.2), key=lambda b: b[1])
    rect(block, "met1", spare[0], spare[1] - 0.13, spare[2], spare[3])
    link_y = ((drain_strip[1] + drain_strip[3]) / 2 - 0.15, (drain_strip[1] + drain_strip[3]) / 2 + 0.15)
    rect(block, "met1", rb_high[0], link_y[0], drain_strip[2], link_y[1])
    rect(block, "met1", source_strip[0], link_y[0], left_spine[1], link_y[1])
    stack(block, "met1", "met3", left_spine[0], link_y[0] - 0.3, left_spine[1], link_y[1] + 0.3)
    rect(block, "met3", left_spine[0], spine_top, left_spine[1], link_y[1] + 0.3)

    # vss: the lowest ring out to the cascode caps on the right
    cas = devices["stage_cas"]
    cas_metal, cas_plate, cas_contact, cas_capm = mim_parts(cas)
    cas_x = right_spine[1] + CAPM_CLEAR - cas_capm[0]
    cas_step = cas_capm[3] + CAPM_CLEAR
    for unit in range(2):
        place(block, cas, cas_x, bottom + unit * cas_step)
    cas_plates = [moved(cas_plate, cas_x, bottom + unit * cas_step) for unit in range(2)]
    cas_contacts = [moved(cas_contact, cas_x, bottom + unit * cas_step) for unit in range(2)]
    cas_tab = (right_spine[1] + 0.3, ring_bottom[1] - 0.5, cas_x + 0.1, ring_bottom[3] + 0.2)
    stack(block, "met1", "met3", *cas_tab)
    rect(block, "met1", ring_bottom[2] - 0.3, ring_bottom[1], cas_tab[0] + 0.1, ring_bottom[3])
    rect(block, "met4", cas_contacts[0][0], cas_contacts[0][3] - 1.0, cas_contacts[0][2], cas_contacts[1][1] + 1.0)

    # vcas: spine to both top plates
    rect(block, "met4", cas_plates[0][0], cas_plates[0][3] - 1.0, cas_plates[0][0] + 2.0, cas_plates[1][1] + 1.0)
    vcas_link = (vcas_spine[0], cas_plates[1][1] + 1.5, cas_plates[0][0] + 2.0, vcas_spine[3])
    rect(block, "met4", *vcas_link)
    via(block, "via3", vcas_spine[0], vcas_link[1], vcas_spine[2], vcas_link[3])

    # ports at the top edge, level with the upper Cb
    top = bottom + cb_step + cb_metal[3]
    drain_port = (row_centre - 3.0, drain_bus[0], row_centre + 3.0, top)
    rect(block, "met4", *drain_port)
    label(block, "drain", "met4", row_centre, top - 0.5)
    rect(block, "met4", cas_plates[1][0], cas_plates[1][3] - 1.0, cas_plates[1][0] + 2.0, top)
    label(block, "vcas", "met4", cas_plates[1][0] + 1.0, top - 0.5)

    vbias_x = centre(rb_high)
    via(block, "via1", rb_high[0] - 0.035, rb_high[3] - 0.6, rb_high[2] + 0.035, rb_high[3])
    rect(block, "met2", vbias_x - 0.2, rb_high[3] - 0.6, vbias_x + 0.2, top)
    label(block, "vbias", "met2", vbias_x, top - 0.5)
    byp_x = centre(bypass_gate)
    via(block, "via1", bypass_gate[0], bypass_gate[1], bypass_gate[2], bypass_gate[1] + 0.32)
    rect(block, "met2", byp_x - 0.2, bypass_gate[1], byp_x + 0.2, top)
    label(block, "byp", "met2", byp_x, top - 0.5)
    return block, cells
