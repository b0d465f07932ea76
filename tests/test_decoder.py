# ----------------------------------------------------------------------------
# test_decoder.py  the decoder bench's runs and merged figures
# ----------------------------------------------------------------------------
import re
import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent.parent / "benches"))
import decoder  # noqa: E402

RUN = {"errors": 0.0, "wle_to_wl_ns": 0.1, "wle_to_wl_fall_ns": 0.08, "decode_ns": 0.38}


def level_at(line, time_ns):
    """Level of a PWL source line at a time between its ramps, as 0 or 1."""
    words = re.search(r"pwl\((.*)\)", line)[1].split()
    points = [(float(words[i].rstrip("n")), words[i + 1]) for i in range(0, len(words), 2)]
    value = points[0][1]
    for time, level in points:
        if time <= time_ns:
            value = level
    return 0 if value == "0" else 1


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def test_runs_judge_every_pair_once():
    judged = [pair for _, first, last in decoder.split() for pair in range(first, last + 1)]
    assert judged == list(range(256))
    assert [lead for lead, _, _ in decoder.split()] == [0, 63, 127, 191]


def test_address_of_each_pair():
    lead, first, last = decoder.split()[2]
    lines = {line.split()[0]: line for line in decoder.sources(lead, last, clamp=False)}
    for pair in (lead, first, first + 17, last, last + 1):
        a, b = divmod(pair % 256, 16)
        middle = decoder.START_NS + (pair - lead) * decoder.PERIOD_NS + 0.6
        for bit in range(4):
            assert level_at(lines[f"va{bit}"], middle) == a >> bit & 1
            assert level_at(lines[f"vb{bit}"], middle) == b >> bit & 1


def test_clamp_pair_last():
    lead, _, last = decoder.split()[-1]
    lines = {line.split()[0]: line for line in decoder.sources(lead, last, clamp=True)}
    begin = decoder.START_NS + (256 - lead) * decoder.PERIOD_NS
    assert level_at(lines["vclamp"], begin + 0.2) == 0
    assert level_at(lines["vclamp"], begin + 0.4) == 1
    assert level_at(lines["vwle"], begin + 1.0) == 1
    assert all(level_at(lines[f"va{bit}"], begin + 0.6) == 0 for bit in range(4))


def test_wle_pulse():
    lines = {line.split()[0]: line for line in decoder.sources(0, 63, clamp=False)}
    begin = decoder.START_NS + 5 * decoder.PERIOD_NS
    assert level_at(lines["vwle"], begin + 0.6) == 0
    assert level_at(lines["vwle"], begin + 0.8) == 1
    assert level_at(lines["vwle"], begin + 1.3) == 0


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_errors_add_up():
    runs = [RUN | {"errors": float(count)} for count in (0, 16, 0, 16)]
    runs[-1]["clamp_errors"] = 0.0
    runs[0]["wl_rise_ns"] = 0.05
    assert decoder.merge(runs)["errors"] == 32


@pytest.mark.parametrize("order", [(0.31, 0.45), (0.45, 0.31)])
def test_worst_time_either_order(order):
    runs = [dict(RUN) for _ in range(4)]
    runs[1]["decode_ns"], runs[2]["decode_ns"] = order
    runs[2]["wle_to_wl_ns"] = 0.2
    runs[-1]["clamp_errors"] = 1.0
    runs[0]["wl_rise_ns"] = 0.05
    result = decoder.merge(runs)
    assert result["decode_ns"] == pytest.approx(0.45)
    assert result["wle_to_wl_ns"] == pytest.approx(0.2)
    assert result["clamp_errors"] == 1


def test_missing_figure_fails():
    runs = [dict(RUN) for _ in range(4)]
    runs[-1]["clamp_errors"] = 0.0
    with pytest.raises(decoder.DecoderError, match="wl_rise_ns"):
        decoder.merge(runs)
    runs[0]["wl_rise_ns"] = 0.05
    del runs[2]["decode_ns"]
    with pytest.raises(decoder.DecoderError, match="run 2"):
        decoder.merge(runs)


def test_garbled_log_fails():
    assert decoder.figures("errors = 3\nnoise\ndecode_ns = 0.4\n", "log") == {"errors": 3.0, "decode_ns": 0.4}
    with pytest.raises(decoder.DecoderError, match="not a number"):
        decoder.figures("errors = three\n", "log")
    with pytest.raises(decoder.DecoderError):
        decoder.merge([])
