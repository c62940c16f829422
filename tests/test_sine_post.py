import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

from sine_codes import sine_figures
from model.measure import MeasurementError, ideal_code

VDD = 1.8
PERIOD = 5e-9


def sine_record(clocks=76, code_error=None):
    """A sine record as the bench writes it, the code following each sample 3 clocks later."""
    time = np.arange(0, clocks * PERIOD, 0.05e-9)
    phase = (time % PERIOD) / PERIOD
    clkp = np.where(phase < 0.5, VDD, 0.0)
    rstn = np.where(time > 11e-9, VDD, 0.0)
    vdiff = 0.4 * np.sin(2 * math.pi * 31 / 64 / PERIOD * time + 0.2)
    falling = np.arange(PERIOD / 2, time[-1], PERIOD)
    codes = ideal_code(1e3 * np.interp(falling, time, vdiff))
    if code_error is not None:
        codes = np.clip(codes + code_error(np.arange(codes.size)), 0, 7)
    code_now = np.zeros_like(time, dtype=int)
    for edge, code in zip(falling, codes):
        code_now[time >= edge + 3 * PERIOD] = code
    record = {"time": time, "clkp": clkp, "rstn": rstn, "vdiff": vdiff}
    for bit in range(3):
        record[f"code{bit}"] = VDD * ((code_now >> bit) & 1)
    return record


def test_ideal_codes_give_the_ideal_sndr():
    figures = sine_figures(sine_record(), VDD)
    assert figures["sndr_tran_db"] == pytest.approx(figures["sndr_ideal_db"], abs=0.3)
    assert 18.5 < figures["sndr_tran_db"] < 20.5


def test_code_errors_lower_the_sndr():
    figures = sine_figures(sine_record(code_error=lambda n: (n % 3 == 0).astype(int)), VDD)
    assert figures["sndr_tran_db"] < figures["sndr_ideal_db"] - 2


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        sine_figures(sine_record(clocks=40), VDD)
