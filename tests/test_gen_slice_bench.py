# ---------------------------------------------------------------------------
# test_gen_slice_bench.py  plans and decks of the slice
# ---------------------------------------------------------------------------

import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import gen_slice_bench as bench  # noqa: E402


def q_after_each_step(plan):
    """Expected Q word after each step: the written word, the read word, or zero."""
    level, levels = 0, []
    for step in plan:
        if step["kind"] in ("read", "write"):
            level = step["expect"]
        elif step["oen"] or step["cen"]:
            level = 0
        levels.append(level)
    return levels


@pytest.mark.parametrize("name", ["slice", "read"])
def test_q_moves_in_every_planned_read(name):
    plan = bench.PLANS[name]()
    levels = q_after_each_step(plan)
    for index, step in enumerate(plan):
        if step["kind"] == "read":
            before = levels[index - 1] if index else 0
            assert before ^ step["expect"] == 3, f"read at step {index} leaves Q as it was"


def test_reads_follow_reads_and_writes_several_times():
    plan = bench.slice_plan()
    previous = [plan[index - 1]["kind"] for index, step in enumerate(plan) if step["kind"] == "read"]
    assert previous.count("write") >= 5
    assert previous.count("read") + previous.count("wait") >= 5


def test_words_p_and_r_are_read_back_first():
    plan = bench.slice_plan()
    first = [step for step in plan if step["kind"] in ("read", "write")][:2]
    assert [step["a"] for step in first] == [1023, 1015]
    assert [step["expect"] for step in first] == [3, 0]


def test_background_opposes_the_first_writes_and_the_calibration_data():
    plan = bench.slice_plan()
    written = set()
    for step in plan:
        if step["kind"] != "write" or step["a"] in written:
            continue
        written.add(step["a"])
        assert bench.stored_word(bench.cell_background, step["row"], step["position"]) == step["d"] ^ 3
    assert bench.stored_word(bench.cell_background, *bench.WORD_P) == 3
    assert bench.stored_word(bench.cell_background, *bench.WORD_R) == 0


def test_pattern_covers_every_row_bit_and_both_outer_positions():
    rows = {row for row, _ in bench.PATTERN}
    assert {0, 15} <= rows
    for bit in range(4):
        assert {(row >> bit) & 1 for row in rows} == {0, 1}
    positions = [position for _, position in bench.PATTERN]
    assert positions.count(0) == positions.count(7) == 4


def test_q_is_sampled_before_the_pins_move():
    assert 0 < bench.SAMPLE_NS < bench.PERIOD_NS / 2


@pytest.mark.parametrize("name", ["slice", "write", "standby"])
def test_deck_prints_no_measure_and_writes_its_files(name):
    text = bench.DECKS[name]()
    assert text.splitlines()[0].startswith("Figtide slice")
    assert ".meas" not in text
    assert "wrdata waves.txt" in text and "wrdata storage.txt" in text


@pytest.mark.parametrize("name", ["slice", "write", "standby"])
def test_every_storage_node_starts_from_an_initial_condition(name):
    text = bench.DECKS[name]()
    given = set(re.findall(r"v\(([^)]+)\)=", text))
    assert set(bench.storage_nodes()) <= given


def test_slice_deck_saves_only_what_it_writes():
    text = bench.slice_deck()
    saved = set(re.findall(r"v\(([^)]+)\)|i\(([^)]+)\)", " ".join(line for line in text.splitlines()
                                                                  if line.startswith(".save"))))
    saved = {voltage or current for voltage, current in saved}
    written = {vector[2:-1] for vector in bench.written_vectors("slice")} | set(bench.storage_nodes())
    assert saved == written | {"vdd_half"}


@pytest.mark.parametrize("name", ["slice", "read"])
def test_read_decks_write_every_write_select_at_the_slice_bits(name):
    names = bench.waves(name)
    selects = [names[f"write_select{position}"] for position in range(bench.POSITIONS)]
    assert selects == [f"v(xslice.xmux.write{position})" for position in range(8)]
    assert set(selects) <= set(bench.written_vectors(name))
    assert not any("write_pulse" in vector for vector in bench.written_vectors(name))


def test_registered_write_is_a_storage_node_that_starts_low():
    assert "xslice.xinput.xflop_write.s1" in bench.storage_nodes()
    text = bench.slice_deck()
    assert ".ic v(xslice.xinput.xflop_write.m1)=0 v(xslice.xinput.xflop_write.s1)={vdd}" in text


def test_slice_deck_records_the_cpu_of_three_phases():
    text = bench.slice_deck()
    assert text.count("rusage time >> cpu.txt") == 3
    assert f"stop when time > {bench.rise_ns(bench.REQUEST_EDGES):.1f}n" in text
    assert "stop when v(rdy) > v(vdd_half)" in text
