import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "studies"))

import slice_memory
from model.measure import MeasurementError


def test_figures_reads_each_name_once():
    text = "therm_read = 1.8\npreamp_at_decision = -0.00231\nsupply = 1.71\n"
    found = slice_memory.figures(text, ["therm_read", "preamp_at_decision", "supply"])
    assert found == {"therm_read": 1.8, "preamp_at_decision": -0.00231, "supply": 1.71}


def test_figures_missing_repeated_or_garbled_fails():
    with pytest.raises(MeasurementError):
        slice_memory.figures("therm_read = 1.8\n", ["therm_read", "supply"])
    with pytest.raises(MeasurementError):
        slice_memory.figures("supply = 1.8\nsupply = 1.71\n", ["supply"])
    with pytest.raises(MeasurementError):
        slice_memory.figures("supply = 1.8V?\n", ["supply"])
    with pytest.raises(MeasurementError):
        slice_memory.figures("preamp_low = \n", ["preamp_low"])


class Corner:
    header = "/kit/header.spice"
    netlist = "/run/cells.spice"


def test_decision_deck_steps_from_the_sample_before_to_the_level():
    deck = slice_memory.decision_deck(Corner(), "/slice.spice", 4.0, -400.0)
    gain = slice_memory.GAIN_REF
    vip = next(line for line in deck.splitlines() if line.startswith("vip "))
    words = vip.replace("(", " ").replace(")", " ").split()
    assert float(words[5]) == pytest.approx(0.40 - gain * 0.2, abs=1e-6)
    assert words[6] == "7.5n"
    assert float(words[9]) == pytest.approx(0.40 + gain * 0.002, abs=1e-6)
    vin = next(line for line in deck.splitlines() if line.startswith("vin "))
    assert float(vin.replace(")", " ").split()[-1]) == pytest.approx(0.40 - gain * 0.002, abs=1e-6)
    assert "xslice.pre_p 0 15f" in deck


def test_quiet_deck_holds_the_level_throughout():
    deck = slice_memory.decision_deck(Corner(), "/slice.spice", 4.0, None)
    vip = next(line for line in deck.splitlines() if line.startswith("vip "))
    values = [word for word in vip.replace("(", " ").replace(")", " ").split()[4:]]
    assert values[1] == values[3] == values[5]


def test_extracted_deck_adds_no_wire_estimate():
    deck = slice_memory.decision_deck(Corner(), "/slice.spice", 4.0, None, wire_ff=0)
    assert "cpre_p_wire" not in deck


def test_extracted_variant_inserts_devices_before_ends(tmp_path, monkeypatch):
    netlist = tmp_path / "reduced.spice"
    netlist.write_text(".subckt comparator_slice a b\nX0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    monkeypatch.setattr(slice_memory, "EXTRACTED", str(netlist))

    class Folder:
        folder = str(tmp_path)

    lines = open(slice_memory.extracted_variant(Folder(), "extracted_equalised")).read().splitlines()
    assert lines[-1] == ".ends"
    assert lines[-2].startswith("xequalise pre_p lclk pre_n")


def test_extracted_variant_fails_without_the_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(slice_memory, "EXTRACTED", str(tmp_path / "missing.spice"))

    class Folder:
        folder = str(tmp_path)

    with pytest.raises(MeasurementError):
        slice_memory.extracted_variant(Folder(), "extracted")
