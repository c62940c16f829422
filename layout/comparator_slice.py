"""Comparator slice layout: writes build/layout/comparator_slice.gds."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Mos, Resistor, Tap  # noqa: E402
from rows import Gap, Row, Slice, label, row_width, wire  # noqa: E402

WIDTH = 48.0
PORTS = ["vip", "vin", "tap_lo", "tap_hi", "refn", "trim0", "trim1", "trim2",
         "lclk", "lclkb", "nbias", "therm", "vdd", "vss"]
# shared by all seven slices, so their tracks run the full width and abut
BUSES = ["vip", "vin", "lclk", "lclkb", "nbias", "vdd", "vss"]
# inner nets that benches probe, named in the extracted netlist
PROBED = ["refp", "pre_p", "pre_n", "master_p", "master_n", "source_a", "source_b"]
# nearest tracks first: the preamp outputs, then the tree from its root
SENSITIVE = ["pre_p", "pre_n", "refp", "half0", "half1", "quad0", "quad1", "quad2", "quad3",
             "master_p", "master_n", "slave_p", "slave_n"]


def nmos(name, w, l, d, g, s, nf=1, tap=False):
    return Mos(name, "n", w, l, nf, d=d, g=g, s=s, b="vss", tap=tap)


def pmos(name, w, l, d, g, s, b, nf=1, tap=False):
    return Mos(name, "p", w, l, nf, d=d, g=g, s=s, b=b, tap=tap)


def ladder_row():
    """Sub-ladder in 2.85 um resistors: both ends, the seven equal steps between them, dummies outside."""
    items = [Resistor("dummy_ladder_lo", 2.85, 6.575, "vss", "vss"),
             Resistor("rend_lo", 2.85, 6.575, "fine0", "tap_lo")]
    for k in range(1, 8):
        low, high = f"fine{k - 1}", f"fine{k}"
        # alternate the heads so that each step shares a channel with its neighbour
        items.append(Resistor(f"rstep{k}", 2.85, 1.215, low, high) if k % 2 else
                     Resistor(f"rstep{k}", 2.85, 1.215, high, low))
    items += [Resistor("rend_hi", 2.85, 6.575, "tap_hi", "fine7"),
              Resistor("dummy_ladder_hi", 2.85, 6.575, "vss", "vss")]
    return Row("ladder", items)


def tree_row():
    """Trim inverters and the tap tree, NMOS halves left, PMOS halves right, roots in the middle."""
    n_items = [Tap("tap_tree_n", "n", "vss", 4)]
    p_items = [Tap("tap_tree_p", "p", "vdd", 1)]
    for k in range(3):
        n_items.append(nmos(f"trim{k}_n", 0.5, 0.15, f"trim{k}_b", f"trim{k}", "vss"))
        p_items.append(pmos(f"trim{k}_p", 1, 0.15, f"trim{k}_b", f"trim{k}", "vdd", "vdd"))
    switches = []
    for k in range(8):
        on_low = "trim0_b" if k % 2 == 0 else "trim0"
        switches.append((f"leaf{k}", f"fine{k}", f"quad{k // 2}", on_low))
    for k in range(4):
        switches.append((f"mid{k}", f"quad{k}", f"half{k // 2}", "trim1_b" if k % 2 == 0 else "trim1"))
    for k in range(2):
        switches.append((f"root{k}", f"half{k}", "refp", "trim2_b" if k % 2 == 0 else "trim2"))
    complement = {"trim0": "trim0_b", "trim0_b": "trim0", "trim1": "trim1_b", "trim1_b": "trim1",
                  "trim2": "trim2_b", "trim2_b": "trim2"}
    for index, (name, source, drain, gate) in enumerate(switches):
        # a tap every eight devices keeps every diffusion within the latch-up distance
        if index == 7:
            n_items.append(Tap("tap_tree_n_middle", "n", "vss", 4))
            p_items.append(Tap("tap_tree_p_middle", "p", "vdd", 1))
        n_items.append(nmos(f"{name}_n", 4, 0.15, drain, gate, source))
        p_items.append(pmos(f"{name}_p", 1, 0.15, drain, complement[gate], source, "vdd"))
    # the PMOS halves in mirror order, so each level's two halves sit nearest the middle
    return Row("tree", n_items + p_items[:1] + p_items[:0:-1])


def pair_row(name, order, bleeds, extra=()):
    """One row of the input quads, a dummy at each end, with a bleed unit on either side."""
    devices = {
        "a_sig": ("pre_n", "vip", "source_a"), "a_ref": ("pre_p", "refp", "source_a"),
        "b_sig": ("pre_p", "vin", "source_b"), "b_ref": ("pre_n", "refn", "source_b"),
    }
    left, right = bleeds
    items = list(extra) + [
        nmos(left, 18, 0.35, "pre_p" if "_p" in left else "pre_n", "nbias", "vss", nf=2),
        Tap(f"tap_{name}_n_left", "n", "vss", 9),
        Tap(f"tap_{name}_a", "p", "source_a", 9),
        pmos(f"dummy_{name}_a", 9, 0.18, "source_a", "source_a", "source_a", "source_a")]
    for unit in order:
        device, index = unit[:-1], unit[-1]
        drain, gate, source = devices[device]
        items.append(pmos(f"pair_{device}{index}", 18, 0.18, drain, gate, source, source, nf=2))
    items += [pmos(f"dummy_{name}_b", 9, 0.18, "source_b", "source_b", "source_b", "source_b"),
              Tap(f"tap_{name}_b", "p", "source_b", 9),
              Tap(f"tap_{name}_n_right", "n", "vss", 9),
              nmos(right, 18, 0.35, "pre_p" if "_p" in right else "pre_n", "nbias", "vss", nf=2)]
    return Row(name, items)


def tail_row():
    """Every PMOS current source, the two preamp tails interdigitated unit by unit."""
    items = [Tap("tap_tails_l", "p", "vdd", 12),
             pmos("bias_diode", 24, 0.45, "bias_p", "bias_p", "vdd", "vdd", nf=2)]
    for k in range(1, 8):
        if k in (3, 6):
            items.append(Tap(f"tap_tails_{k}", "p", "vdd", 12))
        for side in "ab":
            items.append(pmos(f"tail_{side}{k}", 28, 0.45, f"source_{side}", "bias_p", "vdd", "vdd", nf=2))
    items += [pmos("boost_tail", 20, 0.45, "boost_source", "bias_p", "vdd", "vdd", nf=2),
              pmos("master_tail", 60, 0.45, "master_tail", "bias_p", "vdd", "vdd", nf=4),
              pmos("slave_tail", 36, 0.45, "slave_tail", "bias_p", "vdd", "vdd", nf=2),
              pmos("cmos_tail", 24, 0.45, "cmos_tail", "bias_p", "vdd", "vdd", nf=2),
              Tap("tap_tails_r", "p", "vdd", 12)]
    return Row("tails", items)


def load_row():
    """Preamp loads interleaved p n n p, then the master and slave latch loads, dummies at the ends."""
    items = [Resistor("dummy_load_l", 1.41, 8.925, "vss", "vss")]
    for name, top, bottom in (("load_p1", "pre_p", "load_p"), ("load_n1", "pre_n", "load_n"),
                              ("load_n2", "vss", "load_n"), ("load_p2", "vss", "load_p")):
        items.append(Resistor(name, 1.41, 8.925, bottom, top))
    items += [Resistor("dummy_load_r", 1.41, 8.925, "vss", "vss"), Gap(1.5),
              Resistor("dummy_master_l", 0.35, 10.8, "vss", "vss"),
              Resistor("master_load_p", 0.35, 10.8, "vss", "master_p"),
              Resistor("master_load_n", 0.35, 10.8, "vss", "master_n"),
              Resistor("dummy_master_r", 0.35, 10.8, "vss", "vss"), Gap(1.5),
              Resistor("dummy_slave_l", 0.35, 9.065, "vss", "vss")]
    for name, top, bottom in (("slave_load_p1", "slave_p", "slave_load_p"),
                              ("slave_load_n1", "slave_n", "slave_load_n"),
                              ("slave_load_n2", "vss", "slave_load_n"),
                              ("slave_load_p2", "vss", "slave_load_p")):
        items.append(Resistor(name, 0.35, 9.065, bottom, top))
    items.append(Resistor("dummy_slave_r", 0.35, 9.065, "vss", "vss"))
    return Row("loads", items)


def latch_row(stage, left=(), right=()):
    """A CML latch mirrored about the slice axis, its clock pair in the middle."""
    track, hold, tail = f"{stage}_track", f"{stage}_hold", f"{stage}_tail"
    out_p, out_n = f"{stage}_p", f"{stage}_n"
    if stage == "master":
        in_p, in_n, w_in, clock_track, clock_hold = "pre_n", "pre_p", 4, "lclk", "lclkb"
    else:
        in_p, in_n, w_in, clock_track, clock_hold = "master_n", "master_p", 3, "lclkb", "lclk"
    core = [
        pmos(f"{stage}_in_p", w_in, 0.15, out_p, in_p, track, track, tap=True),
        pmos(f"{stage}_cross_p", w_in, 0.15, out_p, out_n, hold, hold, tap=True),
        pmos(f"{stage}_clk_track", 4, 0.15, track, clock_track, tail, tail, tap=True),
        pmos(f"{stage}_clk_hold", 4, 0.15, hold, clock_hold, tail, tail),
        pmos(f"{stage}_cross_n", w_in, 0.15, out_n, out_p, hold, hold),
        Tap(f"tap_{stage}_hold", "p", hold, w_in),
        pmos(f"{stage}_in_n", w_in, 0.15, out_n, in_n, track, track),
        Tap(f"tap_{stage}_track", "p", track, w_in),
    ]

    # pad the shorter side so that the latch itself sits on the slice axis
    extra = (row_width(list(left) + core) - row_width(core)) - (row_width(core + list(right)) - row_width(core))
    if extra > 0:
        right = [Gap(extra / 1000)] + list(right)
    elif extra < 0:
        left = list(left) + [Gap(-extra / 1000)]
    items = list(left) + core + list(right)
    return Row(stage, items)


def output_row():
    """CML-to-CMOS mirror and the two inverters to the back end."""
    return Row("output", [
        Tap("tap_output_n", "n", "vss", 2),
        nmos("cmos_diode", 2, 0.4, "cmos_mirror", "cmos_mirror", "vss"),
        nmos("cmos_sink", 2, 0.4, "cmos_out", "cmos_mirror", "vss"),
        nmos("drive1_n", 0.5, 0.15, "therm_b", "cmos_out", "vss"),
        nmos("drive2_n", 1, 0.15, "therm", "therm_b", "vss"),
        Tap("tap_output_p", "p", "vdd", 2),
        pmos("drive1_p", 1, 0.15, "therm_b", "cmos_out", "vdd", "vdd"),
        pmos("drive2_p", 2, 0.15, "therm", "therm_b", "vdd", "vdd"),
    ])


def floorplan():
    boost = [pmos("boost_p", 3, 0.3, "pre_p", "pre_n", "boost_source", "boost_source", tap=True),
             pmos("boost_n", 3, 0.3, "pre_n", "pre_p", "boost_source", "boost_source")]
    cmos = [pmos("cmos_in_p", 3, 0.15, "cmos_out", "slave_n", "cmos_tail", "cmos_tail", tap=True),
            pmos("cmos_in_n", 3, 0.15, "cmos_mirror", "slave_p", "cmos_tail", "cmos_tail")]
    bias = [nmos("bias_unit", 10, 1, "bias_p", "nbias", "vss", tap=True)]
    return [
        tail_row(),
        ladder_row(),
        tree_row(),
        pair_row("pair_top", ["a_sig1", "a_ref1", "b_ref1", "b_sig1"], ("bleed_p1", "bleed_n1"), bias),
        pair_row("pair_bottom", ["a_ref2", "a_sig2", "b_sig2", "b_ref2"], ("bleed_n2", "bleed_p2")),
        load_row(),
        latch_row("master", left=boost),
        latch_row("slave", right=cmos),
        output_row(),
    ]


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("comparator_slice")
    slice_ = Slice(layout, cell, WIDTH)
    slice_.stack(floorplan(), 0)
    tracks, _ = wire(slice_, buses=BUSES, first=SENSITIVE)
    label(slice_, tracks, PORTS)
    label(slice_, tracks, PROBED, port=False)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    return layout, cell


if __name__ == "__main__":
    layout, cell = build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator_slice.gds")
    box = cell.dbbox()
    print(f"comparator_slice: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
