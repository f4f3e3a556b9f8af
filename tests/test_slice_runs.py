# ---------------------------------------------------------------------------
# test_slice_runs.py  corners, model header and figures of own runs
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import gen_slice_bench as bench  # noqa: E402
import slice_runs  # noqa: E402


def test_header_takes_the_wire_corner_of_the_corner():
    text = "\n".join(slice_runs.model_header(slice_runs.corners()["ss"]))
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "rescap/res_high__cap_high__lin.spice" in text
    assert ".temp -40" in text and ".param vdd=1.620" in text
    assert ".param MC_MM_SWITCH=0" in text and ".option seed" not in text


def test_header_of_a_typical_corner_takes_nominal_wires():
    text = "\n".join(slice_runs.model_header(slice_runs.corners()["fs"]))
    assert "parameters_res_nom.spice" in text
    assert "rescap/res_typical__cap_typical.spice" in text
    assert ".temp 85" in text


def test_seed_turns_mismatch_on():
    text = "\n".join(slice_runs.model_header(slice_runs.corners()["tt"], seed=4))
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=4" in text


def test_moved_corner_keeps_process_and_wires():
    corner = slice_runs.moved(slice_runs.corners()["ss"], vdd=1.98, temp=85.0)
    assert (corner.process, corner.res, corner.vdd, corner.temp) == ("ss", "high", 1.98, 85.0)


def test_standalone_deck_keeps_its_title_first_and_includes_every_block(tmp_path):
    array = tmp_path / "bitcell_array.spice"
    array.write_text("* extracted array\n")
    text = slice_runs.standalone(bench.read_deck(2), slice_runs.corners()["tt"], array=array)
    lines = text.splitlines()
    assert lines[0] == "Figtide slice: words 1023 and 1015 read at trim code 2"
    assert "$ROOT" not in text
    assert any(line.endswith("/circuit/sense_amp.spice") for line in lines)
    assert f".include {array}" in lines
    assert not any(line.endswith("/circuit/bitcell_array.spice") for line in lines)
    assert f".include {slice_runs.ROOT}/circuit/slice.spice" in lines


def test_standalone_deck_without_the_extracted_array_fails(tmp_path):
    with pytest.raises(slice_runs.RunError, match="make extract"):
        slice_runs.standalone(bench.read_deck(2), slice_runs.corners()["tt"], array=tmp_path / "none.spice")


def test_standalone_deck_without_its_array_include_fails(tmp_path):
    array = tmp_path / "bitcell_array.spice"
    array.write_text("* extracted array\n")
    deck = bench.read_deck(2).replace(bench.ARRAY_INCLUDE, "* no array")
    with pytest.raises(slice_runs.RunError, match="does not include the array"):
        slice_runs.standalone(deck, slice_runs.corners()["tt"], array=array)


def test_corner_without_a_supply_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(slice_runs.RunError, match="no vdd"):
        slice_runs.corners(path)


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(slice_runs.RunError, match="no corner"):
        slice_runs.corners(path)


def test_figure_not_taken_is_an_error():
    with pytest.raises(slice_runs.RunError, match="SAE never rises"):
        slice_runs.number({"split_mv": "not taken (SAE never rises)"}, "split_mv")
    with pytest.raises(slice_runs.RunError, match="not printed"):
        slice_runs.number({}, "split_mv")
    assert slice_runs.number({"split_mv": "131.5"}, "split_mv") == 131.5
