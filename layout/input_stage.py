from dataclasses import dataclass
from pathlib import Path

import gdstk

from devices import (GRID, IMPLANT, LVTN, NWELL, SD, TAP, TRACK, Box, bounds, cuts, guard_ring, label, mos_chain, mos_row,
                     read_spice, rect, snap)

SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "macslew_input.spice"

ROW_GAP = 1200
RING_MARGIN = 600
WELL_GAP = 2000
SEGMENT_GAP = 600
COLUMN_PITCH = 1000
COLUMN_WIDTH = 400
COLUMN_END = 300
ESCAPE_WIDTH = 400
ESCAPE_PITCH = 1000
ROW_WIDTH = 47000
DUMMY = "DUMMY"

# finger count step and widest finger of each row, the step keeping each half of a matched row whole
FINGERS = {
    "input nmos": (4, 2000), "input pmos": (4, 4000), "nmos tail": (2, 2250), "pmos tail": (2, 3000),
    "top sources": (2, 3000), "top cascodes": (4, 10000), "mirror": (4, 2100), "bottom cascodes": (4, 2100),
}

# mirrors of the bias block's references take exactly the finger width that block draws them with, as the
# kit's current density at one bias moves by a quarter between 3 um and 10 um wide fingers
REFERENCE = {"nmos tail": 2250, "pmos tail": 3000, "top sources": 3000}


def finger_width(devices, step, widest, exact=None):
    """Finger count, a multiple of step, and the widest finger within widest that draws each device exactly."""
    widths = {device.w for device in devices}
    if len(widths) > 1:
        raise ValueError(f"{[device.name for device in devices]} share a row but differ in W")
    w = widths.pop()
    for count in range(step, w // GRID + 1, step):
        unit = w // count
        if unit <= widest and unit * count == w and unit % GRID == 0 and unit == (exact or unit):
            return count, unit
    width = f"exactly {exact}" if exact else f"at most {widest}"
    raise ValueError(f"{devices[0].name} W={w} nm has no even split into fingers of {width} nm")


def interleaved(first, second, count, fingers):
    """Finger lists of the fewest rows of at most fingers each that hold count fingers of two devices.

    One row with an even number of pairs each is mirrored about its middle. Otherwise every row alternates
    the pairs, and the rows start with either device in turn, so the two centroids meet within a pair.
    """
    pairs = count // 2
    if pairs % 2 == 0 and 2 * count <= fingers:
        half = [first, second] * (pairs // 2)
        return [[name for pair in half + half[::-1] for name in (pair, pair)]]
    for rows in range(1, pairs + 1):
        per_row = 2 * pairs // rows
        if 2 * pairs % rows == 0 and per_row % 2 == 0 and 2 * per_row <= fingers:
            return [[name for k in range(per_row) for name in [(first, second)[(k + r) % 2]] * 2] for r in range(rows)]
    raise ValueError(f"{first} and {second} do not fit rows of {fingers} fingers")


class Block:
    def __init__(self, circuit):
        self.circuit = circuit
        self.cell = gdstk.Cell(circuit.name)
        self.hits = {}
        self.rails = {}

    def net(self, device, terminal):
        return self.circuit.devices[device].nets["dgsb".index(terminal)]

    def hit(self, net, box, layer, row):
        self.hits.setdefault(net, []).append((box, layer, row.outline))

    def centred(self, draw, y):
        """Draws a row once into a probe to find its outline, then again centred on x = 0 from y up."""
        probe = draw(gdstk.Cell("probe"), 0, 0).outline
        return draw(self.cell, -snap((probe.x0 + probe.x1) // 2), y - probe.y0)

    def shared_rows(self, names, kind, y, dummies=False):
        """Two matched devices interleaved on one or more rows, bottom up from y; returns the rows."""
        first, second = (self.circuit.devices[name] for name in names)
        count, unit = finger_width([first, second], *FINGERS[kind], REFERENCE.get(kind))
        rows = []
        for fingers in interleaved(first.name, second.name, count, (ROW_WIDTH - SD) // (first.l + SD) - 4 * dummies):
            if dummies:
                fingers = [DUMMY] * 2 + fingers + [DUMMY] * 2
            rows.append(self.shared_row(names, first.model, unit, first.l, fingers, y))
            y = rows[-1].outline.y1 + ROW_GAP
        return rows

    def shared_row(self, names, model, unit, length, fingers, y):
        row = self.centred(lambda cell, x, y: mos_row(cell, model, unit, length, fingers, x, y), y)
        for name in row.gate:
            if name == DUMMY:
                for box in (row.gate[name], row.drain[name]):
                    self.hit(self.net(names[0], "s"), box, "met2", row)
            else:
                self.hit(self.net(name, "g"), row.gate[name], "met2", row)
                self.hit(self.net(name, "d"), row.drain[name], "met2", row)
        self.source(row, names[0])
        return row

    def single_row(self, name, kind, y):
        device = self.circuit.devices[name]
        count, unit = finger_width([device], *FINGERS[kind], REFERENCE.get(kind))
        row = self.centred(lambda cell, x, y: mos_row(cell, device.model, unit, device.l, [name] * count, x, y), y)
        for pad in row.gate[name]:
            self.hit(self.net(name, "g"), pad, "met1", row)
        self.hit(self.net(name, "d"), row.drain[name], "met2", row)
        self.source(row, name)
        return row

    def source(self, row, name):
        net = self.net(name, "s")
        if net in self.rails:
            self.rails[net].append(row.source)
        else:
            self.hit(net, row.source, "met1", row)

    def split_row(self, names, kind, y):
        """Two matched devices with sources of their own, each in two segments, mirrored as ABBA."""
        first, second = (self.circuit.devices[name] for name in names)
        count, unit = finger_width([first, second], *FINGERS[kind])
        segments = [first.name, second.name, second.name, first.name]
        row = self.centred(lambda cell, x, y: segmented(cell, first.model, unit, first.l, segments, count // 2, x, y), y)
        for (role, name), box in row.tracks.items():
            self.hit(self.net(name, role[0]), box, "met2", row)
        return row


@dataclass
class Segmented:
    outline: Box
    tracks: dict


def segmented(cell, model, w, l, segments, fingers, x=0, y=0):
    """Devices on diffusions of their own, side by side; segments[i] names the device of segment i.

    Each segment holds an even number of fingers, so both its ends are sources. Every strip rises on met1
    to a met2 track above the row, one for each device's drain and source, and the gate pads drop to a met2
    track for each device below it.
    """
    devices = list(dict.fromkeys(segments))
    polarity = "n" if model.startswith("n") else "p"
    roles = [(role, name) for role in ("drain", "source") for name in devices]
    tops = {key: y + w + 400 + t * TRACK for t, key in enumerate(roles)}
    bottoms = {name: y - 710 - t * TRACK for t, name in enumerate(devices)}
    reach = {key: [] for key in roles + [("gate", name) for name in devices]}
    shapes, left = [], x
    for name in segments:
        chain = mos_chain(cell, model, w, l, [name] * fingers, ["source", "drain"] * (fingers // 2) + ["source"], left, y)
        shapes.append(chain.outline)
        for role, strip in chain.strips:
            top = tops[role, name]
            rect(cell, "met1", Box(strip.x0, strip.y0, strip.x1, top + 160))
            rect(cell, "via", Box(strip.cx - 75, top - 75, strip.cx + 75, top + 75))
            reach[role, name].append(strip.cx)
        for _, pad in chain.gates:
            low = bottoms[name]
            rect(cell, "met1", Box(pad.cx - 130, low - 160, pad.cx + 130, pad.y1))
            rect(cell, "via", Box(pad.cx - 75, low - 75, pad.cx + 75, low + 75))
            reach["gate", name].append(pad.cx)
        left = chain.diff.x1 + SEGMENT_GAP

    # one implant, well and lvtn over the whole row, as the gaps are narrower than their spacing rules
    diffusion = Box(x, y, left - SEGMENT_GAP, y + w)
    shapes.append(rect(cell, "nsdm" if polarity == "n" else "psdm", diffusion.grow(IMPLANT)))
    if polarity == "p":
        shapes.append(rect(cell, "nwell", diffusion.grow(NWELL)))
    if "lvt" in model:
        rect(cell, "lvtn", diffusion.grow(LVTN - SD, LVTN))

    tracks = {}
    for (role, name), ends in reach.items():
        centre = tops[role, name] if role != "gate" else bottoms[name]
        tracks[role, name] = rect(cell, "met2", Box(min(ends) - 160, centre - 130, max(ends) + 160, centre + 130))
    return Segmented(bounds(shapes + list(tracks.values())), tracks)


def drop(cell, x, box, layer):
    """via2, and via1 below it from met1, where a column at x crosses a terminal; a met2 track is
    lengthened to the column where it ends short of it."""
    y = box.cy
    if layer == "met2" and not box.x0 + 200 <= x <= box.x1 - 200:
        rect(cell, "met2", Box(min(box.x0, x - 185), box.y0, max(box.x1, x + 185), box.y1))
    if layer == "met1":
        rect(cell, "via", Box(x - 75, y - 75, x + 75, y + 75))
    # low enough to keep 140 nm from a pad on the next track
    rect(cell, "met2", Box(x - 185, y - 145, x + 185, y + 145))
    rect(cell, "via2", Box(x - 100, y - 100, x + 100, y + 100))


def tap_bar(cell, ring, y, polarity):
    """A tap strip at y across the guard ring whose met1 is ring, joined to its sides."""
    tap = rect(cell, "tap", Box(ring.x0 - 30, y - TAP // 2, ring.x1 + 30, y + TAP // 2))
    # contacts clear of those on the ring's sides
    inner = tap.grow(-(TAP + 200), -60)
    licon = bounds(cuts(cell, "licon", inner, 170, 170))
    cuts(cell, "mcon", Box(inner.x0, licon.y0, inner.x1, licon.y1), 170, 190)
    rect(cell, "li1", Box(tap.x0 + 60, licon.y0, tap.x1 - 60, licon.y1))
    rect(cell, "met1", Box(tap.x0 + 30, y - 115, tap.x1 - 30, y + 115))
    rect(cell, "nsdm" if polarity == "n" else "psdm", tap.grow(IMPLANT))


def escape(cell, x, y, edge):
    """A met4 lead from the column at x to the block's edge."""
    rect(cell, "via3", Box(x - 100, y - 100, x + 100, y + 100))
    low, high = sorted((edge, x + (200 if edge < x else -200)))
    return rect(cell, "met4", Box(low, y - ESCAPE_WIDTH // 2, high, y + ESCAPE_WIDTH // 2))


def build(schematic=SCHEMATIC):
    circuit = read_spice(schematic)
    block = Block(circuit)
    cell = block.cell
    supply, ground = block.net("XMP4", "s"), block.net("XMN4", "s")
    block.rails = {supply: [], ground: []}

    # substrate side, bottom up: mirror, cascodes, tail, input pair
    mirror = block.shared_rows(["XMN4", "XMN5"], "mirror", 0)
    bottom_cascodes = block.split_row(["XMN6", "XMN7"], "bottom cascodes", mirror[-1].outline.y1 + ROW_GAP)
    nmos_tail = block.single_row("XMN3", "nmos tail", bottom_cascodes.outline.y1 + ROW_GAP)
    nmos_pair = block.shared_rows(["XMN1", "XMN2"], "input nmos", nmos_tail.outline.y1 + ROW_GAP, dummies=True)
    nmos = mirror + [bottom_cascodes, nmos_tail] + nmos_pair
    substrate = guard_ring(cell, bounds(row.outline for row in nmos).grow(RING_MARGIN), "p")
    for lower, upper in zip(nmos, nmos[1:]):
        tap_bar(cell, substrate, snap((lower.outline.y1 + upper.outline.y0) // 2), "p")

    # pmos pair in a well of its own on the tail node
    step = WELL_GAP + RING_MARGIN + TAP
    pmos_pair, = block.shared_rows(["XMP1", "XMP2"], "input pmos", substrate.y1 + step, dummies=True)
    tail = block.net("XMP1", "s")
    pair_well = guard_ring(cell, pmos_pair.outline.grow(RING_MARGIN), "n")
    rect(cell, "met1", Box(pair_well.x0, pmos_pair.source.y0, pair_well.x1, pmos_pair.source.y1))

    # supply well, bottom up: tail beside the pair, cascodes, sources
    pmos_tail = block.single_row("XMP3", "pmos tail", pair_well.y1 + step)
    top_cascodes = block.split_row(["XMP6", "XMP7"], "top cascodes", pmos_tail.outline.y1 + ROW_GAP)
    top_sources = block.shared_rows(["XMP4", "XMP5"], "top sources", top_cascodes.outline.y1 + ROW_GAP)
    pmos = [pmos_tail, top_cascodes] + top_sources
    well = guard_ring(cell, bounds(row.outline for row in pmos).grow(RING_MARGIN), "n")

    # taps between the rows, as the well is taller than the 15 um that latch-up allows from its ring
    for lower, upper in zip(pmos, pmos[1:]):
        tap_bar(cell, well, snap((lower.outline.y1 + upper.outline.y0) // 2), "n")

    # rails into their rings
    for net, ring in ((supply, well), (ground, substrate)):
        for strap in block.rails[net]:
            rect(cell, "met1", Box(ring.x0, strap.y0, ring.x1, strap.y1))
    label(cell, "met1", supply, well.cx, well.y1 - 115)
    label(cell, "met1", ground, substrate.cx, substrate.y0 + 115)

    # ports on the edges: inputs left, summing outputs right, bias lines down
    outline = bounds([well, substrate, pair_well]).grow(30)
    inputs = [block.net("XMN1", "g"), block.net("XMN2", "g")]
    outputs = [block.net("XMP7", "d"), block.net("XMP6", "d"), block.net("XMN7", "d"), block.net("XMN6", "d")]
    biases = [block.net(name, "g") for name in ("XMP4", "XMP6", "XMN3", "XMN6")]
    sides = {net: outline.x0 for net in inputs} | {net: outline.x1 for net in outputs}
    escapes = {}
    for net in sorted(sides, key=lambda net: mean(box.cy for box, *_ in block.hits[net])):
        y = snap(mean(box.cy for box, *_ in block.hits[net]))
        if escapes:
            y = max(y, max(escapes.values()) + ESCAPE_PITCH)
        escapes[net] = y

    # columns, mirror nets at equal distances either side of the middle
    spans = {}
    for net, hits in block.hits.items():
        levels = [box.cy for box, *_ in hits] + ([escapes[net]] if net in escapes else [])
        low = outline.y0 if net in biases else min(levels) - COLUMN_END
        spans[net] = (low, max(levels) + COLUMN_END)
    order = [
        (block.net("XMN1", "g"), block.net("XMN2", "g")),
        (block.net("XMN1", "d"), block.net("XMN2", "d")),
        (block.net("XMP1", "d"), block.net("XMP2", "d")),
        (block.net("XMN1", "s"),), (tail,),
        tuple(outputs[:2]), tuple(outputs[2:]),
        *[(net,) for net in biases],
    ]
    places = allocate(order, spans)
    if set(places) != set(block.hits):
        raise ValueError(f"nets without a column: {set(block.hits) - set(places)}")

    for net, x in places.items():
        low, high = spans[net]
        column = rect(cell, "met3", Box(x - COLUMN_WIDTH // 2, low, x + COLUMN_WIDTH // 2, high))
        for box, layer, limit in block.hits[net]:
            reach = limit if layer == "met2" else box
            if not reach.x0 + 200 <= x <= reach.x1 - 200:
                raise ValueError(f"the column of {net} at {x} misses its terminal {box}")
            drop(cell, x, box, layer)
        if net in escapes:
            lead = escape(cell, x, escapes[net], sides[net])
            label(cell, "met4", net, lead.x0 + 200 if sides[net] < x else lead.x1 - 200, lead.cy)
        elif net in circuit.ports:
            label(cell, "met3", net, x, column.y0 + 200)
    return cell


def mean(values):
    values = list(values)
    return sum(values) // len(values)


def allocate(order, spans):
    """Column places: pairs at -k and +k, single nets nearest the middle, sharing a place only where spans clear."""
    taken = {}

    def free(slot, net):
        low, high = spans[net]
        return all(high + COLUMN_PITCH <= other_low or other_high + COLUMN_PITCH <= low
                   for other_low, other_high in taken.get(slot, []))

    places = {}
    for group in order:
        if len(group) == 2:
            candidates = [(-k, k) for k in range(1, 100)]
        else:
            candidates = [(0,)] + [(sign * k,) for k in range(1, 100) for sign in (-1, 1)]
        slots = next(slots for slots in candidates if all(free(slot, net) for slot, net in zip(slots, group)))
        for slot, net in zip(slots, group):
            taken.setdefault(slot, []).append(spans[net])
            places[net] = slot * COLUMN_PITCH
    return places
