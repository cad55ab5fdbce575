"""The err_xfr measurements, run on stand-in waveforms with known kicks instead of the error amplifier."""

import os
import sys

import pytest

from deck_run import run_deck

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import seq_counts  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "err_xfr.sp")

# VFB settles at 0.85 V + 0.6 (V_end - VL) in XFR, with a spike after the XFR edge and one after AZ closes
STAND_IN = """
.param kx=0.3 ka=-0.2
.param vset={0.85 + 0.6*(vend - vlow)}
Vvfb VFB 0 pwl(0 0.85 {txon} 0.85 {txon + 20n} {vset + kx} {txon + 40n} {vset}
+ {tnext} {vset} {tnext + 30n} {vset + ka} {tnext + 60n} {vset})
Rn2 SENSE xe.xnet.n2 1
Cn2 xe.xnet.n2 0 1f
Rib IB 0 10k
"""


def run(tmp_path, kx, ka, stop=None):
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:]
            if not line.lower().startswith(".include $root/blocks/") and not line.startswith("Xe ")]
    counts = tmp_path / "seq_counts.spice"
    counts.write_text(seq_counts.spice(seq_counts.read()))
    text = "\n".join([lines[0], ".param vdd=1.8", *body]).replace("$ROOT/build/seq_counts.spice", str(counts))
    text = text.replace(".control", STAND_IN.replace("kx=0.3", f"kx={kx}").replace("ka=-0.2", f"ka={ka}")
                        + "\n.control", 1)
    if stop:
        assert "t_stop={tnext + 110*tc}" in text
        text = text.replace("t_stop={tnext + 110*tc}", f"t_stop={stop}")
    path = tmp_path / "err_xfr_stand_in.sp"
    path.write_text(text + "\n")
    return run_deck(path)


def test_xfr_kick_larger(tmp_path):
    code, figures = run(tmp_path, 0.3, -0.2)
    assert code == 0
    assert figures["xfr_gain"] == pytest.approx(0.6, rel=1e-3)
    assert figures["vfb_kick_xfr_mv"] == pytest.approx(300, abs=1)
    assert figures["vfb_kick_az_mv"] == pytest.approx(200, abs=1)
    assert figures["vfb_kick_mv"] == pytest.approx(300, abs=1)


def test_az_kick_larger(tmp_path):
    code, figures = run(tmp_path, 0.1, -0.25)
    assert code == 0
    assert figures["vfb_kick_xfr_mv"] == pytest.approx(100, abs=1)
    assert figures["vfb_kick_mv"] == pytest.approx(250, abs=1)


def test_kick_is_a_magnitude_either_way(tmp_path):
    code, figures = run(tmp_path, -0.15, 0.05)
    assert code == 0
    assert figures["vfb_kick_xfr_mv"] == pytest.approx(150, abs=1)
    assert figures["vfb_kick_az_mv"] == pytest.approx(50, abs=1)


def test_short_run_fails(tmp_path):
    # the transient stops inside the window after AZ closes, so measurements find no data and the deck fails
    code, figures = run(tmp_path, 0.3, -0.2, stop="14045n")
    assert code != 0
    assert "vfb_kick_mv" not in figures
