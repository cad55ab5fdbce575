#!/usr/bin/env python3
"""Mismatch bench: this sample's err_xfr, mirror operating point and int_start runs feed the loop core."""

import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ramp  # noqa: E402

ROOT = ramp.ROOT
VH, VL, VCM, VREF = ramp.VH, ramp.VL, ramp.VCM, ramp.VREF
CLOCK, N_CODES = ramp.CLOCK, ramp.N_CODES

# Stand-ins. No run of this bench sweeps the VCO, clocks the forward path or swings the error amplifier's
# output, so the loop core takes the forward line's slope from the drawn C01 and C1 and this sample's mirror
# ratio, the VCO curve from K/f0 = 1.8 /V through 10 MHz at 0.85 V (the middle of the 1.68 to 1.89 /V that
# the corners give at lock), and the VFB window from the VCO's design range. The settled end error and the
# slope depend on none of them; only lock_periods does.
C01 = 122e-15
C1 = 9.96e-12
I_SC = (VREF - VCM) * C01 * 10e6
VCO_K_OVER_F0 = 1.8
VCO_F_AT_MIDDLE = 10e6
VCO_MIDDLE = 0.85
VFB_WINDOW = (0.45, 1.25)
VFB_START = 0.85
PERIODS = 40


class MismatchError(RuntimeError):
    pass


def deck_from_bench(corner, name):
    """A bench deck as it is, with the corner's header and netlist in place of its own cell includes."""
    return ramp.deck_from_file(corner, f"benches/{name}.sp")


def need(figures, names, run):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MismatchError(f"{run} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def transfer(corner):
    figures = ramp.figures_in(ramp.run_deck(corner, "err_xfr", deck_from_bench(corner, "err_xfr")))
    gain, resid_mv, droop_uv = need(figures, ["xfr_gain", "resid_mv", "droop_uv"], "err_xfr")
    return gain, resid_mv * 1e-3, droop_uv * 1e-6


def mirror(corner):
    """Integrator source device against the vi reference, with a DC current into X for the SC resistor.

    The drawn core's extracted netlist renumbers its devices, so the source device's current is read where it
    leaves the core: steered into SUM, which a bench source holds at VH with the reset switch open.
    """
    text = "\n".join([
        "mirror: vi reference and the integrator's source device",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        "",
        f"Vdd vdd 0 {corner['vdd']}",
        f"Vvh vh 0 {VH}",
        f"Vvcm vcm 0 {VCM}",
        f"Vvref vref 0 {VREF}",
        "Iib_vi vdd ib_vi 10u",
        "Iib_int vdd ib_int 10u",
        "* switched capacitor at rest, its mean current into X",
        "Vph1 ph1 0 0", f"Vph1b ph1b 0 {corner['vdd']}", "Vph2 ph2 0 0", f"Vph2b ph2b 0 {corner['vdd']}",
        f"Isc vdd x {I_SC:.6e}",
        "Xvi vdd 0 vref vcm ph1 ph1b ph2 ph2b ib_vi vb0f vb1f x vi",
        "* core with the mirror steered into SUM, reset open, SUM held at VH through an ammeter",
        "Vrst rst 0 0", f"Vrstb rstb 0 {corner['vdd']}", f"Vrun run 0 {corner['vdd']}", "Vrunb runb 0 0",
        "Xcore vdd 0 vh vb0f vb1f rst rstb run runb ib_int ramp sum sum ma ma vh integrator_core",
        "Vsum vh sum 0",
        ".control",
        "op",
        "let isource = i(vsum)",
        "let ireference = -@m.xvi.xm0r.msky130_fd_pr__pfet_01v8[id]",
        "let vx = v(x)",
        "echo \"mirror_source_ua = $&isource\"",
        "echo \"mirror_reference_ua = $&ireference\"",
        "echo \"x_v = $&vx\"",
        ".endc",
        ".end",
        "",
    ])
    figures = ramp.figures_in(ramp.run_deck(corner, "mirror", text))
    source, reference, vx = need(figures, ["mirror_source_ua", "mirror_reference_ua", "x_v"], "mirror")
    if abs(vx - VCM) > 0.02:
        raise MismatchError(f"the vi loop did not settle X at VCM (X = {vx:.4f} V)")
    return abs(source) / I_SC, abs(reference) / I_SC


def start(corner):
    figures = ramp.figures_in(ramp.run_deck(corner, "int_start", deck_from_bench(corner, "int_start")))
    code0, rest_mv, code0_mv = need(figures, ["code0_v", "rest_offset_mv", "code0_offset_mv"], "int_start")
    return code0, rest_mv, code0_mv


def vco_curve():
    steps = int(round((VFB_WINDOW[1] - VFB_WINDOW[0]) / 0.05))
    points = [round(VFB_WINDOW[0] + 0.05 * i, 4) for i in range(steps + 1)]
    return [(vfb, VCO_F_AT_MIDDLE * math.exp(VCO_K_OVER_F0 * (vfb - VCO_MIDDLE))) for vfb in points]


def loop_parameters(gain, resid, droop, ratio, code0):
    """err_xfr gives dVFB = G (e + resid) at the transfer, and the droop as a signed change of VFB a period."""
    return {
        "a": code0,
        "b": -N_CODES * CLOCK * (VREF - VCM) * C01 * ratio / C1,
        "vl": VL,
        "g": gain,
        "e_res": -resid,
        "d": -droop,
        "v_lo": VFB_WINDOW[0],
        "v_hi": VFB_WINDOW[1],
        "vfb_start": VFB_START,
        "periods": PERIODS,
    }


def slope_error_pct(code0, settled):
    """Slope from code 0 to the settled end against VH - VL in 1024 codes."""
    return ((code0 - (VL + settled)) / (VH - VL) - 1) * 100


def loop_core(folder, parameters, curve):
    path = os.path.join(folder, "loop_parameters.txt")
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")
        for vfb, frequency in curve:
            handle.write(f"f {vfb:.4f} {frequency:.9g}\n")
    vvp = os.path.join(folder, "loop_core.vvp")
    environment = {key: value for key, value in os.environ.items() if key not in ("TEMP", "TMP")}
    compiled = subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "model", "loop_core.sv")],
                              capture_output=True, text=True, env=environment)
    if compiled.returncode != 0:
        raise MismatchError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", vvp, f"+params={path}"], capture_output=True, text=True,
                            env=environment)
    with open(os.path.join(folder, "loop_core.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    figures = ramp.figures_in(result.stdout)
    if "settled_error_mv" not in figures:
        raise MismatchError("the loop core printed no settled error (see loop_core.log)")
    return figures, result.returncode


def main():
    corner = ramp.corner_from_environment()
    if corner is None:
        raise MismatchError("run under signoff: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD are needed")
    os.makedirs(corner["dir"], exist_ok=True)
    with open(os.path.join(corner["dir"], ".spiceinit"), "w") as handle:
        handle.write(ramp.SPICEINIT)

    # this sample's block runs
    gain, resid, droop = transfer(corner)
    ratio, reference_ratio = mirror(corner)
    code0, rest_mv, code0_mv = start(corner)
    print(f"xfr_gain = {gain:.5f}")
    print(f"resid_mv = {resid * 1e3:.5f}")
    print(f"droop_uv = {droop * 1e6:.4f}")
    print(f"mirror_ratio = {ratio:.5f}")
    print(f"reference_ratio = {reference_ratio:.5f}")
    print(f"code0_v = {code0:.6f}")
    print(f"rest_offset_mv = {rest_mv:.4f}")
    print(f"code0_offset_mv = {code0_mv:.4f}")

    figures, status = loop_core(corner["dir"], loop_parameters(gain, resid, droop, ratio, code0), vco_curve())
    settled = figures["settled_error_mv"] * 1e-3
    print(f"end_signed_mv = {settled * 1e3:.5f}")
    print(f"slope_error_pct = {slope_error_pct(code0, settled):.5f}")
    if "loop_gain" in figures:
        print(f"loop_gain = {figures['loop_gain']:.5f}")
    if status != 0 or "lock_periods" not in figures:
        raise MismatchError("the loop core found no lock from the fixed start (see loop_core.log)")
    print(f"lock_periods = {int(figures['lock_periods'])}")


if __name__ == "__main__":
    try:
        main()
    except (MismatchError, ramp.BenchError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
