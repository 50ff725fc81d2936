import pytest

from benchdeck import run


def test_known_margins_and_lower_of_two():
    code, figures, log = run("loop.sp", "loop_two_pole.cir")
    assert code == 0, log
    assert figures["follower_pm_deg"] == pytest.approx(51.8, abs=1.0)
    assert figures["opamp_pm_r0_deg"] == pytest.approx(84.3, abs=1.0)
    assert figures["opamp_pm_r1_deg"] == pytest.approx(30.6, abs=1.0)
    assert figures["pm_r0_deg"] == pytest.approx(figures["follower_pm_deg"])
    assert figures["pm_r1_deg"] == pytest.approx(figures["opamp_pm_r1_deg"])
    assert figures["follower_unity_khz"] == pytest.approx(786, rel=0.03)


def test_positive_feedback_fails():
    code, figures, log = run("loop.sp", "loop_two_pole.cir", edits=[(".control", ".control\nalterparam sign = -1")])
    assert code != 0 or "follower_pm_deg" not in figures, log


def test_loop_without_unity_crossing_fails():
    code, figures, log = run("loop.sp", "loop_two_pole.cir", edits=[(".control", ".control\nalterparam gain = 0.5")])
    assert code != 0 or "follower_pm_deg" not in figures, log
