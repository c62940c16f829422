import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

from model.blocks import (PERIOD, STEP_LEVELS_V, figures_from_log, hold_capacitance_f, memory_fraction, ramp_trips,
                          step_figures)
from model.converter import (SAMPLE_RATE, Parameters, Sine, buffer_outputs, convert, encode, fit_sine,
                             held_values, ideal_gain_sndr_db, kt_c_noise_mv, long_record_sine, model_sndr_db,
                             record_times, settling_residual, tracking_response)
from model.measure import THRESHOLDS_MV, MeasurementError, sndr_db
from model_blocks import header_from_deck, typical_header

CASES = os.path.join(os.path.dirname(__file__), "cases")
BLOCK_NAMES = ["f_th_hz", "f_buf_hz", "hold_noise_v", "gate_noise_v"]


def ideal_parameters(**changes):
    """A converter with no error: unit gains, ideal trips, no memory, noise or jitter, fast poles."""
    values = dict(buffer_gain=1.0, held_gain=1.0, held_offset_mv=0.0, output_offset_mv=0.0,
                  trips_mv=tuple(THRESHOLDS_MV), f_th_hz=1e15, f_buf_hz=1e15, sample_delay_s=0.0,
                  decision_delay_s=2e-9, memory=0.0, c_hold_f=1.0, temperature_k=300.0, sigma_t_s=0.0)
    values.update(changes)
    return Parameters(**values)


# single terms

def test_kt_c_of_a_known_capacitor():
    # 2kT/C at 300 K on 100 fF is 0.2878 mV
    assert kt_c_noise_mv(100e-15, 300.0) == pytest.approx(0.28780, rel=1e-4)
    assert hold_capacitance_f(0.28780e-3, 300.0) == pytest.approx(100e-15, rel=1e-3)


def test_kt_c_noise_drawn_in_the_chain():
    parameters = ideal_parameters(c_hold_f=100e-15)
    source = Sine(0.0, 1e6)
    held, _, _ = held_values(parameters, source, record_times(20000), np.random.default_rng(1))
    assert np.std(held) == pytest.approx(0.2878, rel=0.03)


def test_jitter_gives_the_known_snr():
    # 10 ps rms at 99.4 MHz: SNR = -20 log10(2 pi f sigma) = 44.05 dB
    source = long_record_sine()
    parameters = ideal_parameters(sigma_t_s=10e-12)
    held, _, _ = held_values(parameters, source, record_times(), np.random.default_rng(3))
    expected = -20 * math.log10(2 * math.pi * source.frequency_hz * 10e-12)
    assert sndr_db(held, 509) == pytest.approx(expected, abs=0.5)


def test_tracking_pole_at_its_own_frequency():
    gain, lag = tracking_response(1e9, 1e9)
    assert gain == pytest.approx(1 / math.sqrt(2))
    assert lag == pytest.approx(math.pi / 4)


def test_tracking_lag_delays_the_held_value():
    # a rising zero crossing sampled behind a pole at f reads below zero, by sin(pi/4) of the amplitude
    parameters = ideal_parameters(f_th_hz=10e6)
    held, _, _ = held_values(parameters, Sine(100.0, 10e6), np.array([0.0]), np.random.default_rng(0))
    assert held[0] == pytest.approx(-100.0 * (1 / math.sqrt(2)) * math.sin(math.pi / 4), rel=1e-6)


def test_settling_residual_follows_its_exponential():
    # eq. 8: what is left after one buffer time constant times 2 pi
    assert settling_residual(100.0, 1e9, 1e-9) == pytest.approx(100.0 * math.exp(-2 * math.pi), rel=1e-9)
    assert settling_residual(-50.0, 500e6, 0.0) == pytest.approx(-50.0)


def test_buffer_lag_leaves_the_output_behind_a_rising_input():
    # sampled on a rising zero crossing, a slow buffer still sits below the held value at the decision
    source = Sine(100.0, 10e6)
    slow = ideal_parameters(f_buf_hz=100e6, decision_delay_s=1e-9, sample_delay_s=1e-9)
    times = np.array([-1e-9])
    output = buffer_outputs(slow, source, times, np.random.default_rng(0))
    held, _, _ = held_values(slow, source, times, np.random.default_rng(0))
    lag_s = math.atan(0.1) / (2 * math.pi * 10e6)
    at_edge = 100.0 * math.sin(-2 * math.pi * 10e6 * lag_s)
    expected = held[0] + (at_edge - held[0]) * math.exp(-2 * math.pi * 100e6 * 1e-9)
    assert output[0] == pytest.approx(expected, rel=1e-6)
    assert output[0] < held[0]


def test_memory_keeps_a_fraction_of_the_step():
    # at Nyquist the samples alternate +-A, so keeping 10% of each step leaves 0.8 A
    source = Sine(100.0, SAMPLE_RATE / 2, math.pi / 2)
    parameters = ideal_parameters(memory=0.1)
    held, _, _ = held_values(parameters, source, record_times(8), np.random.default_rng(0))
    assert np.abs(held) == pytest.approx(np.full(8, 80.0), rel=1e-6)
    assert np.sign(held) == pytest.approx(np.sign(source(record_times(8))))


def test_gains_and_offsets_scale_the_output():
    parameters = ideal_parameters(buffer_gain=1.1, held_gain=0.9, held_offset_mv=2.0, output_offset_mv=-1.0)
    source = Sine(100.0, 1e6, math.pi / 2)
    output = buffer_outputs(parameters, source, np.array([0.0]), np.random.default_rng(0))
    assert output[0] == pytest.approx(1.1 * (0.9 * 100.0 + 2.0) - 1.0, rel=1e-6)


# encoder

def test_encoder_passes_every_clean_thermometer_code():
    words = [[1] * count + [0] * (7 - count) for count in range(8)]
    assert list(encode(words)) == list(range(8))


def test_encoder_corrects_single_bubbles_as_the_back_end():
    # majority of each bit and its neighbours, then one-hot to binary
    assert encode([[1, 1, 0, 1, 0, 0, 0]])[0] == 3
    assert encode([[0, 1, 1, 1, 0, 0, 0]])[0] == 4
    # the bubble is filled by its neighbours and the lone 1 above it is dropped
    assert encode([[1, 1, 1, 1, 0, 1, 0]])[0] == 5
    assert encode([[0, 1, 0, 0, 0, 0, 0]])[0] == 1


def test_encoder_rejects_a_short_word():
    with pytest.raises(MeasurementError):
        encode([[1, 1, 0]])


# whole record

def test_ideal_converter_gives_the_ideal_quantizer_sndr():
    ideal = ideal_gain_sndr_db(1.0)
    assert ideal == pytest.approx(19.5, abs=0.15)
    assert model_sndr_db(ideal_parameters()) == pytest.approx(ideal, abs=1e-9)


def test_gain_ratio_costs_what_the_review_found():
    # G x H / gain_ref of 1.107 puts the outer thresholds 29 mV inside and gives 17.9 to 18.0 dB
    assert 17.85 <= ideal_gain_sndr_db(1.107) <= 18.05
    # the same error through the model's gains
    scaled = ideal_parameters(buffer_gain=1.107)
    assert model_sndr_db(scaled) == pytest.approx(ideal_gain_sndr_db(1.107), abs=0.05)


def test_a_moved_trip_lowers_the_sndr():
    trips = list(THRESHOLDS_MV)
    trips[6] += 80.0
    assert model_sndr_db(ideal_parameters(trips_mv=tuple(trips))) < model_sndr_db(ideal_parameters()) - 0.5


def test_the_same_seed_gives_the_same_codes():
    parameters = ideal_parameters(c_hold_f=1e-15, sigma_t_s=1e-12)
    source, times = long_record_sine(), record_times()
    assert np.array_equal(convert(parameters, source, times), convert(parameters, source, times))


def test_sine_fit_recovers_amplitude_and_phase():
    time = np.linspace(0, 400e-9, 4001)
    fitted = fit_sine(time, 400.0 * np.sin(2 * math.pi * 97e6 * time + 0.3) + 5.0, 97e6)
    assert fitted.amplitude_mv == pytest.approx(400.0, rel=1e-6)
    assert fitted.phase_rad == pytest.approx(0.3, abs=1e-6)


def test_sine_fit_rejects_a_flat_record():
    with pytest.raises(MeasurementError):
        fit_sine(np.linspace(0, 1e-7, 100), np.zeros(100), 97e6)


@pytest.mark.parametrize("change", [dict(buffer_gain=float("nan")), dict(held_gain=0.0), dict(memory=1.5),
                                    dict(trips_mv=(0.0,) * 7), dict(trips_mv=(1.0, 2.0)), dict(sigma_t_s=-1e-12)])
def test_a_garbled_parameter_fails(change):
    with pytest.raises(MeasurementError):
        ideal_parameters(**change)


# block figures

def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_block_figures_are_read_from_the_log():
    figures = figures_from_log(read_case("model_block.log"), BLOCK_NAMES)
    assert figures["f_th_hz"] == pytest.approx(1.20573e9)
    assert figures["gate_noise_v"] == pytest.approx(1.8e-4)


@pytest.mark.parametrize("case", ["model_block_missing.log", "model_block_garbled.log", "model_block_empty.log"])
def test_a_missing_or_garbled_block_figure_fails(case):
    with pytest.raises(MeasurementError):
        figures_from_log(read_case(case), BLOCK_NAMES)


def ramp_record(trips_mv, lag_s=0.7e-9, rate=4e6):
    """A ramp up and down at rate V/s, each preamp a gain of 4 on the lagged source less its trip."""
    time = np.arange(0, 440e-9, 1e-9)
    top = 220e-9
    source = np.where(time < top, -0.42 + rate * time, 0.42 - rate * (time - top)).clip(-0.42, 0.42)
    lagged = np.interp(time - lag_s, time, source)
    output = 1.01 * lagged
    preamps = [4 * (lagged - trip / 1e3) for trip in trips_mv]
    return source, output, preamps


def test_ramp_trips_cancel_the_preamp_lag():
    trips = [-305.0, -201.0, -99.0, 4.0, 106.0, 209.0, 313.0]
    hold, output = ramp_trips(*ramp_record(trips))
    assert hold == pytest.approx(trips, abs=0.01)
    assert output == pytest.approx([1.01 * trip for trip in trips], abs=0.01)


def test_ramp_without_a_crossing_fails():
    source, output, preamps = ramp_record([-305.0, -201.0, -99.0, 4.0, 106.0, 209.0, 500.0])
    with pytest.raises(MeasurementError):
        ramp_trips(source, output, preamps)


def test_ramp_with_a_missing_preamp_fails():
    source, output, preamps = ramp_record([-305.0, -201.0, -99.0, 4.0, 106.0, 209.0, 313.0])
    with pytest.raises(MeasurementError):
        ramp_trips(source, output, preamps[:6])


def step_record(held_gain, buffer_gain, memory, sample_delay=0.6e-9, vdd=1.8, stop=None):
    """The step bench's record: clock, switch gate, latch clocks and the held levels of each sample."""
    stop = stop or (len(STEP_LEVELS_V) + 0.8) * PERIOD
    time = np.arange(0, stop, 5e-12)
    phase = np.mod(time, PERIOD)
    clkp = np.where(phase < PERIOD / 2, 0.0, vdd)
    gate = np.where(np.mod(time - sample_delay, PERIOD) < PERIOD / 2, 0.0, vdd)
    latch = np.where(np.mod(time - 2.0e-9 - sample_delay, PERIOD) < PERIOD / 2, 0.8, 0.0)
    levels = np.asarray(STEP_LEVELS_V)
    held = levels.copy()
    held[1:] = levels[1:] + memory * (levels[:-1] - levels[1:])
    index = np.clip(np.floor((time - sample_delay) / PERIOD).astype(int) - 1, 0, len(levels) - 1)
    hold = held_gain * held[index] + 0.001
    return {"time": time, "clkp": clkp, "gate": gate, "lclk": latch, "lclkb": 0.8 - latch,
            "source": levels[index], "hold": hold, "output": buffer_gain * hold - 0.002}


def test_step_figures_recover_gains_memory_and_delays():
    figures = step_figures(step_record(1.03, 1.01, 0.002), 1.8)
    assert figures["held_gain"] == pytest.approx(1.03, rel=1e-6)
    assert figures["buffer_gain"] == pytest.approx(1.01, rel=1e-6)
    assert figures["held_offset_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["output_offset_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert memory_fraction(figures) == pytest.approx(0.002, rel=1e-4)
    assert figures["sample_delay_s"] == pytest.approx(0.6e-9, abs=10e-12)
    assert figures["decision_delay_s"] == pytest.approx(2.0e-9, abs=10e-12)


def test_step_memory_keeps_its_sign():
    assert memory_fraction(step_figures(step_record(1.0, 1.0, -0.003), 1.8)) == pytest.approx(-0.003, rel=1e-4)


def test_memory_is_the_mean_of_both_steps_in_either_order():
    assert memory_fraction({"memory_falling": 0.001, "memory_rising": 0.003}) == pytest.approx(0.002)
    assert memory_fraction({"memory_falling": 0.003, "memory_rising": 0.001}) == pytest.approx(0.002)


def test_truncated_step_record_fails():
    with pytest.raises(MeasurementError):
        step_figures(step_record(1.0, 1.0, 0.0, stop=30e-9), 1.8)


def test_step_record_without_the_gate_fails():
    record = step_record(1.0, 1.0, 0.0)
    del record["gate"]
    with pytest.raises(MeasurementError):
        step_figures(record, 1.8)


# headers

def test_typical_header_from_a_slow_corner():
    text = typical_header(read_case("model_header_ss.spice"), {"vdd": 1.8, "temp": 27})
    assert "parameters_fet_tt.spice" in text and "parameters_fet_ss" not in text
    assert "parameters_res_nom.spice" in text and "parameters_cap_nom.spice" in text
    assert "corners/tt.spice" in text and "corners/tt/specialized_cells.spice" in text
    assert "rescap/res_typical__cap_typical.spice" in text and "res_typical__cap_typical__lin.spice" in text
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text


def test_typical_header_of_an_unknown_form_fails():
    text = read_case("model_header_ss.spice").replace("parameters_fet_ss", "fet_params_ss")
    with pytest.raises(MeasurementError):
        typical_header(text, {"vdd": 1.8, "temp": 27})


def test_header_from_a_deck_without_cells_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(read_case("model_header_ss.spice"))
    with pytest.raises(MeasurementError):
        header_from_deck(str(deck), str(tmp_path / "header.spice"))


def test_header_from_a_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(read_case("model_header_ss.spice") + ".include cells.spice\nx1 a b cell\n.end\n")
    path = header_from_deck(str(deck), str(tmp_path / "header.spice"))
    with open(path) as handle:
        text = handle.read()
    assert ".temp 85" in text and "x1 a b cell" not in text
