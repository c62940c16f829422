import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))

from reduce_extracted import NetlistError, main, reduce_lines

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("X"):
            fields = line.split()
            found[fields[0]] = (fields[1:6], dict(item.split("=") for item in fields[6:]))
    return found


def test_parallel_fingers_merge_with_their_areas():
    with open(os.path.join(CASES, "extracted_fingers.spice")) as handle:
        reduced = devices(reduce_lines(handle.readlines()))
    assert sorted(reduced) == ["X0", "X3", "X4"]
    nets, values = reduced["X0"]
    assert nets == ["a", "g", "b", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert float(values["w"]) == 12 and values["nf"] == "3" and float(values["l"]) == 0.15
    # X1 was drawn b to a, so its source area joins the drain side
    assert float(values["ad"]) == 1 + 5 + 1 and float(values["as"]) == 2 + 3 + 2
    assert float(values["pd"]) == 4 + 20 + 4 and float(values["ps"]) == 8 + 12 + 8


def test_other_length_and_lone_devices_stay_apart():
    with open(os.path.join(CASES, "extracted_fingers.spice")) as handle:
        lines = reduce_lines(handle.readlines())
    reduced = devices(lines)
    assert float(reduced["X3"][1]["l"]) == 0.18 and reduced["X3"][1]["nf"] == "1"
    assert reduced["X4"][0][2] == "vss" and float(reduced["X4"][1]["w"]) == 2
    assert "Cw0 a b 1.5e-15" in lines


def test_garbled_and_missing_netlists_fail(tmp_path):
    with open(os.path.join(CASES, "extracted_garbled.spice")) as handle:
        with pytest.raises(NetlistError):
            reduce_lines(handle.readlines())
    assert main([os.path.join(CASES, "extracted_garbled.spice"), str(tmp_path / "out.spice")]) == 1
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
