#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# snm.py  read static noise margin from the butterfly curves
# ----------------------------------------------------------------------------

import bisect
import math
import os
import pathlib
import sys

# snm_q.txt has q swept and qb read, snm_qb.txt the reverse. Both hold the
# columns sweep, q, qb under a header line of vector names.
FILES = (("snm_q.txt", 0), ("snm_qb.txt", 1))
HEADER_ENDS = ("q)", "qb)")

# storage nodes of every cell but the measured one
STORAGE_NODES = 510

# Where the curves meet at a stable point, sweep noise leaves slivers of lobe
# well under this size, so a smaller margin means the cell is not bistable.
NOISE_V = 1e-3


class CurveError(Exception):
    pass


def read_curve(path, swept):
    """The (q, qb) points of one curve, checked, with the swept node rising."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise CurveError(f"cannot read {path}: {error}") from None
    if not lines or len(lines[0]) != 3 or not all(lines[0][k + 1].endswith(HEADER_ENDS[k]) for k in (0, 1)):
        raise CurveError(f"{path.name} does not start with the header 'sweep q qb'")
    points = []
    for number, row in enumerate(lines[1:], 2):
        try:
            sweep, q, qb = map(float, row)
        except ValueError:
            raise CurveError(f"{path.name} line {number} is not three numbers") from None
        if not all(map(math.isfinite, (sweep, q, qb))):
            raise CurveError(f"{path.name} line {number} holds a value that is not finite")
        points.append((q, qb))
    if len(points) < 10:
        raise CurveError(f"{path.name} holds {len(points)} points, too few for a curve")
    if any(later[swept] <= earlier[swept] for earlier, later in zip(points, points[1:])):
        raise CurveError(f"in {path.name} the swept node {('q', 'qb')[swept]} does not rise steadily")
    return points


def interpolate(curve, u):
    index = min(max(bisect.bisect_left(curve, (u, -math.inf)), 1), len(curve) - 1)
    (u0, v0), (u1, v1) = curve[index - 1], curve[index]
    return v1 if u1 == u0 else v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def lobes(forced_q, forced_qb):
    """Sides in volts of the largest squares in the lobe with q low and the lobe with q high."""

    # Turned by 45 degrees, a square's diagonal between the curves is the gap in v at one u.
    def turned(points):
        return sorted(((q - qb) / math.sqrt(2), (q + qb) / math.sqrt(2)) for q, qb in points)

    first, second = turned(forced_q), turned(forced_qb)
    low, high = max(first[0][0], second[0][0]), min(first[-1][0], second[-1][0])
    grid = sorted({u for u, _ in first + second if low <= u <= high})
    gaps = [interpolate(first, u) - interpolate(second, u) for u in grid]

    # runs of one sign, as [sign, largest gap]
    runs = []
    for gap in gaps:
        sign = (gap > 0) - (gap < 0)
        if sign and runs and runs[-1][0] == sign:
            runs[-1][1] = max(runs[-1][1], abs(gap))
        elif sign:
            runs.append([sign, abs(gap)])

    # In the q-low lobe the first curve lies beyond the second along the
    # diagonal, in the q-high lobe short of it. A cell of low gain can add small
    # eyes between the two, which hold no data.
    def largest(sign):
        return max((index for index, run in enumerate(runs) if run[0] == sign), key=lambda index: runs[index][1], default=None)

    upper, lower = largest(1), largest(-1)
    if upper is None or lower is None or upper > lower or min(runs[upper][1], runs[lower][1]) / math.sqrt(2) < NOISE_V:
        raise CurveError("the curves do not cross into two lobes, so the cell is not bistable")
    return runs[upper][1] / math.sqrt(2), runs[lower][1] / math.sqrt(2)


def midrail_nodes(path, expected):
    """Storage nodes of the other cells between 20% and 80% of VDD at the last saved point."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise CurveError(f"cannot read {path}: {error}") from None
    if len(lines) < 2 or any(len(line) != len(lines[0]) for line in lines[1:]):
        raise CurveError(f"{path.name} is not a header line over lines of values of its width")
    try:
        values = dict(zip(lines[0][1:], map(float, lines[-1][1:])))
    except ValueError:
        raise CurveError(f"{path.name} holds a value that is not a number") from None
    supply = values.pop("v(vdd)", None)
    if supply is None or not 0.5 < supply < 5.0:
        raise CurveError(f"{path.name} gives no supply level v(vdd)")
    if len(values) != expected:
        raise CurveError(f"{path.name} holds {len(values)} storage nodes, not {expected}")
    return sum(0.2 * supply < value < 0.8 * supply for value in values.values())


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise CurveError("give the run folder as an argument or in SIGNOFF_DIR")
    curves = [read_curve(pathlib.Path(folder, name), swept) for name, swept in FILES]
    upper, lower = lobes(*curves)
    midrail = midrail_nodes(pathlib.Path(folder, "storage.txt"), STORAGE_NODES)
    print(f"read_snm_mv = {1e3 * min(upper, lower):.1f}")
    print(f"midrail_nodes = {midrail}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CurveError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        sys.exit(1)
