"""Tests of the lock count of the transistor lock run."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import lock_run  # noqa: E402
import ramp_measure as rm  # noqa: E402


def test_lock_counts_the_ramps_before_the_error_stays_inside():
    assert lock_run.lock_period([220.0, 14.0, 1.2, -0.4, 0.3]) == 2
    assert lock_run.lock_period([1.2, -0.4, 0.3]) == 0


def test_lock_restarts_when_the_error_leaves_the_bound():
    assert lock_run.lock_period([-200.0, 1.5, -2.5, 0.2, 0.1]) == 3


def test_lock_takes_the_bound_itself_as_inside_and_either_sign():
    assert lock_run.lock_period([5.0, -2.0, 2.0]) == 1


def test_lock_never_reached():
    assert lock_run.lock_period([220.0, 120.0, 60.0]) is None
    assert lock_run.lock_period([1.0, 1.0, 3.0]) is None


def test_lock_of_no_periods_fails():
    with pytest.raises(rm.WaveformError):
        lock_run.lock_period([])
