import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from macslew.measure import MeasureError, read_wave

# model bins start at L 0.15 um (0.35 um for pfet_01v8_lvt) and W 0.42 um
DEVICES = {
    "nfet_01v8": (1, (0.15, 0.18, 0.25, 0.5, 1, 2, 4)),
    "nfet_01v8_lvt": (1, (0.15, 0.18, 0.25, 0.5, 1, 2, 4)),
    "pfet_01v8": (-1, (0.15, 0.18, 0.25, 0.5, 1, 2, 4)),
    "pfet_01v8_lvt": (-1, (0.35, 0.5, 1, 2, 4)),
}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
COLUMNS = ("l_um", "vgs", "id_per_um", "gm_id", "ft_hz", "gain", "gain_per_um")
PARAMETERS = ("id", "gm", "gds", "cgg")

WIDTH = 5.0
DIFFUSION = 0.29
VDS = 0.9
VGS_STOP = 1.8
VGS_STEP = 0.01
MIN_ROWS = 5
RUN_TIMEOUT = 900


class TableError(Exception):
    pass


def table_name(device, corner, temp=27):
    if float(temp) == 27:
        return f"{device}_{corner}.csv"
    return f"{device}_{corner}_{float(temp):g}c.csv"


def model_library():
    root = os.path.abspath(os.environ.get("PDK_ROOT") or "/opt/pdk")
    return Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def instances():
    found = []
    for device, (polarity, lengths) in DEVICES.items():
        for length in lengths:
            found.append((f"xm{len(found) + 1}", device, polarity, length))
    return found


def vector(instance, device, parameter):
    return f"@m.{instance}.msky130_fd_pr__{device}[{parameter}]"


def deck(corner, temp, library, output):
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    lines = [
        f"* macslew gm/id characterization, sky130 {corner}, {temp:g} C",
        f".lib {library} {corner}",
        f".temp {temp:g}",
        "",
        "* pfets sit with source and bulk at ground and gate and drain below it",
        "vgn gn 0 0",
        "egp gp 0 gn 0 -1",
        f"vdn dn 0 {VDS}",
        f"vdp dp 0 {-VDS}",
        "",
    ]
    for instance, device, polarity, length in instances():
        drain, gate = ("dn", "gn") if polarity > 0 else ("dp", "gp")
        lines.append(
            f"{instance} {drain} {gate} 0 0 sky130_fd_pr__{device} w={WIDTH:g} l={length:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")

    vectors = [vector(instance, device, parameter)
               for instance, device, _, _ in instances() for parameter in PARAMETERS]
    lines += ["", ".control", "set num_threads=1"]
    for instance, device, _, _ in instances():
        lines.append("save " + " ".join(vector(instance, device, parameter) for parameter in PARAMETERS))
    lines += [
        f"dc vgn 0 {VGS_STOP} {VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {output} " + " ".join(vectors),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(corner, temp, library, directory):
    label = f"{corner} {temp:g} C"
    directory.mkdir(parents=True, exist_ok=True)
    deck_path = directory / "gmid.sp"
    output = directory / "op.txt"
    log = directory / "ngspice.log"
    if output.exists():
        output.unlink()
    deck_path.write_text(deck(corner, temp, library, output.name))

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=directory, stdin=subprocess.DEVNULL,
                                    stdout=handle, stderr=subprocess.STDOUT, env=environment, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise TableError(f"{label}: ngspice did not finish in {RUN_TIMEOUT} s (log {log})") from None
    except OSError as error:
        raise TableError(f"{label}: cannot start ngspice ({error.strerror})") from None

    # progress output shares lines with messages, so look for errors anywhere in a line
    errors = [match.group(0).strip() for match in re.finditer(r"\berror\b.*", log.read_text(errors="replace"), re.I)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise TableError(f"{label}: ngspice failed: {detail} (log {log})")
    if not output.exists():
        raise TableError(f"{label}: ngspice wrote no {output} (log {log})")

    try:
        return read_wave(output)
    except MeasureError as error:
        raise TableError(f"{label}: garbled ngspice output: {error}") from None


def convert(wave, label):
    vgs = np.arange(round(VGS_STOP / VGS_STEP) + 1) * VGS_STEP
    sweep = wave.get("v-sweep")
    if sweep is None or sweep.size != vgs.size or np.max(np.abs(sweep - vgs)) > 1e-6:
        raise TableError(f"{label}: ngspice output has no complete v-sweep column")

    rows = {device: [] for device in DEVICES}
    for instance, device, _, length in instances():
        values = {}
        for parameter in PARAMETERS:
            name = vector(instance, device, parameter)
            if name not in wave:
                raise TableError(f"{label}: ngspice output lacks {name}")
            values[parameter] = np.abs(wave[name])
        if np.any(values["id"] <= 0) or np.any(values["gds"] <= 0) or np.any(values["cgg"] <= 0):
            raise TableError(f"{label}: {device} L={length:g} has zero id, gds or cgg in the sweep")

        gm_id = values["gm"] / values["id"]
        ft = values["gm"] / (2 * math.pi * values["cgg"])
        gain = values["gm"] / values["gds"]
        for index in range(vgs.size):
            rows[device].append((length, vgs[index], values["id"][index] / WIDTH, gm_id[index],
                                 ft[index], gain[index], gain[index] / length))
    return rows


def write_table(path, rows, comment):
    temporary = path.with_name(path.name + ".tmp")
    with open(temporary, "w") as handle:
        handle.write(f"# {comment}\n")
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(f"{row[0]:g},{row[1]:.4f}," + ",".join(f"{value:.6e}" for value in row[2:]) + "\n")
    os.replace(temporary, path)


def read_table(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"{path}: cannot read table ({error.strerror})") from None

    body = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]
    if not body:
        raise TableError(f"{path}: empty table")
    number, header = body[0]
    if [field.strip() for field in header.split(",")] != list(COLUMNS):
        raise TableError(f"{path}:{number}: bad header, expected {','.join(COLUMNS)}")

    curves = {}
    for number, line in body[1:]:
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: non-numeric field") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: non-finite value")
        if values[0] <= 0:
            raise TableError(f"{path}:{number}: length must be positive")
        curves.setdefault(values[0], []).append(values)

    if not curves:
        raise TableError(f"{path}: table has no data rows")
    table = {}
    for length in sorted(curves):
        data = np.array(curves[length])
        if len(data) < MIN_ROWS:
            raise TableError(f"{path}: L={length:g} has {len(data)} rows, at least {MIN_ROWS} are needed")
        if np.any(np.diff(data[:, 1]) <= 0):
            raise TableError(f"{path}: L={length:g} vgs is not strictly increasing")
        table[length] = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    return table


def _temperatures(text):
    try:
        return [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise TableError(f"bad temperature list {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m macslew.tables")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--temps", default="27")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    try:
        corners = [item.strip() for item in args.corners.split(",") if item.strip()]
        unknown = [corner for corner in corners if corner not in CORNERS]
        if unknown or not corners:
            raise TableError(f"unknown corner {', '.join(unknown) or '(none given)'}, use {','.join(CORNERS)}")
        temperatures = _temperatures(args.temps)
        if not temperatures:
            raise TableError("no temperature given")
        if args.jobs < 1:
            raise TableError("--jobs must be at least 1")
        if shutil.which("ngspice") is None:
            raise TableError("ngspice not found on PATH")
        library = model_library()
        if not library.is_file():
            raise TableError(f"sky130 model library not found at {library} (check PDK_ROOT)")
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    runs = [(corner, temp) for corner in corners for temp in temperatures]

    def job(run):
        corner, temp = run
        directory = out / "run" / f"{corner}_{temp:g}c"
        rows = convert(simulate(corner, temp, library, directory), f"{corner} {temp:g} C")
        for device, device_rows in rows.items():
            comment = (f"written by macslew.tables from ngspice, sky130 {corner}, {temp:g} C, "
                       f"|vds| {VDS} V, w {WIDTH:g} um, nf 1")
            write_table(out / table_name(device, corner, temp), device_rows, comment)
        return run

    failures = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(job, run): run for run in runs}
        for future, (corner, temp) in futures.items():
            try:
                future.result()
                print(f"tables: {corner} {temp:g} C done")
            except TableError as error:
                failures.append(str(error))
                for device in DEVICES:
                    (out / table_name(device, corner, temp)).unlink(missing_ok=True)

    for failure in failures:
        print(f"tables: {failure}", file=sys.stderr)
    if failures:
        return 1
    print(f"tables: {len(runs) * len(DEVICES)} tables in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
