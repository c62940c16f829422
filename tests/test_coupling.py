import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))

from coupling import NetlistError, main, matched, read, table, total

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def rows_of(name):
    with open(os.path.join(CASES, name)) as handle:
        coupling, nets = read(handle.readlines())
    rows = {(pair[0], aggressor): (values, ok) for pair, aggressor, values, ok in table(coupling, nets)}
    return rows, coupling


def test_known_couplings_in_either_net_order():
    rows, _ = rows_of("coupling_pairs.spice")
    values, ok = rows[("vip", "nbias")]
    assert values == pytest.approx([11.2, 0.37]) and not ok
    # lclk is written after master_n in one line and before master_p in the other
    values, ok = rows[("master_p", "lclk")]
    assert values == pytest.approx([0.06, 1.15]) and not ok
    values, ok = rows[("master_p", "vdd")]
    assert values == pytest.approx([2.0, 2.15]) and ok
    assert rows[("vip", "lclk")] == ([0.0, 0.0], True)


def test_the_larger_twin_may_be_either_one():
    rows, _ = rows_of("coupling_pairs.spice")
    # 0.15 fF apart: within 0.2 fF, though twice the smaller
    assert rows[("slave_p", "lclkb")] == (pytest.approx([0.15, 0.30]), True)
    # 3.1 fF apart on 30 fF: just over 10%
    assert rows[("source_a", "vdd")] == (pytest.approx([30.0, 26.9]), False)
    assert matched(0.37, 11.2) is False and matched(11.2, 0.37) is False
    assert matched(2.15, 2.0) is True and matched(2.0, 2.15) is True
    assert matched(10.0, 11.0) is True and matched(10.0, 11.2) is False and matched(11.2, 10.0) is False


def test_parallel_capacitors_add_up():
    _, coupling = rows_of("coupling_pairs.spice")
    assert total(coupling, "pre_p") == pytest.approx(13.0)
    assert total(coupling, "pre_n") == pytest.approx(12.0)


def test_exit_status(capsys, tmp_path):
    assert main([os.path.join(CASES, "coupling_pairs.spice")]) == 1
    printed = capsys.readouterr().out
    assert "pairs_matched = 17 of 20" in printed
    matched_only = tmp_path / "matched.spice"
    matched_only.write_text(".subckt slice vip vin\n"
                            + "".join(f"X{k} {a} {b} x x sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                                      for k, (a, b) in enumerate([("vip", "vin"), ("pre_p", "pre_n"),
                                                                  ("master_p", "master_n"),
                                                                  ("slave_p", "slave_n"),
                                                                  ("source_a", "source_b")]))
                            + "Cw0 vip nbias 1f\nCw1 vin nbias 1.05f\n.ends slice\n")
    assert main([str(matched_only)]) == 0


def test_garbled_missing_and_incomplete_netlists_fail(tmp_path):
    with open(os.path.join(CASES, "coupling_garbled.spice")) as handle:
        with pytest.raises(NetlistError):
            read(handle.readlines())
    assert main([os.path.join(CASES, "coupling_garbled.spice")]) == 2
    assert main([str(tmp_path / "none.spice")]) == 2

    # a pair net that the netlist never names
    without_slave = tmp_path / "without_slave.spice"
    with open(os.path.join(CASES, "coupling_pairs.spice")) as handle:
        without_slave.write_text("".join(line for line in handle if "slave_n" not in line))
    assert main([str(without_slave)]) == 2

    # no capacitors at all, or a netlist cut off inside its subcircuit
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt slice vip vin\n.ends slice\n")
    assert main([str(empty)]) == 2
    cut = tmp_path / "cut.spice"
    cut.write_text(".subckt slice vip vin\nCw0 vip vin 1f\n")
    assert main([str(cut)]) == 2
