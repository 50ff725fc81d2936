import os
import subprocess
import sys
import tempfile

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import model_bench  # noqa: E402

TEMPS = np.arange(0.0, 75.0, 5.0)


def test_core_fit_recovers_quadratic():
    dt = TEMPS - 37
    vs = 0.68 - 0.97e-3*dt + 2e-6*dt**2
    a0, a1, a2, residual = model_bench.fit_core(TEMPS, vs)
    assert a0 == pytest.approx(0.68, abs=1e-9)
    assert a1 == pytest.approx(-0.97e-3, rel=1e-6)
    assert a2 == pytest.approx(2e-6, rel=1e-6)
    assert residual < 1e-12


def test_core_fit_needs_three_points():
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_core(TEMPS[:2], np.array([0.7, 0.69]))


def test_gain_fit_recovers_gain_and_offset_sign():
    vtap = 0.667
    for gain, offset in ((46.0, -0.3e-3), (13.4, 0.5e-3)):
        vin = vtap + np.array([-0.004, 0.0, 0.004])
        vout = gain*(vin + offset) - (gain - 1)*vtap
        fitted_gain, fitted_offset = model_bench.fit_gain(vin, vout, vtap)
        assert fitted_gain == pytest.approx(gain, rel=1e-9)
        assert fitted_offset == pytest.approx(offset, abs=1e-9)


def test_gain_fit_needs_two_levels():
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_gain(np.array([0.6, 0.6]), np.array([0.7, 0.7]), 0.6)


def test_linear_in_temp_drift_sign():
    centre, drift = model_bench.linear_in_temp(0.0, 13.5, 70.0, 13.36)
    assert centre == pytest.approx(13.5 - 0.002*37)
    assert drift == pytest.approx(-0.002/centre)
    centre, drift = model_bench.linear_in_temp(25.0, 46.0, 45.0, 46.2)
    assert drift > 0


def test_taps_fit():
    codes = np.arange(32)
    c0, c1 = model_bench.fit_taps(0.555 + 450e-6*codes)
    assert c0 == pytest.approx(0.555)
    assert c1 == pytest.approx(450e-6)


def test_compare_picks_worst_in_both_orders():
    transistor = np.array([0.5, 0.6, 0.7])
    for model in (np.array([0.5013, 0.6, 0.7026]), np.array([0.5026, 0.6, 0.7013])):
        error, inside = model_bench.compare(transistor, model, -0.013, 0.25, 1.5)
        assert error == pytest.approx(0.2)
        assert inside.all()


def test_compare_leaves_out_points_outside_window():
    transistor = np.array([0.1, 0.6, 1.7])
    model = np.array([0.5, 0.6013, 1.0])
    error, inside = model_bench.compare(transistor, model, -0.013, 0.25, 1.53)
    assert error == pytest.approx(0.1)
    assert list(inside) == [False, True, False]
    error, inside = model_bench.compare(np.array([0.1]), np.array([0.1]), -0.013, 0.25, 1.53)
    assert error is None


def test_uncovered_temperatures_are_named():
    temps = np.array([0.0, 5.0, 10.0])
    low_code = np.array([True, True, False])
    high_code = np.array([False, True, True])
    assert model_bench.uncovered_temps(temps, low_code | high_code) == []
    assert model_bench.uncovered_temps(temps, low_code) == [10.0]
    assert model_bench.uncovered_temps(temps, high_code) == [0.0]


def test_trim_code_and_clamp():
    transfer = {"transfer_tx": 39.0, "transfer_vx": 0.6746, "transfer_s0": -0.013,
                "transfer_s1": -0.0444}
    params = {"a0": 0.6765, "e1": 0.0, "g1": 46.0, "c0": 0.5552, "c1": 450e-6}
    target = 0.6746 - 0.0444*(37 - 39)
    code = model_bench.trim_code(params, transfer, 1.2)
    level = 46*0.6765 - 45*1.2*(0.5552 + 450e-6*code)
    assert abs(level - target) <= 45*1.2*450e-6/2 + 1e-12
    assert model_bench.trim_code(dict(params, a0=0.70), transfer, 1.2) == 31
    assert model_bench.trim_code(dict(params, a0=0.65), transfer, 1.2) == 0


def test_read_table_fails_on_missing_and_garbled(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" temp-sweep v(vs)\n 0.0 0.71\n 5.0 nonsense\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(str(garbled))
    short = tmp_path / "short.txt"
    short.write_text(" temp-sweep v(vs) drive\n 0.0 0.71\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(str(short))
    empty = tmp_path / "empty.txt"
    empty.write_text(" temp-sweep v(vs)\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(str(empty))


def test_split_blocks_rejects_uneven_sweep():
    table = {"v-sweep": np.arange(5.0), "v(vout)": np.arange(5.0)}
    with pytest.raises(model_bench.BenchError):
        model_bench.split_blocks(table, "v-sweep", 2)
    blocks = model_bench.split_blocks({"v-sweep": np.arange(6.0)}, "v-sweep", 2)
    assert list(blocks[1]["v-sweep"]) == [3.0, 4.0, 5.0]


def test_transfer_constants_missing(tmp_path):
    path = tmp_path / "transfer.inc"
    path.write_text(".param transfer_tx=39 transfer_vx=0.6746 transfer_s0=-0.013\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_transfer(str(path))
    constants = model_bench.read_transfer()
    assert constants["transfer_s1"] < constants["transfer_s0"] < 0


def test_verilog_a_model_follows_its_equations(tmp_path):
    osdi = tmp_path / "thermo_channel.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "thermo_channel.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    params = {"tfit": 37.0, "a0": 0.68, "a1": -0.97e-3, "a2": 3e-6, "c0": 0.555, "c1": 450e-6,
              "rstring": 120e3, "g0": 13.4, "g1": 46.0, "k0": -20e-6, "k1": 100e-6,
              "e0": 0.2e-3, "e1": -0.3e-3, "d0": 1e-6, "d1": -2e-6}
    card = model_bench.model_card(params)
    code = 19
    bits = [(code >> index) & 1 for index in range(5)]
    results = {}
    for rangeindex in (0, 1):
        sources = "\n".join(f"vtrim{index} trim{index} 0 {1.8*bit}" for index, bit in enumerate(bits))
        deck = f"""model equations
{card}
vsupply vdd 0 1.8
vreference vref_source 0 1.2
rreference vref_source vref 10
{sources}
vrange range 0 {1.8*rangeindex}
nchannel vdd 0 vref trim0 trim1 trim2 trim3 trim4 range vout thermo_channel_fit
rload vout 0 100k
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp 0 70 35
wrdata {tmp_path}/out{rangeindex}.txt v(vout) v(vref)
.endc
.end
"""
        path = tmp_path / f"deck{rangeindex}.sp"
        path.write_text(deck)
        subprocess.run(["ngspice", "-b", str(path)], check=True, capture_output=True, cwd=tmp_path)
        results[rangeindex] = model_bench.read_table(str(tmp_path / f"out{rangeindex}.txt"))

    for rangeindex, table in results.items():
        gain_name, drift_name = f"g{rangeindex}", f"k{rangeindex}"
        for temp, vout, vref in zip(table["temp-sweep"], table["v(vout)"], table["v(vref)"]):
            dt = temp - 37
            vs = 0.68 - 0.97e-3*dt + 3e-6*dt**2
            gain = params[gain_name]*(1 + params[drift_name]*dt)
            offset = params[f"e{rangeindex}"] + params[f"d{rangeindex}"]*dt
            vtap = vref*(0.555 + 450e-6*code)
            assert vout == pytest.approx(gain*(vs + offset) - (gain - 1)*vtap, abs=1e-7)
            # the string's load on the reference pin
            assert vref == pytest.approx(1.2*120e3/(120e3 + 10), abs=1e-7)
    assert results[1]["v(vout)"][0] - results[1]["v(vout)"][2] > 3*(
        results[0]["v(vout)"][0] - results[0]["v(vout)"][2])
