import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import bench_times  # noqa: E402


def make_run(root, relative, start, stop, fallbacks=0):
    folder = os.path.join(root, relative)
    os.makedirs(folder)
    command = os.path.join(folder, "run.log.cmd")
    log = os.path.join(folder, "run.log")
    with open(command, "w") as handle:
        handle.write("ngspice -b run.sp\n")
    with open(log, "w") as handle:
        handle.write("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" * fallbacks)
    os.utime(command, (start, start))
    os.utime(log, (stop, stop))


def test_seconds_and_fallbacks_of_each_run(tmp_path):
    make_run(tmp_path, "spec/span/tt", 1000, 1090, fallbacks=23)
    make_run(tmp_path, "spec/span/ss_cold", 1000, 1250, fallbacks=7)
    table = bench_times.collect(str(tmp_path))
    assert table["spec/span/tt"] == [90.0, 23, 1]
    assert table["spec/span/ss_cold"] == [250.0, 7, 1]


def test_seeds_add_up_under_their_corner(tmp_path):
    make_run(tmp_path, "spec/untrimmed/tt_sample_1", 1000, 1030, fallbacks=2)
    make_run(tmp_path, "spec/untrimmed/tt_sample_2", 1000, 1045, fallbacks=4)
    make_run(tmp_path, "spec/untrimmed/ff_hot_sample_1", 1000, 1010, fallbacks=1)
    table = bench_times.collect(str(tmp_path))
    assert table["spec/untrimmed/tt"] == [75.0, 6, 2]
    assert table["spec/untrimmed/ff_hot"] == [10.0, 1, 1]
    text = bench_times.report(table)
    assert text.splitlines()[-1].split()[1:] == ["85", "7", "3"]


def test_command_bench_counts_every_deck_log(tmp_path):
    make_run(tmp_path, "spec/model/tt", 1000, 1100, fallbacks=1)
    folder = os.path.join(tmp_path, "spec/model/tt")
    os.rename(os.path.join(folder, "run.log.cmd"), os.path.join(folder, "command.log.cmd"))
    os.rename(os.path.join(folder, "run.log"), os.path.join(folder, "command.log"))
    deck_log = os.path.join(folder, "channel_r0_c7.log")
    with open(deck_log, "w") as handle:
        handle.write("Note: Starting dynamic gmin stepping\n" * 3)
    os.utime(deck_log, (1400, 1400))
    assert bench_times.collect(str(tmp_path))["spec/model/tt"] == [400.0, 4, 1]


def test_a_run_that_holds_runs_is_left_out_of_the_total(tmp_path):
    make_run(tmp_path, "faults/leg/run/spec/startup/tt", 1000, 1200, fallbacks=5)
    make_run(tmp_path, "faults/leg/run/spec/startup/ss_cold", 1000, 1100, fallbacks=6)
    folder = os.path.join(tmp_path, "faults/leg")
    for name, stamp in (("command.log.cmd", 990), ("command.log", 1300)):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write("\n")
        os.utime(os.path.join(folder, name), (stamp, stamp))
    text = bench_times.report(bench_times.collect(str(tmp_path)))
    assert "faults/leg *" in text
    total = [line for line in text.splitlines() if line.startswith("total")][0]
    assert total.split()[1:] == ["300", "11", "2"]


def test_log_older_than_its_launch_fails(tmp_path):
    make_run(tmp_path, "spec/trim/tt", 1000, 900)
    with pytest.raises(bench_times.RunError):
        bench_times.collect(str(tmp_path))


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "spec/trim/tt", 1000, 1100)
    os.remove(os.path.join(tmp_path, "spec/trim/tt/run.log"))
    with pytest.raises(bench_times.RunError):
        bench_times.collect(str(tmp_path))


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(bench_times.RunError):
        bench_times.collect(str(tmp_path / "nothing"))
    with pytest.raises(bench_times.RunError):
        bench_times.collect(str(tmp_path))


def test_dangling_link_in_a_run_folder_is_read(tmp_path):
    # a fault's run links to a compiled image in a copy of the project that is gone by then
    make_run(tmp_path, "faults/x/run/spec/conv_linearity/tt", 1000, 1120)
    link = os.path.join(tmp_path, "faults/x/run/spec/conv_linearity/tt", "cosim1")
    os.symlink(os.path.join(tmp_path, "gone.vvp"), link)
    os.utime(link, (1050, 1050), follow_symlinks=False)
    table = bench_times.collect(str(tmp_path))
    assert table["faults/x/run/spec/conv_linearity/tt"] == [120.0, 0, 1]
