# ------------------------------------------------------------------------------------------
# ctia_core.py : layout of the CTIA core, SG13G2 PCells
# ------------------------------------------------------------------------------------------
"""Draws ctia_core (spice/ctia_core.spice) with the kit's PCells and writes
build/layout/ctia_core.gds. Run with $PYTHON_EXE, from the project's root.

Floor plan, bottom to top: control lines; the fb trunk; the switch row (NMOS in a ptap ring,
PMOS in an ntap ring); the Cf trunks with g, din and vdet; the Cf array. Cdec sits right of the
array, the amplifier under Cdec. Routing layers: M1 in devices and rings, M2 vertical, M3
horizontal, M4 vertical under the capacitors, M5 and TopMetal1 the MIM plates."""

import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
os.environ["KLAYOUT_PATH"] = KIT
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ctia_core.gds"

# ---- device sizes (w, l, ng), as in spice/ctia_amp.spice and spice/ctia_net.spice ----
SIZE = {
    "m1": (300, 0.5, 30), "m1_dum": (10, 0.5, 1), "m1_c": (120, 1, 12),
    "ml_c": (40, 2, 4), "ml": (20, 10, 2),
    "sft0_n": (2, 0.45, 1), "sft0_p": (2, 0.45, 1), "sfb0_n": (1, 0.45, 1), "sfb0_p": (0.5, 0.45, 1),
    "sft1_n": (4, 0.45, 1), "sft1_p": (4, 0.45, 1), "sfb1_n": (2, 0.45, 1), "sfb1_p": (1, 0.45, 1),
    "sft2_n": (8, 0.45, 1), "sft2_p": (8, 0.45, 1), "sfb2_n": (4, 0.45, 1), "sfb2_p": (2, 0.45, 1),
    "sft3_n": (16, 0.45, 1), "sft3_p": (16, 0.45, 1), "sfb3_n": (8, 0.45, 1), "sfb3_p": (4, 0.45, 1),
    "gft0": (0.5, 0.45, 1), "gfb0": (0.5, 0.45, 1), "gft1": (0.5, 0.45, 1), "gfb1": (0.5, 0.45, 1),
    "gft2": (0.5, 0.45, 1), "gfb2": (0.5, 0.45, 1), "gft3": (0.5, 0.45, 1), "gfb3": (0.5, 0.45, 1),
    "rst_n": (1, 0.45, 1), "rst_p": (4, 0.45, 1),
    "rstd_n": (0.5, 0.45, 1), "rstd_p": (2.145, 0.45, 1),
    "rstf_n": (0.5, 0.45, 1), "rstf_p": (1.1, 0.45, 1),
    "rsti_p": (2, 0.45, 1), "rsti_n": (2, 0.45, 1),
    "drst_n": (4, 0.45, 1), "drst_p": (2, 0.45, 1),
    "drstd_n": (2, 0.45, 1), "drstd_p": (1, 0.45, 1),
    "drsti_p": (1, 0.45, 1), "drsti_n": (1, 0.45, 1),
}
CF_UNIT = 12.91      # 0.25 pF cmim
CDEC_UNIT = 40.82    # 2.5 pF cmim

# ---- layers ----
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "TGO": (44, 0), "M1": (8, 0), "Via1": (19, 0), "M2": (10, 0), "Via2": (29, 0), "M3": (30, 0),
    "Via3": (49, 0), "M4": (50, 0), "Via4": (66, 0), "M5": (67, 0), "TopVia1": (125, 0),
    "TM1": (126, 0),
}
PIN = {"M1": (8, 2), "M2": (10, 2), "M3": (30, 2), "M4": (50, 2)}
TEXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25)}

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("ctia_core")
lib = pya.Library.library_by_name("SG13_dev")
LI = {k: ly.layer(*v) for k, v in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(LI[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, name, x, y):
    """Port: a pin box and a text on the metal at (x, y)."""
    top.shapes(ly.layer(*PIN[layer])).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(ly.layer(*TEXT[layer])).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


def pcell(name, x, y, **params):
    decl = lib.layout().pcell_declaration(name)
    values = {p.name: p.default for p in decl.get_parameters()}
    values.update({k: str(v) for k, v in params.items()})
    cell = ly.add_pcell_variant(lib, decl.id(), values)
    top.insert(pya.DCellInstArray(cell, pya.DTrans(pya.DVector(x, y))))


def via(layer, x, y):
    """Via1..Via4 of 0.19 um centred at (x, y)."""
    box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def vline(layer, x, y1, y2, w=0.2):
    box(layer, x - w / 2, y1, x + w / 2, y2)


def hline(layer, y, x1, x2, w=0.3):
    box(layer, x1, y - w / 2, x2, y + w / 2)


class Mos:
    """One nmosHV/pmosHV placed with its Activ's lower left at (x, y)."""

    def __init__(self, key, x, y):
        self.w_total, self.l, self.ng = SIZE[key]
        self.kind = "pmosHV" if key.endswith("_p") or key.startswith("m1") else "nmosHV"
        self.x, self.y = x, y
        self.w = self.w_total / self.ng
        self.pitch = self.l + 0.38
        self.width = self.ng * self.pitch + 0.3
        pcell(self.kind, x, y, w="%gu" % self.w_total, l="%gu" % self.l, ng=self.ng)

    def strip(self, i):
        return self.x + 0.15 + i * self.pitch

    def gate(self, i):
        return self.x + 0.34 + i * self.pitch + self.l / 2

    def gate_bar(self, side):
        """Poly bar over every finger with contacts and an M1 bar; returns the bar's y."""
        y0 = self.y + self.w + 0.12 if side == "top" else self.y - 0.58
        box("GatPoly", self.x + 0.34, y0, self.gate(self.ng - 1) + self.l / 2, y0 + 0.46)
        for i in range(self.ng):
            box("Cont", self.gate(i) - 0.08, y0 + 0.15, self.gate(i) + 0.08, y0 + 0.31)
        box("M1", self.gate(0) - 0.15, y0 + 0.07, self.gate(self.ng - 1) + 0.15, y0 + 0.39)
        return y0 + 0.23

    def strip_via(self, i, y):
        """Via1 on strip i at height y (M1 widened under it)."""
        xs = self.strip(i)
        box("M1", xs - 0.105, y - 0.145, xs + 0.105, y + 0.145)
        via("Via1", xs, y)
        box("M2", xs - 0.1, y - 0.145, xs + 0.1, y + 0.145)

    def strip_to(self, i, y):
        """M1 from strip i to a ring edge at height y."""
        xs = self.strip(i)
        y1 = self.y if y < self.y else self.y + self.w
        y2 = y - 0.5 if y < self.y else y + 0.5      # into the bar's own Metal1
        box("M1", xs - 0.08, y1, xs + 0.08, y2)


def ring(kind, x1, y1, x2, y2):
    """Tap ring of 1 um bars around the clear box (x1, y1, x2, y2); corners bridged in M1."""
    cell = "ptap1" if kind == "p" else "ntap1"
    pcell(cell, x1 - 1, y1 - 1, w="%gu" % (x2 - x1 + 2), l="1u")
    pcell(cell, x1 - 1, y2, w="%gu" % (x2 - x1 + 2), l="1u")
    pcell(cell, x1 - 1, y1 + 0.3, w="1u", l="%gu" % (y2 - y1 - 0.6))
    pcell(cell, x2, y1 + 0.3, w="1u", l="%gu" % (y2 - y1 - 0.6))
    if kind == "p":
        for xa in (x1 - 1, x2):
            box("pSD", xa - 0.03, y1 - 1.03, xa + 1.03, y2 + 1.03)
    for xa in (x1 - 0.92, x2 + 0.08):
        box("M1", xa, y1 - 0.5, xa + 0.84, y1 + 0.8)
        box("M1", xa, y2 - 0.8, xa + 0.84, y2 + 0.5)


class Bundle:
    """Horizontal M3 lines, one a net; each line spans the taps made on it."""

    def __init__(self, y_first, nets, step):
        self.y = {net: y_first + i * step for i, net in enumerate(nets)}
        self.xs = {net: [] for net in nets}

    def tap(self, net, x, y_from, from_layer=2):
        """M2 (or M4) from (x, y_from) to the line, with its via."""
        yl = self.y[net]
        if from_layer == 2:
            box("M2", x - 0.1, min(y_from, yl) - 0.15, x + 0.1, max(y_from, yl) + 0.15)
            via("Via2", x, yl)
        else:
            via("Via3", x, yl)
        self.xs[net].append(x)

    def draw(self, ports=()):
        for net, xs in self.xs.items():
            if xs:
                hline("M3", self.y[net], min(xs) - 0.3, max(xs) + 0.3)
                if net in ports:
                    label("M3", net, min(xs), self.y[net])


# ==========================================================================================
# Floor plan (um)
# ==========================================================================================
YS = 14.0                     # switch row: Activ bottoms
SW_TOP = YS + 16              # tallest switch (sft3, 16u)
PX, PY = CF_UNIT + 2.0, CF_UNIT + 3.4     # Cf pitch; 3.4 um row gap holds the top-plate tabs
X0 = 2.0                      # Cf column 0
# Lines next to each other couple: the cft lines and the din side (din, g, cfb) of one setting
# are kept apart by vss, and a cft line only meets another bank's cfb line. fb has its own trunk
# under the switches, inside their rings, so that no fb strip crosses or runs beside g or din.
UP = ["vdet", "din", "g", "vss", "cft0", "cft1", "cft2", "cft3", "cfb0", "cfb1", "cfb2", "cfb3"]
up = Bundle(SW_TOP + 3.2, UP, 0.6)
low = Bundle(YS - 0.9, ["fb"], 0.6)
YA = up.y[UP[-1]] + 2.5       # Cf row 5 (bottom)
DOWN = ["avdd", "vss", "drstd", "rstf", "drstb", "drst", "rstb", "rst",
        "sel0b", "sel0", "sel1b", "sel1", "sel2b", "sel2", "sel3b", "sel3"]
down = Bundle(YS - 3.5 - 0.6 * (len(DOWN) - 1), DOWN, 0.6)

# ==========================================================================================
# Cf array: 6 x 6 units, a ring of dummies around a 4 x 4 common-centroid core
# ==========================================================================================
# Core (rows top to bottom): each bank is symmetric about the array's centre; Cf0 and the
# centre dummy take one diagonal pair of the four central places, Cf1 the other pair, Cf2 the
# corners and Cf3 the edges. Every unit sees unit neighbours on all four sides.
CORE = ["2332",
        "3013",
        "31D3",
        "2332"]
# M4 lines under each column: bottom-plate lines, a vss shield, top-plate lines
SLOT = {"cfb0": 0, "cfb1": 1, "cfb2": 2, "cfb3": 3, "vss": 4, "cft0": 5, "cft1": 6, "cft2": 7,
        "cft3": 8}


def slot_x(col, net):
    """M4 line of net under column col."""
    return X0 + col * PX - 0.2 + 1.5 * SLOT[net]


def unit_xy(row, col):
    return X0 + col * PX, YA + (5 - row) * PY


def tab(xc, ymim):
    """Top-plate tab down into the gap under a unit, TopVia1 at xc onto Metal5 below."""
    box("TM1", xc - 0.82, ymim - 1.84, xc + 0.82, ymim + 0.6)
    box("TopVia1", xc - 0.21, ymim - 1.42, xc + 0.21, ymim - 1.0)


def plate_vias(x, ymim, n=3):
    """Via4 from a bottom plate to the M4 line at x."""
    for k in range(n):
        via("Via4", x, ymim + CF_UNIT / 2 + (k - 1) * 0.5)


lines = {}   # (col, net) -> highest unit y using it
for row in range(6):
    for col in range(6):
        x, y = unit_xy(row, col)
        pcell("cmim", x, y, w="%gu" % CF_UNIT, l="%gu" % CF_UNIT)
        inner = 1 <= row <= 4 and 1 <= col <= 4
        bank = CORE[row - 1][col - 1] if inner else "D"
        if bank == "D":
            # dummy: top plate on its own bottom plate, bottom plate on vss
            tab(x + CF_UNIT / 2, y)
            box("M5", x + CF_UNIT / 2 - 2, y - 1.62, x + CF_UNIT / 2 + 2, y)
            plate_vias(slot_x(col, "vss"), y)
            lines[(col, "vss")] = max(y, lines.get((col, "vss"), 0))
        else:
            top_net, bot_net = "cft" + bank, "cfb" + bank
            xt = slot_x(col, top_net)
            tab(xt, y)
            box("M5", xt - 0.5, y - 1.52, xt + 0.5, y - 0.9)
            via("Via4", xt, y - 1.21)
            plate_vias(slot_x(col, bot_net), y)
            lines[(col, top_net)] = max(y, lines.get((col, top_net), 0))
            lines[(col, bot_net)] = max(y, lines.get((col, bot_net), 0))

y_array_top = YA + 5 * PY + CF_UNIT
# a top-plate line stops at its island, so that it runs under no plate of its own bank above it
for (col, net), y_high in lines.items():
    x = slot_x(col, net)
    y_end = y_high - 0.9 if net.startswith("cft") else y_high + CF_UNIT / 2 + 1.0
    vline("M4", x, up.y[net] - 0.15, y_end, w=0.8)
    up.tap(net, x, 0, from_layer=4)

# ==========================================================================================
# Cdec: 2 x 2 units of 40.82 um, top-aligned with the array
# ==========================================================================================
# Beside the array and above the amplifier, so that its g and din lines drop straight onto M1's
# gate line and the trunks' right ends. The four units match each other only.
XD = X0 + 6 * PX - 2.0 + 3.0
YD = y_array_top - 2 * CDEC_UNIT - 3.4
Y_GLINE = YD - 0.8            # amplifier's g line, joins the Cdec columns
Y_DLINE = YD + 0.4            # din join under the Cdec plates
g_cols, din_cols = [], []
for j in range(2):
    xj = XD + j * (CDEC_UNIT + 2.0)
    for i in range(2):
        yi = YD + i * (CDEC_UNIT + 3.4)
        pcell("cmim", xj, yi, w="%gu" % CDEC_UNIT, l="%gu" % CDEC_UNIT)
        tab(xj + 1.3, yi)
        box("M5", xj + 0.8, yi - 1.52, xj + 1.8, yi - 0.9)
        via("Via4", xj + 1.3, yi - 1.21)
        for k in range(5):
            via("Via4", xj + 2.5, yi + 5 + 7 * k)
    g_cols.append(xj + 1.3)
    din_cols.append(xj + 2.5)
y_cdec_top = YD + 2 * CDEC_UNIT + 3.4
# g and din: both columns to a join line, column 0 on down to the net's trunk
for net, cols, y_join, y_low in (("g", g_cols, Y_GLINE, YD - 1.5), ("din", din_cols, Y_DLINE, Y_DLINE - 0.15)):
    vline("M4", cols[0], up.y[net] - 0.15, y_cdec_top - 5, w=0.8)
    vline("M4", cols[1], y_low, y_cdec_top - 5, w=0.8)
    up.tap(net, cols[0], 0, from_layer=4)
    for x in cols:
        via("Via3", x, y_join)
    hline("M3", y_join, cols[0] - 0.3, cols[1] + 0.3)

# ==========================================================================================
# Switch row: every switch beside its dummy, all in one orientation, gates down
# ==========================================================================================
# Straight under the array's trunks, so each Cf's select switches sit next to the array; the
# reset and detector-reset groups at the inner ends of the NMOS and PMOS rings face each other
# and Cdec, which keeps g, fb and din short.
# (name, left strip net, right strip net, gate net); nets in UP go up to their trunk, vss and
# avdd go to the ring, fb, rstf and drstd (inverter outputs) go down with the gates.
# Banks alternate in direction so that an fb strip only meets fb, and a din strip din.
NROW = []
for k in (3, 2, 1, 0):
    bank = [("sft%d_n" % k, "fb", "cft%d" % k, "sel%d" % k),
            ("gft%d" % k, "cft%d" % k, "vss", "sel%db" % k),
            ("gfb%d" % k, "vss", "cfb%d" % k, "sel%db" % k),
            ("sfb%d_n" % k, "cfb%d" % k, "din", "sel%d" % k)]
    NROW += bank if k % 2 else [(n, b, a, g) for n, a, b, g in reversed(bank)]
# reset switch between its fb-side and g-side dummies; the detector reset beside its din dummy
# The reset switch's strips reach their lines through the dummies' outer strips (M1 jumpers,
# net "-"), so that its fb and g rise 2.6 um apart rather than 0.83 um: fb-g is stray across Cf.
NROW += [("rstf_n", "fb", "fb", "rstb"), ("rst_n", "-", "-", "rst"), ("rstd_n", "g", "g", "rstb"),
         ("rsti_n", "rstf", "vss", "rstb"), ("drsti_n", "drstd", "vss", "drst"),
         ("drstd_n", "din", "din", "drstd"), ("drst_n", "din", "vdet", "drst")]
PROW = [("drst_p", "vdet", "din", "drstb"), ("drstd_p", "din", "din", "drst"),
        ("drsti_p", "drstd", "avdd", "drst"), ("rsti_p", "rstf", "avdd", "rstb"),
        ("rstd_p", "g", "g", "rst"), ("rst_p", "-", "-", "rstb"), ("rstf_p", "fb", "fb", "rstf")]
for k in (0, 1, 2, 3):
    bank = [("sft%d_p" % k, "fb", "cft%d" % k, "sel%db" % k),
            ("sfb%d_p" % k, "cfb%d" % k, "din", "sel%db" % k)]
    PROW += bank if k % 2 == 0 else [(n, b, a, g) for n, a, b, g in reversed(bank)]
PD = 1.8                      # device pitch in the row
XN = 4.0
XP = XN + len(NROW) * PD + 5.6
RING_TOP = SW_TOP + 1.0


def switch(dev, net_l, net_r, net_g, ring_net):
    for i, net in ((0, net_l), (1, net_r)):
        if net == "-":
            continue
        if net == ring_net:
            dev.strip_to(i, RING_TOP)
        elif net in up.y:
            yv = dev.y + dev.w - 0.145
            dev.strip_via(i, yv)
            up.tap(net, dev.strip(i), yv)
        else:
            yv = dev.y + 0.145
            dev.strip_via(i, yv)
            (low if net in low.y else down).tap(net, dev.strip(i), yv)
    yg = dev.gate_bar("bot")
    via("Via1", dev.gate(0), yg)
    down.tap(net_g, dev.gate(0), yg)


def jumper(a, ia, b, ib, y):
    """M1 from strip ia of device a over the top to strip ib of device b."""
    for d, i in ((a, ia), (b, ib)):
        box("M1", d.strip(i) - 0.08, d.y + d.w - 0.1, d.strip(i) + 0.08, y + 0.08)
    box("M1", a.strip(ia) - 0.08, y - 0.08, b.strip(ib) + 0.08, y + 0.08)


def reset_switch(row, name):
    """The reset switch between its dummies: left strip to the left dummy, right to the right."""
    n = [r[0] for r in row].index(name)
    left, sw, right = (Mos.placed[row[k][0]] for k in (n - 1, n, n + 1))
    yj = YS + sw.w + 0.4
    jumper(left, 1, sw, 0, yj)
    jumper(sw, 1, right, 0, yj)
    # vss shield over the switch: g's taps rise on one side, bank 0's cft taps on the other
    up.tap("vss", sw.gate(0), YS + 0.3)


Mos.placed = {}
for n, (name, a, b, g) in enumerate(NROW):
    Mos.placed[name] = Mos(name, XN + n * PD, YS)
    switch(Mos.placed[name], a, b, g, "vss")
reset_switch(NROW, "rst_n")
xn_end = XN + (len(NROW) - 1) * PD + 1.13
ring("p", XN - 1.2, YS - 1.5, xn_end + 1.2, RING_TOP)
for n, (name, a, b, g) in enumerate(PROW):
    Mos.placed[name] = Mos(name, XP + n * PD, YS)
    switch(Mos.placed[name], a, b, g, "avdd")
reset_switch(PROW, "rst_p")
xp_end = XP + (len(PROW) - 1) * PD + 1.13
ring("n", XP - 1.2, YS - 1.5, xp_end + 1.2, RING_TOP)
box("NWell", XP - 3.0, YS - 3.3, xp_end + 3.0, RING_TOP + 2.8)
box("pSD", XP - 0.3, YS - 0.4, xp_end + 0.3, SW_TOP + 0.4)
box("TGO", XN - 3.5, YS - 3.8, xp_end + 3.5, RING_TOP + 3.3)
# rings to the supply lines
# (between a device's right strip and the next device's gate drop)
for x in (XN + 1.4, XN + (len(NROW) - 1) * PD + 1.4):
    via("Via1", x, YS - 2.0)
    down.tap("vss", x, YS - 2.0)
for x in (XP + 1.4, XP + (len(PROW) - 1) * PD + 1.4):
    via("Via1", x, YS - 2.0)
    down.tap("avdd", x, YS - 2.0)
# the array's dummies to the switch ring
via("Via1", XN - 1.7, RING_TOP + 0.5)
up.tap("vss", XN - 1.7, RING_TOP + 0.5)

# ==========================================================================================
# Amplifier under Cdec: PMOS row (M1 between its dummies, then its cascode), NMOS row below
# ==========================================================================================
# The dummy fingers give M1's end fingers the same neighbours as its inner ones. M1's gate bar
# faces the g line under Cdec; out runs between the two cascodes and under the PMOS ring, clear
# of M1's gates.
XAM = XD + 5.5
YP = 38.5                     # PMOS Activ bottoms
YN = 21.0                     # NMOS Activ bottoms
m1 = Mos("m1", XAM + 0.88, YP)
dl_ = Mos("m1_dum", XAM, YP)              # left dummy shares M1's first source strip
dr_ = Mos("m1_dum", XAM + 0.88 + 30 * 0.88, YP)
m1c = Mos("m1_c", dr_.x + dr_.width + 2.0, YP)
P_RING = (XAM - 1.2, YP - 1.0, m1c.x + m1c.width + 1.2, YP + 11.0)
ring("n", *P_RING)
box("NWell", P_RING[0] - 1.8, P_RING[1] - 1.8, P_RING[2] + 1.8, P_RING[3] + 1.8)
# M1: sources to the ring, drains to the d1 bus, gate bar to g
for i in range(0, 31, 2):
    m1.strip_to(i, P_RING[1])
Y_D1, Y_OUTP = YP + 7.0, YP + 3.0
for i in range(1, 31, 2):
    m1.strip_via(i, Y_D1)
for d in (dl_, dr_):
    d.strip_to(0, P_RING[1])
    d.strip_to(1, P_RING[1])
    yb = d.gate_bar("top")
    outer = 0 if d is dl_ else 1
    xs = d.strip(outer)
    box("M1", min(xs, d.gate(0)) - 0.15, yb - 0.16, max(xs, d.gate(0)) + 0.15, yb + 0.16)
    box("M1", xs - 0.08, YP + d.w, xs + 0.08, yb)
yg = m1.gate_bar("top")
for i in (7, 22):
    via("Via1", m1.gate(i), yg)
    vline("M2", m1.gate(i), yg - 0.15, Y_GLINE + 0.15)
    via("Via2", m1.gate(i), Y_GLINE)
hline("M3", Y_GLINE, g_cols[0] - 0.3, m1.gate(22) + 0.3)
# M1_c: sources on d1, drains on out, gate bar to vcp
for i in range(0, 13, 2):
    m1c.strip_via(i, Y_D1)
for i in range(1, 13, 2):
    m1c.strip_via(i, Y_OUTP)
hline("M2", Y_D1, m1.strip(1) - 0.1, m1c.strip(12) + 0.1)
ygc = m1c.gate_bar("top")
X_R = XD + 2 * CDEC_UNIT + 2.0 + 0.8       # right edge: analog ports
Y_VCP = Y_DLINE + 0.7
via("Via1", m1c.gate(10), ygc)
vline("M2", m1c.gate(10), ygc - 0.15, Y_VCP + 0.15)
via("Via2", m1c.gate(10), Y_VCP)
hline("M3", Y_VCP, m1c.gate(10) - 0.3, X_R)
label("M3", "vcp", X_R - 0.2, Y_VCP)
Y_VBP = Y_VCP + 0.7
hline("M3", Y_VBP, X_R - 3.0, X_R)         # vbp: a port with nothing inside the core
label("M3", "vbp", X_R - 0.2, Y_VBP)

mlc = Mos("ml_c", XAM + 1.0, YN)
ml = Mos("ml", mlc.x + mlc.width + 2.0, YN)
N_RING = (XAM - 0.2, YN - 1.0, ml.x + ml.width + 1.2, YN + 11.2)
ring("p", *N_RING)
box("TGO", min(N_RING[0], P_RING[0]) - 2.3, N_RING[1] - 2.3, max(N_RING[2], P_RING[2]) + 2.3,
    P_RING[3] + 2.3)
Y_DL, Y_OUTN = YN + 7.0, YN + 3.0
for i in (0, 2, 4):
    mlc.strip_via(i, Y_DL)
for i in (1, 3):
    mlc.strip_via(i, Y_OUTN)
ml.strip_via(1, Y_DL)
ml.strip_to(0, N_RING[1])
ml.strip_to(2, N_RING[1])
hline("M2", Y_DL, mlc.strip(0) - 0.1, ml.strip(1) + 0.1)
# out: NMOS cascode drains up, under the PMOS ring, up beside M1's right dummy to the PMOS
# cascode drains
X_OUT = mlc.strip(1)
X_OUTP = m1c.x - 1.0
Y_OUTX = P_RING[1] - 2.2
hline("M2", Y_OUTN, X_OUT - 0.1, mlc.strip(3) + 0.1)
vline("M3", X_OUT, Y_OUTN - 0.15, Y_OUTX + 0.15, w=0.3)
via("Via2", X_OUT, Y_OUTN)
via("Via2", X_OUT, Y_OUTX)
hline("M2", Y_OUTX, X_OUT - 0.15, X_OUTP + 0.15)
vline("M2", X_OUTP, Y_OUTX - 0.15, Y_OUTP + 0.15, w=0.3)
hline("M2", Y_OUTP, X_OUTP - 0.15, m1c.strip(11) + 0.1)
label("M3", "out", X_OUT, (Y_OUTN + Y_OUTX) / 2)
# load gates to their ports, between the two rings
for dev, net, yl in ((mlc, "vcn", N_RING[3] + 1.6), (ml, "vbn", N_RING[3] + 2.2)):
    yb = dev.gate_bar("top")
    xg = dev.gate(dev.ng - 1)
    via("Via1", xg, yb)
    vline("M2", xg, yb - 0.15, yl + 0.15)
    via("Via2", xg, yl)
    hline("M3", yl, xg - 0.3, X_R)
    label("M3", net, X_R - 0.2, yl)
# supplies: rings to the bottom lines
via("Via1", N_RING[0] + 1.0, N_RING[1] - 0.5)
down.tap("vss", N_RING[0] + 1.0, N_RING[1] - 0.5)
via("Via1", P_RING[2] + 0.5, P_RING[1] + 2.0)
down.tap("avdd", P_RING[2] + 0.5, P_RING[1] + 2.0)

up.draw(ports=("g", "din", "vdet"))
low.draw(ports=("fb",))
down.draw(ports=("avdd", "vss", "rst", "rstb", "drst", "drstb", "sel0", "sel1", "sel2", "sel3",
                 "sel0b", "sel1b", "sel2b", "sel3b"))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
bb = top.dbbox()
print("ctia_core: %.1f x %.1f um" % (bb.width(), bb.height()))
