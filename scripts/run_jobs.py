#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_jobs.py  ngspice runs at once from the free memory
# ---------------------------------------------------------------------------
"""Print how many slice-sized ngspice runs fit at once in the free memory."""

import argparse
import os
import sys

# Peak resident memory of one slice run at tt (README, section 4), with room
# for ngspice's growth at the slower corners, and what the rest of a run needs.
SLICE_RUN_MB = 2800
RESERVE_MB   = 1024


class MemoryShort(Exception):
    """Free memory that cannot be read, or that holds not even one run."""


def available_mb(text):
    """MemAvailable of a /proc/meminfo text, in MB."""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "MemAvailable:":
            if len(fields) != 3 or fields[2] != "kB":
                raise MemoryShort(f"meminfo line not understood: {line.strip()}")
            try:
                return int(fields[1]) / 1024
            except ValueError:
                raise MemoryShort(f"meminfo line not understood: {line.strip()}") from None
    raise MemoryShort("meminfo has no MemAvailable line")


def runs_at_once(free_mb, cores, run_mb=SLICE_RUN_MB, reserve_mb=RESERVE_MB):
    """Runs that fit beside the reserve, at most one a core; fewer than one is an error."""
    if cores < 1:
        raise MemoryShort(f"{cores} cores")
    fits = int((free_mb - reserve_mb) // run_mb)
    if fits < 1:
        raise MemoryShort(f"{free_mb / 1024:.1f} GB free holds no slice run of {run_mb / 1024:.1f} GB"
                           f" beside {reserve_mb / 1024:.1f} GB for the rest")
    return min(fits, cores)


def machine_runs(run_mb=SLICE_RUN_MB, meminfo="/proc/meminfo"):
    """Runs at once on this machine, and the free memory that decided it."""
    try:
        with open(meminfo, encoding="ascii") as handle:
            free = available_mb(handle.read())
    except OSError as error:
        raise MemoryShort(f"cannot read {meminfo}: {error.strerror}") from None
    return runs_at_once(free, os.cpu_count() or 1, run_mb), free


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-mb", type=int, default=SLICE_RUN_MB, help="peak memory of one run")
    args = parser.parse_args(argv)
    try:
        runs, free = machine_runs(args.run_mb)
    except MemoryShort as error:
        print(f"run_jobs: {error}", file=sys.stderr)
        return 1
    print(f"run_jobs: {free / 1024:.1f} GB free, {runs} runs at once", file=sys.stderr)
    print(runs)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
