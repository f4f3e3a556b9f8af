#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# calibrate_then_move.py  calibrate at one extreme, read at the other
# ---------------------------------------------------------------------------
"""Calibrate the slice at one supply and temperature extreme and read at the other."""

import argparse
import concurrent.futures
import itertools
import pathlib
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gen_slice_bench as bench  # noqa: E402
import slice_runs  # noqa: E402

# Supply (V) and temperature (C) of the two extremes. Of the four corners of the
# box, these two moved the split at one code the most in the survey at tt (85 mV,
# against 21 mV between 1.62 V 85 C and 1.98 V -40 C); run --survey again after
# a change to the sense timing.
EXTREMES = ((1.62, -40.0), (1.98, -40.0))
SURVEY_CODES = (2, 4)


def limit(row, key):
    """A bar of the locked limits, so that the table is judged as the sign-off judges it."""
    with open(slice_runs.LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    for spec in table.get("spec", []):
        if spec.get("name") == row and key in spec:
            return float(spec[key])
    raise slice_runs.RunError(f"the limits have no {key} on row {row}")


def label(extreme):
    return f"{extreme[0]:.2f} V {extreme[1]:g} C"


def folder_name(corner, extreme):
    return f"{corner.name}_{extreme[0]:.2f}V_{extreme[1]:g}C".replace("-", "m")


def move(corner, first, second, folder):
    """Calibrate at the first extreme, then read at the second at the calibrated code."""
    calibrated = slice_runs.run("calibration", bench.calibration_deck(),
                                folder / ("calibrate_" + folder_name(corner, first)),
                                slice_runs.moved(corner, *first))
    code = int(slice_runs.number(calibrated, "trim_code"))
    slice_runs.number(calibrated, "ready_cycles")
    read = slice_runs.run("read", bench.read_deck(code),
                          folder / (f"read_code{code}_" + folder_name(corner, second)),
                          slice_runs.moved(corner, *second))
    return (code, slice_runs.number(read, "split_mv"), slice_runs.optional(read, "access_ns"),
            slice_runs.number(read, "errors"))


def survey(corner, folder, jobs):
    """Split at fixed codes at the four corners of the supply and temperature box."""
    points = list(itertools.product((1.62, 1.98), (-40.0, 85.0)))
    jobs_list = list(itertools.product(points, SURVEY_CODES))

    def one(job):
        point, code = job
        figures = slice_runs.run("read", bench.read_deck(code),
                                 folder / f"survey_code{code}_{folder_name(corner, point)}",
                                 slice_runs.moved(corner, *point))
        return slice_runs.number(figures, "split_mv")

    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        splits = dict(zip(jobs_list, pool.map(one, jobs_list)))
    lines = [f"split_mv at {corner.process} by supply and temperature",
             "extreme          " + "  ".join(f"code {code}" for code in SURVEY_CODES)]
    for point in points:
        lines.append(f"{label(point):15s}  " + "  ".join(f"{splits[(point, code)]:6.1f}" for code in SURVEY_CODES))
    lines.append("pair                            largest change of split at one code (mV)")
    for first, second in itertools.combinations(points, 2):
        change = max(abs(splits[(first, code)] - splits[(second, code)]) for code in SURVEY_CODES)
        lines.append(f"{label(first):15s} - {label(second):15s}  {change:6.1f}")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", help="process corners of the limits, all by default")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once, one thread each;"
                        " by default as many as the free memory holds")
    parser.add_argument("--survey", action="store_true",
                        help="only print the split at codes 2 and 4 at the four extremes of the first corner")
    parser.add_argument("--extremes", nargs=2, metavar="VDD,TEMP", help="another pair, as 1.62,85 1.98,-40")
    args = parser.parse_args(argv)
    try:
        jobs = slice_runs.runs_at_once(args.jobs)
    except slice_runs.RunError as error:
        sys.exit(f"calibrate_then_move: {error}")
    extremes = EXTREMES
    if args.extremes:
        try:
            extremes = tuple(tuple(float(value) for value in pair.split(",")) for pair in args.extremes)
        except ValueError:
            sys.exit("calibrate_then_move: give each extreme as VDD,TEMP")
        if any(len(pair) != 2 for pair in extremes):
            sys.exit("calibrate_then_move: give each extreme as VDD,TEMP")

    corners = slice_runs.corners()
    chosen = args.corners or list(corners)
    unknown = [name for name in chosen if name not in corners]
    if unknown:
        sys.exit(f"calibrate_then_move: no corner {', '.join(unknown)}; the limits give {', '.join(corners)}")
    folder = slice_runs.ROOT / "build" / "calibrate_then_move"
    folder.mkdir(parents=True, exist_ok=True)

    if args.survey:
        try:
            text = survey(corners[chosen[0]], folder, jobs)
        except slice_runs.RunError as error:
            sys.exit(f"calibrate_then_move: {error}")
        (folder / "survey.txt").write_text(text)
        print(text, end="")
        return 0

    split_min, access_max = limit("split", "min"), limit("access", "max")
    cases = [(corners[name], first, second) for name in chosen
             for first, second in (extremes, extremes[::-1])]

    def one(case):
        corner, first, second = case
        try:
            return move(corner, first, second, folder)
        except slice_runs.RunError as error:
            return str(error)

    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, cases))

    lines = [f"calibrated at one extreme, read at the other; split at least {split_min:g} mV,"
             f" access at most {access_max:g} ns",
             "process  calibrated at    read at          code  split_mv  access_ns  errors  verdict"]
    failed = 0
    for (corner, first, second), result in zip(cases, results):
        head = f"{corner.process:7s}  {label(first):15s}  {label(second):15s}"
        if isinstance(result, str):
            lines.append(f"{head}  no figure: {result}")
            failed += 1
            continue
        code, split, access, errors = result
        misses = [name for name, missed in (("split", split < split_min),
                                            ("access", access is None or access > access_max),
                                            ("errors", errors > 0)) if missed]
        failed += bool(misses)
        verdict = "met" if not misses else "missed " + ", ".join(misses)
        access = "no Q edge" if access is None else f"{access:.3f}"
        lines.append(f"{head}  {code:4d}  {split:8.1f}  {access:>9s}  {errors:6.0f}  {verdict}")
    text = "\n".join(lines) + "\n"
    (folder / "summary.txt").write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
