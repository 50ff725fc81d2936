import pytest

from benchdeck import run


def test_unclipped_stage():
    code, figures, log = run("span.sp", "span_clipped.cir")
    assert code == 0, log
    # 70 C at 14 mV/C and 20 C at 48 mV/C
    assert figures["r0_v"] == pytest.approx(0.98, rel=0.01)
    assert figures["r1_v"] == pytest.approx(0.96, rel=0.01)
    assert figures["r0_swing_top_v"] == pytest.approx(1.40, abs=0.03)
    assert figures["r0_swing_bottom_v"] == pytest.approx(0.30, abs=0.03)
    assert figures["r1_swing_top_v"] == pytest.approx(1.40, abs=0.05)
    # limits are found on the sweep grid, so the margin reads low by up to one step (48 mV in range 1)
    assert 0 < figures["swing_margin_v"] < 0.06
    assert figures["tail_min_v"] == pytest.approx(0.3)
    assert figures["cell_drive_v"] == pytest.approx(1.3)


def test_clipped_end_gives_negative_margin():
    # the range 1 end at 25 C would sit near 1.30 V, above a 1.28 V clip
    code, figures, log = run("span.sp", "span_clipped.cir", params={"top": 1.28})
    assert code == 0, log
    assert figures["swing_margin_v"] < -0.005
    assert figures["r1_end_cold_v"] > figures["r1_swing_top_v"]


def test_clipped_bottom_gives_negative_margin():
    code, figures, log = run("span.sp", "span_clipped.cir", params={"bottom": 0.36})
    assert code == 0, log
    assert figures["swing_margin_v"] < -0.005


def test_missing_tail_fails():
    code, figures, log = run("span.sp", "span_clipped.cir", edits=[("xdut.xchannel.xamp.tail", "xdut.xchannel.xamp.nothing")])
    assert code != 0 or "tail_min_v" not in figures, log


def test_clipped_ends_walk_inward():
    # both ends of both ranges sit outside a 0.5 to 1.2 V stage, so each walk turns back toward the middle
    code, figures, log = run("span.sp", "span_clipped.cir", params={"top": 1.2, "bottom": 0.5})
    assert code == 0, log
    assert figures["r0_swing_top_v"] == pytest.approx(1.2, abs=0.03)
    assert figures["r0_swing_bottom_v"] == pytest.approx(0.5, abs=0.03)
    assert figures["r1_swing_top_v"] == pytest.approx(1.2, abs=0.05)
    assert figures["swing_margin_v"] < -0.05
    # far fewer operating points than the 66 and 61 of the whole sweep grids
    assert figures["r0_points"] < 20 and figures["r1_points"] < 20


def test_stage_that_never_clips_reads_the_grid_ends():
    # the walks stride to the ends of the sweep grids, -30 to 100 C and 5 to 65 C
    code, figures, log = run("span.sp", "span_clipped.cir", params={"top": 2.5, "bottom": -1})
    assert code == 0, log
    assert figures["r0_swing_top_v"] == pytest.approx(1.7326, abs=1e-3)
    assert figures["r0_swing_bottom_v"] == pytest.approx(-0.0874, abs=1e-3)
    assert figures["r1_swing_top_v"] == pytest.approx(2.2694, abs=1e-3)
    assert figures["r1_swing_bottom_v"] == pytest.approx(-0.6106, abs=1e-3)
    assert figures["r0_points"] < 20 and figures["r1_points"] < 20
