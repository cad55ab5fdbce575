"""The referral bench on the stand-in error amplifier of test_err_noise, whose charge ratio is known.

With C2 = 1 pF, C3 = 0.5 pF, C4 = 2 pF and CH = 1 pF, k = 2/3 and an island offset moves V_end by
(C2 + C3 + C4 (1 - k))/C2 = 2.167 in both the AC ratio and the transient.
"""

import os

import pytest

from deck_run import stand_in_deck
from test_err_noise import STAND_IN

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "referral.sp")
RATIO = 1 + 0.5 + 2 / 3


def run(tmp_path, drop=None, replace=None):
    return stand_in_deck(DECK, tmp_path / "referral_stand_in.sp", ROOT,
                         "\n".join([".param vdd=1.8", ".param c2=1p", STAND_IN]),
                         skip=("blocks/",), drop=drop, replace=replace)


def test_transient_and_charge_ratio_agree(tmp_path):
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["charge_ratio"] == pytest.approx(RATIO, rel=1e-3)
    assert figures["island_referral"] == pytest.approx(RATIO, rel=0.02)
    assert figures["referral_ratio"] == pytest.approx(1.0, abs=0.02)


def test_offset_that_stands_keeps_only_the_share_vfb_took(tmp_path):
    # An offset that never vanishes is there in the transfer too, which then moves nothing. VFB keeps the
    # k = 2/3 of it that it took while floating in auto-zero, which reads as a ramp ending k/G = 1.33 mV high.
    code, figures = run(tmp_path, replace=("{taz2 + 5n} 0)", "{taz2 + 5n} {vos})"))
    assert code == 0
    assert figures["island_referral"] == pytest.approx(-(2 / 3) / 0.5, rel=0.02)
    assert figures["referral_ratio"] < 0


def test_missing_auto_zero_state_fails(tmp_path):
    code, figures = run(tmp_path, drop="Xk ")
    assert code != 0
    assert "referral_ratio" not in figures
    assert "charge_ratio" not in figures
