import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))

import run_control  # noqa: E402

TB = "slope_control_tb: 135 conversions, 1350 checks, 7 failures\n"
RESET = "slope_control_reset: 64 vectors, 1216 output bits, 3 unknown\n"


def test_summaries_read():
    assert run_control.read_summary("slope_control_tb", "FAIL x\n" + TB) == 7
    assert run_control.read_summary("slope_control_reset", RESET) == 3


@pytest.mark.parametrize("top, log, message", [
    ("slope_control_tb", TB.replace("135 conversions", "60 conversions"), "covered"),
    ("slope_control_tb", TB + TB, "2 summary lines"),
    ("slope_control_tb", "", "0 summary lines"),
    ("slope_control_tb", "slope_control_tb: 135 conversions, 1350 ch\n", "cannot be read"),
    ("slope_control_reset", RESET.replace("3 unknown", "2000 unknown"), "counts"),
])
def test_bad_summaries_fail(top, log, message):
    with pytest.raises(run_control.LogicBenchError, match=message):
        run_control.read_summary(top, log)


def test_swapped_phases_fail(tmp_path):
    # the planted fault's edit, on a copy: the low and high references trade their switches
    rtl = open(os.path.join(ROOT, "rtl", "slope_control.sv")).read()
    old = "sel_lo <= phase == PHASE_LO && selecting;"
    assert old in rtl
    copy = tmp_path / "slope_control.sv"
    copy.write_text(rtl.replace(old, "sel_lo <= phase == PHASE_HI && selecting;"))
    folder = tmp_path / "rtl_run"
    folder.mkdir()
    failures = run_control.simulate("slope_control_tb", [copy], [], folder, run_control.read_summary)
    assert failures > 100
