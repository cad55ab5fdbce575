#!/usr/bin/env python3
"""Whole-circuit ramp bench: this corner's block runs, the VFB preset, then power-up, calibrate, measured ramp."""

import argparse
import concurrent.futures
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_model as lm  # noqa: E402
import ramp_measure as rm  # noqa: E402
from bench import (CLOCK, N_CODES, SPICEINIT, VH, VL, BenchError, compile_sequencer,  # noqa: E402
                   corner_from_arguments, corner_from_environment, deck_from_file, run_deck, run_parallel,
                   stop_time)

SWEEP_VFB = [0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.25]
# the step that ramp takes at --step-at corners, mV from VL on the first ramp
STEP_MV = 20.0
# the sweep's first three points, which place the forward run
SWEEP_FIRST = [0.65, 0.85, 1.05]
# model periods: the fine edge in the ninth and eight ramps after it, which the model needs to judge lock
MODEL_PERIODS = 20


def sweep_decks(corner, points=SWEEP_VFB):
    return {f"vco_{int(round(vfb * 100)):03d}": deck_from_file(corner, "benches/vco_sweep.sp", {"vfb": f"{vfb:g}"},
                                                               f"vco_{int(round(vfb * 100)):03d}")
            for vfb in points}


def forward_decks(corner, vfbs):
    """The forward path clocked by the VCO at each held VFB."""
    return {f"fwd_{index}": deck_from_file(corner, "benches/forward.sp",
                                           {"vfb": f"{vfb:.6f}", "tstop": f"{stop_time(1):.6e}"}, f"fwd_{index}")
            for index, vfb in enumerate(vfbs)}


def sweep_curve(corner, names):
    points = []
    for name in names:
        time_axis, waves = rm.load_columns(os.path.join(corner["dir"], f"{name}.txt"), ["ph1"])
        vfb = int(name.split("_")[1]) / 100
        points.append((vfb, rm.frequency(time_axis, waves["ph1"], corner["vdd"] / 2, 1.5e-6, 4e-6)))
    points.sort()
    return np.array([p[0] for p in points]), np.array([p[1] for p in points])


def forward_vfb(sweep_vfb, sweep_f0, estimate):
    """VFB for the f0 where the short slope runs put V_end at VL, read on the sweep's first points."""
    f0 = (VL - estimate["a"]) / estimate["b"]
    if not sweep_f0.min() <= f0 <= sweep_f0.max():
        raise BenchError(f"the slope runs put lock at {f0 / 1e6:.3f} MHz, outside the sweep's first points")
    return rm.MonotoneCurve(sweep_vfb, sweep_f0).inverse(f0)


def forward_points(corner, names, vdd):
    """f0, V_end and the code-0 level of each forward run; f0 is the one measured on PH1 over the ramp."""
    points = []
    for name in names:
        time_axis, waves = rm.load_columns(os.path.join(corner["dir"], f"{name}.txt"),
                                           ["sense", "ramp", "az", "code0", "ph1"])
        # the forward runs save no VL: only V_end, the code-0 level and f0 are read from them
        end = end_of_ramp(time_axis, waves, vdd, 1, with_vl=False)
        code0 = float(rm.sample(time_axis, waves["sense"], [end["code0"]])[0])
        points.append({"f0": end["f0"], "vend": end["vend"], "code0": code0})
    return points


def forward_lines(point, estimate):
    """V_end = a + b f0 and the code-0 level code0_a + code0_b f0 through the forward run's point, with the
    slopes against f0 from the short slope runs. The forward run sits at the estimated lock, so the slopes
    only carry it across the small step to the model's settled f0."""
    b, code0_b = estimate["b"], estimate["code0_b"]
    if b >= 0:
        raise BenchError(f"V_end rises with f0 ({b * 1e9:.4g} mV/MHz): the slope runs are broken")
    return point["vend"] - b * point["f0"], b, point["code0"] - code0_b * point["f0"], code0_b


def corrected_curve(sweep_vfb, sweep_f0, vfb, point):
    """The sweep scaled to pass through the forward run's in-circuit f0 at its VFB."""
    ratio = point["f0"] / rm.MonotoneCurve(sweep_vfb, sweep_f0).value(vfb)
    return sweep_f0 * ratio, ratio


def end_of_ramp(time_axis, waves, vdd, number, with_vl=True):
    """SENSE at the number-th code-1024 clock edge, and the f0 of that ramp.

    The end is read at the clock edge itself: the buffered AZ line opens the switch a little later, and
    its kick through TRK would otherwise be read as part of V_end.
    """
    code0 = rm.nth_edge(time_axis, waves["code0"], 0.9, "rise", number)
    edge = code0 + N_CODES * CLOCK
    opened = rm.nth_edge(time_axis, waves["az"], vdd / 2, "fall", number)
    if not edge <= opened <= edge + 2e-9:
        raise rm.WaveformError(f"AZ opens {(opened - edge) * 1e9:.2f} ns from the code-1024 edge, not just after it")
    sense = float(rm.sample(time_axis, waves["sense"], [edge])[0])
    vl = float(rm.sample(time_axis, waves["vl"], [edge])[0]) if with_vl else None
    f0 = rm.frequency(time_axis, waves["ph1"], vdd / 2, code0, edge)
    return {"instant": edge, "code0": code0, "vend": sense, "vl": vl, "f0": f0}


def whole_run(corner, vpre, periods, name="whole"):
    started = time.time()
    run_deck(corner, name, deck_from_file(corner, "benches/gabramp_tb.sp",
                                          {"vpre": f"{vpre:.6f}", "tstop": f"{stop_time(periods):.6e}"}, name))
    elapsed = time.time() - started
    names = ["sense", "ramp", "vfb", "az", "code0", "idd", "vl", "vh", "ph1"]
    time_axis, waves = rm.load_columns(os.path.join(corner["dir"], f"{name}.txt"), names)
    return time_axis, waves, elapsed


def measured_ramp(time_axis, waves, vdd, number):
    end = end_of_ramp(time_axis, waves, vdd, number)
    levels = rm.code_samples(time_axis, waves["sense"], end["code0"], CLOCK, N_CODES)
    inl, dnl = rm.linearity(levels)
    return end, levels, inl, dnl


def write_codes(corner, levels, inl, dnl):
    path = os.path.join(corner["dir"], "ramp_codes.csv")
    with open(path, "w") as handle:
        handle.write("code,sense_v,inl_lsb,dnl_lsb\n")
        for code, level in enumerate(levels):
            step = f"{dnl[code]:.6f}" if code < len(dnl) else ""
            handle.write(f"{code},{level:.9f},{inl[code]:.6f},{step}\n")


def model_figures(first_model, second_model, first_error, end_error):
    """The model's ends of the first ramp and of the one after a calibrate period against the transistors', from
    the same preset, in mV."""
    return {
        "model_first_error_mv": first_model * 1e3,
        "model_second_error_mv": second_model * 1e3,
        "model_first_diff_mv": abs(first_model - first_error) * 1e3,
        "model_diff_signed_mv": (second_model - end_error) * 1e3,
        "model_diff_mv": abs(second_model - end_error) * 1e3,
    }


def block_runs(corner):
    """This corner's VCO sweep, slope runs, forward path, transfer and swing, and the model's parameters from
    them; returns the parameter file."""
    # The sweep's first points and the short slope runs place the forward run near lock. It starts as soon as
    # they are in, beside the rest of the sweep, the swing and the transfer, which runs at that VFB too.
    first = sweep_decks(corner, SWEEP_FIRST)
    slopes = lm.slope_decks(corner)
    outputs = run_parallel(corner, {**first, **slopes})
    estimate = lm.forward_estimate([outputs[name] for name in slopes])
    vfb_forward = forward_vfb(*sweep_curve(corner, first), estimate)
    forwards = forward_decks(corner, [vfb_forward])
    rest = sweep_decks(corner, [vfb for vfb in SWEEP_VFB if vfb not in SWEEP_FIRST])
    transfer = deck_from_file(corner, "benches/err_xfr.sp", {"vt": f"{vfb_forward:.4f}"})
    outputs = run_parallel(corner, {**forwards, "err_xfr": transfer,
                                    "err_swing": deck_from_file(corner, "benches/err_swing.sp"), **rest})
    sweep_vfb, sweep_f0 = sweep_curve(corner, {**first, **rest})
    for vfb, frequency in zip(sweep_vfb, sweep_f0):
        print(f"vco_point {vfb:.3f} {frequency:.6e}")
    k_sign = 1 if np.all(np.diff(sweep_f0) > 0) else (-1 if np.all(np.diff(sweep_f0) < 0) else 0)
    print(f"vco_k_sign = {k_sign}")
    print(f"vco_f0_min_mhz = {sweep_f0.min() / 1e6:.4f}")
    print(f"vco_f0_max_mhz = {sweep_f0.max() / 1e6:.4f}")
    if k_sign != 1:
        raise BenchError("f0 does not rise with VFB over the sweep")

    # parameters
    point = forward_points(corner, forwards, corner["vdd"])[0]
    curve_f0, ratio = corrected_curve(sweep_vfb, sweep_f0, vfb_forward, point)
    a, b, code0_a, code0_b = forward_lines(point, estimate)
    xfr = lm.transfer(outputs["err_xfr"])
    swing_low, swing_high = lm.swing(outputs["err_swing"])
    v_lo, v_hi = lm.window(swing_low, swing_high, sweep_vfb)
    values = {"a": a, "b": b, "code0_a": code0_a, "code0_b": code0_b, "vh": VH, "vl": VL, "v_lo": v_lo, "v_hi": v_hi,
              "vpre": (v_lo + v_hi) / 2, **lm.transfer_values(xfr)}
    parameters = os.path.join(corner["dir"], "model_parameters.txt")
    lm.write_parameters(parameters, values, list(zip(sweep_vfb, curve_f0)), xfr)
    print(f"forward_vfb_v = {vfb_forward:.5f}")
    print(f"forward_f0_mhz = {point['f0'] / 1e6:.5f}")
    print(f"forward_vco_ratio = {ratio:.6f}")
    print(f"vend_per_mhz_mv = {b * 1e9:.4f}")
    print(f"xfr_gain = {xfr['g']:.4f}")
    print(f"xfr_gain_fine = {xfr['g_fine']:.4f}")
    print(f"resid_mv = {-xfr['e_res'] * 1e3:.4f}")
    print(f"resid_fine_mv = {-xfr['e_res_fine'] * 1e3:.4f}")
    print(f"droop_uv = {-xfr['d'] * 1e6:.3f}")
    print(f"droop_fine_uv = {-xfr['d_fine'] * 1e6:.3f}")
    print(f"fine_dvfb_mv = {xfr['fine_dvfb'] * 1e3:.4f}")
    print(f"swing_low_v = {swing_low:.4f}")
    print(f"swing_high_v = {swing_high:.4f}")

    return parameters


def model_run(corner, parameters, step_mv, name):
    """The model from the preset: its settled point, or where its first ramp ends step_mv from VL."""
    start = ("end_start_mv", step_mv) if step_mv else ("f0_start_pct", 0.0)
    model = lm.run_model(corner["dir"], parameters, name, MODEL_PERIODS, start,
                         os.path.join(corner["dir"], f"{name}.csv"))
    if model["status"] != 0 or len(model["rows"]) < MODEL_PERIODS:
        raise BenchError(f"the model run failed or stopped early (see {model['log']})")
    for figure in ("settled_error_mv", "settled_f0_mhz", "settled_vfb_v", "vco_gain_mhz_per_v", "loop_gain",
                   "loop_gain_track", "settled_error_track_mv"):
        if figure not in model["figures"]:
            raise BenchError(f"the model printed no {figure} (see {model['log']})")
    return model


def whole_figures(corner, time_axis, waves, model, prefix):
    """Figures of one whole-circuit run; prefix names the run from a start off VL, which has no measured ramp."""
    first = end_of_ramp(time_axis, waves, corner["vdd"], 1)
    end, levels, inl, dnl = measured_ramp(time_axis, waves, corner["vdd"], 2)
    first_error = first["vend"] - first["vl"]
    end_error = end["vend"] - end["vl"]
    vfb_before = float(rm.sample(time_axis, waves["vfb"], [first["instant"]])[0])
    vfb_after = float(rm.sample(time_axis, waves["vfb"], [end["code0"]])[0])
    window = (time_axis >= end["code0"]) & (time_axis <= end["instant"])
    figures = {
        "first_error_mv": first_error * 1e3,
        "vfb_step_mv": (vfb_after - vfb_before) * 1e3,
        "f0_measured_mhz": end["f0"] / 1e6,
        "vr_ripple_uv": float(np.ptp(waves["vh"][window])) * 1e6,
    }
    if model is not None:
        first_model, second_model = (model["rows"][n]["error_mv"] * 1e-3 for n in (0, 1))
        figures.update(model_figures(first_model, second_model, first_error, end_error))
    if prefix:
        figures.update({
            "second_error_mv": end_error * 1e3,
            "error_cut": abs(first_error) / max(abs(end_error), 1e-9),
            "loop_gain_measured": 1 - end_error / first_error,
        })
    else:
        write_codes(corner, levels, inl, dnl)
        target_slope = (VH - VL) / (N_CODES * CLOCK)
        slope = (levels[0] - end["vend"]) / (N_CODES * CLOCK)
        figures.update({
            "end_error_mv": abs(end_error) * 1e3,
            "end_signed_mv": end_error * 1e3,
            "inl_lsb": abs(rm.worst(inl)[0]),
            "dnl_lsb": abs(rm.worst(dnl)[0]),
            "idd_ma": rm.mean_over(time_axis, -waves["idd"], first["code0"], end["code0"]) * 1e3,
            "code0_v": levels[0],
            "slope_error_pct": (slope / target_slope - 1) * 100,
        })
    return {prefix + name: value for name, value in figures.items()}, first_error, end_error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--passives", default="typical", choices=["typical", "high", "low"])
    parser.add_argument("--step-mv", type=float, default=0.0,
                        help="run only from a preset where the model's first ramp ends this far from VL")
    parser.add_argument("--step-at", help="corners (comma-separated) at which the bench also runs the step "
                        f"from {STEP_MV:g} mV beside the settled preset")
    parser.add_argument("--vpre", type=float,
                        help="run the whole-circuit deck alone from this preset, without the block runs")
    parser.add_argument("--blocks-only", action="store_true",
                        help="stop after the block runs: the preset and the loop gain at this condition")
    args = parser.parse_args()

    corner = corner_from_environment() or corner_from_arguments(args)
    os.makedirs(corner["dir"], exist_ok=True)
    with open(os.path.join(corner["dir"], ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    compile_sequencer(corner, "seq")

    # the runs: the preset at the model's settled point, and the step from a start off VL, or either alone
    step_mv = args.step_mv
    if not step_mv and args.step_at and corner["name"] in args.step_at.split(","):
        step_mv = STEP_MV
    cases = {"": 0.0} if not args.step_mv else {}
    if step_mv:
        cases["step_"] = step_mv
    models, presets = {}, {}
    if args.vpre is not None:
        presets = {"": args.vpre}
        models = {"": None}
    else:
        parameters = block_runs(corner)
        for prefix, start_mv in cases.items():
            models[prefix] = model_run(corner, parameters, start_mv, f"{prefix}model")
            presets[prefix] = models[prefix]["rows"][0]["vfb_v"]
        figures = models[next(iter(cases))]["figures"]
        for name in ("settled_error_mv", "settled_f0_mhz", "settled_vfb_v", "vco_gain_mhz_per_v", "loop_gain",
                     "settled_error_track_mv", "loop_gain_track"):
            print(f"{name} = {figures[name]:.6f}")
        print(f"k_over_f0_per_v = {figures['vco_gain_mhz_per_v'] / figures['settled_f0_mhz']:.4f}")
    for prefix, vpre in presets.items():
        print(f"{prefix}vpre_v = {vpre:.5f}")
    if args.blocks_only:
        return

    # whole circuit from power-up, the runs side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(presets)) as pool:
        futures = {prefix: pool.submit(whole_run, corner, vpre, 2, f"{prefix}whole")
                   for prefix, vpre in presets.items()}
        runs = {prefix: future.result() for prefix, future in futures.items()}
    for prefix, (time_axis, waves, elapsed) in runs.items():
        figures, first_error, end_error = whole_figures(corner, time_axis, waves, models[prefix], prefix)
        print(f"{prefix}run_seconds = {elapsed:.0f}")
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
        if models[prefix] is not None:
            first_model, second_model = (models[prefix]["rows"][n]["error_mv"] for n in (0, 1))
            start = "from the start off VL" if prefix else "from the settled preset"
            print(f"V_end - VL in mV, {start}:   model   transistors")
            print(f"  first ramp                             {first_model:10.4f}  {first_error * 1e3:10.4f}")
            print(f"  after one calibrate period             {second_model:10.4f}  {end_error * 1e3:10.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, rm.WaveformError, RuntimeError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        sys.exit(1)
