import math

import pytest

from benchdeck import run

# the stand-in's trim code, and its iref node of 1 Mohm and 1 pF
TRIM_CODE = 12
IREF_OHM = 1e6
IREF_F = 1e-12


def two_pole(dc_gain, first_hz, second_hz):
    """Phase margin in degrees and unity-gain frequency in Hz of a loop with two real poles."""
    # |T| = 1 is a quadratic in the square of the frequency
    a = 1/(first_hz*second_hz)**2
    b = 1/first_hz**2 + 1/second_hz**2
    c = 1 - dc_gain**2
    frequency = math.sqrt((-b + math.sqrt(b*b - 4*a*c))/(2*a))
    margin = 180 - math.degrees(math.atan(frequency/first_hz) + math.atan(frequency/second_hz))
    return margin, frequency


def amplifier(range_pin, temperature, tcr=0.0, code=TRIM_CODE):
    second = 300e3*(code + 4)/16 if range_pin else 10e6
    return two_pole(1000, 1e3, second/(1 + tcr*(temperature - 27)))


def iref_loop(source_f, bias_pole=10e6):
    return two_pole(100, bias_pole, 1/(2*math.pi*IREF_OHM*(IREF_F + source_f)))


def test_known_margins_and_lower_of_two():
    code, figures, log = run("loop.sp", "loop_two_pole.cir")
    assert code == 0, log
    assert figures["trim_code"] == TRIM_CODE
    assert figures["follower_pm_deg"] == pytest.approx(two_pole(1000, 1e3, 1e6)[0], abs=0.3)
    assert figures["follower_pm_deg"] == pytest.approx(51.8, abs=0.3)
    assert figures["opamp_pm_r0_deg"] == pytest.approx(amplifier(0, 27)[0], abs=0.3)
    assert figures["opamp_pm_r1_deg"] == pytest.approx(amplifier(1, 25)[0], abs=0.3)
    assert figures["pm_r0_deg"] == pytest.approx(figures["follower_pm_deg"])
    assert figures["pm_r1_deg"] == pytest.approx(figures["opamp_pm_r1_deg"])
    assert figures["follower_unity_khz"] == pytest.approx(786, rel=0.03)
    assert figures["unity_r0_khz"] == pytest.approx(amplifier(0, 27)[1]/1e3, rel=0.03)


def test_trim_code_sets_the_amplifier_loops():
    # at code 16 the range 1 pole would sit at 375 kHz
    code, figures, log = run("loop.sp", "loop_two_pole.cir")
    assert code == 0, log
    assert amplifier(1, 25, code=16)[0] - amplifier(1, 25)[0] > 3
    assert figures["opamp_pm_r1_25c_deg"] == pytest.approx(amplifier(1, 25)[0], abs=0.3)


@pytest.mark.parametrize("tcr", [0.01, -0.01])
def test_range_1_takes_the_lower_of_25_and_45_c(tcr):
    code, figures, log = run("loop.sp", "loop_two_pole.cir", params={"tcr": tcr})
    assert code == 0, log
    cool, warm = amplifier(1, 25, tcr), amplifier(1, 45, tcr)
    assert abs(cool[0] - warm[0]) > 2
    assert figures["opamp_pm_r1_25c_deg"] == pytest.approx(cool[0], abs=0.3)
    assert figures["opamp_pm_r1_45c_deg"] == pytest.approx(warm[0], abs=0.3)
    worst = min(cool, warm)
    assert figures["opamp_pm_r1_deg"] == pytest.approx(worst[0], abs=0.3)
    assert figures["unity_r1_khz"] == pytest.approx(worst[1]/1e3, rel=0.03)
    assert figures["pm_r1_deg"] == pytest.approx(figures["opamp_pm_r1_deg"])


def test_range_0_runs_at_the_corner_temperature():
    code, figures, log = run("loop.sp", "loop_two_pole.cir", params={"tcr": 0.03},
                             edits=[(".control", ".control\noption temp=70")])
    assert code == 0, log
    assert amplifier(0, 27, 0.03)[0] - amplifier(0, 70, 0.03)[0] > 3
    assert figures["opamp_pm_r0_deg"] == pytest.approx(amplifier(0, 70, 0.03)[0], abs=0.3)
    assert figures["opamp_pm_r1_45c_deg"] == pytest.approx(amplifier(1, 45, 0.03)[0], abs=0.3)


@pytest.mark.parametrize("bias_pole", [10e6, 1e3])
def test_iref_loop_at_both_source_capacitances(bias_pole):
    # with a fast helper pole the source capacitance helps; with a slow one it hurts
    code, figures, log = run("loop.sp", "loop_two_pole.cir", params={"biaspole": bias_pole})
    assert code == 0, log
    bare, loaded = iref_loop(0, bias_pole), iref_loop(10e-12, bias_pole)
    assert abs(bare[0] - loaded[0]) > 20
    assert figures["bias_pm_0p_deg"] == pytest.approx(bare[0], abs=0.3)
    assert figures["bias_pm_10p_deg"] == pytest.approx(loaded[0], abs=0.3)
    assert figures["pm_bias_deg"] == pytest.approx(min(bare[0], loaded[0]), abs=0.3)
    assert figures["bias_unity_0p_khz"] == pytest.approx(bare[1]/1e3, rel=0.03)
    assert figures["bias_unity_10p_khz"] == pytest.approx(loaded[1]/1e3, rel=0.03)


def test_positive_feedback_fails():
    code, figures, log = run("loop.sp", "loop_two_pole.cir", params={"sign": -1})
    assert code != 0 or "follower_pm_deg" not in figures, log


def test_positive_iref_feedback_fails():
    code, figures, log = run("loop.sp", "loop_two_pole.cir", params={"biassign": -1})
    assert code != 0
    assert "not a negative feedback loop" in log
    assert "pm_bias_deg" not in figures


def test_loop_without_unity_crossing_fails():
    code, figures, log = run("loop.sp", "loop_two_pole.cir", params={"gain": 0.5})
    assert code != 0 or "follower_pm_deg" not in figures, log
