import argparse
import os
import sys

import numpy as np

from macslew.tables import DEVICES, TableError, read_table, table_name

ALIASES = {
    "nfet": "nfet_01v8",
    "nfet_lvt": "nfet_01v8_lvt",
    "pfet": "pfet_01v8",
    "pfet_lvt": "pfet_01v8_lvt",
}
LENGTH_MATCH = 1e-6
BRANCH_DIP = 0.02


class SizingError(Exception):
    pass


def device_name(dev):
    name = dev.strip().lower().removeprefix("sky130_fd_pr__")
    name = ALIASES.get(name, name)
    if name not in DEVICES:
        raise SizingError(f"unknown device {dev!r}, use one of {', '.join(list(ALIASES) + list(DEVICES))}")
    return name


def load_table(path):
    try:
        return read_table(path)
    except TableError as error:
        raise SizingError(str(error)) from None


def _branch_start(gm_id):
    # walk from the strong-inversion end towards low vgs while gm/ID rises.
    # pfet_01v8 has bumps of under 1% in moderate inversion, so only a dip of
    # more than BRANCH_DIP below the peak so far ends the branch.
    peak = gm_id[-1]
    start = gm_id.size - 1
    for index in range(gm_id.size - 2, -1, -1):
        if gm_id[index] < peak * (1 - BRANCH_DIP):
            break
        if gm_id[index] >= peak:
            peak = gm_id[index]
            start = index
    return start


def _at_length(curve, gmid, length):
    gm_id = curve["gm_id"]
    start = _branch_start(gm_id)
    if start == gm_id.size - 1:
        raise SizingError(f"L={length:g}: gm/ID does not fall with vgs at the top of the sweep")

    highest, lowest = gm_id[start], gm_id[-1]
    if gmid > highest:
        raise SizingError(f"gm/ID {gmid:g} is above the largest in the table ({highest:.3g} at L={length:g})")
    if gmid < lowest:
        raise SizingError(f"gm/ID {gmid:g} is below the smallest in the table ({lowest:.3g} at L={length:g})")

    index = start + int(np.flatnonzero(gm_id[start:] >= gmid)[-1])
    if index == gm_id.size - 1:
        index -= 1
    fraction = (gmid - gm_id[index]) / (gm_id[index + 1] - gm_id[index])

    def between(values):
        return float(values[index] + fraction * (values[index + 1] - values[index]))

    point = {name: between(curve[name]) for name in ("vgs", "ft_hz", "gain")}
    point["id_per_um"] = float(np.exp(between(np.log(curve["id_per_um"]))))
    return point


def operating_point(table, gmid, l):
    if not gmid > 0:
        raise SizingError(f"gm/ID must be positive, got {gmid:g}")
    lengths = sorted(table)
    if not lengths:
        raise SizingError("empty table")
    if l < lengths[0] * (1 - LENGTH_MATCH) or l > lengths[-1] * (1 + LENGTH_MATCH):
        raise SizingError(f"L={l:g} um is outside the table ({lengths[0]:g} to {lengths[-1]:g} um)")

    for length in lengths:
        if abs(l - length) <= LENGTH_MATCH * length:
            return _at_length(table[length], gmid, length)

    upper = next(length for length in lengths if length > l)
    lower = max(length for length in lengths if length < l)
    below = _at_length(table[lower], gmid, lower)
    above = _at_length(table[upper], gmid, upper)
    fraction = (l - lower) / (upper - lower)
    return {name: below[name] + fraction * (above[name] - below[name]) for name in below}


def size(table, gmid, l, id):
    if not id > 0:
        raise SizingError(f"drain current must be positive, got {id:g}")
    point = operating_point(table, gmid, l)
    return id / point["id_per_um"], point["vgs"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m macslew.size")
    parser.add_argument("--dev", required=True)
    parser.add_argument("--gmid", type=float, required=True)
    parser.add_argument("--l", type=float, required=True)
    parser.add_argument("--id", type=float, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--tables", default="build/tables")
    args = parser.parse_args(argv)

    try:
        device = device_name(args.dev)
        table = load_table(os.path.join(args.tables, table_name(device, args.corner, args.temp)))
        point = operating_point(table, args.gmid, args.l)
        width, vgs = size(table, args.gmid, args.l, args.id)
    except SizingError as error:
        print(f"size: {error}", file=sys.stderr)
        return 2

    print(f"W = {width:.4g} um")
    print(f"Vgs = {vgs:.4f} V")
    print(f"id density = {point['id_per_um']:.4g} A/um")
    print(f"fT = {point['ft_hz'] / 1e9:.4g} GHz")
    print(f"gain = {point['gain']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
