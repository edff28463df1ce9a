"""OTA layout (circuits/ota.sp) for layout/core.py: draw_ota(layout) -> (cell, pins); doc/layout.md.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import devices as dv  # noqa: E402

SUPPLY = ("VDD", "VSS")
Y_INN = 40.0        # the SUM line's height in core.py, at the least
X_LEFT = 0.4        # left-edge pins (INP, IB): met2 pad 0.27..0.53
X_RIGHT = 119.6     # right-edge pins (INN, OUT): met2 pad to 119.73
CELL_GAP = 0.5      # between device cells in a row (bbox to bbox, implants meeting)
WELL_GAP = 2.5      # between groups of different wells or kinds: nwell 1.27 apart at 0.3 past each bbox
WELL_M = 0.3        # nwell past a PMOS group's bbox (0.43 past its diffusion and tap, 0.38 needed)
PITCH = 0.46        # channel track pitch: met1 0.26, 0.2 apart; a stub's via pad leaves 0.15
TRK0 = 0.925        # first track from the facing row's widest diffusion: its gate pad and via pad, 0.32 clear
HALF_GAP = 0.8      # between the two halves of a channel: the stubs' via pads of both halves 0.44 apart
DR_GAP = 2.0        # bbox to bbox between double rows: nwells 1.4 apart, nwell to NMOS well clear
COL_GAP = 1.0       # met3 columns: 0.5 pads, 0.5 apart
STUB_KEEP = 0.6     # a column's met2 pad (0.37 long) keeps 0.14 from any stub in the channel it drops into
QUAD_KEEP = 0.8     # a column that crosses a device row keeps its 0.5 pads this far left of the pair's cells


# ---------------------------------------------------------------------------------------- the device table
# Every schematic device of circuits/ota.sp: W and L as in the schematic, and how it is drawn: segments x fingers,
# each finger W / (segments x fingers) wide. A size change is one edit here (LVS compares sizes with ota.sp).
SIZE = {
    #        W      L    seg  nf
    "XM0":  (8.0,   2.0,  1,  2),   # bias diode
    "XM1":  (70.0,  2.0,  2,  4),   # tail: one half beside each row of the pair
    "XM2":  (8.0,   2.0,  1,  2),   # leg into the NMOS cascode bias
    "XM3":  (8.0,   2.0,  1,  2),   # leg into the NMOS sink bias
    "XM4":  (160.0, 0.5,  4,  4),   # pair (INP): two segments in each row of the quad
    "XM5":  (160.0, 0.5,  4,  4),   # pair (INN)
    "XM6":  (30.0,  8.0,  2,  2),   # sink (f1), ABBA with XM7: 2-finger segments, each finger within LU.2's 15 um of its tap
    "XM7":  (30.0,  8.0,  2,  2),   # sink (f2)
    "XM8":  (20.0,  1.0,  1,  4),   # NMOS cascode (f1 side)
    "XM9":  (20.0,  1.0,  1,  4),   # NMOS cascode (OUT side)
    "XM10": (8.0,   1.0,  2,  1),   # PMOS top (t1), ABBA with XM11
    "XM11": (8.0,   1.0,  2,  1),   # PMOS top (t2)
    "XM12": (20.0,  1.0,  1,  4),   # PMOS cascode (g)
    "XM13": (20.0,  1.0,  1,  4),   # PMOS cascode (OUT)
    "XM14": (20.0,  1.0,  1,  4),   # sink-bias cascode
    "XM15": (6.0,   8.0,  1,  1),   # sink bias
    "XM16": (1.2,   8.0,  1,  1),   # cascode-bias diode
    "XM17": (6.0,   8.0,  1,  1),   # leg out of the PMOS cascode bias
    "XM18": (20.0,  1.0,  1,  10),  # PMOS cascode replica: 10 x 2 keeps the top double row low
    "XM19": (8.0,   4.0,  1,  4),   # triode under XM18: 4 x 2 um fingers, the height of XM18's
    "XM20": (4.0,   2.0,  1,  1),   # booster 1 tail
    "XM21": (4.0,   1.0,  1,  1),   # booster 1 input (f1)
    "XM22": (4.0,   1.0,  1,  1),   # booster 1 reference (nbr)
    "XM23": (1.0,   2.0,  1,  1),   # booster 1 load diode
    "XM24": (1.0,   2.0,  1,  1),   # booster 1 load
    "XMC1": (7.0,   7.0,  1,  2),   # booster 1 compensation: MOS capacitor on b1, 2 x 3.5 um fingers
    "XM25": (4.0,   2.0,  1,  1),   # booster 2 tail
    "XM26": (4.0,   1.0,  1,  1),   # booster 2 input (f2)
    "XM27": (4.0,   1.0,  1,  1),   # booster 2 reference (nbr)
    "XM28": (1.0,   2.0,  1,  1),   # booster 2 load diode
    "XM29": (1.0,   2.0,  1,  1),   # booster 2 load
    "XMC2": (7.0,   7.0,  1,  2),   # booster 2 compensation: MOS capacitor on b2, 2 x 3.5 um fingers
    "XM30": (8.0,   2.0,  1,  2),   # fold-reference diode on IB_REF
    "XM31": (8.0,   2.0,  1,  2),   # leg into the replica cascode-bias diode
    "XM32": (8.0,   2.0,  1,  2),   # leg into the replica sink stack
    "XM33": (1.35,  8.0,  1,  1),   # replica of XM16
    "XM34": (20.0,  1.0,  1,  4),   # replica of XM14
    "XM35": (6.0,   8.0,  1,  1),   # replica of XM15
}
KIND = dict({"XM%d" % k: "n" for k in (6, 7, 8, 9, 14, 15, 16, 17, 23, 24, 28, 29, 33, 34, 35)}, XMC1="n", XMC2="n")


def finger(name):
    """Width of one finger of a device's drawn segments (on the 5 nm grid)."""
    w, l, nseg, nf = SIZE[name]
    f = round(w / (nseg * nf), 4)
    if abs(f * 200 - round(f * 200)) > 1e-6:
        raise SystemExit("ota.py: %s's finger %g um (W %g in %d x %d) is off the 5 nm grid" % (name, f, w, nseg, nf))
    return f


def seg(name, d, g, s):
    """One drawn segment of a schematic device, sized from SIZE (LVS merges segments and fingers)."""
    w, l, nseg, nf = SIZE[name]
    return dict(name=name, kind=KIND.get(name, "p"), w=finger(name), l=l, nf=nf, D=d, G=g, S=s, dummy=False)


def dummy(like, nf, rail):
    """A matching dummy with the fingers of device `like`: gate, source and drain on the row's rail (LVS drops it)."""
    return dict(name="dummy", kind=KIND.get(like, "p"), w=finger(like), l=SIZE[like][1], nf=nf, D=rail, G=rail,
                S=rail, dummy=True)


def group(kind, rail, cells, x0=None, x1=None, rail_to=None):
    """Cells side by side on one rail (and for PMOS one nwell on that net), starting at x0 or ending at x1.
    rail_to: (x0, x1) of the rail where it must reach further than the cells (None: the cells' own end), so that
    a rail above can drop its column onto it."""
    return dict(kind=kind, rail=rail, cells=cells, x0=x0, x1=x1, rail_to=rail_to)


# ---------------------------------------------------------------------------------------- the floor plan
# Input pair: 4 segments per side (SIZE), ABBA below the channel and BAAB above it: a 2 x 4 common-centroid quad,
# centroids of A and B both at its middle. Two-finger dummies of the pair's fingers at the row ends, on the tail.
def _pair(order):
    cells = [dummy("XM4", 2, "tail")]
    for c in order:
        cells.append(seg("XM4", "f1", "INP", "tail") if c == "A" else seg("XM5", "f2", "INN", "tail"))
    cells.append(dummy("XM4", 2, "tail"))
    return cells


# Sinks ABBA (two segments each) with dummies of their size on VSS; PMOS tops ABBA with dummies on VDD.
SINKS = ([dummy("XM6", 1, "VSS")] +
         [seg("XM6", "f1", "vbn", "VSS") if c == "A" else seg("XM7", "f2", "vbn", "VSS") for c in "ABBA"] +
         [dummy("XM6", 1, "VSS")])
TOPS = ([dummy("XM10", 1, "VDD")] +
        [seg("XM10", "t1", "g", "VDD") if c == "A" else seg("XM11", "t2", "g", "VDD") for c in "ABBA"] +
        [dummy("XM10", 1, "VDD")])

# The PMOS mirror row beside the pair: the fold reference's diode XM30 and its legs XM31, XM32 (on IB_REF), then
# the boosters' tails XM20, XM25, the trimmed bias diode XM0, its legs XM2, XM3 and the tail's first half (on IB).
MIRROR = [
    seg("XM32", "vbr", "IB_REF", "VDD"),
    seg("XM31", "vcr", "IB_REF", "VDD"),
    seg("XM30", "IB_REF", "IB_REF", "VDD"),
    seg("XM20", "bt1", "IB", "VDD"),
    seg("XM25", "bt2", "IB", "VDD"),
    seg("XM2", "vcn", "IB", "VDD"),
    seg("XM3", "vbn", "IB", "VDD"),
    seg("XM0", "IB", "IB", "VDD"),
    seg("XM1", "tail", "IB", "VDD"),
]
X_PAIR1 = 117.2     # the pair's right end: INN's track runs from it to the right-edge pin


def plan():
    """Double rows, bottom to top: (up row groups, down row groups). Up rows sit below their channel."""
    # bottom: the output branch. OUT stays in this channel, 26 um below INN. The bottom rails carry the VDD and
    # VSS pins; the mirror row's VDD rail above reaches over the tops' rail, so that it can drop a column onto it.
    B = (
        [group("p", "VDD", TOPS, x0=1.5, rail_to=(0.9, None)),
         group("n", "VSS", SINKS, x1=X_PAIR1, rail_to=(None, X_PAIR1))],
        [group("p", "VDD", [seg("XM12", "g", "vcp", "t1"),
                            seg("XM13", "OUT", "vcp", "t2")], x0=1.5),   # over the tops: g, t1, t2 short
         group("n", "VSS", [seg("XM8", "g", "b1", "f1"),
                            seg("XM9", "OUT", "b2", "f2")], x0=72.0)],   # over the sinks: f1, f2 short
    )
    # middle: the pair at the right end (INN's track runs 2.4 um to its pin), the tail's halves 10 um left of it,
    # the boosters (own nwells on bt1, bt2) between the bias legs that feed them and the fold nodes they hold
    C = (
        [group("p", "VDD", MIRROR, x1=X_PAIR1 - 34.0, rail_to=(1.5, None)),   # reaches over the tops' rail
         group("p", "tail", _pair("ABBA"), x1=X_PAIR1)],
        [group("p", "bt1", [seg("XM21", "b1", "f1", "bt1"),
                            seg("XM22", "bd1", "nbr", "bt1")], x0=45.0),
         group("p", "bt2", [seg("XM26", "b2", "f2", "bt2"),
                            seg("XM27", "bd2", "nbr", "bt2")], x0=53.5),
         group("p", "VDD", [seg("XM1", "tail", "IB", "VDD")], x1=X_PAIR1 - 34.0),
         group("p", "tail", _pair("BAAB"), x1=X_PAIR1)],
    )
    # top: the biases, the fold reference's NMOS replica (left of them, a DC level: no quad) and the boosters'
    # NMOS loads, over the VSS rail of the sinks so that their rail drops straight onto it; XM18 in 2 um fingers
    # (SIZE) keeps the OTA under 80 um tall
    T = (
        [group("n", "VSS", [seg("XM33", "vcr", "vcr", "VSS"),
                            seg("XM34", "vbr", "vcr", "nbr"),
                            seg("XM35", "nbr", "vbr", "VSS"),
                            seg("XM15", "nbs", "vbn", "VSS"),
                            seg("XM17", "vcp", "vbn", "VSS"),
                            seg("XM14", "vbn", "vcn", "nbs"),
                            seg("XM16", "vcn", "vcn", "VSS"),
                            seg("XM23", "bd1", "bd1", "VSS"),
                            seg("XM24", "b1", "bd1", "VSS"),
                            seg("XMC1", "VSS", "b1", "VSS"),
                            seg("XM28", "bd2", "bd2", "VSS"),
                            seg("XM29", "b2", "bd2", "VSS"),
                            seg("XMC2", "VSS", "b2", "VSS")], x1=110.0)],
        [group("p", "VDD", [seg("XM18", "vcp", "vcp", "py"),
                            seg("XM19", "py", "vcp", "VDD")], x0=30.0)],
    )
    return [B, C, T]


# Pins that leave a channel at an edge: net -> (double row, half, x)
EDGE = {"INN": (1, "lo", X_RIGHT), "OUT": (0, "hi", X_RIGHT), "INP": (1, "lo", X_LEFT), "IB": (1, "hi", X_LEFT),
        "IB_REF": (1, "hi", X_LEFT)}
# Nets on tracks of their own next to their row, in this order, in each half-channel (None: a track left empty).
# INN first: its stubs cross nothing. In the pair's channel the fold nodes follow INP in mirrored order (f1
# nearer the row below, f2 nearer the row above), so f1 and f2 cross the same tracks, once each, and an empty
# track between them keeps their coupling low.
FIRST = {(1, "lo"): ["INN", "INP", "f1", None, "f2", None], (1, "hi"): ["INN", "INP", "f2", None, "f1", None]}


# ---------------------------------------------------------------------------------------- placement in x
class Row:
    def __init__(self, ly, groups, down):
        self.down = down
        self.groups = []
        for g in groups:
            cells = []
            for s in g["cells"]:
                cell, pins = dv.mos(ly, s["kind"], s["w"], s["l"], s["nf"], well=False)
                cells.append((s, cell, pins))
            width = sum(p["bbox"][2] - p["bbox"][0] for _, _, p in cells) + CELL_GAP * (len(cells) - 1)
            x = g["x0"] if g["x0"] is not None else g["x1"] - width
            placed = []
            for s, cell, pins in cells:
                ox = x - pins["bbox"][0]
                placed.append((s, cell, pins, ox))
                x = ox + pins["bbox"][2] + CELL_GAP
            self.groups.append(dict(g, placed=placed, xa=placed[0][3] + placed[0][2]["bbox"][0],
                                    xb=x - CELL_GAP))
        self.wmax = max(s["w"] for g in self.groups for s, *_ in g["placed"])

    def stubs(self):
        """(x, net, kind, cell index, terminal) of every terminal that goes to the channel."""
        out = []
        for gi, g in enumerate(self.groups):
            for ci, (s, cell, pins, ox) in enumerate(g["placed"]):
                if s["dummy"]:
                    continue
                xs = [ox + x for x in pins["sd_x"]]
                src, drn = xs[0::2], xs[1::2]
                if s["S"] == g["rail"]:
                    if g["rail"] not in SUPPLY:
                        out.append((src[0], s["S"], (gi, ci, "S", 0)))
                else:
                    out += [(x, s["S"], (gi, ci, "S", k)) for k, x in enumerate(src)]
                if not (s["D"] == g["rail"] and g["rail"] in SUPPLY):
                    out += [(x, s["D"], (gi, ci, "D", k)) for k, x in enumerate(drn)]
                out.append((ox + pins["G"][0], s["G"], (gi, ci, "G", 0)))
        return out


def _check_overlap(rows):
    for r in rows:
        for a, b in zip(r.groups, r.groups[1:]):
            if b["xa"] - a["xb"] < WELL_GAP - 1e-6:
                raise SystemExit("ota.py: groups overlap or sit too close in a row: %.2f .. %.2f"
                                 % (a["xb"], b["xa"]))
        if r.groups[0]["xa"] < 0.3 or r.groups[-1]["xb"] > 119.5:
            raise SystemExit("ota.py: a row leaves the OTA region: %.2f .. %.2f"
                             % (r.groups[0]["xa"], r.groups[-1]["xb"]))


# ---------------------------------------------------------------------------------------- columns and tracks
def _choose_x(target, lo, hi, avoid, taken, forbid=()):
    """The x nearest target in [lo, hi], STUB_KEEP from every x in avoid, COL_GAP from every taken x, and outside
    every (x0, x1) in forbid."""
    step = 0.05
    for k in range(0, 4000):
        for sgn in (1, -1):
            x = round(target + sgn * k * step, 3)
            if x < lo or x > hi or any(a <= x <= b for a, b in forbid):
                continue
            if any(abs(x - a) < STUB_KEEP for a in avoid):
                continue
            if any(abs(x - t) < COL_GAP for t in taken):
                continue
            return x
    raise SystemExit("ota.py: no room for a column near x = %.2f" % target)


# ---------------------------------------------------------------------------------------- drawing
def _stub(cell, x, y0, y1):
    """met2 from a met1 terminal at (x, y0) to a met1 track at y1."""
    dv.via(cell, x, y0, "met1", "met2")
    dv.via(cell, x, y1, "met1", "met2")
    dv.wire(cell, "met2", x, y0, x, y1, 0.26)


def draw_ota(ly, name="ota"):
    cell = ly.create_cell(name)
    drs = [(Row(ly, up, False), Row(ly, dn, True)) for up, dn in plan()]
    _check_overlap([r for dr in drs for r in dr])

    # half-channels: (double row, "lo" for the row below, "hi" for the row above)
    halves = {}
    for i, (up, dn) in enumerate(drs):
        halves[(i, "lo")] = up.stubs()
        halves[(i, "hi")] = dn.stubs()
    avoid = {i: [x for h in ("lo", "hi") for x, *_ in halves[(i, h)]] for i in range(len(drs))}
    where = {}
    for key, st in halves.items():
        for x, net, _ in st:
            where.setdefault(net, {}).setdefault(key, []).append(x)
    for net, (i, h, x) in EDGE.items():
        where.setdefault(net, {}).setdefault((i, h), [])

    # met3 columns: one per net that lives in more than one half-channel. A column that joins two double rows
    # crosses the device rows between them: none may cross the input pair's quad (its gates are INP and INN),
    # so such columns keep left of it (right of it, they would cross INN's track to its pin)
    pair = [g for g in drs[1][0].groups if g["rail"] == "tail"][0]
    quad = [(pair["xa"] - QUAD_KEEP, 120.0)]
    columns, taken = {}, []
    for net in sorted(where, key=lambda n: -len(where[n])):
        keys = sorted(where[net])
        if len(keys) < 2:
            continue
        xs = sorted(x for k in keys for x in where[net][k])
        target = xs[len(xs) // 2]
        av = [a for i in {k[0] for k in keys} for a in avoid[i]]
        x = _choose_x(target, 1.2, 118.6, av, taken, quad if len({k[0] for k in keys}) > 1 else ())
        taken.append(x)
        columns[net] = (x, keys)

    # tracks per half-channel
    tracks = {}
    for key in halves:
        span = {}
        for net, per in where.items():
            if key not in per:
                continue
            xs = list(per[key])
            if net in columns:
                xs.append(columns[net][0])
            if net in EDGE and EDGE[net][:2] == key:
                xs.append(EDGE[net][2])
            span[net] = (min(xs), max(xs))
        tracks[key] = (dv.pack(span, 0.8, FIRST.get(key, ["INN"])), span)

    # heights: bottom rails near y = 1.25; channel C's first track (INN) at Y_INN or above
    ys = []
    base = 1.8
    for i, (up, dn) in enumerate(drs):
        (tlo, nlo), _ = tracks[(i, "lo")]
        (thi, nhi), _ = tracks[(i, "hi")]
        if i == 1:
            # INN at Y_INN, or higher when the bottom double row needs the room (core.py follows the pin)
            base = max(base, Y_INN - TRK0 - up.wmax)
        y0 = base + up.wmax + TRK0
        ylo = {n: y0 + k * PITCH for n, k in tlo.items()}
        yhi0 = y0 + max(nlo - 1, 0) * PITCH + HALF_GAP + max(nhi - 1, 0) * PITCH
        yhi = {n: yhi0 - k * PITCH for n, k in thi.items()}
        top = yhi0 + TRK0 + dn.wmax
        ys.append(dict(base=base, top=top, lo=ylo, hi=yhi))
        base = top + 0.875 + DR_GAP + 0.875
    if ys[-1]["top"] + 0.875 + WELL_M > 80.0 - 1e-6:
        raise SystemExit("ota.py: the OTA is %.2f um tall, over 80" % (ys[-1]["top"] + 0.875 + WELL_M))

    rails = []   # (net, y, x0, x1)
    for i, (up, dn) in enumerate(drs):
        for row, yrow, key in ((up, ys[i]["base"], (i, "lo")), (dn, ys[i]["top"], (i, "hi"))):
            ytr = ys[i]["lo"] if key[1] == "lo" else ys[i]["hi"]
            for gi, g in enumerate(row.groups):
                bb = None
                y_tap = None
                for ci, (s, c, pins, ox) in enumerate(g["placed"]):
                    pp = dv.place(cell, c, pins, ox, yrow, mirror_y=row.down)
                    y_tap = pp["B"][1]
                    b = pp["bbox"]
                    bb = b if bb is None else (min(bb[0], b[0]), min(bb[1], b[1]), max(bb[2], b[2]),
                                               max(bb[3], b[3]))
                    ties = []
                    if s["dummy"]:
                        ties = pp["S"] + pp["D"] + [pp["G"]]
                    else:
                        if s["S"] == g["rail"]:
                            ties = list(pp["S"])
                        if s["D"] == g["rail"] and g["rail"] in SUPPLY:
                            ties += list(pp["D"])     # a MOS capacitor: drain on the rail too
                    for (x, y) in ties:
                        dv.wire(cell, "met1", x, y, x, y_tap, 0.26)
                    if s["dummy"]:
                        continue
                    for k, (x, y) in enumerate(pp["S"]):
                        if s["S"] == g["rail"] and (g["rail"] in SUPPLY or k > 0):
                            continue
                        _stub(cell, x, y, ytr[s["S"]])
                    for (x, y) in pp["D"]:
                        if not (s["D"] == g["rail"] and g["rail"] in SUPPLY):
                            _stub(cell, x, y, ytr[s["D"]])
                    gx, gy = pp["G"]
                    _stub(cell, gx, gy, ytr[s["G"]])
                x0, x1 = (bb[0] + 0.1, bb[2] - 0.1)
                if g["rail_to"]:
                    x0 = x0 if g["rail_to"][0] is None else g["rail_to"][0]
                    x1 = x1 if g["rail_to"][1] is None else g["rail_to"][1]
                dv.wire(cell, "met1", x0, y_tap, x1, y_tap, 0.5)
                rails.append((g["rail"], y_tap, x0, x1))
                if g["kind"] == "p":
                    dv.box(cell, "nwell", bb[0] - WELL_M, bb[1] - WELL_M, bb[2] + WELL_M, bb[3] + WELL_M)

    # tracks (met1), column drops and columns (met3), edge pins (met2 pads)
    pins = {}
    for key, ((tr, n), span) in tracks.items():
        i, h = key
        ytr = ys[i]["lo"] if h == "lo" else ys[i]["hi"]
        for net, (lo, hi) in span.items():
            y = ytr[net]
            if hi - lo < 0.4:
                lo, hi = lo - 0.2, hi + 0.2
            dv.wire(cell, "met1", lo, y, hi, y, 0.26)
            if net in EDGE and EDGE[net][:2] == key:
                x = EDGE[net][2]
                dv.via(cell, x, y, "met1", "met2", horizontal=True)
                pins[net] = (x, y)
    for net, (x, keys) in columns.items():
        yy = []
        for (i, h) in keys:
            y = (ys[i]["lo"] if h == "lo" else ys[i]["hi"])[net]
            dv.via(cell, x, y, "met1", "met3", horizontal=True)
            yy.append(y)
        dv.wire(cell, "met3", x, min(yy), x, max(yy), 0.3)

    # supplies: the bottom rails carry the pins; every other rail drops a met3 column onto one below it
    for net in SUPPLY:
        rs = sorted([r for r in rails if r[0] == net], key=lambda r: r[1])
        bottom = rs[0]
        for r in rs[1:]:
            below = [b for b in rs if b[1] < r[1] - 1e-6 and min(b[3], r[3]) - max(b[2], r[2]) > 2.0]
            if not below:
                raise SystemExit("ota.py: the %s rail at y %.1f has no rail below it to drop onto" % (net, r[1]))
            b = below[0]
            lo, hi = max(b[2], r[2]) + 0.5, min(b[3], r[3]) - 0.5
            x = _choose_x((lo + hi) / 2, lo, hi, [], taken)
            taken.append(x)
            dv.via(cell, x, r[1], "met1", "met3", horizontal=True)
            dv.via(cell, x, b[1], "met1", "met3", horizontal=True)
            dv.wire(cell, "met3", x, b[1], x, r[1], 0.3)
        x = _choose_x(bottom[2] + 1.0, bottom[2] + 0.5, bottom[3] - 0.5, [], taken)
        taken.append(x)
        dv.via(cell, x, bottom[1], "met1", "met2")
        pins[net] = (x, bottom[1])

    bb = cell.dbbox()
    if bb.left < -1e-6 or bb.bottom < -1e-6 or bb.right > 120.0 + 1e-6 or bb.top > 80.0 + 1e-6:
        raise SystemExit("ota.py: the OTA's box (%.2f, %.2f)..(%.2f, %.2f) leaves its 120 x 80 region"
                         % (bb.left, bb.bottom, bb.right, bb.top))
    return cell, pins


def main(argv):
    """Alone, for its own DRC and LVS: build/ota/ota.gds with the pins labelled (top cell ota)."""
    ly = dv.new_layout()
    cell, pins = draw_ota(ly)
    for net, (x, y) in pins.items():
        dv.label(cell, "met2", x, y, net)
    out = argv[0] if argv else os.path.join(os.path.dirname(HERE), "build", "ota", "ota.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    ly.write(out)
    bb = cell.dbbox()
    print("ota.py: wrote %s (%.1f x %.1f um); pins %s" % (out, bb.width(), bb.height(),
                                                          ", ".join("%s (%.2f, %.2f)" % (n, *p)
                                                                    for n, p in sorted(pins.items()))))


if __name__ == "__main__":
    main(sys.argv[1:])
