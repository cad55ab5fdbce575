#!/usr/bin/env python3
"""Mismatch bench: this sample's err_xfr, mirror operating point and int_start runs feed the loop model."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
import loop_model as lm  # noqa: E402

ROOT = bench.ROOT
VH, VL, VCM, VREF = bench.VH, bench.VL, bench.VCM, bench.VREF
CLOCK, N_CODES = bench.CLOCK, bench.N_CODES

# Stand-ins. No run of this bench sweeps the VCO, clocks the forward path or swings the error amplifier's
# output, so the loop model takes the forward line's slope from the drawn C01 and C1 and this sample's mirror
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


MismatchError = lm.ModelError


def deck_from_bench(corner, name):
    """A bench deck as it is, with the corner's header and netlist in place of its own cell includes."""
    return bench.deck_from_file(corner, f"benches/{name}.sp")


need = lm.need


def transfer(corner):
    return lm.transfer(bench.run_deck(corner, "err_xfr", deck_from_bench(corner, "err_xfr")))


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
        f"Varm arm 0 {corner['vdd']}",
        "Xcore vdd 0 vh vb0f vb1f rst rstb run runb arm ib_int ramp sum sum ma ma vh integrator_core",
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
    figures = bench.figures_in(bench.run_deck(corner, "mirror", text))
    source, reference, vx = need(figures, ["mirror_source_ua", "mirror_reference_ua", "x_v"], "mirror")
    if abs(vx - VCM) > 0.02:
        raise MismatchError(f"the vi loop did not settle X at VCM (X = {vx:.4f} V)")
    return abs(source) / I_SC, abs(reference) / I_SC


def start(corner):
    figures = bench.figures_in(bench.run_deck(corner, "int_start", deck_from_bench(corner, "int_start")))
    return dict(zip(["code0", "rest_mv", "code0_mv", "dnl_first"],
                    need(figures, ["code0_v", "rest_offset_mv", "code0_offset_mv", "dnl_first_lsb"], "int_start")))


def vco_curve():
    steps = int(round((VFB_WINDOW[1] - VFB_WINDOW[0]) / 0.05))
    points = [round(VFB_WINDOW[0] + 0.05 * i, 4) for i in range(steps + 1)]
    return [(vfb, VCO_F_AT_MIDDLE * math.exp(VCO_K_OVER_F0 * (vfb - VCO_MIDDLE))) for vfb in points]


def loop_parameters(xfr, ratio, code0):
    """The code-0 level from int_start, and V_end through the stand-in slope of this sample's mirror ratio."""
    return {
        "a": code0,
        "b": -N_CODES * CLOCK * (VREF - VCM) * C01 * ratio / C1,
        "code0_a": code0,
        "code0_b": 0.0,
        "vh": VH,
        "vl": VL,
        "v_lo": VFB_WINDOW[0],
        "v_hi": VFB_WINDOW[1],
        "vpre": VFB_START,
        **lm.transfer_values(xfr),
    }


def slope_error_pct(code0, settled):
    """Slope from code 0 to the settled end against VH - VL in 1024 codes."""
    return ((code0 - (VL + settled)) / (VH - VL) - 1) * 100


def fine_step_mv(parameters, vco_gain):
    """V_end's move at the fine edge: VFB's step there through the VCO's gain and the forward line's slope."""
    return parameters["fine_dvfb"] * vco_gain * parameters["b"] * 1e3


def loop(folder, parameters, xfr):
    path = os.path.join(folder, "model_parameters.txt")
    lm.write_parameters(path, parameters, vco_curve(), xfr)
    result = lm.run_model(folder, path, "model", PERIODS)
    if "settled_error_mv" not in result["figures"]:
        raise MismatchError(f"the model printed no settled error (see {result['log']})")
    return result


def main():
    corner = bench.corner_from_environment()
    if corner is None:
        raise MismatchError("run under signoff: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD are needed")
    os.makedirs(corner["dir"], exist_ok=True)
    with open(os.path.join(corner["dir"], ".spiceinit"), "w") as handle:
        handle.write(bench.SPICEINIT)

    # this sample's block runs
    xfr = transfer(corner)
    ratio, reference_ratio = mirror(corner)
    first = start(corner)
    code0 = first["code0"]
    print(f"xfr_gain = {xfr['g']:.5f}")
    print(f"xfr_gain_fine = {xfr['g_fine']:.5f}")
    print(f"resid_mv = {-xfr['e_res'] * 1e3:.5f}")
    print(f"droop_uv = {-xfr['d'] * 1e6:.4f}")
    print(f"mirror_ratio = {ratio:.5f}")
    print(f"reference_ratio = {reference_ratio:.5f}")
    print(f"code0_v = {code0:.6f}")
    print(f"rest_offset_mv = {first['rest_mv']:.4f}")
    print(f"code0_offset_mv = {first['code0_mv']:.4f}")
    print(f"dnl_first_lsb = {first['dnl_first']:.5f}")

    parameters = loop_parameters(xfr, ratio, code0)
    result = loop(corner["dir"], parameters, xfr)
    figures = result["figures"]
    # after ready the loop runs in fine, so its settled point there is the one that holds
    if "settled_error_track_mv" not in figures:
        raise MismatchError(f"the model printed no settled error in fine (see {result['log']})")
    settled = figures["settled_error_track_mv"] * 1e-3
    print(f"end_acquisition_mv = {figures['settled_error_mv']:.5f}")
    print(f"end_signed_mv = {settled * 1e3:.5f}")
    print(f"slope_error_pct = {slope_error_pct(code0, settled):.5f}")
    for name in ("loop_gain", "loop_gain_track"):
        if name in figures:
            print(f"{name} = {figures[name]:.5f}")
    if "vco_gain_mhz_per_v" not in figures:
        raise MismatchError(f"the model printed no VCO gain at its settled point (see {result['log']})")
    print(f"fine_dvfb_mv = {xfr['fine_dvfb'] * 1e3:.5f}")
    print(f"fine_step_mv = {fine_step_mv(parameters, figures['vco_gain_mhz_per_v'] * 1e6):.5f}")
    if result["status"] != 0 or result["lock"] is None or not result["lock"].isdigit():
        raise MismatchError(f"the model found no lock from the fixed start (see {result['log']})")
    print(f"lock_periods = {int(result['lock'])}")


if __name__ == "__main__":
    try:
        main()
    except (MismatchError, bench.BenchError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
