import json
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# layers
ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = 25

# wiring pitches
TRACK = 0.3
PITCH = 0.6
STUB = 0.2

# device generation
PCELL_SCRIPT = """
import json
import pya

spec = json.loads(spec)
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("top")
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
declaration = library.layout().pcell_declaration(spec["pcell"])
values = {p.name: p.default for p in declaration.get_parameters()}
values.update(spec["values"])
device = layout.create_cell(spec["pcell"], "SG13_dev", values)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
layout.write(out)
"""


MADE = {}


def pcell(pcell_name, **values):
    spec = {"pcell": pcell_name, "values": values}
    if json.dumps(spec) in MADE:
        return MADE[json.dumps(spec)]
    key = pcell_name + "_" + "_".join(f"{k}{v}" for k, v in sorted(values.items()))
    key = re.sub(r"[^A-Za-z0-9_]", "p", key)
    folder = BUILD / "devices"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{key}.gds"
    stamp = folder / f"{key}.json"
    if not path.exists() or not stamp.exists() or stamp.read_text() != json.dumps(spec):
        script = folder / "pcell.py"
        script.write_text(PCELL_SCRIPT)
        environment = dict(os.environ, KLAYOUT_PATH=str(KIT))
        subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"spec={json.dumps(spec)}", "-rd", f"out={path}"],
                       env=environment, check=True, stdout=subprocess.DEVNULL)
        if not path.exists():
            sys.exit(f"klayout made no {path.name}")
        stamp.write_text(json.dumps(spec))
    found = gdstk.read_gds(str(path))
    cell = next(c for c in found.cells if c.name == pcell_name)
    cell.name = key
    MADE[json.dumps(spec)] = cell
    return cell


def box(cell, layer):
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
    points = [point for p in shapes for point in p.points]
    xs, ys = [p[0] for p in points], [p[1] for p in points]
    return min(xs), min(ys), max(xs), max(ys)


def boxes(cell, layer):
    found = []
    for p in cell.polygons:
        if (p.layer, p.datatype) == layer:
            (x0, y0), (x1, y1) = p.bounding_box()
            found.append((x0, y0, x1, y1))
    return sorted(set(found))


# schematic instances, each with its nodes, model and parameters
def instances(name):
    found = {}
    for line in (ROOT / "circuits" / f"{name}.sp").read_text().splitlines():
        if line[:1] in ("X", "x"):
            words = line.split(";")[0].split()
            nodes = [w for w in words[1:] if "=" not in w]
            parameters = dict(w.split("=") for w in words if "=" in w)
            found[words[0]] = (nodes[:-1], nodes[-1], parameters)
    return found


def micron(text):
    return float(text.rstrip("u"))


def as_microns(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


# drawing helpers
def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, level, x, y):
    square(cell, VIA[level], x, y, 0.19)
    square(cell, METAL[level], x, y, 0.3)
    square(cell, METAL[level + 1], x, y, 0.3)


def stack(cell, x, y, low, high):
    for level in range(low, high):
        via(cell, level, x, y)
    for level in range(low + 1, high):
        square(cell, METAL[level], x, y, 0.4)


def stub(cell, x, y_from, y_to):
    rect(cell, METAL[2], x - STUB / 2, y_from, x + STUB / 2, y_to)
    via(cell, 2, x, y_to)


def label(cell, level, x, y, text):
    cell.add(gdstk.Label(text, (x, y), layer=METAL[level][0], texttype=LABEL))


# transistors
def device_geometry(cell):
    strips = boxes(cell, METAL[1])
    poly = box(cell, POLY)
    return strips[0], strips[-1], poly, box(cell, ACTIV)


def draw_mos(slice_cell, device, x, y, left, gate, right, below, above):
    geometry = device_geometry(device)
    (lx0, ly0, lx1, ly1), (rx0, ry0, rx1, ry1), (px0, py0, px1, py1), (ax0, ay0, ax1, ay1) = geometry
    slice_cell.add(gdstk.Reference(device, (x - ax0, y - ay0)))
    dx, dy = x - ax0, y - ay0

    # source and drain up
    for net, (sx0, sy0, sx1, sy1) in ((left, (lx0, ly0, lx1, ly1)), (right, (rx0, ry0, rx1, ry1))):
        cx, top = dx + (sx0 + sx1) / 2, dy + sy1
        rect(slice_cell, METAL[1], cx - 0.15, top - 0.3, cx + 0.15, top)
        via(slice_cell, 1, cx, top - 0.15)
        above.pins.append((net, cx, top - 0.15))

    # gate contact below the active
    gx = dx + (px0 + px1) / 2
    gy = y - 0.40
    half = max(0.15, (px1 - px0) / 2)
    rect(slice_cell, POLY, gx - half, gy - 0.15, gx + half, gy + 0.15)
    rect(slice_cell, POLY, dx + px0, gy, dx + px1, dy + py0 + 0.01)
    square(slice_cell, CONT, gx, gy, 0.16)
    rect(slice_cell, METAL[1], gx - 0.15, gy - 0.18, gx + 0.15, gy + 0.18)
    via(slice_cell, 1, gx, gy)
    below.pins.append((gate, gx, gy))
    return x + (ax1 - ax0)
