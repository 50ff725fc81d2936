import math

import pytest

from benchdeck import run

BOLTZMANN = 1.380649e-23


def band(resistance, capacitance, stop):
    """Share of kT/C that lies between 1 Hz and stop for a first-order RC."""
    corner = 1/(2*math.pi*resistance*capacitance)
    return 2/math.pi*(math.atan(stop/corner) - math.atan(1/corner))


def test_known_parts_add_in_power():
    code, figures, log = run("conv_noise.sp", "conv_noise_rc.cir")
    assert code == 0, log
    kt = BOLTZMANN*310.15
    channel = 1000*math.sqrt(kt/0.1e-12*band(100e3, 0.1e-12, 100e6))
    # midway between the references, the lo and hi crossings weigh 0.5 each in power
    comparator = 1000*math.sqrt(kt/0.1e-12*band(100e3, 0.1e-12, 1e9)*1.5)
    ktc = 1000*math.sqrt(kt/2e-12*0.5 + kt*6.3e-12/(2e-12)**2*1.5)
    total = math.sqrt(channel**2 + comparator**2 + ktc**2)
    assert figures["channel_mv"] == pytest.approx(channel, rel=0.02)
    assert figures["comparator_mv"] == pytest.approx(comparator, rel=0.02)
    assert figures["ktc_mv"] == pytest.approx(ktc, rel=1e-3)
    assert figures["comparator_gain_db"] == pytest.approx(60, abs=0.01)
    assert figures["noise_mv"] == pytest.approx(total, rel=0.02)
    # the stand-in's line falls 50 mV/C
    assert figures["noise_c"] == pytest.approx(total/50, rel=0.02)


@pytest.mark.parametrize("edits, params", [
    ([("v(vsample)", "v(nothing)")], {}),
    ([("v(xcomparator.second)", "v(xcomparator.nothing)")], {}),
    ([], {"poly": 0}),
    ([], {"comparator_noisy": 0}),
    ([], {"comparator_gain": 2}),
], ids=["missing_sample_node", "missing_comparator_node", "silent_resistor", "silent_comparator", "comparator_off_balance"])
def test_broken_input_fails(edits, params):
    code, figures, log = run("conv_noise.sp", "conv_noise_rc.cir", params=params, edits=edits)
    assert code != 0 or "noise_c" not in figures, log
