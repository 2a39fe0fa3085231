import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
LABEL = 25

# cut rules of the kit's deck (um)
# Arrays keep 0.29 um between cuts, the space that V1.b1 asks of three or more neighbours within 0.311 um.
CUT = 0.19
CUT_SPACE = 0.29
CUT_ENCLOSURE = 0.05


class Drawing:

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pcells = {}

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, LABEL if purpose == "label" else datatype)

    def box(self, name, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, name, text, x, y):
        self.top.shapes(self.layer(name, "label")).insert(db.DText(text, x, y))

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", {name: str(value) for name, value in params.items()})
        return self.pcells[key]

    def place(self, child, x, y, cell=None):
        (cell or self.top).insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))

    def vias(self, lower, upper, x1, y1, x2, y2, cell=None):
        """Cuts from metal lower up to metal upper, as many as fit in the box, with both metals over the box."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        for level in range(METALS.index(lower), METALS.index(upper)):
            self.box(METALS[level], x1, y1, x2, y2, cell)
            self.box(METALS[level + 1], x1, y1, x2, y2, cell)
            cut = f"Via{level + 1}"
            for x in _cuts(x1 + CUT_ENCLOSURE, x2 - CUT_ENCLOSURE):
                for y in _cuts(y1 + CUT_ENCLOSURE, y2 - CUT_ENCLOSURE):
                    self.box(cut, x, y, x + CUT, y + CUT, cell)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


def _cuts(low, high):
    """Lower edges of cuts centred in [low, high], at least one."""
    count = max(1, int((high - low + CUT_SPACE) / (CUT + CUT_SPACE) + 1e-6))
    used = count * CUT + (count - 1) * CUT_SPACE
    start = snap((low + high - used) / 2)
    return [round(start + n * (CUT + CUT_SPACE), 3) for n in range(count)]


def snap(value):
    """The kit's 5 nm grid."""
    return round(round(value / 0.005) * 0.005, 3)


# transistor geometry of the kit's PCells
# Finger k's source or drain column of Metal1 lies at 0.07 + k (l + 0.38) um, 0.16 um wide; gate k starts 0.27 um
# further right. Even columns are side a of the device, odd columns side b.
STUB = 0.3
STUB_PITCH = 1.2
TILE_GAP = 0.6


def pitch(length):
    return round(length + 0.38, 3)


def activ_width(length, fingers):
    return round(fingers * pitch(length) + 0.3, 3)


def stack(d, x, y, lower, upper, cell=None):
    """One cut a level, from metal lower to metal upper, centred at (x, y), on pads that meet every enclosure."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        half = 0.145 if level == 0 else 0.2
        d.box(METALS[level], x - half, y - half, x + half, y + half, cell)
        if level < last:
            d.box(f"Via{level + 1}", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2, cell)


def _boxes(cell, layer):
    found, shapes = [], cell.begin_shapes_rec(layer)
    while not shapes.at_end():
        if shapes.shape().is_box() or shapes.shape().is_polygon():
            found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return found


class Terminal:

    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, snap(x), snap(y)


def mos(d, kind, width, length, fingers, x, y, a, b, g):
    """A transistor with side a joined by a Metal1 bar below, side b by a Metal2 stripe over the active and the gate
    by a poly bar above. Gives the stubs' feet in Metal3 and the right end of its tile."""
    finger = round(width / fingers, 3)
    d.place(d.pcell(kind, w=f"{width:g}u", l=f"{length:g}u", ng=fingers), x, y)
    step = pitch(length)
    end = snap(max(x + activ_width(length, fingers), x + 2.5))
    columns = [snap(x + 0.07 + k * step) for k in range(fingers + 1)]

    # side a below
    for column in columns[0::2]:
        d.box("Metal1", column, y, column + 0.16, y - 0.5)
    d.box("Metal1", x, y - 0.5, end, y - 0.8)

    # side b under a narrow stripe
    # A stripe over the whole finger lay over every gate, and on the long-channel sources it put 56 fF from p1 to pw.
    top = y + min(finger - 0.1, finger / 2 + 0.4)
    bottom = y + max(min(0.05, finger / 2 - 0.15), finger / 2 - 0.4)
    for column in columns[1::2]:
        d.box("Metal1", column - 0.025, bottom, column + 0.185, top)
        for cut in _cuts(bottom + 0.05, top - 0.05):
            d.box("Via1", column - 0.015, cut, column + 0.175, cut + CUT)
    d.box("Metal2", x, bottom, end, top)

    # gate bar above
    gates = [snap(x + 0.34 + k * step) for k in range(fingers)]
    first, last = min(gates[0], gates[0] + length / 2 - 0.15), max(gates[-1] + length, gates[-1] + length / 2 + 0.15)
    d.box("GatPoly", snap(first), y + finger + 0.18, snap(last), y + finger + 0.48)
    for gate in gates:
        centre = snap(gate + length / 2)
        d.box("Cont", centre - 0.08, y + finger + 0.25, centre + 0.08, y + finger + 0.41)
    d.box("Metal1", x, y + finger + 0.2, end, y + finger + 0.46)

    # stubs' feet
    feet = [Terminal(a, x + 0.3, y - 0.65), Terminal(b, x + 1.1, (bottom + top) / 2), Terminal(g, x + 1.9, y + finger + 0.33)]
    stack(d, feet[0].x, feet[0].y, "Metal1", "Metal3")
    stack(d, feet[1].x, feet[1].y, "Metal2", "Metal3")
    stack(d, feet[2].x, feet[2].y, "Metal1", "Metal3")
    return feet, snap(end + TILE_GAP)


class Row:
    """Devices side by side from x = 0, their stubs rising to a channel above with one Metal2 track a net.
    A row is cut into runs, each in an NWell of its own net or, with net None, in the substrate."""

    def __init__(self, d, y, well=None):
        self.d, self.y = d, snap(y)
        self.x, self.feet, self.top, self.devices, self.runs = 0.0, [], self.y + 0.6, [], [[well, -0.5]]

    def mos(self, width, length, fingers, a, b, g):
        kind = "nmos" if self.runs[-1][0] is None else "pmos"
        start = self.x
        feet, self.x = mos(self.d, kind, width, length, fingers, self.x, self.y, a, b, g)
        self.feet += feet
        self.top = max(self.top, self.y + width / fingers + 0.6)
        self.devices.append((kind, start, start + activ_width(length, fingers), width / fingers))

    def tap(self):
        """A tie to the run's well, or to the substrate; active must lie within 20 um of one (LU.a, LU.b)."""
        net = self.runs[-1][0]
        self.devices.append(None)
        x = self.x + 0.3
        self.d.place(self.d.pcell("ptap1" if net is None else "ntap1", w="1u", l="1u"), x, self.y + 0.5)
        stack(self.d, x + 0.5, self.y + 1.0, "Metal1", "Metal3")
        self.feet.append(Terminal(net or "vss", x + 0.5, self.y + 1.0))
        self.x = snap(x + 1.0 + 0.3 + TILE_GAP)

    def run(self, net):
        """A new run, 1.8 um from an NWell of another net (NW.b1)."""
        self.runs[-1].append(self.x)
        self.x = snap(self.x + 2.2)
        self.runs.append([net, self.x - 0.5])
        self.devices.append(None)

    def resistor(self, kind, width, leg, bends, a, b):
        """A kit resistor of bends + 1 legs, its ends' Metal1 pads taken from the PCell."""
        cell = self.d.pcell(kind, w=f"{width:g}u", l=f"{leg:g}u", b=bends, ps="0.3u")
        x = snap(self.x + 0.2)
        self.d.place(cell, x, self.y)
        pads = sorted((box for box in _boxes(cell, self.d.layer("Metal1"))), key=lambda box: box.left)
        for pad, net in zip((pads[0], pads[-1]), (a, b)):
            centre = pad.center()
            stack(self.d, x + centre.x, self.y + centre.y, "Metal1", "Metal3")
            self.feet.append(Terminal(net, x + centre.x, self.y + centre.y))
        self.top = max(self.top, self.y + cell.dbbox().top + 0.5)
        self.x = snap(x + cell.dbbox().right + 0.2 + TILE_GAP)
        self.devices.append(None)

    def capacitor(self, side, top, bottom):
        """A MIM of side um; its top plate leaves on TopMetal1 to a landing below the bottom plate."""
        x = snap(self.x + 0.6)
        y = snap(self.y + 3.0)
        self.d.place(self.d.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), x, y)
        middle = snap(x + side / 2)
        self.d.box("TopMetal1", middle - 1.0, y + 1.0, middle + 1.0, y - 3.1)
        self.d.box("TopVia1", middle - 0.21, y - 2.61, middle + 0.21, y - 2.19)
        self.d.box("Metal5", middle - 0.4, y - 2.8, middle + 0.4, y - 2.0)
        stack(self.d, middle, y - 2.4, "Metal3", "Metal5")
        self.d.box("Via4", x - 0.395, y + 0.205, x - 0.205, y + 0.395)
        stack(self.d, x - 0.3, y + 0.3, "Metal3", "Metal4")
        self.feet += [Terminal(top, middle, y - 2.4), Terminal(bottom, x - 0.3, y + 0.3)]
        self.top = max(self.top, y + side + 1.0)
        self.x = snap(x + side + 0.6 + TILE_GAP)
        self.devices.append(None)

    def close(self, ends=None):
        """Wells, then the channel. Gives each net's track y and how far right the track must run.
        ends names nets whose tracks run on to a given x, and puts them at the channel's foot."""
        ends = ends or {}
        self.runs[-1].append(self.x)
        height = max([one[3] for one in self.devices if one] + [1.74])
        for net, left, right in self.runs:
            if net is not None:
                self.d.box("NWell", left, self.y - 0.31, right, self.y + height + 0.31)

        # pSD between neighbours, whose own implants stand 0.24 um apart (pSD.b)
        for left, right in zip(self.devices, self.devices[1:]):
            if left and right and left[0] == right[0] == "pmos":
                self.d.box("pSD", left[2], self.y - 0.3, right[1], self.y + min(left[3], right[3]) + 0.3)

        nets = list(dict.fromkeys([*ends, *(foot.net for foot in self.feet)]))
        tracks = {net: snap(self.top + 0.6 + n * TRACK_PITCH) for n, net in enumerate(nets)}
        reach = dict(ends)
        for foot in self.feet:
            track = tracks[foot.net]
            self.d.box("Metal3", foot.x - STUB / 2, foot.y, foot.x + STUB / 2, track + STUB / 2 * (1 if track > foot.y else -1))
            self.d.box("Via2", foot.x - CUT / 2, track - CUT / 2, foot.x + CUT / 2, track + CUT / 2)
            reach[foot.net] = max(reach.get(foot.net, 0.0), foot.x + 0.2)
        self.channel_top = snap(self.top + 0.6 + len(nets) * TRACK_PITCH)
        return {net: (tracks[net], snap(reach[net])) for net in nets}


TRACK_PITCH = 1.0
TRACK = 0.2


class Spine:
    """One vertical Metal3 line a net, left of the rows, joining that net's tracks in every channel.
    The nets listed first lie nearest the rows, so the loops' fast nodes come first."""

    def __init__(self, d, nets, right=-1.0):
        self.d = d
        self.x = {net: snap(right - 0.5 - n * STUB_PITCH) for n, net in enumerate(nets)}
        self.span = {}

    def join(self, tracks):
        for net, (y, right) in tracks.items():
            self.d.box("Metal2", self.x[net] - 0.2, y - TRACK / 2, right, y + TRACK / 2)
            self.d.box("Via2", self.x[net] - CUT / 2, y - CUT / 2, self.x[net] + CUT / 2, y + CUT / 2)
            low, high = self.span.get(net, (y, y))
            self.span[net] = (min(low, y), max(high, y))

    def close(self):
        for net, (low, high) in self.span.items():
            self.d.box("Metal3", self.x[net] - STUB / 2, low - 0.3, self.x[net] + STUB / 2, high + 0.3)


# pass device
# Ten rows of 50 fingers of 4 um. Each row is a dummy, 25 fingers, one finger, 24 or 25 fingers and a dummy, all of
# one orientation; the lone finger of row 0 is MPr and of the other rows part of MPA, so that MPr sees what every
# MPA finger sees.
PASS_ROW = 5.4


def pass_device(d, x0, y0):
    """MPA and MPr with their stripes and straps. Gives the straps' boxes and the feet of pg_pass and rep."""
    slots = [(1, "dummy"), (25, "mpa"), (1, "middle"), (25, "mpa"), (1, "dummy")]
    feet = []
    for row in range(10):
        y = snap(y0 + row * PASS_ROW)
        x = x0
        gates = []
        for fingers, role in slots:
            if role == "mpa" and row > 0 and x > x0 + 10:
                fingers = 24
            if role == "middle":
                role = "mpr" if row == 0 else "mpa"
            d.place(d.pcell("pmos", w=f"{4 * fingers}u", l="0.13u", ng=fingers), x, y)
            columns = [snap(x + 0.07 + k * 0.51) for k in range(fingers + 1)]
            for k, column in enumerate(columns):
                # a dummy's columns and every even column go to the source stripe, odd columns to the drain
                if role == "dummy" or k % 2 == 0:
                    low, high = y + 0.1, y + 1.8
                elif role == "mpr":
                    d.box("Metal1", column, y, column + 0.16, y - 1.2)
                    stack(d, column + 0.08, y - 1.05, "Metal1", "Metal3")
                    feet.append(Terminal("rep", column + 0.08, y - 1.05))
                    continue
                else:
                    low, high = y + 2.2, y + 3.8
                d.box("Metal1", column - 0.025, low, column + 0.185, high)
                for cut in _cuts(low + 0.05, high - 0.05):
                    d.box("Via1", column - 0.015, cut, column + 0.175, cut + CUT)
            polys = [snap(x + 0.34 + k * 0.51) for k in range(fingers)]
            d.box("GatPoly", polys[0] - 0.085, y + 4.18, polys[-1] + 0.215, y + 4.48)
            for poly in polys:
                d.box("Cont", poly - 0.015, y + 4.25, poly + 0.145, y + 4.41)
            if role == "dummy":
                # the dummy's gate to its own source column, so that LVS drops it as shorted
                d.box("Metal1", columns[0], y + 4.2, polys[0] + 0.165, y + 4.46)
                d.box("Metal1", columns[0], y + 3.9, columns[0] + 0.16, y + 4.46)
            else:
                gates.append((polys[0] - 0.085, polys[-1] + 0.215))
            x = snap(x + activ_width(0.13, fingers) + TILE_GAP)
        right = x - TILE_GAP

        # gate bar of the row, over the dummy on Metal2 to the pg_pass line
        d.box("Metal1", gates[0][0], y + 4.2, gates[-1][1], y + 4.46)
        stack(d, gates[0][0] + 0.2, y + 4.33, "Metal1", "Metal2")
        d.box("Metal2", x0 - 1.4, y + 4.18, gates[0][0] + 0.4, y + 4.48)
        stack(d, x0 - 1.2, y + 4.33, "Metal2", "Metal3")

        # source and drain stripes
        # Each row carries a tenth of 25 mA; 1.7 um of Metal2 holds 3.4 mA at the LEF's 2 mA/um.
        d.box("Metal2", x0 - 1.6, y + 0.1, right + 1.6, y + 1.8)
        d.box("Metal2", x0, y + 2.2, right, y + 3.8)

        # well ties at both ends, on the source stripe
        for tie in (x0 - 1.5, right + 0.5):
            d.place(d.pcell("ntap1", w="1u", l="1u"), tie, y + 0.45)
            d.box("Via1", tie + 0.405, y + 0.855, tie + 0.595, y + 1.045)
        d.box("pSD", x0 - 0.18, y - 0.3, right + 0.18, y + 4.3)
        top = y + 4.6
    d.box("NWell", x0 - 1.8, y0 - 0.31, right + 1.8, top)

    # pg_pass line joining the rows' gate bars
    d.box("Metal3", x0 - 1.35, y0 + 4.0, x0 - 1.05, top)
    feet.append(Terminal("pg_pass", x0 - 1.2, y0 + 4.33))

    # straps
    # VPASS over the left half, VOUT over the right, each 14 um of Metal3 for 28 mA at the LEF's 2 mA/um, with Via2
    # on every stripe under them (each row's 1.7 um stripe takes 60 cuts of 0.4 mA). They leave a gap over MPr.
    replica = snap(x0 + activ_width(0.13, 1) + activ_width(0.13, 25) + 2 * TILE_GAP)
    vpass = (x0, y0, replica - 0.6, top)
    vout = (snap(replica + activ_width(0.13, 1) + TILE_GAP), y0, right, top)
    for left, bottom, strap_right, strap_top in (vpass, vout):
        d.box("Metal3", left, bottom, strap_right, strap_top)
    for row in range(10):
        y = snap(y0 + row * PASS_ROW)
        d.vias("Metal2", "Metal3", vpass[0] + 0.2, y + 0.1, vpass[2] - 0.2, y + 1.8)
        d.vias("Metal2", "Metal3", vout[0] + 0.2, y + 2.2, vout[2] - 0.2, y + 3.8)
    return {"vpass": vpass, "vout": vout}, feet


def split(row, width, length, fingers, parts, a, b, g):
    """A long device drawn as parts in parallel, a tie before each, so that no active lies 20 um from a tie."""
    for _ in range(parts):
        row.tap()
        row.mos(width / parts, length, fingers // parts, a, b, g)


def analog(d):
    """The buffer, sink, biases and shift replica in rows, each with its channel, joined by the spine.
    Gives the spine, the link channel's tracks, which run on to the pass device and the array, and the rows'
    right end."""
    spine = Spine(d, NETS)
    y, link, right = 0.0, None, 0.0

    def close(row, ends=None):
        nonlocal y, right
        right = max(right, row.x)
        tracks = row.close(ends)
        spine.join(tracks)
        y = snap(row.channel_top + 1.5)
        return tracks

    # shift compensation
    row = Row(d, y)
    row.capacitor(40, "shc", "vss")
    close(row)

    # resistors outside the FVF, matched pairs side by side
    # Bent resistors carry their PCell's leg length l; with b bends the kit's model takes
    # (b + 1) l + b (2 w / 1.85 + ps) as the length, the schematic's value.
    row = Row(d, y + 1.0)
    row.resistor("rhigh", 0.5, 22.4, 3, "gbias", "gpu")
    row.resistor("rppd", 2, 23.955, 2, "fvf_c1", "vss")
    row.resistor("rppd", 2, 23.955, 2, "sh_c1", "c2")
    row.resistor("rppd", 2, 23.955, 2, "c2", "vss")
    row.resistor("rppd", 0.5, 23.575, 1, "ds", "dtap")
    row.resistor("rppd", 0.5, 28.12, 4, "dtap", "vss")
    row.resistor("rhigh", 0.5, 23.97, 2, "sa", "tail")
    row.resistor("rhigh", 0.5, 23.97, 2, "sb", "tail")
    close(row)

    # class-AB pull-up, adaptive load, bias sources and the shift's slice and amplifier load
    row = Row(d, y, "vin")
    row.tap()
    row.mos(32, 0.13, 8, "vin", "pg", "gbias")
    row.mos(32, 0.13, 8, "pu", "pg", "gpu")
    row.mos(32, 0.13, 8, "vin", "pu", "pg")
    row.mos(20, 0.13, 5, "vin", "pg", "pg")
    row.mos(8, 0.13, 2, "vin", "gbias", "gbias")
    row.tap()
    row.mos(8, 0.13, 2, "vin", "ds", "pg_copy")
    row.mos(1, 1, 1, "vin", "da", "da")
    row.mos(1, 1, 1, "vin", "shc", "da")
    split(row, 32, 4, 8, 2, "vin", "pw", "pw")
    row.tap()
    row.mos(16, 4, 4, "vin", "nw", "pw")
    row.mos(16, 4, 4, "vin", "nlong", "pw")
    row.tap()
    close(row)

    # the follower's sinks, main and copy interleaved, just under the FVF's row so that d stays short
    for pattern in ("MCMM", "MCMC", "MMCM"):
        row = Row(d, y)
        for part in pattern:
            row.tap()
            row.mos(9.6, 8, 3, "vss", "fvf_d" if part == "M" else "sh_d", "nlong")
        row.tap()
        close(row)

    # the FVF's fast nodes together: M1, the follower with its shift resistor, its pull-down, the sink, damping
    # and kick capacitor, and the copy's follower and resistors beside them
    row = Row(d, y, "vout")
    row.tap()
    row.mos(64, 0.26, 16, "vout", "x", "vg1")
    row.run("p1")
    row.tap()
    row.mos(32, 0.13, 8, "p1", "fvf_d", "x")
    row.run(None)
    row.tap()
    row.mos(9, 0.13, 2, "vss", "pg", "fvf_d")
    row.mos(24, 2, 6, "vss", "x", "nw")
    row.tap()
    row.resistor("rppd", 1, 10.055, 1, "x", "vss")
    row.resistor("rppd", 0.5, 28.215, 3, "pg", "p1_shift")
    row.resistor("rppd", 0.5, 28.425, 1, "vin", "pg")
    row.resistor("rppd", 0.5, 28.215, 3, "r1", "sh_p1")
    row.resistor("rppd", 0.5, 28.215, 3, "pg_copy", "r1")
    row.resistor("rppd", 0.5, 28.425, 1, "vin", "pg_copy")
    row.capacitor(7, "fvf_d", "gpu")
    row.mos(4.5, 0.13, 1, "vss", "pg_copy", "sh_d")
    row.run("sh_p1")
    row.tap()
    row.mos(16, 0.13, 4, "sh_p1", "sh_d", "x_ref")
    link = close(row, {"pg": 0.0, "vout": 0.0, "vss": 0.0})

    # shift sources over the FVF's row, the main parts in two rows and the copy's in a third
    for pattern in ("MMMM", "MMMM", "CCCC"):
        row = Row(d, y, "vin")
        for part in pattern:
            row.tap()
            row.mos(20, 4, 5, "vin", "p1" if part == "M" else "sh_p1", "pw")
        row.tap()
        close(row)

    # shift sinks, main first, and the long-channel diodes
    row = Row(d, y)
    for net_b, net_a in (("p1", "fvf_c1"), ("p1", "fvf_c1"), ("sh_p1", "sh_c1")):
        row.tap()
        row.mos(24, 3, 6, net_a, net_b, "shc_copy")
    row.tap()
    close(row)
    row = Row(d, y)
    split(row, 19.2, 8, 6, 2, "vss", "nlong", "nlong")
    row.tap()

    # bias mirrors and the shift amplifier
    row.mos(8, 2, 4, "vss", "nw", "nw")
    row.mos(2, 2, 1, "vss", "pw", "nb")
    row.mos(0.5, 2, 1, "vss", "gbias", "nb")
    row.mos(0.5, 2, 1, "vss", "tail", "nb")
    row.tap()
    row.mos(4, 1, 1, "sa", "da", "dtap")
    row.mos(4, 1, 1, "sb", "shc", "vref_f")
    row.tap()
    close(row)

    spine.close()
    return spine, link, right


NETS = ["x", "fvf_d", "pg", "vg1", "gpu", "pu", "gbias", "p1", "p1_shift", "nw", "nlong", "pw", "sh_d", "pg_copy", "sh_p1",
        "x_ref", "shc_copy", "shc", "fvf_c1", "sh_c1", "c2", "ds", "dtap", "r1", "tail", "sa", "sb", "da", "vref_f",
        "nb", "vout", "vin", "vss"]
PORTS = ["vin", "vss", "vg1", "x", "x_ref", "vref_f", "shc", "shc_copy", "nb", "p1", "p1_shift"]


# switch array
# columns left to right (um)
VSS_STRAP = (0.0, 2.0)
REL_LINE = 2.5
PTAP = 3.4
DRIVER_NMOS = 4.8
DRIVER_WELL = (7.7, 14.6)
DRIVER_PMOS = 8.1
VIN_LINE = 13.4
JOGS = (15.7, 16.3, 15.1)
COARSE_LINE = 17.0
NTAP_LEFT = 22.2
UNIT = 24.2
SLOT = 1.6
# The two straps are wider than 10 um, so they keep 0.6 um apart (M3.f). The kit's deck does not report a
# space between two such wide lines, which scripts/wide_metal_space.py checks.
VARRAY_STRAP = (45.7, 58.7)
VOUT_STRAP = (59.3, 72.3)

# rows bottom to top (um)
BAND = 9.4
ROWS = 10
UNIT_Y = 6.8
GATE_PITCH = 0.6
STRIPS = (1.2, 5.0, 7.8)

LINE = 0.29
FINGER = 0.51


def track_y(t):
    """Lower edge of gate track t below a row, track 0 nearest the units."""
    return -1.2 - GATE_PITCH * t


def line_x(p):
    return COARSE_LINE + 0.8 * p


def via1(d, cell, x, y):
    """Via1 with its lower left corner at x, y."""
    d.box("Via1", x, y, x + 0.19, y + 0.19, cell)


def via2(d, cell, x, y):
    d.box("Via2", x, y, x + 0.19, y + 0.19, cell)


def column_via(d, cell, x, y):
    """Via1 on the Metal1 column of a finger row, with the column widened to hold it."""
    d.box("Metal1", x - 0.025, y - 0.05, x + 0.185, y + 0.24, cell)
    via1(d, cell, x - 0.015, y)


def gate_pads(d, cell, x, y, fingers, level):
    """Poly, contacts, Metal1 and Via1 below the listed fingers; level 1 or 2 sets the depth."""
    top = -0.25 if level == 1 else -0.7
    centres = [x + 0.405 + FINGER * f for f in fingers]
    for c in centres:
        d.box("GatPoly", c - 0.065, y - 0.18, c + 0.065, y + top, cell)
        d.box("Cont", c - 0.08, y + top - 0.23, c + 0.08, y + top - 0.07, cell)
        via1(d, cell, c - 0.095, y + top - 0.245)
    d.box("GatPoly", centres[0] - 0.15, y + top - 0.3, centres[-1] + 0.15, y + top, cell)
    d.box("Metal1", centres[0] - 0.16, y + top - 0.3, centres[-1] + 0.16, y + top, cell)
    return centres[-1] + 0.15


def array_unit(d, cell, x, y, track=None):
    """One array unit with its gate dropped to track; without a track it is a dummy on vin."""
    d.place(d.pcell("pmos", w="3.5u", l="0.13u", ng=2), x, y, cell)

    # gate contact beyond the lower end
    d.box("GatPoly", x + 0.34, y - 0.48, x + 0.98, y - 0.18, cell)
    d.box("Cont", x + 0.58, y - 0.41, x + 0.74, y - 0.25, cell)

    # sources up to the vin bar
    # A unit carries 25 mA / 96 = 0.26 mA. Each source column of 0.21 um Metal1 (1 mA/um) takes half, one Via1
    # and one Via2 of 0.4 mA each.
    d.box("Metal1", x + 0.045, y, x + 0.255, y + 2.35, cell)
    d.box("Metal1", x + 1.065, y, x + 1.275, y + 2.35, cell)
    via1(d, cell, x + 0.055, y + 2.055)
    via1(d, cell, x + 1.075, y + 2.055)
    via2(d, cell, x + 0.3, y + 2.055)
    via2(d, cell, x + 0.83, y + 2.055)

    if track is None:
        d.box("Metal1", x + 0.52, y, x + 0.8, y + 2.35, cell)
        d.box("Metal1", x + 0.045, y - 0.48, x + 0.765, y, cell)
        return

    # drain to the vout stripe
    # 0.28 um of Metal1 at 1 mA/um and three Via1 of 0.4 mA for the unit's 0.26 mA
    d.box("Metal1", x + 0.52, y, x + 0.8, y + 1.75, cell)
    for v in (0.2, 0.68, 1.16):
        via1(d, cell, x + 0.565, y + v)

    # gate down to its track
    d.box("Metal1", x + 0.555, y + track - 0.045, x + 0.765, y - 0.2, cell)
    via1(d, cell, x + 0.565, y + track + 0.005)


def driver_fine(d, cell, y, jog, track):
    """Nand of on and rel_n driving one fine unit; returns the on line's box."""
    d.place(d.pcell("nmos", w="2u", l="0.13u", ng=2), DRIVER_NMOS, y, cell)
    d.place(d.pcell("pmos", w="1u", l="0.13u", ng=2), DRIVER_PMOS, y, cell)
    gate_pads(d, cell, DRIVER_NMOS, y, [0], 1)
    gate_pads(d, cell, DRIVER_NMOS, y, [1], 2)
    gate_pads(d, cell, DRIVER_PMOS, y, [0], 1)
    rel_end = gate_pads(d, cell, DRIVER_PMOS, y, [1], 2)
    on = (0.0, y - 0.5, DRIVER_PMOS + 0.605, y - 0.3)
    d.box("Metal2", *on, cell)
    d.box("Metal2", REL_LINE - 0.05, y - 0.95, rel_end + 0.05, y - 0.75, cell)
    via2(d, cell, REL_LINE + 0.05, y - 0.945)

    # output: nmos drain and both pmos drains
    for x in (DRIVER_NMOS + 0.07, DRIVER_PMOS + 0.07, DRIVER_PMOS + 1.09):
        column_via(d, cell, x, y + 0.105)
    d.box("Metal2", DRIVER_NMOS + 0.005, y + 0.1, jog + 0.34, y + 0.3, cell)
    d.box("Metal3", jog, y + track - 0.045, jog + LINE, y + 0.345, cell)
    via2(d, cell, jog + 0.05, y + 0.105)
    via2(d, cell, jog + 0.05, y + track + 0.005)
    supplies(d, cell, y, 1.0, [2], [1])
    return on


def driver_coarse(d, cell, y, jog, line, level):
    """The coarse nand on 2 um fingers, nmos columns g, n1, vss, n1, g and pmos columns vin and g in turn."""
    d.place(d.pcell("nmos", w="8u", l="0.13u", ng=4), DRIVER_NMOS, y, cell)
    d.place(d.pcell("pmos", w="16u", l="0.13u", ng=8), DRIVER_PMOS, y, cell)
    gate_pads(d, cell, DRIVER_NMOS, y, [0], 1)
    gate_pads(d, cell, DRIVER_NMOS, y, [3], 1)
    gate_pads(d, cell, DRIVER_NMOS, y, [1, 2], 2)
    gate_pads(d, cell, DRIVER_PMOS, y, [0, 1, 2, 3], 1)
    rel_end = gate_pads(d, cell, DRIVER_PMOS, y, [4, 5, 6, 7], 2)
    on = (0.0, y - 0.5, DRIVER_PMOS + 0.405 + 3 * FINGER + 0.2, y - 0.3)
    d.box("Metal2", *on, cell)
    d.box("Metal2", REL_LINE - 0.05, y - 0.95, rel_end + 0.05, y - 0.75, cell)
    via2(d, cell, REL_LINE + 0.05, y - 0.945)

    # output: outer nmos columns and odd pmos columns
    for x in [DRIVER_NMOS + 0.07, DRIVER_NMOS + 0.07 + 4 * FINGER] + [DRIVER_PMOS + 0.07 + FINGER * k for k in (1, 3, 5, 7)]:
        column_via(d, cell, x, y + 0.105)
    d.box("Metal2", DRIVER_NMOS + 0.005, y + 0.1, jog + 0.34, y + 0.3, cell)
    d.box("Metal3", jog, y + 0.055, jog + LINE, y + level + 0.245, cell)
    via2(d, cell, jog + 0.05, y + 0.105)
    via2(d, cell, jog + 0.05, y + level + 0.005)
    d.box("Metal2", jog - 0.05, y + level, line + 0.34, y + level + 0.2, cell)
    via2(d, cell, line + 0.05, y + level + 0.005)

    # series node between the two nmos halves
    for x in (DRIVER_NMOS + 0.07 + FINGER, DRIVER_NMOS + 0.07 + 3 * FINGER):
        column_via(d, cell, x, y + 1.005)
    d.box("Metal2", DRIVER_NMOS + 0.07 + FINGER - 0.085, y + 1.0, DRIVER_NMOS + 0.07 + 3 * FINGER + 0.245, y + 1.2, cell)
    supplies(d, cell, y, 2.0, [2], [0, 2, 4, 6, 8])
    return on


def supplies(d, cell, y, height, nmos_vss, pmos_vin):
    """Substrate tap, vss rail to the strap and vin rail to the vin line above a driver."""
    rail = (y + height + 0.25, y + height + 0.55)
    d.place(d.pcell("ptap1", w="1u", l="1u"), PTAP, y, cell)
    d.box("Metal1", PTAP + 0.08, y + 0.9, PTAP + 0.92, rail[1], cell)
    d.box("Metal1", 0.3, rail[0], DRIVER_NMOS + 0.07 + FINGER * max(nmos_vss) + 0.16, rail[1], cell)
    d.vias("Metal1", "Metal3", 0.3, rail[0], 1.7, rail[1], cell)
    for k in nmos_vss:
        d.box("Metal1", DRIVER_NMOS + 0.07 + FINGER * k, y + height, DRIVER_NMOS + 0.23 + FINGER * k, rail[1], cell)
    for k in pmos_vin:
        d.box("Metal1", DRIVER_PMOS + 0.07 + FINGER * k, y, DRIVER_PMOS + 0.23 + FINGER * k, rail[1], cell)
    d.box("Metal1", DRIVER_PMOS + 0.07 + FINGER * min(pmos_vin), rail[0], VIN_LINE, rail[1], cell)


def array_row(d, cell, r):
    """Ten units between two dummies, slot c on gate (c + r) mod 10: coarse groups 0 to 7, then two fine units."""
    y = r * BAND + UNIT_Y
    right = UNIT + SLOT * 11 + 1.32
    d.box("NWell", NTAP_LEFT - 0.3, y - 0.6, right + 2.3, y + 2.5, cell)
    for x in (NTAP_LEFT, right + 1.0):
        d.place(d.pcell("ntap1", w="1u", l="1u"), x, y + 0.4, cell)
        d.box("Metal1", x + 0.08, y + 1.3, x + 0.92, y + 2.35, cell)

    # vin bar, row stripe and vout stripe
    # vin: Metal3 3.2 um at 2 mA/um carries 6.4 mA, the row 10/96 of 25 mA or 2.6 mA
    d.box("Metal1", VIN_LINE, y + 1.95, right + 1.92, y + 2.35, cell)
    d.box("Metal2", UNIT, y + 1.95, right, y + 2.35, cell)
    d.box("Metal3", UNIT - 0.4, y - 0.6, VARRAY_STRAP[0], y + 2.6, cell)
    # vout: Metal2 1.9 um at 2 mA/um carries 3.8 mA for the row's 2.6 mA
    d.box("Metal2", UNIT - 0.2, y - 0.4, VOUT_STRAP[1], y + 1.5, cell)
    # vout: 104 Via2 of 0.4 mA each into the strap
    d.vias("Metal2", "Metal3", VOUT_STRAP[0] + 0.2, y - 0.4, VOUT_STRAP[1] - 0.2, y + 1.5, cell)

    for s in range(12):
        x = UNIT + SLOT * s
        p = (s - 1 + r) % 10
        if s in (0, 11) or (p >= 8 and r >= 8):
            array_unit(d, cell, x, y)
            continue
        t = track_y(p)
        array_unit(d, cell, x, y, t)
        left = line_x(p) if p < 8 else JOGS[p - 8]
        d.box("Metal2", left - 0.05, y + t, x + 0.805, y + t + 0.2, cell)
        if p < 8:
            via2(d, cell, left + 0.05, y + t + 0.005)


def array_straps(d, cell):
    """Vertical straps, lines and wells over the whole height; returns the strap boxes."""
    top = ROWS * BAND
    boxes = {
        "vss": ("Metal3", (VSS_STRAP[0], 0.0, VSS_STRAP[1], top)),
        # 25 mA at 2 mA/um needs 12.5 um of Metal3, drawn 13 um
        "vin": ("Metal3", (VARRAY_STRAP[0], 0.0, VARRAY_STRAP[1], top)),
        "vout": ("Metal3", (VOUT_STRAP[0], 0.0, VOUT_STRAP[1], top)),
    }
    for layer, box in boxes.values():
        d.box(layer, *box, cell)
    d.box("Metal3", REL_LINE, 0.0, REL_LINE + LINE, top, cell)
    d.box("Metal1", VIN_LINE, 0.0, VIN_LINE + 0.84, top, cell)
    d.box("NWell", DRIVER_WELL[0], 0.0, DRIVER_WELL[1], top, cell)
    for r in range(ROWS):
        d.place(d.pcell("ntap1", w="1u", l="1u"), VIN_LINE - 0.08, r * BAND + 4.0, cell)
    for p in range(8):
        d.box("Metal3", line_x(p), UNIT_Y + track_y(p) - 0.05,
              line_x(p) + LINE, (ROWS - 1) * BAND + UNIT_Y + track_y(p) + 0.25, cell)

    # rel_n pin above the last driver
    rel = (0.0, 9 * BAND + 2.0, REL_LINE + 0.34, 9 * BAND + 2.2)
    d.box("Metal2", *rel, cell)
    via2(d, cell, REL_LINE + 0.05, rel[1] + 0.005)
    boxes["rel_n"] = ("Metal2", rel)
    return boxes


def array(d, cell):
    """The whole ldo_array; returns the layer and box (um) of each strap and pin."""
    pins = array_straps(d, cell)
    for r in range(ROWS):
        array_row(d, cell, r)
    for r in range(8):
        y = r * BAND
        pins[f"coarse_on{r}"] = ("Metal2", driver_coarse(d, cell, y + STRIPS[0], JOGS[2], line_x(r),
                                                         UNIT_Y + 0.3 - STRIPS[0]))
        for k in (0, 1):
            track = UNIT_Y + track_y(8 + k) - STRIPS[1 + k]
            pins[f"fine_on{2 * r + k}"] = ("Metal2", driver_fine(d, cell, y + STRIPS[1 + k], JOGS[k], track))
    return pins


def link(d, tracks, net, x, y):
    """A Metal3 drop from (x, y) to the link channel's track of net."""
    track, end = tracks[net]
    d.box("Metal2", end - 0.2, track - TRACK / 2, x + 0.3, track + TRACK / 2)
    d.box("Metal3", x - STUB / 2, y, x + STUB / 2, track - STUB / 2 if track < y else track + STUB / 2)
    d.box("Via2", x - CUT / 2, track - CUT / 2, x + CUT / 2, track + CUT / 2)


def draw(d):
    spine, tracks, right = analog(d)
    lowest, highest = min(y for y, _ in tracks.values()), max(y for y, _ in tracks.values())

    # array right of the rows, below the link channel
    cell = d.layout.create_cell("ldo_array")
    pins = array(d, cell)
    array_x = snap(right + 5.0)
    array_y = snap(lowest - 2.0 - ROWS * BAND)
    d.place(cell, array_x, array_y)
    pins = {net: (layer, (x1 + array_x, y1 + array_y, x2 + array_x, y2 + array_y)) for net, (layer, (x1, y1, x2, y2)) in pins.items()}

    # pass device above it, the two VOUT straps in line
    pass_x = snap(pins["vout"][1][2] - 30.42)
    pass_y = snap(highest + 2.0)
    straps, feet = pass_device(d, pass_x, pass_y)
    vout = (max(straps["vout"][0], pins["vout"][1][0]), pins["vout"][1][3], straps["vout"][2], pass_y)
    d.box("Metal3", *vout)
    link(d, tracks, "vout", snap((vout[0] + vout[2]) / 2), vout[1])
    link(d, tracks, "vss", snap(pins["vss"][1][0] + 1.0), pins["vss"][1][3])

    # pg ends beside the pass device's gate line, where the level above joins it to pg_pass
    pg_y, pg_end = tracks["pg"]
    d.box("Metal2", pg_end - 0.2, pg_y - TRACK / 2, pass_x - 2.4, pg_y + TRACK / 2)
    stack(d, pass_x - 2.6, pg_y, "Metal2", "Metal3")

    # ports
    d.label("Metal3", "pg", pass_x - 2.6, pg_y)
    for foot in feet:
        d.label("Metal3", foot.net, foot.x, foot.y)
    for net in PORTS:
        d.label("Metal3", net, spine.x[net], spine.span[net][0])
    for net, (x1, y1, x2, y2) in straps.items():
        d.label("Metal3", net, snap((x1 + x2) / 2), snap((y1 + y2) / 2))
    for net, (layer, (x1, y1, x2, y2)) in pins.items():
        if net != "vout":
            d.label(layer, "varray" if net == "vin" else net, snap(x1 + 0.1 if layer == "Metal2" else (x1 + x2) / 2), snap((y1 + y2) / 2))


if __name__ == "__main__":
    drawing = Drawing("wavdrop_power")
    draw(drawing)
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/wavdrop_power.gds")
