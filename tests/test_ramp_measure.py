"""Tests of the ramp measurements on signals with known answers."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import bench  # noqa: E402
import ramp  # noqa: E402
import ramp_measure as rm  # noqa: E402

LSB = rm.LSB_V
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def ideal_levels(codes=1024, start=1.2945):
    return start - LSB * np.arange(codes)


# linearity

def test_straight_ramp_has_no_error():
    inl, dnl = rm.linearity(ideal_levels())
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9


def test_bow_gives_its_height_as_inl():
    codes = np.arange(1024)
    levels = ideal_levels() + 0.5 * LSB * np.sin(np.pi * codes / 1023)
    inl, _ = rm.linearity(levels)
    value, index = rm.worst(inl)
    assert value == pytest.approx(0.5, abs=1e-3)
    assert abs(index - 511.5) <= 1


def test_wide_step_gives_positive_dnl_at_its_code():
    levels = ideal_levels()
    levels[501:] -= 0.3 * LSB
    _, dnl = rm.linearity(levels)
    value, index = rm.worst(dnl)
    assert index == 500
    assert value == pytest.approx(0.3 - 0.3 / 1023, abs=1e-6)


def test_narrow_step_gives_negative_dnl():
    levels = ideal_levels()
    levels[201:] += 0.2 * LSB
    _, dnl = rm.linearity(levels)
    value, index = rm.worst(dnl)
    assert index == 200
    assert value == pytest.approx(-0.2 + 0.2 / 1023, abs=1e-6)


def test_lsb_scales_the_figures():
    levels = ideal_levels()
    levels[501:] -= 0.3 * LSB
    _, dnl_nominal = rm.linearity(levels)
    _, dnl_double = rm.linearity(levels, lsb=2 * LSB)
    assert rm.worst(dnl_double)[0] == pytest.approx(rm.worst(dnl_nominal)[0] / 2)


def test_rising_ramp_is_refused():
    with pytest.raises(rm.WaveformError):
        rm.linearity(ideal_levels()[::-1])


@pytest.mark.parametrize("levels", [[], [1.0, 0.9], [1.0, float("nan"), 0.8]])
def test_short_or_garbled_levels_are_refused(levels):
    with pytest.raises(rm.WaveformError):
        rm.linearity(levels)


# picking a worst

@pytest.mark.parametrize("values, expected", [
    ([0.2, -0.4], (-0.4, 1)),
    ([-0.4, 0.2], (-0.4, 0)),
    ([0.4, -0.2], (0.4, 0)),
    ([-0.2, 0.4], (0.4, 1)),
])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert rm.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(rm.WaveformError):
        rm.worst([])


# edges, sampling, frequency and means

def square(frequency, stop, points_per_period=200):
    time = np.linspace(0, stop, int(stop * frequency * points_per_period) + 1)
    value = np.where((time * frequency) % 1.0 < 0.5, 1.8, 0.0)
    return time, value


def test_edges_are_told_apart():
    time = np.array([0, 1, 1.1, 2, 2.1, 3, 3.1, 4.0])
    value = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    assert rm.nth_edge(time, value, 0.9, "rise", 1) == pytest.approx(1.05)
    assert rm.nth_edge(time, value, 0.9, "fall", 1) == pytest.approx(2.05)
    assert rm.nth_edge(time, value, 0.9, "rise", 2) == pytest.approx(3.05)
    with pytest.raises(rm.WaveformError):
        rm.nth_edge(time, value, 0.9, "fall", 2)


def test_frequency_of_known_square():
    time, value = square(10e6, 2e-6)
    assert rm.frequency(time, value, 0.9, 0, 2e-6) == pytest.approx(10e6, rel=1e-3)
    time, value = square(5e6, 2e-6)
    assert rm.frequency(time, value, 0.9, 0, 2e-6) == pytest.approx(5e6, rel=1e-3)


def test_mean_of_half_duty_pulse():
    time, value = square(1e6, 4e-6, 1000)
    assert rm.mean_over(time, value, 0, 4e-6) == pytest.approx(0.9, rel=2e-3)
    assert rm.mean_over(time, value, 0, 0.5e-6) == pytest.approx(1.8, rel=2e-3)


def test_sampling_outside_the_waveform_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(rm.WaveformError):
        rm.sample(time, time, [2e-6])


def test_code_samples_follow_a_known_ramp():
    time = np.linspace(0, 10e-6, 20001)
    sense = 1.3 - 97.65625e3 * time
    levels = rm.code_samples(time, sense, 1e-6, 8e-9, 1024)
    assert levels[0] == pytest.approx(1.3 - 97.65625e3 * 1e-6)
    assert levels[0] - levels[-1] == pytest.approx(1023 * LSB, rel=1e-6)


# reading files

def test_wrdata_case_reads(tmp_path):
    names = ["sense", "az"]
    time, waves = rm.load_columns(os.path.join(CASES, "wrdata_two_vectors.txt"), names)
    assert list(waves) == names
    assert time[-1] == pytest.approx(3e-9)
    assert waves["az"][0] == pytest.approx(1.8)


@pytest.mark.parametrize("case", ["wrdata_garbled.txt", "wrdata_missing_column.txt", "wrdata_nan.txt",
                                  "no_such_file.txt"])
def test_bad_wrdata_is_refused(case):
    with pytest.raises(rm.WaveformError):
        rm.load_columns(os.path.join(CASES, case), ["sense", "az"])


# curve inversion

def test_invert_rising_and_falling_curves():
    x = np.linspace(0.45, 1.25, 9)
    y = 10e6 * np.exp(2.0 * (x - 0.85))
    assert rm.invert_monotonic(x, y, 10e6) == pytest.approx(0.85, abs=2e-3)
    assert rm.invert_monotonic(x, y[::-1], 10e6) == pytest.approx(0.85, abs=2e-3)
    with pytest.raises(rm.WaveformError):
        rm.invert_monotonic(x, y, 100e6)
    with pytest.raises(rm.WaveformError):
        rm.invert_monotonic(x, np.sin(8 * x), 0.0)


# the ramp bench's own steps

def sequence_waves(vend_first, vend_second):
    """Two ramps: code 0 at 1 us and 11 us, AZ opening 8.192 us later, SENSE a straight fall to V_end."""
    time = np.linspace(0, 20e-6, 400001)
    sense = np.full_like(time, 1.3)
    az = np.full_like(time, 1.8)
    code0 = np.zeros_like(time)
    for start, vend in ((1e-6, vend_first), (11e-6, vend_second)):
        stop = start + 1024 * 8e-9
        ramp_part = (time >= start) & (time <= stop)
        sense[ramp_part] = 1.3 - (1.3 - vend) * (time[ramp_part] - start) / (stop - start)
        sense[(time > stop) & (time < start + 9.9e-6)] = vend
        az[(time > stop + 0.2e-9) & (time < stop + 1e-6)] = 0.0
        code0[(time >= start) & (time < start + 8e-9)] = 1.8
    ph1 = np.where((time * 10e6) % 1.0 < 0.5, 1.8, 0.0)
    return time, {"sense": sense, "az": az, "code0": code0, "vl": np.full_like(time, 0.5), "ph1": ph1}


def test_end_of_ramp_takes_the_right_period():
    time, waves = sequence_waves(0.520, 0.501)
    first = ramp.end_of_ramp(time, waves, 1.8, 1)
    second = ramp.end_of_ramp(time, waves, 1.8, 2)
    assert first["vend"] - first["vl"] == pytest.approx(0.020, abs=2e-5)
    assert second["vend"] - second["vl"] == pytest.approx(0.001, abs=2e-5)
    assert second["f0"] == pytest.approx(10e6, rel=1e-3)


def test_forward_run_sits_where_the_slope_runs_put_lock():
    sweep_vfb = np.array([0.65, 0.85, 1.05])
    sweep_f0 = 10e6 * np.exp(2.0 * (sweep_vfb - 0.85))
    # V_end falls 80 mV per MHz and equals VL at 9.5 MHz
    estimate = {"a": 0.5 + 80e-9 * 9.5e6, "b": -80e-9}
    vfb = ramp.forward_vfb(sweep_vfb, sweep_f0, estimate)
    assert vfb == pytest.approx(0.85 + np.log(0.95) / 2.0, abs=2e-3)
    with pytest.raises(bench.BenchError):
        ramp.forward_vfb(sweep_vfb, sweep_f0, {"a": 0.5 + 80e-9 * 30e6, "b": -80e-9})


def test_forward_lines_through_the_forward_point():
    # the point ends 1.5 mV above VL at 9.6 MHz; V_end falls 80 mV and code 0 falls 0.5 mV per MHz
    point = {"f0": 9.6e6, "vend": 0.5015, "code0": 1.3}
    a, b, code0_a, code0_b = ramp.forward_lines(point, {"b": -80e-9, "code0_b": -0.5e-9})
    assert b == -80e-9 and code0_b == -0.5e-9
    assert a + b * 9.6e6 == pytest.approx(0.5015, abs=1e-12)
    assert (0.5 - a) / b == pytest.approx(9.6e6 + 1.5e-3 / 80e-9, rel=1e-9)
    assert code0_a + code0_b * 9.6e6 == pytest.approx(1.3, abs=1e-12)


def test_forward_lines_refuse_a_path_of_the_wrong_sign():
    with pytest.raises(bench.BenchError):
        ramp.forward_lines({"f0": 9.6e6, "vend": 0.5, "code0": 1.3}, {"b": 80e-9, "code0_b": 0.0})


def test_curve_is_scaled_through_the_in_circuit_point():
    sweep_vfb = np.linspace(0.45, 1.25, 9)
    sweep_f0 = 10e6 * np.exp(2.0 * (sweep_vfb - 0.85))
    curve = rm.MonotoneCurve(sweep_vfb, sweep_f0)
    corrected, ratio = ramp.corrected_curve(sweep_vfb, sweep_f0, 0.80, {"f0": 0.99 * curve.value(0.80)})
    assert ratio == pytest.approx(0.99, rel=1e-9)
    assert corrected == pytest.approx(0.99 * sweep_f0, rel=1e-9)


def test_end_of_ramp_refuses_a_late_sampling_edge():
    time, waves = sequence_waves(0.520, 0.501)
    waves["az"] = np.roll(waves["az"], 2000)
    with pytest.raises(rm.WaveformError):
        ramp.end_of_ramp(time, waves, 1.8, 1)


# monotone curve of f0 against VFB

def test_monotone_curve_reproduces_a_line():
    vfb = np.arange(0.45, 1.26, 0.1)
    f0 = 10e6 * (1 + 2.0 * (vfb - 0.85))
    curve = rm.MonotoneCurve(vfb, f0)
    assert curve.value(0.8123) == pytest.approx(10e6 * (1 + 2.0 * (0.8123 - 0.85)), rel=1e-12)
    assert curve.slope(0.8123) == pytest.approx(20e6, rel=1e-9)
    assert curve.inverse(10e6) == pytest.approx(0.85, abs=1e-9)


def test_monotone_curve_follows_a_bent_curve_closer_than_log_interpolation():
    # a VCO whose f0 is close to linear in VFB bends ln f0, which is what interpolation in ln f0 got wrong
    def true_f0(v):
        return 10e6 * (1 + 2.0 * (v - 0.85) + 0.6 * (v - 0.85) ** 2)
    vfb = np.arange(0.45, 1.26, 0.1)
    curve = rm.MonotoneCurve(vfb, true_f0(vfb))
    points = np.linspace(0.46, 1.24, 157)
    cubic = max(abs(curve.value(v) / true_f0(v) - 1) for v in points)
    logarithmic = max(abs(np.exp(np.interp(v, vfb, np.log(true_f0(vfb)))) / true_f0(v) - 1) for v in points)
    assert cubic < 5e-4
    assert logarithmic > 5 * cubic


def test_monotone_curve_falling_and_in_either_order():
    vfb = np.array([1.2, 0.4, 0.8, 1.0, 0.6])
    f0 = 20e6 - 8e6 * vfb
    curve = rm.MonotoneCurve(vfb, f0)
    assert not curve.rising
    assert curve.slope(0.7) == pytest.approx(-8e6, rel=1e-9)
    assert curve.inverse(20e6 - 8e6 * 0.9) == pytest.approx(0.9, abs=1e-9)


def test_monotone_curve_refuses_bad_points():
    with pytest.raises(rm.WaveformError):
        rm.MonotoneCurve([0.4, 0.5, 0.6, 0.7], [1.0, 2.0, 1.5, 3.0])
    with pytest.raises(rm.WaveformError):
        rm.MonotoneCurve([0.4, 0.5], [1.0, 2.0])
    with pytest.raises(rm.WaveformError):
        rm.MonotoneCurve([0.4, 0.5, 0.6], [1.0, float("nan"), 3.0])
    curve = rm.MonotoneCurve([0.4, 0.5, 0.6], [1.0, 2.0, 3.0])
    with pytest.raises(rm.WaveformError):
        curve.value(0.7)
    with pytest.raises(rm.WaveformError):
        curve.inverse(3.5)


# decks from the project's bench files

def deck_corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vi A B\n.ends vi\n.SUBCKT bias A\n.ends bias\n")
    return {"header": str(tmp_path / "header.spice"), "netlist": str(netlist)}


def test_deck_from_file_sets_parameters_and_drops_the_netlist_blocks(tmp_path):
    text = bench.deck_from_file(deck_corner(tmp_path), "benches/forward.sp",
                               {"vfb": "0.812345", "tstop": "1.4e-05"}, "fwd_0")
    lines = text.splitlines()
    assert lines[0].startswith("gabramp forward path")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert not any("blocks/vi.spice" in line or "blocks/bias.spice" in line for line in lines)
    assert any(line.endswith("blocks/integrator.spice") and bench.ROOT in line for line in lines)
    assert any(line.startswith(".param vfb=0.812345 ") for line in lines)
    assert any(line.startswith(".param") and "tstop=1.4e-05" in line for line in lines)
    assert "wrdata fwd_0.txt" in text and "forward.txt" not in text
    assert "$ROOT" not in text and "$PDK_ROOT" not in text


def test_deck_from_file_refuses_an_unknown_parameter(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.deck_from_file(deck_corner(tmp_path), "benches/forward.sp", {"f_zero": "1e7"})


def test_deck_from_file_fails_on_a_missing_deck(tmp_path):
    with pytest.raises(OSError):
        bench.deck_from_file(deck_corner(tmp_path), "benches/no_such_deck.sp")


def test_end_of_ramp_fails_without_vl():
    time, waves = sequence_waves(0.520, 0.501)
    del waves["vl"]
    with pytest.raises(KeyError):
        ramp.end_of_ramp(time, waves, 1.8, 1)
    assert ramp.end_of_ramp(time, waves, 1.8, 1, with_vl=False)["vl"] is None
