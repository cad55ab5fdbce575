"""Tests of the flow script's readers on small reports with known answers, and of its failure on a failed flow."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# routing violations

def test_drc_report_lists_two_violations():
    assert flow.drc_report_count(case("flow_drc_two.rpt")) == 2
    assert flow.drc_report_count("") == 0


def test_router_log_gives_its_last_count():
    assert flow.route_log_count(case("flow_route_two.log")) == 2


def test_report_and_log_that_agree(tmp_path):
    assert flow.route_violations(CASES / "flow_drc_two.rpt", CASES / "flow_route_two.log") == 2


def test_report_and_log_that_disagree(tmp_path):
    empty = tmp_path / "5_route_drc.rpt"
    empty.write_text("")
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.route_violations(empty, CASES / "flow_route_two.log")


def test_missing_drc_report(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route_two.log")


def test_router_log_without_a_count():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_log_count("[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_violation_count():
    with pytest.raises(flow.FlowError, match="cannot read the router"):
        flow.route_log_count(case("flow_route_garbled.log"))


# slack

def test_slack_of_each_corner():
    assert flow.sta_figures(case("sta_slow.log")) == (1.3923, 0.4854)
    assert flow.sta_figures(case("sta_fast.log")) == (5.0625, -0.0612)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_either_order(order):
    figures = {"slow": (1.3923, 0.4854), "fast": (5.0625, -0.0612)}
    assert flow.worst_over_corners({name: figures[name] for name in order}) == (1.3923, -0.0612)

    swapped = {"slow": (0.25, -0.30), "fast": (-0.75, 0.10)}
    assert flow.worst_over_corners({name: swapped[name] for name in order}) == (-0.75, -0.30)


def test_no_corner_timed():
    with pytest.raises(flow.FlowError):
        flow.worst_over_corners({})


@pytest.mark.parametrize("name, message", [
    ("sta_garbled.log", "cannot read the setup slack"),
    ("sta_no_hold.log", "cannot read the hold slack"),
    ("sta_unannotated.log", "without parasitics: _185_/SUM"),
    ("sta_check_setup.log", "unconstrained endpoint"),
])
def test_sta_log_that_must_fail(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.sta_figures(case(name))


def test_sta_log_cut_short():
    text = case("sta_slow.log").split("== end")[0]
    with pytest.raises(flow.FlowError, match="no 'hold' section"):
        flow.sta_figures(text)


# the reset test on a netlist, here the sequencer's source standing in for the routed one

SEQUENCER = [ROOT / "rtl" / "seq_pkg.sv", ROOT / "rtl" / "seq.sv"]


def test_sequencer_passes_the_netlist_reset_test(tmp_path):
    assert flow.netlist_failures(tmp_path, SEQUENCER, []) == 0


def test_netlist_with_arm_overlapping_reset_fails(tmp_path):
    package = tmp_path / "seq_pkg.sv"
    text = SEQUENCER[0].read_text()
    assert "ARM_ON  = N_RESET + N_ARM;" in text
    package.write_text(text.replace("ARM_ON  = N_RESET + N_ARM;", "ARM_ON  = N_RESET - 1;"))
    assert flow.netlist_failures(tmp_path, [package, SEQUENCER[1]], []) > 0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.netlist_failures(tmp_path, [tmp_path / "6_final.v"], [])


def test_netlist_that_does_not_compile_fails(tmp_path):
    netlist = tmp_path / "6_final.v"
    netlist.write_text("module seq (input clk);\n")
    with pytest.raises(flow.FlowError, match="iverilog failed"):
        flow.netlist_failures(tmp_path, [netlist], [])


# the whole script

def run_script(tmp_path, flow_home):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    environment.pop("FLOW_HOME", None)
    if flow_home:
        environment["FLOW_HOME"] = str(flow_home)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "flow.py"), "--work", str(tmp_path / "run")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_failed_flow_prints_no_figure(tmp_path):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("all:\n\t@echo synthesis failed; exit 3\n")
    result = run_script(tmp_path, flow_home)
    assert result.returncode != 0
    assert "the stock flow failed" in result.stderr
    assert "synthesis failed" in result.stdout
    assert " = " not in result.stdout


def test_no_flow_home(tmp_path):
    result = run_script(tmp_path, None)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr


def test_flow_without_results(tmp_path):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(
        "all:\n\t@true\n"
        "print-CORNERS:\n\t@echo 'CORNERS: slow'\n"
        "print-%:\n\t@echo '$*: $(WORK_HOME)/results'\n")
    result = run_script(tmp_path, flow_home)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert " = " not in result.stdout
