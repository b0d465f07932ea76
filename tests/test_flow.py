# ----------------------------------------------------------------------------
# test_flow.py  known answers for the flow's report reading
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "benches"))
import flow  # noqa: E402


def timing(corner, setup, hold, check="check_setup clean"):
    return "\n".join([
        f"corner {corner}",
        check,
        f"worst slack max {setup}",
        f"worst slack min {hold}",
        "Design area 3850 um^2 34% utilization.",
        "Startpoint: Q[10] (input port clocked by CLK)",
        "             5.0824   data required time",
        "            -5.1205   data arrival time",
        "            -0.0381   slack (VIOLATED)",
        "",
    ])


ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 101 violations.
[INFO DRT-0199]   Number of violations = 101.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0195] Start 5th stubborn tiles iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
[INFO DRT-0180] Post processing.
"""

VIOLATION = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 40.1, 52.3 ) - ( 40.3, 52.5 ) on Layer Metal2
"""


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------
def test_setup_and_hold_known():
    setup, hold = flow.read_corner(timing("slow", "0.6409", "0.2296"), "slow")
    assert setup == pytest.approx(0.6409, abs=1e-6)
    assert hold == pytest.approx(0.2296, abs=1e-6)


def test_order_of_lines_does_not_swap_setup_and_hold():
    text = "corner fast\ncheck_setup clean\nworst slack min 0.0673\nworst slack max 1.0996\n"
    setup, hold = flow.read_corner(text, "fast")
    assert (setup, hold) == (pytest.approx(1.0996), pytest.approx(0.0673))


def test_negative_slack_keeps_its_sign():
    setup, hold = flow.read_corner(timing("slow", "-0.0381", "-0.1200"), "slow")
    assert setup == pytest.approx(-0.0381, abs=1e-6)
    assert hold == pytest.approx(-0.12, abs=1e-6)


@pytest.mark.parametrize("text", [
    "",
    timing("fast", "0.6", "0.2"),
    timing("slow", "0.6", "0.2", check="Warning: There are 34 output ports missing set_output_delay."),
    timing("slow", "INF", "0.2"),
    timing("slow", "0.6", "-inf"),
    timing("slow", "0.6", "nan"),
    timing("slow", "0.6", "0.2x"),
    "corner slow\ncheck_setup clean\nworst slack max 0.6\n",
    "corner slow\ncheck_setup clean\nworst slack min 0.2\n",
    "corner slow\ncheck_setup clean\nworst slack max 0.6\nworst slack max 0.5\nworst slack min 0.2\n",
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_corner(text, "slow")


# ----------------------------------------------------------------------------
# Worst of two corners
# ----------------------------------------------------------------------------
def test_worst_picks_the_smaller_in_both_orders():
    assert flow.worst({"slow": 0.64, "fast": 1.10}) == (0.64, "slow")
    assert flow.worst({"slow": 1.10, "fast": 0.64}) == (0.64, "fast")
    assert flow.worst({"fast": 0.07, "slow": 0.23}) == (0.07, "fast")
    assert flow.worst({"fast": 0.23, "slow": -0.07}) == (-0.07, "slow")


def test_worst_needs_both_corners():
    with pytest.raises(flow.FlowError):
        flow.worst({"slow": 0.64})
    with pytest.raises(flow.FlowError):
        flow.worst({"slow": 0.64, "typ": 0.9})


# ----------------------------------------------------------------------------
# Detailed-route violations
# ----------------------------------------------------------------------------
def test_last_count_is_the_result():
    assert flow.read_routing(ROUTE_LOG.format(last=0), "") == 0
    assert flow.read_routing(ROUTE_LOG.format(last=2), VIOLATION * 2) == 2


def test_count_must_match_the_drc_report():
    with pytest.raises(flow.FlowError):
        flow.read_routing(ROUTE_LOG.format(last=0), VIOLATION)
    with pytest.raises(flow.FlowError):
        flow.read_routing(ROUTE_LOG.format(last=3), VIOLATION)


def test_route_log_without_count_or_end_fails():
    with pytest.raises(flow.FlowError):
        flow.read_routing("[INFO DRT-0194] Start detail routing.\n", "")
    cut = ROUTE_LOG.format(last=0).replace("[INFO DRT-0180] Post processing.\n", "")
    with pytest.raises(flow.FlowError):
        flow.read_routing(cut, "")


# ----------------------------------------------------------------------------
# Whole run folder
# ----------------------------------------------------------------------------
def write_run(folder, slow, fast, last=0, drc=""):
    (folder / "timing_slow.rpt").write_text(timing("slow", *slow))
    (folder / "timing_fast.rpt").write_text(timing("fast", *fast))
    log = folder / flow.ROUTE_LOG
    log.parent.mkdir(parents=True)
    log.write_text(ROUTE_LOG.format(last=last))
    (folder / "route_drc.rpt").write_text(drc)


def test_run_folder_figures(tmp_path):
    write_run(tmp_path, ("0.6409", "0.2296"), ("1.0996", "0.0673"), last=1, drc=VIOLATION)
    setup, hold, violations = flow.figures(tmp_path)
    assert flow.worst(setup) == (pytest.approx(0.6409), "slow")
    assert flow.worst(hold) == (pytest.approx(0.0673), "fast")
    assert violations == 1


@pytest.mark.parametrize("missing", ["timing_slow.rpt", "timing_fast.rpt", "route_drc.rpt", flow.ROUTE_LOG])
def test_missing_report_fails(tmp_path, missing):
    write_run(tmp_path, ("0.6", "0.2"), ("1.1", "0.07"))
    (tmp_path / missing).unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_main_fails_on_an_empty_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "WORK", tmp_path)
    with pytest.raises(flow.FlowError):
        flow.main(["--read"])
    assert "setup_slack_ns" not in capsys.readouterr().out
