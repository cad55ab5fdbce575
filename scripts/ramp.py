#!/usr/bin/env python3
"""Whole-circuit ramp bench: this corner's block runs, the VFB preset, then power-up, calibrate, measured ramp."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ramp_measure as rm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BLOCKS = ["bias", "vi", "integrator_core", "erramp", "vco"]

VH, VL, VCM, VREF = 1.3, 0.5, 0.5, 1.3
CLOCK = 8e-9
N_POWERUP, N_RESET, N_HOLD, N_PRE, N_CODES, N_CAL = 512, 128, 16, 12, 1024, 64
PERIOD_CYCLES = N_RESET + N_HOLD + N_PRE + N_CODES + N_CAL
RELEASE = 0.6e-6
F0_NOMINAL = 10e6
SWEEP_VFB = [0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.25]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(RuntimeError):
    pass


# corner set-up

def corner_from_environment():
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    if not all(os.environ.get(name) for name in needed):
        return None
    return {
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "name": os.environ.get("SIGNOFF_CORNER", "corner"),
    }


def corner_from_arguments(args):
    """Builds a header and netlist for a condition outside the sign-off corners (make ramp)."""
    name = f"{args.process}_{args.vdd:g}v_{args.temp:g}c_{args.passives}"
    folder = os.path.join(ROOT, "build", "ramp", name)
    os.makedirs(folder, exist_ok=True)
    passives = {"typical": ("nom", "nom", "res_typical__cap_typical"),
                "high": ("high", "high", "res_high__cap_high"),
                "low": ("low", "low", "res_low__cap_low")}[args.passives]
    combined = f"{PDK_ROOT}/sky130A/libs.tech/combined"
    header = [f"* {name}"]
    header += [f".param {p}" for p in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                       "process_mc_factor=1", "mismatch_factor=1")]
    header += [f".include {combined}/continuous/parameters_fet_{args.process}.spice",
               f".include {combined}/continuous/parameters_res_{passives[0]}.spice",
               f".include {combined}/continuous/parameters_cap_{passives[1]}.spice"]
    header += [f".include {combined}/continuous/models_{kind}.spice"
               for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    header += [f".include {combined}/corners/{args.process}.spice",
               f".include {combined}/corners/{args.process}/specialized_cells.spice",
               f".include {combined}/rescap/{passives[2]}.spice",
               f".include {combined}/rescap/{passives[2]}__lin.spice",
               ".option seed=1", f".temp {args.temp:g}", f".param vdd={args.vdd:g}"]
    header_path = os.path.join(folder, "header.spice")
    with open(header_path, "w") as handle:
        handle.write("\n".join(header) + "\n")
    netlist_path = os.path.join(folder, "cells.spice")
    with open(netlist_path, "w") as handle:
        for block in BLOCKS:
            with open(os.path.join(ROOT, "blocks", f"{block}.spice")) as source:
                handle.write(source.read() + "\n")
    return {"dir": folder, "header": header_path, "netlist": netlist_path, "vdd": args.vdd, "name": name}


# running ngspice

def prelude(corner, title):
    return "\n".join([
        title,
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {ROOT}/blocks/integrator.spice",
        f".include {ROOT}/blocks/gabramp.spice",
        f".include {ROOT}/benches/lib/column_load.spice",
        f".include {STDCELLS}",
        "",
    ])


def run_deck(corner, name, text):
    deck = os.path.join(corner["dir"], f"{name}.sp")
    log = os.path.join(corner["dir"], f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=corner["dir"],
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    fatal = [line for line in output.splitlines()
             if re.search(r"(?i)timestep too small|simulation\(s\) aborted|^error|fatal|cannot|no such", line)]
    if result.returncode != 0 or fatal:
        raise BenchError(f"ngspice run {name} failed (exit {result.returncode}): "
                         + "; ".join(fatal[:3]) + f" (see {log})")
    return output


def run_parallel(corner, decks):
    workers = max(1, min(len(decks), int(os.environ.get("RAMP_JOBS", "2"))))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_deck, corner, name, text) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def figures_in(output):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if match and rm.is_number(match.group(2)):
            found[match.group(1)] = float(match.group(2))
    return found


# bench parts

def references(vpre, vdd):
    """Reference pins through 200 ohm with 100 pF at the pin; supplies ramp up from zero."""
    lines = [
        "* supplies from zero",
        f"Vdd vdd 0 pwl(0 0 0.4u {vdd})",
        f"Vddc vddc 0 pwl(0 0 0.4u {vdd})",
        "",
        "* references",
    ]
    for pin, value in (("vh", VH), ("vl", VL), ("vcm", VCM), ("vref", VREF), ("vpre", vpre)):
        lines += [f"V{pin}_s {pin}_s 0 {value:.6f}", f"R{pin}_s {pin}_s {pin} 200", f"C{pin}_s {pin} 0 100p"]
    lines += [
        "",
        "* column comparator bias and signal side",
        "Ibn vddc vbn 2u",
        "XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Vsig vsig 0 0.9",
        "",
    ]
    return lines


def sequencer(vvp, pre_from_sequencer):
    """The sequencer in Icarus through d_cosim; the clock reaches it through 50 ohm with 150 ps edges."""
    lines = [
        "* 125 MHz clock and reset",
        "Vclk clk_s 0 pulse(0 1.8 4n 0.15n 0.15n 3.85n 8n)",
        "Rclk clk_s clk 50",
        "Cclk clk 0 20f",
        f"Vrstn rstn 0 pwl(0 0 {RELEASE:.3e} 0 {RELEASE + 0.2e-9:.3e} 1.8)",
        "aadc [rstn clk] [rstn_d clk_d] to_logic",
        ".model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12",
        "* the first node of a d_cosim vector is its most significant bit",
        "aseq [rstn_d clk_d] [ready_d code0_d xfr_d run_d trk_d az_d rst_d pre_d] seq",
        f'.model seq d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
        "adac [ready_d code0_d xfr_d run_d trk_d az_d rst_d pre_d] [ready code0 xfr run trk az rst seqpre] to_analog",
        ".model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p",
        "Rready ready 0 1meg",
        "* comparator auto-zero during reset",
        "Xcazb rst 0 0 vddc vddc cazb sky130_fd_sc_hd__inv_2",
        "",
    ]
    if pre_from_sequencer:
        lines += ["Rpre seqpre pre 1", ""]
    else:
        lines += ["* VFB held at VPRE for the whole run", "Vpre_hold pre 0 pwl(0 0 0.4u 1.8)",
                  "Rseqpre seqpre 0 1meg", ""]
    return lines


def circuit():
    return [
        "Xtop vdd 0 vh vl vcm vref vpre pre rst az trk run xfr ramp sense vfb gabramp",
        "Xload ramp sense vddc 0 cazb vsig vbn column_load",
        "",
    ]


def compile_sequencer(corner, name, powerup):
    # ngspice lowers the case of sim_args, so the compiled file sits in the run folder under a plain name
    vvp = f"{name}.vvp"
    command = ["iverilog", "-g2012", f"-Pseq_cosim.N_POWERUP={powerup}", "-o",
               os.path.join(corner["dir"], vvp),
               os.path.join(ROOT, "rtl", "seq.sv"), os.path.join(ROOT, "rtl", "seq_cosim.sv")]
    # Icarus reads TEMP and TMP as its temporary folder, and a temperature there (TEMP=-20) breaks it
    environment = {key: value for key, value in os.environ.items() if key not in ("TEMP", "TMP")}
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return vvp


# block runs

def vco_sweep(corner):
    decks = {}
    for vfb in SWEEP_VFB:
        name = f"vco_{int(round(vfb * 100)):03d}"
        decks[name] = "\n".join([
            prelude(corner, f"vco sweep at VFB = {vfb} V").rstrip(),
            f"Vdd vdd 0 pwl(0 0 0.3u {corner['vdd']})",
            f"Vfb vfb 0 {vfb}",
            "Xbias vdd 0 ib_int ib_err ib_vi ib_vco bias",
            "Xvco vdd 0 vfb ib_vco ph1 ph1b ph2 ph2b vco",
            "* vi's switch gates as the load",
            "Cph1 ph1 0 20f", "Cph2 ph2 0 20f", "Cph1b ph1b 0 20f", "Cph2b ph2b 0 20f",
            "* other bias outputs into their diodes",
            "XMd1 ib_int ib_int 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "XMd2 ib_err ib_err 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "XMd3 ib_vi ib_vi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            ".control",
            "tran 0.1n 4u",
            f"wrdata {name}.txt v(ph1)",
            ".endc",
            ".end",
            "",
        ])
    run_parallel(corner, decks)
    frequencies = []
    for vfb, name in zip(SWEEP_VFB, decks):
        time_axis, waves = rm.load_columns(os.path.join(corner["dir"], f"{name}.txt"), ["ph1"])
        frequencies.append(rm.frequency(time_axis, waves["ph1"], corner["vdd"] / 2, 1.5e-6, 4e-6))
    return np.array(SWEEP_VFB), np.array(frequencies)


def transfer_gain(corner):
    """The error amplifier's signed transfer gain dVFB/(V_end - VL), from its own one-period bench deck."""
    with open(os.path.join(ROOT, "benches", "err_xfr.sp")) as handle:
        lines = handle.read().splitlines()
    # the netlist already holds the blocks, so the deck's own includes of them are dropped
    body = [line for line in lines[1:] if not line.strip().lower().startswith(".include $root/blocks/")]
    text = "\n".join([lines[0], f".include {corner['header']}", f".include {corner['netlist']}", *body]) + "\n"
    figures = figures_in(run_deck(corner, "err_xfr", text))
    if "xfr_gain" not in figures:
        raise BenchError("the transfer run printed no xfr_gain")
    return figures["xfr_gain"]


def whole_run(corner, name, vpre, vvp, periods, pre_from_sequencer, powerup):
    """Power-up, then whole periods, ending a few cycles after the code-1024 edge of the last ramp."""
    cycles = powerup + (periods - 1) * PERIOD_CYCLES + (N_RESET + N_HOLD + N_PRE + N_CODES) + 4
    stop = RELEASE + 16e-9 + cycles * CLOCK
    text = "\n".join([
        prelude(corner, f"gabramp whole circuit, VPRE = {vpre:.6f} V").rstrip(),
        *references(vpre, corner["vdd"]),
        *sequencer(vvp, pre_from_sequencer),
        *circuit(),
        ".control",
        "save v(sense) v(ramp) v(vfb) v(xtop.az_t) v(code0) i(vdd) v(vl) v(vh) v(xtop.ph1)",
        f"tran 0.5n {stop:.4e} 0 0.5n",
        f"wrdata {name}.txt v(sense) v(ramp) v(vfb) v(xtop.az_t) v(code0) i(vdd) v(vl) v(vh) v(xtop.ph1)",
        ".endc",
        ".end",
        "",
    ])
    started = time.time()
    run_deck(corner, name, text)
    elapsed = time.time() - started
    names = ["sense", "ramp", "vfb", "az", "code0", "idd", "vl", "vh", "ph1"]
    time_axis, waves = rm.load_columns(os.path.join(corner["dir"], f"{name}.txt"), names)
    return time_axis, waves, elapsed


def end_of_ramp(time_axis, waves, vdd, number):
    """SENSE and VL at the number-th code-1024 clock edge, and the f0 of that ramp.

    The end is read at the clock edge itself: the buffered AZ line opens the switch a little later, and
    its kick through TRK would otherwise be read as part of V_end.
    """
    code0 = rm.nth_edge(time_axis, waves["code0"], 0.9, "rise", number)
    edge = code0 + N_CODES * CLOCK
    opened = rm.nth_edge(time_axis, waves["az"], vdd / 2, "fall", number)
    if not edge <= opened <= edge + 2e-9:
        raise rm.WaveformError(f"AZ opens {(opened - edge) * 1e9:.2f} ns from the code-1024 edge, not just after it")
    sense = float(rm.sample(time_axis, waves["sense"], [edge])[0])
    vl = float(rm.sample(time_axis, waves["vl"], [edge])[0])
    f0 = rm.frequency(time_axis, waves["ph1"], vdd / 2, code0, edge)
    return {"instant": edge, "code0": code0, "vend": sense, "vl": vl, "f0": f0}


def forward_path(corner, vvp, sweep_vfb, sweep_f0):
    """Two runs of the whole run's first period with VFB held at VPRE, a few percent either side of 10 MHz."""
    targets = {"fwd_lo": 0.96 * F0_NOMINAL, "fwd_hi": 1.04 * F0_NOMINAL}
    presets = {name: rm.invert_monotonic(sweep_vfb, sweep_f0, f0) for name, f0 in targets.items()}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(whole_run, corner, name, vpre, vvp, 1, False, N_POWERUP)
                   for name, vpre in presets.items()}
        runs = {name: future.result() for name, future in futures.items()}
    points = []
    for name, (time_axis, waves, _) in runs.items():
        end = end_of_ramp(time_axis, waves, corner["vdd"], 1)
        points.append((presets[name], end["f0"], end["vend"]))
    return points


def preset(sweep_vfb, sweep_f0, points):
    """VPRE for V_end = VL: the forward line V_end(f0), then the sweep's f0(VFB) scaled to the in-situ f0."""
    vpre_points = [p[0] for p in points]
    f0_points = [p[1] for p in points]
    vend_points = [p[2] for p in points]
    per_hertz, intercept = rm.line_through(f0_points, vend_points)
    if per_hertz >= 0:
        raise rm.WaveformError(f"V_end rises with f0 ({per_hertz * 1e6:.4g} V/MHz): the forward path is broken")
    f0_lock = (VL - intercept) / per_hertz

    # The sweep runs the VCO alone: scale it to the frequencies seen in the whole circuit. f0 is close to
    # exponential in VFB, so it is interpolated in log f0, and K/f0 is the local slope of log f0.
    log_f0 = np.log(sweep_f0)
    sweep_at_points = np.exp(np.interp(vpre_points, sweep_vfb, log_f0))
    scale_slope, scale_intercept = rm.line_through(vpre_points, np.array(f0_points) / sweep_at_points)
    fine_vfb = np.linspace(sweep_vfb[0], sweep_vfb[-1], 801)
    fine_f0 = np.exp(np.interp(fine_vfb, sweep_vfb, log_f0)) * (scale_slope * fine_vfb + scale_intercept)
    vpre = rm.invert_monotonic(fine_vfb, fine_f0, f0_lock)
    k_over_f0 = float(np.interp(vpre, sweep_vfb, np.gradient(log_f0, sweep_vfb)))
    gain = k_over_f0 * f0_lock
    return {"vpre": vpre, "f0_lock": f0_lock, "per_hertz": per_hertz, "intercept": intercept,
            "k": gain, "k_over_f0": k_over_f0}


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--passives", default="typical", choices=["typical", "high", "low"])
    parser.add_argument("--step-mv", type=float, default=0.0,
                        help="move the preset so that the first ramp ends this far from VL")
    args = parser.parse_args()

    corner = corner_from_environment() or corner_from_arguments(args)
    os.makedirs(corner["dir"], exist_ok=True)
    with open(os.path.join(corner["dir"], ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    # block runs at this corner
    sweep_vfb, sweep_f0 = vco_sweep(corner)
    k_sign = 1 if np.all(np.diff(sweep_f0) > 0) else (-1 if np.all(np.diff(sweep_f0) < 0) else 0)
    print(f"vco_k_sign = {k_sign}")
    print(f"vco_f0_min_mhz = {sweep_f0.min() / 1e6:.4f}")
    print(f"vco_f0_max_mhz = {sweep_f0.max() / 1e6:.4f}")
    if k_sign != 1:
        raise BenchError("f0 does not rise with VFB over the sweep")

    vvp = compile_sequencer(corner, "seq", N_POWERUP)
    points = forward_path(corner, vvp, sweep_vfb, sweep_f0)
    lock = preset(sweep_vfb, sweep_f0, points)
    vpre = lock["vpre"]
    if args.step_mv:
        vpre = vpre + args.step_mv * 1e-3 / (-lock["per_hertz"] * lock["k"])
    gain = transfer_gain(corner)
    loop_gain = gain * (-lock["per_hertz"]) * lock["k"]
    print(f"vend_per_mhz_mv = {lock['per_hertz'] * 1e9:.4f}")
    print(f"f0_lock_mhz = {lock['f0_lock'] / 1e6:.4f}")
    print(f"k_over_f0_per_v = {lock['k_over_f0']:.4f}")
    print(f"vpre_v = {vpre:.5f}")
    print(f"xfr_gain = {gain:.4f}")
    print(f"loop_gain = {loop_gain:.4f}")

    # whole circuit from power-up
    time_axis, waves, elapsed = whole_run(corner, "whole", vpre, vvp, 2, True, N_POWERUP)
    first = end_of_ramp(time_axis, waves, corner["vdd"], 1)
    end, levels, inl, dnl = measured_ramp(time_axis, waves, corner["vdd"], 2)
    write_codes(corner, levels, inl, dnl)
    first_error = first["vend"] - first["vl"]
    end_error = end["vend"] - end["vl"]
    idd = rm.mean_over(time_axis, -waves["idd"], first["code0"], end["code0"])
    inl_worst, _ = rm.worst(inl)
    dnl_worst, _ = rm.worst(dnl)
    vfb_before = float(rm.sample(time_axis, waves["vfb"], [first["instant"]])[0])
    vfb_after = float(rm.sample(time_axis, waves["vfb"], [end["code0"]])[0])
    window = (time_axis >= end["code0"]) & (time_axis <= end["instant"])
    vr_ripple = float(np.ptp(waves["vh"][window]))
    target_slope = (VH - VL) / (N_CODES * CLOCK)
    slope = (levels[0] - end["vend"]) / (N_CODES * CLOCK)

    print(f"first_error_mv = {first_error * 1e3:.4f}")
    print(f"vfb_step_mv = {(vfb_after - vfb_before) * 1e3:.4f}")
    print(f"f0_measured_mhz = {end['f0'] / 1e6:.4f}")
    print(f"vr_ripple_uv = {vr_ripple * 1e6:.2f}")
    print(f"run_seconds = {elapsed:.0f}")
    if args.step_mv:
        print(f"second_error_mv = {end_error * 1e3:.4f}")
        print(f"error_cut = {abs(first_error) / max(abs(end_error), 1e-6):.3f}")
        print(f"loop_gain_measured = {1 - end_error / first_error:.4f}")
    else:
        print(f"end_error_mv = {abs(end_error) * 1e3:.4f}")
        print(f"end_signed_mv = {end_error * 1e3:.4f}")
        print(f"inl_lsb = {abs(inl_worst):.4f}")
        print(f"dnl_lsb = {abs(dnl_worst):.4f}")
        print(f"idd_ma = {idd * 1e3:.4f}")
        print(f"code0_v = {levels[0]:.5f}")
        print(f"slope_error_pct = {(slope / target_slope - 1) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, rm.WaveformError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        sys.exit(1)
