#!/usr/bin/env python3
"""Lock bench: this corner's VCO sweep, transfer, swing and slope runs feed the loop model, started f0 off."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
import loop_model as lm  # noqa: E402
import ramp  # noqa: E402
import ramp_measure as rm  # noqa: E402

PERIODS = 100
# five sweep points 0.2 V apart cover f0 from 25 % below to 25 % above lock at every corner
LOCK_SWEEP = [0.45, 0.65, 0.85, 1.05, 1.25]


def lock_count(result, periods):
    """The model run's lock count. A loop that never locks, or starts outside the VFB window, must reach the row
    as a miss, so its count is the run's length, a lower bound, with a note; a run that failed otherwise raises."""
    if result["lock"] == "never" and len(result["rows"]) == periods:
        return periods, f"no lock within the {periods} periods run, or a start outside the VFB window; " \
                         "lock_periods is printed as the run's length"
    if result["status"] != 0 or result["lock"] is None or not result["lock"].isdigit():
        raise lm.ModelError(f"the model run failed (see {result['log']})")
    return int(result["lock"]), None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--start-pct", type=float, help="f0 start off the settled f0, in percent "
                        "(default: SIGNOFF_F0_START_PCT)")
    parser.add_argument("--periods", type=int, default=PERIODS)
    args = parser.parse_args()

    corner = bench.corner_from_environment()
    if corner is None:
        raise lm.ModelError("run under signoff: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD are needed")
    start_pct = args.start_pct
    if start_pct is None:
        if "SIGNOFF_F0_START_PCT" not in os.environ or not rm.is_number(os.environ["SIGNOFF_F0_START_PCT"]):
            raise lm.ModelError("no f0 start: give --start-pct or SIGNOFF_F0_START_PCT")
        start_pct = float(os.environ["SIGNOFF_F0_START_PCT"])
    os.makedirs(corner["dir"], exist_ok=True)
    with open(os.path.join(corner["dir"], ".spiceinit"), "w") as handle:
        handle.write(bench.SPICEINIT)

    # Block runs one at a time: the lock runs need no haste, and sign-off runs them beside the ramp benches. The
    # sweep and the slope runs come first, since the transfer runs at the VFB where they put lock.
    sweeps = ramp.sweep_decks(corner, LOCK_SWEEP)
    slopes = lm.slope_decks(corner)
    decks = {"err_swing": bench.deck_from_file(corner, "benches/err_swing.sp"), **slopes, **sweeps}
    outputs = bench.run_parallel(corner, decks, jobs=1)
    sweep_vfb, sweep_f0 = ramp.sweep_curve(corner, sweeps)
    if not np.all(np.diff(sweep_f0) > 0):
        raise lm.ModelError("f0 does not rise with VFB over the sweep")
    values = lm.forward_estimate([outputs[name] for name in slopes])
    vfb_lock = ramp.forward_vfb(sweep_vfb, sweep_f0, values)
    transfer = bench.deck_from_file(corner, "benches/err_xfr.sp", {"vt": f"{vfb_lock:.4f}"})
    xfr = lm.transfer(bench.run_deck(corner, "err_xfr", transfer))

    swing_low, swing_high = lm.swing(outputs["err_swing"])
    v_lo, v_hi = lm.window(swing_low, swing_high, sweep_vfb)
    values.update({"vh": bench.VH, "vl": bench.VL, "v_lo": v_lo, "v_hi": v_hi, "vpre": (v_lo + v_hi) / 2,
                   **lm.transfer_values(xfr)})
    parameters = os.path.join(corner["dir"], "model_parameters.txt")
    lm.write_parameters(parameters, values, list(zip(sweep_vfb, sweep_f0)), xfr)

    for name, value in (("vend_per_mhz_mv", values["b"] * 1e9), ("lock_vfb_estimate_v", vfb_lock),
                        ("xfr_gain", xfr["g"]), ("xfr_gain_fine", xfr["g_fine"]),
                        ("swing_low_v", swing_low), ("swing_high_v", swing_high)):
        print(f"{name} = {value:.5f}")

    # the model from the start
    result = lm.run_model(corner["dir"], parameters, "model", args.periods, ("f0_start_pct", start_pct),
                          os.path.join(corner["dir"], "trajectory.csv"))
    for name in ("settled_f0_mhz", "settled_vfb_v", "loop_gain", "settled_error_track_mv", "start_vfb_v"):
        if name in result["figures"]:
            print(f"{name} = {result['figures'][name]:.6f}")
    periods, note = lock_count(result, args.periods)
    if note:
        print(f"lock: {note} from f0 {start_pct:+g} %")
    print(f"lock_periods = {periods}")


if __name__ == "__main__":
    try:
        main()
    except (lm.ModelError, bench.BenchError, rm.WaveformError) as error:
        print(f"lock: {error}", file=sys.stderr)
        sys.exit(1)
