from pathlib import Path

import gdstk

from devices import GRID, IMPLANT, NWELL, TAP, Box, bounds, cuts, guard_ring, label, mos_row, read_spice, rect, snap, via_stack

SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "macslew_classab.spice"

ROW_GAP = 1000
PAIR_GAP = 2000
WELL_GAP = 2000
RING_MARGIN = 600
COLUMN_GAP = 800
COLUMN_PITCH = 900
COLUMN_WIDTH = 500
BRIDGE_PITCH = 1200
BRIDGE_WIDTH = 500
OUT_WIDTH = 3000
RAIL_STRAP = 1000
NARROWEST_FINGER = 420

# met2 over 3 um wide needs 0.28 um from other met2, more than the rows leave
WIDE_METAL = 2995

# from a row's outline out to the nwell of its ring, and from a ring's met1 out to that nwell
WELL_REACH = RING_MARGIN + TAP + NWELL
RING_WELL = NWELL + 30

# drawn widths stay within this of the schematic, well inside the 1 % of lvs
TOLERANCE = 0.004

# the sink and source copy the bias block's references, so they take its finger widths; the kit's
# current density moves by a third between 3 um and 12 um pmos fingers
WIDEST = {
    "floating pmos": 6000, "floating nmos": 2000, "switch": 2500, "sink": 2250, "source": 3000,
    "output pmos": 5000, "output nmos": 5000,
}


def units(devices, widest):
    """One finger width for all the devices where one fits, else each its own."""
    try:
        unit, _ = unit_of(devices, widest)
        return {device.name: unit for device in devices}
    except ValueError:
        return {device.name: unit_of([device], widest)[0] for device in devices}


def unit_of(devices, widest, shared=False):
    """Largest finger width that draws every device within TOLERANCE; a shared row allows one odd count."""
    for unit in range(snap(widest), NARROWEST_FINGER - 1, -GRID):
        counts = [round(device.w / unit) for device in devices]
        if any(count == 0 or abs(count * unit - device.w) > TOLERANCE * device.w for count, device in zip(counts, devices)):
            continue
        if shared and sum(count % 2 for count in counts) > 1:
            continue
        return unit, counts
    raise ValueError(f"no finger width up to {widest} nm draws {[device.name for device in devices]}")


def tap_strip(cell, box, join=200):
    """Upright p tap like a guard ring's side, its metals running join past the top into a ring."""
    rect(cell, "tap", box)
    licon = bounds(cuts(cell, "licon", Box(box.x0 + 60, box.y0 + 120, box.x1 - 60, box.y1 - 120), 170, 170))
    rect(cell, "li1", Box(box.x0 + 60, box.y0 + 20, box.x0 + 230, box.y1 + join))
    cuts(cell, "mcon", Box(licon.x0, box.y0 + 130, licon.x1, box.y1 - 130), 170, 190)
    rect(cell, "met1", Box(box.x0 + 30, box.y0 + 30, box.x1 - 30, box.y1 + join))
    rect(cell, "psdm", box.grow(IMPLANT))


def halves(count):
    """A finger count cut in two for two rows, the first half even."""
    first = 2 * (count // 4)
    return first, count - first


def centred(main, main_count, copy, copy_count):
    """Finger list with the copy's pairs in the middle of the main device's, odd fingers at the end."""
    pairs = main_count // 2
    left = pairs // 2
    order = [main] * (2 * left) + [copy] * (2 * (copy_count // 2)) + [main] * (2 * (pairs - left))
    return order + [main] * (main_count % 2) + [copy] * (copy_count % 2)


class Router:
    """Met2 leads from device terminals to met3 columns in a bank on either side of the block."""

    def __init__(self, cell, ports):
        self.cell = cell
        self.ports = ports
        self.hits = {"left": {}, "right": {}}
        self.blocked = {"left": [], "right": []}
        self.levels = {"left": {}, "right": {}}
        self.centres = {"left": {}, "right": {}}
        self.pins = {"left": {}, "right": {}}

    def reach(self, side, net, box, layer):
        if layer == "met1":
            if side == "left":
                end = Box(box.x0, box.y0, min(box.x1, box.x0 + 400), box.y1)
            else:
                end = Box(max(box.x0, box.x1 - 400), box.y0, box.x1, box.y1)
            box = via_stack(self.cell, end, "met1", "met2", draw_bottom=False)["met2"]
        self.hits[side].setdefault(net, []).append(box)

    def block(self, side, net, low, high):
        """A met2 band of net that crosses the whole bank."""
        self.blocked[side].append((net, low, high, low, high))

    def check(self, side):
        bands = list(self.blocked[side])
        for net, boxes in self.hits[side].items():
            for box in boxes:
                bands.append((net, box.cy - 130, box.cy + 130, box.cy - 185, box.cy + 185))
        for k, (one, low, high, pad_low, pad_high) in enumerate(bands):
            for other, low2, high2, pad_low2, pad_high2 in bands[k + 1:]:
                if one == other:
                    continue
                gap = min(max(pad_low2 - high, low - pad_high2), max(pad_low - high2, low2 - pad_high))
                if gap < 140:
                    raise ValueError(f"the leads of {one} and {other} near y = {low} nm would touch in the {side} bank")

    def place(self, side, edge, order):
        """Column centres from edge outwards, in the order given."""
        step = -COLUMN_PITCH if side == "left" else COLUMN_PITCH
        nets = [net for net in order if net in self.hits[side]]
        nets += sorted(net for net in self.hits[side] if net not in nets)
        for k, net in enumerate(nets):
            self.centres[side][net] = edge + k * step
        return self.centres[side]

    def draw(self, side):
        self.check(side)
        columns = {}
        for net, centre in self.centres[side].items():
            boxes = self.hits[side][net]
            for box in boxes:
                if side == "left":
                    lead = Box(centre, box.cy - 130, box.x0 + 10, box.cy + 130)
                else:
                    lead = Box(box.x1 - 10, box.cy - 130, centre, box.cy + 130)
                rect(self.cell, "met2", lead)
                via_stack(self.cell, Box(centre - 185, box.cy - 185, centre + 185, box.cy + 185), "met2", "met3")
            levels = sorted(box.cy for box in boxes)
            for low, high in zip(levels, levels[1:]):
                if high - low < 600:
                    rect(self.cell, "met2", Box(centre - 185, low, centre + 185, high))
            levels = sorted(levels + self.levels[side].get(net, []))
            low, high = levels[0] - 250, levels[-1] + 250
            columns[net] = rect(self.cell, "met3", Box(centre - COLUMN_WIDTH // 2, low, centre + COLUMN_WIDTH // 2, high))
            if net in self.ports:
                label(self.cell, "met3", net, centre, self.pins[side].get(net, columns[net].cy))
        return columns

    def bridge(self, net, y, west=None, east=None):
        """Met4 across every column of net, out to a labelled pin at west or east where given."""
        ends = []
        for side in ("left", "right"):
            if net in self.centres[side]:
                self.levels[side].setdefault(net, []).append(y)
                ends.append(self.centres[side][net])
        for centre in ends:
            via_stack(self.cell, Box(centre - 185, y - 185, centre + 185, y + 185), "met3", "met4")
        low = min(ends) if west is None else west
        high = max(ends) if east is None else east
        run = rect(self.cell, "met4", Box(low - 245, y - BRIDGE_WIDTH // 2, high + 245, y + BRIDGE_WIDTH // 2))
        if west is not None:
            label(self.cell, "met4", net, run.x0 + 200, y)
        if east is not None:
            label(self.cell, "met4", net, run.x1 - 200, y)


class Block:
    def __init__(self, circuit):
        self.circuit = circuit
        self.cell = gdstk.Cell(circuit.name)
        self.router = Router(self.cell, circuit.ports)
        self.units = {}

    def net(self, device, terminal):
        return self.circuit.devices[device].nets["dgsb".index(terminal)]

    def row(self, fingers, unit, x, y, align="left", gate="bottom", strap=400):
        """Draws a row whose outline has its lower edge at y and its left (or right, or centre) at x."""
        device = self.circuit.devices[fingers[0]]
        probe = mos_row(gdstk.Cell("probe"), device.model, unit, device.l, fingers, gate=gate, source_strap=strap).outline
        anchor = {"left": probe.x0, "right": probe.x1, "centre": probe.cx}[align]
        return mos_row(self.cell, device.model, unit, device.l, fingers, x - anchor, y - probe.y0, gate=gate, source_strap=strap)

    def single(self, name, x, y, align="left"):
        count = round(self.circuit.devices[name].w / self.units[name])
        return self.row([name] * count, self.units[name], x, y, align)

    def terminals(self, side, row, names, source=True):
        for name in names:
            gates = row.gate[name]
            for box in gates if isinstance(gates, list) else [gates]:
                self.router.reach(side, self.net(name, "g"), box, "met1" if isinstance(gates, list) else "met2")
            self.router.reach(side, self.net(name, "d"), row.drain[name], "met2")
        if source:
            self.router.reach(side, self.net(names[0], "s"), row.source, "met1")


def build(schematic=SCHEMATIC):
    circuit = read_spice(schematic)
    block = Block(circuit)
    cell, router, devices = block.cell, block.router, circuit.devices
    supply, ground, output = block.net("XMP6", "s"), block.net("XMN6", "s"), block.net("XMP6", "d")

    # finger widths shared by each original and its copies
    groups = [(("XMP1", "XMP2", "XMP4"), "floating pmos"), (("XMN1", "XMN2", "XMN4"), "floating nmos"),
              (("XMS1", "XMS2"), "switch"), (("XMN3",), "sink"), (("XMP5",), "source")]
    for names, kind in groups:
        block.units.update(units([devices[name] for name in names], WIDEST[kind]))
    top_unit, (top_copy, top_main) = unit_of([devices["XMP3"], devices["XMP6"]], WIDEST["output pmos"], shared=True)
    bottom_unit, (bottom_copy, bottom_main) = unit_of([devices["XMN5"], devices["XMN6"]], WIDEST["output nmos"], shared=True)

    # pairs sit either side of x = 0, the left ones led to the west bank and the right ones to the east
    left, right = -PAIR_GAP // 2, PAIR_GAP // 2
    placed = []

    # output nmos in two rows with its copy in the middle of each, source rail at the bottom
    outputs, y = [], 0
    for main, copy_count in zip(halves(bottom_main), halves(bottom_copy)):
        fingers = centred("XMN6", main, "XMN5", copy_count)
        outputs.append((block.row(fingers, bottom_unit, 0, y, "centre", gate="top", strap=RAIL_STRAP), fingers, "XMN6", "XMN5"))
        y = outputs[-1][0].outline.y1 + ROW_GAP
    bottom = outputs[-1][0]

    # switches, the vfn copy under the control nmos, the floating pairs
    switches = block.single("XMS1", left, y, "right"), block.single("XMS2", right, y)
    placed += [(switches[0], "XMS1", "left"), (switches[1], "XMS2", "right")]
    y = max(row.outline.y1 for row in switches) + ROW_GAP
    copy = block.single("XMN4", right, y)
    placed.append((copy, "XMN4", "right"))
    y = copy.outline.y1 + ROW_GAP
    floating = block.single("XMN1", left, y, "right"), block.single("XMN2", right, y)
    placed += [(floating[0], "XMN1", "left"), (floating[1], "XMN2", "right")]

    # vfp sink beside the vfp diode, whose well sits in the substrate ring under the control pmos
    y = max(row.outline.y1 for row in floating) + ROW_GAP
    sink = block.single("XMN3", left, y, "right")
    diode = block.single("XMP4", WELL_GAP // 2 + WELL_REACH, y + WELL_REACH)
    diode_ring = guard_ring(cell, diode.outline.grow(RING_MARGIN), "n")
    placed += [(sink, "XMN3", "left"), (diode, "XMP4", "right")]
    rows = [row for row, *_ in outputs] + [*switches, copy, *floating, sink]
    substrate = guard_ring(cell, bounds([row.outline for row in rows] + [diode_ring.grow(RING_WELL)]).grow(RING_MARGIN), "p")

    # substrate tap up the middle, since the ring alone leaves the pairs out of latch-up reach
    tap_strip(cell, Box(-TAP // 2, bottom.outline.y1 + ROW_GAP // 2, TAP // 2, substrate.y1 - TAP + 30))

    # floating source and control pmos, each in the well of its source
    y = substrate.y1 + WELL_GAP // 2 + WELL_REACH
    source_pmos = block.single("XMP1", -WELL_GAP // 2 - WELL_REACH, y, "right")
    control_pmos = block.single("XMP2", WELL_GAP // 2 + WELL_REACH, y)
    source_ring = guard_ring(cell, source_pmos.outline.grow(RING_MARGIN), "n")
    control_ring = guard_ring(cell, control_pmos.outline.grow(RING_MARGIN), "n")
    placed += [(source_pmos, "XMP1", "left"), (control_pmos, "XMP2", "right")]

    # vdd well: the vfn source, then the output pmos with its copy in the middle and the rail at the top
    y = max(source_ring.y1, control_ring.y1) + RING_WELL + WELL_GAP + WELL_REACH
    current = block.single("XMP5", 0, y, "centre")
    y = current.outline.y1 + ROW_GAP
    for main, copy_count in zip(halves(top_main), halves(top_copy)):
        fingers = centred("XMP6", main, "XMP3", copy_count)
        outputs.append((block.row(fingers, top_unit, 0, y, "centre", strap=RAIL_STRAP), fingers, "XMP6", "XMP3"))
        y = outputs[-1][0].outline.y1 + ROW_GAP
    top = outputs[-1][0]
    supply_ring = guard_ring(cell, bounds([current.outline] + [row.outline for row, *_ in outputs[2:]]).grow(RING_MARGIN), "n")

    # wells and rails tied
    rect(cell, "met1", Box(supply_ring.x0, top.source.y0, supply_ring.x1, supply_ring.y1))
    rect(cell, "met1", Box(substrate.x0, substrate.y0, substrate.x1, outputs[0][0].source.y1))
    for row, ring in [(current, supply_ring), (outputs[1][0], substrate), (outputs[2][0], supply_ring)]:
        rect(cell, "met1", Box(ring.x0, row.source.y0, ring.x1, row.source.y1))
    rect(cell, "met1", Box(substrate.x0, sink.source.y0, sink.source.x1, sink.source.y1))
    for row, ring in ((source_pmos, source_ring), (control_pmos, control_ring), (diode, diode_ring)):
        rect(cell, "met1", Box(ring.x0, row.source.y0, ring.x1, row.source.y1))
    label(cell, "met1", supply, supply_ring.cx, supply_ring.y1 - 500)
    label(cell, "met1", ground, substrate.cx, substrate.y0 + 500)

    # terminals to the banks
    for row, name, side in placed:
        block.terminals(side, row, [name], source=block.net(name, "s") != ground)
    block.terminals("right", current, ["XMP5"], source=False)
    for row, fingers, main, copy_name in outputs:
        for name in row.gate:
            gates = row.gate[name]
            for box in gates if isinstance(gates, list) else [gates]:
                router.reach("right", block.net(name, "g"), box, "met1" if isinstance(gates, list) else "met2")
        if copy_name in row.drain:
            router.reach("right", block.net(copy_name, "d"), row.drain[copy_name], "met2")

    # output plates over the output drains
    plates = []
    for row, fingers, main, _ in outputs:
        plate = bounds([row.diff, row.drain[main]])
        if plate.height > WIDE_METAL:
            if row.drain[main].y0 > row.diff.y0:
                plate = Box(plate.x0, plate.y1 - WIDE_METAL, plate.x1, plate.y1)
            else:
                plate = Box(plate.x0, plate.y0, plate.x1, plate.y0 + WIDE_METAL)
        plates.append((row, fingers, main, plate))
        router.block("right", output, plate.y0, plate.y1)

    # banks, inner nets nearest the rings and the summing nets outermost
    rings = [supply_ring, substrate, source_ring, control_ring]
    ports = [net for net in circuit.ports if net not in (supply, ground, output)]
    middle = [net for net in ports if net not in ("PA", "NA", "PG", "NG")]
    inner = sorted(net for net in router.hits["left"] if net not in ports)
    router.place("left", min(ring.x0 for ring in rings) - COLUMN_GAP, inner + middle + ["PA", "NA"])
    inner = sorted(net for net in router.hits["right"] if net not in ports)
    centres = router.place("right", max(ring.x1 for ring in rings) + COLUMN_GAP, inner + middle + ["PG", "NG"])

    # out on a wide met3 strap along the east edge
    x = max(centres.values()) + COLUMN_WIDTH // 2 + COLUMN_GAP
    strap = rect(cell, "met3", Box(x, min(plate.y0 for *_, plate in plates), x + OUT_WIDTH, max(plate.y1 for *_, plate in plates)))
    for row, fingers, name, plate in plates:
        rect(cell, "met2", Box(plate.x0, plate.y0, strap.x1, plate.y1))
        via_stack(cell, Box(strap.x0, plate.y0, strap.x1, plate.y1), "met2", "met3")
        for k, strip in enumerate(row.strips):
            if k % 2 and fingers[k - 1] == name:
                low, high = max(strip.y0, plate.y0 + 60), min(strip.y1, plate.y1 - 60)
                cuts(cell, "via", Box(strip.cx - 75, low + 85, strip.cx + 75, high - 85), 150, 170)
    label(cell, "met3", output, strap.cx, strap.cy)

    # shared nets bridged on met4; the input stage takes its nets at the west edge, compensation at the east
    west = min(router.centres["left"].values()) - COLUMN_PITCH
    east = strap.x1 + COLUMN_PITCH
    bridges = [(net, None, None) for net in router.centres["left"] if net in centres]
    bridges += [(net, west, east) for net in ("PG", "NG") if net in centres]
    bridges += [(net, west, None) for net in ("PA", "NA") if net in centres and net not in router.centres["left"]]
    y = substrate.cy - BRIDGE_PITCH * len(bridges) // 2
    for net, low, high in bridges:
        router.bridge(net, snap(y), low, high)
        y += BRIDGE_PITCH

    # bias and power-down nets down to the bottom edge, in the west bank where both banks have them
    for net in middle:
        side = "left" if net in router.centres["left"] else "right"
        router.levels[side].setdefault(net, []).append(substrate.y0 + 250)
        router.pins[side][net] = substrate.y0 + 250
    router.draw("left")
    router.draw("right")
    return cell
