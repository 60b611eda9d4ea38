"""Hoplin layout: the whole mixer as one klayout.db script (architecture, section "Layout").

Run `$PYTHON_EXE layout/hoplin.py [OUT]` (or `make gds`) (OUT defaults to build/gds/hoplin.gds): it writes
one top cell `hoplin` with the ports rfp rfn lop lon ifp ifn pd ibias vdd vss. The core (x >= 0)
holds the RF pair with Rs, bleeds, Rb and its bypass gates, the RF MIMs and pins, the quad with
its LO bias, bypass gates and PD pulls, the LO MIMs and pins, the loads and the PMOS current feeds
with the IF pins, and nine Metal2 bus lines on its left edge. The periphery (x <= -5 um) holds
hoplin_wake and hoplin_bias; its nine nets leave on Metal3 stubs at x = -5 um, each joined to its
bus line by one Metal3 rectangle and one Via2. Kit PCells (SG13_dev) are placed one at a time;
wiring is plain rectangles and vias. Sizes are those of cells/ (the IIP3 re-trade).
"""
import os
import shutil
import sys
import tempfile

PDK = os.environ.get("PDK_ROOT", "/opt/pdk/ihp-sg13g2")
if not PDK.endswith("ihp-sg13g2"):
    PDK = os.path.join(PDK, "ihp-sg13g2")
_PY = os.path.join(PDK, "libs.tech/klayout/python")
sys.path[:0] = [_PY, os.path.join(_PY, "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402

# The kit's PCell library, on import, writes each preprocessed module to a fixed name in the
# temporary folder and deletes it afterwards: two drawings that start together (the planted faults'
# builds) race on those files and one dies. Each import gets a folder of its own.
_PCELL_TMP = tempfile.mkdtemp(prefix="hoplin-pcells-")
tempfile.tempdir = _PCELL_TMP
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)
finally:
    tempfile.tempdir = None
    shutil.rmtree(_PCELL_TMP, ignore_errors=True)

# ---------------------------------------------------------------------------------------------
# Device table (um). One edit here re-draws the block; the schematic sizes are in cells/.
# ---------------------------------------------------------------------------------------------
RF = dict(wf=6.0, ng=10, l=0.13)      # each of M1A..D, M2A..D: ng fingers of wf (60 um)
RF_DUM_NG = 2                         # end dummies of the RF row, same finger
RS = dict(w=5.0, l=1.7)               # one Rs segment: XRSA, XRSB are four in parallel (20 um)
RB = dict(w=0.5, l=1.9)               # XRBA, XRBB (1 kohm)
RLO = dict(w=0.5, l=9.6)              # XRLP, XRLN of the quad (5 kohm)
TG_RF = dict(wn=2.0, wp=2.0, l=0.13)  # XMBN*/XMBP*: Rb bypass gates
TG_LO = dict(wn=1.0, wp=2.0, l=0.13)  # XMLN*/XMLP*: LO bias bypass gates
PULL = dict(w=1.0, l=0.13)            # XMQP, XMQN: power-down pulls on the switch gates
BLEED = dict(wf=1.33, ng=20, l=0.26)  # each half of MP1, MP2 (two halves a side: 40 fingers)
QUAD = dict(wf=3.75, ng=10, l=0.13)   # each half of M3..M6 (two halves a switch: 20 fingers)
QUAD_DUM_NG = 2
CC_RF = 52.0                          # XCCA, XCCB side (4 pF)
CC_LO = 26.0                          # XCLP, XCLN side (1 pF)
RL = dict(w=2.0, l=4.2)               # one load segment: XRLP/XRLN (load) are two in parallel
FEED = dict(wf=6.0, ng=20, l=0.5)     # each half of XMFP, XMFN (two halves a side: 40 fingers)

# The periphery (cells/hoplin_wake.spice, cells/hoplin_bias.spice).
# MOS: kind, W (um, all fingers), L (um), fingers. Fingers of 0.3 um or more, on a 10 nm grid.
MOS = {
    # hoplin_wake: PD buffer, Schmitt trigger, NAND and drivers
    "MN1": ("n", 0.3, 0.13, 1), "MP1": ("p", 0.6, 0.13, 1),
    "MN2": ("n", 1.0, 0.13, 1), "MP2": ("p", 2.0, 0.13, 1),
    "MN3": ("n", 1.0, 0.13, 1), "MP3": ("p", 2.0, 0.13, 1),
    "MR": ("n", 1.0, 0.13, 1),
    "MS1": ("p", 0.5, 0.13, 1), "MS2": ("p", 0.5, 0.13, 1), "MS6": ("p", 0.3, 0.13, 1),
    "MS3": ("n", 0.3, 0.13, 1), "MS4": ("n", 0.3, 0.13, 1), "MS5": ("n", 0.3, 0.13, 1),
    "MG1": ("p", 0.6, 0.13, 1), "MG2": ("p", 0.6, 0.13, 1),
    "MG3": ("n", 0.6, 0.13, 1), "MG4": ("n", 0.6, 0.13, 1),
    "MN4": ("n", 1.5, 0.13, 1), "MP4": ("p", 3.0, 0.13, 1),
    "MN5": ("n", 1.5, 0.13, 1), "MP5": ("p", 3.0, 0.13, 1),
    # hoplin_bias: PD switch, replica, bleed, feed and vlb references, PD pulls
    "MPS": ("p", 40.0, 0.13, 8),
    "M3R": ("n", 3.75, 0.13, 1), "M1R": ("n", 6.0, 0.13, 1), "MPR": ("p", 1.33, 0.26, 1),
    "MNB": ("n", 6.0, 0.13, 1), "MPD": ("p", 3.99, 0.26, 3),
    "MNF": ("n", 4.0, 0.13, 1), "MPF": ("p", 12.0, 0.5, 2),
    "MNL": ("n", 3.2, 0.13, 1), "MPL": ("p", 40.0, 0.26, 10), "MPLB": ("p", 40.0, 0.26, 10),
    "MLB": ("n", 3.0, 0.13, 1),
    "MNP1": ("n", 2.0, 0.13, 1), "MNP2": ("n", 2.0, 0.13, 1),
    "MPP1": ("p", 2.0, 0.13, 1), "MPP2": ("p", 2.0, 0.13, 1), "MPP3": ("p", 2.0, 0.13, 1),
}
# rppd: W, the PCell's l (one stripe), bends b (0.18 um between stripes). The kit's model reads
# a bent rppd as leff = (b+1)*l + b*(2*(W + 6 nm)/1.85 + 0.18), Magic's LVS as (b+1)*l + b*(2W +
# 0.18): the schematic writes the same l, b and ps as this table (R1 and RLB: bent in cells/
# too), and l keeps the resistance of the straight lengths first designed, 295 um and 45 um.
RES = {
    "R1": (0.5, 12.13, 22),      # 23 stripes, leff 294.99 um (149.9 kohm typ), 15.5 x 14.7 um
    "RLB": (1.0, 7.985, 4),      # 5 stripes, leff 45.00 um (11.6 kohm typ)
    "RSR": (0.5, 1.7, 0), "RNB": (0.5, 1.7, 0), "RNF": (0.5, 2.55, 0), "RNL": (0.5, 3.4, 0),
}
C1 = 14.0                        # cap_cmim, 14 x 14 um, over R1

TW, WIDE, GAP = 0.3, 1.0, 0.3    # periphery: channel track width, stub track width, track gap (Metal3)

P = max(RS["w"] + 1.4,                # column pitch of the RF and quad rows: an Rs segment, or a
        max(RF["ng"], QUAD["ng"]) * 0.51 + 2.7)  # device and its two gate pads, plus a gap
# Metal2 bus centres (2 um lines, full height) on the left edge: the seven agreed nets, then
# vbf (the feeds' bias) and pdi (the switch gates' power-down pulls) added by the re-trade.
BUS_X = dict(vss=1, vdd=4, vbn=7, vbp=10, vlb=13, pre=16, preb=19, vbf=22, pdi=25)
BUS_W = 2.0
GX = 29.5      # left edge of the core's own devices: Metal3 stays free at x <= 26

ly = db.Layout()
ly.dbu = 0.001
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "M1": (8, 0),
    "pSD": (14, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
    "NWell": (31, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUTS = {"M1": ("V1", 0.19, 0.29, 0.05), "M2": ("V2", 0.19, 0.29, 0.05),
        "M3": ("V3", 0.19, 0.29, 0.05), "M4": ("V4", 0.19, 0.29, 0.05),
        "M5": ("TV1", 0.42, 0.42, 0.42)}
PIN_GDS = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67, "TM1": 126}


# ---------------------------------------------------------------------------------------------
# Helpers: rectangles, cut arrays, via stacks, labels, PCells
# ---------------------------------------------------------------------------------------------
def _g(v):
    """um to database units, on the kit's 5 nm grid."""
    return int(round(v * 200)) * 5


def um(v):
    """um, snapped to the 5 nm grid."""
    return round(v / 0.005) * 0.005


def rect(c, layer, x1, y1, x2, y2):
    c.shapes(ly.layer(*LAYERS[layer])).insert(
        db.Box(_g(min(x1, x2)), _g(min(y1, y2)), _g(max(x1, x2)), _g(max(y1, y2))))


def cuts(c, layer, x1, y1, x2, y2, s, sp, enc):
    """A centred array of square cuts (size s, space sp) inside the box less enc."""
    x1, x2 = min(x1, x2) + enc, max(x1, x2) - enc
    y1, y2 = min(y1, y2) + enc, max(y1, y2) - enc
    nx = max(1, int((x2 - x1 + sp + 1e-6) // (s + sp)))
    ny = max(1, int((y2 - y1 + sp + 1e-6) // (s + sp)))
    ox = round((x1 + (x2 - x1 - nx * s - (nx - 1) * sp) / 2) / 0.005) * 0.005
    oy = round((y1 + (y2 - y1 - ny * s - (ny - 1) * sp) / 2) / 0.005) * 0.005
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * (s + sp), oy + j * (s + sp)
            rect(c, layer, x, y, x + s, y + s)


def via(c, x1, y1, x2, y2, bot, top):
    """Metal on every level from bot to top over the box, with cut arrays between them."""
    i1, i2 = METALS.index(bot), METALS.index(top)
    for m in METALS[i1:i2 + 1]:
        rect(c, m, x1, y1, x2, y2)
    for m in METALS[i1:i2]:
        v, s, sp, enc = CUTS[m]
        cuts(c, v, x1, y1, x2, y2, s, sp, enc)


def via_at(c, n, x, y, lo=0.29, hi=0.29):
    """One cut of Via n (1..4, 0.19 um) centred at (x, y), with square pads of side lo and hi on
    the metals below and above: 0.05 um round it at least (Vn.c1), more where a pad stands alone
    (least area, Mn.d). A Metal1 pad is 0.33 um along y (M1.d)."""
    h = 0.095
    rect(c, "V%d" % n, x - h, y - h, x + h, y + h)
    for m, a in ((n, lo), (n + 1, hi)):
        b = 0.33 if m == 1 else a
        rect(c, "M%d" % m, x - a / 2, y - b / 2, x + a / 2, y + b / 2)


def contacts(c, x1, y1, x2, y2, enc=0.07):
    cuts(c, "Cont", x1, y1, x2, y2, 0.16, 0.20, enc)


def label(c, metal, x1, y1, x2, y2, name, port=True):
    """A port: metal, its pin shape and its text (pin and text layers). An inner net that
    benches hold or probe (port=False): the metal and its name on the text layer only."""
    n = PIN_GDS[metal]
    rect(c, metal, x1, y1, x2, y2)
    b = db.Box(_g(min(x1, x2)), _g(min(y1, y2)), _g(max(x1, x2)), _g(max(y1, y2)))
    if port:
        c.shapes(ly.layer(n, 2)).insert(b)
    for dt in ((2, 25) if port else (25,)):
        c.shapes(ly.layer(n, dt)).insert(db.Text(name, db.Trans(b.center().x, b.center().y)))


def kit_cell(name, **par):
    """A kit PCell (library SG13_dev), parameters as strings ('2u') or integers."""
    return ly.create_cell(name, "SG13_dev", {k: (v if isinstance(v, int) else str(v)) for k, v in par.items()})


def place(c, pc, x, y, rot=0):
    c.insert(db.CellInstArray(pc.cell_index(), db.Trans(rot, False, _g(x), _g(y))))


def pcell(c, name, x, y, rot=0, **par):
    pc = kit_cell(name, **par)
    place(c, pc, x, y, rot)
    return pc


def u(v):
    return "%gu" % v


def ptap(c, x1, y1, x2, y2):
    """A substrate tie (VSS) with Metal1 over its whole width."""
    pcell(c, "ptap1", x1, y1, w=u(round(x2 - x1, 3)), l=u(round(y2 - y1, 3)))
    rect(c, "M1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


def ntap(c, x1, y1, x2, y2):
    """A drawn well tie (VDD): n+ active (no pSD) with contacts and Metal1; the caller draws
    the well around it. The kit's ntap1 also draws nBuLay, on which Magic's extraction stalls."""
    rect(c, "Activ", x1, y1, x2, y2)
    contacts(c, x1, y1, x2, y2)
    rect(c, "M1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)


# ---------------------------------------------------------------------------------------------
# A MOS with its gate poly strapped along one end; pads at both ends of the strap.
# Returns the strip x centres (even index: source side, odd: drain side) and the two M1/M2 pads.
# ---------------------------------------------------------------------------------------------
class Fet:
    def __init__(self, c, kind, x, y, wf, ng, l, gate="bottom", m2pads=True):
        pcell(c, kind, x, y, w=u(round(wf * ng, 4)), l=u(l), ng=ng)
        self.pitch = l + 0.38
        self.x, self.y, self.wf, self.ng = x, y, wf, ng
        self.w = ng * self.pitch + 0.30
        self.strips = [x + 0.15 + k * self.pitch for k in range(ng + 1)]
        x1, x2 = x - 0.75, x + self.w + 0.75
        if gate == "bottom":
            rect(c, "GatPoly", x1, y - 0.48, x2, y - 0.18)
            py1, py2 = y - 0.48, y + 0.22
        else:
            rect(c, "GatPoly", x1, y + wf + 0.18, x2, y + wf + 0.48)
            py1, py2 = y + wf - 0.22, y + wf + 0.48
        self.pads = []
        for px in (x - 0.75, x + self.w + 0.25):
            rect(c, "GatPoly", px, py1, px + 0.5, py2)
            contacts(c, px, py1, px + 0.5, py2)
            pad = (px - 0.05, py1 - 0.05, px + 0.55, py2 + 0.05)
            if m2pads:
                via(c, *pad, "M1", "M2")
            else:
                rect(c, "M1", *pad)
            self.pads.append(pad)

    def extend(self, c, which, y1, y2, width=0.16):
        """Metal1 on the chosen strips ('s' even, 'd' odd, 'a' all) from y1 to y2."""
        for k, xc in enumerate(self.strips):
            if which == "a" or (which == "s") == (k % 2 == 0):
                rect(c, "M1", xc - width / 2, y1, xc + width / 2, y2)

    def strap(self, c, gate_band, drain_band):
        """Gate pads on Metal2 to a Metal3 band (y1, y2) above or below them, and the drain
        fingers up to a Metal3 band, with Via2 on every drain strip."""
        for pad in self.pads:
            if gate_band[0] >= pad[1]:                  # band above: from the pad's foot up
                rect(c, "M2", pad[0], pad[1], pad[2], gate_band[1])
            else:                                       # band below: from the band to the pad's foot
                rect(c, "M2", pad[0], gate_band[0], pad[2], pad[1])
            via(c, pad[0], gate_band[0], pad[2], gate_band[1], "M2", "M3")
        self.drain_fingers(c, drain_band[1])
        for xc in self.strips[1::2]:
            cuts(c, "V2", xc - 0.15, drain_band[0], xc + 0.15, drain_band[1], 0.19, 0.29, 0.05)

    def drain_fingers(self, c, y_top):
        """Via1 along each odd strip and a Metal2 finger from the device up to y_top."""
        for xc in self.strips[1::2]:
            rect(c, "M1", xc - 0.105, self.y, xc + 0.105, self.y + self.wf)
            cuts(c, "V1", xc - 0.105, self.y + 0.05, xc + 0.105, self.y + self.wf - 0.05, 0.19, 0.29, 0.0)
            rect(c, "M2", xc - 0.15, self.y, xc + 0.15, y_top)


# ---------------------------------------------------------------------------------------------
# A gate-bias block: two rppd (rotated, vin -> out1, vin -> out2) and their two bypass
# transmission gates (NMOS on pre, PMOS on preb), N1 P1 | P2 N2, PMOS in one well with its tap.
# Used for Rb with the Rb bypass (vin = vbn) and for the LO bias (vin = vlb).
# Returns the attach boxes (global um): out1, out2 (Metal1 bars), vin, vdd (Metal1 at the left
# edge), pre, preb (Metal3 lines), tap (the block's substrate tie, Metal1).
# ---------------------------------------------------------------------------------------------
def gate_block(c, x0, y0, r, tg):
    Yd = y0 + 3.6
    wmax = max(tg["wn"], tg["wp"])
    dev = []
    for dx, kind, w in ((1.0, "nmos", tg["wn"]), (4.0, "pmos", tg["wp"]),
                        (7.0, "pmos", tg["wp"]), (10.0, "nmos", tg["wn"])):
        f = Fet(c, kind, x0 + dx, Yd, w, 1, tg["l"], "bottom")
        f.extend(c, "s", Yd - 1.05, Yd)                  # sources down to the vin bar
        f.extend(c, "d", Yd + w, Yd + wmax + 0.35)       # drains up to the out bars
        dev.append(f)
    xs = x0 + 13.0                                       # left end of the resistor bodies
    xe = xs + r["l"] + 0.9                               # right edge of the block
    vin = (x0, Yd - 1.7, xe, Yd - 1.0)
    rect(c, "M1", *vin)
    ob = Yd + wmax + 0.3
    out1 = (x0 + 1.5, ob, x0 + 4.82, ob + 0.5)
    out2 = (x0 + 7.5, ob, x0 + 10.82, ob + 0.5)
    rect(c, "M1", *out1)
    rect(c, "M1", *out2)
    # the PMOS well and its tap on VDD
    rect(c, "NWell", x0 + 2.9, Yd - 0.6, x0 + 8.9, ob + 2.3)
    ntap(c, x0 + 3.3, ob + 1.0, x0 + 8.5, ob + 2.0)
    vdd = (x0, ob + 1.05, x0 + 3.8, ob + 1.95)
    rect(c, "M1", *vdd)
    # gates: NMOS pads to pre, PMOS pads to preb (Metal2 stubs onto Metal3 lines)
    pre = (x0 - 2.9, y0 + 0.2, x0 + 12.0, y0 + 0.8)
    preb = (x0 - 1.5, y0 + 1.2, x0 + 9.0, y0 + 1.8)
    rect(c, "M3", *pre)
    rect(c, "M3", *preb)
    for f, line in zip(dev, (pre, preb, preb, pre)):
        for pad in f.pads:
            rect(c, "M2", pad[0], line[1], pad[2], pad[1])
            via(c, pad[0], line[1], pad[2], line[3], "M2", "M3")
    # resistors, rotated: R2 (out2) level with the out bars, R1 (out1) above it
    for yr, out in ((ob, 2), (ob + 1.5, 1)):
        pcell(c, "rppd", xs + r["l"], yr, rot=1, w=u(r["w"]), l=u(r["l"]))
        rect(c, "M1", xs + r["l"] + 0.13, yr, xe, yr + r["w"])          # vin head
        if out == 2:
            rect(c, "M1", out2[2] - 0.1, yr, xs - 0.13, yr + r["w"])
        else:
            via(c, xs - 0.6, yr, xs - 0.13, yr + r["w"], "M1", "M2")
            rect(c, "M2", x0 + 3.0, yr, xs - 0.13, yr + r["w"])
            rect(c, "M2", x0 + 3.0, out1[1], x0 + 3.6, yr + r["w"])
            cuts(c, "V1", x0 + 3.0, out1[1], x0 + 3.6, out1[3], 0.19, 0.29, 0.05)
    rect(c, "M1", xe - 0.77, vin[1], xe, ob + 1.5 + r["w"])               # vin joint
    tap = (x0 + 0.5, y0 + 0.3, x0 + 12.0, y0 + 1.0)
    ptap(c, *tap)
    return dict(out1=out1, out2=out2, vin=vin, vdd=vdd, pre=pre, preb=preb, tap=tap, right=xe)


# ---------------------------------------------------------------------------------------------
# The core (x >= 0): floorplan of architecture, section "Layout"
# ---------------------------------------------------------------------------------------------
# Common-centroid order of the RF row (by column; D is a dummy with every terminal on VSS):
# A B B A A B B A by side. Each column holds an RF device, its own Rs segment below it and, above
# it, the quad half whose source is the same node (xa or xb), so xa and xb are a few um of metal.
RF_COLS = ["D", "M1A", "M2A", "M2B", "M1B", "M1C", "M2C", "M2D", "M1D", "D"]
QUAD_COLS = ["D", "M3", "M5", "M6", "M4", "M4", "M6", "M5", "M3", "D"]  # each switch's halves share a centroid
SIDE = {"M1": "a", "M2": "b"}
QUAD_NETS = {"M3": ("xa", "glop", "ifp"), "M4": ("xa", "glon", "ifn"),   # source, gate, drain
             "M5": ("xb", "glon", "ifp"), "M6": ("xb", "glop", "ifn")}


def draw_core(c):
    wb = BLEED["ng"] * (BLEED["l"] + 0.38) + 0.30          # width of a bleed half
    X0 = GX + max(24.5, 7.5 + 2 * wb)   # left edge of the RF and quad rows (right of the gate
                                        # blocks, and of the two left bleed halves)
    ncol = len(RF_COLS)
    cx = [X0 + (k + 0.5) * P for k in range(ncol)]
    XR = X0 + ncol * P              # right edge of the rows
    nets = {}                       # net name -> list of boxes drawn for it (for later joins)

    # --- VSS rail under the Rs row: Metal1 and Metal2 over a substrate tie ---------------------
    y_rs = 60.3                     # origin of the Rs segments
    rail = (57.3, y_rs - 0.3)
    ptap(c, X0, rail[0] + 0.3, XR, rail[0] + 1.0)
    rect(c, "M1", 0.0, rail[0], XR + 2.0, rail[1])
    via(c, GX, rail[0], XR + 2.0, rail[1], "M1", "M2")
    cuts(c, "V1", 0.0, rail[0], 2.0, rail[1], 0.19, 0.29, 0.05)   # onto the vss bus line

    # --- Rs row: one segment a column, dummies at both ends (both heads on VSS) --------------
    rs_top = y_rs + RS["l"] + 0.43          # top edge of the upper head
    Yrf = rs_top + 5.6                      # RF row: bottom edge of its active
    W = RF["wf"]
    for k, name in enumerate(RF_COLS):
        pcell(c, "rppd", cx[k] - RS["w"] / 2, y_rs, w=u(RS["w"]), l=u(RS["l"]))
        rect(c, "M1", cx[k] - RS["w"] / 2 + 0.02, rail[1] - 0.2, cx[k] + RS["w"] / 2 - 0.02, y_rs - 0.13)

    # --- RF row: gates strapped below, sources down onto their Rs segment, drains up ---------
    ga_y, gb_y = (Yrf - 2.0, Yrf - 1.0), (Yrf - 3.4, Yrf - 2.4)
    s1_y, s2_y = (Yrf - 4.4, Yrf - 3.8), (Yrf - 5.3, Yrf - 4.7)
    Yx = Yrf + W                            # the x band: RF drains meet quad sources
    xa_y, xb_y = (Yx + 0.6, Yx + 2.2), (Yx + 2.6, Yx + 4.2)
    Yq = Yx + 4.8
    for k, name in enumerate(RF_COLS):
        dummy = name == "D"
        ng = RF_DUM_NG if dummy else RF["ng"]
        wd = ng * (RF["l"] + 0.38) + 0.30
        f = Fet(c, "nmos", cx[k] - wd / 2, Yrf, W, ng, RF["l"], "bottom", m2pads=not dummy)
        dl, dr = f.x, f.x + f.w
        if dummy:   # every terminal on the plate above its dummy Rs segment
            f.extend(c, "a", Yrf - 0.5, Yrf)
            rect(c, "M1", dl - 0.8, rs_top - 0.3, dr + 0.8, Yrf - 0.5)
            f.extend(c, "a", Yx, Yx + 0.35)
            rect(c, "M1", X0 + 0.4 if k == 0 else dl + 0.07, Yx + 0.3,
                 XR - 0.4 if k == ncol - 1 else dr - 0.07, Yq - 0.3)
            continue
        side = SIDE[name[:2]]
        f.extend(c, "s", Yrf - 0.3, Yrf)
        rect(c, "M1", dl + 0.07, rs_top - 0.3, dr - 0.07, Yrf - 0.25)        # source plate
        sy = s1_y if side == "a" else s2_y
        via(c, dl + 0.3, sy[0], dr - 0.3, sy[1], "M1", "M2")
        gy = ga_y if side == "a" else gb_y
        for pad in f.pads:
            rect(c, "M2", pad[0], gy[0], pad[2], pad[1])
            via(c, pad[0], gy[0], pad[2], gy[1], "M2", "M3")
        f.extend(c, "d", Yx, Yx + 0.35)
        rect(c, "M1", dl + 0.07, Yx + 0.3, dr - 0.07, Yq - 0.3)                # x plate
        xy = xa_y if side == "a" else xb_y
        via(c, dl + 0.3, xy[0], dr - 0.3, xy[1], "M1", "M3")
    # straps: s1, s2 (Metal2) tie the four Rs segments of a side; ga, gb, xa, xb on Metal3
    sx1, sx2 = cx[1] - P / 2 + 0.4, cx[-2] + P / 2 - 0.4
    for nm, yy in (("s1", s1_y), ("s2", s2_y)):
        rect(c, "M2", sx1, yy[0], sx2, yy[1])
    for nm, yy in (("ga", ga_y), ("gb", gb_y), ("xa", xa_y), ("xb", xb_y)):
        rect(c, "M3", sx1, yy[0], sx2, yy[1])

    # --- Quad row: gates strapped above, sources down into the x plate, drains up on Metal2 ---
    Wq = QUAD["wf"]
    Yt = Yq + Wq
    glop_y, glon_y = (Yt + 2.0, Yt + 2.8), (Yt + 3.2, Yt + 4.0)
    # VSS shield: each IF strap sees glop and glon alike. It keeps 0.9 um off glon (and 0.4 um
    # off ifp): at 0.35 um it gave glon 7.9 fF more than glop (extracted, 57.7 against 49.8 fF);
    # here 2.2 fF more (52.0 against 49.8 fF), ifp 1.9 fF more than ifn.
    shield_y = (Yt + 4.9, Yt + 5.4)
    ifp_y, ifn_y = (Yt + 5.8, Yt + 7.2), (Yt + 7.6, Yt + 9.0)
    tap_y = (Yt + 0.9, Yt + 1.6)
    ptap(c, X0 + 0.4, tap_y[0], XR - 0.4, tap_y[1])
    for k, name in enumerate(QUAD_COLS):
        dummy = name == "D"
        ng = QUAD_DUM_NG if dummy else QUAD["ng"]
        wd = ng * (QUAD["l"] + 0.38) + 0.30
        f = Fet(c, "nmos", cx[k] - wd / 2, Yq, Wq, ng, QUAD["l"], "top", m2pads=not dummy)
        if dummy:
            f.extend(c, "a", Yq - 0.35, Yq)
            for pad in f.pads:
                rect(c, "M1", pad[0], pad[3], pad[2], tap_y[0] + 0.2)
            xo = X0 + 0.4 if k == 0 else XR - 1.2
            rect(c, "M1", xo, rail[0], xo + 0.8, shield_y[1])      # dummy column, tap, shield to the rail
            via(c, xo, shield_y[0], xo + 0.8, shield_y[1], "M1", "M3")
            continue
        src, gate, drn = QUAD_NETS[name]
        f.extend(c, "s", Yq - 0.35, Yq)
        f.strap(c, glop_y if gate == "glop" else glon_y, ifp_y if drn == "ifp" else ifn_y)
    for nm, yy in (("glop", glop_y), ("glon", glon_y), ("ifp", ifp_y), ("ifn", ifn_y)):
        rect(c, "M3", sx1, yy[0], sx2, yy[1])
    rect(c, "M3", X0 + 0.4, shield_y[0], XR - 0.4, shield_y[1])

    # --- Bleeds: four halves in one row, MP1a MP2a | RF row | MP2b MP1b (common centroid) ----
    # Gates strapped below onto vbp (Metal3), sources down to a VDD plate over the n-tap,
    # drains up on Metal2 onto the xa, xb straps, which run out to them.
    Yb = Yrf + 4.5
    vbp_y = (Yrf + 0.7, Yrf + 1.5)
    vdd_b = (Yb - 2.6, Yb - 0.4)                  # the bleeds' VDD line (Metal1 to Metal5)
    bl = [X0 - 2.0 - 2.2 - 2 * wb, X0 - 2.0 - wb, XR + 2.0, XR + 4.2 + wb]
    for x, side in zip(bl, "abba"):
        f = Fet(c, "pmos", x, Yb, BLEED["wf"], BLEED["ng"], BLEED["l"], "bottom")
        f.extend(c, "s", Yb - 0.3, Yb)
        rect(c, "M1", x + 0.07, Yb - 1.65, x + wb - 0.07, Yb - 0.25)
        via(c, x + 0.3, vdd_b[0], x + wb - 0.3, Yb - 0.5, "M1", "M5")
        f.strap(c, vbp_y, xa_y if side == "a" else xb_y)
    for x1, x2 in ((bl[0] - 1.2, bl[1] + wb + 1.2), (bl[2] - 1.2, bl[3] + wb + 1.2)):
        rect(c, "NWell", x1, Yb - 4.1, x2, Yb + 4.6)   # down to meet the gate blocks' well
        ntap(c, x1 + 0.4, Yb - 2.6, x2 - 0.4, Yb - 1.6)
        rect(c, "M1", x1 + 0.5, Yb - 2.55, x2 - 0.5, Yb - 1.6)
    rect(c, "M4", GX, vdd_b[0], bl[3] + wb + 1.0, vdd_b[1])
    rect(c, "M5", GX, vdd_b[0], bl[3] + wb + 1.0, vdd_b[1])
    via(c, GX, vdd_b[0], GX + 2.0, vdd_b[1], "M1", "M5")
    rect(c, "M3", GX - 2.5, vbp_y[0], bl[3] + wb + 1.0, vbp_y[1])
    for nm, yy in (("xa", xa_y), ("xb", xb_y)):
        rect(c, "M3", bl[0] - 1.0, yy[0], bl[3] + wb + 1.0, yy[1])

    # --- Rb and its bypass gates (left, beside the gate straps); LO bias the same, higher ----
    gx0 = GX
    gb_rf = gate_block(c, gx0, Yrf - 7.75, RB, TG_RF)   # out bars inside the ga strap
    via(c, gb_rf["out1"][0], ga_y[0], gb_rf["out1"][0] + 1.1, gb_rf["out1"][3], "M1", "M3")
    o2 = gb_rf["out2"]
    rect(c, "M2", o2[0] + 1.0, gb_y[0], o2[0] + 2.0, o2[3])
    cuts(c, "V1", o2[0] + 1.0, o2[1], o2[0] + 2.0, o2[3], 0.19, 0.29, 0.05)
    via(c, o2[0] + 1.0, gb_y[0], o2[0] + 2.0, gb_y[1], "M2", "M3")
    rect(c, "M3", gb_rf["out1"][0], ga_y[0], sx1, ga_y[1])
    rect(c, "M3", o2[0] + 1.0, gb_y[0], sx1, gb_y[1])
    rect(c, "M1", gx0 + 3.0, rail[1] - 0.1, gx0 + 11.0, gb_rf["tap"][3] - 0.1)   # tap onto the rail

    gb_lo = gate_block(c, gx0, Yt - 2.55, RLO, TG_LO)
    via(c, gb_lo["out2"][0], glon_y[0], gb_lo["out2"][2], glon_y[1], "M1", "M3")
    o1 = gb_lo["out1"]
    rect(c, "M2", o1[0] + 0.1, glop_y[0], o1[0] + 0.7, o1[3])
    cuts(c, "V1", o1[0] + 0.1, o1[1], o1[0] + 0.7, o1[3], 0.19, 0.29, 0.05)
    via(c, o1[0] + 0.1, glop_y[0], o1[0] + 0.7, glop_y[1], "M2", "M3")
    rect(c, "M3", o1[0] + 0.1, glop_y[0], sx1, glop_y[1])
    rect(c, "M3", gb_lo["out2"][0], glon_y[0], sx1, glon_y[1])
    t = gb_lo["tap"]
    rect(c, "M1", t[2] - 0.2, t[1] + 0.1, X0 + 1.2, t[3] - 0.1)                  # tap to the VSS column

    # --- PD pulls on the switch gates (XMQP on glop, XMQN on glon), right of the LO bias block:
    # sources down onto the block's tap line (VSS), drains up onto their gate straps, gates on
    # pdi, which comes from its bus line on Metal4 over the block.
    yp = t[3] + 0.9                                   # bottom edge of the pulls' active
    pdi_y = (yp + PULL["w"] - 0.27, yp + PULL["w"] + 0.53)   # the gate pads' height
    xq = gb_lo["right"] + 2.0
    for x, gy in ((xq, glop_y), (xq + 3.5, glon_y)):
        f = Fet(c, "nmos", x, yp, PULL["w"], 1, PULL["l"], "top", m2pads=False)
        f.extend(c, "s", t[1] + 0.2, yp)
        f.extend(c, "d", yp + PULL["w"], gy[0] + 0.1)
        xd = f.strips[1]
        via(c, xd - 0.25, gy[0], xd + 0.25, gy[1], "M1", "M3")
        pad = f.pads[0]
        via(c, pad[0], pad[1], pad[2], pad[3], "M1", "M4")
    rect(c, "M4", BUS_X["pdi"] - BUS_W / 2, pdi_y[0], xq + 3.5 - 0.2, pdi_y[1])
    via(c, BUS_X["pdi"] - BUS_W / 2, pdi_y[0], BUS_X["pdi"] + BUS_W / 2, pdi_y[1], "M2", "M4")

    # --- RF coupling MIMs below, RF pins on the bottom edge, gate risers on Metal4 ----------
    C0 = X0 + ncol * P / 2
    y_mim = 3.0
    for xm, pin, rx, gy in ((C0 - 1.5 - CC_RF, "rfp", C0 - P, ga_y), (C0 + 1.5, "rfn", C0 + P, gb_y)):
        pcell(c, "cmim", xm, y_mim, w=u(CC_RF), l=u(CC_RF))      # top plate (TopMetal1) on the pin
        rect(c, "TM1", xm + CC_RF / 2 - 6, 0.0, xm + CC_RF / 2 + 6, y_mim + 1.0)
        nets["pin_" + pin] = ("TM1", (xm + CC_RF / 2 - 6, 0.0, xm + CC_RF / 2 + 6, 2.0))
        top = y_mim + CC_RF
        rect(c, "M5", rx - 0.75, top, rx + 0.75, top + 2.0)     # bottom plate up to the riser
        via(c, rx - 0.75, top + 0.8, rx + 0.75, top + 2.0, "M4", "M5")
        rect(c, "M4", rx - 0.75, top + 0.8, rx + 0.75, gy[1])
        via(c, rx - 0.75, gy[0], rx + 0.75, gy[1], "M3", "M4")

    # --- Feeds from the bus lines: Metal1 under the bus (Metal3 stays free at x <= 20) -------
    feeds = [("vbn", gb_rf["vin"]), ("vdd", gb_rf["vdd"]), ("vdd", (GX, vdd_b[0], GX + 2.0, vdd_b[1])),
             ("vlb", gb_lo["vin"]), ("vdd", gb_lo["vdd"])]
    for nm, b in feeds:
        x = BUS_X[nm] - BUS_W / 2
        rect(c, "M1", x, b[1], b[0] + 0.5, b[3])
        cuts(c, "V1", x, b[1], x + BUS_W, b[3], 0.19, 0.29, 0.05)
    # pre and preb: Metal1 feed, then up to Metal3 left of the block and down onto its lines
    for blk in (gb_rf, gb_lo):
        for nm, line, xv, yf in (("pre", blk["pre"], GX - 2.9, blk["vin"][3] + 0.5),
                                 ("preb", blk["preb"], GX - 1.5, blk["vin"][3] + 1.6)):
            x = BUS_X[nm] - BUS_W / 2
            rect(c, "M1", x, yf, xv + 1.0, yf + 0.6)
            cuts(c, "V1", x, yf, x + BUS_W, yf + 0.6, 0.19, 0.29, 0.05)
            via(c, xv, yf, xv + 1.0, yf + 0.6, "M1", "M3")
            rect(c, "M3", xv, line[1], xv + 1.0, yf + 0.6)
    # vbp: Metal1 feed above the bleeds' VDD line, then Metal3 down onto the vbp strap
    yf = Yb - 0.1
    rect(c, "M1", BUS_X["vbp"] - BUS_W / 2, yf, GX - 1.0, yf + 0.8)
    cuts(c, "V1", BUS_X["vbp"] - BUS_W / 2, yf, BUS_X["vbp"] + BUS_W / 2, yf + 0.8, 0.19, 0.29, 0.05)
    via(c, GX - 2.5, yf, GX - 1.0, yf + 0.8, "M1", "M3")
    rect(c, "M3", GX - 2.5, vbp_y[0], GX - 1.0, yf + 0.8)

    # --- LO coupling MIMs on the right, LO pins on the right edge -----------------------------
    # glop feeds the lower MIM straight across on Metal5; glon climbs beside it to the upper one.
    xm = XR + 6.0
    XE = xm + CC_LO + 2.0                          # right edge of the core
    y_lop = Yx + 5.6
    y_lon = y_lop + CC_LO + 3.0
    rect(c, "M3", sx2, glop_y[0], XR + 2.5, glop_y[1])
    via(c, XR + 1.0, glop_y[0], XR + 2.5, glop_y[1], "M3", "M5")
    rect(c, "M5", XR + 1.0, glop_y[0], xm, glop_y[1])
    rect(c, "M3", sx2, glon_y[0], XR + 4.1, glon_y[1])
    via(c, XR + 2.9, glon_y[0], XR + 4.1, glon_y[1], "M3", "M5")
    rect(c, "M5", XR + 2.9, glon_y[0], XR + 4.1, y_lon + 2.0)
    rect(c, "M5", XR + 2.9, y_lon + 0.8, xm, y_lon + 2.0)
    for y, pin in ((y_lop, "lop"), (y_lon, "lon")):
        pcell(c, "cmim", xm, y, w=u(CC_LO), l=u(CC_LO))
        rect(c, "TM1", xm + CC_LO - 1.0, y + CC_LO / 2 - 4.0, XE, y + CC_LO / 2 + 4.0)
        nets["pin_" + pin] = ("TM1", (XE - 2.0, y + CC_LO / 2 - 4.0, XE, y + CC_LO / 2 + 4.0))

    # --- Loads: D A B B A D (A: XRLP to ifp, B: XRLN to ifn), above the IF straps ------------
    # Bottom heads reach their strap by a Metal4 link; top heads on the VDD rail, which also
    # takes the current feeds' sources above it.
    y_l = ifn_y[1] + 1.5
    rl_top = y_l + RL["l"] + 0.43
    vdd_t = (rl_top - 0.3, rl_top + 2.2)           # top VDD rail, Metal1 and Metal2
    pitch_l = RL["w"] + 2.0
    for i, role in enumerate("DABBAD"):
        x = C0 + (i - 2.5) * pitch_l - RL["w"] / 2
        pcell(c, "rppd", x, y_l, w=u(RL["w"]), l=u(RL["l"]))
        hx1, hx2 = x + 0.02, x + RL["w"] - 0.02
        if role == "D":                                           # both heads on VDD
            rect(c, "M1", hx1, y_l - 0.43, hx2 + 0.5, y_l - 0.13)
            rect(c, "M1", hx2 + 0.1, y_l - 0.43, hx2 + 0.5, rl_top)
            continue
        sy = ifp_y if role == "A" else ifn_y
        via(c, hx1, y_l - 1.2, hx2, y_l - 0.13, "M1", "M4")
        rect(c, "M4", hx1 + 0.3, sy[0], hx2 - 0.3, y_l - 0.13)
        via(c, hx1 + 0.3, sy[0], hx2 - 0.3, sy[1], "M3", "M4")
    rect(c, "M1", BUS_X["vdd"] - BUS_W / 2, vdd_t[0], XR, vdd_t[1])
    via(c, GX, vdd_t[0], XR, vdd_t[1], "M1", "M2")
    cuts(c, "V1", BUS_X["vdd"] - BUS_W / 2, vdd_t[0], BUS_X["vdd"] + BUS_W / 2, vdd_t[1], 0.19, 0.29, 0.05)

    # --- Current feeds over the loads: four 20-finger halves FP FN | FN FP (common centroid) ---
    # XMFP (drain ifp) and XMFN (drain ifn) each as two halves, mirror images about the centre
    # line, so that a gradient across the row moves both feeds alike (their mismatch is IF
    # offset). One n-well; its tap lies on the loads' VDD rail, where the sources land on
    # Metal1. Drains up on Metal2 onto a second pair of IF straps, which the IF pin risers join;
    # gates strapped above onto the vbf line (Metal3), which runs between the two IF straps, so
    # that each sees it alike and they sit apart: on the extracted layout (signoff extract,
    # C only) this took ifp-ifn from 22.7 to 14.6 fF and the difference between their
    # totals from 5.0 fF to none, against vbf below both straps.
    wf_ = FEED["ng"] * (FEED["l"] + 0.38) + 0.30            # width of a feed half
    gap = 2.2
    xf0 = C0 - 2 * wf_ - 1.5 * gap
    xfe = xf0 + 4 * wf_ + 3 * gap
    tap_f = (vdd_t[1] + 0.7, vdd_t[1] + 1.7)                 # the feeds' n-tap
    Yf = tap_f[1] + 1.2                                     # bottom edge of the feeds' active
    ifp2_y = (Yf + FEED["wf"] + 1.0, Yf + FEED["wf"] + 2.4)
    vbf_y = (ifp2_y[1] + 0.6, ifp2_y[1] + 1.4)             # between the IF feed straps
    ifn2_y = (vbf_y[1] + 0.6, vbf_y[1] + 2.0)
    rect(c, "NWell", xf0 - 1.2, tap_f[0] - 0.4, xfe + 1.2, Yf + FEED["wf"] + 0.9)
    ntap(c, xf0 - 0.8, tap_f[0], xfe + 0.8, tap_f[1])
    rect(c, "M1", xf0 - 0.8, vdd_t[1] - 0.5, xfe + 0.8, tap_f[1] - 0.05)   # tap onto the rail
    for k, drn in enumerate(("ifp", "ifn", "ifn", "ifp")):
        x = xf0 + k * (wf_ + gap)
        f = Fet(c, "pmos", x, Yf, FEED["wf"], FEED["ng"], FEED["l"], "top")
        f.extend(c, "s", tap_f[1] - 0.3, Yf)                 # sources down onto the tap
        for pad in f.pads:
            rect(c, "M2", pad[0], pad[3], pad[2], vbf_y[1])
            via(c, pad[0], vbf_y[0], pad[2], vbf_y[1], "M2", "M3")
        dy = ifp2_y if drn == "ifp" else ifn2_y
        f.drain_fingers(c, dy[1])
        for xc in f.strips[1::2]:
            cuts(c, "V2", xc - 0.15, dy[0], xc + 0.15, dy[1], 0.19, 0.29, 0.05)
    rect(c, "M3", xf0 - 2.6, vbf_y[0], xfe + 1.0, vbf_y[1])
    for yy in (ifp2_y, ifn2_y):
        rect(c, "M3", xf0, yy[0], xfe, yy[1])
    # vbf from its bus line: Metal1 under the bus (Metal3 stays free there), up at the line's end
    rect(c, "M1", BUS_X["vbf"] - BUS_W / 2, vbf_y[0], xf0 - 1.6, vbf_y[1])
    cuts(c, "V1", BUS_X["vbf"] - BUS_W / 2, vbf_y[0], BUS_X["vbf"] + BUS_W / 2, vbf_y[1], 0.19, 0.29, 0.05)
    via(c, xf0 - 2.6, vbf_y[0], xf0 - 1.6, vbf_y[1], "M1", "M3")
    top = max(ifn2_y[1] + 3.0, y_lon + CC_LO + 2.0)

    # --- IF pins on the top edge: Metal4 risers, mirror images about the centre line; each
    # joins its quad strap and its feed strap (the loads reach the quad straps on Metal4) ----
    for pin, xr, sy, fy in (("ifp", C0 - 16.0, ifp_y, ifp2_y), ("ifn", C0 + 16.0, ifn_y, ifn2_y)):
        via(c, xr - 1.0, sy[0], xr + 1.0, sy[1], "M3", "M4")
        via(c, xr - 1.0, fy[0], xr + 1.0, fy[1], "M3", "M4")
        rect(c, "M4", xr - 1.0, sy[0], xr + 1.0, top)
        nets["pin_" + pin] = ("M4", (xr - 1.0, top - 2.0, xr + 1.0, top))

    # --- Metal2 bus lines on the left edge, full height (architecture, section "Layout") -----
    for nm, x in BUS_X.items():
        rect(c, "M2", x - BUS_W / 2, 0.0, x + BUS_W / 2, top)
        nets["pin_" + nm] = ("M2", (x - BUS_W / 2, top - 4.0, x + BUS_W / 2, top))
    # inner nets that benches hold or probe: a text label only (flattened schematic names)
    nets["txt_xa"] = ("M3", (sx1, xa_y[0], sx1 + 1.0, xa_y[1]))
    nets["txt_xb"] = ("M3", (sx1, xb_y[0], sx1 + 1.0, xb_y[1]))
    nets["txt_xquad_glop"] = ("M3", (sx1, glop_y[0], sx1 + 1.0, glop_y[1]))
    nets["txt_xquad_glon"] = ("M3", (sx1, glon_y[0], sx1 + 1.0, glon_y[1]))
    nets["txt_xgm_s1"] = ("M2", (sx1, s1_y[0], sx1 + 1.0, s1_y[1]))
    nets["txt_xgm_s2"] = ("M2", (sx1, s2_y[0], sx1 + 1.0, s2_y[1]))
    nets["_box"] = (0.0, 0.0, XE, top)
    return nets


# ---------------------------------------------------------------------------------------------
# The periphery (x <= -5 um): hoplin_wake and hoplin_bias in four rows.
#
# Each row is an NMOS part over a VSS rail (p-tap strip) and a wiring channel, the last three with
# a PMOS part under a VDD rail (n-tap strip, one n-well) over the channel. Each device turns its
# gate and drain to the channel, where every terminal drops on Metal2 to its net's horizontal
# Metal3 track; sources on a rail run into it on Metal1. Row 0 holds R1 under C1, row 1
# hoplin_wake, rows 2 and 3 hoplin_bias (the replica with the bleed and feed references, then the
# vlb reference). Nets that two rows share climb on Metal2 risers at the left edge, where pd and
# ibias have their pins; VSS and VDD join the rails on two Metal2 spines at the right edge, where
# the nine shared nets leave on 1 um Metal3 stubs ending at x = -5 um.
# ---------------------------------------------------------------------------------------------
M2V = []   # the periphery's vertical Metal2 runs (x, half width, y0, y1, net), for check_m2


def drop(c, net, x, y0, y1, hw=0.145):
    """A vertical Metal2 run of net at x from y0 to y1."""
    rect(c, "M2", x - hw, y0, x + hw, y1)
    M2V.append((x, hw, min(y0, y1), max(y0, y1), net))


def check_m2():
    """No two vertical Metal2 runs of different nets touch or come closer than 0.21 um."""
    for i in range(len(M2V)):
        for j in range(i + 1, len(M2V)):
            a, b = M2V[i], M2V[j]
            if a[4] != b[4] and abs(a[0] - b[0]) < a[1] + b[1] + 0.21 \
                    and a[2] < b[3] + 0.21 and b[2] < a[3] + 0.21:
                raise ValueError("Metal2 runs of %s and %s cross near x=%.2f" % (a[4], b[4], a[0]))


def mos(c, name, x0, ych, side, nets, rail):
    """One MOS with its active edge on the channel side at y = ych: side +1 for an NMOS below the
    channel, -1 for a PMOS above it. Its gate bar (poly, contacts, Metal1) lies on the channel
    side; drain strips (odd) take vias at the channel edge, joined on Metal2; source strips
    (even) run on Metal1 into the rail (y = rail) when the source is the rail's net, else take
    vias at the far edge, joined on Metal2 and led out 0.5 um left of the device. Returns the
    drops to the channel: [(net, x, y)]."""
    kind, w, l, ng = MOS[name]
    wf = w / ng
    pitch = l + 0.38             # contact 0.16 + 2 x 0.11 gate spacing (Cnt.f) + L
    strips = [x0 + 0.15 + i * pitch for i in range(ng + 1)]
    gates = [x0 + 0.34 + l / 2 + i * pitch for i in range(ng)]
    s = side
    yfar = ych - s * wf
    pcell(c, kind + "mos", x0, min(ych, yfar), w=u(w), l=u(l), ng=ng)
    # gate bar: poly 0.15 um off the active (Gat.d), contacts 0.28 um off (Cnt.e), Metal1 0.22 um
    # off the source and drain strips (M1.b)
    rect(c, "GatPoly", gates[0] - 0.15, ych + s * 0.15, gates[-1] + 0.15, ych + s * 0.51)
    for g in gates:
        rect(c, "Cont", g - 0.08, ych + s * 0.28, g + 0.08, ych + s * 0.44)
    rect(c, "M1", strips[0] - 0.15, ych + s * 0.22, gates[-1] + 0.13, ych + s * 0.50)
    via_at(c, 1, strips[0], ych + s * 0.36)
    drops = [(nets["g"], strips[0], ych + s * 0.36)]
    yd = ych - s * 0.145
    dx = strips[1::2]
    for x in dx:
        via_at(c, 1, x, yd)
    rect(c, "M2", dx[0] - 0.145, yd - 0.145, dx[-1] + 0.145, yd + 0.145)
    drops.append((nets["d"], dx[0], yd))
    sx = strips[0::2]
    if nets["s"] == ("vss" if kind == "n" else "vdd"):
        for x in sx:
            rect(c, "M1", x - 0.08, yfar, x + 0.08, rail)
    else:
        ys = yfar + s * 0.145
        for x in sx:
            via_at(c, 1, x, ys)
        rect(c, "M2", x0 - 0.645, ys - 0.145, sx[-1] + 0.145, ys + 0.145)
        drops.append((nets["s"], x0 - 0.5, ys))
    return drops


def res(c, name, x0, ych, side, nets, rail):
    """One rppd below the channel (side +1 only), its left edge at x0 and its upper head's top
    at ych. The lower head (PLUS) goes on Metal1 into the VSS rail when its net is vss, else up
    on Metal2 over the body; the upper head (MINUS) drops to the channel. nets = {'lo', 'hi'}."""
    pc, lo, hi = heads(name)
    dx, dy = x0 - pc.dbbox().left, ych - hi.top
    place(c, pc, dx, dy)
    drops = []
    if nets["lo"] == "vss":
        rect(c, "M1", lo.left + dx, lo.bottom + dy, lo.right + dx, rail)
    else:
        via_at(c, 1, lo.center().x + dx, lo.center().y + dy)
        drops.append((nets["lo"], lo.center().x + dx, lo.center().y + dy))
    via_at(c, 1, hi.center().x + dx, hi.center().y + dy)
    drops.append((nets["hi"], hi.center().x + dx, hi.center().y + dy))
    return drops


def heads(name):
    """The rppd PCell of a RES entry, with its lower and upper heads (Metal1 pins)."""
    w, l, b = RES[name]
    pc = kit_cell("rppd", w=u(w), l=u(l), b=b)
    lo, hi = sorted((s.dbox for s in pc.shapes(ly.layer(8, 2)).each()), key=lambda q: q.bottom)
    return pc, lo, hi


def height(name):
    """Extent of a device away from the channel: a finger's width, or a resistor's head to head."""
    if name in MOS:
        return MOS[name][1] / MOS[name][3]
    _, lo, hi = heads(name)
    return hi.top - lo.bottom


def tap_rail(c, x0, x1, y, kind):
    """A 0.6 um Metal1 rail on a tap strip: p+ (pSD) to the substrate, or n+ in the n-well."""
    rect(c, "M1", x0, y, x1, y + 0.6)
    rect(c, "Activ", x0 + 0.35, y + 0.12, x1 - 0.35, y + 0.48)   # 0.35 in the n-well (NW.e)
    if kind == "p":
        rect(c, "pSD", x0 + 0.32, y + 0.09, x1 - 0.32, y + 0.51)
    x = x0 + 0.5
    while x + 0.16 <= x1 - 0.5:
        rect(c, "Cont", x, y + 0.22, x + 0.16, y + 0.38)
        x += 0.4


def row(c, y0, nitems, pitems, order, wide, ext):
    """One row from y = y0: VSS rail, NMOS part (nitems, active tops aligned on the channel),
    channel with one Metal3 track per net of `order` (bottom up; nets in `wide` 1 um wide, the
    others 0.3 um), then, if pitems, PMOS part (active bottoms aligned), VDD rail and n-well.
    Items: (name, x0, nets). ext = {net: (x, ..)} stretches a track to those x. Returns the
    rails' y, the tracks' y, the row's top."""
    hn = max(height(n) for n, _, _ in nitems)
    vss_y = y0
    yn = vss_y + 0.6 + 0.5 + hn                 # NMOS active tops, 0.5 um over the rail at least
    trk, y = {}, yn + 0.75
    for net in order:
        tw = WIDE if net in wide else TW
        trk[net] = y + tw / 2
        y += tw + GAP
    tap_rail(c, 0, WIDTH, vss_y, "p")
    r = {"vss": vss_y + 0.3, "tracks": trk, "top": y, "yn": yn}
    drops = []
    for name, x0, nets in nitems:
        f = mos if name in MOS else res
        drops += f(c, name, x0, yn, +1, nets, vss_y + 0.6)
    if pitems:
        hp = max(height(n) for n, _, _ in pitems)
        yp = y + 0.45                           # PMOS active bottoms
        vdd_y = yp + hp + 0.5
        tap_rail(c, 0, WIDTH, vdd_y, "n")
        rect(c, "NWell", 0, yp - 0.31, WIDTH, vdd_y + 0.91)
        for name, x0, nets in pitems:
            drops += mos(c, name, x0, yp, -1, nets, vdd_y)
        r.update({"vdd": vdd_y + 0.3, "top": vdd_y + 0.91})
    span = {}
    for net, x, y in drops:
        drop(c, net, x, y, trk[net])
        span.setdefault(net, []).append(x)
    for net, xs in span.items():                # drops of a net closer than 0.8 um: joined on
        xs.sort()                               # Metal2 along the track, one Via2 per 0.45 um
        prev = last = -9.0
        for x in xs:
            if x - prev < 0.8:
                rect(c, "M2", prev, trk[net] - 0.145, x, trk[net] + 0.145)
            if x - last >= 0.45:
                via_at(c, 2, x, trk[net])
                last = x
            prev = x
    for net, yc in trk.items():                 # each track spans its drops and its ext
        xs = span.get(net, []) + list(ext.get(net, ()))
        tw = WIDE if net in wide else TW
        rect(c, "M3", max(0, min(xs) - 0.3), yc - tw / 2, min(RIGHT, max(xs) + 0.3), yc + tw / 2)
    return r


# ---- the rows: (device, active's left x, nets), in the periphery's own x (0 = left edge) ------
# Nets that two rows share climb on Metal2 risers at the left edge, at these x; devices start
# at x = 3.4 um (a source drop 0.5 um left of it).
RISER = {"pdb": 0.5, "pdi": 1.1, "n1": 1.7, "vbn": 1.7, "vlb": 2.3}
PX0 = 3.4
COL = 1.7                    # wake column pitch: a source drop, a device, 0.21 um of Metal2


def wcol(k):
    return PX0 + COL * k


# Row 0: R1 (pdb -> n1), 23 stripes, its lower head up to the pdb track on Metal2 over the body;
# C1 over R1.
R1_N = [("R1", 2.6, {"lo": "pdb", "hi": "n1"})]
R1_ORDER = ["pdb", "n1"]

# Row 1: hoplin_wake in columns: NMOS under the PMOS with the same gate and drain nets, so that
# their drops share one x; in the pairs that do not share a drain net the NMOS's track lies below
# the PMOS's (q1 < p1, g1 < x, vdd < vss in the channel's order).
WAKE_N = [
    ("MN1", wcol(0), {"g": "pd", "d": "a", "s": "vss"}),       # PD input buffer
    ("MN2", wcol(1), {"g": "a", "d": "pdi", "s": "vss"}),
    ("MN3", wcol(2), {"g": "pdi", "d": "pdb", "s": "vss"}),
    ("MR", wcol(3), {"g": "pdi", "d": "n1", "s": "vss"}),      # resets C1 while PD is high
    ("MS4", wcol(4), {"g": "n1", "d": "q1", "s": "vss"}),      # Schmitt trigger on n1
    ("MS3", wcol(5), {"g": "n1", "d": "st", "s": "q1"}),
    ("MS5", wcol(6), {"g": "st", "d": "vdd", "s": "q1"}),      # feedback lifting q1
    ("MG3", wcol(7), {"g": "pdb", "d": "x", "s": "g1"}),       # NAND(pdb, st) = x = preb
    ("MG4", wcol(8), {"g": "st", "d": "g1", "s": "vss"}),
    ("MN4", wcol(9), {"g": "x", "d": "pre", "s": "vss"}),      # pre driver
    ("MN5", wcol(10), {"g": "pre", "d": "preb", "s": "vss"}),  # preb driver
]
WAKE_P = [
    ("MP1", wcol(0), {"g": "pd", "d": "a", "s": "vdd"}),
    ("MP2", wcol(1), {"g": "a", "d": "pdi", "s": "vdd"}),
    ("MP3", wcol(2), {"g": "pdi", "d": "pdb", "s": "vdd"}),
    ("MS1", wcol(4), {"g": "n1", "d": "p1", "s": "vdd"}),
    ("MS2", wcol(5), {"g": "n1", "d": "st", "s": "p1"}),
    ("MS6", wcol(6), {"g": "st", "d": "vss", "s": "p1"}),      # feedback pulling p1
    ("MG1", wcol(7), {"g": "pdb", "d": "x", "s": "vdd"}),
    ("MG2", wcol(8), {"g": "st", "d": "x", "s": "vdd"}),
    ("MP4", wcol(9), {"g": "x", "d": "pre", "s": "vdd"}),
    ("MP5", wcol(10), {"g": "pre", "d": "preb", "s": "vdd"}),
]
WAKE_ORDER = ["pd", "a", "pdi", "pdb", "vdd", "n1", "vss", "q1", "g1", "st", "x", "p1",
              "pre", "preb"]     # n1 (slow, 300 fF) between the VDD and VSS tracks

# Row 2: hoplin_bias, the replica and the bleed and feed references. Replica devices side by side
# in one orientation, as the core's: M3R, M1R, RSR below, MPR above; then the two copies of M1R's
# gate, MNB on RNB and MNF on RNF, under their PMOS diodes MPD and MPF, each with its PD pull.
REP_N = [
    ("M3R", PX0, {"g": "vlb", "d": "vbn", "s": "xr"}),
    ("M1R", PX0 + 1.8, {"g": "vbn", "d": "xr", "s": "sr"}),
    ("RSR", PX0 + 3.0, {"lo": "vss", "hi": "sr"}),
    ("MNB", PX0 + 5.2, {"g": "vbn", "d": "vbp", "s": "snb"}),
    ("RNB", PX0 + 6.5, {"lo": "vss", "hi": "snb"}),
    ("MNF", PX0 + 8.2, {"g": "vbn", "d": "vbf", "s": "snf"}),   # its source drop clears RNB
    ("RNF", PX0 + 9.4, {"lo": "vss", "hi": "snf"}),
    ("MNP1", PX0 + 10.8, {"g": "pdi", "d": "vbn", "s": "vss"}), # PD pull of vbn
]
REP_P = [
    ("MPS", PX0, {"g": "pdi", "d": "vbn", "s": "ibias"}),       # PD switch, eight 5 um fingers
    ("MPR", PX0 + 5.2, {"g": "vbp", "d": "xr", "s": "vdd"}),    # replica bleed, over MNB
    ("MPD", PX0 + 6.9, {"g": "vbp", "d": "vbp", "s": "vdd"}),   # bleed diode, three fingers
    ("MPP1", PX0 + 9.8, {"g": "pdb", "d": "vbp", "s": "vdd"}),  # PD pull of vbp
    ("MPF", PX0 + 11.3, {"g": "vbf", "d": "vbf", "s": "vdd"}),  # feed diode, two 6 um fingers
    ("MPP3", PX0 + 14.1, {"g": "pdb", "d": "vbf", "s": "vdd"}), # PD pull of vbf
]
# PMOS actives 0.67 um apart at least: pSD 0.18 um round each, 0.31 um between (pSD.b)
# NMOS drops rise to tracks below the PMOS drops near their x: xr < ibias, vlb < pdi,
# vbn < vbp < xr, snb < vbp, snf < vbp, vbf < pdb, snf < pdb, pdi < vbf, vbn < vbf
REP_ORDER = ["sr", "snb", "snf", "vbn", "vlb", "pdi", "vbp", "vbf", "xr", "pdb", "ibias"]

# Row 3: hoplin_bias, the vlb reference: MNL into the wide diode MPL, MPLB into MLB on RLB.
VLB_N = [
    ("MNL", PX0, {"g": "vbn", "d": "vpl", "s": "snl"}),
    ("RNL", PX0 + 1.2, {"lo": "vss", "hi": "snl"}),
    ("MLB", PX0 + 2.8, {"g": "vlb", "d": "vlb", "s": "slb"}),
    ("RLB", PX0 + 4.0, {"lo": "vss", "hi": "slb"}),
    ("MNP2", PX0 + 11.0, {"g": "pdi", "d": "vlb", "s": "vss"}),  # PD pull of vlb
]
VLB_P = [
    ("MPL", PX0, {"g": "vpl", "d": "vpl", "s": "vdd"}),         # ten 4 um fingers each
    ("MPLB", PX0 + 7.5, {"g": "vpl", "d": "vlb", "s": "vdd"}),
    ("MPP2", PX0 + 15.1, {"g": "pdb", "d": "vpl", "s": "vdd"}), # PD pull of vpl
]
VLB_ORDER = ["snl", "slb", "vbn", "vlb", "vpl", "pdi", "pdb"]   # vbn < vpl

PINS = ("pd", "ibias")       # Metal3 pins at the left edge, on their tracks
WIDTH = 22.0                 # rows' width; then the VSS and VDD spines and the stubs
SPINE = {"vss": WIDTH + 0.8, "vdd": WIDTH + 2.3}    # spine centres, 1 um wide, Metal2
CX = 3.3                     # C1's left edge, over R1; its top plate lands on the n1 track at
ISLAND = CX + C1 / 2         # this x
RIGHT = WIDTH + 4.0          # the periphery's right edge, at x = -5 um
ROWS = [  # NMOS part, PMOS part, channel (bottom up), stubs leaving this channel, track ends
    (R1_N, [], R1_ORDER, (), {"n1": (ISLAND,)}),
    (WAKE_N, WAKE_P, WAKE_ORDER, ("pre", "preb"), {}),
    (REP_N, REP_P, REP_ORDER, ("vbn", "vbp", "vbf", "pdi"), {}),
    (VLB_N, VLB_P, VLB_ORDER, ("vlb",), {}),
]


def draw_periphery(top):
    """Draw hoplin_wake and hoplin_bias at x <= -5 um, y >= 0: in a cell of their own, in its
    coordinates (x = 0 at its left edge), placed into top at x = -5 um - RIGHT (flattened when
    the mixer is written). Returns {net: y} of the 1 um Metal3 stubs of vss, vdd, vbn, vbp, vlb,
    vbf, pdi, pre, preb, which end at x = -5 um."""
    c = ly.create_cell("hoplin_periph")
    place(top, c, -5.0 - RIGHT, 0.0)
    rows, y = [], 0.0
    for nitems, pitems, order, stubs, more in ROWS:
        ext = {}
        for pairs in (RISER.items(), [(n, 0) for n in PINS], [(n, RIGHT) for n in stubs],
                      SPINE.items(), [(n, x) for n, xs in more.items() for x in xs]):
            for n, x in pairs:
                ext[n] = ext.get(n, ()) + (x,)
        rows.append(row(c, y, nitems, pitems, order, stubs, ext))
        y = rows[-1]["top"] + 1.0
    # risers: Metal2 at the left edge from the lowest to the highest channel that holds the net
    for net, x in RISER.items():
        ys = [r["tracks"][net] for r in rows if net in r["tracks"]]
        drop(c, net, x, min(ys), max(ys))
        for yt in ys:
            via_at(c, 2, x, yt)
    # VSS, VDD: Metal2 spines at the right edge join the rails (Via1) and the tracks (Via2)
    top = rows[-1]["vdd"] + 0.3
    for net, x in SPINE.items():
        drop(c, net, x, 0.0, top, hw=0.5)
        for r in rows:
            if net in r:
                rect(c, "M1", WIDTH, r[net] - 0.3, x + 0.5, r[net] + 0.3)
                for dx in (-0.25, 0.25):
                    via_at(c, 1, x + dx, r[net])
            if net in r["tracks"]:
                via_at(c, 2, x, r["tracks"][net])
    # C1 over R1: the bottom plate (Metal5) down to the VSS rail, the top plate (TopMetal1) up to
    # a Metal5 island over the n1 track
    r0 = rows[0]
    cy = r0["yn"] - 0.6 - C1
    pcell(c, "cmim", CX, cy, w=u(C1), l=u(C1))
    xv = CX + C1 - 2.0
    rect(c, "M5", xv - 0.5, r0["vss"] - 0.3, xv + 0.5, cy)
    for n in (1, 2, 3, 4):
        via_at(c, n, xv, r0["vss"], lo=0.5, hi=0.5)
    xi, yi = ISLAND, r0["tracks"]["n1"]
    rect(c, "TM1", xi - 1.0, cy + C1 - 1.0, xi + 1.0, yi + 1.0)
    rect(c, "TV1", xi - 0.21, yi - 0.21, xi + 0.21, yi + 0.21)
    rect(c, "M5", xi - 0.4, yi - 0.4, xi + 0.4, yi + 0.4)
    via_at(c, 4, xi, yi, lo=0.5, hi=0.5)
    via_at(c, 3, xi, yi, hi=0.5)
    check_m2()
    # pins at the left edge; the probed nets vbn, vbp, vlb and vbf named on their tracks
    for r, (_, _, _, stubs, _) in zip(rows, ROWS):
        for net in PINS:
            if net in r["tracks"]:
                yt = r["tracks"][net]
                label(c, "M3", 0, yt - TW / 2, 0.6, yt + TW / 2, net)
        for net in ("vbn", "vbp", "vlb", "vbf"):
            if net in stubs:
                yt = r["tracks"][net]
                label(c, "M3", RIGHT - 6.0, yt - WIDE / 2, RIGHT - 5.0, yt + WIDE / 2, net,
                      port=False)
    # the stubs: 1 um Metal3 ending at x = -5 um: the tracks of the seven signal nets run there
    # already; VSS and VDD leave their spines beside row 1's rails
    ys = {"vss": rows[1]["vss"], "vdd": rows[1]["vdd"]}
    for net, yt in ys.items():
        rect(c, "M3", SPINE[net] - 0.5, yt - 0.5, RIGHT, yt + 0.5)
        via_at(c, 2, SPINE[net], yt)
    for r, (_, _, _, stubs, _) in zip(rows, ROWS):
        ys.update({n: r["tracks"][n] for n in stubs})
    return {n: um(y) for n, y in ys.items()}


def join_periphery(c, stubs):
    """The periphery's Metal3 stubs ({net: y}, ending at x = -5 um) onto their bus lines: one
    Metal3 rectangle from x = -5 um to the line and one Via2 each."""
    for net, y in stubs.items():
        if net not in BUS_X:
            raise SystemExit("hoplin.py: the periphery's net %s has no bus line in the core" % net)
        x = BUS_X[net]
        rect(c, "M3", -5.0, y - 0.5, x, y + 0.5)
        via(c, x - BUS_W / 2, y - 0.5, x + BUS_W / 2, y + 0.5, "M2", "M3")
    if sorted(stubs) != sorted(BUS_X):
        raise SystemExit("hoplin.py: bus lines without a stub: %s" % sorted(set(BUS_X) - set(stubs)))


PORTS = ("rfp", "rfn", "lop", "lon", "ifp", "ifn", "pd", "ibias", "vdd", "vss")


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/hoplin.gds"
    top = ly.create_cell("hoplin")
    nets = draw_core(top)
    join_periphery(top, draw_periphery(top))
    for key, val in nets.items():
        if key.startswith("_"):
            continue
        metal, box = val
        name = key[4:]
        # ports on their metal with pin shapes; inner nets (bus lines but vdd and vss, probed
        # nets) by their flattened schematic names on the text layer
        label(top, metal, *box, name, port=name in PORTS)
    top.flatten(True)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)
    b = top.dbbox()
    print("hoplin.py: wrote %s, cell %s, %.1f x %.1f um (x %.1f..%.1f, y %.1f..%.1f)"
          % (out, top.name, b.width(), b.height(), b.left, b.right, b.bottom, b.top))


if __name__ == "__main__":
    main()
