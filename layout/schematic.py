# ----------------------------------------------------------------------------
# schematic.py  column netlist for LVS, from the cell netlists
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

CELLS = ["bitcell", "precharge", "write_driver", "sense_amp"]
PIN = re.compile(r"^\*\.(?:i|o|io)pin\s+(\S+)")


def wrapped(name, text):
    """An xschem top-level netlist as a subcircuit, ports in pin order."""
    ports, body, inner = [], [], False
    for line in text.splitlines():
        if match := PIN.match(line):
            if not inner:
                ports.append(match.group(1))
            continue
        if line.startswith("**") or line.strip() in ("", ".end"):
            continue
        if line.lower().startswith(".subckt"):
            inner = True
        if line.lower().startswith(".ends"):
            inner = False
        body.append(line)
    if not ports:
        raise SystemExit(f"{name}: no pins found")
    head, nested = [], []
    for line in body:
        (nested if nested or line.lower().startswith("* expanding") or line.lower().startswith(".subckt") else head).append(line)
    # nested subcircuits (the bitcell's halves) go ahead of the cell
    return "\n".join(nested + [f".subckt {name} {' '.join(ports)}"] + head + [".ends", ""])


def column(text):
    """macro/column.spice without its estimated wire capacitors"""
    lines = [line for line in text.splitlines() if not re.match(r"^\s*cwire_", line, re.I)]
    if len(lines) != len(text.splitlines()) - 2:
        raise SystemExit("column.spice: expected exactly two wire capacitors")
    return "\n".join(lines) + "\n"


def main(cells_folder, column_path, output):
    parts = [wrapped(name, (Path(cells_folder) / f"{name}.spice").read_text()) for name in CELLS]
    parts.append(column(Path(column_path).read_text()))
    Path(output).write_text("\n".join(parts))


if __name__ == "__main__":
    main(*sys.argv[1:])
