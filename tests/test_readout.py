# ----------------------------------------------------------------------------
# test_readout.py  known answers for the macro readout
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "benches"))
import readout  # noqa: E402
import stimulus  # noqa: E402

VDD = 1.2
PERIOD = 5e-9
STEP = 5e-12


def ramp(points, moment):
    """Piecewise-linear value at moment from sorted (time, value) points."""
    if moment <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if moment <= t1:
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


def sample(waves, stop):
    """A table of every wave on a STEP grid up to stop."""
    table = {"time": []}
    moment = 0.0
    while moment <= stop:
        table["time"].append(moment)
        moment += STEP
    for name, points in waves.items():
        table[name] = [ramp(points, t) for t in table["time"]]
    return table


def edge(points, moment, level, rise=50e-12):
    """Append a move to level, starting at moment."""
    points += [(moment, points[-1][1]), (moment + rise, level)]


def build(cycles, access, split, wrong_bit=None, sag=()):
    """A table in which read r changes Q access[r] after its clock edge,
    with split[r] on every bitline pair at SAE, and one stuck output bit.

    Write w pulls the driven line of every bit to 0 and lets the undriven
    line sag by sag[w]."""
    stop = stimulus.edge_time(len(cycles), PERIOD)
    waves = {"clk": [(0.0, 0.0)], "sae": [(0.0, 0.0)]}
    for bit in range(stimulus.BITS):
        waves[f"q{bit}"] = [(0.0, 0.0)]
        waves[f"bl{bit}"] = [(0.0, VDD)]
        waves[f"blb{bit}"] = [(0.0, VDD)]
    read, write = 0, 0
    for index, cycle in enumerate(cycles):
        start = stimulus.edge_time(index, PERIOD)
        edge(waves["clk"], start, VDD)
        edge(waves["clk"], start + PERIOD / 2, 0.0)
        if cycle.op == "write":
            for bit in range(stimulus.BITS):
                high = cycle.data >> bit & 1
                driven, undriven = (f"blb{bit}", f"bl{bit}") if high else (f"bl{bit}", f"blb{bit}")
                edge(waves[driven], start + 0.8e-9, 0.0, rise=0.2e-9)
                edge(waves[driven], start + 1.6e-9, VDD, rise=0.2e-9)
                edge(waves[undriven], start + 0.8e-9, VDD - sag[write], rise=0.2e-9)
                edge(waves[undriven], start + 1.6e-9, VDD, rise=0.2e-9)
                # equalize dip after the word line has fallen, not counted
                edge(waves[undriven], start + 2.0e-9, VDD / 2, rise=0.1e-9)
                edge(waves[undriven], start + 2.2e-9, VDD, rise=0.1e-9)
            line = waves.setdefault(f"wl{cycle.word}", [(0.0, 0.0)])
            edge(line, start + 0.7e-9, VDD)
            edge(line, start + 1.8e-9, 0.0)
            write += 1
        if cycle.op != "read":
            continue
        fire = start + 0.8e-9
        for bit in range(stimulus.BITS):
            high = cycle.data >> bit & 1
            falling = f"blb{bit}" if high else f"bl{bit}"
            # The falling line reaches VDD - split[read] exactly at SAE 50%.
            edge(waves[falling], fire - 0.4e-9, VDD - split[read], rise=0.4e-9)
            edge(waves[falling], fire + 0.5e-9, VDD)
            level = 0.0 if bit == wrong_bit else VDD * high
            edge(waves[f"q{bit}"], start + access[read] - 25e-12, level)
        edge(waves["sae"], fire - 25e-12, VDD)
        edge(waves["sae"], fire + 0.4e-9, 0.0)
        read += 1
    return sample(waves, stop)


def two_reads():
    return [stimulus.Cycle("idle"),
            stimulus.Cycle("read", 3, 13, stimulus.checker(0)),
            stimulus.Cycle("read", 9, 8, stimulus.checker(1))]


def test_known_answer():
    cycles = two_reads()
    result = readout.figures(build(cycles, [1.2e-9, 1.3e-9], [0.150, 0.180]), cycles, PERIOD, VDD)
    # Access counts from the clock's 50% point, which lies 25 ps into its edge.
    assert result["access_ns"] == pytest.approx(1.3 - 0.025, abs=0.01)
    assert result["split_mv"] == pytest.approx(150, abs=2)
    assert result["errors"] == 0
    assert result["reads"] == 2


@pytest.mark.parametrize("access, split", [([1.0e-9, 1.6e-9], [0.2, 0.1]), ([1.6e-9, 1.0e-9], [0.1, 0.2])])
def test_worst_in_both_orders(access, split):
    cycles = two_reads()
    result = readout.figures(build(cycles, access, split), cycles, PERIOD, VDD)
    assert result["access_ns"] == pytest.approx(1.6 - 0.025, abs=0.01)
    assert result["split_mv"] == pytest.approx(100, abs=2)


def write_then_reads():
    return [stimulus.Cycle("idle"),
            stimulus.Cycle("write", 5, 11, stimulus.checker(0)),
            stimulus.Cycle("write", 2, 15, stimulus.checker(1)),
            stimulus.Cycle("read", 3, 13, stimulus.checker(0)),
            stimulus.Cycle("read", 9, 8, stimulus.checker(1))]


def test_read_swing_is_the_largest_fall():
    cycles = two_reads()
    result = readout.figures(build(cycles, [1.2e-9, 1.3e-9], [0.150, 0.180]), cycles, PERIOD, VDD)
    assert result["read_swing_mv"] == pytest.approx(180, abs=2)
    assert "write_hold_mv" not in result


@pytest.mark.parametrize("sag", [(0.05, 0.3), (0.3, 0.05)])
def test_write_hold_is_the_lowest_undriven_line(sag):
    cycles = write_then_reads()
    table = build(cycles, [1.2e-9, 1.3e-9], [0.15, 0.18], sag=sag)
    result = readout.figures(table, cycles, PERIOD, VDD)
    # The driven lines fall to 0 V, so the figure must come from the others.
    assert result["write_hold_mv"] == pytest.approx(900, abs=2)
    assert result["read_swing_mv"] == pytest.approx(180, abs=2)


def test_write_without_word_line_holds_nothing():
    cycles = write_then_reads()
    table = build(cycles, [1.2e-9, 1.3e-9], [0.15, 0.18], sag=(0.05, 0.05))
    table["wl1"] = [0.0] * len(table["time"])
    result = readout.figures(table, cycles, PERIOD, VDD)
    assert result["write_hold_mv"] == pytest.approx(0, abs=1)


def test_wrong_bit_counted():
    cycles = two_reads()
    result = readout.figures(build(cycles, [1.2e-9, 1.2e-9], [0.15, 0.15], wrong_bit=4), cycles, PERIOD, VDD)
    # Word 0 holds bit 4 at 0 and word 1 at 1: the stuck bit fails once.
    assert result["errors"] == 1


def test_split_of_wrong_sign_is_negative():
    cycles = two_reads()
    result = readout.figures(build(cycles, [1.2e-9, 1.2e-9], [-0.05, 0.15]), cycles, PERIOD, VDD)
    assert result["split_mv"] == pytest.approx(-50, abs=2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(readout.ReadoutError):
        readout.load(tmp_path / "none.txt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time clk\n0 0\n1e-9 x\n2e-9 1\n")
    with pytest.raises(readout.ReadoutError):
        readout.load(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time clk sae\n0 0 0\n1e-9 1\n2e-9 1 1\n")
    with pytest.raises(readout.ReadoutError):
        readout.load(path)


def test_missing_vector_fails():
    cycles = two_reads()
    table = build(cycles, [1.2e-9, 1.2e-9], [0.15, 0.15])
    del table["q7"]
    with pytest.raises(readout.ReadoutError):
        readout.figures(table, cycles, PERIOD, VDD)


def test_vector_names_read(tmp_path):
    path = tmp_path / "ok.txt"
    path.write_text("time v(clk) v(xdut.sae)\n0 0 0\n1e-9 1.2 0\n2e-9 1.2 1.2\n")
    table = readout.load(path)
    assert table["clk"] == [0.0, 1.2, 1.2]


# ----------------------------------------------------------------------------
# Retention and wake-up
# ----------------------------------------------------------------------------
WORDS = [stimulus.checker(word) for word in range(stimulus.WORDS)]


def kept_values(flip=()):
    """q then qb of every cell, bit by bit, word by word."""
    q, qb = [], []
    for bit in range(stimulus.BITS):
        for word in range(stimulus.WORDS):
            high = bool(WORDS[word] >> bit & 1) != ((bit, word) in flip)
            q.append(VDD if high else 0.0)
            qb.append(0.0 if high else VDD)
    return q + qb


def test_retention_known_answer(tmp_path):
    path = tmp_path / "retention.txt"
    path.write_text(" ".join(map(str, kept_values())))
    assert readout.retention(path, WORDS, VDD) == 0
    path.write_text(" ".join(map(str, kept_values(flip={(3, 5), (15, 0)}))))
    assert readout.retention(path, WORDS, VDD) == 2


def test_retention_short_or_garbled_fails(tmp_path):
    path = tmp_path / "retention.txt"
    path.write_text(" ".join(map(str, kept_values()[:-1])))
    with pytest.raises(readout.ReadoutError):
        readout.retention(path, WORDS, VDD)
    path.write_text("1.2 nan? " * 256)
    with pytest.raises(readout.ReadoutError):
        readout.retention(path, WORDS, VDD)


def wake_table(access):
    cycles = [stimulus.Cycle("idle"), stimulus.Cycle("sleep"),
              stimulus.Cycle("read", 3, 1, stimulus.checker(4)),
              stimulus.Cycle("read", 3, 2, stimulus.checker(5))]
    table = build(cycles, access, [0.15, 0.15])
    # SLEEP falls 50% at 6.0 ns, 5 ns ahead of the first read's edge at 12 ns.
    table["sleep"] = [ramp([(0.0, VDD), (5.975e-9, VDD), (6.025e-9, 0.0)], t) for t in table["time"]]
    table["vddp"] = [ramp([(0.0, 0.0), (6.0e-9, 0.0), (9.0e-9, VDD)], t) for t in table["time"]]
    return table, cycles


def test_wakeup_known_answer():
    table, cycles = wake_table([1.3e-9, 1.2e-9])
    result = readout.wake_figures(table, cycles, PERIOD, VDD)
    # First read's edge at 12 ns, outputs cross 50% at 13.3 ns: 7.3 ns after SLEEP.
    assert result["wakeup_ns"] == pytest.approx(7.3, abs=0.01)
    assert result["vddp_at_release_mv"] == pytest.approx(0, abs=1)
    assert result["q_before_read_mv"] == pytest.approx(0, abs=1)


def test_wakeup_counts_from_the_last_release():
    table, cycles = wake_table([1.3e-9, 1.2e-9])
    # A first wake at 1.0 ns, asleep again from 3.0 ns, as the bench does.
    table["sleep"] = [ramp([(0.0, VDD), (0.975e-9, VDD), (1.025e-9, 0.0), (3.0e-9, 0.0),
                            (3.05e-9, VDD), (5.975e-9, VDD), (6.025e-9, 0.0)], t) for t in table["time"]]
    result = readout.wake_figures(table, cycles, PERIOD, VDD)
    assert result["wakeup_ns"] == pytest.approx(7.3, abs=0.01)


def test_wake_words_differ_from_the_checkerboard_in_the_woken_words():
    words = stimulus.wake_words()
    changed = [word for word in range(stimulus.WORDS) if words[word] != stimulus.checker(word)]
    assert changed == list(stimulus.WAKE_WORDS)
    assert all(words[word] == stimulus.checker(word) ^ 0xFFFF for word in changed)


def test_no_wakeup_time_when_a_read_is_wrong():
    table, cycles = wake_table([1.3e-9, 1.2e-9])
    # Bit 1 of word 4 is 1 in the checkerboard; hold it low.
    table["q1"] = [0.0] * len(table["time"])
    result = readout.wake_figures(table, cycles, PERIOD, VDD)
    assert "wakeup_ns" not in result
    assert result["errors"] >= 1


# ----------------------------------------------------------------------------
# Column slice
# ----------------------------------------------------------------------------
SLICE = readout.SLICE_PERIOD


def slice_table(cycles, split, to_sense, to_output, fire_at=None, dip=None):
    """Read r has split[r] at SAE, SAE to_sense[r] after WL0 and Q to_output[r]
    after SAE, and its winning sense node dips by dip[r] after SAE. fire_at=None
    fires SAE in every read; a set fires only those reads."""
    stop = stimulus.edge_time(len(cycles), SLICE)
    names = ("clk", "act", "wle", "wl0", "sae", "q0")
    waves = {name: [(0.0, 0.0)] for name in names}
    for name in ("bl0", "blb0", "sat0", "saf0"):
        waves[name] = [(0.0, VDD)]
    read, held = 0, 0.0
    for index, cycle in enumerate(cycles):
        start = stimulus.edge_time(index, SLICE)
        edge(waves["clk"], start, VDD)
        edge(waves["clk"], start + SLICE / 2, 0.0)
        if cycle.op != "read":
            continue
        # 50% points: ACT at +0.2 ns, WLE at +0.5 ns, WL0 at +0.6 ns
        for name, moment in (("act", 0.2e-9), ("wle", 0.5e-9), ("wl0", 0.6e-9)):
            edge(waves[name], start + moment - 25e-12, VDD)
            edge(waves[name], start + 1.5e-9, 0.0)
        fire = start + 0.6e-9 + to_sense[read]
        falling = "blb0" if cycle.data & 1 else "bl0"
        edge(waves[falling], fire - 0.4e-9, VDD - split[read], rise=0.4e-9)
        edge(waves[falling], fire + 0.5e-9, VDD)
        if fire_at is None or read in fire_at:
            edge(waves["sae"], fire - 25e-12, VDD)
            edge(waves["sae"], fire + 0.4e-9, 0.0)
            winner, loser = ("sat0", "saf0") if cycle.data & 1 else ("saf0", "sat0")
            edge(waves[winner], fire + 50e-12, VDD - (dip[read] if dip else 0.1))
            edge(waves[winner], fire + 0.15e-9, VDD)
            edge(waves[loser], fire + 0.1e-9, 0.0)
            edge(waves[loser], fire + 0.6e-9, VDD)
            level = VDD * (cycle.data & 1)
            if level != held:
                edge(waves["q0"], fire + to_output[read] - 25e-12, level)
                held = level
        read += 1
    return sample(waves, stop)


def slice_known(split=None, to_sense=None, to_output=None, fire_at=None, dip=None):
    cycles = readout.slice_cycles(code=3)
    reads = sum(cycle.op == "read" for cycle in cycles)
    split = split or [0.05 + 0.04 * cycle.trim for cycle in cycles if cycle.op == "read"]
    to_sense = to_sense or [(20 + 25 * cycle.trim) * 1e-12 for cycle in cycles if cycle.op == "read"]
    to_output = to_output or [150e-12] * reads
    table = slice_table(cycles, split, to_sense, to_output, fire_at, dip)
    return readout.slice_figures(table, cycles, SLICE, VDD), cycles


def test_slice_cycles_read_every_code():
    cycles = readout.slice_cycles(code=3)
    codes = [cycle.trim for cycle in cycles if cycle.op == "read"]
    assert sorted(set(codes)) == list(range(8))
    # Q changes in the first and last reads, both at the benches' code.
    assert codes[0] == codes[-1] == 3
    assert cycles[0].op == "idle"
    assert cycles[1].op == "write" and cycles[1].data & 1 == 1


def test_slice_known_answer():
    result, _ = slice_known()
    for code in range(8):
        assert result[f"split_code{code}_mv"] == pytest.approx(50 + 40 * code, abs=2)
        assert result[f"wl_to_sae_code{code}_ps"] == pytest.approx(20 + 25 * code, abs=3)
    assert result["sae_to_q_ps"] == pytest.approx(150, abs=3)
    assert result["clk_to_act_ps"] == pytest.approx(175, abs=3)
    assert result["act_to_wle_ps"] == pytest.approx(300, abs=3)
    assert result["wle_to_wl_ps"] == pytest.approx(100, abs=3)
    assert result["sense_low_mv"] == pytest.approx(1000 * VDD - 100, abs=2)
    assert result["errors"] == 0


@pytest.mark.parametrize("first, last", [(0.25, 0.4), (0.4, 0.25)])
def test_slice_sense_low_worst_read_either_order(first, last):
    # The first read wins on SAT (a 1) and the last on SAF (a 0).
    cycles = readout.slice_cycles(code=3)
    reads = sum(cycle.op == "read" for cycle in cycles)
    dip = [0.1] * reads
    dip[0], dip[-1] = first, last
    result, _ = slice_known(dip=dip)
    assert result["sense_low_mv"] == pytest.approx(1000 * (VDD - 0.4), abs=2)


@pytest.mark.parametrize("first, last", [(120e-12, 200e-12), (200e-12, 120e-12)])
def test_slice_worst_of_two_reads_in_both_orders(first, last):
    # Code 3 is read twice, first with a 1 and last with a 0.
    cycles = readout.slice_cycles(code=3)
    reads = sum(cycle.op == "read" for cycle in cycles)
    split = [0.15] * reads
    split[0], split[-1] = (0.12, 0.18) if first < last else (0.18, 0.12)
    to_output = [150e-12] * reads
    to_output[0], to_output[-1] = first, last
    to_sense = [100e-12] * reads
    to_sense[0], to_sense[-1] = first, last
    result, _ = slice_known(split, to_sense, to_output)
    assert result["sae_to_q_ps"] == pytest.approx(200, abs=3)
    assert result["wl_to_sae_code3_ps"] == pytest.approx(200, abs=3)
    assert result["split_code3_mv"] == pytest.approx(120, abs=2)


def test_slice_split_of_wrong_sign_is_negative():
    cycles = readout.slice_cycles(code=3)
    reads = sum(cycle.op == "read" for cycle in cycles)
    split = [0.15] * reads
    split[1] = -0.03
    result, cycles = slice_known(split)
    code = [cycle.trim for cycle in cycles if cycle.op == "read"][1]
    assert result[f"split_code{code}_mv"] == pytest.approx(-30, abs=2)


def test_slice_code_without_sae_gives_zero_split():
    # The read at code 0 (the second read) never fires SAE.
    cycles = readout.slice_cycles(code=3)
    reads = sum(cycle.op == "read" for cycle in cycles)
    result, _ = slice_known(fire_at=set(range(reads)) - {1})
    assert result["split_code0_mv"] == 0
    assert "wl_to_sae_code0_ps" not in result
    assert result["split_code1_mv"] == pytest.approx(90, abs=2)


def test_slice_without_any_sae_runs():
    result, _ = slice_known(fire_at=set())
    assert all(result[f"split_code{code}_mv"] == 0 for code in range(8))
    assert "sae_to_q_ps" not in result
    assert result["errors"] >= 1


@pytest.mark.parametrize("name", ["wl0", "sat0"])
def test_slice_missing_vector_fails(name):
    cycles = readout.slice_cycles(code=3)
    reads = sum(cycle.op == "read" for cycle in cycles)
    table = slice_table(cycles, [0.1] * reads, [1e-10] * reads, [1.5e-10] * reads)
    del table[name]
    with pytest.raises(readout.ReadoutError):
        readout.slice_figures(table, cycles, SLICE, VDD)


def test_slice_missing_code_fails():
    cycles = [cycle for cycle in readout.slice_cycles(code=3) if cycle.trim != 5]
    reads = sum(cycle.op == "read" for cycle in cycles)
    table = slice_table(cycles, [0.1] * reads, [1e-10] * reads, [1.5e-10] * reads)
    with pytest.raises(readout.ReadoutError):
        readout.slice_figures(table, cycles, SLICE, VDD)


def test_slice_garbled_table_fails(tmp_path):
    path = tmp_path / "slice.txt"
    path.write_text("time clk sae\n0 0 0\n1e-9 1.2 nan?\n2e-9 1.2 1.2\n")
    with pytest.raises(readout.ReadoutError):
        readout.load(path)


# ----------------------------------------------------------------------------
# Power over access cycles
# ----------------------------------------------------------------------------
POWER_PERIOD = 10e-9


def supply(cycles, draw):
    """A table in which cycle c draws draw[op] amperes (as -i) from its edge
    to the next one, and nothing before the first edge or asleep."""
    stop = stimulus.edge_time(len(cycles), POWER_PERIOD)
    points = [(0.0, 0.0)]
    for index, cycle in enumerate(cycles):
        start = stimulus.edge_time(index, POWER_PERIOD)
        edge(points, start, -draw.get(cycle.op, 0.0), rise=1e-12)
    return sample({"isup": points, "ibench": [(0.0, -1e-6), (stop, -1e-6)]}, stop)


def test_window_starts_at_the_first_access():
    cycles = [stimulus.Cycle(op) for op in ("sleep", "sleep", "idle", "write", "read", "idle")]
    assert stimulus.access_window(cycles, POWER_PERIOD) == pytest.approx(
        (stimulus.FIRST_EDGE + 3 * POWER_PERIOD, stimulus.FIRST_EDGE + 5 * POWER_PERIOD))


def test_window_needs_an_access():
    with pytest.raises(ValueError):
        stimulus.access_window([stimulus.Cycle("sleep"), stimulus.Cycle("idle")], POWER_PERIOD)


def test_power_leaves_out_sleep_and_idle():
    # 400 uA a write and 600 uA a read at 1.2 V: 600 uW over the access
    # cycles, 4.8 and 7.2 pJ a cycle; the idle cycle's 5 mA is left out
    cycles = [stimulus.Cycle(op) for op in ("sleep", "sleep", "idle", "write", "read", "write", "read")]
    cycles.append(stimulus.Cycle("idle"))
    table = supply(cycles, {"idle": 5e-3, "write": 400e-6, "read": 600e-6})
    result = readout.power_figures(table, cycles, POWER_PERIOD, VDD)
    assert result["power_uw"] == pytest.approx(600, rel=0.01)
    assert result["write_energy_pj"] == pytest.approx(4.8, rel=0.01)
    assert result["read_energy_pj"] == pytest.approx(7.2, rel=0.01)
    assert result["bench_power_uw"] == pytest.approx(1.2, rel=0.01)


def test_power_needs_the_supply_current():
    cycles = [stimulus.Cycle("write"), stimulus.Cycle("read")]
    table = supply(cycles, {"write": 1e-4})
    del table["isup"]
    with pytest.raises(readout.ReadoutError):
        readout.power_figures(table, cycles, POWER_PERIOD, VDD)


def test_charge_outside_the_table_fails():
    table = sample({"isup": [(0.0, 1.0)]}, 1e-9)
    with pytest.raises(readout.ReadoutError):
        readout.charge(table["time"], table["isup"], 0.5e-9, 2e-9)


# ----------------------------------------------------------------------------
# Sense-enable edge
# ----------------------------------------------------------------------------
def test_rise_time_takes_the_edge_own_swing():
    # a 100 ps ramp to a drooped 1.0 V never reaches 90% of 1.2 V, but its
    # own 10 to 90% is 80 ps; with a creep to 1.1 V after it, 88 ps
    table = sample({"sae": [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 1.0)]}, 2e-9)
    assert readout.rise_time(table["time"], table["sae"], VDD, 0, 2e-9) == pytest.approx(80e-12, abs=2e-12)
    table = sample({"sae": [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 1.0), (2e-9, 1.1)]}, 2e-9)
    assert readout.rise_time(table["time"], table["sae"], VDD, 0, 2e-9) == pytest.approx(88e-12, abs=2e-12)
    # too small a swing is no edge
    table = sample({"sae": [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 0.4)]}, 2e-9)
    assert readout.rise_time(table["time"], table["sae"], VDD, 0, 2e-9) is None


def test_rise_time_is_ten_to_ninety():
    # a 100 ps linear ramp rises from 10 to 90% in 80 ps; a fall is not a rise
    table = sample({"sae": [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, VDD), (1.5e-9, VDD), (1.6e-9, 0.0)]}, 2e-9)
    assert readout.rise_time(table["time"], table["sae"], VDD, 0, 2e-9) == pytest.approx(80e-12, abs=2e-12)
    assert readout.rise_time(table["time"], table["sae"], VDD, 1.2e-9, 2e-9) is None


def test_sae_rise_takes_the_slowest_read():
    cycles = [stimulus.Cycle("read", data=stimulus.checker(0)), stimulus.Cycle("read", data=stimulus.checker(1))]
    for slow in (0, 1):
        table = build(cycles, [1e-9, 1e-9], [0.2, 0.2])
        points = [(0.0, 0.0)]
        for index in range(2):
            start = stimulus.edge_time(index, PERIOD) + 1e-9
            edge(points, start, VDD, rise=400e-12 if index == slow else 100e-12)
            edge(points, start + 1e-9, 0.0, rise=100e-12)
        table["sae15"] = [ramp(points, moment) for moment in table["time"]]
        result = readout.figures(table, cycles, PERIOD, VDD)
        assert result["sae_rise_last_ps"] == pytest.approx(320, abs=5)
        assert "sae_rise_first_ps" not in result


def test_read_without_sae_gives_no_edge():
    cycles = [stimulus.Cycle("read", data=stimulus.checker(0))]
    table = build(cycles, [1e-9], [0.2])
    table["sae15"] = [0.0] * len(table["time"])
    assert "sae_rise_last_ps" not in readout.figures(table, cycles, PERIOD, VDD)
