# ============================================================================
# dtgm.py  Common-centroid layout of the dtgm cell
# ============================================================================
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
LAYERS = {
    "activ":   (1, 0),
    "poly":    (5, 0),
    "cont":    (6, 0),
    "metal1":  (8, 0),
    "via1":    (19, 0),
    "metal2":  (10, 0),
    "via2":    (29, 0),
    "metal3":  (30, 0),
    "via3":    (49, 0),
    "metal4":  (50, 0),
    "via4":    (66, 0),
    "metal5":  (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "nwell":   (31, 0),
    "psd":     (14, 0),
    "m2pin":   (10, 2),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS   = ["via1", "via2", "via3", "via4"]

WIRE   = 0.38     # narrow width, under the wide-metal spacing threshold
VIA    = 0.19
PAD    = 0.29     # via plus 0.05 on every side
SPACE  = 0.25     # own check between different nets

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("dtgm")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
shapes_by_net = {}


def snap(value):
    return round(value * 200) / 200


def rect(layer, x1, y1, x2, y2, net=None):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                  snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(box)
    if net is not None:
        shapes_by_net.setdefault((layer, net), []).append(box)
    return box


def square(layer, x, y, size, net=None):
    return rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


def hwire(layer, x1, x2, y, net, width=WIRE):
    lo, hi = min(x1, x2), max(x1, x2)
    return rect(layer, lo - width / 2, y - width / 2, hi + width / 2, y + width / 2, net)


def vwire(layer, x, y1, y2, net, width=WIRE):
    lo, hi = min(y1, y2), max(y1, y2)
    return rect(layer, x - width / 2, lo - width / 2, x + width / 2, hi + width / 2, net)


def via(lower, x, y, net):
    level = METALS.index(lower)
    square(VIAS[level], x, y, VIA)
    if level:
        square(METALS[level], x, y, PAD, net)
    else:
        rect("metal1", x - 0.105, y - PAD / 2, x + 0.105, y + PAD / 2, net)
    square(METALS[level + 1], x, y, PAD, net)


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
    if cell is None:
        raise RuntimeError(f"PCell {name} not found")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    return cell


def label(layer, x, y, text):
    top.shapes(index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
    square(layer, x, y, 0.2)


# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------
# A gate of None is a dummy finger. It is tied below the active area to the
# diffusions on both sides, which must carry the same net, so that LVS sees a
# device with every terminal on one net and drops it.
class Mos:

    def __init__(self, kind, x, y, width, length, diffs, gates, tracks):
        self.kind, self.x, self.y = kind, x, y
        self.width, self.length = width, length
        self.diffs, self.gates = diffs, gates
        self.fingers = len(gates)
        assert len(diffs) == self.fingers + 1
        self.pitch = length + 0.38
        pcell(kind, x, y, w=f"{snap(width * self.fingers):.3f}u",
              l=f"{length:.3f}u", ng=str(self.fingers))
        self.right = x + self.fingers * self.pitch + 0.30
        self.top = y + width
        self.tracks = {net: y + offset for net, offset in tracks.items()}
        self.gate_y = self.top + 0.37
        self.gate_net = next(g for g in gates if g is not None)
        self._strips()
        self._gate_bar()
        self._dummies()

    def strip_x(self, i):
        return self.x + 0.15 + i * self.pitch

    def gate_x(self, i):
        return self.x + 0.34 + i * self.pitch + self.length / 2

    def _strips(self):
        for net in set(self.diffs):
            xs = [self.strip_x(i) for i, n in enumerate(self.diffs) if n == net]
            y = self.tracks[net]
            for x in xs:
                via("metal1", x, y, net)
            hwire("metal2", min(xs), max(xs), y, net)

    def _gate_bar(self):
        active = [i for i, g in enumerate(self.gates) if g is not None]
        left = self.x + 0.34 + active[0] * self.pitch
        right = self.x + 0.34 + active[-1] * self.pitch + self.length
        left = min(left, self.gate_x(active[0]) - 0.15)
        right = max(right, self.gate_x(active[-1]) + 0.15)
        middle = (left + right) / 2
        half = max((right - left) / 2, 0.2)
        left, right = middle - half, middle + half
        for i in active:
            gl = self.x + 0.34 + i * self.pitch
            rect("poly", gl, self.top, gl + self.length, self.top + 0.52)
            square("cont", self.gate_x(i), self.gate_y, 0.16)
        rect("poly", left, self.top + 0.22, right, self.top + 0.52)
        rect("metal1", left, self.top + 0.24, right, self.top + 0.50, self.gate_net)
        step = 1 if self.pitch >= 0.5 else 2
        xs = [self.gate_x(i) for i in active[::step]]
        if len(xs) == 1:
            xs = [middle]
        for x in xs:
            square("via1", x, self.gate_y, VIA)
        hwire("metal2", min(xs), max(xs), self.gate_y, self.gate_net)

    def _dummies(self):
        for i, gate in enumerate(self.gates):
            if gate is not None:
                continue
            net = self.diffs[i]
            assert self.diffs[i + 1] == net
            gl = self.x + 0.34 + i * self.pitch
            cx = gl + self.length / 2
            half = max(self.length / 2, 0.15)
            rect("poly", gl, self.y - 0.52, gl + self.length, self.y)
            rect("poly", cx - half, self.y - 0.52, cx + half, self.y - 0.22)
            square("cont", cx, self.y - 0.37, 0.16)
            rect("metal1", self.strip_x(i) - 0.08, self.y - 0.50,
                 self.strip_x(i + 1) + 0.08, self.y, net)

    # vias: "ring" lands on a tap ring's Metal1, "up" rises to Metal3
    def extend(self, net, x, vias=()):
        y = self.gate_y if net == self.gate_net and net not in self.tracks else self.tracks[net]
        xs = [self.strip_x(i) for i, n in enumerate(self.diffs) if n == net] or [self.gate_x(0)]
        end = min(xs) if x < min(xs) else max(xs)
        hwire("metal2", end, x, y, net)
        if "ring" in vias:
            square("via1", x, y, VIA)
        if "up" in vias:
            via("metal2", x, y, net)
        return y

    def point(self, net):
        if net == self.gate_net and net not in self.tracks:
            return self.gate_y
        return self.tracks[net]


def interleave(pattern, source, a, b, dummy_net):
    diffs = [dummy_net, source]
    for letter in pattern:
        diffs += [a if letter == "A" else b, source]
    diffs += [dummy_net]
    fingers = len(diffs) - 1
    return diffs, fingers


# ----------------------------------------------------------------------------
# Taps and wells
# ----------------------------------------------------------------------------
# Tap ring of 1 um whose inner edge is the box given. An ntap1 narrower than
# 1 um breaks NBL.a, so every side is exactly 1 um wide.
def ring(kind, x1, y1, x2, y2):
    cell = "ptap1" if kind == "p" else "ntap1"
    width = x2 - x1 + 2
    height = y2 - y1 - 0.2
    pcell(cell, x1 - 1, y1 - 1, w=f"{snap(width):.3f}u", l="1u")
    pcell(cell, x1 - 1, y2, w=f"{snap(width):.3f}u", l="1u")

    # The sides stop 0.1 um short of the top and bottom, so that their
    # contacts keep Cnt.b from the corner ones; patches close the gaps.
    for side in (x1 - 1, x2):
        pcell(cell, side, y1 + 0.1, w="1u", l=f"{snap(height):.3f}u")
        for y in (y1, y2):
            rect("activ", side, y - 0.5, side + 1, y + 0.5)
            rect("metal1", side + 0.08, y - 0.5, side + 0.92, y + 0.5)
            if kind == "p":
                rect("psd", side - 0.03, y - 0.5, side + 1.03, y + 0.5)
    if kind == "n":
        rect("nwell", x1 - 1.3, y1 - 1.3, x2 + 1.3, y2 + 1.3)
    return (x1 - 0.5, x2 + 0.5)


def stub(x, y_from, y_to, net):
    via("metal2", x, y_from, net)
    via("metal3", x, y_to, net)
    vwire("metal3", x, y_from, y_to, net)


def lane(y, x1, x2, net):
    hwire("metal4", x1, x2, y, net)


# ----------------------------------------------------------------------------
# NMOS loads, steering switches and replica load
# ----------------------------------------------------------------------------
LOAD_BASE, LOAD_PITCH = 12.0, 5.2
load_rows = []
for k in range(4):
    pattern = "ABBAABBAAB" if k % 2 == 0 else "BAABBAABBA"
    diffs, fingers = interleave(pattern, "vss", "dp", "dn", "vss")
    gates = [None] + ["bn"] * (fingers - 2) + [None]
    width = fingers * 4.38 + 0.30
    row = Mos("nmos", snap(-width / 2), LOAD_BASE + k * LOAD_PITCH, 3.0, 4.0,
              diffs, gates, {"vss": 0.5, "dp": 1.5, "dn": 2.5})
    load_rows.append(row)

xonp = Mos("nmos", -62.0, 0.0, 8.0, 0.13, ["dp", "ioutp"] * 2, ["on"] * 3, {"dp": 2, "ioutp": 4})
xofp = Mos("nmos", -56.0, 0.0, 8.0, 0.13, ["dp", "vcm"] * 2, ["onb"] * 3, {"dp": 2, "vcm": 6})
# the n side mirrors the p side about x = 0
xofn = Mos("nmos", snap(-xofp.right), 0.0, 8.0, 0.13, ["dn", "vcm"] * 2, ["onb"] * 3,
           {"dn": 2, "vcm": 6})
xonn = Mos("nmos", snap(-xonp.right), 0.0, 8.0, 0.13, ["dn", "ioutn"] * 2, ["on"] * 3,
           {"dn": 2, "ioutn": 4})
xrl = Mos("nmos", -8.91, 0.0, 3.0, 4.0, ["vss", "bx", "vss", "bx", "vss"], ["bn"] * 4,
          {"vss": 0.5, "bx": 1.5})

# rppd bodies run upwards from their origin, with pads 0.13 to 0.43 um out
XRS_X, XRS_Y, XRS_L = -44.0, 0.5, 6.9
XRX_X, XRX_Y, XRX_L = 38.0, 0.5, 9.5
pcell("rppd", XRS_X, XRS_Y, w="2u", l=f"{XRS_L}u", b="0")
pcell("rppd", XRX_X, XRX_Y, w="0.5u", l=f"{XRX_L}u", b="0")

nmos_left, nmos_right = ring("p", -66.0, -2.0, 66.0, 33.0)

# ----------------------------------------------------------------------------
# PMOS tails, diode and replica tail
# ----------------------------------------------------------------------------
TAIL_BASE, TAIL_PITCH = 40.0, 7.0
tail_rows = []
for k, pattern in enumerate(["ABBAABBAABBAABBAABBAABBAA", "BAABBAABBAABBAABBAABBAABB"]):
    diffs, fingers = interleave(pattern, "vdd", "sp", "sn", "vdd")
    gates = [None] + ["ib"] * (fingers - 2) + [None]
    width = fingers * 2.38 + 0.30
    row = Mos("pmos", snap(-width / 2), TAIL_BASE + k * TAIL_PITCH, 4.8, 2.0,
              diffs, gates, {"vdd": 0.8, "sp": 2.2, "sn": 3.6})
    tail_rows.append(row)

xrt = Mos("pmos", -20.0, 54.0, 4.8, 2.0, ["vdd", "sr", "vdd", "sr", "vdd", "sr"], ["ib"] * 5,
          {"vdd": 0.8, "sr": 2.2})
xbd = Mos("pmos", 10.0, 54.0, 4.8, 2.0, ["vdd", "ib", "vdd"], ["ib"] * 2,
          {"vdd": 0.8, "ib": 2.2})

tail_left, tail_right = ring("n", -65.0, 38.0, 65.0, 60.6)

# ----------------------------------------------------------------------------
# PMOS pair in four wells, A B B A, and the replica pair device
# ----------------------------------------------------------------------------
PAIR_BASE = 68.0
ISLAND_PITCH = 22.42
islands = []
for k, side in enumerate("ABBA"):
    source, drain, gate = ("sp", "dp", "gp") if side == "A" else ("sn", "dn", "gn")
    x0 = -43.84 + k * ISLAND_PITCH + 2.5
    diffs = [source, source] + [drain, source] * 6 + [source]
    gates = [None] + [gate] * 12 + [None]
    device = Mos("pmos", x0, PAIR_BASE, 10.0, 0.7, diffs, gates,
                 {source: 2.5, drain: 5.0})
    ring_left, ring_right = ring("n", x0 - 1.2, PAIR_BASE - 1.4, device.right + 1.2,
                                 device.top + 1.6)
    device.extend(source, ring_left, vias=("ring",))
    device.extend(source, ring_right, vias=("ring",))
    islands.append(device)

XRP_X = 48.34
xrp = Mos("pmos", XRP_X, PAIR_BASE, 6.0, 0.7, ["sr", "bn", "sr", "bn", "sr"], ["vb"] * 4,
          {"sr": 1.5, "bn": 3.5})
xrp_left, xrp_right = ring("n", XRP_X - 1.2, PAIR_BASE - 1.4, xrp.right + 1.2, xrp.top + 1.6)
xrp.extend("sr", xrp_left, vias=("ring",))
xrp.extend("sr", xrp_right, vias=("ring",))

# ----------------------------------------------------------------------------
# Hold capacitors and their switches
# ----------------------------------------------------------------------------
CAP_BASE, CAP_SIDE, CAP_GAP = 90.0, 73.0, 6.0
pcell("cmim", -CAP_GAP / 2 - CAP_SIDE, CAP_BASE, w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
pcell("cmim", CAP_GAP / 2, CAP_BASE, w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")

SWITCH_BASE = 120.0
blocks = {}
for sign, suffix in ((-1, "p"), (1, "n")):
    far, gate, vin = "f" + suffix, "g" + suffix, "vin" + suffix
    places = [-98.0, -94.0, -90.0, -87.5]
    widths = [2.62, 2.62, 1.32, 0.81]
    xs = [p if sign < 0 else -p - w for p, w in zip(places, widths)]
    xsc = Mos("nmos", xs[0], SWITCH_BASE, 10.0, 0.2, ["vcm", far, "vcm", far, "vcm"],
              ["trkb"] * 4, {far: 2.5, "vcm": 7.5})
    xsf = Mos("nmos", xs[1], SWITCH_BASE, 10.0, 0.2, [vin, far, vin, far, vin],
              ["trk"] * 4, {far: 2.5, vin: 5.0})
    xsg = Mos("nmos", xs[2], SWITCH_BASE, 10.0, 0.13, ["vb", gate, "vb"],
              ["trkg"] * 2, {gate: 7.5, "vb": 5.0})
    xsd = Mos("nmos", xs[3], SWITCH_BASE, 10.0, 0.13, [gate, gate], ["trkb"],
              {gate: 7.5})
    if sign < 0:
        inner, outer = -100.0, -84.7
    else:
        inner, outer = 84.7, 100.0
    block_left, block_right = ring("p", min(inner, outer), SWITCH_BASE - 1.5,
                                   max(inner, outer), SWITCH_BASE + 11.7)
    blocks[suffix] = (xsc, xsf, xsg, xsd, block_left, block_right)

    # far plate to Metal5 of the capacitor, gate plate to TopMetal1
    stack_x = sign * 81.0
    xsf.extend(far, stack_x)
    xsc.extend(far, xsf.strip_x(1))
    pcell("via_stack", stack_x, xsf.tracks[far], b_layer="Metal2", t_layer="Metal5",
          vn_columns=2, vn_rows=2)
    rect("metal5", stack_x, xsf.tracks[far] - 0.5, sign * (CAP_GAP / 2 + CAP_SIDE - 2),
         xsf.tracks[far] + 0.5, far)
    hwire("metal2", xsg.strip_x(1), xsd.strip_x(0), xsd.tracks[gate], gate)
    xsd.extend(gate, stack_x)
    pcell("via_stack", stack_x, xsd.tracks[gate], b_layer="Metal2", t_layer="TopMetal1",
          vn_columns=2, vn_rows=2)
    rect("topmetal1", stack_x - sign * 0.82, xsd.tracks[gate] - 1.0,
         sign * (CAP_GAP / 2 + CAP_SIDE - 2), xsd.tracks[gate] + 1.0, gate)

# ----------------------------------------------------------------------------
# Routing: lanes on Metal4, risers on Metal3
# ----------------------------------------------------------------------------
LANE = {"dn": 62.5, "dp": 63.3, "sp": 64.1, "sn": 64.9, "sr": 65.7,
        "trkg": 83.0, "gp": 84.0, "gn": 85.0, "vb": 86.0, "trk": 87.0, "trkb": 88.0,
        "vcm": 89.0, "on": 9.6, "onb": 10.4}

# load rows: drains to the side trunks, sources to the ring, gates to bn
DP_TRUNK, DN_TRUNK, BN_TRUNK = -52.0, 52.0, 58.5
for row in load_rows:
    row.extend("vss", nmos_left, vias=("ring",))
    row.extend("vss", nmos_right, vias=("ring",))
    row.extend("dp", DP_TRUNK, vias=("up",))
    row.extend("dn", DN_TRUNK, vias=("up",))
    row.extend("bn", BN_TRUNK, vias=("up",))

# steering switches
xonp.extend("dp", xofp.strip_x(0))
xofp.extend("dp", DP_TRUNK, vias=("up",))
xonn.extend("dn", xofn.strip_x(0))
xofn.extend("dn", DN_TRUNK, vias=("up",))
VCM_TRUNK = 102.0
xofp.extend("vcm", -VCM_TRUNK, vias=("up",))
xofn.extend("vcm", VCM_TRUNK, vias=("up",))
for device, net in ((xonp, "on"), (xonn, "on"), (xofp, "onb"), (xofn, "onb")):
    stub(device.gate_x(0), device.gate_y, LANE[net], net)
lane(LANE["on"], xonp.gate_x(0), xonn.gate_x(0), "on")
lane(LANE["onb"], xofp.gate_x(0), xofn.gate_x(0), "onb")

# replica load and bias resistor
xrl.extend("bn", BN_TRUNK, vias=("up",))
via("metal2", 0.0, xrl.tracks["vss"], "vss")
via("metal2", 0.0, load_rows[0].tracks["vss"], "vss")
vwire("metal3", 0.0, xrl.tracks["vss"], load_rows[0].tracks["vss"], "vss")
via("metal1", XRX_X + 0.25, XRX_Y + XRX_L + 0.28, "bn")
hwire("metal2", XRX_X + 0.25, BN_TRUNK, XRX_Y + XRX_L + 0.28, "bn")
via("metal2", BN_TRUNK, XRX_Y + XRX_L + 0.28, "bn")
via("metal1", XRX_X + 0.25, XRX_Y - 0.28, "bx")
bx_x = xrl.right + 0.6
hwire("metal2", XRX_X + 0.25, bx_x, XRX_Y - 0.28, "bx")
vwire("metal2", bx_x, XRX_Y - 0.28, xrl.tracks["bx"], "bx")
xrl.extend("bx", bx_x)

vwire("metal3", DP_TRUNK, xofp.tracks["dp"], LANE["dp"], "dp")
via("metal3", DP_TRUNK, LANE["dp"], "dp")
vwire("metal3", DN_TRUNK, xofn.tracks["dn"], LANE["dn"], "dn")
via("metal3", DN_TRUNK, LANE["dn"], "dn")
vwire("metal3", BN_TRUNK, xrl.point("bn"), xrp.tracks["bn"], "bn")
xrp.extend("bn", BN_TRUNK, vias=("up",))

# degeneration resistor, top pad sp, bottom pad sn
RS_TOP, RS_BOTTOM = XRS_X + 0.5, XRS_X + 1.5
for x, y, net in ((RS_TOP, XRS_Y + XRS_L + 0.28, "sp"), (RS_BOTTOM, XRS_Y - 0.28, "sn")):
    via("metal1", x, y, net)
    hwire("metal2", x - 0.1, x + 0.1, y, net)
    stub(x, y, LANE[net], net)

# tails: supplies to the ring, drains to their lanes, gates to ib
for row in tail_rows:
    row.extend("vdd", tail_left, vias=("ring",))
    row.extend("vdd", tail_right, vias=("ring",))
    row.extend("sp", -63.5)
    row.extend("sn", 63.5)
    via("metal2", -63.5, row.tracks["sp"], "sp")
    via("metal2", 63.5, row.tracks["sn"], "sn")
vwire("metal3", -63.5, tail_rows[0].tracks["sp"], LANE["sp"], "sp")
via("metal3", -63.5, LANE["sp"], "sp")
vwire("metal3", 63.5, tail_rows[0].tracks["sn"], LANE["sn"], "sn")
via("metal3", 63.5, LANE["sn"], "sn")
xrt.extend("vdd", tail_left, vias=("ring",))
xbd.extend("vdd", tail_right, vias=("ring",))
hwire("metal2", xrt.gate_x(0), xbd.gate_x(1), xrt.gate_y, "ib")
for y in (tail_rows[0].gate_y, tail_rows[1].gate_y, xrt.gate_y):
    via("metal2", 0.0, y, "ib")
vwire("metal3", 0.0, tail_rows[0].gate_y, xrt.gate_y, "ib")
ib_x = xbd.strip_x(1)
via("metal2", ib_x, xbd.tracks["ib"], "ib")
via("metal2", ib_x, xbd.gate_y, "ib")
vwire("metal3", ib_x, xbd.tracks["ib"], xbd.gate_y, "ib")
stub(-10.0, xrt.tracks["sr"], LANE["sr"], "sr")
stub(xrp.strip_x(2), xrp.tracks["sr"], LANE["sr"], "sr")

# pair islands: sources and drains down, gates up
for device in islands:
    source = device.diffs[1]
    drain = device.diffs[2]
    stub(device.strip_x(3), device.tracks[source], LANE[source], source)
    stub(device.strip_x(6), device.tracks[drain], LANE[drain], drain)
    stub(device.gate_x(7), device.gate_y, LANE[device.gate_net], device.gate_net)
stub(xrp.gate_x(1) + 0.2, xrp.gate_y, LANE["vb"], "vb")

lane(LANE["dp"], DP_TRUNK, islands[3].strip_x(6), "dp")
lane(LANE["dn"], DN_TRUNK, islands[1].strip_x(6), "dn")
lane(LANE["sp"], -63.5, islands[3].strip_x(3), "sp")
lane(LANE["sn"], 63.5, RS_BOTTOM, "sn")
lane(LANE["sr"], -10.0, xrp.strip_x(2), "sr")

# switch blocks, the trk and trkg gate bars each led into the gap between
# the far-plate and gate-plate switches
GP_X, TRK_X, TRKG_X = 82.5, 91.2, 90.3
for sign, suffix in ((-1, "p"), (1, "n")):
    xsc, xsf, xsg, xsd, block_left, block_right = blocks[suffix]
    gate = "g" + suffix
    far_end = xsf.gate_x(3) if sign < 0 else xsf.gate_x(0)
    gate_end = xsg.gate_x(0) if sign < 0 else xsg.gate_x(1)
    stub(sign * GP_X, xsd.tracks[gate], LANE[gate], gate)
    stub(xsg.strip_x(1), xsg.tracks["vb"], LANE["vb"], "vb")
    hwire("metal2", far_end, sign * TRK_X, xsf.gate_y, "trk")
    stub(sign * TRK_X, xsf.gate_y, LANE["trk"], "trk")
    hwire("metal2", gate_end, sign * TRKG_X, xsg.gate_y, "trkg")
    stub(sign * TRKG_X, xsg.gate_y, LANE["trkg"], "trkg")
    stub(xsc.gate_x(1) + 0.29, xsc.gate_y, LANE["trkb"], "trkb")
    stub(xsd.gate_x(0) + sign * 0.6, xsd.gate_y, LANE["trkb"], "trkb")
    xsd.extend("trkb", xsd.gate_x(0) + sign * 0.6)
    xsc.extend("vcm", sign * VCM_TRUNK, vias=("up",))

lane(LANE["gp"], -GP_X, islands[3].gate_x(7), "gp")
lane(LANE["gn"], GP_X, islands[1].gate_x(7), "gn")
lane(LANE["vb"], blocks["p"][2].strip_x(1), blocks["n"][2].strip_x(1), "vb")
lane(LANE["trk"], -TRK_X, TRK_X, "trk")
lane(LANE["trkg"], -TRKG_X, TRKG_X, "trkg")
lane(LANE["trkb"], blocks["p"][0].gate_x(1) + 0.29, blocks["n"][0].gate_x(1) + 0.29, "trkb")
lane(LANE["vcm"], -VCM_TRUNK, VCM_TRUNK, "vcm")
for sign in (-1, 1):
    x = sign * VCM_TRUNK
    vwire("metal3", x, xofp.tracks["vcm"], blocks["p"][0].tracks["vcm"], "vcm")
    via("metal3", x, LANE["vcm"], "vcm")

# substrate ties of the switch blocks join the bottom ring
VSS_TRUNK = 106.0
for sign, suffix in ((-1, "p"), (1, "n")):
    block_left, block_right = blocks[suffix][4:6]
    ring_x = block_left if sign < 0 else block_right
    y_top = SWITCH_BASE + 1.0
    y_bottom = -1.0
    nmos_x = nmos_left if sign < 0 else nmos_right
    for rx, y in ((ring_x, y_top), (nmos_x, y_bottom)):
        square("via1", rx, y, VIA)
        hwire("metal2", rx, sign * VSS_TRUNK, y, "vss")
        via("metal2", sign * VSS_TRUNK, y, "vss")
    vwire("metal3", sign * VSS_TRUNK, y_bottom, y_top, "vss")

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------
xsc_p, xsf_p, xsg_p = blocks["p"][0], blocks["p"][1], blocks["p"][2]
xsf_n = blocks["n"][1]
PORTS = [
    ("vinp", xsf_p.strip_x(0), xsf_p.tracks["vinp"]),
    ("vinn", xsf_n.strip_x(0), xsf_n.tracks["vinn"]),
    ("ioutp", xonp.strip_x(1), xonp.tracks["ioutp"]),
    ("ioutn", xonn.strip_x(1), xonn.tracks["ioutn"]),
    ("vcm", xofp.strip_x(1), xofp.tracks["vcm"]),
    ("vb", blocks["p"][2].strip_x(0), blocks["p"][2].tracks["vb"]),
    ("trkg", xsg_p.gate_x(1), xsg_p.gate_y),
    ("trk", xsf_p.gate_x(1), xsf_p.gate_y),
    ("trkb", xsc_p.gate_x(1), xsc_p.gate_y),
    ("on", xonp.gate_x(0), xonp.gate_y),
    ("onb", xofp.gate_x(0), xofp.gate_y),
    ("ib", xbd.strip_x(1), xbd.tracks["ib"]),
    ("vdd", tail_rows[0].strip_x(0), tail_rows[0].tracks["vdd"]),
    ("vss", load_rows[0].strip_x(1), load_rows[0].tracks["vss"]),
]
for name, x, y in PORTS:
    label("m2pin", x, y, name)


# ----------------------------------------------------------------------------
# Own check: no two nets closer than SPACE on one metal
# ----------------------------------------------------------------------------
def check_nets():
    problems = []
    for layer in METALS + ["topmetal1"]:
        regions = {}
        for (lay, net), boxes in shapes_by_net.items():
            if lay != layer:
                continue
            region = db.Region()
            for box in boxes:
                region.insert(box.to_itype(layout.dbu))
            regions[net] = region.merged()
        nets = sorted(regions)
        grow = int(SPACE / layout.dbu / 2)
        for i, a in enumerate(nets):
            grown = regions[a].sized(grow)
            for b in nets[i + 1:]:
                hit = grown & regions[b].sized(grow)
                if not hit.is_empty():
                    problems.append(f"{layer}: {a} and {b} near {hit.bbox().to_dtype(layout.dbu)}")
    return problems


problems = check_nets()
for line in problems:
    print("net clash", line)

if problems:
    sys.exit(1)

# ----------------------------------------------------------------------------
# Output, with an optional picture for the datasheet
# ----------------------------------------------------------------------------
output = globals().get("out", "build/layout/dtgm.gds")
layout.write(output)
print(f"wrote {output}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

picture = globals().get("png")
if picture:
    import os

    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(output, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, 900, 720)
