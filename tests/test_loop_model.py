"""Tests of the model's parameters read from block runs, with known answers and broken inputs."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import lock  # noqa: E402
import loop_model as lm  # noqa: E402


def xfr_output(gain=0.66, resid_mv=-0.11, droop_uv=0.44, shares=((1, -0.8), (2, 0.4), (3, 1.0)),
               fine=(0.18, 0.07, -0.9, 0.012), shares_fine=((1, -0.5), (2, 0.7), (3, 1.0))):
    lines = ["run a: vend 0.52 dvfb 0.0133", f"xfr_gain = {gain}", f"resid_mv = {resid_mv}", f"droop_uv = {droop_uv}"]
    lines += [f"{name} = {value}" for name, value in
              zip(("xfr_gain_fine", "resid_fine_mv", "droop_fine_uv", "fine_dvfb_mv"), fine)]
    lines += [f"xfr_settle {cycles} {share}" for cycles, share in shares]
    lines += [f"xfr_settle_fine {cycles} {share}" for cycles, share in shares_fine]
    return "\n".join(lines) + "\n"


def test_transfer_takes_the_model_signs():
    xfr = lm.transfer(xfr_output())
    assert xfr["g"] == pytest.approx(0.66)
    assert xfr["e_res"] == pytest.approx(0.11e-3)
    assert xfr["d"] == pytest.approx(-0.44e-6)
    assert xfr["shares"] == {1: -0.8, 2: 0.4, 3: 1.0}
    assert xfr["g_fine"] == pytest.approx(0.18)
    assert xfr["e_res_fine"] == pytest.approx(-0.07e-3)
    assert xfr["d_fine"] == pytest.approx(0.9e-6)
    assert xfr["fine_dvfb"] == pytest.approx(12e-6)
    assert xfr["shares_fine"] == {1: -0.5, 2: 0.7, 3: 1.0}
    # the two tables are kept apart
    assert lm.share_table(xfr_output(), "xfr_settle", "run") == {1: -0.8, 2: 0.4, 3: 1.0}


@pytest.mark.parametrize("text", [
    xfr_output().replace("xfr_gain = 0.66\n", ""),
    xfr_output(shares=()),
    xfr_output(shares=((1, 0.5), (3, 1.0))),
    xfr_output(shares=((1, 0.5), (1, 0.6), (2, 1.0))),
    xfr_output(shares=((1, 0.5), (2.5, 1.0))),
    xfr_output().replace("xfr_settle 2 0.4", "xfr_settle 2 0.4x"),
    xfr_output().replace("xfr_gain_fine = 0.18\n", ""),
    xfr_output().replace("fine_dvfb_mv = 0.012\n", ""),
    xfr_output(shares_fine=()),
    xfr_output(shares_fine=((1, 0.5), (3, 1.0))),
], ids=["no_gain", "no_shares", "gap", "repeated", "fraction", "garbled", "no_fine_gain", "no_fine_step",
        "no_fine_shares", "fine_gap"])
def test_transfer_refuses_a_broken_run(text):
    with pytest.raises(lm.ModelError):
        lm.transfer(text)


def test_swing_and_window():
    assert lm.swing("swing_high_v = 1.46\nswing_low_v = 0.35\n") == (0.35, 1.46)
    assert lm.window(0.35, 1.46, [0.45, 0.85, 1.25]) == (0.45, 1.25)
    assert lm.window(0.55, 1.10, [0.45, 0.85, 1.25]) == (0.55, 1.10)
    with pytest.raises(lm.ModelError):
        lm.swing("swing_high_v = 0.35\nswing_low_v = 1.46\n")
    with pytest.raises(lm.ModelError):
        lm.swing("swing_low_v = 0.35\n")
    with pytest.raises(lm.ModelError):
        lm.window(1.3, 1.46, [0.45, 0.85, 1.25])


def test_parameter_file_round_trip_runs_the_model(tmp_path):
    values = {"a": 1.3, "b": -80e-9, "code0_a": 1.3, "code0_b": 0.0, "vh": 1.3, "vl": 0.5, "g": 0.625,
              "e_res": 0.0, "d": 0.0, "v_lo": 0.45, "v_hi": 1.25, "vpre": 0.85, "g_fine": 0.17, "e_res_fine": 0.0,
              "d_fine": 0.0, "fine_dvfb": 0.0}
    curve = [(0.45 + 0.1 * i, 10e6 * (1 + 1.0 * (0.45 + 0.1 * i - 0.85))) for i in range(9)]
    path = str(tmp_path / "parameters.txt")
    shares = {"shares": {1: 0.3, 2: 1.0}, "shares_fine": {1: 0.2, 2: 1.0}}
    lm.write_parameters(path, values, curve, shares)
    assert open(path).read().startswith("version 2\n")
    result = lm.run_model(str(tmp_path), path, "model", 20, ("f0_start_pct", -10))
    assert result["status"] == 0, open(result["log"]).read()
    assert len(result["rows"]) == 20 and result["rows"][0]["f0_mhz"] == pytest.approx(9.0, rel=1e-4)
    assert result["lock"].isdigit()
    with pytest.raises(lm.ModelError):
        lm.write_parameters(path, {**values, "g": float("nan")}, curve, shares)
    with pytest.raises(lm.ModelError):
        lm.write_parameters(path, {key: value for key, value in values.items() if key != "d"}, curve, shares)
    with pytest.raises(lm.ModelError):
        lm.write_parameters(path, {key: value for key, value in values.items() if key != "g_fine"}, curve, shares)


def test_slope_runs_give_the_forward_line():
    # 0.1 V/us at 10 MHz through the origin of f0, level 1.2 V a microsecond in
    outputs = [f"slope_v_per_us = {0.1 * f0 / 10e6}\nlevel_one_v = 1.2\n" for f0 in lm.SLOPE_F0]
    values = lm.forward_estimate(outputs)
    remaining = (1180 - 144) * 8e-9 - 1e-6
    assert values["b"] == pytest.approx(-0.1e6 / 10e6 * remaining, rel=1e-9)
    assert values["a"] == pytest.approx(1.2, abs=1e-9)
    with pytest.raises(lm.ModelError):
        lm.forward_estimate(["slope_v_per_us = 0.1\n", "level_one_v = 1.2\n"])


def test_lock_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "lock.py")], capture_output=True,
                            text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "lock_periods" not in result.stdout


def test_lock_count_of_a_loop_that_never_locks_is_the_run_length():
    rows = [{"period": n} for n in range(100)]
    assert lock.lock_count({"lock": "3", "status": 0, "rows": rows, "log": "x"}, 100) == (3, None)
    periods, note = lock.lock_count({"lock": "never", "status": 1, "rows": rows, "log": "x"}, 100)
    assert periods == 100 and "no lock" in note
    # a run that stopped early, or printed no count, is a failure and no figure
    for result in ({"lock": "never", "status": 1, "rows": rows[:5], "log": "x"},
                   {"lock": None, "status": 1, "rows": [], "log": "x"},
                   {"lock": "2x", "status": 0, "rows": rows, "log": "x"}):
        with pytest.raises(lm.ModelError):
            lock.lock_count(result, 100)
