from pathlib import Path

import gdstk

from devices import Box, bounds, guard_ring, label, mim, read_spice, rect, res_high_po, snap, via_stack

SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "macslew_comp.spice"

# met3 of the resistor's top plate stack keeps 1.34 um from capm, Magic's rule for unrelated met3
PLATE_CLEARANCE = 2000
CAP_GAP = 2000
RING_MARGIN = 600
DUMMY_GAP = 500


def build(schematic=SCHEMATIC):
    circuit = read_spice(schematic)
    cell = gdstk.Cell(circuit.name)
    caps = [device for device in circuit.devices.values() if device.model == "cap_mim_m3_1"]
    resistors = [device for device in circuit.devices.values() if device.model == "res_high_po"]
    paths = [(cap, next(res for res in resistors if cap.nets[0] in res.nets[:2])) for cap in caps]
    ground = resistors[0].nets[2]

    # capacitors on one bottom plate
    plates, x = [], 0
    for cap, _ in paths:
        plates.append(mim(cell, cap.w, cap.l, x, 0))
        x = plates[-1].capm.x1 + CAP_GAP
    bottom = rect(cell, "met3", bounds(plate.bottom for plate in plates))
    label(cell, "met3", caps[0].nets[1], bottom.x0 + 500, bottom.cy)

    # nulling resistors across, under their capacitors
    groups = []
    for plate, (cap, res) in zip(plates, paths):
        if res.nets[0] != cap.nets[0]:
            raise ValueError(f"{res.name} must meet {cap.name} at its first terminal")
        w, l = res.w, res.l
        y = bottom.y0 - PLATE_CLEARANCE - (2 * w + DUMMY_GAP + 200)
        groups.append((res_high_po(cell, w, l, plate.capm.cx - snap(l // 2), y, gap=DUMMY_GAP, across=True), plate, res))
    ring = guard_ring(cell, bounds(group[0].outline for group in groups).grow(RING_MARGIN), "p")
    label(cell, "met1", ground, ring.x0 + 115, ring.cy)

    for strip, plate, res in groups:
        near, far = strip.ends

        # top plate through met4
        pads = via_stack(cell, Box(near.x1 - 1000, near.y0, near.x1, near.y1), "met1", "met4", draw_bottom=False)
        rect(cell, "met4", Box(pads["met4"].x0, pads["met4"].y0, pads["met4"].x1, plate.capm.y0 + 1000))

        # gate end down past the ring on met2
        pads = via_stack(cell, Box(far.x0, far.y0, far.x0 + 400, far.y1), "met1", "met2", draw_bottom=False)
        lead = rect(cell, "met2", Box(pads["met2"].cx - 200, ring.y0 - 1000, pads["met2"].cx + 200, pads["met2"].y1))
        label(cell, "met2", res.nets[1], lead.cx, lead.y0 + 200)

        # dummies tied to the nearer side of the ring
        left = strip.body.cx < ring.cx
        for ends in strip.dummies:
            span = bounds(ends)
            rect(cell, "met1", Box(ring.x0 if left else span.x0, span.cy - 150, span.x1 if left else ring.x1, span.cy + 150))
    return cell
