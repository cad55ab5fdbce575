"""Tests of the logic bench's figure reader, its run handling, the column check on known ramps and the reset test."""

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import logic  # noqa: E402

COLUMN_BENCH = [os.path.join(ROOT, "model", "column_adc.sv"), os.path.join(ROOT, "tests", "cases", "column_adc_tb.sv")]


def compile_sv(sources, output, parameters=()):
    command = ["iverilog", "-g2012", "-o", str(output)] + [f"-P{name}={value}" for name, value in parameters]
    result = subprocess.run(command + sources, capture_output=True, text=True, env=logic.icarus_environment())
    assert result.returncode == 0, result.stderr
    return str(output)


def run_figures(vvp, plusargs):
    result = subprocess.run(["vvp", "-n", vvp] + plusargs, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", result.stdout, re.M)}


# figure reader

GOOD_BENCH_LOG = """ramp 0: end_error_mv 210.0000 worst_code_error 260
lock after 3 periods, held for 138
no missing code in codes 1 to 1023
failures = 0
logic_tb.sv:190: $finish called at 1407360000 (1ps)
"""


def test_counts_of_a_good_log():
    assert logic.figures_of(GOOD_BENCH_LOG, ["failures"]) == {"failures": 0}
    text = "restart_failures = 2\nunknown_outputs = 17\n"
    assert logic.figures_of(text, ["restart_failures", "unknown_outputs"]) == {"restart_failures": 2,
                                                                                "unknown_outputs": 17}


def test_figures_in_the_wrong_order_fail():
    with pytest.raises(logic.LogicError):
        logic.figures_of("unknown_outputs = 0\nrestart_failures = 0\n", ["restart_failures", "unknown_outputs"])


@pytest.mark.parametrize("text", [
    "lock after 3 periods\n",                       # no figure at all
    "failures: 0\n",                                # not a figure line
    "failures = 0\nlock_periods = 3\n",             # another figure after it
    "",
])
def test_a_missing_count_fails(text):
    with pytest.raises(logic.LogicError):
        logic.figures_of(text, ["failures"])


@pytest.mark.parametrize("value", ["", "-1", "3.5", "nan", "2x", "x"])
def test_a_garbled_count_fails(value):
    with pytest.raises(logic.LogicError):
        logic.figures_of(f"failures = {value}\n", ["failures"])


# runs

def test_a_fatal_run_fails(tmp_path):
    source = tmp_path / "fatal_tb.sv"
    source.write_text('module fatal_tb; initial begin $display("failures = 0"); $fatal(1, "bad"); end endmodule\n')
    vvp = compile_sv([str(source)], tmp_path / "fatal_tb.vvp")
    process, log = logic.start_run(vvp, [], str(tmp_path / "fatal_tb.log"))
    with pytest.raises(logic.LogicError):
        logic.finish_run(process, log, "fatal_tb")


def test_a_clean_run_returns_its_log(tmp_path):
    source = tmp_path / "clean_tb.sv"
    source.write_text('module clean_tb; initial begin $display("failures = 0"); $finish; end endmodule\n')
    vvp = compile_sv([str(source)], tmp_path / "clean_tb.vvp")
    process, log = logic.start_run(vvp, [], str(tmp_path / "clean_tb.log"))
    assert logic.figures_of(logic.finish_run(process, log, "clean_tb"), ["failures"]) == {"failures": 0}


def test_a_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module logic_tb; initial begin\nendmodule\n")
    monkeypatch.setitem(logic.BENCHES, "logic_tb", [str(broken)])
    with pytest.raises(logic.LogicError):
        logic.compile_bench("logic_tb", str(tmp_path))


# column check on known ramps

@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    return compile_sv(COLUMN_BENCH, tmp_path_factory.mktemp("columns") / "swept.vvp")


@pytest.fixture(scope="module")
def single(tmp_path_factory):
    # one swept ramp too coarse to judge missing codes; only the first ramp's worst error is read
    return compile_sv(COLUMN_BENCH, tmp_path_factory.mktemp("columns") / "single.vvp",
                      [("column_adc_tb.SWEEP_PERIODS", 1)])


def test_ideal_ramp_gives_no_code_error_and_no_missing_code(swept):
    figures = run_figures(swept, ["+ramp=ideal"])
    assert figures["ramps"] == 65
    assert figures["first_worst"] == 0 and figures["sweep_worst"] == 0
    assert (figures["covered_low"], figures["covered_high"]) == (1, 1023)
    assert figures["unhit_ideal"] == 0
    assert figures["missing_codes"] == 0 and figures["first_missing"] == -1
    assert figures["unreadable"] == 0


@pytest.mark.parametrize("shape", ["steep", "shallow"])
def test_ramp_half_a_percent_off_misses_by_five_codes_at_the_top(swept, shape):
    # 0.5 % of code 1015, the lowest column that converts, is 5.1 codes; over the sweep the rounding of both
    # transfers can add one
    figures = run_figures(swept, [f"+ramp={shape}"])
    assert figures["first_worst"] == 5
    assert figures["sweep_worst"] in (5, 6)
    assert figures["missing_codes"] == 0


def test_ramp_stalled_for_one_clock_misses_exactly_one_code(swept):
    figures = run_figures(swept, ["+ramp=stall"])
    assert figures["missing_codes"] == 1
    assert figures["first_missing"] == 501
    assert figures["sweep_worst"] == 1


def test_ramp_that_jumps_up_misses_the_codes_it_skips(swept):
    # the lower half sits 6 LSB above the upper half's line, so codes 512 to 517 are never reached
    figures = run_figures(swept, ["+ramp=split", "+upper_lsb=-4", "+lower_lsb=2"])
    assert figures["missing_codes"] == 6
    assert figures["first_missing"] == 512


@pytest.mark.parametrize("upper, lower", [(2, -4), (-4, 2), (4, -2), (-2, 4), (1, 3), (3, 1)])
def test_worst_code_error_is_the_largest_over_the_columns(single, upper, lower):
    figures = run_figures(single, ["+ramp=split", f"+upper_lsb={upper}", f"+lower_lsb={lower}"])
    assert figures["first_worst"] == max(abs(upper), abs(lower))


def test_a_sense_that_is_no_number_is_flagged(swept):
    figures = run_figures(swept, ["+ramp=nan"])
    assert figures["unreadable"] == 65


def test_unknown_ramp_shape_fails(swept):
    result = subprocess.run(["vvp", "-n", swept, "+ramp=bogus"], capture_output=True, text=True)
    assert result.returncode != 0


# reset test

def reset_run(tmp_path, sequencer):
    sources = [os.path.join(ROOT, "rtl", "seq_pkg.sv"), sequencer, os.path.join(ROOT, "model", "seq_expected.sv"),
               os.path.join(ROOT, "model", "reset_tb.sv")]
    vvp = compile_sv(sources, tmp_path / "reset_tb.vvp")
    process, log = logic.start_run(vvp, [], str(tmp_path / "reset_tb.log"))
    text = logic.finish_run(process, log, "reset_tb")
    return text, logic.figures_of(text, ["restart_failures", "unknown_outputs"])


def reset_figures(tmp_path, sequencer):
    return reset_run(tmp_path, sequencer)[1]


def sequencer_without(tmp_path, line):
    """A copy of seq.sv without the first occurrence of a line."""
    with open(os.path.join(ROOT, "rtl", "seq.sv")) as handle:
        text = handle.read()
    assert line in text
    copy = tmp_path / "seq.sv"
    copy.write_text(text.replace(line, "", 1))
    return str(copy)


def test_reset_test_passes_the_sequencer_without_unknowns(tmp_path):
    text, figures = reset_run(tmp_path, os.path.join(ROOT, "rtl", "seq.sv"))
    assert figures == {"restart_failures": 0, "unknown_outputs": 0}
    assert "reset asserted at cycle 10499 (period 8, phase 35): just after fine rose" in text


def test_reset_test_sees_fine_held_through_reset(tmp_path):
    # fine left out of the asynchronous reset keeps its level while rst_n is low
    text, figures = reset_run(tmp_path, sequencer_without(tmp_path, "            fine  <= 1'b0;\n"))
    assert "FAIL fine is 1 half a cycle after reset asserted at cycle 10499 (period 8, phase 35)" in text
    assert "FAIL in reset: fine is 1, expected 0" in text
    assert figures["restart_failures"] > 0


def test_reset_test_counts_a_register_left_out_of_reset(tmp_path):
    with open(os.path.join(ROOT, "rtl", "seq.sv")) as handle:
        text = handle.read()
    assert "periods <= '0;" in text
    unreset = tmp_path / "seq.sv"
    unreset.write_text(text.replace("periods <= '0;", "", 1))
    figures = reset_figures(tmp_path, str(unreset))
    assert figures["unknown_outputs"] > 0
    assert figures["restart_failures"] > 0


# the testbench's own checks, on a sequencer table with a slip

def bench_failures(tmp_path, old, new, periods=2, model=None, start_pct=0):
    with open(os.path.join(ROOT, "rtl", "seq_pkg.sv")) as handle:
        text = handle.read()
    assert old in text
    package = tmp_path / "seq_pkg.sv"
    package.write_text(text.replace(old, new, 1))
    sources = [str(package)] + [os.path.join(ROOT, source) for source in logic.BENCHES["logic_tb"][1:]]
    vvp = compile_sv(sources, tmp_path / "logic_tb.vvp")
    model = model or os.path.join(ROOT, logic.MODEL_PARAMETERS)
    result = subprocess.run(["vvp", "-n", vvp, f"+model={model}", f"+f0_start_pct={start_pct}",
                             f"+periods={periods}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    return [line for line in result.stdout.splitlines() if line.startswith("FAIL")]


def nominal_with(tmp_path, old, new):
    with open(os.path.join(ROOT, logic.MODEL_PARAMETERS)) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "parameters.txt"
    path.write_text(text.replace(old, new, 1))
    return str(path)


def test_bench_sees_xfr_close_on_trk(tmp_path):
    failures = bench_failures(tmp_path, "XFR_ON  = SAMPLE + 2;", "XFR_ON  = SAMPLE + 1;")
    assert "FAIL no gap between trk and xfr at cycle 1693 (period 0, phase 1181)" in failures
    assert "FAIL xfr is 1 at cycle 1693 (period 0, phase 1181), expected 0" in failures
    assert "FAIL no gap between trk and xfr at cycle 2937 (period 1, phase 1181)" in failures


def test_bench_sees_run_overlap_reset(tmp_path):
    failures = bench_failures(tmp_path, "RUN_ON  = N_RESET + N_HOLD;", "RUN_ON  = N_RESET - 1;")
    assert "FAIL rst and run overlap at cycle 639 (period 0, phase 127)" in failures
    assert "FAIL run is 1 at cycle 639 (period 0, phase 127), expected 0" in failures


def test_bench_sees_arm_overlap_reset(tmp_path):
    failures = bench_failures(tmp_path, "ARM_ON  = N_RESET + N_ARM;", "ARM_ON  = N_RESET - 1;")
    assert "FAIL rst and arm overlap at cycle 639 (period 0, phase 127)" in failures
    assert "FAIL arm is 1 at cycle 639 (period 0, phase 127), expected 0" in failures


def test_bench_sees_arm_rise_as_reset_ends(tmp_path):
    failures = bench_failures(tmp_path, "N_ARM     = 4;", "N_ARM     = 0;")
    assert "FAIL no gap between rst and arm at cycle 640 (period 0, phase 128)" in failures
    assert not any("overlap" in failure for failure in failures)


def test_bench_sees_wide_outside_reset(tmp_path):
    failures = bench_failures(tmp_path, "WIDE_OFF = N_RESET - N_QUIET;", "WIDE_OFF = N_RESET + 1;")
    assert "FAIL wide is 1 outside reset and power-up at cycle 640 (period 0, phase 128)" in failures
    assert "FAIL wide is 1 at cycle 565 (period 0, phase 53), expected 0" in failures


def test_bench_sees_fine_rise_a_period_late(tmp_path):
    failures = bench_failures(tmp_path, "N_ACQ     = 8;", "N_ACQ     = 9;", periods=10)
    assert "FAIL fine is 0 at cycle 10496 (period 8, phase 32), expected 1" in failures
    assert not any(failure.startswith("FAIL fine is 1") for failure in failures)


def test_bench_sees_fine_rise_a_cycle_early(tmp_path):
    failures = bench_failures(tmp_path, "FINE_ON   = 32;", "FINE_ON   = 31;", periods=10)
    assert "FAIL fine is 1 at cycle 10495 (period 8, phase 31), expected 0" in failures


def test_lock_is_counted_through_the_fine_edge(tmp_path):
    # 20 mV of VFB where C4x joins moves V_end by about 32 mV, which L near 0.3 takes 7 or 8 ramps to bring inside
    # 2 mV, so the count from power-up reaches 16 or 17
    line = re.search(r"(?m)^fine_dvfb .*\n", open(os.path.join(ROOT, logic.MODEL_PARAMETERS)).read()).group(0)
    model = nominal_with(tmp_path, line, "fine_dvfb 0.02\n")
    failures = bench_failures(tmp_path, "N_CAL     = 64;", "N_CAL     = 64;", periods=30, model=model)
    counts = [int(match.group(1)) for failure in failures
              if (match := re.fullmatch(r"FAIL lock after (\d+) periods, more than 12", failure))]
    assert len(counts) == 1 and 16 <= counts[0] <= 17
    failures = bench_failures(tmp_path, "N_CAL     = 64;", "N_CAL     = 64;", periods=30, start_pct=-25)
    assert not any(failure.startswith("FAIL lock") for failure in failures)


def test_short_run_of_the_good_table_fails_on_what_it_cannot_reach(tmp_path):
    # two periods reach neither the fine edge nor the end of the sweep; ten reach the edge but not eight ramps in fine
    failures = bench_failures(tmp_path, "N_CAL     = 64;", "N_CAL     = 64;")
    assert failures == ["FAIL fine did not rise in the 2 ramps run, so the lock through its edge is not judged",
                        "FAIL the input sweep of the columns did not finish"]
    failures = bench_failures(tmp_path, "N_CAL     = 64;", "N_CAL     = 64;", periods=10)
    assert failures == ["FAIL the run ends 2 ramps after fine rose, fewer than the 8 that judge the lock",
                        "FAIL the input sweep of the columns did not finish"]


def test_a_missing_parameter_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "MODEL_PARAMETERS", "model/no_such_parameters.txt")
    with pytest.raises(logic.LogicError):
        logic.main()
