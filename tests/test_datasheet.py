"""Tests of the datasheet generator on a small run of its own (tests/cases/datasheet)."""

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet  # noqa: E402
import seq_counts  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "datasheet")
CORNERS = ["tt", "ss_cold"]


def write_gds(path, width, height):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("integrator_core")
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, width, height))
    layout.write(path)


@pytest.fixture
def case(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    docs = tmp_path / "docs"
    docs.mkdir()
    shutil.copyfile(os.path.join(ROOT, "docs", "datasheet.md"), docs / "datasheet.md")
    (docs / "integrator_core_layout.png").write_bytes(b"")
    write_gds(str(root / "core.gds"), 20.0, 10.0)
    return root, docs


def run(root, docs, *extra):
    return datasheet.main([str(root / "run" / "gabramp"), "--core-run", str(root / "run" / "integrator"),
                           "--root", str(root), "--docs", str(docs), "--gds", str(root / "core.gds"),
                           "--package", os.path.join(ROOT, "rtl", "seq_pkg.sv"), *extra])


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def line_of(text, row):
    return next(line for line in text.splitlines() if f"(`{row}`)" in line)


def entries(*pairs):
    return [{"where": where, "value": value} for where, value in pairs]


# margins and worst values

def test_margin_to_a_maximum_a_minimum_and_both():
    assert datasheet.margin(1.5, {"max": 2.0}) == pytest.approx(0.5)
    assert datasheet.margin(60.0, {"min": 55}) == pytest.approx(5.0)
    assert datasheet.margin(-0.08, {"min": -0.1, "max": 0.1}) == pytest.approx(0.02)
    assert datasheet.margin(2.5, {"max": 2.0}) == pytest.approx(-0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_maximum_row_in_both_orders(order):
    spec = {"name": "end_error", "max": 2.0}
    summary = datasheet.summarise(spec, entries(("tt", 0.5), ("ss_cold", 1.5))[::order], CORNERS, None)
    assert summary["worst"] == (1.5, "ss_cold")
    assert summary["margin"] == pytest.approx(0.5)
    assert summary["status"] == "met"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_swept_minimum_row_in_both_orders(order):
    spec = {"name": "pm", "min": 55, "at": {"vramp": [0.5, 1.3]}}
    found = entries(("tt vramp=0.5", 60.0), ("tt vramp=1.3", 80.0), ("ss_cold vramp=0.5", 75.0),
                    ("ss_cold vramp=1.3", 54.0))[::order]
    summary = datasheet.summarise(spec, found, CORNERS, None)
    assert summary["cells"] == {"tt": "60", "ss_cold": "54"}
    assert summary["worst"] == (54.0, "ss_cold")
    assert summary["status"] == "missed"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_two_sided_row_is_the_nearer_bound(order):
    spec = {"name": "slope", "min": -0.1, "max": 0.1}
    summary = datasheet.summarise(spec, entries(("tt", -0.08), ("ss_cold", 0.05))[::order], CORNERS, None)
    assert summary["worst"] == (-0.08, "tt")
    assert summary["margin"] == pytest.approx(0.02)


def test_a_missed_stretch_row_says_so():
    summary = datasheet.summarise({"name": "noise", "max": 100, "stretch": True}, entries(("tt", 103.5)),
                                  ["tt"], None)
    assert summary["status"] == "stretch, missed"


def test_a_missing_corner_fails_unless_the_row_is_pending():
    spec = {"name": "end_error", "max": 2.0}
    with pytest.raises(datasheet.DatasheetError, match="ss_cold"):
        datasheet.summarise(spec, entries(("tt", 0.5)), CORNERS, None)
    with pytest.raises(datasheet.DatasheetError, match="vramp=1.3"):
        datasheet.summarise({"name": "pm", "min": 55, "at": {"vramp": [0.5, 1.3]}},
                            entries(("tt vramp=0.5", 60.0)), ["tt"], None)
    summary = datasheet.summarise(spec, [], CORNERS, "the model is not built yet, so nothing runs")
    assert summary["worst"] is None
    assert summary["status"] == "open: the model is not built yet ...; no value in this run"


def test_a_place_without_a_corner_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.place("nowhere vramp=0.5", CORNERS)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.place("tt vramp=high", CORNERS)


def test_pending_keys_match_by_configuration_and_row():
    pending = [("gabramp:spec:lock", "not built"), ("integ*:spec:pm_*", "drawn again"), ("model", "whole model")]
    assert datasheet.pending_reason(pending, "gabramp", "lock") == "not built"
    assert datasheet.pending_reason(pending, "integrator", "pm_integrator") == "drawn again"
    assert datasheet.pending_reason(pending, "gabramp", "pm_integrator") is None
    assert datasheet.pending_reason(pending, "gabramp", "model") is None


# the sequence

def test_sequence_levels_follow_the_counts():
    counts = seq_counts.read()
    start = counts["N_POWERUP"]
    assert datasheet.sequence_levels(counts, start - 2)["PRE"] == 1
    assert datasheet.sequence_levels(counts, start - 1)["PRE"] == 0
    assert datasheet.sequence_levels(counts, start + counts["CODE0"])["CODE0"] == 1
    assert datasheet.sequence_levels(counts, start + counts["CODE0"] - 1)["CODE0"] == 0
    assert datasheet.sequence_levels(counts, start + counts["SAMPLE"] - 1)["AZ"] == 1
    assert datasheet.sequence_levels(counts, start + counts["SAMPLE"])["AZ"] == 0
    assert datasheet.sequence_levels(counts, start + counts["SAMPLE"])["TRK"] == 1
    assert datasheet.sequence_levels(counts, start + counts["TRK_OFF"])["TRK"] == 0
    assert datasheet.sequence_levels(counts, start + counts["XFR_ON"])["XFR"] == 1
    assert datasheet.sequence_levels(counts, start + counts["XFR_ON"] - 1)["XFR"] == 0
    ready = start + counts["N_READY"] * counts["PERIOD"]
    assert datasheet.sequence_levels(counts, ready - 1)["READY"] == 0
    assert datasheet.sequence_levels(counts, ready)["READY"] == 1
    assert datasheet.sequence_levels(counts, start + counts["WIDE_OFF"] - 1)["WIDE"] == 1
    assert datasheet.sequence_levels(counts, start + counts["WIDE_OFF"])["WIDE"] == 0
    assert datasheet.sequence_levels(counts, start + counts["ARM_ON"] - 1)["ARM"] == 0
    assert datasheet.sequence_levels(counts, start + counts["ARM_ON"])["ARM"] == 1
    assert datasheet.sequence_levels(counts, start + counts["SAMPLE"])["ARM"] == 0
    fine = start + counts["N_ACQ"] * counts["PERIOD"] + counts["FINE_ON"]
    assert datasheet.sequence_levels(counts, fine - 1)["FINE"] == 0
    assert datasheet.sequence_levels(counts, fine)["FINE"] == 1
    assert datasheet.sequence_levels(counts, fine + counts["PERIOD"])["FINE"] == 1


# the whole datasheet from the small run

def test_datasheet_of_the_small_run(case):
    root, docs = case
    assert run(root, docs) == 0
    text = (docs / "datasheet.md").read_text()
    end_error = line_of(text, "end_error")
    assert "| 0.5 | 1.5 | 0.5 |" in end_error and end_error.endswith("| met |")
    assert "| 60 | 70 | 5 | extracted layout | met |" in line_of(text, "pm_integrator")
    assert "| \u22120.5 to 1.25 |" in line_of(text, "end_error_mismatch")
    assert "| model |" in line_of(text, "end_error_mismatch")
    assert "| extracted core, schematic blocks |" in line_of(text, "noise")
    assert "open: missed after three attempts" in line_of(text, "sampled_noise")
    assert "| schematic |" in line_of(text, "sampled_noise")
    assert "20 \u00d7 10 \u00b5m (200 \u00b5m\u00b2)" in text
    assert "Draft" not in text
    for name in ("sequence", "vco_f0", "ramp_linearity", "lock_model", "noise_density", "pm_integrator"):
        assert (docs / f"{name}.png").stat().st_size > 1000


def test_worst_inl_corner_is_plotted(case):
    root, docs = case
    assert run(root, docs) == 0
    assert "at tt and ss_cold (the corner of the largest INL is ss_cold)" in (docs / "datasheet.md").read_text()


def failing(root, docs, *extra):
    before = (docs / "datasheet.md").read_text()
    assert run(root, docs, *extra) == 1
    assert (docs / "datasheet.md").read_text() == before
    assert sorted(os.listdir(docs)) == ["datasheet.md", "integrator_core_layout.png"]


def test_a_garbled_value_fails(case):
    root, docs = case
    edit(root / "run" / "gabramp" / "spec" / "values.csv", "end_error,ss_cold,1.5,", "end_error,ss_cold,1.5x,")
    failing(root, docs)


def test_a_value_that_is_not_finite_fails(case):
    root, docs = case
    edit(root / "run" / "gabramp" / "spec" / "values.csv", "inl,tt,0.2,", "inl,tt,nan,")
    failing(root, docs)


def test_a_missing_row_value_fails(case):
    root, docs = case
    edit(root / "run" / "gabramp" / "spec" / "values.csv", "end_error,ss_cold,1.5,mV,schematic\n", "")
    failing(root, docs)


def test_a_pending_row_without_values_is_open(case):
    root, docs = case
    values = root / "run" / "gabramp" / "spec" / "values.csv"
    edit(values, "sampled_noise,tt,300,uV,configured\nsampled_noise,ss_cold,200,uV,configured\n", "")
    assert run(root, docs) == 0
    text = (docs / "datasheet.md").read_text()
    assert "no value in this run" in line_of(text, "sampled_noise")
    assert "Rows with no value in this run: `sampled_noise`." in text


def test_a_missing_values_file_fails(case):
    root, docs = case
    os.remove(root / "run" / "integrator" / "spec" / "values.csv")
    failing(root, docs)


def test_a_missing_limits_file_fails(case):
    root, docs = case
    os.remove(root / "signoff" / "gabramp.limits.toml")
    failing(root, docs)


def test_a_garbled_limits_file_fails(case):
    root, docs = case
    edit(root / "signoff" / "gabramp.limits.toml", "max = 2.0\nunit = \"mV\"\nabout = \"End error",
         "max = \"two\"\nunit = \"mV\"\nabout = \"End error")
    failing(root, docs)


def test_a_unit_that_disagrees_with_the_limits_fails(case):
    root, docs = case
    edit(root / "run" / "gabramp" / "spec" / "values.csv", "idd,tt,0.36,mA,", "idd,tt,0.36,uA,")
    failing(root, docs)


def test_a_missing_spectrum_fails_and_a_draft_says_so(case):
    root, docs = case
    os.remove(root / "run" / "gabramp" / "spec" / "noise" / "tt" / "noise_spectrum.txt")
    failing(root, docs)
    assert run(root, docs, "--draft") == 0
    text = (docs / "datasheet.md").read_text()
    assert "**Draft.**" in text and "the noise spectrum at tt" in text


def test_a_spectrum_of_another_run_fails(case):
    root, docs = case
    edit(root / "run" / "gabramp" / "spec" / "noise" / "tt" / "noise_spectrum.txt", "10.0e-9", "20.0e-9")
    failing(root, docs)


def test_a_garbled_code_table_fails(case):
    root, docs = case
    edit(root / "run" / "gabramp" / "spec" / "ramp" / "tt" / "ramp_codes.csv", "1,1.2992,0.1,-0.1", "1,1.2992,,-0.1")
    failing(root, docs)


def test_a_missing_lock_trajectory_fails_unless_the_row_is_pending(case):
    root, docs = case
    shutil.rmtree(root / "run" / "gabramp" / "spec" / "lock" / "tt_f0_start_pct_25")
    failing(root, docs)
    with open(root / "signoff" / "pending", "a") as handle:
        handle.write("gabramp:spec:lock             the lock bench is not built yet\n")
    assert run(root, docs) == 0
    assert "*No lock trajectory in this run.*" in (docs / "datasheet.md").read_text()


def test_a_missing_vco_sweep_fails(case):
    root, docs = case
    edit(root / "run" / "gabramp" / "spec" / "ramp" / "ss_cold" / "command.log", "vco_point", "vco_sample")
    failing(root, docs)


def test_a_missing_gds_fails(case):
    root, docs = case
    os.remove(root / "core.gds")
    failing(root, docs)


def test_a_missing_marker_fails(case):
    root, docs = case
    edit(docs / "datasheet.md", "<!-- end: lock -->", "")
    failing(root, docs)


def test_worst_inl_corner_follows_the_values(case):
    root, docs = case
    values = root / "run" / "gabramp" / "spec" / "values.csv"
    edit(values, "inl,tt,0.2,", "inl,tt,0.6,")
    assert run(root, docs) == 0
    assert "at tt (the corner of the largest INL is tt)" in (docs / "datasheet.md").read_text()


def test_what_each_bench_simulates():
    config = datasheet.load_config(os.path.join(CASE, "signoff", "gabramp.toml"), CASE)
    assert datasheet.bench_sources(config, CASE) == {
        "ramp": "extracted core, schematic blocks", "noise": "extracted core, schematic blocks",
        "err_noise": "schematic", "mismatch": "model"}
