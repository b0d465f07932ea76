# ----------------------------------------------------------------------------
# test_rules.py  known answers for the LU.b and wide-metal measurement
# ----------------------------------------------------------------------------
import math
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).parents[1] / "layout" / "rules.py"
sys.path.insert(0, str(SCRIPT.parent))
import rules  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)

# A substrate tie at the origin with an N+ area 2 um away, and a lone wide
# Metal1 line, so that both measurements have something to measure
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]
NEAR_N_PLUS = [(ACTIV, (3, 0, 4, 1))]
LONE_LINE = [(METAL1, (-50, -20, -49, -10))]


def build(folder, shapes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("column")
    for layer, (x0, y0, x1, y1) in shapes:
        box = db.DBox(x0, y0, x1, y1).to_itype(layout.dbu)
        top.shapes(layout.layer(*layer)).insert(box)
    path = folder / name
    layout.write(str(path))
    return path


def measure(capsys, path, top="column"):
    status = rules.main([str(path), top])
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return status, figures, out


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def test_lu_b_euclidean_distance(tmp_path, capsys):
    # far corner (13, 9) against the tie corner (1, 1)
    path = build(tmp_path, TIE + [(ACTIV, (5, 0, 13, 9))] + LONE_LINE)
    status, figures, _ = measure(capsys, path)
    assert status == 0
    assert figures["lu_b_worst_um"] == pytest.approx(math.hypot(12, 8), abs=0.005)
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_n_plus_areas"] == 1
    assert figures["lu_b_ties"] == 1


@pytest.mark.parametrize("side", ["right", "left"])
def test_lu_b_far_area_fails(tmp_path, capsys, side):
    far = [(ACTIV, (10, 0, 26, 1))]
    if side == "left":
        far = [(ACTIV, (-25, 0, -9, 1))]
    path = build(tmp_path, TIE + NEAR_N_PLUS + far + LONE_LINE)
    status, figures, out = measure(capsys, path)
    assert status == 1
    assert figures["lu_b_worst_um"] == pytest.approx(25.0, abs=0.005)
    assert figures["lu_b_violations"] == 1
    assert out.count("violation LU.b") == 1


@pytest.mark.parametrize("reach, status", [(19.9, 0), (20.1, 1)])
def test_lu_b_limit(tmp_path, capsys, reach, status):
    path = build(tmp_path, TIE + [(ACTIV, (5, 0, 1 + reach, 1))] + LONE_LINE)
    result, figures, _ = measure(capsys, path)
    assert result == status
    assert figures["lu_b_worst_um"] == pytest.approx(reach, abs=0.005)


@pytest.mark.parametrize("order", ["near right", "near left"])
def test_lu_b_worst_of_two(tmp_path, capsys, order):
    # areas 12 um and 16 um from the tie, which spans x = 0 to 1
    shapes = [(ACTIV, (5, 0, 13, 1)), (ACTIV, (-16, 0, -8, 1))]
    if order == "near left":
        shapes = [(ACTIV, (-12, 0, -4, 1)), (ACTIV, (9, 0, 17, 1))]
    path = build(tmp_path, TIE + shapes + LONE_LINE)
    status, figures, _ = measure(capsys, path)
    assert status == 0
    assert figures["lu_b_n_plus_areas"] == 2
    assert figures["lu_b_worst_um"] == pytest.approx(16.0, abs=0.005)


def test_lu_b_wells_and_implants(tmp_path, capsys):
    # N+ inside NWell is a well tap and is not measured. P+ inside NWell is
    # no substrate tie, so the area beside it is still 25 um from one.
    in_well = [(ACTIV, (60, 0, 61, 1)), (NWELL, (58, -2, 63, 3))]
    false_tie = [(ACTIV, (30, 0, 31, 1)), (PSD, (29.8, -0.2, 31.2, 1.2)),
                 (NWELL, (28, -2, 33, 3))]
    path = build(tmp_path, TIE + [(ACTIV, (22, 0, 26, 1))] + in_well
                 + false_tie + LONE_LINE)
    status, figures, _ = measure(capsys, path)
    assert status == 1
    assert figures["lu_b_n_plus_areas"] == 1
    assert figures["lu_b_ties"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(25.0, abs=0.005)


def test_lu_b_without_ties(tmp_path, capsys):
    path = build(tmp_path, NEAR_N_PLUS + LONE_LINE)
    status, figures, _ = measure(capsys, path)
    assert status == 1
    assert math.isinf(figures["lu_b_worst_um"])
    assert figures["lu_b_violations"] == 1


def test_lu_b_without_n_plus(tmp_path, capsys):
    path = build(tmp_path, TIE + LONE_LINE)
    assert measure(capsys, path)[0] == 2


# ----------------------------------------------------------------------------
# Space beside a wide line
# ----------------------------------------------------------------------------
WIDE = [(METAL1, (0, 0, 1, 5))]


def neighbour(space, side, width=0.2, layer=METAL1, wide=(0, 1), run=(0, 5)):
    if side == "right":
        x0 = wide[1] + space
        return [(layer, (x0, run[0], x0 + width, run[1]))]
    x1 = wide[0] - space
    return [(layer, (x1 - width, run[0], x1, run[1]))]


@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("space, violations", [(0.25, 0), (0.20, 1)])
def test_metal1_space(tmp_path, capsys, side, space, violations):
    path = build(tmp_path, TIE + NEAR_N_PLUS + WIDE + neighbour(space, side))
    status, figures, out = measure(capsys, path)
    assert status == (1 if violations else 0)
    assert figures["m1_e_min_space_um"] == pytest.approx(space, abs=0.001)
    assert figures["m1_e_violations"] == violations
    assert figures["wide_metal_violations"] == violations
    assert out.count("violation M1.e") == violations


@pytest.mark.parametrize("order", ["near left", "near right"])
def test_metal1_least_of_two(tmp_path, capsys, order):
    shapes = neighbour(0.25, "right") + neighbour(0.30, "left")
    if order == "near left":
        shapes = neighbour(0.25, "left") + neighbour(0.30, "right")
    path = build(tmp_path, TIE + NEAR_N_PLUS + WIDE + shapes)
    status, figures, _ = measure(capsys, path)
    assert status == 0
    assert figures["m1_e_min_space_um"] == pytest.approx(0.25, abs=0.001)


@pytest.mark.parametrize("width, violations", [(0.30, 0), (0.32, 1)])
def test_metal1_width_threshold(tmp_path, capsys, width, violations):
    line = [(METAL1, (0, 0, width, 5))]
    path = build(tmp_path, TIE + NEAR_N_PLUS + line
                 + neighbour(0.2, "right", wide=(0, width)))
    status, figures, _ = measure(capsys, path)
    assert figures["m1_e_violations"] == violations
    assert figures["m1_e_wide_lines"] == violations


@pytest.mark.parametrize("run, violations", [(1.0, 0), (1.1, 1)])
def test_metal1_run_threshold(tmp_path, capsys, run, violations):
    path = build(tmp_path, TIE + NEAR_N_PLUS + WIDE
                 + neighbour(0.2, "left", run=(2, 2 + run)))
    status, figures, _ = measure(capsys, path)
    assert figures["m1_e_violations"] == violations


def test_two_wide_lines(tmp_path, capsys):
    # Each line is wide, so the pair is counted once, not once from each side
    path = build(tmp_path, TIE + NEAR_N_PLUS + WIDE
                 + neighbour(0.2, "right", width=1.0))
    status, figures, _ = measure(capsys, path)
    assert status == 1
    assert figures["m1_e_wide_lines"] == 2
    assert figures["m1_e_violations"] == 1


@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("run, violations", [(9.0, 0), (12.0, 1)])
def test_metal2_very_wide(tmp_path, capsys, side, run, violations):
    line = [(METAL2, (0, 0, 12, 12))]
    shapes = neighbour(0.45, side, layer=METAL2, wide=(0, 12), run=(0, run))
    path = build(tmp_path, TIE + NEAR_N_PLUS + line + shapes)
    status, figures, _ = measure(capsys, path)
    assert figures["m2_f_violations"] == violations
    assert figures["m2_e_violations"] == 0
    assert figures["m2_e_min_space_um"] == pytest.approx(0.45, abs=0.001)
    if violations:
        assert figures["m2_f_min_space_um"] == pytest.approx(0.45, abs=0.001)
    else:
        assert "m2_f_min_space_um" not in figures


@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("run, violations", [(40, 0), (60, 1)])
def test_topmetal2(tmp_path, capsys, side, run, violations):
    line = [(TOPMETAL2, (0, 0, 6, 100))]
    shapes = neighbour(4, side, width=2, layer=TOPMETAL2, wide=(0, 6),
                       run=(0, run))
    path = build(tmp_path, TIE + NEAR_N_PLUS + line + shapes)
    status, figures, _ = measure(capsys, path)
    assert status == (1 if violations else 0)
    assert figures["tm2_br_violations"] == violations
    if violations:
        assert figures["tm2_br_min_space_um"] == pytest.approx(4.0, abs=0.001)
    else:
        assert "tm2_br_min_space_um" not in figures


def test_topmetal2_inductor(tmp_path, capsys):
    shapes = [(TOPMETAL2, (0, 0, 6, 100)), (TOPMETAL2, (10, 0, 12, 100)),
              (IND, (-1, -1, 7, 101))]
    path = build(tmp_path, TIE + NEAR_N_PLUS + shapes)
    status, figures, _ = measure(capsys, path)
    assert status == 0
    assert figures["tm2_br_wide_lines"] == 0


def test_no_metal(tmp_path, capsys):
    path = build(tmp_path, TIE + NEAR_N_PLUS)
    assert measure(capsys, path)[0] == 2


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------
def test_missing_file(tmp_path, capsys):
    assert measure(capsys, tmp_path / "absent.gds")[0] == 2


def test_garbled_file(tmp_path, capsys):
    path = build(tmp_path, TIE + NEAR_N_PLUS + WIDE)
    whole = path.read_bytes()
    path.write_bytes(whole[: len(whole) // 2])
    assert measure(capsys, path)[0] == 2
    path.write_bytes(b"column\n" + whole[8:])
    assert measure(capsys, path)[0] == 2


def test_missing_top_cell(tmp_path, capsys):
    path = build(tmp_path, TIE + NEAR_N_PLUS + WIDE)
    assert measure(capsys, path, top="array")[0] == 2


@pytest.mark.parametrize("space, status", [(0.25, 0), (0.20, 1)])
def test_command_line(tmp_path, space, status):
    path = build(tmp_path, TIE + NEAR_N_PLUS + WIDE + neighbour(space, "left"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "column"],
                            capture_output=True, text=True)
    assert result.returncode == status
    assert f"m1_e_min_space_um = {space:.3f}" in result.stdout
