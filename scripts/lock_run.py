#!/usr/bin/env python3
"""Lock of the whole circuit on transistors from a VCO start f0 off by a given percent (make lock)."""

import argparse
import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
import loop_model as lm  # noqa: E402
import ramp  # noqa: E402
import ramp_measure as rm  # noqa: E402

BOUND_MV = 2.0


def lock_period(errors_mv, bound_mv=BOUND_MV):
    """Ramps that end outside the bound before |error| stays within it for good, as the model counts them; None
    if it never does."""
    if len(errors_mv) == 0:
        raise rm.WaveformError("no periods to judge")
    locked = None
    for period, error in enumerate(errors_mv):
        if abs(error) <= bound_mv:
            if locked is None:
                locked = period
        else:
            locked = None
    return locked


def trajectory(time_axis, waves, vdd, periods):
    """End error, VFB and f0 of each ramp, read at its code-1024 edge."""
    rows = []
    for number in range(1, periods + 1):
        end = ramp.end_of_ramp(time_axis, waves, vdd, number)
        vfb = float(rm.sample(time_axis, waves["vfb"], [end["instant"]])[0])
        rows.append({"period": number, "error_mv": (end["vend"] - end["vl"]) * 1e3, "vfb_v": vfb,
                     "f0_mhz": end["f0"] / 1e6})
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--passives", default="typical", choices=["typical", "high", "low"])
    parser.add_argument("--periods", type=int, default=12)
    parser.add_argument("--start-pct", type=float, nargs="+", default=[-25.0, 25.0])
    args = parser.parse_args()

    corner = bench.corner_from_arguments(args)
    corner["dir"] = corner["dir"].replace(os.path.join("build", "ramp"), os.path.join("build", "lock"))
    os.makedirs(corner["dir"], exist_ok=True)
    with open(os.path.join(corner["dir"], ".spiceinit"), "w") as handle:
        handle.write(bench.SPICEINIT)
    bench.compile_sequencer(corner, "seq")

    # this corner's block runs and the model; each start is the model's VFB for f0 off its settled f0
    ramp.block_runs(corner)
    parameters = os.path.join(corner["dir"], "model_parameters.txt")
    starts = {f"lock_{'p' if pct > 0 else 'm'}{abs(pct):g}": pct for pct in args.start_pct}
    presets, model_locks = {}, {}
    for name, pct in starts.items():
        result = lm.run_model(corner["dir"], parameters, f"model_{name}", 40, ("f0_start_pct", pct))
        if not result["rows"]:
            raise lm.ModelError(f"the model ran no period (see {result['log']})")
        presets[name] = result["rows"][0]["vfb_v"]
        model_locks[name] = result["lock"]

    # whole circuit from each start, side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(starts)) as pool:
        futures = {name: pool.submit(ramp.whole_run, corner, presets[name], args.periods, name) for name in starts}
        runs = {name: future.result() for name, future in futures.items()}

    table = os.path.join(corner["dir"], "lock.csv")
    with open(table, "w") as handle:
        handle.write("start_pct,period,error_mv,vfb_v,f0_mhz\n")
        for name, (time_axis, waves, elapsed) in runs.items():
            rows = trajectory(time_axis, waves, corner["vdd"], args.periods)
            for row in rows:
                handle.write(f"{starts[name]:g},{row['period']},{row['error_mv']:.4f},{row['vfb_v']:.5f},"
                             f"{row['f0_mhz']:.5f}\n")
            locked = lock_period([row["error_mv"] for row in rows])
            label = f"{'p' if starts[name] > 0 else 'm'}{abs(starts[name]):g}"
            print(f"vpre_{label}_v = {presets[name]:.5f}")
            print(f"lock_periods_{label} = {locked if locked is not None else 'never'}")
            print(f"model_lock_periods_{label} = {model_locks[name]}")
            print(f"run_seconds_{label} = {elapsed:.0f}")
    print(f"trajectories in {table}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, rm.WaveformError, RuntimeError) as error:
        print(f"lock: {error}", file=sys.stderr)
        sys.exit(1)
