"""The loop model's parameters from this corner's block runs, and runs of the model under the sequencer."""

import math
import os
import re
import subprocess

import bench
import ramp_measure as rm

ROOT = bench.ROOT
MODEL_SOURCES = ["rtl/seq_pkg.sv", "rtl/seq.sv", "model/gabramp_model.sv", "model/model_tb.sv"]
NAMES = ["a", "b", "code0_a", "code0_b", "vh", "vl", "g", "e_res", "d", "v_lo", "v_hi", "vpre", "g_fine", "e_res_fine",
         "d_fine", "fine_dvfb"]
PERIOD_LINE = re.compile(r"^period (\d+): vfb_v (\S+) f0_mhz (\S+) error_mv (\S+)$")
SLOPE_F0 = (0.96 * bench.F0_NOMINAL, 1.04 * bench.F0_NOMINAL)
SLOPE_READ = 1e-6  # the slope run's first level, after RUN


class ModelError(RuntimeError):
    pass


# block runs read into parameters

def need(figures, names, run):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{run} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def share_table(output, label, run):
    """The share of the step after each XFR cycle, from the deck's `LABEL N SHARE` lines."""
    shares = {}
    for line in output.splitlines():
        match = re.match(rf"^\s*{label}\s+(\S+)\s+(\S+)\s*$", line)
        if not match:
            continue
        if not (rm.is_number(match.group(1)) and rm.is_number(match.group(2))):
            raise ModelError(f"{run}: cannot read '{line.strip()}'")
        cycles = float(match.group(1))
        if cycles != int(cycles) or int(cycles) in shares:
            raise ModelError(f"{run}: bad or repeated cycle count in '{line.strip()}'")
        shares[int(cycles)] = float(match.group(2))
    if not shares or sorted(shares) != list(range(1, max(shares) + 1)):
        raise ModelError(f"{run} printed no whole table of {label} shares")
    return shares


def transfer(output):
    """Signed gain, residual and droop of err_xfr in acquisition and in fine, the share of the step after each XFR
    cycle in both, and VFB's move at the fine edge.

    err_xfr gives dVFB = G (e + resid) at the transfer, and the droop as the signed change of VFB a period, so the
    model's e_res is -resid and its d, the loss of VFB a period, is -droop.
    """
    figures = bench.figures_in(output)
    gain, resid_mv, droop_uv = need(figures, ["xfr_gain", "resid_mv", "droop_uv"], "err_xfr")
    gain_fine, resid_fine_mv, droop_fine_uv, fine_dvfb_mv = need(
        figures, ["xfr_gain_fine", "resid_fine_mv", "droop_fine_uv", "fine_dvfb_mv"], "err_xfr")
    return {"g": gain, "e_res": -resid_mv * 1e-3, "d": -droop_uv * 1e-6,
            "shares": share_table(output, "xfr_settle", "err_xfr"),
            "g_fine": gain_fine, "e_res_fine": -resid_fine_mv * 1e-3, "d_fine": -droop_fine_uv * 1e-6,
            "fine_dvfb": fine_dvfb_mv * 1e-3, "shares_fine": share_table(output, "xfr_settle_fine", "err_xfr")}


def transfer_values(xfr):
    """The transfer's entries of the parameter file."""
    return {name: xfr[name] for name in ("g", "e_res", "d", "g_fine", "e_res_fine", "d_fine", "fine_dvfb")}


def swing(output):
    figures = bench.figures_in(output)
    low, high = need(figures, ["swing_low_v", "swing_high_v"], "err_swing")
    if not low < high:
        raise ModelError(f"err_swing: the swing runs from {low} to {high} V")
    return low, high


def window(swing_low, swing_high, curve_vfb):
    """VFB is clamped to the error amplifier's swing, and to the span of the VCO sweep where that is narrower."""
    low, high = max(swing_low, min(curve_vfb)), min(swing_high, max(curve_vfb))
    if not low < high:
        raise ModelError("the swing and the VCO sweep do not overlap")
    return low, high


def line(points):
    """Intercept and slope of the line through two or more (x, y) points."""
    slope, intercept = rm.line_through([p[0] for p in points], [p[1] for p in points])
    return intercept, slope


def write_parameters(path, values, curve, xfr):
    """The model's parameter file; xfr is the transfer as read by transfer(), for its two share tables."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError(f"model parameters lack {', '.join(missing)}")
    bad = [name for name in NAMES if not math.isfinite(values[name])]
    if bad:
        raise ModelError(f"model parameters {', '.join(bad)} are not finite")
    with open(path, "w") as handle:
        handle.write("version 2\n")
        for name in NAMES:
            handle.write(f"{name} {values[name]:.9g}\n")
        for vfb, frequency in curve:
            handle.write(f"f {vfb:.6f} {frequency:.9g}\n")
        for label, table in (("x", xfr["shares"]), ("xf", xfr["shares_fine"])):
            for cycles in sorted(table):
                handle.write(f"{label} {cycles} {table[cycles]:.6f}\n")


def slope_decks(corner):
    """vi and the integrator clocked by the bench at two f0, a short way into the ramp."""
    return {f"slope_{index}": bench.deck_from_file(corner, "benches/slope.sp", {"f0": f"{f0:.6e}"}, f"slope_{index}")
            for index, f0 in enumerate(SLOPE_F0)}


def forward_estimate(outputs):
    """V_end and the code-0 level against f0, from the slope a microsecond into the ramp carried on to each instant.

    The short run has no pre-roll lag and no long-ramp curvature, so a and the code-0 level are estimates: lock
    depends on the slope b alone, and the ramp bench takes the levels from a forward run near lock.
    """
    counts = bench.COUNTS
    to_end = (counts["SAMPLE"] - counts["RUN_ON"]) * bench.CLOCK - SLOPE_READ
    to_code0 = (counts["CODE0"] - counts["RUN_ON"]) * bench.CLOCK - SLOPE_READ
    ends, starts = [], []
    for f0, output in zip(SLOPE_F0, outputs):
        slope, level = need(bench.figures_in(output), ["slope_v_per_us", "level_one_v"], "slope")
        ends.append((f0, level - slope * 1e6 * to_end))
        starts.append((f0, level - slope * 1e6 * to_code0))
    a, b = line(ends)
    code0_a, code0_b = line(starts)
    if b >= 0:
        raise ModelError(f"V_end rises with f0 ({b * 1e15:.4g} mV/GHz): the slope runs are broken")
    return {"a": a, "b": b, "code0_a": code0_a, "code0_b": code0_b}


# the model under the sequencer

def compile_model(folder):
    vvp = os.path.join(folder, "model_tb.vvp")
    environment = {key: value for key, value in os.environ.items() if key not in ("TEMP", "TMP")}
    result = subprocess.run(["iverilog", "-g2012", "-o", vvp] + [os.path.join(ROOT, s) for s in MODEL_SOURCES],
                            capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on the model: {result.stderr.strip()}")
    return vvp


def run_model(folder, parameters, name, periods, start=None, trajectory=None):
    """Runs the model from power-up; start is ("f0_start_pct", P) or ("end_start_mv", E) or None (the preset)."""
    vvp = compile_model(folder)
    command = ["vvp", "-n", vvp, f"+model={parameters}", f"+periods={periods}"]
    if start:
        command.append(f"+{start[0]}={start[1]:.9g}")
    if trajectory:
        command.append(f"+trajectory={trajectory}")
    environment = {key: value for key, value in os.environ.items() if key not in ("TEMP", "TMP")}
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=folder)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    rows = []
    for text in result.stdout.splitlines():
        match = PERIOD_LINE.match(text.strip())
        if match:
            values = [float(group) for group in match.groups()[1:]]
            rows.append({"period": int(match.group(1)), "vfb_v": values[0], "f0_mhz": values[1],
                         "error_mv": values[2]})
    figures = bench.figures_in(result.stdout)
    locked = re.search(r"^lock_periods = (\S+)$", result.stdout, re.M)
    return {"rows": rows, "figures": figures, "status": result.returncode, "log": log,
            "lock": locked.group(1) if locked else None}
