#!/usr/bin/env python3
"""Logic bench: the sequencer's self-checking testbench around the loop model, and its reset test, in Icarus."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SEQUENCER = ["rtl/seq_pkg.sv", "rtl/seq.sv", "model/seq_expected.sv"]
BENCHES = {
    "logic_tb": SEQUENCER + ["model/gabramp_model.sv", "model/column_adc.sv", "model/logic_tb.sv"],
    "reset_tb": SEQUENCER + ["model/reset_tb.sv"],
}
MODEL_PARAMETERS = "model/nominal.txt"
STARTS_PCT = (-25, 25)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
COUNT = re.compile(r"^\d+$")


class LogicError(RuntimeError):
    pass


def icarus_environment():
    # Icarus takes TEMP and TMP as its temporary folder, and a temperature there (TEMP=-20) breaks it
    return {key: value for key, value in os.environ.items() if key not in ("TEMP", "TMP")}


def compile_bench(top, folder):
    output = os.path.join(folder, f"{top}.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", output]
    command += [os.path.join(ROOT, source) for source in BENCHES[top]]
    result = subprocess.run(command, capture_output=True, text=True, env=icarus_environment())
    with open(os.path.join(folder, f"{top}_compile.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on {top}: {result.stderr.strip()}")
    return output


def start_run(vvp, plusargs, log_path):
    log = open(log_path, "w")
    process = subprocess.Popen(["vvp", "-n", vvp] + plusargs, stdout=log, stderr=subprocess.STDOUT,
                               env=icarus_environment(), cwd=os.path.dirname(log_path))
    return process, log


def finish_run(process, log, name):
    code = process.wait()
    log.close()
    with open(log.name) as handle:
        text = handle.read()
    if code != 0:
        raise LogicError(f"{name} exited with {code} (see {log.name})")
    for marker in ("FATAL", "ERROR:"):
        if marker in text:
            raise LogicError(f"{name} reported {marker.rstrip(':')} (see {log.name})")
    return text


def figures_of(text, names, run="the run"):
    """The counts that a run prints as its last figure lines, which must be exactly these names in order."""
    lines = [match.groups() for match in map(FIGURE_LINE.match, text.splitlines()) if match]
    last = lines[-len(names):] if len(lines) >= len(names) else lines
    found = [name for name, _ in last]
    if found != list(names):
        raise LogicError(f"{run} must end with the figure lines {', '.join(names)}; it ends with {found or 'none'}")
    figures = {}
    for name, value in last:
        if not COUNT.match(value):
            raise LogicError(f"{run} printed '{name} = {value}', which is not a count")
        figures[name] = int(value)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)

    bench = compile_bench("logic_tb", folder)
    reset = compile_bench("reset_tb", folder)

    # both starts at once, then the reset test
    model = f"+model={os.path.join(ROOT, MODEL_PARAMETERS)}"
    runs = {}
    for percent in STARTS_PCT:
        name = f"logic_f0_{'minus' if percent < 0 else 'plus'}{abs(percent)}"
        runs[name] = start_run(bench, [model, f"+f0_start_pct={percent}"], os.path.join(folder, f"{name}.log"))
    for process, _ in runs.values():
        process.wait()
    texts = {name: finish_run(process, log, name) for name, (process, log) in runs.items()}
    process, log = start_run(reset, [], os.path.join(folder, "reset_tb.log"))
    reset_text = finish_run(process, log, "reset_tb")

    failures = 0
    for name, text in texts.items():
        count = figures_of(text, ["failures"], name)["failures"]
        print(f"{name}: {count} failed checks", file=sys.stderr)
        failures += count
    reset_figures = figures_of(reset_text, ["restart_failures", "unknown_outputs"], "reset_tb")
    failures += reset_figures["restart_failures"]

    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset_figures['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
