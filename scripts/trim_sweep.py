#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_sweep.py  bitline split at sense-enable for every trim code
# ---------------------------------------------------------------------------
"""Read words 1023 and 1015 of the slice at each trim code and print the split."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gen_slice_bench as bench  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = {"tt": ("tt", 1.80, 27), "ss": ("ss", 1.62, -40), "ff": ("ff", 1.98, 85),
           "sf": ("sf", 1.62, 85), "fs": ("fs", 1.62, -40)}
FIGURE = re.compile(r"^split_mv\s*=\s*(\S+)\s*$", re.M)

PLAN = [
    dict(cen=0, wen=1, a=bench.address(15, 7), d=0, kind="read", expect=3, position=7),
    dict(cen=0, wen=1, a=bench.address(14, 7), d=0, kind="read", expect=0, position=7),
    dict(cen=1, wen=1, a=0, d=0, kind="idle"),
]


def background(row, column):
    """Word 1023 holds ones and word 1015 zeros, against the reads' expectations."""
    if column % 8 == 7 and row in (14, 15):
        return 1 if row == 15 else 0
    return bench.cell_background(row, column)


def deck(code, corner):
    process, vdd, temp = CORNERS[corner]
    lines = []
    bench.common_head(f"Figtide trim sweep, code {code} at {corner}", lines)
    lines[3:3] = [f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
                  f".param vdd={vdd}", f".temp {temp}"]
    for path in sorted((ROOT / "circuit").glob("*.spice")):
        if path.name not in ("slice.spice", "bitcell_array.spice"):
            lines.insert(3, f".include {path}")
    names = ["cen", "wen"] + [f"a{bit}" for bit in range(10)] + ["d0", "d1"]
    plan = PLAN
    bench.pin_sources([dict(step, oen=0) for step in plan], lines, names + ["oen"])
    bench.static_pins(lines, dict(trim0=code & 1, trim1=(code >> 1) & 1, trim2=(code >> 2) & 1,
                                  margin_en=0, margin_sign=0, ready=1))
    controls = ["trim0", "trim1", "trim2", "margin_en", "margin_sign", "ready"]
    bench.slice_instance(lines, {name: name for name in names + controls})
    bench.initial_conditions(lines, background)
    lines.append(".save v(clk) v(q0) v(q1) v(xslice.sae) v(xslice.bl7) v(xslice.blb7) v(xslice.bl15) v(xslice.blb15)")
    lines.append(".option klu")
    lines.append(f".tran 0.2n {bench.rise_ns(len(plan) - 1) + 5:.1f}n")
    bench.read_checks(lines, plan, access=False)
    lines.append(".end")
    return "\n".join(lines).replace("$ROOT", str(ROOT)) + "\n"


def split_of(log_text):
    """The split_mv figure of one ngspice log; a missing or garbled figure is an error."""
    found = FIGURE.findall(log_text)
    if len(found) != 1:
        raise ValueError(f"expected one split_mv line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise ValueError(f"split_mv is not a number: {found[0]!r}") from None


def run(code, corner, folder):
    path = folder / f"trim_{corner}_{code}.spice"
    path.write_text(deck(code, corner))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, ROOT=str(ROOT)))
    (folder / f"trim_{corner}_{code}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at code {code}, see {path.with_suffix('.log')}")
    return split_of(result.stdout)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    folder = ROOT / "build" / "trim_sweep"
    folder.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {code: pool.submit(run, code, args.corner, folder) for code in range(8)}
        try:
            splits = {code: future.result() for code, future in futures.items()}
        except (RuntimeError, ValueError) as error:
            sys.exit(f"trim_sweep: {error}")
    print(f"corner {args.corner}")
    print("code  split_mv")
    for code, split in splits.items():
        print(f"{code:4d}  {split:8.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
