"""Prints doc/core_layout.md's figures from an extracted core netlist and the core's GDS; doc/layout.md.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
L = {"li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
     "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44)}
STACK = ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
SUM_W = 0.4        # SUM's met2 width (layout/core.py)
OTA_W = 120.0      # the OTA's region, x 0..120 (layout/core.py)


def couplings(path):
    pair, total = defaultdict(float), defaultdict(float)
    for line in Path(path).read_text().splitlines():
        f = line.split()
        if len(f) >= 4 and f[0][0] in "Cc" and not f[0].lower().startswith("cap"):
            a, b = sorted((f[1], f[2]))
            v = float(re.sub(r"[a-zA-Z]+$", "", f[3])) if not re.search(r"[fp]$", f[3]) else \
                float(f[3][:-1]) * {"f": 1e-15, "p": 1e-12}[f[3][-1]]
            pair[(a, b)] += v
            total[a] += v
            total[b] += v
    return pair, total


def nets(gds):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    top.flatten(True)                  # every net in the top circuit
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay = {n: l2n.make_layer(ly.layer(*L[n]), n) for n in STACK + ["capm"]}
    # a via3 over capm lands on the MIM's top plate (capm), not on the met3 bottom plate under it
    v3_top = lay["via3"] & lay["capm"]
    v3_m3 = lay["via3"] - lay["capm"]
    l2n.register(v3_top, "via3_top")
    l2n.register(v3_m3, "via3_m3")
    for lo, cut, hi in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
        l2n.connect(lay[lo])
        if cut == "via3":
            for c, below in ((v3_m3, lay["met3"]), (v3_top, lay["capm"])):
                l2n.connect(below, c)
                l2n.connect(c, lay["met4"])
            continue
        l2n.connect(lay[lo], lay[cut])
        l2n.connect(lay[cut], lay[hi])
    l2n.connect(lay["capm"])
    l2n.connect(lay["met4"])
    labels = {}
    for n in ("li", "met1", "met2", "met3", "met4"):
        t = l2n.make_text_layer(ly.layer(L[n][0], 5), n + ".lbl")
        l2n.connect(lay[n], t)
        labels[n] = t
    l2n.extract_netlist()
    return ly, top, l2n, lay


def label_point(top, ly, text):
    for n in ("met2", "met3", "met1", "met4"):
        it = top.begin_shapes_rec(ly.layer(L[n][0], 5))
        while not it.at_end():
            s = it.shape()
            if s.is_text() and s.text_string == text:
                p = it.trans() * s.text_pos
                return n, db.DPoint(p.x * ly.dbu, p.y * ly.dbu)
            it.next()
    raise SystemExit("figures.py: no label %s in the top cell" % text)


def net_region(l2n, lay, ly, top, text, layer):
    n, p = label_point(top, ly, text)
    net = l2n.probe_net(lay[n], p)
    if net is None:
        raise SystemExit("figures.py: label %s is on no %s shape" % (text, n))
    return l2n.shapes_of_net(net, lay[layer], True), net


def um(ly, v):
    return v * ly.dbu


def main(argv):
    if not argv:
        raise SystemExit(__doc__.splitlines()[2])
    pair, total = couplings(argv[0])
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build/layout/core.gds"
    f = 1e15
    print("netlist: %s" % argv[0])
    for a, b, what in (("OUT", "PD", "SUM-OUT, outside the units"), ("PD", "xota_f1", "PD-f1 (INN to the INP side)"),
                       ("VREF", "xota_f2", "VREF-f2 (INP to the INN side)"), ("PD", "xota_f2", "PD-f2"),
                       ("VREF", "xota_f1", "VREF-f1"), ("xota_f1", "xota_f2", "f1-f2")):
        print("  %-32s %8.3f fF" % (what, pair.get(tuple(sorted((a, b))), 0.0) * f))
    for n, what in (("xota_f1", "f1, total"), ("xota_f2", "f2, total"), ("PD", "SUM, total"),
                    ("OUT", "OUT, total")):
        print("  %-32s %8.3f fF" % (what, total.get(n, 0.0) * f))

    ly, top, l2n, lay = nets(gds)
    print("layout: %s" % gds)
    bb = top.dbbox()
    print("  %-32s %8.0f um^2 (%.1f x %.1f um)" % ("bounding box", bb.area(), bb.width(), bb.height()))
    sum2, _ = net_region(l2n, lay, ly, top, "PD", "met2")
    vss1, _ = net_region(l2n, lay, ly, top, "VSS", "met1")
    vss3, _ = net_region(l2n, lay, ly, top, "VSS", "met3")
    out3, out_net = net_region(l2n, lay, ly, top, "OUT", "met3")
    capm = db.Region(top.begin_shapes_rec(ly.layer(*L["capm"]))).merged()
    x_array = min(um(ly, b.left) for b in (p.bbox() for p in capm.each())) - 0.4
    _, pd = label_point(top, ly, "PD")
    # the SUM line: its band of met2 from the OTA's region (x 0..120, layout/core.py) to the dummy ring
    band = db.DBox(OTA_W - 0.5, pd.y - SUM_W / 2, x_array, pd.y + SUM_W / 2)
    line = (sum2 & db.Region(band.to_itype(ly.dbu))).merged()
    run = sum(um(ly, p.bbox().width()) for p in line.each())
    print("  SUM met2 from x %.1f to the array (x %.1f): %.2f um" % (band.left, x_array, run))
    for what, cover in (("no VSS met3 above", vss3), ("no VSS met1 below", vss1)):
        bare = (line - cover).merged()
        spans = sorted((um(ly, p.bbox().left), um(ly, p.bbox().right)) for p in bare.each())
        length = sum(b - a for a, b in spans)
        print("  SUM met2 outside the array, %-18s %6.2f um in %d piece(s)%s" % (
            what, length, len(spans), "".join(" [%.1f, %.1f]" % s for s in spans[:6])))
    # unit edges beside OUT met3 beyond the plate's margin
    edges = []
    for p in capm.each():
        b = p.bbox()
        c = db.DPoint(um(ly, b.center().x), um(ly, b.center().y))
        n3 = l2n.probe_net(lay["met3"], c)
        if n3 is None or n3.cluster_id != out_net.cluster_id:
            continue
        x0, y0, x1, y1 = um(ly, b.left), um(ly, b.bottom), um(ly, b.right), um(ly, b.top)
        strips = [db.DBox(x0, y0 - 0.34, x1, y0 - 0.14), db.DBox(x0, y1 + 0.14, x1, y1 + 0.34),
                  db.DBox(x0 - 0.34, y0, x0 - 0.14, y1), db.DBox(x1 + 0.14, y0, x1 + 0.34, y1)]
        e = 0.0
        for s in strips:
            r = out3 & db.Region(s.to_itype(ly.dbu))
            e += um(ly, um(ly, r.area())) / 0.2
        top_net = l2n.probe_net(lay["met4"], db.DPoint(x0 + 0.24, (y0 + y1) / 2))
        edges.append(((x0, y0), e, top_net.cluster_id if top_net else None))
    sumnet = net_region(l2n, lay, ly, top, "PD", "met2")[1].cluster_id
    u0 = [e for e in edges if e[2] == sumnet]
    others = [e for e in edges if e[2] != sumnet]
    print("  bank units on OUT: %d (unit 0: %d)" % (len(edges), len(u0)))
    for (x, y), e, _ in u0:
        print("  %-32s %8.2f um (unit at %.1f, %.1f)" % ("unit 0's edge beside OUT met3", e, x, y))
    if others:
        es = [e for _, e, _ in others]
        print("  %-32s %8.2f um (min %.2f, max %.2f)" % ("the others' edge, mean", sum(es) / len(es), min(es),
                                                            max(es)))


if __name__ == "__main__":
    main(sys.argv[1:])
