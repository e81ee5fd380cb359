import sys
from pathlib import Path

import gdstk

from drawing import (ACTIV, BUILD, METAL, NWELL, PITCH, TRACK, VIA, as_microns, box, draw_mos, instances, label,
                     micron, pcell, rect, square, stack, stub, via)


# schematic sizes
def schematic_sizes():
    sizes = {}
    for name in ("summer", "strongarm", "srlatch"):
        for instance, (_, model, parameters) in instances(name).items():
            if model.startswith("sg13_lv") or model == "cap_cmim":
                sizes[instance] = parameters
    return sizes


# a channel holds one metal3 track for each net, fed by metal2 stubs from the pins
class Channel:
    def __init__(self, name):
        self.name = name
        self.pins = []
        self.tracks = {}
        self.names = []

    def nets(self):
        return sorted({net for net, _, _ in self.pins}, key=net_order)

    def place(self, y):
        # the summing nodes keep two empty tracks from their neighbours, against coupled kickback
        # and two phases or two inputs never run side by side
        slot = 0
        previous = None
        for net in self.names:
            slot += 2 if net == "sn" and slot else 0
            slot += 1 if net in APART and previous in APART else 0
            self.tracks[net] = y + 0.45 + slot * PITCH
            slot += 3 if net == "sp" else 1
            previous = net
        return y + 0.3 + PITCH * slot

    def draw(self, cell, spines):
        for net, x, y_from in self.pins:
            y_to = self.tracks[net]
            stub(cell, x, y_from, y_to)
        for net, y in self.tracks.items():
            xs = [x for n, x, _ in self.pins if n == net]
            if net in spines:
                xs.append(spines[net])
            middle, half = (min(xs) + max(xs)) / 2, max((max(xs) - min(xs)) / 2 + 0.15, 0.3)
            rect(cell, METAL[3], middle - half, y - TRACK / 2, middle + half, y + TRACK / 2)


class Spine:
    def __init__(self, net, x):
        self.net = net
        self.x = x
        self.ys = []


# slice nets
# ports that stay local and meet the level above over the slice, because their loads are timed
LOCAL_PORTS = ["pc", "pcb", "T"]
SLICE_PORTS = ["UP", "UN", "X1P", "X1N", "X2P", "X2N", "VREFP", "VREFN", "GA", "GAB", "GB", "GBB", "VCM", "VCMI",
               "p1d", "p1db", "p2", "p2b", "pc", "pcb", "T", "VDD", "VSS"]
INNER = ["plate_up", "plate_x1p", "plate_x2p", "plate_ap", "plate_bp",
         "plate_un", "plate_x1n", "plate_x2n", "plate_an", "plate_bn",
         "outp", "outn", "drainp", "drainn", "start", "tail", "q", "qb", "stackq", "stackqb", "gateq", "gateqb"]
# wire order across the side and in every channel: quiet nets between the phases, which swing in opposite senses
ORDER = ["sp", "UP", "UN", "X1P", "X1N", "X2P", "X2N", "VREFP",
         "plate_up", "plate_x1p", "plate_x2p", "plate_ap", "plate_bp", "VCM",
         "plate_un", "plate_x1n", "plate_x2n", "plate_an", "plate_bn", "VREFN",
         "p1d", "VDD", "p1db", "VCMI", "p2", "VSS", "p2b", "GA", "GAB", "GB", "GBB",
         "pc", "T", "pcb", "outp", "outn", "drainp", "drainn", "start", "tail", "q", "qb",
         "stackq", "stackqb", "gateq", "gateqb", "sn"]
SIDE_PITCH = 0.9
PHASES = {"p1d", "p1db", "p2", "p2b", "GA", "GAB", "GB", "GBB", "pc", "pcb"}
APART = PHASES | {"UP", "UN", "X1P", "X1N", "X2P", "X2N"}


def net_order(net):
    return ORDER.index(net)


# device rows, each entry an instance with its left diffusion, gate and right diffusion, or a tie
# the input pair is drawn as two halves of each device (a and b), in the order a b b a
LATCH_N = [
    "tap",
    ("xsum.XN_TOP_P", "VCMI", "p2", "sp"),
    "tap",
    ("xcmp.XNSTART", "start", "pc", "VSS"),
    ("xsr.XNOUT", "T", "qb", "VSS"),
    "tap",
    ("xsr.XNQB2", "VSS", "q", "qb"),
    ("xsr.XNQB1", "qb", "outp", "gateqb"),
    ("xsr.XNQB3", "gateqb", "pc", "VSS"),
    "tap",
    ("xcmp.XCLEARDP", "drainp", "pcb", "VSS"),
    ("xcmp.XCLEARP", "VSS", "pcb", "outp"),
    ("xcmp.XLOWERN", "outn", "outp", "VSS"),
    "axis",
    ("xcmp.XLOWERP", "VSS", "outn", "outp"),
    ("xcmp.XCLEARN", "outn", "pcb", "VSS"),
    ("xcmp.XCLEARDN", "VSS", "pcb", "drainn"),
    "tap",
    ("xsr.XNQ3", "VSS", "pc", "gateq"),
    ("xsr.XNQ1", "gateq", "outn", "q"),
    ("xsr.XNQ2", "q", "qb", "VSS"),
    "tap",
    ("xsum.XN_TOP_N", "sn", "p2", "VCMI"),
    "tap",
]
LATCH_P = [
    "tap",
    ("xcmp.XTAIL", "VDD", "start", "tail"),
    ("xcmp.XPSTART", "start", "pc", "VDD"),
    ("xsr.XPOUT", "T", "qb", "VDD"),
    "tap",
    ("xsr.XPQB2", "qb", "q", "stackqb"),
    ("xsr.XPQB3", "stackqb", "pc", "VDD"),
    ("xsr.XPQB1", "VDD", "outp", "stackqb"),
    "tap",
    ("xcmp.XUPPERN", "outn", "outp", "drainp"),
    ("xcmp.XINP/a", "drainp", "sp", "tail"),
    ("xcmp.XINN/a", "tail", "sn", "drainn"),
    "axis",
    ("xcmp.XINN/b", "drainn", "sn", "tail"),
    ("xcmp.XINP/b", "tail", "sp", "drainp"),
    ("xcmp.XUPPERP", "drainn", "outn", "outp"),
    "tap",
    ("xsr.XPQ1", "stackq", "outn", "VDD"),
    ("xsr.XPQ3", "VDD", "pc", "stackq"),
    ("xsr.XPQ2", "stackq", "qb", "q"),
    "tap",
]
SUMMER_N = [
    "tap",
    ("xsum.XN_TRACK_UP", "UP", "p1d", "plate_up"),
    ("xsum.XN_RESET_UP", "plate_up", "p2", "VCM"),
    ("xsum.XN_TRACK_X1P", "X1P", "p2b", "plate_x1p"),
    ("xsum.XN_RESET_X1P", "plate_x1p", "p2", "VCM"),
    "tap",
    ("xsum.XN_TRACK_X2P", "X2P", "p2b", "plate_x2p"),
    ("xsum.XN_RESET_X2P", "plate_x2p", "p2", "VCM"),
    ("xsum.XN_AP", "VREFN", "GA", "plate_ap"),
    ("xsum.XN_BP", "plate_bp", "GB", "VREFN"),
    "tap",
    ("xsum.XN_BN", "VREFN", "GBB", "plate_bn"),
    ("xsum.XN_AN", "plate_an", "GAB", "VREFN"),
    ("xsum.XN_RESET_X2N", "VCM", "p2", "plate_x2n"),
    ("xsum.XN_TRACK_X2N", "plate_x2n", "p2b", "X2N"),
    "tap",
    ("xsum.XN_RESET_X1N", "VCM", "p2", "plate_x1n"),
    ("xsum.XN_TRACK_X1N", "plate_x1n", "p2b", "X1N"),
    ("xsum.XN_RESET_UN", "VCM", "p2", "plate_un"),
    ("xsum.XN_TRACK_UN", "plate_un", "p1d", "UN"),
    "tap",
]
SUMMER_P = [
    "tap",
    ("xsum.XP_TRACK_UP", "UP", "p1db", "plate_up"),
    ("xsum.XP_RESET_UP", "plate_up", "p2b", "VCM"),
    ("xsum.XP_TRACK_X1P", "X1P", "p2", "plate_x1p"),
    "tap",
    ("xsum.XP_RESET_X1P", "plate_x1p", "p2b", "VCM"),
    ("xsum.XP_TRACK_X2P", "X2P", "p2", "plate_x2p"),
    ("xsum.XP_RESET_X2P", "plate_x2p", "p2b", "VCM"),
    "tap",
    ("xsum.XP_AP", "VREFP", "GA", "plate_ap"),
    ("xsum.XP_BP", "plate_bp", "GB", "VREFP"),
    ("xsum.XP_BN", "VREFP", "GBB", "plate_bn"),
    ("xsum.XP_AN", "plate_an", "GAB", "VREFP"),
    "tap",
    ("xsum.XP_RESET_X2N", "VCM", "p2b", "plate_x2n"),
    ("xsum.XP_TRACK_X2N", "plate_x2n", "p2", "X2N"),
    ("xsum.XP_RESET_X1N", "VCM", "p2b", "plate_x1n"),
    "tap",
    ("xsum.XP_TRACK_X1N", "plate_x1n", "p2", "X1N"),
    ("xsum.XP_RESET_UN", "VCM", "p2b", "plate_un"),
    ("xsum.XP_TRACK_UN", "plate_un", "p1db", "UN"),
    "tap",
]
PAIRS = [("outp", "outn"), ("drainp", "drainn"), ("qb", "q")]
ROWS = [("nmos", SUMMER_N), ("pmos", SUMMER_P), ("nmos", LATCH_N), ("pmos", LATCH_P)]

# summing capacitors, bottom row first, with each entry an instance, its plate net and its summing node
# every unit of the core has its partner point-symmetric about the centre, and a ring of dummies surrounds it
CORE = [
    [("XC_X1N1", "plate_x1n", "sn"), ("XC_X2N", "plate_x2n", "sn"), ("XC_UN", "plate_un", "sn"), ("XC_X1P2", "plate_x1p", "sp")],
    [("dummy", "VSS", None), ("XC_AN1", "plate_an", "sn"), ("XC_AP1", "plate_ap", "sp"), ("XC_BN", "plate_bn", "sn")],
    [("XC_BP", "plate_bp", "sp"), ("XC_AP2", "plate_ap", "sp"), ("XC_AN2", "plate_an", "sn"), ("dummy", "VSS", None)],
    [("XC_X1P1", "plate_x1p", "sp"), ("XC_UP", "plate_up", "sp"), ("XC_X2P", "plate_x2p", "sp"), ("XC_X1N2", "plate_x1n", "sn")],
]
UNIT = 5.11
CELL_X = UNIT + 1.8
CELL_Y = 11.7
TM1 = 1.64


def build_slice(library):
    sizes = schematic_sizes()
    cell = gdstk.Cell("slice")
    library.add(cell)
    devices = {}

    def device(kind, w, l):
        key = (kind, w, l)
        if key not in devices:
            devices[key] = pcell(kind, w=as_microns(w), l=as_microns(l), ng="1")
            library.add(devices[key])
        return devices[key]

    ptap = pcell("ptap1", w="0.78u", l="0.78u")
    ntap = pcell("ntap1", w="1u", l="0.78u")
    library.add(ptap, ntap)

    def lay(cell, local, align):
        # channels: gate channel under each row, source and drain channel over it, and the plate channel
        channels = []
        rows = []
        for kind, entries in ROWS:
            gates, drains = Channel(f"gate{len(rows)}"), Channel(f"drain{len(rows)}")
            channels += [gates, drains]
            rows.append((kind, entries, gates, drains))
        plates = Channel("plates")
        channels.append(plates)

        # pins of each channel, first by net alone
        for kind, entries, gates, drains in rows:
            for entry in entries:
                if entry == "axis":
                    continue
                if entry == "tap":
                    drains.pins.append(("VSS" if kind == "nmos" else "VDD", 0.0, 0.0))
                    continue
                name, left, gate, right = entry
                drains.pins += [(left, 0, 0), (right, 0, 0)]
                gates.pins.append((gate, 0, 0))
        for row in CORE:
            for name, plate, _ in row:
                if plate:
                    plates.pins.append((plate, 0, 0))

        # spines: ports and nets that span channels; the summing nodes have bars of their own
        seen = {}
        for channel in channels:
            for net in channel.nets():
                seen.setdefault(net, set()).add(channel.name)
        plates.pins.append(("VSS", 0, 0))
        # plate nets pass the comparator rows, so they keep to the side with the ports
        left_nets = [n for n in ORDER if (n in SLICE_PORTS and n not in LOCAL_PORTS) or n.startswith("plate_")]
        local_nets = [n for n in ORDER if n not in left_nets and n not in ("sp", "sn")
                      and (len(seen.get(n, ())) > 1 or n in LOCAL_PORTS)]
        spines = {}
        x = 0.6
        for index, net in enumerate(left_nets):
            x += SIDE_PITCH if index and net in APART and left_nets[index - 1] in APART else 0.0
            spines[net] = Spine(net, x)
            x += SIDE_PITCH
        bar_left = x + 1.5
        spines |= {net: Spine(net, local.get(net, bar_left)) for net in local_nets}
        x_start = bar_left + 4.6 - (CELL_X - UNIT) / 2
        for channel in channels:
            channel.names = channel.nets()
            channel.pins = []

        # rows bottom up, the comparator's two rows on one axis
        y = 0.6
        axes = {}
        for index, (kind, entries, gates, drains) in enumerate(rows):
            y = gates.place(y) + 1.0
            y_row = y
            x = x_start + align.get(index, 0.0)
            tallest = 0.0
            for entry in entries:
                if entry == "axis":
                    axes[index] = x - 0.45
                    continue
                if entry == "tap":
                    tap = ptap if kind == "nmos" else ntap
                    tx0, ty0, tx1, ty1 = box(tap, ACTIV)
                    cell.add(gdstk.Reference(tap, (x - tx0, y_row - ty0)))
                    mx0, my0, mx1, my1 = box(tap, METAL[1])
                    cx, cy = x - tx0 + (mx0 + mx1) / 2, y_row - ty0 + (my0 + my1) / 2
                    via(cell, 1, cx, cy)
                    drains.pins.append(("VSS" if kind == "nmos" else "VDD", cx, cy))
                    x += (tx1 - tx0) + 0.9
                    tallest = max(tallest, ty1 - ty0)
                    continue
                name, left, gate, right = entry
                base = name.split(".")[1].split("/")[0]
                w, l = micron(sizes[base]["w"]), micron(sizes[base]["l"])
                if "/" in name:
                    w = w / 2
                mos = device("nmos" if kind == "nmos" else "pmos", w, l)
                x = draw_mos(cell, mos, x, y_row, left, gate, right, gates, drains) + 0.9
                tallest = max(tallest, w)
            if kind == "pmos":
                rect(cell, NWELL, x_start + align.get(index, 0.0) - 0.6, y_row - 0.6, x - 0.3, y_row + tallest + 0.6)
            y = drains.place(y_row + tallest + 1.0) + 0.6

        # capacitor array
        y = plates.place(y)
        big = pcell("cmim", w=as_microns(UNIT), l=as_microns(UNIT))
        small_size = micron(sizes["XC_AP1"]["w"])
        small = pcell("cmim", w=as_microns(small_size), l=as_microns(small_size))
        for unit in (big, small):
            if unit not in library.cells:
                library.add(unit)
        x0 = x_start
        y0 = y + 1.0 + 0.6 + UNIT / 2
        offsets = [-0.9, -0.3, 0.3, 0.9]

        def centre(row, column):
            return x0 + (column + 0.5) * CELL_X, y0 + row * CELL_Y

        # one summing node track in each gap between rows, sn in the odd gaps and sp in the even ones
        gaps = {gap: (centre(gap - 1, 0)[1] + centre(gap, 0)[1]) / 2 for gap in range(1, 6)}
        reach = {gap: [] for gap in gaps}
        bar_right = centre(0, 5)[0] + UNIT / 2 + 4.6
        ends = {"sp": bar_left, "sn": bar_right}

        for row in range(6):
            for column in range(6):
                core = 1 <= row <= 4 and 1 <= column <= 4
                if core:
                    name, plate, node = CORE[row - 1][column - 1]
                    size = micron(sizes[name]["w"]) if name in sizes else small_size
                    unit = small if size == small_size else big
                    offset = offsets[row - 1]
                else:
                    name, plate, node, unit, size = "dummy", "VSS", None, big, UNIT
                    offset = 0.0 if column in (0, 5) else 1.5
                cx, cy = centre(row, column)
                cell.add(gdstk.Reference(unit, (cx - size / 2, cy - size / 2)))

                # bottom plate down to the plate channel
                px, py = cx + offset, cy - size / 2 - 0.3
                stack(cell, px, py, 2, 5)
                plates.pins.append((plate, px, py))

                if node:
                    # top plate to the summing node track over or under it
                    gap = row if (row % 2 == 0) == (node == "sp") else row + 1
                    toward = 1 if gap > row else -1
                    # the strap covers a small unit's whole pad, which alone is narrower than the metal's minimum width
                    rect(cell, METAL[6], cx - TM1 / 2, cy - toward * (size / 2 - 0.2), cx + TM1 / 2, gaps[gap])
                    reach[gap].append(cx)
                    continue

                # a dummy's top plate is shorted to its bottom plate on the outer side, away from the tracks
                if column == 0:
                    dx, dy = -1, 0
                elif column == 5:
                    dx, dy = 1, 0
                elif row == 0:
                    dx, dy = 0, -1
                elif row == 5:
                    dx, dy = 0, 1
                else:
                    dx, dy = (-1 if column <= 2 else 1), 0
                edge_x, edge_y = cx + dx * size / 2, cy + dy * size / 2
                vx, vy = edge_x + dx * 1.0, edge_y + dy * 1.0
                rect(cell, METAL[6], cx - TM1 / 2 if dx == 0 else cx - dx * (size / 2 - 0.2),
                     cy - TM1 / 2 if dy == 0 else cy - dy * (size / 2 - 0.2),
                     cx + TM1 / 2 if dx == 0 else vx + dx * 0.63, cy + TM1 / 2 if dy == 0 else vy + dy * 0.63)
                rect(cell, METAL[5], cx - 0.4 if dx == 0 else edge_x, cy - 0.4 if dy == 0 else edge_y,
                     cx + 0.4 if dx == 0 else vx + dx * 0.4, cy + 0.4 if dy == 0 else vy + dy * 0.4)
                square(cell, VIA[5], vx, vy, 0.42)

        # summing node tracks and their bars at the two sides
        low = {"sp": [], "sn": []}
        for gap, track in gaps.items():
            node = "sn" if gap % 2 else "sp"
            xs = reach[gap] + [ends[node]]
            rect(cell, METAL[6], min(xs) - TM1 / 2, track - TM1 / 2, max(xs) + TM1 / 2, track + TM1 / 2)
            low[node].append(track)
        for channel in channels:
            for node in ("sp", "sn"):
                if node in channel.tracks:
                    track = channel.tracks[node]
                    stack(cell, ends[node], track, 3, 5)
                    square(cell, VIA[5], ends[node], track, 0.42)
                    square(cell, METAL[5], ends[node], track, 0.8)
                    low[node].append(track)
        for node, ys in low.items():
            rect(cell, METAL[6], ends[node] - TM1 / 2, min(ys) - TM1 / 2, ends[node] + TM1 / 2, max(ys) + TM1 / 2)

        # channel wiring
        anchors = {net: spine.x for net, spine in spines.items()} | ends
        for channel in channels:
            channel.draw(cell, anchors)
            for net, track in channel.tracks.items():
                if net in spines:
                    via(cell, 3, spines[net].x, track)
                    spines[net].ys.append(track)
        for net, spine in spines.items():
            low = 0.0 if net in left_nets else min(spine.ys) - 0.3
            rect(cell, METAL[4], spine.x - TRACK / 2, low, spine.x + TRACK / 2, max(spine.ys) + 0.3)
        return spines, channels, axes

    # nets inside the slice get their vertical wire over their own pins, found from drafts
    _, _, axes = lay(gdstk.Cell("draft"), {}, {})
    align = {index: max(axes.values()) - x for index, x in axes.items()}
    spines, channels, axes = lay(gdstk.Cell("draft"), {}, align)
    axis = max(axes.values())
    local = {}
    taken = []
    wanted = {}
    for net, spine in spines.items():
        if (net in SLICE_PORTS and net not in LOCAL_PORTS) or net.startswith("plate_"):
            continue
        xs = sorted(x for c in channels for n, x, _ in c.pins if n == net)
        ys = [c.tracks[net] for c in channels if net in c.tracks]
        wanted[net] = (xs[len(xs) // 2], min(ys) - 0.6, max(ys) + 0.6)
    # the comparator's differential nets mirror each other about the axis
    for pair in PAIRS:
        low, high = min(wanted[n][1] for n in pair), max(wanted[n][2] for n in pair)
        distance = (axis - wanted[pair[0]][0] + wanted[pair[1]][0] - axis) / 2
        distance = max(distance, PITCH / 2)
        while not all(abs(axis + distance - other) >= PITCH or high < other_low or low > other_high
                      for other, other_low, other_high in taken):
            distance += PITCH
        for sign, net in zip((-1, 1), pair):
            local[net] = axis + sign * distance
            taken.append((local[net], low, high))
            del wanted[net]
    for net, (x, low, high) in sorted(wanted.items(), key=lambda item: item[1][0]):
        for step in range(200):
            candidate = x + (step + 1) // 2 * PITCH * (1 if step % 2 else -1)
            if all(abs(candidate - other) >= PITCH or high < other_low or low > other_high
                   for other, other_low, other_high in taken):
                break
        local[net] = candidate
        taken.append((candidate, low, high))
    spines, channels, _ = lay(cell, local, align)
    return cell, spines, channels


def build(path):
    library = gdstk.Library("quantizer", unit=1e-6, precision=1e-9)
    slice_cell, spines, channels = build_slice(library)
    top = gdstk.Cell("quantizer")
    library.add(top)
    width = max(x for x, _ in slice_cell.bounding_box()) + 3.0
    # threshold gates of each slice, as in the schematic
    gates = [("p2", "p2b", "p2", "p2b"), ("p2", "p2b", "p2b", "p2"), ("p2b", "p2", "p2", "p2b"), ("p2b", "p2", "p2b", "p2")]

    # shared buses under the slices, and the strobes on metal5 across them at the comparators
    shared = ["UP", "UN", "X1P", "X1N", "X2P", "X2N", "VREFP", "VCM", "VREFN",
              "p1d", "VDD", "p1db", "VCMI", "p2", "VSS", "p2b"]
    bus_y = {}
    y = -1.5
    for index, net in enumerate(shared):
        y -= SIDE_PITCH if index and net in APART and shared[index - 1] in APART else 0.0
        bus_y[net] = y
        y -= SIDE_PITCH
    strobe_y = {"pc": next(c.tracks["pc"] for c in channels if c.name == "gate3"),
                "pcb": next(c.tracks["pcb"] for c in channels if c.name == "gate2")}
    for index, tie in enumerate(gates):
        x = index * width
        top.add(gdstk.Reference(slice_cell, (x, 0)))
        ties = dict(zip(("GA", "GAB", "GB", "GBB"), tie))
        for net in SLICE_PORTS:
            spine_x = x + spines[net].x
            if net == "T":
                y = min(spines[net].ys)
                square(top, METAL[4], spine_x, y, 0.3)
                label(top, 4, spine_x, y, f"T{index}")
            elif net in strobe_y:
                via(top, 4, spine_x, strobe_y[net])
            else:
                target = bus_y[ties.get(net, net)]
                rect(top, METAL[4], spine_x - TRACK / 2, target - 0.15, spine_x + TRACK / 2, 0.0)
                via(top, 3, spine_x, target)
    left, right = -1.0, 3 * width + max(s.x for s in spines.values()) + 0.5
    for net, y in bus_y.items():
        rect(top, METAL[3], left, y - TRACK / 2, right, y + TRACK / 2)
        label(top, 3, left + 0.3, y, net)
    for net, y in strobe_y.items():
        rect(top, METAL[5], left, y - TRACK / 2, right, y + TRACK / 2)
        label(top, 5, left + 0.3, y, net)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD / "quantizer.gds")
