# ---------------------------------------------------------------------------
# test_run_jobs.py  runs at once from the free memory
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import run_jobs  # noqa: E402

MEMINFO = """MemTotal:       24576000 kB
MemFree:        20000000 kB
MemAvailable:   23552000 kB
Buffers:          100000 kB
"""


def test_available_memory_is_read_in_megabytes():
    assert run_jobs.available_mb(MEMINFO) == pytest.approx(23000.0)


@pytest.mark.parametrize("text", ["MemTotal: 1000 kB\n", "MemAvailable: lots kB\n", "MemAvailable: 1000 MB\n",
                                  "MemAvailable:\n", ""])
def test_a_missing_or_garbled_line_fails(text):
    with pytest.raises(run_jobs.MemoryShort):
        run_jobs.available_mb(text)


def test_runs_fill_the_memory_beside_the_reserve():
    assert run_jobs.runs_at_once(16000, 8, run_mb=2700, reserve_mb=1024) == 5
    assert run_jobs.runs_at_once(1024 + 2 * 2700, 8, run_mb=2700, reserve_mb=1024) == 2
    assert run_jobs.runs_at_once(1024 + 2 * 2700 - 1, 8, run_mb=2700, reserve_mb=1024) == 1


def test_cores_cap_the_runs():
    assert run_jobs.runs_at_once(23000, 8, run_mb=2700, reserve_mb=1024) == 8
    assert run_jobs.runs_at_once(23000, 3, run_mb=2700, reserve_mb=1024) == 3


@pytest.mark.parametrize("free_mb", [0, 1024, 1024 + 2699])
def test_memory_for_no_slice_run_fails_with_its_figures(free_mb):
    with pytest.raises(run_jobs.MemoryShort, match="holds no slice run of 2.6 GB"):
        run_jobs.runs_at_once(free_mb, 8, run_mb=2700, reserve_mb=1024)


def test_no_cores_fails():
    with pytest.raises(run_jobs.MemoryShort):
        run_jobs.runs_at_once(23000, 0)


def test_machine_runs_reads_the_file(tmp_path):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text(MEMINFO)
    runs, free = run_jobs.machine_runs(run_mb=2700, meminfo=meminfo)
    assert free == pytest.approx(23000.0)
    assert 1 <= runs <= 8


def test_a_missing_meminfo_fails(tmp_path):
    with pytest.raises(run_jobs.MemoryShort, match="cannot read"):
        run_jobs.machine_runs(meminfo=tmp_path / "none")


def test_the_command_prints_the_count_and_what_decided_it(capsys, monkeypatch):
    monkeypatch.setattr(run_jobs, "machine_runs", lambda run_mb: (3, 9000.0))
    assert run_jobs.main([]) == 0
    captured = capsys.readouterr()
    assert captured.out.strip() == "3"
    assert "8.8 GB free, 3 runs at once" in captured.err


def test_the_command_fails_clearly_where_memory_is_short(capsys, monkeypatch):
    def short(run_mb):
        raise run_jobs.MemoryShort("2.0 GB free holds no slice run")
    monkeypatch.setattr(run_jobs, "machine_runs", short)
    assert run_jobs.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "holds no slice run" in captured.err
