"""The err_noise measurements, run on a stand-in error amplifier and ramp path whose noise has a known answer.

The stand-in OTA is a noiseless gain of 1e5, its switches are noiseless conductances of 1 mS (behavioural
sources carry no thermal noise), and it has no tracking capacitor: its ISX is the island itself. The other noise comes from the bench: the 200 Ohm and 100 pF of VR and of VL
(kT/C = 6.43 uV each). With C2 = 1 pF, C3 = 0.5 pF, C4 = 2 pF and CH = 1 pF:
  auto-zero: the island follows VR exactly, 6.43 uV, and VFB follows it by k = C4/(C4 + CH) = 2/3
  transfer: VFB = 1.5 VR - 0.5 VL, 10.17 uV, and the island stays at VR, so VFB is held as it is
  island charge: (C_tot/C2 - C3/C2 - k C4/C2) VR - N2 = 1.667 VR, N2 being quiet with SENSE on an ideal source
  charge ratio: (C2 + C3 + C4 (1 - k))/C2 = 2.167
The stand-in ramp path is an ideal buffer of kT/C on 10 pF behind 1 kOhm (20.3 uV, corner 15.9 MHz). The charge
follows it through the tracking switch and C2, a pole ten times higher, which keeps 10/11 of its power. Its mirror
stand-in carries C1 S through Vend at the untrimmed length.
"""

import math
import os
import subprocess

import pytest

from deck_run import stand_in_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "err_noise.sp")

STAND_IN = """
.subckt erramp_ota VDD VSS INP INN OUT IB
Eo OUT VSS INP INN 1e5
Rib IB VSS 100k
.ends erramp_ota

.subckt erramp_net VDD VSS SENSE VL VR AZ AZB TRK TRKB XFR XFRB PRE PREB FINE FINEB VPRE VFB ISL OUT
Baz OUT ISL I = V(OUT,ISL)*(1m*u(V(AZ,VSS) - 0.9) + 1e-12)
Btrk N2 SENSE I = V(N2,SENSE)*(1m*u(V(TRK,VSS) - 0.9) + 1e-12)
Bvl N2 VL I = V(N2,VL)*(1m*u(V(XFR,VSS) - 0.9) + 1e-12)
Bx OUT VFB I = V(OUT,VFB)*(1m*u(V(XFR,VSS) - 0.9) + 1e-12)
Bpre VPRE VFB I = V(VPRE,VFB)*(1m*u(V(PRE,VSS) - 0.9) + 1e-12)
C2 ISL N2 {c2}
C3 ISL VR 0.5p
C4 ISL VFB 2p
CH VFB VSS 1p
Visx ISX ISL 0
.ends erramp_net

.subckt ramp_path VDD SENSE rlen=1262
Vramp RAMP 0 0.5
Rn NN 0 1k
Cn NN 0 10p
En SENSE RAMP NN 0 1
Vma xint.ma 0 1.0
Vsum xint.sum 0 0.6
Vend xint.sum endp 0
Rend endp 0 {0.6*rlen/(1262*0.9766u)}
.ends ramp_path
"""

KT = 1.380649e-23 * 300.15
VR_UV = 1e6 * math.sqrt(KT / 100e-12)


def band(corner, low, high):
    """Share of a first-order low-pass's noise power that falls between low and high."""
    return (math.atan(high / corner) - math.atan(low / corner)) / (math.pi / 2)


RAMP_UV = 1e6 * math.sqrt(KT / 10e-12 * band(1 / (2 * math.pi * 1e3 * 10e-12), 1e5, 2e9))


# C4 split as the circuit has it, one sixth on the island and five sixths on ISX, which hangs on the island
# through a noisy 10 kOhm as XMSF does
SPLIT = (("C4 ISL VFB 2p", "C4 ISL VFB {2p/6}\nC4X ISX VFB {10p/6}"), ("Visx ISX ISL 0", "Risx ISX ISL 10k"))


def run(tmp_path, c2="1p", drop=None, split=False, stand_in_edit=None):
    stand_in = STAND_IN
    if split:
        for old, new in SPLIT:
            stand_in = stand_in.replace(old, new)
    if stand_in_edit:
        stand_in = stand_in.replace(*stand_in_edit)
    return stand_in_deck(DECK, tmp_path / "err_noise_stand_in.sp", ROOT,
                         "\n".join([".param vdd=1.8", f".param c2={c2}", stand_in]),
                         skip=("blocks/", "benches/lib/column_load", "benches/lib/ramp_path"), drop=drop)


def test_ratios_from_the_ac_runs(tmp_path):
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["xfr_gain_ac"] == pytest.approx(0.5, rel=1e-3)
    assert figures["ctot_c2"] == pytest.approx(3.5, rel=1e-3)
    assert figures["c3_c2"] == pytest.approx(0.5, rel=1e-3)
    assert figures["k_hold"] == pytest.approx(2 / 3, rel=1e-3)
    assert figures["charge_ratio"] == pytest.approx(1 + 0.5 + 2 / 3, rel=1e-3)


def test_noise_figures_have_their_known_values(tmp_path):
    code, figures = run(tmp_path)
    assert code == 0
    vfb = VR_UV * math.sqrt(1.5**2 + 0.5**2)
    charge = (3.5 - 0.5 - 2 * 2 / 3) * VR_UV
    ramp = RAMP_UV * math.sqrt(10 / 11)
    assert figures["island_az_uv"] == pytest.approx(VR_UV, rel=0.03)
    assert figures["vfb_xfr_uv"] == pytest.approx(vfb, rel=0.03)
    assert figures["island_charge_uv"] == pytest.approx(charge, rel=0.03)
    assert figures["vfb_held_uv"] == pytest.approx(vfb, rel=0.03)
    assert figures["held_term_uv"] == pytest.approx(vfb / 0.5, rel=0.03)
    assert figures["sense_noise_uv"] == pytest.approx(RAMP_UV, rel=0.03)
    assert figures["ramp_sense_uv"] == pytest.approx(ramp, rel=0.03)
    assert figures["store_sample_uv"] == pytest.approx(40)
    period = math.sqrt(charge**2 + ramp**2 + (vfb / 0.5) ** 2 + 40**2)
    assert figures["period_charge_uv"] == pytest.approx(period, rel=0.03)
    # the steady error at L = 0.35: sqrt(L/(2 - L)) of a period's
    assert figures["sampled_noise_uv"] == pytest.approx(period * math.sqrt(0.35 / 1.65), rel=0.03)
    assert figures["sampled_island_uv"] == pytest.approx(
        math.hypot(3.5 * VR_UV, vfb / 0.5) * math.sqrt(0.35 / 1.65), rel=0.03)


def test_island_plate_switch_counts_only_its_share(tmp_path):
    # In auto-zero the 10 kOhm's noise moves ISX against the floating VFB. Charge that stays between ISX and the
    # island is no error; what the OTA must supply is C4x (1 - k) v_ISX, with ISX on C4x in series with
    # C4 + CH (0.741 pF): 0.556 of 74.7 uV. Taking C4x's plate at the island's voltage would give 0.926 of it.
    code, figures = run(tmp_path, split=True)
    assert code == 0
    assert figures["ctot_c2"] == pytest.approx(3.5, rel=1e-3)
    assert figures["k_hold"] == pytest.approx(2 / 3, rel=1e-3)
    v_isx = 1e6 * math.sqrt(KT / ((5 / 3) * (4 / 3) / 3 * 1e-12))
    charge = math.hypot((3.5 - 0.5 - 2 * 2 / 3) * VR_UV, 5 / 9 * v_isx)
    assert figures["island_charge_uv"] == pytest.approx(charge, rel=0.03)


def test_larger_c2_lowers_the_referral(tmp_path):
    # C2 = 2 pF: G = 1, C_tot/C2 = 2.25, and the island still follows VR
    code, figures = run(tmp_path, c2="2p")
    assert code == 0
    assert figures["xfr_gain_ac"] == pytest.approx(1.0, rel=1e-3)
    assert figures["ctot_c2"] == pytest.approx(2.25, rel=1e-3)
    assert figures["c3_c2"] == pytest.approx(0.25, rel=1e-3)


def test_missing_ratio_run_fails(tmp_path):
    # without the VR-stepped copy there is no C3/C2, and the deck must stop before printing figures
    code, figures = run(tmp_path, drop="Xv ")
    assert code != 0
    assert "sampled_noise_uv" not in figures
    assert "charge_ratio" not in figures


def test_missing_ramp_path_fails(tmp_path):
    # without the ramp path SENSE of the noisy state floats, and the deck must stop at its operating point
    code, figures = run(tmp_path, drop="Xr ")
    assert code != 0
    assert "sampled_noise_uv" not in figures


def test_dead_ramp_path_fails(tmp_path):
    # RAMP sits at its end level whatever the mirror carries, so a mirror at a tenth of I_REF must stop the deck
    code, figures = run(tmp_path, stand_in_edit=("Rend endp 0 {0.6*rlen", "Rend endp 0 {6*rlen"))
    assert code != 0
    output = subprocess.run(["ngspice", "-b", str(tmp_path / "err_noise_stand_in.sp")], capture_output=True,
                            text=True, cwd=tmp_path).stdout
    assert "reference is not working" in output
    assert "sampled_noise_uv" not in figures
