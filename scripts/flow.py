#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow on sky130hd, then our own derated STA at the slow and fast corners."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import logic  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
RESET_BENCH = [ROOT / "model" / "seq_expected.sv", ROOT / "model" / "reset_tb.sv"]
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")

STA_TCL = """\
{liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early {early}
set_timing_derate -late {late}

puts "== annotation"
report_parasitic_annotation -report_unannotated

# Half adders with an unused sum and the tree's dummy loads drive nothing, so the extractor writes
# no parasitics for them. They are listed here so that only a driver with loads counts as missing.
puts "== unloaded"
foreach inst [[ord::get_db_block] getInsts] {{
  foreach iterm [$inst getITerms] {{
    if {{[$iterm getIoType] != "OUTPUT" || [[$iterm getMTerm] getSigType] != "SIGNAL"}} continue
    set net [$iterm getNet]
    set loaded 0
    if {{$net != "NULL"}} {{
      if {{[llength [$net getBTerms]] > 0}} {{ set loaded 1 }}
      foreach load [$net getITerms] {{
        if {{[$load getIoType] == "INPUT"}} {{ set loaded 1 }}
      }}
    }}
    if {{!$loaded}} {{ puts "[$inst getName]/[[$iterm getMTerm] getName]" }}
  }}
}}

puts "== check_setup"
check_setup -verbose
puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
puts "== end"

report_checks -path_delay max -group_path_count 3 -fields {{slew cap fanout}}
report_checks -path_delay min -group_path_count 3 -fields {{slew cap fanout}}
"""


class FlowError(Exception):
    pass


# Routing violations: the detailed router writes its final DRC list (one "violation type:" entry per
# violation) and logs "Number of violations = N" after each pass. Both must exist and agree.
def drc_report_count(text):
    return sum(1 for line in text.splitlines() if line.strip().lower().startswith("violation type:"))


def route_log_count(text):
    counts = [line for line in text.splitlines() if "DRT-0199" in line]
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    match = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*", counts[-1])
    if not match:
        raise FlowError(f"cannot read the router's last violation count from {counts[-1]!r}")
    return int(match.group(1))


def route_violations(report_path, log_path):
    for path in (report_path, log_path):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    in_report = drc_report_count(report_path.read_text())
    in_log = route_log_count(log_path.read_text())
    if in_report != in_log:
        raise FlowError(f"the DRC report lists {in_report} violations but the router's log ends at {in_log}")
    return in_log


# Slack: each corner's STA log carries report_worst_slack's one line between our markers, and
# check_setup must have found nothing to complain about.
def section(text, name):
    match = re.search(rf"^== {name}\n(.*?)^== ", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError(f"the STA log has no '{name}' section")
    return [line for line in match.group(1).splitlines() if line.strip()]


def worst_slack(text, kind):
    lines = section(text, kind)
    pattern = re.compile(r"^worst slack (?:max |min )?(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$")
    values = [pattern.match(line) for line in lines]
    if len(lines) != 1 or not values[0]:
        raise FlowError(f"cannot read the {kind} slack from {lines!r}")
    value = float(values[0].group(1))
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"the {kind} slack {value} has no path behind it")
    return value


def unannotated_drivers(text):
    lines = section(text, "annotation")
    summary = [line for line in lines if re.match(r"^Found \d+ ", line)]
    if len(summary) != 2:
        raise FlowError(f"cannot read the parasitic annotation report from {lines!r}")
    return [line.strip() for line in lines if not re.match(r"^Found \d+ ", line)]


def sta_figures(text):
    missing = set(unannotated_drivers(text)) - {line.strip() for line in section(text, "unloaded")}
    if missing:
        raise FlowError(f"drivers without parasitics: {' '.join(sorted(missing))}")
    complaints = section(text, "check_setup")
    if complaints:
        raise FlowError("check_setup: " + "; ".join(complaints))
    return worst_slack(text, "setup"), worst_slack(text, "hold")


def worst_over_corners(figures):
    if not figures:
        raise FlowError("no corner was timed")
    setup = min(figures.values(), key=lambda pair: pair[0])[0]
    hold = min(figures.values(), key=lambda pair: pair[1])[1]
    return setup, hold


def flow_variables(make, names):
    output = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True)
    if output.returncode != 0:
        raise FlowError("the flow's Makefile cannot be read:\n" + output.stderr[-2000:])
    values = {}
    for line in output.stdout.splitlines():
        name, _, value = line.partition(":")
        if name in names:
            values[name] = value.split()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow sets no {name}")
    return values


def run_flow(work, make):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "flow.log"
    started = time.monotonic()
    with open(log, "w") as stream:
        status = subprocess.run(make, cwd=work, stdout=stream, stderr=subprocess.STDOUT).returncode
    minutes = (time.monotonic() - started) / 60
    print(f"flow: stock flow took {minutes:.1f} min, log in {log}")
    if status != 0:
        sys.stdout.write("".join(log.read_text().splitlines(keepends=True)[-40:]))
        raise FlowError(f"the stock flow failed with status {status}")


def run_sta(work, corner, liberty, results):
    script = work / f"sta_{corner}.tcl"
    log = work / f"sta_{corner}.log"
    reads = "\n".join(f"read_liberty {path}" for path in liberty)
    script.write_text(STA_TCL.format(liberty=reads, odb=results / "6_final.odb", sdc=SDC,
                                     spef=results / "6_final.spef", early=DERATE_EARLY, late=DERATE_LATE))
    for path in (results / "6_final.odb", results / "6_final.spef"):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    output = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)],
                            cwd=work, capture_output=True, text=True)
    log.write_text(output.stdout + output.stderr)
    if output.returncode != 0 or re.search(r"^\[ERROR", output.stdout, re.MULTILINE):
        raise FlowError(f"STA at the {corner} corner failed, see {log}")
    return sta_figures(output.stdout)


# The routed netlist through the reset test, on the kit's functional cell models. Their flops take 1 ns from
# clock to Q and every other cell none, so the clock tree's buffers cannot race the data in simulation.
def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [folder / name for name in CELL_MODELS]


def netlist_failures(work, design, models):
    for path in list(models) + list(design):
        if not Path(path).is_file():
            raise FlowError(f"missing {path}")
    vvp = work / "netlist_reset_tb.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "reset_tb", "-o", str(vvp)]
    command += [str(path) for path in list(models) + list(design) + RESET_BENCH]
    result = subprocess.run(command, capture_output=True, text=True, env=logic.icarus_environment())
    if result.returncode != 0:
        raise FlowError(f"iverilog failed on the routed netlist: {result.stderr.strip()[-2000:]}")
    log = work / "netlist_reset_tb.log"
    try:
        process, stream = logic.start_run(str(vvp), [], str(log))
        text = logic.finish_run(process, stream, "the reset test on the routed netlist")
        figures = logic.figures_of(text, ["restart_failures", "unknown_outputs"], "the reset test on the routed netlist")
    except logic.LogicError as error:
        raise FlowError(str(error)) from error
    return figures["restart_failures"] + figures["unknown_outputs"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=2, help="threads for the flow's tools")
    args = parser.parse_args()

    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={args.cores}"]
    os.environ["TMPDIR"] = "/tmp"

    run_flow(work, make)
    variables = flow_variables(make, ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"])
    corners = variables["CORNERS"]
    libraries = flow_variables(make, [f"{corner.upper()}_LIB_FILES" for corner in corners])
    results = Path(variables["RESULTS_DIR"][0])
    reports = Path(variables["REPORTS_DIR"][0])
    logs = Path(variables["LOG_DIR"][0])

    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")

    figures = {}
    for corner in corners:
        liberty = libraries[f"{corner.upper()}_LIB_FILES"]
        figures[corner] = run_sta(work, corner, liberty, results)
        names = " ".join(Path(path).name for path in liberty)
        print(f"flow: {corner}: setup {figures[corner][0]:.4f} ns, hold {figures[corner][1]:.4f} ns "
              f"({names}, derate {DERATE_EARLY}/{DERATE_LATE})")
    setup, hold = worst_over_corners(figures)
    netlist = netlist_failures(work, [results / "6_final.v"], cell_models())

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"netlist_failures = {netlist}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
