# Phase-shifter core, drawn
#
# Writes build/layout/vsps_core.gds (make layout):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vsps_core.py
# The four Gilbert cells sit in a row over the DAC array; the array's tails
# rise to the row's tails, its ground to the row's vss bar. Units um; x = 0 is
# the core's centre line, y = 0 the bottom of the Gilbert row.
import os

import klayout.db as db


# ---- Gilbert row ----
NPN_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "TGO": (44, 0), "Cont": (6, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0),
         "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUT = {"M1": ("V1", 0.19, 0.29, 0.06), "M2": ("V2", 0.19, 0.29, 0.06), "M3": ("V3", 0.19, 0.29, 0.06),
       "M4": ("V4", 0.19, 0.29, 0.06), "M5": ("TV1", 0.42, 0.42, 0.42)}  # cut above: layer, size, space, margin

# Gilbert row placement
P = 5.8          # device pitch, neighbours share the substrate ring
Y_P = 8.8        # bottom pair row
Y_Q = 20.3       # quad row
TOP = Y_Q + 19.2 # top edge
EDGE = 47.5      # side edges at +-EDGE
Y_LINE = [Y_P + 9.2, Y_P + 8.0, Y_P + 6.8, Y_P + 5.6]   # quad bases: nva nvb xa xb
Y_IN = {"n": Y_P - 4.3, "p": Y_P - 6.5}                  # RF inputs
Y_VDD, Y_PSN, Y_PSP = Y_Q + 6.2, Y_Q + 9.7, Y_Q + 13.7   # bus centres
Y_JOG = Y_Q + 17.2


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYER[name])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(cell, name, box, size, space, margin):
    """A centred array of cuts in box."""
    x1, y1, x2, y2 = box
    nx = max(1, int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6))
    ny = max(1, int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6))
    x0 = (x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2
    y0 = (y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = (round((v + k * (size + space)) / 0.005) * 0.005 for v, k in ((x0, i), (y0, j)))
            rect(cell, name, x, y, x + size, y + size)


def stack(cell, box, lo, hi):
    """Via stack from metal lo to metal hi over box (x1, y1, x2, y2)."""
    levels = METALS[METALS.index(lo):METALS.index(hi) + 1]
    for m in levels:
        rect(cell, m, *box)
    for m in levels[:-1]:
        cuts(cell, *CUT[m][:1], box, *CUT[m][1:])


def label(cell, metal, text, box, pin=True):
    """Text on the metal's text datatype; a port gets its pin shape too."""
    ly, (n, _) = cell.layout(), LAYER[metal]
    if pin:
        cell.shapes(ly.layer(n, 2)).insert(db.DBox(*box))
    x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
    cell.shapes(ly.layer(n, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def npn_cell(layout):
    """The kit's fixed npn13G2 (Nx = 1), copied with its layers."""
    if layout.has_cell("npn13G2"):
        return layout.cell("npn13G2")
    src = db.Layout()
    src.read(NPN_GDS)
    cell = layout.create_cell("npn13G2")
    cell.copy_tree(src.cell("npn13G2"))
    return cell


def ring_tie(cell, x, y, top=True):
    """Contacts on a shared ring side at x, device row at y."""
    y1, y2 = y - 3.13, y + (3.58 if top else 3.08)
    for k in range(int((y2 - y1 - 0.3) / 0.5) + 1):
        yc = y1 + 0.23 + k * 0.5
        rect(cell, "Cont", x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
    rect(cell, "M1", x - 0.25, y1, x + 0.25, y2)


def gilbert(cell, npn, cx, s, nets):
    """One Gilbert cell centred at cx; s = -1 mirrors it.
    nets: collector nets of Q3/Q5 and Q4/Q6, base lines of Q3/Q6 and Q4/Q5, ic1, ic2, tail."""
    out_a, out_b, line_a, line_b, c1, c2, tail = nets
    place = lambda x, y: cell.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(db.DVector(x, y))))
    X = lambda u: cx + s * u * P

    # quad: Q4 Q3 Q5 Q6
    for u, out, line in ((-1.5, out_b, line_b), (-0.5, out_a, line_a), (0.5, out_a, line_b), (1.5, out_b, line_a)):
        x = X(u)
        place(x, Y_Q)
        rect(cell, "M1", x - 0.8, Y_Q + 1.13, x + 0.8, Y_Q + 4.6)           # collector
        stack(cell, (x - 0.8, Y_Q + 3.6, x + 0.8, Y_Q + 4.6), "M1", "M3")
        top = {"vdd": Y_VDD, "ps_n": Y_PSN, "ps_p": Y_PSP}[out]
        rect(cell, "M3", x - 0.5, Y_Q + 3.6, x + 0.5, top + 0.5)
        cuts(cell, "V3", (x - 0.5, top - 0.5, x + 0.5, top + 0.5), 0.19, 0.29, 0.06)
        yl = Y_LINE[line]                                                     # base
        rect(cell, "M1", x - 0.3, Y_Q - 1.14, x + 0.3, yl - 0.3)
        stack(cell, (x - 0.3, yl - 0.3, x + 0.3, yl + 0.3), "M1", "M3")
    for e in (-1, 1):                                                         # quad emitters
        xa, xb = X(e * 0.5), X(e * 1.5)
        rect(cell, "M2", min(xa, xb) - 0.925, Y_Q - 0.785, max(xa, xb) + 0.925, Y_Q + 0.77)

    # bottom pair: Q1 Q2
    for u, e, line in ((-0.5, -1, "p"), (0.5, 1, "n")):
        x, xc = X(u), X(e)
        place(x, Y_P)
        rect(cell, "M1", x - 0.8, Y_P + 1.13, x + 0.8, Y_P + 4.7)           # collector
        stack(cell, (x - 0.8, Y_P + 3.7, x + 0.8, Y_P + 4.7), "M1", "M2")
        rect(cell, "M2", x, Y_P + 3.7, xc, Y_P + 4.7)
        rect(cell, "M2", xc - 0.5, Y_P + 3.7, xc + 0.5, Y_Q - 0.785)         # to quad emitters
        label(cell, "M2", c1 if e < 0 else c2, (xc - 0.5, Y_P + 6.0, xc + 0.5, Y_P + 7.0), pin=False)
        yi = Y_IN[line]                                                       # base
        rect(cell, "M1", x - 0.5, Y_P - 1.14, x + 0.5, yi - 0.5)
        stack(cell, (x - 0.5, yi - 0.5, x + 0.5, yi + 0.5), "M1", "M5")
        ring_tie(cell, xc, Y_P)                                               # substrate ties
        rect(cell, "M1", xc - 0.25, 0, xc + 0.25, Y_P - 3.13)
    rect(cell, "M2", cx - 0.5 * P - 0.925, Y_P - 0.785, cx + 0.5 * P + 0.925, Y_P + 0.77)  # tail
    rect(cell, "M2", cx - 1.0, 0, cx + 1.0, Y_P)
    label(cell, "M2", tail, (cx - 1.0, 0, cx + 1.0, 1.0))
    ring_tie(cell, cx, Y_P)
    ring_tie(cell, cx, Y_Q)
    rect(cell, "M1", cx - 0.25, Y_P + 3.58, cx + 0.25, Y_Q - 3.13)


def draw_gilbert(layout):
    """Draw vsps_gilbert into layout and return the cell."""
    cell = layout.create_cell("vsps_gilbert")
    npn = npn_cell(layout)
    gilbert(cell, npn, -6 * P, 1, ("vdd", "vdd", 0, 1, "in1", "in2", "itn"))
    gilbert(cell, npn, -2 * P, 1, ("ps_p", "ps_n", 2, 3, "ic1", "ic2", "its"))
    gilbert(cell, npn, 2 * P, -1, ("ps_p", "ps_n", 2, 3, "qc1", "qc2", "qts"))
    gilbert(cell, npn, 6 * P, -1, ("vdd", "vdd", 0, 1, "qn1", "qn2", "qtn"))

    # ring ties between cells, and ground
    for k in range(-4, 5, 2):
        ring_tie(cell, k * 2 * P, Y_Q)
        rect(cell, "M1", k * 2 * P - 0.25, 0, k * 2 * P + 0.25, Y_Q - 3.13)
    rect(cell, "M1", -8 * P - 0.25, 0, 8 * P + 0.25, 1.0)
    label(cell, "M1", "vss", (-1.0, 0, 1.0, 1.0))

    # quad base lines
    for s, xa, xb in ((-1, "ipa", "ipb"), (1, "qpa", "qpb")):
        for i, net in enumerate(("nva", "nvb", xa, xb)):
            y = Y_LINE[i]
            inner = 0 if i < 2 else s * (0.5 * P + 0.3)
            rect(cell, "M3", s * EDGE, y - 0.3, inner, y + 0.3)
            label(cell, "M3", net, (s * EDGE, y - 0.3, s * (EDGE - 1.0), y + 0.3))

    # RF inputs
    for s, pos, neg in ((-1, "i_p", "i_n"), (1, "q_p", "q_n")):
        for line, net in (("p", pos), ("n", neg)):
            y = Y_IN[line]
            rect(cell, "M5", s * EDGE, y - 0.5, s * (1.5 * P - 0.5), y + 0.5)
            label(cell, "M5", net, (s * EDGE, y - 0.5, s * (EDGE - 1.0), y + 0.5))

    # vdd bus
    rect(cell, "M4", -7.5 * P - 1.0, Y_VDD - 1.0, 7.5 * P + 1.0, Y_VDD + 1.0)
    for s in (-1, 1):
        rect(cell, "M4", s * 6 * P - 1.0, Y_VDD, s * 6 * P + 1.0, TOP)
        label(cell, "M4", "vdd", (s * 6 * P - 1.0, TOP - 1.0, s * 6 * P + 1.0, TOP))

    # outputs: buses join at x = 0
    rect(cell, "M4", -3.5 * P - 1.0, Y_PSN - 1.0, 3.5 * P + 1.0, Y_PSN + 1.0)
    rect(cell, "M4", -2.5 * P - 1.0, Y_PSP - 1.0, 2.5 * P + 1.0, Y_PSP + 1.0)
    stack(cell, (-1.5, Y_PSN - 1.5, 1.5, Y_PSN + 1.5), "M4", "TM1")
    rect(cell, "TM1", -1.0, Y_PSN, 1.0, Y_JOG + 1.0)
    rect(cell, "TM1", -1.0, Y_JOG - 1.0, 6.0, Y_JOG + 1.0)
    rect(cell, "TM1", 4.0, Y_JOG - 1.0, 6.0, TOP)
    stack(cell, (-1.5, Y_PSP - 1.5, 1.5, Y_PSP + 1.5), "M4", "M5")
    rect(cell, "M5", -6.5, Y_PSP - 1.0, 0, Y_PSP + 1.0)
    stack(cell, (-6.5, Y_PSP - 1.5, -3.5, Y_PSP + 1.5), "M5", "TM1")
    rect(cell, "TM1", -6.0, Y_PSP, -4.0, TOP)
    label(cell, "TM1", "ps_p", (-6.0, TOP - 1.0, -4.0, TOP))
    label(cell, "TM1", "ps_n", (4.0, TOP - 1.0, 6.0, TOP))
    return cell


# ---- DAC array ----
DAC_VIA = {"M1": ("V1", "M2"), "M2": ("V2", "M3")}
DAC_METALS = ["M1", "M2", "M3"]

PX, PY = 3.86, 7.2          # unit slot pitch
UW = 3.06                   # unit active width
XC = (9 * PX + UW) / 2      # array centre


def g(v):
    return round(v / 0.005) * 0.005


def draw_dac(layout):
    # Array map, rows top to bottom, D = dummy ring around it
    #   r3: I3 Q1 I2 Q3 I3 Q2 I1 Q3
    #   r2: Q3 I3 Q2 I0 RU I2 Q3 I3
    #   r1: I3 Q3 I2 RP Q0 Q2 I3 Q3
    #   r0: Q3 I1 Q2 I3 Q3 I2 Q1 I3
    # Bits 1 to 3 point-symmetric about the centre, I on one checkerboard colour,
    # Q on the other. Bit 0, one unit a channel, cannot be centred: I0 and Q0 are
    # point images, half a pitch off the centre in x and y, both on the I colour;
    # RU (left finger) and RP (right finger) point images on the Q colour.
    # Above: steering pairs (I left, Q right; null switch under signal switch,
    # shared source bar), tail buses, test switches. Top pins: its itn test qtn qts.
    # Below: half-switches XMRS, XMRC and the bias pins.
    ly = layout
    top = ly.create_cell("vsps_dac")
    li = {k: ly.layer(*v) for k, v in LAYER.items()}

    def box(lay, x0, y0, x1, y1):
        top.shapes(li[lay]).insert(db.DBox(g(min(x0, x1)), g(min(y0, y1)), g(max(x0, x1)), g(max(y0, y1))))

    def vias(lo, hi, x0, y0, x1, y1):
        # via stack filling a box, metal pads of at least 0.4 um on every level
        x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
        if (x1 - x0) * (y1 - y0) < 0.16:
            x0, x1 = min(x0, (x0 + x1) / 2 - 0.2), max(x1, (x0 + x1) / 2 + 0.2)
            y0, y1 = min(y0, (y0 + y1) / 2 - 0.2), max(y1, (y0 + y1) / 2 + 0.2)
        for m in DAC_METALS[DAC_METALS.index(lo):DAC_METALS.index(hi) + 1]:
            box(m, x0, y0, x1, y1)
        for m in DAC_METALS[DAC_METALS.index(lo):DAC_METALS.index(hi)]:
            v = DAC_VIA[m][0]
            nx = max(1, int((x1 - x0 - 0.1 - 0.19) / 0.48) + 1)
            ny = max(1, int((y1 - y0 - 0.1 - 0.19) / 0.48) + 1)
            sx = (x0 + x1 - (nx - 1) * 0.48 - 0.19) / 2
            sy = (y0 + y1 - (ny - 1) * 0.48 - 0.19) / 2
            for i in range(nx):
                for j in range(ny):
                    box(v, sx + i * 0.48, sy + j * 0.48, sx + i * 0.48 + 0.19, sy + j * 0.48 + 0.19)

    def conts(x0, y0, x1, y1):
        nx = max(1, int((x1 - x0 - 0.16) / 0.36) + 1)
        ny = max(1, int((y1 - y0 - 0.16) / 0.36) + 1)
        sx = (x0 + x1 - (nx - 1) * 0.36 - 0.16) / 2
        sy = (y0 + y1 - (ny - 1) * 0.36 - 0.16) / 2
        for i in range(nx):
            for j in range(ny):
                box("Cont", sx + i * 0.36, sy + j * 0.36, sx + i * 0.36 + 0.16, sy + j * 0.36 + 0.16)

    def mos(x, y, model, w, l, ng):
        name = "nmosHV" if "hv" in model else "nmos"
        c = ly.create_cell(name, "SG13_dev", {"model": model, "w": w, "l": l, "ng": ng})
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(g(x), g(y))))

    def gate_head(x0, y0, fx, lf, up):
        # poly bar with contacts over fingers at x positions fx; returns M1 y-range
        s = 1 if up else -1
        a, b = (y0 + 0.30, y0 + 0.64) if up else (y0 - 0.64, y0 - 0.30)
        for f in fx:
            box("GatPoly", f, y0 + s * 0.18, f + lf, a if up else b)
        xa, xb = min(fx) + lf / 2 - 0.15, max(fx) + lf / 2 + 0.15
        box("GatPoly", min(xa, min(fx)), a, max(xb, max(fx) + lf), b)
        for f in fx:
            conts(f + lf / 2 - 0.15 if lf < 0.3 else f + 0.07, a + 0.05, f + lf / 2 + 0.15 if lf < 0.3 else f + lf - 0.07, b - 0.05)
        return a + 0.04, b - 0.04

    def ptap(x0, y0, x1, y1, cy0=None, cy1=None):
        # substrate tap; contacts only between cy0 and cy1 where it crosses another
        box("Activ", x0, y0, x1, y1)
        box("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        conts(x0 + 0.07, (y0 if cy0 is None else cy0) + 0.07, x1 - 0.07, (y1 if cy1 is None else cy1) - 0.07)
        box("M1", x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05)

    pins = []

    def pin(lay, name, x0, y0, x1, y1, edge):
        # wire to the edge; pin shape and label on its last micron
        box(lay, x0, y0, x1, y1)
        x0, x1 = (x0, x0 + 1.0) if edge == "l" else (x1 - 1.0, x1) if edge == "r" else (x0, x1)
        y0, y1 = (y0, y0 + 1.0) if edge == "b" else (y1 - 1.0, y1) if edge == "t" else (y0, y1)
        n = LAYER[lay][0]
        top.shapes(ly.layer(n, 2)).insert(db.DBox(g(x0), g(y0), g(x1), g(y1)))
        top.shapes(ly.layer(n, 25)).insert(db.DText(name, g((x0 + x1) / 2), g((y0 + y1) / 2)))
        pins.append((name, lay, g(x0), g(y0), g(x1), g(y1)))

    def label(lay, name, x, y):
        top.shapes(ly.layer(LAYER[lay][0], 25)).insert(db.DText(name, g(x), g(y)))

    # ---- unit array ----
    amap = ["Q3 I1 Q2 I3 Q3 I2 Q1 I3", "I3 Q3 I2 RP Q0 Q2 I3 Q3",
            "Q3 I3 Q2 I0 RU I2 Q3 I3", "I3 Q1 I2 Q3 I3 Q2 I1 Q3"]
    net = {"I%d" % k: "id%d" % k for k in range(4)}
    net.update({"Q%d" % k: "qd%d" % k for k in range(4)})
    net.update({"RU": "rb", "RP": "rc"})
    trunk = {"id0": (17.0, 0.6), "id1": (14.71, 0.6), "id2": (10.65, 1.0), "id3": (5.5, 1.6),
             "rb": (XC - 0.9, 0.6), "nfb": (XC, 0.6)}
    for n in ["id0", "id1", "id2", "id3", "rb"]:
        q = {"id": "qd", "rb": "rc"}[n[:2]] + n[2:] if n != "rb" else "rc"
        trunk[q] = (2 * XC - trunk[n][0], trunk[n][1])
    SX = [0.07, 1.45, 2.83]           # stripes
    FX = [0.34, 1.72]                 # fingers
    tracks = {}                       # (row, net) -> (y0, y1, xs)
    for R in range(6):
        y = R * PY
        for J in range(10):
            x = J * PX
            kind = "D" if R in (0, 5) or J in (0, 9) else amap[R - 1].split()[J - 1]
            mos(x, y, "sg13_lv_nmos", "10u", "1u", 2)
            if kind == "D":
                gate_head(x, y, [x + f for f in FX], 1.0, False)
                t = 0 if J < 5 else 2                 # gate tied to the outer stripe
                box("M1", x + (0.07 if t == 0 else 0.30), y - 0.60, x + (2.76 if t == 0 else 2.99), y - 0.34)
                box("M1", x + SX[t], y - 0.60, x + SX[t] + 0.16, y)
                for s in SX:
                    box("M1", x + s, y + 5.0, x + s + 0.16, y + 5.4)
                continue
            if kind in ("RU", "RP"):
                gate_head(x, y, [x + FX[0]], 1.0, False)
                gate_head(x, y, [x + FX[1]], 1.0, False)
                box("M1", x + 0.46, y - 0.60, x + 1.22, y - 0.34)
                box("M1", x + 1.84, y - 0.60, x + 2.60, y - 0.34)
                d, gnds = (0, [1, 2]) if kind == "RU" else (2, [0, 1])
                t = 2 if kind == "RU" else 0          # the dummy finger's tie stripe
                box("M1", x + SX[t], y - 0.60, x + SX[t] + 0.16, y)
                if kind == "RU":
                    box("M1", x + 1.84, y - 0.60, x + 2.99, y - 0.34)
                    vias("M1", "M2", x + 0.64, y - 0.57, x + 1.04, y - 0.37)
                    box("M2", trunk["nfb"][0] - 0.2, y - 0.57, x + 1.04, y - 0.37)
                    vias("M2", "M3", trunk["nfb"][0] - 0.2, y - 0.57, trunk["nfb"][0] + 0.2, y - 0.37)
                else:
                    box("M1", x + 0.07, y - 0.60, x + 1.22, y - 0.34)
            else:
                gate_head(x, y, [x + f for f in FX], 1.0, False)
                d, gnds = 1, [0, 2]
            for s in gnds:
                box("M1", x + SX[s], y + 5.0, x + SX[s] + 0.16, y + 5.4)
            tracks.setdefault((R, net[kind]), []).append((x + SX[d] + 0.08, kind in ("RU", "RP")))
        # gnd bar over a substrate tap
        ptap(-1.5, y + 5.40, 9 * PX + UW + 1.5, y + 6.15)
        box("M2", -1.6, y + 5.3, 9 * PX + UW + 1.6, y + 6.25)
        vias("M1", "M2", -1.55, y + 5.35, 9 * PX + UW + 1.55, y + 6.2)

    # row gate lines and their straps
    for R in range(1, 5):
        y = R * PY
        xl, xr = 3.26, 2 * XC - 3.66
        if R == 3:
            segs = [(xl, 4 * PX + 2.76), (6 * PX + 0.30, xr + 0.4)]
        elif R == 2:
            segs = [(xl, 3 * PX + 2.76), (4 * PX + 1.84, xr + 0.4)]
        else:
            segs = [(xl, xr + 0.4)]
        for a, b in segs:
            box("M1", a, y - 0.60, b, y - 0.34)
        vias("M1", "M3", xl, y - 0.67, xl + 0.4, y - 0.27)
        vias("M1", "M3", xr, y - 0.67, xr + 0.4, y - 0.27)
    for xs in (3.26, 2 * XC - 3.66):
        box("M3", xs, -3.2, xs + 0.4, 4 * PY - 0.27)
        vias("M2", "M3", xs, -3.2, xs + 0.4, -2.8)
    box("M2", 3.26, -3.2, 2 * XC - 3.26, -2.8)

    # drain tracks over each unit row, bottom to top, trunks up to the switches;
    # the bottom track sees the gate line and the top one the gnd bar, so a
    # bit's I and Q tracks swap places between two rows of equal track length
    order = ["id3 id2 id1 qd1 qd2 qd3", "id2 qd3 rc qd0 id3 qd2",
             "qd3 qd2 id0 rb id2 id3", "qd2 id3 qd1 id1 qd3 id2"]
    for R in range(1, 5):
        nets = order[R - 1].split()
        assert set(nets) == {n for (r, n) in tracks if r == R}
        for i, n in enumerate(nets):
            y0 = R * PY + 0.05 + 0.86 * i
            xs = tracks[(R, n)]
            tx, tw = trunk[n]
            box("M2", min([x for x, _ in xs] + [tx - tw / 2]) - 0.35, y0,
                max([x for x, _ in xs] + [tx + tw / 2]) + 0.35, y0 + 0.6)
            for x, half in xs:
                if half:
                    vias("M1", "M2", x - 0.2, y0 + 0.1, x + 0.2, y0 + 0.5)
                else:
                    vias("M1", "M2", x - 0.4, y0 + 0.155, x + 0.4, y0 + 0.445)
            vias("M2", "M3", tx - tw / 2, y0, tx + tw / 2, y0 + 0.6)
            if n in ("rb", "rc"):
                box("M3", tx - tw / 2, -7.0 + 2.8, tx + tw / 2, y0 + 0.6)
                label("M3", n, tx, y0 + 0.3)

    # gnd rails, bottom tap
    XR = 9 * PX + UW
    for a in (-1.6, XR + 0.4):
        box("M2", a, -1.85, a + 1.2, 5 * PY + 6.25)
        for R in range(6):
            y0 = R * PY - 1.1 if R else -1.75
            ptap(a + 0.1, y0, a + 1.1, R * PY + 5.4, R * PY - 0.6 if R else -0.6, R * PY + 5.1)
            vias("M1", "M2", a + 0.05, R * PY - 0.6, a + 1.15, R * PY + 5.1)
    ptap(-1.0, -1.75, XR + 1.0, -0.9)

    # ---- steering switches: N row under S row, sources on a shared bar ----
    YI = 5 * PY + 6.25 + 0.75       # null tail bus (M2)
    YN = YI + 5.2                   # N switch active
    YS = YN + 3.6                   # S switch active
    YB_S = YS + 5.4                 # signal tail bus (M2)
    nf = [2, 4, 8, 16]
    dev = []                        # (x0, width, side, bit)
    xb = XC - 1.0
    for k in range(4):
        wd = 0.3 + 0.51 * nf[k]
        dev.append((xb - wd, wd, "I", k))
        xb -= wd + 0.7
    dev += [(2 * XC - x - wd, wd, "Q", k) for (x, wd, _, k) in dev]
    GN = {"I": {"S": "ib", "N": "ibb"}, "Q": {"S": "qb", "N": "qbb"}}
    XL, XRR = -4.6, 2 * XC + 4.6
    for side in "IQ":
        ds = sorted([d for d in dev if d[2] == side], key=lambda d: d[0] if side == "I" else -d[0])
        for p, (x0, wd, _, k) in enumerate(ds):
            n = nf[k]
            fx = [x0 + 0.34 + 0.51 * i for i in range(n)]
            st = [x0 + 0.07 + 0.51 * i for i in range(n + 1)]
            cx = x0 + wd / 2
            for s, y in (("N", YN), ("S", YS)):
                mos(x0, y, "sg13_lv_nmos", "%gu" % (2 * n), "0.13u", n)
                for i, sx in enumerate(st):
                    if i % 2 == 0:
                        box("M1", sx, y + 2.0, sx + 0.16, y + 2.4) if s == "N" else box("M1", sx, y - 0.4, sx + 0.16, y)
                    else:
                        vias("M1", "M2", sx - 0.065, y + 0.1, sx + 0.225, y + 1.9)
                a, b = gate_head(x0, y + 2.0 if s == "S" else y, fx, 0.13, s == "S")
                box("M1", x0 + 0.19, a, x0 + wd - 0.19, b)
                # gate to the side edge on staircase tracks
                ty = YS + 3.0 + 0.5 * p if s == "S" else YI + 4.0 - 0.5 * p
                box("M1", cx - 0.13, min(a, ty), cx + 0.13, max(b, ty + 0.26))
                if side == "I":
                    pin("M1", GN[side][s] + str(k), XL, ty, cx + 0.13, ty + 0.26, "l")
                else:
                    pin("M1", GN[side][s] + str(k), cx - 0.13, ty, XRR, ty + 0.26, "r")
            # drain straps down to the null bus and up to the signal bus
            box("M2", x0, YI, x0 + wd, YN + 1.9)
            box("M2", x0, YS + 0.1, x0 + wd, YB_S + 2.0)
            # shared source bar on the bit net, trunk from the array
            box("M1", x0, YN + 2.3, x0 + wd, YN + 3.3)
            nm = ("id" if side == "I" else "qd") + str(k)
            tx, tw = trunk[nm]
            vias("M1", "M3", tx - tw / 2, YN + 2.3, tx + tw / 2, YN + 3.3)
            box("M3", tx - tw / 2, PY, tx + tw / 2, YN + 3.3)
            label("M3", nm, tx, YN + 2.8)
        xa = min(d[0] for d in ds)
        xb2 = max(d[0] + d[1] for d in ds)
        if side == "I":
            box("M2", XL + 3.0, YI, xb2, YI + 2.0)
            vias("M2", "M3", XL + 3.0, YI, XL + 5.0, YI + 2.0)
            box("M2", XL + 0.4, YB_S, xb2, YB_S + 2.0)
        else:
            box("M2", xa, YI, XRR - 3.0, YI + 2.0)
            vias("M2", "M3", XRR - 5.0, YI, XRR - 3.0, YI + 2.0)
            box("M2", xa, YB_S, XRR - 0.4, YB_S + 2.0)
    YB_N = YI

    # ---- test switches ----
    YT = YB_S + 2.6
    YTOP = YT + 12.6
    for side in "IQ":
        x0 = XC - 1.3 - 8.6 if side == "I" else XC + 1.3
        mos(x0, YT, "sg13_hv_nmos", "100u", "0.45u", 10)
        st = [x0 + 0.07 + 0.83 * i for i in range(11)]
        for i, sx in enumerate(st):
            if i % 2 == 0:
                box("M1", sx, YB_S + 0.1, sx + 0.16, YT)
            else:
                box("M1", sx - 0.065, YT + 0.1, sx + 0.225, YT + 9.9)
                vias("M1", "M2", sx - 0.065, YT + 0.1, sx + 0.225, YT + 9.9)
        box("M1", x0, YB_S + 0.1, x0 + 8.6, YB_S + 1.9)
        vias("M1", "M2", x0, YB_S + 0.1, x0 + 8.6, YB_S + 1.9)
        a, b = gate_head(x0, YT + 10.0, [x0 + 0.34 + 0.83 * i for i in range(10)], 0.45, True)
        box("TGO", x0 - 0.27, YT - 0.52, x0 + 8.87, YT + 11.0)
        if side == "I":
            pin("M1", "rti_h", XL, a, x0 + 8.4, b, "l")
        else:
            pin("M1", "rtq_h", x0 + 0.2, a, XRR, b, "r")
        box("M2", x0, YT + 0.1, x0 + 8.6, YTOP - 1.5)
    box("M2", XC - 9.9, YTOP - 1.5, XC + 9.9, YTOP)
    pin("M2", "test", XC - 1.0, YTOP - 1.0, XC + 1.0, YTOP, "t")
    # tails to the top edge: its itn | qtn qts
    pin("M2", "its", XL + 0.4, YB_S, XL + 2.4, YTOP, "t")
    pin("M3", "itn", XL + 3.0, YB_N, XL + 5.0, YTOP, "t")
    pin("M3", "qtn", XRR - 5.0, YB_N, XRR - 3.0, YTOP, "t")
    pin("M2", "qts", XRR - 2.4, YB_S, XRR - 0.4, YTOP, "t")
    # centre substrate tap between the banks and test switches
    ptap(XC - 0.5, 5 * PY + 6.0, XC + 0.5, YT + 10.0, 5 * PY + 6.5, YT + 10.0)

    # ---- half-switches and bias pins ----
    YR = -7.0
    YBOT = YR - 1.7
    for side, x0 in (("S", trunk["rb"][0] - 0.66), ("C", trunk["rc"][0] - 0.15)):
        mos(x0, YR, "sg13_lv_nmos", "2u", "0.13u", 1)
        a, b = gate_head(x0, YR, [x0 + 0.34], 0.13, False)
        src = x0 + 0.58 if side == "S" else x0 + 0.07
        drn = x0 + 0.07 if side == "S" else x0 + 0.58
        box("M1", src, YR + 2.0, src + 0.16, YR + 3.2)
        box("M1", drn, YR + 2.0, drn + 0.16, YR + 2.3)
        vias("M1", "M3", src + 0.08 - 0.2, YR + 2.8, src + 0.28, YR + 3.2)
        vias("M1", "M2", drn + 0.08 - 0.2, YR + 2.1, drn + 0.28, YR + 2.5)
        px = drn - 1.0 if side == "S" else drn + 1.0
        box("M2", min(px, drn + 0.08) - 0.2, YR + 2.1, max(px, drn + 0.08) + 0.2, YR + 2.5)
        pin("M2", "rsd" if side == "S" else "rcd", px - 0.2, YBOT, px + 0.2, YR + 2.5, "b")
    box("M1", trunk["rb"][0] - 0.6, YR - 0.60, trunk["rc"][0] + 0.6, YR - 0.34)
    pin("M1", "vdd_dig", XC - 0.3, YBOT, XC + 0.3, YR - 0.34, "b")
    pin("M3", "nfb", XC - 0.3, YBOT, XC + 0.3, 3 * PY - 0.37, "b")
    label("M3", "nfb", XC, 2 * PY)
    pin("M2", "ngate", 3.26, YBOT, 3.66, -2.8, "b")
    box("M1", -1.6, YBOT, -0.4, -1.7)
    pin("M2", "vss", -1.6, YBOT, -0.4, -1.85, "b")
    return top


# ---- top ----
DAC_DX, DAC_DY = -XC, -80.4      # DAC centred under the row, 8 um below it
W = 2.0                              # tail and strap width


def draw_core(layout):
    top = layout.create_cell("vsps_core")
    row = draw_gilbert(layout)
    dac = draw_dac(layout)
    top.insert(db.DCellInstArray(row.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(dac.cell_index(), db.DTrans(db.DVector(DAC_DX, DAC_DY))))
    ytop = -8.0                                          # DAC top edge

    # tails: DAC pins (x) to the row's tails (x), mirrored for Q
    for s in (-1, 1):
        xs, xn = s * (XC + 4.6 - 1.4), s * (XC + 4.6 - 4.0)   # its/qts on M2, itn/qtn on M3
        gs, gn = s * 2 * P, s * 6 * P
        rect(top, "M2", xs - W / 2, ytop - 0.5, xs + W / 2, -4.0)
        rect(top, "M2", min(xs, gs) - W / 2, -6.0, max(xs, gs) + W / 2, -4.0)
        rect(top, "M2", gs - W / 2, -6.0, gs + W / 2, 0.5)
        rect(top, "M3", xn - W / 2, ytop - 0.5, xn + W / 2, -2.0)
        rect(top, "M3", min(xn, gn) - W / 2, -4.0 + 0.8, max(xn, gn) + W / 2, -2.0 + 0.8)
        stack(top, (gn - W / 2, -3.2, gn + W / 2, -1.2), "M2", "M3")
        rect(top, "M2", gn - W / 2, -3.2, gn + W / 2, 0.5)

    # ground: DAC rails joined on M4 over the array, up to the row's vss bar
    for s in (-1, 1):
        x = s * (XC + 1.0)
        stack(top, (x - 0.6, DAC_DY + 30.0, x + 0.6, DAC_DY + 40.0), "M2", "M4")
        rect(top, "M4", x - W / 2, DAC_DY + 30.0, x + W / 2, -9.0)
        rect(top, "M4", s * 4.0 - W / 2, -11.0, s * 4.0 + W / 2, -0.6)
        stack(top, (s * 4.0 - W / 2, -2.6, s * 4.0 + W / 2, -0.6), "M1", "M4")
        rect(top, "M1", s * 4.0 - W / 2, -2.6, s * 4.0 + W / 2, 0.5)
    rect(top, "M4", -XC - 1.0 - W / 2, -11.0, XC + 1.0 + W / 2, -9.0)

    # test pin out to both side edges on M5, over the I and Q tails alike
    stack(top, (-1.0, ytop - 0.6, 1.0, ytop + 1.4 - 0.6), "M2", "M5")
    rect(top, "M2", -1.0, ytop - 0.5, 1.0, ytop + 0.8)
    rect(top, "M5", -EDGE, ytop - 0.6, EDGE, ytop + 1.4)

    # every port and probed net labelled in the top cell
    top.flatten(-1, True)
    return top

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
draw_core(ly)
out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout", "vsps_core.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
print("wrote", os.path.normpath(out))
