#!/usr/bin/env python3
"""Corner set-up and the ngspice deck runner that the command benches share."""

import concurrent.futures
import os
import re
import subprocess
import tomllib

import ramp_measure as rm
import seq_counts

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
with open(os.path.join(ROOT, "signoff", "gabramp.toml"), "rb") as _config:
    _configuration = tomllib.load(_config)
BLOCKS = _configuration["library"]["cells"]
DRAWN = [cell["name"] for cell in _configuration.get("cell", []) if cell.get("layout")]

VH, VL, VCM, VREF = 1.3, 0.5, 0.5, 1.3
CLOCK = 8e-9
COUNTS = seq_counts.read()
N_POWERUP, N_CODES, PERIOD_CYCLES = COUNTS["N_POWERUP"], COUNTS["N_CODES"], COUNTS["PERIOD"]
RELEASE = 0.6e-6
F0_NOMINAL = 10e6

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
    folder = os.path.join(ROOT, "build", getattr(args, "folder", "ramp"), name)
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
    # a drawn block takes its extracted netlist, as in sign-off
    netlist_path = os.path.join(folder, "cells.spice")
    with open(netlist_path, "w") as handle:
        for block in BLOCKS:
            source_path = os.path.join(ROOT, "blocks", f"{block}.spice")
            if block in DRAWN:
                source_path = os.path.join(ROOT, "build", "extracted", f"{block}.spice")
                if not os.path.isfile(source_path):
                    raise BenchError(f"{source_path} is missing: run make extract first")
            with open(source_path) as source:
                handle.write(source.read() + "\n")
    return {"dir": folder, "header": header_path, "netlist": netlist_path, "vdd": args.vdd, "name": name}


# running ngspice

def prelude(corner, title):
    return "\n".join([
        title,
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        "",
    ])


def deck_from_file(corner, path, params=None, name=None):
    """A bench deck of the project set up for this corner: the corner's header and netlist in place of the
    deck's own includes of the blocks that the netlist holds, $ROOT and $PDK_ROOT spelled out, the given
    .param values replacing the deck's defaults, and its wrdata file named after the run where it has one."""
    with open(os.path.join(ROOT, path)) as handle:
        lines = handle.read().splitlines()
    with open(corner["netlist"]) as handle:
        defined = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", handle.read()))
    body = []
    for line in lines[1:]:
        block = re.match(r"(?i)^\s*\.include\s+\$ROOT/blocks/(\w+)\.spice\s*$", line)
        if block and block.group(1).lower() in {name.lower() for name in defined}:
            continue
        line = line.replace("$ROOT", ROOT).replace("$PDK_ROOT", PDK_ROOT)
        if name:
            line = re.sub(r"(?i)^(\s*wrdata\s+)\S+", lambda match: f"{match.group(1)}{name}.txt", line)
        body.append(line)
    for name, value in (params or {}).items():
        pattern = re.compile(rf"(?i)^(\s*\.param\b.*?\s){name}=\S+")
        hits = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise BenchError(f"{path}: parameter {name} is set on {len(hits)} .param lines, not one")
        body[hits[0]] = pattern.sub(lambda match: f"{match.group(1)}{name}={value}", body[hits[0]])
    return "\n".join([lines[0], f".include {corner['header']}", f".include {corner['netlist']}", *body]) + "\n"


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


def run_parallel(corner, decks, jobs=None):
    """Runs the decks side by side, RAMP_JOBS at a time (two unless given): sign-off runs eight benches at once,
    so a bench that takes more threads than that slows the others."""
    jobs = jobs or int(os.environ.get("RAMP_JOBS", "2"))
    workers = max(1, min(len(decks), jobs))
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


# sequencer and run length

def compile_sequencer(corner, name):
    # ngspice lowers the case of sim_args, so the compiled file sits in the run folder under a plain name
    vvp = f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", os.path.join(corner["dir"], vvp)]
    command += [os.path.join(ROOT, "rtl", source) for source in ("seq_pkg.sv", "seq.sv", "seq_cosim.sv")]
    # Icarus reads TEMP and TMP as its temporary folder, and a temperature there (TEMP=-20) breaks it
    environment = {key: value for key, value in os.environ.items() if key not in ("TEMP", "TMP")}
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return vvp


def stop_time(periods):
    """Power-up, then whole periods, ending a few cycles after the code-1024 edge of the last ramp."""
    cycles = N_POWERUP + (periods - 1) * PERIOD_CYCLES + COUNTS["SAMPLE"] + 4
    return RELEASE + 16e-9 + cycles * CLOCK
