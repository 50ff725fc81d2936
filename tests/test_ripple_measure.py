import pytest

from benchdeck import run_with_channel

# the stand-in's vs moves by supplygain per volt of supply, and its gain stage carries it at 14 (range 0) or 48
S0 = 0.013005
S1 = 0.044299
GAIN = 0.001
TEMPERATURE_GAIN = ("supplygain*(v(vdd) - 1.8)", "supplygain*(1 + temper/35)*(v(vdd) - 1.8)")


def reading(gain, slope, scale=1.0):
    return gain*GAIN*scale/(1000*slope)


def test_flat_path_reads_the_gain_over_the_slope():
    code, figures, log = run_with_channel("ripple.sp", "channel_ideal.cir", params={"supplygain": GAIN})
    assert code == 0, log
    assert figures["trim_code"] == 15
    assert figures["r0_37c_c_per_mv"] == pytest.approx(reading(14, S0), rel=1e-3)
    assert figures["r1_37c_c_per_mv"] == pytest.approx(reading(48, S1), rel=1e-3)
    # range 1 is worse by 0.6 %, so it sets the figure
    assert figures["c_per_mv"] == pytest.approx(reading(48, S1), rel=1e-3)


def test_range_0_worse():
    code, figures, log = run_with_channel("ripple.sp", "channel_ideal.cir", params={"supplygain": GAIN},
                                          edits=[("v(range) > 0.9 ? 48 : 14", "v(range) > 0.9 ? 48 : 28")])
    assert code == 0, log
    assert figures["c_per_mv"] == pytest.approx(reading(28, S0), rel=1e-3)
    assert figures["r1_c_per_mv"] == pytest.approx(reading(48, S1), rel=1e-3)


def test_hot_ends_set_each_range():
    code, figures, log = run_with_channel("ripple.sp", "channel_ideal.cir", params={"supplygain": GAIN},
                                          edits=[TEMPERATURE_GAIN])
    assert code == 0, log
    assert figures["r0_0c_c_per_mv"] == pytest.approx(reading(14, S0), rel=1e-3)
    assert figures["r0_70c_c_per_mv"] == pytest.approx(reading(14, S0, 3), rel=1e-3)
    assert figures["r0_c_per_mv"] == pytest.approx(reading(14, S0, 3), rel=1e-3)
    assert figures["r1_c_per_mv"] == pytest.approx(reading(48, S1, 1 + 45/35), rel=1e-3)


def test_cold_ends_set_each_range():
    # the same path falling with temperature, so the worst of each range sits at its other end
    edits = [("supplygain*(v(vdd) - 1.8)", "supplygain*(3 - temper/35)*(v(vdd) - 1.8)")]
    code, figures, log = run_with_channel("ripple.sp", "channel_ideal.cir", params={"supplygain": GAIN}, edits=edits)
    assert code == 0, log
    assert figures["r0_c_per_mv"] == pytest.approx(reading(14, S0, 3), rel=1e-3)
    assert figures["r1_c_per_mv"] == pytest.approx(reading(48, S1, 3 - 25/35), rel=1e-3)


def test_no_supply_path_fails():
    code, figures, log = run_with_channel("ripple.sp", "channel_ideal.cir")
    assert code != 0


def test_flat_trim_fails():
    code, figures, log = run_with_channel("ripple.sp", "channel_ideal.cir", params={"supplygain": GAIN, "tapstep": 0})
    assert code != 0
    assert "c_per_mv" not in figures
