# core: the drawn part of arutrim_csa (csa, fb and trimdac as one top cell `core`), klayout.db with
# the kit's PCells (IHP SG13G2). Run: $PYTHON_EXE layout/core.py [OUT.gds]  (or klayout -b -r
# layout/core.py -rd out=OUT.gds); writes build/layout/core.gds by default.
#
# Plan (architecture, 'Layout'): devices stand in rows, gates vertical; every device terminal goes
# up on a Metal2 stub to a Metal3 track of its net in the channel above its row, and a net in more
# than one channel gets a Metal4 trunk that joins its tracks (the DAC's outputs one trunk for each of
# its two pairs of columns, joined in the switches' channel). Rows from the bottom:
#   dummy DAC units; the DAC: 14 rows of 4 units (B w=0.5u l=20u beside T w=3u l=2u), each row two
#     mirrored pairs whose outputs meet in the pair's middle, every group point-symmetric about the
#     array's centre, the output groups in the middle rows, the reference's 24 units in the outer
#     rows, the steering switches in a row through the middle; dummy DAC units;
#   the mirror in its own n-well on s: row B the 15th diode unit under the output unit, row A the
#     output unit between 2 x 7 diode units, dummy units (shorted to s) at the ends;
#   the servo's NMOS: its bias, the cascoded copy's small devices, the pair M1a M1b M2 M1c M1d (M2
#     under the output unit) and XNb, which stands on a substrate tie along its length;
#   the HBT (the kit's npn13G2 cell from sg13g2_pr.gds, its substrate ring contacted), Ms left of it,
#     Cf right of it, the cascode, a substrate tap; then Rb, Rls and the load: 5 units in one bank
#     centred over the cascode's drain;
#   the servo's long NMOS mirror, each device on a substrate tie along its length; the servo's
#     PMOS, the level shift's sources, Ct, Mf and the CSA's bleed switch (its 6 um height kept out
#     of the load's row); the four rhigh bars of Ms's degeneration; the two integrator capacitors
#     and Csf.
# `in`: the output unit's drain, M2's gate, Q1's base, Ms's drain and Cf's bottom plate stand in one
#   column; `in` takes the lowest track of its three channels (its stubs cross no track) with an
#   empty track above it, and no other trunk runs within 6 um of its trunk or crosses its tracks.
#   Its trunk stands over the HBT's base pad (moved 0.3 um inside the ring's Metal1) and drops on
#   it through Via2 and Via3, so the base has no stub of its own; the emitter's stub climbs 2.2 um
#   from it.
# `amp`: the CSA rows are lined up at their tops (short stubs). Every wire counts, since each fF on
#   amp costs about 3 ps of estimated jitter at slow_hot (a scratch run without amp's wiring):
#   amp's trunk climbs straight from the cascode's drain (it crosses only vss's track); the
#   cascode's two sources join in Metal1 under it and reach the HBT's collector on a Metal2 line
#   under the channel, so no col stub climbs beside amp's; the load is one bank of 5 units (gates
#   in one poly bar with its contact at the bank's right end, sources on a Metal1 rail between a
#   well tap at each end, vdd's only stub at the left) whose drains alone climb, centred on the
#   trunk, with Rls's amp end next to it; no other trunk crosses amp's tracks, and bl's and col's
#   trunks and vpl's track stay off them. Metal5 for in and amp was tried and was worse (a wire's
#   fringe to the substrate is about 60 aF/um on every metal; the via pads add length).
#   ifb, s and amp each have an empty track below them.
# Folded resistors (rhigh b=6, rppd b=2): the PCell's l is one segment; l is chosen so that the
#   length LVS reads, (b + 1) l + 1.18 um a bend, and the model's, (b + 1) l + (2 weff / 1.85 + ps)
#   a bend, lie within 1 % of the schematic's (+0.7 / -0.7 % for the rhigh, +0.6 / -0.6 % for Rb).
import os
import sys

try:
    import pya as db  # inside klayout -b -r
except ImportError:
    import klayout.db as db

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KTECH = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout", "tech")
os.environ.setdefault("KLAYOUT_PATH", KTECH)
sys.path += [os.path.join(KTECH, "..", "python"),
             os.path.join(KTECH, "..", "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCell library

try:
    OUT = out  # noqa: F821  (klayout -rd out=...)
except NameError:
    OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("core")

L = {name: ly.layer(l, d) for name, (l, d) in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "psd": (14, 0),
    "m3pin": (30, 2), "m3txt": (30, 25)}.items()}


def nm(v):
    """um -> database units on the 5 nm grid"""
    return int(round(v * 200.0)) * 5


def box(layer, x0, y0, x1, y1):
    top.shapes(L[layer]).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


_pcells = {}


def pcell(kind, **p):
    key = (kind, tuple(sorted(p.items())))
    if key not in _pcells:
        c = ly.create_cell(kind, "SG13_dev", {k: str(v) for k, v in p.items()})
        if c is None:
            raise RuntimeError("PCell %s %s not made" % (kind, p))
        _pcells[key] = c
    return _pcells[key]


def shapes_um(cell, layer):
    out = []
    for s in cell.shapes(L[layer]).each():
        if s.is_text():
            continue
        b = s.bbox()
        out.append((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
    return sorted(set(out))


# ---------------------------------------------------------------------------------------------
# items: each draws itself at (x, y) (its lower left), and returns stubs (net, x, y_bottom) and
# its top; stubs are Metal2 lines 0.2 um wide that climb to their net's track.
STUB_W = 0.2


class Item:
    well = None  # bulk net of a PMOS (its n-well)
    ntype = False  # NMOS: wants substrate taps near it
    m4 = ()  # Metal4 obstacles (x0, y0, x1, y1), local

    def __init__(self):
        self.stubs = []

    def offset(self, net):
        return 0.0


def via1_pad(x, ytop):
    """Metal1 pad 0.21 x 0.45 (its minimum area) under a Via1 whose top is ytop - 0.05; returns
    the stub's bottom"""
    box("m1", x - 0.105, ytop - 0.45, x + 0.105, ytop)
    box("via1", x - 0.095, ytop - 0.24, x + 0.095, ytop - 0.05)
    return ytop - 0.29


class Mos(Item):
    """sg13_lv MOS from the kit's PCell. nets: (d, g, s, b); strips alternate s, d, s, ... from the
    left. The gates join in a poly bar above the active area with one contact and Via1."""

    def __init__(self, kind, w, l, ng, d, g, s, b, name="", gate_out=False, tie=False):
        super().__init__()
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.tie = 0.7 if tie else 0.0  # height of the substrate tie drawn under the device
        assert not tie or (kind == "nmos" and s == b == "vss"), "a tie joins a grounded source"
        self.d, self.g, self.s, self.b = d, g, s, b
        self.name = name
        self.cell = pcell(kind, w="%gu" % w, l="%gu" % l, ng=ng)
        act = shapes_um(self.cell, "activ")
        self.act = max(act, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.atop = max(b[3] for b in act)
        m1 = shapes_um(self.cell, "m1")
        self.strips = sorted(set(m1), key=lambda b: b[0])
        self.gates = sorted(set(b for b in shapes_um(self.cell, "poly")), key=lambda b: b[0])
        if kind == "pmos":
            self.well = b
        else:
            self.ntype = True
        x0 = min(b[0] for b in act)
        self.dx = -x0  # the PCell's active area starts at x=0
        gl = self.gates[0]
        # gate stub: over the first gate if it is long enough, else right of the device
        if (gl[2] - gl[0]) >= 0.5 and not gate_out:
            self.gx = (gl[0] + gl[2]) / 2
            self.width = self.act[2] + 0.0
        else:
            self.gx = self.act[2] + 0.5
            self.width = self.gx + 0.25
        self.height = self.atop + 0.22 + 0.46 + self.tie

    def offset(self, net):
        """local x of this device's first stub on `net`"""
        for i, st in enumerate(self.strips):
            if (self.s if i % 2 == 0 else self.d) == net:
                return self.dx + (st[0] + st[2]) / 2
        return self.dx + self.gx

    def place(self, x, y, nostub=(), gate=True):
        nostub = nostub or getattr(self, "nostub", ())
        ox, oy = x + self.dx, y + 0.31 + self.tie
        top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(nm(ox), nm(oy))))
        if self.tie:
            # A long NMOS gets a substrate tie along its whole length, joined to its source in
            # Metal1, because its middle lies over 20 um from the row's taps (LU.b).
            ty = y + 0.31
            tap = pcell("ptap1", w="%gu" % (self.act[2] - self.act[0]), l="0.36u")
            top.insert(db.CellInstArray(tap.cell_index(), db.Trans(nm(ox + self.act[0]), nm(ty))))
            st = self.strips[0]
            box("m1", ox + st[0], ty + 0.05, ox + st[2], oy + st[1] + 0.01)
        for i, st in enumerate(self.strips):
            net = self.s if i % 2 == 0 else self.d
            cx = ox + (st[0] + st[2]) / 2
            if i in nostub:
                continue
            yb = via1_pad(cx, oy + st[3])
            self.stubs.append((net, cx, yb))
        # poly bar and gate contact
        yb = oy + self.atop + 0.22
        gx0 = ox + self.gates[0][0]
        gx1 = ox + max(self.gates[-1][2], self.gx + 0.15)
        for g in self.gates:
            box("poly", ox + g[0], oy + g[3] - 0.02, ox + g[2], yb + 0.01)
        box("poly", gx0, yb, gx1, yb + 0.3)
        self.bar = (gx0, yb, gx1, yb + 0.3)
        gx = ox + self.gx
        if gate:
            box("poly", gx - 0.15, yb, gx + 0.15, yb + 0.3)
            box("cont", gx - 0.08, yb + 0.07, gx + 0.08, yb + 0.23)
            box("m1", gx - 0.105, yb + 0.005, gx + 0.105, yb + 0.455)
            box("via1", gx - 0.095, yb + 0.055, gx + 0.095, yb + 0.245)
            self.stubs.append((self.g, gx, yb + 0.005))
        # the well's extent (local to the row)
        self.box = (x, y, x + self.width + self.dx, y + 0.31 + self.height)
        self.act_abs = (ox, oy, ox + self.act[2], oy + self.atop)


class Tap(Item):
    """substrate tap (the kit's ptap1, 1 um x 1 um) or well tap (the same drawn by hand in the
    n-well: the ntap1 PCell's nBuLay fails NBL.a), one stub"""

    def __init__(self, kind, net):
        super().__init__()
        self.kind, self.net = kind, net
        if kind == "ptap1":
            self.cell = pcell(kind, w="1u", l="1u")
        self.width, self.height = 1.0, 1.0
        if kind == "ntap1":
            self.well = net

    def offset(self, net):
        return 0.74

    def place(self, x, y, stub=True):
        ox, oy = x + 0.24, y + 0.24
        if self.kind == "ptap1":
            top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(nm(ox), nm(oy))))
        else:
            box("activ", ox, oy, ox + 1, oy + 1)
            box("nwell", ox - 0.24, oy - 0.24, ox + 1.24, oy + 1.24)
            box("m1", ox + 0.08, oy + 0.08, ox + 0.92, oy + 0.92)
            for cx in (0.29, 0.71):
                for cy in (0.29, 0.71):
                    box("cont", ox + cx - 0.08, oy + cy - 0.08, ox + cx + 0.08, oy + cy + 0.08)
        if stub:
            box("via1", ox + 0.405, oy + 0.655, ox + 0.595, oy + 0.845)
            self.stubs.append((self.net, ox + 0.5, oy + 0.605))
        self.width = 1.48
        self.box = (x, y, x + 1.48, y + 1.48)
        self.act_abs = (ox, oy, ox + 1, oy + 1)


class LoadBank(Item):
    """the CSA's load: n copies of one PMOS (drain d, gate g, source and well vdd) side by side in
    one n-well, so that only their drains climb: the gates join in one poly bar with one contact at
    the right, the sources in a Metal1 rail under the row between a well tap at each end (the left
    one with the only vdd stub); the gate's and vdd's stubs stand at the two ends, so neither track
    runs along the drains'"""

    def __init__(self, n, w, l, ng, d, g, vdd="vdd", gap=0.8):
        super().__init__()
        self.devs = [Mos("pmos", w, l, ng, d, g, vdd, vdd) for _ in range(n)]
        self.d, self.g, self.vdd, self.gap = d, g, vdd, gap
        self.well = vdd
        self.tapl, self.tapr = Tap("ntap1", vdd), Tap("ntap1", vdd)
        m = self.devs[0]
        self.pitch = m.act[2] + gap
        self.x0 = 1.48 + 0.9  # the first device's active area
        self.width = self.x0 + n * self.pitch - gap + 1.1 + 1.48
        self.yo = 0.93  # the devices' origin above the item's bottom (the rail under them)
        self.height = self.yo + m.atop + 0.22 + 0.46

    def offset(self, net):
        m = self.devs[0]
        return self.x0 + m.offset(net) - m.dx

    def place(self, x, y):
        m = self.devs[0]
        # drains only: the source strips (even) get no stub
        src = tuple(i for i in range(len(m.strips)) if i % 2 == 0)
        for k, d in enumerate(self.devs):
            d.place(x + self.x0 + k * self.pitch - d.dx, y + self.yo - 0.31, nostub=src, gate=False)
            self.stubs += d.stubs
        oy = y + self.yo
        psd = shapes_um(m.cell, "psd")[0]  # one pSD over the units (their gaps are under pSD.b)
        box("psd", self.devs[0].act_abs[0] + psd[0], oy + psd[1], self.devs[-1].act_abs[0] + psd[2], oy + psd[3])
        ry0, ry1 = oy - 0.58, oy - 0.38  # the vdd rail
        for d in self.devs:
            ox = d.act_abs[0]
            for i in src:
                st = m.strips[i]
                box("m1", ox + st[0], ry0, ox + st[2], oy + st[1] + 0.05)
        self.tapl.place(x, y)
        xr = x + self.x0 + len(self.devs) * self.pitch - self.gap + 1.1
        self.tapr.place(xr, y, stub=False)
        box("m1", x + 0.32, ry0, xr + 1.16, ry1)
        # the gates: one poly bar over all, its contact right of the last device
        b0, b1 = self.devs[0].bar, self.devs[-1].bar
        gx = self.devs[-1].act_abs[2] + 0.5
        box("poly", b0[0], b0[1], gx + 0.15, b0[3])
        box("cont", gx - 0.08, b0[1] + 0.07, gx + 0.08, b0[1] + 0.23)
        box("m1", gx - 0.105, b0[1] + 0.005, gx + 0.105, b0[1] + 0.455)
        box("via1", gx - 0.095, b0[1] + 0.055, gx + 0.095, b0[1] + 0.245)
        self.stubs = self.tapl.stubs + self.stubs + [(self.g, gx, b0[1] + 0.005)]
        self.box = (x, y, x + self.width, y + self.height)
        self.act_abs = (x + 0.24, y + 0.24, xr + 1.24, max(d.act_abs[3] for d in self.devs))


class Res(Item):
    """rhigh / rppd of the kit's PCell turned to lie along x, straight or folded in b + 1 segments
    of l each (b even, so the terminals are at opposite ends): nets (left, right). A folded bar's l
    is chosen so that the kit's LVS length ((b + 1) l + 1.18 um a bend) and the model's
    ((b + 1) l + (2 weff / 1.85 + ps) a bend) lie within 1 % of the schematic's, one over, one under."""

    def __init__(self, kind, w, l, left, right, b=0):
        super().__init__()
        self.cell = pcell(kind, w="%gu" % w, l="%gu" % l, b=b)
        self.left, self.right = left, right
        bb = self.cell.bbox()
        # R90: (x, y) -> (-y, x); the bar then spans x = -top .. -bottom
        self.bb = (bb.left / 1000, bb.bottom / 1000, bb.right / 1000, bb.top / 1000)
        self.width = self.bb[3] - self.bb[1]
        self.height = self.bb[2] - self.bb[0] + 0.3
        self.pins = shapes_um(self.cell, "m1")

    def place(self, x, y):
        ox = x + self.bb[3]  # x' = ox - y_local
        oy = y - self.bb[0]  # y' = oy + x_local
        top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(db.Trans.R90, nm(ox), nm(oy))))
        pins = sorted(((ox - p[3], oy + p[0], ox - p[1], oy + p[2]) for p in self.pins), key=lambda p: p[0])
        for net, p in ((self.left, pins[0]), (self.right, pins[-1])):
            cx = (p[0] + p[2]) / 2
            # pin is about 0.26 (x) by 0.46 (y): the Via1 sits in it
            box("via1", cx - 0.095, p[3] - 0.3, cx + 0.095, p[3] - 0.11)
            box("m1", cx - 0.13, p[1], cx + 0.13, p[3])
            self.stubs.append((net, cx, p[3] - 0.35))
        self.box = (x, y, x + self.width, y + self.height)


def stack_m2_m5(x, y):
    """Via2, Via3, Via4 stacked at (x, y) with 0.4 um pads on Metal2 .. Metal4"""
    for lay in ("m2", "m3", "m4"):
        box(lay, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for v in ("via2", "via3", "via4"):
        box(v, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Cap(Item):
    """cap_cmim (PLUS the top plate on TopMetal1, MINUS the bottom plate on Metal5); both plates
    come down to Metal2 through stacked vias at the cap's upper edge"""

    def __init__(self, w, l, plus, minus):
        super().__init__()
        self.w, self.l, self.plus, self.minus = w, l, plus, minus
        self.cell = pcell("cmim", w="%gu" % w, l="%gu" % l)
        self.width = 0.6 + w + 0.6 + 0.3 + 1.64 + 0.2
        self.height = 0.6 + l + 0.6 + 0.2

    def offset(self, net):
        return 0.25 if net == self.minus else 0.6 + self.w + 0.6 + 0.3 + 0.82

    def place(self, x, y):
        ox, oy = x + 0.6, y + 0.6
        top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(nm(ox), nm(oy))))
        w, l = self.w, self.l
        # bottom plate: stack at the plate's upper left corner
        bx, by = ox - 0.35, oy + l + 0.35
        stack_m2_m5(bx, by)
        self.stubs.append((self.minus, bx, by - 0.2))
        # top plate: a TopMetal1 strip to an island right of the plate
        ix, iy = ox + w + 0.6 + 0.3 + 0.82, oy + l - 0.3
        if w < 1.64 or l < 1.64:  # the strip covers the whole plate (TM1.a)
            iy = oy + l / 2
            box("tm1", ox - 0.06, iy - 0.82, ix + 0.82, iy + 0.82)
        else:
            box("tm1", ox + w / 2, iy - 0.82, ix + 0.82, iy + 0.82)
        box("tv1", ix - 0.21, iy - 0.21, ix + 0.21, iy + 0.21)
        box("m5", ix - 0.31, iy - 0.31, ix + 0.31, iy + 0.31)
        stack_m2_m5(ix, iy)
        self.stubs.append((self.plus, ix, iy - 0.2))
        self.m4 = [(bx - 0.2, by - 0.2, bx + 0.2, by + 0.2), (ix - 0.2, iy - 0.2, ix + 0.2, iy + 0.2)]
        self.box = (x, y, x + self.width, y + self.height)


class Npn(Item):
    """the kit's npn13G2 cell (sg13g2_pr.gds), Nx=1, with contacts on its substrate ring"""

    def __init__(self, c, b, e, sub):
        super().__init__()
        self.c, self.b, self.e, self.sub = c, b, e, sub
        lib = db.Layout()
        lib.read(os.path.join(PDK, "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
        src = lib.cell("npn13G2")
        self.cell = ly.create_cell("npn13G2")
        self.cell.copy_tree(src)
        self.width, self.height = 6.7, 7.11 + 0.2

    def offset(self, net):
        return 3.35 - 2.1

    def place(self, x, y):
        ox, oy = x + 3.35, y + 3.33
        top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(nm(ox), nm(oy))))
        # substrate ring: the Activ between TRANS (+-2.45, -2.43..2.88) and the outer edge
        # (+-3.15, -3.13..3.58); contacts every 0.5 um on its four sides, Metal1 over them
        bands = [(-3.04, -3.02, 3.04, -2.54), (-3.04, 2.99, 3.04, 3.47),
                 (-3.04, -2.54, -2.56, 2.99), (2.56, -2.54, 3.04, 2.99)]
        for b in bands:
            box("m1", ox + b[0], oy + b[1], ox + b[2], oy + b[3])
            cx0, cy0, cx1, cy1 = b
            if cx1 - cx0 < 1:
                cy0, cy1 = cy0 + 0.25, cy1 - 0.25
            nx = max(1, int((cx1 - cx0 - 0.16) / 0.5) + 1)
            ny = max(1, int((cy1 - cy0 - 0.16) / 0.5) + 1)
            for i in range(nx):
                for j in range(ny):
                    xc = (cx0 + cx1) / 2 + (i - (nx - 1) / 2) * 0.5
                    yc = (cy0 + cy1) / 2 + (j - (ny - 1) / 2) * 0.5
                    box("cont", ox + xc - 0.08, oy + yc - 0.08, ox + xc + 0.08, oy + yc + 0.08)
        # collector: Via1 on the C strip (-0.975..0.975, 1.02..1.26)
        box("via1", ox + 0.505, oy + 1.045, ox + 0.695, oy + 1.235)
        self.stubs.append((self.c, ox + 0.6, oy + 0.995))
        # emitter: its Metal2 (-0.925..0.925, -0.77..0.785) climbs at x = +0.1, 2.2 um from the base's
        # stub
        self.stubs.append((self.e, ox + 0.1, oy + 0.5))
        # base: the B strip (-0.925..0.925, -1.25..-1.01) runs left to a Via1 pad at x = -2.1, 0.3 um
        # inside the ring's Metal1; in's trunk comes down over it
        box("m1", ox - 2.25, oy - 1.25, ox - 0.9, oy - 1.01)
        box("via1", ox - 2.195, oy - 1.225, ox - 2.005, oy - 1.035)
        self.base = (ox - 2.1, oy - 1.13)  # no stub: the base's net's trunk comes down to this pad
        self.o = (ox, oy)
        # ring
        box("via1", ox + 2.705, oy + 3.135, ox + 2.895, oy + 3.325)
        self.stubs.append((self.sub, ox + 2.8, oy + 3.085))
        self.box = (x, y, x + 6.7, y + 7.11)


class DacM(Item):
    """a DAC unit drawn the other way round: T at the left (its output strip outermost left), B at
    its right, a ptap at the right"""

    def __init__(self, mid, out, iref="iref", vss="vss", dummy=False):
        super().__init__()
        g = vss if dummy else iref
        mid = vss if dummy else mid
        self.dummy = dummy
        self.tap = Tap("ptap1", vss)
        self.T = Mos("nmos", 3, 2, 1, mid, g, vss if dummy else out, vss)
        self.B = Mos("nmos", 0.5, 20, 1, vss, g, mid, vss)
        self.ntype = True
        self.width = self.T.width + 0.6 + self.B.width + 0.5 + 1.48
        self.height = max(self.B.height, self.T.height) + 0.31

    def place(self, x, y):
        self.T.place(x, y, nostub=() if self.dummy else (1,))
        xb = x + self.T.width + 0.6
        self.B.place(xb, y, nostub=() if self.dummy else (0,))
        self.tap.place(xb + self.B.width + 0.5, y + 1.0)
        ts, bs = self.T.strips[-1], self.B.strips[0]
        box("m1", x + self.T.dx + ts[0], y + 0.31 + bs[1], xb + self.B.dx + bs[2], y + 0.31 + bs[3])
        self.stubs = self.T.stubs + self.B.stubs + self.tap.stubs
        self.box = (x, y, x + self.width, y + self.height)


class Dac(Item):
    """one DAC unit: long bottom B (w=0.5u l=20u) and its top T (w=3u l=2u) side by side, the
    node between them a Metal1 bridge; with a ptap at its left"""

    def __init__(self, nb, nt, out, iref="iref", vss="vss", dummy=False):
        super().__init__()
        g = vss if dummy else iref
        mid = vss if dummy else nb
        self.tap = Tap("ptap1", vss)
        self.B = Mos("nmos", 0.5, 20, 1, mid, g, vss, vss)
        self.T = Mos("nmos", 3, 2, 1, vss if dummy else out, g, mid, vss)
        self.names = (nb, nt)
        self.dummy = dummy
        self.tap2 = Tap("ptap1", vss)  # right of T: every point of the pair within 20 um of a tap (LU.b)
        self.ntype = True
        self.width = 1.48 + 0.5 + self.B.width + 0.6 + self.T.width + 0.6 + 1.48
        self.height = max(self.B.height, self.T.height) + 0.31

    def place(self, x, y):
        self.tap.place(x, y + 1.0)
        self.B.place(x + 1.98, y, nostub=() if self.dummy else (1,))
        xt = x + 1.98 + self.B.width + 0.6
        self.T.place(xt, y, nostub=() if self.dummy else (0,))
        bs, ts = self.B.strips[-1], self.T.strips[0]
        bx = x + 1.98 + self.B.dx + bs[0]
        tx = xt + self.T.dx + ts[2]
        box("m1", bx, y + 0.31 + bs[1], tx, y + 0.31 + bs[3])
        self.tap2.place(xt + self.T.width + 0.6, y + 1.0)
        # the bridged strips need no stub
        self.stubs = self.tap.stubs + self.B.stubs + self.T.stubs + self.tap2.stubs
        self.box = (x, y, x + self.width, y + self.height)


# ---------------------------------------------------------------------------------------------
# rows and channels
TRACK = 0.6      # Metal3 track pitch
ROWGAP = 1.0     # from a channel's last track to the next row


class Row:
    """items left to right; top=True lines their tops up (short stubs from the low items)"""

    def __init__(self, name, items, gap=(), top=False):
        self.name, self.items, self.gap, self.top = name, items, gap, top


def item_h(it):
    return it.height + (0.31 if isinstance(it, Mos) else 0.0)


rows = []
ANCHOR = {}  # x of a net's stub that later items line up with


def pmos(w, l, d, g, s, b="vdd", ng=1):
    return Mos("pmos", w, l, ng, d, g, s, b)


def nmos(w, l, d, g, s, b="vss", ng=1, tie=False):
    return Mos("nmos", w, l, ng, d, g, s, b, tie=tie)


def with_taps(items, every=15.0):
    """put a substrate tap (ptap1) or well tap (ntap1) before each run of NMOS or same-well PMOS,
    and again every `every` um inside it"""
    out, run, acc = [], None, 0.0
    for it in items:
        key = "n" if it.ntype and not isinstance(it, Dac) else ("p:" + it.well if it.well and not isinstance(it, Tap) else None)
        if key is not None and (key != run or acc > every):
            out.append(Tap("ptap1", "vss") if key == "n" else Tap("ntap1", it.well))
            acc = 0.0
        run = key
        acc += it.width + 1.0
        out.append(it)
    return out


# --- the DAC: 14 rows of 4 units, each row two mirrored pairs whose outputs (the tops' drains)
# meet at the pair's middle; the units point-symmetric about the array's centre, the output groups
# in the middle rows (short ifb and z wiring), the reference's 24 units in the outer rows; a row of
# dummy units below and above; the steering switches in a row through the middle.
NR, NC = 14, 4
cpairs = []
for r in range(NR):
    for c in range(NC):
        a, b = (r, c), (NR - 1 - r, NC - 1 - c)
        if a < b:
            cpairs.append((a, b))
cpairs.sort(key=lambda p: (abs(p[0][0] - (NR - 1) / 2), p[0][1]))
quota = [("b3", 4), ("b2", 2), ("b1", 1), ("b0f", 1), ("f", 8), ("d", 12)]
grid = {}
k = 0
for g, n in quota:
    for _ in range(n):
        a, b = cpairs[k]
        k += 1
        grid[a], grid[b] = ("b0", "f") if g == "b0f" else (g, g)
count = {"d": 0, "f": 0, "b0": 0, "b1": 0, "b2": 0, "b3": 0}
outnet = {"d": "iref", "f": "ifb", "b0": "z0", "b1": "z1", "b2": "z2", "b3": "z3"}


def dac_row(r):
    items = []
    for c in range(NC):
        if r is None:
            items.append(Dac("dum", "dum", "vss", dummy=True) if c % 2 == 0 else
                         DacM("dum", "vss", dummy=True))
            continue
        g = grid[(r, c)]
        k = count[g]
        count[g] += 1
        mid = {"d": "yd%02d" % k, "f": "yf%02d" % k}.get(g) or "y%s_%d" % (g[1:], k)
        items.append(Dac(mid, mid, outnet[g]) if c % 2 == 0 else DacM(mid, outnet[g]))
    return Row("dac%s" % r, items)


rows.append(dac_row(None))
for r in range(NR // 2):
    rows.append(dac_row(r))
# the switches: NMOS under the left pair's outputs, PMOS under the right pair's, so each z track
# joins the two columns' trunks of its net (and ifb's)
sw = [Tap("ptap1", "vss")]
for k in range(4):
    sw.append(nmos(0.3, 0.5, "ifb", "t%d" % k, "z%d" % k))
sw[1].align = ("xA", -3.0)
sw.append(Tap("ntap1", "vdd"))
for k in range(4):
    sw.append(pmos(0.3, 0.5, "z%d" % k, "t%d" % k, "vdd"))
sw[5].align = ("xB", -2.5)
rows.append(Row("switch", sw))
for r in range(NR // 2, NR):
    rows.append(dac_row(r))
rows.append(dac_row(None))
assert count == {"d": 24, "f": 17, "b0": 1, "b1": 2, "b2": 4, "b3": 8}, count

# --- the mirror: its own n-well on s. Row A: the output unit in the middle of 14 diode units,
# dummies (shorted to s) at the ends; row B below: the 15th diode under the output unit
D = lambda: pmos(1, 4, "ifb", "ifb", "s", "s")      # noqa: E731  diode unit
X = lambda: pmos(1, 4, "s", "s", "s", "s")          # noqa: E731  dummy, shorted to s
MB = D()
MB.align = ("in", 0.0)
TB = Tap("ntap1", "s")
TB.align = ("in", -12.0)
rows.append(Row("mirrorB", [TB, X(), MB, X()]))
MO = pmos(1, 4, "in", "ifb", "s", "s")
MO.anchor = "in"
MO.align = ("in", 0.0)
MO.after = 3.0  # its drain (in) 4 um from the next unit's source (s)
ANCHOR["in"] = 1.98 + 8 * 5.68 + 4.53  # the output unit's drain; row B, placed first, lines up with it
rows.append(Row("mirrorA", with_taps([X()] + [D() for _ in range(7)] + [MO] + [D() for _ in range(7)] + [X()],
                                     every=15), gap=("in",)))
# --- the servo's pair (M2 under the output unit), its bias and the cascoded copy's NMOS
M1 = [nmos(2, 2, "d1", "sf", "tail") for _ in range(4)]
M2 = nmos(2, 2, "d2", "in", "tail")
M1[0].align = ("in", -2 * 3.68 - 0.0)
rows.append(Row("servoN", with_taps([
    nmos(2.6, 2, "nb", "nb", "vss"), nmos(2.6, 2, "tail", "nb", "vss"),
    nmos(1, 2, "u", "kb", "m3"), nmos(1, 2, "kb", "kb", "mb"),
    M1[0], M1[1], M2, M1[2], M1[3], nmos(1, 40, "mb", "mb", "vss", tie=True)]), gap=("in",)))
# --- the CSA's HBT (base under the output unit), Cf, the servo's output device Ms and the cascode
MS = pmos(0.5, 0.5, "in", "u", "n1")
MS.align = ("in", -3.0)
Q1 = Npn("col", "in", "ve", "vss")
Q1.align = ("in", 0.0)
TS = Tap("ntap1", "vdd")
TS.align = ("in", -5.27)
CF = Cap(1.14, 1.15, "amp", "in")
MC = nmos(4, 0.3, "amp", "vcas", "col", ng=2)
MC.anchor = "amp"
MC.nostub = (0, 2)  # its sources (col) join under it and go to the HBT's collector on Metal2
rows.append(Row("csaN", [TS, MS] + [Q1, CF, MC, Tap("ptap1", "vss")], gap=("in",), top=True))
# --- the CSA's load, Rb and the level shift's rhigh: the load bank centred over the cascode's drain
# (amp's trunk climbs to its middle unit), the rhigh (amp end right) and Rb (col end right) in a
# chain left of it; the bleed switch stands in the servo's PMOS row
LB = LoadBank(5, 2, 1, 2, "amp", "vpl", gap=0.5)
LB.align = ("amp", -2.0 * LB.pitch)
RLS = Res("rhigh", 0.5, 6.88, "s", "amp", b=2)
RB = Res("rppd", 0.5, 12.21, "vdd", "bl", b=2)
xl = -2.0 * LB.pitch - LB.offset("amp") - 1.0 - RLS.width
RLS.align = ("amp", xl)
RB.align = ("amp", xl - 1.0 - RB.width)
rows.append(Row("csaP", [RB, RLS, LB], top=True))
# --- the servo's long NMOS mirror
rows.append(Row("servoNL", with_taps([nmos(1, 40, "d3", "d3", "vss", tie=True),
                                      nmos(1, 40, "m3", "d3", "vss", tie=True)])))
# --- the servo's PMOS, the level shift's sources, the tail capacitor, the s low-pass
rows.append(Row("servoP", with_taps([
    pmos(10, 4, "d1", "d1", "vdd"), pmos(10, 4, "d1", "d1", "vdd"), pmos(10, 4, "d2", "d2", "vdd"),
    pmos(10, 4, "d1", "d1", "vdd"), pmos(10, 4, "d1", "d1", "vdd"),
    pmos(1, 8, "d3", "d1", "vdd"), pmos(1, 8, "u", "d2", "vdd"), pmos(1, 8, "kb", "d1", "vdd"),
    pmos(1, 4, "nb", "vpb", "vdd"), pmos(1, 1, "s", "vpb", "vdd"),
    pmos(4, 3, "tail", "vdd", "vdd"), pmos(0.15, 3, "sf", "vss", "s"),
    pmos(20, 0.5, "col", "vpd", "bl", ng=4)])))  # the CSA's bleed source: its height kept off csaP
# --- the servo's rhigh chain n1 - r1 - r2 - r3 - vdd (four folded bars) and its capacitors
RS = [("n1", "r1"), ("r2", "r1"), ("r2", "r3"), ("vdd", "r3")]
rows.append(Row("passive1", [Res("rhigh", 0.5, 29.205, a, b, b=6) for a, b in RS[:3]]))
rows.append(Row("passive2", [Res("rhigh", 0.5, 29.205, *RS[3], b=6), Cap(11, 11, "u", "vdd"), Cap(11, 11, "u", "vss"),
                             Cap(8, 8, "sf", "vss")]))

# ---------------------------------------------------------------------------------------------
# place rows, draw wells, collect stubs per channel
y = 0.0
channels = []  # (y0, stubs)
m4_obst = []
for row in rows:
    x = 0.0
    H = max(item_h(it) for it in row.items)
    for it in row.items:
        if getattr(it, "align", None):
            net, extra = it.align
            x = max(x, ANCHOR[net] + extra - it.offset(net))
        it.place(x, y + (H - item_h(it) if row.top and not isinstance(it, Tap) else 0.0))
        if getattr(it, "anchor", None):
            ANCHOR[it.anchor] = [st[1] for st in it.stubs if st[0] == it.anchor][0]
        x += it.width + (1.0 if not isinstance(it, Tap) else 0.5) + getattr(it, "after", 0.0)
        for ob in it.m4:
            m4_obst.append(ob)
    if row.name == "dac0":
        its = row.items
        ANCHOR["xA"] = (its[0].box[2] + its[1].box[0]) / 2
        ANCHOR["xB"] = (its[2].box[2] + its[3].box[0]) / 2
    # n-wells: one rectangle over each run of items on the same well
    runs = []
    for it in row.items:
        wl = it.well
        if isinstance(it, (Dac, DacM)):
            wl = None
        if wl and runs and runs[-1][0] == wl:
            runs[-1][1].append(it)
        elif wl:
            runs.append((wl, [it]))
        else:
            runs.append((None, [it]))
    for wl, its in runs:
        if wl is None:
            continue
        acts = [it.act_abs for it in its]
        box("nwell", min(a[0] for a in acts) - 0.31, min(a[1] for a in acts) - 0.31,
            max(a[2] for a in acts) + 0.31, max(a[3] for a in acts) + 0.31)
    stubs = [s for it in row.items for s in it.stubs]
    rtop = max(it.box[3] for it in row.items)
    rtop = max([rtop] + [s[2] + 0.6 for s in stubs])
    xs = sorted(s[1] for s in stubs)
    for a, b in zip(xs, xs[1:]):
        if b - a < 0.41 - 1e-6:
            raise RuntimeError("row %s: stubs %.3f and %.3f too close %s" % (row.name, a, b, [(type(it).__name__, it.box[:2], [st for st in it.stubs if abs(st[1]-a)<0.5]) for it in row.items]))
    nets = sorted(set(s[0] for s in stubs))
    # track order: `in` first (its stubs cross no other track); ifb, s and amp last; an empty
    # track after `in` and before each of ifb, s and amp
    order = []
    for n in ("in", "amp"):
        if n in nets:
            order += [(n, None), ("", "gap")]
    order += [(n, None) for n in nets if n not in ("in", "ifb", "s", "amp")]
    for n in ("ifb", "s"):
        if n in nets:
            if order and order[-1][1] != "gap":
                order.append(("", "gap"))
            order.append((n, None))
    ty0 = rtop + 0.6
    tracks = []
    for k, (n, kind) in enumerate(order):
        tracks.append([n, kind, ty0 + k * TRACK])
    channels.append((row.name, stubs, tracks))
    y = ty0 + len(order) * TRACK + ROWGAP
    row.top = y

# the cascode's two source strips join in a Metal1 bar under it; a Metal2 line 0.21 um over the
# emitter's Metal2 runs from the HBT's collector stub to a Via1 on the left strip (no col stub
# climbs beside amp's)
ox, oy = Q1.o
mx, my = MC.act_abs[0], MC.act_abs[1]
cl, cr = [mx + (MC.strips[i][0] + MC.strips[i][2]) / 2 for i in (0, 2)]
box("m1", cl - 0.145, my - 0.62, cl + 0.145, my + 0.1)
box("m1", cr - 0.08, my - 0.62, cr + 0.08, my + 0.1)
box("m1", cl - 0.145, my - 0.62, cr + 0.08, my - 0.42)
ly2 = oy + 0.995
assert ly2 + 0.2 < my - 0.05, (ly2, my)
box("via1", cl - 0.095, ly2 + 0.005, cl + 0.095, ly2 + 0.195)
box("m2", ox + 0.5, ly2, cl + 0.15, ly2 + 0.2)

# ---------------------------------------------------------------------------------------------
# tracks: x spans; trunks for nets in more than one channel
segs = {}  # net -> list of [channel index, track, x0, x1]
for ci, (name, stubs, tracks) in enumerate(channels):
    for t in tracks:
        n, kind, ty = t
        if kind == "gap":
            continue
        xs = [s[1] for s in stubs if s[0] == n and kind is None]
        if n in ("ifb", "z0", "z1", "z2", "z3") and name != "switch" and name.startswith("dac"):
            # a DAC row's outputs: one piece of track at each pair of columns
            for xc in (ANCHOR["xA"], ANCHOR["xB"]):
                part = [x for x in xs if abs(x - xc) == min(abs(x - ANCHOR["xA"]), abs(x - ANCHOR["xB"]))]
                if part:
                    segs.setdefault(n, []).append([ci, t, part])
            continue
        segs.setdefault(n, []).append([ci, t, xs])

# the DAC's outputs climb between its two pairs of columns
dac1 = [r for r in rows if r.name == "dac0"][0]
XC = (dac1.items[1].box[2] + dac1.items[2].box[0]) / 2
PREF = {n: XC for n in ("ifb", "z0", "z1", "z2", "z3")}
# amp climbs right of everything else in the HBT's channel, so it crosses none of its tracks
csan = [c for c in channels if c[0] == "csaN"][0]
PREF["amp"] = ANCHOR["amp"]  # straight up from the cascode's drain: it crosses only vss's track
PREF["in"] = Q1.base[0]  # in's trunk passes over the HBT's base pad and drops on it
PREF["bl"] = [st[1] for st in RB.stubs if st[0] == "bl"][0]  # bl's track in csaP kept off amp's
PREF["col"] = [st[1] for st in csan[1] if st[0] == "col"][0]
trunk_x = {}
trunks = []  # (x, y0, y1)
xmax = max(it.box[2] for r in rows for it in r.items)


KEEP = {}  # trunk x -> keep-out distance for other trunks beside it (in: 3 um)


def free(x, y0, y1):
    for (tx, a, b) in trunks:
        d = max(0.5, KEEP.get(tx, 0.5))
        if abs(tx - x) < d - 1e-6 and not (b < y0 - 0.5 or a > y1 + 0.5):
            return False
    for (a, b, c, d) in m4_obst:
        if x + 0.1 + 0.21 > a and x - 0.1 - 0.21 < c and not (d < y0 - 0.3 or b > y1 + 0.3):
            return False
    return True


# nets with the most channels first (vss, vdd), then by name
multi = sorted((n for n in segs if len(segs[n]) > 1),
               key=lambda n: (n not in ("in", "amp"), n not in ("vss", "vdd"), -len(segs[n]), n))
BRIDGE = "switch"
MULTI = {n: (ANCHOR["xA"], ANCHOR["xB"]) for n in ("ifb", "z0", "z1", "z2", "z3")}


def place_trunk(n, x0, sgl):
    ys = [sg[1][2] for sg in sgl]
    y0, y1 = min(ys), max(ys)
    for x in [round((x0 + d) * 20) / 20 for k in range(400) for d in ((k * 0.5), -(k * 0.5))]:
        if free(x, y0, y1):
            break
    else:
        raise RuntimeError("no trunk for " + n)
    trunks.append((x, y0, y1))
    KEEP[x] = 1.0
    box("m4", x - 0.1, y0 - 0.15, x + 0.1, y1 + 0.15)
    for sg in sgl:
        ty = sg[1][2]
        box("via3", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
    return x


for n in [m for m in multi if m in MULTI]:
    groups = [[] for _ in MULTI[n]]
    for sg in segs[n]:
        if channels[sg[0]][0] == BRIDGE:
            for g in groups:
                g.append(sg)
        elif not channels[sg[0]][0].startswith("dac"):
            groups[0].append(sg)  # outside the DAC: the first column's trunk alone
        else:
            med = sorted(sg[2])[len(sg[2]) // 2]
            k = min(range(len(MULTI[n])), key=lambda k: abs(MULTI[n][k] - med))
            groups[k].append(sg)
    xs = []
    for x0, g in zip(MULTI[n], groups):
        if len(g) > 1 or (g and channels[g[0][0]][0] != BRIDGE):
            xs.append((place_trunk(n, x0, g), g))
    for x, g in xs:
        for sg in g:
            sg[2] = list(sg[2]) + [x]
    trunk_x[n] = xs[0][0]
multi = [m for m in multi if m not in MULTI]
for n in multi:
    ys = [sg[1][2] for sg in segs[n]]
    xs = [x for sg in segs[n] for x in sg[2]]
    y0, y1 = min(ys), max(ys)
    if n in ("vss", "vdd"):
        cand = [-1.0 - (0 if n == "vss" else 1.0)]  # at the left edge: amp's trunk, at the right, crosses neither
    else:
        xc = PREF.get(n, sorted(xs)[len(xs) // 2])
        cand = [round((xc + d) * 20) / 20 for k in range(400) for d in ((k * 0.5), -(k * 0.5))]
    for x in cand:
        if free(x, y0, y1):
            break
    else:
        raise RuntimeError("no trunk for " + n)
    trunks.append((x, y0, y1))
    trunk_x[n] = x
    KEEP[x] = {"in": 6.0, "s": 1.5, "amp": 1.5, "n1": 1.5}.get(n, 1.0)
    if n == Q1.b:  # Via2 and Via3 on the base's Via1: the trunk is the base's only wire
        assert abs(x - Q1.base[0]) < 0.03 and y0 < Q1.base[1] < y1, (x, Q1.base)
        bx, by = x, Q1.base[1]
        for lay in ("m2", "m3"):
            box(lay, bx - 0.2, by - 0.2, bx + 0.2, by + 0.2)
        for v in ("via2", "via3"):
            box(v, bx - 0.095, by - 0.095, bx + 0.095, by + 0.095)
    if n in ("in", "amp"):  # no other trunk crosses in's tracks or amp's
        mx = 5.0 if n == "in" else 1.0
        for sg in segs[n]:
            xs = list(sg[2]) + [x]
            m4_obst.append((min(xs) - mx, sg[1][2] - 1.0, max(xs) + mx, sg[1][2] + 1.0))
    box("m4", x - 0.1, y0 - 0.15, x + 0.1, y1 + 0.15)
    for sg in segs[n]:
        ty = sg[1][2]
        box("via3", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
        sg[2] = list(sg[2]) + [x]

# draw tracks and stubs
for ci, (name, stubs, tracks) in enumerate(channels):
    for s in stubs:
        n, sx, sy = s
        t = [t for t in tracks if t[0] == n and t[1] is None][0]
        ty = t[2]
        box("m2", sx - 0.1, sy, sx + 0.1, ty + 0.145)
        if os.environ.get("CORE_CUT") != n:  # (a debug aid: cut a net in pieces to see its couplings)
            box("via2", sx - 0.095, ty - 0.095, sx + 0.095, ty + 0.095)
for n, sgl in segs.items():
    for ci, t, xs in sgl:
        if not xs:
            continue
        x0, x1 = min(xs) - 0.15, max(xs) + 0.15
        x1 = max(x1, x0 + 0.8)
        box("m3", x0, t[2] - 0.1, x1, t[2] + 0.1)

# ports: a Metal3 pin and text on one track of each port's net
PORTS = ["vdd", "vss", "in", "amp", "s", "ifb", "ve", "vpl", "vcas", "vpb", "iref", "t0", "t1", "t2", "t3", "vpd"]
for p in PORTS:
    sgl = [sg for sg in segs[p] if sg[2] and sg[1][1] is None]
    ci, t, xs = sgl[0]
    x0, x1 = min(xs) - 0.15, max(xs) + 0.15
    ty = t[2]
    top.shapes(L["m3pin"]).insert(db.Box(nm(x0), nm(ty - 0.1), nm(x1), nm(ty + 0.1)))
    top.shapes(L["m3txt"]).insert(db.Text(p, db.Trans(nm((x0 + x1) / 2), nm(ty))))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
bb = top.bbox()
print("core: %.1f x %.1f um = %.0f um2 -> %s" % (bb.width() / 1000, bb.height() / 1000,
                                                 bb.width() * bb.height() / 1e6, OUT))
