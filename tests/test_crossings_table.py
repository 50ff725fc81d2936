import os
import sys

import pytest

from benchdeck import ROOT

sys.path.insert(0, os.path.join(ROOT, "benches", "blocks"))
import crossings  # noqa: E402

CONFIG = os.path.join(ROOT, "tests", "cases", "crossings.toml")


def recorded():
    runs, key = {}, None
    for line in open(os.path.join(ROOT, "tests", "cases", "crossings_output.txt")):
        if line.startswith("== "):
            key = tuple(line[3:].split())
            runs[key] = ""
        else:
            runs[key] += line
    return lambda config, bench, corner: runs.get((bench, corner), "")


def test_summary_line_gives_its_figures():
    figures, reason = crossings.parse("core_loop", "slow_hot", recorded()(CONFIG, "core_loop", "slow_hot"))
    assert reason == ""
    assert figures["pm_deg"] == pytest.approx(69.026)
    assert figures["crossing"] == pytest.approx(1.8973e5)
    assert figures["at_crossing"] == pytest.approx(-110.97)


def test_failed_garbled_or_missing_run_gives_no_figures():
    assert crossings.parse("core_startup", "fast_cold", recorded()(CONFIG, "core_startup", "fast_cold"))[0] is None
    assert crossings.parse("core_loop", "slow_hot", "core_loop slow_hot: pm_deg=6 9.0\n")[0] is None
    assert crossings.parse("core_loop", "slow_hot", "core_loop fast_cold: pm_deg=61.5\n")[0] is None
    assert crossings.parse("core_loop", "slow_hot", "")[0] is None


def test_tables_put_each_figure_under_its_corner(capsys):
    failures = crossings.run_all(CONFIG, run=recorded())
    lines = capsys.readouterr().out.splitlines()
    header = lines[0].split()
    assert header == ["core_loop", "slow_hot", "fast_cold"]
    assert next(line for line in lines if line.split()[:1] == ["pm_deg"]).split()[1:] == ["69.026", "61.5"]
    assert next(line for line in lines if line.split()[:1] == ["settle_us"]).split()[1:] == ["48.2", "-"]
    assert failures == ["core_startup fast_cold: ngspice: exit code 1; see "
                        "build/signoff/crossings.sim.core_startup/spec/core_startup/fast_cold/run.log"]


def test_unknown_bench_stops_the_run():
    with pytest.raises(SystemExit):
        crossings.run_all(CONFIG, run=recorded(), only=["core_vs"])


def test_subset_of_corners(capsys):
    failures = crossings.run_all(CONFIG, run=recorded(), only=["core_startup"], at=["slow_hot"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["core_startup", "slow_hot"]
    assert failures == []
    with pytest.raises(SystemExit):
        crossings.run_all(CONFIG, run=recorded(), at=["typical"])


def test_repeated_figure_keeps_its_range():
    line = "amp_dc slow_hot: swing_low=0.13046, below=0.55258..0.73141, knee=-1.5e-3..2e-3\n"
    figures, reason = crossings.parse("amp_dc", "slow_hot", line)
    assert reason == ""
    assert figures["below"] == (pytest.approx(0.55258), pytest.approx(0.73141))
    assert figures["knee"] == (pytest.approx(-1.5e-3), pytest.approx(2e-3))
    assert crossings.cell(figures["below"]) == "0.55258..0.73141"
    assert crossings.parse("amp_dc", "slow_hot", "amp_dc slow_hot: below=0.55..\n")[0] is None
