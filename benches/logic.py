# ----------------------------------------------------------------------------
# logic.py  logic bench and reset test of the self-test
# ----------------------------------------------------------------------------
"""Compiles and runs the logic bench and the reset test in Icarus.

usage: python3 benches/logic.py
Runs from the project's root and works in $SIGNOFF_DIR (build/logic when it
is not set). Prints failures and reset_unknowns, and exits non-zero when a
compile or a run fails or a figure line is missing or garbled.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


class LogicError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# name, top module, sources, figure
RUNS = [
    ("logic_tb", "logic_tb",
     ["benches/logic_tb.sv", "model/toksum.sv", "rtl/selftest.sv"], "failures"),
    ("reset_tb", "reset_tb",
     ["benches/reset_tb.sv", "rtl/selftest.sv"], "reset_unknowns"),
]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figure(text, name):
    """The count on the one line 'name = N' of a bench's output."""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=(.*)$")
    values = [match.group(1).strip()
              for match in map(pattern.match, text.splitlines()) if match]
    if not values:
        raise LogicError(f"no line '{name} = N' in the output")
    if len(values) > 1:
        raise LogicError(f"{len(values)} lines '{name} = ...' in the output")
    if not re.fullmatch(r"[0-9]+", values[0]):
        raise LogicError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def report_lines(text, name):
    """The bench's own lines, less its figure line and the simulator's."""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=")
    return [line for line in text.splitlines()
            if line.strip() and not pattern.match(line) and "$finish called" not in line]


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------
def run(command, where, log):
    result = subprocess.run(command, cwd=where, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise LogicError(f"{command[0]} ended with {result.returncode} (see {log})")
    return result.stdout


def simulate(name, top, sources, work):
    image = work / f"{name}.vvp"
    compile_command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", top,
                       "-o", str(image)] + [str(ROOT / source) for source in sources]
    run(compile_command, ROOT, work / f"{name}.compile.log")
    return run(["vvp", "-n", str(image)], work, work / f"{name}.log")


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    try:
        figures = []
        for name, top, sources, figure_name in RUNS:
            output = simulate(name, top, sources, work)
            for line in report_lines(output, figure_name):
                print(line)
            figures.append((figure_name, figure(output, figure_name)))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for figure_name, value in figures:
        print(f"{figure_name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
