# ----------------------------------------------------------------------------
# energy.py  energy of each block in the power workload
# ----------------------------------------------------------------------------
"""Writes the power bench with each block on its own supply, and reads it.

    python3 benches/energy.py write FOLDER       split netlists, decks and configuration
    python3 benches/energy.py read VARIANT       post of a run, in $SIGNOFF_DIR

The split netlists are written from macro/*.spice. In the schematic
variant every block of the column has its own supply. The extracted
column has one VDDP net, so the extracted variant splits every block but
the sixteen columns.
"""

import os
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import make_decks  # noqa: E402
import readout  # noqa: E402
import stimulus  # noqa: E402

# Code 1, as in every breakdown recorded so far. The power bench fuses its
# own code, which was 2 at tt in the clean-clone CI runs.
CODE = 1
TABLE = "energy.txt"
SUPPLIES = ("VDD", "VDDP")
STORED = re.compile(r"xcell(\d+)_q(b?)\)")

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
# Each leaf's supply pins, by the net they meet in the macro, go to a rail
# of their own. A rail named vdd_* hangs from VDD, one named vddp_* from
# VDDP behind the header.
RAILS = {
    "dff":             {"VDDP": "vddp_registers"},
    "dff_data":        {"VDDP": "vddp_registers"},
    "control_start":   {"VDDP": "vddp_registers"},
    "control_timer":   {"VDDP": "vddp_timer"},
    "delay_line":      {"VDDP": "vddp_delay"},
    "control_replica": {"VDDP": "vddp_delay", "VDD": "vdd_delay"},
    "sum_predecode":   {"VDDP": "vddp_predecode"},
    "row_match":       {"VDDP": "vddp_rows"},
    "precharge":       {"VDDP": "vddp_precharge"},
    "write_driver":    {"VDDP": "vddp_write"},
    "sense_amp":       {"VDDP": "vddp_sense"},
    "bitcell":         {"VDD": "vdd_array"},
}

# The header's draw from VDD less what it hands on to VDDP is its own.
HEADER_IN, HEADER_OUT = "vdd_header", "vddp_header"

# name, words for the table, rails
SHARED = (
    ("registers",  "input registers and access flip-flop", ("vddp_registers",)),
    ("timer",      "control timer and shared-line drivers", ("vddp_timer",)),
    ("delay",      "delay line and replica word line",      ("vddp_delay", "vdd_delay")),
    ("predecode",  "sum predecode",                         ("vddp_predecode",)),
    ("rows",       "row compares and word-line drivers",    ("vddp_rows",)),
)
COLUMNS = (
    ("precharge",  "precharge and equalize, 16 columns",    ("vddp_precharge",)),
    ("write",      "write drivers, 16 columns",             ("vddp_write",)),
    ("sense",      "sense paths, 16 columns",               ("vddp_sense",)),
    ("array",      "array, 256 cells",                      ("vdd_array",)),
)
# The extracted column has one VDDP and one VDD net, so its sixteen copies
# are two blocks.
DRAWN = (
    ("columns",    "16 columns on VDDP, extracted",         ("vddp_columns",)),
    ("columns_vdd", "16 columns on VDD, extracted",         ("vdd_columns",)),
)
HEADER = (("header", "header, clamps and wake reset", (HEADER_IN,)),)
DRAWN_RAILS = {"column": {"VDDP": "vddp_columns", "VDD": "vdd_columns"}}

# macro file and subcircuit of each level, the top last
LEVELS = (("control.spice", "control"), ("decoder.spice", "decoder"), ("column.spice", "column"),
          ("toksum.spice", "toksum"))
VARIANTS = ("schematic", "extracted")


def blocks(variant):
    if variant not in VARIANTS:
        raise EnergyError(f"no column variant {variant}")
    return SHARED + (COLUMNS if variant == "schematic" else DRAWN) + HEADER


def levels(variant):
    """The macro levels split for a variant; the extracted column stays whole."""
    return tuple(level for level in LEVELS if variant == "schematic" or level[1] != "column")


def leaf_rails(variant):
    return RAILS if variant == "schematic" else RAILS | DRAWN_RAILS


class EnergyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Split netlist
# ----------------------------------------------------------------------------
def joined(lines):
    """Netlist lines with their + continuations joined and comments dropped."""
    out = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and out:
            out[-1] += " " + stripped[1:].strip()
        else:
            out.append(stripped)
    return out


def subcircuits(text):
    """{name: joined lines from .subckt to .ends} of a netlist."""
    found, current = {}, None
    for line in joined(text.splitlines()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = [line]
        elif current is not None:
            found[current].append(line)
            if keyword == ".ends":
                current = None
    if current is not None:
        raise EnergyError(f"subcircuit {current} has no .ends")
    return found


def supply(word):
    return word.upper() in SUPPLIES


def split_level(lines, rails, top=False, leaves=RAILS):
    """One level with each leaf's supply on its rail.

    rails maps each split level already written to the set of rails it
    takes; this level's set is added to it. A supply pin of a cell with no
    rail, or a device on a supply, fails, so that nothing is left out.
    """
    head, body = lines[0].split(), lines[1:-1]
    name = head[1].lower()
    used, out = set(), []
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            if any(supply(word) for word in words[1:3]):
                raise EnergyError(f"{name}: {words[0]} sits on a supply")
            out.append(line)
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        cell, nodes = nodes[-1].lower(), nodes[:-1]
        extra = [word for word in words[1:] if "=" in word]
        if cell in rails:
            taken = rails[cell]
            vdd = sorted(rail for rail in taken if rail.startswith("vdd_"))
            vddp = sorted(rail for rail in taken if rail.startswith("vddp_"))
            mapped = []
            for node in nodes:
                mapped += vdd if node.upper() == "VDD" else vddp if node.upper() == "VDDP" else [node]
            used.update(taken)
            out.append(" ".join([words[0]] + mapped + [f"{cell}_split"] + extra))
        elif cell == "header" and top:
            mapped = [HEADER_IN if node.upper() == "VDD" else HEADER_OUT if node.upper() == "VDDP" else node
                      for node in nodes]
            out.append(" ".join([words[0]] + mapped + [cell] + extra))
        elif cell in leaves:
            mapped = []
            for node in nodes:
                if supply(node):
                    if node.upper() not in leaves[cell]:
                        raise EnergyError(f"{name}: {words[0]} has no rail for {node}")
                    node = leaves[cell][node.upper()]
                    used.add(node)
                mapped.append(node)
            out.append(" ".join([words[0]] + mapped + [cell] + extra))
        elif any(supply(node) for node in nodes):
            raise EnergyError(f"{name}: {words[0]} ({cell}) has no rail")
        else:
            out.append(line)

    if top:
        sources = [f"v{HEADER_IN} VDD {HEADER_IN} 0", f"v{HEADER_OUT} {HEADER_OUT} VDDP 0"]
        for rail in sorted(used):
            sources.append(f"v{rail} {'VDDP' if rail.startswith('vddp_') else 'VDD'} {rail} 0")
        return [" ".join(head)] + sources + out + [lines[-1]], used
    rails[name] = used
    ports = []
    for port in head[2:]:
        if port.upper() == "VDD":
            ports += sorted(rail for rail in used if rail.startswith("vdd_"))
        elif port.upper() == "VDDP":
            ports += sorted(rail for rail in used if rail.startswith("vddp_"))
        else:
            ports.append(port)
    return [f".subckt {name}_split " + " ".join(ports)] + out + [f".ends {name}_split"], used


def split_netlist(variant="schematic", macro=ROOT / "macro"):
    """The macro with every block on its own rail, as netlist lines."""
    rails, lines, top = {}, [], set()
    split = levels(variant)
    for file, name in split:
        found = subcircuits((pathlib.Path(macro) / file).read_text())
        if name not in found:
            raise EnergyError(f"{file}: no subcircuit {name}")
        level, used = split_level(found[name], rails, top=name == "toksum", leaves=leaf_rails(variant))
        lines += level + [""]
        for other, body in found.items():
            if other != name and other not in (level for _, level in split):
                lines += body + [""]
        top = used
    missing = {rail for _, _, names in blocks(variant) for rail in names} - top - {HEADER_IN}
    if missing:
        raise EnergyError(f"no cell reaches {', '.join(sorted(missing))}")
    return lines


# ----------------------------------------------------------------------------
# Deck and configuration
# ----------------------------------------------------------------------------
def rails(variant="schematic"):
    return [HEADER_IN, HEADER_OUT] + sorted({rail for _, _, names in blocks(variant) for rail in names} - {HEADER_IN})


def deck(netlist, variant="schematic"):
    """The power bench's deck on the split netlist, each rail's voltage and current written out."""
    lines = make_decks.power(CODE, [f".include {netlist}"])
    lines[2] = f"* energy_{variant}.sp  power workload with each block on its own supply"
    lines[4] = "* Generated by benches/energy.py into the build folder."
    # The preset names the flat extracted column's nets; the schematic's are nested.
    if variant == "schematic":
        lines = [STORED.sub(r"xcell\1.q\2)", line) if line.startswith(".ic ") else line for line in lines]
    saved = [f"v(xdut.{rail}) i(v.xdut.v{rail})" for rail in rails(variant)]
    aliases = []
    for rail in rails(variant):
        aliases += [f"let v_{rail} = v(xdut.{rail})", f"let i_{rail} = i(v.xdut.v{rail})"]
    written = "wrdata " + TABLE + " clk " + " ".join(f"v_{rail} i_{rail}" for rail in rails(variant))
    end = lines.index(".endc")
    lines[end:end] = aliases + [written]
    tran = next(index for index, line in enumerate(lines) if line.startswith(".tran "))
    lines.insert(tran, ".save v(clk) " + " ".join(saved))
    return lines


def write(folder):
    """Both variants' netlists and decks, and the configuration that runs them."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    config = ['include = "signoff/toksum.toml"', ""]
    for variant in VARIANTS:
        netlist = folder / f"split_{variant}.spice"
        netlist.write_text(f"* split_{variant}.spice  toksum with each block on its own supply\n"
                           + "\n".join(split_netlist(variant)) + "\n")
        (folder / f"energy_{variant}.sp").write_text("\n".join(deck(netlist, variant)))
        config += ["[[bench]]",
                   f'name    = "energy_{variant}"',
                   f'deck    = "{folder / f"energy_{variant}.sp"}"',
                   f'post    = "python3 benches/energy.py read {variant}"',
                   "minutes = 40", ""]
    (folder / "energy.toml").write_text("\n".join(config))


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------
def integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise EnergyError(f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the table")
    total = 0.0
    points = [(start, readout.value_at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, readout.value_at(time, values, stop)))
    for (before, low), (after, high) in zip(points, points[1:]):
        total += (after - before) * (low + high) / 2
    return total


def drawn_power(table, rail):
    voltage, current = readout.vector(table, f"v_{rail}"), readout.vector(table, f"i_{rail}")
    return [level * flow for level, flow in zip(voltage, current)]


def energies(table, cycles, period, variant="schematic"):
    """Mean energy of each block in a write cycle and in a read cycle, in pJ.

    A cycle runs from its clock edge to the next one.
    """
    time = readout.vector(table, "time")
    drawn = {rail: drawn_power(table, rail) for rail in rails(variant)}
    drawn[HEADER_IN] = [inside - outside for inside, outside in zip(drawn[HEADER_IN], drawn[HEADER_OUT])]
    sums = {(name, op): 0.0 for name, _, _ in blocks(variant) for op in ("write", "read")}
    counts = {"write": 0, "read": 0}
    for index, cycle in enumerate(cycles):
        if cycle.op not in counts:
            continue
        counts[cycle.op] += 1
        start, stop = stimulus.edge_time(index, period), stimulus.edge_time(index + 1, period)
        for name, _, names in blocks(variant):
            sums[name, cycle.op] += sum(integral(time, drawn[rail], start, stop) for rail in names)
    if not all(counts.values()):
        raise EnergyError("the workload needs a write and a read")
    return {key: total / counts[key[1]] * 1e12 for key, total in sums.items()}


def read(variant):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    table = readout.load(folder / TABLE)
    cycles = stimulus.alternating()
    period = stimulus.PERIODS["alternating"]
    result = energies(table, cycles, period, variant)
    names = [name for name, _, _ in blocks(variant)]
    for op in ("write", "read"):
        for name in names:
            print(f"{name}_{op}_pj = {result[name, op]:.4g}")
        print(f"total_{op}_pj = {sum(result[name, op] for name in names):.4g}")
    count = {op: sum(cycle.op == op for cycle in cycles) for op in ("write", "read")}
    total = sum(result[name, op] * count[op] for name in names for op in count)
    print(f"access_power_uw = {total * 1e-12 / (sum(count.values()) * period) * 1e6:.4g}")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "write":
            write(sys.argv[2])
        elif len(sys.argv) == 3 and sys.argv[1] == "read":
            read(sys.argv[2])
        else:
            raise SystemExit(__doc__)
    except (EnergyError, readout.ReadoutError) as error:
        print(f"energy: {error}", file=sys.stderr)
        sys.exit(1)
