import math
import re

import pytest

from benchdeck import run


def settle_us(band, tau=20e-6, ramp=10e-6, final=1.0):
    # a ramp into an rc leaves an error that decays from its value at the ramp's end
    error = final*tau/ramp*(1 - math.exp(-ramp/tau))
    return 1e6*(ramp + tau*math.log(error/band))


# the stand-in has no dead-bias pull, so its check is taken out where settling is under test
NO_DEAD_BIAS_CHECK = [("if vout_no_iref < 1.45", "if vout_no_iref < -1")]


def test_known_settling():
    code, figures, log = run("startup.sp", "startup_rc.cir", edits=NO_DEAD_BIAS_CHECK)
    assert code == 0, log
    # the worst range 1 case is the ramp, since the off-state run sees a plain step
    assert figures["settle_r1_us"] == pytest.approx(settle_us(0.0045), abs=1.5)
    assert figures["settle_r0_us"] == pytest.approx(settle_us(0.0013), abs=1.5)
    assert figures["settle_r0_late_iref_us"] == pytest.approx(settle_us(0.0013), abs=1.5)
    assert figures["settle_r0_off_us"] == pytest.approx(1e6*20e-6*math.log(1/0.0013), abs=1.5)
    assert figures["settle_late_iref_us"] == pytest.approx(settle_us(0.0045), abs=1.5)
    assert figures["vout_no_iref_v"] == pytest.approx(0, abs=1e-3)
    assert figures["vs_ripple_mv"] == pytest.approx(0, abs=2e-3)
    # the off-state run starts with its sources up, so the rc sees a step
    assert figures["settle_off_us"] == pytest.approx(1e6*20e-6*math.log(1/0.0045), abs=1.5)
    # so does a run from sleep, from the wake edge
    assert figures["settle_r1_sleep_us"] == pytest.approx(1e6*20e-6*math.log(1/0.0045), abs=1.5)
    assert figures["settle_r0_sleep_us"] == pytest.approx(1e6*20e-6*math.log(1/0.0013), abs=1.5)


def test_runs_that_share_an_operating_point_settle_to_their_own_range():
    # range 1 ends 10 % higher than range 0, so a run read against the other range's output never settles
    code, figures, log = run("startup.sp", "startup_rc.cir", params={"rangeshift": 0.1}, edits=NO_DEAD_BIAS_CHECK)
    assert code == 0, log
    assert figures["settle_late_iref_us"] == pytest.approx(settle_us(0.0045, final=1.1), abs=1.5)
    assert figures["settle_off_us"] == pytest.approx(1e6*20e-6*math.log(1.1/0.0045), abs=1.5)
    assert figures["settle_r0_late_iref_us"] == pytest.approx(settle_us(0.0013), abs=1.5)
    assert figures["settle_r0_off_us"] == pytest.approx(1e6*20e-6*math.log(1/0.0013), abs=1.5)
    assert figures["settle_r1_sleep_us"] == pytest.approx(1e6*20e-6*math.log(1.1/0.0045), abs=1.5)
    assert figures["settle_r0_sleep_us"] == pytest.approx(1e6*20e-6*math.log(1/0.0013), abs=1.5)


def test_slow_off_state_is_the_worst_range_1_case():
    # 40 us in the off-state run alone: its step settles after the ramps do
    code, figures, log = run("startup.sp", "startup_rc.cir", params={"heldextra": "20u"}, edits=NO_DEAD_BIAS_CHECK)
    assert code == 0, log
    assert figures["settle_off_us"] == pytest.approx(1e6*40e-6*math.log(1/0.0045), abs=3)
    assert figures["settle_r1_ramp_us"] == pytest.approx(settle_us(0.0045), abs=1.5)
    assert figures["settle_r1_us"] == pytest.approx(figures["settle_off_us"])


def test_slow_wake_is_the_worst_case_of_both_ranges():
    code, figures, log = run("startup.sp", "startup_rc.cir", params={"sleepextra": "10u"}, edits=NO_DEAD_BIAS_CHECK)
    assert code == 0, log
    assert figures["settle_r1_sleep_us"] == pytest.approx(1e6*30e-6*math.log(1/0.0045), abs=2)
    assert figures["settle_r0_sleep_us"] == pytest.approx(1e6*30e-6*math.log(1/0.0013), abs=2)
    assert figures["settle_off_us"] == pytest.approx(1e6*20e-6*math.log(1/0.0045), abs=1.5)
    assert figures["settle_r1_us"] == pytest.approx(figures["settle_r1_sleep_us"])
    assert figures["settle_r0_us"] == pytest.approx(figures["settle_r0_sleep_us"])


def test_wake_settling_counts_from_the_wake_edge():
    # wake 45 us later moves the edge, not the figure
    code, figures, log = run("startup.sp", "startup_rc.cir",
                             edits=NO_DEAD_BIAS_CHECK + [("let wakevalue = 5e-6", "let wakevalue = 50e-6")])
    assert code == 0, log
    assert figures["settle_r1_sleep_us"] == pytest.approx(1e6*20e-6*math.log(1/0.0045), abs=1.5)
    assert figures["settle_r0_sleep_us"] == pytest.approx(1e6*20e-6*math.log(1/0.0013), abs=1.5)


def test_output_up_in_sleep_stops_the_bench():
    code, figures, log = run("startup.sp", "startup_rc.cir", params={"sleepleak": 1}, edits=NO_DEAD_BIAS_CHECK)
    assert code != 0
    assert "run 8 is not asleep" in log
    assert "settle_r1_us" not in figures


def test_sleep_state_not_held_stops_the_bench():
    code, figures, log = run("startup.sp", "startup_rc.cir", params={"sleepshift": 0.5}, edits=NO_DEAD_BIAS_CHECK)
    assert code != 0
    assert "run 8 starts 0.5 V away" in log
    assert "settle_r1_us" not in figures


# range 0's band is 1.3 mV; 10 us more in one kind of run makes that run the worst of range 0
@pytest.mark.parametrize("slow, figure", [("heldextra", "settle_r0_off_us"), ("lateextra", "settle_r0_late_iref_us"),
                                          ("rampextra", "settle_r0_ramp_us"), ("sleepextra", "settle_r0_sleep_us")])
def test_worst_range_0_case(slow, figure):
    code, figures, log = run("startup.sp", "startup_rc.cir", params={slow: "10u"}, edits=NO_DEAD_BIAS_CHECK)
    assert code == 0, log
    if slow in ("heldextra", "sleepextra"):
        assert figures[figure] == pytest.approx(1e6*30e-6*math.log(1/0.0013), abs=2)
    else:
        assert figures[figure] == pytest.approx(settle_us(0.0013, tau=30e-6), abs=2)
    others = [name for name in ("settle_r0_off_us", "settle_r0_late_iref_us", "settle_r0_ramp_us", "settle_r0_sleep_us")
              if name != figure]
    assert all(figures[figure] > figures[name] + 30 for name in others)
    assert figures["settle_r0_us"] == pytest.approx(figures[figure])


def test_leg_gate_read_at_70_c_whatever_the_corner():
    # a corner at 27 c: the stand-in's switch gate reads 1 mV/C
    code, figures, log = run("startup.sp", "startup_rc.cir", edits=NO_DEAD_BIAS_CHECK + [(".control", ".control\noption temp=27")])
    assert code == 0, log
    assert figures["leg_gate_70c_mv"] == pytest.approx(70, abs=1e-3)


def test_missing_leg_gate_fails():
    code, figures, log = run("startup.sp", "startup_rc.cir",
                             edits=NO_DEAD_BIAS_CHECK + [("v(xdut.xchannel.sd)", "v(xdut.xchannel.nothing)")])
    assert code != 0 or "leg_gate_70c_mv" not in figures, log


def test_slow_output_reads_unsettled():
    code, figures, log = run("startup.sp", "startup_rc.cir", params={"tau": "1m"}, edits=NO_DEAD_BIAS_CHECK)
    assert code == 0, log
    # every run stops 230 us after iref, past the 200 us limit
    assert figures["settle_r1_us"] > 200
    assert figures["settle_off_us"] > 200
    assert figures["settle_r0_us"] > 200
    assert figures["settle_r0_off_us"] > 200
    assert figures["settle_r0_late_iref_us"] > 200
    assert figures["settle_r1_sleep_us"] > 200
    assert figures["settle_r0_sleep_us"] > 200


def test_dead_bias_in_range_stops_the_bench():
    code, figures, log = run("startup.sp", "startup_rc.cir")
    assert code != 0
    assert "inside the output window" in log


def test_missing_output_fails():
    code, figures, log = run("startup.sp", "startup_rc.cir",
                             edits=NO_DEAD_BIAS_CHECK + [("v(vsample)", "v(nothing)")])
    assert code != 0 or "settle_r1_us" not in figures, log


def test_range_1_runs_at_37_c_and_the_rest_at_the_corner():
    code, figures, log = run("startup.sp", "startup_rc.cir", edits=NO_DEAD_BIAS_CHECK + [(".control", ".control\noption temp=27")])
    assert code == 0, log
    temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    # the corner's operating point, then for each run a transient, after an operating point where
    # the run is the first of its range, supply and temperature: range 0, the range 1 ramps at both
    # supplies, iref late, iref absent, the off state, range 0 with iref late and from the off state;
    # then each run from sleep, its sleep operating point and its transient (range 1, range 0);
    # last the leg gate's operating point at 70 C
    assert temperatures == [27, 27, 27, 37, 37, 37, 37, 37, 27, 37, 27, 27, 37, 37, 27, 27, 70]


def test_missing_net_stops_the_bench():
    code, figures, log = run("startup.sp", "startup_rc.cir", edits=NO_DEAD_BIAS_CHECK + [
        ("v(xdut.xchannel.g)", "v(xdut.xchannel.nothing)")])
    assert code != 0
    assert "a net set by .ic is missing" in log
    assert "settle_r1_us" not in figures


def test_off_state_not_reached_stops_the_bench():
    code, figures, log = run("startup.sp", "startup_rc.cir", params={"icscale": 0}, edits=NO_DEAD_BIAS_CHECK)
    assert code != 0
    assert "run 5 starts 3.6 V away" in log
    assert "settle_r1_us" not in figures
