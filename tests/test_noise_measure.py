import math

import pytest

from benchdeck import run_with_channel


def test_sampling_capacitor_reads_kt_over_c():
    code, figures, log = run_with_channel("blocks/noise.sp", "noise_rc.cir")
    assert code == 0, log
    # kT/C on 2 pF at 37 C; the stand-in's nominal range 1 slope is 44.299 mV/C
    expected = 1000*math.sqrt(1.380649e-23*310.15/2e-12)
    assert figures["r1_rms_mv"] == pytest.approx(expected, rel=0.03)
    assert figures["r1_rms_c"] == pytest.approx(expected/44.299, rel=0.03)
    # the same kT/C in range 0, whose nominal slope is 13.005 mV/C
    assert figures["r0_rms_mv"] == pytest.approx(expected, rel=0.03)
    assert figures["r0_rms_c"] == pytest.approx(expected/13.005, rel=0.03)


def test_missing_output_fails():
    code, figures, log = run_with_channel("blocks/noise.sp", "noise_rc.cir", edits=[("v(vsample)", "v(nothing)")])
    assert code != 0 or "r1_rms_mv" not in figures, log
