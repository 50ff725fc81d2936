import os
import sys

import pytest

from benchdeck import ROOT

sys.path.insert(0, os.path.join(ROOT, "benches", "blocks"))
import skew_bench  # noqa: E402

HEADER = """* tt sample 3
.param MC_MM_SWITCH=1
.include /kit/continuous/parameters_fet_tt.spice
.include /kit/continuous/models_global.spice
.include /kit/continuous/models_fet.spice
.option seed=3 reltol=1e-4
"""


def test_lvt_variable_follows_the_kit_globals():
    lines = skew_bench.shifted_header(HEADER, -3).splitlines()
    place = lines.index(".include /kit/continuous/models_global.spice")
    assert lines[place + 1] == ".param sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc = -0.003"
    assert len(lines) == len(HEADER.splitlines()) + 1
    assert skew_bench.shifted_header(HEADER, 6).count("lvt_mc = 0.006") == 1


def test_header_without_the_kit_globals_fails():
    with pytest.raises(ValueError):
        skew_bench.shifted_header(HEADER.replace("models_global", "models_local"), 3)
    with pytest.raises(ValueError):
        skew_bench.shifted_header(HEADER + ".include /kit/continuous/models_global.spice\n", 3)


def test_deck_takes_the_supplied_core(monkeypatch):
    monkeypatch.chdir(ROOT)
    supplied = {"thermo_core", "opamp", "trim_string", "tap_mux", "gain_ladder", "pin_pulls", "trim_decoder"}
    text = skew_bench.deck("benches/blocks/skew_untrimmed.sp", HEADER, "/run/cells.spice", supplied)
    lines = text.splitlines()
    assert lines[0].startswith("skew untrimmed:")
    assert lines[1] == "* tt sample 3"
    assert lines.index('.include "/run/cells.spice"') < lines.index(".control")
    assert not any(line.lower().startswith(".include") and "spice/" in line for line in lines)
    assert ".subckt thermo_channel_open" in text and ".subckt thermo_core" not in text
    assert lines[-1] == ".end" and text.count("\n.end\n") == 1

    # a file that holds a supplied cell beside others cannot be dropped whole
    with pytest.raises(ValueError):
        skew_bench.deck("benches/blocks/skew_untrimmed.sp", HEADER, "/run/cells.spice", {"thermo_channel", "thermo_core"})
