"""Tests of the bench run-time table."""

import os

from scripts import bench_times


def touch(path, mtime):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (mtime, mtime))


def test_plain_deck_counts_from_deck_to_log(tmp_path):
    touch(tmp_path / "run.sp", 1000.0)
    touch(tmp_path / "run.log", 1123.0)
    assert bench_times.run_seconds(tmp_path) == 123.0


def test_side_by_side_decks_add_up(tmp_path):
    # Two decks of 100 and 40 s and a command log of 110 s: the decks' sum counts
    touch(tmp_path / "front.sp", 0.0)
    touch(tmp_path / "front.log", 100.0)
    touch(tmp_path / "back.sp", 5.0)
    touch(tmp_path / "back.log", 45.0)
    touch(tmp_path / "command.log.cmd", 0.0)
    touch(tmp_path / "command.log", 110.0)
    assert bench_times.run_seconds(tmp_path) == 140.0


def test_command_without_decks(tmp_path):
    touch(tmp_path / "command.log.cmd", 10.0)
    touch(tmp_path / "command.log", 25.0)
    assert bench_times.run_seconds(tmp_path) == 15.0


def test_missing_log_gives_none(tmp_path):
    touch(tmp_path / "run.sp", 0.0)
    assert bench_times.run_seconds(tmp_path) is None


def test_table_totals_and_shares(tmp_path, capsys):
    # ac: 30 s at tt and 90 s at fast_hot; main: 280 s at tt; whole 400 s
    spec = tmp_path / "txch" / "spec"
    touch(spec / "ac" / "tt" / "run.sp", 0.0)
    touch(spec / "ac" / "tt" / "run.log", 30.0)
    touch(spec / "ac" / "fast_hot" / "run.sp", 0.0)
    touch(spec / "ac" / "fast_hot" / "run.log", 90.0)
    touch(spec / "main" / "tt" / "run.sp", 0.0)
    touch(spec / "main" / "tt" / "run.log", 280.0)
    assert bench_times.main([str(spec)]) == 0
    out = capsys.readouterr().out
    assert "| ac | 30 |  |  |  | 90 | 120 | 30.0 % |" in out
    assert "| main | 280 |  |  |  |  | 280 | 70.0 % |" in out
    assert "all benches: 400 s" in out


def test_other_configuration_is_named(tmp_path, capsys):
    spec = tmp_path / "txch" / "spec"
    touch(spec / "ac" / "tt" / "run.sp", 0.0)
    touch(spec / "ac" / "tt" / "run.log", 10.0)
    core = tmp_path / "vsps_core" / "spec"
    touch(core / "channel" / "tt" / "run.sp", 0.0)
    touch(core / "channel" / "tt" / "run.log", 30.0)
    assert bench_times.main([str(spec), str(core)]) == 0
    out = capsys.readouterr().out
    assert "| vsps_core: channel | 30 |  |  |  |  | 30 | 75.0 % |" in out


def test_missing_folder_fails(tmp_path):
    assert bench_times.main([str(tmp_path / "none")]) == 1


def test_empty_folder_fails(tmp_path):
    assert bench_times.main([str(tmp_path)]) == 1
