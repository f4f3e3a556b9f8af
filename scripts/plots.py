#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  trim sweep and access curve plots of the datasheet
# ---------------------------------------------------------------------------
"""Draw the datasheet's trim sweep and access curve plots from the run outputs."""

import argparse
import collections
import csv
import math
import os
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import slice_runs  # noqa: E402

ROOT = slice_runs.ROOT

SWEEP_DIR     = ROOT / "build" / "trim_sweep"
SWEEP_PNG     = ROOT / "doc" / "trim_sweep.png"
ACCESS_CSV    = ROOT / "build" / "access_curves" / "access.csv"
ACCESS_PNG    = ROOT / "doc" / "access_curves.png"
CODES         = range(8)
SWEEP_HEADER  = ["code", "split_mv", "access_ns", "errors"]
ACCESS_HEADER = ["source", "vdd", "qload_ff", "access_ns"]
SOURCES       = ("model", "transistors")

# Code 0 must fire SAE before the designed margin of the sense amplifier.
CODE_ZERO_MAX_MV = 90

WIDTH_IN  = 6.4
HEIGHT_IN = 3.8
DPI       = 100

SweepRow    = collections.namedtuple("SweepRow", "code split_mv access_ns errors")
AccessPoint = collections.namedtuple("AccessPoint", "source vdd qload_ff access_ns")

SWEEP_ROW  = re.compile(r"\s*(\d+)\s+(-?\d+\.\d+)\s+(no Q edge|\d+\.\d+)\s+(\d+)\s*")
NO_FIGURE  = re.compile(r"\s*(\d+)\s+no figure: (.*)")


class PlotError(Exception):
    """An input that cannot be plotted as it stands."""


# ---------------------------------------------------------------------------
# trim sweep summaries
# ---------------------------------------------------------------------------

def read_text(path):
    try:
        return pathlib.Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None


def read_summary(path, corner):
    """Every code of one corner's summary, checked against the corner of the limits."""
    lines = read_text(path).splitlines()
    title = f"corner {corner.name}: {corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C"
    if not lines or lines[0] != title:
        raise PlotError(f"{path}: the first line is not '{title}'")
    if len(lines) < 2 or lines[1].split() != SWEEP_HEADER:
        raise PlotError(f"{path}: the second line is not the header '{'  '.join(SWEEP_HEADER)}'")

    rows = {}
    for number, line in enumerate(lines[2:], 3):
        missing = NO_FIGURE.fullmatch(line)
        if missing:
            raise PlotError(f"{path} line {number}: code {missing.group(1)} has no figure ({missing.group(2)})")
        match = SWEEP_ROW.fullmatch(line)
        if not match:
            raise PlotError(f"{path} line {number} is not a code, split, access and error count: '{line}'")
        code = int(match.group(1))
        if code not in CODES or code in rows:
            raise PlotError(f"{path} line {number}: code {code} is out of range or given twice")
        access = None if match.group(3) == "no Q edge" else float(match.group(3))
        rows[code] = SweepRow(code, float(match.group(2)), access, int(match.group(4)))

    absent = [str(code) for code in CODES if code not in rows]
    if absent:
        raise PlotError(f"{path}: no row for code {', '.join(absent)}")
    return [rows[code] for code in CODES]


def read_sweep(folder, corners):
    """The summary of every corner of the limits, in the limits' order."""
    folder = pathlib.Path(folder)
    return {name: read_summary(folder / name / "summary.txt", corner) for name, corner in corners.items()}


def split_limit(path=slice_runs.LIMITS):
    """The least split after calibration that the limits allow, in mV."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    for spec in table.get("spec", []):
        if spec.get("name") == "split" and "min" in spec:
            return float(spec["min"])
    raise PlotError(f"{path} has no row split with a min")


# ---------------------------------------------------------------------------
# access table
# ---------------------------------------------------------------------------

def read_access(path):
    """Access points of the model and the transistors, each supply of the transistors on a model curve."""
    lines = read_text(path).splitlines()
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None or [name.strip() for name in header] != ACCESS_HEADER:
        raise PlotError(f"{path}: the header is not '{','.join(ACCESS_HEADER)}'")

    points, seen = [], set()
    for row in reader:
        number = reader.line_num
        if len(row) != len(ACCESS_HEADER):
            raise PlotError(f"{path} line {number} does not hold {len(ACCESS_HEADER)} fields")
        source = row[0].strip()
        if source not in SOURCES:
            raise PlotError(f"{path} line {number}: source '{source}' is neither {' nor '.join(SOURCES)}")
        try:
            vdd, load, access = (float(field) for field in row[1:])
        except ValueError:
            raise PlotError(f"{path} line {number}: vdd, qload_ff and access_ns are not all numbers") from None
        if not all(math.isfinite(value) and value > 0 for value in (vdd, access)) \
                or not (math.isfinite(load) and load >= 0):
            raise PlotError(f"{path} line {number}: a value is not finite or not positive")
        key = (source, vdd, load)
        if key in seen:
            raise PlotError(f"{path} line {number}: {source} at {vdd:g} V and {load:g} fF is given twice")
        seen.add(key)
        points.append(AccessPoint(source, vdd, load, access))

    for source in SOURCES:
        if not any(point.source == source for point in points):
            raise PlotError(f"{path} holds no {source} point")
    curves = curve_supplies(points)
    for point in points:
        if point.source == "transistors" and point.vdd not in curves:
            raise PlotError(f"{path}: the transistor point at {point.vdd:g} V has no model curve of two loads or more")
    return points


def curve_supplies(points):
    """Supplies at which the model gives two loads or more."""
    loads = collections.defaultdict(set)
    for point in points:
        if point.source == "model":
            loads[point.vdd].add(point.qload_ff)
    return {vdd for vdd, found in loads.items() if len(found) >= 2}


def grouped(points, source, key):
    """Points of one source grouped by one field, each group sorted along the other axis."""
    groups = collections.defaultdict(list)
    for point in points:
        if point.source == source:
            groups[getattr(point, key)].append(point)
    other = "vdd" if key == "qload_ff" else "qload_ff"
    return {value: sorted(group, key=lambda point: getattr(point, other)) for value, group in sorted(groups.items())}


# ---------------------------------------------------------------------------
# drawing
# ---------------------------------------------------------------------------

def save(figure, output, description):
    """Write the PNG under a temporary name first, so that a failed run keeps the old picture."""
    output = pathlib.Path(output)
    partial = output.with_name(f".{output.name}.{os.getpid()}")
    metadata = {"Software": "scripts/plots.py", "Description": description}
    try:
        figure.savefig(partial, format="png", dpi=DPI, metadata=metadata, pil_kwargs={"optimize": True})
        os.replace(partial, output)
    except OSError as error:
        raise PlotError(f"cannot write {output}: {error.strerror}") from None
    finally:
        partial.unlink(missing_ok=True)
        plt.close(figure)


def plot_trim_sweep(sweep, corners, output, split_min_mv):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))

    # split per code, wrong reads crossed
    for name, rows in sweep.items():
        corner = corners[name]
        label = f"{name}  {corner.vdd:.2f} V  {corner.temp:g} C"
        line, = axes.plot([row.code for row in rows], [row.split_mv for row in rows], marker="o",
                          markersize=4, linewidth=1.2, label=label)
        wrong = [row for row in rows if row.errors]
        axes.plot([row.code for row in wrong], [row.split_mv for row in wrong], linestyle="none",
                  marker="x", markersize=9, color=line.get_color())

    # code 0 bound and split limit
    axes.axhline(CODE_ZERO_MAX_MV, color="0.35", linestyle="--", linewidth=0.9)
    axes.axhline(split_min_mv, color="0.35", linestyle=":", linewidth=1.1)
    axes.text(7.35, CODE_ZERO_MAX_MV, f"{CODE_ZERO_MAX_MV:g} mV\ncode 0 below", va="center", fontsize=7)
    axes.text(7.35, split_min_mv, f"{split_min_mv:g} mV\nsplit limit", va="center", fontsize=7)

    axes.set_xlim(-0.3, 8.4)
    axes.set_xticks(list(CODES))
    axes.set_xlabel("trim code")
    axes.set_ylabel("bitline split at SAE (mV)")
    axes.grid(True, color="0.9", linewidth=0.6)
    axes.plot([], [], linestyle="none", marker="x", color="0.2", label="wrong bits read")
    axes.legend(fontsize=7, loc="upper left", frameon=False)
    figure.tight_layout()
    save(figure, output, "bitline split at SAE per trim code, from the summaries of make trim-sweep-all")


def plot_access_curves(points, output):
    figure, (by_load, by_supply) = plt.subplots(1, 2, figsize=(WIDTH_IN, HEIGHT_IN), sharey=True)

    # against Q load, one curve per supply
    for vdd, curve in grouped(points, "model", "vdd").items():
        line, = by_load.plot([point.qload_ff for point in curve], [point.access_ns for point in curve],
                             linewidth=1.2, marker=".", label=f"model {vdd:.2f} V")
        measured = [point for point in points if point.source == "transistors" and point.vdd == vdd]
        by_load.plot([point.qload_ff for point in measured], [point.access_ns for point in measured],
                     linestyle="none", marker="o", markersize=5, markerfacecolor="none", color=line.get_color())
    by_load.set_xlabel("Q load (fF)")
    by_load.set_ylabel("read access CLK to Q (ns)")

    # against supply, one curve per Q load
    for load, curve in grouped(points, "model", "qload_ff").items():
        line, = by_supply.plot([point.vdd for point in curve], [point.access_ns for point in curve],
                               linewidth=1.2, marker=".", label=f"model {load:g} fF")
        measured = [point for point in points if point.source == "transistors" and point.qload_ff == load]
        by_supply.plot([point.vdd for point in measured], [point.access_ns for point in measured],
                       linestyle="none", marker="o", markersize=5, markerfacecolor="none", color=line.get_color())
    by_supply.set_xlabel("supply (V)")

    for axes in (by_load, by_supply):
        axes.plot([], [], linestyle="none", marker="o", markerfacecolor="none", color="0.2", label="transistors")
        axes.grid(True, color="0.9", linewidth=0.6)
        axes.legend(fontsize=7, frameon=False)
    figure.tight_layout()
    save(figure, output, "read access against Q load and supply, model curves and transistor points")


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------

def shown(path):
    """A path as the project names it, relative to the root where it lies inside."""
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    plots = parser.add_subparsers(dest="plot", required=True)
    sweep = plots.add_parser("trim-sweep", help="split at SAE per trim code at every corner")
    sweep.add_argument("--sweep-dir", default=SWEEP_DIR, help="folder of CORNER/summary.txt")
    sweep.add_argument("--output", default=SWEEP_PNG)
    access = plots.add_parser("access-curves", help="access against Q load and supply")
    access.add_argument("--csv", default=ACCESS_CSV, help="table with columns " + ",".join(ACCESS_HEADER))
    access.add_argument("--output", default=ACCESS_PNG)
    args = parser.parse_args(argv)

    try:
        if args.plot == "trim-sweep":
            corners = slice_runs.corners()
            results = read_sweep(args.sweep_dir, corners)
            plot_trim_sweep(results, corners, args.output, split_limit())
        else:
            plot_access_curves(read_access(args.csv), args.output)
    except (PlotError, slice_runs.RunError) as error:
        sys.exit(f"plots: {error}")
    print(f"wrote {shown(args.output)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
