# ----------------------------------------------------------------------------
# plots.py  datasheet plots from a sign-off run
# ----------------------------------------------------------------------------
"""Writes the datasheet's plots from the run folders of `signoff run`.

    python3 doc/plots.py SPEC_FOLDER OUT_FOLDER

SPEC_FOLDER is build/signoff/toksum/spec of a finished run. The read comes
from the checkerboard at ss, the butterfly from the snm bench at its worst
corner, and the split at each code from the column slice at every corner.
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import readout  # noqa: E402
import stimulus  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def printed(path):
    """The name = number lines of a run log."""
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def read_at_ss(spec, out):
    """WL, SAE, both bitlines and Q of the first read that flips bit 0."""
    folder = spec / "checkerboard" / "ss"
    table = readout.load(folder / "checkerboard.txt")
    vdd = float(re.search(r"\.param vdd=(\S+)", (folder / "header.spice").read_text()).group(1))
    cycles = stimulus.checkerboard()
    period = stimulus.PERIODS["checkerboard"]
    previous = 0
    for index, cycle in enumerate(cycles):
        if cycle.op == "read" and (cycle.data ^ previous) & 1:
            break
        if cycle.op == "read":
            previous = cycle.data
    else:
        raise SystemExit("no read flips bit 0")
    edge = stimulus.edge_time(index, period)
    time = readout.vector(table, "time")
    window = [position for position, moment in enumerate(time) if edge - 0.5e-9 <= moment <= edge + 3.5e-9]
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, label in ((f"wl{cycle.word}", f"WL{cycle.word}"), ("sae", "SAE"), ("bl0", "BL, bit 0"),
                        ("blb0", "BLB, bit 0"), ("q0", "Q0"), ("clk", "CLK")):
        values = readout.vector(table, name)
        axis.plot([(time[position] - edge) * 1e9 for position in window],
                  [values[position] for position in window], label=label,
                  linestyle=":" if name == "clk" else "-")
    axis.set_xlabel("time from the clock edge (ns)")
    axis.set_ylabel("voltage (V)")
    axis.set_ylim(-0.05, vdd + 0.1)
    axis.set_title(f"Read of word {cycle.word} at ss ({vdd:g} V, 0 C), extracted column")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(out / "read_ss.png")
    plt.close(figure)


def butterfly(spec, out):
    """Both transfer curves of the read condition at the corner of least margin."""
    margins = {corner: printed(spec / "snm" / corner / "post.log")["snm_mv"] for corner in CORNERS}
    worst = min(margins, key=margins.get)
    folder = spec / "snm" / worst
    vdd = float(re.search(r"\.param vdd=(\S+)", (folder / "run.sp").read_text()).group(1))
    rows = [[float(value) for value in line.split()] for line in (folder / "butterfly.txt").read_text().splitlines()[1:]]

    # Each half's input is forced beyond the rails at the ends of the sweep;
    # only inputs between the rails are drawn.
    true_half = [(row[1], row[2]) for row in rows if 0 <= row[1] <= vdd]
    complement = [(row[3], row[4]) for row in rows if 0 <= row[4] <= vdd]
    figure, axis = plt.subplots(figsize=(4.2, 4.2), dpi=100)
    axis.plot(*zip(*true_half), label="true half")
    axis.plot(*zip(*complement), label="complement half")
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.set_aspect("equal")
    axis.set_title(f"Read butterfly at {worst}, SNM {margins[worst]:.0f} mV")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "butterfly.png")
    plt.close(figure)


def split_by_code(spec, out):
    figure, axis = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for corner in CORNERS:
        values = printed(spec / "slice" / corner / "command.log")
        axis.plot(range(8), [values[f"split_code{code}_mv"] for code in range(8)], marker="o", label=corner)
    axis.axhline(100, color="black", linewidth=0.8, linestyle="--")
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("bitline split at SAE (mV)")
    axis.set_title("Split at each code, column slice, extracted column")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "split_by_code.png")
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    spec, out = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    read_at_ss(spec, out)
    butterfly(spec, out)
    split_by_code(spec, out)


if __name__ == "__main__":
    main(sys.argv)
