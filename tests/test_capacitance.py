# ----------------------------------------------------------------------------
# test_capacitance.py  known answers for the sense node capacitance table
# ----------------------------------------------------------------------------
import pathlib
import re
import sys

import pytest

SCRIPT = pathlib.Path(__file__).parents[1] / "layout" / "capacitance.py"
CASE = pathlib.Path(__file__).parent / "cases" / "capacitance_column.spice"
sys.path.insert(0, str(SCRIPT.parent))
import capacitance  # noqa: E402

# Every target met: 2.0 fF on each node, bitlines equal, couplings equal
BALANCED = """\
.subckt column SAE VSS
C0 sat VSS 1.8f
C1 saf VSS 1.8f
C2 SAE sat 0.2f
C3 SAE saf 0.2f
C4 bl VSS 12f
C5 blb VSS 12f
.ends column
"""


def run(capsys, path):
    status = capacitance.main([str(path)])
    out = capsys.readouterr()
    wiring = {m.group(1): float(m.group(2))
              for m in re.finditer(r"^(SAT|SAF|BL|BLB)\s+(\S+)$", out.out, re.M)}
    rows = {m.group(1): (float(m.group(2)), m.group(3), float(m.group(4)), float(m.group(5)))
            for m in re.finditer(r"^(\w+)\s+(\S+)\s+(\w+)\s+(\S+)\s+([-+]\S+)$", out.out, re.M)}
    return status, wiring, rows, out


def write(folder, text, name="column.spice"):
    path = folder / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
def test_known_answer(capsys):
    status, wiring, rows, out = run(capsys, CASE)
    assert wiring["SAT"] == pytest.approx(1.875, abs=1e-3)
    assert wiring["SAF"] == pytest.approx(1.825, abs=1e-3)
    assert wiring["BL"] == pytest.approx(10.0, abs=1e-3)
    assert wiring["BLB"] == pytest.approx(10.1, abs=1e-3)
    assert rows["qb"] == pytest.approx((0.125, "p1", 0.025, 0.100), abs=1e-3)
    assert rows["sae"] == pytest.approx((0.25, "sae", 0.30, -0.05), abs=1e-3)
    assert "BLB/BL  1.0100, apart 1.00 %" in out.out
    # SAT and SAF are 2.74 % apart, over the 2 % target
    assert status == 1
    assert "miss: SAT and SAF are 2.74 % apart" in out.out
    assert out.out.count("miss:") == 1


def test_balanced_column_passes(tmp_path, capsys):
    status, wiring, _, out = run(capsys, write(tmp_path, BALANCED))
    assert status == 0
    assert wiring["SAT"] == pytest.approx(2.0, abs=1e-3)
    assert "miss:" not in out.out


def test_swapped_nodes_follow_their_names(tmp_path, capsys):
    text = CASE.read_text().replace("sat", "TMP").replace("saf", "sat").replace("TMP", "saf")
    _, wiring, _, _ = run(capsys, write(tmp_path, text))
    assert wiring["SAT"] == pytest.approx(1.825, abs=1e-3)
    assert wiring["SAF"] == pytest.approx(1.875, abs=1e-3)


# ----------------------------------------------------------------------------
# Worst coupling, either way round
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", ["sat heavier", "saf heavier"])
def test_worst_coupling_either_order(tmp_path, capsys, order):
    big, small = ("0.4f", "0.1f") if order == "sat heavier" else ("0.1f", "0.4f")
    text = BALANCED.replace(".ends column", f"""\
C6 qb sat {big}
C7 p1 saf {small}
C8 PCH_B sat 0.3f
C9 PCH_B saf 0.1f
.ends column""")
    status, _, rows, out = run(capsys, write(tmp_path, text))
    assert status == 1
    worst = re.search(r"worst coupling difference: (\w+) against (\w+), (\S+) fF", out.out)
    assert worst.group(1) == "qb"
    assert worst.group(2) == "p1"
    sign = 1 if order == "sat heavier" else -1
    assert float(worst.group(3)) == pytest.approx(sign * 0.3, abs=1e-3)
    assert rows["pch_b"][3] == pytest.approx(0.2, abs=1e-3)
    assert ("more to SAT" if sign > 0 else "more to SAF") in out.out


# ----------------------------------------------------------------------------
# Inputs that can't be measured
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path, capsys):
    status, _, _, out = run(capsys, tmp_path / "none.spice")
    assert status == 2
    assert "capacitance:" in out.err


@pytest.mark.parametrize("text", [
    BALANCED.replace("1.8f", "1.8zz", 1),
    BALANCED.replace("C4 bl VSS 12f", "C4 bl VSS"),
    BALANCED.replace("saf", "xsaf"),
    "* nothing but a comment\n",
    "\x00\x01binary\xff",
])
def test_garbled_netlist_fails(tmp_path, capsys, text):
    status, _, _, out = run(capsys, write(tmp_path, text))
    assert status == 2
    assert "capacitance:" in out.err
