# ---------------------------------------------------------------------------
# test_calibrate_then_move.py  calibrate at one extreme, read at the other
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import calibrate_then_move as move  # noqa: E402
import slice_mismatch  # noqa: E402
import slice_runs  # noqa: E402


def test_bars_come_from_the_limits():
    assert move.limit("split", "min") == 120
    assert move.limit("access", "max") == 4.0
    with pytest.raises(slice_runs.RunError, match="nokit"):
        move.limit("nokit", "min")


def test_read_runs_at_the_code_found_at_the_other_extreme(tmp_path, monkeypatch):
    calls = []

    def fake_run(name, deck, folder, corner, seed=None, plan=None):
        calls.append((name, deck.splitlines()[0], corner.vdd, corner.temp, corner.process))
        if name == "calibration":
            return {"trim_code": "5", "ready_cycles": "15", "midrail_nodes": "0"}
        return {"split_mv": "131.0", "access_ns": "2.400", "errors": "0"}

    monkeypatch.setattr(slice_runs, "run", fake_run)
    corner = slice_runs.corners()["sf"]
    result = move.move(corner, (1.62, 85.0), (1.98, -40.0), tmp_path)
    assert result == (5, 131.0, 2.4, 0.0)
    assert calls[0][0] == "calibration" and calls[0][2:] == (1.62, 85.0, "sf")
    assert calls[1][1].endswith("trim code 5") and calls[1][2:] == (1.98, -40.0, "sf")


def test_calibration_without_rdy_gives_no_read(tmp_path, monkeypatch):
    def fake_run(name, deck, folder, corner, seed=None, plan=None):
        assert name == "calibration"
        return {"trim_code": "7", "ready_cycles": "not taken (RDY never rises after the release)"}

    monkeypatch.setattr(slice_runs, "run", fake_run)
    with pytest.raises(slice_runs.RunError, match="RDY never rises"):
        move.move(slice_runs.corners()["tt"], (1.62, 85.0), (1.98, -40.0), tmp_path)


def test_mismatch_table_flags_a_sample_without_figures():
    good = {"trim_code": "3", "split_mv": "150.2", "errors": "0", "access_ns": "1.801", "ready_cycles": "15"}
    text, failed = slice_mismatch.table({1: good}, short=False)
    assert not failed
    assert text.splitlines()[2].split() == ["1", "3", "150.2", "0", "1.801", "15"]
    text, failed = slice_mismatch.table({1: good, 2: dict(good, split_mv="not taken (SAE never rises)")}, short=True)
    assert failed


def test_garbled_extreme_is_refused():
    with pytest.raises(SystemExit, match="VDD,TEMP"):
        move.main(["--corners", "tt", "--extremes", "1.62,85", "1.98"])


def test_default_pair_runs_both_ways(tmp_path, monkeypatch):
    seen = []

    def fake_move(corner, first, second, folder):
        seen.append((corner.name, first, second))
        return 3, 150.0, 1.8, 0.0

    monkeypatch.setattr(move, "move", fake_move)
    monkeypatch.setattr(slice_runs, "ROOT", tmp_path)
    assert move.main(["--corners", "ss"]) == 0
    assert seen == [("ss", move.EXTREMES[0], move.EXTREMES[1]), ("ss", move.EXTREMES[1], move.EXTREMES[0])]
    assert "met" in (tmp_path / "build" / "calibrate_then_move" / "summary.txt").read_text()
