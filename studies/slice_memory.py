"""Slice alone: comparator 4's trip after a quiet and after a +-400 mV sample, and the preamp gain rows' decks."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np

from converter import Environment, run_bench
from model.measure import MeasurementError
from model.search import Bisection

VARIANTS = {
    "schematic": os.path.join(ROOT, "cells", "comparator_slice.spice"),
    "clamped": os.path.join(ROOT, "studies", "comparator_slice_clamped.spice"),
    "equalised": os.path.join(ROOT, "studies", "comparator_slice_equalised.spice"),
    "diodes": os.path.join(ROOT, "studies", "comparator_slice_diodes.spice"),
}
EXTRACTED = os.path.join(ROOT, "build", "extracted", "comparator_slice.reduced.spice")
# devices that the study copies add, put into the extracted netlist for its own variants
ADDED_DEVICES = {
    "extracted": [],
    "extracted_diodes": [
        "xclamp_p pre_p pre_p pre_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xclamp_n pre_n pre_n pre_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    ],
    "extracted_equalised": [
        "xequalise pre_p lclk pre_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    ],
}
GAIN_REF = 1.052
PERIOD_NS = 5.0
# estimate of the drawn wiring on each preamp output, the figure the redrawn slice aims at
PREAMP_WIRE_FF = 15
# the six other slices on the latch clocks, about 10 fF of gates each
CLOCK_LOAD_FF = 60
SEED_MV = 3.75
# A sample decided low or high but far from overload (20 mV) sets the latches' state without
# swinging the preamp, so the trips after it separate the decision's memory from the overload's.
CONDITIONS_MV = {"quiet": None, "after_below": SEED_MV - 20.0, "after_above": SEED_MV + 20.0,
                 "after_minus400": -400.0, "after_plus400": 400.0}
# full-scale sample, and the small one of the same sign that it is compared with
OVERLOADS = (("after_minus400", "after_below"), ("after_plus400", "after_above"))
HALF_WIDTH_MV = 8.0
RESOLUTION_MV = 0.05
STEP_PS = 5
RUN_SECONDS = 900
# the trips are compared where the memory is largest and at typical; the gain decks run everywhere
TRIP_CORNERS = ("tt", "ss_cold")


def decision_deck(environment, slice_path, level_mv, before_mv, waves=None, wire_ff=PREAMP_WIRE_FF):
    """One decision: the level before until the rising edge at 1.5 periods, then the level.

    The level is sampled at 2 periods and decided on the rising edge at 2.5 periods; therm is read
    at 3.2 periods as in the converter benches. A quiet case holds the level from the start.
    """
    before = level_mv if before_mv is None else before_mv
    step_at = 1.5 * PERIOD_NS
    top = 0.40 + 0.2 * GAIN_REF
    bottom = 0.40 - 0.2 * GAIN_REF
    taps = {k: bottom + k * (top - bottom) / 8 for k in (3, 4, 5)}
    lines = [
        "Slice alone, comparator 4 at code 4, one decision",
        f".include {environment.header}",
        f".include {environment.netlist}",
        f".include {slice_path}",
        "vsupply vdd 0 {vdd}",
        "ibias 0 nbias 100u",
        "rbias nbias 0 1meg",
    ]
    lines += [f"xmaster{unit} nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58"
              for unit in range(1, 5)]
    lines += [
        f"vclkp clkp_s 0 pulse({{vdd}} 0 {PERIOD_NS - 0.05}n 100p 100p {PERIOD_NS / 2 - 0.1}n {PERIOD_NS}n)",
        "rclkp clkp_s clkp 50",
        f"vclkn clkn_s 0 pulse(0 {{vdd}} {PERIOD_NS - 0.05}n 100p 100p {PERIOD_NS / 2 - 0.1}n {PERIOD_NS}n)",
        "rclkn clkn_s clkn 50",
        "xclock clkp clkn nbias lclk lclkb clk_th clk_digital vdd 0 clock_buffer",
        f"clclk_slices lclk 0 {CLOCK_LOAD_FF}f",
        f"clclkb_slices lclkb 0 {CLOCK_LOAD_FF}f",
    ]
    for k, volts in taps.items():
        lines += [f"vtap{k} tap{k}_s 0 {volts:.6f}", f"rtap{k} tap{k}_s tap{k} 10"]
    lines += ["vtrim_high trim2 0 {vdd}", "vtrim_low0 trim0 0 0", "vtrim_low1 trim1 0 0"]
    first = GAIN_REF * before / 1e3
    second = GAIN_REF * level_mv / 1e3
    for side, sign in (("p", 1), ("n", -1)):
        lines += [
            f"vi{side} vi{side}_s 0 pwl(0 {0.40 + sign * first / 2:.7f} {step_at}n {0.40 + sign * first / 2:.7f} "
            f"{step_at + 0.1}n {0.40 + sign * second / 2:.7f})",
            f"ri{side} vi{side}_s vi{side} 300",
            f"ci{side} vi{side} 0 200f",
        ]
    lines += [
        "xslice vip vin tap3 tap5 tap4 trim0 trim1 trim2 lclk lclkb nbias therm vdd 0 comparator_slice",
    ]
    if wire_ff:
        lines += [f"cpre_p_wire xslice.pre_p 0 {wire_ff}f", f"cpre_n_wire xslice.pre_n 0 {wire_ff}f"]
    lines += [
        "ctherm therm 0 10f",
        ".options klu",
        ".control",
        f"tran {STEP_PS}p {3.3 * PERIOD_NS}n 0 {STEP_PS}p",
        f"meas tran therm_read find v(therm) at={3.2 * PERIOD_NS}n",
        "let preamp = v(xslice.pre_p) - v(xslice.pre_n)",
        f"meas tran preamp_at_decision find preamp at={2.5 * PERIOD_NS}n",
        "meas tran preamp_low min preamp",
        "meas tran preamp_high max preamp",
        "let supply = v(vdd)[0]",
        f"meas tran lclk_high max v(lclk) from={PERIOD_NS}n to={3 * PERIOD_NS}n",
        f"meas tran lclk_low min v(lclk) from={PERIOD_NS}n to={3 * PERIOD_NS}n",
        f"meas tran lclkb_high max v(lclkb) from={PERIOD_NS}n to={3 * PERIOD_NS}n",
        f"meas tran lclkb_low min v(lclkb) from={PERIOD_NS}n to={3 * PERIOD_NS}n",
        "echo \"lclk_high = $&lclk_high\"",
        "echo \"lclk_low = $&lclk_low\"",
        "echo \"lclkb_high = $&lclkb_high\"",
        "echo \"lclkb_low = $&lclkb_low\"",
        "echo \"therm_read = $&therm_read\"",
        "echo \"preamp_at_decision = $&preamp_at_decision\"",
        "echo \"preamp_low = $&preamp_low\"",
        "echo \"preamp_high = $&preamp_high\"",
        "echo \"supply = $&supply\"",
    ]
    if waves:
        lines.append(f"wrdata {waves} v(lclk) v(lclkb) v(xslice.pre_p) v(xslice.pre_n) v(xslice.master_p) v(xslice.master_n)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(text, names):
    found = {}
    for name in names:
        matches = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(matches) != 1:
            raise MeasurementError(f"{name} printed {len(matches)} times")
        try:
            found[name] = float(matches[0])
        except ValueError as error:
            raise MeasurementError(f"garbled {name}: {matches[0]!r}") from error
    return found


def run_deck(environment, name, text, names):
    path = os.path.join(environment.folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=environment.folder, capture_output=True, text=True,
                            timeout=RUN_SECONDS)
    with open(os.path.join(environment.folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed on {path}")
    return figures(result.stdout, names)


def extracted_variant(environment, variant):
    """The reduced extracted slice with a study copy's devices added before its .ends."""
    try:
        with open(EXTRACTED) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {EXTRACTED}: run make extracted") from error
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise MeasurementError(f"{EXTRACTED} holds {len(ends)} .ends lines, not one")
    lines[ends[0]:ends[0]] = ADDED_DEVICES[variant]
    path = os.path.join(environment.folder, f"{variant}.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def trip(environment, variant, condition, before_mv, wire_ff):
    search = Bisection(SEED_MV, HALF_WIDTH_MV, RESOLUTION_MV, comparator=4)
    swings = []
    runs = 0
    while not search.done:
        name = f"{variant}_{condition}_{runs}"
        result = run_deck(environment, name, decision_deck(environment, VARIANTS[variant], search.level, before_mv,
                                                          waves=f"waves_{variant}_{condition}" if runs == 0 else None,
                                                          wire_ff=wire_ff),
                          ["therm_read", "preamp_at_decision", "preamp_low", "preamp_high", "supply"])
        swings.append((result["preamp_low"], result["preamp_high"]))
        search.record(bool(result["therm_read"] > result["supply"] / 2))
        runs += 1
    return search.trip, swings[0], runs


def gain_deck(environment, slice_path, bench):
    """A project deck (slice_gain or fe_op) run on the given slice netlist instead of the drawn one."""
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        title, *body = handle.read().splitlines()
    lines = [title, f".include {environment.header}", f".include {environment.netlist}", f".include {slice_path}"]
    return "\n".join(lines + [line.replace("$ROOT", ROOT) for line in body]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--variants", default=",".join(VARIANTS))
    parser.add_argument("--no-trips", action="store_true")
    parser.add_argument("--gains", action="store_true")
    parser.add_argument("--wire-ff", type=float, default=PREAMP_WIRE_FF)
    arguments = parser.parse_args()
    environment = Environment()
    clocks = run_deck(environment, "clock_levels", decision_deck(environment, VARIANTS["schematic"], SEED_MV, None),
                      ["lclk_high", "lclk_low", "lclkb_high", "lclkb_low"])
    for name, value in clocks.items():
        print(f"{name}_v = {value:.3f}")
    print(f"preamp_wire_ff = {arguments.wire_ff:g}")
    for variant in arguments.variants.split(","):
        if variant in ADDED_DEVICES:
            VARIANTS[variant] = extracted_variant(environment, variant)
        if variant not in VARIANTS:
            raise MeasurementError(f"no slice variant {variant}")
        if not arguments.no_trips and environment.corner in TRIP_CORNERS:
            trips = {}
            for condition, before_mv in CONDITIONS_MV.items():
                trips[condition], swing, runs = trip(environment, variant, condition, before_mv, arguments.wire_ff)
                print(f"trip_{variant}_{condition}_mv = {trips[condition]:.3f}")
                print(f"preamp_swing_{variant}_{condition}_mv = {1e3 * swing[0]:.1f} {1e3 * swing[1]:.1f}")
                print(f"runs_{variant}_{condition} = {runs}")
            shifts = {condition: trips[condition] - trips["quiet"] for condition in CONDITIONS_MV if condition != "quiet"}
            for condition, shift in shifts.items():
                print(f"shift_{variant}_{condition}_mv = {shift:.3f}")
            print(f"shift_{variant}_worst_mv = {max(abs(shift) for shift in shifts.values()):.3f}")
            print(f"hysteresis_{variant}_mv = {trips['after_below'] - trips['after_above']:.3f}")
            for loud, small in OVERLOADS:
                print(f"overload_{variant}_{loud}_mv = {trips[loud] - trips[small]:.3f}")
        if arguments.gains:
            slice_gain = run_deck(environment, f"{variant}_slice_gain", gain_deck(environment, VARIANTS[variant], "slice_gain"),
                                  ["preamp_gain_min", "preamp_gain_cm80_min", "preamp_bw_mhz"])
            for name, value in slice_gain.items():
                print(f"{name}_{variant} = {value:.3f}")
            fe_op = run_deck(environment, f"{variant}_fe_op", gain_deck(environment, VARIANTS[variant], "fe_op"),
                             ["preamp_gain_c1", "preamp_gain_c4", "preamp_gain_c7"])
            for name, value in fe_op.items():
                print(f"{name}_{variant} = {value:.3f}")


if __name__ == "__main__":
    run_bench("slice_memory", main)
