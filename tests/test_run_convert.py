import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "convert"))

import run_convert  # noqa: E402

LOG = """Circuit: convert conversion
trim_code = 18
code = 1111
reading_c = 37.1916
error_c = 0.1916
time_ms = 1.28438
"""


def test_figures_read():
    found = run_convert.figures(LOG, ["code", "error_c", "time_ms"])
    assert found == {"code": 1111, "error_c": pytest.approx(0.1916), "time_ms": pytest.approx(1.28438)}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("error_c = 0.1916\n", ""), "no figure error_c"),
    (LOG + "code = 1112\n", "printed twice"),
    (LOG.replace("time_ms = 1.28438", "time_ms = nan?"), "not a number"),
])
def test_bad_logs_fail(log, message):
    with pytest.raises(run_convert.BenchError, match=message):
        run_convert.figures(log, ["code", "error_c", "time_ms"])


def test_cells_of_the_netlist_are_not_included_twice(tmp_path):
    (tmp_path / "netlist.spice").write_text(".subckt thermo_core a b\n.ends\n.subckt opamp a b\n.ends\n")
    (tmp_path / "header.spice").write_text("* header\n")
    body = tmp_path / "deck.sp"
    body.write_text("title\n.param reading=0 trim_code=16\n.include spice/thermo_core.spice\n"
                    ".include spice/thermo_sensor.spice\n.end\n")
    text = run_convert.deck_text(str(body), str(tmp_path / "header.spice"), str(tmp_path / "netlist.spice"),
                                 {"reading": 2, "trim_code": 18})
    assert ".subckt thermo_core" not in text
    assert ".subckt thermo_sensor" in text
    assert ".param reading=2 trim_code=18" in text


def test_readings_cover_the_rows():
    assert run_convert.READINGS == {0: (37, 1), 1: (37, 0), 2: (25, 1), 3: (45, 1)}
