from pathlib import Path

import gdstk

from devices import Box, bounds, guard_ring, label, mos_row, read_spice, rect, res_high_po, snap, via_stack

SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "macslew_bias.spice"

ROW_GAP = 1500
RING_MARGIN = 600
WELL_GAP = 2500
COLUMN_GAP = 1500
COLUMN_PITCH = 1200
COLUMN_WIDTH = 500
WIDEST_FINGER = 4500
DUMMY = "DUMMY"


def interleave(pairs):
    """Pairs of fingers per device, mirrored about the middle so each device shares one centroid."""
    half = []
    remaining = {name: count // 2 for name, count in pairs.items()}
    while any(remaining.values()):
        for name in pairs:
            if remaining[name]:
                half.append(name)
                remaining[name] -= 1
    middle = [name for name, count in pairs.items() if count % 2]
    return half + middle + half[::-1]


def fingers_of(devices, unit, dummies=False):
    """Finger list of a row: even finger counts interleaved, a last odd finger at the end."""
    pairs, single = {}, []
    for device in devices:
        count, rest = divmod(device.w, unit)
        if rest:
            raise ValueError(f"{device.name} W={device.w} nm is no multiple of the {unit} nm finger")
        pairs[device.name] = count // 2
        single += [device.name] * (count % 2)
    if len(single) > 1:
        raise ValueError(f"only one device of a row may have an odd finger count: {single}")
    order = [name for pair in interleave(pairs) for name in (pair, pair)]
    if dummies:
        order = [DUMMY] * 2 + order + [DUMMY] * 2
    return order + single


class Block:
    def __init__(self, circuit):
        self.circuit = circuit
        self.cell = gdstk.Cell(circuit.name)
        self.hits = {}

    def net(self, device, terminal):
        return self.circuit.devices[device].nets["dgsb".index(terminal)]

    def row(self, names, x, y, dummies=False):
        """Draws the devices named in one row whose outline starts at (x, y).

        A lone device is cut into fingers of at most WIDEST_FINGER. In a shared row the narrowest device
        gets a multiple of four fingers, so that each device has a mirrored half, and the others as many
        fingers of that width as their W holds.
        """
        devices = [self.circuit.devices[name] for name in names]
        if len({(device.model, device.l) for device in devices}) > 1:
            raise ValueError(f"{names} differ in model or L, so they cannot share a row")
        model, length = devices[0].model, devices[0].l
        if len(devices) == 1:
            count = -(-devices[0].w // WIDEST_FINGER)
            while devices[0].w % count or (devices[0].w // count) % 5:
                count += 1
            unit = devices[0].w // count
        else:
            narrowest, count = min(device.w for device in devices), 4
            while narrowest // count > WIDEST_FINGER:
                count += 4
            unit = snap(narrowest // count)
        fingers = fingers_of(devices, unit, dummies)
        probe = mos_row(gdstk.Cell("probe"), model, unit, length, fingers).outline
        return mos_row(self.cell, model, unit, length, fingers, x - probe.x0, y - probe.y0)

    def reach(self, net, box, layer):
        """A terminal on met1 or met2 that a met2 lead takes to the column of its net."""
        if layer == "met1":
            end = Box(max(box.x0, box.x1 - 400), box.y0, box.x1, box.y1)
            box = via_stack(self.cell, end, "met1", "met2", draw_bottom=False)["met2"]
        self.hits.setdefault(net, []).append(box)

    def columns(self, x):
        levels = sorted((box.cy, net) for net, boxes in self.hits.items() for box in boxes)
        for (low, one), (high, other) in zip(levels, levels[1:]):
            if one != other and high - low < 460:
                raise ValueError(f"the leads of {one} and {other} at {low} and {high} nm would touch at a column")
        for k, (net, boxes) in enumerate(sorted(self.hits.items())):
            centre = x + k * COLUMN_PITCH
            for box in boxes:
                rect(self.cell, "met2", Box(box.x1 - 10, box.cy - 130, centre, box.cy + 130))
                via_stack(self.cell, Box(centre - 185, box.cy - 185, centre + 185, box.cy + 185), "met2", "met3")
            levels = sorted(box.cy for box in boxes)
            for low, high in zip(levels, levels[1:]):
                if high - low < 600:
                    rect(self.cell, "met2", Box(centre - 185, low, centre + 185, high))
            low, high = levels[0] - 250, levels[-1] + 250
            column = rect(self.cell, "met3", Box(centre - COLUMN_WIDTH // 2, low, centre + COLUMN_WIDTH // 2, high))
            if net in self.circuit.ports:
                label(self.cell, "met3", net, centre, column.cy)


def build(schematic=SCHEMATIC):
    circuit = read_spice(schematic)
    block = Block(circuit)
    cell = block.cell
    devices = circuit.devices
    nmos = [name for name, device in devices.items() if device.model == "nfet_01v8"]
    nlvt = [name for name, device in devices.items() if device.model == "nfet_01v8_lvt"]
    pmos = [name for name, device in devices.items() if device.model.startswith("pfet")]
    resistor = next(device for device in devices.values() if device.model == "res_high_po")
    ground = devices[nmos[0]].nets[3]
    supply = devices[pmos[0]].nets[3]

    # pmos rows: like sizes on the rail share one row, every other pmos has its own
    groups = {}
    for name in pmos:
        device = devices[name]
        key = (device.w, device.l) if device.nets[2] == supply else name
        groups.setdefault(key, []).append(name)
    prows = sorted(groups.values(), key=len, reverse=True)

    # substrate side, bottom up: resistor, matched nmos, lvt nmos
    res = res_high_po(cell, resistor.w, resistor.l, 0, 0, across=True)
    detour = res.outline.y1 + 400
    matched = block.row(nmos, res.outline.x0, detour + ROW_GAP, dummies=True)
    lvt = block.row(nlvt, res.outline.x0, matched.outline.y1 + ROW_GAP)
    inside = bounds([res.outline, matched.outline, lvt.outline]).grow(RING_MARGIN)
    substrate = guard_ring(cell, inside, "p")
    label(cell, "met1", ground, substrate.x0 + 115, substrate.cy)

    # nwell side, bottom up: the matched rail pair first
    placed, y = [], substrate.y1 + WELL_GAP
    for names in prows:
        placed.append((block.row(names, substrate.x0 + 1000, y), names))
        y = placed[-1][0].outline.y1 + ROW_GAP
    well = guard_ring(cell, bounds(row.outline for row, _ in placed).grow(RING_MARGIN), "n")
    label(cell, "met1", supply, well.x0 + 115, well.cy)

    # rails into the rings
    rows = [(matched, nmos, substrate), (lvt, nlvt, substrate)] + [(row, names, well) for row, names in placed]
    for row, names, ring in rows:
        if block.net(names[0], "s") in (ground, supply):
            rect(cell, "met1", Box(ring.x0, row.source.y0, ring.x1, row.source.y1))

    # resistor ends, the far one over the top dummy, and the dummies tied to the ring
    block.reach(resistor.nets[0], res.ends[0], "met1")
    far = res.ends[1]
    pads = via_stack(cell, Box(far.x0, far.y0, far.x0 + 400, far.y1), "met1", "met2", draw_bottom=False)
    lead = rect(cell, "met2", Box(pads["met2"].cx - 130, pads["met2"].y0, pads["met2"].cx + 130, detour + 130))
    block.reach(resistor.nets[1], Box(lead.x0, detour - 130, lead.x1, detour + 130), "met2")
    for ends in res.dummies:
        rect(cell, "met1", Box(substrate.x0, ends[0].cy - 150, max(end.x1 for end in ends), ends[0].cy + 150))

    # dummy fingers tied to the left side of the ring
    side = substrate.x0 + 115
    for box in (matched.gate[DUMMY], matched.drain[DUMMY]):
        rect(cell, "met2", Box(side, box.cy - 130, box.x0 + 10, box.cy + 130))
        via_stack(cell, Box(side - 160, box.cy - 160, side + 160, box.cy + 160), "met1", "met2")

    # device terminals to the columns
    for row, names, _ in rows:
        for name in names:
            gates = row.gate[name]
            for box in gates if isinstance(gates, list) else [gates]:
                block.reach(block.net(name, "g"), box, "met1" if isinstance(gates, list) else "met2")
            block.reach(block.net(name, "d"), row.drain[name], "met2")
        source = block.net(names[0], "s")
        if source not in (ground, supply):
            block.reach(source, row.source, "met1")

    block.columns(max(substrate.x1, well.x1) + COLUMN_GAP)
    return cell
