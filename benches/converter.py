"""Converter runs for the command benches: one continuous transient a search, driven from Python."""

import bisect
import os
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np

from model.measure import FRAME_CLOCKS, MeasurementError, therm_from_frames
from model.waveform import logic_levels, sample
from shared_spice import SharedSpice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 5e-9
EDGE = 100e-12
COMMON_MODE = 0.45
RESET_CLOCKS = 2
CONTROLS = ("rst_n", "test_mode", "trim_load", "scan_in")
TRIM_PINS = 21

# Largest time step and truncation-error tolerance. With the default trtol of 7 a 50 ps step
# moved normal-mode trips by up to 4.5 mV, while with trtol = 1 they agree with a 5 ps step to
# the search's 0.05 mV, at three quarters of the cost of a 20 ps step (make step-convergence).
STEP = 50e-12
STEP_OPTIONS = "trtol=1"
# With the T/H transparent the comparators see a level held for clocks: trips searched at a
# 200 ps step with the default tolerance (trtol = 7) and device bypass lie within 0.05 mV of
# those at 10 ps, and at 100 ps with bypass within 0.09 mV (make step-convergence, transparent
# cases), so test-mode runs take 200 ps with bypass. A deck with the back end's XSPICE devices
# gets trtol = 1 from ngspice unless xtrtol names another, so the test-mode runs name the
# default; that halves a clock's cost against trtol = 1.
TEST_MODE_STEP = 200e-12
TEST_MODE_OPTIONS = "xtrtol=7 bypass=1"

# Time points forced every 10 ps from 0.4 to 1.0 ns after each falling clock edge, where the
# switch gate falls at every corner (0.57 to 0.84 ns, settling bench). Left to the 50 ps step with
# trtol = 1, the held level of a periodic +-300 mV input wanders by up to 1.2 mV from one
# sample to the next, which a trip of an outer comparator carries; on this grid it moves by
# 0.02 mV or less (studies/startup_drift.sp against startup_drift_grid.sp, tt).
GRID_WINDOW = (0.4e-9, 1.0e-9)
GRID_POINT = 10e-12

# A level in normal mode is held two clocks. Its first sample settles the T/H and the preamp
# after the previous comparator's level, and the second is decided on the next rising edge and
# read from the slave 1.2 clocks after the window ends.
HOLD_CLOCKS = 2
READ_DELAY_CLOCKS = 1.2

# Test-mode frames: with test_mode raised on clock RESET_CLOCKS, the first frame starts on
# clock 8 and carries the decision of rising edge 6, so window j (8 clocks of one level)
# starts on clock 2 + 8 j and its frame is shifted out on clocks 8 + 8 j to 15 + 8 j.
FIRST_FRAME_CLOCK = 8
FIRST_WINDOW_CLOCK = 2


COSIM = os.path.join(ROOT, "build", "rtl", "lestrel_cosim.vvp")


def cosim_path(cwd=None, cosim=COSIM):
    """The back end's .vvp as d_cosim's sim_args must name it.

    ngspice lowercases the model line, sim_args included, so a clone whose path holds a capital
    letter loses the file and d_cosim then waits for ever. The path is given relative to the
    working directory, below the project's own lowercase folders, and one that still holds a
    capital fails here.
    """
    if not os.path.isfile(cosim):
        raise MeasurementError(f"{cosim} does not exist: run make rtl")
    relative = os.path.relpath(cosim, cwd or os.getcwd())
    if relative != relative.lower():
        raise MeasurementError(f"ngspice would lowercase the back end's path {relative}; run from the project folder")
    return relative


def fixture_gain_ref(path=os.path.join(ROOT, "benches", "converter_fixture.spice")):
    """gain_ref as the converter fixture sets it (G x H at tt, which sets the ladder ends)."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    values = []
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if words[:3] == [".param", "gain_ref", "="]:
            try:
                values.append(float(words[3]))
            except (IndexError, ValueError) as error:
                raise MeasurementError(f"garbled gain_ref line: {line!r}") from error
    if len(values) != 1:
        raise MeasurementError(f"{path} sets gain_ref {len(values)} times, not once")
    return values[0]


class Environment:
    """The corner and files that signoff hands a command bench, and what its runs cost."""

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


class Waveform:
    """A source's value against time: steps with linear edges, appended in time order."""

    def __init__(self, value):
        self.times = [0.0]
        self.values = [float(value)]

    def move(self, start, value, edge=EDGE):
        if start < self.times[-1]:
            raise MeasurementError(f"a source change at {start:.4e} s comes before one at {self.times[-1]:.4e} s")
        self.times += [start, start + edge]
        self.values += [self.values[-1], float(value)]

    def __call__(self, when):
        index = bisect.bisect_right(self.times, when)
        if index >= len(self.times):
            return self.values[-1]
        if index == 0:
            return self.values[0]
        t0, t1 = self.times[index - 1], self.times[index]
        v0, v1 = self.values[index - 1], self.values[index]
        return v0 + (v1 - v0) * (when - t0) / (t1 - t0)


def grid_source():
    """A repeating source whose corners force time points around every sampling edge."""
    count = round((GRID_WINDOW[1] - GRID_WINDOW[0]) / GRID_POINT) + 1
    points = ["0 0"] + [f"{GRID_WINDOW[0] + i * GRID_POINT:.4e} {i % 2}m" for i in range(count)]
    points.append(f"{PERIOD:.4e} 0")
    rows = [" ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    return ["vgrid grid 0 pwl(" + "\n+ ".join(rows) + ") r=0", "rgrid grid 0 1k"]


def rising_edge(clock):
    """Clock c rises (the T/H starts to track) at (c + 0.5) periods."""
    return (clock + 0.5) * PERIOD


def falling_edge(clock):
    """Clock c falls (the sampling instant) at c + 1 periods."""
    return (clock + 1.0) * PERIOD


class ConverterSession:
    """The whole converter in one transient, its inputs scheduled clock by clock.

    With the back end, the controls rst_n, test_mode, trim_load and scan_in are sources and the
    back end drives transparent and the trim pins. Without it, the bench holds transparent and
    the trim pins itself, which halves the cost of a clock.
    """

    def __init__(self, environment, name, vectors, backend, step=STEP, codes=None, transparent=False,
                 options=STEP_OPTIONS, grid=False):
        self.environment = environment
        self.vdd = environment.vdd
        self.backend = backend
        self.vectors = list(vectors)
        self.simulated = 0.0
        self.started = False
        self.sources = {"vinp_source": Waveform(COMMON_MODE), "vinn_source": Waveform(COMMON_MODE)}
        if backend:
            for control in CONTROLS:
                self.sources[f"v{control}"] = Waveform(0.0)
            self.control("rst_n", 1, RESET_CLOCKS)
        else:
            self.sources["vtransparent"] = Waveform(self.vdd if transparent else 0.0)
            for pin, level in enumerate(self._trim_levels(codes)):
                self.sources[f"vtrim{pin}"] = Waveform(level)
        deck = os.path.join(environment.folder, f"{name}.sp")
        self._write_deck(deck, name, step, options, grid)
        before = time.process_time()
        self.spice = SharedSpice(os.path.join(environment.folder, f"{name}.log"), self._source_value)
        self.spice.load(deck)
        environment.cpu_seconds += time.process_time() - before
        environment.runs += 1

    # deck
    def _write_deck(self, path, name, step, options, grid=False):
        lines = [
            f"Lestrel converter, {name}",
            f".include {self.environment.header}",
            f".include {self.environment.netlist}",
            f".include {ROOT}/cells/lestrel_core.spice",
            f".include {ROOT}/benches/converter_fixture.spice",
            # the library adds the value it is given to a source's dc value, so every dc is 0
            "vinp_source vinp_s 0 dc 0 external",
            "vinn_source vinn_s 0 dc 0 external",
            "rinp vinp_s vinp 500",
            "rinn vinn_s vinn 500",
        ]
        if self.backend:
            lines += [
                f".include {ROOT}/benches/backend_fixture.spice",
                f'.model lestrel_backend d_cosim simulation="ivlng" sim_args=["{cosim_path()}"] delay=300p',
            ]
            lines += [f"v{control} {control}_s 0 dc 0 external" for control in CONTROLS]
        else:
            lines += ["vtransparent transparent_s 0 dc 0 external", "rtransparent transparent_s transparent 50"]
            for pin in range(TRIM_PINS):
                lines += [f"vtrim{pin} trim{pin}_s 0 dc 0 external", f"rtrim{pin} trim{pin}_s trim{pin} 50"]
        if grid:
            lines += grid_source()
        # the stop time is never reached: the bench stops the run where it needs to read
        lines += [
            f".options klu {options}".rstrip(),
            ".save " + " ".join(f"v({vector})" for vector in self.vectors),
            f".tran {step:.3e} 1e-3 0 {step:.3e}",
            ".end",
        ]
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def _source_value(self, name, when):
        return self.sources[name](when)

    def _trim_levels(self, codes):
        codes = [4] * 7 if codes is None else list(codes)
        if len(codes) != 7 or any(not 0 <= int(code) < 8 for code in codes):
            raise MeasurementError("the trim pins need seven codes of 0..7")
        # comparator k on trim[3k-1:3k-3], LSB on the lowest pin
        return [self.vdd * ((int(code) >> bit) & 1) for code in codes for bit in range(3)]

    # scheduling, always ahead of the simulated time
    def _check_future(self, start):
        if start <= self.simulated + EDGE:
            raise MeasurementError(f"a change at {start:.4e} s lies before the simulated time {self.simulated:.4e} s")

    def level(self, clock, volts):
        """Differential input of `volts` from the rising edge of `clock` on."""
        start = rising_edge(clock)
        self._check_future(start)
        self.sources["vinp_source"].move(start, COMMON_MODE + volts / 2)
        self.sources["vinn_source"].move(start, COMMON_MODE - volts / 2)

    def control(self, name, value, clock):
        """A back-end control from 1 ns after the rising edge of `clock` on."""
        start = rising_edge(clock) + 1e-9
        self._check_future(start)
        self.sources[f"v{name}"].move(start, self.vdd * int(value))

    def trim(self, codes, clock):
        """Trim pins held by the bench, changed 1 ns after the rising edge of `clock`."""
        start = rising_edge(clock) + 1e-9
        self._check_future(start)
        for pin, level in enumerate(self._trim_levels(codes)):
            self.sources[f"vtrim{pin}"].move(start, level)

    # running and reading
    def run_to(self, when):
        if when <= self.simulated:
            return
        before = time.process_time()
        self.spice.run_until(when, first=not self.started)
        self.started = True
        self.environment.cpu_seconds += time.process_time() - before
        self.simulated = float(self.spice.vector("time")[-1])
        if self.simulated < when:
            raise MeasurementError(f"the run stopped at {self.simulated:.4e} s before {when:.4e} s")

    def sampled(self, name, times):
        self.run_to(max(times) + EDGE)
        return sample(self.spice.vector("time"), self.spice.vector(name), times)

    def bits(self, name, times):
        return logic_levels(self.sampled(name, times), self.vdd)

    def decision(self, comparator, window_start, hold_clocks=HOLD_CLOCKS):
        """The decision of comparator (1 to 7) on the level of the window starting at that clock.

        A decision within microvolts of its trip can still be mid-rail here, and a search must take
        it as one side or the other, as the first capture flop would, so no mid-rail error is raised.
        """
        read = (window_start + hold_clocks + READ_DELAY_CLOCKS) * PERIOD
        return bool(self.sampled(f"therm{comparator - 1}", [read])[0] > self.vdd / 2)

    def close(self):
        self.environment.clocks += int(round(self.simulated / PERIOD))
        self.spice.close()


def normal_search(session, searches, comparators, start_clock, hold_clocks=HOLD_CLOCKS, read_clocks=None):
    """Interleaved bisections in normal mode, one window a level, the comparators in turn.

    Each comparator's next level waits only for its own last decision, so the passes follow one
    another without a gap. A window's decision is the one read as if the window lasted
    read_clocks (hold_clocks unless given). Returns the first clock after the last window.
    """
    read_clocks = hold_clocks if read_clocks is None else read_clocks
    if not 1 <= read_clocks <= hold_clocks:
        raise MeasurementError("a window's decision must be read from within the window")
    clock = start_clock
    last = {}
    while not all(search.done for search in searches):
        for index, (search, comparator) in enumerate(zip(searches, comparators)):
            if search.done:
                continue
            if index in last:
                previous = last.pop(index)
                clock = max(clock, previous + hold_clocks + 1)
                search.record(session.decision(comparator, previous, read_clocks))
                if search.done:
                    continue
            session.level(clock, search.level / 1e3)
            last[index] = clock
            clock += hold_clocks
    return clock


def scan_search(session, searches, comparators, first_slot=0):
    """Interleaved bisections through the test-mode scan, one 8-clock frame a level.

    The session must have raised test_mode on clock RESET_CLOCKS. A comparator's next level takes
    the second frame slot after its last one, when that frame has been shifted out. Slots before
    first_slot are left to the caller.
    """
    slot = first_slot
    last = {}
    checked = False
    while not all(search.done for search in searches):
        for index, (search, comparator) in enumerate(zip(searches, comparators)):
            if search.done:
                continue
            if index in last:
                previous = last.pop(index)
                slot = max(slot, previous + 2)
                if not checked:
                    check_first_frame(session)
                    checked = True
                word = read_frame(session, previous)
                search.record(bool(word[comparator - 1]))
                if search.done:
                    continue
            session.level(FIRST_WINDOW_CLOCK + FRAME_CLOCKS * slot, search.level / 1e3)
            last[index] = slot
            slot += 1
    return FIRST_WINDOW_CLOCK + FRAME_CLOCKS * slot


def check_first_frame(session):
    reads = [falling_edge(clock) for clock in range(FIRST_FRAME_CLOCK + 1)]
    flag = session.bits("frame", reads)
    first = int(np.flatnonzero(flag)[0]) if flag.any() else -1
    if first != FIRST_FRAME_CLOCK:
        raise MeasurementError(f"first frame at clock {first}, expected {FIRST_FRAME_CLOCK}")


def read_frame(session, slot):
    """The thermometer word (therm[0] first) of the frame that carries window `slot`."""
    start = FIRST_FRAME_CLOCK + FRAME_CLOCKS * slot
    reads = [falling_edge(clock) for clock in range(start, start + FRAME_CLOCKS)]
    words = therm_from_frames(list(session.bits("scan_out", reads)), list(session.bits("frame", reads)))
    if len(words) != 1:
        raise MeasurementError(f"frame {slot}: {len(words)} words")
    return words[0]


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
