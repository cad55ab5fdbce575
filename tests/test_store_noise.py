"""store_noise's figures, run on a stand-in integrator and store whose answers are known.

The stand-in op-amp is a noiseless transconductor of 1 mS into 10 pF (A0 = 1e4 through a noiseless 10 MOhm),
then a noiseless 1 kOhm and 10 pF, so its loop has poles at 15.9 MHz and 15.9 MHz and a phase margin that the test
works out. The store is Caz = 10 pF from INP to A, INP on VH through 1 mOhm, and A on RAMP through 30 kOhm
(the narrow path) and, while wide_on is 1, 1 kOhm more. With a noiseless op-amp both states hold kT/Caz.
A resistor RE in series with the op-amp's input adds white noise of 4kT RE, which the narrow path filters more
than the wide one, for the join of the two states.
"""

import math
import os

import numpy as np
import pytest

from deck_run import run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "store_noise.sp")
KT = 1.380649e-23 * 300.15

KIT = """
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
Rds d s 1meg
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
Rds d s 1meg
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
Rds d s 1meg
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C1 c0 c1 1p
.ends
.subckt column_load RAMP SENSE VDDC VSS CAZB VSIG VBN
Bwire RAMP SENSE I=V(RAMP,SENSE)
.ends
"""

CORE = """
.subckt integrator_core VDD VSS VH VB0F VB1F RST RSTB RUN RUNB ARM IB RAMP SUM INN MA MAG INP
Re pin INP {re}
Gm VSS o pin INN 1m
Co o VSS 10p
Bro o VSS I=V(o,VSS)/10meg
Bx x VSS V=V(o,VSS)
Bpole x y I=V(x,y)/1k
Cy y VSS 10p
Bout RAMP VSS V=V(y,VSS)
Breset SUM RAMP I=V(SUM,RAMP)
Rib IB VSS 100k
Rma MA VSS 1meg
.ends integrator_core
"""

STORE = """
.subckt integrator_az VDD VSS VH RST RSTB WIDE WIDEB ARM ARMB RAMP INP
Caz INP A 10p
Rinp INP VH 1m
{narrow}
Rwide A RAMP {{1k + (1 - wide_on)*1e12}}
.ends integrator_az
"""


def run(tmp_path, re="1m", quiet=None, silent=False):
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith((".include $root/blocks/",
                                                                      ".include $root/benches/",
                                                                      ".include $root/build/"))]
    counts = tmp_path / "counts.spice"
    counts.write_text(f".param seq_n_quiet={75 if quiet is None else quiet}\n")
    narrow = "Bnarrow A RAMP I=V(A,RAMP)/30k" if silent else "Rnarrow A RAMP 30k"
    text = "\n".join([lines[0], ".param vdd=1.8", f".param re={re}", f".include {counts}", KIT, CORE,
                      STORE.format(narrow=narrow), *body])
    path = tmp_path / "store_noise_stand_in.sp"
    path.write_text(text + "\n")
    return run_deck(path)


def phase_margin():
    """The stand-in's loop: 1e4 / (1 + s/wa) / (1 + s/wp) with wa = 1e-4 * 1 mS / 10 pF and wp = 1 / (1 kOhm 10 pF)."""
    wp = 1 / (1e3 * 10e-12)
    wa = 1e-3 / 10e-12 / 1e4
    w = np.logspace(6, 10, 200001)
    gain = 1e4 / np.abs(1 + 1j * w / wa) / np.abs(1 + 1j * w / wp)
    wc = w[np.argmin(np.abs(gain - 1))]
    return 180 - math.degrees(math.atan(wc / wa) + math.atan(wc / wp))


def test_quiet_op_amp_leaves_kt_over_c_and_the_path_constants(tmp_path):
    code, figures = run(tmp_path)
    assert code == 0
    kt_uv = 1e6 * math.sqrt(KT / 10e-12)
    assert figures["store_kt_uv"] == pytest.approx(kt_uv, rel=0.01)
    assert figures["store_tau_ns"] == pytest.approx(300, rel=0.01)
    assert figures["store_path_kohm"] == pytest.approx(30, rel=0.01)
    assert figures["store_path_pf"] == pytest.approx(10, rel=0.01)
    # at 16 MHz VH's 1 nF and the follower no longer hold INP and RAMP quite still
    assert figures["store_tau_wide_ns"] == pytest.approx(1e9 * 10e-12 / (1 / 30e3 + 1 / 1e3), rel=0.04)
    # the band starts at 10 kHz, which leaves out 1.2 % of the narrow state's kT/C
    narrow_uv = kt_uv * math.sqrt(1 - 2 / math.pi * math.atan(10e3 * 2 * math.pi * 300e-9))
    assert figures["store_narrow_uv"] == pytest.approx(narrow_uv, rel=0.03)
    assert figures["store_wide_uv"] == pytest.approx(kt_uv, rel=0.03)
    assert figures["store_noise_uv"] == pytest.approx(kt_uv, rel=0.03)


def test_phase_margin_of_the_stand_in_loop(tmp_path):
    code, figures = run(tmp_path)
    assert code == 0
    assert phase_margin() == pytest.approx(51.8, abs=0.3)
    assert figures["store_pm_narrow_deg"] == pytest.approx(phase_margin(), abs=1.0)
    assert figures["store_pm_wide_deg"] == pytest.approx(phase_margin(), abs=1.0)
    assert figures["store_pm_deg"] == min(figures["store_pm_narrow_deg"], figures["store_pm_wide_deg"])


def test_op_amp_noise_in_the_narrow_band(tmp_path):
    code, figures = run(tmp_path, re="1meg")
    assert code == 0
    # white 4kT RE through the follower, then the narrow path's single pole: (pi/2) f_c of it, less the band
    # under 10 kHz, with kT/C beside it
    fc = 1 / (2 * math.pi * 300e-9)
    band = fc * (math.pi / 2 - math.atan(10e3 / fc))
    narrow_uv = 1e6 * math.sqrt(4 * KT * 1e6 * band + KT / 10e-12)
    assert figures["store_narrow_uv"] == pytest.approx(narrow_uv, rel=0.05)
    assert figures["store_wide_uv"] > 3 * figures["store_narrow_uv"]


@pytest.mark.parametrize("quiet", [0, 75, 500])
def test_the_wide_band_fades_with_the_narrow_phase(tmp_path, quiet):
    code, figures = run(tmp_path, re="1meg", quiet=quiet)
    assert code == 0
    narrow, wide = figures["store_narrow_uv"], figures["store_wide_uv"]
    tau = figures["store_tau_ns"] * 1e-9
    held = math.sqrt(narrow**2 + (wide**2 - narrow**2) * math.exp(-2 * quiet * 8e-9 / tau))
    assert figures["store_noise_uv"] == pytest.approx(held, rel=1e-3)
    if quiet == 0:
        assert figures["store_noise_uv"] == pytest.approx(wide, rel=1e-3)
    if quiet == 500:
        assert figures["store_noise_uv"] == pytest.approx(narrow, rel=1e-3)


def test_a_silent_narrow_path_fails(tmp_path):
    code, figures = run(tmp_path, silent=True)
    assert code != 0
    assert "store_noise_uv" not in figures
