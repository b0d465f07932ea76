# ----------------------------------------------------------------------------
# stimulus.py  cycle lists and sources for the macro benches
# ----------------------------------------------------------------------------
"""Cycle lists shared by the deck generators and by readout.py.

Cycle c has its rising clock edge at FIRST_EDGE + c * period. The inputs of
cycle c change half a period before its edge, so they meet set-up and hold
with margin whatever the corner.
"""

import dataclasses

WORDS = 16
BITS = 16
EDGE = 50e-12
FIRST_EDGE = 2e-9


@dataclasses.dataclass(frozen=True)
class Cycle:
    op: str          # idle, write or read
    a: int = 0
    b: int = 0
    data: int = 0    # word written, or word expected back
    trim: int = -1   # delay-line code of this cycle, or -1 for the bench's

    @property
    def word(self):
        return (self.a + self.b) % WORDS


def checker(word):
    """Checkerboard data of one word: bit j is (j + word) mod 2."""
    return sum(((bit + word) % 2) << bit for bit in range(BITS))


def write_pair(word):
    base = (5 * word + 3) % WORDS
    return base, (word - base) % WORDS


def read_pair(word):
    # The base differs from the write's by 2 * word + 7, which is odd,
    # so every word is read through another (A, B) pair than it was written.
    base = (7 * word + 10) % WORDS
    return base, (word - base) % WORDS


def fill():
    cycles = []
    for word in range(WORDS):
        cycles.append(Cycle("write", *write_pair(word), checker(word)))
    return cycles


def waking():
    """Periphery asleep from power-up, then awake for one idle cycle."""
    return [Cycle("sleep")] * START_CYCLES + [Cycle("idle")]


def checkerboard():
    """All words written, then all read back in an order that flips Q."""
    cycles = waking() + fill()
    for word in range(WORDS):
        cycles.append(Cycle("read", *read_pair(word), checker(word)))
    return cycles + [Cycle("idle")]


def alternating(count=8):
    """Power workload: a write then a read of the same word, repeated."""
    cycles = waking()
    for word in range(count // 2):
        cycles.append(Cycle("write", *write_pair(word), checker(word)))
        cycles.append(Cycle("read", *read_pair(word), checker(word)))
    return cycles + [Cycle("idle")]


def model_read():
    """Two complementary words written, then read, for the model's access.

    Q starts at 0, so the first read raises half the bits and the second
    flips all sixteen.
    """
    words = MODEL_WORDS
    cycles = waking()
    cycles += [Cycle("write", *write_pair(word), checker(word)) for word in words]
    cycles += [Cycle("read", *read_pair(word), checker(word)) for word in words]
    return cycles + [Cycle("idle")]


def wake_words():
    """Words held at the end of the wake bench.

    The array starts as a checkerboard, and the bench writes each woken word
    to its complement before power-down.
    """
    words = [checker(word) for word in range(WORDS)]
    for word in WAKE_WORDS:
        words[word] ^= (1 << BITS) - 1
    return words


def wake():
    """Periphery asleep from power-up, two words written, power-down, both read.

    The array holds a checkerboard from power-up, set by the deck. The first
    read's clock edge comes T_WAKE after SLEEP falls the second time.
    """
    held = wake_words()
    cycles = waking()
    cycles += [Cycle("write", *write_pair(word), held[word]) for word in WAKE_WORDS]
    cycles += [Cycle("sleep")] * SLEEP_CYCLES
    cycles += [Cycle("read", *read_pair(word), held[word]) for word in WAKE_WORDS]
    return cycles + [Cycle("idle")]


def sleep_times(cycles, period):
    """Changes of SLEEP, as (time, level), for each run of sleep cycles.

    A run that starts the list holds SLEEP high from time 0. Any other rises
    just after the access before it. Each falls T_WAKE before the next edge.
    """
    changes = [(0.0, False)]
    index = 0
    while index < len(cycles):
        if cycles[index].op != "sleep":
            index += 1
            continue
        last = index
        while last + 1 < len(cycles) and cycles[last + 1].op == "sleep":
            last += 1
        if index == 0:
            changes = [(0.0, True)]
        else:
            changes.append((edge_time(index, period) + 0.5e-9, True))
        changes.append((edge_time(last + 1, period) - T_WAKE, False))
        index = last + 1
    return changes


def leakage():
    return [Cycle("sleep")] * 8


def edge_time(index, period):
    return FIRST_EDGE + index * period


def access_window(cycles, period):
    """Clock edge of the first access to one period after the last.

    Sleep, wake-up and idle cycles ahead of the first access fall outside.
    """
    accesses = [index for index, cycle in enumerate(cycles) if cycle.op in ("read", "write")]
    if not accesses:
        raise ValueError("the cycle list holds no access")
    return edge_time(accesses[0], period), edge_time(accesses[-1] + 1, period)


# ----------------------------------------------------------------------------
# PWL sources
# ----------------------------------------------------------------------------
def _pwl(name, levels, times):
    """A source that starts at levels[0] and moves to levels[i] at times[i]."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    text = " ".join(f"{time * 1e9:.4f}n {'{vdd}' if level else '0'}" for time, level in points)
    return f"v{name} {name}_src 0 pwl({text})"


def sources(cycles, period, sleep=None, trim=0):
    """PWL sources of every input, each buffered by sg13g2_buf_2 on vddb.

    sleep is a list of (time, level) changes of SLEEP, or None for awake.
    Cycles of op "sleep" get no clock edge.
    """
    changes = [edge_time(index, period) - period / 2 for index in range(len(cycles))]
    signals = {
        "CE": [cycle.op in ("read", "write") for cycle in cycles],
        "WE": [cycle.op == "write" for cycle in cycles],
    }
    for bit in range(4):
        signals[f"A{bit}"] = [bool(cycle.a >> bit & 1) for cycle in cycles]
        signals[f"B{bit}"] = [bool(cycle.b >> bit & 1) for cycle in cycles]
    for bit in range(BITS):
        signals[f"D{bit}"] = [cycle.op == "write" and bool(cycle.data >> bit & 1) for cycle in cycles]

    lines = []
    for name, levels in signals.items():
        lines.append(_pwl(name, [False] + levels, [0.0] + changes))

    clock = [(0.0, False)]
    for index, cycle in enumerate(cycles):
        if cycle.op == "sleep":
            continue
        edge = edge_time(index, period)
        clock += [(edge, True), (edge + period / 2, False)]
    lines.append(_pwl("CLK", [level for _, level in clock], [time for time, _ in clock]))

    codes = [trim]
    for cycle in cycles:
        codes.append(trim if cycle.trim < 0 else cycle.trim)
    for bit in range(3):
        lines.append(_pwl(f"TRIM{bit}", [bool(code >> bit & 1) for code in codes], [0.0] + changes))
    sleep = sleep or [(0.0, False)]
    lines.append(_pwl("SLEEP", [level for _, level in sleep], [time for time, _ in sleep]))

    names = list(signals) + ["CLK", "TRIM0", "TRIM1", "TRIM2", "SLEEP"]
    lines += [f"xb{name} {name} {name}_src vddb 0 sg13g2_buf_2" for name in names]
    return lines


# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
# The wake and leakage benches run at the longest code, so that the wake-up
# figure bounds every code; the reading benches run at the fused code.
LONGEST = 7

PERIODS = {
    "checkerboard": 5e-9,
    "alternating": 10e-9,
    "wake": 5e-9,
    "model_read": 5e-9,
    "leakage": 5e-9,
}

# Every whole-macro bench starts asleep with its supplies up, for two
# cycles. The wake bench sleeps again for four cycles after its writes.
# 4 ns cycles drop accesses at ss, so the benches run at 5 ns.
# The first clock edge comes 5 ns after SLEEP falls.
START_CYCLES = 2
SLEEP_CYCLES = 4
T_WAKE = 5e-9
WAKE_WORDS = (4, 5)
MODEL_WORDS = (6, 7)
