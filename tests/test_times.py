"""Tests of the bench time report"""
import os

from bakline import times


def touch(path, stamp):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("")
    os.utime(path, (stamp, stamp))


def test_bench_and_fault_times(tmp_path):
    print("two osc runs of 30 s and 50 s, a command bench of 400 s, and a fault of 12 s")
    touch(tmp_path / "bakline/spec/osc/tt/run.log.cmd", 1000)
    touch(tmp_path / "bakline/spec/osc/tt/osc.raw", 1030)
    touch(tmp_path / "bakline/spec/osc/ss_hot/1/run.log.cmd", 1000)
    touch(tmp_path / "bakline/spec/osc/ss_hot/1/post.log", 1050)
    touch(tmp_path / "bakline/spec/band/tt/command.log.cmd", 1000)
    touch(tmp_path / "bakline/spec/band/tt/band_code7.raw", 1400)
    touch(tmp_path / "bakline/faults/bits/patch.log.cmd", 2000)
    touch(tmp_path / "bakline/faults/bits/run/report.json", 2012)
    found = times.bench_times(str(tmp_path))
    assert sorted(found[("bakline", "osc")]) == [30, 50]
    assert found[("bakline", "band")] == [400]
    assert found[("bakline", "fault bits")] == [12]


def test_run_without_command_file_is_not_timed(tmp_path):
    print("a run folder with no command file gives no time")
    touch(tmp_path / "osc.raw", 1000)
    assert times.run_seconds(str(tmp_path)) is None


def test_missing_folder_fails(tmp_path, cli):
    print("a missing sign-off folder must fail")
    result = cli(tmp_path / "none", module="bakline.times")
    assert result.returncode == 1
    assert "no sign-off runs" in result.stdout
