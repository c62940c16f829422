"""Reduced against Magic's slice netlist: one-decision trips of comparator 4 at code 4, alone.

    reduction_check.py [--workers N] [--step PS]     one corner, through signoff
    reduction_check.py --summary LOG [LOG ...]       the worst corner of logs that it printed
"""

import argparse
import concurrent.futures
import multiprocessing
import os
import re
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np

from converter import ROOT, Environment, fixture_gain_ref, run_bench
from model.measure import MeasurementError
from model.search import Bisection
from model.waveform import sample
from shared_spice import SharedSpice

MAGIC_NETLIST = os.path.join(ROOT, "build", "extracted", "comparator_slice.spice")
REDUCED_NETLIST = os.path.join(ROOT, "build", "extracted", "comparator_slice.reduced.spice")
NETLISTS = ("magic", "reduced")
# the previous decision that the slave holds, and the nodesets that put it there
PREVIOUS = {"low": (0.0, 0.6), "high": (0.6, 0.0)}
LIMIT_MV = 0.1

STEP_PS = 5.0
HALF_WIDTH_MV = 4.0
RESOLUTION_MV = 0.01
COMMON_MODE = 0.4
# The master decides on the lclk edge near 2.55 ns and holds until about 4.95 ns. Near the trip
# it takes up to 2 ns to regenerate and therm is still moving at the read. We read the sign of
# the master's differential instead, because a threshold on therm would judge how fast the latch
# resolved.
READ_TIME = 4.8e-9
UNRESOLVED_V = 0.1
STOP_TIME = 4.85e-9
# static trip: a coarse sweep, then a fine one around its crossing
COARSE_MV = (-20.0, 30.0, 0.5)
FINE_HALF_WIDTH_MV = 0.5
FINE_STEP_MV = 0.01
SLICE_BLOCK = re.compile(r"(?ims)^\.subckt\s+comparator_slice\b.*?^\.ends\b[^\n]*\n?")
# figures as a bench prints them (name = value) and as signoff sim repeats them (name=value, ...)
FIGURE = re.compile(r"\b([A-Za-z_]\w*)\s*=\s*([^\s,]+)")

DECK = """Reduction check, comparator 4 at code 4, {netlist} netlist
.include {header}
.include {cells}
.param gain_ref = {gain_ref}

vdd vdd 0 {{vdd}}

* references and ladder as in the converter
vrefp_source vrefp_s 0 {{0.40 + 0.2*gain_ref}}
rrefp vrefp_s vrefp 10
vrefn_source vrefn_s 0 {{0.40 - 0.2*gain_ref}}
rrefn vrefn_s vrefn 10
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ref_ladder

* bias master diode
ibias_source 0 ibias 100u
ribias ibias 0 1meg
xbias1 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias2 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias3 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias4 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Clocks behind 50 ohm through the clock buffer. clkp starts low, so the operating point has the
* master tracking the level, and its one rising edge makes the decision.
vclkp_source clkp_s 0 pulse(0 {{vdd}} 2.45n 100p 100p 2.4n 5n)
rclkp clkp_s clkp 50
vclkn_source clkn_s 0 pulse({{vdd}} 0 2.45n 100p 100p 2.4n 5n)
rclkn clkn_s clkn 50
xclock clkp clkn ibias lclk lclkb clk_th clk_digital vdd 0 clock_buffer

* input behind 300 ohm and the buffer's drains
vdiff diff 0 dc 0
bvip vip_s 0 v = {common_mode} + 0.5*v(diff)
bvin vin_s 0 v = {common_mode} - 0.5*v(diff)
rvip vip_s vip 300
rvin vin_s vin 300
cvip vip 0 200f
cvin vin 0 200f

* comparator 4 on taps 3 and 5 with refn on tap 4, trim code 4
vtrim_high trim_high 0 {{vdd}}
xslice vip vin tap3 tap5 tap4 0 0 trim_high lclk lclkb ibias therm vdd 0 comparator_slice
ctherm therm 0 10f

* The slave holds the previous decision in the operating point. Left alone it takes whichever
* state the last analysis ended in, and its kickback on the master at the deciding edge moves
* the trip, so we set it.
.nodeset v(xslice.slave_p)={slave_p} v(xslice.slave_n)={slave_n}

.options klu
.save v(therm) v(lclk) v(lclkb) v(xslice.pre_p) v(xslice.pre_n) v(xslice.master_p) v(xslice.master_n)
.end
"""


def slice_block(text):
    """The one comparator_slice subcircuit of a netlist, as its stripped lines."""
    found = SLICE_BLOCK.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"the netlist defines comparator_slice {len(found)} times, not once")
    return [line.strip() for line in found[0].splitlines() if line.strip()]


def slice_replaced(cells, slice_text):
    """The bench's cells with their one comparator_slice subcircuit replaced by that of slice_text."""
    slice_block(cells)
    replacement = "\n".join(slice_block(slice_text)) + "\n"
    return SLICE_BLOCK.sub(lambda _: replacement, cells)


def zero_crossing(levels, values):
    """The level at which values cross zero, by linear interpolation; exactly one crossing."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.shape != values.shape or levels.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("a sweep needs two or more finite points, one value a level")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("a sweep's levels must rise")
    sign = np.sign(values)
    zeros = np.flatnonzero(sign == 0)
    changes = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    if len(zeros) + len(changes) != 1:
        raise MeasurementError(f"the sweep crosses zero {len(zeros) + len(changes)} times, not once")
    if len(zeros):
        return float(levels[zeros[0]])
    index = changes[0]
    v0, v1 = values[index], values[index + 1]
    return float(levels[index] - v0 * (levels[index + 1] - levels[index]) / (v1 - v0))


def decided_high(time, master, read_time=READ_TIME):
    """The master latch's decision (the sign of master_p - master_n) at read_time, and whether it
    was still within UNRESOLVED_V of balance there."""
    level = float(sample(time, master, [read_time])[0])
    return level > 0, abs(level) < UNRESOLVED_V


def check_previous(therm_at_start, vdd, previous):
    """therm at t = 0 must show the previous decision that the slave was set to."""
    high = therm_at_start > 0.8 * vdd
    low = therm_at_start < 0.2 * vdd
    if previous not in PREVIOUS or not (high if previous == "high" else low):
        raise MeasurementError(f"therm starts at {therm_at_start:.3f} V, not the {previous} decision set")


def read_figures(text):
    """name = number pairs of a log, later ones overriding earlier ones."""
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def worst_difference(logs):
    """The largest trip_difference_mv over the logs of the corners, with its corner's log."""
    if not logs:
        raise MeasurementError("no corner logs to judge")
    worst = None
    for path, text in logs:
        figures = read_figures(text)
        if "trip_difference_mv" not in figures:
            raise MeasurementError(f"{path} holds no trip_difference_mv")
        value = figures["trip_difference_mv"]
        if not np.isfinite(value) or value < 0:
            raise MeasurementError(f"{path}: trip_difference_mv = {value} is no difference")
        if worst is None or value > worst[0]:
            worst = (value, path)
    return worst


class SliceRun:
    """The bench deck in the shared library: DC sweeps and one-decision transients."""

    def __init__(self, environment, netlist, step_ps, previous):
        self.environment = environment
        self.step = step_ps * 1e-12
        self.previous = previous
        folder = os.path.join(environment.folder, f"{netlist}_{step_ps:g}ps_after_{previous}")
        os.makedirs(folder, exist_ok=True)
        with open(environment.netlist) as handle:
            cells = handle.read()
        with open(REDUCED_NETLIST) as handle:
            reduced = handle.read()
        # the reduced netlist is the one signoff hands every converter bench
        if slice_block(cells) != slice_block(reduced):
            raise MeasurementError(f"the slice in $SIGNOFF_NETLIST is not {REDUCED_NETLIST}")
        if netlist == "magic":
            with open(MAGIC_NETLIST) as handle:
                cells = slice_replaced(cells, handle.read())
        cells_path = os.path.join(folder, "cells.spice")
        with open(cells_path, "w") as handle:
            handle.write(cells)
        deck = os.path.join(folder, "check.sp")
        with open(deck, "w") as handle:
            slave_p, slave_n = PREVIOUS[previous]
            handle.write(DECK.format(netlist=netlist, header=environment.header, cells=cells_path,
                                     gain_ref=fixture_gain_ref(), common_mode=COMMON_MODE,
                                     slave_p=slave_p, slave_n=slave_n))
        before = time.process_time()
        self.spice = SharedSpice(os.path.join(folder, "check.log"), lambda name, when: 0.0)
        self.spice.load(deck)
        self.cpu = time.process_time() - before
        self.transients = 0
        self.unresolved = 0

    def _command(self, text):
        before = time.process_time()
        self.spice.command(text)
        self.cpu += time.process_time() - before

    def preamp_sweep(self, start_mv, stop_mv, step_mv):
        levels = np.arange(start_mv, stop_mv + step_mv / 2, step_mv)
        self._command(f"dc vdiff {start_mv / 1e3:.6e} {levels[-1] / 1e3:.6e} {step_mv / 1e3:.6e}")
        difference = self.spice.vector("xslice.pre_p") - self.spice.vector("xslice.pre_n")
        self._command("destroy all")
        if difference.size != levels.size:
            raise MeasurementError(f"the sweep gave {difference.size} points for {levels.size} levels")
        return levels, difference

    def static_trip(self):
        coarse = zero_crossing(*self.preamp_sweep(*COARSE_MV))
        return zero_crossing(*self.preamp_sweep(coarse - FINE_HALF_WIDTH_MV, coarse + FINE_HALF_WIDTH_MV,
                                                FINE_STEP_MV))

    def decide(self, level_mv):
        self._command(f"alter vdiff dc = {level_mv / 1e3:.9e}")
        self._command(f"tran {self.step:.3e} {STOP_TIME:.4e} 0 {self.step:.3e}")
        check_previous(float(self.spice.vector("therm")[0]), self.environment.vdd, self.previous)
        master = self.spice.vector("xslice.master_p") - self.spice.vector("xslice.master_n")
        high, unresolved = decided_high(self.spice.vector("time"), master)
        self._command("destroy all")
        self.transients += 1
        self.unresolved += int(unresolved)
        return high

    def dynamic_trip(self, seed_mv):
        search = Bisection(seed_mv, HALF_WIDTH_MV, RESOLUTION_MV, comparator=4)
        while not search.done:
            search.record(self.decide(search.level))
        return search.trip, search.widened


def run_case(netlist, step_ps, previous):
    environment = Environment()
    run = SliceRun(environment, netlist, step_ps, previous)
    static = run.static_trip()
    dynamic, widened = run.dynamic_trip(static)
    run.spice.close()
    return {"static": static, "dynamic": dynamic, "widened": widened, "transients": run.transients,
            "unresolved": run.unresolved, "cpu": run.cpu}


def measure(workers, step_ps):
    Environment()
    steps = (step_ps / 2, step_ps)
    cases = [(netlist, step, previous) for step in steps for previous in PREVIOUS for netlist in NETLISTS]
    # one library a process, the half steps first so that the two workers finish together
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=context,
                                                max_tasks_per_child=1) as pool:
        results = dict(zip(cases, pool.map(run_case, *zip(*cases))))

    def trip(netlist, step, previous):
        return results[(netlist, step, previous)]["dynamic"]

    print(f"step_ps = {step_ps:g}")
    print(f"resolution_mv = {RESOLUTION_MV:g}")
    for netlist in NETLISTS:
        static = results[(netlist, step_ps, "low")]["static"]
        print(f"static_trip_{netlist}_mv = {static:.4f}")
        for previous in PREVIOUS:
            full, half = trip(netlist, step_ps, previous), trip(netlist, step_ps / 2, previous)
            print(f"trip_{netlist}_after_{previous}_mv = {full:.4f}")
            print(f"trip_{netlist}_after_{previous}_half_step_mv = {half:.4f}")
            print(f"dynamic_offset_{netlist}_after_{previous}_mv = {full - static:.4f}")
            print(f"step_move_{netlist}_after_{previous}_mv = {half - full:.4f}")
    differences = {}
    for step in steps:
        for previous in PREVIOUS:
            differences[(step, previous)] = abs(trip("magic", step, previous) - trip("reduced", step, previous))
    for previous in PREVIOUS:
        print(f"trip_difference_after_{previous}_mv = {differences[(step_ps, previous)]:.4f}")
    print(f"static_trip_difference_mv = "
          f"{abs(results[('magic', step_ps, 'low')]['static'] - results[('reduced', step_ps, 'low')]['static']):.4f}")
    print(f"trip_difference_half_step_mv = {max(differences[(step_ps / 2, p)] for p in PREVIOUS):.4f}")
    print(f"trip_difference_mv = {max(differences[(step_ps, p)] for p in PREVIOUS):.4f}")
    for (netlist, step, previous), result in sorted(results.items()):
        name = f"{netlist}_{step:g}ps_after_{previous}".replace(".", "p")
        print(f"cpu_seconds_{name} = {result['cpu']:.1f}")
        print(f"widened_{name} = {result['widened']}")
    print(f"transients = {sum(result['transients'] for result in results.values())}")
    print(f"unresolved_decisions = {sum(result['unresolved'] for result in results.values())}")


def summarize(paths):
    logs = []
    for path in paths:
        try:
            with open(path) as handle:
                logs.append((path, handle.read()))
        except OSError as error:
            raise MeasurementError(f"cannot read {path}: {error}") from error
    worst, path = worst_difference(logs)
    print(f"reduction_trip_difference_mv = {worst:.4f} ({path})")
    if worst > LIMIT_MV:
        raise MeasurementError(f"the reduced netlist's trip lies {worst:.4f} mV from Magic's, more than {LIMIT_MV} mV")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--step", type=float, default=STEP_PS)
    parser.add_argument("--summary", nargs="+")
    arguments = parser.parse_args()
    if arguments.summary:
        summarize(arguments.summary)
    else:
        measure(arguments.workers, arguments.step)


if __name__ == "__main__":
    run_bench("reduction_check", main)
