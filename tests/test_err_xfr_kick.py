"""The err_xfr measurements, run on stand-in waveforms with known answers instead of the error amplifier.

The stand-in VFB steps by ga (V_end - VL + ra) in the acquisition transfer, by es at the fine edge (only where fine
rises), droops linearly through the fine period's ramp, and steps by gf (V_end - VL + rf) in the fine transfer,
with a spike after the first XFR edge and one after AZ closes.
"""

import os
import subprocess
import sys

import pytest

from deck_run import run_deck

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import seq_counts  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "err_xfr.sp")

STAND_IN = """
.param kx=0.3 ka=-0.2 ga=0.6 ra=1m es=0.4m gf=0.15 rf=-2m dsign=1
.param v1={0.85 + ga*(vend - vlow + ra)}
.param v1s={v1 + es*fine_on}
.param vdrop={60u*dsign*(0.5 - vend) + 30u}
.param v0f={v1s - vdrop*(taz2 - tnext - 100*tc)/tp}
.param v2={v0f + gf*(vend - vlow + rf)}
Vvfb VFB 0 pwl(0 0.85 {txon} 0.85 {txon + 20n} {v1 + kx} {txon + 40n} {v1}
+ {tnext} {v1} {tnext + 30n} {v1 + ka} {tnext + 60n} {v1} {tfine} {v1} {tfine + 10n} {v1s}
+ {tnext + 100*tc} {v1s} {taz2} {v0f} {txon2} {v0f} {txon2 + 40n} {v2})
Rn2 SENSE xe.xnet.n2 1
Cn2 xe.xnet.n2 0 1f
Rib IB 0 10k
"""


def run(tmp_path, stand_in=STAND_IN, stop=None):
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:]
            if not line.lower().startswith(".include $root/blocks/") and not line.startswith("Xe ")]
    counts = tmp_path / "seq_counts.spice"
    counts.write_text(seq_counts.spice(seq_counts.read()))
    text = "\n".join([lines[0], ".param vdd=1.8", *body]).replace("$ROOT/build/seq_counts.spice", str(counts))
    text = text.replace(".control", stand_in + "\n.control", 1)
    if stop:
        assert "t_stop={tnext2 + 110*tc}" in text
        text = text.replace("t_stop={tnext2 + 110*tc}", f"t_stop={stop}")
    path = tmp_path / "err_xfr_stand_in.sp"
    path.write_text(text + "\n")
    return run_deck(path)


def with_params(**values):
    text = STAND_IN
    for name, value in values.items():
        start = text.index(f" {name}=") + 1
        end = text.index(" ", start)
        text = text[:start] + f"{name}={value}" + text[end:]
    return text


def test_known_gains_residuals_and_edge(tmp_path):
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["xfr_gain"] == pytest.approx(0.6, rel=1e-3)
    assert figures["resid_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["xfr_gain_fine"] == pytest.approx(0.15, rel=1e-3)
    assert figures["resid_fine_mv"] == pytest.approx(-2.0, abs=0.01)
    assert figures["fine_dvfb_mv"] == pytest.approx(0.4, abs=0.002)


def test_edge_and_residual_signs_follow_the_waveform(tmp_path):
    code, figures = run(tmp_path, with_params(ra="-0.5m", es="-0.25m", rf="0.8m"))
    assert code == 0
    assert figures["resid_mv"] == pytest.approx(-0.5, abs=0.01)
    assert figures["fine_dvfb_mv"] == pytest.approx(-0.25, abs=0.002)
    assert figures["resid_fine_mv"] == pytest.approx(0.8, abs=0.01)


def test_fine_droop_is_the_larger_run_in_either_order(tmp_path):
    # the fine period droops by 60 uV (0.5 - V_end) + 30 uV a period: 28.8 uV in run a and 31.2 uV in run b
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["droop_fine_uv"] == pytest.approx(-31.2, abs=0.2)
    code, figures = run(tmp_path, with_params(dsign=-1))
    assert code == 0
    assert figures["droop_fine_uv"] == pytest.approx(-31.2, abs=0.2)
    code, figures = run(tmp_path, with_params(dsign=-3))
    assert code == 0
    assert figures["droop_fine_uv"] == pytest.approx(-33.6, abs=0.2)


def test_share_tables_are_whole(tmp_path):
    run(tmp_path)
    result = subprocess.run(["ngspice", "-b", str(tmp_path / "err_xfr_stand_in.sp")],
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0
    acquisition = [line.split() for line in result.stdout.splitlines() if line.startswith("xfr_settle ")]
    fine = [line.split() for line in result.stdout.splitlines() if line.startswith("xfr_settle_fine ")]
    cycles = list(range(1, seq_counts.read()["N_XFR"] + 1))
    assert [int(row[1]) for row in acquisition] == cycles
    assert [int(row[1]) for row in fine] == cycles
    assert float(acquisition[-1][2]) == pytest.approx(1.0)
    # the fine step ramps over the first 40 ns, five cycles, of XFR
    assert float(fine[5][2]) == pytest.approx(1.0, abs=1e-6)
    assert float(fine[1][2]) == pytest.approx(0.4, abs=0.01)


def test_xfr_kick_larger(tmp_path):
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["vfb_kick_xfr_mv"] == pytest.approx(300, abs=1)
    assert figures["vfb_kick_az_mv"] == pytest.approx(200, abs=1)
    assert figures["vfb_kick_mv"] == pytest.approx(300, abs=1)


def test_az_kick_larger(tmp_path):
    code, figures = run(tmp_path, with_params(kx=0.1, ka=-0.25))
    assert code == 0
    assert figures["vfb_kick_xfr_mv"] == pytest.approx(100, abs=1)
    assert figures["vfb_kick_mv"] == pytest.approx(250, abs=1)


def test_kick_is_a_magnitude_either_way(tmp_path):
    code, figures = run(tmp_path, with_params(kx=-0.15, ka=0.05))
    assert code == 0
    assert figures["vfb_kick_xfr_mv"] == pytest.approx(150, abs=1)
    assert figures["vfb_kick_az_mv"] == pytest.approx(50, abs=1)


def test_short_run_fails(tmp_path):
    # the transient stops before the fine period's AZ opening, so its measurements find no data and the deck fails
    code, figures = run(tmp_path, stop="20u")
    assert code != 0
    assert "xfr_gain_fine" not in figures
    assert "xfr_gain" not in figures
