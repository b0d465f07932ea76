# ----------------------------------------------------------------------------
# test_netlists.py  each subcircuit defined once in a bench's netlist
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "benches"))
import blocks  # noqa: E402

STAGE = ".subckt delay_stage IN SEL OUT VDDP VSS\nxm1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
LINE = ".subckt delay_line IN OUT VDDP VSS\nx1 IN VDDP OUT VDDP VSS delay_stage\n.ends\n"


def deck(folder, *netlists):
    """A deck that includes each netlist, written beside it."""
    lines = ["* test deck"]
    for number, text in enumerate(netlists):
        (folder / f"part{number}.spice").write_text(text)
        lines.append(f'.include "part{number}.spice"')
    path = folder / "run.sp"
    path.write_text("\n".join(lines + [".lib /kit/models.lib mos_tt", ".end", ""]))
    return path


def test_each_once_passes(tmp_path):
    blocks.defined_once(deck(tmp_path, STAGE, LINE))
    assert sorted(blocks.definitions(tmp_path / "run.sp")) == ["delay_line", "delay_stage"]


def test_child_in_its_parent_and_alone_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="delay_stage is defined 2 times"):
        blocks.defined_once(deck(tmp_path, STAGE + LINE, STAGE))


def test_names_differing_in_case_are_one(tmp_path):
    with pytest.raises(blocks.BlockError, match="delay_stage"):
        blocks.defined_once(deck(tmp_path, STAGE, STAGE.replace("delay_stage", "DELAY_STAGE")))


def test_nested_include_is_followed(tmp_path):
    (tmp_path / "inner").mkdir()
    (tmp_path / "inner" / "stage.spice").write_text(STAGE)
    with pytest.raises(blocks.BlockError):
        blocks.defined_once(deck(tmp_path, ".include inner/stage.spice\n", STAGE))


def test_missing_include_fails(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text("* test deck\n.include gone.spice\n.end\n")
    with pytest.raises(blocks.BlockError, match="no such netlist"):
        blocks.defined_once(path)
