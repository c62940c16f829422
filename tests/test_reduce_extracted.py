import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))

from reduce_extracted import NetlistError, main, reduce_lines

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
SCHEMATIC = os.path.join(CASES, "reduce_schematic.spice")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.readlines()


def reduce_case(name):
    return reduce_lines(read(name), read("reduce_schematic.spice"))


def devices(lines):
    found = {}
    for line in lines:
        if line[:1] in "Xx":
            fields = line.split()
            found[fields[0]] = (fields[1:6], {key: float(value) for key, value in
                                              (item.split("=") for item in fields[6:])})
    return found


def test_fingers_split_into_the_schematic_devices():
    reduced = devices(reduce_case("reduce_extracted.spice"))
    assert sorted(reduced) == ["X8", "X9", "xin1", "xin2", "xinv", "xlong", "xsink_narrow", "xsink_wide"]

    # X0 and X2 go to xin1, X1 (drawn b to a, as xin2) to xin2 with its areas on its own sides
    nets, values = reduced["xin1"]
    assert nets == ["a", "g", "b", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert (values["w"], values["nf"], values["m"], values["mult"], values["l"]) == (4, 1, 2, 2, 0.15)
    assert (values["ad"], values["as"], values["pd"], values["ps"]) == (1, 2, 4, 8)
    nets, values = reduced["xin2"]
    assert nets == ["b", "g", "a", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert (values["w"], values["nf"]) == (4, 1) and "m" not in values and "mult" not in values
    assert (values["ad"], values["as"], values["pd"], values["ps"]) == (3, 5, 12, 20)

    # unequal finger widths on one channel: two 3 um fingers and one 2 um finger; the two 3 um
    # fingers have their areas on opposite sides, and xsink_wide takes their mean
    nets, values = reduced["xsink_wide"]
    assert nets[:3] == ["c", "h", "vss"]
    assert (values["w"], values["m"], values["mult"]) == (3, 2, 2)
    assert (values["ad"], values["as"], values["pd"], values["ps"]) == (0.375, 1.25, 1.5, 5)
    nets, values = reduced["xsink_narrow"]
    assert nets[:3] == ["vss", "h", "c"]
    assert (values["w"], values["nf"]) == (2, 1) and "m" not in values
    assert (values["ad"], values["as"], values["pd"], values["ps"]) == (0.7, 0.6, 3, 2.5)

    assert (reduced["xlong"][1]["l"], reduced["xlong"][1]["w"]) == (0.18, 4)
    assert reduced["xinv"][0][:3] == ["a", "g", "vss"]


def test_dummies_and_other_elements_pass_unchanged():
    lines = reduce_case("reduce_extracted.spice")
    assert "X8 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=9 ps=30 w=4 l=0.15" in lines
    # an end dummy tied to a bias net, its body on the well
    assert "X9 b b b vdd sky130_fd_pr__pfet_01v8 ad=2 pd=8 as=9 ps=30 w=4 l=0.45" in lines
    assert "Cw0 a b 1.5e-15" in lines
    assert lines[1] == ".subckt pair a b c g h vdd vss" and lines[-1] == ".ends pair"


def test_order_of_fingers_does_not_matter():
    forward = devices(reduce_case("reduce_extracted.spice"))
    backward = devices(reduce_case("reduce_extracted_reversed.spice"))
    assert forward == backward


@pytest.mark.parametrize("case", ["reduce_missing_finger.spice", "reduce_extra_finger.spice",
                                  "reduce_wrong_width.spice", "reduce_unknown_net.spice"])
def test_fingers_that_do_not_add_up_fail(case):
    with pytest.raises(NetlistError):
        reduce_case(case)


def test_schematic_device_without_fingers_fails():
    lines = [line for line in read("reduce_extracted.spice") if not line.startswith("X7 ")]
    with pytest.raises(NetlistError, match="xinv"):
        reduce_lines(lines, read("reduce_schematic.spice"))


def test_garbled_and_missing_netlists_fail(tmp_path):
    with pytest.raises(NetlistError):
        reduce_lines(read("extracted_garbled.spice"), read("reduce_schematic.spice"))
    with pytest.raises(NetlistError):
        reduce_lines(read("reduce_extracted.spice"), read("extracted_garbled.spice"))
    out = str(tmp_path / "out.spice")
    assert main([os.path.join(CASES, "extracted_garbled.spice"), SCHEMATIC, out]) == 1
    assert main([os.path.join(CASES, "reduce_wrong_width.spice"), SCHEMATIC, out]) == 1
    assert main([str(tmp_path / "none.spice"), SCHEMATIC, out]) == 1
    assert main([os.path.join(CASES, "reduce_extracted.spice"), str(tmp_path / "none.spice"), out]) == 1
    assert main([os.path.join(CASES, "reduce_extracted.spice"), out]) == 2
    assert not (tmp_path / "out.spice").exists()
    assert main([os.path.join(CASES, "reduce_extracted.spice"), SCHEMATIC, out]) == 0
    assert (tmp_path / "out.spice").exists()
