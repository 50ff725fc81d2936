import pytest

from benchdeck import control_section, execute

SLOT = 1.5e-3
LEVELS = [0.25 + 0.06875*k for k in range(17)]
VLO = 0.197523
VHI = 1.120991


def standin(codes, done_slots=range(17), counts=None, drop_crossings=0):
    """Codes as 0/1.8 V bits held through each slot, done high near each slot's end, and the ramp
    releases and crossings of three phases a slot, counts[slot] clocks after each release."""
    if counts is None:
        counts = [(320, 320 + 1480*code/1024, 1800) for code in codes]
    lines = ["conv_linearity stand-in", "vsupply vdd 0 1.8", f"vconverter_vlo converter_vlo 0 {VLO}",
             f"vconverter_vhi converter_vhi 0 {VHI}"]
    for bit in range(11):
        points = []
        for slot, code in enumerate(codes):
            level = 1.8*((code >> bit) & 1)
            points += [f"{slot*SLOT + 1e-7:.7g} {level}", f"{(slot + 1)*SLOT - 1e-7:.7g} {level}"]
        lines.append(f"vcode{bit} code{bit} 0 pwl(0 0 {' '.join(points)})")
    points = []
    for slot in done_slots:
        points += [f"{(slot + 1)*SLOT - 10e-6:.7g} 0", f"{(slot + 1)*SLOT - 9.9e-6:.7g} 1.8",
                   f"{(slot + 1)*SLOT - 0.2e-6:.7g} 1.8", f"{(slot + 1)*SLOT - 0.1e-6:.7g} 0"]
    lines.append(f"vdone done 0 pwl(0 0 {' '.join(points)})")

    # each phase releases the ramp 20 us after the last one ended, and crosses its count later
    rst = ["0 1.8"]
    cmp = ["0 0"]
    crossings = 0
    for slot in range(17):
        time = slot*SLOT + 30e-6
        for phase in range(3):
            release = time
            cross = release + counts[slot][phase]/4e6
            rst += [f"{release:.9g} 1.8", f"{release + 1e-8:.9g} 0", f"{cross + 2e-6:.9g} 0", f"{cross + 2.01e-6:.9g} 1.8"]
            crossings += 1
            if crossings > 3*17 - drop_crossings:
                cross = None
            if cross is not None:
                cmp += [f"{cross:.9g} 0", f"{cross + 1e-8:.9g} 1.8", f"{cross + 1e-6:.9g} 1.8", f"{cross + 1.01e-6:.9g} 0"]
            time = (cross or release + counts[slot][phase]/4e6) + 20e-6
    lines.append(f"vrst rst 0 pwl({' '.join(rst)})")
    lines.append(f"vcmp cmp 0 pwl({' '.join(cmp)})")
    control = control_section("conv_linearity.sp").replace("tran 0.48u 25.5m", "tran 1u 25.5m 0 1u")
    return "\n".join(lines + [control, ".end", ""])


def ideal_codes():
    return [round(1024*(level - VLO)/(VHI - VLO)) for level in LEVELS]


@pytest.mark.parametrize("bump", [3, -3])
def test_bump_reads_as_integral_nonlinearity(bump):
    codes = ideal_codes()
    codes[8] += bump
    code, figures, log = execute(standin(codes))
    assert code == 0, log
    assert figures["inl_lsb"] == pytest.approx(3, abs=0.6)
    assert figures["code_at_0v25"] == codes[0]
    assert figures["code_at_1v35"] == codes[16]


def test_straight_codes_read_small():
    code, figures, log = execute(standin(ideal_codes()))
    assert code == 0, log
    assert figures["inl_lsb"] < 0.7
    assert figures["gain_error_pct"] == pytest.approx(0, abs=0.3)


def test_span_counts_from_the_edges():
    # 320 counts in the lo phase and 1800 in the hi phase of the first conversion
    code, figures, log = execute(standin(ideal_codes()))
    assert code == 0, log
    assert figures["span_counts"] == pytest.approx(1480, rel=1e-3)


@pytest.mark.parametrize("bump", [4, -4])
def test_bent_crossings_read_as_analog_nonlinearity(bump):
    # the input phase of slot 8 crosses 4 lsb late or early, in counts of 1480/1024 per lsb
    counts = [(320, 320 + 1480*code/1024, 1800) for code in ideal_codes()]
    counts[8] = (320, counts[8][1] + bump*1480/1024, 1800)
    code, figures, log = execute(standin(ideal_codes(), counts=counts))
    assert code == 0, log
    assert figures["inl_analog_lsb"] == pytest.approx(4, abs=0.1)


def test_unfinished_conversion_reads_the_whole_range():
    code, figures, log = execute(standin(ideal_codes(), done_slots=range(16)))
    assert figures["inl_lsb"] == 2048, log


def test_flat_codes_read_against_the_ideal_line():
    # a converter stuck at one code has a flat end-point line, which must not read as linear
    code, figures, log = execute(standin([600]*17))
    assert figures["inl_lsb"] > 500, log


def test_missing_crossings_read_as_the_whole_range():
    code, figures, log = execute(standin(ideal_codes(), drop_crossings=2))
    assert figures["inl_analog_lsb"] == 2048, log


def test_missing_code_bit_fails():
    # an unknown vector is an ngspice error, which voids the run
    code, figures, log = execute(standin(ideal_codes()).replace("vcode7 code7", "vcode7 other7"))
    assert code != 0, log
