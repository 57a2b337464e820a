# avfi_cell layout: the AVFI rational cell's drawn core on IHP SG13G2 (klayout.db, the kit's PCells).
#
# Run (make layout):  KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout PDK=ihp-sg13g2 \
#                     klayout -zz -r layout/avfi_cell.py -rd out=build/layout/avfi_cell.gds
#
# What it draws (the schematic is cells/avfi_cell.spice with its drivers' files; switch sizes are
# the constants below and must equal the schematic's; the drivers' devices and sizes are read from
# cells/*.spice, flattened, net names in lower case as ngspice reads them):
#   - the flying capacitor: 4 x 4 cap_cmim units of 64.5u x 64.5u between T (TopMetal1 plates) and
#     B (one Metal5 sheet under all units), inside a ring of narrow dummy MIM units on the same
#     pitch, so that every unit sees a MIM edge at the same distance on all four sides (common
#     array). The dummies are shorted onto B (both plates), so LVS drops them;
#   - the seven sg13_hv switches as multi-finger devices of 10 um fingers in one row under the
#     array: rail-side diffusions (the outer ones) on Metal2 strips down into a rail bus, plate-side
#     diffusions on Metal2 strips up into a plate bus; every finger's gate joined by a poly bar below
#     the device and a Metal1 bar ending in a pad at the device's left end, where its driver's gate
#     line lands;
#   - a substrate-tie ring around each NMOS switch (shared between neighbours, tied to VSS through
#     BG's source bus) and an n-well tie ring around TP_P (tied to VIN through its source bus);
#   - straps on TopMetal1 across the whole cell, for the six cells of the stage to abut on: VIN,
#     VOUT, VSS under the switch row, each switch's rail bus dropping to its strap as a Metal2..Metal5
#     column; VDD and VDRV below them. T on TopMetal1 over the T switches and TopMetal2 up over the
#     array's unit columns; B on the Metal5 sheet, reached by the B switches' plate bus; BNEXT a
#     TopMetal1 pad under BL;
#   - one strip a switch under the straps with its driver and decode, the T switches' strips on
#     the left and the B switches' on the right, each under its switches: devices in a row, grouped
#     by kind and well, each net on its own Metal3 track above the row (Metal2 stubs down to the
#     devices); the shared nets (supplies, phase enables) on Metal4 columns at the cell's left edge
#     for the T side and its right edge for the B side; the gate on a Metal4 line up to its switch;
#     each side's bootstrap capacitors in a column over its strips, with Metal4 legs to their tracks;
#   - every port labelled on its metal in the top cell (SELA_/SELB_ on their tracks, PAc/PBc at the
#     foot of their columns).
import glob
import math
import os
import re

import pya

OUT = globals().get("out", "build/layout/avfi_cell.gds")

# ---- switch sizes (the schematic's; the script stops if they differ)
FINGER = 10.0            # um a finger: ng = W / FINGER, as the schematic's junction areas assume
L_N, L_P = 0.45, 0.40    # sg13_hv minimum lengths
# name, kind, W (um), rail net (the outer diffusions, the schematic's source), plate net
SWITCHES = [
    ("tp_p", "p", 360.0, "VIN",   "T"),   # T - VIN, 29 ohm at VIN 1.7 V, ss_cold
    ("tp_n", "n", 140.0, "VIN",   "T"),   # T - VIN, 3:4 only
    ("to",   "n", 100.0, "VOUT",  "T"),   # T - VOUT, 34 ohm at 1.1 V, ss_cold (gate parked at VSS)
    ("bi",   "n", 140.0, "VIN",   "B"),   # B - VIN, as TP_N
    ("bo",   "n", 120.0, "VOUT",  "B"),   # B - VOUT, as TO
    ("bg",   "n", 140.0, "VSS",   "B"),   # B - VSS, Vgs = VDRV, no body effect: ~0.5x TO's R_on
    ("bl",   "n", 120.0, "BNEXT", "B"),   # B - BNEXT, as TO
]
UNIT = 64.5              # cap_cmim unit side (um): 16 x 4160 um2 x 1.5 fF/um2 = 99.8 pF
NX = NY = 4              # 4 x 4 units between T and B
MIM_GAP = 2.0            # MIM to MIM (MIM.b 0.6); keeps neighbouring TopMetal1 plates 2.24 apart
DUMMY = 6.0              # dummy ring strip width (um)
RIM = 3.5                # Metal5 sheet beyond the dummy ring (room for the dummies' ties to B)

# ---- geometry of the switch row (um, relative to a device's active area at 0..FINGER in y)
GATE_BAR = (-0.9, -0.3)  # poly bar and its Metal1 contact bar below the fingers
TIE_LO = (-2.1, -1.5)    # lower row of the tie ring
TIE_HI = (10.9, 11.5)    # upper row
RAIL_TOP = -2.5          # rail bus top (the rail strips end in it)
PLATE_BUS = (12.5, 16.5) # plate bus
TIE_L, TIE_R = 2.5, 1.1  # tie ring's outer edge left of x0 and right of x1
GAP_NN = 3.0             # x1 to the next x0 between NMOS switches (their rings share a strip)
GAP_PN = 6.0             # TP_P to TP_N: n-well edge to the substrate tie (NW.f1 0.62, with room)
# straps (y, um) from the cell's bottom
BNEXT_PAD = (0.0, 6.0)
STRAPS = {"VSS": (8.0, 16.0), "VOUT": (18.0, 26.0), "VIN": (28.0, 36.0)}
Y_SW = 44.5              # active bottom of the switch row (rail bus 38..42, above the VIN strap)
X_SW = (30.0, 150.0)     # x0 of the first T switch and of the first B switch (each side's drivers
                         # in strips under its switches; the shared columns at the cell's two edges)
SHEET_GAP = 2.0          # plate bus top to the Metal5 sheet (Mn.f 0.6 for wide metal)

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("avfi_cell")
L = {n: ly.layer(a, b) for n, (a, b) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "NWell": (31, 0), "TGO": (44, 0), "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "prBoundary": (189, 0)}.items()}
PIN = {"Metal5": (67, 2), "TopMetal1": (126, 2), "Metal2": (10, 2)}
TXT = {"Metal5": (67, 25), "TopMetal1": (126, 25), "Metal2": (10, 25)}
PCELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
# via name: (size, space in arrays, lower metal enclosure, upper metal enclosure, lower, upper)
VIA = {"Via1": (0.19, 0.29, 0.05, 0.05, "Metal1", "Metal2"),
       "Via2": (0.19, 0.40, 0.05, 0.05, "Metal2", "Metal3"),
       "Via3": (0.19, 0.40, 0.05, 0.05, "Metal3", "Metal4"),
       "Via4": (0.19, 0.40, 0.05, 0.05, "Metal4", "Metal5"),
       "TopVia1": (0.42, 0.84, 0.10, 0.42, "Metal5", "TopMetal1"),
       "TopVia2": (0.90, 1.80, 0.50, 0.50, "TopMetal1", "TopMetal2")}


def g(v):
    """um to database units on the 5 nm grid."""
    return int(round(v / 0.005)) * 5


def box(layer, x1, y1, x2, y2, cell=top):
    cell.shapes(L[layer]).insert(pya.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def vias(name, x1, y1, x2, y2, metals=True):
    """An array of vias filling the box (inset by the enclosures), with both metals over the box."""
    s, sp, e1, e2, lo, hi = VIA[name]
    e = max(e1, e2)
    nx, ny = int((x2 - x1 - 2 * e + sp) // (s + sp)), int((y2 - y1 - 2 * e + sp) // (s + sp))
    if nx < 1 or ny < 1:
        raise ValueError(f"{name} does not fit in {x2 - x1:.2f} x {y2 - y1:.2f}")
    ox = g((x1 + x2 - (nx * s + (nx - 1) * sp)) / 2 + 0.0025) / 1000     # on the grid, inside
    oy = g((y1 + y2 - (ny * s + (ny - 1) * sp)) / 2 + 0.0025) / 1000
    for i in range(nx):
        for j in range(ny):
            box(name, ox + i * (s + sp), oy + j * (s + sp), ox + i * (s + sp) + s, oy + j * (s + sp) + s)
    if metals:
        box(lo, x1, y1, x2, y2)
        box(hi, x1, y1, x2, y2)


def stack(x1, y1, x2, y2, lo="Metal2", hi="Metal5"):
    """Metal lo..hi over the box, joined by via arrays."""
    order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    names = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
    for k in range(order.index(lo), order.index(hi)):
        vias(names[k], x1, y1, x2, y2)


def label(layer, net, x1, y1, x2, y2):
    """A port: pin shape and text on the metal, in the top cell."""
    top.shapes(ly.layer(*PIN[layer])).insert(pya.Box(g(x1), g(y1), g(x2), g(y2)))
    top.shapes(ly.layer(*TXT[layer])).insert(pya.Text(net, pya.Trans(g((x1 + x2) / 2), g((y1 + y2) / 2))))


def pcell(name, x, y, **params):
    """One of the kit's PCells (library SG13_dev), placed with its origin at (x, y)."""
    cell = ly.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
    if cell is None:
        raise RuntimeError(f"PCell {name} not found (KLAYOUT_PATH must hold the kit's klayout folder)")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(g(x), g(y))))
    return cell


def tie_ring(x0, x1, y0, ptap):
    """Substrate (ptap: Activ in pSD) or n-well (Activ in NWell) tie ring around a device, on Metal1."""
    xl, xr = x0 - TIE_L, x1 + TIE_R
    rows = [(xl, y0 + TIE_LO[0], xr, y0 + TIE_LO[1]), (xl, y0 + TIE_HI[0], xr, y0 + TIE_HI[1]),
            (xl, y0 + TIE_LO[1], xl + 0.6, y0 + TIE_HI[0]), (xr - 0.6, y0 + TIE_LO[1], xr, y0 + TIE_HI[0])]
    for k, (a, b, c, d) in enumerate(rows):
        box("Activ", a, b, c, d)
        box("Metal1", a, b, c, d)
        if ptap:
            box("pSD", a - 0.1, b - (0.1 if k < 2 else 0), c + 0.1, d + (0.1 if k < 2 else 0))
        # one row of contacts along the strip's middle, on a 0.4 um grid of the cell, so that the
        # rows of two rings that share a strip fall on each other (corners: the horizontal rows')
        horizontal = k < 2
        lo, hi = (a, c) if horizontal else (b, d)
        for i in range(int((lo + 0.15) // 0.4) + 1, int((hi - 0.31) // 0.4) + 1):
            p = i * 0.4
            if horizontal:
                box("Cont", p, (b + d) / 2 - 0.08, p + 0.16, (b + d) / 2 + 0.08)
            else:
                box("Cont", (a + c) / 2 - 0.08, p, (a + c) / 2 + 0.08, p + 0.16)


def mos(model, w, lg, ng, x0, y0):
    """One MOS PCell at active origin (x0, y0), its fingers' gates joined by a poly bar below it and
    a Metal1 bar ending in a Metal2 pad left of it (x0-1.3..x0-0.8); each diffusion strip widened on
    Metal1 with a column of Via1. Returns x1 (active's right edge) and the strips' left x."""
    pcell(PCELL[model], x0, y0, w=f"{w:.2f}u", l=f"{lg:g}u", ng=str(ng))
    pitch = lg + 0.38                      # PCell finger pitch: gate + 0.38 um diffusion
    wf = w / ng
    x1 = x0 + ng * pitch + 0.30
    for i in range(ng):
        gx = x0 + 0.34 + i * pitch
        box("GatPoly", gx, y0 + GATE_BAR[0], gx + lg, y0)
    box("GatPoly", x0 - 0.6, y0 + GATE_BAR[0], x1 - 0.34, y0 + GATE_BAR[1])
    cx = x0 - 0.53
    while cx + 0.16 <= x1 - 0.41:
        box("Cont", cx, y0 - 0.68, cx + 0.16, y0 - 0.52)
        cx += 0.4
    box("Metal1", x0 - 1.3, y0 + GATE_BAR[0], x1 - 0.34, y0 + GATE_BAR[1])
    vias("Via1", x0 - 1.3, y0 + GATE_BAR[0], x0 - 0.8, y0 + GATE_BAR[1])
    strips = [x0 + i * pitch for i in range(ng + 1)]
    for sx in strips:
        box("Metal1", sx + 0.035, y0, sx + 0.265, y0 + wf)
        for j in range(max(1, int((wf - 0.2 + 0.22) // 0.41))):
            box("Via1", sx + 0.055, y0 + 0.15 + j * 0.41, sx + 0.245, y0 + 0.34 + j * 0.41)
    return x1, strips


def switch(name, kind, w, x0, y0):
    """A multi-finger sg13_hv switch at active origin (x0, y0); returns its active x extent.
    Even (outer) diffusions go down to the rail bus on Metal2, odd ones up to the plate bus."""
    ng = int(round(w / FINGER))
    x1, strips = mos("sg13_hv_pmos" if kind == "p" else "sg13_hv_nmos", w, L_P if kind == "p" else L_N, ng, x0, y0)
    for i, sx in enumerate(strips):
        if i % 2 == 0:
            box("Metal2", sx + 0.02, y0 + RAIL_TOP - 0.5, sx + 0.28, y0 + FINGER)
        else:
            box("Metal2", sx + 0.02, y0, sx + 0.28, y0 + PLATE_BUS[0] + 0.5)
    return x1


# ---- the switch row
x = X_SW[0]
placed = {}
for k, (name, kind, w, rail, plate) in enumerate(SWITCHES):
    if plate == "B" and SWITCHES[k - 1][4] == "T":
        x = X_SW[1]
    x1 = switch(name, kind, w, x, Y_SW)
    placed[name] = (x, x1, kind, rail, plate)
    tie_ring(x, x1, Y_SW, ptap=(kind == "n"))
    if kind == "p":
        box("NWell", x - TIE_L - 1.0, Y_SW + TIE_LO[0] - 1.0, x1 + TIE_R + 1.0, Y_SW + TIE_HI[1] + 1.0)
    nxt = SWITCHES[k + 1][1] if k + 1 < len(SWITCHES) else None
    x = x1 + (GAP_PN if kind != nxt else GAP_NN)
row_x0 = X_SW[0] - TIE_L - 1.0
row_x1 = max(v[1] for v in placed.values()) + TIE_R
box("TGO", row_x0 - 1.0, Y_SW + TIE_LO[0] - 2.0, row_x1 + 1.0, Y_SW + TIE_HI[1] + 1.5)

# ---- the flying-capacitor array with its dummy ring, above the row
pitch_u = UNIT + MIM_GAP
span = 2 * (DUMMY + MIM_GAP) + NX * UNIT + (NX - 1) * MIM_GAP      # MIM extent of array and ring
y_sheet = Y_SW + PLATE_BUS[1] + SHEET_GAP
X_A, Y_A = RIM, y_sheet + RIM                                        # lower left of the ring's MIM
width = span + 2 * RIM
box("Metal5", 0, y_sheet, width, y_sheet + width)                    # B: one sheet under all MIM
label("Metal5", "B", width / 2 - 5, y_sheet + 0.5, width / 2 + 5, y_sheet + 2.5)
edges = [0.0, DUMMY + MIM_GAP] + [DUMMY + MIM_GAP + i * pitch_u for i in range(1, NX)] + [span - DUMMY]
sizes = [DUMMY] + [UNIT] * NX + [DUMMY]
for i, (ex, sx) in enumerate(zip(edges, sizes)):
    for j, (ey, sy) in enumerate(zip(edges, sizes)):
        mx, my = X_A + ex, Y_A + ey
        pcell("cmim", mx, my, w=f"{sx:g}u", l=f"{sy:g}u")
        if 0 < i < NX + 1 and 0 < j < NY + 1:
            continue
        # a dummy: its TopMetal1 plate reaches out over the rim and drops to the sheet (B)
        ox = -RIM + 0.3 if i == 0 else (sx + 0.3 if i == NX + 1 else 0.12)
        oy = -RIM + 0.3 if j == 0 else (sy + 0.3 if j == NY + 1 else 0.12)
        tx1 = mx + (ox if i in (0, NX + 1) else 0.12)
        ty1 = my + (oy if j in (0, NY + 1) else 0.12)
        tx2 = mx + (-0.3 if i == 0 else (sx + RIM - 0.3 if i == NX + 1 else sx - 0.12))
        ty2 = my + (-0.3 if j == 0 else (sy + RIM - 0.3 if j == NY + 1 else sy - 0.12))
        box("TopMetal1", min(tx1, mx + 0.12), min(ty1, my + 0.12), max(tx2, mx + sx - 0.12), max(ty2, my + sy - 0.12))
        if i in (0, NX + 1):
            vx = (tx1, tx1 + 2.2) if i == 0 else (tx2 - 2.2, tx2)
            vias("TopVia1", vx[0], my + 0.12, vx[1], my + sy - 0.12, metals=False)
        if j in (0, NY + 1):
            vy = (ty1, ty1 + 2.2) if j == 0 else (ty2 - 2.2, ty2)
            vias("TopVia1", mx + 0.12, vy[0], mx + sx - 0.12, vy[1], metals=False)

# T: TopMetal2 columns over the unit columns, vias into every unit's plate, and a bar over the
# T switches' plate bus
y_pb0, y_pb1 = Y_SW + PLATE_BUS[0], Y_SW + PLATE_BUS[1]
col_w = 24.0
for i in range(NX):
    cx = X_A + DUMMY + MIM_GAP + i * pitch_u + UNIT / 2
    box("TopMetal2", cx - col_w / 2, y_pb0, cx + col_w / 2, Y_A + span - DUMMY - MIM_GAP)
    for j in range(NY):
        uy = Y_A + DUMMY + MIM_GAP + j * pitch_u
        vias("TopVia2", cx - col_w / 2 + 0.5, uy + 1.0, cx + col_w / 2 - 0.5, uy + UNIT - 1.0, metals=False)
box("TopMetal2", 0, y_pb0, width, y_pb1)

# ---- plate buses: T (TopMetal1, up to TopMetal2) and B (Metal5, into the sheet)
for plate in ("T", "B"):
    xs = [v for v in placed.values() if v[4] == plate]
    bx0, bx1 = min(v[0] for v in xs), max(v[1] for v in xs)
    if plate == "T":
        stack(bx0, y_pb0, bx1, y_pb1, "Metal2", "TopMetal2")
        label("TopMetal1", "T", bx0, y_pb0, bx0 + 4, y_pb1)
    else:
        stack(bx0, y_pb0, bx1, y_pb1, "Metal2", "Metal5")
        box("Metal5", bx0, y_pb0, bx1, y_sheet + 1)

# ---- the T side's substrate rings to VSS: their lower row on to a column down to the VSS strap
t_end = max(v[1] for v in placed.values() if v[4] == "T" and v[2] == "n")
box("Metal1", t_end + TIE_R, Y_SW + TIE_LO[0], t_end + 5.0, Y_SW + TIE_LO[1])
vias("Via1", t_end + 2.0, Y_SW + TIE_LO[0], t_end + 5.0, Y_SW + TIE_LO[1])
stack(t_end + 2.0, STRAPS["VSS"][0], t_end + 5.0, Y_SW + TIE_LO[1], "Metal2", "Metal5")
vias("TopVia1", t_end + 2.0, STRAPS["VSS"][0], t_end + 5.0, STRAPS["VSS"][1], metals=False)

# ---- rail buses down to the straps; ties to their rails
for name, (x0, x1, kind, rail, plate) in placed.items():
    y_top = Y_SW + RAIL_TOP
    y_bot = BNEXT_PAD[0] if rail == "BNEXT" else STRAPS[rail][0]
    # columns wider than 30 um need slits (Slt.c): two legs under the bus instead
    legs = [(x0, x1)] if x1 - x0 <= 28 else [(x0, (x0 + x1) / 2 - 1.5), ((x0 + x1) / 2 + 1.5, x1)]
    for a, b in legs:
        stack(a, y_bot, b, y_top - 4.0, "Metal2", "Metal5")
    stack(x0, y_top - 4.0, x1, y_top, "Metal2", "Metal5")
    ya, yb = (BNEXT_PAD if rail == "BNEXT" else STRAPS[rail])
    for a, b in legs:
        vias("TopVia1", a, ya, b, yb)
    if (kind == "n" and rail == "VSS") or kind == "p":
        # the tie ring's lower row joins the source bus: BG's ties VSS, TP_P's well VIN
        box("Metal2", x0, y_top, x1, Y_SW + TIE_LO[1])
        vias("Via1", x0 + 0.3, Y_SW + TIE_LO[0], x1 - 0.3, Y_SW + TIE_LO[1])
    if rail == "BNEXT":
        label("TopMetal1", "BNEXT", x0, ya, x1, yb)

# ---- drivers and decode: one strip a switch under the straps, devices and sizes read from the
# schematic (cells/*.spice); each side's bootstrap capacitors in a column over its strips
SCALE = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FMAX = 5.0               # um: the longest finger in a driver (wider devices get more fingers)
GAP_DEV, GAP_GRP = 1.6, 6.0   # active to active within a group, and between groups (wells, TGO)
TRK_W, TRK_P = 0.3, 0.8  # Metal3 track width and pitch (one track a net of the strip)
COL_W, COL_P = 1.4, 2.2  # Metal4 columns of the shared nets, left of the strips
COLS = (["VSS", "VIN", "VOUT", "VDD", "VDRV", "PA2", "PB2"],                    # T side, left edge
        ["VSS", "VIN", "VOUT", "VDD", "VDRV", "PA1", "PB1", "PA3", "PB3"])      # B side, right edge
COL_X = ({n: 1.0 + i * COL_P for i, n in enumerate(COLS[0])},
         {n: 266.0 + i * COL_P for i, n in enumerate(COLS[1])})
X_STRIP = (30.0, 150.0)  # x0 of a strip's first device, each side
CB_COLS = (136.0, 250.0)  # right edges of each side's column of bootstrap capacitors (over the strips)
CB_GAP = 3.0             # between two capacitors of a column (Metal5 plates 1.8 apart)
MIM_MAX = 5600.0         # um2 a MIM piece (MIM.g 5625)
STRAPS.update({"VDD": (-6.0, -2.0), "VDRV": (-12.0, -8.0)})


def spice_value(text, params):
    expr = re.sub(r"(?<![\w.])(\d+(?:\.\d*)?(?:e[-+]?\d+)?)([munpf])(?![a-z])",
                  lambda m: f"({m[1]}*{SCALE[m[2].lower()]})", text.strip().strip("{}'"), flags=re.I)
    return float(eval(expr, {"pow": pow, "sqrt": math.sqrt, "__builtins__": {}}, dict(params)))


def read_subckts(folder):
    subs = {}
    for path in sorted(glob.glob(os.path.join(folder, "*.spice"))):
        lines = []
        for raw in open(path):
            raw = raw.split(" $")[0].split("\t$")[0]          # inline comments
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            elif raw.strip() and not raw.lstrip().startswith("*"):
                lines.append(raw.strip())
        body = None
        for line in lines:
            tok = line.split()
            if tok[0].lower() == ".subckt":
                body = []
                subs[tok[1]] = ([t for t in tok[2:] if "=" not in t],
                                dict(t.split("=", 1) for t in tok[2:] if "=" in t), body)
            elif tok[0].lower() == ".ends":
                body = None
            elif body is not None:
                body.append(tok)
    return subs


def flatten(subs, name, nets, params, prefix, out):
    """Devices of subcircuit name, its ports on nets, inner nets prefixed: (model, nets, w, l) in um."""
    ports, defaults, body = subs[name]
    pv = {k: spice_value(v, {}) for k, v in defaults.items()}
    pv.update(params)
    where = dict(zip([p.lower() for p in ports], nets))   # SPICE names are case-insensitive
    for tok in body:
        kind = tok[0][0].lower()
        if kind == "c":
            continue                       # estimated wire loads of the schematic: not drawn
        model = next(t for t in tok[1:] if "=" not in t and (t in subs or t in PCELL or t == "cap_cmim"))
        k = tok.index(model)
        args = dict(t.split("=", 1) for t in tok[k + 1:] if "=" in t)
        local = [where.get(n.lower(), f"{prefix}{n.lower()}") for n in tok[1:k]]
        if model in subs:
            flatten(subs, model, local, {a: spice_value(v, pv) for a, v in args.items()}, f"{prefix}{tok[0]}_", out)
        else:
            out.append((model, local, spice_value(args["w"], pv) * 1e6, spice_value(args["l"], pv) * 1e6))


SUBS = read_subckts(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells"))
GATE_OF = {}                              # the switches' gate nets in the schematic: gate net -> switch
for tok in SUBS["avfi_cell"][2]:
    if len(tok) > 5 and tok[5] in ("sg13_hv_nmos", "sg13_hv_pmos"):
        GATE_OF[tok[2]] = tok[0][1:]
        drawn = next(w for n, _, w, _, _ in SWITCHES if n == tok[0][1:])
        wanted = spice_value(next(t for t in tok if t.startswith("w="))[2:], {}) * 1e6
        if abs(drawn - wanted) > 1e-6:
            raise ValueError(f"{tok[0]}: the schematic has w = {wanted:g} um, SWITCHES {drawn:g} um")
strips = {}                               # switch -> its devices (decode and driver)
for tok in SUBS["avfi_cell"][2]:
    model = next((t for t in tok[1:] if t in SUBS), None)
    if model is None:
        if tok[0][0].lower() == "x" and not any(t in PCELL or t == "cap_cmim" for t in tok[1:]):
            raise ValueError(f"avfi_cell's {tok[0]}: no subcircuit of that name in cells/")
        continue
    k = tok.index(model)
    nets = tok[1:k]
    gates = [n for n in nets if n in GATE_OF]
    if len(gates) != 1:
        raise ValueError(f"avfi_cell's {tok[0]}: drives {len(gates)} switch gates, not one")
    sw = GATE_OF[gates[0]]
    params = {a: spice_value(v, {}) for a, v in (t.split("=", 1) for t in tok[k + 1:] if "=" in t)}
    flatten(SUBS, model, nets, params, f"{sw}_{tok[0]}_", strips.setdefault(sw, []))


def draw_strip(sw, devs, y_top, side):
    """One strip: devices in a row (groups by kind and bulk), a track a net above them. Its bootstrap
    capacitor is drawn later, in a column right of the strips (draw_cb). Returns the strip's bottom y."""
    mos_devs = [d for d in devs if d[0] != "cap_cmim"]
    caps = [d for d in devs if d[0] == "cap_cmim"]
    order = lambda d: ("lv" not in d[0], d[0].endswith("pmos"), d[1][3] != "VDRV", d[1][3])
    mos_devs.sort(key=order)
    fingers = [max(1, math.ceil(w / FMAX - 1e-9)) for _, _, w, _ in mos_devs]
    wf_max = max(w / n for (_, _, w, _), n in zip(mos_devs, fingers))
    nets = []
    for _, n4, _, _ in mos_devs:
        for n in (n4[1], n4[0], n4[2], n4[3]):
            if n not in nets:
                nets.append(n)
    for _, n2, _, _ in caps:
        nets += [n for n in n2 if n not in nets]
    above = wf_max + 1.2 + len(nets) * TRK_P
    y0 = y_top - above
    y_trk = {n: y0 + wf_max + 1.2 + i * TRK_P for i, n in enumerate(nets)}
    reach = {n: [] for n in nets}            # x of everything a track must reach
    stubs = []                               # (net, x_left, y_from)
    x, groups, prev = X_STRIP[side], [], None
    for (model, (d, gn, sn, b), w, lg), ng in zip(mos_devs, fingers):
        key = order((model, (d, gn, sn, b), w, lg))
        if prev is not None and key != prev:
            x += GAP_GRP - GAP_DEV
        if key != prev:
            groups.append([key, model, b, x, None])
        prev = key
        w = round(w / ng, 2) * ng            # fingers on the 10 nm grid (LVS: within 1 %)
        x1, sx = mos(model, w, lg, ng, x, y0)
        groups[-1][4] = x1
        stubs.append((gn, x - 1.18, y0 + GATE_BAR[0]))
        for i, px in enumerate(sx):
            stubs.append((sn if i % 2 == 0 else d, px + 0.02, y0))
        x = x1 + GAP_DEV
    hv_x = [g for g in groups if "hv" in g[1]]
    if hv_x:
        box("TGO", hv_x[0][3] - 3.0, y0 - 3.5, hv_x[-1][4] + 3.0, y0 + wf_max + 1.0)
    for key, model, bulk, gx0, gx1 in groups:
        p = model.endswith("pmos")
        tie_x0, tie_x1 = gx0 - 1.5, gx1 + 0.9
        box("Activ", tie_x0, y0 + TIE_LO[0], tie_x1, y0 + TIE_LO[1])
        box("Metal1", tie_x0, y0 + TIE_LO[0], tie_x1, y0 + TIE_LO[1])
        c = math.ceil((tie_x0 + 0.1) / 0.4) * 0.4
        while c + 0.16 <= tie_x1 - 0.1:
            box("Cont", c, y0 - 1.88, c + 0.16, y0 - 1.72)
            c += 0.4
        if p:
            box("NWell", gx0 - 2.2, y0 - 2.8, gx1 + 1.6, y0 + wf_max + 0.8)
        else:
            box("pSD", tie_x0 - 0.1, y0 + TIE_LO[0] - 0.1, tie_x1 + 0.1, y0 + TIE_LO[1] + 0.1)
        vias("Via1", gx1 + 0.4, y0 + TIE_LO[0], gx1 + 0.86, y0 + TIE_LO[1])
        stubs.append((bulk, gx1 + 0.5, y0 + TIE_LO[0]))
    for net, sx, yf in stubs:
        yt = y_trk[net]
        box("Metal2", sx, yf, sx + 0.26, yt + TRK_W)
        box("Via2", sx + 0.035, yt + (TRK_W - 0.19) / 2, sx + 0.225, yt + (TRK_W + 0.19) / 2)
        reach[net] += [sx, sx + 0.26]
    # the bootstrap capacitor's plates: their tracks reach the strip's slot right of the CB columns
    for model, (tp, bt), w, lg in caps:
        xs = CB_SLOT[sw]
        reach[bt] += [xs, xs + 1.0]
        reach[tp] += [xs + 1.9, xs + 3.6]
        CBS.append((sw, tp, bt, w, lg, y_trk[tp], y_trk[bt], y_top))
    # tracks, and their joints to the columns, the gate line, and BNEXT
    for net in nets:
        yt = y_trk[net]
        if net in COL_X[side]:
            cx = COL_X[side][net]
            reach[net] += [cx, cx + COL_W]
            vias("Via3", cx, yt, cx + COL_W, yt + TRK_W, metals=False)
        if net in GATE_OF or net == "BNEXT":
            lx = (GATE_X[net] if net in GATE_OF else BNEXT_X)
            reach[net] += [lx, lx + 0.4]
            vias("Via3", lx, yt, lx + 0.4, yt + TRK_W, metals=False)
            LINES.append((lx, yt, net))
        box("Metal3", min(reach[net]) - 0.2, yt, max(reach[net]) + 0.2, yt + TRK_W)
        if net.startswith("SEL"):
            label("Metal3", net, min(reach[net]) - 0.2, yt, min(reach[net]) + 0.3, yt + TRK_W)
    return y0 - 3.5


def draw_cb(tp, bt, w, lg, col, y_top, y_tp, y_bt, xs):
    """A bootstrap capacitor (MIM pieces of at most MIM_MAX um2) in column col below y_top; its bottom
    plate reaches the slot xs on a Metal5 finger, its top plate an island at xs + 1.6 on TopMetal1,
    and Metal4 legs take both to their tracks (y_tp, y_bt) in the strip. Returns its bottom y."""
    n = math.ceil(w * lg / MIM_MAX - 1e-9)
    wp = round(w / n, 2)
    my = y_top - 0.6 - lg
    cx1 = CB_COLS[col]
    cx0 = cx1 - n * wp - (n - 1) * MIM_GAP
    for i in range(n):
        pcell("cmim", cx0 + i * (wp + MIM_GAP), my, w=f"{wp:.2f}u", l=f"{lg:.2f}u")
        if i:
            box("TopMetal1", cx0 + i * (wp + MIM_GAP) - MIM_GAP - 1.0, my + 1.0, cx0 + i * (wp + MIM_GAP) + 1.0, my + lg - 1.0)
    band = (my + 0.5, my + 4.5)
    box("Metal5", cx0 - 0.6, my - 0.6, cx1 + 0.6, my + lg + 0.6)       # bottom plate
    box("Metal5", cx1, band[0], xs + 1.0, band[1])                      # its finger to the slot
    box("TopMetal1", cx1 - 1.0, band[0], xs + 3.9, band[1])              # top plate out to its island
    vias("TopVia1", xs + 1.6, band[0], xs + 3.9, band[1])
    for yt, (a, b2) in ((y_bt, (xs, xs + 1.0)), (y_tp, (xs + 1.9, xs + 3.6))):
        box("Metal4", a, min(yt, band[0]), b2, max(yt + TRK_W, band[1]))
        vias("Via4", a, band[0], b2, band[1], metals=False)
        vias("Via3", a, yt, b2, yt + TRK_W, metals=False)
    return my - 0.6


PIN.update({"Metal3": (30, 2), "Metal4": (50, 2)})
TXT.update({"Metal3": (30, 25), "Metal4": (50, 25)})
GATE_X = {}                              # the gate pad of each switch: its driver's line ends there
for name, (x0, x1, kind, rail, plate) in placed.items():
    GATE_X[next(g for g, s in GATE_OF.items() if s == name)] = x0 - 1.25
BNEXT_X = placed["bl"][0] + 1.0
LINES, CBS = [], []
with_cb = [sw for sw, _, _, _, _ in SWITCHES if any(d[0] == "cap_cmim" for d in strips.get(sw, []))]
# each side's capacitors in its own column; each takes a 5 um slot right of the column for its legs
SIDE = {sw: int(plate == "B") for sw, _, _, _, plate in SWITCHES}
CB_COL = {sw: SIDE[sw] for sw in with_cb}
CB_SLOT = {sw: CB_COLS[SIDE[sw]] + 1.0 + 5.0 * [c for c in with_cb if SIDE[c] == SIDE[sw]].index(sw) for sw in with_cb}
y = [min(STRAPS["VDRV"]) - 3.0] * 2
for sw, _, _, _, _ in SWITCHES:
    if sw in strips:
        y[SIDE[sw]] = draw_strip(sw, strips[sw], y[SIDE[sw]], SIDE[sw]) - 3.0
col_lo = min(y)
free = [min(STRAPS["VDRV"]) - 3.0] * 2
for sw, tp, bt, w, lg, y_tp, y_bt, y_top in CBS:
    c = CB_COL[sw]
    free[c] = draw_cb(tp, bt, w, lg, c, min(free[c], y_top), y_tp, y_bt, CB_SLOT[sw]) - CB_GAP
col_lo = min([col_lo] + free)

# the gate lines up to the switches' pads, and BNEXT's up into BL's rail column
for lx, yt, net in LINES:
    if net == "BNEXT":
        box("Metal4", lx, yt, lx + 0.4, BNEXT_PAD[0] + 1.0)
    else:
        box("Metal4", lx, yt, lx + 0.4, Y_SW + GATE_BAR[1])
        vias("Via3", lx - 0.05, Y_SW + GATE_BAR[0], lx + 0.45, Y_SW + GATE_BAR[1])
        vias("Via2", lx - 0.05, Y_SW + GATE_BAR[0], lx + 0.45, Y_SW + GATE_BAR[1])
# the shared columns: supplies up to their straps, phase enables labelled at the bottom
for net, cx in list(COL_X[0].items()) + list(COL_X[1].items()):
    if net in STRAPS:
        ya, yb = STRAPS[net]
        box("Metal4", cx, col_lo, cx + COL_W, yb)
        stack(cx, ya, cx + COL_W, yb, "Metal4", "TopMetal1")
    else:
        box("Metal4", cx, col_lo, cx + COL_W, min(STRAPS["VDRV"]) - 2.0)
        label("Metal4", net, cx, col_lo, cx + COL_W, col_lo + 2.0)

for net, (ya, yb) in STRAPS.items():
    box("TopMetal1", 0, ya, width, yb)
    label("TopMetal1", net, 0.5, ya, 6.0, yb)

bb = top.dbbox()
box("prBoundary", 0, col_lo, max(width, bb.right), y_sheet + width)
ly.write(OUT)
print(f"avfi_cell: {max(width, bb.right):.1f} x {y_sheet + width - col_lo:.1f} um -> {OUT}")
