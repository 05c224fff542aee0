import re
from dataclasses import dataclass, field
from math import pi
from pathlib import Path

import gdstk

# every length here is in nm, on the 5 nm grid
GRID = 5

LAYER = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
METALS = ["li1", "met1", "met2", "met3", "met4"]

# cut, size, space, enclosure below, enclosure above, between METALS[i] and METALS[i + 1]
VIAS = [
    ("mcon", 170, 190, 0, 60),
    ("via", 150, 170, 85, 85),
    ("via2", 200, 200, 85, 85),
    ("via3", 200, 200, 90, 65),
]
MIN_AREA = {"li1": 56100, "met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000}
MIN_WIDTH = {"li1": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}

SD = 290
IMPLANT = 125
LVTN = 180
NWELL = 180
TAP = 290
TRACK = 500

MOS = {
    "nfet_01v8": ("n", False), "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False), "pfet_01v8_lvt": ("p", True),
}


def snap(value, down=True):
    if down:
        return value // GRID * GRID
    return -(-value // GRID) * GRID


def nm(microns):
    return int(round(microns * 1000))


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return snap((self.x0 + self.x1) // 2)

    @property
    def cy(self):
        return snap((self.y0 + self.y1) // 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def flipped(self, total):
        return Box(self.x0, total - self.y1, self.x1, total - self.y0)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


def bounds(boxes):
    boxes = list(boxes)
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


def rect(cell, layer, box):
    for value in (box.x0, box.y0, box.x1, box.y1):
        if value % GRID:
            raise ValueError(f"{layer} {box} is off the {GRID} nm grid")
    if box.x1 <= box.x0 or box.y1 <= box.y0:
        raise ValueError(f"{layer} {box} is empty")
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000), layer=number, datatype=datatype))
    return box


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=LAYER[layer][0], texttype=5))


def fit(length, size, space, at_least=1):
    count = max((length + space) // (size + space), at_least)
    used = count * size + (count - 1) * space
    return count, snap((length - used) // 2)


def cuts(cell, layer, box, size, space, at_least=1):
    """Centred array of square cuts inside box; returns the cuts drawn."""
    columns, dx = fit(box.width, size, space, at_least)
    rows, dy = fit(box.height, size, space, at_least)
    drawn = []
    for i in range(columns):
        for j in range(rows):
            x = box.x0 + dx + i * (size + space)
            y = box.y0 + dy + j * (size + space)
            drawn.append(rect(cell, layer, Box(x, y, x + size, y + size)))
    return drawn


def padded(layer, box):
    """box widened about its centre to the layer's minimum width and area."""
    width, height = max(box.width, MIN_WIDTH[layer]), max(box.height, MIN_WIDTH[layer])
    while width * height < MIN_AREA[layer]:
        if width <= height:
            width += 2 * GRID
        else:
            height += 2 * GRID
    dx, dy = snap(-(-(width - box.width) // 2), False), snap(-(-(height - box.height) // 2), False)
    return Box(box.x0 - dx, box.y0 - dy, box.x1 + dx, box.y1 + dy)


def via_stack(cell, box, bottom, top, draw_bottom=True):
    """Cuts from metal bottom up to metal top filling box, with every metal drawn; returns {metal: pad}."""
    low, high = METALS.index(bottom), METALS.index(top)
    pads = {}
    for level in range(low, high):
        cut, size, space, below, above = VIAS[level]
        inner = box.grow(-max(below, above))
        if inner.width < size or inner.height < size:
            inner = Box(box.cx - size // 2, box.cy - size // 2, box.cx - size // 2 + size, box.cy - size // 2 + size)
        drawn = cuts(cell, cut, inner, size, space)
        span = bounds(drawn)
        for metal, margin in ((METALS[level], below), (METALS[level + 1], above)):
            pad = padded(metal, span.grow(margin))
            pads[metal] = pads[metal].union(pad) if metal in pads else pad
    for metal, pad in pads.items():
        if metal != bottom or draw_bottom:
            rect(cell, metal, pad)
    return pads


# MOS rows

@dataclass
class Row:
    diff: Box
    outline: Box
    source: Box
    gate: dict = field(default_factory=dict)
    drain: dict = field(default_factory=dict)
    strips: list = field(default_factory=list)


def strip_contacts(cell, x, y0, y1):
    """licon, li1 and mcon on one source or drain strip centred at x; returns the met1 that covers them."""
    licon = cuts(cell, "licon", Box(x - 85, y0 + 60, x + 85, y1 - 60), 170, 170)
    span = bounds(licon)
    li = rect(cell, "li1", Box(x - 85, span.y0 - 80, x + 85, span.y1 + 80))
    mcon = cuts(cell, "mcon", Box(x - 85, li.y0, x + 85, li.y1), 170, 190)
    span = bounds(mcon)
    return Box(x - 130, min(li.y0, span.y0 - 60), x + 130, max(li.y1, span.y1 + 60))


def mos_row(cell, model, w, l, fingers, x=0, y=0, gate="bottom", source_strap=400):
    """One diffusion of fingers of width w and length l at (x, y); fingers[i] names the device of finger i.

    Even strips are the common source, so fingers 2k and 2k + 1 share a drain and belong to one device.
    Gate runs are contacted on the gate side and, in a row of several devices, joined on a met2 track per
    device below them. Drains reach a met2 track per device on the other side, and the source strips a
    met1 strap past those. With gate="both" the row is one device whose source and drain are met2 straps
    across the diffusion.
    """
    polarity, lvt = MOS[model]
    if model == "pfet_01v8_lvt" and l < 350:
        raise ValueError("an LVT PMOS gate must be at least 350 nm long")
    count = len(fingers)
    for k in range(0, count - 1, 2):
        if fingers[k] != fingers[k + 1]:
            raise ValueError(f"fingers {k} and {k + 1} share a drain but belong to {fingers[k]} and {fingers[k + 1]}")
    devices = list(dict.fromkeys(fingers))
    if gate == "both" and (len(devices) > 1 or w < 1000):
        raise ValueError("gates on both ends need one device at least 1000 nm wide")

    local = gdstk.Cell("row")
    pitch = l + SD
    length = count * l + (count + 1) * SD
    diff = rect(local, "diff", Box(0, 0, length, w))
    implant = "nsdm" if polarity == "n" else "psdm"
    rect(local, implant, diff.grow(IMPLANT))
    if polarity == "p":
        rect(local, "nwell", diff.grow(NWELL))
    gates = [Box(SD + k * pitch, 0, SD + k * pitch + l, w) for k in range(count)]
    if lvt:
        rect(local, "lvtn", bounds(gates).grow(LVTN))

    # source and drain strips
    strips = []
    for k in range(count + 1):
        strips.append(strip_contacts(local, k * pitch + SD // 2, 0, w))

    # gate runs
    runs = []
    for k, name in enumerate(fingers):
        if runs and runs[-1][0] == name:
            runs[-1][2] = k
        else:
            runs.append([name, k, k])
    sides = ["bottom", "top"] if gate == "both" else ["bottom"]
    pads = {name: [] for name in devices}
    npc = []
    for side in sides:
        for name, first, last in runs:
            span = Box(gates[first].x0, 0, gates[last].x1, w)
            if span.width < 330:
                span = span.grow(snap((330 - span.width + GRID) // 2, False), 0)
            if side == "bottom":
                bar = Box(span.x0, -490, span.x1, -160)
                finger_y = (-160, w + 130)
            else:
                bar = Box(span.x0, w + 160, span.x1, w + 490)
                finger_y = (-490 if gate == "both" else -130, w + 160)
            rect(local, "poly", bar)
            licon = cuts(local, "licon", bar.grow(-80), 170, 170)
            contacts = bounds(licon)
            npc.append(contacts.grow(100))
            li = rect(local, "li1", Box(contacts.x0 - 80, contacts.y0, contacts.x1 + 80, contacts.y1))
            mcon = cuts(local, "mcon", li, 170, 190)
            # tall and wide enough for a via1 with its 85 nm end enclosure
            span = bounds(mcon)
            low = span.y1 + 30 - 320 if side == "bottom" else span.y0 - 30
            pad = Box(min(span.x0 - 60, span.cx - 160), low, max(span.x1 + 60, span.cx + 160), low + 320)
            pads[name].append(rect(local, "met1", pad))
            for k in range(first, last + 1):
                rect(local, "poly", Box(gates[k].x0, finger_y[0], gates[k].x1, finger_y[1]))
    for side in sides:
        chosen = [box for box in npc if (box.y1 < 0) == (side == "bottom")]
        rect(local, "npc", bounds(chosen))

    row = Row(diff=diff, outline=diff, source=diff)
    if gate == "both":
        # source and drain straps across the diffusion
        places = {"source": snap(w * 3 // 4), "drain": snap(w // 4)}
        for role, centre in places.items():
            chosen = [strip for k, strip in enumerate(strips) if (k % 2 == 0) == (role == "source")]
            for strip in chosen:
                rect(local, "met1", strip)
                rect(local, "via", Box(strip.cx - 75, centre - 75, strip.cx + 75, centre + 75))
            strap = rect(local, "met2", Box(chosen[0].cx - 160, centre - 130, chosen[-1].cx + 160, centre + 130))
            if role == "source":
                row.source = strap
            else:
                row.drain[devices[0]] = strap
        row.gate[devices[0]] = pads[devices[0]]
    else:
        # gate tracks
        if len(devices) == 1:
            row.gate[devices[0]] = pads[devices[0]]
        else:
            for t, name in enumerate(devices):
                centre = -710 - t * TRACK
                for pad in pads[name]:
                    rect(local, "met1", Box(pad.cx - 130, centre - 160, pad.cx + 130, pad.y1))
                    rect(local, "via", Box(pad.cx - 75, centre - 75, pad.cx + 75, centre + 75))
                ends = [pad.cx for pad in pads[name]]
                row.gate[name] = rect(local, "met2", Box(min(ends) - 160, centre - 130, max(ends) + 160, centre + 130))

        # drain tracks
        centres = {name: w + 400 + t * TRACK for t, name in enumerate(devices)}
        for k in range(1, count + 1, 2):
            name = fingers[k - 1]
            strip, centre = strips[k], centres[name]
            rect(local, "met1", Box(strip.x0, strip.y0, strip.x1, centre + 160))
            rect(local, "via", Box(strip.cx - 75, centre - 75, strip.cx + 75, centre + 75))
        for name in devices:
            ends = [strips[k].cx for k in range(1, count + 1, 2) if fingers[k - 1] == name]
            centre = centres[name]
            row.drain[name] = rect(local, "met2", Box(min(ends) - 160, centre - 130, max(ends) + 160, centre + 130))

        # source strap
        bottom = max(centres.values()) + 160 + 200
        for k in range(0, count + 1, 2):
            rect(local, "met1", Box(strips[k].x0, strips[k].y0, strips[k].x1, bottom))
        row.source = rect(local, "met1", Box(strips[0].x0, bottom, strips[-1 if count % 2 == 0 else -2].x1, bottom + source_strap))

    row.strips = strips
    (left, low), (right, high) = local.bounding_box()
    row.outline = Box(nm(left), nm(low), nm(right), nm(high))
    if gate == "top":
        for polygon in local.polygons:
            polygon.mirror((0, w / 2000), (1, w / 2000))
        flip = lambda box: box.flipped(w)
        row.diff, row.outline, row.source = flip(row.diff), flip(row.outline), flip(row.source)
        row.gate = {name: [flip(b) for b in value] if isinstance(value, list) else flip(value) for name, value in row.gate.items()}
        row.drain = {name: flip(value) for name, value in row.drain.items()}
        row.strips = [flip(strip) for strip in row.strips]
    for polygon in local.polygons:
        polygon.translate(x / 1000, y / 1000)
        cell.add(polygon)
    shift = lambda box: box.moved(x, y)
    row.diff, row.outline, row.source = shift(row.diff), shift(row.outline), shift(row.source)
    row.gate = {name: [shift(b) for b in value] if isinstance(value, list) else shift(value) for name, value in row.gate.items()}
    row.drain = {name: shift(value) for name, value in row.drain.items()}
    row.strips = [shift(strip) for strip in row.strips]
    return row



# MOS chains

@dataclass
class Chain:
    diff: Box
    outline: Box
    gates: list
    strips: list


def mos_chain(cell, model, w, l, gates, strips, x=0, y=0):
    """Fingers of width w and length l on one diffusion from (x, y), for series as well as parallel gates.

    gates[k] names the net of finger k and strips[k] the net of the strip left of it, so strips holds one
    name more. Each run of like gates is contacted below the diffusion. Returns the met1 pad of each run and
    the met1 that covers each strip's contacts, as (net, box), for the caller to wire.
    """
    polarity, lvt = MOS[model]
    if model == "pfet_01v8_lvt" and l < 350:
        raise ValueError("an LVT PMOS gate must be at least 350 nm long")
    if len(strips) != len(gates) + 1:
        raise ValueError(f"{len(gates)} fingers need {len(gates) + 1} strips, not {len(strips)}")

    # gate runs
    runs = []
    for k, name in enumerate(gates):
        if runs and runs[-1][0] == name:
            runs[-1][2] = k
        else:
            runs.append([name, k, k])
    overhang = {}
    for name, first, last in runs:
        span = (last - first + 1) * l + (last - first) * SD
        for k in range(first, last + 1):
            overhang[k] = snap(-(-(330 - span) // 2), False) if span < 330 else 0

    # finger places, spread where two narrow contact bars would meet
    places, left = [], SD
    for k in range(len(gates)):
        if k:
            space = SD if gates[k] == gates[k - 1] else max(SD, overhang[k - 1] + overhang[k] + 210)
            left = places[-1] + l + space
        places.append(left)
    fingers = [Box(x0, 0, x0 + l, w) for x0 in places]
    length = fingers[-1].x1 + SD

    diff = rect(cell, "diff", Box(x, y, x + length, y + w))
    rect(cell, "nsdm" if polarity == "n" else "psdm", diff.grow(IMPLANT))
    if polarity == "p":
        rect(cell, "nwell", diff.grow(NWELL))
    if lvt:
        rect(cell, "lvtn", bounds(fingers).grow(LVTN).moved(x, y))

    # source and drain strips
    centres = [SD // 2] + [snap((one.x1 + other.x0) // 2) for one, other in zip(fingers, fingers[1:])] + [length - SD // 2]
    contacts = [(net, strip_contacts(cell, x + centre, y, y + w)) for net, centre in zip(strips, centres)]

    # gate runs contacted below
    pads, npc = [], []
    for name, first, last in runs:
        span = Box(fingers[first].x0, 0, fingers[last].x1, w)
        if span.width < 330:
            span = span.grow(overhang[first], 0)
        bar = rect(cell, "poly", Box(span.x0, -490, span.x1, -160).moved(x, y))
        licon = bounds(cuts(cell, "licon", bar.grow(-80), 170, 170))
        npc.append(licon.grow(100))
        li = rect(cell, "li1", Box(licon.x0 - 80, licon.y0, licon.x1 + 80, licon.y1))
        mcon = bounds(cuts(cell, "mcon", li, 170, 190))
        low = mcon.y1 + 30 - 320
        pad = Box(min(mcon.x0 - 60, mcon.cx - 160), low, max(mcon.x1 + 60, mcon.cx + 160), low + 320)
        pads.append((name, rect(cell, "met1", pad)))
        for k in range(first, last + 1):
            rect(cell, "poly", Box(fingers[k].x0, -160, fingers[k].x1, w + 130).moved(x, y))
    rect(cell, "npc", bounds(npc))

    outline = bounds([diff] + [pad for _, pad in pads] + [box for _, box in contacts])
    return Chain(diff=diff, outline=outline, gates=pads, strips=contacts)


# taps and guard rings

def guard_ring(cell, inside, polarity, width=TAP):
    """Tap ring just outside the box inside; an n ring sits in an nwell that covers the ring and all within."""
    outer = inside.grow(width)
    sides = [
        Box(outer.x0, outer.y0, outer.x1, inside.y0), Box(outer.x0, inside.y1, outer.x1, outer.y1),
        Box(outer.x0, inside.y0, inside.x0, inside.y1), Box(inside.x1, inside.y0, outer.x1, inside.y1),
    ]
    implant = "psdm" if polarity == "p" else "nsdm"
    for k, side in enumerate(sides):
        rect(cell, "tap", side)
        if k < 2:
            licon = bounds(cuts(cell, "licon", side.grow(-140, -60), 170, 170))
            cuts(cell, "mcon", Box(side.x0 + 90, licon.y0, side.x1 - 90, licon.y1), 170, 190)
        else:
            licon = bounds(cuts(cell, "licon", Box(side.x0 + 60, inside.y0 + 120, side.x1 - 60, inside.y1 - 120), 170, 170))
            cuts(cell, "mcon", Box(licon.x0, inside.y0 + 130, licon.x1, inside.y1 - 130), 170, 190)
    li = Box(outer.x0 + 60, outer.y0 + 60, outer.x1 - 60, outer.y1 - 60)
    for part in ring_parts(li, li.grow(-170)):
        rect(cell, "li1", part)
    met = Box(outer.x0 + 30, outer.y0 + 30, outer.x1 - 30, outer.y1 - 30)
    for part in ring_parts(met, met.grow(-(width - 60))):
        rect(cell, "met1", part)
    for part in ring_parts(outer.grow(IMPLANT), inside.grow(-IMPLANT)):
        rect(cell, implant, part)
    if polarity == "n":
        rect(cell, "nwell", outer.grow(NWELL))
    return met


def ring_parts(outer, inner):
    return [
        Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]


# cap_mim_m3_1

@dataclass
class Mim:
    capm: Box
    top: Box
    bottom: Box


def mim(cell, w, l, x=0, y=0, via_pitch=800):
    """capm of w by l at (x, y) on a met3 bottom plate, its top plate reached through via3 to met4."""
    capm = rect(cell, "capm", Box(x, y, x + w, y + l))
    bottom = rect(cell, "met3", capm.grow(140))
    cuts(cell, "via3", capm.grow(-140), 200, via_pitch - 200)
    top = rect(cell, "met4", capm)
    return Mim(capm=capm, top=top, bottom=bottom)


# res_high_po

HEAD = 2160
SLOT = 2000


@dataclass
class Resistor:
    body: Box
    ends: tuple
    dummies: list
    outline: Box


def res_high_po(cell, w, l, x=0, y=0, dummies=1, gap=500, across=False):
    """res_high_po strip with its marker exactly l long from (x, y), and dummy strips either side.

    The strip runs up, or to the right when across. Each end carries the 0.19 um slots in a poly head
    of 2.16 um and is strapped on li1 and met1. Returns the met1 of each end, the first terminal's
    (lower, or right) first, and the met1 ends of every dummy.
    """
    local = gdstk.Cell("resistor")
    strips = [k * (w + gap) for k in range(-dummies, dummies + 1)]
    ends, spare = None, []
    for k, left in enumerate(strips):
        body = Box(left, 0, left + w, l)
        rect(local, "poly", Box(left, -HEAD, left + w, l + HEAD))
        rect(local, "polyres", body)
        metals = []
        for head in (Box(left, -HEAD, left + w, 0), Box(left, l, left + w, l + HEAD)):
            count, offset = fit(w - 160, 190, 520)
            near = head.y1 - 80 - SLOT if head.y1 == 0 else head.y0 + 80
            for i in range(count):
                slot_x = left + 80 + offset + i * 710
                rect(local, "licon", Box(slot_x, near, slot_x + 190, near + SLOT))
            li = rect(local, "li1", head)
            mcon = bounds(cuts(local, "mcon", li.grow(0, -20), 170, 190))
            metals.append(rect(local, "met1", Box(li.x0, mcon.y0 - 60, li.x1, mcon.y1 + 60).union(mcon.grow(30, 60))))
        if k == dummies:
            ends, main = tuple(metals), body
        else:
            spare.append(tuple(metals))
    poly = Box(strips[0], -HEAD, strips[-1] + w, l + HEAD)
    marked = poly.grow(200)
    if marked.width < 1270:
        marked = marked.grow(snap((1270 - marked.width + GRID) // 2, False), 0)
    for layer in ("rpm", "psdm"):
        rect(local, layer, marked)
    rect(local, "npc", poly.grow(100))

    # a quarter turn to the left puts the first end on the right
    if across:
        move = lambda box: Box(x + l - box.y1, y + box.x0, x + l - box.y0, y + box.x1)
        for polygon in local.polygons:
            polygon.rotate(pi / 2)
            polygon.translate((x + l) / 1000, y / 1000)
    else:
        move = lambda box: box.moved(x, y)
        for polygon in local.polygons:
            polygon.translate(x / 1000, y / 1000)
    cell.add(*local.polygons)
    return Resistor(body=move(main), ends=tuple(map(move, ends)), dummies=[tuple(map(move, pair)) for pair in spare],
                    outline=move(marked))


# schematic sizes

@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict

    @property
    def w(self):
        return nm(self.params["w"])

    @property
    def l(self):
        return nm(self.params["l"])


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: dict


def read_spice(path):
    """The first subcircuit of a block's SPICE file: its ports and each device's nets, model and sizes."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text.strip() and not text.lstrip().startswith("*"):
            lines.append(text.strip())
    subcircuit = None
    for text in lines:
        words = text.split()
        head = words[0].lower()
        if head == ".subckt" and subcircuit is None:
            subcircuit = Subcircuit(words[1], words[2:], {})
        elif head == ".ends":
            if subcircuit:
                break
        elif subcircuit and head.startswith("x"):
            params = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", text)}
            positional = [word for word in words[1:] if "=" not in word]
            model = positional[-1]
            nets = positional[:-1]
            values = {key: float(value) for key, value in params.items() if re.fullmatch(r"[-+0-9.eE]+", value)}
            subcircuit.devices[words[0]] = Device(words[0], nets, model.removeprefix("sky130_fd_pr__"), values)
    if subcircuit is None:
        raise ValueError(f"{path} holds no subcircuit")
    return subcircuit
