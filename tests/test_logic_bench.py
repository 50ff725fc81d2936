import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))

import run_logic  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
RTL = os.path.join(ROOT, "rtl", "trim_decoder.sv")
PAIR_PORTS = {"a": ("input", 2), "y": ("output", 1)}


@pytest.fixture(autouse=True)
def outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)


@pytest.fixture(scope="module")
def netlist():
    subprocess.run(["make", "-s", "decoder"], cwd=ROOT, check=True)
    return os.path.join(ROOT, "build", "trim_decoder", "trim_decoder.spice")


def case(name):
    return open(os.path.join(CASES, name)).read()


def edited(tmp_path, path, old, new, name):
    text = open(path).read()
    assert old in text
    output = tmp_path / name
    output.write_text(text.replace(old, new))
    return str(output)


def figures(capsys, folder, rtl=RTL, netlist=None):
    code = run_logic.main(["--rtl", rtl, "--netlist", netlist, "--out", str(folder)])
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    return code, {name: int(value) for name, value in values.items()}


def fails_without_figures(capsys, argv, message):
    code = run_logic.main(argv)
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert message in captured.err


# summary lines

def test_known_failure_count():
    assert run_logic.read_summary("trim_decoder_tb", case("logic_tb_known.log")) == 4


def test_known_unknown_count():
    assert run_logic.read_summary("trim_decoder_reset", case("logic_reset_known.log")) == 3


def test_missing_summary_fails():
    with pytest.raises(run_logic.LogicBenchError, match="0 summary lines"):
        run_logic.read_summary("trim_decoder_tb", case("logic_tb_truncated.log"))


def test_garbled_summary_fails():
    with pytest.raises(run_logic.LogicBenchError, match="cannot be read"):
        run_logic.read_summary("trim_decoder_tb", case("logic_tb_garbled.log"))


def test_summary_of_the_other_top_is_not_taken():
    with pytest.raises(run_logic.LogicBenchError, match="0 summary lines"):
        run_logic.read_summary("trim_decoder_reset", case("logic_tb_known.log"))


def test_two_summaries_fail():
    with pytest.raises(run_logic.LogicBenchError, match="2 summary lines"):
        run_logic.read_summary("trim_decoder_tb", case("logic_tb_known.log") * 2)


def test_short_walk_fails():
    log = case("logic_tb_known.log").replace("64 vectors, 256 checks", "32 vectors, 128 checks")
    with pytest.raises(run_logic.LogicBenchError, match="covered 32 vectors"):
        run_logic.read_summary("trim_decoder_tb", log)


# gate netlist as Verilog

def test_known_gate_module():
    lines = run_logic.spice_lines(os.path.join(CASES, "logic_gates_include.spice"))
    text = run_logic.gate_module(run_logic.subcircuits(lines), "pair", PAIR_PORTS)
    assert text == case("logic_gates_pair.v")


def test_capacitor_between_signals_fails(tmp_path):
    path = edited(tmp_path, os.path.join(CASES, "decoder_pair.spice"), ".ends pair", "ccouple a0 y 1f\n.ends pair", "pair.spice")
    with pytest.raises(run_logic.LogicBenchError, match="not a cell instance"):
        run_logic.gate_module(run_logic.subcircuits(run_logic.spice_lines(path)), "pair", PAIR_PORTS)


def test_device_in_gate_netlist_fails(tmp_path):
    path = edited(tmp_path, os.path.join(CASES, "decoder_pair.spice"), ".ends pair", "R1 a0 y 1k\n.ends pair", "pair.spice")
    with pytest.raises(run_logic.LogicBenchError, match="not a cell instance"):
        run_logic.gate_module(run_logic.subcircuits(run_logic.spice_lines(path)), "pair", PAIR_PORTS)


def test_cell_without_subckt_fails(tmp_path):
    path = edited(tmp_path, os.path.join(CASES, "decoder_pair.spice"), "y test_inv", "y test_buf", "pair.spice")
    with pytest.raises(run_logic.LogicBenchError, match="test_buf"):
        run_logic.gate_module(run_logic.subcircuits(run_logic.spice_lines(path)), "pair", PAIR_PORTS)


def test_wrong_pin_count_fails(tmp_path):
    path = edited(tmp_path, os.path.join(CASES, "decoder_pair.spice"), "n5 vss vss", "n5 vss", "pair.spice")
    with pytest.raises(run_logic.LogicBenchError, match="gives 5 nodes"):
        run_logic.gate_module(run_logic.subcircuits(run_logic.spice_lines(path)), "pair", PAIR_PORTS)


def test_ports_must_match():
    cells = run_logic.subcircuits(run_logic.spice_lines(os.path.join(CASES, "decoder_pair.spice")))
    with pytest.raises(run_logic.LogicBenchError, match="not 6 distinct pins"):
        run_logic.gate_module(cells, "pair", {"a": ("input", 3), "y": ("output", 1)})
    with pytest.raises(run_logic.LogicBenchError, match="no subckt trim_decoder"):
        run_logic.gate_module(cells)


def test_missing_netlist_fails(capsys, tmp_path):
    fails_without_figures(capsys, ["--netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path)],
                          "cannot read the netlist")


def test_include_loop_fails(tmp_path):
    path = tmp_path / "loop.spice"
    path.write_text('.include "loop.spice"\n')
    with pytest.raises(run_logic.NetlistError, match="includes itself"):
        run_logic.spice_lines(path)


# whole runs in Icarus

def test_decoder_passes(capsys, tmp_path, netlist):
    code, values = figures(capsys, tmp_path, netlist=netlist)
    assert code == 0
    assert values == {"failures": 0, "unknown_outputs": 0}
    assert (tmp_path / "gates" / "trim_decoder_tb.log").exists()


def test_swapped_trim_bits_fail(capsys, tmp_path, netlist):
    # codes whose bits 0 and 4 differ, in both ranges, each fail the select and the tap check
    code, values = figures(capsys, tmp_path, os.path.join(CASES, "trim_decoder_bits_swapped.sv"), netlist)
    assert code == 0
    assert values == {"failures": 64, "unknown_outputs": 0}


def test_swapped_pins_of_the_gate_netlist_fail(capsys, tmp_path, netlist):
    swapped = edited(tmp_path, netlist, "trim1 trim2", "trim2 trim1", "swapped.spice")
    code, values = figures(capsys, tmp_path / "out", netlist=swapped)
    assert code == 0
    assert values == {"failures": 64, "unknown_outputs": 0}


def test_undriven_gate_output_is_unknown(capsys, tmp_path, netlist):
    # sel31 left floating: every vector fails its select and tap checks and has one unknown bit
    lines = open(netlist).read().splitlines()
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(line if line.startswith(".subckt") else line.replace(" sel31 ", " sel31_cut ")
                             for line in lines) + "\n")
    code, values = figures(capsys, tmp_path / "out", netlist=str(cut))
    assert code == 0
    assert values == {"failures": 128, "unknown_outputs": 64}


def test_shorted_taps_fail(capsys, tmp_path, netlist):
    # tap 0 stays closed, so every other code shorts two taps
    rtl = edited(tmp_path, RTL, "sel = '0;", "sel = 32'h1;", "trim_decoder.sv")
    code, values = figures(capsys, tmp_path / "out", rtl, netlist)
    assert code == 0
    assert values == {"failures": 62 * 2, "unknown_outputs": 0}


def test_both_range_switches_fail(capsys, tmp_path, netlist):
    rtl = edited(tmp_path, RTL, "assign rselb = ~range_awake;", "assign rselb = range_awake;", "trim_decoder.sv")
    code, values = figures(capsys, tmp_path / "out", rtl, netlist)
    assert code == 0
    assert values == {"failures": 64 * 2, "unknown_outputs": 0}


def test_floating_output_is_unknown(capsys, tmp_path, netlist):
    rtl = edited(tmp_path, RTL, "assign rselb = ~range_awake;", "assign rselb = range_awake ? 1'bz : 1'b1;", "trim_decoder.sv")
    code, values = figures(capsys, tmp_path / "out", rtl, netlist)
    assert code == 0
    assert values == {"failures": 32 * 2, "unknown_outputs": 32}


def test_signoff_folders_are_used(capsys, tmp_path, monkeypatch, netlist):
    wrapper = tmp_path / "netlist.spice"
    wrapper.write_text(f'.include "{netlist}"\n')
    monkeypatch.setenv("SIGNOFF_NETLIST", str(wrapper))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_logic.main([]) == 0
    assert (tmp_path / "rtl" / "trim_decoder_reset.log").exists()
    assert (tmp_path / "gates" / "trim_decoder_gates.v").exists()


# runs that cannot finish

def test_missing_iverilog_fails(capsys, tmp_path, monkeypatch, netlist):
    monkeypatch.setenv("PATH", str(tmp_path))
    fails_without_figures(capsys, ["--netlist", netlist, "--out", str(tmp_path / "out")], "iverilog is not on PATH")


def test_missing_kit_fails(capsys, tmp_path, monkeypatch, netlist):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    fails_without_figures(capsys, ["--netlist", netlist, "--out", str(tmp_path / "out")], "missing kit model")


def test_compile_error_fails(capsys, tmp_path, netlist):
    rtl = edited(tmp_path, RTL, "assign rsel  = range_awake;", "assign rsel  = range", "trim_decoder.sv")
    fails_without_figures(capsys, ["--rtl", rtl, "--netlist", netlist, "--out", str(tmp_path / "out")],
                          "does not compile")


def test_simulation_stopped_early_fails(capsys, tmp_path, netlist):
    rtl = edited(tmp_path, RTL, "endmodule", "initial #5 $finish;\n\nendmodule", "trim_decoder.sv")
    fails_without_figures(capsys, ["--rtl", rtl, "--netlist", netlist, "--out", str(tmp_path / "out")],
                          "0 summary lines")


def test_every_pin_meets_wake_in_its_first_gate(netlist):
    # an open pin floats while its pull sleeps, so only a gate that wake holds off may see it
    pins = {"trim0", "trim1", "trim2", "trim3", "trim4", "range"}
    cells = run_logic.subcircuits(run_logic.spice_lines(netlist))
    _, body = cells["trim_decoder"]
    seen = set()
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        nodes, kind = words[1:-1], words[-1]
        inputs = [node for node, pin in zip(nodes, cells[kind][0]) if pin in ("A", "B")]
        for pin in pins & set(nodes):
            assert kind == "sky130_fd_sc_hd__and2_1" and "wake" in inputs, f"{pin} reaches {words[0]} ({kind})"
            seen.add(pin)
    assert seen == pins
