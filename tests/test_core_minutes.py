"""Core-minute table of a run folder."""

import os

import pytest

from tools import core_minutes


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (when, when))


def test_simulations_side_by_side_count_twice(tmp_path):
    run = tmp_path / "spec" / "loop" / "tt"
    touch(run / "command.log.cmd", 1000)
    touch(run / "settle.sp", 1060)
    touch(run / "settle.log", 1660)
    touch(run / "transistor.sp", 1060)
    touch(run / "transistor.log", 1360)
    wall, core = core_minutes.run_minutes(run)
    assert wall == pytest.approx(11.0)
    assert core == pytest.approx(15.0)


def test_a_run_without_decks_counts_its_wall_time(tmp_path):
    run = tmp_path / "logic" / "tt"
    touch(run / "command.log.cmd", 1000)
    touch(run / "command.log", 1120)
    assert core_minutes.run_minutes(run) == pytest.approx((2.0, 2.0))


def test_a_run_without_a_command_file_fails(tmp_path):
    run = tmp_path / "bias" / "tt"
    touch(run / "run.sp", 1000)
    with pytest.raises(ValueError):
        core_minutes.run_minutes(run)


def test_a_missing_run_folder_fails(tmp_path):
    assert core_minutes.main([str(tmp_path / "absent")]) == 1


def test_a_recorded_cpu_time_counts_in_place_of_the_wall_time(tmp_path):
    run = tmp_path / "spec" / "tdc" / "tt_sample_1"
    touch(run / "command.log.cmd", 1000)
    touch(run / "tdc.sp", 1000)
    touch(run / "tdc.log", 1240)
    (run / "tdc.cpu").write_text("60.0\n")
    os.utime(run / "tdc.cpu", (1240, 1240))
    wall, core = core_minutes.run_minutes(run)
    assert wall == pytest.approx(4.0)
    assert core == pytest.approx(1.0)
    (run / "tdc.cpu").write_text("not a number\n")
    with pytest.raises(ValueError):
        core_minutes.run_minutes(run)
