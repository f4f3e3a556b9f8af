#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py  model against one slice read at a corner
# ---------------------------------------------------------------------------
"""Block runs, the model's parameter file, the model's calibration in Icarus, one slice read."""

import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_slice_bench as bench  # noqa: E402
import model_blocks as blocks  # noqa: E402
import slice_checks as checks  # noqa: E402

MODEL_SOURCES = ("rtl/calib_ctrl.sv", "model/figtide_model.sv", "bench/model_reads.sv")
MODEL_FIGURES = ("trim_code", "split_mv", "access_ns", "ready_cycles", "errors")
SPICEINIT     = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
SPICE_FAILED  = re.compile(r"(?im)^\s*(error\b|.*\berror:)|timestep too small|simulation\(s\) aborted")
VVP_NOTICE    = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")
ENVIRONMENT   = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS",
                 "SIGNOFF_VDD", "SIGNOFF_TEMP")


class BenchError(Exception):
    """A run or a figure that the bench cannot take."""


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------

def corner_settings(environment):
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise BenchError(f"{missing[0]} is not set; the bench runs under signoff sim or signoff run")
    return {name: environment[name] for name in ENVIRONMENT}


def run_tool(argv, folder, log_name):
    """Run a tool in a folder, keep its output in a log, and return the output and its CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(argv, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{argv[0]} did not start: {error.strerror}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{argv[0]} exited with {result.returncode}, see {folder / log_name}")
    return output, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def run_spice(deck, folder):
    """Run one deck in its own folder; a failed or aborted run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("waves.txt", "storage.txt"):
        (folder / stale).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    output, seconds = run_tool(["ngspice", "-b", "run.sp"], folder, "run.log")
    failed = SPICE_FAILED.search(output)
    if failed:
        raise BenchError(f"ngspice reported '{failed.group(0).strip()}', see {folder / 'run.log'}")
    return seconds


def slice_read_deck(code, header, netlist):
    """The slice's read deck at a code, on the models and cells that signoff gives."""
    title, body = bench.read_deck(code).split("\n", 1)
    if bench.ARRAY_INCLUDE not in body:
        raise BenchError("the read deck does not include the array, so the netlist cannot take its place")
    body = body.replace(bench.ARRAY_INCLUDE, f"* the array and every block from the netlist\n.include {netlist}")
    return f"{title}\n.include {header}\n{body}".replace("$ROOT", str(ROOT))


def model_figures(text):
    """The figures that the model's read-back prints; any other line, or a missing figure, raises."""
    found = {}
    for line in text.splitlines():
        if not line.strip() or VVP_NOTICE.match(line.strip()):
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match.group(1) not in MODEL_FIGURES or match.group(1) in found:
            raise BenchError(f"the model's read-back printed '{line.strip()}'")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"the model's read-back printed '{line.strip()}'") from None
    missing = [name for name in MODEL_FIGURES if name not in found]
    if missing:
        raise BenchError(f"the model's read-back printed no {missing[0]}")
    return found


def run_model(params, folder):
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "model_reads.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    _, compile_seconds = run_tool(["iverilog", "-g2012", "-Wall", "-s", "model_reads", "-o", str(compiled)]
                                  + sources, folder, "iverilog.log")
    output, run_seconds = run_tool(["vvp", "-n", str(compiled), f"+params={params}"], folder, "vvp.log")
    return model_figures(output), compile_seconds + run_seconds


def error_pct(model, transistors):
    if not transistors > 0:
        raise BenchError(f"the transistors' figure is {transistors}, so no error can be taken against it")
    return 100.0 * abs(model - transistors) / transistors


def origin(settings):
    """The parameter file's header: script, run folder, corner and commit."""
    folder = pathlib.Path(settings["SIGNOFF_DIR"]).resolve()
    try:
        folder = folder.relative_to(ROOT)
    except ValueError:
        pass
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    if head.returncode != 0 or changes.returncode != 0:
        commit = "outside a git checkout"
    else:
        commit = head.stdout.strip() + (" with local changes" if changes.stdout.strip() else "")
    return (f"Generated by bench/model_bench.py in the model bench run in {folder} at corner"
            f" {settings['SIGNOFF_CORNER']} ({settings['SIGNOFF_PROCESS']}, {float(settings['SIGNOFF_VDD']):.2f} V,"
            f" {float(settings['SIGNOFF_TEMP']):g} C), commit {commit}")


# ---------------------------------------------------------------------------
# bench
# ---------------------------------------------------------------------------

def measure(settings):
    """Every figure of the bench, in print order."""
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    vdd = float(settings["SIGNOFF_VDD"])
    seconds = 0.0

    # block fixtures and the parameter file
    seconds += run_spice(blocks.offset_deck(header, netlist), folder / "offset")
    values = {"offset_mv": blocks.offset_mv(checks.read_waves(folder / "offset" / "waves.txt"))}
    seconds += run_spice(blocks.blocks_deck(header, netlist), folder / "blocks")
    values.update(blocks.block_parameters(checks.read_waves(folder / "blocks" / "waves.txt")))
    midrail = blocks.storage_midrail(checks.read_waves(folder / "blocks" / "storage.txt"), vdd)
    if midrail:
        raise BenchError(f"{midrail} storage nodes of the block fixtures sit between 20% and 80% of VDD")
    params = folder / "params.txt"
    params.write_text(blocks.params_text(values, origin(settings)))

    # the model's calibration and read-back
    model, model_seconds = run_model(params, folder / "model")
    seconds += model_seconds
    if model["errors"]:
        raise BenchError(f"the model read {model['errors']:.0f} wrong bits after calibration")

    # the slice read at the model's code
    code = int(model["trim_code"])
    seconds += run_spice(slice_read_deck(code, header, netlist), folder / "slice_read")
    transistors = {}
    for name, text, reason in checks.figures("read", folder / "slice_read"):
        if text is None:
            raise BenchError(f"the slice read at code {code} gives no {name}: {reason}")
        transistors[name] = float(text)
    if transistors["errors"] or transistors["midrail_nodes"]:
        raise BenchError(f"the slice read at code {code} gave {transistors['errors']:.0f} wrong bits and"
                         f" {transistors['midrail_nodes']:.0f} storage nodes near mid-rail")

    return [("trim_code", f"{code:d}"),
            ("split_mv", f"{model['split_mv']:.1f}"),
            ("access_ns", f"{model['access_ns']:.3f}"),
            ("ready_cycles", f"{model['ready_cycles']:.0f}"),
            ("slice_access_ns", f"{transistors['access_ns']:.3f}"),
            ("slice_split_mv", f"{transistors['split_mv']:.1f}"),
            ("access_error_pct", f"{error_pct(model['access_ns'], transistors['access_ns']):.2f}"),
            ("cpu_s", f"{seconds:.0f}")]


def main():
    try:
        figures = measure(corner_settings(os.environ))
    except (BenchError, blocks.BlockError, checks.CheckError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, text in figures:
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
