"""int_start's first-codes INL and DNL, run on a stand-in integrator whose ramp has known steps.

The stand-in drives RAMP from a PWL source: a plain ramp through the first period, then a rest level and
a falling ramp whose levels at the edges of codes 0 to 32 are given by the test. The column load is a wire and the
kit cells are ideal, so SENSE carries exactly those levels. The reference figures come from
ramp_measure.linearity with the LSB set to the mean step of these codes.
"""

import os
import sys

import numpy as np
import pytest

from deck_run import run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import ramp_measure as rm  # noqa: E402
import seq_counts  # noqa: E402

DECK = os.path.join(ROOT, "benches", "int_start.sp")
TC = 8e-9
LSB = 0.8 / 1024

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
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
Bx X VGND V=V(A,VGND)
.ends
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
By Y VGND V=V(VPWR,VGND)-V(A,VGND)
.ends
.subckt column_load RAMP SENSE VDDC VSS CAZB VSIG VBN
Bwire RAMP SENSE I=V(RAMP,SENSE)
.ends
"""


def ramp_points(levels):
    """PWL points of the stand-in's RAMP over both periods, with the given levels at codes 0 to 32."""
    counts = seq_counts.read()
    period, run_on, code0, sample = (counts[name] * TC for name in ("PERIOD", "RUN_ON", "CODE0", "SAMPLE"))
    rest = 1.305
    points = [(0.0, 1.3), (run_on, 1.3), (sample, 1.3 - (sample - run_on) / TC * LSB), (period, 0.4906),
              (period + 100e-9, rest), (period + run_on, rest)]
    first = period + code0
    points += [(first + k * TC, level) for k, level in enumerate(levels)]
    points.append((first + 40 * TC, levels[-1] - 7 * LSB))
    return points


def run(tmp_path, levels):
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith((".include $root/blocks/",
                                                                      ".include $root/benches/",
                                                                      ".include $pdk_root/"))]
    body = [line.replace("$ROOT", ROOT) for line in body]
    pwl = " ".join(f"{t:.6e} {v:.9f}" for t, v in ramp_points(levels))
    stand_in = "\n".join([
        ".subckt integrator VDD VSS VH VB0F VB1F RST RSTB WIDE WIDEB ARM ARMB RUN RUNB IB RAMP",
        f"Vramp RAMP VSS pwl({pwl})",
        "Rib IB VSS 100k",
        ".ends integrator",
    ])
    text = "\n".join([lines[0], ".param vdd=1.8", KIT, stand_in, *body])
    path = tmp_path / "int_start_stand_in.sp"
    path.write_text(text + "\n")
    return run_deck(path)


def expected(levels):
    levels = np.asarray(levels)
    step = (levels[0] - levels[-1]) / (levels.size - 1)
    inl, dnl = rm.linearity(levels, lsb=step)
    return abs(rm.worst(inl)[0]), abs(rm.worst(dnl)[0]), dnl[0]


def steps_to_levels(steps, start=1.2995):
    return start - LSB * np.concatenate(([0.0], np.cumsum(steps)))


def test_a_wide_step_gives_its_dnl_and_the_inl_after_it(tmp_path):
    steps = np.ones(32)
    steps[10] = 1.3
    levels = steps_to_levels(steps)
    code, figures = run(tmp_path, levels)
    assert code == 0
    inl, dnl, dnl0 = expected(levels)
    assert dnl == pytest.approx(0.28793, abs=1e-4)
    assert inl == pytest.approx(0.19505, abs=1e-4)
    assert figures["dnl_first_lsb"] == pytest.approx(dnl, abs=2e-3)
    assert figures["inl_first_lsb"] == pytest.approx(inl, abs=2e-3)
    assert figures["dnl_first_signed_lsb"] > 0
    assert figures["dnl_code0_lsb"] == pytest.approx(dnl0, abs=2e-3)
    assert figures["first_step_uv"] == pytest.approx(1e6 * LSB * 32.3 / 32, rel=1e-3)


@pytest.mark.parametrize("order", ["narrow_last", "narrow_first"])
def test_the_worst_dnl_is_picked_by_magnitude_in_either_order(tmp_path, order):
    steps = np.ones(32)
    wide, narrow = (3, 20) if order == "narrow_last" else (20, 3)
    steps[wide] = 1.1
    steps[narrow] = 0.75
    levels = steps_to_levels(steps)
    code, figures = run(tmp_path, levels)
    assert code == 0
    inl, dnl, _ = expected(levels)
    assert figures["dnl_first_lsb"] == pytest.approx(dnl, abs=2e-3)
    assert figures["dnl_first_signed_lsb"] < 0
    assert figures["inl_first_lsb"] == pytest.approx(inl, abs=2e-3)


def test_a_slow_first_code_shows_at_code_0(tmp_path):
    steps = np.ones(32)
    steps[0] = 0.8
    levels = steps_to_levels(steps)
    code, figures = run(tmp_path, levels)
    assert code == 0
    _, dnl, dnl0 = expected(levels)
    assert dnl0 < -0.19
    assert figures["dnl_code0_lsb"] == pytest.approx(dnl0, abs=2e-3)
    assert figures["dnl_first_lsb"] == pytest.approx(dnl, abs=2e-3)


def test_a_ramp_that_stands_still_fails(tmp_path):
    levels = np.full(33, 1.2995)
    code, figures = run(tmp_path, levels)
    assert code != 0
    assert "dnl_first_lsb" not in figures
