# ---------------------------------------------------------------------------
# test_trim_sweep.py  split figure read from an ngspice log
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import trim_sweep  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_known_split_is_read_in_millivolts():
    text = (CASES / "trim_log_good.txt").read_text()
    assert trim_sweep.split_of(text) == pytest.approx(153.7)


def test_partial_splits_are_not_taken_for_the_figure():
    text = "split_c0_b0 = 1.2e-01\nsplit_mv = 2.5e+02\nsplit_c1_b0 = 9.0e-02\n"
    assert trim_sweep.split_of(text) == pytest.approx(250.0)


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="found 0"):
        trim_sweep.split_of("errors = 0\n")


def test_failed_measure_fails():
    with pytest.raises(ValueError, match="not a number"):
        trim_sweep.split_of("split_mv            =   failed\n")


def test_two_figures_fail():
    with pytest.raises(ValueError, match="found 2"):
        trim_sweep.split_of("split_mv = 1\nsplit_mv = 2\n")


def test_deck_sets_the_trim_bits_of_the_code():
    text = trim_sweep.deck(6, "tt")
    assert "vtrim0        trim0_source 0 0" in text
    assert "vtrim1        trim1_source 0 {vdd}" in text
    assert "vtrim2        trim2_source 0 {vdd}" in text
