"""Converter decks for the command benches: input steps, control sequences, runs and records."""

import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np

from model.measure import MeasurementError
from model.waveform import load_wrdata, logic_levels, sample

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 5e-9
EDGE = 100e-12
COMMON_MODE = 0.45
# clocks with rst_n low at the start of every run
RESET_CLOCKS = 2


class Environment:
    """The corner and files that signoff hands a command bench."""

    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = os.environ["SIGNOFF_DIR"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "")
            self.seed = os.environ.get("SIGNOFF_SEED", "")
        except KeyError as error:
            raise MeasurementError(f"{error.args[0]} is not set: run this bench through signoff") from error
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise MeasurementError(f"{path} does not exist")
        self.cpu_seconds = 0.0
        self.clocks = 0
        self.runs = 0


class Stimulus:
    """Piecewise-constant differential input and logic controls, built clock by clock.

    Every input step starts at a rising clock edge, where the T/H starts to track, and every
    control change starts 1 ns after a rising edge. Clock c rises at (c + 0.5) periods and falls
    (the sampling instant) at c + 1 periods.
    """

    def __init__(self, vdd, static_trim=None, transparent=False):
        self.vdd = vdd
        self.transparent = transparent
        self.clocks = 0
        self.levels = []                 # (first clock, volts)
        self.static_trim = static_trim
        self.controls = {name: [(0, 0)] for name in ("rst_n", "test_mode", "trim_load", "scan_in")}
        self.hold(RESET_CLOCKS, 0.0)
        self.set("rst_n", 1, at=RESET_CLOCKS)

    @property
    def backend(self):
        """The back end runs unless the trim pins are held by the bench."""
        return self.static_trim is None

    def set(self, name, value, at=None):
        at = self.clocks if at is None else at
        self.controls[name].append((at, int(value)))

    def hold(self, clocks, volts):
        self.levels.append((self.clocks, float(volts)))
        start = self.clocks
        self.clocks += clocks
        return start

    def rising_edge(self, clock):
        return (clock + 0.5) * PERIOD

    def falling_edge(self, clock):
        return (clock + 1.0) * PERIOD

    def _input_pwl(self, sign):
        points = []
        for index, (clock, volts) in enumerate(self.levels):
            value = COMMON_MODE + sign * volts / 2
            start = self.rising_edge(clock)
            if index == 0:
                points.append((0.0, value))
            else:
                points.append((start, points[-1][1]))
                points.append((start + EDGE, value))
        return " ".join(f"{t:.4e} {v:.6f}" for t, v in points)

    def _control_pwl(self, name):
        points = [(0.0, 0.0)]
        for clock, value in sorted(self.controls[name]):
            start = self.rising_edge(clock) + 1e-9
            points.append((start, points[-1][1]))
            points.append((start + EDGE, value * self.vdd))
        return " ".join(f"{t:.4e} {v:.4f}" for t, v in points)

    def sources(self):
        lines = [
            f"vinp_source vinp_s 0 pwl({self._input_pwl(+1)})",
            f"vinn_source vinn_s 0 pwl({self._input_pwl(-1)})",
            "rinp vinp_s vinp 500",
            "rinn vinn_s vinn 500",
        ]
        if self.backend:
            for name in self.controls:
                lines.append(f"v{name} {name}_s 0 pwl({self._control_pwl(name)})")
            return lines
        # trim pins as the register would hold them, comparator k on trim[3k-1:3k-3], MSB first
        lines.append(f"vtransparent transparent_s 0 {self.vdd if self.transparent else 0.0:.4f}")
        lines.append("rtransparent transparent_s transparent 50")
        for comparator, code in enumerate(self.static_trim):
            for bit in range(3):
                pin = 3 * comparator + bit
                level = self.vdd * ((int(code) >> bit) & 1)
                lines.append(f"vtrim{pin} trim{pin}_s 0 {level:.4f}")
                lines.append(f"rtrim{pin} trim{pin}_s trim{pin} 50")
        return lines


def write_deck(environment, path, stimulus, record, vectors, title):
    stop = (stimulus.clocks + 1) * PERIOD
    saves = " ".join(f"v({name})" for name in vectors)
    lets = [f"let {name}_v = v({name})" for name in vectors]
    lines = [
        title,
        f".include {environment.header}",
        f".include {environment.netlist}",
        f".include {ROOT}/cells/lestrel_core.spice",
        f".include {ROOT}/benches/converter_fixture.spice",
    ]
    if stimulus.backend:
        lines += [
            f".include {ROOT}/benches/backend_fixture.spice",
            f'.model lestrel_backend d_cosim simulation="ivlng" sim_args=["{ROOT}/build/rtl/lestrel_cosim.vvp"] delay=300p',
        ]
    lines += [
        *stimulus.sources(),
        ".options klu",
        f".save {saves}",
        f".tran 20p {stop:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        *lets,
        f"wrdata {record} " + " ".join(f"{name}_v" for name in vectors),
        ".endc",
        ".end",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return stop


def run_deck(environment, stimulus, name, vectors, title):
    """Run one deck in the bench's folder and return its record, keyed by vector name."""
    deck = os.path.join(environment.folder, f"{name}.sp")
    record = os.path.join(environment.folder, f"{name}.txt")
    log = os.path.join(environment.folder, f"{name}.log")
    if os.path.exists(record):
        os.remove(record)
    write_deck(environment, deck, stimulus, os.path.basename(record), vectors, title)
    before = os.times()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=environment.folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    after = os.times()
    environment.cpu_seconds += (after.children_user - before.children_user) + (after.children_system - before.children_system)
    environment.clocks += stimulus.clocks
    environment.runs += 1
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed on {deck} (exit {result.returncode}); see {log}")
    with open(log) as handle:
        text = handle.read()
    for marker in ("Transient op", "Error", "simulation interrupted", "Timestep too small"):
        if marker in text:
            raise MeasurementError(f"{deck}: ngspice says '{marker}'; see {log}")
    columns = load_wrdata(record, [f"{v}_v" for v in vectors])
    return {v: columns[f"{v}_v".lower()] for v in vectors} | {"time": columns["time"]}


def print_cost(environment):
    print(f"simulated_clocks = {environment.clocks}")
    print(f"cpu_seconds = {environment.cpu_seconds:.0f}")


def run_bench(name, main):
    """Run a bench's main; a measurement that cannot be made fails the bench."""
    try:
        main()
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def read_bits(record, name, times, vdd):
    return logic_levels(sample(record["time"], record[name], times), vdd)


# Test-mode frames. With rst_n released at clock RESET_CLOCKS, the back end leaves reset two
# edges later and samples test_mode on the next, so the first frame starts on rising edge 8
# and carries the decision of rising edge 6. Each level is held for one frame and is settled
# four clocks before its decision.
FIRST_FRAME_CLOCK = 8
FRAME_DECISION_LAG = 2


def scan_stimulus(vdd, levels_mv):
    """Test-mode pass: one 8-clock window a level, then clocks to shift the last frame out."""
    stimulus = Stimulus(vdd)
    stimulus.set("test_mode", 1, at=RESET_CLOCKS)
    windows = []
    for level in levels_mv:
        windows.append(stimulus.hold(8, level / 1e3))
    stimulus.hold(7, levels_mv[-1] / 1e3)
    return stimulus, windows


def read_scan(record, stimulus, windows, vdd):
    """The thermometer word that each level's window produced, read through the serial scan."""
    from model.measure import therm_from_frames

    clocks = np.arange(stimulus.clocks)
    reads = np.array([stimulus.falling_edge(c) for c in clocks])
    scan = read_bits(record, "scan_out", reads, vdd)
    flag = read_bits(record, "frame", reads, vdd)
    first = int(np.flatnonzero(flag)[0]) if flag.any() else -1
    if first != FIRST_FRAME_CLOCK:
        raise MeasurementError(f"first frame at clock {first}, expected {FIRST_FRAME_CLOCK}")
    words = therm_from_frames(list(scan[first:first + 8 * len(windows)]), list(flag[first:first + 8 * len(windows)]))
    for index, start in enumerate(windows):
        decision = FIRST_FRAME_CLOCK + 8 * index - FRAME_DECISION_LAG
        if not start + 1 <= decision <= start + 7:
            raise MeasurementError(f"frame {index} does not fall inside its level's window")
    return words


# Normal-mode trip reads, straight from therm, with the trim pins held by the bench: the back end
# only holds the trim during such a search, and its d_cosim link would double the run time.
# Each level is held two clocks, sampled on the falling edge that ends its first clock and a
# half, decided on the next rising edge and read from the slave just after the falling edge.
SETTLE_CLOCKS = 3


TRIM_LOAD_CLOCK = 5


def trim_load_stimulus(vdd, bits):
    """Serial trim load through the back end: shifts on rising edges 6 to 26, then three clocks."""
    stimulus = Stimulus(vdd)
    stimulus.hold(TRIM_LOAD_CLOCK - stimulus.clocks, 0.0)
    stimulus.set("trim_load", 1)
    for index, bit in enumerate(bits):
        stimulus.set("scan_in", bit, at=TRIM_LOAD_CLOCK + index)
    stimulus.set("trim_load", 0, at=TRIM_LOAD_CLOCK + len(bits))
    stimulus.set("scan_in", 0, at=TRIM_LOAD_CLOCK + len(bits))
    stimulus.hold(len(bits) + 3, 0.0)
    return stimulus


def normal_stimulus(vdd, codes, levels_mv):
    stimulus = Stimulus(vdd, static_trim=list(codes))
    stimulus.hold(SETTLE_CLOCKS, levels_mv[0] / 1e3)
    windows = [stimulus.hold(2, level / 1e3) for level in levels_mv]
    stimulus.hold(2, levels_mv[-1] / 1e3)
    return stimulus, windows


def read_therm(record, windows, comparators, vdd, hold_clocks=2):
    """Each window's decision of its comparator (1 to 7), read from therm against vdd/2.

    A decision within microvolts of its trip can still be mid-rail here, and a search must take
    it as one side or the other, as the first capture flop would, so no mid-rail error is raised.
    """
    decisions = []
    for start, comparator in zip(windows, comparators):
        read_time = (start + hold_clocks + 1.2) * PERIOD
        value = sample(record["time"], record[f"therm{comparator - 1}"], [read_time])[0]
        decisions.append(bool(value > vdd / 2))
    return np.array(decisions)
