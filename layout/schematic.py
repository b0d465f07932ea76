# ----------------------------------------------------------------------------
# schematic.py  column netlist for LVS, from the cell netlists
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

CELLS = ["bitcell", "precharge", "write_driver", "sense_amp"]
PIN = re.compile(r"^\*\.(?:i|o|io)pin\s+(\S+)")

# The sense cell is placed flat in the column, so that its inner nets keep
# their own names (SAT, SAF) in the extracted netlist, where benches probe
# them as xcol.sat and xcol.saf.
FLAT = "sense_amp"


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


def flattened(cell, text):
    """The column's instance of cell replaced by the cell's own devices."""
    ports, devices = None, []
    for line in cell.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == FLAT:
            ports = words[2:]
        elif ports is not None and words and words[0][0] in "xXmM":
            devices.append(words)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not (words and words[-1] == FLAT and words[0][0] in "xX"):
            lines.append(line)
            continue
        instance, nets = words[0], dict(zip(ports, words[1:-1]))
        inner = {net for device in devices for net in device[1:5]} - set(ports)
        if inner & {word for kept in lines for word in kept.split()}:
            raise SystemExit(f"{FLAT}: inner nets {sorted(inner)} clash with the column's")
        for name, *terminals in devices:
            pins = [nets.get(net, net) for net in terminals[:4]]
            lines.append(" ".join([f"{instance}_{name[1:]}"] + pins + terminals[4:]))
    return "\n".join(lines) + "\n"


def main(cells_folder, column_path, output):
    texts = {name: (Path(cells_folder) / f"{name}.spice").read_text() for name in CELLS}
    parts = [wrapped(name, texts[name]) for name in CELLS if name != FLAT]
    parts.append(flattened(wrapped(FLAT, texts[FLAT]), column(Path(column_path).read_text())))
    Path(output).write_text("\n".join(parts))


if __name__ == "__main__":
    main(*sys.argv[1:])
