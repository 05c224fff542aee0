import os
import re
import subprocess
from dataclasses import dataclass
from math import pi
from pathlib import Path

import gdstk

from devices import LAYER, Box, bounds, label, nm, rect, via_stack

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
WORK = ROOT / "build" / "assembly"
METAL = {68: "met1", 69: "met2", 70: "met3", 71: "met4"}

# channel between the input stage and the class-AB, one met3 column per net
COLUMN_MARGIN = 1400
COLUMN_PITCH = 1000
COMP_GAP = 1500

# channel under the top row: met4 tracks with met1 supply rails beneath them; NA keeps PG and NG a track apart
TRACK_TOP = 1500
TRACK_PITCH = 1000
CHANNEL_TRACKS = ["PG", "NA", "NG", "VFN", "VFP", "ENI", "VBP", "VBN", "VCN", "VCP", "IBIN"]
STRAP = 500
RAIL = 2000
RAIL_MARGIN = 500
SIDE_GAP = 1000
PORT_WIDTH = 400


@dataclass(frozen=True)
class Port:
    layer: str
    box: Box


def turned(box, quarter):
    return Box(-box.y1, box.x0, -box.y0, box.x1) if quarter else box


def ports(cell, x, y, quarter=False):
    """Each label of the cell's top as {net: [Port]}, on the largest shape under it, turned a quarter to the left
    when asked and moved by (x, y)."""
    polygons = cell.get_polygons()
    found = {}
    for text in cell.labels:
        layer = METAL.get(text.layer)
        if layer is None:
            continue
        shapes = [polygon for polygon in polygons
                  if (polygon.layer, polygon.datatype) == LAYER[layer] and polygon.contain(text.origin)]
        if not shapes:
            raise ValueError(f"{cell.name}: label {text.text} has no {layer} under it")
        (x0, y0), (x1, y1) = max(shapes, key=lambda polygon: polygon.area()).bounding_box()
        box = turned(Box(nm(x0), nm(y0), nm(x1), nm(y1)), quarter).moved(x, y)
        found.setdefault(text.text, []).append(Port(layer, box))
    return found


def outline(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return Box(nm(x0), nm(y0), nm(x1), nm(y1))


class Assembly:
    def __init__(self, blocks):
        self.blocks = blocks
        self.top = gdstk.Cell("macslew")
        self.wires = gdstk.Cell("macslew_wires")
        self.places = {}
        self.ports = {}

    def place(self, name, x, y, quarter=False):
        cell = self.blocks[name]
        self.top.add(gdstk.Reference(cell, (x / 1000, y / 1000), rotation=pi / 2 if quarter else 0))
        self.places[name] = turned(outline(cell), quarter).moved(x, y)
        self.ports[name] = ports(cell, x, y, quarter)

    def port(self, block, net, layer, pick=min, key=lambda port: port.box.cx):
        chosen = [port for port in self.ports[block][net] if port.layer == layer]
        if not chosen:
            raise ValueError(f"{block} has no {net} on {layer}")
        return pick(chosen, key=key).box

    def rect(self, layer, box):
        for cell in (self.top, self.wires):
            rect(cell, layer, box)
        return box

    def via(self, box, bottom, top):
        for cell in (self.top, self.wires):
            pads = via_stack(cell, box, bottom, top)
        return pads

    def label(self, layer, net, x, y, wires_only=False):
        for cell in (self.wires,) if wires_only else (self.top, self.wires):
            label(cell, layer, net, x, y)

    def vertical(self, layer, x, y0, y1, width=STRAP):
        low, high = min(y0, y1), max(y0, y1)
        return self.rect(layer, Box(x - width // 2, low, x + width // 2, high))

    def horizontal(self, layer, y, x0, x1, width=STRAP):
        low, high = min(x0, x1), max(x0, x1)
        return self.rect(layer, Box(low, y - width // 2, high, y + width // 2))

    def via34(self, x, y):
        self.via(Box(x - 100, y - 100, x + 100, y + 100), "met3", "met4")

    def drop(self, box, y):
        """A met3 port strap continued up or down to y, with its via to the met4 track there."""
        width = min(box.width, PORT_WIDTH)
        inside = min(box.height, 400)
        start = box.y1 - inside if y > box.y1 else box.y0 + inside
        self.vertical("met3", box.cx, start, y, width)
        self.via34(box.cx, y)
        return box.cx


def assemble(blocks):
    """Places the five blocks and draws the wires between them; returns the top cell and the wires cell."""
    plan = Assembly(blocks)
    size = {name: outline(cell) for name, cell in blocks.items()}

    # top row on y = 0, input in the middle
    plan.place("macslew_input", 0, -size["macslew_input"].y0)
    columns = [plan.places["macslew_input"].x1 + COLUMN_MARGIN + k * COLUMN_PITCH for k in range(4)]
    classab_x = columns[-1] + COLUMN_MARGIN - size["macslew_classab"].x0
    plan.place("macslew_classab", classab_x, -size["macslew_classab"].y0)

    # compensation turned plan quarter, its plate facing the class-AB output and its gate ends facing right
    comp_x = plan.places["macslew_classab"].x1 + COMP_GAP + size["macslew_comp"].y1
    plan.place("macslew_comp", comp_x, -size["macslew_comp"].x0, quarter=True)
    comp_columns = {"PG": plan.places["macslew_comp"].x1 + SIDE_GAP, "NG": plan.places["macslew_comp"].x1 + 3 * SIDE_GAP}

    # bottom row under the channel, bias under the input and power-down under the class-AB
    tracks = {net: -TRACK_TOP - k * TRACK_PITCH for k, net in enumerate(CHANNEL_TRACKS)}
    row_top = min(tracks.values()) - STRAP - RAIL_MARGIN
    bias_x = plan.places["macslew_input"].x0 - size["macslew_bias"].x0
    plan.place("macslew_bias", bias_x, row_top - size["macslew_bias"].y1)
    classab_drops = max(port.box.x1 for net in ("VFN", "VFP", "VBN", "ENI") for port in plan.ports["macslew_classab"][net]
                        if port.box.y0 < plan.places["macslew_classab"].y0 + 1000)
    pd = size["macslew_pd"]
    first_top = min(port.box.x0 for group in ports(blocks["macslew_pd"], 0, 0).values() for port in group
                    if port.layer == "met3" and port.box.y1 > pd.y1 - 1000)
    pd_x = classab_drops + 4 * COLUMN_PITCH - first_top
    plan.place("macslew_pd", pd_x, row_top - pd.y1)

    # PG, NG, PA and NA between the input stage and the class-AB
    pg, pa, ng, na = columns
    inner = {net: plan.port("macslew_input", net, "met4", pick=max) for net in ("PG", "PA", "NG", "NA")}
    for net, x in (("PG", pg), ("PA", pa), ("NG", ng), ("NA", na)):
        plan.horizontal("met4", inner[net].cy, inner[net].x1 - 200, x, inner[net].height)
        plan.via34(x, inner[net].cy)
    for net, x in (("PG", pg), ("NG", ng)):
        left = plan.port("macslew_classab", net, "met4")
        plan.horizontal("met4", left.cy, x, left.x0 + 200, left.height)
        plan.via34(x, left.cy)
    pa_line = plan.port("macslew_classab", "PA", "met3")
    pa_y = min(inner["PA"].cy, pa_line.y1 - 400)
    plan.vertical("met3", pa, inner["PA"].cy, pa_y)
    plan.horizontal("met3", pa_y, pa, pa_line.cx)
    plan.label("met3", "PA", pa, pa_y, wires_only=True)
    na_pad = plan.port("macslew_classab", "NA", "met3")
    plan.horizontal("met3", na_pad.cy, na, na_pad.x1, max(na_pad.height, STRAP))
    plan.vertical("met3", pg, inner["PG"].cy, tracks["PG"])
    plan.vertical("met3", ng, plan.port("macslew_classab", "NG", "met4").cy, tracks["NG"])
    plan.vertical("met3", na, na_pad.cy, tracks["NA"])
    for net, x in (("PG", pg), ("NG", ng), ("NA", na)):
        plan.via34(x, tracks[net])

    # channel nets, one met4 track each
    ends = {net: [] for net in CHANNEL_TRACKS}
    ends["PG"].append(pg)
    ends["NG"].append(ng)
    ends["NA"].append(na)
    for net in ("VBP", "VCN", "VBN", "VCP"):
        ends[net].append(plan.drop(plan.port("macslew_input", net, "met3"), tracks[net]))
    for net in ("VFN", "VFP", "VBN", "ENI", "VBP"):
        ends[net].append(plan.drop(plan.port("macslew_classab", net, "met3", key=lambda port: port.box.y0), tracks[net]))
    for net, x in comp_columns.items():
        end = plan.port("macslew_comp", net, "met2")
        plan.horizontal("met2", end.cy, end.x1 - 200, x, end.height)
        plan.via(Box(x - 100, end.cy - 100, x + 100, end.cy + 100), "met2", "met3")
        plan.vertical("met3", x, end.cy, tracks[net])
        plan.via34(x, tracks[net])
        ends[net].append(x)
    for net in ("IBIN", "VBN", "VBP", "VCN", "VCP"):
        ends[net].append(plan.drop(plan.port("macslew_bias", net, "met3"), tracks[net]))
    for net in ("IBIN", "ENI", "VBN", "VCN", "VBP", "VFN", "VCP", "VFP", "NG", "NA", "PG"):
        ends[net].append(plan.drop(plan.port("macslew_pd", net, "met3", pick=max, key=lambda port: port.box.y1), tracks[net]))
    for net, xs in ends.items():
        plan.horizontal("met4", tracks[net], min(xs) - STRAP // 2, max(xs) + STRAP // 2)
        plan.label("met4", net, min(xs), tracks[net], wires_only=True)

    # OUT from the class-AB to the compensation plate
    out_line = plan.port("macslew_classab", "OUT", "met3")
    plate = plan.port("macslew_comp", "OUT", "met3", pick=max, key=lambda port: port.box.width * port.box.height)
    out_low, out_high = max(out_line.y0, plate.y0) + 2000, min(out_line.y1, plate.y1) - 2000
    out_high = min(out_high, out_low + 10000)
    plan.rect("met3", Box(out_line.x0, out_low, plate.x0 + 100, out_high))
    plan.label("met3", "OUT", out_line.x1 + 200, (out_low + out_high) // 2, wires_only=True)

    # supply rails and side straps
    everything = bounds(plan.places.values())
    vdd_left = everything.x0 - SIDE_GAP - RAIL
    vss_left = vdd_left - SIDE_GAP - RAIL
    vdd_right = max(everything.x1, comp_columns["NG"] + STRAP // 2) + SIDE_GAP
    vss_right = vdd_right + RAIL + SIDE_GAP
    top_rail = Box(vdd_left, everything.y1 + RAIL_MARGIN, vdd_right + RAIL, everything.y1 + RAIL_MARGIN + RAIL)
    vss_rail = Box(vss_left, -RAIL_MARGIN - RAIL, vss_right + RAIL, -RAIL_MARGIN)
    vdd_rail = Box(vdd_left, row_top + RAIL_MARGIN, vdd_right + RAIL, row_top + RAIL_MARGIN + RAIL)
    bottom_rail = Box(vss_left, everything.y0 - RAIL_MARGIN - RAIL, vss_right + RAIL, everything.y0 - RAIL_MARGIN)
    for box in (top_rail, vss_rail, vdd_rail, bottom_rail):
        plan.rect("met1", box)
    for x, rails in ((vdd_left, (vdd_rail, top_rail)), (vdd_right, (vdd_rail, top_rail)),
                     (vss_left, (bottom_rail, vss_rail)), (vss_right, (bottom_rail, vss_rail))):
        plan.rect("met2", Box(x, rails[0].y0, x + RAIL, rails[1].y1))
        for rail in rails:
            plan.via(Box(x, rail.y0, x + RAIL, rail.y1), "met1", "met2")

    # block supplies down or up to the nearest rail
    for block in ("macslew_input", "macslew_classab"):
        pin = plan.port(block, "VDD", "met1")
        plan.rect("met1", Box(pin.cx - RAIL // 2, pin.y0, pin.cx + RAIL // 2, top_rail.y0))
        pin = plan.port(block, "VSS", "met1")
        plan.rect("met1", Box(pin.cx - RAIL // 2, vss_rail.y1, pin.cx + RAIL // 2, pin.y1))
    pin = plan.port("macslew_comp", "VSS", "met1")
    plan.rect("met1", Box(pin.cx - RAIL // 2, vss_rail.y1, pin.cx + RAIL // 2, pin.y0 + 200))
    pin = plan.port("macslew_pd", "VDD", "met1")
    plan.rect("met1", Box(pin.cx - RAIL // 2, pin.y0, pin.cx + RAIL // 2, vdd_rail.y0))
    pin = plan.port("macslew_pd", "VSS", "met1")
    plan.rect("met1", Box(pin.cx - RAIL // 2, bottom_rail.y1, pin.cx + RAIL // 2, pin.y1))
    pin = plan.port("macslew_bias", "VDD", "met1")
    plan.rect("met1", Box(pin.x0, pin.y1 - 200, pin.x1, vdd_rail.y0))
    pin = plan.port("macslew_bias", "VSS", "met1")
    plan.rect("met1", Box(vss_left, pin.cy - RAIL // 2, pin.x1, pin.cy + RAIL // 2))
    plan.via(Box(vss_left, pin.cy - RAIL // 2, vss_left + RAIL, pin.cy + RAIL // 2), "met1", "met2")

    # top-level ports at the edges
    edge_left, edge_right = vss_left, vss_right + RAIL
    for net in ("INP", "INN"):
        pin = plan.port("macslew_input", net, "met4")
        plan.horizontal("met4", pin.cy, edge_left, pin.x0 + 200, pin.height)
        plan.label("met4", net, edge_left + 200, pin.cy)
    plan.rect("met3", Box(out_line.cx - RAIL // 2, out_line.y1 - 400, out_line.cx + RAIL // 2, top_rail.y1))
    plan.label("met3", "OUT", out_line.cx, top_rail.y1 - 200)
    for net in ("EN", "IBIAS"):
        pin = plan.port("macslew_pd", net, "met3")
        plan.vertical("met3", pin.cx, pin.y0 + 400, bottom_rail.y0, pin.width)
        plan.label("met3", net, pin.cx, bottom_rail.y0 + 200)
    plan.label("met2", "VDD", vdd_left + RAIL // 2, vdd_rail.cy + 4000)
    plan.label("met2", "VSS", vss_left + RAIL // 2, vss_rail.cy - 4000)
    return plan.top, plan.wires


NETS = ["OUT", "PG", "NG", "PA", "NA", "VBN", "VCN", "VBP", "VCP", "VFP", "VFN", "ENI", "IBIN", "INP", "INN", "EN",
        "IBIAS", "VDD", "VSS"]
EXTRACT = """gds read macslew_wires.gds
load macslew_wires
select top cell
extract all
ext2spice cthresh 0
ext2spice -o macslew_wires.spice
quit -noprompt
"""


def wire_loads(coupling=0.5):
    """Extracts the wires cell that write() left, alone, with Magic; prints each net's capacitance to substrate and
    its larger couplings."""
    (WORK / "wires.tcl").write_text(EXTRACT)
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "wires.tcl"], cwd=WORK, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    ground, pairs = {}, {}
    for line in (WORK / "macslew_wires.spice").read_text().splitlines():
        match = re.match(r"C\S+ (\S+) (\S+) ([0-9.eE+-]+)f?$", line)
        if not match:
            continue
        first, second, value = match.group(1), match.group(2), float(match.group(3))
        if second == "VSUBS":
            ground[first] = ground.get(first, 0) + value
        elif first == "VSUBS":
            ground[second] = ground.get(second, 0) + value
        else:
            for net, other in ((first, second), (second, first)):
                pairs.setdefault(net, {})[other] = pairs.get(net, {}).get(other, 0) + value
    stray = [net for net in set(ground) | set(pairs) if net not in NETS]
    print(f"{'net':6} {'to substrate':>13}  coupling over {coupling} fF")
    for net in NETS + sorted(stray):
        others = sorted(pairs.get(net, {}).items(), key=lambda item: -item[1])
        listed = ", ".join(f"{other} {value:.1f}" for other, value in others if value >= coupling)
        print(f"{net:6} {ground.get(net, 0):10.1f} fF  {listed}")
    return ground, pairs


def write(blocks):
    blocks = {cell.name: cell for cell in blocks}
    top, wires = assemble(blocks)
    GDS.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("macslew", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(GDS / "macslew.gds")
    WORK.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("macslew_wires", unit=1e-6, precision=1e-9)
    library.add(wires)
    library.write_gds(WORK / "macslew_wires.gds")
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {GDS / 'macslew.gds'}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    return top, wires
