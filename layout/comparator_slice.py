"""Comparator slice layout: writes build/layout/comparator_slice.gds."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Mos, Resistor, Tap  # noqa: E402
from rows import WELL_GAP, Gap, Row, Slice, label, row_width, wire  # noqa: E402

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

AXIS = 24000
# trunk offsets from the axis in nm: the first net of each pair left, its twin right
# The slave's trunks run far out, slave_n on the left, so that its held decision reaches the master
# only where it is meant to: next to the master's trunks it set 4.4 mV of hysteresis on a decision.
MIRRORED = [("master_p", "master_n", 990), ("slave_n", "slave_p", 10560), ("pre_n", "pre_p", 2970),
            ("source_a", "source_b", 4950), ("vip", "vin", 6270), ("lclk", "lclkb", 6270)]
TRUNKS = {net: AXIS + sign * offset
          for left, right, offset in MIRRORED for net, sign in ((left, -1), (right, 1))}
# bias_p and the supplies run the slice's full height, so they keep to the edges, and nbias
# with them, away from the inputs
TRUNKS.update(bias_p=46000, vss=45000, vdd=2000, nbias=3000)

# trunks on met4, clear of the met2 tracks they cross
HIGH = ["pre_p", "pre_n"]

# Track order in the channels that hold a through-bus, from the row outward. Each bus sits
# between vss shields, and nbias stays away from vip and vin.
INPUTS = ["vss", "vip", "vss", "vin", "vss", "nbias"]
PLANS = {
    "pair_top_top": ["pre_n", "pre_p", None],
    "pair_top_bottom": ["refp", "refn", "source_a", "source_b"] + INPUTS,
    "pair_bottom_top": ["pre_p", None, "pre_n", None],
    "pair_bottom_bottom": ["pre_n", "pre_p", "refp", "refn", "source_a", "source_b"] + INPUTS,
    "loads_top": ["pre_p", None, "pre_n", None],
    "master_bottom": ["pre_n", "pre_p", None, "master_track", "master_p", "master_n",
                      "vss", "lclk", "vss", "lclkb", "vss"],
    # vss between the slave's and the master's tracks, for the same reason
    "loads_bottom": ["load_p", "load_n", "slave_p", "slave_n", "vss", "master_p", "master_n"],
    # Each master track beside its own slave output: about 0.4 fF a side cancels the kick of the
    # slave's input pair (gate to drain, crossed), which left 0.6 mV of hysteresis without it.
    "slave_bottom": ["slave_track", "slave_n", "master_n", "vss", "master_p", "slave_p",
                     "vss", "lclk", "vss", "lclkb", "vss"],
}


def nmos(name, w, l, d, g, s, nf=1, tap=False, **options):
    return Mos(name, "n", w, l, nf, d=d, g=g, s=s, b="vss", tap=tap, **options)


def pmos(name, w, l, d, g, s, b, nf=1, tap=False, **options):
    return Mos(name, "p", w, l, nf, d=d, g=g, s=s, b=b, tap=tap, **options)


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


def tree_row(bias):
    """Trim inverters and the tap tree, NMOS halves left, PMOS halves right, roots in the middle."""
    n_items = [bias, Tap("tap_tree_n", "n", "vss", 4)]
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


def pair_row(name, order, bleeds, middle=()):
    """One row of the input quads, mirrored about the axis with pair A and B swapped.

    Every unit sits in the well of its own source, a dummy at each end shares the well of its
    neighbour, and a bleed unit with its own dummy stands at either end. Items in middle go on
    the axis between the two halves.
    """
    devices = {
        "a_sig": ("pre_n", "vip", "source_a"), "a_ref": ("pre_p", "refp", "source_a"),
        "b_sig": ("pre_p", "vin", "source_b"), "b_ref": ("pre_n", "refn", "source_b"),
    }
    left, right = bleeds
    units = []
    for position, unit in enumerate(order):
        device, index = unit[:-1], unit[-1]
        drain, gate, source = devices[device]
        mirror = position >= len(order) // 2
        tap = position in (1, len(order) - 2)
        units.append(pmos(f"pair_{device}{index}", 18, 0.18, drain, gate, source, source, nf=2,
                          tap=tap, mirror=mirror, short_drain=True))
    first, last = units[0].nets["s"], units[-1].nets["s"]
    return Row(name, [
        nmos(f"dummy_{left}", 9, 0.35, "vss", "vss", "vss"),
        nmos(left, 18, 0.35, "pre_p" if "_p" in left else "pre_n", "nbias", "vss", nf=2, short_drain=True),
        Tap(f"tap_{name}_n_left", "n", "vss", 9),
        pmos(f"dummy_{name}_l", 9, 0.18, first, first, first, first, tap=True),
        *units[:len(units) // 2],
        *middle,
        *units[len(units) // 2:],
        pmos(f"dummy_{name}_r", 9, 0.18, last, last, last, last, tap=True, mirror=True),
        Tap(f"tap_{name}_n_right", "n", "vss", 9),
        nmos(right, 18, 0.35, "pre_p" if "_p" in right else "pre_n", "nbias", "vss", nf=2,
             short_drain=True),
        nmos(f"dummy_{right}", 9, 0.35, "vss", "vss", "vss"),
    ])


def tail_row():
    """PMOS current sources, the preamp tails interleaved a b b a about the axis with end dummies."""
    tails = []
    count = {"a": 0, "b": 0}
    for side in "abbaabbaabbaab":
        count[side] += 1
        tails.append(pmos(f"tail_{side}{count[side]}", 28, 0.45, f"source_{side}", "bias_p", "vdd", "vdd",
                          nf=2))
    # dummies on bias_p, because Magic gives a device with both ends on vdd the whole net's area
    dummy = [pmos(f"dummy_tails_{end}", 14, 0.45, "bias_p", "bias_p", "bias_p", "vdd") for end in ("l", "r")]
    left = [pmos("master_tail", 60, 0.45, "master_tail", "bias_p", "vdd", "vdd", nf=4),
            Tap("tap_tails_l", "p", "vdd", 14)]
    right = [Tap("tap_tails_r", "p", "vdd", 14),
             pmos("bias_diode", 24, 0.45, "bias_p", "bias_p", "vdd", "vdd", nf=2),
             pmos("boost_tail", 20, 0.45, "boost_source", "bias_p", "vdd", "vdd", nf=2)]
    core = [dummy[0], *tails[:7], Tap("tap_tails_middle", "p", "vdd", 14), *tails[7:], dummy[1]]
    return Row("tails", centred(left, core, right))


def centred(left, core, right):
    """Items with a gap on the shorter side, so that core sits on the slice axis."""
    extra = row_width(list(left) + core) - row_width(core) - (row_width(core + list(right)) - row_width(core))
    if extra > 0:
        right = [Gap(extra / 1000)] + list(right)
    elif extra < 0:
        left = list(left) + [Gap(-extra / 1000)]
    return list(left) + core + list(right)


def load_row():
    """Preamp, master and slave loads, each pair mirrored about the axis, dummies at the ends."""
    def half(net):
        group = [Resistor(f"slave_load_{net}2", 0.35, 9.065, "vss", f"slave_load_{net}"),
                 Resistor(f"slave_load_{net}1", 0.35, 9.065, f"slave_{net}", f"slave_load_{net}"),
                 # a grounded resistor keeps the slave's head from the master's beside it
                 Resistor(f"dummy_latch_{net}", 0.35, 9.065, "vss", "vss"),
                 Resistor(f"master_load_{net}", 0.35, 10.8, f"master_{net}", "vss"),
                 Resistor(f"dummy_load_{net}", 1.41, 8.925, "vss", "vss"),
                 Resistor(f"load_{net}2", 1.41, 8.925, f"load_{net}", "vss"),
                 Resistor(f"load_{net}1", 1.41, 8.925, f"load_{net}", f"pre_{net}")]
        return group if net == "p" else group[::-1]

    return Row("loads", [Resistor("dummy_slave_l", 0.35, 9.065, "vss", "vss"), *half("p"), *half("n"),
                         Resistor("dummy_slave_r", 0.35, 9.065, "vss", "vss")])


def latch_row(stage, left=(), right=()):
    """A CML latch mirrored about the slice axis, its clock pair in the middle, dummies at its ends."""
    track, hold, tail = f"{stage}_track", f"{stage}_hold", f"{stage}_tail"
    out_p, out_n = f"{stage}_p", f"{stage}_n"
    if stage == "master":
        in_p, in_n, w_in, clock_track, clock_hold = "pre_n", "pre_p", 4, "lclk", "lclkb"
    else:
        in_p, in_n, w_in, clock_track, clock_hold = "master_n", "master_p", 3, "lclkb", "lclk"
    core = [
        pmos(f"dummy_{stage}_l", w_in, 0.15, track, track, track, track, tap=True),
        pmos(f"{stage}_in_p", w_in, 0.15, out_p, in_p, track, track),
        pmos(f"{stage}_cross_p", w_in, 0.15, out_p, out_n, hold, hold, tap=True),
        pmos(f"{stage}_clk_track", 4, 0.15, track, clock_track, tail, tail, tap=True),
        pmos(f"{stage}_clk_hold", 4, 0.15, hold, clock_hold, tail, tail, tap=True, mirror=True),
        pmos(f"{stage}_cross_n", w_in, 0.15, out_n, out_p, hold, hold, tap=True, mirror=True),
        pmos(f"{stage}_in_n", w_in, 0.15, out_n, in_n, track, track, mirror=True),
        pmos(f"dummy_{stage}_r", w_in, 0.15, track, track, track, track, tap=True, mirror=True),
    ]
    return Row(stage, centred(left, core, right))


def output_row():
    """CML-to-CMOS mirror, the two inverters to the back end, and the slave and CMOS-stage tails."""
    return Row("output", [
        Tap("tap_output_n", "n", "vss", 2),
        nmos("cmos_diode", 2, 0.4, "cmos_mirror", "cmos_mirror", "vss"),
        nmos("cmos_sink", 2, 0.4, "cmos_out", "cmos_mirror", "vss"),
        nmos("drive1_n", 0.5, 0.15, "therm_b", "cmos_out", "vss"),
        nmos("drive2_n", 1, 0.15, "therm", "therm_b", "vss"),
        Tap("tap_output_p", "p", "vdd", 18),
        pmos("drive1_p", 1, 0.15, "therm_b", "cmos_out", "vdd", "vdd"),
        pmos("drive2_p", 2, 0.15, "therm", "therm_b", "vdd", "vdd"),
        pmos("cmos_tail", 24, 0.45, "cmos_tail", "bias_p", "vdd", "vdd", nf=2),
        pmos("slave_tail", 36, 0.45, "slave_tail", "bias_p", "vdd", "vdd", nf=2),
        Tap("tap_output_p_right", "p", "vdd", 18),
    ])


def floorplan():
    # the boost pair on the axis between the second quad row's halves, so that the preamp
    # outputs need no tracks beside the master latch's drains
    boost = [pmos("dummy_boost_l", 3, 0.3, "boost_source", "boost_source", "boost_source", "boost_source",
                  tap=True),
             pmos("boost_p", 3, 0.3, "pre_p", "pre_n", "boost_source", "boost_source", short_drain=True),
             pmos("boost_n", 3, 0.3, "pre_n", "pre_p", "boost_source", "boost_source", mirror=True,
                  short_drain=True),
             pmos("dummy_boost_r", 3, 0.3, "boost_source", "boost_source", "boost_source", "boost_source",
                  tap=True, mirror=True)]
    # the first quad row leaves the same room on its axis, so that both rows place their units
    # alike and each input device keeps its centroid on the axis
    room = Gap((row_width(boost) + WELL_GAP) / 1000)
    # the CMOS stage's pair split about the slave, so that slave_p and slave_n gates mirror
    cmos_left = [pmos("cmos_in_p", 3, 0.15, "cmos_out", "slave_n", "cmos_tail", "cmos_tail", tap=True)]
    cmos_right = [pmos("cmos_in_n", 3, 0.15, "cmos_mirror", "slave_p", "cmos_tail", "cmos_tail", tap=True,
                       mirror=True)]
    return [
        tail_row(),
        ladder_row(),
        tree_row(bias=nmos("bias_unit", 10, 1, "bias_p", "nbias", "vss", tap=True)),
        pair_row("pair_top", ["a_sig1", "b_ref1", "a_ref1", "b_sig1"], ("bleed_n1", "bleed_p1"), [room]),
        pair_row("pair_bottom", ["b_sig2", "a_ref2", "b_ref2", "a_sig2"], ("bleed_p2", "bleed_n2"), boost),
        load_row(),
        latch_row("master"),
        latch_row("slave", left=cmos_left, right=cmos_right),
        output_row(),
    ]


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("comparator_slice")
    slice_ = Slice(layout, cell, WIDTH)
    slice_.plans = PLANS
    slice_.stack(floorplan(), 0)
    tracks, _ = wire(slice_, buses=BUSES, first=SENSITIVE, trunks=TRUNKS, high=HIGH)
    missing = set(PORTS + PROBED) - set(tracks)
    if missing:
        raise ValueError(f"no track to label for {', '.join(sorted(missing))}")
    label(slice_, tracks, PORTS)
    label(slice_, tracks, sorted(set(tracks) - set(PORTS)), port=False)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    return layout, cell


if __name__ == "__main__":
    layout, cell = build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator_slice.gds")
    box = cell.dbbox()
    print(f"comparator_slice: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
