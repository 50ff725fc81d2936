import math

import pytest

from benchdeck import run


def settle_us(band, tau=20e-6, ramp=10e-6, final=1.0):
    # a ramp into an rc leaves an error that decays from its value at the ramp's end
    error = final*tau/ramp*(1 - math.exp(-ramp/tau))
    return 1e6*(ramp + tau*math.log(error/band))


def test_known_settling():
    code, figures, log = run("startup.sp", "startup_rc.cir")
    assert code == 0, log
    assert figures["settle_r1_us"] == pytest.approx(settle_us(0.0045), abs=1.5)
    assert figures["settle_r0_us"] == pytest.approx(settle_us(0.0013), abs=1.5)
    assert figures["settle_late_iref_us"] == pytest.approx(settle_us(0.0045), abs=1.5)
    assert figures["vout_no_iref_v"] == pytest.approx(0, abs=1e-3)
    # the off-state run starts with its sources up, so the rc sees a step
    assert figures["settle_off_us"] == pytest.approx(1e6*20e-6*math.log(1/0.0045), abs=1.5)


def test_slow_output_reads_unsettled():
    code, figures, log = run("startup.sp", "startup_rc.cir", params={"tau": "1m"})
    assert code == 0, log
    assert figures["settle_r1_us"] > 250


def test_missing_output_fails():
    code, figures, log = run("startup.sp", "startup_rc.cir",
                             edits=[("v(vsample)", "v(nothing)")])
    assert code != 0 or "settle_r1_us" not in figures, log
