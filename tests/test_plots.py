# ---------------------------------------------------------------------------
# test_plots.py  trim sweep and access table parsing of the plots
# ---------------------------------------------------------------------------

import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import plots  # noqa: E402
import slice_runs  # noqa: E402
import trim_sweep  # noqa: E402

CASES   = pathlib.Path(__file__).resolve().parent / "cases"
SWEEP   = CASES / "trim_sweep"
ACCESS  = CASES / "access.csv"
PNG_TAG = b"\x89PNG\r\n\x1a\n"


@pytest.fixture
def corners():
    return slice_runs.corners()


@pytest.fixture
def sweep_copy(tmp_path):
    folder = tmp_path / "trim_sweep"
    shutil.copytree(SWEEP, folder)
    return folder


def edit_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number - 1] = text
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# trim sweep summaries
# ---------------------------------------------------------------------------

def test_summary_gives_split_access_and_errors_of_each_code(corners):
    rows = plots.read_summary(SWEEP / "tt" / "summary.txt", corners["tt"])
    assert [row.code for row in rows] == list(range(8))
    assert rows[5] == (5, 170.6, 1.760, 0)
    assert rows[0] == (0, 0.0, None, 2)
    assert rows[7].split_mv == 267.3 and rows[1].access_ns == 1.606


def test_every_corner_is_read_under_its_own_name(corners):
    sweep = plots.read_sweep(SWEEP, corners)
    assert list(sweep) == ["tt", "ss", "ff", "sf", "fs"]
    assert sweep["ff"][0].split_mv == -0.1 and sweep["ff"][1].errors == 2
    assert sweep["fs"][6].split_mv == 187.1 and sweep["sf"][6].split_mv == 166.1


def test_summary_written_by_the_sweep_reads_back(tmp_path, corners):
    results = {code: (10.5 * code, None if code == 0 else 1.5 + code / 100, 1.0 if code == 0 else 0.0)
               for code in range(8)}
    results[3] = (-2.25, 1.625, 0.0)
    path = tmp_path / "summary.txt"
    path.write_text(trim_sweep.table(corners["sf"], results))
    rows = plots.read_summary(path, corners["sf"])
    assert rows[3] == (3, -2.2, 1.625, 0)
    assert rows[0] == (0, 0.0, None, 1)
    assert rows[6] == (6, 63.0, 1.56, 0)


def test_missing_summary_fails(sweep_copy, corners):
    (sweep_copy / "fs" / "summary.txt").unlink()
    with pytest.raises(plots.PlotError, match="cannot read .*fs/summary.txt"):
        plots.read_sweep(sweep_copy, corners)


def test_empty_summary_fails(sweep_copy, corners):
    (sweep_copy / "ss" / "summary.txt").write_text("")
    with pytest.raises(plots.PlotError, match="first line"):
        plots.read_sweep(sweep_copy, corners)


def test_garbled_row_fails(sweep_copy, corners):
    edit_line(sweep_copy / "ff" / "summary.txt", 6, "   3      68.7.1    1.252       0")
    with pytest.raises(plots.PlotError, match="line 6 is not a code"):
        plots.read_sweep(sweep_copy, corners)


def test_code_without_a_figure_fails(sweep_copy, corners):
    edit_line(sweep_copy / "tt" / "summary.txt", 5, "   2  no figure: split_mv: not taken (SAE never rises)")
    with pytest.raises(plots.PlotError, match=r"code 2 has no figure \(split_mv: not taken \(SAE never rises\)\)"):
        plots.read_sweep(sweep_copy, corners)


def test_missing_and_repeated_codes_fail(sweep_copy, corners):
    path = sweep_copy / "tt" / "summary.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(plots.PlotError, match="no row for code 7"):
        plots.read_summary(path, corners["tt"])
    path.write_text("\n".join(lines + [lines[-1]]) + "\n")
    with pytest.raises(plots.PlotError, match="code 7 is out of range or given twice"):
        plots.read_summary(path, corners["tt"])


def test_summary_of_another_corner_fails(sweep_copy, corners):
    shutil.copy(sweep_copy / "sf" / "summary.txt", sweep_copy / "fs" / "summary.txt")
    with pytest.raises(plots.PlotError, match="fs/summary.txt: the first line is not 'corner fs"):
        plots.read_sweep(sweep_copy, corners)


def test_split_limit_comes_from_the_limits(tmp_path):
    assert plots.split_limit() == 120
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "access"\nmax = 4.0\n')
    with pytest.raises(plots.PlotError, match="no row split"):
        plots.split_limit(path)


# ---------------------------------------------------------------------------
# access table
# ---------------------------------------------------------------------------

def write_access(tmp_path, lines):
    path = tmp_path / "access.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_access_table_gives_each_point(tmp_path):
    points = plots.read_access(ACCESS)
    assert len(points) == 11
    assert points[1] == ("model", 1.62, 20.0, 2.2)
    assert points[-2] == ("transistors", 1.8, 20.0, 1.75)
    assert plots.curve_supplies(points) == {1.62, 1.8, 1.98}
    by_load = plots.grouped(points, "model", "qload_ff")
    assert [point.vdd for point in by_load[40.0]] == [1.62, 1.8, 1.98]
    assert [point.access_ns for point in by_load[40.0]] == [2.6, 2.1, 1.6]


def test_missing_access_table_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read .*nokit.csv"):
        plots.read_access(tmp_path / "nokit.csv")


@pytest.mark.parametrize("lines, message", [
    ([], "header"),
    (["source,vdd,access_ns,qload_ff", "model,1.8,1.7,20"], "header"),
    (["source,vdd,qload_ff,access_ns", "model,1.8,10,1.5", "model,1.8,20"], "line 3 does not hold 4"),
    (["source,vdd,qload_ff,access_ns", "model,1.8,10,1.5", "schematic,1.8,20,1.7"], "neither model nor"),
    (["source,vdd,qload_ff,access_ns", "model,1.8,10,1.5", "model,1.8,20,fast"], "not all numbers"),
    (["source,vdd,qload_ff,access_ns", "model,1.8,10,1.5", "model,1.8,20,nan"], "not finite"),
    (["source,vdd,qload_ff,access_ns", "model,1.8,10,1.5", "model,1.8,20,-1.7"], "not positive"),
    (["source,vdd,qload_ff,access_ns", "model,1.8,10,1.5", "model,1.8,10,1.6"], "given twice"),
    (["source,vdd,qload_ff,access_ns", "model,1.8,10,1.5", "model,1.8,20,1.7"], "no transistors point"),
    (["source,vdd,qload_ff,access_ns", "transistors,1.8,20,1.7"], "no model point"),
    (["source,vdd,qload_ff,access_ns", "model,1.8,10,1.5", "model,1.8,20,1.7", "transistors,1.62,20,2.2"],
     "1.62 V has no model curve"),
])
def test_garbled_access_table_fails(tmp_path, lines, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_access(write_access(tmp_path, lines))


# ---------------------------------------------------------------------------
# pictures
# ---------------------------------------------------------------------------

def test_trim_sweep_picture_is_a_small_png(tmp_path):
    output = tmp_path / "trim_sweep.png"
    assert plots.main(["trim-sweep", "--sweep-dir", str(SWEEP), "--output", str(output)]) == 0
    data = output.read_bytes()
    assert data.startswith(PNG_TAG) and 10_000 < len(data) < 100_000
    assert b"scripts/plots.py" in data


def test_access_picture_is_a_small_png(tmp_path):
    output = tmp_path / "access_curves.png"
    assert plots.main(["access-curves", "--csv", str(ACCESS), "--output", str(output)]) == 0
    data = output.read_bytes()
    assert data.startswith(PNG_TAG) and 10_000 < len(data) < 100_000


def test_bad_input_keeps_the_old_picture(tmp_path, sweep_copy):
    output = tmp_path / "trim_sweep.png"
    output.write_bytes(b"old picture")
    (sweep_copy / "sf" / "summary.txt").unlink()
    with pytest.raises(SystemExit, match="plots: cannot read .*sf/summary.txt"):
        plots.main(["trim-sweep", "--sweep-dir", str(sweep_copy), "--output", str(output)])
    assert output.read_bytes() == b"old picture"

    garbled = write_access(tmp_path, ["source,vdd,qload_ff,access_ns", "model,1.8,x,1.5"])
    with pytest.raises(SystemExit, match="plots: .*not all numbers"):
        plots.main(["access-curves", "--csv", str(garbled), "--output", str(output)])
    assert output.read_bytes() == b"old picture"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["access.csv", "trim_sweep", "trim_sweep.png"]
