from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from devices import GRID, Box, bounds, guard_ring, label, mim, mos_chain, read_spice, rect, via_stack

SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "macslew_pd.spice"

UNIT = 500
WIDEST_FINGER = 2500
CHAIN_GAP = 1200
TRACK = 500
TRACK_GAP = 300
COLUMN_PITCH = 800
COLUMN_WIDTH = 400
RING_MARGIN = 600
RING_WIDTH = 290
RING_GAP = 1500
# Magic wants unrelated met3 some 1.34 um from capm; columns keep more
CAP_CLEARANCE = 1500
PLATE = 140

# bands bottom up; a band holds chains side by side, a chain its devices left to right,
# and a pair in brackets is a series stack, the device at the rail first. The delay capacitor
# takes the right end of the lowest band.
SUBSTRATE = [
    [["XMN7"], ["XMN14"]],
    [["XMN1", "XMN2", "XMN15", "XMN16", "XMN17", "XMN18", "XMN3", "XMN4", ("XMN6", "XMN5")],
     ["XMN8", "XMN9", "XMN10", "XMN11", "XMN12", "XMN13"]],
]
WELL = [
    [["XMP1", "XMP2", ("XMP13", "XMP14"), "XMP15", "XMP4", "XMP5", "XMP6"], ["XMP8", "XMP9", "XMP10", "XMP11"]],
    [["XMP12"]],
    [["XMP3"], ["XMP7"]],
]

# ports that leave through the bottom edge, the rest leave through the top
BELOW = ["EN", "IBIAS"]


@dataclass
class Placed:
    model: str
    w: int
    l: int
    gates: list
    strips: list
    shape: object
    x: int = 0


@dataclass
class Band:
    rail: str
    chains: list
    row: int = 0
    height: int = 0
    strap: Box = None
    tracks: dict = field(default_factory=dict)


def single(device, unit):
    count, rest = divmod(device.w, unit)
    if rest:
        raise ValueError(f"{device.name} W={device.w} nm is no multiple of the {unit} nm finger")
    drain, gate, source = device.nets[:3]
    return [gate] * count, [drain if k % 2 else source for k in range(count + 1)]


def series(lower, upper, unit):
    """The lower device at the rail and the upper one above it, two fingers each per repeat."""
    repeats, rest = divmod(lower.w, 2 * unit)
    if rest or lower.w != upper.w or upper.nets[2] != lower.nets[0]:
        raise ValueError(f"{lower.name} and {upper.name} are no stack of equal widths")
    rail, middle, out = lower.nets[2], lower.nets[0], upper.nets[0]
    bottom, top = lower.nets[1], upper.nets[1]
    return [bottom, top, top, bottom] * repeats, [rail, middle, out, middle] * repeats + [rail]


def plan(circuit, members):
    """Model, finger width, length, gate nets and strip nets of one chain."""
    groups = [[member] if isinstance(member, str) else list(member) for member in members]
    devices = [circuit.devices[name] for group in groups for name in group]
    if len({(device.model, device.l) for device in devices}) > 1:
        raise ValueError(f"{members} differ in model or L, so they cannot share a diffusion")
    model, length = devices[0].model, devices[0].l

    # a lone device in fingers of at most WIDEST_FINGER, with sources outside
    if len(devices) == 1:
        count = -(-devices[0].w // WIDEST_FINGER)
        if count > 1:
            count += count % 2
        unit = devices[0].w // count
        if unit * count != devices[0].w or unit % GRID:
            raise ValueError(f"{devices[0].name} W={devices[0].w} nm splits into no {count} fingers on the grid")
    else:
        unit = UNIT

    gates, strips = [], []
    for group in groups:
        if len(group) == 1:
            more, places = single(circuit.devices[group[0]], unit)
        else:
            more, places = series(circuit.devices[group[0]], circuit.devices[group[1]], unit)
        if strips and strips[-1] != places[0]:
            raise ValueError(f"{group} does not start on the strip {strips[-1]} before it")
        gates += more
        strips = strips[:-1] + places if strips else places
    return model, unit, length, gates, strips


def spread(wanted, first, last):
    """Column places on the pitch from first to last, each as near its wanted place as the others allow."""
    order = sorted(wanted, key=wanted.get)
    slots = (last - first) // COLUMN_PITCH + 1
    if len(order) > slots:
        raise ValueError(f"{len(order)} columns do not fit in {slots} places")
    index = []
    for net in order:
        near = round((wanted[net] - first) / COLUMN_PITCH)
        index.append(max(near, index[-1] + 1 if index else 0))
    for k in range(len(index) - 1, -1, -1):
        index[k] = min(index[k], slots - len(index) + k)
    return {net: first + k * COLUMN_PITCH for net, k in zip(order, index)}


def assign(spans):
    """Left-edge track assignment of {net: (x0, x1)}; returns {net: track} counted from the row out."""
    ends, tracks = [], {}
    for net in sorted(spans, key=lambda net: spans[net]):
        x0, x1 = spans[net]
        for t, end in enumerate(ends):
            if end + TRACK_GAP <= x0:
                ends[t] = x1
                tracks[net] = t
                break
        else:
            tracks[net] = len(ends)
            ends.append(x1)
    return tracks


def via1(cell, x, y):
    rect(cell, "via", Box(x - 75, y - 75, x + 75, y + 75))


def via2(cell, x, y):
    rect(cell, "via2", Box(x - 100, y - 100, x + 100, y + 100))
    rect(cell, "met2", Box(x - 185, y - 185, x + 185, y + 185))


def build(schematic=SCHEMATIC):
    circuit = read_spice(schematic)
    cell = gdstk.Cell(circuit.name)
    devices = circuit.devices
    ground = next(device.nets[3] for device in devices.values() if device.model.startswith("nfet"))
    supply = next(device.nets[3] for device in devices.values() if device.model.startswith("pfet"))
    cap = next(device for device in devices.values() if device.model == "cap_mim_m3_1")
    probe = gdstk.Cell("probe")

    # chains packed from the left, the last of a band against the right edge
    bands = []
    for region, rail in ((SUBSTRATE, ground), (WELL, supply)):
        for chains in region:
            placed = []
            for members in chains:
                model, w, l, gates, strips = plan(circuit, members)
                placed.append(Placed(model, w, l, gates, strips, mos_chain(probe, model, w, l, gates, strips)))
            bands.append(Band(rail, placed))
    right = 0
    footprint = cap.w + 2 * PLATE
    for b, band in enumerate(bands):
        x = 0
        for chain in band.chains:
            chain.x = x
            x += chain.shape.outline.x1 + CHAIN_GAP
        right = max(right, x + footprint if b == 0 else x - CHAIN_GAP)
    plate = Box(right - footprint, RING_MARGIN, right, RING_MARGIN + footprint)
    capm = plate.grow(-PLATE)
    for b, band in enumerate(bands):
        if len(band.chains) > 1:
            edge = plate.x0 - CHAIN_GAP if b == 0 else right
            band.chains[-1].x = edge - band.chains[-1].shape.outline.x1

    # terminals of each channel
    channels = {}
    for b, band in enumerate(bands):
        for chain in band.chains:
            for net, pad in chain.shape.gates:
                channels.setdefault((b, "gate"), {}).setdefault(net, []).append(chain.x + pad.cx)
            for net, box in chain.shape.strips:
                if net != band.rail:
                    channels.setdefault((b, "strip"), {}).setdefault(net, []).append(chain.x + box.cx)

    # columns for shared nets and ports
    seen = {}
    for key, nets in channels.items():
        for net, places in nets.items():
            seen.setdefault(net, []).extend(places)
    rails = (ground, supply)
    wanted = {}
    for net, places in seen.items():
        if net in rails:
            continue
        if net in circuit.ports or sum(net in nets for nets in channels.values()) > 1:
            places = sorted(places)
            wanted[net] = places[len(places) // 2]

    # columns that reach the lowest band or the bottom edge pass left of the capacitor
    clear = capm.x0 - CAP_CLEARANCE - COLUMN_WIDTH // 2
    held = {net for key in ((0, "gate"), (0, "strip")) for net in channels.get(key, {})} | set(BELOW) | {cap.nets[0]}
    for net in held & set(wanted):
        wanted[net] = min(wanted[net], clear)
    columns = spread(wanted, 200, right - 200)
    for net in held & set(columns):
        if columns[net] > clear:
            raise ValueError(f"the column of {net} at {columns[net]} nm would pass over the capacitor")

    # tracks
    for key, nets in channels.items():
        spans = {}
        for net, places in nets.items():
            ends = places + [columns[net]] if net in columns else places
            spans[net] = (min(ends) - 185, max(ends) + 185)
        bands[key[0]].tracks[key[1]] = (assign(spans), spans)

    # rows bottom up
    inside, start, floor = {}, 0, RING_MARGIN
    for b, band in enumerate(bands):
        if b and band.rail != bands[b - 1].rail:
            top = floor - TRACK_GAP + RING_MARGIN
            inside[bands[b - 1].rail] = Box(-RING_MARGIN, start, right + RING_MARGIN, top)
            start = top + 2 * RING_WIDTH + RING_GAP
            floor = start + RING_MARGIN
        gates = 1 + max(band.tracks["gate"][0].values())
        band.row = floor + 185 + (gates - 1) * TRACK + 710
        band.height = max(chain.w for chain in band.chains)
        if b == 1:
            # the columns over the capacitor start their clearance above it
            for side, tracks in band.tracks.items():
                for net, t in tracks[0].items():
                    if columns.get(net, 0) > clear:
                        offset = -710 - t * TRACK if side == "gate" else band.height + 400 + t * TRACK
                        band.row = max(band.row, capm.y1 + CAP_CLEARANCE + 250 - offset)
        strips = 1 + max(band.tracks["strip"][0].values())
        low = band.row + band.height + 400 + (strips - 1) * TRACK + 360
        band.strap = Box(-RING_MARGIN - RING_WIDTH + 30, low, right + RING_MARGIN + RING_WIDTH - 30, low + 400)
        floor = band.strap.y1 + TRACK_GAP
    inside[bands[-1].rail] = Box(-RING_MARGIN, start, right + RING_MARGIN, floor - TRACK_GAP + RING_MARGIN)

    # devices, stubs and tracks
    reach = {}
    for band in bands:
        terminals = {"gate": [], "strip": []}
        for chain in band.chains:
            shape = mos_chain(cell, chain.model, chain.w, chain.l, chain.gates, chain.strips, chain.x, band.row)
            terminals["gate"] += shape.gates
            for net, box in shape.strips:
                if net == band.rail:
                    rect(cell, "met1", Box(box.x0, box.y0, box.x1, band.strap.y1))
                else:
                    terminals["strip"].append((net, box))
        rect(cell, "met1", band.strap)
        for side, terminal in terminals.items():
            tracks, spans = band.tracks[side]
            centre = {}
            for net, t in tracks.items():
                if side == "gate":
                    centre[net] = band.row - 710 - t * TRACK
                else:
                    centre[net] = band.row + band.height + 400 + t * TRACK
                x0, x1 = spans[net]
                rect(cell, "met2", Box(x0, centre[net] - 130, x1, centre[net] + 130))
                if net in columns:
                    via2(cell, columns[net], centre[net])
                    reach.setdefault(net, []).append(centre[net])
            for net, box in terminal:
                y = centre[net]
                if side == "gate":
                    rect(cell, "met1", Box(box.cx - 130, y - 160, box.cx + 130, box.y1))
                else:
                    rect(cell, "met1", Box(box.x0, box.y0, box.x1, y + 160))
                via1(cell, box.cx, y)

    # rings and rails
    rings = {}
    for rail, polarity in ((ground, "p"), (supply, "n")):
        rings[rail] = guard_ring(cell, inside[rail], polarity)
    top = max(ring.y1 for ring in rings.values()) + 30
    bottom = min(ring.y0 for ring in rings.values()) - 30

    # delay capacitor, its bottom plate tied to the right side of the ring
    ring = rings[ground]
    mim(cell, cap.w, cap.l, capm.x0, capm.y0)
    tie = Box(ring.x1 - 800, plate.y0 + 500, ring.x1, plate.y0 + 1300)
    pads = via_stack(cell, tie, "met1", "met3")
    rect(cell, "met3", Box(plate.x1 - 500, pads["met3"].y0, pads["met3"].x1, pads["met3"].y1))
    top_plate, strap_y = cap.nets[0], capm.cy
    x = columns[top_plate]
    rect(cell, "met4", Box(x - 200, strap_y - 300, capm.x0 + 1000, strap_y + 300))
    rect(cell, "via3", Box(x - 100, strap_y - 100, x + 100, strap_y + 100))
    reach[top_plate].append(strap_y)

    # rail labels
    label(cell, "met1", ground, rings[ground].x0 + 1000, rings[ground].y0 + 115)
    label(cell, "met1", supply, rings[supply].x0 + 1000, rings[supply].y1 - 115)

    # columns and port labels
    for net, x in columns.items():
        low, high = min(reach[net]) - 250, max(reach[net]) + 250
        if net in circuit.ports:
            if net in BELOW:
                low = bottom
            else:
                high = top
        rect(cell, "met3", Box(x - COLUMN_WIDTH // 2, low, x + COLUMN_WIDTH // 2, high))
        if net in circuit.ports:
            label(cell, "met3", net, x, low + 300 if net in BELOW else high - 300)
    return cell
