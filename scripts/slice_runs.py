# ---------------------------------------------------------------------------
# slice_runs.py  slice decks run in plain ngspice at a corner
# ---------------------------------------------------------------------------
"""Corners, model header and ngspice runs for the sweeps that run outside CI."""

import collections
import os
import pathlib
import subprocess
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gen_slice_bench as bench  # noqa: E402
import run_jobs  # noqa: E402
import slice_checks  # noqa: E402

ROOT   = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "figtide.limits.toml"

Corner = collections.namedtuple("Corner", "name process vdd temp res cap")

# the decks include the slice and the array, and every other block is included here
OWN_INCLUDES = ("slice.spice", "bitcell_array.spice")

# the drawn array's capacitance-only extraction, written by make extract
EXTRACTED_ARRAY = ROOT / "build" / "extracted" / "bitcell_array.spice"

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""


class RunError(Exception):
    """An ngspice run that failed or left a figure untaken."""


def runs_at_once(jobs=None):
    """The runs at once that were asked for, else those the free memory holds, printed."""
    if jobs:
        return jobs
    try:
        runs, free = run_jobs.machine_runs()
    except run_jobs.MemoryShort as error:
        raise RunError(str(error)) from None
    print(f"{free / 1024:.1f} GB free, {runs} runs at once", flush=True)
    return runs


def corners(path=LIMITS):
    """The corners of the locked limits, by name."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for entry in table.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                          float(entry["temp"]), entry.get("res", "typical"),
                                          entry.get("cap", "typical"))
        except KeyError as error:
            raise RunError(f"{path}: a corner has no {error.args[0]}") from None
    if not found:
        raise RunError(f"{path} holds no corner")
    return found


def moved(corner, vdd=None, temp=None):
    """The same process, wires and mismatch at another supply or temperature."""
    return corner._replace(vdd=corner.vdd if vdd is None else vdd, temp=corner.temp if temp is None else temp)


def model_header(corner, seed=None):
    """The kit's model files for a corner, with its wire corner, and mismatch where a seed is given."""
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    lines = [f"* {corner.name}: {corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C,"
             f" res {corner.res}, cap {corner.cap}" + ("" if seed is None else f", mismatch seed {seed}"),
             f".param MC_MM_SWITCH={0 if seed is None else 1}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    res = "nom" if corner.res == "typical" else corner.res
    cap = "nom" if corner.cap == "typical" else corner.cap
    continuous = [f"parameters_fet_{corner.process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                  "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                  "models_capacitors"]
    lines += [f".include {models}/continuous/{name}.spice" for name in continuous]
    lines += [f".include {models}/corners/{corner.process}.spice",
              f".include {models}/corners/{corner.process}/specialized_cells.spice",
              f".include {models}/rescap/res_{corner.res}__cap_{corner.cap}.spice",
              f".include {models}/rescap/res_{corner.res}__cap_{corner.cap}__lin.spice"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:.3f}"]
    return lines


def standalone(deck, corner, seed=None, array=None):
    """A generated deck made runnable outside signoff: models, blocks, extracted array, the project's root."""
    array = EXTRACTED_ARRAY if array is None else pathlib.Path(array)
    if not array.is_file():
        raise RunError(f"{array} is missing; run make extract")
    title, body = deck.split("\n", 1)
    if bench.ARRAY_INCLUDE not in body:
        raise RunError("the deck does not include the array, so the extraction cannot take its place")
    body = body.replace(bench.ARRAY_INCLUDE, f".include {array}")
    blocks = [f".include {path}" for path in sorted((ROOT / "circuit").glob("*.spice"))
              if path.name not in OWN_INCLUDES]
    head = "\n".join(model_header(corner, seed) + blocks)
    return f"{title}\n{head}\n{body}".replace("$ROOT", str(ROOT))


def run(bench, deck, folder, corner, seed=None, plan=None):
    """Run one deck in its own folder and return its figures; a failed run or figure raises."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("waves.txt", "storage.txt", "cpu.txt"):
        (folder / stale).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(standalone(deck, corner, seed))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, ROOT=str(ROOT)))
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode < 0:
        raise RunError(f"ngspice was killed by signal {-result.returncode}, see {folder / 'run.log'}")
    if result.returncode != 0:
        raise RunError(f"ngspice failed, see {folder / 'run.log'}")
    taken = {}
    for name, text, reason in slice_checks.figures(bench, folder, plan):
        taken[name] = text if text is not None else f"not taken ({reason})"
    return taken


def number(figures, name):
    """A figure as a number, or a RunError that says why it was not taken."""
    try:
        return float(figures[name])
    except (KeyError, ValueError):
        raise RunError(f"{name}: {figures.get(name, 'not printed')}") from None


def is_number(text):
    """Whether a figure's text is a number, and not the reason why it was not taken."""
    try:
        float(text)
    except ValueError:
        return False
    return True


def optional(figures, name):
    """A figure as a number, or None where it was not taken, for a figure that a failed read lacks."""
    try:
        return number(figures, name)
    except RunError:
        return None
