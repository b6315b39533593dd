"""lna_buffer: the follower with its header, cascoded sink, output MIM and the IP's supply decoupling."""

import gdstk

from parts import Mos, centre, kit_devices, label, place, rect, shapes, snap, stack, via

GUARD = {"guard": 1, "viagb": 100}

DEVICES = {
    # sink rows as M1's: 40 active fingers between two dummies at each end
    "buffer_sink": ("sky130_fd_pr__nfet_01v8_lvt", {"w": 2.5, "l": 0.15, "nf": 44, **GUARD}),
    "buffer_sink_stacked": ("sky130_fd_pr__nfet_01v8_lvt", {"w": 2.5, "l": 0.15, "nf": 44, "guard": 1}),
    "buffer_cascode": ("sky130_fd_pr__nfet_01v8", {"w": 5.0, "l": 0.15, "nf": 60, **GUARD}),
    "buffer_follower": ("sky130_fd_pr__nfet_01v8", {"w": 5.0, "l": 0.15, "nf": 40, **GUARD}),
    "buffer_header": ("sky130_fd_pr__pfet_01v8", {"w": 5.0, "l": 0.25, "nf": 60, **GUARD}),
    "buffer_clamp": ("sky130_fd_pr__nfet_01v8", {"w": 1.0, "l": 0.15, "nf": 1, **GUARD}),
    "buffer_rcas": ("sky130_fd_pr__res_high_po_0p35", {"l": 10.5, "guard": 0}),
    "buffer_ccas": ("sky130_fd_pr__cap_mim_m3_1", {"w": 22.4, "l": 22.4}),
    "buffer_cout": ("sky130_fd_pr__cap_mim_m3_1", {"w": 23.65, "l": 23.65, "nx": 2, "ny": 2}),
    "buffer_decap": ("sky130_fd_pr__pfet_01v8", {"w": 20.0, "l": 2.0, "nf": 20, **GUARD}),
    "buffer_decap_stacked": ("sky130_fd_pr__pfet_01v8", {"w": 20.0, "l": 2.0, "nf": 20, "guard": 1}),
    "buffer_decap_mim": ("sky130_fd_pr__cap_mim_m3_1", {"w": 21.0, "l": 21.0, "nx": 2, "ny": 3}),
    "buffer_damp": ("sky130_fd_pr__res_generic_po", {"w": 20.4, "l": 1.65, "guard": 0}),
    "buffer_rgate": ("sky130_fd_pr__res_generic_po", {"w": 4.0, "l": 1.65, "guard": 0}),
}

SINK_ROWS = 5
DECAP_ROWS = 3
ROW_GAP = 1.2

# left channel: one met3 column a net
COLUMNS = ["vssb", "vbn", "sink", "cascode_gate", "source", "follower_gate", "in", "supply", "en_b", "vddb"]
COLUMN_W = 0.6
COLUMN_PITCH = 1.1
COLUMN_START = -1.5

# met2 bands in a row, above the diffusion's lower edge
BANDS = {
    2.5: ((0.465, 1.115), (1.385, 2.035)),
    5.0: ((0.5, 1.5), (3.5, 4.5)),
    20.0: ((0.5, 2.0), (18.0, 19.5)),
}
GATE_STRAP = (0.145, 0.485)

# capm keeps 1.34 um from any met3 that is not its own plate
CAPM_CLEAR = 1.5


def column_x(net):
    middle = COLUMN_START - COLUMNS.index(net) * COLUMN_PITCH
    return (middle - COLUMN_W / 2, middle + COLUMN_W / 2)


class Wiring:
    """Spans of the channel's columns, filled in as rows connect to them."""

    def __init__(self):
        self.spans = {}

    def reach(self, block, net, y0, y1):
        x0, x1 = column_x(net)
        via(block, "via2", x0, y0, x1, y1)
        low, high = self.spans.get(net, (y0, y1))
        self.spans[net] = (min(low, y0), max(high, y1))

    def draw(self, block, top, pins):
        for net, (y0, y1) in self.spans.items():
            x0, x1 = column_x(net)
            end = top if net in pins else y1
            rect(block, "met3", x0, y0, x1, end)
            if net in pins:
                label(block, net, "met3", (x0 + x1) / 2, end - 0.5)


def strip_bar(block, row, nets, net, band, y0, x_end):
    """The strips of one net up to a met2 bar over one band, out to x_end."""
    chosen = [s for s, n in zip(row.strips, nets) if n == net]
    for strip in chosen:
        x = centre(strip)
        via(block, "via1", x - 0.13, y0 + band[0], x + 0.13, y0 + band[1])
    left = min(chosen[0][0] - 0.045, x_end)
    right = max(chosen[-1][2] + 0.045, x_end)
    return rect(block, "met2", left, y0 + band[0], right, y0 + band[1])


def gate_straps(block, row, gates, x_end):
    """met2 straps over the gate pads on both sides, each active pad landed by via1."""
    for finger, net in enumerate(gates):
        if net == "gate":
            pad = row.gates[finger]
            x, y = centre(pad), (pad[1] + pad[3]) / 2
            rect(block, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
            rect(block, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    right = max(pad[2] for pad in row.gates.values()) + 0.1
    bands = [(row.diff[1] - GATE_STRAP[1], row.diff[1] - GATE_STRAP[0]),
             (row.diff[3] + GATE_STRAP[0], row.diff[3] + GATE_STRAP[1])]
    for low, high in bands:
        rect(block, "met2", x_end, low, right, high)
    return bands


def tie_dummies(block, row, gates):
    """Each dummy's gate pad to its own strip, which is vssb."""
    half = len(gates) // 2
    for finger, net in enumerate(gates):
        if net == "gate":
            continue
        pad = row.gates[finger]
        strip = row.strips[finger + 1] if finger < half else row.strips[finger]
        rect(block, "met1", min(pad[0], strip[0]), min(pad[1], strip[1]),
             max(pad[2], strip[2]), max(pad[3], strip[3]))


def cut(block, x, y):
    """One via1 on a narrow strip, enclosed on met1 and met2 by the least margins."""
    rect(block, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(block, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(block, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def ring_to_column(block, wiring, ring, net):
    """The lowest ring's met1 out to the left channel."""
    x0, x1 = column_x(net)
    low = (ring[1] - 0.75, ring[1] - 0.2)
    rect(block, "met1", x0, low[0], ring[0] + 0.3, ring[3])
    stack(block, "met1", "met2", x0, low[0], x1, low[1])
    wiring.reach(block, net, low[0], low[1])


def lowest_ring(row):
    return min(row.ring, key=lambda b: b[1])


class GateRow:
    """A row of long gates, whose pads are too wide for Mos: strips, pads and rings."""

    def __init__(self, wrapper, origin, width):
        metal = shapes(wrapper, "met1", origin)
        self.diff = shapes(wrapper, "diff", origin)[0]
        box = wrapper.bounding_box()
        self.bounds = (box[0][0] + origin[0], box[0][1] + origin[1], box[1][0] + origin[0], box[1][1] + origin[1])
        self.strips = sorted((b for b in metal if b[3] - b[1] > 0.7 * width and b[2] - b[0] < 0.3),
                             key=lambda b: b[0])
        self.pads = [b for b in metal if b[3] - b[1] < 0.3 and (b[1] > self.diff[3] or b[3] < self.diff[1])
                     and b[2] - b[0] < 3.0]
        self.ring = [b for b in metal if b not in self.strips and b not in self.pads]


def decap_straps(block, row, x_end):
    """met2 straps over every gate pad on both sides, each pad landed by via1."""
    for pad in row.pads:
        y = (pad[1] + pad[3]) / 2
        rect(block, "met1", pad[0], y - 0.13, pad[2], y + 0.13)
        count = int((pad[2] - pad[0] - 0.17 + 0.17) / 0.32)
        start = snap(centre(pad) - (count * 0.32 - 0.17) / 2)
        for cut in range(count):
            x = start + cut * 0.32
            rect(block, "via1", x, y - 0.075, x + 0.15, y + 0.075)
    right = max(pad[2] for pad in row.pads) + 0.1
    bands = [(row.diff[1] - GATE_STRAP[1], row.diff[1] - GATE_STRAP[0]),
             (row.diff[3] + GATE_STRAP[0], row.diff[3] + GATE_STRAP[1])]
    for low, high in bands:
        rect(block, "met2", x_end, low, right, high)
    return bands


def row_of(block, devices, name, x, y, width):
    place(block, devices[name], x, y)
    return Mos(devices[name], (x, y), width)


def draw(folder):
    devices = kit_devices(DEVICES, folder)
    block = gdstk.Cell("lna_buffer")
    cells = [block] + [c for wrapper in devices.values() for c in [wrapper] + wrapper.dependencies(True)]
    wiring = Wiring()

    # sink rows, stacked on shared rings
    taps = shapes(devices["buffer_sink"], "tap")
    pitch = round(max(b[1] for b in taps) - min(b[1] for b in taps), 3)
    sink_rows = []
    for index in range(SINK_ROWS):
        name = "buffer_sink" if index == 0 else "buffer_sink_stacked"
        sink_rows.append(row_of(block, devices, name, 0, index * pitch, 2.5))
    strips = len(sink_rows[0].strips)
    fingers = len(sink_rows[0].fingers)
    sink_strips = ["vssb" if i <= 2 or i >= strips - 3 or i % 2 == 0 else "sink" for i in range(strips)]
    sink_gates = ["vssb" if f < 2 or f >= fingers - 2 else "gate" for f in range(fingers)]
    for row in sink_rows:
        low, high = BANDS[2.5]
        bar = strip_bar(block, row, sink_strips, "vssb", low, row.diff[1], column_x("vssb")[0])
        wiring.reach(block, "vssb", bar[1], bar[3])
        bar = strip_bar(block, row, sink_strips, "sink", high, row.diff[1], column_x("sink")[0])
        wiring.reach(block, "sink", bar[1], bar[3])
        tie_dummies(block, row, sink_gates)
        for low_strap, high_strap in gate_straps(block, row, sink_gates, column_x("vbn")[0]):
            wiring.reach(block, "vbn", low_strap, high_strap)
    ring_to_column(block, wiring, lowest_ring(sink_rows[0]), "vssb")
    y = sink_rows[-1].bounds[3] + ROW_GAP

    # cascode, follower and header, each in its own ring
    plan = [
        ("buffer_cascode", ("sink", "source"), "cascode_gate", "vssb"),
        ("buffer_follower", ("source", "supply"), "follower_gate", "vssb"),
        ("buffer_header", ("vddb", "supply"), "en_b", "vddb"),
    ]
    rows = {}
    for name, (even, odd), gate_net, ring_net in plan:
        cell = devices[name]
        bottom = cell.bounding_box()[0][1]
        width = DEVICES[name][1]["w"]
        row = row_of(block, devices, name, 0, y - bottom, width)
        rows[name] = row
        nets = [even if i % 2 == 0 else odd for i in range(len(row.strips))]
        low, high = BANDS[width]
        for net, band in ((even, low), (odd, high)):
            bar = strip_bar(block, row, nets, net, band, row.diff[1], column_x(net)[0])
            wiring.reach(block, net, bar[1], bar[3])
        for low_strap, high_strap in gate_straps(block, row, ["gate"] * len(row.fingers), column_x(gate_net)[0]):
            wiring.reach(block, gate_net, low_strap, high_strap)
        ring_to_column(block, wiring, lowest_ring(row), ring_net)
        y = row.bounds[3] + ROW_GAP
    stack_top = y

    # clamp beside the follower, its source down to its own ring
    follower = rows["buffer_follower"]
    clamp_x = follower.bounds[2] + 1.5
    clamp_cell = devices["buffer_clamp"]
    # its diffusion level with the follower's source bar, its gate pad above it
    low, _ = BANDS[5.0]
    clamp_y = follower.diff[1] + low[0] + 0.2 - shapes(clamp_cell, "diff")[0][1]
    clamp = row_of(block, devices, "buffer_clamp", clamp_x - clamp_cell.bounding_box()[0][0], clamp_y, 1.0)
    clamp_ring = lowest_ring(clamp)
    follower_ring = lowest_ring(follower)
    rect(block, "met1", clamp_ring[0], follower_ring[1], clamp_ring[0] + 0.4, clamp_ring[3])
    rect(block, "met1", follower_ring[2] - 0.3, follower_ring[1], clamp_ring[0] + 0.4, follower_ring[3])
    drain_strip, source_strip = clamp.strips[0], clamp.strips[-1]
    x = centre(source_strip)
    cut(block, x, source_strip[1] + 0.25)
    cut(block, x, (clamp_ring[1] + clamp_ring[3]) / 2)
    rect(block, "met2", x - 0.13, clamp_ring[1], x + 0.13, source_strip[1] + 0.41)
    # drain onto the follower's source bar, carried over on met2
    x = centre(drain_strip)
    band = (follower.diff[1] + low[0], follower.diff[1] + low[1])
    cut(block, x, (max(band[0], drain_strip[1]) + min(band[1], drain_strip[3])) / 2)
    rect(block, "met2", follower.strips[-1][2], band[0], x + 0.13, band[1])
    # gate up to the header's lower gate strap
    clamp_metal = shapes(clamp_cell, "met1", (clamp_x - clamp_cell.bounding_box()[0][0], clamp_y))
    pads = [b for b in clamp_metal if b[3] - b[1] < 0.4 and b[2] - b[0] < 0.4]
    pad = max(pads, key=lambda b: b[1])
    spare = min(pads, key=lambda b: b[1])
    # the unused lower gate pad alone is under met1's least area
    rect(block, "met1", spare[0] - 0.08, spare[1], spare[2], spare[3])
    header = rows["buffer_header"]
    x, y_pad = centre(pad), (pad[1] + pad[3]) / 2
    strap = header.diff[1] - GATE_STRAP[1]
    rect(block, "met1", x - 0.16, y_pad - 0.13, x + 0.16, y_pad + 0.13)
    rect(block, "via1", x - 0.075, y_pad - 0.075, x + 0.075, y_pad + 0.075)
    rect(block, "met2", x - 0.16, y_pad - 0.16, x + 0.16, strap + 0.34)

    # output MIMs right of the stack, bottom plates on the cascode's drain bar
    right = max(r.bounds[2] for r in [*sink_rows, *rows.values(), clamp])
    cout = devices["buffer_cout"]
    (cx0, cy0), _ = cout.bounding_box()
    cout_x = right + CAPM_CLEAR + 1.5 - cx0
    cout_y = -cy0
    place(block, cout, cout_x, cout_y)
    cout_met4 = shapes(cout, "met4", (cout_x, cout_y))
    contacts = sorted((b for b in cout_met4 if b[2] - b[0] < 0.6 and b[3] - b[1] > 20), key=lambda b: b[0])
    stubs = [b for b in cout_met4 if b[2] - b[0] < 0.6 and b[3] - b[1] < 2.5]
    top_edge = max(b[3] for b in cout_met4)
    bottom_edge = min(b[1] for b in cout_met4)
    # tops joined above, contacts joined below
    for stub in stubs:
        if stub[3] >= top_edge - 0.01:
            rect(block, "met4", stub[0], stub[1], stub[2], top_edge + 1.3)
    top_stubs = [s for s in stubs if s[3] >= top_edge - 0.01]
    out_bar = rect(block, "met4", min(s[0] for s in top_stubs), top_edge + 0.5,
                   max(s[2] for s in top_stubs), top_edge + 1.3)
    label(block, "out", "met4", centre(out_bar), top_edge + 0.9)
    for contact in contacts:
        rect(block, "met4", contact[0], bottom_edge - 1.3, contact[2], contact[1])
    source_bar = rect(block, "met4", contacts[0][0], bottom_edge - 1.3, contacts[-1][2], bottom_edge - 0.5)
    # source: from the cascode's upper bar, right to a stack beside the MIMs
    cascode = rows["buffer_cascode"]
    _, high = BANDS[DEVICES["buffer_cascode"][1]["w"]]
    band = (cascode.diff[1] + high[0], cascode.diff[1] + high[1])
    stack_x = right + 0.5
    rect(block, "met2", cascode.strips[0][0], band[0], stack_x + 1.0, band[1])
    stack(block, "met2", "met4", stack_x, band[0], stack_x + 1.0, band[1])
    rect(block, "met4", stack_x, min(band[0], source_bar[1]), stack_x + 1.0, max(band[1], source_bar[3]))
    rect(block, "met4", stack_x, source_bar[1], contacts[0][2], source_bar[3])

    # cascode gate: Ccas above the stack, Rcas beside it
    ccas = devices["buffer_ccas"]
    ccas_metal = shapes(ccas, "met3")[0]
    ccas_y = stack_top + 1.0
    ccas_x = 0.5
    place(block, ccas, ccas_x, ccas_y)
    ccas_met4 = shapes(ccas, "met4", (ccas_x, ccas_y))
    ccas_plate = max(ccas_met4, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    ccas_contact = min(ccas_met4, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    ccas_top = ccas_y + ccas_metal[3]
    middle = (ccas_plate[1] + ccas_plate[3]) / 2
    gate_x = column_x("cascode_gate")
    wiring.reach(block, "cascode_gate", middle - 0.5, middle + 0.5)
    via(block, "via3", gate_x[0], middle - 0.5, gate_x[1], middle + 0.5)
    rect(block, "met4", gate_x[0], middle - 0.5, ccas_plate[0] + 1.0, middle + 0.5)
    # vssb over the top, down onto the column
    vssb_x = column_x("vssb")
    link = (ccas_top + 0.6, ccas_top + 1.4)
    rect(block, "met4", ccas_contact[0], ccas_contact[1], ccas_contact[2], link[1])
    rect(block, "met4", vssb_x[0], link[0], ccas_contact[2], link[1])
    via(block, "via3", vssb_x[0], link[0], vssb_x[1], link[1])
    wiring.reach(block, "vssb", link[0], link[1])

    rcas = devices["buffer_rcas"]
    rcas_pads = shapes(rcas, "met1")
    rcas_x = ccas_x + ccas_metal[2] + 1.5
    rcas_y = ccas_y
    place(block, rcas, rcas_x, rcas_y)
    low_pad = min(rcas_pads, key=lambda b: b[1])
    high_pad = max(rcas_pads, key=lambda b: b[1])
    low_pad = (low_pad[0] + rcas_x, low_pad[1] + rcas_y, low_pad[2] + rcas_x, low_pad[3] + rcas_y)
    high_pad = (high_pad[0] + rcas_x, high_pad[1] + rcas_y, high_pad[2] + rcas_x, high_pad[3] + rcas_y)
    # low end to the column on met2, under Ccas
    band = (low_pad[1] + 0.3, low_pad[1] + 0.9)
    via(block, "via1", low_pad[0] - 0.035, band[0], low_pad[2] + 0.035, band[1])
    rect(block, "met2", gate_x[0], band[0], low_pad[2] + 0.035, band[1])
    wiring.reach(block, "cascode_gate", band[0], band[1])
    via(block, "via1", high_pad[0] - 0.035, high_pad[3] - 0.6, high_pad[2] + 0.035, high_pad[3])
    rect(block, "met2", high_pad[0] - 0.035, high_pad[3] - 0.6, high_pad[2] + 0.035, link[1])
    label(block, "vcas", "met2", centre(high_pad), link[1] - 0.3)

    # follower gate resistor right of Rcas, both ends to the channel on met2 under Ccas
    rgate = devices["buffer_rgate"]
    rgate_pads = sorted(shapes(rgate, "met1"), key=lambda b: b[1])
    rgate_x = rcas_x + 2.0
    rgate_y = ccas_y + 4.0
    place(block, rgate, rgate_x, rgate_y)
    for pad, net in zip(rgate_pads, ("in", "follower_gate")):
        x0, x1 = pad[0] + rgate_x, pad[2] + rgate_x
        band = (pad[1] + rgate_y + 0.5, pad[1] + rgate_y + 1.1)
        via(block, "via1", x0, band[0], x1, band[1])
        rect(block, "met2", column_x(net)[0], band[0], x1, band[1])
        wiring.reach(block, net, band[0], band[1])

    # decoupling right of the output MIMs: MOS rows under a MIM array
    cout_metal = shapes(cout, "met3", (cout_x, cout_y))
    local_vss = (max(b[2] for b in cout_metal) + 0.6, max(b[2] for b in cout_metal) + 1.2)
    local_dec = (local_vss[1] + 0.5, local_vss[1] + 1.1)
    decap_x = local_dec[1] + 1.0 - devices["buffer_decap"].bounding_box()[0][0]
    taps = shapes(devices["buffer_decap"], "tap")
    decap_pitch = round(max(b[1] for b in taps) - min(b[1] for b in taps), 3)
    decap_width = DEVICES["buffer_decap"][1]["w"]
    decap_rows = []
    for index in range(DECAP_ROWS):
        name = "buffer_decap" if index == 0 else "buffer_decap_stacked"
        place(block, devices[name], decap_x, index * decap_pitch)
        decap_rows.append(GateRow(devices[name], (decap_x, index * decap_pitch), decap_width))
    spans = {"vss": [], "decoupling": []}
    for row in decap_rows:
        nets = ["decoupling"] * len(row.strips)
        # a bar at each end of the strips
        for band in BANDS[decap_width]:
            bar = strip_bar(block, row, nets, "decoupling", band, row.diff[1], local_dec[0])
            via(block, "via2", local_dec[0], bar[1], local_dec[1], bar[3])
            spans["decoupling"] += [bar[1], bar[3]]
        for low_strap, high_strap in decap_straps(block, row, local_vss[0]):
            via(block, "via2", local_vss[0], low_strap, local_vss[1], high_strap)
            spans["vss"] += [low_strap, high_strap]

    # n-well ring on the decoupling node with the diffusions, so that vss
    # touches no tap and the substrate under the buffer stays vssb's
    ring = lowest_ring(decap_rows[0])
    rect(block, "met1", local_dec[0], ring[1] - 0.75, ring[0] + 0.3, ring[3])
    stack(block, "met1", "met2", local_dec[0], ring[1] - 0.75, local_dec[1], ring[1] - 0.2)
    via(block, "via2", local_dec[0], ring[1] - 0.75, local_dec[1], ring[1] - 0.2)
    spans["decoupling"] += [ring[1] - 0.75]

    # MIM array over the rows, centred on them
    mim = devices["buffer_decap_mim"]
    mim_capm = shapes(mim, "capm")
    mim_x = local_dec[1] + CAPM_CLEAR + 0.5 - min(b[0] for b in mim_capm)
    rows_middle = (decap_rows[0].bounds[1] + decap_rows[-1].bounds[3]) / 2
    mim_y = rows_middle - (min(b[1] for b in mim_capm) + max(b[3] for b in mim_capm)) / 2
    place(block, mim, mim_x, mim_y)
    mim_met4 = shapes(mim, "met4", (mim_x, mim_y))
    mim_contacts = sorted((b for b in mim_met4 if b[2] - b[0] < 0.6 and b[3] - b[1] > 20), key=lambda b: b[0])
    mim_stubs = [b for b in mim_met4 if b[2] - b[0] < 0.6 and b[3] - b[1] < 2.5]
    mim_top = max(b[3] for b in mim_met4)
    mim_bottom = min(b[1] for b in mim_met4)
    up = [b for b in mim_stubs if b[3] >= mim_top - 0.01]
    for stub in up:
        rect(block, "met4", stub[0], stub[1], stub[2], mim_top + 1.3)
    top_bar = rect(block, "met4", local_dec[0], mim_top + 0.5, max(b[2] for b in up), mim_top + 1.3)
    via(block, "via3", local_dec[0], top_bar[1], local_dec[1], top_bar[3])
    spans["decoupling"] += [top_bar[1], top_bar[3]]
    for contact in mim_contacts:
        rect(block, "met4", contact[0], mim_bottom - 1.3, contact[2], contact[1])
    vss_bar = rect(block, "met4", local_vss[0], mim_bottom - 1.3, mim_contacts[-1][2], mim_bottom - 0.5)
    via(block, "via3", local_vss[0], vss_bar[1], local_vss[1], vss_bar[3])
    spans["vss"] += [vss_bar[1], vss_bar[3]]

    # damping resistor above the rows, vdd on its upper contact
    damp = devices["buffer_damp"]
    damp_pads = sorted(shapes(damp, "met1"), key=lambda b: b[1])
    damp_x = decap_rows[0].bounds[0]
    damp_y = max(decap_rows[-1].bounds[3], top_bar[3]) + 1.0
    place(block, damp, damp_x, damp_y)
    lower = (damp_pads[0][0] + damp_x, damp_pads[0][1] + damp_y, damp_pads[0][2] + damp_x, damp_pads[0][3] + damp_y)
    upper = (damp_pads[1][0] + damp_x, damp_pads[1][1] + damp_y, damp_pads[1][2] + damp_x, damp_pads[1][3] + damp_y)
    stack(block, "met1", "met3", lower[0], lower[1], lower[0] + 2.0, lower[1] + 2.0)
    rect(block, "met3", local_dec[0], lower[1], lower[0] + 2.0, lower[1] + 2.0)
    spans["decoupling"] += [lower[1], lower[3]]
    label(block, "vdd", "met1", centre(upper), (upper[1] + upper[3]) / 2)
    for net, (x0, x1) in (("vss", local_vss), ("decoupling", local_dec)):
        rect(block, "met3", x0, min(spans[net]), x1, max(spans[net]))
    label(block, "vss", "met3", sum(local_vss) / 2, min(spans["vss"]) + 0.5)

    wiring.draw(block, link[1], ["vssb", "vbn", "in", "en_b", "vddb"])
    return block, cells
