import sys
from pathlib import Path

import gdstk

# DEVICE SIZES (W, L in um)
PRECHARGE = (1.0, 0.15)       # xpc_a, xpc_b
EQUALIZER = (0.5, 0.15)       # xeq
TAIL = (4.0, 0.15)            # xtail, 8.0/0.15 in two fingers around vss
SWITCH = (2.5, 0.15)          # xsw, 5.0/0.15 in two fingers around cs
PAIR = (2.0, 0.5)             # xin_*, one finger each, and the two dummies
LATCH_N = (2.0, 0.5)          # xln, xlp (lvt)
LATCH_P = (0.7, 0.15)         # xpn, xpp
RESET = (0.42, 0.15)          # xrs_*
LATCH_INV_P = (0.84, 0.15)    # xis_p, xir_p
LATCH_INV_N = (0.42, 0.15)    # xis_n, xir_n
NOR_P = (0.84, 0.15)          # xs_p*, xr_p*, in series
NOR_N = (0.42, 0.15)          # xs_n*, xr_n*
OUT_P = (3.36, 0.15)          # xo_p1, xo_p2, in series
OUT_N = (0.84, 0.15)          # xo_n1, xo_n2
DATA_P = (0.84, 0.15)         # xi_p
DATA_N = (0.42, 0.15)         # xi_n
NAND_P = (1.0, 0.15)          # xa_p*, xb_p*
NAND_N = (2.0, 0.15)          # xa_n*, xb_n*, in series

# The column pitch, set by the input pair's row. The 10T bitcell must be drawn
# 7.1 um wide to abut it.
PITCH = 7.1

# LAYERS
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, NPC = (68, 44), (69, 20), (95, 20)
VIA2, MET3 = (69, 44), (70, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5)}

# PLACEMENT RULES
END = 0.29      # contacted diffusion at a strip's end, as in the schematic's ad/as
MID = 0.34      # diffusion between two gates of one strip
CUT = 0.17      # licon and mcon
PAD = 0.33      # poly contact centre from diffusion (licon.9 with psdm.5a)
TRACK = 0.26    # met1 and met2 wires
GAP = 2 * PAD + 0.8   # diffusion to diffusion across three gate tracks

cell = gdstk.Cell("colperiph")
implants = []   # (layer, y0, y1)
wells = []      # (y0, y1)
npc_boxes = []


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def li(x, y0, y1):
    box(LI, x - 0.085, min(y0, y1) - 0.085, x + 0.085, max(y0, y1) + 0.085)


def mcon(x, y):
    square(MCON, x, y, CUT)
    box(MET1, x - 0.145, y - 0.13, x + 0.145, y + 0.13)


def via(x, y):
    square(VIA1, x, y, 0.15)
    box(MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def wire(y, drops=(), vias=(), span=None):
    """A met1 track at y, with mcons down to li at drops and via1 at vias."""
    xs = list(drops) + list(vias)
    x0, x1 = span if span else (min(xs) - 0.17, max(xs) + 0.17)
    box(MET1, x0, y - TRACK / 2, x1, y + TRACK / 2)
    for x in drops:
        mcon(x, y)
    for x in vias:
        via(x, y)


def column(x, *ys, top=None):
    """A met2 column with via1 at every y, up to top if given."""
    box(MET2, x - TRACK / 2, min(ys) - 0.17, x + TRACK / 2, top if top else max(ys) + 0.17)
    for y in ys:
        via(x, y)


def poly_contact(x, y, length):
    half = max(0.135, length / 2)
    box(POLY, x - half, y - 0.165, x + half, y + 0.165)
    square(LICON, x, y, CUT)
    box(LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    npc_boxes.append([x - 0.185, y - 0.185, x + 0.185, y + 0.185])


class Strip:
    """Devices sharing one diffusion.

    parts alternate terminals and gates. A terminal is a net name, or None
    between two series gates (no contact); a gate is (net, pad_y), with its
    poly contact at pad_y above or below the diffusion.
    """

    def __init__(self, x0, y0, kind, size, parts, lvt=False):
        width, length = size
        self.y0, self.y1 = y0, y0 + width
        self.sd, self.gates = [], []
        count = max(1, int((width + 0.05 + 1e-6) / 0.34))
        first = y0 + (width - (0.34 * count - 0.17)) / 2 + CUT / 2
        self.li = (first - 0.165, first + 0.34 * (count - 1) + 0.165)
        x = x0
        for index, part in enumerate(parts):
            if isinstance(part, tuple):
                pad_y = part[1]
                centre = x + length / 2
                self.sd.append(None)
                box(POLY, x, y0 - 0.13, x + length, self.y1 + 0.13)
                box(POLY, x, pad_y, x + length, self.y1 if pad_y > self.y1 else y0)
                poly_contact(centre, pad_y, length)
                self.gates.append(centre)
                x += length
                continue
            span = END if index in (0, len(parts) - 1) else MID
            if part is None:
                self.sd.append(None)
            else:
                if index == 0:
                    centre = x + span - 0.055 - CUT / 2
                elif index == len(parts) - 1:
                    centre = x + 0.055 + CUT / 2
                else:
                    centre = x + span / 2
                for k in range(count):
                    square(LICON, centre, first + 0.34 * k, CUT)
                box(LI, centre - 0.085, self.li[0], centre + 0.085, self.li[1])
                self.sd.append(centre)
            x += span
        self.x0, self.x1 = x0, x
        box(DIFF, x0, y0, x, self.y1)
        implants.append((NSDM if kind == "n" else PSDM, y0 - 0.125, self.y1 + 0.125))
        if kind == "p":
            wells.append((y0 - 0.18, self.y1 + 0.18))
        if lvt:
            box(LVTN, x0 - 0.18, y0 - 0.18, x + 0.18, self.y1 + 0.18)

    def reach(self, index, y):
        """Extend a terminal's li to y."""
        li(self.sd[index], (self.li[0] + self.li[1]) / 2, y)
        return self.sd[index]


def rail(y, kind):
    """Full-width tap strip with its li and met1 rail, centred at y."""
    box(TAP, 0.2, y - 0.205, PITCH - 0.2, y + 0.205)
    box(LI, 0.2, y - 0.165, PITCH - 0.2, y + 0.165)
    box(MET1, 0, y - 0.2, PITCH, y + 0.2)
    count = int((PITCH - 0.64 + 0.17) / 0.34)
    start = (PITCH - (0.34 * count - 0.17)) / 2 + CUT / 2
    for k in range(count):
        square(LICON, start + 0.34 * k, y, CUT)
        if k % 2 == 0:
            square(MCON, start + 0.34 * k, y, CUT)
    implants.append((PSDM if kind == "p" else NSDM, y - 0.33, y + 0.33))
    if kind == "n":
        wells.append((y - 0.385, y + 0.385))
    return y


def gap_tracks(bottom):
    return bottom + PAD, bottom + PAD + 0.4, bottom + PAD + 0.8


x_wbl, x_wblb = 0.25, PITCH - 0.25

# ==== WRITE DRIVER ====
y_vss0 = rail(0.405, "p")
y_n = 0.9 + NAND_N[0]                               # n tops
wr_q_y, d_y, db_y = gap_tracks(y_n)
y_p = y_n + GAP                                     # p bottoms

nand_a_n = Strip(0.95, y_n - NAND_N[0], "n", NAND_N, ["wbl", ("wr_q", wr_q_y), None, ("db", db_y), "vss"])
nand_a_p = Strip(0.95, y_p, "p", NAND_P, ["vdd", ("wr_q", wr_q_y), "wbl", ("db", db_y), "vdd"])
data_n = Strip(2.85, y_n - DATA_N[0], "n", DATA_N, ["vss", ("d", d_y), "db"])
data_p = Strip(2.85, y_p, "p", DATA_P, ["vdd", ("d", d_y), "db"])
nand_b_n = Strip(4.55, y_n - NAND_N[0], "n", NAND_N, ["wblb", ("wr_q", wr_q_y), None, ("d", d_y), "vss"])
nand_b_p = Strip(4.55, y_p, "p", NAND_P, ["vdd", ("wr_q", wr_q_y), "wblb", ("d", d_y), "vdd"])
y_vdd0 = rail(y_p + NAND_P[0] + 0.5, "n")

for strip, index in ((nand_a_n, 4), (nand_b_n, 4), (data_n, 0)):
    strip.reach(index, y_vss0)
for strip, index in ((nand_a_p, 0), (nand_a_p, 4), (nand_b_p, 0), (nand_b_p, 4), (data_p, 0)):
    strip.reach(index, y_vdd0)

x_db = 3.85
wire(wr_q_y, drops=[nand_a_n.gates[0], nand_b_n.gates[0]], span=(0, PITCH))
wire(d_y, drops=[data_n.gates[0], nand_b_n.gates[1]])
wire(db_y, drops=[nand_a_n.gates[1]], vias=[x_db])
y_low, y_high = y_n - 1.0, y_p + 0.5
wire(y_low, drops=[nand_a_n.sd[0]], vias=[x_wbl])
wire(y_low, drops=[nand_b_n.sd[0]], vias=[x_wblb])
wire(y_n - 0.21, drops=[data_n.sd[2]], vias=[x_db])
wire(y_high, drops=[nand_a_p.sd[2]], vias=[x_wbl])
wire(y_high, drops=[nand_b_p.sd[2]], vias=[x_wblb])
wire(y_high, drops=[data_p.sd[2]], vias=[x_db])
column(x_db, y_n - 0.21, db_y, y_high)
label(MET1, "wr_q", 0.3, wr_q_y)
label(MET1, "d", data_n.gates[0], d_y)

# ==== OUTPUT LATCH ====
y_p = y_vdd0 + 0.55 + OUT_P[0]                      # p tops
qr_y, mid_y, set_y = gap_tracks(y_p)
y_n = y_p + GAP                                     # n bottoms


def gate_pair(x0, p_size, n_size, p_parts, n_parts):
    return (Strip(x0, y_p - p_size[0], "p", p_size, p_parts),
            Strip(x0, y_n, "n", n_size, n_parts))


step = 0.27
inv_s = gate_pair(0.45, LATCH_INV_P, LATCH_INV_N, ["vdd", ("outn", mid_y), "set"], ["vss", ("outn", mid_y), "set"])
nor_s = gate_pair(inv_s[0].x1 + step, NOR_P, NOR_N, ["vdd", ("set", set_y), None, ("qs", mid_y), "qr"],
                  ["qr", ("set", set_y), "vss", ("qs", mid_y), "qr"])
nor_r = gate_pair(nor_s[0].x1 + step, NOR_P, NOR_N, ["qs", ("qr", qr_y), None, ("rst", mid_y), "vdd"],
                  ["qs", ("qr", qr_y), "vss", ("rst", mid_y), "qs"])
nor_o = gate_pair(nor_r[0].x1 + step, OUT_P, OUT_N, ["vdd", ("rst", mid_y), None, ("qr", qr_y), "q"],
                  ["q", ("rst", mid_y), "vss", ("qr", qr_y), "q"])
inv_r = gate_pair(nor_o[0].x1 + step, LATCH_INV_P, LATCH_INV_N, ["rst", ("outp", set_y), "vdd"],
                  ["rst", ("outp", set_y), "vss"])
y_vss1 = rail(y_n + OUT_N[0] + 0.55, "p")

for strip, index in ((inv_s[0], 0), (nor_s[0], 0), (nor_r[0], 4), (nor_o[0], 0), (inv_r[0], 2)):
    strip.reach(index, y_vdd0)
for strip, index in ((inv_s[1], 0), (nor_s[1], 2), (nor_r[1], 2), (nor_o[1], 2), (inv_r[1], 2)):
    strip.reach(index, y_vss1)

x_outn, x_set = 0.91, inv_s[0].x1 + 0.14
x_qs, x_qr = nor_s[0].gates[1], nor_s[0].x1 + 0.14
x_q, x_rst, x_outp = nor_o[0].x0 + 0.62, 5.75, PITCH - x_outn

wire(mid_y, drops=[inv_s[1].gates[0]], vias=[x_outn])
wire(set_y, drops=[nor_s[1].gates[0]], vias=[x_set])
wire(mid_y, drops=[x_qs], vias=[x_qs])
wire(qr_y, drops=[nor_r[1].gates[0], nor_o[1].gates[1]], vias=[x_qr])
wire(mid_y, drops=[nor_r[1].gates[1], nor_o[1].gates[0]], vias=[x_rst])
wire(set_y, drops=[inv_r[1].gates[0]], vias=[x_outp])

p_in, p_below = y_p - 0.42, y_p - 1.02              # p tracks: through the small devices, below them
n_in, n_above = y_n + 0.21, y_n + 0.62              # n tracks: through the small devices, above them
wire(p_in, drops=[inv_s[0].sd[2]], vias=[x_set])
wire(p_in, drops=[nor_s[0].sd[4]], vias=[x_qr])
wire(p_in, drops=[nor_o[0].sd[4]], vias=[x_q])
wire(p_below, drops=[nor_r[0].reach(0, p_below)], vias=[x_qs])
wire(p_below, drops=[inv_r[0].reach(0, p_below)], vias=[x_rst])
wire(n_in, drops=[nor_s[1].sd[0], nor_s[1].sd[4]], vias=[x_qr])
wire(n_in, drops=[nor_o[1].sd[0], nor_o[1].sd[4]], vias=[x_q])
wire(n_above, drops=[inv_s[1].reach(2, n_above)], vias=[x_set])
wire(n_above, drops=[nor_r[1].reach(0, n_above), nor_r[1].reach(4, n_above)], vias=[x_qs])
wire(n_above, drops=[inv_r[1].reach(0, n_above)], vias=[x_rst])
column(x_set, p_in, set_y, n_above)
column(x_qs, p_below, mid_y, n_above)
column(x_qr, p_in, qr_y, n_in)
column(x_q, p_in, n_in)
column(x_rst, p_below, mid_y, n_above)
label(MET2, "q", x_q, (p_in + n_in) / 2)

x_vss = 4.3
column(x_vss, y_vss0, y_vss1)
label(MET1, "vss", 0.3, y_vss0)

# ==== SENSE AMPLIFIER ====
centre = PITCH / 2

# tail and switch, with the vbn and sae buses and their vss shields above them
y_tail = y_vss1 + 0.55
tail_top = y_tail + max(TAIL[0], SWITCH[0])
# Vss tracks flank sae, because its edge otherwise couples onto vbn below and
# into the inp track above, and so into rbl more than rblb.
vbn_y, shield_y, sae_y, guard_y = (tail_top + PAD + 0.4 * k for k in range(4))
# Two fingers each keep the first cut's height, and LVS merges them into the
# schematic's xtail and xsw.
fingers = 2 * END + 2 * SWITCH[1] + MID
switch = Strip(centre - 0.135 - fingers, tail_top - SWITCH[0], "n", SWITCH,
               ["ntail", ("sae", sae_y), "cs", ("sae", sae_y), "ntail"])
tail = Strip(centre + 0.135, tail_top - TAIL[0], "n", TAIL, ["ntail", ("vbn", vbn_y), "vss", ("vbn", vbn_y), "ntail"])
tail.reach(2, y_vss1)
x_cs, x_stub, x_sae = centre - 0.6, centre + 0.6, centre
# tracks near the top, so that they stay on the diffusion if the tail is narrowed
wire(tail_top - 0.4, drops=[switch.sd[2]], vias=[x_cs])
wire(tail_top - 0.8, drops=[switch.sd[0], switch.sd[4], tail.sd[0], tail.sd[4]])
wire(vbn_y, drops=tail.gates, span=(0, PITCH))
wire(sae_y, drops=switch.gates, vias=[x_sae], span=(0, PITCH))
for strip, y in ((tail, vbn_y), (switch, sae_y)):
    box(LI, strip.gates[0], y - 0.085, strip.gates[1], y + 0.085)
label(MET1, "vbn", 0.3, vbn_y)
label(MET1, "sae", 0.3, sae_y)

# input pair, ABBA, between two shorted dummies
pair_y = guard_y + 1.13
inp_y, inn_y = pair_y - PAD - 0.4, pair_y - PAD
# Two mirrored strips, so that xn and xp each get two end diffusions and
# equal wiring; a shared ABBA strip would leave xp with half of xn's junction.
x_rbl, x_rblb = centre - 2.2, centre + 2.2
half = 2 * END + 2 * PAIR[1] + MID
dummy = 2 * END + PAIR[1]
pair_a = Strip(centre - 0.135 - half, pair_y, "n", PAIR, ["xn", ("inp", inp_y), "cs", ("inn", inn_y), "xp"])
pair_b = Strip(centre + 0.135, pair_y, "n", PAIR, ["xp", ("inn", inn_y), "cs", ("inp", inp_y), "xn"])
dummies = []
for x0 in (pair_a.x0 - 0.27 - dummy, pair_b.x1 + 0.27):
    strip = Strip(x0, pair_y, "n", PAIR, ["vss", ("vss", inp_y), "vss"])
    box(LI, strip.sd[0] - 0.085, inp_y - 0.085, strip.sd[2] + 0.085, inp_y + 0.085)
    strip.reach(0, y_vss1)
    strip.reach(2, y_vss1)
    dummies.append(strip)
for y in (shield_y, guard_y):
    wire(y, drops=[dummies[0].sd[0], dummies[0].sd[2], dummies[1].sd[0], dummies[1].sd[2]], span=(0, PITCH))
x_xn, x_xp = centre - 1.55, centre + 1.55
span = (pair_a.sd[0] - 0.17, pair_b.sd[4] + 0.17)

# tracks over the pair
pair_guard_y, cs_low_y, xn_y, xp_y, cs_high_y = (inn_y + 0.4 * k for k in range(1, 6))
# A vss track keeps the lower cs track off inn, as the guard keeps sae off inp.
wire(pair_guard_y, drops=[dummies[0].sd[2], dummies[1].sd[0]])
# cs above and below, so that xn and xp see the same neighbours
wire(cs_low_y, drops=[pair_a.sd[2], pair_b.sd[2]], vias=[x_cs, x_stub], span=span)
wire(cs_high_y, drops=[pair_a.sd[2], pair_b.sd[2]], span=span)
wire(xn_y, drops=[pair_a.sd[0], pair_b.sd[4]], vias=[x_xn], span=span)
wire(xp_y, drops=[pair_a.sd[4], pair_b.sd[0]], vias=[x_xp], span=span)

# input tracks and cs columns
inp_span = (x_rbl - 0.17, pair_b.gates[1] + 0.17)
wire(inp_y, drops=[pair_a.gates[0], pair_b.gates[1]], vias=[x_rbl], span=inp_span)
# inn's track is the mirror image of inp's, so that the two mirrored cs
# columns couple into both alike.
wire(inn_y, drops=[pair_a.gates[1], pair_b.gates[0]], vias=[x_rblb], span=(PITCH - inp_span[1], PITCH - inp_span[0]))
column(x_cs, tail_top - 0.4, cs_low_y)
# The right cs column stops over the guard, because below it the column would
# need a cs track over the tail's vbn gates.
column(x_stub, cs_low_y)
box(MET2, x_stub - TRACK / 2, guard_y, x_stub + TRACK / 2, cs_low_y)

# latch: lvt nfets, then the pfets and reset switches
latch_y = pair_y + PAIR[0] + 0.6
latch_top = latch_y + LATCH_N[0]
outn_y, reset_y, outp_y = gap_tracks(latch_top)   # sae between the outputs
y_p = latch_top + GAP
# The latch gates sit close enough to the pfet gates above for their poly
# contacts to merge, which keeps them clear of the reset gates' contacts.
x = centre - 1.39
latch_n = Strip(x, latch_y, "n", LATCH_N, ["xn", ("outp", outp_y), "outn"])
latch_p = Strip(PITCH - x - latch_n.x1 + latch_n.x0, latch_y, "n", LATCH_N, ["outp", ("outn", outn_y), "xp"])
box(LVTN, latch_n.x0 - 0.18, latch_y - 0.18, latch_p.x1 + 0.18, latch_top + 0.18)
pfets = []
x = centre - 2.865
for parts, size in ((["xn", ("sae", reset_y), "vdd"], RESET),
                    (["outn", ("sae", reset_y), "vdd"], RESET),
                    (["vdd", ("outp", outp_y), "outn"], LATCH_P),
                    (["outp", ("outn", outn_y), "vdd"], LATCH_P),
                    (["vdd", ("sae", reset_y), "outp"], RESET),
                    (["vdd", ("sae", reset_y), "xp"], RESET)):
    pfets.append(Strip(x, y_p, "p", size, parts))
    x += 1.0
rs_xn, rs_on, p_n, p_p, rs_op, rs_xp = pfets
y_vdd1 = rail(y_p + 1.35, "n")
for strip, index in ((rs_xn, 2), (rs_on, 2), (p_n, 0), (p_p, 2), (rs_op, 0), (rs_xp, 0)):
    strip.reach(index, y_vdd1)

l_out, l_mid = latch_y + 0.5, latch_y + 1.3
wire(l_out, drops=[latch_n.sd[2]], vias=[x_outn])
wire(l_out, drops=[latch_p.sd[0]], vias=[x_outp])
wire(l_mid, drops=[latch_n.sd[0]], vias=[x_xn])
wire(l_mid, drops=[latch_p.sd[2]], vias=[x_xp])
wire(outn_y, drops=[p_p.gates[0]], vias=[x_outn])
wire(outp_y, drops=[p_n.gates[0]], vias=[x_outp])
box(LI, p_p.gates[0], outn_y - 0.085, latch_p.gates[0], outn_y + 0.085)
box(LI, latch_n.gates[0], outp_y - 0.085, p_n.gates[0], outp_y + 0.085)
wire(reset_y, drops=[rs_xn.gates[0], rs_on.gates[0], rs_op.gates[0], rs_xp.gates[0]], vias=[x_sae])
p_in, p_above = y_p + 0.21, y_p + 0.85
wire(p_in, drops=[rs_on.sd[0], p_n.sd[2]], vias=[x_outn])
wire(p_in, drops=[p_p.sd[0], rs_op.sd[2]], vias=[x_outp])
wire(p_above, drops=[rs_xn.reach(0, p_above)], vias=[x_xn])
wire(p_above, drops=[rs_xp.reach(2, p_above)], vias=[x_xp])
column(x_xn, xn_y, l_mid, p_above)
column(x_xp, xp_y, l_mid, p_above)
column(x_outn, mid_y, l_out, outn_y, p_in)
column(x_outp, set_y, l_out, outp_y, p_in)
column(x_sae, sae_y, reset_y)
# vdd reaches the amplifier on met3 down the centre line, clear of xn and xp
for y in (y_vdd0, y_vdd1):
    square(VIA1, centre, y, 0.15)
    square(MET2, centre, y, 0.48)
    square(VIA2, centre, y, 0.2)
box(MET3, centre - 0.24, y_vdd0 - 0.24, centre + 0.24, y_vdd1 + 0.24)
label(MET1, "vdd", 0.3, y_vdd1)

# ==== PRECHARGE ====
# own well on vdd_precharge, a well spacing above the amplifier's
pc_y = y_vdd1 + 1.9
pre_n_y = pc_y - PAD
precharge = Strip(2.25, pc_y, "p", PRECHARGE, ["rbl", ("pre_n", pre_n_y), "vdd_precharge", ("pre_n", pre_n_y), "rblb"])
equalizer = Strip(3.95, pc_y, "p", EQUALIZER, ["rbl", ("pre_n", pre_n_y), "rblb"])
box(LI, precharge.gates[0], pre_n_y - 0.085, precharge.gates[1], pre_n_y + 0.085)
y_vddp = rail(pc_y + PRECHARGE[0] + 0.55, "n")
precharge.reach(2, y_vddp)
wire(pre_n_y, drops=[precharge.gates[0], equalizer.gates[0]], span=(0, PITCH))
wire(pc_y + 0.25, drops=[precharge.sd[0], equalizer.sd[0]], vias=[x_rbl])
wire(pc_y + 0.75, drops=[precharge.sd[4], equalizer.reach(2, pc_y + 0.75)], vias=[x_rblb])
label(MET1, "pre_n", 0.3, pre_n_y)
label(MET1, "vdd_precharge", 0.3, y_vddp)

# ==== BITLINES ====
height = y_vddp + 0.6
column(x_rbl, inp_y, pc_y + 0.25, top=height)
column(x_rblb, inn_y, pc_y + 0.75, top=height)
column(x_wbl, y_low, y_high, top=height)
column(x_wblb, y_low, y_high, top=height)
for name, x in (("rbl", x_rbl), ("rblb", x_rblb), ("wbl", x_wbl), ("wblb", x_wblb)):
    label(MET2, name, x, height - 0.2)

# ==== IMPLANTS, WELLS, NPC ====


def merged(intervals, space, barriers=()):
    out = []
    for y0, y1 in sorted(intervals):
        if out and y0 - out[-1][1] < space and not any(b0 < y0 and b1 > out[-1][1] for b0, b1 in barriers):
            out[-1][1] = max(out[-1][1], y1)
        else:
            out.append([y0, y1])
    return out


n_bands = [(a, b) for layer, a, b in implants if layer == NSDM]
p_bands = [(a, b) for layer, a, b in implants if layer == PSDM]
for layer, own, other in ((NSDM, n_bands, p_bands), (PSDM, p_bands, n_bands)):
    for y0, y1 in merged(own, 0.38, other):
        box(layer, 0, y0, PITCH, y1)
for y0, y1 in merged(wells, 1.27):
    box(NWELL, 0, y0, PITCH, y1)

npc = [list(b) for b in npc_boxes]
changed = True
while changed:
    changed = False
    for i in range(len(npc)):
        for j in range(i + 1, len(npc)):
            a, b = npc[i], npc[j]
            if max(a[0], b[0]) - min(a[2], b[2]) < 0.27 and max(a[1], b[1]) - min(a[3], b[3]) < 0.27:
                npc[i] = [min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])]
                del npc[j]
                changed = True
                break
        if changed:
            break
for b in npc:
    box(NPC, *b)

if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/colperiph.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(out)
    print(f"colperiph: {PITCH} x {height:.2f} um written to {out}")
