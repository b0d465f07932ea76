# ----------------------------------------------------------------------------
# test_butterfly.py  known answers for the read static noise margin
# ----------------------------------------------------------------------------
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "benches"))
import butterfly  # noqa: E402

HEADER = " ".join(f"{name:>17}" for name in butterfly.COLUMNS)
STEP = 0.005


def diagonal(u, negative_lobe, positive_lobe, outside):
    """A butterfly's d: stable points at u = -0.7 and +0.7, metastable at 0.

    Each lobe is a half sine of the given peak, and past the stable points d
    turns sign and grows linearly to `outside` at the sweep's ends, as the
    deck's does where the halves' inputs leave the rails.
    """
    if u <= -0.7:
        return -outside * (-0.7 - u) / 0.25
    if u < 0:
        return negative_lobe * math.sin(math.pi * -u / 0.7)
    if u < 0.7:
        return -positive_lobe * math.sin(math.pi * u / 0.7)
    return outside * (u - 0.7) / 0.25


def rows(negative_lobe, positive_lobe, outside, start=-0.95, stop=0.95):
    """Samples with xb = yb = 0 and xa = ya = d / sqrt(2), so that the diagonal is d."""
    count = round((stop - start) / STEP)
    found = []
    for index in range(count + 1):
        u = start + index * STEP
        half = diagonal(u, negative_lobe, positive_lobe, outside) / math.sqrt(2)
        found.append((u, half, half, 0.0, 0.0))
    return found


def write(path, samples, header=HEADER):
    lines = [header] + [" ".join(f"{value: .10e}" for value in row) for row in samples]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_margin_inside_the_eye(tmp_path):
    # lobes of 0.30 and 0.25 V diagonal inside, 0.60 V at the sweep's ends
    # outside; the margin is 0.25 / sqrt(2) = 176.8 mV, where taking the
    # whole sweep's max and min would give 424 mV
    result = butterfly.margin(butterfly.load(write(tmp_path / "b.txt", rows(0.30, 0.25, 0.60))))
    assert result["snm"] == pytest.approx(0.25 / math.sqrt(2), abs=1e-4)
    assert result["lobe_negative_u"] == pytest.approx(0.30 / math.sqrt(2), abs=1e-4)
    assert result["lobe_positive_u"] == pytest.approx(0.25 / math.sqrt(2), abs=1e-4)


def test_smaller_lobe_in_either_order():
    first = butterfly.margin(rows(0.30, 0.25, 0.60))
    second = butterfly.margin(rows(0.25, 0.30, 0.60))
    assert first["snm"] == pytest.approx(second["snm"], abs=1e-9)
    assert second["lobe_negative_u"] == pytest.approx(0.25 / math.sqrt(2), abs=1e-4)
    assert second["lobe_positive_u"] == pytest.approx(0.30 / math.sqrt(2), abs=1e-4)


def test_outside_smaller_than_the_lobes_leaves_the_margin():
    result = butterfly.margin(rows(0.30, 0.25, 0.10))
    assert result["snm"] == pytest.approx(0.25 / math.sqrt(2), abs=1e-4)


def test_one_crossing_is_no_eye():
    # one stable point under the read condition: d keeps one sign on each side
    samples = [(u, -u / math.sqrt(2), -u / math.sqrt(2), 0.0, 0.0) for u in (i * STEP - 0.5 for i in range(201))]
    assert butterfly.margin(samples)["snm"] == 0.0


def test_sweep_short_of_a_stable_point_fails():
    with pytest.raises(butterfly.ButterflyError):
        butterfly.margin(rows(0.30, 0.25, 0.60, start=-0.6))


def test_missing_table_fails(tmp_path):
    with pytest.raises(butterfly.ButterflyError):
        butterfly.load(tmp_path / "butterfly.txt")


@pytest.mark.parametrize("change", ["header", "number", "short_row", "backwards"])
def test_garbled_table_fails(tmp_path, change):
    samples = rows(0.30, 0.25, 0.60)
    path = write(tmp_path / "b.txt", samples)
    lines = path.read_text().splitlines()
    if change == "header":
        lines[0] = lines[0].replace("v(yb)", "v(q)")
    elif change == "number":
        lines[5] = lines[5].replace("e", "x", 1)
    elif change == "short_row":
        lines[5] = " ".join(lines[5].split()[:4])
    else:
        lines[5], lines[6] = lines[6], lines[5]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(butterfly.ButterflyError):
        butterfly.load(path)
