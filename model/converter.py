"""Behavioural model of the converter, with its parameters taken from block simulations."""

import math
from dataclasses import dataclass, fields

import numpy as np

from model.measure import COMPARATORS, MeasurementError, ideal_code, matching_columns, sndr_db

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 200e6
RECORD_SAMPLES = 1024
RECORD_CYCLES = 509
FULL_SCALE_MV = 400.0
NOISE_SEED = 2026


@dataclass(frozen=True)
class Parameters:
    """Block figures of one corner, each in the unit its name gives.

    trips_mv are the comparators' trip points at the buffer output, differential. memory is the
    fraction of the step from the previous sample that a sample keeps.
    """

    buffer_gain: float
    held_gain: float
    held_offset_mv: float
    output_offset_mv: float
    trips_mv: tuple
    f_th_hz: float
    f_buf_hz: float
    sample_delay_s: float
    decision_delay_s: float
    memory: float
    c_hold_f: float
    temperature_k: float
    sigma_t_s: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            values = value if field.name == "trips_mv" else (value,)
            if field.name == "trips_mv" and len(values) != COMPARATORS:
                raise MeasurementError(f"expected {COMPARATORS} trip points, got {len(values)}")
            for number in values:
                if not isinstance(number, (int, float)) or not math.isfinite(number):
                    raise MeasurementError(f"{field.name} is not a finite number: {value!r}")
        for name in ("buffer_gain", "held_gain", "f_th_hz", "f_buf_hz", "c_hold_f", "temperature_k"):
            if getattr(self, name) <= 0:
                raise MeasurementError(f"{name} must be positive, not {getattr(self, name)}")
        for name in ("sample_delay_s", "decision_delay_s", "sigma_t_s"):
            if getattr(self, name) < 0:
                raise MeasurementError(f"{name} must not be negative, not {getattr(self, name)}")
        if not -1 < self.memory < 1:
            raise MeasurementError(f"memory must lie between -1 and 1, not {self.memory}")
        if np.any(np.diff(self.trips_mv) <= 0):
            raise MeasurementError("trip points do not rise with the comparator index")


@dataclass(frozen=True)
class Sine:
    amplitude_mv: float
    frequency_hz: float
    phase_rad: float = 0.0

    def __call__(self, time):
        return self.amplitude_mv * np.sin(2 * math.pi * self.frequency_hz * np.asarray(time) + self.phase_rad)


# single terms
# The tracking and settling terms follow sections III.A and III.B of "Design and characterization
# of a 3-bit 24-GS/s flash ADC in 28 nm low-power digital CMOS" (eqs. 1, 4, 5 and 8).

def kt_c_noise_mv(c_hold_f, temperature_k):
    """Differential kT/C noise of two hold capacitors, rms."""
    return 1e3 * math.sqrt(2 * BOLTZMANN * temperature_k / c_hold_f)


def tracking_response(frequency_hz, f_th_hz):
    """Gain and phase lag of a first-order tracking pole (the reference's eq. 1 in the frequency domain)."""
    ratio = frequency_hz / f_th_hz
    return 1 / math.sqrt(1 + ratio**2), math.atan(ratio)


def settling_residual(step_mv, f_buf_hz, delay_s):
    """What is left of a step at the buffer output delay_s after the hold edge (eq. 8)."""
    return np.asarray(step_mv) * math.exp(-2 * math.pi * f_buf_hz * delay_s)


def encode(therm):
    """Thermometer words (n x 7, comparator 1 first) to codes, as the back end's encoder does."""
    bits = np.asarray(therm, dtype=int)
    if bits.ndim != 2 or bits.shape[1] != COMPARATORS:
        raise MeasurementError(f"expected words of {COMPARATORS} bits")
    rows = bits.shape[0]
    padded = np.hstack([np.ones((rows, 1), int), bits, np.zeros((rows, 1), int)])
    below, here, above = padded[:, :-2], padded[:, 1:-1], padded[:, 2:]
    majority = (below & here) | (here & above) | (below & above)

    # one-hot to binary, ORed as the gates do when two bits survive
    following = np.hstack([majority[:, 1:], np.zeros((rows, 1), int)])
    one_hot = majority & (1 - following)
    code = np.zeros(rows, dtype=int)
    for position in range(COMPARATORS):
        code |= one_hot[:, position] * (position + 1)
    return code


# the chain

def held_values(parameters, source, times, rng):
    """Differential held voltage (mV) at the hold node for each sampling instant.

    The source is sampled on a jittered edge behind the tracking pole, keeps part of the previous
    sample, and picks up kT/C noise and the held gain.
    """
    gain, lag = tracking_response(source.frequency_hz, parameters.f_th_hz)
    tracked = Sine(source.amplitude_mv * gain, source.frequency_hz, source.phase_rad - lag)

    # jittered sampling, previous sample one period earlier
    period = 1 / SAMPLE_RATE
    instants = np.asarray(times) + parameters.sample_delay_s
    instants = instants + parameters.sigma_t_s * rng.standard_normal(instants.size)
    sampled = tracked(instants)
    previous = tracked(instants - period)
    previous[1:] = sampled[:-1]

    kept = sampled + parameters.memory * (previous - sampled)
    noise = kt_c_noise_mv(parameters.c_hold_f, parameters.temperature_k) * rng.standard_normal(instants.size)
    return parameters.held_gain * kept + parameters.held_offset_mv + noise, tracked, instants


def buffer_outputs(parameters, source, times, rng):
    """Differential buffer output (mV) at each decision instant, where the comparators decide."""
    held, tracked, instants = held_values(parameters, source, times, rng)
    final = parameters.buffer_gain * held + parameters.output_offset_mv

    # At the hold edge the buffer output still lags the tracked input by its own pole (eqs. 4
    # and 5), then settles towards the held value (eq. 8). Eq. 4 adds the phase inside an
    # absolute value, but a first-order buffer lags, so the phase is taken off here.
    _, buffer_lag = tracking_response(source.frequency_hz, parameters.f_buf_hz)
    lag_s = buffer_lag / (2 * math.pi * source.frequency_hz)
    at_edge = (parameters.buffer_gain * (parameters.held_gain * tracked(instants - lag_s) + parameters.held_offset_mv)
               + parameters.output_offset_mv)
    return final + settling_residual(at_edge - final, parameters.f_buf_hz, parameters.decision_delay_s)


def convert(parameters, source, times, seed=NOISE_SEED):
    rng = np.random.default_rng(seed)
    output = buffer_outputs(parameters, source, times, rng)
    therm = (output[:, None] > np.asarray(parameters.trips_mv)[None, :]).astype(int)
    return encode(therm)


def record_times(samples=RECORD_SAMPLES, start_s=0.0):
    return start_s + np.arange(samples) / SAMPLE_RATE


def long_record_sine(samples=RECORD_SAMPLES, cycles=RECORD_CYCLES, phase_rad=0.0):
    return Sine(FULL_SCALE_MV, cycles * SAMPLE_RATE / samples, phase_rad)


def model_sndr_db(parameters, source=None, times=None, cycles=RECORD_CYCLES, seed=NOISE_SEED):
    """SNDR of the model's codes on a coherent record, no window."""
    source = source or long_record_sine()
    times = record_times() if times is None else np.asarray(times)
    return sndr_db(convert(parameters, source, times, seed), cycles)


def ideal_gain_sndr_db(gain_ratio, source=None, times=None, cycles=RECORD_CYCLES):
    """SNDR of an ideal quantizer whose input is scaled by gain_ratio (the ladder ends fixed)."""
    if not gain_ratio > 0:
        raise MeasurementError(f"gain ratio must be positive, not {gain_ratio}")
    source = source or long_record_sine()
    times = record_times() if times is None else np.asarray(times)
    return sndr_db(ideal_code(gain_ratio * source(times)), cycles)



def fit_sine(time, values_mv, frequency_hz):
    """The sine of a known frequency that best fits a recorded source, by least squares."""
    time, values = matching_columns(time, values_mv, 4, "a sine fit")
    angle = 2 * math.pi * frequency_hz * time
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(time)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    amplitude = math.hypot(sine, cosine)
    if amplitude == 0:
        raise MeasurementError("the recorded source holds no sine")
    return Sine(amplitude, frequency_hz, math.atan2(cosine, sine))
