import pytest

from benchdeck import run_with_channel

# the stand-in reads 1.0906 - 0.023876 * code volts in range 1 at 37 C
STEP_C = 0.023876/0.044299
TARGET_V = 0.8222 - 2*0.044299


def standin_output(code, vs_offset=0.0, bow=0.0):
    tap = 0.8122 + 0.000508*code + bow*code*(31 - code)
    return 48*(0.818 + vs_offset) - 47*tap


def standin_code(**shape):
    """Fractional code between the adjacent codes either side of the target, or past the nearer end."""
    outputs = [standin_output(code, **shape) for code in range(32)]
    lower = next((code for code in range(31) if (outputs[code] - TARGET_V)*(outputs[code + 1] - TARGET_V) <= 0),
                 0 if TARGET_V > outputs[0] else 30)
    return lower + (outputs[lower] - TARGET_V)/(outputs[lower] - outputs[lower + 1])


def test_untrimmed():
    code, figures, log = run_with_channel("untrimmed.sp", "channel_ideal.cir")
    assert code == 0, log
    assert figures["code_needed"] == pytest.approx(14.952, abs=0.01)
    assert figures["error_c"] == pytest.approx(0.29526, abs=0.002)
    assert figures["vtap_v"] == pytest.approx(0.8122 + 0.000508*16, abs=1e-6)
    assert figures["cell_drive_v"] == pytest.approx(1.3, abs=1e-6)
    assert figures["vout16_v"] == pytest.approx(standin_output(16), abs=1e-4)
    assert figures["target_v"] == pytest.approx(TARGET_V, abs=1e-6)
    # codes 16 and 15 place the target between 14 and 15, and 14 is the only other code solved
    assert figures["code_lower"] == 14
    assert figures["codes_solved"] == 3


@pytest.mark.parametrize("bow", [3e-6, -3e-6])
def test_untrimmed_code_between_adjacent_codes(bow):
    code, figures, log = run_with_channel("untrimmed.sp", "channel_ideal.cir", params={"tapbow": bow})
    assert code == 0, log
    assert figures["code_needed"] == pytest.approx(standin_code(bow=bow), abs=0.002)
    # the bow leaves the ends alone, so a line through codes 0 and 31 would still read 14.952
    assert abs(figures["code_needed"] - 14.952) > 1


def test_untrimmed_ignores_an_end_it_does_not_use():
    # code 31 would read 0.06 V, but the target lies near code 3
    code, figures, log = run_with_channel("untrimmed.sp", "channel_ideal.cir", params={"vsoffset": -0.006})
    assert code == 0, log
    assert standin_output(31, vs_offset=-0.006) < 0.25
    assert figures["code_needed"] == pytest.approx(standin_code(vs_offset=-0.006), abs=0.002)
    assert figures["code_lower"] == 2


def test_untrimmed_end_below_window_stops_the_bench():
    # the target lies beyond code 0, whose output of 0.13 V is below the window
    code, figures, log = run_with_channel("untrimmed.sp", "channel_ideal.cir", params={"vsoffset": -0.02})
    assert code != 0
    assert "code 0 reads" in log and "below the window" in log
    assert "code_needed" not in figures


def test_untrimmed_window_top_follows_the_supply():
    # code 31 reads 1.43 V: inside the window at 1.8 V, above it at 1.62 V
    code, figures, log = run_with_channel("untrimmed.sp", "channel_ideal.cir", params={"vsoffset": 0.0225})
    assert code == 0, log
    assert figures["code_lower"] == 30
    assert figures["code_needed"] == pytest.approx(standin_code(vs_offset=0.0225), abs=0.01)
    code, figures, log = run_with_channel("untrimmed.sp", "channel_ideal.cir", params={"vsoffset": 0.0225, "vdd": 1.62})
    assert code != 0
    assert "code 31 reads" in log and "above the window" in log
    assert "code_needed" not in figures


def test_untrimmed_flat_trim_stops_the_bench():
    code, figures, log = run_with_channel("untrimmed.sp", "channel_ideal.cir", params={"tapstep": 0})
    assert code != 0
    assert "read the same output" in log
    assert "code_needed" not in figures


def test_trim():
    code, figures, log = run_with_channel("trim.sp", "channel_ideal.cir")
    assert code == 0, log
    assert figures["step_c"] == pytest.approx(STEP_C, rel=1e-3)
    assert figures["step_min_c"] == pytest.approx(STEP_C, rel=1e-3)
    assert figures["best_code"] == 15
    # cold end reads low, hot end reads high: the stand-in's slope is steeper than the nominal line
    assert figures["error_25_c"] == pytest.approx(-0.97677, abs=0.002)
    assert figures["error_45_c"] == pytest.approx(0.69415, abs=0.002)
    assert figures["error_c"] == pytest.approx(0.97677, abs=0.002)


def test_supply():
    code, figures, log = run_with_channel("supply.sp", "channel_ideal.cir", params={"supplygain": 0.0005})
    assert code == 0, log
    assert figures["shift_c"] == pytest.approx(48*0.0005*0.36/0.044299, rel=1e-3)
    assert figures["leg_gate_mv"] == pytest.approx(5, abs=1e-3)


def test_function():
    code, figures, log = run_with_channel("function.sp", "channel_ideal.cir")
    assert code == 0, log
    assert figures["trim_code"] == 15
    assert figures["r1_error_c"] == pytest.approx(0.02578, abs=0.003)
    assert figures["r0_error_c"] == pytest.approx(0.14225, abs=0.003)
    assert figures["error_c"] == pytest.approx(0.14225, abs=0.003)


def test_power():
    code, figures, log = run_with_channel("power.sp", "channel_ideal.cir")
    assert code == 0, log
    # 50 uA at 1.8 V, 10 uA at 1.2 V and 2 uA into 300 kOhm
    assert figures["supply_uw"] == pytest.approx(90, rel=0.01)
    assert figures["reference_uw"] == pytest.approx(12, rel=0.01)
    assert figures["iref_uw"] == pytest.approx(1.2, rel=0.01)
    assert figures["total_uw"] == pytest.approx(103.2, rel=0.01)


def test_open_pins():
    code, figures, log = run_with_channel("supply.sp", "channel_ideal.cir")
    assert code == 0, log
    assert figures["open_pin_c"] < 1e-6


def test_open_pin_with_wrong_pull():
    code, figures, log = run_with_channel("supply.sp", "channel_ideal.cir", params={"pullup3": 1})
    # code 24 instead of 16 in range 0 stops the bench
    assert code != 0
    assert figures["all_open_c"] == pytest.approx(8*0.000508*13/0.013005, rel=1e-3)


def test_one_open_pin_worse_than_all_open():
    # all open reads code 8 (trim3 up, trim4 down); trim4 open alone reads code 0
    code, figures, log = run_with_channel("supply.sp", "channel_ideal.cir", params={"pullup3": 1, "pulldown4": 1})
    assert code != 0
    assert figures["all_open_c"] == pytest.approx(8*0.000508*13/0.013005, rel=1e-3)
    assert figures["one_open_c"] == pytest.approx(16*0.000508*13/0.013005, rel=1e-3)
    assert figures["open_pin_c"] == pytest.approx(figures["one_open_c"])


def test_straight_line_has_no_nonlinearity():
    code, figures, log = run_with_channel("linearity.sp", "channel_ideal.cir")
    assert code == 0, log
    assert figures["r0_inl_c"] < 1e-6


def test_missing_tap_fails():
    code, figures, log = run_with_channel("untrimmed.sp", "channel_ideal.cir",
                                          edits=[("v(xdut.xchannel.vtap)", "v(xdut.nothing)")])
    assert code != 0 or "vtap_v" not in figures, log


# the skew record's untrimmed deck reads both end codes whole, clipped or not

def test_skew_untrimmed_reads_both_ends():
    code, figures, log = run_with_channel("blocks/skew_untrimmed.sp", "channel_ideal.cir")
    assert code == 0, log
    assert figures["code_needed"] == pytest.approx(14.952, abs=0.01)
    assert figures["vout0_v"] == pytest.approx(standin_output(0), abs=1e-4)
    assert figures["vout31_v"] == pytest.approx(standin_output(31), abs=1e-4)
    assert figures["target_v"] == pytest.approx(TARGET_V, abs=1e-6)


def test_skew_untrimmed_past_the_bottom_code():
    # vs 20 mV low needs a code near -25, read from the line through both ends
    code, figures, log = run_with_channel("blocks/skew_untrimmed.sp", "channel_ideal.cir", params={"vsoffset": -0.02})
    assert code == 0, log
    assert figures["code_needed"] == pytest.approx(standin_code(vs_offset=-0.02), abs=0.01)
    assert figures["code_needed"] < 0
