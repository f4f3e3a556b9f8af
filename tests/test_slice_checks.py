# ---------------------------------------------------------------------------
# test_slice_checks.py  slice figures from synthetic waveforms
# ---------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

SCRIPTS = pathlib.Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import gen_slice_bench as plans  # noqa: E402
import slice_checks as checks  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD   = 1.8
EDGE  = 0.02     # ns, every synthetic edge

# what the slice takes at each edge of the release and the wait: settling, P and R
# saved, cleared and set, six probes, P and R restored, then the host's own reads
CALIBRATION = ["deselect", "deselect", "deselect", "read", "read", "write", "write"] + ["read"] * 6 + [
    "write", "write", "read", "read", "read"]


# ---------------------------------------------------------------------------
# synthetic waves
# ---------------------------------------------------------------------------

class Signal:
    """A piecewise-linear signal given by its corners in time order (ns)."""

    def __init__(self, level):
        self.points = [(-1e9, level)]

    def level(self):
        return self.points[-1][1]

    def move(self, cross, level, edge=EDGE):
        """Ramp to a new level so that the ramp is half-way at the given time."""
        start = cross - edge / 2
        if start <= self.points[-1][0]:
            raise ValueError("synthetic corners out of order")
        self.points += [(start, self.level()), (start + edge, level)]

    def add(self, moment, level):
        """A corner of its own, for a ramp that must pass a level at a given time."""
        if moment <= self.points[-1][0]:
            raise ValueError("synthetic corners out of order")
        self.points.append((moment, level))

    def value(self, moment):
        points = self.points
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= moment <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
        return points[-1][1]


class Synthetic:
    """Ideal waves of one deck's plan, which each test then spoils in one place."""

    def __init__(self, bench_name):
        self.bench = bench_name
        self.plan = plans.PLANS[bench_name]()
        self.names = plans.waves(bench_name)
        self.start = plans.waves_start_ns(bench_name)
        self.stop = plans.end_ns(self.plan)
        self.signals = {}

    def signal(self, role, level=0.0):
        vector = self.names[role]
        if vector not in self.signals:
            self.signals[vector] = Signal(level)
        return self.signals[vector]

    def edge(self, index):
        return plans.rise_ns(index)

    def write(self, folder):
        """waves.txt on a grid of every corner, as wrdata writes it."""
        grid = {self.start, self.stop}
        for signal in self.signals.values():
            grid.update(t for t, _ in signal.points if self.start <= t <= self.stop)
        grid = sorted(grid)
        vectors = plans.written_vectors(self.bench)
        rows = [" time " + " ".join(vectors)]
        for moment in grid:
            values = [self.signals[vector].value(moment) if vector in self.signals else 0.0 for vector in vectors]
            rows.append(" ".join(f"{value:.9e}" for value in [moment * 1e-9] + values))
        path = pathlib.Path(folder) / "waves.txt"
        path.write_text("\n".join(rows) + "\n")
        return path


def clock(synthetic):
    clk = synthetic.signal("clk", VDD)
    for index in range(len(synthetic.plan)):
        clk.move(synthetic.edge(index) - 5, 0.0)
        clk.move(synthetic.edge(index), VDD)


def host_pins(synthetic):
    for pin in ("cen", "oen"):
        signal = synthetic.signal(pin, VDD * synthetic.plan[0][pin])
        for index, step in enumerate(synthetic.plan):
            level = VDD * step[pin]
            if level != signal.level():
                signal.move(synthetic.edge(index) - 4.95, level)


def slice_waves(bench_name="slice", access=None, split=None, sae_at=None, swing=None, half_selected=None,
                write_select_read=None, sae_write=None, wrong_bits=None, ready_at=155.0, code=3,
                glitch=None, no_sae=(), no_q=(), restore=None):
    """Waves of the slice or read deck, ideal but for the values given for some steps.

    access and split map a plan step to its CLK-to-Q time (ns) and split (mV); swing maps
    (step, bitline) to a drop (V); half_selected and sae_write map a step to a level (V);
    write_select_read maps a step to a level (V) on its own position's write select, or to a
    (position, level) pair for another position's; wrong_bits maps a step to the Q bits that
    end at the wrong level; restore maps (step, line) to its drop below VDD (V) at the step's
    rising CLK edge.
    """
    access, split, sae_at = access or {}, split or {}, sae_at or {}
    swing, half_selected, restore = swing or {}, half_selected or {}, restore or {}
    write_select_read, sae_write, wrong_bits = write_select_read or {}, sae_write or {}, wrong_bits or {}
    synthetic = Synthetic(bench_name)
    plan = synthetic.plan
    clock(synthetic)
    host_pins(synthetic)
    synthetic.signal("vdd", VDD)

    controller = bench_name == "slice"
    release = next((index for index, step in enumerate(plan) if step["kind"] == "release"), None)
    captured = {}
    for index, step in enumerate(plan):
        if controller and release is not None and release <= index < release + len(CALIBRATION):
            captured[index] = (CALIBRATION[index - release], 7 if index - release < 15 else 1)
        elif step["kind"] in ("read", "write"):
            captured[index] = (step["kind"], step["position"])
        else:
            captured[index] = ("deselect", 0)

    # controller side of the slice, moved at each falling edge
    cen, wen = synthetic.signal("slice_cen", VDD), synthetic.signal("slice_wen", VDD)
    address = [synthetic.signal(f"slice_a{bit}", 0.0) for bit in range(3)]
    for index in range(len(plan)):
        kind, position = captured[index]
        moment = synthetic.edge(index) - 4.8
        if moment <= synthetic.start:
            continue
        for signal, level in ((cen, VDD * (kind == "deselect")), (wen, VDD * (kind != "write"))):
            if signal is synthetic.signal("cen"):
                continue
            if signal.level() != level:
                signal.move(moment, level)
        for bit, signal in enumerate(address):
            level = VDD * ((position >> bit) & 1)
            if signal.level() != level:
                signal.move(moment, level)

    # sense-enable, write selects, bitlines and sense nodes in every cycle
    sae = synthetic.signal("sae", 0.0)
    selects = [synthetic.signal(f"write_select{position}", 0.0) for position in range(plans.POSITIONS)]
    lines = {line: synthetic.signal(line, VDD) for line in plans.bitlines()}
    if controller:
        lines.update({node: synthetic.signal(node, VDD) for node in plans.sense_nodes()})
    for index in range(len(plan)):
        edge = synthetic.edge(index)
        kind, position = captured[index]
        if edge < synthetic.start + 1:
            continue
        for (step, line), drop in restore.items():
            if step == index:
                lines[line].add(edge - 3.5, VDD)
                lines[line].add(edge - 3.0, VDD - 3 * drop)
                lines[line].add(edge - 0.05, VDD - drop)
                lines[line].add(edge + 0.05, VDD - drop)
                lines[line].add(edge + 0.45, VDD)
        if kind == "read":
            fire = edge + sae_at.get(index, 1.2)
            if index not in no_sae:
                sae.move(fire, VDD)
                sae.move(edge + 3.0, 0.0)
            bump = write_select_read.get(index)
            if bump is not None:
                line, level = (selects[bump[0]], bump[1]) if isinstance(bump, tuple) else (selects[position], bump)
                line.move(edge + 0.4, level)
                line.move(edge + 0.8, 0.0)
            expect = plan[index]["expect"] if plan[index]["kind"] == "read" else 0
            target = split.get(index, 200.0) / 1e3
            for column in range(plans.COLUMNS):
                bit = 1 if column >= 8 else 0
                if column % 8 == position:
                    low = lines[f"xslice.blb{column}" if (expect >> bit) & 1 else f"xslice.bl{column}"]
                    low.add(edge + 0.5, VDD)
                    low.add(fire, VDD - target)
                    low.add(edge + 2.5, VDD - swing.get((index, "selected"), 0.3))
                    low.add(edge + 6.0, VDD)
                else:
                    for line in (f"xslice.bl{column}", f"xslice.blb{column}"):
                        drop = swing.get((index, line))
                        if drop is not None:
                            lines[line].add(edge + 0.5, VDD)
                            lines[line].add(edge + 2.0, VDD - drop)
                            lines[line].add(edge + 6.0, VDD)
        elif kind == "write":
            selects[position].move(edge + 0.5, VDD)
            selects[position].move(edge + 1.3, 0.0)
            bump = sae_write.get(index)
            if bump is not None:
                sae.move(edge + 1.0, bump)
                sae.move(edge + 1.5, 0.0)
            data = plan[index]["d"] if plan[index]["kind"] == "write" else 0
            for column in range(plans.COLUMNS):
                bit = 1 if column >= 8 else 0
                if column % 8 == position:
                    low = lines[f"xslice.blb{column}" if (data >> bit) & 1 else f"xslice.bl{column}"]
                    low.add(edge + 0.5, VDD)
                    low.add(edge + 1.0, 0.1)
                    low.add(edge + 5.0, 0.1)
                    low.add(edge + 6.0, VDD)
                else:
                    line = lines[f"xslice.bl{column}"]
                    line.add(edge + 0.5, VDD)
                    line.add(edge + 1.0, half_selected.get(index, 1.5))
                    line.add(edge + 6.0, VDD)

    # Q, write-through in writes and the read word in reads, zero when deselected
    for bit in range(2):
        q = synthetic.signal(f"q{bit}", 0.0)
        for index, step in enumerate(plan):
            edge = synthetic.edge(index)
            if edge < synthetic.start + 1:
                continue
            if step["kind"] in ("read", "write"):
                level = VDD * ((step["expect"] >> bit) & 1)
                if bit in wrong_bits.get(index, ()):
                    level = VDD - level
                moment = edge + (access.get(index, 1.5) if step["kind"] == "read" else 1.0)
                if index in no_q:
                    continue
                if glitch == index and level != q.level():
                    q.move(moment - 0.5, level)
                    q.move(moment - 0.3, VDD - level)
                if level != q.level():
                    q.move(moment, level)
            elif step["cen"] and q.level() != 0.0:
                q.move(edge - 4.9, 0.0)

    if controller:
        release_edge = synthetic.edge(release)
        synthetic.signal("ready", 0.0).move(release_edge + ready_at - 0.3, VDD)
        rdy = synthetic.signal("rdy", 0.0)
        rdy.move(release_edge + ready_at, VDD)
        for index in range(release + len(CALIBRATION), len(plan)):
            if plan[index]["cen"]:
                rdy.move(synthetic.edge(index) - 4.9, 0.0)
        for bit in range(3):
            synthetic.signal(f"trim{bit}", VDD * ((code >> bit) & 1))
        for group in plans.supplies(True):
            synthetic.signal(f"supply_{group}", -1e-4)
    return synthetic


def storage(folder, plan, start_mid=(), end_mid=(), first=None, last=None):
    """storage.txt with every node at a rail but those given, at 0.9 V."""
    nodes = plans.storage_nodes()
    first = plans.STORAGE_EDGE_NS if first is None else first
    last = plans.end_ns(plan) - plans.STORAGE_EDGE_NS if last is None else last
    rows = [" time " + " ".join(f"v({node})" for node in nodes)]
    for moment, middle in ((first, start_mid), ((first + last) / 2, ()), (last, end_mid)):
        values = [0.9 if node in middle else (VDD if k % 3 else 0.0) for k, node in enumerate(nodes)]
        rows.append(" ".join(f"{value:.7e}" for value in [moment * 1e-9] + values))
    path = pathlib.Path(folder) / "storage.txt"
    path.write_text("\n".join(rows) + "\n")
    return path


def cpu(folder, stops, totals):
    lines = []
    for phase, stop, total in zip(checks.PHASES, stops, totals):
        lines += [f"{phase} {stop:.6E}", f"Total analysis time (seconds) = {total}"]
    (pathlib.Path(folder) / "cpu.txt").write_text("\n".join(lines) + "\n")


def run_of(folder, synthetic):
    synthetic.write(folder)
    return checks.Run(synthetic.bench, checks.read_waves(pathlib.Path(folder) / "waves.txt"))


def reads(bench_name="slice"):
    return [index for index, step in enumerate(plans.PLANS[bench_name]()) if step["kind"] == "read"]


def writes(bench_name="slice"):
    return [index for index, step in enumerate(plans.PLANS[bench_name]()) if step["kind"] == "write"]


def read_after(kind):
    plan = plans.slice_plan()
    return [index for index in reads() if plan[index - 1]["kind"] == kind
            or (kind == "read" and plan[index - 1]["kind"] == "wait")]


# ---------------------------------------------------------------------------
# access
# ---------------------------------------------------------------------------

def test_ideal_run_gives_the_planned_access(tmp_path):
    run = run_of(tmp_path, slice_waves())
    assert checks.access_ns(run) == pytest.approx(1.5, abs=1e-4)


@pytest.mark.parametrize("position", [0, -1])
def test_slowest_read_sets_the_access(tmp_path, position):
    slow = reads()[position]
    run = run_of(tmp_path, slice_waves(access={slow: 2.25}))
    assert checks.access_ns(run) == pytest.approx(2.25, abs=1e-4)


def test_access_takes_the_last_crossing_after_a_glitch(tmp_path):
    index = reads()[3]
    run = run_of(tmp_path, slice_waves(access={index: 2.0}, glitch=index))
    assert checks.access_ns(run) == pytest.approx(2.0, abs=1e-4)


def test_q_that_never_moves_fails_the_access(tmp_path):
    run = run_of(tmp_path, slice_waves(no_q=(reads()[5],)))
    with pytest.raises(checks.CheckError, match="never crosses"):
        checks.access_ns(run)


def test_q_that_ends_wrong_fails_the_access(tmp_path):
    run = run_of(tmp_path, slice_waves(wrong_bits={reads()[2]: (1,)}))
    with pytest.raises(checks.CheckError):
        checks.access_ns(run)


@pytest.mark.parametrize("kind, other", [("write", "read"), ("read", "write")])
def test_access_is_split_by_the_cycle_before(tmp_path, kind, other):
    slow = read_after(kind)[-1]
    run = run_of(tmp_path, slice_waves(access={slow: 3.1}))
    assert checks.access_ns(run, checks.reads_after(run, kind)) == pytest.approx(3.1, abs=1e-4)
    assert checks.access_ns(run, checks.reads_after(run, other)) == pytest.approx(1.5, abs=1e-4)


def test_plan_has_several_reads_after_reads_and_after_writes(tmp_path):
    run = run_of(tmp_path, slice_waves())
    assert len(checks.reads_after(run, "read")) >= 5
    assert len(checks.reads_after(run, "write")) >= 5


# ---------------------------------------------------------------------------
# split
# ---------------------------------------------------------------------------

def test_ideal_run_gives_the_planned_split(tmp_path):
    run = run_of(tmp_path, slice_waves())
    assert checks.split_mv(run) == pytest.approx(200.0, abs=0.01)


@pytest.mark.parametrize("position", [0, -1])
def test_smallest_split_is_taken(tmp_path, position):
    small = reads()[position]
    run = run_of(tmp_path, slice_waves(split={small: 130.0}))
    assert checks.split_mv(run) == pytest.approx(130.0, abs=0.01)


def test_split_is_read_at_sense_enable(tmp_path):
    index = reads()[4]
    run = run_of(tmp_path, slice_waves(split={index: 150.0}, sae_at={index: 1.6}))
    assert checks.split_of(run, index) * 1e3 == pytest.approx(150.0, abs=0.01)


def test_split_of_a_zero_and_of_a_one_are_both_positive(tmp_path):
    plan = plans.slice_plan()
    zero = next(index for index in reads() if plan[index]["expect"] == 0)
    one = next(index for index in reads() if plan[index]["expect"] == 3)
    run = run_of(tmp_path, slice_waves(split={zero: 140.0, one: 160.0}))
    assert checks.split_of(run, zero) * 1e3 == pytest.approx(140.0, abs=0.01)
    assert checks.split_of(run, one) * 1e3 == pytest.approx(160.0, abs=0.01)


def test_split_against_the_expected_bit_is_negative(tmp_path):
    index = reads()[2]
    run = run_of(tmp_path, slice_waves(split={index: -50.0}))
    assert checks.split_mv(run) == pytest.approx(-50.0, abs=0.01)


@pytest.mark.parametrize("kind", ["read", "write"])
def test_split_is_split_by_the_cycle_before(tmp_path, kind):
    small = read_after(kind)[0]
    run = run_of(tmp_path, slice_waves(split={small: 110.0}))
    assert checks.split_mv(run, checks.reads_after(run, kind)) == pytest.approx(110.0, abs=0.01)
    other = "read" if kind == "write" else "write"
    assert checks.split_mv(run, checks.reads_after(run, other)) == pytest.approx(200.0, abs=0.01)


def test_sense_enable_that_never_rises_fails_the_split(tmp_path):
    run = run_of(tmp_path, slice_waves(no_sae=(reads()[-1],)))
    with pytest.raises(checks.CheckError, match="SAE never rises"):
        checks.split_mv(run)


# ---------------------------------------------------------------------------
# errors
# ---------------------------------------------------------------------------

def test_ideal_run_has_no_error(tmp_path):
    assert checks.errors(run_of(tmp_path, slice_waves())) == 0


def test_wrong_bits_are_counted_in_reads_and_writes(tmp_path):
    run = run_of(tmp_path, slice_waves(wrong_bits={reads()[0]: (1,), writes()[-1]: (0, 1), reads()[-1]: (0,)}))
    assert checks.errors(run) == 4


def test_sample_after_cen_rose_fails(tmp_path):
    synthetic = slice_waves()
    cen = synthetic.signal("cen")
    last = reads()[-1]
    cen.points = [point for point in cen.points if point[0] < synthetic.edge(last)]
    cen.move(synthetic.edge(last) + 4.0, VDD)
    run = run_of(tmp_path, synthetic)
    with pytest.raises(checks.CheckError, match="after CEN rose"):
        checks.errors(run)


def test_clock_that_falls_at_the_edge_fails(tmp_path):
    synthetic = slice_waves()
    clk = Signal(0.0)
    for index in range(len(synthetic.plan)):
        clk.move(synthetic.edge(index) - 5, VDD)
        clk.move(synthetic.edge(index), 0.0)
    synthetic.signals["v(clk)"] = clk
    synthetic.write(tmp_path)
    with pytest.raises(checks.CheckError, match="no rising CLK edge"):
        checks.Run("slice", checks.read_waves(tmp_path / "waves.txt"))


def test_step_taken_as_another_kind_fails(tmp_path):
    synthetic = slice_waves()
    wen = synthetic.signal("slice_wen")
    first = writes()[0]
    wen.points = [point for point in wen.points if point[0] < synthetic.edge(first) - 5]
    wen.move(synthetic.edge(first) - 4.8, VDD)
    run = run_of(tmp_path, synthetic)
    with pytest.raises(checks.CheckError, match="captured as a read"):
        checks.errors(run)


# ---------------------------------------------------------------------------
# ready, trim code, RDY while deselected
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ready_at, cycles", [(145.3, 15), (152.0, 16), (119.9, 12)])
def test_ready_cycles_round_up(tmp_path, ready_at, cycles):
    run = run_of(tmp_path, slice_waves(ready_at=ready_at))
    assert checks.ready_cycles(run) == cycles


def test_rdy_that_never_rises_fails(tmp_path):
    synthetic = slice_waves()
    synthetic.signals["v(rdy)"] = Signal(0.0)
    run = run_of(tmp_path, synthetic)
    with pytest.raises(checks.CheckError, match="RDY never rises"):
        checks.ready_cycles(run)


@pytest.mark.parametrize("code", [2, 5, 6])
def test_trim_code_is_read_bit_by_bit(tmp_path, code):
    assert checks.trim_code(run_of(tmp_path, slice_waves(code=code))) == code


def test_trim_pin_at_midrail_fails(tmp_path):
    synthetic = slice_waves()
    synthetic.signals["v(slice_trim1)"] = Signal(0.9)
    with pytest.raises(checks.CheckError, match="slice_trim1"):
        checks.trim_code(run_of(tmp_path, synthetic))


def test_rdy_low_while_deselected_reads_zero(tmp_path):
    assert checks.rdy_while_deselected(run_of(tmp_path, slice_waves())) == 0


def test_rdy_high_while_deselected_reads_one(tmp_path):
    synthetic = slice_waves()
    rdy = synthetic.signals["v(rdy)"]
    rdy.points = rdy.points[:3]
    assert checks.rdy_while_deselected(run_of(tmp_path, synthetic)) == 1


def test_rdy_while_deselected_needs_calibration_done(tmp_path):
    synthetic = slice_waves()
    synthetic.signals["v(slice_ready)"] = Signal(0.0)
    with pytest.raises(checks.CheckError, match="calibration is not done"):
        checks.rdy_while_deselected(run_of(tmp_path, synthetic))


# ---------------------------------------------------------------------------
# write selects, sense-enable, bitlines
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("position", [0, -1])
def test_write_select_peak_in_reads(tmp_path, position):
    cycles = reads()
    run = run_of(tmp_path, slice_waves(write_select_read={cycles[position]: 0.27, cycles[1 - 2 * position]: 0.09}))
    assert checks.selected_peak_pct(run, "write_select", "read") == pytest.approx(15.0, abs=1e-3)


def test_write_select_in_calibration_reads_counts(tmp_path):
    release = next(index for index, step in enumerate(plans.slice_plan()) if step["kind"] == "release")
    run = run_of(tmp_path, slice_waves(write_select_read={release + 3: 0.36}))
    assert checks.selected_peak_pct(run, "write_select", "read") == pytest.approx(20.0, abs=1e-3)


def test_write_select_of_another_position_does_not_count(tmp_path):
    """Position 7 is read first in the pattern; a bump on position 3 in that read is not its select."""
    index = reads()[0]
    assert plans.slice_plan()[index]["position"] == 7
    run = run_of(tmp_path, slice_waves(write_select_read={index: (3, 0.9)}))
    assert checks.selected_peak_pct(run, "write_select", "read") == pytest.approx(0.0, abs=1e-3)


def test_write_select_peak_reads_the_selected_position(tmp_path):
    index = reads()[0]
    run = run_of(tmp_path, slice_waves(write_select_read={index: 0.9}))
    assert checks.selected_peak_pct(run, "write_select", "read") == pytest.approx(50.0, abs=1e-3)
    assert checks.peak_pct(run, "write_select7", "read") == pytest.approx(50.0, abs=1e-3)


@pytest.mark.parametrize("position", [0, -1])
def test_sense_enable_peak_in_writes(tmp_path, position):
    cycles = writes()
    run = run_of(tmp_path, slice_waves(sae_write={cycles[position]: 0.45, cycles[1 - 2 * position]: 0.18}))
    assert checks.peak_pct(run, "sae", "write") == pytest.approx(25.0, abs=1e-3)


def test_no_sense_enable_in_writes_reads_zero(tmp_path):
    assert checks.peak_pct(run_of(tmp_path, slice_waves()), "sae", "write") == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("position", [0, -1])
def test_largest_bitline_swing_in_reads(tmp_path, position):
    cycles = reads()
    swing = {(cycles[position], "xslice.blb3"): 0.45, (cycles[1 - 2 * position], "xslice.bl12"): 0.35}
    run = run_of(tmp_path, slice_waves(swing=swing))
    assert checks.bitline_swing_mv(run) == pytest.approx(450.0, abs=0.01)


def test_bitline_swing_is_taken_from_the_level_at_the_edge(tmp_path):
    synthetic = slice_waves()
    index = reads()[6]
    edge = synthetic.edge(index)
    line = synthetic.signals["v(xslice.bl5)"] = Signal(VDD)
    line.add(edge - 1.0, VDD)
    line.add(edge, 1.7)
    line.add(edge + 0.5, VDD)
    line.add(edge + 2.0, 1.35)
    line.add(edge + 6.0, VDD)
    assert checks.bitline_swing_mv(run_of(tmp_path, synthetic)) == pytest.approx(350.0, abs=0.01)


def test_bitline_swing_ignores_writes(tmp_path):
    assert checks.bitline_swing_mv(run_of(tmp_path, slice_waves())) == pytest.approx(300.0, abs=0.01)


@pytest.mark.parametrize("position", [0, -1])
def test_lowest_half_selected_line(tmp_path, position):
    cycles = writes()
    run = run_of(tmp_path, slice_waves(half_selected={cycles[position]: 1.15, cycles[1 - 2 * position]: 1.3}))
    assert checks.half_selected_min_v(run) == pytest.approx(1.15, abs=1e-6)


# ---------------------------------------------------------------------------
# restore
# ---------------------------------------------------------------------------

def accesses():
    return sorted(reads() + writes())


def test_ideal_run_is_restored(tmp_path):
    assert checks.restore_mv(run_of(tmp_path, slice_waves())) == pytest.approx(0.0, abs=1e-6)


def test_restore_is_read_at_the_rising_edge(tmp_path):
    index = reads()[5]
    run = run_of(tmp_path, slice_waves(restore={(index, "xslice.blb6"): 0.007}))
    assert checks.restore_mv(run) == pytest.approx(7.0, abs=0.01)


@pytest.mark.parametrize("position", [0, -1])
def test_largest_restore_drop_is_taken(tmp_path, position):
    cycles = accesses()
    restore = {(cycles[position], "xslice.bl8"): 0.012, (cycles[1 - 2 * position], "xslice.blb0"): 0.006}
    assert checks.restore_mv(run_of(tmp_path, slice_waves(restore=restore))) == pytest.approx(12.0, abs=0.01)


def test_restore_counts_writes_and_reads(tmp_path):
    restore = {(writes()[3], "xslice.bl13"): 0.011, (reads()[3], "xslice.bl2"): 0.005}
    assert checks.restore_mv(run_of(tmp_path, slice_waves(restore=restore))) == pytest.approx(11.0, abs=0.01)


def test_sense_node_counts_in_the_restore(tmp_path):
    restore = {(reads()[3], "xslice.sense_n1"): 0.015, (reads()[4], "xslice.bl2"): 0.005}
    assert checks.restore_mv(run_of(tmp_path, slice_waves(restore=restore))) == pytest.approx(15.0, abs=0.01)


def test_line_above_vdd_is_no_restore_drop(tmp_path):
    restore = {(reads()[3], "xslice.blb9"): -0.008, (reads()[6], "xslice.sense_p0"): 0.003}
    assert checks.restore_mv(run_of(tmp_path, slice_waves(restore=restore))) == pytest.approx(3.0, abs=0.01)


# ---------------------------------------------------------------------------
# supply
# ---------------------------------------------------------------------------

def test_supply_is_the_time_weighted_mean(tmp_path):
    synthetic = slice_waves()
    start = plans.rise_ns(min(writes())) - 5
    stop = plans.rise_ns(max(reads())) + 5
    middle = start + 0.25 * (stop - start)
    array = Signal(-2e-4)
    array.move(middle, -4e-4, edge=1e-6)
    synthetic.signals["i(vdd_array)"] = array
    synthetic.signals["i(vdd_ctrl)"] = Signal(-1e-5)
    run = run_of(tmp_path, synthetic)
    currents, total = checks.supply(run, plans.supplies(True), *checks.pattern_window(run), 1e3)
    assert currents["array"] == pytest.approx(0.35, rel=1e-4)
    assert currents["ctrl"] == pytest.approx(0.01, rel=1e-4)
    assert total == pytest.approx(0.35 + 0.01 + 4 * 0.1, rel=1e-4)


# ---------------------------------------------------------------------------
# storage nodes and CPU time
# ---------------------------------------------------------------------------

def test_midrail_nodes_counted_once(tmp_path):
    plan = plans.slice_plan()
    nodes = plans.storage_nodes()
    path = storage(tmp_path, plan, start_mid=(nodes[3], nodes[300 % len(nodes)]), end_mid=(nodes[3], nodes[-1]))
    assert checks.midrail_nodes(checks.read_waves(path), VDD, plan) == 3


def test_rails_give_no_midrail_node(tmp_path):
    plan = plans.slice_plan()
    assert checks.midrail_nodes(checks.read_waves(storage(tmp_path, plan)), VDD, plan) == 0


def test_storage_window_that_misses_the_end_fails(tmp_path):
    plan = plans.slice_plan()
    path = storage(tmp_path, plan, last=plans.end_ns(plan) - 20)
    with pytest.raises(checks.CheckError, match="ends at"):
        checks.midrail_nodes(checks.read_waves(path), VDD, plan)


def test_storage_without_a_node_fails(tmp_path):
    plan = plans.slice_plan()
    path = storage(tmp_path, plan)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(checks.CheckError, match="no column"):
        checks.midrail_nodes(checks.read_waves(path), VDD, plan)


def test_cpu_of_each_phase(tmp_path):
    plan = plans.slice_plan()
    end = plans.end_ns(plan) * 1e-9
    cpu(tmp_path, (330e-9, 480e-9, end), (61.5, 402.25, 905.0))
    assert checks.cpu_seconds(tmp_path / "cpu.txt", plan) == pytest.approx(
        dict(request=61.5, calibration=340.75, pattern=502.75))


def test_cpu_from_an_ngspice_record():
    plan = plans.slice_plan()
    seconds = checks.cpu_seconds(CASES / "slice_cpu.txt", plan)
    assert seconds["request"] == pytest.approx(180.837)
    assert seconds["calibration"] == pytest.approx(380.78 - 180.837)
    assert seconds["pattern"] == pytest.approx(1015.66 - 380.78)


def test_cpu_when_rdy_never_rose_fails(tmp_path):
    plan = plans.slice_plan()
    end = plans.end_ns(plan) * 1e-9
    cpu(tmp_path, (330e-9, end, end), (61.5, 900.0, 900.1))
    with pytest.raises(checks.CheckError, match="RDY never rose"):
        checks.cpu_seconds(tmp_path / "cpu.txt", plan)


def test_cpu_without_a_phase_fails(tmp_path):
    plan = plans.slice_plan()
    (tmp_path / "cpu.txt").write_text("request 3.3E-07\nTotal analysis time (seconds) = 61.5\n")
    with pytest.raises(checks.CheckError, match="2 lines"):
        checks.cpu_seconds(tmp_path / "cpu.txt", plan)


# ---------------------------------------------------------------------------
# write and standby decks
# ---------------------------------------------------------------------------

def write_waves(flips=None, wrong=None, late_wordline=()):
    """Waves of the write deck: each flipped cell's time after its wordline, in ns."""
    flips = flips or {}
    synthetic = Synthetic("write")
    clock(synthetic)
    host_pins(synthetic)
    synthetic.signal("vdd", VDD)
    plan = synthetic.plan
    wen = synthetic.signal("slice_wen", VDD * plan[0]["wen"])
    for index, step in enumerate(plan):
        if VDD * step["wen"] != wen.level():
            wen.move(synthetic.edge(index) - 4.95, VDD * step["wen"])
    for row, index in ((15, 0), (14, 1)):
        line = synthetic.signal(f"wl{row}", 0.0)
        rise = synthetic.edge(index) + (3.0 if index in late_wordline else 0.8)
        line.move(rise, VDD)
        line.move(rise + 0.9, 0.0)
    for index, row, column, direction in plans.FLIPS:
        cell = synthetic.signal(f"cell_r{row}_c{column}", 0.0 if direction == "rise" else VDD)
        rise = synthetic.edge(index) + (3.0 if index in late_wordline else 0.8)
        cell.move(rise + flips.get((row, column), 0.25), VDD if direction == "rise" else 0.0)
    for bit in range(2):
        q = synthetic.signal(f"q{bit}", 0.0)
        for index, step in enumerate(plan):
            if step["kind"] in ("read", "write"):
                level = VDD * ((step["expect"] >> bit) & 1)
                if wrong and wrong.get(index) == bit:
                    level = VDD - level
                if level != q.level():
                    q.move(synthetic.edge(index) + 1.2, level)
    return synthetic


@pytest.mark.parametrize("slow", [(15, 7), (14, 8)])
def test_slowest_flip_after_its_wordline(tmp_path, slow):
    run = run_of(tmp_path, write_waves(flips={slow: 0.45, (15, 15): 0.3}))
    assert checks.flip_ns(run) == pytest.approx(0.45, abs=1e-4)


def test_flip_before_the_wordline_fails(tmp_path):
    run = run_of(tmp_path, write_waves(flips={(14, 0): -0.4}))
    with pytest.raises(checks.CheckError, match="never flips"):
        checks.flip_ns(run)


def test_wordline_that_never_rises_fails_the_flip(tmp_path):
    synthetic = write_waves()
    synthetic.signals["v(xslice.wl14)"] = Signal(0.0)
    with pytest.raises(checks.CheckError, match="wordline 14"):
        checks.flip_ns(run_of(tmp_path, synthetic))


def test_write_deck_read_back_error(tmp_path):
    assert checks.errors(run_of(tmp_path, write_waves(wrong={4: 1}))) == 1


def test_standby_current_in_microamps(tmp_path):
    synthetic = Synthetic("standby")
    clock(synthetic)
    host_pins(synthetic)
    synthetic.signal("vdd", VDD)
    for group, current in zip(plans.GROUPS, (1e-6, 2e-6, 0.5e-6, 0.25e-6, 0.0)):
        synthetic.signal(f"supply_{group}", -current)
    run = run_of(tmp_path, synthetic)
    start = (plans.rise_ns(2) - 5) * 1e-9
    stop = (plans.rise_ns(10) - 5) * 1e-9
    assert checks.supply(run, plans.GROUPS, start, stop, 1e6)[1] == pytest.approx(3.75, rel=1e-6)


# ---------------------------------------------------------------------------
# files and the command line
# ---------------------------------------------------------------------------

def figures_of(folder, bench_name="slice"):
    result = subprocess.run([sys.executable, str(SCRIPTS / "slice_checks.py"), bench_name, "--dir", str(folder)],
                            capture_output=True, text=True)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, printed, result.stderr


def complete_run(folder):
    plan = plans.slice_plan()
    slice_waves(code=4).write(folder)
    storage(folder, plan)
    cpu(folder, (330e-9, 480e-9, plans.end_ns(plan) * 1e-9), (60.0, 400.0, 900.0))


def test_complete_run_prints_every_figure(tmp_path):
    complete_run(tmp_path)
    code, printed, _ = figures_of(tmp_path)
    assert code == 0
    assert printed["access_ns"] == "1.500"
    assert printed["split_mv"] == "200.0"
    assert printed["errors"] == "0"
    assert printed["ready_cycles"] == "16"
    assert printed["supply_ma"] == "0.6000"
    assert printed["trim_code"] == "4"
    assert printed["sae_write_pct"] == "0.0"
    assert printed["midrail_nodes"] == "0"
    assert printed["rdy_while_deselected"] == "0"
    assert printed["cpu_pattern_s"] == "500.0"
    assert printed["access_after_read_ns"] == printed["access_after_write_ns"] == "1.500"
    assert printed["split_after_read_mv"] == printed["split_after_write_mv"] == "200.0"
    assert printed["write_select_read_pct"] == "0.0"
    assert printed["bitline_swing_mv"] == "300.0"
    assert printed["half_selected_min_v"] == "1.500"
    assert printed["supply_array_ma"] == "0.1000"
    assert printed["restore_mv"] == "0.0"
    assert len(printed) == 26


def test_missing_waves_fail_every_figure(tmp_path):
    code, printed, stderr = figures_of(tmp_path)
    assert code != 0
    assert printed == {}
    assert "waves.txt is missing" in stderr


def test_missing_storage_fails_that_figure_only(tmp_path):
    complete_run(tmp_path)
    (tmp_path / "storage.txt").unlink()
    code, printed, stderr = figures_of(tmp_path)
    assert code != 0
    assert "midrail_nodes" not in printed
    assert printed["access_ns"] == "1.500"
    assert "storage.txt is missing" in stderr


def test_missing_column_fails_the_figures_on_it(tmp_path):
    complete_run(tmp_path)
    path = tmp_path / "waves.txt"
    lines = path.read_text().splitlines()
    drop = lines[0].split().index("v(xslice.sae)")
    path.write_text("\n".join(" ".join(field for k, field in enumerate(line.split()) if k != drop)
                              for line in lines) + "\n")
    code, printed, stderr = figures_of(tmp_path)
    assert code != 0
    assert "split_mv" not in printed and "sae_write_pct" not in printed
    assert printed["access_ns"] == "1.500"
    assert "no column v(xslice.sae)" in stderr


def test_missing_sense_node_fails_the_restore_only(tmp_path):
    complete_run(tmp_path)
    path = tmp_path / "waves.txt"
    lines = path.read_text().splitlines()
    drop = lines[0].split().index("v(xslice.sense_n0)")
    path.write_text("\n".join(" ".join(field for k, field in enumerate(line.split()) if k != drop)
                              for line in lines) + "\n")
    code, printed, stderr = figures_of(tmp_path)
    assert code != 0
    assert "restore_mv" not in printed
    assert printed["split_mv"] == "200.0"
    assert "no column v(xslice.sense_n0)" in stderr


def test_garbled_line_fails(tmp_path):
    complete_run(tmp_path)
    path = tmp_path / "waves.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, printed, stderr = figures_of(tmp_path)
    assert code != 0 and printed == {}
    assert "line 41" in stderr


def test_short_line_fails(tmp_path):
    complete_run(tmp_path)
    path = tmp_path / "waves.txt"
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-3])
    path.write_text("\n".join(lines) + "\n")
    code, printed, _ = figures_of(tmp_path)
    assert code != 0 and printed == {}


def test_run_cut_short_fails_the_figures_past_its_end(tmp_path):
    complete_run(tmp_path)
    path = tmp_path / "waves.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) * 2 // 3]) + "\n")
    code, printed, stderr = figures_of(tmp_path)
    assert code != 0
    assert "rdy_while_deselected" not in printed and "errors" not in printed


def test_no_run_folder_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert checks.main(["slice"]) == 2


def test_read_deck_prints_access_and_split(tmp_path):
    synthetic = slice_waves("read", access={0: 1.75}, split={1: 145.0})
    synthetic.write(tmp_path)
    storage(tmp_path, synthetic.plan)
    code, printed, _ = figures_of(tmp_path, "read")
    assert code == 0
    assert printed["access_ns"] == "1.750"
    assert printed["split_mv"] == "145.0"
    assert printed["errors"] == "0"
