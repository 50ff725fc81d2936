import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import netlist_match  # noqa: E402
import run_flow  # noqa: E402
from netlist_match import NetlistError  # noqa: E402
from run_flow import FlowError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
DRC = os.path.join(CASES, "flow_drc_two.rpt")
ANTENNA = os.path.join(CASES, "flow_antenna_three.rpt")
ROUTE_LOG = os.path.join(CASES, "flow_route_violations.log")
CLEAN_LOG = os.path.join(CASES, "flow_route_clean.log")
TIMING = os.path.join(CASES, "flow_timing_slow.log")


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def edited(tmp_path, source, old, new):
    text = open(source).read()
    assert old in text
    return write(tmp_path, os.path.basename(source), text.replace(old, new))


# routing

def test_known_violations():
    assert run_flow.routing_violations(DRC, ANTENNA, ROUTE_LOG) == (2, 3)


def test_clean_route_with_empty_reports(tmp_path):
    drc = write(tmp_path, "drc.rpt", "")
    antenna = write(tmp_path, "antennas.log", "")
    assert run_flow.routing_violations(drc, antenna, CLEAN_LOG) == (0, 0)


def test_empty_drc_report_against_a_log_with_violations_fails(tmp_path):
    drc = write(tmp_path, "drc.rpt", "")
    with pytest.raises(FlowError, match="DRC report lists 0"):
        run_flow.routing_violations(drc, ANTENNA, ROUTE_LOG)


def test_antenna_count_is_the_last_check(tmp_path):
    # the repair loop checks before the final check_antennas, whose count the report matches
    log = edited(tmp_path, ROUTE_LOG, "Found 3 net violations", "Found 2 net violations")
    with pytest.raises(FlowError, match="antenna report lists 3 nets and the route log 2"):
        run_flow.routing_violations(DRC, ANTENNA, log)


@pytest.mark.parametrize("missing", ["drc", "antenna", "log"])
def test_missing_report_fails(tmp_path, missing):
    paths = {"drc": DRC, "antenna": ANTENNA, "log": ROUTE_LOG}
    paths[missing] = str(tmp_path / "absent")
    with pytest.raises(FlowError, match="cannot read"):
        run_flow.routing_violations(paths["drc"], paths["antenna"], paths["log"])


def test_garbled_drc_report_fails(tmp_path):
    drc = edited(tmp_path, DRC, "violation type: Short", "violation: Short")
    with pytest.raises(FlowError, match="unexpected line"):
        run_flow.routing_violations(drc, ANTENNA, ROUTE_LOG)


def test_truncated_antenna_report_fails(tmp_path):
    text = open(ANTENNA).read()
    antenna = write(tmp_path, "antennas.log", text[text.index("  Pin:"):])
    with pytest.raises(FlowError, match="before its first entry"):
        run_flow.routing_violations(DRC, antenna, ROUTE_LOG)


def test_log_without_counts_fails(tmp_path):
    log = write(tmp_path, "route.log", "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError, match="no DRC count"):
        run_flow.routing_violations(DRC, ANTENNA, log)


# slack

def test_known_slack_takes_hold():
    assert run_flow.corner_slack(TIMING) == (1.0308, 8.9843, 1.0308)


def test_setup_below_hold_takes_setup(tmp_path):
    log = edited(tmp_path, TIMING, "worst slack max 8.9843", "worst slack max 0.4500")
    assert run_flow.corner_slack(log) == (0.45, 0.45, 1.0308)


def test_negative_hold_keeps_its_sign(tmp_path):
    log = edited(tmp_path, TIMING, "worst slack min 1.0308", "worst slack min -0.1250")
    assert run_flow.corner_slack(log)[0] == -0.125


def test_missing_timing_log_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        run_flow.corner_slack(str(tmp_path / "absent.log"))


@pytest.mark.parametrize("old, new, message", [
    ("worst slack min 1.0308\n", "", "no min slack"),
    ("worst slack max 8.9843", "worst slack max INF", "no path is constrained"),
    ("worst slack max 8.9843", "worst slack max 8.98.43", "not a number"),
    ("worst slack min 1.0308", "worst slack min 1.0308\nworst slack min 0.9000", "twice"),
    ("worst slack max", "Warning: There are 2 unconstrained endpoints.\nworst slack max", "incomplete"),
])
def test_garbled_timing_log_fails(tmp_path, old, new, message):
    log = edited(tmp_path, TIMING, old, new)
    with pytest.raises(FlowError, match=message):
        run_flow.corner_slack(log)


# routed netlist against the channel's own

PICK = os.path.join(CASES, "flow_pick_cells.spice")
PICK_ROUTED = os.path.join(CASES, "flow_pick_routed.v")
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


def test_same_logic_matches(tmp_path):
    netlist_match.prove(PICK, PICK_ROUTED, LIBERTY, "pick", str(tmp_path))
    channel = (tmp_path / "channel_pick.v").read_text()
    assert "sky130_fd_sc_hd__nor2_1 \\Xcell3 (.A(\\ncode ), .B(off), .Y(sel[1]));" in channel


def test_swapped_outputs_differ(tmp_path):
    routed = edited(tmp_path, PICK_ROUTED, ".Y(sel[0])", ".Y(sel[9])")
    routed = edited(tmp_path, routed, ".Y(sel[1])", ".Y(sel[0])")
    routed = edited(tmp_path, routed, ".Y(sel[9])", ".Y(sel[1])")
    with pytest.raises(NetlistError, match="differ"):
        netlist_match.prove(PICK, routed, LIBERTY, "pick", str(tmp_path / "proof"))


def spice_variant(tmp_path, old, new):
    edited(tmp_path, os.path.join(CASES, "flow_pick.spice"), old, new)
    return write(tmp_path, "cells.spice", '.include "flow_pick.spice"\n')


@pytest.mark.parametrize("old, new, message", [
    ("+ sel0 sel1", "+ sel0", "lacks \\['sel1'\\]"),
    ("Xcell1 code vss vss vdd vdd", "Xcell1 code vdd vss vdd vdd", "VGND on vdd"),
    ("vdd sel1 sky130_fd_sc_hd__nor2_1", "vdd sel1 sky130_fd_sc_hd__nor2_4", "does not define"),
    ("Xcell3 ncode off vss", "Xcell3 off vss", "6 nodes for the 7 pins"),
])
def test_broken_spice_netlist_fails(tmp_path, old, new, message):
    cells = spice_variant(tmp_path, old, new)
    with pytest.raises(NetlistError, match=message):
        netlist_match.prove(cells, PICK_ROUTED, LIBERTY, "pick", str(tmp_path / "proof"))


def test_missing_netlists_fail(tmp_path):
    with pytest.raises(NetlistError, match="cannot read the netlist"):
        netlist_match.prove(str(tmp_path / "absent.spice"), PICK_ROUTED, LIBERTY, "pick", str(tmp_path))
    with pytest.raises(NetlistError, match="cannot read the routed netlist"):
        netlist_match.prove(PICK, str(tmp_path / "absent.v"), LIBERTY, "pick", str(tmp_path))
