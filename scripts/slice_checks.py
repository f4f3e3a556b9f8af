#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# slice_checks.py  figures of the slice decks from their waveforms
# ---------------------------------------------------------------------------
"""Print the figures of one slice, read, calibration, write or standby run."""

import argparse
import bisect
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gen_slice_bench as bench  # noqa: E402

NS             = 1e-9
PERIOD         = bench.PERIOD_NS * NS
SAMPLE         = bench.SAMPLE_NS * NS
EDGE_SEARCH    = 1.0 * NS     # a rising CLK edge is looked for this far either side of its nominal time
STORAGE_SLACK  = 10e-12       # storage samples may sit this far from the window's ends
MIDRAIL        = (0.2, 0.8)
PHASES         = ("request", "calibration", "pattern")


class CheckError(Exception):
    """A figure that cannot be taken from the run's files."""


# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------

class Waves:
    """Columns of one wrdata file, written with wr_singlescale and wr_vecnames."""

    def __init__(self, path, names, columns):
        self.path = pathlib.Path(path)
        self.time = columns[0]
        self.columns = dict(zip(names[1:], columns[1:]))

    def column(self, name):
        if name not in self.columns:
            raise CheckError(f"{self.path.name} has no column {name}")
        return self.columns[name]

    def start(self):
        return self.time[0]

    def stop(self):
        return self.time[-1]


def read_waves(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise CheckError(f"{path.name} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path.name} cannot be read: {error}") from None

    lines = text.splitlines()
    if not lines:
        raise CheckError(f"{path.name} is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise CheckError(f"{path.name} does not start with a header of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise CheckError(f"{path.name} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise CheckError(f"{path.name} line {number} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise CheckError(f"{path.name} line {number} holds a value that is not finite")
        if rows and row[0] < rows[-1][0]:
            raise CheckError(f"{path.name} line {number} goes back in time")
        rows.append(row)
    if len(rows) < 2:
        raise CheckError(f"{path.name} holds fewer than two samples")
    return Waves(path, names, [list(column) for column in zip(*rows)])


# ---------------------------------------------------------------------------
# signal measures
# ---------------------------------------------------------------------------

def covered(waves, start, stop):
    if start < waves.start() - 1e-15 or stop > waves.stop() + 1e-15:
        raise CheckError(f"{waves.path.name} covers {waves.start() / NS:.3f} to {waves.stop() / NS:.3f} ns,"
                         f" not {start / NS:.3f} to {stop / NS:.3f} ns")


def value_at(waves, name, moment):
    covered(waves, moment, moment)
    time, values = waves.time, waves.column(name)
    index = min(bisect.bisect_left(time, moment), len(time) - 1)
    if index == 0 or time[index] <= moment:
        return values[index]
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)


def span(waves, start, stop):
    """Indices of the samples strictly inside (start, stop)."""
    covered(waves, start, stop)
    return bisect.bisect_right(waves.time, start), bisect.bisect_left(waves.time, stop)


def crossings(waves, name, level, start, stop):
    """Times and directions (+1 rising, -1 falling) at which a signal passes a level."""
    first, last = span(waves, start, stop)
    time = [start] + waves.time[first:last] + [stop]
    column = waves.column(name)
    values = [value_at(waves, name, start)] + column[first:last] + [value_at(waves, name, stop)]
    found = []
    for index in range(1, len(time)):
        v0, v1 = values[index - 1] - level, values[index] - level
        if (v0 < 0 <= v1) or (v0 >= 0 > v1):
            t0, t1 = time[index - 1], time[index]
            found.append((t0 + (t1 - t0) * v0 / (v0 - v1), 1 if v1 >= 0 else -1))
    return found


def extremes(waves, name, start, stop):
    first, last = span(waves, start, stop)
    values = waves.column(name)[first:last] + [value_at(waves, name, start), value_at(waves, name, stop)]
    return min(values), max(values)


def mean(waves, name, start, stop):
    first, last = span(waves, start, stop)
    time = [start] + waves.time[first:last] + [stop]
    values = [value_at(waves, name, start)] + waves.column(name)[first:last] + [value_at(waves, name, stop)]
    area = sum((time[k] - time[k - 1]) * (values[k] + values[k - 1]) / 2 for k in range(1, len(time)))
    return area / (stop - start)


def is_midrail(value, vdd):
    return MIDRAIL[0] * vdd < value < MIDRAIL[1] * vdd


# ---------------------------------------------------------------------------
# cycles
# ---------------------------------------------------------------------------

class Run:
    """One run of a deck: its plan, its waves and the names of its vectors."""

    def __init__(self, bench_name, waves, plan=None):
        self.bench = bench_name
        self.plan = plan if plan is not None else bench.PLANS[bench_name]()
        self.names = bench.waves(bench_name)
        self.waves = waves
        self.vdd = self.supply_level()
        self.edges = self.clock_edges()

    def signal(self, role):
        return self.names[role]

    def at(self, role, moment):
        return value_at(self.waves, self.signal(role), moment)

    def supply_level(self):
        level = value_at(self.waves, self.signal("vdd"), self.waves.start())
        if not 0.5 < level < 5.0:
            raise CheckError(f"the supply reads {level:.3f} V")
        return level

    def clock_edges(self):
        """The rising CLK edge of every step that the waves cover, at 50% of VDD."""
        edges = {}
        for index in range(len(self.plan)):
            nominal = bench.rise_ns(index) * NS
            start, stop = nominal - EDGE_SEARCH, nominal + EDGE_SEARCH
            if start < self.waves.start() or stop > self.waves.stop():
                continue
            rising = [moment for moment, direction in
                      crossings(self.waves, self.signal("clk"), self.vdd / 2, start, stop) if direction > 0]
            if not rising:
                raise CheckError(f"no rising CLK edge near {nominal / NS:.1f} ns")
            edges[index] = rising[0]
        return edges

    def edge(self, index):
        if index not in self.edges:
            raise CheckError(f"the waves do not reach the edge of step {index}")
        return self.edges[index]

    def cycle_end(self, index):
        return self.edges.get(index + 1, self.waves.stop())

    def level(self, role, moment):
        value = self.at(role, moment)
        if is_midrail(value, self.vdd):
            raise CheckError(f"{self.signal(role)} sits at {value:.3f} V at {moment / NS:.3f} ns")
        return int(value > self.vdd / 2)

    def captured(self, index):
        """What the slice registers take at a rising edge: read, write or deselect."""
        moment = self.edge(index)
        if self.level("slice_cen", moment):
            return "deselect"
        return "write" if not self.level("slice_wen", moment) else "read"

    def position(self, index):
        moment = self.edge(index)
        return sum(self.level(f"slice_a{bit}", moment) << bit for bit in range(3))

    def cycles(self, kind):
        found = [index for index in sorted(self.edges) if self.captured(index) == kind]
        if not found:
            raise CheckError(f"the run holds no {kind} cycle")
        return found

    def steps(self, kind):
        found = [index for index, step in enumerate(self.plan) if step["kind"] == kind]
        if not found:
            raise CheckError(f"the plan holds no {kind}")
        return found

    def checked_steps(self):
        """Pattern steps, each taken by the slice as the plan meant it."""
        found = [index for index, step in enumerate(self.plan) if step["kind"] in ("read", "write")]
        for index in found:
            if self.captured(index) != self.plan[index]["kind"]:
                raise CheckError(f"step {index} was planned as a {self.plan[index]['kind']}"
                                 f" and captured as a {self.captured(index)}")
        return found


# ---------------------------------------------------------------------------
# read figures
# ---------------------------------------------------------------------------

def access_of(run, index):
    """CLK to the last crossing of each Q bit towards its expected level, the later of the two."""
    edge = run.edge(index)
    worst = 0.0
    for bit in range(2):
        expected = (run.plan[index]["expect"] >> bit) & 1
        passes = crossings(run.waves, run.signal(f"q{bit}"), run.vdd / 2, edge, edge + SAMPLE)
        if not passes:
            raise CheckError(f"Q{bit} never crosses 50% in the read at {edge / NS:.1f} ns")
        moment, direction = passes[-1]
        if direction != (1 if expected else -1):
            raise CheckError(f"Q{bit} ends on the wrong side in the read at {edge / NS:.1f} ns")
        worst = max(worst, moment - edge)
    return worst


def split_of(run, index):
    """Bitline difference at the mux input at SAE, signed by the expected bit, the smaller of the two."""
    edge = run.edge(index)
    rising = [moment for moment, direction in
              crossings(run.waves, run.signal("sae"), run.vdd / 2, edge, edge + PERIOD / 2) if direction > 0]
    if not rising:
        raise CheckError(f"SAE never rises in the read at {edge / NS:.1f} ns")
    fire = rising[0]
    splits = []
    for bit in range(2):
        column = 8 * bit + run.plan[index]["position"]
        difference = run.at(f"xslice.bl{column}", fire) - run.at(f"xslice.blb{column}", fire)
        splits.append(difference if (run.plan[index]["expect"] >> bit) & 1 else -difference)
    return min(splits)


def reads_after(run, previous):
    """Planned reads whose previous cycle the slice took as a read or a write."""
    found = [index for index in run.steps("read")
             if index - 1 in run.edges and run.captured(index - 1) == previous]
    if not found:
        raise CheckError(f"no read follows a {previous}")
    return found


def access_ns(run, reads=None):
    return max(access_of(run, index) for index in (reads or run.steps("read"))) / NS


def split_mv(run, reads=None):
    return min(split_of(run, index) for index in (reads or run.steps("read"))) * 1e3


def errors(run):
    """Wrong Q bits, sampled inside each enabled pattern cycle."""
    count = 0
    for index in run.checked_steps():
        moment = run.edge(index) + SAMPLE
        for pin in ("cen", "oen"):
            if run.at(pin, moment) >= run.vdd / 2:
                raise CheckError(f"the Q sample at {moment / NS:.1f} ns falls after {pin.upper()} rose")
        for bit in range(2):
            expected = (run.plan[index]["expect"] >> bit) & 1
            level = run.at(f"q{bit}", moment)
            count += (level <= run.vdd / 2) if expected else (level >= run.vdd / 2)
    return count


# ---------------------------------------------------------------------------
# cycle figures
# ---------------------------------------------------------------------------

def peak_pct(run, role, kind):
    """Highest level of a signal over every cycle of one kind, in % of VDD."""
    peak = max(extremes(run.waves, run.signal(role), run.edge(index), run.cycle_end(index))[1]
               for index in run.cycles(kind))
    return 100 * peak / run.vdd


def selected_peak_pct(run, prefix, kind):
    """Highest level of the line of each cycle's own mux position, over every cycle of one kind, in % of VDD."""
    peak = max(extremes(run.waves, run.signal(f"{prefix}{run.position(index)}"), run.edge(index),
                        run.cycle_end(index))[1]
               for index in run.cycles(kind))
    return 100 * peak / run.vdd


def bitline_swing_mv(run):
    """Largest drop of any bitline below its level at the start of a read cycle."""
    worst = 0.0
    for index in run.cycles("read"):
        start, stop = run.edge(index), run.cycle_end(index)
        for line in bench.bitlines():
            low, _ = extremes(run.waves, run.signal(line), start, stop)
            worst = max(worst, run.at(line, start) - low)
    return worst * 1e3


def half_selected_min_v(run):
    """Lowest level of any bitline of a column not written, over every write cycle."""
    lowest = math.inf
    for index in run.cycles("write"):
        position = run.position(index)
        start, stop = run.edge(index), run.cycle_end(index)
        for column in range(bench.COLUMNS):
            if column % 8 == position:
                continue
            for line in (f"xslice.bl{column}", f"xslice.blb{column}"):
                lowest = min(lowest, extremes(run.waves, run.signal(line), start, stop)[0])
    return lowest


def restore_mv(run):
    """Largest drop of any bitline or sense node below VDD at the rising CLK edge of every access.

    The low phase's restore is over at the edge. Later in the cycle the read select's
    turn-on and, in calibration, the margin plate move the sense nodes by design.
    """
    worst = -math.inf
    for index in sorted(run.cycles("read") + run.cycles("write")):
        moment = run.edge(index)
        worst = max(worst, max(run.vdd - run.at(line, moment) for line in bench.sense_nodes() + bench.bitlines()))
    return worst * 1e3


def ready_cycles(run):
    release = run.edge(run.steps("release")[0])
    rising = [moment for moment, direction in
              crossings(run.waves, run.signal("rdy"), run.vdd / 2, release, run.waves.stop()) if direction > 0]
    if not rising:
        raise CheckError("RDY never rises after the release")
    return math.ceil((rising[0] - release) / PERIOD - 1e-9)


def trim_code(run, moment=None):
    moment = min(run.waves.stop(), bench.end_ns(run.plan) * NS - bench.STORAGE_EDGE_NS * NS) \
        if moment is None else moment
    return sum(run.level(f"trim{bit}", moment) << bit for bit in range(3))


def rdy_while_deselected(run):
    index = len(run.plan) - 1
    if run.plan[index]["kind"] != "deselect":
        raise CheckError("the plan does not end in a deselected cycle")
    moment = run.edge(index) + SAMPLE
    if run.at("ready", moment) <= run.vdd / 2:
        raise CheckError("calibration is not done in the deselected cycle")
    return int(run.at("rdy", moment) > run.vdd / 2)


def supply(run, groups, start, stop, scale):
    """Mean supply current of each group and of all of them, sourced current positive."""
    currents = {group: -mean(run.waves, run.signal(f"supply_{group}"), start, stop) * scale for group in groups}
    return currents, sum(currents.values())


def pattern_window(run):
    """From half a cycle before the first planned write to half a cycle after the last access."""
    steps = run.checked_steps()
    first = min(run.steps("write"))
    return (bench.rise_ns(first) - bench.PERIOD_NS / 2) * NS, (bench.rise_ns(steps[-1]) + bench.PERIOD_NS / 2) * NS


def flip_ns(run):
    """Far-end wordline at 50% to the written cell's node at 50%, worst of the flipped cells."""
    worst = 0.0
    for index, row, column, direction in bench.FLIPS:
        edge = run.edge(index)
        stop = edge + PERIOD / 2
        rising = [moment for moment, sense in
                  crossings(run.waves, run.signal(f"wl{row}"), run.vdd / 2, edge, stop) if sense > 0]
        if not rising:
            raise CheckError(f"wordline {row} never rises in the write at {edge / NS:.1f} ns")
        wanted = 1 if direction == "rise" else -1
        flips = [moment for moment, sense in
                 crossings(run.waves, run.signal(f"cell_r{row}_c{column}"), run.vdd / 2, rising[0], stop)
                 if sense == wanted]
        if not flips:
            raise CheckError(f"the cell in row {row}, column {column} never flips")
        worst = max(worst, flips[0] - rising[0])
    return worst / NS


# ---------------------------------------------------------------------------
# storage nodes and CPU time
# ---------------------------------------------------------------------------

def midrail_nodes(storage, vdd, plan, fixed_end=True):
    """Storage nodes between 20% and 80% of VDD at the first or the last sample of the window."""
    first = bench.STORAGE_EDGE_NS * NS
    if abs(storage.start() - first) > STORAGE_SLACK:
        raise CheckError(f"{storage.path.name} starts at {storage.start() / NS:.4f} ns, not {first / NS:.4f} ns")
    last = (bench.end_ns(plan) - bench.STORAGE_EDGE_NS) * NS
    if fixed_end and abs(storage.stop() - last) > STORAGE_SLACK:
        raise CheckError(f"{storage.path.name} ends at {storage.stop() / NS:.4f} ns, not {last / NS:.4f} ns")
    count = 0
    for node in bench.storage_nodes():
        values = storage.column(f"v({node})")
        count += is_midrail(values[0], vdd) or is_midrail(values[-1], vdd)
    return count


def cpu_seconds(path, plan):
    """CPU time of each phase from the pairs of lines that the deck writes at each stop."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except FileNotFoundError:
        raise CheckError(f"{path.name} is missing") from None
    if len(lines) != 2 * len(PHASES):
        raise CheckError(f"{path.name} holds {len(lines)} lines, not {2 * len(PHASES)}")
    stops, totals = [], []
    for phase, mark, usage in zip(PHASES, lines[0::2], lines[1::2]):
        fields, prefix = mark.split(), "Total analysis time (seconds) ="
        if len(fields) != 2 or fields[0] != phase or not usage.startswith(prefix):
            raise CheckError(f"{path.name} has no record of the {phase} phase")
        try:
            stops.append(float(fields[1]))
            totals.append(float(usage[len(prefix):]))
        except ValueError:
            raise CheckError(f"{path.name} holds a {phase} record that is not a number") from None
    end = bench.end_ns(plan) * NS
    if abs(stops[-1] - end) > 0.01 * NS or not stops[0] < stops[1] < stops[2]:
        raise CheckError(f"{path.name} stops at {', '.join(f'{stop / NS:.2f}' for stop in stops)} ns:"
                         " RDY never rose or the run ended early")
    return dict(zip(PHASES, (totals[0], totals[1] - totals[0], totals[2] - totals[1])))


# ---------------------------------------------------------------------------
# benches
# ---------------------------------------------------------------------------

def slice_figures(folder, run):
    yield "access_ns", "{:.3f}", lambda: access_ns(run)
    yield "split_mv", "{:.1f}", lambda: split_mv(run)
    yield "errors", "{:d}", lambda: errors(run)
    yield "ready_cycles", "{:d}", lambda: ready_cycles(run)
    groups = bench.supplies(True)
    window = lambda: pattern_window(run)  # noqa: E731
    for group in groups:
        yield f"supply_{group}_ma", "{:.4f}", lambda group=group: supply(run, groups, *window(), 1e3)[0][group]
    yield "supply_ma", "{:.4f}", lambda: supply(run, groups, *window(), 1e3)[1]
    yield "trim_code", "{:d}", lambda: trim_code(run)
    yield "access_after_read_ns", "{:.3f}", lambda: access_ns(run, reads_after(run, "read"))
    yield "access_after_write_ns", "{:.3f}", lambda: access_ns(run, reads_after(run, "write"))
    yield "split_after_read_mv", "{:.1f}", lambda: split_mv(run, reads_after(run, "read"))
    yield "split_after_write_mv", "{:.1f}", lambda: split_mv(run, reads_after(run, "write"))
    yield "write_select_read_pct", "{:.1f}", lambda: selected_peak_pct(run, "write_select", "read")
    yield "sae_write_pct", "{:.1f}", lambda: peak_pct(run, "sae", "write")
    yield "bitline_swing_mv", "{:.1f}", lambda: bitline_swing_mv(run)
    yield "half_selected_min_v", "{:.3f}", lambda: half_selected_min_v(run)
    yield "restore_mv", "{:.1f}", lambda: restore_mv(run)
    yield "midrail_nodes", "{:d}", lambda: midrail_nodes(read_waves(folder / "storage.txt"), run.vdd, run.plan)
    yield "rdy_while_deselected", "{:d}", lambda: rdy_while_deselected(run)
    for phase in PHASES:
        yield f"cpu_{phase}_s", "{:.1f}", lambda phase=phase: cpu_seconds(folder / "cpu.txt", run.plan)[phase]


def read_figures(folder, run):
    yield "access_ns", "{:.3f}", lambda: access_ns(run)
    yield "split_mv", "{:.1f}", lambda: split_mv(run)
    yield "errors", "{:d}", lambda: errors(run)
    yield "write_select_read_pct", "{:.1f}", lambda: selected_peak_pct(run, "write_select", "read")
    yield "bitline_swing_mv", "{:.1f}", lambda: bitline_swing_mv(run)
    yield "midrail_nodes", "{:d}", lambda: midrail_nodes(read_waves(folder / "storage.txt"), run.vdd, run.plan)


def calibration_figures(folder, run):
    yield "ready_cycles", "{:d}", lambda: ready_cycles(run)
    yield "trim_code", "{:d}", lambda: trim_code(run, run.waves.stop())
    yield "midrail_nodes", "{:d}", lambda: midrail_nodes(read_waves(folder / "storage.txt"), run.vdd, run.plan,
                                                         fixed_end=False)


def write_figures(folder, run):
    yield "flip_ns", "{:.3f}", lambda: flip_ns(run)
    yield "errors", "{:d}", lambda: errors(run)
    yield "midrail_nodes", "{:d}", lambda: midrail_nodes(read_waves(folder / "storage.txt"), run.vdd, run.plan)


def standby_figures(folder, run):
    start = (bench.rise_ns(2) - bench.PERIOD_NS / 2) * NS
    stop = (bench.rise_ns(10) - bench.PERIOD_NS / 2) * NS
    yield "current_ua", "{:.3f}", lambda: supply(run, bench.GROUPS, start, stop, 1e6)[1]
    yield "midrail_nodes", "{:d}", lambda: midrail_nodes(read_waves(folder / "storage.txt"), run.vdd, run.plan)


FIGURES = {"slice": slice_figures, "read": read_figures, "calibration": calibration_figures,
           "write": write_figures, "standby": standby_figures}


def figures(bench_name, folder, plan=None):
    """Every figure of a run as (name, text, None), or (name, None, reason) where it cannot be taken."""
    folder = pathlib.Path(folder)
    try:
        run = Run(bench_name, read_waves(folder / "waves.txt"), plan)
    except CheckError as error:
        return [(name, None, str(error)) for name, _, _ in FIGURES[bench_name](folder, None)]
    results = []
    for name, style, compute in FIGURES[bench_name](folder, run):
        try:
            value = compute()
        except CheckError as error:
            results.append((name, None, str(error)))
            continue
        if style.endswith("f}"):
            value = round(value, int(style[3:-2])) + 0.0
        results.append((name, style.format(value), None))
    return results


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(FIGURES), help="deck whose run is read")
    parser.add_argument("--dir", help="run folder, by default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("slice_checks: no run folder, give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    failed = 0
    for name, text, reason in figures(args.bench, folder):
        if text is None:
            print(f"slice_checks: {name} not taken: {reason}", file=sys.stderr)
            failed += 1
        else:
            print(f"{name} = {text}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
