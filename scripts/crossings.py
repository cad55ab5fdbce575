#!/usr/bin/env python3
"""One bench deck at the crossings of the specification's ranges, outside the sign-off corners (make crossings)."""

import argparse
import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402

# slow and cold, fast and hot at low supply, fast and cold, passives against the transistors
CROSSINGS = [
    ("ff", 1.89, -20, "low"),
    ("ff", 1.71, 85, "low"),
    ("ss", 1.71, -20, "low"),
    ("ss", 1.71, 85, "low"),
    ("ff", 1.89, 85, "high"),
]


def run_one(deck, process, vdd, temp, passives):
    args = argparse.Namespace(process=process, vdd=vdd, temp=temp, passives=passives, folder="crossings")
    corner = bench.corner_from_arguments(args)
    corner["dir"] = os.path.join(corner["dir"], deck)
    os.makedirs(corner["dir"], exist_ok=True)
    with open(os.path.join(corner["dir"], ".spiceinit"), "w") as handle:
        handle.write(bench.SPICEINIT)
    output = bench.run_deck(corner, deck, bench.deck_from_file(corner, f"benches/{deck}.sp"))
    return bench.figures_in(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="a deck in benches/, without .sp")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {crossing: pool.submit(run_one, args.bench, *crossing) for crossing in CROSSINGS}
        for (process, vdd, temp, passives), future in futures.items():
            label = f"{process} {vdd:g} V {temp:g} C {passives} passives"
            try:
                figures = future.result()
            except bench.BenchError as error:
                print(f"{args.bench} at {label}: FAILED, {error}")
                failed = True
                continue
            print(f"{args.bench} at {label}: " + ", ".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
