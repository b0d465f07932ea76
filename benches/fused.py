# ----------------------------------------------------------------------------
# fused.py  search the trim, then run the macro at the fused code
# ----------------------------------------------------------------------------
"""Command bench of the checkerboard, power and model rows.

    python3 benches/fused.py checkerboard|power|model

At the corner that signoff sets, the block simulations give the timed model
its parameters, the self-test searches the trim against the model in
Icarus, and the whole macro is simulated at the fused code on the netlists
that signoff hands over. Nothing is read from another bench or run.
"""

import os
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import blocks  # noqa: E402
import make_decks  # noqa: E402
import readout  # noqa: E402
import stimulus  # noqa: E402

# bench: (deck writer, cycle list, table name)
BENCHES = {
    "checkerboard": (make_decks.checkerboard, stimulus.checkerboard, "checkerboard"),
    "power":        (make_decks.power,        stimulus.alternating,  "alternating"),
    "model":        (make_decks.model_read,   stimulus.model_read,   "model_read"),
}

SEARCH = ["benches/search_tb.sv", "rtl/selftest.sv", "model/toksum.sv"]
MODEL_READ = ["benches/model_read_tb.sv", "model/toksum.sv"]

# model/toksum_tt.svh holds the parameters of tt, which a chip simulation
# gets when it passes none, so the model with its defaults is compared with
# the transistors at tt alone.
DEFAULTS_CORNER = "tt"
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def subcircuits(path):
    """Names of the subcircuits defined in a netlist, lower case."""
    names = set()
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def flatten(path, given):
    """A macro netlist with its includes inlined and the given cells left out.

    signoff's netlist holds the leaf cells, the drawn column extracted, so
    the macro's own copy of a leaf would shadow it.
    """
    lines, skipping = [], False
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include":
            lines += flatten(path.parent / words[1].strip("'\""), given)
            continue
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in given:
            skipping = True
        if not skipping:
            lines.append(line)
        if skipping and keyword == ".ends":
            skipping = False
    if skipping:
        raise BenchError(f"{path}: a subcircuit has no .ends")
    return lines


def includes(folder, header, netlist):
    """Include lines of a run-time deck, the macro's levels written beside it."""
    macro = folder / "macro.spice"
    macro.write_text("\n".join(flatten(ROOT / "macro" / "toksum.spice", subcircuits(netlist))) + "\n")
    return [f".include {header}", f".include {netlist}", f".include {macro}"]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def figures(text):
    """The name = number lines of a run's output, as a dict of strings."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed (exit {result.returncode}); see {folder / log}")
    return result.stdout


def icarus(folder, sources, name, arguments=(), defines=()):
    """Compile and run an Icarus bench with corner.svh on its include path."""
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-I", str(folder), "-I", str(ROOT / "model"), "-o", str(image)]
        + [f"-D{define}" for define in defines]
        + [str(ROOT / source) for source in sources], folder, f"{name}.compile.log")
    return figures(run(["vvp", "-n", str(image)] + list(arguments), folder, f"{name}.log"))


def whole(value, name):
    try:
        return int(value)
    except (TypeError, ValueError):
        raise BenchError(f"{name} is {value!r}, not a whole number") from None


def search_result(found):
    """Fused code and FAIL from the search bench's figures."""
    code, fail = whole(found.get("fused_code"), "fused_code"), whole(found.get("selftest_fail"), "selftest_fail")
    if not 0 <= code <= 7 or fail not in (0, 1):
        raise BenchError(f"fused_code {code} or selftest_fail {fail} out of range")
    return code, fail


def search(folder):
    """Fused code and FAIL of the self-test against the model at this corner."""
    return search_result(icarus(folder, SEARCH, "search"))


def access_error_signed_pct(model_ns, transistor_ns):
    """Model minus transistors, in percent of the transistors; negative for a fast model."""
    if not transistor_ns > 0 or not model_ns > 0:
        raise BenchError(f"access times {model_ns} and {transistor_ns} ns are not both positive")
    return 100 * (model_ns - transistor_ns) / transistor_ns


def access_error_pct(model_ns, transistor_ns):
    """The model's access against the transistors', in percent of the latter."""
    return abs(access_error_signed_pct(model_ns, transistor_ns))


def model_access_ns(folder, code, name="model_read", defines=()):
    """The model's worst access over the two reads of model_read_tb at a code."""
    found = icarus(folder, MODEL_READ, name, [f"+code={code}"], defines)
    return whole(found.get("model_access_ps"), "model_access_ps") * 1e-3


def spice(folder, bench, code, header, netlist):
    make, _, table = BENCHES[bench]
    deck = folder / f"{table}.sp"
    deck.write_text("\n".join(make(code, includes(folder, header, netlist))))
    blocks.simulate(folder, deck.name, f"{table}.log", f"{table}.txt")
    return (folder / f"{table}.log").read_text(errors="replace")


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise BenchError("usage: fused.py " + "|".join(BENCHES))
    bench = argv[1]
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff's environment is incomplete ({error})") from None

    # block simulations and the search
    parameters = blocks.model_parameters()
    code, fail = search(folder)
    print(f"fused_code = {code}")
    print(f"selftest_fail = {fail}")

    # whole macro at the fused code
    spice(folder, bench, code, header, netlist)
    _, cycles, table = BENCHES[bench]
    waveforms = readout.load(folder / f"{table}.txt")
    result = readout.figures(waveforms, cycles(), stimulus.PERIODS[table], vdd)
    if bench == "power":
        result.update(readout.power_figures(waveforms, cycles(), stimulus.PERIODS[table], vdd))
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

    if bench == "model":
        if "access_ns" not in result:
            raise BenchError("the transistor run gives no access time")
        access = model_access_ns(folder, code)
        print(f"model_access_ns = {access:.6g}")
        print(f"model_split_mv = {parameters['SPLIT_MV'][code]}")
        print(f"access_error_pct = {access_error_pct(access, result['access_ns']):.6g}")
        print(f"access_error_signed_pct = {access_error_signed_pct(access, result['access_ns']):.6g}")
        # the model as a chip instantiates it, no parameter passed, at the same code
        if os.environ.get("SIGNOFF_CORNER") == DEFAULTS_CORNER:
            default = model_access_ns(folder, code, "model_defaults", ["MODEL_DEFAULTS"])
            print(f"default_access_ns = {default:.6g}")
            print(f"default_access_error_pct = {access_error_pct(default, result['access_ns']):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, blocks.BlockError, readout.ReadoutError) as error:
        print(f"fused: {error}", file=sys.stderr)
        sys.exit(1)
