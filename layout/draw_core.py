#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_core.py   Floorplan, placement and wiring of fanrail_core
# ----------------------------------------------------------------------------
import functools
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

NETLIST = Path("design/fanrail_core.spice")
WORK = Path("build/layout")
CELLS = WORK / "cells"
OUTPUT = Path("build/gds/fanrail_core.gds")
TOP = "fanrail_core"

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows run from the top (VDDA side) down. A name is one unit of that device,
# so a device drawn as four units appears four times and each unit holds a
# quarter of its width. A group in a deep n-well is a tuple (TAP, units).
# A dummy is "dummy:DEVICE:NET", a unit of DEVICE with every terminal on NET.

PAIR_P = ["dummy:XMP1:CSP",
          "XMP1", "XMP2", "XMP2", "XMP1",
          "XMPS1", "XMPS2", "XMPS2", "XMPS1",
          "XMP1", "XMP2", "XMP2", "XMP1",
          "dummy:XMP1:CSP"]

PAIR_N = ["dummy:XMN1:CSN",
          "XMN1", "XMN2", "XMN2", "XMN1",
          "XMNS1", "XMNS2", "XMNS2", "XMNS1",
          "XMN1", "XMN2", "XMN2", "XMN1",
          "dummy:XMN1:CSN"]


def around(copies, centre, devices):
    """One unit for each m copy of `copies`, half of them on each side of `centre`."""
    count = devices[copies]["m"] if copies in devices else 0
    return [copies] * (count // 2) + [centre] + [copies] * (count - count // 2)


def floorplan(devices):
    return [
        ("folding sources",
         ["XMPL", "XMPR", "XMPR", "XMPL", "XMPR", "XMPL", "XMPR", "XMPL", "XMPL", "XMPR",
          "XMKL", "XMKR", "XMKR", "XMKL"]),
        ("top cascodes and p mirrors",
         ["XMPCL", "XMPCR", "XMPCR", "XMPCL", "XMRS1", "XMRS2", "XMREP",
          "XMRA", "XMRB", "XMRAC", "XMRBC", "XMSD", "XMSA", "XMSB", "XMOA", "XMOD", "XMSC", "XMNTF"]),
        ("slew boost limits",
         ["XMXLR"] * 7 + ["XMXSR", "XMXBP", "XMXB", "XMXBT", "XMXBS", "XMXSL"] + ["XMXLL"] * 14 + ["XMXLR"] * 7),
        ("slew boost outputs",
         ["XMDS", "XMBSR", "XMBTR", "XMBLR", "XMDR", "XMBKR"] + around("XMBOR", "XMBDR", devices)),
        ("p tail", around("XMPT", "XMPTD", devices)),
        ("p pair", PAIR_P),
        ("n pair, level shift and sense follower",
         [("mvnsd", PAIR_N), ("nsd", ["XML"]), ("mvnsd", ["XMSF"])]),
        ("n tail", around("XMNT", "XMNTD", devices)),
        ("bottom cascodes, mirrors and nbias units",
         ["XMNCL", "XMNCR", "XMNCR", "XMNCL", "XMNL", "XMNR", "XMNR", "XMNL",
          "XMQA", "XMQB", "XMQB", "XMQA",
          "XMPTF", "XMSK", "XMRSK", "XMQC", "XMOB", "XMSKS",
          "XMDC"] + ["XMXO"] * 6 + ["XMXD"] * 6 + ["XMXI"] * 6),
    ]

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------
GRID = 0.005
UNIT_GAP = 2.5          # ring to ring inside a row
GROUP_GAP = 8.0         # around a deep n-well ring
RING_GAP = 0.6          # device cell to the n-well ring
RING_HALF = 0.715       # n-well ring centre line from its inner edge
CHANNEL_MIN = 9.0       # deep n-well to n-well spacing is met across a channel
CHANNEL_MARGIN = 1.0
TRACK = 0.9             # met2 bus and met3 wire pitch
WIRE = 0.4              # met2 and met3 width
SPINE_GAP = 3.0

LAYER = {
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "diff": (65, 20), "hvi": (75, 20),
    "met2.label": (69, 5), "met3.label": (70, 5),
}


def snap(value):
    return round(value / GRID) * GRID


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def read_netlist(path):
    text = path.read_text()
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == TOP:
            ports, inside = words[2:], True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            params = dict(word.lower().split("=", 1) for word in words[6:])
            devices[words[0].upper()] = dict(
                nets=[net.upper() for net in words[1:5]], model=words[5],
                w=float(params["w"]), l=float(params["l"]),
                nf=int(params.get("nf", 1)), m=int(params.get("m", 1)))
        elif inside:
            raise SystemExit(f"draw_core: {path} holds '{words[0]}', which the floorplan cannot draw")
    if ports is None:
        raise SystemExit(f"draw_core: no .subckt {TOP} in {path}")
    return ports, devices


def floorplan_units(rows):
    for _, items in rows:
        for item in items:
            if isinstance(item, tuple):
                yield from item[1]
            else:
                yield item


def unit_sizes(devices, rows):
    """Width per finger and fingers for every unit, checked against the netlist."""
    counts = defaultdict(int)
    for token in floorplan_units(rows):
        if not token.startswith("dummy:"):
            counts[token] += 1
    missing = sorted(set(devices) - set(counts))
    unknown = sorted(set(counts) - set(devices))
    if missing:
        raise SystemExit(f"draw_core: the floorplan does not place {', '.join(missing)}")
    if unknown:
        raise SystemExit(f"draw_core: the floorplan places {', '.join(unknown)}, which the netlist lacks")
    sizes = {}
    for name, device in devices.items():
        units = counts[name]
        fingers = max(1, round(device["nf"] * device["m"] / units))
        width = snap(device["w"] * device["m"] / units / fingers)
        sizes[name] = dict(model=device["model"], w=width, l=device["l"], nf=fingers,
                           netlist_w=device["w"] / device["nf"])
    return sizes


def cell_name(size):
    model = size["model"].replace("sky130_fd_pr__", "")
    text = f"{model}_w{size['w']:g}_l{size['l']:g}_nf{size['nf']}"
    return text.replace(".", "p")


def unit_of(token, devices, sizes):
    """Cell and terminal nets (drain, gate, source, body) of one unit."""
    if token.startswith("dummy:"):
        _, device, net = token.split(":")
        return cell_name(sizes[device]), [net] * 4, sizes[device]["model"]
    return cell_name(sizes[token]), devices[token]["nets"], sizes[token]["model"]


# ----------------------------------------------------------------------------
# Cell lists
# ----------------------------------------------------------------------------

def write_cell_list(devices, sizes):
    WORK.mkdir(parents=True, exist_ok=True)
    for name, size in sizes.items():
        if abs(size["w"] - size["netlist_w"]) > GRID:
            print(f"draw_core: note: {name} is drawn with fingers of {size['w']:g} um, "
                  f"the netlist's are {size['netlist_w']:g} um")
    lines = {}
    for size in sizes.values():
        lines[cell_name(size)] = (f"device {cell_name(size)} {size['model']} "
                                  f"w {size['w']:g} l {size['l']:g} nf {size['nf']} "
                                  f"viagb 90 viagt 90")
    (WORK / "cells.txt").write_text("\n".join(lines.values()) + "\n")


@functools.lru_cache(maxsize=None)
def cell_box(name):
    path = CELLS / f"{name}.gds"
    if not path.exists():
        raise SystemExit(f"draw_core: missing cell {path}")
    cell = gdstk.read_gds(str(path)).top_level()[0]
    return cell, cell.bounding_box()


def group_extent(units, devices, sizes):
    width, height = 0.0, 0.0
    for index, token in enumerate(units):
        (x0, y0), (x1, y1) = cell_box(unit_of(token, devices, sizes)[0])[1]
        width += (x1 - x0) + (UNIT_GAP if index else 0.0)
        height = max(height, y1 - y0)
    return width, height


def ring_name(row, index):
    return f"ring_{row}_{index}"


def write_ring_list(devices, sizes, rows):
    lines = []
    for row, (_, items) in enumerate(rows):
        for index, item in enumerate(items):
            if isinstance(item, tuple):
                tap, units = item
                width, height = group_extent(units, devices, sizes)
                ring_w = snap(width + 2 * (RING_GAP + RING_HALF))
                ring_h = snap(height + 2 * (RING_GAP + RING_HALF))
                lines.append(f"ring {ring_name(row, index)} {ring_w:g} {ring_h:g} {tap}")
    (WORK / "rings.txt").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Device cell terminals
# ----------------------------------------------------------------------------

def terminals(cell):
    """Source and drain stripes, gate pads and the ring's bottom strip, as boxes."""
    boxes = lambda key: [p.bounding_box() for p in cell.get_polygons(layer=LAYER[key][0],
                                                                     datatype=LAYER[key][1])]
    diffusion = boxes("diff")
    if len(diffusion) != 1:
        raise SystemExit(f"draw_core: {cell.name} has {len(diffusion)} diffusion shapes, expected one")
    (_, dy0), (_, dy1) = diffusion[0]
    metal = boxes("met1")
    stripes = sorted((b for b in metal if b[0][1] >= dy0 - 0.01 and b[1][1] <= dy1 + 0.01),
                     key=lambda b: b[0][0])
    ring_bottom = min(metal, key=lambda b: b[0][1])
    ring_top = max(metal, key=lambda b: b[1][1])
    top_pads = [b for b in metal if b[0][1] > dy1 and b is not ring_top]
    bottom_pads = [b for b in metal if b[1][1] < dy0 and b is not ring_bottom]
    return dict(stripes=stripes, top_pads=top_pads, bottom_pads=bottom_pads,
                ring=ring_bottom, diffusion=diffusion[0])


# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

class Canvas:
    def __init__(self, top):
        self.top = top

    def box(self, key, x0, y0, x1, y1):
        layer, datatype = LAYER[key]
        self.top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                     layer=layer, datatype=datatype))

    def via1(self, x, y, pad_w=0.26, pad_h=0.32):
        self.box("met1", x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def hwire(self, key, x0, x1, y):
        self.box(key, min(x0, x1) - WIRE / 2, y - WIRE / 2, max(x0, x1) + WIRE / 2, y + WIRE / 2)

    def vwire(self, key, x, y0, y1):
        self.box(key, x - WIRE / 2, min(y0, y1) - WIRE / 2, x + WIRE / 2, max(y0, y1) + WIRE / 2)


# ----------------------------------------------------------------------------
# Placement and wiring
# ----------------------------------------------------------------------------

class Unit:
    """One placed device cell with its terminal nets."""

    def __init__(self, token, cell, nets, x, y):
        self.token, self.cell, self.x, self.y = token, cell, x, y
        self.drain, self.gate, self.source, self.body = nets
        self.parts = terminals(cell)

    def at(self, box):
        (x0, y0), (x1, y1) = box
        return (x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y)


def wire_unit(canvas, unit, wires):
    """Straps over one unit and its met3 drops, one a net, into `wires`."""
    parts = unit.parts
    dx0, dy0, dx1, dy1 = unit.at(parts["diffusion"])
    # The source drop runs between drain and gate, to keep the gate's
    # long drop off the drain's.
    nets = list(dict.fromkeys([unit.drain, unit.source, unit.body, unit.gate]))
    centre = (dx0 + dx1) / 2
    drop_x = {net: snap(centre + (index - (len(nets) - 1) / 2) * TRACK)
              for index, net in enumerate(nets)}
    taps = defaultdict(list)
    stripes = [unit.at(box) for box in parts["stripes"]]

    # A single finger too narrow for two straps drops source and drain
    # straight from their stripes, and the other nets go between them.
    narrow = dy1 - dy0 < 4 * WIRE and unit.source != unit.drain
    if narrow:
        if len(stripes) != 2:
            raise SystemExit(f"draw_core: {unit.token} is too narrow for two straps")
        others = [net for net in nets if net not in (unit.source, unit.drain)]
        drop_x = {net: snap(centre + (index - (len(others) - 1) / 2) * TRACK)
                  for index, net in enumerate(others)}
        drop_x[unit.source] = snap((stripes[0][0] + stripes[0][2]) / 2)
        drop_x[unit.drain] = snap((stripes[1][0] + stripes[1][2]) / 2)
        if len(set(drop_x.values())) != len(drop_x) or min(
                abs(a - b) for a in drop_x.values() for b in drop_x.values() if a != b) < TRACK:
            raise SystemExit(f"draw_core: no room for the drops of {unit.token}")

    # source and drain straps
    strap_y = {unit.source: dy0 + (dy1 - dy0) * 0.3, unit.drain: dy0 + (dy1 - dy0) * 0.7}
    if unit.source == unit.drain or narrow:
        strap_y = {unit.source: (dy0 + dy1) / 2, unit.drain: (dy0 + dy1) / 2}
    for index, (x0, _, x1, _) in enumerate(stripes):
        net = unit.source if index % 2 == 0 else unit.drain
        canvas.via1((x0 + x1) / 2, strap_y[net])
    for net, y in strap_y.items():
        xs = [(s[0] + s[2]) / 2 for s in stripes] + [drop_x[net]]
        if narrow:
            xs = [drop_x[net]]
        canvas.hwire("met2", min(xs), max(xs), y)
        taps[net].append(y)

    # gate straps, top and bottom pads
    gate_low = None
    for pads, upper in ((parts["top_pads"], True), (parts["bottom_pads"], False)):
        if not pads:
            continue
        boxes = [unit.at(box) for box in pads]
        y = boxes[0][1] + 0.16 if upper else boxes[0][3] - 0.16
        for x0, y0, x1, y1 in boxes:
            xc = (x0 + x1) / 2
            if upper:
                canvas.box("met1", xc - 0.13, y0, xc + 0.13, y0 + 0.32)
            else:
                canvas.box("met1", xc - 0.13, y1 - 0.32, xc + 0.13, y1)
            canvas.box("via", xc - 0.075, y - 0.075, xc + 0.075, y + 0.075)
        xs = [(b[0] + b[2]) / 2 for b in boxes] + [drop_x[unit.gate]]
        canvas.hwire("met2", min(xs), max(xs), y)
        taps[unit.gate].append(y)
        if not upper:
            gate_low = y

    # body from the ring's bottom strip
    rx0, ry0, rx1, ry1 = unit.at(parts["ring"])
    x = min(max(drop_x[unit.body], rx0 + 0.2), rx1 - 0.2)
    y = (ry0 - 0.09 + ry1) / 2
    if gate_low is not None:
        y = min(y, gate_low - 2 * WIRE - 0.16)
    canvas.box("met1", x - 0.13, min(ry0, y - 0.16), x + 0.13, ry1)
    canvas.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    canvas.hwire("met2", x, drop_x[unit.body], y)
    taps[unit.body].append(y)

    for net, ys in taps.items():
        for y in ys:
            canvas.via2(drop_x[net], y)
        wires.append((net, drop_x[net], max(ys)))


def place_row(library, canvas, devices, sizes, row, items, y_top):
    """Place one row with its top at y_top; returns the units' drops and the row bottom."""
    placed = []        # (x0, width, height, kind, payload)
    for index, item in enumerate(items):
        if isinstance(item, tuple):
            tap, units = item
            ring, ((rx0, ry0), (rx1, ry1)) = cell_box(ring_name(row, index))
            placed.append(["group", rx1 - rx0, ry1 - ry0, (ring, tap, units)])
        else:
            name, nets, _ = unit_of(item, devices, sizes)
            cell, ((x0, y0), (x1, y1)) = cell_box(name)
            placed.append(["unit", x1 - x0, y1 - y0, (item, cell, nets)])
    height = max(entry[2] for entry in placed)
    y_bottom = snap(y_top - height)

    wires, x = [], 0.0
    for index, (kind, width, _, payload) in enumerate(placed):
        if index:
            x += GROUP_GAP if kind == "group" or placed[index - 1][0] == "group" else UNIT_GAP
        if kind == "unit":
            token, cell, nets = payload
            units = [(token, cell, nets, snap(x + width / 2))]
            y_units = y_bottom
        else:
            ring, tap, tokens = payload
            centre_x, centre_y = snap(x + width / 2), snap(y_bottom + ring_height(ring) / 2)
            canvas.top.add(gdstk.Reference(library_cell(library, ring), (centre_x, centre_y)))
            if tap.startswith("mv"):
                # The ring's thick-oxide marker covers only the ring, 0.54 um
                # from the devices' own, so it is filled across the group.
                canvas.box("hvi", x, y_bottom, x + width, y_bottom + ring_height(ring))
            group_w, group_h = group_extent(tokens, devices, sizes)
            gx = centre_x - group_w / 2
            units = []
            for token in tokens:
                name, nets, _ = unit_of(token, devices, sizes)
                cell, ((cx0, _), (cx1, _)) = cell_box(name)
                units.append((token, cell, nets, snap(gx + (cx1 - cx0) / 2)))
                gx += (cx1 - cx0) + UNIT_GAP
            y_units = snap(centre_y - group_h / 2)
            wires.extend(wire_ring(canvas, ring, centre_x, centre_y, centre_x - group_w / 2))
        for token, cell, nets, ux in units:
            cell = library_cell(library, cell)
            (_, cy0), _ = cell.bounding_box()
            uy = snap(y_units - cy0)
            canvas.top.add(gdstk.Reference(cell, (ux, uy)))
            wire_unit(canvas, Unit(token, cell, nets, ux, uy), wires)
        x += width
    return wires, y_bottom


def ring_height(ring):
    (_, y0), (_, y1) = ring.bounding_box()
    return y1 - y0


def wire_ring(canvas, ring, cx, cy, group_left):
    """Tie the deep n-well ring to VDDA from its bottom strip, left of the devices."""
    metal = [p.bounding_box() for p in ring.get_polygons(layer=68, datatype=20)]
    (x0, y0), (x1, y1) = min(metal, key=lambda b: b[0][1])
    x0, y0, x1, y1 = x0 + cx, y0 + cy, x1 + cx, y1 + cy
    x = snap(max(x0 + 0.4, group_left - RING_GAP - 0.3))
    if not x0 + 0.2 < x < group_left - 0.3:
        raise SystemExit(f"draw_core: no room for the VDDA via of {ring.name}")
    canvas.box("met1", x - 0.13, y0 - 0.09, x + 0.13, y1)
    y = (y0 - 0.09 + y1) / 2
    canvas.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    canvas.box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    canvas.via2(x, y)
    return [("VDDA", x, y)]


def library_cell(library, cell):
    for existing in library.cells:
        if existing.name == cell.name:
            return existing
    library.add(cell)
    return cell


def draw(devices, sizes, ports, rows):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(TOP)
    canvas = Canvas(top)

    # rows and their channels
    channels, y_top = [], 0.0
    for row, (_, items) in enumerate(rows):
        wires, y_bottom = place_row(library, canvas, devices, sizes, row, items, y_top)
        nets = list(dict.fromkeys(net for net, _, _ in wires))
        channel_top = y_bottom - CHANNEL_MARGIN
        bus_y = {net: snap(channel_top - TRACK / 2 - index * TRACK) for index, net in enumerate(nets)}
        for net, x, y in wires:
            canvas.vwire("met3", x, y, bus_y[net])
            canvas.via2(x, bus_y[net])
        channels.append((bus_y, wires))
        height = max(CHANNEL_MIN, 2 * CHANNEL_MARGIN + len(nets) * TRACK)
        y_top = snap(y_bottom - height)

    # spines for nets of more than one channel
    reach = defaultdict(list)
    for bus_y, _ in channels:
        for net, y in bus_y.items():
            reach[net].append(y)
    shared = [net for net in reach if len(reach[net]) > 1]
    spine_x = {net: snap(-SPINE_GAP - index * TRACK) for index, net in enumerate(shared)}
    for net, x in spine_x.items():
        canvas.vwire("met3", x, min(reach[net]), max(reach[net]))
        for y in reach[net]:
            canvas.via2(x, y)

    # buses
    for bus_y, wires in channels:
        for net, y in bus_y.items():
            xs = [x for name, x, _ in wires if name == net]
            if net in spine_x:
                xs.append(spine_x[net])
            canvas.hwire("met2", min(xs), max(xs), y)

    # port labels
    for port in ports:
        if port in spine_x:
            x, y = spine_x[port], max(reach[port])
            layer, texttype = LAYER["met3.label"]
        elif port in reach:
            bus_y, wires = next(c for c in channels if port in c[0])
            x, y = next(x for name, x, _ in wires if name == port), bus_y[port]
            layer, texttype = LAYER["met2.label"]
        else:
            raise SystemExit(f"draw_core: port {port} is not wired")
        top.add(gdstk.Label(port, (x, y), layer=layer, texttype=texttype))

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUTPUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"draw_core: {OUTPUT} {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


USAGE = """usage: draw_core.py STEP
    cells   list the device cells for core_cells.tcl
    rings   list the deep n-well rings, sized from the device cells
    draw    place, wire and label the core into build/gds"""


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("cells", "rings", "draw"):
        raise SystemExit(USAGE)
    ports, devices = read_netlist(NETLIST)
    rows = floorplan(devices)
    sizes = unit_sizes(devices, rows)
    step = sys.argv[1]
    if step == "cells":
        write_cell_list(devices, sizes)
    elif step == "rings":
        write_ring_list(devices, sizes, rows)
    else:
        draw(devices, sizes, ports, rows)


if __name__ == "__main__":
    main()
