#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# slice_mismatch.py  whole slice over seeded mismatch samples
# ---------------------------------------------------------------------------
"""Run the whole slice at tt over seeded mismatch samples and print code, split and errors."""

import argparse
import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gen_slice_bench as bench  # noqa: E402
import slice_runs  # noqa: E402

FIGURES = ("trim_code", "split_mv", "errors", "access_ns", "ready_cycles")


def table(results, short):
    """The summary, and whether any sample left a figure untaken."""
    lines = [f"slice at tt with mismatch, {'read-back only' if short else 'whole plan'}",
             "seed  " + "  ".join(f"{name:>12s}" for name in FIGURES)]
    failed = False
    for seed, figures in results.items():
        values = [figures.get(name, "not printed") for name in FIGURES]
        lines.append(f"{seed:4d}  " + "  ".join(f"{value:>12s}" for value in values))
        failed |= not all(slice_runs.is_number(value) for value in values)
    return "\n".join(lines) + "\n", failed


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=5, help="seeds 1 to N")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once, one thread each;"
                        " by default as many as the free memory holds")
    parser.add_argument("--short", action="store_true",
                        help="stop after words 1023 and 1015 are read back, to try the run out")
    args = parser.parse_args(argv)
    try:
        jobs = slice_runs.runs_at_once(args.jobs)
    except slice_runs.RunError as error:
        sys.exit(f"slice_mismatch: {error}")

    corner = slice_runs.corners()["tt"]
    plan = bench.slice_plan(pattern=not args.short)
    deck = bench.slice_deck(pattern=not args.short)
    folder = slice_runs.ROOT / "build" / "slice_mismatch"
    folder.mkdir(parents=True, exist_ok=True)
    seeds = range(1, args.samples + 1)

    def one(seed):
        try:
            return slice_runs.run("slice", deck, folder / f"seed{seed}", corner, seed=seed, plan=plan)
        except slice_runs.RunError as error:
            return {name: f"not taken ({error})" for name in FIGURES}

    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(seeds, pool.map(one, seeds)))

    text, failed = table(results, args.short)
    (folder / "summary.txt").write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
