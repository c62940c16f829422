"""Model parameters from the block simulations' records."""

import math
import re

import numpy as np

from model.converter import BOLTZMANN
from model.measure import COMPARATORS, MeasurementError, matching_columns
from model.waveform import crossings, sample

PERIOD = 5e-9
# The T/H input steps at the start of the track phase before each of these samples (falling
# clock edge k at k periods). The -300 mV after +400 mV and the +300 mV after -400 mV are each
# repeated, so each pair shows what an opposite full-scale sample leaves behind.
STEP_LEVELS_V = (0.0, 0.4, -0.3, -0.3, -0.4, 0.3, 0.3)
FALLING = 2
RISING = 5
# each level is read this long before the latch clock rises at the end of its hold, so the
# masters' kickback is not in the reading
READ_BEFORE_DECISION = 0.1e-9

FIGURE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def figures_from_log(text, names):
    """Values printed as 'name = number' in an ngspice log, every name in names required."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1).lower() in names:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise MeasurementError(f"garbled figure line: {line.strip()!r}") from error
            if not math.isfinite(value):
                raise MeasurementError(f"{match.group(1)} is not a finite number: {match.group(2)}")
            found[match.group(1).lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"the block simulation printed no {', '.join(missing)}")
    return found


def ramp_trips(source_v, output_v, preamps_v):
    """Trip points from a slow ramp up and back down with the T/H tracking.

    preamps_v[k] is comparator k + 1's preamp output (pre_p - pre_n), which must cross zero once
    on the way up and once on the way down. The preamp lags the ramp by the same time both ways,
    so the mean of the two crossings is the static trip. Returns the trips at the hold node and
    at the buffer output, in mV.
    """
    source, output = matching_columns(source_v, output_v, 3, "the ramp")
    if len(preamps_v) != COMPARATORS:
        raise MeasurementError(f"expected {COMPARATORS} preamp columns, got {len(preamps_v)}")
    hold_trips, output_trips = [], []
    for index, preamp in enumerate(preamps_v, start=1):
        preamp = np.asarray(preamp, dtype=float)
        if preamp.shape != source.shape or not np.all(np.isfinite(preamp)):
            raise MeasurementError(f"comparator {index}: preamp column missing or not finite")
        sign = np.sign(preamp)
        changes = np.flatnonzero(sign[:-1] * sign[1:] < 0)
        if changes.size != 2:
            raise MeasurementError(f"comparator {index}: {changes.size} crossings in the ramp, not two")
        fractions = preamp[changes] / (preamp[changes] - preamp[changes + 1])
        moves = source[changes + 1] - source[changes]
        if not (moves[0] > 0 > moves[1]):
            raise MeasurementError(f"comparator {index}: the crossings are not one up and one down")
        at_source = source[changes] + fractions * moves
        at_output = output[changes] + fractions * (output[changes + 1] - output[changes])
        hold_trips.append(1e3 * float(at_source.mean()))
        output_trips.append(1e3 * float(at_output.mean()))
    if np.any(np.diff(output_trips) <= 0):
        raise MeasurementError("trip points do not rise with the comparator index")
    return hold_trips, output_trips


def _falling_after(time, value, level, after):
    found = crossings(time, value, level, rising=False)
    found = found[found > after]
    if found.size == 0:
        raise MeasurementError(f"no falling edge after {after:.3e} s")
    return found[0]


def step_figures(record, vdd, levels_v=STEP_LEVELS_V):
    """Held gain, buffer gain, offsets, memory and edge timing from the step transient.

    record holds time, clkp, gate (the switch gate), lclk, lclkb, source (differential source),
    hold and output (differential), in volts and seconds.
    """
    for name in ("time", "clkp", "gate", "lclk", "lclkb", "source", "hold", "output"):
        if name not in record:
            raise MeasurementError(f"the step record lacks {name}")
    time = record["time"]
    half = vdd / 2
    samples = len(levels_v)
    if time[-1] < (samples + 0.6) * PERIOD:
        raise MeasurementError(f"the step record ends at {time[-1]:.3e} s, before sample {samples} is decided")

    clock_falls, gate_falls, decisions, slopes = [], [], [], []
    for k in range(1, samples + 1):
        clock_fall = _falling_after(time, record["clkp"], half, (k - 0.5) * PERIOD)
        gate_fall = _falling_after(time, record["gate"], half, (k - 0.5) * PERIOD)
        rises = crossings(time, record["lclk"] - record["lclkb"], 0.0, rising=True)
        rises = rises[rises > gate_fall]
        if rises.size == 0:
            raise MeasurementError(f"no latch clock edge after sample {k}")
        index = np.searchsorted(time, gate_fall)
        slopes.append((record["gate"][index] - record["gate"][index - 1]) / (time[index] - time[index - 1]))
        clock_falls.append(clock_fall)
        gate_falls.append(gate_fall)
        decisions.append(rises[0])
    clock_falls, gate_falls, decisions = map(np.asarray, (clock_falls, gate_falls, decisions))
    reads = decisions - READ_BEFORE_DECISION
    hold = sample(time, record["hold"], reads)
    output = sample(time, record["output"], reads)
    source = np.asarray(levels_v, dtype=float)

    # gains and offsets from the repeated samples, -300 and +300 mV
    low, high = FALLING + 1, RISING + 1
    held_gain = (hold[high] - hold[low]) / (source[high] - source[low])
    buffer_gain = (output[high] - output[low]) / (hold[high] - hold[low])
    held_offset = 0.5 * (hold[high] + hold[low]) - held_gain * 0.5 * (source[high] + source[low])
    output_offset = 0.5 * (output[high] + output[low]) - buffer_gain * 0.5 * (hold[high] + hold[low])

    # What a sample keeps of the opposite full-scale sample before it, against the same level
    # repeated, as a fraction of the step between them
    scale = buffer_gain * held_gain
    kept_falling = (output[FALLING] - output[low]) / (scale * (source[FALLING - 1] - source[FALLING]))
    kept_rising = (output[RISING] - output[high]) / (scale * (source[RISING - 1] - source[RISING]))

    figures = {
        "held_gain": held_gain,
        "buffer_gain": buffer_gain,
        "held_offset_mv": 1e3 * held_offset,
        "output_offset_mv": 1e3 * output_offset,
        "memory_falling": kept_falling,
        "memory_rising": kept_rising,
        "sample_delay_s": float(np.median(gate_falls - clock_falls)),
        "decision_delay_s": float(np.median(decisions - gate_falls)),
        "gate_slope_v_per_s": float(np.median(np.abs(slopes))),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not a finite number")
    if held_gain <= 0 or buffer_gain <= 0:
        raise MeasurementError("the held levels do not rise with the source")
    return figures


def memory_fraction(figures):
    """One memory for both directions, the mean of the falling and rising steps."""
    return 0.5 * (figures["memory_falling"] + figures["memory_rising"])


def hold_capacitance_f(hold_noise_v, temperature_k):
    """Capacitance whose differential kT/C noise is hold_noise_v (two sides, 2kT/C)."""
    if not hold_noise_v > 0:
        raise MeasurementError(f"hold noise must be positive, not {hold_noise_v}")
    return 2 * BOLTZMANN * temperature_k / hold_noise_v**2
