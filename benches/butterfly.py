# ----------------------------------------------------------------------------
# butterfly.py  read static noise margin from the snm bench's butterfly
# ----------------------------------------------------------------------------
"""Reads butterfly.txt, which benches/snm.sp wrote, and prints the margin.

usage: python3 benches/butterfly.py      (in $SIGNOFF_DIR, after the deck)

Seevinck's construction: at each u the line x - y = sqrt(2) u meets the true
half's curve at (xa, ya) and the complement half's at (xb, yb), and
d = (xa + ya - xb - yb) / sqrt(2) is the diagonal between them. d is zero at
the three crossings of the curves: a stable point, the metastable point and
the other stable point. Each lobe of the eye lies between the metastable
point and one stable point, and its largest square has the side
max|d| / sqrt(2) over that span alone. Past a stable point the sweep forces
a half's input beyond the rails, where |d| grows again outside the eye, so
those samples are never read. The cell's margin is the smaller lobe.
"""

import math
import os
import pathlib
import sys

TABLE = "butterfly.txt"
COLUMNS = ("v-sweep", "v(xa)", "v(ya)", "v(xb)", "v(yb)")


class ButterflyError(Exception):
    pass


def load(path):
    """The sweep and the four node voltages, as a list of 5-tuples."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ButterflyError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(word.lower() for word in lines[0]) != COLUMNS:
        raise ButterflyError(f"{path}: the header is not {' '.join(COLUMNS)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(COLUMNS):
            raise ButterflyError(f"{path}:{number}: {len(words)} values where {len(COLUMNS)} are named")
        try:
            rows.append(tuple(float(word) for word in words))
        except ValueError:
            raise ButterflyError(f"{path}:{number}: not a number in '{' '.join(words)}'") from None
    if len(rows) < 3:
        raise ButterflyError(f"{path}: too short to be a sweep")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise ButterflyError(f"{path}: the sweep does not rise")
    return rows


def diagonals(rows):
    """d at each sample of the sweep."""
    return [(xa + ya - xb - yb) / math.sqrt(2) for _, xa, ya, xb, yb in rows]


def crossings(values):
    """For each change of sign of d, the index of the last non-zero sample before it; zeros are skipped."""
    found, previous = [], None
    for index, value in enumerate(values):
        sign = (value > 0) - (value < 0)
        if sign == 0:
            continue
        if previous is not None and sign != previous[1]:
            found.append(previous[0])
        previous = (index, sign)
    return found


def margin(rows):
    """The two lobes' squares, named by the side of u they lie on, and the margin, in volts.

    Three crossings make an eye. A single one means the cell has one stable
    point under the read condition, so its margin is zero. Any other count
    means the sweep did not reach both stable points, or the table is not a
    butterfly, and fails.
    """
    values = diagonals(rows)
    found = crossings(values)
    if len(found) == 1:
        return {"lobe_negative_u": 0.0, "lobe_positive_u": 0.0, "snm": 0.0}
    if len(found) != 3:
        raise ButterflyError(f"d changes sign {len(found)} times, where an eye has 3 crossings")
    first, middle, last = found
    low = max(abs(value) for value in values[first + 1:middle + 1])
    high = max(abs(value) for value in values[middle + 1:last + 1])
    return {"lobe_negative_u": low / math.sqrt(2), "lobe_positive_u": high / math.sqrt(2),
            "snm": min(low, high) / math.sqrt(2)}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    result = margin(load(folder / TABLE))
    print(f"lobe_negative_u_mv = {result['lobe_negative_u'] * 1e3:.6g}")
    print(f"lobe_positive_u_mv = {result['lobe_positive_u'] * 1e3:.6g}")
    print(f"snm_mv = {result['snm'] * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ButterflyError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        sys.exit(1)
