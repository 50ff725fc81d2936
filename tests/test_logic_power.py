import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "logic_power.py")
CASES = os.path.join(ROOT, "tests", "cases")
LIBERTY = os.path.join(CASES, "logic_power_cells.lib")
NETLIST = os.path.join(CASES, "logic_power_pair.spice")
VCD = os.path.join(CASES, "logic_power_pair_changes.txt")


def run(*options, liberty=LIBERTY, netlist=NETLIST, vcd=VCD):
    command = [sys.executable, SCRIPT, "--liberty", liberty, "--netlist", netlist, "--top", "pair", *options]
    if vcd:
        command += ["--vcd", vcd]
    done = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            figures[name] = float(number)
    return done.returncode, figures, done.stdout + done.stderr


def edited(tmp_path, source, old, new):
    text = open(source).read()
    assert old in text
    path = tmp_path / os.path.basename(source)
    path.write_text(text.replace(old, new))
    return str(path)


def test_known_energy():
    code, figures, log = run()
    assert code == 0, log
    # nets: (2 x 2 fF start + 2 x 4 fF n1 + 4 x 14 fF clk + 1 x 2 fF done) x (2 V)^2 / 2 = 0.140 pJ
    # cells: n1 0.0104 - 0.002, wake -0.002, done rise 0.05 (the zero arc left out), clk 2 x 0.02 + 2 x 0.03
    assert figures["logic_energy_nj"] == pytest.approx(2.964e-4, rel=1e-3)
    assert figures["logic_clock_nj"] == pytest.approx(2.12e-4, rel=1e-3)
    assert figures["logic_time_ms"] == pytest.approx(2.2e-5, rel=1e-6)


def test_known_leakage():
    code, figures, log = run("--leakage-only", vcd=None)
    assert code == 0, log
    # 3 + 3 + 5 pW at 2 V
    assert figures["logic_leakage_nw"] == pytest.approx(0.011, rel=1e-6)
    assert figures["logic_leakage_na"] == pytest.approx(0.0055, rel=1e-6)
    assert "logic_energy_nj" not in figures


def test_raw_file_for_a_deck(tmp_path):
    raw = tmp_path / "logic.raw"
    code, figures, log = run("--raw", str(raw))
    assert code == 0, log
    assert not figures
    text = raw.read_text()
    assert "No. Variables: 5" in text
    values = [float(line.split()[-1]) for line in text.split("Values:")[1].strip().splitlines()]
    assert values[2] == pytest.approx(2.964e-4, rel=1e-3)


def test_missing_liberty_fails(tmp_path):
    code, figures, log = run(liberty=str(tmp_path / "absent.lib"))
    assert code != 0
    assert not figures
    assert "cannot read the liberty" in log


def test_garbled_liberty_fails():
    code, figures, log = run(liberty=os.path.join(CASES, "logic_power_garbled.lib"))
    assert code != 0
    assert not figures


def test_liberty_without_the_cell_fails(tmp_path):
    liberty = edited(tmp_path, LIBERTY, 'cell ("flop")', 'cell ("other")')
    code, figures, log = run(liberty=liberty)
    assert code != 0 and not figures
    assert "no cell flop" in log


def test_waveform_without_a_net_fails(tmp_path):
    vcd = edited(tmp_path, VCD, "$var wire 1 # n1 $end\n", "")
    code, figures, log = run(vcd=vcd)
    assert code != 0 and not figures


def test_unfinished_conversion_fails(tmp_path):
    vcd = edited(tmp_path, VCD, "#31\n1$\n", "#31\n")
    code, figures, log = run(vcd=vcd)
    assert code != 0 and not figures
    assert "never finished" in log


def test_missing_netlist_fails(tmp_path):
    code, figures, log = run(netlist=str(tmp_path / "absent.spice"))
    assert code != 0 and not figures
