# ----------------------------------------------------------------------------
# readout.py  access time, split and errors of a macro run
# ----------------------------------------------------------------------------
"""Reads the table that a macro deck wrote with wrdata and prints its figures.

usage: python3 benches/readout.py BENCH
BENCH names the cycle list in stimulus.py and the table BENCH.txt in
$SIGNOFF_DIR. The supply comes from $SIGNOFF_VDD.
"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import stimulus  # noqa: E402


class ReadoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def _name(word):
    word = word.strip().lower()
    if word.startswith("v(") and word.endswith(")"):
        word = word[2:-1]
    return word


def load(path):
    """wrdata output, one scale and named vectors, as {name: [values]}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReadoutError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ReadoutError(f"{path}: too short to be a table")
    names = [_name(word) for word in lines[0]]
    if names[0] != "time" and names[0] != "v(time)":
        raise ReadoutError(f"{path}: the first column is {lines[0][0]}, not time")
    names[0] = "time"
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise ReadoutError(f"{path}:{number}: {len(words)} values where {len(names)} are named")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ReadoutError(f"{path}:{number}: not a number in '{' '.join(words)}'") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise ReadoutError(f"{path}: time runs backwards")
    return columns


def vector(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise ReadoutError(f"the table has no vector {name}") from None


# ----------------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------------
def crossing(time, values, level, rising, start, stop):
    """First time in [start, stop] at which values cross level in the given sense."""
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        if time[index - 1] > stop:
            break
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            moment = time[index - 1] + share * (time[index] - time[index - 1])
            if start <= moment <= stop:
                return moment
    return None


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise ReadoutError(f"{moment * 1e9:.3f} ns lies outside the table")
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            share = 0.0 if span == 0 else (moment - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def read_cycle(table, index, cycle, period, vdd, previous):
    """One read: its splits at SAE, access times, CLK to WL and bits wrong.

    A read whose SAE never rises gets a split of zero on every column.
    """
    time = vector(table, "time")
    half = vdd / 2
    edge = stimulus.edge_time(index, period)
    start = crossing(time, vector(table, "clk"), half, True, edge - period / 4, edge + period / 4)
    if start is None:
        raise ReadoutError(f"no clock edge near {edge * 1e9:.2f} ns")
    end = edge + period - 0.1e-9

    splits = []
    fire = crossing(time, vector(table, "sae"), half, True, start, end)
    for bit in range(stimulus.BITS):
        line, line_bar = vector(table, f"bl{bit}"), vector(table, f"blb{bit}")
        sign = 1 if cycle.data >> bit & 1 else -1
        if fire is None:
            splits.append(0.0)
        else:
            splits.append(sign * (value_at(time, line, fire) - value_at(time, line_bar, fire)))

    to_word_line = None
    word_line = table.get(f"wl{cycle.word}")
    if word_line is not None:
        rise = crossing(time, word_line, half, True, start, end)
        if rise is not None:
            to_word_line = rise - start

    access, errors = [], 0
    for bit in range(stimulus.BITS):
        output = vector(table, f"q{bit}")
        wanted = bool(cycle.data >> bit & 1)
        if (value_at(time, output, end) > half) != wanted:
            errors += 1
            continue
        if wanted != bool(previous >> bit & 1):
            moment = crossing(time, output, half, wanted, start, end)
            if moment is not None:
                access.append(moment - start)
    return splits, access, to_word_line, errors


def lowest(time, values, start, stop):
    inside = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if not inside:
        raise ReadoutError(f"no sample between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return min(inside)


def read_swing(table, index, period):
    """Largest fall of any bitline in a read, from its level at the clock edge."""
    time = vector(table, "time")
    edge = stimulus.edge_time(index, period)
    swing = 0.0
    for side in ("bl", "blb"):
        for bit in range(stimulus.BITS):
            line = vector(table, f"{side}{bit}")
            swing = max(swing, value_at(time, line, edge) - lowest(time, line, edge, edge + period))
    return swing


def write_hold(table, index, cycle, period, vdd):
    """Lowest level of the bitline that a write leaves undriven, over all bits.

    Writing a 1 pulls BLB low, so BL is the undriven line, and the other way
    round for a 0. The window is the written row's word line above half
    supply, because the equalize dip once precharge returns is no hazard. A
    write whose word line never rises holds nothing and counts as 0 V.
    """
    time = vector(table, "time")
    edge = stimulus.edge_time(index, period)
    word_line = vector(table, f"wl{cycle.word}")
    rise = crossing(time, word_line, vdd / 2, True, edge, edge + period)
    if rise is None:
        return 0.0
    fall = crossing(time, word_line, vdd / 2, False, rise, edge + period)
    fall = edge + period if fall is None else fall
    levels = []
    for bit in range(stimulus.BITS):
        side = "bl" if cycle.data >> bit & 1 else "blb"
        levels.append(lowest(time, vector(table, f"{side}{bit}"), rise, fall))
    return min(levels)


def charge(time, current, start, stop):
    """Integral of current over [start, stop] by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise ReadoutError(f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the table")
    points = [(start, value_at(time, current, start))]
    points += [(moment, value) for moment, value in zip(time, current) if start < moment < stop]
    points.append((stop, value_at(time, current, stop)))
    return sum((later - earlier) * (first + second) / 2
               for (earlier, first), (later, second) in zip(points, points[1:]))


def power_figures(table, cycles, period, vdd):
    """Supply power over the access cycles alone, and the energy of each kind of cycle.

    The sources' currents flow into their positive node, so the macro draws
    -isup. Each access cycle runs from its clock edge to the next one.
    """
    time = vector(table, "time")
    try:
        start, stop = stimulus.access_window(cycles, period)
    except ValueError as error:
        raise ReadoutError(str(error)) from None
    result = {
        "power_uw": -charge(time, vector(table, "isup"), start, stop) * vdd / (stop - start) * 1e6,
        "bench_power_uw": -charge(time, vector(table, "ibench"), start, stop) * vdd / (stop - start) * 1e6,
    }
    for op in ("write", "read"):
        energies = []
        for index, cycle in enumerate(cycles):
            if cycle.op == op:
                edge = stimulus.edge_time(index, period)
                energies.append(-charge(time, vector(table, "isup"), edge, edge + period) * vdd)
        if energies:
            result[f"{op}_energy_pj"] = sum(energies) / len(energies) * 1e12
    return result


def rise_time(time, values, vdd, start, stop):
    """10 to 90% rise of the first edge in [start, stop], or None.

    The levels are taken from the edge's own swing, lowest to highest in the
    window, because VDDP droops behind the header while a read draws current,
    and a fixed 90% of the supply would time that droop, not the edge. A
    swing below half the supply is no edge.
    """
    inside = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if not inside or max(inside) - min(inside) < vdd / 2:
        return None
    bottom, swing = min(inside), max(inside) - min(inside)
    low = crossing(time, values, bottom + 0.1 * swing, True, start, stop)
    if low is None:
        return None
    high = crossing(time, values, bottom + 0.9 * swing, True, low, stop)
    return None if high is None else high - low


def figures(table, cycles, period, vdd):
    """Worst access, smallest split at SAE, bits read wrong and CLK to WL.

    Beside them, the largest bitline swing of any read and the lowest
    undriven bitline of any write.
    """
    access, splits, to_word_line, errors, reads = [], [], [], 0, 0
    swings, holds = [], []
    previous = 0
    for index, cycle in enumerate(cycles):
        if cycle.op == "write":
            holds.append(write_hold(table, index, cycle, period, vdd))
        if cycle.op != "read":
            continue
        reads += 1
        swings.append(read_swing(table, index, period))
        split, times, word_line, wrong = read_cycle(table, index, cycle, period, vdd, previous)
        splits += split
        access += times
        errors += wrong
        if word_line is not None:
            to_word_line.append(word_line)
        previous = cycle.data

    if reads == 0:
        raise ReadoutError("the cycle list holds no read")
    if not access:
        raise ReadoutError("no output changed in any read, so no access time")
    result = {
        "access_ns": max(access) * 1e9,
        "split_mv": min(splits) * 1e3,
        "errors": errors,
        "reads": reads,
    }
    result["read_swing_mv"] = max(swings) * 1e3
    # against the plan's aim of the split plus 150 mV
    result["read_overshoot_mv"] = result["read_swing_mv"] - result["split_mv"]
    # A read without SAE is counted in errors; it gives no edge to time.
    time = vector(table, "time")
    for column, name in (("sae0", "first"), ("sae15", "last")):
        if column in table:
            rises = [rise_time(time, table[column], vdd, stimulus.edge_time(index, period),
                               stimulus.edge_time(index + 1, period))
                     for index, cycle in enumerate(cycles) if cycle.op == "read"]
            rises = [rise for rise in rises if rise is not None]
            if rises:
                result[f"sae_rise_{name}_ps"] = max(rises) * 1e12
    if holds:
        result["write_hold_mv"] = min(holds) * 1e3
    if to_word_line:
        result["clk_to_wl_ns"] = max(to_word_line) * 1e9
    return result


def retention(path, words, vdd):
    """Stored bits wrong at the end of the run, from the kept q and qb values.

    The file holds the 256 values of q, word by word for each bit, then the
    256 values of qb in the same order.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReadoutError(f"{path}: no such file")
    try:
        values = [float(word) for word in path.read_text().split()]
    except ValueError:
        raise ReadoutError(f"{path}: not a list of numbers") from None
    cells = stimulus.BITS * stimulus.WORDS
    if len(values) != 2 * cells:
        raise ReadoutError(f"{path}: {len(values)} values where {2 * cells} are kept")
    wrong = 0
    for bit in range(stimulus.BITS):
        for word in range(stimulus.WORDS):
            index = bit * stimulus.WORDS + word
            held = values[index] > values[cells + index]
            if held != bool(words[word] >> bit & 1):
                wrong += 1
    return wrong


def wake_figures(table, cycles, period, vdd):
    """SLEEP falling to the first read's last output edge, and what came before."""
    time = vector(table, "time")
    half = vdd / 2
    first = next(index for index, cycle in enumerate(cycles) if cycle.op == "read")
    edge = stimulus.edge_time(first, period)
    release, moment = None, 0.0
    while moment is not None:
        moment = crossing(time, vector(table, "sleep"), half, False, moment, edge)
        if moment is not None:
            release, moment = moment, moment + 1e-12
    if release is None:
        raise ReadoutError("SLEEP never falls before the first read")
    outputs = [vector(table, f"q{bit}") for bit in range(stimulus.BITS)]

    settled = []
    for bit, output in enumerate(outputs):
        if cycles[first].data >> bit & 1:
            moment = crossing(time, output, half, True, edge, edge + period)
            if moment is not None:
                settled.append(moment)
    result = figures(table, cycles, period, vdd)
    lines = [vector(table, f"{side}{bit}") for side in ("bl", "blb") for bit in range(stimulus.BITS)]
    result |= {
        "q_before_read_mv": max(max(values for moment, values in zip(time, output) if release <= moment <= edge)
                                for output in outputs) * 1e3,
        "vddp_at_release_mv": value_at(time, vector(table, "vddp"), release) * 1e3,
        "bitline_at_release_mv": min(value_at(time, line, release) for line in lines) * 1e3,
    }
    if result["errors"] == 0 and len(settled) == bin(cycles[first].data).count("1"):
        result["wakeup_ns"] = (max(settled) - release) * 1e9
    return result


# ----------------------------------------------------------------------------
# Column slice
# ----------------------------------------------------------------------------
# The benches' cycle: at ss a read at code 7 right after a read at code 6
# was dropped with 4 ns, the header's drop slowing the periphery.
SLICE_PERIOD = 5e-9
SLICE_CODE = 1
CODES = range(8)


# Odd bases alternate with 0 and 8, so that every predecode line of row 0
# switches between accesses of word 0.
SLICE_BASES = (7, 0, 13, 8, 3, 0, 11, 8, 5, 0, 15, 8, 1, 0, 9, 8)


def slice_cycles(code=None):
    """Bit 0 written 1 and read at every code, then written 0 and read again.

    The reads right after the writes run at the benches' code and change Q,
    so they give SAE to Q in both directions. Every code, that one included,
    is also read right after a read, because a read after a write selects
    its stage later. Each access reaches word 0 through another (A, B) pair.
    An idle cycle first lets VDDP come up behind the header (3 ns at ss).
    """
    code = SLICE_CODE if code is None else code
    ones, zeros = stimulus.checker(1), stimulus.checker(0)
    accesses = [("write", ones, -1), ("read", ones, code)]
    accesses += [("read", ones, other) for other in CODES]
    accesses += [("write", zeros, -1), ("read", zeros, code)]
    cycles = [stimulus.Cycle("idle")]
    for index, (op, data, trim) in enumerate(accesses):
        base = SLICE_BASES[index % len(SLICE_BASES)]
        cycles.append(stimulus.Cycle(op, base, -base % stimulus.WORDS, data, trim=trim))
    return cycles


def slice_read(table, index, cycle, period, vdd, previous):
    """One read of bit 0: split at SAE and the edges of the read path."""
    time = vector(table, "time")
    half = vdd / 2
    edge = stimulus.edge_time(index, period)
    start = crossing(time, vector(table, "clk"), half, True, edge - period / 4, edge + period / 4)
    if start is None:
        raise ReadoutError(f"no clock edge near {edge * 1e9:.2f} ns")
    end = edge + period - 0.1e-9

    moments = {"clk": start}
    for name in ("act", "wle", "wl0", "sae"):
        moments[name] = crossing(time, vector(table, name), half, True, start, end)
    fire = moments["sae"]
    wanted = bool(cycle.data & 1)
    line, line_bar = vector(table, "bl0"), vector(table, "blb0")
    read = {"split": 0.0, "moments": moments, "wrong": False}
    if fire is not None:
        sign = 1 if wanted else -1
        read["split"] = sign * (value_at(time, line, fire) - value_at(time, line_bar, fire))
        low = line_bar if wanted else line
        read["lowest"] = min(value for moment, value in zip(time, low) if start <= moment <= end)
        winner = vector(table, "sat0" if wanted else "saf0")
        read["sense_low"] = min(value for moment, value in zip(time, winner) if fire <= moment <= end)
        word_line_off = crossing(time, vector(table, "wl0"), half, False, fire, end)
        if word_line_off is not None:
            read["wl_after_sae"] = word_line_off - fire

    output = vector(table, "q0")
    read["wrong"] = (value_at(time, output, end) > half) != wanted
    if fire is not None and not read["wrong"] and wanted != previous:
        settled = crossing(time, output, half, wanted, fire, end)
        if settled is not None:
            read["sae_to_q"] = settled - fire
    return read


def slice_figures(table, cycles, period, vdd):
    """Split and WL to SAE at each code, SAE to Q and the read path stages.

    A code whose read has no SAE gets a split of zero.
    """
    splits, to_sense, to_output, late, lowest, sensed = {}, {}, [], [], [], []
    stages = {"clk_to_act_ps": [], "act_to_wle_ps": [], "wle_to_wl_ps": []}
    errors, previous, read_index = 0, False, -1
    for index, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        read_index += 1
        read = slice_read(table, index, cycle, period, vdd, previous)
        code = cycle.trim
        splits[code] = min(splits.get(code, read["split"]), read["split"])
        moments = read["moments"]
        if moments["wl0"] is not None and moments["sae"] is not None:
            to_sense.setdefault(code, []).append(moments["sae"] - moments["wl0"])
        if "sae_to_q" in read:
            to_output.append(read["sae_to_q"])
        if "wl_after_sae" in read:
            late.append(read["wl_after_sae"])
        if "lowest" in read:
            lowest.append(read["lowest"])
            sensed.append(read["sense_low"])
        if read_index == 0:
            for name, first, second in (("clk_to_act_ps", "clk", "act"), ("act_to_wle_ps", "act", "wle"),
                                        ("wle_to_wl_ps", "wle", "wl0")):
                if moments[first] is not None and moments[second] is not None:
                    stages[name].append(moments[second] - moments[first])
        errors += read["wrong"]
        previous = bool(cycle.data & 1) if not read["wrong"] else not bool(cycle.data & 1)

    missing = [code for code in CODES if code not in splits]
    if missing:
        raise ReadoutError(f"the cycle list reads no code {missing[0]}")
    result = {}
    for code in CODES:
        result[f"split_code{code}_mv"] = splits[code] * 1e3
    for code in CODES:
        if code in to_sense:
            result[f"wl_to_sae_code{code}_ps"] = max(to_sense[code]) * 1e12
    if to_output:
        result["sae_to_q_ps"] = max(to_output) * 1e12
    for name, values in stages.items():
        if values:
            result[name] = max(values) * 1e12
    if late:
        result["wl_after_sae_ps"] = max(late) * 1e12
    if lowest:
        result["bitline_low_mv"] = min(lowest) * 1e3
        result["sense_low_mv"] = min(sensed) * 1e3
    result["errors"] = errors
    return result


def main(argv):
    if len(argv) != 2 or not hasattr(stimulus, argv[1]):
        raise ReadoutError("usage: readout.py BENCH, with BENCH a cycle list of stimulus.py")
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise ReadoutError("SIGNOFF_VDD is not set to a number") from None
    table = load(pathlib.Path(folder) / f"{bench}.txt")
    cycles = getattr(stimulus, bench)()
    period = stimulus.PERIODS[bench]
    if bench == "wake":
        result = wake_figures(table, cycles, period, vdd)
        result["retention_errors"] = retention(pathlib.Path(folder) / "retention.txt",
                                               stimulus.wake_words(), vdd)
    else:
        result = figures(table, cycles, period, vdd)
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if bench == "wake" and (result["retention_errors"] or "wakeup_ns" not in result):
        # No wake-up time stands while any retained bit or read is wrong.
        raise ReadoutError("retained data lost or first read wrong, so there is no wake-up time")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ReadoutError as error:
        print(f"readout: {error}", file=sys.stderr)
        sys.exit(1)
