# ---------------------------------------------------------------------------
# test_trim_sweep.py  trim sweep corners, decks and summary
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import gen_slice_bench as bench  # noqa: E402
import slice_runs  # noqa: E402
import trim_sweep  # noqa: E402


def test_corners_come_from_the_limits():
    corners = slice_runs.corners()
    assert sorted(corners) == ["ff", "fs", "sf", "ss", "tt"]
    assert corners["fs"].process == "fs"
    assert (corners["fs"].vdd, corners["fs"].temp) == (1.62, 85.0)
    assert (corners["ss"].res, corners["ss"].cap) == ("high", "high")


def test_deck_sets_the_trim_bits_of_the_code():
    text = bench.read_deck(6)
    assert "vtrim0        trim0_source 0 0" in text
    assert "vtrim1        trim1_source 0 {vdd}" in text
    assert "vtrim2        trim2_source 0 {vdd}" in text
    assert "vmargin_en    margin_en_source 0 0" in text


def test_sweep_reads_every_code_at_its_own_deck(tmp_path, monkeypatch):
    seen = {}

    def fake_run(name, deck, folder, corner, seed=None, plan=None):
        code = int(deck.splitlines()[0].split()[-1])
        seen[code] = (name, corner.name)
        return {"split_mv": f"{100.0 + 50 * code:.1f}", "access_ns": "1.700", "errors": "0"}

    monkeypatch.setattr(slice_runs, "run", fake_run)
    corner = slice_runs.corners()["sf"]
    results = trim_sweep.sweep(corner, tmp_path, jobs=2)
    assert sorted(seen) == list(range(8))
    assert set(seen.values()) == {("read", "sf")}
    assert results[5] == (350.0, 1.7, 0.0)


def test_table_gives_split_per_code_and_failures():
    corner = slice_runs.corners()["tt"]
    results = {0: (85.25, 1.512, 0.0), 1: (3.9, None, 2.0), 2: "split_mv: not taken (SAE never rises)"}
    lines = trim_sweep.table(corner, results).splitlines()
    assert lines[0] == "corner tt: tt, 1.80 V, 27 C"
    assert lines[2] == "   0      85.2      1.512       0"
    assert lines[3] == "   1       3.9  no Q edge       2"
    assert lines[4].startswith("   2  no figure: split_mv")


def test_code_without_a_figure_fails_the_sweep(tmp_path, monkeypatch, capsys):
    def fake_run(name, deck, folder, corner, seed=None, plan=None):
        pathlib.Path(folder).mkdir(parents=True)
        return {"split_mv": "not taken (SAE never rises)", "access_ns": "1.700", "errors": "0"}

    monkeypatch.setattr(slice_runs, "run", fake_run)
    monkeypatch.setattr(slice_runs, "ROOT", tmp_path)
    assert trim_sweep.main(["--corner", "tt", "--codes", "0"]) == 1
    assert "no figure: split_mv: not taken" in capsys.readouterr().out
    assert (tmp_path / "build" / "trim_sweep" / "tt" / "summary.txt").exists()


def test_unknown_corner_is_refused():
    with pytest.raises(SystemExit, match="no corner nokit"):
        trim_sweep.main(["--corner", "nokit"])
