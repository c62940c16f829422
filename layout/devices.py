"""SKY130 device shapes for the slice layout: MOS, taps and res_high_po, in nm on a 5 nm grid."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13),
    "met1_text": (68, 5), "met2_text": (69, 5), "met3_text": (70, 5),
    "met1_pin": (68, 16), "met2_pin": (69, 16), "met3_pin": (70, 16),
}

# contacts and their spacings
CONTACT = 170
LICON_PITCH = 340
MCON_PITCH = 360
STRIP_METAL = 260       # met1 over a contact column, wide enough for a via with 55 nm each side
SOURCE_DRAIN = 330      # diffusion between two gates, one contact column
END_DIFF = 310          # diffusion outside the last gate
TAP_WIDTH = 410
TAP_GAP = 270           # diffusion to tap
IMPLANT = 135           # implant past the diffusion, half of TAP_GAP so neighbours abut
WELL = 180

# res_high_po heads as the kit's generator draws them
HEAD = 2080
SLOT_LENGTH = 2000
SLOT_WIDTH = 190
SLOTS = {350: [0], 690: [0], 1410: [-355, 355], 2850: [-1065, -355, 355, 1065],
         5730: [-2485, -1775, -1065, -355, 355, 1065, 1775, 2485]}
RES_GAP = 480           # poly to poly inside a resistor row


def snap(value):
    return int(round(value / 5.0)) * 5


class Canvas:
    """One cell and its layers; every shape goes through box()."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        left, bottom, right, top = (snap(v) for v in (left, bottom, right, top))
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box {left} {bottom} {right} {top}")
        self.cell.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(name, db.Trans(snap(x), snap(y))))


def column(length, size, pitch, margin):
    """Centres of as many cuts of one size as fit in a length, kept margin from both ends."""
    room = length - 2 * margin
    if room < size:
        raise ValueError(f"no room for a {size} nm cut in {length} nm")
    count = (room - size) // pitch + 1
    start = (length - (size + (count - 1) * pitch)) / 2 + size / 2
    return [snap(start + k * pitch) for k in range(count)]


class Pin:
    def __init__(self, net, x, y, side):
        self.net, self.x, self.y, self.side = net, x, y, side


class Mos:
    """A MOS of nf fingers: gates joined by a poly bar below the diffusion, contact strips on top.

    Strip k (0..nf) is the source for even k and the drain for odd k. The body tap, when drawn,
    is a column left of the diffusion. Pins on top are the strips and the tap; the gate pin is
    the metal bar below.
    """

    def __init__(self, name, kind, w, l, nf, d, g, s, b, tap=False):
        self.name, self.kind = name, kind
        self.w, self.l, self.nf = snap(w * 1000), snap(l * 1000), nf
        self.finger = snap(self.w / nf)
        if self.finger * nf != self.w:
            raise ValueError(f"{name}: w {w} does not split into {nf} fingers on the grid")
        self.nets = {"d": d, "g": g, "s": s, "b": b}
        self.tap = tap
        self.pitch = self.l + SOURCE_DRAIN
        self.diff_right = 2 * END_DIFF + nf * self.l + (nf - 1) * SOURCE_DRAIN
        self.left = -(TAP_WIDTH + TAP_GAP + IMPLANT) if tap else -IMPLANT
        self.right = self.diff_right + IMPLANT
        self.width = self.right - self.left
        self.height = self.finger

    def strip_x(self, k):
        return END_DIFF + k * self.pitch - SOURCE_DRAIN // 2

    def gate_x(self, k):
        return END_DIFF + k * self.pitch

    def draw(self, canvas, x0, y0, top):
        """Diffusion's lower left corner at (x0, y0); strips run up to top. Returns the pins."""
        c = canvas
        w, l, nf = self.finger, self.l, self.nf
        diff_implant, tap_implant = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        pins = []

        c.box("diff", x0, y0, x0 + self.diff_right, y0 + w)
        c.box(diff_implant, x0 - IMPLANT, y0 - 125, x0 + self.right, y0 + w + 125)
        if self.kind == "p":
            well_left = x0 - TAP_GAP - TAP_WIDTH - WELL if self.tap else x0 - WELL
            c.box("nwell", well_left, y0 - WELL, x0 + self.diff_right + WELL, y0 + w + WELL)

        # gates and the bar that joins them
        for k in range(nf):
            c.box("poly", x0 + self.gate_x(k), y0 - 170, x0 + self.gate_x(k) + l, y0 + w + 130)
        centres = [self.gate_x(k) + l // 2 for k in range(nf)]
        bar_left = min(self.gate_x(0), centres[0] - 135)
        bar_right = max(self.gate_x(nf - 1) + l, centres[-1] + 135)
        c.box("poly", x0 + bar_left, y0 - 500, x0 + bar_right, y0 - 170)
        c.box("npc", x0 + centres[0] - 185, y0 - 520, x0 + centres[-1] + 185, y0 - 150)
        c.box("li", x0 + centres[0] - 165, y0 - 420, x0 + centres[-1] + 165, y0 - 250)
        for xc in centres:
            c.box("licon", x0 + xc - 85, y0 - 420, x0 + xc + 85, y0 - 250)
            c.box("mcon", x0 + xc - 85, y0 - 420, x0 + xc + 85, y0 - 250)
        metal_left = x0 + centres[0] - 145
        metal_right = x0 + centres[-1] + 145
        if metal_right - metal_left < 400:
            middle = (metal_left + metal_right) / 2
            metal_left, metal_right = middle - 200, middle + 200
        c.box("met1", metal_left, y0 - 450, metal_right, y0 - 220)
        pins.append(Pin(self.nets["g"], snap((metal_left + metal_right) / 2), y0 - 450, "bottom"))

        # source and drain strips
        for k in range(nf + 1):
            xc = x0 + self.strip_x(k)
            self._strip(c, xc, y0, w, top)
            pins.append(Pin(self.nets["s"] if k % 2 == 0 else self.nets["d"], xc, top, "top"))

        # body tap
        if self.tap:
            tap_left = x0 - TAP_GAP - TAP_WIDTH
            c.box("tap", tap_left, y0, x0 - TAP_GAP, y0 + w)
            c.box(tap_implant, tap_left - IMPLANT, y0 - 125, x0 - IMPLANT, y0 + w + 125)
            xc = tap_left + TAP_WIDTH // 2
            self._strip(c, xc, y0, w, top)
            pins.append(Pin(self.nets["b"], xc, top, "top"))
        return pins

    @staticmethod
    def _strip(c, xc, y0, w, top):
        licons = column(w, CONTACT, LICON_PITCH, 100)
        for yc in licons:
            c.box("licon", xc - 85, y0 + yc - 85, xc + 85, y0 + yc + 85)
        li_bottom = licons[0] - 85 - 80
        li_top = licons[-1] + 85 + 80
        c.box("li", xc - 85, y0 + li_bottom, xc + 85, y0 + li_top)
        for yc in column(li_top - li_bottom, CONTACT, MCON_PITCH, 0):
            c.box("mcon", xc - 85, y0 + li_bottom + yc - 85, xc + 85, y0 + li_bottom + yc + 85)
        c.box("met1", xc - STRIP_METAL // 2, y0 + li_bottom - 60, xc + STRIP_METAL // 2, top)


class Tap:
    """A lone substrate or well tap column with its own strip."""

    def __init__(self, name, kind, net, height):
        self.name, self.kind, self.net = name, kind, net
        self.height = snap(height * 1000)
        self.left = -IMPLANT
        self.right = TAP_WIDTH + IMPLANT
        self.width = self.right - self.left
        self.nets = {"b": net}

    def draw(self, canvas, x0, y0, top):
        c = canvas
        implant = "psdm" if self.kind == "n" else "nsdm"
        c.box("tap", x0, y0, x0 + TAP_WIDTH, y0 + self.height)
        c.box(implant, x0 - IMPLANT, y0 - 125, x0 + TAP_WIDTH + IMPLANT, y0 + self.height + 125)
        if self.kind == "p":
            c.box("nwell", x0 - WELL, y0 - WELL, x0 + TAP_WIDTH + WELL, y0 + self.height + WELL)
        xc = x0 + TAP_WIDTH // 2
        Mos._strip(c, xc, y0, self.height, top)
        return [Pin(self.net, xc, top, "top")]


class Resistor:
    """A vertical res_high_po of a listed width; first net at the bottom head, second at the top."""

    def __init__(self, name, w, l, bottom_net, top_net, body="vss"):
        self.name = name
        self.w, self.l = snap(w * 1000), snap(l * 1000)
        if self.w not in SLOTS:
            raise ValueError(f"{name}: w {w} is not a width the kit characterises")
        self.nets = {"bottom": bottom_net, "top": top_net, "b": body}
        self.kind = "r"
        self.left = -RES_GAP // 2
        self.right = self.w + RES_GAP // 2
        self.width = self.right - self.left
        self.height = self.l + HEAD

    def draw(self, canvas, x0, y0, top):
        """Body's lower left corner at (x0, y0)."""
        c = canvas
        w, l = self.w, self.l
        c.box("poly", x0, y0 - HEAD, x0 + w, y0 + l + HEAD)
        c.box("polyres", x0, y0, x0 + w, y0 + l)
        c.box("psdm", x0 - RES_GAP // 2, y0 - HEAD - 110, x0 + w + RES_GAP // 2, y0 + l + HEAD + 110)
        c.box("npc", x0 - 95, y0 - HEAD - 95, x0 + w + 95, y0 + l + HEAD + 95)
        rpm_half = max(w // 2 + RES_GAP // 2, 635)
        c.box("rpm", x0 + w // 2 - rpm_half, y0 - HEAD - 200, x0 + w // 2 + rpm_half, y0 + l + HEAD + 200)
        pins = []
        for side, net in (("bottom", self.nets["bottom"]), ("top", self.nets["top"])):
            # slots start at the body edge; li and met1 reach 80 and 55 nm into the body
            if side == "top":
                slot_bottom, li_bottom, metal_bottom = y0 + l, y0 + l - 80, y0 + l - 55
            else:
                slot_bottom, li_bottom, metal_bottom = y0 - SLOT_LENGTH, y0 - HEAD, y0 - 2050
            for offset in SLOTS[w]:
                xc = x0 + w // 2 + offset
                c.box("licon", xc - SLOT_WIDTH // 2, slot_bottom, xc + SLOT_WIDTH // 2, slot_bottom + SLOT_LENGTH)
            c.box("li", x0, li_bottom, x0 + w, li_bottom + HEAD + 80)
            metal_top = metal_bottom + 2105
            inset = 50 if w < 2000 else 20
            c.box("met1", x0 + inset, metal_bottom, x0 + w - inset, metal_top)
            for xc in column(w - 2 * inset, CONTACT, MCON_PITCH, 30):
                for yc in column(metal_top - metal_bottom, CONTACT, MCON_PITCH, 60):
                    cx, cy = x0 + inset + xc, metal_bottom + yc
                    c.box("mcon", cx - 85, cy - 85, cx + 85, cy + 85)
            if side == "top":
                if top > metal_top:
                    c.box("met1", x0 + w // 2 - STRIP_METAL // 2, metal_top - 10,
                          x0 + w // 2 + STRIP_METAL // 2, top)
                pins.append(Pin(net, x0 + w // 2, max(top, metal_top), "top"))
            else:
                pins.append(Pin(net, x0 + w // 2, metal_bottom, "bottom"))
        return pins
