# ----------------------------------------------------------------------------
# blocks.py  timed model parameters from the column slice
# ----------------------------------------------------------------------------
"""Simulates the column slice at a command bench's corner and gives the timed
model its parameters, written to corner.svh in $SIGNOFF_DIR.

usage: python3 benches/blocks.py
       python3 benches/blocks.py --defaults model/toksum_tt.svh RUN
The first form is the slice bench and prints its figures. The second writes
the model's defaults from the finished tt run in the folder RUN, without
simulating.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import textwrap

HERE = pathlib.Path(__file__).parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import make_decks  # noqa: E402
import readout  # noqa: E402

CODES = readout.CODES
DECK = "blocks.sp"
LOG = "blocks.log"
TABLE = "slice.txt"
CORNER_FILE = "corner.svh"

# A code field is 16 bits. An edge that never came is written as the
# largest delay it holds, so that the model's read misses the cycle.
NEVER_PS = 0xFFFF

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|is not a valid .* line, ignored|undefined parameter|unable to open|"
                   r"could not find|too (few|many) parameters for subcircuit", re.I)


class BlockError(Exception):
    pass


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def statements(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def load_column(netlist, count=make_decks.LOAD_COLUMNS):
    """column_load: the run's flat column with each device standing for count in parallel.

    MOS devices take m and capacitors count times their value, which is exact
    for count identical columns holding the same data. A subcircuit of the
    project's own is never given m, since ngspice can drop it on the cells
    inside, so a hierarchical column fails here.
    """
    body, inside = [], False
    for line in statements(pathlib.Path(netlist).read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "column":
            inside, body = True, [".subckt column_load " + " ".join(words[2:])]
            continue
        if not inside:
            continue
        if keyword.startswith(".ends"):
            return body + [".ends column_load"]
        if not words or keyword.startswith("*"):
            continue
        if keyword[0] == "c" and len(words) >= 4:
            try:
                value = float(words[3])
            except ValueError:
                raise BlockError(f"{netlist}: capacitor value '{words[3]}' is not a plain number") from None
            body.append(" ".join(words[:3] + [f"{value * count:.6g}"] + words[4:]))
        elif keyword[0] == "x" and any(word.lower().startswith("sg13_") for word in words):
            if any(word.lower().startswith("m=") for word in words):
                raise BlockError(f"{netlist}: device {words[0]} already has m")
            body.append(line.strip() + f" m={count}")
        else:
            raise BlockError(f"{netlist}: '{words[0]}' in column is neither a kit MOS device nor a "
                             "capacitor, so the column is not flat")
    raise BlockError(f"{netlist}: no complete subcircuit column")


def deck(header, netlist):
    """The slice deck on the run's models and cells; the control and decoder come from macro/."""
    paths = (header, netlist, ROOT / "macro" / "control.spice", ROOT / "macro" / "decoder.spice")
    return "\n".join(make_decks.slice_deck([f'"{path}"' for path in paths], load_column(netlist)))


def definitions(path, found=None):
    """Subcircuits defined in a netlist and the files it includes, as {name: [files]}.

    .lib sections are the kit's and are not followed.
    """
    path = pathlib.Path(path)
    found = {} if found is None else found
    if not path.is_file():
        raise BlockError(f"{path}: no such netlist")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) < 2:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            found.setdefault(words[1].lower(), []).append(str(path))
        elif keyword == ".include":
            definitions(path.parent / words[1].strip("'\""), found)
    return found


def defined_once(path):
    """Fails on a subcircuit that the deck defines twice, since ngspice keeps the first."""
    for name, files in definitions(path).items():
        if len(files) > 1:
            raise BlockError(f"subcircuit {name} is defined {len(files)} times ({', '.join(sorted(set(files)))})")


def simulate(folder, deck=DECK, log=LOG, table=TABLE):
    """ngspice on the deck in folder, batch mode; any error in its log fails the run."""
    defined_once(folder / deck)
    (folder / table).unlink(missing_ok=True)
    log = folder / log
    with log.open("w") as out:
        try:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise BlockError("ngspice is not on the path") from None
    found = [line.strip() for line in log.read_text(errors="replace").splitlines() if ERROR.search(line)]
    if found:
        raise BlockError(f"ngspice: {found[0]} (see {log})")
    if done.returncode != 0:
        raise BlockError(f"ngspice ended with exit code {done.returncode} (see {log})")


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def wrong_codes(table, cycles, vdd):
    """Codes at which any read left Q wrong."""
    codes, previous = set(), False
    for index, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        read = readout.slice_read(table, index, cycle, readout.SLICE_PERIOD, vdd, previous)
        if read["wrong"]:
            codes.add(cycle.trim)
        previous = bool(cycle.data & 1) != read["wrong"]
    return codes


def field(value):
    return min(max(round(value), 0), 0xFFFF)


def parameters(folder, vdd):
    """The model's parameters from the slice table in folder.

    CLK_TO_WL_PS is the first read's clock edge to WL0, the sum of its three
    stages in the slice: the clock and the control_start register to ACT,
    ACT through the timer's decode replica to WLE, and WLE through the row
    gate and word-line driver of row_match to WL0. The sum predecode is not
    in the slice (its rows are selected by static inputs), because WLE waits
    for a replica of it.
    """
    try:
        table = readout.load(pathlib.Path(folder) / TABLE)
        cycles = readout.slice_cycles()
        figures = readout.slice_figures(table, cycles, readout.SLICE_PERIOD, vdd)
        wrong = wrong_codes(table, cycles, vdd) if figures["errors"] else set()
    except readout.ReadoutError as error:
        raise BlockError(f"slice readout: {error}") from None

    stages = ("clk_to_act_ps", "act_to_wle_ps", "wle_to_wl_ps")
    to_word_line = sum(figures[name] for name in stages) if all(name in figures for name in stages) else NEVER_PS

    # A read that showed no SAE, a split of the wrong sign or a wrong Q
    # enters as split 0, which the model fails.
    splits = [0 if code in wrong else field(figures[f"split_code{code}_mv"]) for code in CODES]
    to_sense = [field(figures.get(f"wl_to_sae_code{code}_ps", NEVER_PS)) for code in CODES]
    return {
        "CLK_TO_WL_PS": round(to_word_line),
        "SAE_TO_Q_PS": round(figures.get("sae_to_q_ps", NEVER_PS)),
        "WL_TO_SAE_PS": to_sense,
        "SPLIT_MV": splits,
    }


def printed(result):
    """name = number lines, in the slice bench's names."""
    lines = [f"clk_to_wl_ps = {result['CLK_TO_WL_PS']}", f"sae_to_q_ps = {result['SAE_TO_Q_PS']}"]
    lines += [f"wl_to_sae_code{code}_ps = {value}" for code, value in enumerate(result["WL_TO_SAE_PS"])]
    lines += [f"split_code{code}_mv = {value}" for code, value in enumerate(result["SPLIT_MV"])]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# SystemVerilog
# ----------------------------------------------------------------------------
def vector(values):
    """Eight 16-bit fields, code 7 in the top bits, so code 7 is written first."""
    if len(values) != len(CODES):
        raise BlockError(f"{len(values)} codes where {len(CODES)} are needed")
    return "{" + ", ".join(f"16'd{field(value)}" for value in reversed(values)) + "}"


def corner_svh(result, run):
    return (f"// {CORNER_FILE}  block figures at {run}, written by benches/blocks.py\n"
            f"localparam int           CLK_TO_WL_PS = {result['CLK_TO_WL_PS']};\n"
            f"localparam int           SAE_TO_Q_PS  = {result['SAE_TO_Q_PS']};\n"
            f"localparam logic [127:0] WL_TO_SAE_PS = {vector(result['WL_TO_SAE_PS'])};   // code 7 first\n"
            f"localparam logic [127:0] SPLIT_MV     = {vector(result['SPLIT_MV'])};   // code 7 first\n")


def defaults_svh(result, run):
    rule = "// " + "-" * 76
    return "\n".join([
        rule,
        "// toksum_tt.svh  default timing of the toksum model",
        rule,
        *textwrap.wrap(f"Generated by benches/blocks.py from {run}. Regenerate it, do not edit it.",
                       width=77, initial_indent="// ", subsequent_indent="// "),
        "`ifndef TOKSUM_TT_SVH",
        "`define TOKSUM_TT_SVH",
        "",
        f"`define TOKSUM_TT_CLK_TO_WL_PS  {result['CLK_TO_WL_PS']}",
        f"`define TOKSUM_TT_SAE_TO_Q_PS   {result['SAE_TO_Q_PS']}",
        f"`define TOKSUM_TT_WL_TO_SAE_PS  {vector(result['WL_TO_SAE_PS'])}",
        f"`define TOKSUM_TT_SPLIT_MV      {vector(result['SPLIT_MV'])}",
        "",
        "`endif",
        ""])


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BlockError(f"{name} is not set; run inside a signoff command bench")
    return value


def model_parameters():
    """Simulates the slice in $SIGNOFF_DIR, writes corner.svh there and returns the parameters."""
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise BlockError("SIGNOFF_VDD is not a number") from None
    run = f"{environment('SIGNOFF_CORNER')}, {vdd:g} V, {environment('SIGNOFF_TEMP')} C"
    (folder / DECK).write_text(deck(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")))
    simulate(folder)
    result = parameters(folder, vdd)
    (folder / CORNER_FILE).write_text(corner_svh(result, run))
    return result


def finished_run(folder):
    """Supply of a finished tt run, and its corner, temperature and column."""
    header = pathlib.Path(folder) / "header.spice"
    if not header.is_file():
        raise BlockError(f"{header}: no such file; RUN must be a slice bench folder")
    text = header.read_text()
    corner = re.match(r"\*\s*(\w+)", text)
    supply = re.search(r"(?m)^\.param vdd=(\S+)", text)
    temperature = re.search(r"(?m)^\.temp (\S+)", text)
    if not (corner and supply and temperature):
        raise BlockError(f"{header}: no corner, vdd or temperature")
    if corner[1] != "tt":
        raise BlockError(f"{header}: the run is at {corner[1]}, and the defaults are tt's")
    netlist = pathlib.Path(folder) / "cells.spice"
    if not netlist.is_file():
        raise BlockError(f"{netlist}: no such file")
    column = "extracted" if "* column, extracted" in netlist.read_text() else "schematic"
    return float(supply[1]), f"{corner[1]}, {float(supply[1]):g} V, {temperature[1]} C, {column} column"


def commit():
    done = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"],
                          capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "no git commit"


def main(argv):
    parser = argparse.ArgumentParser(prog="blocks.py", description="timed model parameters from the column slice")
    parser.add_argument("--defaults", metavar="FILE", help="write the model's defaults from a finished tt run")
    parser.add_argument("run", nargs="?", metavar="RUN", help="folder of that run")
    options = parser.parse_args(argv)
    if options.defaults:
        if not options.run:
            parser.error("--defaults needs the folder of a finished tt run")
        vdd, run = finished_run(options.run)
        result = parameters(pathlib.Path(options.run), vdd)
        source = f"the block run at {run}, commit {commit()}"
        pathlib.Path(options.defaults).write_text(defaults_svh(result, source))
    elif options.run:
        parser.error("RUN is read only with --defaults")
    else:
        result = model_parameters()
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        try:
            figures = readout.slice_figures(readout.load(folder / TABLE), readout.slice_cycles(),
                                            readout.SLICE_PERIOD, float(environment("SIGNOFF_VDD")))
        except readout.ReadoutError as error:
            raise BlockError(str(error)) from None
        sys.stdout.write("".join(f"{name} = {value:.6g}\n" if isinstance(value, float) else f"{name} = {value}\n"
                                 for name, value in figures.items()))
        return
    sys.stdout.write(printed(result))


def command(argv):
    """main with its exit code: 1 for any failed simulation or readout."""
    try:
        main(argv)
    except BlockError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(command(sys.argv[1:]))
