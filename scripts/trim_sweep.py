#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_sweep.py  bitline split at sense-enable for every trim code
# ---------------------------------------------------------------------------
"""Read words 1023 and 1015 of the slice at each trim code and print the split."""

import argparse
import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gen_slice_bench as bench  # noqa: E402
import slice_runs  # noqa: E402

CODES = range(8)


def sweep(corner, folder, jobs, codes=CODES):
    """Split and access at each code, or the reason why a code gave no figure."""
    def one(code):
        try:
            figures = slice_runs.run("read", bench.read_deck(code), folder / f"code{code}", corner)
            return (slice_runs.number(figures, "split_mv"), slice_runs.optional(figures, "access_ns"),
                    slice_runs.number(figures, "errors"))
        except slice_runs.RunError as error:
            return str(error)

    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        return dict(zip(codes, pool.map(one, codes)))


def table(corner, results):
    lines = [f"corner {corner.name}: {corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C",
             "code  split_mv  access_ns  errors"]
    for code, result in results.items():
        if isinstance(result, str):
            lines.append(f"{code:4d}  no figure: {result}")
        else:
            split, access, errors = result
            access = "no Q edge" if access is None else f"{access:.3f}"
            lines.append(f"{code:4d}  {split:8.1f}  {access:>9s}  {errors:6.0f}")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="a corner of signoff/figtide.limits.toml, or all")
    parser.add_argument("--codes", type=int, nargs="+", choices=CODES, help="only these codes")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once, one thread each;"
                        " by default as many as the free memory holds")
    args = parser.parse_args(argv)
    try:
        jobs = slice_runs.runs_at_once(args.jobs)
    except slice_runs.RunError as error:
        sys.exit(f"trim_sweep: {error}")

    corners = slice_runs.corners()
    if args.corner != "all" and args.corner not in corners:
        sys.exit(f"trim_sweep: no corner {args.corner}; the limits give {', '.join(corners)}")
    chosen = list(corners.values()) if args.corner == "all" else [corners[args.corner]]

    failed = False
    for corner in chosen:
        folder = slice_runs.ROOT / "build" / "trim_sweep" / corner.name
        results = sweep(corner, folder, jobs, args.codes or CODES)
        text = table(corner, results)
        (folder / "summary.txt").write_text(text)
        print(text, end="")
        failed |= any(isinstance(result, str) for result in results.values())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
