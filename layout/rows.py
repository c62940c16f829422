"""Rows of devices with a wiring channel above and below each, and met3 trunks between them."""

from devices import HEAD, IMPLANT, STRIP_METAL, WELL, Canvas, Mos, Resistor, Tap, snap

TRACK_WIDTH = 320
TRACK_PITCH = 460
CHANNEL_MARGIN = 300
TRUNK_WIDTH = 330
TRUNK_PITCH = 660
WELL_GAP = 1400         # footprint to footprint between n-wells on different nets
KIND_GAP = 700          # n-well against n diffusion, or MOS against a resistor


class Gap:
    def __init__(self, size):
        self.size = snap(size * 1000)


class Row:
    def __init__(self, name, items, align="center"):
        self.name, self.items, self.align = name, items, align


def well_net(item):
    if isinstance(item, Mos) and item.kind == "p":
        return item.nets["b"]
    if isinstance(item, Tap) and item.kind == "p":
        return item.net
    return None


def spacing(previous, item):
    if previous is None:
        return 0
    kinds = {previous.kind, item.kind}
    if "r" in kinds and len(kinds) > 1:
        return KIND_GAP
    if kinds == {"n", "p"}:
        return KIND_GAP
    if well_net(previous) and well_net(item) and well_net(previous) != well_net(item):
        return WELL_GAP
    return 0


def row_width(items):
    """Footprint of a row of items in nm, spacings included."""
    total, previous = 0, None
    for item in items:
        if isinstance(item, Gap):
            total += item.size
            continue
        total += spacing(previous, item) + item.width
        previous = item
    return total


class Slice:
    def __init__(self, layout, cell, width, margin=1000):
        self.canvas = Canvas(layout, cell)
        self.width = snap(width * 1000)
        self.margin = margin
        self.channels = []          # [(name, pins, side, edge_y)]
        self.placed = {}            # device name -> (item, x0, y0)

    def place(self, row, top):
        """Place one row below top (nm); returns the row's bottom edge."""
        devices = [item for item in row.items if not isinstance(item, Gap)]
        tallest = max(item.height for item in devices)
        width = row_width(row.items)
        if width > self.width - 2 * self.margin:
            raise ValueError(f"row {row.name} is {width} nm wide, more than the slice allows")
        x = self.margin if row.align == "left" else snap((self.width - width) / 2)

        # y0 is the resistor bodies' lower end, or the diffusions' lower edge
        if all(isinstance(item, Resistor) for item in devices):
            y0 = top - 300 - tallest
            bottom = y0 - HEAD - 300
        else:
            y0 = top - 250 - tallest
            bottom = y0 - 600

        pins = []
        previous = None
        for item in row.items:
            if isinstance(item, Gap):
                x += item.size
                continue
            x += spacing(previous, item)
            x0 = x - item.left
            pins += item.draw(self.canvas, x0, y0, top)
            self.placed[item.name] = (item, x0, y0)
            x = x0 + item.right
            previous = item
        self.wells(row, tallest, y0)
        self.channels.append((row.name + "_top", [p for p in pins if p.side == "top"], "top", top))
        self.channels.append((row.name + "_bottom", [p for p in pins if p.side == "bottom"], "bottom", bottom))
        return bottom

    def wells(self, row, tallest, y0):
        """One n-well over each run of PMOS on one net, the row's full height, so no notches."""
        run, net = [], None
        for item in row.items + [None]:
            if isinstance(item, Gap):
                continue
            current = well_net(item) if item is not None else None
            if run and current != net:
                first, last = run[0], run[-1]
                left = self.placed[first.name][1] + first.left + IMPLANT - WELL
                right = self.placed[last.name][1] + last.right - IMPLANT + WELL
                self.canvas.box("nwell", left, y0 - 180, right, y0 + tallest + 180)
                run = []
            if current is not None:
                run.append(item)
            net = current

    def stack(self, rows, top):
        """Place each row below the channel of the one above; channels sized by their nets."""
        y = top
        for row in rows:
            nets_top = set()
            for item in row.items:
                if isinstance(item, Gap):
                    continue
                if isinstance(item, Mos):
                    nets_top |= {item.nets["s"], item.nets["d"]} | ({item.nets["b"]} if item.tap else set())
                elif isinstance(item, Tap):
                    nets_top.add(item.net)
                else:
                    nets_top.add(item.nets["top"])
            y -= channel_height(len(nets_top))
            y = self.place(row, y)
            nets_bottom = set()
            for item in row.items:
                if isinstance(item, Mos):
                    nets_bottom.add(item.nets["g"])
                elif isinstance(item, Resistor):
                    nets_bottom.add(item.nets["bottom"])
            y -= channel_height(len(nets_bottom))
        return y


def channel_height(tracks):
    return 2 * CHANNEL_MARGIN + max(tracks, 1) * TRACK_PITCH


def wire(slice_, buses=(), first=()):
    """Draw every channel's tracks, the stubs to them and the trunks between channels.

    Every pin is a met1 strip that runs straight up (sources, drains, upper heads) or down
    (gate bars, lower heads) to its net's met2 track in the neighbouring channel, and a net in
    more than one channel gets one met3 trunk through all of its tracks. In each channel the
    nets in first take the tracks nearest the row, in that order, and the buses the farthest,
    so the sensitive nets get the shortest stubs.
    """
    c = slice_.canvas
    tracks = {}                     # net -> [(y, xs)]

    def rank(net):
        if net in first:
            return (0, first.index(net))
        return (2, 0) if net in buses else (1, 0)

    for name, pins, side, edge in slice_.channels:
        nets = []
        for pin in sorted(pins, key=lambda p: p.x):
            if pin.net not in nets:
                nets.append(pin.net)
        nets.sort(key=rank)
        for index, net in enumerate(nets):
            offset = CHANNEL_MARGIN + TRACK_PITCH // 2 + index * TRACK_PITCH
            y = edge + offset if side == "top" else edge - offset
            xs = []
            for pin in pins:
                if pin.net != net:
                    continue
                half = STRIP_METAL // 2
                if side == "top":
                    c.box("met1", pin.x - half, pin.y - 10, pin.x + half, y + 160)
                else:
                    c.box("met1", pin.x - half, y - 160, pin.x + half, pin.y + 10)
                c.box("via", pin.x - 75, y - 75, pin.x + 75, y + 75)
                xs.append(pin.x)
            tracks.setdefault(net, []).append((y, xs))

    # trunks
    trunk_x = {}
    used = []                       # (x, low, high)
    columns = list(range(slice_.margin + 500, slice_.width - slice_.margin - 500, TRUNK_PITCH))
    for net in sorted(tracks, key=lambda n: -len(tracks[n])):
        levels = tracks[net]
        if len(levels) < 2:
            continue
        low = min(y for y, _ in levels) - 1000
        high = max(y for y, _ in levels) + 1000
        pins = sorted(x for _, xs in levels for x in xs)
        wanted = pins[len(pins) // 2]
        # a free column either side of every trunk halves the coupling between neighbours
        for x in sorted(columns, key=lambda x: abs(x - wanted)):
            if all(not (abs(u - x) <= TRUNK_PITCH and lo < high and low < hi) for u, lo, hi in used):
                break
        else:
            raise ValueError(f"no trunk column left for {net}")
        used.append((x, low, high))
        trunk_x[net] = x
        c.box("met3", x - TRUNK_WIDTH // 2, low + 1000 - 165, x + TRUNK_WIDTH // 2, high - 1000 + 165)
        for y, _ in levels:
            c.box("via2", x - 100, y - 100, x + 100, y + 100)

    # tracks
    for net, levels in tracks.items():
        for y, xs in levels:
            xs = list(xs) + ([trunk_x[net]] if net in trunk_x else [])
            left, right = min(xs) - 200, max(xs) + 200
            if net in buses:
                left, right = 0, slice_.width
            c.box("met2", left, y - TRACK_WIDTH // 2, right, y + TRACK_WIDTH // 2)
    return tracks, trunk_x


def label(slice_, tracks, nets, port=True):
    c = slice_.canvas
    for net in nets:
        y, xs = tracks[net][0]
        x = min(xs) if xs else 0
        c.text("met2_text", net, x, y)
        if port:
            c.text("met2_pin", net, x, y)
            c.box("met2_pin", x - 100, y - 100, x + 100, y + 100)
