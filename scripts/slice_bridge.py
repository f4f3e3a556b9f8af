#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# slice_bridge.py  whole slice with 1 ns controller bridges
# ---------------------------------------------------------------------------
"""Run the whole slice at tt with the usual and with 1 ns bridge delays, and compare the codes."""

import argparse
import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gen_slice_bench as bench  # noqa: E402
import slice_runs  # noqa: E402

FIGURES  = ("trim_code", "split_mv", "errors", "access_ns", "ready_cycles")
VARIANTS = {"usual": bench.BRIDGE_PS, "1ns": (1000, 1000, 1000)}


def table(results):
    """The summary, and whether it fails: a figure untaken, or codes that differ."""
    lines = ["slice at tt, bridge delays to bits, to volts and cosimulation (ps)",
             "bridges          " + "  ".join(f"{name:>12s}" for name in FIGURES)]
    failed = False
    for name, figures in results.items():
        delays = "/".join(str(value) for value in VARIANTS[name])
        values = [figures.get(figure, "not printed") for figure in FIGURES]
        lines.append(f"{delays:<15s}  " + "  ".join(f"{value:>12s}" for value in values))
        failed |= not all(slice_runs.is_number(value) for value in values)
    codes = {figures.get("trim_code") for figures in results.values()}
    same = len(codes) == 1 and not failed
    lines.append("same code: " + ("yes" if same else "no"))
    return "\n".join(lines) + "\n", not same


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, help="ngspice runs at once, one thread each;"
                        " by default as many as the free memory holds")
    args = parser.parse_args(argv)
    try:
        jobs = slice_runs.runs_at_once(args.jobs)
    except slice_runs.RunError as error:
        sys.exit(f"slice_bridge: {error}")

    corner = slice_runs.corners()["tt"]
    plan = bench.slice_plan()
    folder = slice_runs.ROOT / "build" / "slice_bridge"

    def one(name):
        try:
            deck = bench.slice_deck(bridge_ps=VARIANTS[name])
            return slice_runs.run("slice", deck, folder / name, corner, plan=plan)
        except slice_runs.RunError as error:
            return {figure: f"not taken ({error})" for figure in FIGURES}

    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(VARIANTS, pool.map(one, VARIANTS)))

    text, failed = table(results)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "summary.txt").write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
