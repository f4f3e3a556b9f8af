# ---------------------------------------------------------------------------
# test_model_blocks.py  model parameters from synthetic fixture waves
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import gen_slice_bench as bench  # noqa: E402
import model_blocks as blocks  # noqa: E402
import slice_checks as checks  # noqa: E402

VDD  = 1.8
EDGE = 0.02     # ns, every synthetic edge

# the fixtures' answers, in ns and mV
CLK_TO_WLE    = 0.30
SAE_FIXED     = 0.95
WEIGHTS       = (0.045, 0.090, 0.190)
WORDLINE      = {15: 0.88, 14: 0.90}
SLOPE         = {15: 900.0, 14: 800.0}
DELAY         = {15: 0.10, 14: 0.12}
SENSE         = {1: 0.140, -1: 0.125}
OUT           = {1: 0.120, -1: 0.133}
BIT_LAG       = 0.010   # bit 1 of each stage is this much later than bit 0
WRITE_THROUGH = 0.92
MARGIN        = {1: 98.0, 0: 97.0}
RESIDUAL      = 2.0     # mV that the n side stays low in every margin read


# ---------------------------------------------------------------------------
# synthetic waves
# ---------------------------------------------------------------------------

class Signal:
    """A piecewise-linear signal given by its corners in time order (ns)."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def level(self):
        return self.points[-1][1]

    def move(self, cross, level):
        """Ramp to a new level, half-way at the given time."""
        self.add(cross - EDGE / 2, self.level())
        self.add(cross + EDGE / 2, level)

    def add(self, moment, level):
        if moment <= self.points[-1][0]:
            raise ValueError("synthetic corners out of order")
        self.points.append((moment, level))

    def value(self, moment):
        for (t0, v0), (t1, v1) in zip(self.points, self.points[1:]):
            if t0 <= moment <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
        return self.points[-1][1]


def write_waves(folder, signals, stop, name="waves.txt"):
    grid = sorted({0.0, stop} | {t for signal in signals.values() for t, _ in signal.points if t <= stop})
    names = list(signals)
    rows = [" time " + " ".join(f"v({vector})" for vector in names)]
    for moment in grid:
        rows.append(" ".join(f"{value:.9e}" for value in [moment * 1e-9] + [signals[n].value(moment) for n in names]))
    path = pathlib.Path(folder) / name
    path.write_text("\n".join(rows) + "\n")
    return path


def sae_delay(code, weights=WEIGHTS):
    return SAE_FIXED + sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)


def fixture_waves(folder, slope=None, weights=WEIGHTS, lags=(0.0, BIT_LAG), drop=None):
    """Ideal waves of the block fixtures with the answers above; drop: vectors left out."""
    slope = {**SLOPE, **(slope or {})}
    plan = blocks.blocks_plan()
    stop = blocks.blocks_end_ns(plan)
    signals = {name: Signal(0.0) for name in blocks.BLOCK_WAVES}
    for name in ("clk", "wl_enable_b", "c_bl", "c_blb", "c_sense_p", "c_sense_n"):
        signals[name] = Signal(VDD)
    latch = 0
    for index, step in enumerate(plan):
        edge = bench.rise_ns(index)
        signals["clk"].move(edge - 5.0, 0.0)
        signals["clk"].move(edge, VDD)
        if step["kind"] == "deselect":
            continue
        wle = edge + CLK_TO_WLE
        signals["wl_enable_b"].move(wle, 0.0)
        signals["wl_enable_b"].move(edge + 4.0, VDD)

        if step["kind"] == "write":
            target = step["d"] & 1
            moments = [edge + WRITE_THROUGH + lag for lag in lags]
            direction = 1 if target else -1
        else:
            sae = wle + sae_delay(step["code"], weights)
            signals["sae"].move(sae, VDD)
            signals["sae"].move(edge + 5.2, 0.0)
            target, direction = step["split"], 1 if step["split"] else -1
            moments = [sae + SENSE[direction] + lag for lag in lags]

            if step["a"] in blocks.READ_ROWS:
                row = blocks.READ_ROWS[step["a"]]
                wordline = wle + WORDLINE[row]
                signals[f"wl{row}"].move(wordline, VDD)
                signals[f"wl{row}"].move(edge + 3.5, 0.0)
                start = wordline + DELAY[row]
                low = signals["c_blb" if row == 15 else "c_bl"]
                low.add(start, VDD)
                low.add(edge + 3.0, VDD - slope[row] * (edge + 3.0 - start) / 1e3)
                low.add(edge + 6.0, VDD)
            elif step["kind"] == "margin":
                for side, expected in (("c_sense_p", 1), ("c_sense_n", 0)):
                    fall = MARGIN[expected] if step["margin"] == expected else 0.0
                    fall += RESIDUAL if side == "c_sense_n" else 0.0
                    signals[side].add(edge + 0.6, VDD)
                    signals[side].add(edge + 0.8, VDD - fall / 1e3)
                    signals[side].add(edge + 5.5, VDD - fall / 1e3)
                    signals[side].add(edge + 6.0, VDD)

        if target != latch:
            for bit in range(2):
                signals[f"q_int{bit}"].move(moments[bit], VDD * target)
                signals[f"q{bit}"].move(moments[bit] + OUT[direction] + lags[bit], VDD * target)
            latch = target
    for name in drop or ():
        del signals[name]
    return checks.read_waves(write_waves(folder, signals, stop))


def expected_line(row):
    """The line through a row's splits at codes 4 and 7, as the fixture answers give it."""
    return WORDLINE[row], SLOPE[row], DELAY[row]


# ---------------------------------------------------------------------------
# plan and decks
# ---------------------------------------------------------------------------

def test_plan_reads_r_at_every_trim_code_and_both_rows_at_codes_4_and_7():
    plan = blocks.blocks_plan()
    trims = [(step["code"], step["a"]) for step in plan if step["kind"] == "trim"]
    assert trims == [(0, 1015), (1, 1015), (2, 1015), (4, 1015)]
    splits = [(step["code"], step["a"]) for step in plan if step["kind"] in ("trim", "split") and step["code"] >= 4]
    assert sorted(splits) == [(4, 1015), (4, 1023), (7, 1015), (7, 1023)]
    # each read of R follows a read of P at codes 4 and 7
    for index, step in enumerate(plan):
        if step["a"] == 1015 and step["code"] >= 4 and step["kind"] != "write":
            assert plan[index - 1]["a"] == 1023


def test_plan_moves_the_latch_in_every_read_and_the_write():
    plan = [step for step in blocks.blocks_plan() if step["kind"] != "deselect"]
    levels = [step["d"] & 1 if step["kind"] == "write" else step["split"] for step in plan]
    assert levels[0] == 1
    assert all(a != b for a, b in zip(levels, levels[1:]))
    assert [step["margin"] for step in plan if step["kind"] == "margin"] == [None, 1, 0]


def test_blocks_deck_uses_the_given_models_and_cells():
    text = blocks.blocks_deck("/run/header.spice", "/run/cells.spice")
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert "$ROOT" not in text and "bitcell_array" not in text
    assert "ec_wl15        c_wl15       0 wl15 0 1" in text
    assert "xc_sense c_sense_p c_sense_n 0 " in text
    assert text.count(" trim_delay\n") == 1 and text.count(" bitcell\n") == 48


def test_offset_deck_steps_the_split_across_zero():
    levels = blocks.offset_levels()
    assert levels[0] == -blocks.OFFSET_RANGE_MV and levels[-1] == blocks.OFFSET_RANGE_MV
    assert 0.0 in levels
    text = blocks.offset_deck("h.spice", "c.spice")
    assert "xsense sense_p sense_n sae 0 0 vdd 0 0 q_int vdd 0 sense_amp" in text


# ---------------------------------------------------------------------------
# parameters
# ---------------------------------------------------------------------------

def test_parameters_have_the_fixture_answers(tmp_path):
    values = blocks.block_parameters(fixture_waves(tmp_path))
    assert values["clk_to_wle_ns"] == pytest.approx(CLK_TO_WLE, abs=2e-4)
    assert values["sae_fixed_ns"] == pytest.approx(SAE_FIXED, abs=2e-4)
    for bit, weight in enumerate(WEIGHTS):
        assert values[f"trim_weight{bit}_ns"] == pytest.approx(weight, abs=2e-4)
    wordline, slope, delay = expected_line(14)
    assert values["wle_to_wordline_ns"] == pytest.approx(wordline, abs=2e-4)
    assert values["bitline_slope_mv_per_ns"] == pytest.approx(slope, rel=2e-3)
    assert values["bitline_delay_ns"] == pytest.approx(delay, abs=1e-3)
    assert values["margin_one_mv"] == pytest.approx(MARGIN[1], abs=0.05)
    assert values["margin_zero_mv"] == pytest.approx(MARGIN[0], abs=0.05)
    # the later bit of each stage counts
    assert values["sense_rise_ns"] == pytest.approx(SENSE[1] + BIT_LAG, abs=2e-4)
    assert values["sense_fall_ns"] == pytest.approx(SENSE[-1] + BIT_LAG, abs=2e-4)
    assert values["out_rise_ns"] == pytest.approx(OUT[1] + BIT_LAG, abs=2e-4)
    assert values["out_fall_ns"] == pytest.approx(OUT[-1] + BIT_LAG, abs=2e-4)
    assert values["write_through_ns"] == pytest.approx(WRITE_THROUGH + BIT_LAG, abs=2e-4)


def test_swapped_trim_bits_show_in_the_weights(tmp_path):
    values = blocks.block_parameters(fixture_waves(tmp_path, weights=(0.190, 0.090, 0.045)))
    assert values["trim_weight0_ns"] == pytest.approx(0.190, abs=2e-4)
    assert values["trim_weight2_ns"] == pytest.approx(0.045, abs=2e-4)


def test_wordline_is_taken_where_code_4_fires_before_it(tmp_path, monkeypatch):
    monkeypatch.setitem(WORDLINE, 14, 1.0)
    monkeypatch.setitem(WORDLINE, 15, 1.0)
    values = blocks.block_parameters(fixture_waves(tmp_path, weights=(0.190, 0.090, 0.010)))
    assert values["wle_to_wordline_ns"] == pytest.approx(1.0, abs=2e-4)


@pytest.mark.parametrize("slopes, row", [({15: 900.0, 14: 800.0}, 14), ({15: 600.0, 14: 800.0}, 15)])
def test_the_row_with_the_smaller_splits_sets_the_line(tmp_path, slopes, row):
    values = blocks.block_parameters(fixture_waves(tmp_path, slope=slopes))
    assert values["bitline_slope_mv_per_ns"] == pytest.approx(slopes[row], rel=2e-3)
    assert values["wle_to_wordline_ns"] == pytest.approx(WORDLINE[row], abs=2e-4)


@pytest.mark.parametrize("lags", [(0.0, BIT_LAG), (BIT_LAG, 0.0)])
def test_either_bit_may_be_the_later(tmp_path, lags):
    values = blocks.block_parameters(fixture_waves(tmp_path, lags=lags))
    assert values["sense_fall_ns"] == pytest.approx(SENSE[-1] + BIT_LAG, abs=2e-4)
    assert values["out_rise_ns"] == pytest.approx(OUT[1] + BIT_LAG, abs=2e-4)


def test_a_split_that_does_not_grow_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="does not grow"):
        blocks.block_parameters(fixture_waves(tmp_path, slope={14: -50.0}))


def test_a_missing_vector_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="no column v\\(sae\\)"):
        blocks.block_parameters(fixture_waves(tmp_path, drop=["sae"]))


def test_a_latch_that_never_moves_fails(tmp_path):
    waves = fixture_waves(tmp_path)
    waves.columns["v(q_int0)"] = [0.0] * len(waves.time)
    with pytest.raises(blocks.BlockError, match="q_int0\\) never rises"):
        blocks.block_parameters(waves)


# ---------------------------------------------------------------------------
# offset and storage
# ---------------------------------------------------------------------------

def offset_waves(folder, decisions, mid=None):
    levels = blocks.offset_levels()
    stop = len(levels) * blocks.OFFSET_PERIOD_NS
    sae, latch = Signal(0.0), Signal(0.0)
    for index, decision in enumerate(decisions):
        start = index * blocks.OFFSET_PERIOD_NS
        sae.move(start + blocks.OFFSET_SAE_NS, VDD)
        sae.move(start + blocks.OFFSET_SAE_NS + 1.2, 0.0)
        level = VDD / 2 if index == mid else VDD * decision
        if level != latch.level():
            latch.move(start + blocks.OFFSET_SAE_NS + 0.3, level)
    return checks.read_waves(write_waves(folder, {"sae": sae, "q_int": latch}, stop))


def trip_decisions(trip_mv):
    return [level >= trip_mv for level in blocks.offset_levels()]


@pytest.mark.parametrize("trip", [1.4, -2.0, 0.0])
def test_offset_is_the_first_split_that_reads_one(tmp_path, trip):
    measured = blocks.offset_mv(offset_waves(tmp_path, trip_decisions(trip)))
    assert measured == pytest.approx(trip - blocks.OFFSET_STEP_MV / 2, abs=1e-9)


def test_offset_outside_the_ramp_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="outside"):
        blocks.offset_mv(offset_waves(tmp_path, [False] * len(blocks.offset_levels())))


def test_offset_that_flips_back_fails(tmp_path):
    decisions = trip_decisions(0.0)
    decisions[-3] = False
    with pytest.raises(blocks.BlockError, match="more than once"):
        blocks.offset_mv(offset_waves(tmp_path, decisions))


def test_offset_with_a_latch_at_mid_rail_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="sits at"):
        blocks.offset_mv(offset_waves(tmp_path, trip_decisions(0.0), mid=20))


def storage_waves(folder, levels, start=None, stop=None):
    plan = blocks.blocks_plan()
    start = bench.STORAGE_EDGE_NS if start is None else start
    stop = blocks.blocks_end_ns(plan) - bench.STORAGE_EDGE_NS if stop is None else stop
    names = blocks.blocks_storage_nodes()
    rows = [" time " + " ".join(f"v({node})" for node in names)]
    for moment in (start, stop):
        rows.append(" ".join(f"{value:.9e}" for value in [moment * 1e-9] + [levels.get(n, VDD) for n in names]))
    path = pathlib.Path(folder) / "storage.txt"
    path.write_text("\n".join(rows) + "\n")
    return checks.read_waves(path)


def test_storage_counts_nodes_near_mid_rail(tmp_path):
    assert blocks.storage_midrail(storage_waves(tmp_path, {}), VDD) == 0
    levels = {"q_int0": 0.9, "xc_cell3.q": 0.5, "xrow14_c2.q": 0.3}
    assert blocks.storage_midrail(storage_waves(tmp_path, levels), VDD) == 2


def test_storage_window_must_match_the_run(tmp_path):
    with pytest.raises(blocks.BlockError, match="runs from"):
        blocks.storage_midrail(storage_waves(tmp_path, {}, stop=50.0), VDD)


# ---------------------------------------------------------------------------
# parameter file
# ---------------------------------------------------------------------------

def values():
    return {name: 0.1 * (index + 1) for index, name in enumerate(blocks.PARAMETERS)}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text(blocks.params_text(values(), "Generated by a test"))
    text = path.read_text()
    assert text.startswith("# Generated by a test\n")
    assert blocks.read_params(path) == pytest.approx(values())


def test_parameter_file_needs_every_value():
    partial = values()
    del partial["offset_mv"]
    with pytest.raises(blocks.BlockError, match="offset_mv"):
        blocks.params_text(partial, "x")


@pytest.mark.parametrize("spoil, message", [
    (lambda text: text.replace("offset_mv", "offset"), "line"),
    (lambda text: text + "offset_mv 1.0\n", "line"),
    (lambda text: text.replace("0.500000", "0.5abc"), "not a number"),
    (lambda text: text.replace("0.500000", "0.5 0.6"), "line"),
    (lambda text: text.replace("0.500000", "nan"), "not finite"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("margin_one")), "margin_one"),
])
def test_garbled_parameter_file_fails(tmp_path, spoil, message):
    path = tmp_path / "tt.txt"
    path.write_text(spoil(blocks.params_text(values(), "x")))
    with pytest.raises(blocks.BlockError, match=message):
        blocks.read_params(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.read_params(tmp_path / "nothing.txt")
