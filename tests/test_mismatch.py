"""Tests of the mismatch bench's deck handling, parameter mapping and figures, with known answers."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import mismatch  # noqa: E402


def test_slope_error_of_a_high_start_and_a_high_end():
    assert mismatch.slope_error_pct(1.3008, 0.0) == pytest.approx(0.1, abs=1e-9)
    assert mismatch.slope_error_pct(1.3, 0.8e-3) == pytest.approx(-0.1, abs=1e-9)
    assert mismatch.slope_error_pct(1.3008, 0.8e-3) == pytest.approx(0.0, abs=1e-9)


SHARES = {1: 0.5, 2: 1.0}


def transfer(gain, resid, droop, fine_gain=None, fine_dvfb=0.0):
    """err_xfr's figures as the bench prints them: the residual and the droop with their own signs. The fine state
    has the same residual and droop, and a quarter of the gain unless given."""
    fine_gain = 0.27 * gain if fine_gain is None else fine_gain
    lines = [f"xfr_gain = {gain}", f"resid_mv = {resid * 1e3}", f"droop_uv = {droop * 1e6}",
             f"xfr_gain_fine = {fine_gain}", f"resid_fine_mv = {resid * 1e3}", f"droop_fine_uv = {droop * 1e6}",
             f"fine_dvfb_mv = {fine_dvfb * 1e3}"]
    lines += [f"xfr_settle {cycles} {share}" for cycles, share in SHARES.items()]
    lines += [f"xfr_settle_fine {cycles} {share}" for cycles, share in SHARES.items()]
    return mismatch.lm.transfer("\n".join(lines))


def test_fine_step_through_the_vco_and_the_forward_line():
    # 1 mV on VFB at 18 MHz/V and -80 mV/MHz is 1.44 mV down at the end; the sign follows VFB's
    parameters = {"fine_dvfb": 1e-3, "b": -80e-9}
    assert mismatch.fine_step_mv(parameters, 18e6) == pytest.approx(-1.44, rel=1e-9)
    assert mismatch.fine_step_mv({**parameters, "fine_dvfb": -0.5e-3}, 18e6) == pytest.approx(0.72, rel=1e-9)


def test_parameters_carry_the_transfer_signs():
    parameters = mismatch.loop_parameters(transfer(0.6, 0.5e-3, 2e-6), 1.02, 1.2999)
    assert parameters["g"] == 0.6
    assert parameters["g_fine"] == pytest.approx(0.162)
    assert parameters["e_res"] == pytest.approx(-0.5e-3)
    assert parameters["d"] == pytest.approx(-2e-6)
    assert parameters["a"] == 1.2999
    assert parameters["b"] < 0
    nominal = mismatch.loop_parameters(transfer(0.6, 0.0, 0.0), 1.0, 1.3)["b"]
    assert parameters["b"] == pytest.approx(1.02 * nominal)
    assert nominal == pytest.approx(-8192e-9 * 0.8 * 122e-15 / 9.96e-12, rel=1e-9)


@pytest.mark.parametrize("resid, droop, gain, settled_mv, track_mv", [
    (0.5e-3, 0.0, 0.625, -0.5, -0.5),
    (-0.3e-3, 0.0, 0.625, 0.3, 0.3),
    (0.0, 0.2e-3, 0.625, -0.32, -0.2 / (0.27 * 0.625)),
    (0.0, 0.5e-3, 0.625, -0.8, -0.5 / (0.27 * 0.625)),
    (0.0, -0.5e-3, 0.5, 1.0, 0.5 / (0.27 * 0.5)),
])
def test_settled_end_from_the_loop_model(tmp_path, resid, droop, gain, settled_mv, track_mv):
    xfr = transfer(gain, resid, droop)
    result = mismatch.loop(str(tmp_path), mismatch.loop_parameters(xfr, 1.0, 1.3), xfr)
    assert result["figures"]["settled_error_mv"] == pytest.approx(settled_mv, rel=1e-5)
    # in fine the droop is divided by the smaller gain; a settled point outside 2.0 mV never locks
    assert result["figures"]["settled_error_track_mv"] == pytest.approx(track_mv, rel=1e-5)
    if abs(track_mv) <= 2.0:
        assert result["status"] == 0 and int(result["lock"]) >= 0
    else:
        assert result["status"] != 0 and result["lock"] == "never"


def test_loop_model_failure_gives_a_status(tmp_path):
    xfr = transfer(-0.6, 0.0, 0.0)
    result = mismatch.loop(str(tmp_path), mismatch.loop_parameters(xfr, 1.0, 1.3), xfr)
    assert result["status"] != 0
    assert result["lock"] == "never"


def test_vco_stand_in_covers_the_window_and_rises():
    curve = mismatch.vco_curve()
    assert curve[0][0] == mismatch.VFB_WINDOW[0] and curve[-1][0] == mismatch.VFB_WINDOW[1]
    assert all(later[1] > earlier[1] for earlier, later in zip(curve, curve[1:]))


def test_bench_deck_keeps_the_wrapper_and_drops_the_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt integrator_core A\n.ends\n.subckt integrator_az A\n.ends\n")
    corner = {"header": "/h/header.spice", "netlist": str(netlist)}
    text = mismatch.deck_from_bench(corner, "int_start")
    lines = text.splitlines()
    assert lines[0].startswith("int_start")
    assert lines[1] == ".include /h/header.spice" and lines[2] == f".include {netlist}"
    assert f".include {ROOT}/blocks/integrator.spice" in lines
    assert not any("integrator_core.spice" in line or "integrator_az.spice" in line for line in lines)
    assert "$ROOT" not in text


def test_missing_figure_fails():
    with pytest.raises(mismatch.MismatchError, match="resid_mv"):
        mismatch.need({"xfr_gain": 0.6, "droop_uv": 1.0}, ["xfr_gain", "resid_mv", "droop_uv"], "err_xfr")


def test_script_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "mismatch.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
