"""The sequencer compiles as make ramp runs it, with a temperature in TEMP."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import bench  # noqa: E402


def test_make_does_not_pass_temp_to_icarus(tmp_path):
    # make ramp TEMP=-20 exports TEMP to every command under it unless the Makefile stops it
    result = subprocess.run(["make", "-s", "-C", ROOT, "-B", "build/rtl/seq.vvp", "TEMP=-20", "TMP=-20"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert os.path.getsize(os.path.join(ROOT, "build", "rtl", "seq.vvp")) > 0


def test_ramp_compile_with_temp_in_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("TEMP", "-20")
    monkeypatch.setenv("TMP", "-20")
    vvp = bench.compile_sequencer({"dir": str(tmp_path)}, "seq")
    assert os.path.getsize(tmp_path / vvp) > 0


def test_icarus_still_fails_on_a_temperature_folder(tmp_path):
    # the hazard itself: if this stops failing, the guard above tests nothing
    environment = dict(os.environ, TEMP="-20", TMP="-20")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "x.vvp"),
                             *[os.path.join(ROOT, "rtl", name) for name in ("seq_pkg.sv", "seq.sv", "seq_cosim.sv")]],
                            capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert result.returncode != 0
