import math
import statistics
import sys
from pathlib import Path

import gdstk

from drawing import (ACTIV, BUILD, METAL, NWELL, PITCH, TRACK, VIA, as_microns, box, boxes, draw_mos, instances,
                     label, micron, pcell, rect, square, stack, stub, via)

# columns from the left edge, each an nmos and a pmos: an instance with its left diffusion, gate and right
# diffusion, or a tie
COLUMNS = [
    # lines that leave at the left
    ("tap", "tap"),
    (("XNp1d", "p1d", "p1db", "VSS"), ("XPp1d", "p1d", "p1db", "VDD")),
    (("XNp1db", "VSS", "p1", "p1db"), ("XPp1db", "VDD", "p1", "p1db")),
    ("tap", "tap"),
    (("XNp2d", "p2d", "p2db", "VSS"), ("XPp2d", "p2d", "p2db", "VDD")),
    (("XNp2db", "VSS", "p2", "p2db"), ("XPp2db", "VDD", "p2", "p2db")),
    ("tap", "tap"),
    (("XNp1rreset", "VSS", "rsb", "p1r_1"), ("XPp1rreset", "VDD", "rsb", "p1r")),
    (("XNp1rphase", "p1r_1", "p1_n", "p1r"), ("XPp1rphase", "p1r", "p1_n", "VDD")),
    (("XNp2rphase", "p2r", "p2_n", "VSS"), ("XPp2rphase", "VDD", "p2_n", "p2r_1")),
    (("XNp2rreset", "VSS", "rs", "p2r"), ("XPp2rreset", "p2r_1", "rs", "p2r")),
    ("tap", "tap"),

    # phase 1 drivers, reset capture and phase 1 gate
    (("XNp1bpre", "p1b_n", "p1_n", "VSS"), ("XPp1bpre", "p1b_n", "p1_n", "VDD")),
    (("XNp1b", "VSS", "p1b_n", "p1b"), ("XPp1b", "VDD", "p1b_n", "p1b")),
    (("XNp1", "p1", "p1_n", "VSS"), ("XPp1", "p1", "p1_n", "VDD")),
    (("XNp1pre", "VSS", "phase1", "p1_n"), ("XPp1pre", "VDD", "phase1", "p1_n")),
    ("tap", "tap"),
    (("XNresetainv", "VSS", "rs_in", "rsb"), ("XPresetainv", "VDD", "rs_in", "rsb")),
    (("XNresetafeed", "rs", "rsb", "VSS"), ("XPresetafeed", "rs", "rsb", "VDD")),
    (("XNresetakeep", "rs", "p1_n", "rs_in"), ("XPresetakeep", "rs", "phase1", "rs_in")),
    (("XNresetapass", "rs_in", "phase1", "RST"), ("XPresetapass", "rs_in", "p1_n", "RST")),
    (("XNphase1b", "phase1", "p2d", "VSS"), ("XPphase1b", "phase1", "p2d", "phase1_1")),
    (("XNphase1a", "VSS", "clock_b", "phase1"), ("XPphase1a", "phase1_1", "clock_b", "VDD")),
    (("XNclockin", "VSS", "CLK", "clock_b"), ("XPclockin", "VDD", "CLK", "clock_b")),
    ("tap", "tap"),

    # reset release, phase 2 drivers, phase 2 gate and gap delay
    # the gap receiver sits beside the gate that it feeds, since the load on its output slows its crossing
    (("XNresetbfeed", "reset_b", "reset_b_b", "VSS"), ("XPresetbfeed", "reset_b", "reset_b_b", "VDD")),
    (("XNresetbinv", "reset_b_b", "reset_b_in", "VSS"), ("XPresetbinv", "reset_b_b", "reset_b_in", "VDD")),
    (("XNresetbkeep", "reset_b", "p2_n", "reset_b_in"), ("XPresetbkeep", "reset_b", "phase2", "reset_b_in")),
    (("XNresetbpass", "reset_b_in", "phase2", "rs"), ("XPresetbpass", "reset_b_in", "p2_n", "rs")),
    ("tap", "tap"),
    (("XNp2bpre", "p2b_n", "p2_n", "VSS"), ("XPp2bpre", "p2b_n", "p2_n", "VDD")),
    (("XNp2b", "VSS", "p2b_n", "p2b"), ("XPp2b", "VDD", "p2b_n", "p2b")),
    (("XNp2", "p2", "p2_n", "VSS"), ("XPp2", "p2", "p2_n", "VDD")),
    (("XNp2pre", "VSS", "phase2", "p2_n"), ("XPp2pre", "VDD", "phase2", "p2_n")),
    (("XNphase2a", "phase2", "CLK", "VSS"), ("XPphase2a", "VDD", "CLK", "phase2_1")),
    (("XNphase2b", "VSS", "gap_b", "phase2"), ("XPphase2b", "phase2_1", "gap_b", "phase2")),
    (("XNgaprx", "gap_b", "gap_rc", "VSS"), ("XPgaprx", "gap_b", "gap_rc", "VDD")),
    (("XNgapclear", "VSS", "p1d", "gap_rc"), ("XPgapcharge", "VDD", "p1d", "gap_top")),
    ("tap", "tap"),

    # hold delay, strobe and its drivers
    (("XNholdclear", "hold_rc", "p1d", "VSS"), ("XPholdcharge", "hold_top", "p1d", "VDD")),
    (("XNholdrx", "VSS", "hold_rc", "hold_b"), ("XPholdrx", "VDD", "hold_rc", "hold_b")),
    (("XNstrobeb", "strobe_2", "hold_b", "strobe_1"), ("XPstrobeb", "VDD", "hold_b", "strobe_n")),
    (("XNstrobea", "strobe_1", "p1d_off", "strobe_n"), ("XPstrobea", "strobe_n", "p1d_off", "VDD")),
    (("XNp1doff", "p1d_off", "p1d", "VSS"), ("XPp1doff", "p1d_off", "p1d", "VDD")),
    (("XNstrobec", "strobe_3", "rsb", "strobe_2"), ("XPstrobec", "strobe_n", "rsb", "VDD")),
    (("XNstrobed", "VSS", "reset_b_b", "strobe_3"), ("XPstrobed", "VDD", "reset_b_b", "strobe_n")),
    ("tap", "tap"),
    (("XNpcbpre", "VSS", "strobe_n", "pcb_n"), ("XPpcbpre", "VDD", "strobe_n", "pcb_n")),
    (("XNpcb", "pcb", "pcb_n", "VSS"), ("XPpcb", "pcb", "pcb_n", "VDD")),
    (("XNpc", "VSS", "strobe_n", "pc"), ("XPpc", "VDD", "strobe_n", "pc")),
    ("tap", "tap"),
]

# where each port leaves the cell, and on which channel's track: sampler1 and the dac lie to the left,
# the otas, sampler2 and the integrator resets above, and the quantizer to the right
EXITS = {
    "p1d": ("left", "pdrain"), "p1db": ("left", "pdrain"), "p1r": ("left", "pdrain"),
    "p2d": ("left", "ndrain"), "p2db": ("left", "ndrain"), "p2r": ("left", "ndrain"),
    "p1": ("top", None), "p1b": ("top", None), "p2": ("top", None), "p2b": ("top", None),
    "rs": ("top", None), "rsb": ("top", None),
    "pc": ("right", "pdrain"), "pcb": ("right", "pdrain"),
    "CLK": ("left", "ngate"), "RST": ("left", "ndrain"),
    "VDD": ("left", "pdrain"), "VSS": ("left", "ndrain"),
}
PAIRS = [("p1d", "p1db"), ("p2d", "p2db"), ("p1", "p1b"), ("p2", "p2b"), ("pc", "pcb")]
CHANNELS = ["rc", "ngate", "ndrain", "pgate", "pdrain"]
DRAINS = ("ndrain", "pdrain")

# wire widths
# supply rails: the line drivers draw about 0.5 mA together at a phase edge, and 1.2 um of metal3 holds the
# drop along the 90 um row to about 4 mV
RAIL = 1.2
# the delay capacitors' return carries only the microamps that charge them
RETURN = TRACK
# phase lines: the 10 ohm of a line from its driver to the edge is under 1% of the driver's on-resistance,
# so the lines keep the track width, which holds their coupling to the neighbours low
LINE = TRACK

COLUMN_GAP = 0.9
START = 1.2
SPACE = 0.3
TM1 = 1.64
CAP_TOP = 12.1
TOP_VIA = CAP_TOP + 1.6
GRID = 0.005


class Channel:
    def __init__(self, name):
        self.name = name
        self.pins = []
        self.reach = {}
        self.spans = {}
        self.tracks = {}

    def width(self, net):
        if net in ("VDD", "VSS") and self.name in DRAINS:
            return RAIL
        return RETURN if net == "VSS" else LINE

    def extents(self):
        xs = {}
        for net, x, _ in self.pins:
            xs.setdefault(net, []).append(x)
        for net, more in self.reach.items():
            xs.setdefault(net, []).extend(more)
        found = {}
        for net, values in xs.items():
            low, high = min(values) - TRACK / 2, max(values) + TRACK / 2
            if high - low < 2 * TRACK:
                middle = (low + high) / 2
                low, high = middle - TRACK, middle + TRACK
            found[net] = (math.floor(low / GRID + 0.01) * GRID, math.ceil(high / GRID - 0.01) * GRID)
        return found

    # track assignment: the rail first, each matched pair on neighbouring tracks over a common length, then
    # the rest packed from the left
    def pack(self):
        extents = self.extents()
        tracks = []

        def free(index, low, high):
            return index >= len(tracks) or all(high + SPACE <= a or low >= b + SPACE for a, b in tracks[index][1])

        def put(index, net, low, high):
            while index >= len(tracks):
                tracks.append([LINE, []])
            tracks[index][0] = max(tracks[index][0], self.width(net))
            tracks[index][1].append((low, high))
            slots[net] = index

        slots = {}
        for net in ("VSS", "VDD"):
            if net in extents and self.width(net) == RAIL:
                put(len(tracks), net, *extents[net])
        for a, b in PAIRS:
            if a in extents and b in extents and self.name in DRAINS:
                low, high = min(extents[a][0], extents[b][0]), max(extents[a][1], extents[b][1])
                extents[a] = extents[b] = (low, high)
                index = next(i for i in range(len(tracks) + 1) if free(i, low, high) and free(i + 1, low, high))
                put(index, a, low, high)
                put(index + 1, b, low, high)
        for net, (low, high) in sorted(extents.items(), key=lambda item: (item[1][0], item[0])):
            if net not in slots:
                index = next(i for i in range(len(tracks) + 1)
                             if free(i, low, high) and not (i < len(tracks) and tracks[i][0] == RAIL))
                put(index, net, low, high)
        self.slots = slots
        self.spans = extents
        self.widths = [width for width, _ in tracks]

    def place(self, y):
        centres = []
        edge = y + SPACE
        for width in self.widths:
            centres.append(edge + width / 2)
            edge += width + SPACE
        self.tracks = {net: centres[index] for net, index in self.slots.items()}
        return edge

    def draw(self, cell):
        for net, x, y_from in self.pins:
            stub(cell, x, y_from, self.tracks[net])
        for net, y in self.tracks.items():
            low, high = self.spans[net]
            half = self.widths[self.slots[net]] / 2
            rect(cell, METAL[3], low, y - half, high, y + half)


def build(path):
    library = gdstk.Library("clockgen", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("clockgen")
    library.add(top)
    schematic = instances("clockgen")
    made = {}

    def device(name):
        _, model, parameters = schematic[name]
        kind = "nmos" if model == "sg13_lv_nmos" else "pmos"
        key = (kind, parameters["w"], parameters["l"])
        if key not in made:
            made[key] = pcell(kind, w=as_microns(micron(parameters["w"])), l=as_microns(micron(parameters["l"])), ng="1")
            library.add(made[key])
        return made[key]

    ptap = pcell("ptap1", w="0.78u", l="0.78u")
    ntap = pcell("ntap1", w="1u", l="0.78u")
    library.add(ptap, ntap)

    def size(entry, tap):
        if entry == "tap":
            x0, y0, x1, y1 = box(tap, ACTIV)
        else:
            x0, y0, x1, y1 = box(device(entry[0]), ACTIV)
        return x1 - x0, y1 - y0

    tallest = {kind: max(size(column[index], tap)[1] for column in COLUMNS)
               for kind, index, tap in (("nmos", 0, ptap), ("pmos", 1, ntap))}

    # delay elements
    resistors = {name: pcell("rhigh", w=schematic[name][2]["w"], l=schematic[name][2]["l"], b=schematic[name][2]["b"])
                 for name in ("XRgap", "XRhold")}
    capacitors = {name: pcell("cmim", w=schematic[name][2]["w"], l=schematic[name][2]["l"])
                  for name in ("XCgap", "XChold")}
    library.add(*resistors.values(), *capacitors.values())

    def lay(cell, y_n, y_p):
        channels = {name: Channel(name) for name in CHANNELS}

        # rows
        x = START
        for n_entry, p_entry in COLUMNS:
            width = max(size(n_entry, ptap)[0], size(p_entry, ntap)[0])
            for entry, y, tap, supply, gates, drains in ((n_entry, y_n, ptap, "VSS", "ngate", "ndrain"),
                                                         (p_entry, y_p, ntap, "VDD", "pgate", "pdrain")):
                offset = (width - size(entry, tap)[0]) / 2
                if entry == "tap":
                    tx0, ty0, _, _ = box(tap, ACTIV)
                    cell.add(gdstk.Reference(tap, (x + offset - tx0, y - ty0)))
                    mx0, my0, mx1, my1 = box(tap, METAL[1])
                    cx, cy = x + offset - tx0 + (mx0 + mx1) / 2, y - ty0 + (my0 + my1) / 2
                    via(cell, 1, cx, cy)
                    channels[drains].pins.append((supply, cx, cy))
                else:
                    name, left, gate, right = entry
                    draw_mos(cell, device(name), x + offset, y, left, gate, right, channels[gates], channels[drains])
            x += width + COLUMN_GAP
        row_end = x - COLUMN_GAP
        rect(cell, NWELL, START - 0.6, y_p - 0.6, row_end + 0.6, y_p + tallest["pmos"] + 0.6)

        # resistors lie along the bottom edge, turned to run in x, with the capacitors at their ends
        def resistor(name, x0, y0):
            reference = gdstk.Reference(resistors[name], (0, 0), rotation=-math.pi / 2)
            (bx0, by0), (_, by1) = reference.bounding_box()
            reference.origin = (x0 - bx0, y0 - by0)
            cell.add(reference)
            ends = []
            for mx0, my0, mx1, my1 in boxes(resistors[name], METAL[1]):
                cx, cy = (mx0 + mx1) / 2, (my0 + my1) / 2
                ends.append((x0 - bx0 + cy, y0 - by0 - cx))
            return sorted(ends), y0 + by1 - by0

        bottom = 0.0
        for name, x0 in (("XRgap", START), ("XRhold", START + 2.0)):
            ends, bottom = resistor(name, x0, bottom)
            for net, (ex, ey) in zip(schematic[name][0], ends):
                via(cell, 1, ex, ey)
                channels["rc"].pins.append((net, ex, ey))
            bottom += 1.1
        gap_end = max(x for _, x, _ in channels["rc"].pins)

        # each top plate leaves at the corner nearest its switch and receiver
        for name, x0, toward in (("XChold", gap_end - 9.1, 1), ("XCgap", gap_end + 2.4, -1)):
            net = schematic[name][0][0]
            side = micron(schematic[name][2]["w"])
            cell.add(gdstk.Reference(capacitors[name], (x0, CAP_TOP - side)))
            cx = x0 + side / 2 + toward * (side / 2 - 1.5)

            # top plate over a TopMetal1 strap to a via stack clear of the bottom plate
            rect(cell, METAL[6], cx - TM1 / 2, CAP_TOP - 1.0, cx + TM1 / 2, TOP_VIA + 0.63)
            square(cell, VIA[5], cx, TOP_VIA, 0.42)
            square(cell, METAL[5], cx, TOP_VIA, 0.8)
            stack(cell, cx, TOP_VIA, 2, 5)
            channels["rc"].pins.append((net, cx, TOP_VIA))

            # bottom plate to the return at its upper edge, at the other corner
            bx = x0 + side / 2 - toward * (side / 2 - 1.0)
            stack(cell, bx, CAP_TOP + 0.3, 2, 5)
            channels["rc"].pins.append(("VSS", bx, CAP_TOP + 0.3))
        return channels, row_end

    # spines: a metal4 wire for each net in more than one channel, over its own pins where there is room
    draft, row_end = lay(gdstk.Cell("draft"), 0.0, 0.0)
    order = {name: index for index, name in enumerate(CHANNELS)}
    found = {}
    for name, channel in draft.items():
        for net, x, _ in channel.pins:
            found.setdefault(net, {}).setdefault(order[name], []).append(x)
    wanted = {}
    for net, where in found.items():
        low = min(where)
        high = len(CHANNELS) if EXITS.get(net, ("",))[0] == "top" else max(where)
        if low == high:
            continue
        drains = [x for index, xs in where.items() if CHANNELS[index] in DRAINS for x in xs]
        everything = sorted(x for xs in where.values() for x in xs)
        centre = statistics.mean(drains) if net in EXITS and drains else everything[len(everything) // 2]
        wanted[net] = (round(centre, 2), low, high)

    spines = {}
    taken = []

    def free(x, low, high):
        return all(abs(x - other) >= PITCH or high < other_low or low > other_high
                   for other, other_low, other_high in taken)

    def claim(net, x):
        spines[net] = x
        taken.append((x, wanted[net][1], wanted[net][2]))

    # the delay capacitors' return meets the rail at the port, so no driver current flows in it
    claim("VSS", START - 0.6)
    for a, b in PAIRS:
        (xa, low_a, high_a), (xb, low_b, high_b) = wanted[a], wanted[b]
        if xa > xb:
            a, b, xa, xb = b, a, xb, xa
        step = 0
        while not (free(xa - step * TRACK, low_a, high_a) and free(xb + step * TRACK, low_b, high_b)):
            step += 1
        claim(a, xa - step * TRACK)
        claim(b, xb + step * TRACK)
    for net, (x, low, high) in sorted(wanted.items(), key=lambda item: item[1][0]):
        if net in spines:
            continue
        step = 0
        while not free(x + (step + 1) // 2 * TRACK * (1 if step % 2 else -1), low, high):
            step += 1
        claim(net, x + (step + 1) // 2 * TRACK * (1 if step % 2 else -1))

    # tracks reach their spines and the edges where the ports leave
    right_edge = row_end + START

    def route(channels):
        for name, channel in channels.items():
            for net in {net for net, _, _ in channel.pins}:
                if net in spines:
                    channel.reach.setdefault(net, []).append(spines[net])
                side, where = EXITS.get(net, ("", None))
                if where == name:
                    channel.reach.setdefault(net, []).append(TRACK / 2 if side == "left" else right_edge - TRACK / 2)
            channel.pack()

    route(draft)

    # heights, bottom up
    y = TOP_VIA + 0.5
    bases = {}
    bases["rc"] = y
    y = draft["rc"].place(y)
    bases["ngate"] = y
    y = draft["ngate"].place(y) + 1.0
    y_n = y
    bases["ndrain"] = y_n + tallest["nmos"] + 1.0
    y = draft["ndrain"].place(bases["ndrain"]) + 0.6
    bases["pgate"] = y
    y = draft["pgate"].place(y) + 1.0
    y_p = y
    bases["pdrain"] = y_p + tallest["pmos"] + 1.0
    top_edge = draft["pdrain"].place(bases["pdrain"]) + 0.6

    channels, _ = lay(top, y_n, y_p)
    route(channels)
    for name, channel in channels.items():
        channel.place(bases[name])
        channel.draw(top)

    # spines and the ports
    for net, x in spines.items():
        ys = [channel.tracks[net] for channel in channels.values() if net in channel.tracks]
        high = top_edge if EXITS.get(net, ("",))[0] == "top" else max(ys) + TRACK / 2
        for y in ys:
            via(top, 3, x, y)
        rect(top, METAL[4], x - LINE / 2, min(ys) - TRACK / 2, x + LINE / 2, high)
    for net, (side, where) in EXITS.items():
        if side == "top":
            label(top, 4, spines[net], top_edge - TRACK, net)
        else:
            y = channels[where].tracks[net]
            label(top, 3, TRACK if side == "left" else right_edge - TRACK, y, net)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD / "clockgen.gds")
