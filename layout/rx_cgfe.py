# ------------------------------------------------------------------
# rx_cgfe.py : layout of the common-gate input stage
# ------------------------------------------------------------------
import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
sys.path.append(os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))

import pya                 # noqa: E402
import sg13g2_pycell_lib   # noqa: E402,F401  registers the SG13_dev PCells

# ==================================================================
# Technology
# ==================================================================

LAYERS = {
    "activ": (1, 0),   "gatpoly": (5, 0), "cont": (6, 0),   "psd": (14, 0),  "nwell": (31, 0),
    "metal1": (8, 0),  "via1": (19, 0),   "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0),   "metal4": (50, 0), "via4": (66, 0),   "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25)}

# worst-case sheet and via resistances (the kit's high-resistance corner)
SHEET = {"metal1": 0.135, "metal2": 0.103, "metal3": 0.103, "metal4": 0.103, "metal5": 0.103}
VIA_OHM = {"via1": 20.0, "via2": 20.0, "via3": 20.0, "via4": 20.0, "topvia1": 4.0}

# via size, spacing inside arrays (V*.b1) and metal enclosure on every side
VIA = {"via1": (0.19, 0.29, 0.05), "via2": (0.19, 0.29, 0.05), "via3": (0.19, 0.29, 0.05),
       "via4": (0.19, 0.29, 0.05), "topvia1": (0.42, 0.42, 0.42)}
STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5"]

GAP = 2.0          # between device units: gate stub, substrate tie and its stub
LANE_SPACE = 0.30  # between M3 lanes, above the wide-metal rule

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("rx_cgfe")
layer = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
text_layer = {name: ly.layer(*spec) for name, spec in TEXT.items()}


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(metal, x, y, net):
    top.shapes(text_layer[metal]).insert(pya.DText(net, x, y))


def pcell(name, x, y, **params):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def via_fill(via, x0, y0, x1, y1, narrow=False):
    """Fills the overlap of two metals with a centred via array and returns the count.

    A narrow stub keeps the line-end enclosure only along its length."""
    size, space, enclosure = VIA[via]
    ex = 0.015 if narrow else enclosure
    x0, y0, x1, y1 = x0 + ex, y0 + enclosure, x1 - ex, y1 - enclosure
    columns = int((x1 - x0 - size) / (size + space) + 1e-9) + 1
    rows = int((y1 - y0 - size) / (size + space) + 1e-9) + 1
    if x1 - x0 < size - 1e-9 or y1 - y0 < size - 1e-9:
        raise RuntimeError(f"no room for {via} in ({x0:.3f},{y0:.3f};{x1:.3f},{y1:.3f})")
    xs = grid(x0 + (x1 - x0 - (columns * size + (columns - 1) * space)) / 2 + 0.0025)
    ys = grid(y0 + (y1 - y0 - (rows * size + (rows - 1) * space)) / 2 + 0.0025)
    for i in range(columns):
        for j in range(rows):
            xv, yv = xs + i * (size + space), ys + j * (size + space)
            box(via, xv, yv, xv + size, yv + size)
    return columns * rows


def stack(x0, y0, x1, y1, low, high):
    """Metal from low to high over one rectangle with every via between; returns via counts."""
    counts = {}
    first, last = STACK.index(low), STACK.index(high)
    for index in range(first, last + 1):
        name = STACK[index]
        if name.startswith("metal"):
            box(name, x0, y0, x1, y1)
        else:
            counts[name] = via_fill(name, x0, y0, x1, y1)
    return counts


def grid(v):
    return round(v / 0.005) * 0.005


# ==================================================================
# Wire resistance ledger
# ==================================================================

def parallel(values):
    return 1.0 / sum(1.0 / v for v in values)


def vias_ohm(via, count):
    return VIA_OHM[via] / count


def metal_ohm(metal, length, width):
    return SHEET[metal] * length / width


# ==================================================================
# Lanes: horizontal Metal3 runs, one net each
# ==================================================================

class Band:
    def __init__(self, y0, nets, widths, x0, x1, spans=None, space=None):
        self.lanes = {}
        space = LANE_SPACE if space is None else space
        y = y0
        for net in nets:
            width = widths.get(net, 0.6)
            self.lanes[net] = (y, y + width)
            lane_x0, lane_x1 = (spans or {}).get(net, (x0, x1))
            box("metal3", lane_x0, y, lane_x1, y + width)
            y += width + space
        self.y0, self.y1 = y0, y - space

    def connect(self, net, x0, x1):
        """Via2 from an M2 plate or stub spanning x0..x1 onto the lane of net; returns the count."""
        y0, y1 = self.lanes[net]
        return via_fill("via2", x0, y0, x1, y1, narrow=x1 - x0 < 0.3)


# ==================================================================
# Device units: one PCell each, drains up and sources down
# ==================================================================

class Unit:
    def __init__(self, name, model, fingers, finger_w, length, drain, gate, source, plates=False):
        self.name, self.model, self.fingers = name, model, fingers
        self.finger_w, self.length = finger_w, length
        self.drain, self.gate, self.source = drain, gate, source
        self.plates = plates
        self.pitch = length + 0.38
        self.width = 0.30 + fingers * self.pitch
        self.x = 0.0

    def stripes(self):
        return [self.x + 0.15 + k * self.pitch for k in range(self.fingers + 1)]

    def gates(self):
        return [self.x + 0.34 + k * self.pitch for k in range(self.fingers)]


def draw_unit(unit, y0, band_up, band_down):
    """The PCell with its stripes wired to the bands, gate strap and stub, and a tie in the gap."""
    wf = unit.finger_w
    top_y = y0 + wf
    pcell(unit.model, unit.x, y0, w=f"{unit.fingers * wf:.3f}u", l=f"{unit.length:.3f}u", ng=unit.fingers)
    stripes = unit.stripes()
    right = unit.x + unit.width

    # stripes: wider Metal1 and via1 on the own half of a stripe, a Metal2 stub from there, so
    # drain and source stubs never run side by side (they coupled 290 fF from CG drain to source)
    split = wf >= 2.0
    half = wf / 2 if split else wf
    vias = int((half - 0.29) / 0.48 + 1e-9) + 1
    unit.lane_vias = {"up": 0, "down": 0}
    for k, xc in enumerate(stripes):
        up = k % 2 == 1
        lo = y0 + (half if split and up else 0.0)
        ys = lo + (half - (vias * 0.19 + (vias - 1) * 0.29)) / 2
        box("metal1", xc - 0.105, lo, xc + 0.105, lo + half)
        for i in range(vias):
            box("via1", xc - 0.095, ys + i * 0.48, xc + 0.095, ys + i * 0.48 + 0.19)
        if up:
            box("metal2", xc - 0.11, lo, xc + 0.11, top_y + 0.6 if unit.plates else band_up.y1)
            if not unit.plates:
                unit.lane_vias["up"] += band_up.connect(unit.drain, xc - 0.11, xc + 0.11)
        else:
            box("metal2", xc - 0.11, y0 - 0.9 if unit.plates else band_down.y0, xc + 0.11, lo + half)
            if not unit.plates:
                unit.lane_vias["down"] += band_down.connect(unit.source, xc - 0.11, xc + 0.11)
    unit.stripe_vias = vias
    unit.stub_length = half / 2 + 0.9
    unit.up_stripes = len(stripes) // 2
    unit.down_stripes = len(stripes) - unit.up_stripes

    # collector bars beside the active, and a few risers across each band instead of a plate
    if unit.plates:
        x_left, x_right = stripes[0] - 0.11, stripes[-1] + 0.11
        box("metal2", x_left, top_y + 0.1, x_right, top_y + 0.6)
        box("metal2", x_left, y0 - 0.9, x_right, y0 - 0.4)
        unit.risers = risers(x_left, x_right)
        for side, band, net in (("up", band_up, unit.drain), ("down", band_down, unit.source)):
            for x0, x1 in unit.risers:
                if side == "up":
                    box("metal2", x0, top_y + 0.1, x1, band.y1 + 0.9)
                else:
                    box("metal2", x0, band.y0 - 0.9, x1, y0 - 0.4)
                if net in band.lanes:
                    unit.lane_vias[side] += band.connect(net, x0, x1)

    # gate bar above the active with a contact on every finger, Metal1 strap, stub in the gap
    gates = unit.gates()
    bar_x0 = gates[0] - 0.10
    bar_x1 = gates[-1] + unit.length + 0.10
    box("gatpoly", bar_x0, top_y + 0.18, bar_x1, top_y + 0.52)
    for xg in gates:
        xc = xg + unit.length / 2
        box("cont", xc - 0.08, top_y + 0.27, xc + 0.08, top_y + 0.43)
    stub = right + 0.46
    box("metal1", bar_x0, top_y + 0.22, stub + 0.145, top_y + 0.48)
    box("via1", stub - 0.095, top_y + 0.255, stub + 0.095, top_y + 0.445)
    box("metal2", stub - 0.11, top_y + 0.205, stub + 0.11, band_up.y1)
    band_up.connect(unit.gate, stub - 0.11, stub + 0.11)

    # substrate or well tie in the gap, wired to its lane
    tie = "vss" if unit.model == "nmos" else "vdd"
    xt = right + 1.2
    box("activ", xt - 0.2, y0 + 0.1, xt + 0.2, top_y - 0.1 if wf >= 0.6 else y0 + 0.5)
    tie_top = max(top_y - 0.1, y0 + 0.5)
    if tie == "vss":
        box("psd", xt - 0.3, y0, xt + 0.3, tie_top + 0.1)
    contacts = max(int((tie_top - y0 - 0.1 - 0.30) / 0.36 + 1e-9) + 1, 1)
    for i in range(contacts):
        yc = y0 + 0.17 + i * 0.36
        box("cont", xt - 0.08, yc, xt + 0.08, yc + 0.16)
    box("metal1", xt - 0.15, y0 + 0.1, xt + 0.15, tie_top)
    yv = y0 + 0.15
    box("via1", xt - 0.095, yv, xt + 0.095, yv + 0.19)
    box("metal2", xt - 0.11, yv - 0.05, xt + 0.11, band_up.y1)
    band_up.connect(tie, xt - 0.11, xt + 0.11)


def risers(x_left, x_right, width=1.0, pitch=4.0):
    """Metal2 risers spread over a unit, at least one."""
    count = max(1, int((x_right - x_left) / pitch))
    width = min(width, x_right - x_left)
    step = (x_right - x_left - width) / max(count - 1, 1)
    return [(grid(x_left + i * step), grid(x_left + i * step) + width) for i in range(count)]


def place(units, x0, spacing=GAP):
    x = x0
    for unit in units:
        unit.x = x
        x += unit.width + spacing
    return x - spacing


# ==================================================================
# Resistors and capacitors
# ==================================================================

def resistor(x, y, w, length, ext_bottom=1.2, ext_top=1.2, vias=True):
    """rppd body from y up; Metal1 and Metal2 over both heads, extended outward, with via1 between."""
    pcell("rppd", x, y, w=f"{w:.3f}u", l=f"{length:.3f}u", b=0)
    bottom = (x + 0.02, y - 0.43 - ext_bottom, x + w - 0.02, y - 0.13)
    upper = (x + 0.02, y + length + 0.13, x + w - 0.02, y + length + 0.43 + ext_top)
    counts = []
    for head in (bottom, upper):
        box("metal1", *head)
        box("metal2", *head)
        counts.append(via_fill("via1", *head) if vias else 0)
    return bottom, upper, counts


def capacitor(x, y, side):
    """cmim from (x, y): Metal5 bottom plate, TopMetal1 top plate brought out to the left."""
    pcell("cmim", x, y, w=f"{side:.2f}u", l=f"{side:.2f}u")
    return (x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6)


# ==================================================================
# Input stage: one row of slices, common-centroid about x = 0
# ==================================================================
# Each common-gate unit has its own series resistor below and load above, so the line
# current passes a single via level between resistor and fingers. P and N slices alternate
# and the right half repeats the left in mirror order, so both sides share one centroid.

SIDE = {"P": {"in": "inp", "s": "sp", "d": "on"}, "N": {"in": "inn", "s": "sn", "d": "op"}}
RES_PITCH = 2.9            # rppd of 2 um, salicide blocks 0.42 um apart
LEG_LENGTH = 11.9          # one leg unit, about 1.58 kohm
LEG_FINGERS = {3: 16, 2: 8, 1: 4, 0: 4}
LEG_UNITS = {3: 4, 2: 2, 1: 1, 0: 1}


def slice_list():
    left = [("sink", "P"), ("sink", "N"), ("sink", "N"), ("sink", "P"),
            ("leg3", "P"), ("leg3", "N"), ("leg2", "P"), ("leg2", "N"), ("leg1", "P"), ("leg1", "N"),
            ("cg", "P"), ("cg", "N"), ("cg", "N"), ("cg", "P")]
    # leg 0 is one unit a side, so it sits on either side of the axis
    return left + [("leg0", "P"), ("leg0", "N")] + left[::-1]


def make_slice(kind, side):
    nets = SIDE[side]
    if kind == "sink":
        unit = Unit(f"sink{side}", "nmos", 10, 4.0, 0.5, "vss", "ibias", nets["s"], plates=True)
        return {"kind": kind, "side": side, "unit": unit, "res": []}
    if kind == "cg":
        unit = Unit(f"cg{side}", "nmos", 64, 4.0, 0.13, nets["d"], "vg", nets["s"], plates=True)
        return {"kind": kind, "side": side, "unit": unit, "res": [(5.0, 2.9)], "load": (5.0, 3.19)}
    leg = int(kind[3])
    source = ("lp" if side == "P" else "ln") + str(leg)
    unit = Unit(f"leg{leg}{side}", "nmos", LEG_FINGERS[leg], 4.0, 0.13, nets["d"], f"g{leg}", source,
                plates=True)
    return {"kind": kind, "side": side, "unit": unit, "res": [(2.0, LEG_LENGTH)] * LEG_UNITS[leg]}


def res_group_width(res):
    if not res:
        return 0.0
    return sum(w for w, _ in res) + (len(res) - 1) * (RES_PITCH - 2.0)


slices = [make_slice(kind, side) for kind, side in slice_list()]
for s in slices:
    s["width"] = max(s["unit"].width, res_group_width(s["res"]))
total = sum(s["width"] for s in slices) + GAP * (len(slices) - 1)
x = -total / 2
for s in slices:
    s["x"] = grid(x)
    s["unit"].x = grid(x + (s["width"] - s["unit"].width) / 2)
    x += s["width"] + GAP
ROW_X0, ROW_X1 = -total / 2 - 2.0, total / 2 + 3.5

# the input and output lanes end at the outermost leg, short of the sinks
SIGNAL_X1 = max(s["x"] + s["width"] for s in slices if s["kind"] != "sink") + 3.5
SIGNAL_SPAN = (-SIGNAL_X1, SIGNAL_X1)

# input lanes, far (inp) below near (inn), each Metal3 to Metal5 because the pin is at the axis.
# They are kept narrow and 2 um apart: their capacitance lowers Zin at 800 MHz.
input_band = Band(0.0, ["inp", "inn"], {"inp": 4.0, "inn": 4.0}, *SIGNAL_SPAN, space=2.0)
for net in ("inp", "inn"):
    lo, hi = input_band.lanes[net]
    stack(SIGNAL_SPAN[0], lo, SIGNAL_SPAN[1], hi, "metal3", "metal5")
STACK_Y0 = input_band.y1 + 0.7
LEG_Y = STACK_Y0 + 0.3 + 1.63
RES_TOP = LEG_Y + LEG_LENGTH + 1.63

# source band under the fingers, crossed by risers only
# a leg's source node stays under its own unit, so only the CG sources and sinks have lanes
SHEET_TOP = RES_TOP + 1.2
down_band = Band(SHEET_TOP + 0.6, ["sp", "sn"], {"sp": 0.5, "sn": 0.5}, ROW_X0, ROW_X1)
ROW_Y = down_band.y1 + 1.5

# drain band above, the two outputs apart with a quiet lane between them
up_band = Band(ROW_Y + 4.0 + 1.2, ["vg", "on", "vss", "op", "ibias", "g0", "g1", "g2", "g3"],
               {"vss": 2.0}, ROW_X0, ROW_X1, {"on": SIGNAL_SPAN, "op": SIGNAL_SPAN}, space=1.0)
LOAD_Y = up_band.y1 + 0.6 + 1.5 + 0.43


def sheet(x0, y0, x1, y1):
    """Metal1 and Metal2 over one rectangle joined by a full via1 array; returns the count."""
    box("metal1", x0, y0, x1, y1)
    box("metal2", x0, y0, x1, y1)
    return via_fill("via1", x0, y0, x1, y1)


for s in slices:
    unit = s["unit"]
    draw_unit(unit, ROW_Y, up_band, down_band)
    x_left, x_right = unit.stripes()[0] - 0.11, unit.stripes()[-1] + 0.11
    nets = SIDE[s["side"]]
    lane_lo, lane_hi = input_band.lanes[nets["in"]]

    # a common-gate unit's series resistor: heads widened into sheets as wide as the unit
    if s["kind"] == "cg":
        w, length = s["res"][0]
        rx = grid(s["x"] + (s["width"] - w) / 2)
        y_body = RES_TOP - 1.63 - length
        bottom, upper, _ = resistor(rx, y_body, w, length, ext_bottom=0.3, ext_top=0.3, vias=False)
        s["top_vias"] = sheet(x_left, upper[1], x_right, SHEET_TOP)
        s["bottom_vias"] = sheet(x_left, STACK_Y0, x_right, bottom[3])
        box("metal2", x_left, lane_lo, x_right, STACK_Y0)
        s["lane_vias"] = via_fill("via2", x_left, lane_lo, x_right, lane_hi)

        # load above, heads widened the same way, top head into the supply lane
        w, length = s["load"]
        lx = grid(s["x"] + (s["width"] - w) / 2)
        bottom, upper, _ = resistor(lx, LOAD_Y, w, length, ext_bottom=0.3, ext_top=0.3, vias=False)
        s["load_bottom_vias"] = sheet(x_left, up_band.y1 + 0.6, x_right, bottom[3])
        s["load_head"] = upper
        continue

    # leg resistors under their unit, heads joined to the source plate and the input lane
    res = s["res"]
    rx = grid(s["x"] + (s["width"] - res_group_width(res)) / 2)
    for w, length in res:
        y_body = RES_TOP - 1.63 - length
        bottom, upper, counts = resistor(rx, y_body, w, length)
        box("metal2", upper[0], upper[1], upper[2], SHEET_TOP)
        box("metal2", bottom[0], lane_lo, bottom[2], bottom[3])
        via_fill("via2", bottom[0], lane_lo, bottom[2], lane_hi)
        rx += w + RES_PITCH - 2.0
    if res:
        x0 = min(x_left, s["x"])
        x1 = max(x_right, s["x"] + s["width"])
        box("metal2", x0, RES_TOP - 1.5, x1, SHEET_TOP)

SUPPLY_Y = max(s["load_head"][3] for s in slices if "load_head" in s) + 3.0
supply_band = Band(SUPPLY_Y, ["vdd"], {"vdd": 6.0}, ROW_X0, ROW_X1)
box("metal2", ROW_X0, SUPPLY_Y, ROW_X1, SUPPLY_Y + 6.0)
via_fill("via2", ROW_X0, SUPPLY_Y, ROW_X1, SUPPLY_Y + 6.0)
for s in slices:
    if "load_head" in s:
        x_left, x_right = s["unit"].stripes()[0] - 0.11, s["unit"].stripes()[-1] + 0.11
        s["load_top_vias"] = sheet(x_left, s["load_head"][1], x_right, SUPPLY_Y + 6.0)

# ==================================================================
# Bias: constant-gm reference, start-up, CG gate replica, code switches
# ==================================================================

CODE_NETS = [f"z{k}b" for k in range(4)] + [f"g{k}" for k in range(4)] + [f"z{k}" for k in range(4)]
BIAS_UP = ["pb", "ibias", "vg", "xs", "vss", "vdd"] + CODE_NETS


def switches(model):
    units = []
    for k in range(4):
        w = 1.0 if model == "pmos" else 0.5
        source = "vdd" if model == "pmos" else "vss"
        units.append(Unit(f"inv{k}", model, 1, w, 0.13, f"z{k}b", f"z{k}", source))
        units.append(Unit(f"pass{k}", model, 1, w, 0.13, f"g{k}", f"z{k}b", "vg" if model == "pmos" else "vss"))
    return units


pmos_units = [
    Unit("mirror_in", "pmos", 4, 6.0, 1.0, "pb", "pb", "vdd"),
    Unit("mirror_out", "pmos", 4, 6.0, 1.0, "ibias", "pb", "vdd"),
    Unit("replica_src", "pmos", 16, 6.0, 1.0, "vg", "pb", "vdd"),
    Unit("start_pull", "pmos", 1, 0.5, 10.0, "xs", "vss", "vdd"),
] + switches("pmos")
nmos_units = [
    Unit("unit_ref", "nmos", 1, 4.0, 0.5, "ibias", "ibias", "vss"),
    Unit("ratio_ref", "nmos", 4, 4.0, 0.5, "pb", "ibias", "nrb"),
    Unit("start_kick", "nmos", 1, 1.0, 0.5, "pb", "xs", "vss"),
    Unit("start_sense", "nmos", 1, 4.0, 0.5, "xs", "ibias", "vss"),
    Unit("replica_cg", "nmos", 8, 4.0, 0.13, "vg", "vg", "nrr"),
] + switches("nmos")

BIAS_X0 = -45.0
BIAS_X1 = 45.0
p_down = Band(supply_band.y1 + 0.6, ["vdd", "vg"], {"vdd": 1.0}, BIAS_X0, BIAS_X1)
P_Y = p_down.y1 + 0.8
place(pmos_units, BIAS_X0 + 2.0)
p_up = Band(P_Y + 6.0 + 0.7, BIAS_UP, {}, BIAS_X0, BIAS_X1)
for unit in pmos_units:
    draw_unit(unit, P_Y, p_up, p_down)
box("nwell", BIAS_X0 + 0.5, P_Y - 0.8, pmos_units[-1].x + pmos_units[-1].width + 2.0, P_Y + 6.8)

n_down = Band(p_up.y1 + 1.5, ["vss", "nrb", "nrr"], {"vss": 1.0}, BIAS_X0, BIAS_X1)
N_Y = n_down.y1 + 0.6
place(nmos_units, BIAS_X0 + 2.0)
n_up = Band(N_Y + 4.0 + 0.7, BIAS_UP, {}, BIAS_X0, BIAS_X1)
for unit in nmos_units:
    draw_unit(unit, N_Y, n_up, n_down)

# reference resistors in series segments of about 12 to 14 um, rising from their own lanes
res_band = Band(n_up.y1 + 1.0, ["nrb", "nrr", "vss"], {"vss": 1.0}, BIAS_X0, BIAS_X1)
RES_Y = res_band.y1 + 1.0 + 1.63
chains = [("nrb", [13.9, 13.9]), ("nrr", [12.125] * 4)]
rx = nmos_units[-1].x + nmos_units[-1].width + 4.0
for start, segments in chains:
    heads = []
    for length in segments:
        heads.append(resistor(rx, RES_Y, 2.0, length, ext_bottom=1.0, ext_top=0.3))
        rx += RES_PITCH
    for index, (bottom, upper, _) in enumerate(heads):
        if index % 2 == 0 and index + 1 < len(heads):
            joined = heads[index + 1][1]
            box("metal1", upper[0], upper[1], joined[2], upper[3])
        if index % 2 == 1 and index + 1 < len(heads):
            joined = heads[index + 1][0]
            box("metal1", bottom[0], bottom[1], joined[2], bottom[3])
    for bottom, net in ((heads[0][0], start), (heads[-1][0], "vss")):
        lane_lo, lane_hi = res_band.lanes[net]
        box("metal2", bottom[0], lane_lo, bottom[2], bottom[3])
        res_band.connect(net, bottom[0], bottom[2])
    rx += 1.0

# ==================================================================
# Vertical Metal4 trunks joining the lanes of one net
# ==================================================================

bands = [input_band, down_band, up_band, supply_band, p_down, p_up, n_down, n_up, res_band]
TRUNK_NETS = ["vdd", "vss", "vg", "ibias", "pb", "xs", "nrb", "nrr"] + CODE_NETS


def trunk(net, x, width=0.6):
    crossings = [(band, band.lanes[net]) for band in bands if net in band.lanes]
    y0 = min(lo for _, (lo, _) in crossings)
    y1 = max(hi for _, (_, hi) in crossings)
    box("metal4", x, y0, x + width, y1)
    for band, (lo, hi) in crossings:
        via_fill("via3", x, lo, x + width, hi, narrow=width < 0.3)


TRUNK_X0 = BIAS_X0 + 1.0
for index, net in enumerate(TRUNK_NETS):
    trunk(net, TRUNK_X0 + index * 1.5)
TRUNK_X1 = TRUNK_X0 + len(TRUNK_NETS) * 1.5
trunk("vss", BIAS_X1 - 1.2)

# the ground lane gains Metal4 beside the bias, where it carries the sinks' current
for x0, x1 in ((ROW_X0, BIAS_X0), (BIAS_X1 + 0.5, ROW_X1)):
    stack(x0, *up_band.lanes["vss"][:1], x1, up_band.lanes["vss"][1], "metal3", "metal4")

# the supply lane gains Metal4 and Metal5 wherever no trunk crosses it
for x0, x1 in ((ROW_X0, TRUNK_X0 - 1.0), (TRUNK_X1 + 0.5, BIAS_X1 - 2.0), (BIAS_X1, ROW_X1)):
    stack(x0, supply_band.y0, x1, supply_band.y1, "metal3", "metal5")

# ==================================================================
# Decoupling capacitors over the bias rows
# ==================================================================

def lane_patch(band, net, x0, x1, upper):
    """Metal4 over one lane with via3 to it and vias up to Metal5 (and TopMetal1)."""
    lo, hi = band.lanes[net]
    mid = (lo + hi) / 2
    y0, y1 = mid - 0.9, mid + 0.9
    box("metal4", x0, y0, x1, y1)
    via_fill("via3", x0, lo, x1, hi)
    box("metal5", x0, y0, x1, y1)
    via_fill("via4", x0, y0, x1, y1)
    if upper:
        box("topmetal1", x0, y0, x1, y1)
        via_fill("topvia1", x0, y0, x1, y1)
    return y0, y1


def decoupling(x, y, side, net, top_band, vss_band):
    capacitor(x, y, side)
    lane_patch(vss_band, "vss", x + 2.0, x + side - 2.0, False)
    y0, y1 = lane_patch(top_band, net, x - 4.0, x - 1.0, True)
    box("topmetal1", x - 4.0, y0, x + 2.0, y1)


decoupling(BIAS_X1 - 28.0, p_down.y0 + 1.5, 26.0, "vg", p_up, p_up)
decoupling(BIAS_X1 - 50.0, n_down.y0, 18.0, "ibias", n_up, n_down)

# ==================================================================
# Wires that carry the line current
# ==================================================================
# Extraction is capacitance only, so these estimates (worst-case sheet and via values)
# are carried by the decks as series elements. Each side's resistor and load pieces share
# the current equally. Lateral runs are counted from the ports at x = 0.

INPUT_MA = 5.1   # line current a side on the input side, slow corner
DRAIN_MA = 6.3   # line and own current a side on the drain side, fast corner


def lateral(xs, ohm_per_um):
    """Mean drop per ampere at pieces drawing equal shares through one lane fed at x = 0."""
    total = 0.0
    for xj in xs:
        total += sum(min(abs(xj), abs(xk)) for xk in xs if xk * xj > 0) * ohm_per_um / len(xs)
    return total / len(xs)


def stripes_ohm(unit):
    return VIA_OHM["via1"] / unit.stripe_vias + metal_ohm("metal2", unit.stub_length, 0.22)


def risers_ohm(unit, length):
    return metal_ohm("metal2", length, sum(x1 - x0 for x0, x1 in unit.risers))


INPUT_LANE = 1.0 / (4.0 * 3 / SHEET["metal3"])     # ohm/um, 4 um of Metal3 to Metal5
SUPPLY_LANE = 1.0 / (6.0 * 2 / SHEET["metal2"])    # ohm/um, 6 um of Metal2 and Metal3

rows = []
for side in ("P", "N"):
    nets = SIDE[side]
    cg = [s for s in slices if s["kind"] == "cg" and s["side"] == side]
    source, drain = [], []
    for s in cg:
        unit = s["unit"]
        width = unit.width
        lane_lo, lane_hi = input_band.lanes[nets["in"]]
        part = (vias_ohm("via2", s["lane_vias"])
                + metal_ohm("metal2", STACK_Y0 - (lane_lo + lane_hi) / 2, width)
                + vias_ohm("via1", s["bottom_vias"])
                + metal_ohm("metal1", 1.0, s["res"][0][0])
                + metal_ohm("metal1", 1.0, s["res"][0][0])
                + vias_ohm("via1", s["top_vias"])
                + risers_ohm(unit, ROW_Y - SHEET_TOP)
                + stripes_ohm(unit) / unit.down_stripes)
        source.append(part)
        part = (stripes_ohm(unit) / unit.up_stripes
                + risers_ohm(unit, up_band.y1 - ROW_Y - 4.0)
                + vias_ohm("via1", s["load_bottom_vias"])
                + metal_ohm("metal1", 1.0, s["load"][0])
                + metal_ohm("metal1", 1.0, s["load"][0])
                + vias_ohm("via1", s["load_top_vias"]))
        drain.append(part)
    centres = [s["x"] + s["width"] / 2 for s in cg]
    input_ohm = lateral(centres, INPUT_LANE) + parallel(source)
    drain_ohm = parallel(drain)
    rows.append((f"pin {nets['in']} to CG source", "4.00 um lane, unit-wide sheets", input_ohm, INPUT_MA))
    rows.append((f"CG drain {nets['d']} to load", "1 um risers, unit-wide sheets", drain_ohm, DRAIN_MA))

loads = [s["x"] + s["width"] / 2 for s in slices if s["kind"] == "cg"]
rows.append(("loads to pin vdd, both sides", "6.00 um lane", lateral(loads, SUPPLY_LANE), 2 * DRAIN_MA))

print(f"{'wire':30s} {'narrowest':32s} {'ohm':>7s} {'mA':>6s}")
for what, width, ohms, current in rows:
    print(f"{what:30s} {width:32s} {ohms:7.3f} {current:6.1f}")
outline = top.dbbox()
print(f"block {outline.width():.1f} x {outline.height():.1f} um")

# ==================================================================
# Ports
# ==================================================================

PORTS = [(input_band, "inp"), (input_band, "inn"), (up_band, "on"), (up_band, "op"), (up_band, "ibias"),
         (up_band, "vss"), (supply_band, "vdd")] + [(n_up, f"z{k}") for k in range(4)]
for band, net in PORTS:
    lo, hi = band.lanes[net]
    x_label = BIAS_X0 + 0.5 if band is n_up else 0.0
    label("metal3", x_label, (lo + hi) / 2, net)

ly.write(os.path.join(sys.argv[1] if len(sys.argv) > 1 else ".", "rx_cgfe.gds"))
