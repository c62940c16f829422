"""The back end through the stock OpenROAD flow on sky130hd, with its checks and slack."""

import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
DESIGN = "lestrel_backend"
CORNERS = ("slow", "fast")


class FlowError(RuntimeError):
    """A flow step that failed, or a report that is missing or cannot be read."""


def _read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def route_drc_count(path):
    """Violations left by the detailed router (its DRC report is empty when there are none)."""
    text = _read(path)
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise FlowError(f"{path} holds text but no violation entries")
    return count


def klayout_drc_count(path):
    """Markers in KLayout's DRC report database."""
    try:
        root = ElementTree.fromstring(_read(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} is not a report database: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path} has no items list")
    return len(items.findall("item"))


def antenna_count(path):
    """Nets that break the antenna rule in the router's last check."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", _read(path))
    if not found:
        raise FlowError(f"{path} holds no antenna check")
    return int(found[-1])


def therm_input_delays(path):
    """therm's max and min input delays in the SDC, which must count from the clk pin.

    The therm_arrival rows measure therm from the rising edge at the clk pin, so a therm delay
    with any other reference (a -reference_pin, as at_mean_arrival gives) or set more than once
    fails.
    """
    found = {}
    for line in _read(path).splitlines():
        words = line.split()
        if words[:1] != ["set_input_delay"] or "$therm" not in words:
            continue
        match = re.fullmatch(r"set_input_delay -clock clk -(max|min) (\S+) \$therm", " ".join(words))
        if not match:
            raise FlowError(f"{path}: therm's delay does not count from the clk pin alone: {line.strip()}")
        side, value = match.groups()
        if side in found:
            raise FlowError(f"{path}: therm's {side} delay is set twice")
        try:
            found[side] = float(value)
        except ValueError:
            raise FlowError(f"{path}: therm's {side} delay reads {value}") from None
    if sorted(found) != ["max", "min"]:
        raise FlowError(f"{path}: therm's max and min input delays are not both set")
    return found["max"], found["min"]


def session_figures(path):
    """Worst slack at each corner, unrouted nets and typical power from report.tcl's output."""
    text = _read(path)

    slack = {}
    for corner, side, value in re.findall(r"^slack (\w+) (max|min) (\S+)$", text, re.MULTILINE):
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{path}: slack {corner} {side} reads {value}") from None
        # OpenSTA reports a huge slack where no path is checked
        if not math.isfinite(number) or abs(number) > 1e3:
            raise FlowError(f"{path}: no {side} path checked at the {corner} corner")
        slack[corner, side] = number
    worst = {}
    for corner in CORNERS:
        if (corner, "max") not in slack or (corner, "min") not in slack:
            raise FlowError(f"{path}: setup or hold slack missing at the {corner} corner")
        worst[corner] = min(slack[corner, "max"], slack[corner, "min"])

    unrouted = re.findall(r"^unrouted_nets (\d+)$", text, re.MULTILINE)
    if len(unrouted) != 1:
        raise FlowError(f"{path}: no unrouted net count")

    total = re.findall(r"^Total(?:\s+\S+){3}\s+(\S+)\s+100\.0%", text, re.MULTILINE)
    if len(total) != 1:
        raise FlowError(f"{path}: no power total")
    try:
        power_w = float(total[0])
    except ValueError:
        raise FlowError(f"{path}: power total reads {total[0]}") from None
    if not math.isfinite(power_w) or power_w <= 0:
        raise FlowError(f"{path}: power total reads {total[0]}")

    return worst, int(unrouted[0]), 1e3 * power_w


def figures(work):
    reports = os.path.join(work, "reports", "sky130hd", DESIGN, "base")
    logs = os.path.join(work, "logs", "sky130hd", DESIGN, "base")
    worst, unrouted, power_mw = session_figures(os.path.join(work, "session.log"))
    violations = (route_drc_count(os.path.join(reports, "5_route_drc.rpt"))
                  + klayout_drc_count(os.path.join(reports, "6_drc.lyrdb"))
                  + antenna_count(os.path.join(logs, "5_2_route.log"))
                  + unrouted)
    return {
        "violations": violations,
        "worst_slack_slow_ns": worst["slow"],
        "worst_slack_fast_ns": worst["fast"],
        "power_mw": power_mw,
    }


def _run(command, log, env):
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=ROOT).returncode
    if status != 0:
        raise FlowError(f"{' '.join(command[:3])} ... failed with status {status}, see {log}")


def run(work=WORK):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")

    # Start empty, so a report left by an earlier run never counts
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    # The kit's KLayout DRC deck asks for four threads, so a run-time copy asks for one
    deck, replaced = re.subn(r"^threads\(\d+\)", "threads(1)",
                             _read(os.path.join(flow_home, "platforms", "sky130hd", "drc", "sky130hd.lydrc")),
                             flags=re.MULTILINE)
    if replaced != 1:
        raise FlowError("the KLayout DRC deck does not set its threads once")
    deck_copy = os.path.join(work, "sky130hd.lydrc")
    with open(deck_copy, "w") as handle:
        handle.write(deck)

    # One thread in every tool, because CI may have two cores
    env = dict(os.environ, LESTREL_ROOT=ROOT, NUM_CORES="1")
    _run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}",
          f"LESTREL_ROOT={ROOT}", "NUM_CORES=1", f"KLAYOUT_DRC_FILE={deck_copy}", "finish", "drc"],
         os.path.join(work, "flow.log"), env)

    env.update(RESULTS_DIR=os.path.join(work, "results", "sky130hd", DESIGN, "base"),
               LESTREL_SDC=os.path.join(ROOT, "flow", "lestrel_backend.sdc"))
    _run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", os.path.join(ROOT, "flow", "report.tcl")],
         os.path.join(work, "session.log"), env)

    return figures(work)


def main():
    try:
        result = run()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {result['violations']}")
    print(f"worst_slack_slow_ns = {result['worst_slack_slow_ns']:.4f}")
    print(f"worst_slack_fast_ns = {result['worst_slack_fast_ns']:.4f}")
    print(f"power_mw = {result['power_mw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
