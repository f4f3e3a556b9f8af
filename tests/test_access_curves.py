# ---------------------------------------------------------------------------
# test_access_curves.py  loads, points and table of the access curves
# ---------------------------------------------------------------------------

import csv
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import access_curves as curves  # noqa: E402
import gen_slice_bench as bench  # noqa: E402


def test_both_pins_take_the_new_load():
    deck = curves.loaded(bench.read_deck(5), 40.0)
    assert "cq0  q0  0 40f" in deck and "cq1  q1  0 40f" in deck
    assert "20f" not in "".join(line for line in deck.splitlines() if line.startswith("cq"))
    assert "crdy rdy 0 20f" in deck


def test_a_deck_without_the_pin_load_fails():
    with pytest.raises(curves.CurveError, match="cq1"):
        curves.loaded(bench.read_deck(5).replace("cq1  q1  0 20f", "cq1  q1  0 25f"), 10.0)


def test_slice_points_lie_on_the_grid():
    for vdd, load in curves.SLICE_POINTS:
        assert vdd in curves.SUPPLIES and load in curves.LOADS_FF


def test_table_has_its_columns_and_the_model_first(tmp_path):
    path = tmp_path / "access.csv"
    curves.write_csv(path, [("transistors", 1.8, 20.0, 1.76), ("model", 1.98, 10.0, 1.41234),
                            ("model", 1.62, 40.0, 2.4)])
    with open(path, encoding="ascii") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["source", "vdd", "qload_ff", "access_ns"]
    assert rows[1:] == [["model", "1.62", "40", "2.4000"], ["model", "1.98", "10", "1.4123"],
                        ["transistors", "1.80", "20", "1.7600"]]
