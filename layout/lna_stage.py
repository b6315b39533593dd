"""lna_stage: the cascode stage with its DC block, fixed C_F, gate bias and cascode decoupling."""

import math

import gdstk

from parts import Mos, centre, kit_devices, label, mim_parts, place, rect, shapes, stack, via

M1_ROWS = 4
M1_FINGER_W = 2.5
M2_FINGER_W = 5.0

# capm keeps 1.34 um from any met3 that is not its own plate
CAPM_CLEAR = 1.5

DEVICES = {
    # each M1 row holds 36 active fingers between two dummies at each end
    "stage_m1": ("sky130_fd_pr__nfet_01v8_lvt", {
        "w": M1_FINGER_W, "l": 0.15, "nf": 40, "guard": 1, "viagb": 100,
    }),
    # The rows above the first, M2 included, share each ring side with the row
    # below and leave it on li. met1 there would lie beside two gate straps
    # and add about 2 fF of gate load per side.
    "stage_m1_stacked": ("sky130_fd_pr__nfet_01v8_lvt", {
        "w": M1_FINGER_W, "l": 0.15, "nf": 40, "guard": 1,
    }),
    "stage_m2": ("sky130_fd_pr__nfet_01v8", {
        "w": M2_FINGER_W, "l": 0.15, "nf": 40, "guard": 1,
    }),
    "stage_bypass": ("sky130_fd_pr__nfet_01v8", {
        "w": 0.42, "l": 0.4, "nf": 1, "guard": 1, "viagb": 100,
    }),
    "stage_cb": ("sky130_fd_pr__cap_mim_m3_1", {"w": 27.2, "l": 27.2}),
    "stage_cf": ("sky130_fd_pr__cap_mim_m3_1", {"w": 4.85, "l": 4.85}),
    "stage_cas": ("sky130_fd_pr__cap_mim_m3_1", {"w": 22.2, "l": 22.2}),
    "stage_rb": ("sky130_fd_pr__res_high_po_0p35", {"l": 14.1, "guard": 0}),
}

# gate straps, this far beyond each edge of the diffusion
GATE_STRAP = (0.145, 0.485)

# source and drain bars, in the row's own coordinates
M1_SOURCE_BAR = (1.25, 1.9)
M1_DRAIN_BAR = (2.17, 2.82)
M2_MID_BAR = (1.05, 3.2)
M2_DRAIN_BAR = (3.37, 5.52)

# met3 columns over the rows: even ones carry source (drain over M2), odd ones mid
COLUMNS = 5
COLUMN_W = 0.8
COLUMN_PITCH = 4.2

SPINE_W = 1.0
SPINE_GAP = 0.4


def moved(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def mirrored(box, axis_x, dy):
    """A box of a cell placed with x -> axis_x - x."""
    return (axis_x - box[2], box[1] + dy, axis_x - box[0], box[3] + dy)


def m1_strip_net(index, strips):
    if index <= 2 or index >= strips - 3 or index % 2 == 0:
        return "source"
    return "mid"


def m1_gate_net(finger, fingers):
    return "source" if finger < 2 or finger >= fingers - 2 else "gate"


def tie_dummies(block, row, nets):
    """Each dummy's gate pad to its own strip, as on cf_bank's switch row."""
    half = len(nets) // 2
    for finger, net in enumerate(nets):
        if net == "gate":
            continue
        pad = row.gates[finger]
        strip = row.strips[finger + 1] if finger < half else row.strips[finger]
        rect(block, "met1", min(pad[0], strip[0]), min(pad[1], strip[1]),
             max(pad[2], strip[2]), max(pad[3], strip[3]))


def strip_via(block, strip, band, y0):
    """A source or drain strip up to met2 over one band of its row."""
    x = centre(strip)
    via(block, "via1", x - 0.13, y0 + band[0], x + 0.13, y0 + band[1])


def gate_landing(block, pad):
    """via1 on a gate pad; met1 grows to 0.32 x 0.26 around the cut."""
    x, y = centre(pad), (pad[1] + pad[3]) / 2
    rect(block, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    rect(block, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def gate_straps(block, row, nets, x0, x1):
    """met2 straps over the gate pads on both sides of a row, each via1'd to every pad."""
    low = (row.diff[1] - GATE_STRAP[1], row.diff[1] - GATE_STRAP[0])
    high = (row.diff[3] + GATE_STRAP[0], row.diff[3] + GATE_STRAP[1])
    for finger, net in enumerate(nets):
        if net == "gate":
            gate_landing(block, row.gates[finger])
    for band in (low, high):
        rect(block, "met2", x0, band[0], x1, band[1])
    return [low, high]


def draw(folder):
    devices = kit_devices(DEVICES, folder)
    block = gdstk.Cell("lna_stage")
    cells = [block] + [c for wrapper in devices.values() for c in [wrapper] + wrapper.dependencies(True)]

    # M1 rows and M2 share their guard rings
    m1_cell = devices["stage_m1"]
    first = Mos(m1_cell, (0, 0), M1_FINGER_W)
    taps = shapes(m1_cell, "tap")
    pitch = round(max(b[1] for b in taps) - min(b[1] for b in taps), 3)
    rows = [(0, first)]
    place(block, m1_cell, 0, 0)
    for index in range(1, M1_ROWS):
        y = index * pitch
        place(block, devices["stage_m1_stacked"], 0, y)
        rows.append((y, Mos(devices["stage_m1_stacked"], (0, y), M1_FINGER_W)))
    m2_y = M1_ROWS * pitch
    place(block, devices["stage_m2"], 0, m2_y)
    m2 = Mos(devices["stage_m2"], (0, m2_y), M2_FINGER_W)

    fingers = len(first.fingers)
    strips = len(first.strips)
    ring_bottom = min(first.ring, key=lambda b: b[1])

    # source and drain strips up to their met2 bars
    m1_gates = [m1_gate_net(f, fingers) for f in range(fingers)]
    for y, row in rows:
        for index, strip in enumerate(row.strips):
            band = M1_SOURCE_BAR if m1_strip_net(index, strips) == "source" else M1_DRAIN_BAR
            strip_via(block, strip, band, y)
        source = [s for i, s in enumerate(row.strips) if m1_strip_net(i, strips) == "source"]
        drain = [s for i, s in enumerate(row.strips) if m1_strip_net(i, strips) == "mid"]
        rect(block, "met2", source[0][0] - 0.045, y + M1_SOURCE_BAR[0], source[-1][2] + 0.045, y + M1_SOURCE_BAR[1])
        rect(block, "met2", drain[0][0] - 0.045, y + M1_DRAIN_BAR[0], drain[-1][2] + 0.045, y + M1_DRAIN_BAR[1])
        tie_dummies(block, row, m1_gates)
    for index, strip in enumerate(m2.strips):
        strip_via(block, strip, M2_MID_BAR if index % 2 == 0 else M2_DRAIN_BAR, m2_y)
    rect(block, "met2", m2.strips[0][0] - 0.045, m2_y + M2_MID_BAR[0], m2.strips[-1][2] + 0.045, m2_y + M2_MID_BAR[1])
    rect(block, "met2", m2.strips[1][0] - 0.045, m2_y + M2_DRAIN_BAR[0], m2.strips[-2][2] + 0.045, m2_y + M2_DRAIN_BAR[1])

    # spines: gate on both sides of M1, vcas on the right of M2
    left_spine = (first.bounds[0] - SPINE_GAP - SPINE_W, first.bounds[0] - SPINE_GAP)
    right_edge = first.bounds[2]
    right_spine = (right_edge + SPINE_GAP, right_edge + SPINE_GAP + SPINE_W)

    # gate straps on both sides of every row, fed from both spines
    gate_bands = []
    for y, row in rows:
        gate_bands += gate_straps(block, row, m1_gates, left_spine[0], right_spine[1])
    # four via2 cuts at each strap end, grown away from the ring
    for index, (low, high) in enumerate(gate_bands):
        if index % 2 == 0:
            landing = (low - 0.1, low + 0.7)
        else:
            landing = (high - 0.7, high + 0.1)
        for spine in (left_spine, right_spine):
            via(block, "via2", spine[0], landing[0], spine[1], landing[1])

    # vcas straps on M2, out to the right
    vcas_bands = gate_straps(block, m2, ["gate"] * len(m2.fingers), m2.gates[0][0] - 0.2, right_spine[1])
    for low, high in vcas_bands:
        via(block, "via2", right_spine[0], low - 0.1, right_spine[1], high + 0.1)
    vcas_spine = (right_spine[0], vcas_bands[0][0] - 0.1, right_spine[1], vcas_bands[1][1] + 0.1)
    rect(block, "met3", *vcas_spine)

    # met3 columns
    row_centre = (first.strips[0][0] + first.strips[-1][2]) / 2
    start = row_centre - (COLUMNS * COLUMN_PITCH - (COLUMN_PITCH - COLUMN_W)) / 2
    columns = [(start + i * COLUMN_PITCH, start + i * COLUMN_PITCH + COLUMN_W) for i in range(COLUMNS)]
    source_columns = columns[0::2]
    mid_columns = columns[1::2]

    # source: down to a met4 bus under the rows, then to the bottom edge
    bus = (-2.6, -0.8)
    crossbar = (-4.4, -2.9)
    bottom = crossbar[0]
    top_source = rows[-1][0] + M1_SOURCE_BAR[1]
    for x0, x1 in source_columns:
        rect(block, "met3", x0, bus[0], x1, top_source)
        for y, row in rows:
            via(block, "via2", x0, y + M1_SOURCE_BAR[0], x1, y + M1_SOURCE_BAR[1])
        via(block, "via3", x0, bus[0], x1, bus[1])
    rect(block, "met4", source_columns[0][0], bus[0], source_columns[-1][1], bus[1])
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
    _, plate, _, capm = mim_parts(cap)
    cf_axis = left_spine[0] - CAPM_CLEAR + capm[0]
    block.add(gdstk.Reference(cap, (cf_axis, bottom), rotation=math.pi, x_reflection=True))
    cf_metal = mirrored(shapes(cap, "met3")[0], cf_axis, bottom)
    cf_plate = mirrored(plate, cf_axis, bottom)

    # gate port: C_F's top plate joined to the spine's foot on met4
    foot = (cf_plate[2] - 0.5, bottom, left_spine[1], bus[1] - 0.2)
    rect(block, "met4", *foot)
    label(block, "gate", "met4", centre(foot), bottom + 0.5)

    # vss: the lowest ring to C_F's bottom plate, through a met3 tab of the plate
    tab = (cf_metal[2] - 0.1, ring_bottom[1] - 0.5, left_spine[0] - 0.3, ring_bottom[3] + 0.2)
    stack(block, "met1", "met3", *tab)
    rect(block, "met1", tab[0], ring_bottom[1], ring_bottom[0] + 0.3, ring_bottom[3])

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
    label(block, "vss", "met4", centre(cas_contacts[0]), bottom + 2.0)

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
