"""Tests of the loop core of the model, run in Icarus, on loops with known answers."""

import math
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "model", "loop_core.sv")

# a linear loop: f = 10 MHz + 10 MHz/V (VFB - 0.85), V_end falls 80 mV a MHz, so L = G |b| K
SLOPE_B = -80e-9
GAIN_K = 10e6
LINEAR = {
    "a": 0.5 + 80e-9 * 10e6,
    "b": SLOPE_B,
    "vl": 0.5,
    "g": 0.625,
    "e_res": 0.0,
    "d": 0.0,
    "v_lo": 0.45,
    "v_hi": 1.25,
    "vfb_start": 0.85 - 20e-3 / 0.8,
    "periods": 30,
}


def linear_curve():
    return [(0.40 + 0.05 * i, 10e6 + GAIN_K * (0.40 + 0.05 * i - 0.85)) for i in range(19)]


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    vvp = str(tmp_path_factory.mktemp("model") / "loop_core.vvp")
    environment = {key: value for key, value in os.environ.items() if key not in ("TEMP", "TMP")}
    subprocess.run(["iverilog", "-g2012", "-o", vvp, SOURCE], check=True, env=environment)
    return vvp


def write(path, parameters, curve, extra=""):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value!r}\n")
        for vfb, frequency in curve:
            handle.write(f"f {vfb!r} {frequency!r}\n")
        handle.write(extra)


def run(model, tmp_path, parameters, curve=None, extra="", text=None):
    path = tmp_path / "parameters.txt"
    if text is None:
        write(path, parameters, curve or linear_curve(), extra)
    else:
        path.write_text(text)
    result = subprocess.run(["vvp", "-n", model, f"+params={path}"], capture_output=True, text=True)
    errors = [float(value) for value in re.findall(r"^period \d+: .* error_mv (\S+)$", result.stdout, re.M)]
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, errors, figures


def test_linear_loop_error_falls_by_one_less_loop_gain(model, tmp_path):
    result, errors, figures = run(model, tmp_path, LINEAR)
    assert result.returncode == 0, result.stdout
    loop_gain = LINEAR["g"] * abs(SLOPE_B) * GAIN_K
    assert float(figures["loop_gain"]) == pytest.approx(loop_gain, rel=2e-3)
    assert errors[0] == pytest.approx(20.0, rel=1e-4)
    for n in range(1, 6):
        assert errors[n] == pytest.approx(errors[0] * (1 - loop_gain) ** n, rel=5e-3, abs=5e-3)
    expected = next(n for n in range(30) if 20.0 * (1 - loop_gain) ** n <= 2.0)
    assert int(figures["lock_periods"]) == expected


def test_overshooting_loop_alternates_in_sign(model, tmp_path):
    parameters = dict(LINEAR, g=1.75)
    result, errors, figures = run(model, tmp_path, parameters)
    loop_gain = 1.75 * abs(SLOPE_B) * GAIN_K
    assert result.returncode == 0, result.stdout
    assert loop_gain == pytest.approx(1.4)
    for n in range(1, 5):
        assert errors[n] == pytest.approx(errors[0] * (1 - loop_gain) ** n, rel=5e-3, abs=5e-3)
    assert errors[1] < 0 < errors[2]


def test_settled_error_from_residual_and_droop(model, tmp_path):
    parameters = dict(LINEAR, e_res=0.4e-3, d=0.3e-3)
    result, errors, figures = run(model, tmp_path, parameters)
    assert result.returncode == 0, result.stdout
    settled = 0.4 + 0.3 / 0.625
    assert float(figures["settled_error_mv"]) == pytest.approx(settled, rel=1e-6)
    assert errors[-1] == pytest.approx(settled, abs=1e-4)


def test_reversed_transfer_sign_diverges(model, tmp_path):
    parameters = dict(LINEAR, g=-0.625)
    result, errors, figures = run(model, tmp_path, parameters)
    assert result.returncode != 0
    assert figures.get("lock_periods") == "never"
    assert float(figures["loop_gain"]) < 0
    assert abs(errors[1]) > abs(errors[0]) and abs(errors[2]) > abs(errors[1])


def test_start_outside_the_window_fails_the_lock(model, tmp_path):
    parameters = dict(LINEAR, vfb_start=0.42)
    result, _, figures = run(model, tmp_path, parameters)
    assert result.returncode != 0
    assert figures.get("lock_periods") == "never"
    assert "outside the window" in result.stdout

    inside = dict(LINEAR, vfb_start=0.46)
    result, _, figures = run(model, tmp_path, inside)
    assert result.returncode == 0 and figures["lock_periods"] != "never"


def test_settled_point_beyond_the_clamp_never_locks(model, tmp_path):
    parameters = dict(LINEAR, v_hi=0.80)
    result, errors, figures = run(model, tmp_path, parameters)
    assert result.returncode != 0
    assert figures.get("lock_periods") == "never"
    assert errors[-1] > 2.0


def test_exponential_curve_is_followed_between_points(model, tmp_path):
    curve = [(0.4 + 0.1 * i, 10e6 * math.exp(1.8 * (0.4 + 0.1 * i - 0.85))) for i in range(10)]
    parameters = dict(LINEAR, vfb_start=0.8733, periods=1, a=1.0, b=-1e-8)
    result, errors, _ = run(model, tmp_path, parameters, curve)
    frequency = (1.0 - 0.5 - errors[0] * 1e-3) / 1e-8
    assert frequency == pytest.approx(10e6 * math.exp(1.8 * (0.8733 - 0.85)), rel=1e-6)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("g 0.625\n", ""),
    lambda text: text.replace("d 0.0\n", "d 0.0\nd 0.0\n"),
    lambda text: text.replace("g 0.625\n", "g 0.625x\n"),
    lambda text: text.replace("g 0.625\n", "g nan\n"),
    lambda text: text.replace("vl 0.5\n", "vl\n"),
    lambda text: text.replace("vl 0.5\n", "vl 0.5 0.6\n"),
    lambda text: text.replace("vl 0.5\n", "v_l 0.5\n"),
    lambda text: text.replace("periods 30\n", "periods 2.5\n"),
    lambda text: text + "f 0.9 -1e6\n",
    lambda text: "".join(line for line in text.splitlines(True) if not line.startswith("f ")),
], ids=["missing", "repeated", "trailing", "nan", "no_value", "two_values", "unknown", "fraction",
        "negative_frequency", "no_curve"])
def test_bad_parameter_file_fails(model, tmp_path, change):
    path = tmp_path / "good.txt"
    write(path, LINEAR, linear_curve())
    result, _, _ = run(model, tmp_path, None, text=change(path.read_text()))
    assert result.returncode != 0
    assert "loop_core:" in result.stdout + result.stderr


def test_missing_parameter_file_fails(model, tmp_path):
    result = subprocess.run(["vvp", "-n", model, f"+params={tmp_path / 'absent.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
