"""Tests of the bench run-time table."""

import os

import pytest

from scripts import bench_times


def touch(path, mtime):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (mtime, mtime))


def run(start, log, t0, seconds):
    """A deck or command written at t0 whose log last changed `seconds` later."""
    touch(start, t0)
    touch(log, t0 + seconds)


@pytest.mark.parametrize("start, log", [("run.sp", "run.log"), ("command.log.cmd", "command.log")])
def test_one_run_counts_from_its_start_to_its_log(tmp_path, start, log):
    run(tmp_path / start, tmp_path / log, 1000.0, 123.0)
    assert bench_times.run_seconds(tmp_path) == 123.0


def test_side_by_side_decks_add_up(tmp_path):
    # Two decks of 100 and 40 s and a command log of 110 s: the decks' sum counts
    run(tmp_path / "front.sp", tmp_path / "front.log", 0.0, 100.0)
    run(tmp_path / "back.sp", tmp_path / "back.log", 5.0, 40.0)
    run(tmp_path / "command.log.cmd", tmp_path / "command.log", 0.0, 110.0)
    assert bench_times.run_seconds(tmp_path) == 140.0


def test_missing_log_gives_none(tmp_path):
    touch(tmp_path / "run.sp", 0.0)
    assert bench_times.run_seconds(tmp_path) is None


def bench_run(spec, bench, corner, seconds):
    """One plain deck of a spec folder that ran `seconds`."""
    run(spec / bench / corner / "run.sp", spec / bench / corner / "run.log", 0.0, seconds)


def test_table_totals_and_shares(tmp_path, capsys):
    # ac: 30 s at tt and 90 s at fast_hot; main: 280 s at tt; whole 400 s
    spec = tmp_path / "txch" / "spec"
    bench_run(spec, "ac", "tt", 30.0)
    bench_run(spec, "ac", "fast_hot", 90.0)
    bench_run(spec, "main", "tt", 280.0)
    assert bench_times.main([str(spec)]) == 0
    out = capsys.readouterr().out
    assert "| ac | 30 |  |  |  | 90 | 120 | 30.0 % |" in out
    assert "| main | 280 |  |  |  |  | 280 | 70.0 % |" in out
    assert "all benches: 400 s" in out


def test_other_configuration_is_named(tmp_path, capsys):
    spec = tmp_path / "txch" / "spec"
    core = tmp_path / "vsps_core" / "spec"
    bench_run(spec, "ac", "tt", 10.0)
    bench_run(core, "channel", "tt", 30.0)
    assert bench_times.main([str(spec), str(core)]) == 0
    out = capsys.readouterr().out
    assert "| vsps_core: channel | 30 |  |  |  |  | 30 | 75.0 % |" in out


def test_missing_folder_fails(tmp_path):
    assert bench_times.main([str(tmp_path / "none")]) == 1


def test_empty_folder_fails(tmp_path):
    assert bench_times.main([str(tmp_path)]) == 1
