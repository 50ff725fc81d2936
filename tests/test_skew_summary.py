import csv
import os
import sys

import pytest

from benchdeck import ROOT

sys.path.insert(0, os.path.join(ROOT, "benches", "blocks"))
import skew  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SLOPE = -0.044447
NETLIST = "* The cells of bench untrimmed\n* thermo_core, extracted by Magic\n.subckt thermo_core vdd vss\n.ends\n"


def case(name):
    return open(os.path.join(CASES, name)).read()


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def header(drift_mv):
    return f".include models_global.spice\n.param {skew.LVT_VARIABLE} = {drift_mv/1000:g}\n"


def build_runs(out):
    """Run folders as signoff leaves them, from the seeds and trim figures in tests/cases."""
    for row in csv.DictReader(open(os.path.join(CASES, "skew_seeds.csv"))):
        drift = float(row.pop("drift_mv"))
        folder = os.path.join(skew.folder_name(str(out), drift), "untrimmed", "spec", "untrimmed",
                              f"tt_sample_{row.pop('seed')}")
        figures = {"cell_drive_v": "1.39", **row}
        write(os.path.join(folder, "command.log"), "".join(f"{name} = {value}\n" for name, value in figures.items()))
        write(os.path.join(folder, "header_skew.spice"), header(drift))
        write(os.path.join(folder, "cells.spice"), NETLIST)
    for row in csv.DictReader(open(os.path.join(CASES, "skew_trim.csv"))):
        drift = float(row.pop("drift_mv"))
        folder = os.path.join(skew.folder_name(str(out), drift), "trim", "spec", "trim", "tt")
        figures = {"cell_drive_v": "1.39", **row}
        write(os.path.join(folder, "command.log"), "".join(f"{name} = {value}\n" for name, value in figures.items()))
        write(os.path.join(folder, "header_skew.spice"), header(drift))
        write(os.path.join(folder, "cells.spice"), NETLIST)


def collect(out, run=None):
    return skew.run_all(str(out), drifts=(-3.0, 0.0, 3.0), run=run, slope=SLOPE, seeds=4)


def test_mean_and_three_sigma():
    mean, three_sigma = skew.spread([12, 14, 16, 18])
    assert mean == pytest.approx(15)
    # sample sigma, sqrt(20/3)
    assert three_sigma == pytest.approx(7.74597, rel=1e-5)
    assert skew.spread([18, 12, 16, 14]) == (pytest.approx(15), pytest.approx(7.74597, rel=1e-5))


def test_equal_seeds_mean_mismatch_is_off():
    with pytest.raises(skew.RunError):
        skew.spread([15.2] * 30)
    with pytest.raises(skew.RunError):
        skew.spread([15.2])


def test_code_read_from_the_end_inside_the_window():
    reference = {"vout0_v": 1.15, "vout31_v": 0.39}
    both = {"code_needed": 14.8, "vout0_v": 1.12, "vout31_v": 0.41, "target_v": 0.76}
    assert skew.seed_code(both, reference) == (14.8, False)

    # 0.7600 V is two codes of 0.024516 V below code 0, then below code 31
    low = {"code_needed": 1.9, "vout0_v": 0.76 + 2*0.76/31, "vout31_v": 0.05, "target_v": 0.76}
    assert skew.seed_code(low, reference) == (pytest.approx(2.0), True)
    high = {"code_needed": 29.1, "vout0_v": 1.48, "vout31_v": 0.76 - 2*0.76/31, "target_v": 0.76}
    assert skew.seed_code(high, reference) == (pytest.approx(29.0), True)
    beyond = {"code_needed": -20, "vout0_v": 0.76 - 14*0.76/31, "vout31_v": 0.05, "target_v": 0.76}
    assert skew.seed_code(beyond, reference)[0] == pytest.approx(-14.0)

    with pytest.raises(skew.RunError):
        skew.seed_code({"code_needed": 1, "vout0_v": 1.5, "vout31_v": 0.1, "target_v": 0.76}, reference)
    with pytest.raises(skew.RunError):
        skew.seed_code(low, {"vout0_v": 1.45, "vout31_v": 0.39})


def test_rows_inside_and_beyond_the_trim_range(tmp_path):
    build_runs(tmp_path)
    rows, failures = collect(tmp_path)
    assert failures == []
    rows = {row["drift_mv"]: row for row in rows}

    assert rows[0]["code_mean"] == pytest.approx(15)
    assert rows[0]["code_3sigma"] == pytest.approx(7.74597, rel=1e-5)
    assert rows[0]["covered"] and rows[0]["clipped"] == 0

    # the bench's own codes at +-3 mV came through a clipped end and are not used
    assert rows[3]["code_mean"] == pytest.approx(1.42544, abs=1e-4)
    assert rows[3]["code_low"] == pytest.approx(-0.12778, abs=1e-4)
    assert not rows[3]["covered"] and rows[3]["clipped"] == 4
    assert rows[-3]["code_mean"] == pytest.approx(29.98521, abs=1e-4)
    assert rows[-3]["code_high"] == pytest.approx(31.50887, abs=1e-4)
    assert not rows[-3]["covered"]

    assert rows[3]["vs_shift_mv"] == pytest.approx(-7.6)
    assert rows[-3]["vs_shift_mv"] == pytest.approx(7.4)
    assert rows[3]["shift_c"] == pytest.approx(7.98704, abs=1e-4)
    assert rows[-3]["shift_c"] == pytest.approx(-7.76205, abs=1e-4)
    assert rows[3]["trimmed_ok"] and not rows[-3]["trimmed_ok"]
    assert rows[-3]["best_code"] == 30


def test_reach_of_the_trim_range(tmp_path):
    build_runs(tmp_path)
    rows, failures = collect(tmp_path)

    ends = skew.reach(rows, lambda row: row["code_low"], lambda row: row["code_high"])
    assert ends == (pytest.approx(-2.82579, abs=1e-4), pytest.approx(2.94807, abs=1e-4))
    assert skew.reach(rows[::-1], lambda row: row["code_low"], lambda row: row["code_high"]) == ends

    # the mean alone stays inside at both ends
    assert skew.reach(rows, lambda row: row["code_mean"], lambda row: row["code_mean"]) == (-3, 3)
    text = skew.table(rows, failures)
    assert "from -2.8 mV to +2.9 mV with the code mean +- 3 sigma" in text
    assert "from -3 mV or beyond to +3 mV or beyond for the mean code alone" in text

    # zero drift already outside the range
    shifted = [dict(row, code_low=row["code_low"] - 8) for row in rows]
    assert skew.reach(shifted, lambda row: row["code_low"], lambda row: row["code_high"]) is None


def test_figures_of_a_run_log():
    figures = skew.parse_figures(case("skew_untrimmed.log"), "case")
    assert figures["code_needed"] == pytest.approx(1.15199)
    assert figures["vout31_v"] == pytest.approx(0.0523053)
    assert skew.require(figures, skew.UNTRIMMED, "case") is figures


def test_garbled_or_missing_figure_fails():
    with pytest.raises(skew.RunError):
        skew.parse_figures(case("skew_garbled.log"), "case")
    with pytest.raises(skew.RunError):
        skew.require(skew.parse_figures(case("skew_missing.log"), "case"), skew.UNTRIMMED, "case")
    with pytest.raises(skew.RunError):
        skew.parse_figures("code_needed = 1\ncode_needed = 2\n", "case")
    with pytest.raises(skew.RunError):
        skew.parse_figures("ngspice stopped\n", "case")


def test_broken_run_folders_fail(tmp_path):
    build_runs(tmp_path)
    sample = os.path.join(skew.folder_name(str(tmp_path), 3.0), "untrimmed", "spec", "untrimmed", "tt_sample_2")
    write(os.path.join(sample, "command.log"), case("skew_missing.log"))
    rows, failures = collect(tmp_path)
    assert len(failures) == 1 and "no vout31_v" in failures[0]
    assert "failed: +3 mV" in skew.table(rows, failures)
    assert "covers" not in skew.table(rows, failures)

    # the header of a run holds another drift
    write(os.path.join(sample, "command.log"), case("skew_untrimmed.log"))
    write(os.path.join(sample, "header_skew.spice"), header(6.0))
    assert "not 3" in collect(tmp_path)[1][0]

    os.remove(os.path.join(sample, "command.log"))
    assert "command.log" in collect(tmp_path)[1][0]

    # without the zero-drift run nothing can be read
    os.remove(os.path.join(skew.folder_name(str(tmp_path), 0.0), "untrimmed", "spec", "untrimmed", "tt_sample_1",
                           "cells.spice"))
    rows, failures = collect(tmp_path)
    assert rows == [] and "no extracted core" in failures[0]


def test_failed_simulation_fails_the_run(tmp_path):
    build_runs(tmp_path)
    calls = []

    def failing(bench, drift_mv, folder):
        calls.append((bench, drift_mv, os.path.relpath(folder, tmp_path)))
        return (1, "ngspice exit 1") if (bench, drift_mv) == ("trim", -3) else (0, "")

    rows, failures = collect(tmp_path, run=failing)
    names = ((-3, "-3"), (0, "0"), (3, "+3"))
    assert sorted(calls) == sorted((bench, drift, os.path.join(f"lvt_{name}mv", bench))
                                   for bench in ("untrimmed", "trim") for drift, name in names)
    assert sorted(row["drift_mv"] for row in rows) == [0, 3]
    folder = os.path.relpath(os.path.join(skew.folder_name(str(tmp_path), -3.0), "trim"))
    assert failures == [f"-3 mV: signoff sim of trim exit 1, see {folder}.log"]
    assert open(os.path.join(tmp_path, "lvt_-3mv", "trim.log")).read() == "ngspice exit 1"
