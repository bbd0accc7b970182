# ==============================================================================
# draw.py    output_stage and bias_driver layout, IHP SG13G2
# ==============================================================================
# Run by make layout: klayout -zz -r layout/draw.py, KLAYOUT_PATH on the kit.

import os
import pya

OUT = os.environ.get("LAYOUT_DIR", "build/layout")

# ---- ports and device sizes, as in cells/output_stage.spice and cells/bias_driver.spice
PORTS_STAGE  = "vcc vddl gnd rfin rfout bias isnk_vb2 isense cal vb2 inj"
PORTS_DRIVER = "vcc gnd x xg bias vb2 isrc_fol"

N_Q1      = 16         # Q1 instances, npn13G2 Nx=4
N_Q2      = 16         # Q2 instances
N_Q2C     = 4          # sense cascode instances
NX_CORE   = 4
NX_VB     = 10         # vb2 reference diode
N_MV      = 4          # vb2 mirror outputs
M_V_PARTS = 2          # each mirror output drawn as two halves in parallel
N_REP     = 2          # Q_rep instances, npn13G2 Nx=1
N_CAS     = 2          # replica cascode instances
N_RREP    = 32         # R_rep units, each equal to R_b
N_RVB     = 3
N_RSH     = 2
N_CX      = 4          # Cx split in four: one MIM is at most 5625 um2 (MIM.g)
N_MS_FOL  = 2          # follower sink outputs

R_B    = dict(w="1u", l="33.4u")
R_ISO  = dict(w="1u", l="7.4u")
R_SH   = dict(w="4u", l="3.3u")
R_VB   = dict(w="2u", l="18.3u")
R_B2   = dict(w="2u", l="1.7u")
R_F    = dict(w="10u", l="1u")
R_BLEED = dict(w="0.5u", l="92u")
C_IN   = dict(w="40u", l="40u")
C_B2   = dict(w="21u", l="21u")
C_F    = dict(w="17u", l="17u")
C_B2C  = dict(w="25u", l="25u")
C_VB   = dict(w="30u", l="30u")
C_X    = dict(w="70.5u", l="70.5u")
C_BIAS = dict(w="25u", l="25u")
C_FF   = dict(w="18u", l="18u")

M_VD   = ("pmos",   "10u",  "2u",    2)
M_V    = ("pmos",   "120u", "2u",   24)
M_LI   = ("nmos",   "1u",   "0.13u", 1)
M_LIP  = ("pmos",   "2u",   "0.13u", 1)
M_LN   = ("nmosHV", "4u",   "0.45u", 1)
M_LP   = ("pmosHV", "0.6u", "0.5u",  1)
M_S2   = ("pmosHV", "20u",  "0.45u", 4)
M_D2   = ("nmos",   "4u",   "0.13u", 1)
M_S2C  = ("pmosHV", "20u",  "0.45u", 4)
M_H2C  = ("nmosHV", "4u",   "0.45u", 1)
M_F    = ("nmos",   "160u", "1u",   32)
M_SD   = ("nmos",   "2u",   "2u",    1)
M_S    = ("nmos",   "10u",  "2u",    2)
M_SU   = ("nmos",   "10u",  "0.13u", 2)

# ---- floor plan
Y_ROW  = 6.0           # Q1 and Q_rep row centre, equal in both cells
ROW_UP = 7.6           # Q2 row above Q1
GAP    = 1.0           # between device outlines in a row
EDGE   = 0.5           # outline to cell edge at the abutting side
PITCH  = 1.6           # channel track pitch
SHELF  = 14.0          # shelf pitch of the transistor groups
RF_GAP = 3.0           # rfout plate clear of c1, whose coupling lowers K

# ==============================================================================
# layers and rules
# ==============================================================================

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA   = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
CONT, POLY, NWELL, TGO = (6, 0), (5, 0), (31, 0), (44, 0)
PIN, LABEL = 2, 25

def layer(spec):
    return ly.layer(spec[0], spec[1])

def um(v):
    return float(v.rstrip("u"))

def snap(v):
    return round(v / 0.005) * 0.005

# ==============================================================================
# drawing helpers
# ==============================================================================

class Block:
    def __init__(self, name):
        self.cell = ly.create_cell(name)
        self.name = name
        self.terms = []          # (net, metal, x1, x2, y, width)
        self.m3 = []             # M3 already drawn, as (x1, y1, x2, y2, net)
        self.drops = {}          # net -> [x]
        self.ports = {}          # net -> (metal, box)
        self.low = 0.0           # terminals below this get their drops first

    def box(self, spec, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        self.cell.shapes(layer(spec)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def metal(self, k, x1, y1, x2, y2, net=None):
        self.box(METAL[k], x1, y1, x2, y2)
        if k == 3:
            self.m3.append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net))

    def place(self, kind, x, y, rot=0, **params):
        pcell = ly.create_cell(kind, "SG13_dev", params)
        trans = pya.DCplxTrans(1.0, rot, False, x, y)
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))
        return pcell, trans

    # via array on one level, filling a box, with its two metal pads
    def vias(self, k, x1, y1, x2, y2, net=None, tight=False):
        size, space, enc = (0.42, 0.42, 0.42) if k == 5 else (0.19, 0.29, 0.05)
        pad_lo = 0.1 if k == 5 else 0.05
        nx = max(1, int((x2 - x1 - 2 * enc + space) // (size + space)))
        ny = max(1, int((y2 - y1 - 2 * enc + space) // (size + space)))
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        span_x = nx * size + (nx - 1) * space
        span_y = ny * size + (ny - 1) * space
        for i in range(nx):
            for j in range(ny):
                vx = snap(cx - span_x / 2) + i * (size + space)
                vy = snap(cy - span_y / 2) + j * (size + space)
                self.box(VIA[k], vx, vy, vx + size, vy + size)
        lo_y = 0.02 if tight else pad_lo
        lo = (min(x1, cx - span_x / 2 - pad_lo), min(y1, cy - span_y / 2 - lo_y),
              max(x2, cx + span_x / 2 + pad_lo), max(y2, cy + span_y / 2 + lo_y))
        hi = (min(x1, cx - span_x / 2 - enc), min(y1, cy - span_y / 2 - enc),
              max(x2, cx + span_x / 2 + enc), max(y2, cy + span_y / 2 + enc))
        self.metal(k, *lo, net=net)
        self.metal(k + 1, *hi, net=net)

    # stack of vias from metal lo to metal hi over a box
    def stack(self, lo, hi, x1, y1, x2, y2, net=None):
        for k in range(lo, hi):
            if k == 5:
                cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
                w, h = max(x2 - x1, 1.7), max(y2 - y1, 1.7)
                self.vias(5, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2, net)
            else:
                self.vias(k, x1, y1, x2, y2, net)

    def pad(self, lo, hi, x, y, net=None, size=0.5):
        self.stack(lo, hi, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def term(self, net, metal, x1, x2, y, width=0.6):
        self.terms.append((net, metal, min(x1, x2), max(x1, x2), y, width))

    def port(self, net, metal, x1, y1, x2, y2):
        self.ports[net] = (metal, (x1, y1, x2, y2))

    # ---- channel above the cell: one M4 track a net, M3 drops from every terminal
    def route(self, y_channel):
        nets = []
        for t in self.terms:
            if t[0] not in nets:
                nets.append(t[0])
        track = {net: y_channel + PITCH * (i + 0.5) for i, net in enumerate(nets)}

        # lowest band first, then narrow terminals, then from the top down; a
        # terminal left without a column moves to the front and the plan restarts
        order = sorted(self.terms, key=lambda t: (t[4] > self.low, round(t[3] - t[2]), -t[4]))
        for attempt in range(40):
            plan = self.plan(order, track)
            if isinstance(plan, list):
                break
            order.insert(0, order.pop(plan))
        else:
            net, metal, x1, x2, y, width = order[0]
            raise RuntimeError(f"{self.name}: no free drop for {net} at "
                               f"x {x1:.2f}..{x2:.2f}, y {y:.2f}")

        for (net, metal, x1, x2, y, width), x in plan:
            if metal < 3:
                self.pad(metal, 3, x, y, net)
            elif metal > 3:
                self.pad(3, metal, x, y, net)
            self.metal(3, x - width / 2, y - 0.25, x + width / 2, track[net] + 0.3, net)
            self.vias(3, x - width / 2, track[net] - 0.3, x + width / 2, track[net] + 0.3, net)
            self.drops.setdefault(net, []).append(x)

        for net, xs in self.drops.items():
            x1, x2 = min(xs) - 0.6, max(xs) + 0.6
            self.metal(4, x1, track[net] - 0.4, x2, track[net] + 0.4)
            if net not in self.ports:
                self.port(net, 4, x1, track[net] - 0.4, x2, track[net] + 0.4)

    # a column for every terminal, or the index of the first that finds none
    def plan(self, order, track):
        taken = list(self.m3)
        plan = []
        for index, term in enumerate(order):
            net, metal, x1, x2, y, width = term
            x = self.free_x(taken, net, x1, x2, y, track[net], width)
            if x is None:
                return index
            taken.append((x - width / 2, y - 0.25, x + width / 2, track[net] + 0.3, net))
            plan.append((term, x))
        return plan

    def free_x(self, taken, net, x1, x2, y, y_top, width):
        half = width / 2 + 0.25
        # pads stay inside the terminal so that no sliver or notch is left
        x1, x2 = snap(x1 + 0.3), snap(x2 - 0.3)
        steps = max(1, int((x2 - x1) / 0.25) + 1)
        candidates = [x1 + 0.25 * i for i in range(steps)]
        if x2 - x1 > 6.0:
            candidates.sort(key=lambda v: abs(v - (x1 + x2) / 2))
        for x in candidates:
            clear = True
            for a1, b1, a2, b2, other in taken:
                if other == net and b2 < y + 1.0:
                    continue
                if a1 < x + half + 0.35 and a2 > x - half - 0.35 and b1 < y_top + 1.0 and b2 > y - 0.6:
                    clear = False
                    break
            if clear:
                return x
        return None

    # pins for the schematic's ports, plain text for inner nets
    def label_ports(self, ports):
        missing = set(ports.split()) - set(self.ports)
        assert not missing, f"{self.name}: no metal for ports {missing}"
        for net, (metal, (x1, y1, x2, y2)) in self.ports.items():
            spec = METAL[metal]
            if net in ports.split():
                self.box((spec[0], PIN), x1, y1, x2, y2)
            text = pya.DText(net, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
            self.cell.shapes(ly.layer(spec[0], LABEL)).insert(text)


def shapes_of(pcell, spec):
    out = []
    it = pcell.begin_shapes_rec(layer(spec))
    while not it.at_end():
        if not it.shape().is_text():
            out.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return out

def moved(box, trans):
    return box.transformed(trans)

# ==============================================================================
# devices
# ==============================================================================

def npn(block, x, y, nx):
    pcell, trans = block.place("npn13G2", x, y, Nx=nx)
    m1 = sorted((moved(b, trans) for b in shapes_of(pcell, (8, 2))), key=lambda b: b.bottom)
    emitter = max((moved(b, trans) for b in shapes_of(pcell, (10, 0))), key=lambda b: b.area())
    outline = moved(pcell.dbbox(), trans)
    return dict(b=m1[0], c=m1[-1], e=emitter, box=outline)

def npn_width(nx):
    pcell = ly.create_cell("npn13G2", "SG13_dev", dict(Nx=nx))
    return pcell.dbbox().width(), -pcell.dbbox().left

def npn_dummy(block, dev):
    b, c, e = dev["b"], dev["c"], dev["e"]
    block.metal(2, e.left, b.bottom, e.right, c.top)
    block.vias(1, e.left + 0.1, b.bottom, e.right - 0.1, b.top, tight=True)
    block.vias(1, e.left + 0.1, c.bottom, e.right - 0.1, c.top)

# MOS with a poly gate strap and contacts above, a Metal1 source bar below and a
# Metal2 drain bar across the middle; returns the three terminals
def mos(block, spec, x, y):
    kind, w, l, ng = spec
    pcell, trans = block.place(kind, x, y, w=w, l=l, ng=ng)
    stripes = sorted({(round(b.left, 3), round(b.right, 3), round(b.bottom, 3), round(b.top, 3))
                      for b in (moved(s, trans) for s in shapes_of(pcell, (8, 0)))})
    gates = sorted((moved(b, trans) for b in shapes_of(pcell, POLY)), key=lambda b: b.left)
    active_top = stripes[0][3]
    active_bottom = stripes[0][2]
    # small devices get bars long enough for three drops side by side
    left, right = stripes[0][0], max(stripes[-1][1], stripes[0][0] + 8.0)

    # gate strap
    strap = active_top + 0.40
    for g in gates:
        block.box(POLY, g.left, g.top - 0.05, g.right, strap + 0.30)
    n = max(1, int((gates[-1].right - gates[0].left - 0.14) // 0.40))
    span = n * 0.16 + (n - 1) * 0.24
    x0 = snap((gates[0].left + gates[-1].right) / 2 - span / 2)
    block.box(POLY, min(gates[0].left, x0 - 0.07), strap,
              max(gates[-1].right, x0 + span + 0.07), strap + 0.30)
    for i in range(n):
        cx = x0 + i * 0.40
        block.box(CONT, cx, strap + 0.07, cx + 0.16, strap + 0.23)
    g1, g2 = min(left, x0 - 0.05), max(right, x0 + span + 0.05)
    block.metal(1, g1, strap + 0.02, g2, strap + 0.52)

    # sources below, drains on Metal2
    sources, drains = stripes[0::2], stripes[1::2]
    bar = active_bottom - 0.55
    for s in sources:
        block.metal(1, s[0], bar, s[1], active_bottom)
    block.metal(1, left, bar - 0.50, right, bar)
    mid = (active_top + active_bottom) / 2
    for d in drains:
        cx = (d[0] + d[1]) / 2
        block.metal(1, cx - 0.105, mid - 0.145, cx + 0.105, mid + 0.145)
        block.box(VIA[1], cx - 0.095, mid - 0.095, cx + 0.095, mid + 0.095)
    d1 = min(drains[0][0], left) - 0.2
    d2 = max(drains[-1][1], right) + 0.2
    block.metal(2, d1, mid - 0.25, d2, mid + 0.25)
    outline = moved(pcell.dbbox(), trans)
    # bars as tall as a drop's pad, so that a pad leaves no notch
    return dict(g=(g1, g2, strap + 0.27), s=(left, right, bar - 0.25), d=(d1, d2, mid),
                box=outline, right=max(outline.right, g2, d2), top=strap + 0.52,
                bottom=bar - 0.5)

def mos_row(block, x, y, specs, nets):
    """specs and nets are lists; nets hold (d, g, s) for each device"""
    devices = []
    for spec, (d, g, s) in zip(specs, nets):
        probe = ly.create_cell(spec[0], "SG13_dev", dict(w=spec[1], l=spec[2], ng=spec[3]))
        dev = mos(block, spec, x - probe.dbbox().left, y)
        block.term(g, 1, dev["g"][0], dev["g"][1], dev["g"][2])
        block.term(s, 1, dev["s"][0], dev["s"][1], dev["s"][2], 1.0 if s in ("gnd", "vcc") else 0.6)
        block.term(d, 2, dev["d"][0], dev["d"][1], dev["d"][2])
        devices.append(dev)
        x = dev["right"] + 2.0
    return devices, x

def tap_strip(block, kind, x1, x2, y, net):
    pcell, trans = block.place(kind, x1, y, w=f"{snap(x2 - x1):.3f}u", l="1u")
    m1 = moved(shapes_of(pcell, (8, 0))[0], trans)
    block.term(net, 1, m1.left, m1.right, m1.center().y, 0.6)
    return moved(pcell.dbbox(), trans)

def group_width(specs):
    width = 6.0
    for kind, w, l, ng in specs:
        probe = ly.create_cell(kind, "SG13_dev", dict(w=w, l=l, ng=ng))
        width += max(probe.dbbox().width(), 8.5) + 2.0
    return width

def well(block, devices, net, thick=False):
    """NWell (and thick oxide) around PMOS devices, with a tie strip above them"""
    x1 = min(d["box"].left for d in devices)
    x2 = max(d["right"] for d in devices)
    x2 += 3.0
    tap = tap_strip(block, "ntap1", x1, x2, max(d["top"] for d in devices) + 0.8, net)
    margin = 1.0 if thick else 0.6
    y1 = min(d["box"].bottom for d in devices) - margin
    block.box(NWELL, x1 - margin, y1, x2 + margin, tap.top + margin)
    if thick:
        block.box(TGO, x1 - margin, y1, x2 + margin, tap.top + margin)
    return x2 + margin

def substrate(block, devices, thick=False):
    """substrate tie strip below NMOS devices"""
    x1 = min(d["box"].left for d in devices)
    x2 = max(d["right"] for d in devices)
    below = min(d["bottom"] for d in devices) - (2.4 if thick else 1.6)
    tap_strip(block, "ptap1", x1, x2 + 3.0, below, "gnd")
    x2 += 3.0
    if thick:
        block.box(TGO, x1 - 0.6, min(d["box"].bottom for d in devices) - 0.6,
                  x2 + 0.6, max(d["top"] for d in devices) + 0.6)
    return x2

def ptap(block, x, y, net="gnd"):
    pcell, trans = block.place("ptap1", x, y)
    m1 = moved(shapes_of(pcell, (8, 0))[0], trans)
    block.metal(1, m1.left, m1.bottom, m1.right + 4.0, m1.top)
    block.term(net, 1, m1.left, m1.right + 4.0, m1.center().y, 0.6)
    return moved(pcell.dbbox(), trans)

def resistor(block, kind, size, x, y, top_net, bottom_net, rot=0):
    pcell, trans = block.place(kind, x, y, rot, w=size["w"], l=size["l"], b=0)
    ends = sorted((moved(b, trans) for b in shapes_of(pcell, (8, 2))),
                  key=lambda b: b.left if rot else b.bottom)
    if bottom_net:
        block.term(bottom_net, 1, ends[0].left, ends[0].right, ends[0].center().y)
    if top_net:
        block.term(top_net, 1, ends[1].left, ends[1].right, ends[1].center().y)
    return dict(bottom=ends[0], top=ends[1], box=moved(pcell.dbbox(), trans))

def cap(block, size, x, y, top_net, bottom_net):
    """MIM with both plates brought out above it"""
    pcell, trans = block.place("cmim", x, y, w=size["w"], l=size["l"])
    w, l = um(size["w"]), um(size["l"])
    if top_net:
        x_top = x + 0.53
        block.metal(6, x_top, y + l - 2.0, x_top + 8.0, y + l + 4.0)
        block.term(top_net, 6, x_top + 1.0, x_top + 7.0, y + l + 3.0, 0.6)
    if bottom_net:
        x_bot = x + w
        block.metal(5, x_bot - 8.0, y + l, x_bot, y + l + 2.2)
        block.term(bottom_net, 5, x_bot - 7.5, x_bot - 0.5, y + l + 1.6, 0.6)
    return dict(box=pya.DBox(x - 0.6, y - 0.6, x + w + 0.6, y + l + 4.0), x=x, y=y, w=w, l=l)

# ==============================================================================
# output_stage
# ==============================================================================

def output_stage():
    blk = Block("output_stage")
    width, offset = npn_width(NX_CORE)
    step = width + GAP

    # ---- input network: shunts, R_b and R_iso, then C_in beside the Q1 row
    x = 0.6
    rsh = []
    for i in range(N_RSH):
        rsh.append(resistor(blk, "rppd", R_SH, x + 0.2, Y_ROW + 8.0, None, "gnd"))
        x += um(R_SH["w"]) + 1.6
    rb = resistor(blk, "rppd", R_B, x + 1.0, Y_ROW - 2.0, "bias", None)
    riso = resistor(blk, "rppd", R_ISO, rb["box"].right + 1.0, Y_ROW - 2.0, "inj", None)
    cin_x, cin_y = riso["box"].right + 3.0, 0.6
    cap(blk, C_IN, cin_x, cin_y, None, None)

    # rfin on TopMetal1 from C_in's top plate over the shunt tops
    y_rf = rsh[0]["top"].center().y
    for r in rsh:
        t = r["top"]
        blk.stack(1, 6, t.left, t.bottom, t.left + 1.2, t.top, "rfin")
    blk.metal(6, rsh[0]["top"].left - 0.3, y_rf - 1.0, cin_x + 10.0, y_rf + 1.0)
    blk.port("rfin", 6, cin_x + 2.0, y_rf - 1.0, cin_x + 10.0, y_rf + 1.0)

    # lower ends of R_b and R_iso on C_in's bottom plate
    blk.stack(1, 5, riso["bottom"].left, riso["bottom"].bottom, riso["bottom"].right, riso["bottom"].top, "b1")
    e = rb["bottom"]
    blk.stack(1, 5, e.left, e.bottom, e.right, e.top, "b1")
    blk.metal(5, e.left - 0.2, e.bottom - 0.2, cin_x, e.top + 0.2)

    # ---- Q1 row, dummies at both ends
    x_q1 = cin_x + um(C_IN["w"]) + 0.6 + 1.5 + N_Q2C * step + offset
    q1 = [npn(blk, x_q1 + i * step, Y_ROW, NX_CORE) for i in range(N_Q1 + 2)]
    npn_dummy(blk, q1[0])
    npn_dummy(blk, q1[-1])
    blk.metal(2, q1[0]["e"].left, q1[0]["e"].bottom, q1[-1]["e"].right, q1[0]["e"].top)
    cell_right = q1[-1]["box"].right + EDGE

    # b1 on Metal5 from C_in's bottom plate under every Q1 base
    y_b1 = Y_ROW - 2.0
    for d in q1[1:-1]:
        b = d["b"]
        blk.metal(1, b.left + 0.5, y_b1 - 0.4, b.right - 0.5, b.top)
        blk.stack(1, 5, b.left + 0.5, y_b1 - 0.35, b.right - 0.5, y_b1 + 0.35, "b1")
    blk.metal(5, cin_x, y_b1 - 0.8, q1[-2]["b"].right - 0.5, y_b1 + 0.8)

    # ---- Q2 and Q2c above Q1, c1 on a Metal3 plate between the rows
    y2 = Y_ROW + ROW_UP
    q2 = [npn(blk, x_q1 + (i + 1 - N_Q2C) * step, y2, NX_CORE) for i in range(N_Q2 + N_Q2C)]
    q2c, q2 = q2[:N_Q2C], q2[N_Q2C:]
    for d in q1[1:-1]:
        c = d["c"]
        blk.metal(1, c.left + 0.5, c.bottom, c.right - 0.5, c.top + 0.8)
        blk.stack(1, 3, c.left + 0.5, c.top + 0.25, c.right - 0.5, c.top + 0.75, "c1")
    # lower half of each emitter strap only, away from the collector above
    for d in q2c + q2:
        e = d["e"]
        blk.stack(2, 3, e.left + 0.2, e.bottom + 0.1, e.right - 0.2, e.center().y - 0.1, "c1")
    blk.metal(3, q2c[0]["e"].left, q1[1]["c"].top + 0.2, q2[-1]["e"].right, y2 - 0.5, "c1")

    # collectors on plates above: rfout over Q2, isense over Q2c
    def collector_plate(devices, net):
        for d in devices:
            c = d["c"]
            middle = c.center().x
            blk.metal(1, middle - 0.8, c.bottom, middle + 0.8, c.top + RF_GAP + 1.0)
            blk.stack(1, 3, middle - 0.8, c.top + RF_GAP + 0.45, middle + 0.8, c.top + RF_GAP + 0.95, net)
        x1, x2 = devices[0]["c"].left, devices[-1]["c"].right
        y1 = devices[0]["c"].top + RF_GAP + 0.4
        blk.metal(3, x1, y1, x2, y1 + 3.0, net)
        blk.port(net, 3, x1, y1, x2, y1 + 3.0)
        return y1 + 3.0
    plate_top = collector_plate(q2, "rfout")
    collector_plate(q2c, "isense")

    # bases of each group joined on Metal1, brought out at the row ends
    def bases(devices, net, side):
        first, last = devices[0]["b"], devices[-1]["b"]
        if side > 0:
            x1, x2 = first.left, last.right + 8.0
            xt = (last.right + 0.8, last.right + 4.0)
        else:
            x1, x2 = first.left - 3.0, last.right
            xt = (first.left - 3.0, first.left - 0.8)
        blk.metal(1, x1, first.bottom, x2, first.top)
        blk.metal(1, xt[0], first.bottom - 0.3, xt[1], first.top)
        blk.term(net, 1, xt[0], xt[1], first.center().y - 0.1)
        return x2, first.center().y
    b2_end, b2_y = bases(q2, "b2", +1)
    bases(q2c, "b2c", -1)

    # ground out of the right dummy
    dummy = q1[-1]
    blk.term("gnd", 2, dummy["e"].left + 1.0, dummy["e"].right - 1.0, Y_ROW, 1.0)

    # ---- Q2's base divider straight above the core: C_b2 to ground, C_f and
    # R_f from rfout, b2 joined on TopMetal1 from the base row's end
    y_cap = plate_top + 4.0
    x = cell_right - 0.6
    caps = []
    for size in (C_B2, C_B2):
        x -= um(size["w"]) + 0.6
        caps.append(cap(blk, size, x, y_cap, None, "gnd"))
        x -= 3.0
    x -= um(C_F["w"]) + 0.6
    cf = cap(blk, C_F, x, y_cap, None, None)

    blk.metal(1, b2_end - 2.5, b2_y - 0.4, b2_end, b2_y + 0.3)
    blk.stack(1, 6, b2_end - 2.5, b2_y - 0.4, b2_end, b2_y + 0.3, "b2")
    x_b2 = b2_end - 1.25
    x_cf = cf["x"] + cf["w"] - 2.0
    blk.metal(6, x_b2 - 1.0, b2_y - 1.0, x_b2 + 1.0, y_cap - 2.0)
    blk.metal(6, x_cf - 1.0, y_cap - 4.0, x_b2 + 1.0, y_cap - 2.0)
    for c in caps:
        blk.metal(6, c["x"] + 2.0, y_cap - 4.0, c["x"] + 6.0, y_cap + 2.0)
    blk.metal(5, x_cf - 1.0, y_cap - 3.9, x_cf + 1.0, y_cap)
    blk.stack(5, 6, x_cf - 0.85, y_cap - 3.85, x_cf + 0.85, y_cap - 2.15, "b2")

    # R_f stands on the rfout plate, its far end on C_f's top plate
    rf = resistor(blk, "rppd", R_F, cf["x"] - 3.0 - um(R_F["w"]) - 0.2, plate_top + 1.2, None, None)
    e = rf["bottom"]
    blk.stack(1, 3, e.left, e.bottom, e.right, e.top, "rfout")
    blk.metal(3, e.left, plate_top - 1.0, e.right, e.top, "rfout")
    e = rf["top"]
    blk.stack(1, 6, e.right - 1.7, e.bottom, e.right, e.top, "nf")
    blk.metal(6, e.right - 1.7, e.center().y - 0.85, cf["x"] + 4.0, y_cap + 3.0)

    # ---- left column above C_in: vb2 diode, R_vb2, R_b2 and two capacitors
    blk.low = y_cap - 3.0
    x_left = cin_x + 3.0                    # shunt and R_b drops pass on the left
    y_col = cin_y + um(C_IN["l"]) + 4.0
    width_vb, offset_vb = npn_width(NX_VB)
    qvb = npn(blk, x_left + offset_vb, y_col + 3.5, NX_VB)
    c, b = qvb["c"], qvb["b"]
    blk.metal(1, c.left + 0.5, c.bottom, c.right - 0.5, c.top + 1.0)
    blk.term("vb2", 1, c.left + 1.0, c.right - 1.0, c.top + 0.5)
    blk.metal(1, c.left - 1.0, c.bottom, c.left + 0.2, c.top)     # base to collector, left of the emitters
    blk.metal(1, b.left - 1.0, b.bottom, b.left + 0.2, b.top)
    blk.metal(1, c.left - 1.0, b.bottom, c.left - 0.6, c.top)
    blk.metal(2, qvb["e"].right - 0.5, qvb["e"].bottom, qvb["e"].right + 5.0, qvb["e"].top)
    blk.term("nve", 2, qvb["e"].right + 0.5, qvb["e"].right + 5.0, qvb["e"].center().y, 0.6)
    x = qvb["box"].right + 6.0
    rvb = [resistor(blk, "rppd", R_VB, x + i * 4.0, y_col, None, None) for i in range(N_RVB)]
    for end, net in (("top", "nve"), ("bottom", "gnd")):
        first, last = rvb[0][end], rvb[-1][end]
        blk.metal(1, first.left, first.bottom, last.right, first.top)
        blk.term(net, 1, first.left, last.right, first.center().y)
    x += N_RVB * 4.0
    resistor(blk, "rppd", R_B2, x, y_col, "b2", "b2s")
    ptap(blk, x + 4.0, y_col)

    y_small = y_col + um(R_VB["l"]) + 3.0
    cvb = cap(blk, C_VB, x_left + 0.6, y_small, "vb2", "gnd")
    cb2c = cap(blk, C_B2C, x_left + um(C_VB["w"]) + 4.8, y_small, "b2c", "gnd")
    caps += [cvb, cb2c]

    # ---- transistor groups on shelves over the core, between the left
    # column and R_f; a group that does not fit starts the next shelf
    half = (M_V[0], f"{um(M_V[1]) / M_V_PARTS:g}u", M_V[2], M_V[3] // M_V_PARTS)
    halves = [half] * (N_MV * M_V_PARTS)
    mirror = [("isnk_vb2", "isnk_vb2", "vcc")] + [("vb2", "isnk_vb2", "vcc")] * len(halves)
    groups = [([M_VD] + halves[:3], mirror[:4], "vcc")]
    for i in range(3, len(halves), 4):
        groups.append((halves[i:i + 4], mirror[i + 1:i + 5], "vcc"))
    groups += [
        ([M_S2, M_S2C, M_LP, M_LP], [("b2s", "calh", "vb2"), ("b2c", "calh_n", "vb2"),
                                   ("calh_n", "calh", "vcc"), ("calh", "calh_n", "vcc")], "vcc thick"),
        ([M_LIP], [("calb", "cal", "vddl")], "vddl"),
        ([M_LI, M_D2], [("calb", "cal", "gnd"), ("b2", "cal", "gnd")], "sub"),
        ([M_LN, M_LN, M_H2C], [("calh_n", "cal", "gnd"), ("calh", "calb", "gnd"), ("b2c", "calh_n", "nve")],
         "sub thick"),
    ]
    shelf_left = max(c["box"].right for c in caps[-2:]) + 6.0
    shelf_right = rf["box"].left - 4.0
    x, y = shelf_left, plate_top + 6.0
    for specs, nets, kind in groups:
        if x + group_width(specs) > shelf_right:
            x, y = shelf_left, y + SHELF
        devices, x = mos_row(blk, x + 1.0, y, specs, nets)
        if kind.startswith("sub"):
            x = substrate(blk, devices, thick="thick" in kind) + 3.0
        else:
            x = well(blk, devices, kind.split()[0], thick="thick" in kind) + 3.0
    y_up = max(y + 6.0, max(c["box"].top for c in caps) - 4.0)

    y_channel = y_up + 10.0
    blk.route(y_channel)
    blk.label_ports(PORTS_STAGE)
    outline = blk.cell.dbbox()
    assert outline.left >= 0 and outline.right <= cell_right + 1e-6, outline
    return blk, cell_right

# ==============================================================================
# bias_driver
# ==============================================================================

def bias_driver():
    blk = Block("bias_driver")
    width, offset = npn_width(1)
    step = width + GAP

    # ---- Q_rep between dummies, its left dummy on the edge that faces Q1
    x0 = EDGE + offset
    rep = [npn(blk, x0 + i * step, Y_ROW, 1) for i in range(N_REP + 2)]
    npn_dummy(blk, rep[0])
    npn_dummy(blk, rep[-1])
    blk.metal(2, rep[0]["e"].left, rep[0]["e"].bottom, rep[-1]["e"].right, rep[0]["e"].top)
    blk.term("gnd", 2, rep[0]["e"].left, rep[0]["e"].right, Y_ROW, 1.0)

    # collectors up to cr, bases on a Metal1 run under the row to rb
    y_run = Y_ROW - 2.45
    run_end = rep[-1]["box"].right + 6.0
    for d in rep[1:-1]:
        c, b = d["c"], d["b"]
        blk.metal(1, c.left, c.bottom, c.right, c.top + 1.0)
        blk.term("cr", 1, c.left + 0.3, c.right - 0.3, c.top + 0.5)
        blk.metal(1, b.left, y_run, b.left + 0.6, b.top)
    blk.metal(1, rep[1]["b"].left, y_run - 0.2, run_end, y_run + 0.2)
    blk.term("rb", 1, run_end - 4.5, run_end, y_run)

    # ---- replica cascode: emitters and bases joined, brought out to the right
    qcas = [npn(blk, run_end + 2.0 + offset + i * step, Y_ROW, 1) for i in range(N_CAS)]
    for d in qcas:
        c = d["c"]
        blk.metal(1, c.left, c.bottom, c.right, c.top + 1.0)
        blk.term("x", 1, c.left + 0.3, c.right - 0.3, c.top + 0.5)
    e, b = qcas[-1]["e"], qcas[-1]["b"]
    blk.metal(2, qcas[0]["e"].left, e.bottom, e.right + 8.0, e.top)
    blk.term("cr", 2, e.right + 4.5, e.right + 8.0, e.center().y)
    blk.metal(1, qcas[0]["b"].left, b.bottom, b.right, b.top)
    blk.metal(1, b.right - 0.5, b.bottom - 0.4, b.right + 4.0, b.top)
    blk.term("vb2", 1, b.right + 0.5, b.right + 4.0, b.center().y - 0.2)

    # ---- R_rep: units side by side, joined alternately at the top and the bottom
    x = e.right + 11.0
    units = [resistor(blk, "rppd", R_B, x + i * 2.0, Y_ROW - 2.0, None, None) for i in range(N_RREP)]
    for i in range(N_RREP - 1):
        end = "top" if i % 2 == 0 else "bottom"
        a, z = units[i][end], units[i + 1][end]
        blk.metal(1, a.left, a.bottom, z.right, a.top)
    first = units[0]["bottom"]
    last = units[-1]["bottom" if N_RREP % 2 == 0 else "top"]
    blk.term("bias", 1, first.left, first.right, first.center().y)
    blk.term("rb", 1, last.left, last.right, last.center().y)

    # ---- bleed from cr to ground, lying along the row above
    y_bleed = Y_ROW + um(R_B["l"]) + 2.0
    bleed = resistor(blk, "rhigh", R_BLEED, EDGE + um(R_BLEED["l"]) + 0.61 + 5.0, y_bleed,
                     None, None, rot=90)
    a, z = bleed["bottom"], bleed["top"]
    blk.metal(1, a.left - 3.0, a.bottom, a.right, a.top)
    blk.term("cr", 1, a.left - 3.0, a.left - 0.5, a.center().y)
    blk.metal(1, z.left, z.bottom, z.right + 3.0, z.top)
    blk.term("gnd", 1, z.right + 0.5, z.right + 3.0, z.center().y)
    blk.low = y_bleed + 2.0

    # ---- follower, its sink and the start-up path for x
    y_mos = y_bleed + 6.0
    nets = [("vcc", "xg", "bias"), ("isrc_fol", "isrc_fol", "gnd")] + \
           [("bias", "isrc_fol", "gnd")] * N_MS_FOL + [("vcc", "vb2", "x")]
    devices, x = mos_row(blk, EDGE + 2.0, y_mos, [M_F, M_SD] + [M_S] * N_MS_FOL + [M_SU], nets)
    substrate(blk, devices)

    # ---- Cx, the bias capacitor and R_rep's bypass
    y_cap = max(d["top"] for d in devices) + 3.0
    x = EDGE + 2.0
    caps = []
    for size, top, bottom in [(C_X, "x", "gnd")] * N_CX + [(C_BIAS, "bias", "gnd"), (C_FF, "rb", "bias")]:
        caps.append(cap(blk, size, x + 0.6, y_cap, top, bottom))
        x += um(size["w"]) + 4.0
    blk.route(max(c["box"].top for c in caps) + 2.0)
    blk.label_ports(PORTS_DRIVER)
    assert blk.cell.dbbox().left >= 0, blk.cell.dbbox()
    return blk

# ==============================================================================
# output
# ==============================================================================

def save(cell, name):
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    ly.write(os.path.join(OUT, name + ".gds"), options)

stage, stage_right = output_stage()
driver = bias_driver()
save(stage.cell, "output_stage")
save(driver.cell, "bias_driver")

# both blocks abutting, Q_rep's side against Q1's row, for the picture only
core = ly.create_cell("robias_core")
core.insert(pya.DCellInstArray(stage.cell.cell_index(), pya.DTrans(0, 0)))
core.insert(pya.DCellInstArray(driver.cell.cell_index(), pya.DTrans(stage_right, 0)))
save(core, "robias_core")
