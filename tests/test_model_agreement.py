"""Model-only cases that the agreement rows must catch: the ramp bench's comparison, with the transistors stood in
by the typical model, against models with G halved, G reversed or the forward line's intercept moved 5 mV."""

import os
import re
import sys
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import loop_model as lm  # noqa: E402
import ramp  # noqa: E402

NOMINAL = os.path.join(ROOT, "model", "nominal.txt")


def limit(row):
    with open(os.path.join(ROOT, "signoff", "gabramp.toml"), "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    with open(os.path.join(ROOT, "signoff", "gabramp.limits.toml"), "rb") as handle:
        rows += tomllib.load(handle)["spec"]
    return next(entry["max"] for entry in rows if entry["name"] == row)


def changed(text, **values):
    for name, value in values.items():
        text, count = re.subn(rf"(?m)^{name} \S+$", f"{name} {value!r}", text)
        assert count == 1, name
    return text


def value_of(text, name):
    return float(re.search(rf"(?m)^{name} (\S+)$", text).group(1))


def first_two(folder, text, name, start=None):
    path = os.path.join(folder, f"{name}.txt")
    with open(path, "w") as handle:
        handle.write(text)
    result = lm.run_model(folder, path, name, 2, start)
    assert len(result["rows"]) == 2, open(result["log"]).read()
    return result["rows"][0]["vfb_v"], [row["error_mv"] * 1e-3 for row in result["rows"]]


def bench(folder, candidate, truth, step_mv):
    """The ramp bench's figures: the preset from the candidate model, the 'transistors' from that preset."""
    start = ("end_start_mv", step_mv) if step_mv else ("f0_start_pct", 0.0)
    vpre, (first_model, second_model) = first_two(folder, candidate, "candidate", start)
    _, (first, second) = first_two(folder, changed(truth, vpre=vpre), "truth")
    return ramp.model_figures(first_model, second_model, first, second)


@pytest.fixture(scope="module")
def nominal():
    with open(NOMINAL) as handle:
        return handle.read()


def test_the_typical_model_agrees_with_itself(tmp_path, nominal):
    for step in (0.0, 20.0):
        figures = bench(str(tmp_path), nominal, nominal, step)
        assert figures["model_first_diff_mv"] < 1e-3 and figures["model_diff_mv"] < 1e-3


def test_transfer_gain_halved_fails_the_step_row_alone(tmp_path, nominal):
    candidate = changed(nominal, g=value_of(nominal, "g") / 2)
    settled = bench(str(tmp_path), candidate, nominal, 0.0)
    step = bench(str(tmp_path), candidate, nominal, 20.0)
    # from the settled point the halved gain hides: P1's blind spot, which the step row closes
    assert settled["model_diff_mv"] < limit("model_agreement")
    assert step["model_diff_mv"] > limit("model_step")


def test_transfer_gain_reversed_fails_the_step_row(tmp_path, nominal):
    candidate = changed(nominal, g=-value_of(nominal, "g"))
    step = bench(str(tmp_path), candidate, nominal, 20.0)
    assert step["model_diff_mv"] > limit("model_step")


@pytest.mark.parametrize("shift", [5e-3, -5e-3])
def test_intercept_moved_fails_the_first_ramp_row(tmp_path, nominal, shift):
    candidate = changed(nominal, a=value_of(nominal, "a") + shift)
    settled = bench(str(tmp_path), candidate, nominal, 0.0)
    assert settled["model_first_diff_mv"] > limit("model_first_ramp")
    assert settled["model_first_diff_mv"] == pytest.approx(5.0, rel=0.01)
