"""Layout of the CML 2/3 prescaler (cells/prescaler.spice) on sky130, drawn with gdstk.

Two rows of transistors face a channel of metal-2 tracks; the load resistors lie outside the rows, each pair beside
its latch. Every transistor is an island of one or two fingers (drain, gate, source, gate, drain), gates contacted
on the channel side. Sources on a supply go out on metal 1 to the row's tap rail, every other terminal in on metal 1
to its track in the row's half of the channel. Nets of both rows cross between the halves on metal 3, and resistor
heads reach their tracks on metal 3.

    python3 layout/prescaler.py build/gds/prescaler.gds
"""
import os
import sys

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "m1label": (68, 5), "m2label": (69, 5),
}

# All lengths in nm.
DC = 450        # gate centre to contact column; leaves room for a gate stub between two S/D stubs
GAP = 1000      # last column of one island to first column of the next
STUB = 260      # metal-1 stub width, encloses via1 by 55
TRACK = 300     # metal-2 track width
PITCH = 600     # track pitch
M3 = 340        # metal-3 width, encloses via2 by 70
M3_PITCH = 700
TAP = 700       # tallest diffusion to tap strip: keeps nsdm and psdm 450 apart
EDGE = 910      # diffusion edge to the first track's edge, past the gate pads

cell = gdstk.Cell("prescaler")


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def square(layer, x, y, size):
    box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def label(kind, net, x, y):
    layer, texttype = LAYER[kind + "label"]
    cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=layer, texttype=texttype))


def via_stack(x, y, top):
    """Metal 1 up to metal 2 or 3 at (x, y)."""
    square("via", x, y, 150)
    box("m2", x - 200, y - 200, x + 200, y + 200)
    if top == 3:
        square("via2", x, y, 200)


# ---- rows ----
# island: (type, W, L, columns, gates); columns are S/D nets left to right, gates the nets between them.
# Pairs share their source column, so each pair's devices mirror about it. None is an empty island's width.
N, P = "n", "p"
UPPER = [
    (P, 2000, 150, ["mcrn", "vdd"], ["mc"]),                       # XMIp1
    (P, 1000, 150, ["vdd", "mcr"], ["mcrn"]),                      # XMIp2
    (P, 1000, 150, ["c1p", "vdd", "c1n"], ["ckp", "ckn"]),         # XIP1p XIN1p
    (P, 3000, 150, ["cp", "vdd", "cn"], ["c1p", "c1n"]),           # XIP2p XIN2p
    "well",
    # MA
    (N, 2000, 150, ["dap", "sai", "la"], ["qb", "qbn"]),           # XMAb1 XMAb0
    (N, 2000, 150, ["dap", "la", "dan"], ["outp", "outn"]),        # XMAa1 XMAa0
    (N, 2000, 150, ["sai", "ta", "sah"], ["cn", "cp"]),            # XMAci XMAch
    (N, 2000, 150, ["dap", "sah", "dan"], ["dan", "dap"]),         # XMAxp XMAxn
    # SA
    (N, 2000, 150, ["outn", "ssai", "outp"], ["dap", "dan"]),      # XSAd1 XSAd0
    (N, 2000, 150, ["ssai", "tsa", "ssah"], ["cp", "cn"]),         # XSAci XSAch
    (N, 2000, 150, ["outp", "ssah", "outn"], ["outn", "outp"]),    # XSAxp XSAxn
    # tails, upper half of a common centroid: A B C D M A B C D over D C B A - D C B A
    # (A ta, B tsa, C tb, D tsb, M the mirror's diode)
    (N, 2000, 500, ["ta", "vss", "tsa"], ["icml", "icml"]),
    (N, 2000, 500, ["tb", "vss", "tsb"], ["icml", "icml"]),
    (N, 2000, 500, ["icml", "vss"], ["icml"]),                     # XMB
    (N, 2000, 500, ["ta", "vss", "tsa"], ["icml", "icml"]),
    (N, 2000, 500, ["tb", "vss", "tsb"], ["icml", "icml"]),
]
LOWER = [
    (N, 1000, 150, ["mcrn", "vss"], ["mc"]),                       # XMIn1
    (N, 500, 150, ["vss", "mcr"], ["mcrn"]),                       # XMIn2
    (N, 500, 150, ["c1p", "vss", "c1n"], ["ckp", "ckn"]),          # XIP1n XIN1n
    (N, 1500, 150, ["cp", "vss", "cn"], ["c1p", "c1n"]),           # XIP2n XIN2n
    "well",
    # MB, under MA
    (N, 2000, 150, ["lb", "sbi", "dbp"], ["mcr", "mcrn"]),         # XMBm1 XMBm0
    (N, 2000, 150, ["dbn", "lb", "dbp"], ["outp", "outn"]),        # XMBa1 XMBa0
    (N, 2000, 150, ["sbi", "tb", "sbh"], ["cn", "cp"]),            # XMBci XMBch
    (N, 2000, 150, ["dbp", "sbh", "dbn"], ["dbn", "dbp"]),         # XMBxp XMBxn
    # SB, under SA
    (N, 2000, 150, ["qbn", "ssbi", "qb"], ["dbp", "dbn"]),         # XSBd1 XSBd0
    (N, 2000, 150, ["ssbi", "tsb", "ssbh"], ["cp", "cn"]),         # XSBci XSBch
    (N, 2000, 150, ["qb", "ssbh", "qbn"], ["qbn", "qb"]),          # XSBxp XSBxn
    # tails, lower half
    (N, 2000, 500, ["tsb", "vss", "tb"], ["icml", "icml"]),
    (N, 2000, 500, ["tsa", "vss", "ta"], ["icml", "icml"]),
    None,
    (N, 2000, 500, ["tsb", "vss", "tb"], ["icml", "icml"]),
    (N, 2000, 500, ["tsa", "vss", "ta"], ["icml", "icml"]),
]
WELL_GAP = 1500  # extra room after the pfets: nwell to ndiff; the lower row keeps the columns aligned


class Row:
    """A row of islands; local y runs from the diffusion edge on the channel side (0) outwards."""

    def __init__(self, islands, base, side):
        self.base, self.side = base, side
        self.pins = []     # (net, x, y): metal-1 stubs in to the channel, from y
        self.outs = []     # (net, x, y): metal-1 stubs out to the tap rail, from y
        self.centres = []  # island centres
        self.span = {N: [], P: []}
        self.tallest = max(i[1] for i in islands if isinstance(i, tuple))
        x = 1000
        for isl in islands:
            if isl == "well":
                x += WELL_GAP
            elif isl is None:
                x += 2 * DC + GAP
                self.centres.append(None)
            else:
                x = self.island(*isl, x) + GAP

    def y(self, local):
        return self.base + self.side * local

    def box(self, layer, x0, l0, x1, l1):
        box(layer, x0, self.y(l0), x1, self.y(l1))

    def island(self, kind, w, l, cols, gates, x0):
        xs = [x0 + 2 * DC * i for i in range(len(cols))]
        self.box("diff", xs[0] - 145, 0, xs[-1] + 145, w)
        self.box("nsdm" if kind == N else "psdm", xs[0] - 270, -125, xs[-1] + 270, w + 125)
        supply = "vss" if kind == N else "vdd"
        n = max(1, (w - 2 * 60 - 170) // 340 + 1)
        ls = [w // 2 + (i * 340 - (n - 1) * 170) for i in range(n)]
        reach = 200 if n == 1 else 165  # one contact: 0.4 um of li1 for its minimum area
        for x, net in zip(xs, cols):
            for c in ls:
                square("licon", x, self.y(c), 170)
            self.box("li", x - 85, ls[0] - reach, x + 85, ls[-1] + reach)
            if net == supply:
                square("mcon", x, self.y(ls[-1]), 170)
                self.outs.append((net, x, self.y(ls[-1] - 145)))
            else:
                square("mcon", x, self.y(ls[0]), 170)
                self.pins.append((net, x, self.y(ls[0] + 145)))
        pad = max(330, l)
        for i, net in enumerate(gates):
            g = xs[i] + DC
            # pad 0.16 um out: its contact 0.24 um from the diffusion, as a pfet's needs
            self.box("poly", g - l // 2, -160, g + l // 2, w + 130)
            self.box("poly", g - pad // 2, -490, g + pad // 2, -160)
            square("licon", g, self.y(-325), 170)
            self.box("npc", g - 185, -510, g + 185, -140)
            self.box("li", g - 165, -410, g + 165, -240)
            square("mcon", g, self.y(-325), 170)
            self.box("m1", g - 145, -440, g + 145, -210)
            self.pins.append((net, g, self.y(-210)))
        self.span[kind] += [xs[0] - 145, xs[-1] + 145]
        self.centres.append((xs[0] + xs[-1]) // 2)
        return xs[-1]

    def taps(self):
        """Tap strips and rails outside the row: ntap over the well, ptap over the nfets."""
        t0, t1 = self.tallest + TAP, self.tallest + TAP + 500
        self.rail = (self.y(t0 - 50), self.y(t1 + 50))
        self.rails = {}
        for kind, net, implant in ((P, "vdd", "nsdm"), (N, "vss", "psdm")):
            if not self.span[kind]:
                continue
            x0, x1 = min(self.span[kind]), max(self.span[kind])
            self.box("tap", x0, t0, x1, t1)
            self.box(implant, x0 - 125, t0 - 125, x1 + 125, t1 + 125)
            for cx in range(x0 + 200, x1 - 200, 500):
                square("licon", cx, self.y((t0 + t1) // 2), 170)
            self.box("li", x0, t0 + 80, x1, t1 - 80)
            for cx in range(x0 + 200, x1 - 200, 400):
                square("mcon", cx, self.y((t0 + t1) // 2), 170)
            self.box("m1", x0, t0 - 50, x1, t1 + 50)
            self.rails[net] = (x0, x1)
            if kind == P:
                self.box("nwell", x0 - 180, -180, x1 + 180, t1 + 180)
        for net, x, y in self.outs:
            box("m1", x - STUB // 2, y, x + STUB // 2, self.y(t0 + 50))
        self.outer = self.y(t1 + 50)


# The upper row's place follows from the channel's depth: a first pass learns its pins' x, and is thrown away.
upper_probe = Row(UPPER, 0, 1)
cell.remove(*cell.polygons)
lower = Row(LOWER, 0, -1)  # diffusion tops at 0

# ---- load resistors, res_high_po_0p35 ----
# (net at the inner head, net at the outer head, body, x); each latch's pair beside it, 2.5 um apart
BODY = {"load": 5050, "shift": 3060}
HEAD = 2080


def middle(row, first, last):
    return (row.centres[first] + row.centres[last]) // 2


c_ma, c_sa = middle(upper_probe, 4, 7), middle(upper_probe, 8, 10)
c_mb, c_sb = middle(lower, 4, 7), middle(lower, 8, 10)
RES_UP = [("dap", "vdd", "load", c_ma - 1250), ("dan", "vdd", "load", c_ma + 1250),
          ("outp", "vdd", "load", c_sa - 1250), ("outn", "vdd", "load", c_sa + 1250)]
RES_DOWN = [("dbp", "vdd", "load", c_mb - 1250), ("dbn", "vdd", "load", c_mb + 1250),
            ("qb", "vrb", "load", c_sb - 1250), ("qbn", "vrb", "load", c_sb + 1250),
            ("vrb", "vdd", "shift", c_sb + 3750)]
vrb_x = c_sb  # metal-3 drop of the vrb strip

# ---- channel: one half a row, nets of both rows cross on metal 3 ----
LEFT_M3, used_x = 400, [400]  # vdd on metal 3 at the left edge
for _, _, _, rx in RES_UP + RES_DOWN:
    used_x.append(rx)
used_x.append(vrb_x)


def pin_x(pins):
    out = {}
    for net, x, _ in pins:
        out.setdefault(net, []).append(x)
    return out


up_x, down_x = pin_x(upper_probe.pins), pin_x(lower.pins)
for net, _, _, rx in RES_UP:
    up_x.setdefault(net, []).append(rx)
for net, _, _, rx in RES_DOWN:
    down_x.setdefault(net, []).append(rx)
down_x["vrb"].append(vrb_x)

jumper = {}
for net in sorted(set(up_x) & set(down_x)):
    xs = up_x[net] + down_x[net]
    want = (min(xs) + max(xs)) // 2
    for step in range(400):  # nearest free slot to the middle of the net
        x = want + (step + 1) // 2 * 100 * (1 if step % 2 else -1)
        if all(abs(x - u) >= M3_PITCH for u in used_x):
            break
    else:
        raise SystemExit(f"no metal-3 slot for {net}")
    jumper[net] = x
    used_x.append(x)
    up_x[net].append(x)
    down_x[net].append(x)


def pack(pinx):
    """Left-edge packing of the nets' spans onto tracks; returns {net: (track, lo, hi)}."""
    ends, out = [], {}
    for net in sorted(pinx, key=lambda n: min(pinx[n])):
        lo, hi = min(pinx[net]) - 300, max(pinx[net]) + 300
        for t, end in enumerate(ends):
            if end + 400 <= lo:
                break
        else:
            t = len(ends)
            ends.append(0)
        ends[t] = hi
        out[net] = (t, lo, hi)
    return out


low_tracks, up_tracks = pack(down_x), pack(up_x)
n_low = 1 + max(t for t, _, _ in low_tracks.values())
n_up = 1 + max(t for t, _, _ in up_tracks.values())
upper_base = 2 * EDGE + PITCH * (n_low + n_up)
upper = Row(UPPER, upper_base, 1)

low_y = {net: EDGE + TRACK // 2 + PITCH * t for net, (t, _, _) in low_tracks.items()}
up_y = {net: upper_base - EDGE - TRACK // 2 - PITCH * t for net, (t, _, _) in up_tracks.items()}
PORTS = ["ckp", "ckn", "mc", "icml", "outp", "outn"]
for tracks, ys in ((low_tracks, low_y), (up_tracks, up_y)):
    for net, (_, lo, hi) in tracks.items():
        box("m2", lo, ys[net] - TRACK // 2, hi, ys[net] + TRACK // 2)
for net in PORTS:
    ys, tracks = (up_y, up_tracks) if net in up_y else (low_y, low_tracks)
    label("m2", net, tracks[net][1] + 200, ys[net])
for row, ys, side in ((upper, up_y, 1), (lower, low_y, -1)):
    for net, x, y in row.pins:
        box("m1", x - STUB // 2, y, x + STUB // 2, ys[net] - side * 160)
        square("via", x, ys[net], 150)
for net, x in jumper.items():
    box("m3", x - M3 // 2, low_y[net] - M3 // 2, x + M3 // 2, up_y[net] + M3 // 2)
    square("via2", x, low_y[net], 200)
    square("via2", x, up_y[net], 200)
upper.taps()
lower.taps()


# ---- resistors outside the rows ----
def resistors(group, start, side, ys):
    """Draws a group from `start` outwards; returns the outer heads' (net, x, y) and the group's far edge."""
    outer = []
    for inner_net, outer_net, kind, rx in group:
        yi = start                                   # inner end of the inner head
        yo = start + side * (2 * HEAD + BODY[kind])  # outer end of the outer head
        box("poly", rx - 175, yi, rx + 175, yo)
        box("polyres", rx - 175, yi + side * HEAD, rx + 175, yo - side * HEAD)
        box("psdm", rx - 285, yi - side * 110, rx + 285, yo + side * 110)
        box("npc", rx - 270, yi - side * 95, rx + 270, yo + side * 95)
        # heads as the kit's generator draws them: a 0.19 x 2.0 um contact slot from the body's edge
        for edge, out in ((yi + side * HEAD, -side), (yo - side * HEAD, side)):
            box("licon", rx - 95, edge, rx + 95, edge + out * 2000)
            box("li", rx - 175, edge - out * 80, rx + 175, edge + out * HEAD)
            for k in range(6):
                square("mcon", rx, edge + out * (95 + 360 * k), 170)
            box("m1", rx - 175, edge - out * 55, rx + 175, edge + out * 2050)
        hy = yi + side * HEAD // 2
        via_stack(rx, hy, 3)
        box("m3", rx - M3 // 2, hy + side * M3 // 2, rx + M3 // 2, ys[inner_net] - side * M3 // 2)
        square("via2", rx, ys[inner_net], 200)
        outer.append((outer_net, rx, yo - side * HEAD // 2, yo))
    far = max((abs(o[3]) for o in outer)) * side
    xs = [r[3] for r in group]
    box("rpm", min(xs) - 635, start - side * 200, max(xs) + 635, far + side * 200)
    return outer, far


up_outer, up_far = resistors(RES_UP, upper.outer + 1500, 1, up_y)
down_outer, down_far = resistors(RES_DOWN, lower.outer - 1500, -1, low_y)

# vdd rails beyond the resistors; vrb joins the outer heads of qb and qbn on metal 2
top_y, bottom_y = up_far + 1200, down_far - 1200
right = max(upper.rails["vss"][1], lower.rails["vss"][1])
for outer, rail_y, side in ((up_outer, top_y, 1), (down_outer, bottom_y, -1)):
    for net, rx, hy, yo in outer:
        if net == "vdd":
            box("m1", rx - 175, yo - side * 100, rx + 175, rail_y)
    box("m1", 0, rail_y - 400, max(r[1] for r in outer) + 400, rail_y + 400)
vrb = [(rx, hy) for net, rx, hy, _ in down_outer if net == "vrb"]
for rx, hy in vrb:
    via_stack(rx, hy, 2)
box("m2", vrb[0][0] - 200, vrb[0][1] - 200, vrb[1][0] + 200, vrb[1][1] + 200)
square("via2", vrb_x, vrb[0][1], 200)
box("m3", vrb_x - M3 // 2, vrb[0][1] - M3 // 2, vrb_x + M3 // 2, low_y["vrb"] + M3 // 2)
square("via2", vrb_x, low_y["vrb"], 200)

# vdd on metal 3 at the left edge: bottom rail, the well's tap rail, top rail
well_rail = (upper.rail[0] + upper.rail[1]) // 2
box("m1", LEFT_M3 - 200, upper.rail[0], upper.rails["vdd"][0] + 200, upper.rail[1])
for y in (bottom_y, well_rail, top_y):
    via_stack(LEFT_M3, y, 3)
box("m3", LEFT_M3 - M3 // 2, bottom_y - M3 // 2, LEFT_M3 + M3 // 2, top_y + M3 // 2)
label("m1", "vdd", 600, top_y)

# vss on metal 3 at the right edge: the two ptap rails
rx = right + 600
for row in (upper, lower):
    ry = (row.rail[0] + row.rail[1]) // 2
    box("m1", row.rails["vss"][1] - 200, row.rail[0], rx + 200, row.rail[1])
    via_stack(rx, ry, 3)
box("m3", rx - M3 // 2, (lower.rail[0] + lower.rail[1]) // 2 - M3 // 2,
    rx + M3 // 2, (upper.rail[0] + upper.rail[1]) // 2 + M3 // 2)
label("m1", "vss", rx - 600, (lower.rail[0] + lower.rail[1]) // 2)

lib = gdstk.Library("quefrac", unit=1e-6, precision=1e-9)
lib.add(cell)
out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/prescaler.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
lib.write_gds(out)
(x0, y0), (x1, y1) = cell.bounding_box()
print(f"{out}: {len(upper.centres) + len(lower.centres) - 1} islands, {len(RES_UP) + len(RES_DOWN)} resistors, "
      f"{n_up} + {n_low} tracks, {x1 - x0:.2f} x {y1 - y0:.2f} = {(x1 - x0) * (y1 - y0):.0f} um2")
