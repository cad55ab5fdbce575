"""Tests of the loop model under the sequencer, run in Icarus, on loops with known answers."""

import math
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/seq.sv", "model/gabramp_model.sv", "model/model_tb.sv"]

# a linear loop: f = 10 MHz + 10 MHz/V (VFB - 0.85), V_end falls 80 mV a MHz, so L = G |b| K
SLOPE_B = -80e-9
GAIN_K = 10e6
LINEAR = {
    "a": 0.5 + 80e-9 * 10e6,
    "b": SLOPE_B,
    "code0_a": 1.2945,
    "code0_b": -0.5e-9,
    "vh": 1.3,
    "vl": 0.5,
    "g": 0.625,
    "e_res": 0.0,
    "d": 0.0,
    "v_lo": 0.45,
    "v_hi": 1.25,
    "vpre": 0.85 - 20e-3 / 0.8,
}
SHARES = {1: -0.8, 2: 0.25, 3: 0.6, 4: 0.9, 5: 1.0}
FINE_SHARES = {1: -0.5, 2: 0.1, 3: 0.3, 4: 0.7, 5: 1.0}
FINE_NAMES = ("g_fine", "e_res_fine", "d_fine", "fine_dvfb")
FINE_RAMP = 8  # the first ramp in fine, in period N_ACQ + 1


def linear_curve():
    return [(0.40 + 0.05 * i, 10e6 + GAIN_K * (0.40 + 0.05 * i - 0.85)) for i in range(19)]


def compile_model(folder, n_xfr=None):
    """The model and the sequencer; n_xfr compiles them against a copy of the counts with that transfer length."""
    package = os.path.join(ROOT, "rtl", "seq_pkg.sv")
    if n_xfr is not None:
        text = open(package).read()
        text, count = re.subn(r"(localparam int N_XFR\s*=\s*)\d+;", rf"\g<1>{n_xfr};", text)
        assert count == 1
        package = os.path.join(folder, "seq_pkg.sv")
        with open(package, "w") as handle:
            handle.write(text)
    vvp = os.path.join(folder, "model_tb.vvp")
    environment = {key: value for key, value in os.environ.items() if key not in ("TEMP", "TMP")}
    subprocess.run(["iverilog", "-g2012", "-o", vvp, package] + [os.path.join(ROOT, s) for s in SOURCES],
                   check=True, env=environment)
    return vvp


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return compile_model(str(tmp_path_factory.mktemp("model")))


def text_of(parameters, curve, shares, fine_shares=None):
    """A parameter file; the fine state repeats the acquisition's gain, residual, droop and shares unless given."""
    parameters = {"g_fine": parameters["g"], "e_res_fine": parameters["e_res"], "d_fine": parameters["d"],
                  "fine_dvfb": 0.0, **parameters}
    lines = ["version 2"] + [f"{name} {value!r}" for name, value in parameters.items()]
    lines += [f"f {vfb!r} {frequency!r}" for vfb, frequency in curve]
    lines += [f"x {cycles} {share!r}" for cycles, share in shares.items()]
    lines += [f"xf {cycles} {share!r}" for cycles, share in (fine_shares or shares).items()]
    return "\n".join(lines) + "\n"


def run(model, tmp_path, parameters=None, curve=None, shares=None, text=None, periods=30, plusargs=(),
        fine_shares=None):
    path = tmp_path / "parameters.txt"
    if text is None:
        text = text_of(parameters, curve or linear_curve(), shares or SHARES, fine_shares)
    path.write_text(text)
    result = subprocess.run(["vvp", "-n", model, f"+model={path}", f"+periods={periods}", *plusargs],
                            capture_output=True, text=True)
    errors = [float(value) for value in re.findall(r"^period \d+: .* error_mv (\S+)$", result.stdout, re.M)]
    vfbs = [float(value) for value in re.findall(r"^period \d+: vfb_v (\S+)", result.stdout, re.M)]
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, errors, vfbs, figures


def loop_gain(parameters):
    return parameters["g"] * abs(parameters["b"]) * GAIN_K


def test_linear_loop_error_falls_by_one_less_loop_gain(model, tmp_path):
    result, errors, _, figures = run(model, tmp_path, LINEAR)
    assert result.returncode == 0, result.stdout
    gain = loop_gain(LINEAR)
    assert float(figures["loop_gain"]) == pytest.approx(gain, rel=2e-3)
    assert errors[0] == pytest.approx(20.0, rel=1e-4)
    for n in range(1, 6):
        assert errors[n] == pytest.approx(errors[0] * (1 - gain) ** n, rel=5e-3, abs=5e-3)
    expected = next(n for n in range(30) if 20.0 * (1 - gain) ** n <= 2.0)
    assert int(figures["lock_periods"]) == expected


def test_overshooting_loop_alternates_in_sign(model, tmp_path):
    parameters = dict(LINEAR, g=1.75)
    result, errors, _, _ = run(model, tmp_path, parameters)
    assert result.returncode == 0, result.stdout
    assert loop_gain(parameters) == pytest.approx(1.4)
    for n in range(1, 5):
        assert errors[n] == pytest.approx(errors[0] * (1 - 1.4) ** n, rel=5e-3, abs=5e-3)
    assert errors[1] < 0 < errors[2]


def test_settled_error_from_residual_and_droop(model, tmp_path):
    parameters = dict(LINEAR, e_res=0.4e-3, d=0.3e-3)
    result, errors, _, figures = run(model, tmp_path, parameters)
    assert result.returncode == 0, result.stdout
    settled = 0.4 + 0.3 / 0.625
    assert float(figures["settled_error_mv"]) == pytest.approx(settled, rel=1e-6)
    assert errors[-1] == pytest.approx(settled, abs=1e-4)


def test_reversed_transfer_sign_diverges(model, tmp_path):
    result, errors, _, figures = run(model, tmp_path, dict(LINEAR, g=-0.625))
    assert result.returncode != 0
    assert figures.get("lock_periods") == "never"
    assert float(figures["loop_gain"]) < 0
    assert abs(errors[1]) > abs(errors[0]) and abs(errors[2]) > abs(errors[1])


def test_start_outside_the_window_fails_the_lock(model, tmp_path):
    result, _, _, figures = run(model, tmp_path, dict(LINEAR, vpre=0.42))
    assert result.returncode != 0
    assert figures.get("lock_periods") == "never"
    assert "outside the window" in result.stdout

    result, _, _, figures = run(model, tmp_path, dict(LINEAR, vpre=0.46))
    assert result.returncode == 0 and figures["lock_periods"] != "never"


def test_settled_point_beyond_the_clamp_never_locks(model, tmp_path):
    result, errors, vfbs, figures = run(model, tmp_path, dict(LINEAR, v_hi=0.80, vpre=0.70))
    assert result.returncode != 0
    assert figures.get("lock_periods") == "never"
    assert errors[-1] > 2.0
    assert max(vfbs) == pytest.approx(0.80, abs=1e-9)


def test_exponential_curve_is_followed_between_points(model, tmp_path):
    curve = [(0.4 + 0.1 * i, 10e6 * math.exp(1.8 * (0.4 + 0.1 * i - 0.85))) for i in range(10)]
    parameters = dict(LINEAR, vpre=0.8733, a=1.0, b=-1e-8)
    result, errors, _, _ = run(model, tmp_path, parameters, curve, periods=1)
    frequency = (1.0 - 0.5 - errors[0] * 1e-3) / 1e-8
    assert frequency == pytest.approx(10e6 * math.exp(1.8 * (0.8733 - 0.85)), rel=1e-6)


@pytest.mark.parametrize("vfb", [0.85, 0.90, 0.95, 0.60])
def test_linear_curve_read_between_points_a_tenth_of_a_volt_apart(model, tmp_path, vfb):
    # f linear in VFB bends ln f; linear interpolation in ln f would read up to 0.66 % low half-way
    curve = [(0.5 + 0.1 * i, 10e6 * (1 + 2.4 * (0.5 + 0.1 * i - 0.85))) for i in range(9)]
    parameters = dict(LINEAR, vpre=vfb, a=1.0, b=-1e-8, v_lo=0.5)
    result, errors, _, _ = run(model, tmp_path, parameters, curve, periods=1)
    frequency = (1.0 - 0.5 - errors[0] * 1e-3) / 1e-8
    exact = 10e6 * (1 + 2.4 * (vfb - 0.85))
    assert frequency == pytest.approx(exact, rel=1e-3)


def test_code_levels_follow_the_forward_lines(model, tmp_path):
    # at a point of the curve, where f is exactly 10 MHz
    result, errors, _, _ = run(model, tmp_path, dict(LINEAR, vpre=0.85), periods=1)
    assert errors[0] * 1e-3 == pytest.approx(LINEAR["a"] + SLOPE_B * 10e6 - 0.5, abs=1e-9)


def test_start_from_a_frequency_offset_and_from_an_end_error(model, tmp_path):
    result, _, vfbs, figures = run(model, tmp_path, LINEAR, plusargs=["+f0_start_pct=-25"])
    settled = float(figures["settled_f0_mhz"]) * 1e6
    assert 10e6 + GAIN_K * (vfbs[0] - 0.85) == pytest.approx(0.75 * settled, rel=1e-6)
    result, errors, _, _ = run(model, tmp_path, LINEAR, periods=2, plusargs=["+end_start_mv=-7.5"])
    assert errors[0] == pytest.approx(-7.5, abs=1e-6)


@pytest.mark.parametrize("cycles", [2, 3])
def test_transfer_cut_short_moves_only_its_share(tmp_path, cycles):
    short = compile_model(str(tmp_path), n_xfr=cycles)
    result, errors, _, _ = run(short, tmp_path, LINEAR, periods=4)
    gain = loop_gain(LINEAR) * SHARES[cycles]
    for n in range(1, 4):
        assert errors[n] == pytest.approx(errors[0] * (1 - gain) ** n, rel=5e-3, abs=5e-3)


def test_transfer_longer_than_the_table_moves_the_whole_step(tmp_path):
    # the table ends at 5 cycles; the sequencer's own 61-cycle pulse takes the whole step
    long = compile_model(str(tmp_path))
    result, errors, _, _ = run(long, tmp_path, LINEAR, periods=3)
    assert errors[1] == pytest.approx(errors[0] * (1 - loop_gain(LINEAR)), rel=5e-3)


# the fine state

# acquisition at L = 0.5; fine at L = 0.2, which settles 0.6 mV off VL, and joins with a 10 mV step of VFB, which
# moves V_end by -8 mV
FINE = dict(LINEAR, g_fine=0.25, e_res_fine=0.2e-3, d_fine=0.1e-3, fine_dvfb=10e-3)


def fine_loop_gain(parameters):
    return parameters["g_fine"] * abs(parameters["b"]) * GAIN_K


def test_fine_state_steps_at_its_edge_and_settles_with_its_own_gain(model, tmp_path):
    result, errors, vfbs, figures = run(model, tmp_path, FINE)
    assert result.returncode == 0, result.stdout
    gain, track = loop_gain(FINE), fine_loop_gain(FINE)
    assert (gain, track) == (pytest.approx(0.5), pytest.approx(0.2))
    assert float(figures["loop_gain"]) == pytest.approx(gain, rel=2e-3)
    assert float(figures["loop_gain_track"]) == pytest.approx(track, rel=2e-3)
    assert float(figures["settled_error_mv"]) == pytest.approx(0.0, abs=1e-9)
    assert float(figures["settled_error_track_mv"]) == pytest.approx(0.2 + 0.1 / 0.25, rel=1e-6)
    assert int(figures["acquisition_periods"]) == FINE_RAMP

    # acquisition from 20 mV, then the step on the ramp of period 9 and no earlier
    for n in range(1, FINE_RAMP):
        assert errors[n] == pytest.approx(20.0 * (1 - gain) ** n, rel=5e-3, abs=5e-3)
    step = vfbs[FINE_RAMP] - vfbs[FINE_RAMP - 1] - FINE["g"] * errors[FINE_RAMP - 1] * 1e-3
    assert step == pytest.approx(10e-3, abs=1e-6)
    assert errors[FINE_RAMP] == pytest.approx(errors[FINE_RAMP - 1] * (1 - gain) - 8.0, abs=5e-3)

    # in fine the error falls towards its own settled point by 1 - L_track a period
    settled = 0.6
    for n in range(FINE_RAMP + 1, 30):
        expected = settled + (errors[FINE_RAMP] - settled) * (1 - track) ** (n - FINE_RAMP)
        assert errors[n] == pytest.approx(expected, abs=5e-3)

    # lock counts through the edge: the step leaves the window until the error is back inside 2 mV
    outside = [n for n in range(30) if abs(errors[n]) > 2.0]
    assert int(figures["lock_periods"]) == outside[-1] + 1
    assert int(figures["lock_periods"]) > FINE_RAMP + 1


def test_step_of_the_other_sign_at_the_fine_edge(model, tmp_path):
    result, errors, _, _ = run(model, tmp_path, dict(FINE, fine_dvfb=-5e-3))
    assert result.returncode == 0, result.stdout
    assert errors[FINE_RAMP] == pytest.approx(errors[FINE_RAMP - 1] * (1 - loop_gain(FINE)) + 4.0, abs=5e-3)


@pytest.mark.parametrize("cycles", [2, 3])
def test_transfer_cut_short_moves_the_share_of_its_state(tmp_path, cycles):
    short = compile_model(str(tmp_path), n_xfr=cycles)
    result, errors, _, _ = run(short, tmp_path, dict(FINE, e_res_fine=0.0, d_fine=0.0), periods=20,
                               fine_shares=FINE_SHARES)
    gain = loop_gain(FINE) * SHARES[cycles]
    track = fine_loop_gain(FINE) * FINE_SHARES[cycles]
    for n in range(1, 4):
        assert errors[n] == pytest.approx(errors[0] * (1 - gain) ** n, rel=5e-3, abs=5e-3)
    for n in range(FINE_RAMP + 1, FINE_RAMP + 6):
        assert errors[n] == pytest.approx(errors[FINE_RAMP] * (1 - track) ** (n - FINE_RAMP), rel=5e-3, abs=5e-3)


def test_run_too_short_after_the_fine_edge_is_not_judged(model, tmp_path):
    # 16 periods leave eight ramps in fine; 15 leave seven, which cannot show the lock held through the edge
    result, _, _, figures = run(model, tmp_path, LINEAR, periods=16)
    assert result.returncode == 0, result.stdout
    assert figures["lock_periods"] == "4"
    result, errors, _, figures = run(model, tmp_path, LINEAR, periods=15)
    assert len(errors) == 15
    assert result.returncode != 0
    assert "lock_periods" not in figures
    assert "ramps after fine rose" in result.stdout + result.stderr


def test_fine_settled_point_beyond_the_clamp_never_locks(model, tmp_path):
    # acquisition settles at 0 mV; fine's droop puts its settled point below the window's low end
    result, errors, _, figures = run(model, tmp_path, dict(FINE, d_fine=-0.2, fine_dvfb=0.0, e_res_fine=0.0))
    assert result.returncode != 0
    assert figures.get("lock_periods") == "never"
    assert abs(errors[FINE_RAMP - 1]) < 2.0 and abs(errors[-1]) > 2.0


@pytest.mark.parametrize("change", [
    lambda text: text.replace("g 0.625\n", ""),
    lambda text: text.replace("d 0.0\n", "d 0.0\nd 0.0\n"),
    lambda text: text.replace("g 0.625\n", "g 0.625x\n"),
    lambda text: text.replace("g 0.625\n", "g nan\n"),
    lambda text: text.replace("vl 0.5\n", "vl\n"),
    lambda text: text.replace("vl 0.5\n", "vl 0.5 0.6\n"),
    lambda text: text.replace("vl 0.5\n", "v_l 0.5\n"),
    lambda text: text.replace("version 2\n", "version 1\n"),
    lambda text: text.replace("version 2\n", ""),
    lambda text: text + "f 0.9 -1e6\n",
    lambda text: "".join(line for line in text.splitlines(True) if not line.startswith("f ")),
    lambda text: text.replace("x 3 0.6\n", ""),
    lambda text: text.replace("x 5 1.0\n", "x 5 0.97\n"),
    lambda text: text.replace("x 2 0.25\n", "x 2.5 0.25\n"),
    lambda text: "".join(line for line in text.splitlines(True) if not line.startswith("x ")),
    lambda text: text.replace("g_fine 0.625\n", ""),
    lambda text: text.replace("e_res_fine 0.0\n", ""),
    lambda text: text.replace("d_fine 0.0\n", ""),
    lambda text: text.replace("fine_dvfb 0.0\n", ""),
    lambda text: text.replace("g_fine 0.625\n", "g_fine 0.625;\n"),
    lambda text: text.replace("e_res_fine 0.0\n", "e_res_fine inf\n"),
    lambda text: text.replace("fine_dvfb 0.0\n", "fine_dvfb 0.0 0.0\n"),
    lambda text: text.replace("fine_dvfb 0.0\n", "fine_dvfb 0.0\nfine_dvfb 0.0\n"),
    lambda text: "".join(line for line in text.splitlines(True) if not line.startswith("xf ")),
    lambda text: text.replace("xf 3 0.6\n", ""),
    lambda text: text.replace("xf 5 1.0\n", "xf 5 0.97\n"),
    lambda text: text.replace("xf 2 0.25\n", "xf two 0.25\n"),
    lambda text: text.replace("xf 2 0.25\n", "xf 2 0.25\nxf 2 0.25\n"),
], ids=["missing", "repeated", "trailing", "nan", "no_value", "two_values", "unknown", "version_1", "no_version",
        "negative_frequency", "no_curve", "share_gap", "share_end", "share_fraction", "no_shares",
        "no_g_fine", "no_e_res_fine", "no_d_fine", "no_fine_dvfb", "garbled_g_fine", "infinite_e_res_fine",
        "two_fine_dvfb", "repeated_fine_dvfb", "no_fine_shares", "fine_share_gap", "fine_share_end",
        "fine_share_garbled", "fine_share_repeated"])
def test_bad_parameter_file_fails(model, tmp_path, change):
    good = text_of(LINEAR, linear_curve(), SHARES)
    assert change(good) != good
    result, _, _, _ = run(model, tmp_path, text=change(good))
    assert result.returncode != 0
    assert "gabramp_model:" in result.stdout + result.stderr


def test_missing_parameter_file_fails(model, tmp_path):
    result = subprocess.run(["vvp", "-n", model, f"+model={tmp_path / 'absent.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    result = subprocess.run(["vvp", "-n", model], capture_output=True, text=True)
    assert result.returncode != 0
