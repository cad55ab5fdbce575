"""Tests of int_ac's saturation margin, read from bench-side copies of the integrator core's devices."""

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE = os.path.join(ROOT, "blocks", "integrator_core.spice")
BENCH = os.path.join(ROOT, "benches", "int_ac.sp")

# the devices whose margin int_ac must read
REQUIRED = {"m1", "m2", "m3", "m4", "m5", "mb1", "mb2", "m0", "mc", "mb4", "mb5", "mb6", "mf1", "mf2",
            "mg1", "mg2", "mg3", "mg4", "md1", "md2", "md3", "md4", "mb3"}


def read(path):
    with open(path) as f:
        return f.read()


def params(fields):
    return {k.lower(): v for k, v in (f.split("=", 1) for f in fields if "=" in f)}


def devices(text, prefix):
    """MOSFET instance lines: name -> (nodes, model, w, l, nf)."""
    found = {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith(prefix):
            continue
        fields = line.split()
        if len(fields) < 6 or "fet" not in fields[5]:
            continue
        p = params(fields[6:])
        found[fields[0].lower()[len(prefix):]] = (
            [n.lower() for n in fields[1:5]], fields[5].lower(),
            float(p["w"]), float(p["l"]), int(p.get("nf", "1")))
    return found


def check_copies(core_text, bench_text):
    """Problems with the copies: size, type, wiring, and the margin loops that read them."""
    problems = []
    core = devices(core_text, "x")
    ports = re.search(r"^\.subckt\s+integrator_core\s+(.*)$", core_text, re.M | re.I).group(1).lower().split()
    inst = re.search(r"^xint\s+(.*)\s+integrator_core\s*$", bench_text, re.M | re.I)
    if inst is None:
        return ["no Xint instance of integrator_core"]
    outer = dict(zip(ports, inst.group(1).lower().split()))
    follows = {m.group(1).lower(): m.group(2).lower()
               for m in re.finditer(r"^E\S*\s+(\S+)\s+0\s+(\S+)\s+0\s+1\s*$", bench_text, re.M | re.I)}
    copies = {name[1:]: dev for name, dev in devices(bench_text, "x").items() if name.startswith("c")}

    for name in sorted(REQUIRED - set(copies)):
        problems.append(f"no copy of X{name.upper()}")
    for name, (nodes, model, w, l, nf) in sorted(copies.items()):
        if name not in core:
            problems.append(f"copy Xc{name} has no device in the core")
            continue
        cnodes, cmodel, cw, cl, cnf = core[name]
        if (model, w, l, nf) != (cmodel, cw, cl, cnf):
            problems.append(f"copy Xc{name} is {model} {w}/{l} nf={nf}, the core's {cmodel} {cw}/{cl} nf={cnf}")
        for node, net in zip(nodes, cnodes):
            want = outer.get(net, f"xint.{net}")
            got = follows.get(node, node)
            if got != want:
                problems.append(f"copy Xc{name} has {node} following {got}, the core's {net} is {want}")

    control = bench_text.split(".control", 1)[-1]
    read_names = {}
    for match in re.finditer(r"foreach d ([^\n]+)\n\s*let headroom = @m\.\{\$d\}\.m(\S+?)\[vds\]", control):
        for d in match.group(1).split():
            read_names[d] = match.group(2)
    for match in re.finditer(r"let headroom = @m\.(xc\w+)\.m(\S+?)\[vds\]", control):
        read_names[match.group(1)] = match.group(2)
    for name, (_, model, *_rest) in copies.items():
        if read_names.get(f"xc{name}") != model:
            problems.append(f"copy Xc{name} ({model}) is not read as {read_names.get(f'xc{name}')}")
    for d in read_names:
        if d[2:] not in copies:
            problems.append(f"the margin reads {d}, which is no copy")
    return problems


# copies against the schematic

def test_copies_match_the_core():
    assert check_copies(read(CORE), read(BENCH)) == []


def test_copy_of_the_wrong_width_is_found():
    bench = read(BENCH).replace("Xcmb4 c_rtail c_ib 0 0 sky130_fd_pr__nfet_01v8 w=0.8",
                                "Xcmb4 c_rtail c_ib 0 0 sky130_fd_pr__nfet_01v8 w=1.6")
    assert any("Xcmb4" in p and "0.8" in p for p in check_copies(read(CORE), bench))


def test_copy_with_drain_and_source_swapped_is_found():
    bench = read(BENCH).replace("Xcmc c_mo c_vc c_ma vdd", "Xcmc c_ma c_vc c_mo vdd")
    problems = check_copies(read(CORE), bench)
    assert any("Xcmc has c_ma" in p for p in problems)
    assert any("Xcmc has c_mo" in p for p in problems)


def test_missing_copy_is_found():
    bench = "\n".join(line for line in read(BENCH).splitlines() if not line.startswith("Xcmd3 "))
    problems = check_copies(read(CORE), bench)
    assert "no copy of XMD3" in problems
    assert any("xcmd3, which is no copy" in p for p in problems)


def test_copy_read_with_the_wrong_model_is_found():
    bench = read(BENCH).replace("foreach d xcmf1 xcmf2\n  let headroom = @m.{$d}.msky130_fd_pr__nfet_01v8_lvt",
                                "foreach d xcmf1 xcmf2\n  let headroom = @m.{$d}.msky130_fd_pr__nfet_01v8")
    problems = check_copies(read(CORE), bench)
    assert any("Xcmf1" in p and "not read" in p for p in problems)


def test_bench_without_the_core_instance_fails():
    bench = re.sub(r"^Xint .*$", "", read(BENCH), flags=re.M)
    assert check_copies(read(CORE), bench) == ["no Xint instance of integrator_core"]


# a copy gives the device's own margin, with its sign

DECK = """copy margin test
.lib {lib} tt
.subckt dut d g s b
XM1 d g s b sky130_fd_pr__{model} w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dut
Vd d 0 {vd}
Vg g 0 {vg}
Vs s 0 {vs}
Vb b 0 {vs}
Xdut d g s b dut
Ed cd 0 d 0 1
Eg cg 0 g 0 1
Es cs 0 s 0 1
Xcm1 cd cg cs b sky130_fd_pr__{model} w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
op
let copy = @m.xcm1.msky130_fd_pr__{model}[vds] - @m.xcm1.msky130_fd_pr__{model}[vdsat]
let own = @m.xdut.xm1.msky130_fd_pr__{model}[vds] - @m.xdut.xm1.msky130_fd_pr__{model}[vdsat]
let vdsat = @m.xcm1.msky130_fd_pr__{model}[vdsat]
echo "copy = $&copy"
echo "own = $&own"
echo "vdsat = $&vdsat"
quit 0
.endc
.end
"""


def margins(model, vd, vg, vs):
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    assert os.path.isfile(lib), f"no kit library at {lib}"
    deck = DECK.format(lib=lib, model=model, vd=vd, vg=vg, vs=vs)
    run = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, timeout=120)
    out = run.stdout + run.stderr
    assert run.returncode == 0 and "Error" not in out, out[-2000:]
    values = dict(re.findall(r"^(copy|own|vdsat) = (\S+)$", out, re.M))
    assert set(values) == {"copy", "own", "vdsat"}, out[-2000:]
    return {k: float(v) for k, v in values.items()}


@pytest.mark.parametrize("model,vd,vg,vs", [
    ("nfet_01v8", 1.0, 0.8, 0.0),
    ("pfet_01v8_lvt", 0.8, 1.0, 1.8),
])
def test_saturated_device_reads_positive_margin(model, vd, vg, vs):
    m = margins(model, vd, vg, vs)
    assert m["copy"] == pytest.approx(m["own"], abs=1e-3)
    assert m["copy"] == pytest.approx(abs(vd - vs) - m["vdsat"], abs=5e-3)
    assert m["copy"] > 0.3


@pytest.mark.parametrize("model,vd,vg,vs", [
    ("nfet_01v8", 0.05, 1.5, 0.0),
    ("pfet_01v8_lvt", 1.75, 0.0, 1.8),
])
def test_device_in_triode_reads_negative_margin(model, vd, vg, vs):
    m = margins(model, vd, vg, vs)
    assert m["copy"] == pytest.approx(m["own"], abs=1e-3)
    assert m["copy"] < -0.1
