#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py  slice benches at the corner crossings
# ---------------------------------------------------------------------------
"""Run the whole slice and its short benches through signoff at the crossings of the corners."""

import argparse
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gen_slice_bench as bench  # noqa: E402
import slice_runs  # noqa: E402

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/figtide.toml"

# name, corner of the limits, and what moves it to the crossing
CROSSINGS = [
    ("ss_1v62_85c", "ss", ["--at", "temp=85"]),
    ("ff_1v62_85c", "ff", ["--at", "vdd=1.62"]),
]

# signoff sim cannot move a corner's wires, so the slice at high R and C against
# ff devices runs in plain ngspice with the extracted array
WIRE_CROSSINGS = ["ff_rc_high"]
SLICE_FIGURES  = ("trim_code", "split_mv", "errors", "access_ns", "ready_cycles", "bitline_swing_mv",
                  "half_selected_min_v", "midrail_nodes")


def wire_crossing(folder):
    """The slice at ff with high wire R and C, as summary lines, and whether it failed."""
    corner = slice_runs.corners()["ff"]._replace(name="ff_rc_high", res="high", cap="high")
    try:
        figures = slice_runs.run("slice", bench.slice_deck(), folder, corner)
    except slice_runs.RunError as error:
        return [f"  not run: {error}"], True
    lines = [f"  {name} = {figures.get(name, 'not printed')}" for name in SLICE_FIGURES]
    return lines, not all(slice_runs.is_number(figures.get(name, "")) for name in SLICE_FIGURES)


# The sense offset row has samples. Two are the fewest that signoff takes, and
# they stand for the short run of that bench.
BENCHES = ["slice", "write", "standby", "snm", "sense"]
SAMPLES = "2"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", nargs="+", choices=BENCHES, default=BENCHES)
    names = [name for name, _, _ in CROSSINGS] + WIRE_CROSSINGS
    parser.add_argument("--crossings", nargs="+", choices=names, default=names)
    parser.add_argument("--jobs", type=int, help="ngspice runs at once, one thread each;"
                        " by default as many as the free memory holds")
    args = parser.parse_args(argv)
    try:
        jobs = slice_runs.runs_at_once(args.jobs)
    except slice_runs.RunError as error:
        sys.exit(f"crossings: {error}")

    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    summary, failed = [], 0
    for name, corner, moves in CROSSINGS:
        if name not in args.crossings:
            continue
        command = ["signoff", "sim", CONFIG, *args.benches, "--corner", corner, *moves,
                   "--samples", SAMPLES, "-j", str(jobs), "--out", str(folder / name)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log = " ".join(command) + "\n" + result.stdout + result.stderr
        (folder / f"{name}.log").write_text(log)
        rows = [line for line in result.stdout.splitlines() if line.startswith(("row ", "Not a sign-off"))]
        summary.append(f"{name}: signoff sim exit {result.returncode}")
        summary += [f"  {line}" for line in rows] or ["  no row was judged, see " + str(folder / f"{name}.log")]
        failed += result.returncode != 0 or not rows

    if "ff_rc_high" in args.crossings:
        lines, wrong = wire_crossing(folder / "ff_rc_high")
        summary += ["ff_rc_high: slice in ngspice, ff devices at 1.98 V 85 C with high R and C"] + lines
        failed += wrong

    text = "\n".join(summary) + "\n"
    (folder / "summary.txt").write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
