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


def text_of(parameters, curve, shares):
    lines = ["version 1"] + [f"{name} {value!r}" for name, value in parameters.items()]
    lines += [f"f {vfb!r} {frequency!r}" for vfb, frequency in curve]
    lines += [f"x {cycles} {share!r}" for cycles, share in shares.items()]
    return "\n".join(lines) + "\n"


def run(model, tmp_path, parameters=None, curve=None, shares=None, text=None, periods=30, plusargs=()):
    path = tmp_path / "parameters.txt"
    path.write_text(text if text is not None else text_of(parameters, curve or linear_curve(), shares or SHARES))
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


@pytest.mark.parametrize("change", [
    lambda text: text.replace("g 0.625\n", ""),
    lambda text: text.replace("d 0.0\n", "d 0.0\nd 0.0\n"),
    lambda text: text.replace("g 0.625\n", "g 0.625x\n"),
    lambda text: text.replace("g 0.625\n", "g nan\n"),
    lambda text: text.replace("vl 0.5\n", "vl\n"),
    lambda text: text.replace("vl 0.5\n", "vl 0.5 0.6\n"),
    lambda text: text.replace("vl 0.5\n", "v_l 0.5\n"),
    lambda text: text.replace("version 1\n", "version 2\n"),
    lambda text: text + "f 0.9 -1e6\n",
    lambda text: "".join(line for line in text.splitlines(True) if not line.startswith("f ")),
    lambda text: text.replace("x 3 0.6\n", ""),
    lambda text: text.replace("x 5 1.0\n", "x 5 0.97\n"),
    lambda text: text.replace("x 2 0.25\n", "x 2.5 0.25\n"),
    lambda text: "".join(line for line in text.splitlines(True) if not line.startswith("x ")),
], ids=["missing", "repeated", "trailing", "nan", "no_value", "two_values", "unknown", "version",
        "negative_frequency", "no_curve", "share_gap", "share_end", "share_fraction", "no_shares"])
def test_bad_parameter_file_fails(model, tmp_path, change):
    good = text_of(LINEAR, linear_curve(), SHARES)
    result, _, _, _ = run(model, tmp_path, text=change(good))
    assert result.returncode != 0
    assert "gabramp_model:" in result.stdout + result.stderr


def test_missing_parameter_file_fails(model, tmp_path):
    result = subprocess.run(["vvp", "-n", model, f"+model={tmp_path / 'absent.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    result = subprocess.run(["vvp", "-n", model], capture_output=True, text=True)
    assert result.returncode != 0
