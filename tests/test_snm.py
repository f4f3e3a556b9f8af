# ----------------------------------------------------------------------------
# test_snm.py  tests of the read static noise margin script
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "snm.py"
sys.path.insert(0, str(SCRIPT.parent))
import gen_slice_bench  # noqa: E402
import snm  # noqa: E402

VDD = 1.8
HEADER = " v-sweep v(xarray.x_r7_c7.q) v(xarray.x_r7_c7.qb)\n"
SWEEP = [k * 0.001 for k in range(1801)]


def step(threshold, low):
    """An ideal inverter from vdd to low, switching over 1 mV at threshold."""
    def output(x):
        share = min(max((x - threshold) / 0.001 + 0.5, 0.0), 1.0)
        return VDD + (low - VDD) * share
    return output


def ramp(start, end):
    """An inverter at vdd below start, falling straight to 0 at end."""
    return lambda x: min(max(VDD * (end - x) / (end - start), 0.0), VDD)


def corners(points):
    """A piecewise-linear inverter through the given (input, output) points."""
    def output(x):
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 <= x <= x1:
                return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
        return points[-1][1]
    return output


def write(folder, first, second, lines=None):
    """first gives qb from q, second gives q from qb; the other cells sit at the rails."""
    rows = {"snm_q.txt": [(x, x, first(x)) for x in SWEEP], "snm_qb.txt": [(x, second(x), x) for x in SWEEP]}
    for name, points in rows.items():
        text = HEADER + "".join(f" {a:.6e} {b:.6e} {c:.6e}\n" for a, b, c in points)
        (folder / name).write_text(lines(name, text) if lines else text)
    write_storage(folder)
    return folder


def write_storage(folder, levels=None, supply=VDD, names=None):
    """storage.txt as the deck writes it: a scale, v(vdd) and the nodes, here at one point."""
    names = names or gen_slice_bench.snm_storage_nodes()
    levels = levels or [VDD * (index % 2) for index in range(len(names))]
    header = ["vdd", "v(vdd)"] + [f"v({name})" for name in names]
    values = [supply, supply] + list(levels)
    (folder / "storage.txt").write_text(" ".join(header) + "\n" + " ".join(f"{value:.8e}" for value in values) + "\n")
    return folder / "storage.txt"


def run(folder, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *([] if environment else [str(folder)])],
                          capture_output=True, text=True, env=environment)


def curves(folder):
    return [snm.read_curve(folder / name, swept) for name, swept in snm.FILES]


# known answers

def test_ideal_inverters_give_half_the_supply(tmp_path):
    upper, lower = snm.lobes(*curves(write(tmp_path, step(0.9, 0.0), step(0.9, 0.0))))
    assert upper == pytest.approx(0.9, abs=2e-3)
    assert lower == pytest.approx(0.9, abs=2e-3)


def test_unequal_lobes_pick_the_smaller(tmp_path):
    # q low: min(0.7 - 0.2, 1.8 - 0.9) = 0.5, q high: min(1.8 - 0.7, 0.9 - 0.1) = 0.8
    folder = write(tmp_path, step(0.7, 0.1), step(0.9, 0.2))
    upper, lower = snm.lobes(*curves(folder))
    assert (upper, lower) == (pytest.approx(0.5, abs=2e-3), pytest.approx(0.8, abs=2e-3))
    done = run(folder)
    assert done.returncode == 0
    assert float(done.stdout.splitlines()[0].split("=")[1]) == pytest.approx(500, abs=2)


def test_unequal_lobes_in_the_other_order(tmp_path):
    # the same cell with q and qb renamed, so the lobes swap
    folder = write(tmp_path, step(0.9, 0.2), step(0.7, 0.1))
    upper, lower = snm.lobes(*curves(folder))
    assert (upper, lower) == (pytest.approx(0.8, abs=2e-3), pytest.approx(0.5, abs=2e-3))
    assert float(run(folder).stdout.splitlines()[0].split("=")[1]) == pytest.approx(500, abs=2)


def test_sloped_inverters(tmp_path):
    # gain k = 1.8 / 0.8, and by hand the square has side (k - 1) * 1.2 / (k + 1)
    k = VDD / 0.8
    upper, lower = snm.lobes(*curves(write(tmp_path, ramp(0.4, 1.2), ramp(0.4, 1.2))))
    assert upper == pytest.approx((k - 1) * 1.2 / (k + 1), abs=1e-3)
    assert lower == pytest.approx((k - 1) * 1.2 / (k + 1), abs=1e-3)


def test_small_eyes_between_the_lobes(tmp_path):
    # a middle part along the anti-diagonal with a 3 mV ripple leaves small eyes
    # between the lobes, and by hand each lobe still holds a 0.5 V square
    def wavy(x):
        middle = 1.8 - x + 0.003 * math.sin(2 * math.pi * (x - 0.7) / 0.1)
        return piecewise(x) if not 0.7 <= x <= 1.1 else middle
    piecewise = corners([(0.0, 1.8), (0.5, 1.8), (0.7, 1.1), (1.1, 0.7), (1.3, 0.0), (1.8, 0.0)])
    upper, lower = snm.lobes(*curves(write(tmp_path, wavy, wavy)))
    assert upper == pytest.approx(0.5, abs=2e-3)
    assert lower == pytest.approx(0.5, abs=2e-3)


def test_folder_from_environment(tmp_path):
    write(tmp_path, step(0.7, 0.1), step(0.9, 0.2))
    done = run(tmp_path, dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.stdout.startswith("read_snm_mv = ")
    assert float(done.stdout.splitlines()[0].split("=")[1]) == pytest.approx(500, abs=2)


# inputs that must fail

def assert_fails(folder, words):
    done = run(folder)
    assert done.returncode != 0
    assert "read_snm_mv" not in done.stdout
    assert words in done.stderr


def test_missing_file(tmp_path):
    write(tmp_path, step(0.9, 0.0), step(0.9, 0.0))
    (tmp_path / "snm_qb.txt").unlink()
    assert_fails(tmp_path, "cannot read")


def test_empty_file(tmp_path):
    write(tmp_path, step(0.9, 0.0), step(0.9, 0.0), lambda name, text: "" if name == "snm_q.txt" else text)
    assert_fails(tmp_path, "header")


def test_header_only(tmp_path):
    write(tmp_path, step(0.9, 0.0), step(0.9, 0.0), lambda name, text: HEADER)
    assert_fails(tmp_path, "too few")


def test_garbled_line(tmp_path):
    write(tmp_path, step(0.9, 0.0), step(0.9, 0.0), lambda name, text: text.replace("\n", "\nnoise here\n", 100))
    assert_fails(tmp_path, "not three numbers")


def test_value_not_finite(tmp_path):
    write(tmp_path, step(0.9, 0.0), step(0.9, 0.0), lambda name, text: text.replace(" 9.000000e-01", " nan", 1))
    assert_fails(tmp_path, "not finite")


def test_files_swapped(tmp_path):
    write(tmp_path, step(0.9, 0.0), step(0.9, 0.0))
    (tmp_path / "snm_q.txt").rename(tmp_path / "held.txt")
    (tmp_path / "snm_qb.txt").rename(tmp_path / "snm_q.txt")
    (tmp_path / "held.txt").rename(tmp_path / "snm_qb.txt")
    assert_fails(tmp_path, "does not rise")


def test_columns_swapped(tmp_path):
    def swap(name, text):
        rows = [line.split() for line in text.splitlines()]
        return "".join(" ".join((row[0], row[2], row[1])) + "\n" for row in rows)
    write(tmp_path, step(0.9, 0.0), step(0.9, 0.0), swap)
    assert_fails(tmp_path, "header")


def test_monostable_cell(tmp_path):
    # inverters with a gain of 0.5 cross once
    write(tmp_path, lambda x: VDD - 0.5 * x, lambda x: VDD - 0.5 * x)
    assert_fails(tmp_path, "not bistable")


def test_curves_that_do_not_cross(tmp_path):
    # one side's output never falls, so the curves meet only at a corner
    write(tmp_path, lambda x: VDD, step(0.9, 0.0))
    assert_fails(tmp_path, "not bistable")


# storage of the other cells

def test_storage_node_count_matches_the_deck():
    assert snm.STORAGE_NODES == len(gen_slice_bench.snm_storage_nodes())
    assert "xarray.x_r7_c7.q" not in gen_slice_bench.snm_storage_nodes()


def test_cells_at_the_rails_count_nothing(tmp_path):
    assert snm.midrail_nodes(write_storage(tmp_path), snm.STORAGE_NODES) == 0


def test_nodes_inside_20_to_80_percent_count(tmp_path):
    levels = [VDD * (index % 2) for index in range(snm.STORAGE_NODES)]
    levels[0], levels[1], levels[2], levels[3] = 0.37, 1.43, 0.35, 1.45   # 0.36 and 1.44 bound the band
    assert snm.midrail_nodes(write_storage(tmp_path, levels), snm.STORAGE_NODES) == 2


def test_script_prints_both_figures(tmp_path):
    write(tmp_path, step(0.9, 0.0), step(0.9, 0.0))
    levels = [VDD / 2] * snm.STORAGE_NODES
    write_storage(tmp_path, levels)
    done = run(tmp_path)
    assert done.returncode == 0
    assert f"midrail_nodes = {snm.STORAGE_NODES}" in done.stdout


@pytest.mark.parametrize("spoil, words", [
    (lambda path: path.unlink(), "cannot read"),
    (lambda path: path.write_text(path.read_text().replace("v(vdd)", "v(other)", 1)), "no supply"),
    (lambda path: path.write_text(path.read_text().rsplit(" ", 1)[0] + " garbled\n"), "not a number"),
    (lambda path: path.write_text(path.read_text().splitlines()[0] + "\n"), "header line over"),
])
def test_bad_storage_file_fails(tmp_path, spoil, words):
    write(tmp_path, step(0.9, 0.0), step(0.9, 0.0))
    spoil(tmp_path / "storage.txt")
    done = run(tmp_path)
    assert done.returncode != 0 and words in done.stderr
    assert "read_snm_mv" not in done.stdout


def test_the_last_point_counts(tmp_path):
    path = write_storage(tmp_path, [VDD / 2] * snm.STORAGE_NODES)
    rail = [VDD * (index % 2) for index in range(snm.STORAGE_NODES)]
    path.write_text(path.read_text() + " ".join(f"{value:.8e}" for value in [1e-9, VDD] + rail) + "\n")
    assert snm.midrail_nodes(path, snm.STORAGE_NODES) == 0


def test_missing_nodes_fail(tmp_path):
    names = gen_slice_bench.snm_storage_nodes()[:-2]
    with pytest.raises(snm.CurveError, match="508 storage nodes"):
        snm.midrail_nodes(write_storage(tmp_path, names=names), snm.STORAGE_NODES)
