import pytest

from benchdeck import run


def test_quadratic_bow():
    code, figures, log = run("linearity.sp", "linearity_quadratic.cir",
                             edits=[("v(vdd) - v(xdut.xchannel.g)", "1.3 + 0*v(vout)")])
    assert code == 0, log
    # 12.25 mV of bow at mid-range against a 0.91 V span over 70 C
    assert figures["r0_inl_c"] == pytest.approx(12.25e-3*70/0.91, rel=0.02)
    assert figures["r0_vcold_v"] > figures["r0_vhot_v"]
    assert figures["vs_min_v"] == pytest.approx(0.765, abs=1e-3)


def test_missing_node_fails():
    code, figures, log = run("linearity.sp", "linearity_quadratic.cir",
                             edits=[("v(vdd) - v(xdut.xchannel.g)", "1.3 + 0*v(vout)"), ("v(xdut.xchannel.vs)", "v(xdut.nothing)")])
    assert code != 0 or "vs_min_v" not in figures, log
