"""Houlux core layout (circuits/core.sp) into build/layout/core.gds; interface in doc/layout.md.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import devices as dv  # noqa: E402

U = dv.UNIT            # MIM unit side, 6.92 um
P = 10.5               # capm pitch: 3.58 um gaps hold the top-plate via stacks 1.5 um clear of each capm
G = P - U
OTA_W, OTA_H = 120.0, 80.0
YC_DEFAULT = 40.0      # SUM line height: the OTA's INN pin
X_LOGIC = 124.5        # left end of the switch and logic blocks
AX = 191.0             # left edge of the array's outer dummy ring (capm)
TRACK = 0.46           # channel track pitch (met1 0.26 wide, 0.2 apart)
W0 = 1.37              # unit 0's OUT bridges: 2 x 1.37 um of its top-plate edge, the other units' mean
SUM_COVER = 1.9        # VSS met3 strap above SUM and met1 floor below it: over SUM and both shields (+-0.95)
RING_GAP = 0.6         # the p-tap guard ring round the OTA: its tap this far outside the OTA cell's box
W1, W2 = 0.26, 0.26    # met1 track and met2 stub widths


# ------------------------------------------------------------------ netlists (as circuits/bank.sp, testunit.sp)
# name, kind, W, L, D, G, S  (S on a rail is tied to the device's own body tap)
BANK = [
    ("MR1N", "n", 0.42, 0.15, "RSTB", "RST", "VSS"), ("MR1P", "p", 0.84, 0.15, "RSTB", "RST", "VDD"),
    ("MR2N", "n", 0.42, 0.15, "RSTG", "RSTB", "VSS"), ("MR2P", "p", 0.84, 0.15, "RSTG", "RSTB", "VDD"),
    ("MLIN", "n", 0.42, 0.15, "LOWGB", "LOWG", "VSS"), ("MLIP", "p", 0.84, 0.15, "LOWGB", "LOWG", "VDD"),
    ("MA1N", "n", 0.42, 0.15, "RNG", "LOWGB", "VSS"), ("MA1P", "p", 1.68, 0.15, "NA1", "LOWGB", "VDD"),
    ("MA2N", "n", 0.42, 0.15, "RNG", "REFD", "VSS"), ("MA2P", "p", 1.68, 0.15, "RNG", "REFD", "NA1"),
    ("MD4N", "n", 0.42, 1.0, "REFD", "REFB", "VSS"), ("MD4P", "p", 0.84, 1.0, "REFD", "REFB", "VDD"),
    ("MD1N", "n", 0.42, 1.0, "RNGX", "RNG", "VSS"), ("MD1P", "p", 0.84, 1.0, "RNGX", "RNG", "VDD"),
    ("MD2N", "n", 0.42, 1.0, "RNGD", "RNGX", "VSS"), ("MD2P", "p", 0.84, 1.0, "RNGD", "RNGX", "VDD"),
    ("MB1N", "n", 0.42, 0.15, "REF", "LOWG", "VSS"), ("MB1P", "p", 1.68, 0.15, "NB1", "LOWG", "VDD"),
    ("MB2N", "n", 0.42, 0.15, "REF", "RNGD", "VSS"), ("MB2P", "p", 1.68, 0.15, "REF", "RNGD", "NB1"),
    ("MD3N", "n", 0.42, 1.0, "REFB", "REF", "VSS"), ("MD3P", "p", 0.84, 1.0, "REFB", "REF", "VDD"),
    ("MFN", "n", 1.0, 0.15, "Y", "REF", "OUT"), ("MFP", "p", 2.0, 0.35, "Y", "REFB", "OUT"),
]
TESTU = [
    ("MT1N", "n", 0.42, 0.15, "TESTB", "TEST", "VSS"), ("MT1P", "p", 0.84, 0.15, "TESTB", "TEST", "VDD"),
    ("MA1N", "n", 0.42, 0.15, "GV", "TESTB", "VSS"), ("MA1P", "p", 1.68, 0.15, "NA1", "TESTB", "VDD"),
    ("MA2N", "n", 0.42, 0.15, "GV", "GGD", "VSS"), ("MA2P", "p", 1.68, 0.15, "GV", "GGD", "NA1"),
    ("MD4N", "n", 0.42, 1.0, "GGD", "GGX", "VSS"), ("MD4P", "p", 0.84, 1.0, "GGD", "GGX", "VDD"),
    ("MD1N", "n", 0.42, 1.0, "GVX", "GV", "VSS"), ("MD1P", "p", 0.84, 1.0, "GVX", "GV", "VDD"),
    ("MD2N", "n", 0.42, 1.0, "GVD", "GVX", "VSS"), ("MD2P", "p", 0.84, 1.0, "GVD", "GVX", "VDD"),
    ("MB1N", "n", 0.42, 0.15, "GG", "TEST", "VSS"), ("MB1P", "p", 1.68, 0.15, "NB1", "TEST", "VDD"),
    ("MB2N", "n", 0.42, 0.15, "GG", "GVD", "VSS"), ("MB2P", "p", 1.68, 0.15, "GG", "GVD", "NB1"),
    ("MD3N", "n", 0.42, 1.0, "GGX", "GG", "VSS"), ("MD3P", "p", 0.84, 1.0, "GGX", "GG", "VDD"),
    ("MSV", "n", 1.0, 0.15, "B", "GV", "VTEST"), ("MSG", "n", 1.0, 0.15, "B", "GG", "VSS"),
]
RAIL = {"n": "VSS", "p": "VDD"}


def logic_block(ly, top, devs, x0, y_nrail, n_up, columns, inputs):
    """One row of NMOS, one of PMOS, a met1 track per net in the channel between them, met2 stubs.

    Every device has an x range of its own, so no two stubs ever meet. n_up: the NMOS row is at the bottom
    (tap and VSS rail below it, channel above); otherwise it is mirrored: VSS rail on top, channel below.
    columns: {net: x} of met2 lines that the caller brings into the channel; inputs: nets whose track runs to
    the block's left end, where their port label goes. Returns the track heights and the block's extent."""
    placed = []
    x = x0
    for name, kind, w, l, d, g, s in devs:
        cell, pins = dv.mos(ly, kind, w, l, 1, well=(kind == "n"))
        bb = pins["bbox"]
        ox = x - bb[0]
        placed.append((name, kind, w, l, d, g, s, cell, pins, ox))
        x = ox + bb[2] + 0.5
    x_end = x
    # pins (x only) of every net
    nets = {}

    def add(net, px):
        nets.setdefault(net, []).append(px)
    for name, kind, w, l, d, g, s, cell, pins, ox in placed:
        sx, dx = pins["sd_x"]
        if s != RAIL[kind]:
            add(s, ox + sx)
        add(d, ox + dx)
        add(g, ox + pins["G"][0])
    for net, cx in columns.items():
        add(net, cx)
    for net in inputs:
        add(net, x0 - 1.0)
    # tracks: left-edge packing of the nets' x intervals
    tracks, ntr = dv.pack({net: (min(xs), max(xs)) for net, xs in nets.items()}, 0.6)
    wn = max(w for _, k, w, *_ in devs if k == "n")
    wp = max(w for _, k, w, *_ in devs if k == "p")
    sgn = 1.0 if n_up else -1.0
    y_n = y_nrail + sgn * 0.545                      # NMOS origin (diffusion's lower edge, or upper if mirrored)
    y_t0 = y_n + sgn * (wn + 0.475 + 0.45)           # first track, 0.45 past the highest gate pad
    ty = {net: y_t0 + sgn * k * TRACK for net, k in tracks.items()}
    y_tl = y_t0 + sgn * (ntr - 1) * TRACK
    y_p = y_tl + sgn * (0.45 + wp + 0.475)           # PMOS origin (mirrored when n_up)
    y_prail = y_p + sgn * 0.545
    # devices, rail ties, stubs
    for name, kind, w, l, d, g, s, cell, pins, ox in placed:
        if kind == "n":
            pp = dv.place(top, cell, pins, ox, y_n, mirror_y=not n_up)
        else:
            pp = dv.place(top, cell, pins, ox, y_p, mirror_y=n_up)
        (sx, sy), (dx, dy) = pp["S"][0], pp["D"][0]
        if s == RAIL[kind]:
            dv.wire(top, "met1", sx, sy, sx, pp["B"][1], W1)
        else:
            stub(top, sx, sy, ty[s])
        stub(top, dx, dy, ty[d])
        gx, gy = pp["G"]
        stub(top, gx, gy, ty[g])
    for net, k in tracks.items():
        xs = nets[net]
        dv.wire(top, "met1", min(xs), ty[net], max(xs), ty[net], W1)
    for net in inputs:
        dv.label(top, "met1", x0 - 1.0, ty[net], net)
    # rails (met1) over the body taps, and one nwell over the PMOS row
    xr0, xr1 = x0 - 2.2, max(x_end, max(columns.values()) + 0.6 if columns else x_end)
    dv.wire(top, "met1", xr0, y_nrail, xr1, y_nrail, 0.5)
    dv.wire(top, "met1", xr0, y_prail, xr1, y_prail, 0.5)
    px0 = min(ox + pins["bbox"][0] for _, k, *_, pins, ox in placed if k == "p") - 0.38
    px1 = max(ox + pins["bbox"][2] for _, k, *_, pins, ox in placed if k == "p") + 0.38
    if n_up:
        dv.box(top, "nwell", px0, y_p - wp - 0.38, px1, y_p + 0.75 + 0.38)
    else:
        dv.box(top, "nwell", px0, y_p - 0.75 - 0.38, px1, y_p + wp + 0.38)
    return {"track": ty, "y_nrail": y_nrail, "y_prail": y_prail, "x_end": x_end,
            "y_far": y_prail + sgn * 1.2}


def stub(top, x, y0, y1):
    """met2 from a met1 terminal at (x, y0) to a met1 track at y1."""
    dv.via(top, x, y0, "met1", "met2")
    dv.via(top, x, y1, "met1", "met2")
    dv.wire(top, "met2", x, y0, x, y1, W2)


def load_ota(ly):
    try:
        import ota
    except ModuleNotFoundError as e:
        if e.name != "ota":
            raise
        print("core.py: layout/ota.py not found: the OTA region (120 x 80 um) is left empty")
        return None, None
    return ota.draw_ota(ly)


def build(with_ota=True):
    ly = dv.new_layout()
    top = ly.create_cell("core")
    ota, opins = load_ota(ly) if with_ota else (None, None)
    if not with_ota:
        print("core.py: --no-ota: the OTA region is left empty")
    yc = YC_DEFAULT
    if ota is not None:
        top.insert(dv.db.DCellInstArray(ota.cell_index(), dv.db.DTrans(dv.db.DVector(0, 0))))
        bb = ota.dbbox()
        if bb.right > OTA_W + 1e-6 or bb.top > OTA_H + 1e-6 or bb.left < -1e-6 or bb.bottom < -1e-6:
            print("core.py: warning: the OTA (%.1f x %.1f) overflows its 120 x 80 region" % (bb.width(), bb.height()))
        yc = opins["INN"][1]

    def cx(c):
        return AX + (c + 1) * P

    def cy(r):
        return yc - U / 2 + (r - 2) * P

    # ------------------------------------------------------------------ MIM array
    unit, upins = dv.mim(ly, stub=G / 2 + 0.15)
    dummy, dpins = dv.mim(ly, stub=0.5, tie=True)
    for r in range(-1, 6):
        for c in range(-1, 6):
            ring = r in (-1, 5) or c in (-1, 5)
            mid_dummy = r == 2 and c in (0, 3, 4)
            if ring or mid_dummy:
                dv.place(top, dummy, dpins, cx(c), cy(r))
            else:
                dv.place(top, unit, upins, cx(c), cy(r))
    m = 0.14
    # OUT bottom plates: each unit keeps its own plate; short met3 bridges join them where no Y line runs:
    # along rows 0 and 3 at their lower edge, rows 1 and 4 at their upper edge (the Y lines in the gaps span
    # row 0 to row 1 and row 3 to row 4 between the stubs), one bridge in column 2 across each half's Y line,
    # and unit 0's plate through column 2 to rows 1 and 3. Y over OUT met3 costs ~0.17 fF/um (fringe).
    for r, lower in ((0, True), (1, False), (3, True), (4, False)):
        y0, y1 = (cy(r) - m, cy(r) + 1.5) if lower else (cy(r) + U - 1.5, cy(r) + U + m)
        for c in range(4):
            dv.box(top, "met3", cx(c) + U, y0, cx(c + 1), y1)
    for r in (0, 3):
        dv.box(top, "met3", cx(2) + U / 2 - 0.3, cy(r) + U, cx(2) + U / 2 + 0.3, cy(r + 1))
    # unit 0 (row 2, column 2) joins units (1, 2) and (3, 2) by one bridge each, W0 wide: its two ends give it as
    # much top-plate edge beside OUT met3 beyond its plate as the other 20 units have on average (2.74 um), a
    # fringe that Magic does not extract (layout/figures.py measures it)
    for y0, y1 in ((cy(1) + U, cy(2)), (cy(2) + U, cy(3))):
        dv.box(top, "met3", cx(2) + U / 2 - W0 / 2, y0, cx(2) + U / 2 + W0 / 2, y1)
    # OUT leaves from unit (0, 0)'s lower left: a tongue into the gap, via2, met2 under the dummy ring
    y_out_arr = cy(0) + 0.7
    dv.box(top, "met3", cx(0) - 1.3, cy(0) - m, cx(0), cy(0) + 1.5)
    # VSS plates of the dummies: the ring, and the middle row's dummies joined to it
    t = 0.40  # a dummy's tie widens its plate on its left
    dv.box(top, "met3", cx(-1) - t, cy(-1) - m, cx(5) + U + m, cy(-1) + U + m)
    dv.box(top, "met3", cx(-1) - t, cy(5) - m, cx(5) + U + m, cy(5) + U + m)
    dv.box(top, "met3", cx(-1) - t, cy(-1) - m, cx(-1) + U + m, cy(5) + U + m)
    dv.box(top, "met3", cx(5) - t, cy(-1) - m, cx(5) + U + m, cy(5) + U + m)
    dv.box(top, "met3", cx(-1), cy(2) - m, cx(0) + U + m, cy(2) + U + m)
    dv.box(top, "met3", cx(3) - t, cy(2) - m, cx(5), cy(2) + U + m)
    # test unit's plate B: a tongue above it for the via2 down to the B line
    xb_t = cx(1) + U / 2
    yb_line = cy(2) + U + 0.6
    dv.box(top, "met3", xb_t - 0.5, cy(2) + U, xb_t + 0.5, cy(2) + U + 0.95)
    dv.via(top, xb_t, yb_line, "met2", "met3")
    # Y: top-plate stubs end on met4 lines in the gaps left of each column; the two halves join right
    yb = cy(0) + U + G / 2          # gap between rows 0 and 1
    yt = cy(3) + U + G / 2          # gap between rows 3 and 4
    for c in range(5):
        xg = cx(c) - G / 2
        dv.wire(top, "met4", xg, cy(0) + U / 2, xg, cy(1) + U / 2, 0.3)
        dv.wire(top, "met4", xg, cy(3) + U / 2, xg, cy(4) + U / 2, 0.3)
    xr = cx(5) - G / 2
    dv.wire(top, "met4", cx(0) - G / 2, yt, xr, yt, 0.3)
    dv.wire(top, "met4", xr, yb, xr, yt, 0.3)
    # SUM: unit 0's and the test unit's top plates drop to met2 in the gaps left of them
    for c in (1, 2):
        dv.via(top, cx(c) - G / 2, yc, "met2", "met4", horizontal=True)
    x_sum_end = cx(2) - G / 2 + 0.2
    # shields join the dummies' VSS plate in the gap left of column 0
    for s in (-1, 1):
        dv.via(top, cx(0) - G / 2, yc + s * 0.75, "met2", "met3", horizontal=True)

    # ------------------------------------------------------------------ switches next to the array
    x_out = AX - 4.5
    # the two switches at SUM: li-only strips, source contacted at its top end and drain at its bottom end,
    # so SUM and OUT (or Y) metal never run side by side (0.19 fF of SUM-OUT with full met1 strips)
    cs, ps = dv.nfet(ly, 1.0, 0.15, m1=False)                 # XMRS: reset switch SUM-OUT
    y0s = yc - 1.5 - 1.0 - 0.475
    xs_org = x_out + ps["sd_x"][1]
    prs = dv.place(top, cs, ps, xs_org, y0s, mirror_x=True)
    cg, pg = dv.nfet(ly, 2.0, 0.35, m1=False)                 # XMRG: range switch Y-SUM
    y0g = yc - 1.5 - 2.0 - 0.475
    xg_org = prs["bbox"][0] - 0.8 - pg["bbox"][0]
    prg = dv.place(top, cg, pg, xg_org, y0g, mirror_x=True)
    x_y = prg["D"][0][0]
    for pp in (prs, prg):
        sx = pp["S"][0][0]
        sy = pp["strip"][1] - 0.175
        dv.via(top, sx, sy, "li", "met1")
        dv.wire(top, "met1", sx, sy, sx, yc, W1)            # source up to SUM, under the lower shield
        dv.via(top, sx, yc, "met1", "met2")
        pp["D"] = [(pp["D"][0][0], pp["strip"][0] + 0.175)]
        dv.via(top, pp["D"][0][0], pp["D"][0][1], "li", "met1")
    col = {"OUT": x_out, "RSTG": prs["G"][0], "Y": x_y, "RNG": prg["G"][0]}

    # ------------------------------------------------------------------ bank logic below, test logic above
    y_bank_vss = yc - 5.5
    bank = logic_block(ly, top, BANK, X_LOGIC, y_bank_vss, False, col, ["RST", "LOWG"])
    tr = bank["track"]
    for pp in (prs, prg):
        bx, by = pp["B"]
        dv.wire(top, "met1", bx, by, bx, y_bank_vss, W1)    # switch body taps onto the VSS rail
    # gates down from the switches
    for pp, net in ((prs, "RSTG"), (prg, "RNG")):
        gx, gy = pp["G"]
        stub(top, gx, gy, tr[net])
    # OUT column: XMRS drain, the OUT track, the array's OUT, the line to the OTA
    y_ob = min(bank["y_far"] - 1.0, yb - 1.5)
    dx_, dy_ = prs["D"][0]
    dv.via(top, dx_, dy_, "met1", "met2")
    dv.wire(top, "met2", x_out, dy_, x_out, y_ob, W2)
    dv.via(top, x_out, tr["OUT"], "met1", "met2")
    x_outvia = cx(0) - 0.95
    dv.via(top, x_outvia, y_out_arr, "met2", "met3", horizontal=True)
    dv.wire(top, "met2", x_out, y_out_arr, x_outvia, y_out_arr, 0.3)
    dv.wire(top, "met2", x_out, y_ob, x_out, y_out_arr, W2)
    dv.via(top, x_out, y_ob, "met2", "met3")
    dv.label(top, "met2", x_out, y_ob + 1.0, "OUT")
    # Y column: XMRG drain, the Y track, the array's Y (met4 over the ring)
    dx_, dy_ = prg["D"][0]
    dv.via(top, dx_, dy_, "met1", "met2")
    dv.wire(top, "met2", x_y, dy_, x_y, yb, W2)
    dv.via(top, x_y, tr["Y"], "met1", "met2")
    dv.via(top, x_y, yb, "met2", "met4")
    dv.wire(top, "met4", x_y, yb, xr, yb, 0.3)

    y_test_vss = yc + 2.3
    x_b = AX - 4.5
    test = logic_block(ly, top, TESTU, X_LOGIC, y_test_vss, True, {"B": x_b}, ["TEST", "VTEST"])
    dv.wire(top, "met2", x_b, yb_line, xb_t, yb_line, 0.3)
    dv.wire(top, "met2", x_b, yb_line, x_b, test["track"]["B"], W2)
    dv.via(top, x_b, test["track"]["B"], "met1", "met2")
    if test["x_end"] > x_b - 1.0 or bank["x_end"] > col["RNG"] - 1.0:
        print("core.py: warning: a logic block runs into the switch columns")

    # ------------------------------------------------------------------ SUM and its shields
    x_sum0 = opins["INN"][0] if ota is not None else OTA_W
    dv.wire(top, "met2", x_sum0, yc, x_sum_end, yc, 0.4)
    x_sh0 = OTA_W + 1.0
    for s in (-1, 1):
        dv.wire(top, "met2", x_sh0, yc + s * 0.75, x_sum_end + 0.5, yc + s * 0.75, 0.4)
    dv.label(top, "met2", OTA_W + 1.5, yc, "PD")
    # cover: a VSS met3 strap above SUM and its shields from the OTA's edge into the dummy ring's plate, and a
    # VSS met1 floor below them, so that no wire drawn across the core later sees SUM. The floor gives way only
    # to the two switch sources' met1 risers into SUM; via2 and via1 tie strap and floor to the shields.
    h = SUM_COVER / 2
    dv.box(top, "met3", OTA_W - 0.4, yc - h, AX - 0.4 + 0.5, yc + h)
    risers = sorted(pp["S"][0][0] for pp in (prs, prg))
    keep = 0.5                           # a riser's via1 pad (0.18) and met1 spacing (0.14), with margin
    floor = [(OTA_W + 0.2, risers[0] - keep)]
    floor += [(a + keep, b - keep) for a, b in zip(risers, risers[1:]) if b - a > 2 * keep + 0.5]
    floor.append((risers[-1] + keep, AX - 0.4))
    for xa, xb in floor:
        dv.box(top, "met1", xa, yc - h, xb, yc + h)
    def ties(xa, xb):
        """x on the 5 nm grid, every 8 um or less from xa to xb (the middle if shorter)."""
        n = int((xb - xa) / 8.0)
        return [round((xa + (xb - xa) * (k + 0.5) / (n + 1)) * 200) / 200.0 for k in range(n + 1)]
    for xt in ties(x_sh0 + 0.5, AX - 1.5):
        if min(abs(xt - r) for r in risers) > 1.0:
            for sgn in (-1, 1):
                dv.via(top, xt, yc + sgn * 0.75, "met2", "met3", horizontal=True)
    for xa, xb in floor:
        for xt in ties(max(xa, x_sh0 + 0.5), xb):
            for sgn in (-1, 1):
                dv.via(top, xt, yc + sgn * 0.75, "met1", "met2", horizontal=True)
    # shields to the block rails through met2 risers and via1 (left end, and halfway)
    for xk in (X_LOGIC - 0.6, (X_LOGIC + col["RNG"]) / 2):
        for ys, yr in ((yc - 0.75, y_bank_vss), (yc + 0.75, y_test_vss)):
            dv.wire(top, "met2", xk, ys, xk, yr, W2)
            dv.via(top, xk, yr, "met1", "met2", horizontal=True)

    # ------------------------------------------------------------------ supplies: met3 buses, left straps
    y_lo = min(-3.0, cy(-1) - 3.0, y_ob - 3.0)
    y_hi = max(OTA_H + 3.0, cy(5) + U + 3.0, test["y_far"] + 3.0)
    x_l = -6.0
    x_r = cx(5) + U + 2.0
    vss_lo, vdd_lo = y_lo - 2.5, y_lo
    vdd_hi, vss_hi = y_hi, y_hi + 2.5
    dv.wire(top, "met3", x_l - 2.5, vss_lo, x_r, vss_lo, 1.5)
    dv.wire(top, "met3", x_l, vdd_lo, AX - 8.0, vdd_lo, 1.5)
    dv.wire(top, "met3", x_l, vdd_hi, AX - 8.0, vdd_hi, 1.5)
    dv.wire(top, "met3", x_l - 2.5, vss_hi, AX - 8.0, vss_hi, 1.5)
    dv.wire(top, "met3", x_l - 2.5, vss_lo, x_l - 2.5, vss_hi, 1.5)
    dv.wire(top, "met3", x_l, vdd_lo, x_l, vdd_hi, 1.5)
    dv.label(top, "met3", x_l - 2.5, vss_lo, "VSS")
    dv.label(top, "met3", x_l, vdd_lo, "VDD")
    # the dummies' VSS ring onto the lower VSS bus
    dv.wire(top, "met3", cx(2) + U / 2, vss_lo, cx(2) + U / 2, cy(-1), 3.0)
    # block rails to the buses: met2 columns at the blocks' left end
    xv, xd = X_LOGIC - 1.9, X_LOGIC - 1.25
    for (x, yr, yb_) in ((xv, bank["y_nrail"], vss_lo), (xd, bank["y_prail"], vdd_lo),
                         (xv, test["y_nrail"], vss_hi), (xd, test["y_prail"], vdd_hi)):
        dv.wire(top, "met2", x, yr, x, yb_, W2)
        dv.via(top, x, yr, "met1", "met2")
        dv.via(top, x, yb_, "met2", "met3")

    # ------------------------------------------------------------------ the OTA's pins
    if ota is not None:
        xo, yo = opins["OUT"]
        if yo > yc - 2.0:
            print("core.py: warning: the OTA's OUT pin is not below INN; OUT is routed across the SUM line")
        xk = OTA_W + 0.9
        dv.wire(top, "met2", xo, yo, xk, yo, W2)
        dv.via(top, xk, yo, "met2", "met3")
        dv.wire(top, "met3", xk, yo, xk, y_ob, 0.5)
        dv.wire(top, "met3", xk, y_ob, x_out, y_ob, 0.5)
        for net, yb_ in (("VDD", vdd_lo), ("VSS", vss_lo)):
            x, y = opins[net]
            dv.wire(top, "met2", x, y, x, yb_, W2)
            dv.via(top, x, yb_, "met2", "met3")
        for net, lab in (("INP", "VREF"), ("IB", "IB"), ("IB_REF", "IB_REF")):
            x, y = opins[net]
            dv.wire(top, "met2", x, y, -1.0 - RING_GAP, y, W2)
            dv.label(top, "met2", -1.0 - RING_GAP, y, lab)
        # p-tap guard ring on VSS round the OTA: between the input pair's wells (at the OTA's right edge) and the
        # RST and TEST inverters 7 um away, it takes the substrate current of their edges to VSS. Its met1 meets
        # the SUM floor on the right and the OTA's VSS line (via1) at the bottom; only met2 crosses it.
        ring = dv.ptap_ring(top, bb.left - RING_GAP - 0.41, bb.bottom - RING_GAP - 0.41, bb.right + RING_GAP + 0.41,
                            bb.top + RING_GAP + 0.41)
        dv.via(top, opins["VSS"][0], ring[1], "met1", "met2")
    else:
        dv.wire(top, "met3", x_out, y_ob, OTA_W + 0.9, y_ob, 0.5)
    return ly


def main(argv):
    with_ota = "--no-ota" not in argv
    out = os.path.join(ROOT, "build", "layout", "core.gds")
    if "--out" in argv:
        out = argv[argv.index("--out") + 1]
    os.makedirs(os.path.dirname(out), exist_ok=True)
    ly = build(with_ota)
    ly.write(out)
    print("core.py: wrote %s" % out)


if __name__ == "__main__":
    main(sys.argv[1:])
