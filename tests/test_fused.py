# ----------------------------------------------------------------------------
# test_fused.py  search result, model error and netlist flattening
# ----------------------------------------------------------------------------
import pathlib
import re
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import fused  # noqa: E402


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------
def test_error_of_known_access():
    assert fused.access_error_pct(1.38, 1.5608) == pytest.approx(11.58, abs=0.01)
    assert fused.access_error_pct(2.35, 2.5082) == pytest.approx(6.31, abs=0.01)


def test_error_is_taken_against_the_transistors():
    # A slow model and a fast one, each 10% off the transistors.
    assert fused.access_error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert fused.access_error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert fused.access_error_pct(1.0, 1.1) == pytest.approx(9.0909, abs=0.001)


def test_signed_error_of_known_access():
    # tt before and after the block run took the predecode: model fast, then slow
    assert fused.access_error_signed_pct(1.474, 1.5664) == pytest.approx(-5.899, abs=0.001)
    assert fused.access_error_signed_pct(1.595, 1.5664) == pytest.approx(1.826, abs=0.001)


def test_signed_error_takes_its_sign_from_the_model():
    assert fused.access_error_signed_pct(1.1, 1.0) == pytest.approx(10.0)
    assert fused.access_error_signed_pct(0.9, 1.0) == pytest.approx(-10.0)
    assert fused.access_error_signed_pct(1.0, 1.1) == pytest.approx(-9.0909, abs=0.001)
    assert fused.access_error_pct(0.9, 1.0) == pytest.approx(abs(fused.access_error_signed_pct(0.9, 1.0)))


@pytest.mark.parametrize("model, transistors", [(1.0, 0.0), (0.0, 1.0), (1.0, -2.0), (float("nan"), 1.0)])
def test_error_without_two_access_times_fails(model, transistors):
    with pytest.raises(fused.BenchError):
        fused.access_error_pct(model, transistors)
    with pytest.raises(fused.BenchError):
        fused.access_error_signed_pct(model, transistors)


# ----------------------------------------------------------------------------
# Model access in Icarus, with the corner's parameters and with the defaults
# ----------------------------------------------------------------------------
# Far from the tt defaults, and every code distinct, so that a swapped
# instance or code shows.
CORNER = {
    "CLK_TO_WL_PS": 2100,
    "SAE_TO_Q_PS": 900,
    "WL_TO_SAE_PS": [310, 340, 370, 400, 430, 460, 490, 520],
    "SPLIT_MV": [40, 130, 160, 190, 220, 250, 280, 310],
}


def defaults_access_ps(code):
    """CLK to WL, WL to SAE at the code and SAE to Q, from model/toksum_tt.svh."""
    text = (ROOT / "model" / "toksum_tt.svh").read_text()
    defined = dict(re.findall(r"(?m)^`define TOKSUM_TT_(\w+)[ \t]+(.*)$", text))
    fields = [int(part.strip()[4:]) for part in defined["WL_TO_SAE_PS"].strip("{}").split(",")]
    to_sense = fields[::-1]   # code 7 is written first
    return int(defined["CLK_TO_WL_PS"]) + to_sense[code] + int(defined["SAE_TO_Q_PS"])


@pytest.fixture
def corner_folder(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    (tmp_path / "corner.svh").write_text(blocks.corner_svh(CORNER, "a test"))
    return tmp_path


@pytest.mark.parametrize("code", [1, 2, 5])
def test_model_access_with_the_corner_parameters(corner_folder, code):
    expected = CORNER["CLK_TO_WL_PS"] + CORNER["WL_TO_SAE_PS"][code] + CORNER["SAE_TO_Q_PS"]
    assert fused.model_access_ns(corner_folder, code) == pytest.approx(expected * 1e-3, abs=1e-9)


@pytest.mark.parametrize("code", [2, 5])
def test_model_access_with_the_defaults(corner_folder, code):
    expected = defaults_access_ps(code)
    found = fused.model_access_ns(corner_folder, code, "model_defaults", ["MODEL_DEFAULTS"])
    assert found == pytest.approx(expected * 1e-3, abs=1e-9)
    corner = CORNER["CLK_TO_WL_PS"] + CORNER["WL_TO_SAE_PS"][code] + CORNER["SAE_TO_Q_PS"]
    assert abs(expected - corner) > 500


def test_model_access_of_a_failing_read_fails(corner_folder):
    # code 0 splits 40 mV at this corner, so the model reads X and the bench stops
    with pytest.raises(fused.BenchError):
        fused.model_access_ns(corner_folder, 0)


def test_model_access_without_corner_parameters_fails(tmp_path):
    with pytest.raises(fused.BenchError):
        fused.model_access_ns(tmp_path, 2)


# ----------------------------------------------------------------------------
# Search result
# ----------------------------------------------------------------------------
SEARCH_OUTPUT = """\
search_tb: DONE after 284 cycles
fused_code = 4
selftest_fail = 0
search_tb.sv:70: $finish called at 1432100 (1ps)
"""


def test_search_result_of_known_output():
    assert fused.search_result(fused.figures(SEARCH_OUTPUT)) == (4, 0)


@pytest.mark.parametrize("text", [
    SEARCH_OUTPUT.replace("fused_code = 4\n", ""),
    SEARCH_OUTPUT.replace("selftest_fail = 0", "selftest_fail = x"),
    SEARCH_OUTPUT.replace("fused_code = 4", "fused_code = 9"),
    SEARCH_OUTPUT.replace("selftest_fail = 0", "selftest_fail = 2"),
    "",
])
def test_missing_or_garbled_search_output_fails(text):
    with pytest.raises(fused.BenchError):
        fused.search_result(fused.figures(text))


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def test_flatten_inlines_and_leaves_out_given_cells(tmp_path):
    (tmp_path / "top.spice").write_text(
        ".include part.spice\n.subckt top A\nxc A column\nxd A driver\n.ends\n")
    (tmp_path / "part.spice").write_text(
        ".subckt column A\nr1 A 0 1\n.ends column\n.subckt driver A\nr2 A 0 2\n.ends\n")
    lines = fused.flatten(tmp_path / "top.spice", {"column"})
    text = "\n".join(lines)
    assert ".subckt column" not in text and "r1 A 0 1" not in text
    assert ".subckt driver A" in text and "r2 A 0 2" in text
    assert ".subckt top A" in text and ".include" not in text


def test_flatten_of_an_unended_subcircuit_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".subckt column A\nr1 A 0 1\n")
    with pytest.raises(fused.BenchError):
        fused.flatten(tmp_path / "top.spice", {"column"})


def test_subcircuits_are_read_in_lower_case(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n.SUBCKT Column A\n.ends\n.subckt header B\n.ends\n")
    assert fused.subcircuits(tmp_path / "cells.spice") == {"column", "header"}
