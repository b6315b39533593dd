"""cf_bank: two switched 50 fF MIM units with their drain pull-downs."""

import math

import gdstk

from parts import Mos, centre, kit_devices, label, mim_parts, place, rect, shapes, stack, via

UNIT_W = 3.75
SEGMENTS = 4
SEGMENT_L = 25.0

# capm keeps 1.34 um from any met3 that is not its own plate
CAPM_CLEAR = 1.5

DEVICES = {
    # one row of 16 fingers: two dummies, unit 1, unit 2, two dummies
    "bank_switch": ("sky130_fd_pr__nfet_01v8", {
        "w": UNIT_W, "l": 0.15, "nf": 16, "guard": 1, "viagb": 100,
    }),
    "bank_cap": ("sky130_fd_pr__cap_mim_m3_1", {"w": 4.85, "l": 4.85}),
    "bank_res": ("sky130_fd_pr__res_high_po_0p35", {"l": SEGMENT_L, "guard": 0}),
}

# nets of the strips, left to right, and of each finger's gate
STRIPS = ["vss", "vss"] + ["vss", "n1"] * 3 + ["vss", "n2"] * 3 + ["vss", "vss", "vss"]
GATES = ["vss", "vss"] + ["sel"] * 12 + ["vss", "vss"]


def draw(folder):
    devices = kit_devices(DEVICES, folder)
    block = gdstk.Cell("cf_bank")
    cells = [block] + [c for wrapper in devices.values() for c in [wrapper] + wrapper.dependencies(True)]

    # switch row
    place(block, devices["bank_switch"], 0, 0)
    row = Mos(devices["bank_switch"], (0, 0), UNIT_W)
    ring = min(row.ring, key=lambda b: b[1])
    label(block, "vss", "met1", centre(ring), (ring[1] + ring[3]) / 2)

    # sources down to the ring on met2, drains up on met2
    drains = {}
    for strip, net in zip(row.strips, STRIPS):
        x = centre(strip)
        middle = (strip[1] + strip[3]) / 2
        via(block, "via1", x - 0.13, middle - 0.16, x + 0.13, middle + 0.16)
        if net == "vss":
            rect(block, "met2", x - 0.13, ring[1], x + 0.13, middle + 0.16)
            via(block, "via1", x - 0.13, ring[1], x + 0.13, ring[3])
        else:
            drains.setdefault(net, []).append(x)
            rect(block, "met2", x - 0.13, middle - 0.16, x + 0.13, row.bounds[3] + 1.1)
            # inner nets are labelled too, so that benches reach them by name
            label(block, net, "met2", x, middle)

    # each unit's two drain strips joined above the row
    for net, xs in drains.items():
        rect(block, "met2", xs[0] - 0.13, row.bounds[3] + 0.5, xs[-1] + 0.13, row.bounds[3] + 1.1)
    drains = {net: xs[0] if net == "n1" else xs[-1] for net, xs in drains.items()}

    # dummy gates to their own strips, which are all vss
    for finger, net in enumerate(GATES):
        if net != "vss":
            continue
        pad = row.gates[finger]
        strip = row.strips[finger + 1] if finger < len(GATES) // 2 else row.strips[finger]
        rect(block, "met1", min(pad[0], strip[0]), min(pad[1], strip[1]),
             max(pad[2], strip[2]), max(pad[3], strip[3]))

    # unit gates: a bar on each side, both up to met3 at a free column
    top_pads = [row.gates[f] for f, net in enumerate(GATES) if net == "sel" and row.gates[f][1] > row.diff[3]]
    bottom_pads = [row.gates[f] for f, net in enumerate(GATES) if net == "sel" and row.gates[f][3] < row.diff[1]]
    top_bar = rect(block, "met1", top_pads[0][0], top_pads[0][1], top_pads[-1][2], top_pads[-1][3])
    bottom_bar = rect(block, "met1", bottom_pads[0][0], bottom_pads[0][1], bottom_pads[-1][2], bottom_pads[-1][3])
    # a source's met2 runs down only, and a drain's up only
    free_top = [centre(s) for s, net in zip(row.strips, STRIPS) if net == "vss" and top_bar[0] < centre(s) < top_bar[2]]
    free_bottom = [centre(s) for s, net in zip(row.strips, STRIPS) if net != "vss" and bottom_bar[0] < centre(s) < bottom_bar[2]]
    x_top, x_bottom = free_top[0], free_bottom[0]
    tap_top = (x_top - 0.2, top_bar[1], x_top + 0.2, top_bar[1] + 0.37)
    tap_bottom = (x_bottom - 0.2, bottom_bar[3] - 0.37, x_bottom + 0.2, bottom_bar[3])
    stack(block, "met1", "met3", *tap_top)
    stack(block, "met1", "met3", *tap_bottom)
    sel_x = row.bounds[0] - 1.0
    rect(block, "met3", sel_x, tap_bottom[1], tap_bottom[2], tap_bottom[3])
    rect(block, "met3", sel_x, tap_top[1], tap_top[2], tap_top[3])
    rect(block, "met3", sel_x, tap_bottom[1], sel_x + 0.4, tap_top[3])
    label(block, "sel", "met3", sel_x + 0.2, (tap_bottom[1] + tap_top[3]) / 2)

    # the two units, mirrored about the row's centre line so that their
    # bottom-plate contacts face each other across the gap
    cap = devices["bank_cap"]
    _, plate, contact, capm = mim_parts(cap)
    axis = centre(row.diff)
    gap = 2.0
    capm_bottom = row.bounds[3] + 1.1 + CAPM_CLEAR
    dy = capm_bottom - capm[1]
    # unit 1 as drawn, with its contact on the right; unit 2 mirrored
    dx1 = axis - gap / 2 - contact[2]
    place(block, cap, dx1, dy)
    # x_reflection then a half turn maps (x, y) to (-x, y)
    block.add(gdstk.Reference(cap, (axis + gap / 2 + contact[2], dy), rotation=math.pi, x_reflection=True))
    units = {
        "n1": {"capm": (capm[0] + dx1, capm[1] + dy, capm[2] + dx1, capm[3] + dy),
               "plate": (plate[0] + dx1, plate[1] + dy, plate[2] + dx1, plate[3] + dy)},
    }
    dx2 = axis + gap / 2 + contact[2]
    units["n2"] = {"capm": (dx2 - capm[2], capm[1] + dy, dx2 - capm[0], capm[3] + dy),
                   "plate": (dx2 - plate[2], plate[1] + dy, dx2 - plate[0], plate[3] + dy)}
    contact1 = (contact[0] + dx1, contact[1] + dy, contact[2] + dx1, contact[3] + dy)
    contact2 = (dx2 - contact[2], contact[1] + dy, dx2 - contact[0], contact[3] + dy)

    # gate: the two bottom-plate contacts joined on met4 across the gap
    bridge_y = (contact1[1] + contact1[3]) / 2
    rect(block, "met4", contact1[0], bridge_y - 1.0, contact2[2], bridge_y + 1.0)
    label(block, "gate", "met4", axis, bridge_y)

    # drains into the top plates from below
    for net in ("n1", "n2"):
        x = drains[net]
        unit = units[net]
        landing = (x - 0.6, row.bounds[3] + 0.5, x + 0.6, row.bounds[3] + 1.1)
        stack(block, "met2", "met4", *landing)
        plate_x = centre(unit["plate"])
        rect(block, "met4", min(x, plate_x) - 0.6, landing[1], max(x, plate_x) + 0.6, landing[3])
        rect(block, "met4", plate_x - 0.6, landing[1], plate_x + 0.6, unit["plate"][1] + 0.5)

    # pull-down resistors, four segments each, above the units
    # R1 starts at the left end of its lowest segment and R2 at the right end of
    # its own, so each reaches its unit from its own side.
    segment = devices["bank_res"]
    pads = shapes(segment, "met1")
    pad_a = min(pads, key=lambda b: b[1])
    pad_b = max(pads, key=lambda b: b[1])
    span = (pad_a[1], pad_b[3])
    pitch = 2.4
    capm_top = max(unit["capm"][3] for unit in units.values())
    base_y = capm_top + CAPM_CLEAR + 2.0
    left_x = axis - (span[1] - span[0]) / 2 - span[0]
    ends = []
    for index in range(2 * SEGMENTS):
        y = base_y + index * pitch
        # a quarter turn, so that the segment runs along x
        block.add(gdstk.Reference(segment, (left_x, y), rotation=-math.pi / 2))
        left = (pad_a[1] + left_x, -pad_a[2] + y, pad_a[3] + left_x, -pad_a[0] + y)
        right = (pad_b[1] + left_x, -pad_b[2] + y, pad_b[3] + left_x, -pad_b[0] + y)
        ends.append((left, right))
    chains = {}
    for chain, (net, start) in enumerate((("n1", 0), ("n2", 1))):
        rows = ends[chain * SEGMENTS:(chain + 1) * SEGMENTS]
        side = 1 - start
        for lower, upper in zip(rows, rows[1:]):
            a, b = lower[side], upper[side]
            rect(block, "met1", a[0], a[1], a[2], b[3])
            side = 1 - side
        chains[net] = (rows[0][start], rows[-1][side])

    # vss: the far ends of both chains, over the top segment, and down the
    # left side to the switch row's ring
    far_left, far_right = chains["n1"][1], chains["n2"][1]
    bus_y = ends[-1][0][3] + 1.0
    for far in (far_left, far_right):
        stack(block, "met1", "met2", *far)
        rect(block, "met2", far[0], far[1], far[2], bus_y + 0.4)
    rect(block, "met2", far_left[0], bus_y, far_right[2], bus_y + 0.4)
    drop_x = min(far_left[0], far_right[0]) - 1.0
    rect(block, "met2", drop_x, ring[1], drop_x + 0.4, bus_y + 0.4)
    rect(block, "met2", drop_x, bus_y, far_left[2], bus_y + 0.4)
    # joins the first source strip's met2, which has its own via1 to the ring
    rect(block, "met2", drop_x, ring[1], ring[0] + 0.6, ring[3])

    # near ends down to a landing above each top plate
    for net in ("n1", "n2"):
        near = chains[net][0]
        unit = units[net]
        plate_x = centre(unit["plate"])
        landing = (plate_x - 0.3, capm_top + CAPM_CLEAR, plate_x + 0.3, capm_top + CAPM_CLEAR + 0.6)
        stack(block, "met1", "met2", *near)
        rect(block, "met2", near[0], landing[1], near[2], near[3])
        rect(block, "met2", min(near[0], landing[0]), landing[1], max(near[2], landing[2]), landing[3])
        stack(block, "met2", "met4", *landing)
        rect(block, "met4", landing[0], unit["plate"][3] - 0.5, landing[2], landing[3])
    return block, cells
