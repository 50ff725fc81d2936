import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import decoder_spice  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
NETLIST = os.path.join(CASES, "decoder_pair.json")
LIBRARY = os.path.join(CASES, "decoder_cells.spice")


def write_variant(tmp_path, change):
    design = json.load(open(NETLIST))
    change(design["modules"]["pair"])
    path = tmp_path / "variant.json"
    path.write_text(json.dumps(design))
    return str(path)


def test_known_netlist(tmp_path):
    output = tmp_path / "pair.spice"
    code = decoder_spice.main([NETLIST, LIBRARY, str(output), "--top", "pair"])
    assert code == 0
    expected = open(os.path.join(CASES, "decoder_pair.spice")).read()
    expected = expected.replace("NETLIST", NETLIST).replace("LIBRARY", LIBRARY)
    assert output.read_text() == expected


def test_pins_follow_library_order():
    text = decoder_spice.convert(NETLIST, LIBRARY, "pair")
    assert "Xcell1 a1 a0 vss vss vdd vdd n5 test_nand2" in text
    assert "test_unused" not in text


def test_missing_netlist_fails(tmp_path):
    code = decoder_spice.main([str(tmp_path / "absent.json"), LIBRARY, str(tmp_path / "out.spice")])
    assert code != 0
    assert not (tmp_path / "out.spice").exists()


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(open(NETLIST).read()[:200])
    with pytest.raises(decoder_spice.NetlistError):
        decoder_spice.convert(str(path), LIBRARY, "pair")


def test_wrong_top_fails():
    with pytest.raises(decoder_spice.NetlistError):
        decoder_spice.convert(NETLIST, LIBRARY, "trim_decoder")


def test_missing_library_fails(tmp_path):
    with pytest.raises(decoder_spice.NetlistError):
        decoder_spice.convert(NETLIST, str(tmp_path / "absent.spice"), "pair")


def test_unknown_cell_fails(tmp_path):
    def rename(module):
        module["cells"]["$abc$1$gate2"]["type"] = "test_nor2"
    with pytest.raises(decoder_spice.NetlistError, match="test_nor2"):
        decoder_spice.convert(write_variant(tmp_path, rename), LIBRARY, "pair")


def test_unconnected_pin_fails(tmp_path):
    def drop(module):
        del module["cells"]["$abc$1$gate1"]["connections"]["B"]
    with pytest.raises(decoder_spice.NetlistError, match="pin B"):
        decoder_spice.convert(write_variant(tmp_path, drop), LIBRARY, "pair")


def test_constant_input_fails(tmp_path):
    def tie(module):
        module["cells"]["$abc$1$gate1"]["connections"]["B"] = ["0"]
    with pytest.raises(decoder_spice.NetlistError, match="tied"):
        decoder_spice.convert(write_variant(tmp_path, tie), LIBRARY, "pair")


def test_ports_sharing_a_net_fail(tmp_path):
    def join(module):
        module["ports"]["z"] = {"direction": "output", "bits": [2]}
    with pytest.raises(decoder_spice.NetlistError, match="share"):
        decoder_spice.convert(write_variant(tmp_path, join), LIBRARY, "pair")


def test_net_loads_follow_pins():
    text = decoder_spice.convert(NETLIST, LIBRARY, "pair")
    # n5 joins the nand2 output to the inverter input: twice the length of a one-pin net
    assert "cwire_n5 n5 vss 4.59f" in text
    assert "cwire_a0 a0 vss 2.29f" in text
    assert text.index("* estimated wire loads") < text.index(".ends pair")


def test_bad_load_length_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(decoder_spice.wire_loads.GROUPS, "decoder_net", ("met1", "bus", -10))
    output = tmp_path / "out.spice"
    assert decoder_spice.main([NETLIST, LIBRARY, str(output), "--top", "pair"]) != 0
    assert not output.exists()
