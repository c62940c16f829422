import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

from converter import Waveform
from model.measure import MeasurementError
from shared_spice import SharedSpice

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "external_rc.sp")


def test_waveform_steps_with_linear_edges():
    wave = Waveform(0.45)
    wave.move(1e-9, 0.65, edge=100e-12)
    wave.move(3e-9, 0.25, edge=100e-12)
    assert wave(0.0) == pytest.approx(0.45)
    assert wave(1.05e-9) == pytest.approx(0.55)
    assert wave(2e-9) == pytest.approx(0.65)
    assert wave(3.025e-9) == pytest.approx(0.55)
    assert wave(10e-9) == pytest.approx(0.25)


def test_waveform_refuses_a_change_in_the_past():
    wave = Waveform(0.0)
    wave.move(2e-9, 1.0)
    with pytest.raises(MeasurementError):
        wave.move(1e-9, 0.0)


def test_external_source_follows_the_schedule_across_stops(tmp_path):
    wave = Waveform(0.2)
    spice = SharedSpice(str(tmp_path / "rc.log"), lambda name, when: wave(when))
    spice.load(DECK)
    spice.run_until(5e-9, first=True)
    time, source, out = spice.vector("time"), spice.vector("in"), spice.vector("out")
    # the source carries exactly the scheduled value (no dc added), and the RC has settled to it
    assert np.allclose(source, 0.2, atol=1e-9)
    assert out[-1] == pytest.approx(0.2, abs=1e-6)
    wave.move(6e-9, -0.3, edge=100e-12)
    spice.run_until(12e-9)
    time, out = spice.vector("time"), spice.vector("out")
    assert time[-1] > 12e-9
    # one time constant (1 ns) after the middle of the edge
    assert np.interp(7.05e-9, time, out) == pytest.approx(-0.3 + 0.5 * np.exp(-1.0), abs=0.005)
    assert out[-1] == pytest.approx(-0.3, abs=2e-3)
    spice.close()


def test_a_missing_vector_fails(tmp_path):
    spice = SharedSpice(str(tmp_path / "rc.log"), lambda name, when: 0.0)
    spice.load(DECK)
    spice.run_until(1e-9, first=True)
    with pytest.raises(MeasurementError):
        spice.vector("nowhere")
    spice.close()


def test_cosim_path_is_relative_and_lowercase(tmp_path):
    from converter import cosim_path
    project = tmp_path / "CloneWithCapitals"
    vvp = project / "build" / "rtl" / "lestrel_cosim.vvp"
    vvp.parent.mkdir(parents=True)
    vvp.write_text("")
    assert cosim_path(cwd=str(project), cosim=str(vvp)) == os.path.join("build", "rtl", "lestrel_cosim.vvp")
    # from beside the clone the path climbs through the capitals, which ngspice would lowercase
    with pytest.raises(MeasurementError):
        cosim_path(cwd=str(tmp_path), cosim=str(vvp))
    with pytest.raises(MeasurementError):
        cosim_path(cwd=str(project), cosim=str(project / "build" / "rtl" / "missing.vvp"))
