import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

from backend_flow import (FlowError, antenna_count, figures, klayout_drc_count, route_drc_count,
                          session_figures, therm_input_delays)

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


# Router DRC, KLayout DRC and the antenna check
@pytest.mark.parametrize("count, name, expected", [
    (route_drc_count, "route_drc_two.rpt", 2),
    (route_drc_count, "route_drc_clean.rpt", 0),
    (klayout_drc_count, "drc_three.lyrdb", 3),
    (klayout_drc_count, "drc_clean.lyrdb", 0),
    (antenna_count, "route_log_one_antenna.txt", 1),
])
def test_violation_counts(count, name, expected):
    assert count(case(name)) == expected


@pytest.mark.parametrize("count, name", [
    (route_drc_count, "route_drc_garbled.rpt"),
    (route_drc_count, "absent.rpt"),
    (klayout_drc_count, "drc_truncated.lyrdb"),
    (klayout_drc_count, "absent.lyrdb"),
    (antenna_count, "route_log_no_check.txt"),
])
def test_garbled_or_missing_report_fails(count, name):
    with pytest.raises(FlowError):
        count(case(name))


# Slack, unrouted nets and power
def test_setup_worst_at_slow():
    worst, unrouted, power_mw = session_figures(case("session_setup_worst.log"))
    assert worst == {"slow": -0.1656, "fast": 0.1024}
    assert unrouted == 2
    assert power_mw == pytest.approx(1.23)


def test_hold_worst_at_slow_setup_worst_at_fast():
    worst, unrouted, _ = session_figures(case("session_hold_worst.log"))
    assert worst == {"slow": -0.0420, "fast": 0.0610}
    assert unrouted == 0


@pytest.mark.parametrize("name", ["session_missing_hold.log", "session_unchecked.log",
                                  "session_no_power.log", "absent.log"])
def test_incomplete_session_fails(name):
    with pytest.raises(FlowError):
        session_figures(case(name))


# Whole run
def lay_out_run(root, route_drc, klayout_drc, route_log, session):
    reports = os.path.join(root, "reports", "sky130hd", "lestrel_backend", "base")
    logs = os.path.join(root, "logs", "sky130hd", "lestrel_backend", "base")
    os.makedirs(reports)
    os.makedirs(logs)
    shutil.copy(case(route_drc), os.path.join(reports, "5_route_drc.rpt"))
    shutil.copy(case(klayout_drc), os.path.join(reports, "6_drc.lyrdb"))
    shutil.copy(case(route_log), os.path.join(logs, "5_2_route.log"))
    shutil.copy(case(session), os.path.join(root, "session.log"))


def test_violations_add_up(tmp_path):
    lay_out_run(str(tmp_path), "route_drc_two.rpt", "drc_three.lyrdb", "route_log_one_antenna.txt",
                "session_setup_worst.log")
    result = figures(str(tmp_path))
    assert result["violations"] == 2 + 3 + 1 + 2
    assert result["worst_slack_slow_ns"] == -0.1656
    assert result["worst_slack_fast_ns"] == 0.1024


def test_run_with_a_missing_report_fails(tmp_path):
    lay_out_run(str(tmp_path), "route_drc_clean.rpt", "drc_clean.lyrdb", "route_log_one_antenna.txt",
                "session_hold_worst.log")
    os.remove(os.path.join(str(tmp_path), "reports", "sky130hd", "lestrel_backend", "base", "6_drc.lyrdb"))
    with pytest.raises(FlowError):
        figures(str(tmp_path))


# therm's input delays in the SDC
def test_therm_delays_read_from_the_clk_pin():
    assert therm_input_delays(case("sdc_therm_pin.sdc")) == (2.5, 0.9)


@pytest.mark.parametrize("name", ["sdc_therm_mean.sdc", "sdc_therm_no_min.sdc", "sdc_therm_twice.sdc",
                                  "sdc_therm_garbled.sdc", "absent.sdc"])
def test_therm_delays_from_elsewhere_or_garbled_fail(name):
    with pytest.raises(FlowError):
        therm_input_delays(case(name))


def test_project_sdc_holds_the_therm_arrival_rows():
    """The rows that hold therm's measured arrival name the SDC's own delays as their limits."""
    import tomllib
    root = os.path.join(os.path.dirname(__file__), "..")
    latest, earliest = therm_input_delays(os.path.join(root, "flow", "lestrel_backend.sdc"))
    with open(os.path.join(root, "signoff", "lestrel.toml"), "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    assert rows["therm_arrival"]["figure"] == "therm_arrival.latest_ns"
    assert rows["therm_arrival"]["max"] == latest and "min" not in rows["therm_arrival"]
    assert rows["therm_earliest"]["figure"] == "therm_arrival.earliest_ns"
    assert rows["therm_earliest"]["min"] == earliest and "max" not in rows["therm_earliest"]
