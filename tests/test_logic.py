# ----------------------------------------------------------------------------
# test_logic.py  figures read from the logic bench and reset test
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "benches"))
import logic  # noqa: E402

LOGIC_OUTPUT = """\
logic_tb.unit.access: access at 78000 ps comes 3000 ps after the previous one, below CYCLE_PS (4000 ps)
logic_tb: FAILED first pass at code 0: FUSE 0, expected 1
logic_tb: FAILED first pass at code 3: FUSE 3, expected 4
logic_tb: 36 checks
failures = 2
/work/benches/logic_tb.sv:300: $finish called at 2827500 (1ps)
"""

RESET_OUTPUT = """\
reset_tb: D has 16 unknown bits after release with START low (110000 ps)
reset_unknowns = 16
"""


# ----------------------------------------------------------------------------
# Known output
# ----------------------------------------------------------------------------
def test_counts_of_known_output():
    assert logic.figure(LOGIC_OUTPUT, "failures") == 2
    assert logic.figure(RESET_OUTPUT, "reset_unknowns") == 16


def test_each_figure_from_its_own_line():
    both = LOGIC_OUTPUT + RESET_OUTPUT
    assert logic.figure(both, "failures") == 2
    assert logic.figure(both, "reset_unknowns") == 16


def test_report_keeps_failure_lines_only():
    lines = logic.report_lines(LOGIC_OUTPUT, "failures")
    assert "logic_tb: FAILED first pass at code 0: FUSE 0, expected 1" in lines
    assert not any(line.startswith("failures") for line in lines)
    assert not any("$finish" in line for line in lines)


# ----------------------------------------------------------------------------
# Missing or garbled output
# ----------------------------------------------------------------------------
def test_missing_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.figure(LOGIC_OUTPUT, "reset_unknowns")
    with pytest.raises(logic.LogicError):
        logic.figure("", "failures")


def test_figure_inside_a_longer_name_is_not_taken():
    with pytest.raises(logic.LogicError):
        logic.figure("model_failures = 0\n", "failures")


@pytest.mark.parametrize("line", [
    "failures = x",
    "failures = ",
    "failures = 1.5",
    "failures = -1",
    "failures = 2 3",
    "failures = 0x2",
])
def test_garbled_figure_fails(line):
    with pytest.raises(logic.LogicError):
        logic.figure(line + "\n", "failures")


def test_repeated_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.figure("failures = 0\nfailures = 3\n", "failures")


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------
def test_failed_command_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path,
                  tmp_path / "run.log")


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; logic a = ; endmodule\n")
    with pytest.raises(logic.LogicError):
        logic.run(["iverilog", "-g2012", "-o", str(tmp_path / "broken.vvp"), str(broken)],
                  tmp_path, tmp_path / "compile.log")
