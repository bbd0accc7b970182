# ==============================================================================
# test_sar_figures.py    known-answer tests of the search's flow figures
# ==============================================================================

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow", "sar"))
import figures  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "flow", "sar", "figures.py")
CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


def run(*names):
    return subprocess.run([sys.executable, SCRIPT, *[case(name) for name in names]],
                          capture_output=True, text=True, check=False)


def printed(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


# ---- known answers
def test_clean_run():
    result = figures.figures([case("sar_timing_slow.log"), case("sar_timing_fast.log")],
                             case("sar_route_clean.log"), case("sar_route_drc_clean.rpt"))
    assert result == {
        "setup_slack_slow_ns": 8.659,
        "hold_slack_slow_ns": 0.356,
        "setup_slack_fast_ns": 9.412,
        "hold_slack_fast_ns": 0.128,
        "route_drc_violations": 0,
        "antenna_violations": 0,
        "route_violations": 0,
    }


def test_corner_follows_argument_order():
    result = figures.figures([case("sar_timing_fast.log"), case("sar_timing_slow.log")],
                             case("sar_route_clean.log"), case("sar_route_drc_clean.rpt"))
    assert result["setup_slack_slow_ns"] == 9.412
    assert result["hold_slack_fast_ns"] == 0.356


def test_negative_slack_kept_with_its_sign():
    result = figures.figures([case("sar_timing_negative.log"), case("sar_timing_fast.log")],
                             case("sar_route_clean.log"), case("sar_route_drc_clean.rpt"))
    assert result["setup_slack_slow_ns"] == -1.25
    assert result["hold_slack_slow_ns"] == -0.04


def test_last_router_pass_counts():
    # 78, 20, 8, 0 gives 0; 0, 2 gives 2: neither the first nor the largest
    assert figures.route_log(open(case("sar_route_clean.log")).read(), "clean") == (0, 0)
    assert figures.route_log(open(case("sar_route_left.log")).read(), "left") == (2, 1)


def test_violations_left_are_added():
    result = figures.figures([case("sar_timing_slow.log"), case("sar_timing_fast.log")],
                             case("sar_route_left.log"), case("sar_route_drc_left.rpt"))
    assert result["route_drc_violations"] == 2
    assert result["antenna_violations"] == 1
    assert result["route_violations"] == 3


def test_command_prints_figures():
    done = run("sar_timing_slow.log", "sar_timing_fast.log", "sar_route_clean.log",
               "sar_route_drc_clean.rpt")
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["setup_slack_slow_ns"] == pytest.approx(8.659)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.128)
    assert values["route_violations"] == 0


# ---- inputs that must fail
@pytest.mark.parametrize("timing", ["sar_timing_garbled.log", "sar_timing_short.log",
                                    "sar_timing_unconstrained.log", "sar_timing_missing.log"])
def test_bad_timing_fails(timing):
    done = run(timing, "sar_timing_fast.log", "sar_route_clean.log", "sar_route_drc_clean.rpt")
    assert done.returncode == 1
    assert done.stdout == ""
    assert "figures.py:" in done.stderr


def test_unfinished_route_fails():
    done = run("sar_timing_slow.log", "sar_timing_fast.log", "sar_route_unfinished.log",
               "sar_route_drc_clean.rpt")
    assert done.returncode == 1
    assert done.stdout == ""


def test_report_that_disagrees_with_the_log_fails():
    done = run("sar_timing_slow.log", "sar_timing_fast.log", "sar_route_clean.log",
               "sar_route_drc_left.rpt")
    assert done.returncode == 1
    assert "2 violations listed" in done.stderr


def test_missing_report_fails():
    done = run("sar_timing_slow.log", "sar_timing_fast.log", "sar_route_clean.log",
               "sar_route_drc_missing.rpt")
    assert done.returncode == 1


def test_duplicate_figure_fails():
    text = "figure setup_slack_ns 1.0\nfigure setup_slack_ns 2.0\nfigure hold_slack_ns 0.1\n"
    with pytest.raises(figures.ReportError):
        figures.timing(text, "duplicate")


def test_wrong_argument_count():
    done = subprocess.run([sys.executable, SCRIPT, case("sar_timing_slow.log")],
                          capture_output=True, text=True, check=False)
    assert done.returncode == 2
