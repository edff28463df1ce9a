"""Device and wiring drawing on the SKY130 layers with klayout.db; interface in doc/layout.md.
"""
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut sizes and the pads around them: (cut, enclosure below, enclosure above) per via layer
CUTS = {
    "licon": 0.17, "mcon": 0.17, "via": 0.15, "via2": 0.20, "via3": 0.20,
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

UNIT = 6.92  # MIM unit side: 0.1 pF at 2 fF/um^2 (circuits/bank.sp)


def new_layout():
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


def _li(cell, name):
    ly = cell.layout()
    a, b = LAYERS[name] if name in LAYERS else LABEL[name]
    return ly.layer(a, b)


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(_li(cell, layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def wire(cell, layer, x0, y0, x1, y1, w):
    h = w / 2.0
    if abs(y0 - y1) < 1e-9:
        box(cell, layer, min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 + h)
    elif abs(x0 - x1) < 1e-9:
        box(cell, layer, x0 - h, min(y0, y1) - h, x0 + h, max(y0, y1) + h)
    else:
        raise ValueError("wire: segments are horizontal or vertical")


def label(cell, layer, x, y, text):
    ly = cell.layout()
    a, _ = LAYERS[layer]
    cell.shapes(ly.layer(a, 5)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def _sq(cell, layer, x, y, s):
    box(cell, layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)


def via(cell, x, y, lo, hi, horizontal=False):
    """Via stack from lo to hi, pads on every metal in between, long side along y (along x if horizontal)."""
    if lo in ("poly", "diff", "tap"):
        if lo == "poly":
            # licon on a poly pad: 0.05 / 0.08 of poly, npc 0.1 around
            box(cell, "poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
            _sq(cell, "npc", x, y, 0.37)
        _sq(cell, "licon", x, y, 0.17)
        lo = "li"
    i0, i1 = STACK.index(lo), STACK.index(hi)
    for i in range(i0, i1 + 1):
        m = STACK[i]
        below = STACK[i - 1] if i > i0 else None
        above = STACK[i + 1] if i < i1 else None
        a, b = _pad(m, below, above)
        if horizontal:
            a, b = b, a
        box(cell, m, x - a / 2, y - b / 2, x + a / 2, y + b / 2)
        if above:
            c = CUT_ABOVE[m]
            _sq(cell, c, x, y, CUTS[c])


def _pad(m, below, above):
    """(short, long) sides of a landing pad: enclosures of the cuts on both sides and the metal's area."""
    if m == "li":
        return (0.17, 0.35) if (below is None or above is None) else (0.17, 0.35)
    if m == "met1":
        return (0.26, 0.36)              # mcon 0.03 / 0.06, via 0.055 / 0.085; 0.094 um^2
    if m == "met2":
        return (0.28, 0.37) if above else (0.26, 0.36)   # via2 0.04 / 0.085
    return (0.50, 0.50)                  # met3, met4: via2 0.065 / 0.085, via3 0.06 / 0.09; 0.24 um^2


def _contacts(n_span, pitch, size):
    """Centres of as many cuts as fit along a span with the given pitch, centred (at least one)."""
    n = max(1, int((n_span - size) / pitch + 1e-9) + 1)
    first = -(n - 1) * pitch / 2.0
    return [first + k * pitch for k in range(n)]


_mos_cache = {}


def mos(layout, kind, w, l, nf=1, sd=0.28, tap=True, well=True, m1=True):
    key = (id(layout), kind, round(w, 4), round(l, 4), nf, round(sd, 4), tap, well, m1)
    if key in _mos_cache:
        return _mos_cache[key]
    name = "%sfet_w%s_l%s_nf%d%s%s%s" % (kind, ("%g" % w).replace(".", "p"), ("%g" % l).replace(".", "p"), nf,
                                         "" if tap else "_notap", "" if well else "_nowell", "" if m1 else "_li")
    cell = layout.create_cell(name)
    end = sd + 0.01                      # outer source/drain: licon 0.055 from the gate, 0.06 to the diff's end
    # strip centres (contact columns) and gate positions along x
    xs, gates = [], []
    x = 0.0
    xs.append(end - 0.06 - 0.085)        # first strip centre: 0.06 enclosure past the licon
    x = end
    for k in range(nf):
        gates.append((x, x + l))
        x += l
        if k < nf - 1:
            xs.append(x + sd / 2.0)
            x += sd
        else:
            xs.append(x + 0.055 + 0.085)
            x += end
    xd = x                               # diffusion right end
    box(cell, "diff", 0, 0, xd, w)
    # source/drain contacts: licons on a 0.34 pitch, li strips, mcons on 0.36, met1 strips 0.26 wide
    yc = w / 2.0
    lic = _contacts(w - 0.12, 0.34, 0.17)
    mcn = _contacts(max(w - 0.12, 0.17), 0.36, 0.17)
    ylo = yc + lic[0] - 0.085 - 0.09
    yhi = yc + lic[-1] + 0.085 + 0.09
    m1lo = min(yc + mcn[0] - 0.085 - 0.06, ylo)
    m1hi = max(yc + mcn[-1] + 0.085 + 0.06, yhi)
    # met1 strips long enough for the 0.083 um^2 area at 0.26 wide
    if (m1hi - m1lo) * 0.26 < 0.09:
        grow = (0.09 / 0.26 - (m1hi - m1lo)) / 2.0
        m1lo -= grow
        m1hi += grow
    ylo = min(ylo, yc + mcn[0] - 0.085)
    yhi = max(yhi, yc + mcn[-1] + 0.085)
    for xc in xs:
        for dy in lic:
            _sq(cell, "licon", xc, yc + dy, 0.17)
        box(cell, "li", xc - 0.085, ylo, xc + 0.085, yhi)
        if m1:
            for dy in mcn:
                _sq(cell, "mcon", xc, yc + dy, 0.17)
            box(cell, "met1", xc - 0.13, m1lo, xc + 0.13, m1hi)
    # gates: poly 0.13 past the diffusion below; above, up to a bar that joins them
    ybar0 = w + 0.13                     # bar bottom: the gates' end cap above the diffusion
    ybar1 = ybar0 + 0.17
    for (g0, g1) in gates:
        box(cell, "poly", g0, -0.13, g1, ybar1)
    # gate contact past the last strip: licon 0.19 or more from the diffusion, its met1 pad 0.14 from the strip
    xg = max(xd + 0.19 + 0.085, xs[-1] + 0.13 + 0.14 + 0.18)
    yg = ybar0 + 0.165
    box(cell, "poly", gates[0][0], ybar0, xg + 0.135, ybar1)
    box(cell, "poly", xg - 0.135, min(ybar0, yg - 0.165), xg + 0.135, max(ybar1, yg + 0.165))
    _sq(cell, "licon", xg, yg, 0.17)
    _sq(cell, "npc", xg, yg, 0.37)
    box(cell, "li", xg - 0.175, yg - 0.085, xg + 0.175, yg + 0.085)
    _sq(cell, "mcon", xg, yg, 0.17)
    box(cell, "met1", xg - 0.18, yg - 0.13, xg + 0.18, yg + 0.13)
    imp = "nsdm" if kind == "n" else "psdm"
    timp = "psdm" if kind == "n" else "nsdm"
    # body tap below: 0.34 of gap to the diffusion, implants meeting halfway
    gap = 0.34
    ty1 = -gap
    ty0 = ty1 - 0.41
    bpin = None
    yb_imp = -gap / 2.0
    top_imp = w + 0.125
    box(cell, imp, -0.125, yb_imp, xd + 0.125, top_imp)
    if tap:
        tx1 = max(xd, 0.48)
        box(cell, "tap", 0, ty0, tx1, ty1)
        tyc = (ty0 + ty1) / 2.0
        tl = _contacts(tx1 - 0.24, 0.34, 0.17)
        tm = _contacts(tx1 - 0.12, 0.36, 0.17)
        for dx in tl:
            _sq(cell, "licon", tx1 / 2 + dx, tyc, 0.17)
        box(cell, "li", 0, tyc - 0.085, tx1, tyc + 0.085)
        for dx in tm:
            _sq(cell, "mcon", tx1 / 2 + dx, tyc, 0.17)
        box(cell, "met1", min(0, tx1 / 2 + tm[0] - 0.145), tyc - 0.13, max(tx1, tx1 / 2 + tm[-1] + 0.145),
            tyc + 0.13)
        box(cell, timp, -0.125, ty0 - 0.125, tx1 + 0.125, yb_imp)
        bpin = (tx1 / 2.0, tyc)
    if kind == "p" and well:
        box(cell, "nwell", -0.38, (ty0 - 0.38) if tap else -0.38, (max(xd, tx1) if tap else xd) + 0.38,
            w + 0.38)
    bb = cell.dbbox()
    pins = {
        "S": [(xc, (m1lo + m1hi) / 2) for xc in xs[0::2]],
        "D": [(xc, (m1lo + m1hi) / 2) for xc in xs[1::2]],
        "G": (xg, yg), "B": bpin, "sd_x": list(xs), "strip": (m1lo, m1hi) if m1 else (ylo, yhi),
        "bbox": (bb.left, bb.bottom, bb.right, bb.top),
    }
    _mos_cache[key] = (cell, pins)
    return cell, pins


def nfet(layout, w, l, nf=1, **kw):
    return mos(layout, "n", w, l, nf, **kw)


def pfet(layout, w, l, nf=1, **kw):
    return mos(layout, "p", w, l, nf, **kw)


_mim_cache = {}


def mim(layout, stub=1.0, nvia=2, tie=False):
    key = (id(layout), round(stub, 4), nvia, tie)
    if key in _mim_cache:
        return _mim_cache[key]
    cell = layout.create_cell("mim_unit%s_s%s" % ("_tie" if tie else "", ("%g" % stub).replace(".", "p")))
    box(cell, "capm", 0, 0, UNIT, UNIT)
    box(cell, "met3", -0.14, -0.14, UNIT + 0.14, UNIT + 0.14)
    yc = UNIT / 2.0
    ys = [yc + (k - (nvia - 1) / 2.0) * 0.4 for k in range(nvia)]
    for y in ys:
        _sq(cell, "via3", 0.24, y, 0.2)       # 0.14 inside the capm's left edge
    y0, y1 = ys[0] - 0.165, ys[-1] + 0.165
    box(cell, "met4", 0.405, y0, -stub, y1)  # 0.065 of met4 past the via3s, then the stub leftwards
    if tie:
        # a dummy: a via3 on the plate, 0.14 left of the capm; the plate grows to hold it
        box(cell, "met3", -0.40, y0 - 0.1, 0, y1 + 0.1)
        for y in ys:
            _sq(cell, "via3", -0.24, y, 0.2)
    pins = {"top": (-stub + 0.15, yc), "bot": (UNIT / 2.0, -0.07), "capm": (0, 0, UNIT, UNIT)}
    _mim_cache[key] = (cell, pins)
    return cell, pins


def _grid(v):
    """v on the 5 nm grid."""
    return round(v * 200) / 200.0


def ptap_ring(cell, x0, y0, x1, y1, w=0.41):
    """A p-tap guard ring whose tap's outer edge is the box (x0, y0)..(x1, y1): tap w wide (licon 0.12 inside it
    across), psdm 0.125 round it, li and met1 along its middle, licons on 0.34 and mcons on 0.36 along each side,
    none within 0.5 of a corner. Returns the met1 ring's centre line (x0, y0, x1, y1)."""
    x0, y0, x1, y1 = _grid(x0), _grid(y0), _grid(x1), _grid(y1)
    h = w / 2.0
    xa, ya, xb, yb = x0 + h, y0 + h, x1 - h, y1 - h          # centre line
    sides = [(xa, ya, xb, ya), (xa, yb, xb, yb), (xa, ya, xa, yb), (xb, ya, xb, yb)]
    for (a, b, c, d) in sides:
        wire(cell, "tap", a, b, c, d, w)
        wire(cell, "psdm", a, b, c, d, w + 0.25)
        wire(cell, "li", a, b, c, d, 0.17)
        wire(cell, "met1", a, b, c, d, 0.26)
        horizontal = abs(b - d) < 1e-9
        span = (c - a) if horizontal else (d - b)
        for cut, pitch in (("licon", 0.34), ("mcon", 0.36)):
            ts = _contacts(span - 1.0, pitch, 0.17)
            t0 = _grid(span / 2.0 + ts[0])
            for k in range(len(ts)):
                mid = t0 + k * pitch
                x, y = (a + mid, b) if horizontal else (a, b + mid)
                _sq(cell, cut, x, y, 0.17)
    return (xa, ya, xb, yb)


def pack(intervals, gap, first=()):
    """Left-edge packing of {net: (lo, hi)} onto routing tracks, nets in the order of their left ends: a net goes
    on the first track whose last net ends more than `gap` before it starts. Nets in `first` take a track each,
    alone, before the others, in the order given (None keeps a track empty). Returns ({net: track}, number of
    tracks)."""
    tracks, ends = {}, []
    for net in first:
        if net is None or net in intervals:
            if net is not None:
                tracks[net] = len(ends)
            ends.append(float("inf"))
    for net in sorted((n for n in intervals if n not in tracks), key=lambda n: intervals[n][0]):
        lo, hi = intervals[net]
        for k, end in enumerate(ends):
            if end + gap < lo:
                tracks[net] = k
                ends[k] = hi
                break
        else:
            tracks[net] = len(ends)
            ends.append(hi)
    return tracks, len(ends)


def _tp(t, p):
    q = t * db.DPoint(p[0], p[1])
    return (round(q.x, 4), round(q.y, 4))


def place(parent, cell, pins, x, y, mirror_x=False, mirror_y=False):
    if mirror_x and mirror_y:
        t = db.DTrans(db.DTrans.R180, db.DVector(x, y))
    elif mirror_x:
        t = db.DTrans(db.DTrans.M90, db.DVector(x, y))
    elif mirror_y:
        t = db.DTrans(db.DTrans.M0, db.DVector(x, y))
    else:
        t = db.DTrans(db.DVector(x, y))
    parent.insert(db.DCellInstArray(cell.cell_index(), t))
    out = {}
    for k, v in pins.items():
        if v is None:
            out[k] = None
        elif k == "sd_x":
            out[k] = [_tp(t, (xx, 0))[0] for xx in v]
        elif k == "strip":
            a, b = _tp(t, (0, v[0]))[1], _tp(t, (0, v[1]))[1]
            out[k] = (min(a, b), max(a, b))
        elif k in ("bbox", "capm"):
            p0, p1 = _tp(t, (v[0], v[1])), _tp(t, (v[2], v[3]))
            out[k] = (min(p0[0], p1[0]), min(p0[1], p1[1]), max(p0[0], p1[0]), max(p0[1], p1[1]))
        elif isinstance(v, list):
            out[k] = [_tp(t, p) for p in v]
        else:
            out[k] = _tp(t, v)
    return out
