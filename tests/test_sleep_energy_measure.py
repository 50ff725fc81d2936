import os
import subprocess

import pytest

from benchdeck import ROOT, control_section, execute


@pytest.fixture(scope="module", autouse=True)
def control_logic():
    # the decks take the logic's liberty figures from its gate netlist
    subprocess.run(["make", "-s", "control"], cwd=ROOT, check=True)


def with_root(bench):
    return control_section(bench).replace("$ROOT", ROOT)


PARTS = """
.subckt channel_part tie
rsleep sleep tie 1meg
rg g tie 1meg
rvs vs tie 1meg
.ends
.subckt converter_part tie
rtop top tie 1meg
rramp ramp tie 1meg
.ends
.subckt sensor_standin tie
xchannel tie channel_part
xconverter tie converter_part
rvbn vbn tie 1meg
riref iref_core tie 1meg
rvlo vlo tie 1meg
rvhi vhi tie 1meg
.ends
xdut 0 sensor_standin
rvout vout 0 1k
rcmp cmp 0 1k
"""


def sleep_standin(inner_return=0.0):
    """1 nA from vdd, 1 pA from vref, the iref pin held at vdd through 4 MOhm, and a current that
    enters at the iref pin and leaves at vdd."""
    return "\n".join([
        "sleep stand-in",
        "vsupply vdd 0 1.8", "rload vdd 0 1.8g",
        "vreference vref_source 0 1.2", "rreference vref_source vref 10", "rvref vref 0 1.2e12",
        "vmirror_supply mirror_supply 0 1.8", "rmirror mirror_supply iref_source 1k",
        "viref iref_source iref 0", "rhold iref vdd 4meg", f"ireturn iref vdd {inner_return}",
        "etrim4 trim4 0 vdd 0 1", "rtrim4 trim4 0 1e15", "erange range 0 vdd 0 1", "rrange range 0 1e15",
        PARTS, with_root("sleep.sp"), ".end", ""])


def test_sleep_current_adds_the_liberty_leakage():
    code, figures, log = execute(sleep_standin())
    assert code == 0, log
    assert figures["analog_na"] == pytest.approx(1.001, rel=0.01)
    assert figures["logic_leakage_na"] > 0.5
    assert figures["current_na"] == pytest.approx(figures["analog_na"] + figures["logic_leakage_na"], rel=1e-6)


def test_supply_offset_drives_the_hold():
    # 20 mV across 4 MOhm, printed apart
    code, figures, log = execute(sleep_standin())
    assert code == 0, log
    assert figures["iref_20mv_offset_na"] == pytest.approx(5.0, rel=0.01)


def test_current_returned_to_vdd_is_not_set_against_the_pin():
    # 3 nA in at the iref pin and out at vdd: vdd gives nothing net, the pin gives 3 nA
    code, figures, log = execute(sleep_standin(inner_return=3e-9))
    assert code == 0, log
    assert figures["iref_na"] == pytest.approx(3.0, rel=0.01)
    assert figures["vdd_na"] == pytest.approx(-2.0, rel=0.01)
    assert figures["analog_na"] == pytest.approx(3.001, rel=0.01)


def energy_standin(code=600, done_at=1.102e-3, asleep_at=1.1e-3):
    """10 uA from vdd and 1 uA from vref through a reading that starts at 2 us."""
    bits = "\n".join(f"vcode{bit} code{bit} 0 {1.8*((code >> bit) & 1)}" for bit in range(11))
    return "\n".join([
        "energy stand-in",
        "vsupply vdd 0 1.8", "rload vdd 0 180k",
        "vreference vref_source 0 1.2", "rreference vref_source vref 10", "rvref vref 0 1.2meg",
        "viref iref_source iref 0", "rpin iref_source 0 1e15", "riref iref 0 1e15",
        "vstart start 0 pwl(0 0 2u 0 2.01u 1.8 2.5u 1.8 2.51u 0)",
        f"vdone done 0 pwl(0 0 {done_at:.6g} 0 {done_at + 1e-8:.6g} 1.8)",
        f"vwake wake_logic 0 pwl(0 0 2.5u 0 2.51u 1.8 {asleep_at:.6g} 1.8 {asleep_at + 1e-8:.6g} 0)",
        bits, with_root("conv_energy.sp"), ".end", ""])


def test_energy_from_start_to_the_return_to_sleep():
    code, figures, log = execute(energy_standin())
    assert code == 0, log
    # 18 uW and 1.2 uW over 1.1 ms from the start at 2 us to done at 1.102 ms
    assert figures["vdd_nj"] == pytest.approx(19.8, rel=0.01)
    assert figures["vref_nj"] == pytest.approx(1.32, rel=0.01)
    assert figures["total_nj"] == pytest.approx(figures["energy_nj"] + figures["logic_energy_nj"], rel=1e-6)
    assert figures["time_ms"] == pytest.approx(1.1, rel=0.01)


def test_window_ends_at_the_later_of_done_and_sleep():
    code, figures, log = execute(energy_standin(done_at=0.9e-3, asleep_at=1.202e-3))
    assert code == 0, log
    assert figures["vdd_nj"] == pytest.approx(21.6, rel=0.01)


def test_a_reading_out_of_its_window_fails():
    code, figures, log = execute(energy_standin(code=2047))
    assert code != 0 and "total_nj" not in figures, log
