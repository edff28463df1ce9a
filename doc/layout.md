# Layout scripts: how to run them and their interfaces

The drawn core is made by klayout.db scripts in `layout/` (run them from the project's root with `$PYTHON_EXE`, the
Python that has the klayout module). The floor plan and its extracted figures are in `doc/core_layout.md`; this note
holds each script's use and interface, as the scripts' own headers held them before.

## layout/core.py

Houlux core layout: OTA + capacitor bank + test unit (circuits/core.sp), written to build/layout/core.gds.

Run from the project's root: $PYTHON_EXE layout/core.py   (top cell "core"; --no-ota leaves the OTA out).

OTA interface (layout/ota.py):
    draw_ota(layout) -> (cell, pins)
    cell: the OTA drawn in `layout`, origin at its lower left, at most 120 x 80 um (the region reserved for
    it: x 0..120, y 0..80 of the core, left of the switches; the array is further right).
    pins: {"VDD", "VSS", "INP", "INN", "OUT", "IB", "IB_REF"} -> (x, y) on met2 inside the cell's bounding box, in the
    cell's own frame. Where they should sit:
      INN on the right edge at y = 40 (the middle): SUM leaves it as a straight shielded met2 line to the
      right at that height, so nothing else of the OTA's may touch met2 on that line past the pin;
      OUT on the right edge, at least 5 um below INN (y <= 35): a met2 stub goes right from it;
      VDD and VSS on the bottom edge (y <= 2): a met2 line drops from each to the supply buses below;
      INP (VREF), IB and IB_REF on the left edge: a met2 stub goes left from each to the port labels.
    If layout/ota.py is missing, the region stays empty and the script says so.

## layout/devices.py

Houlux device and wiring drawing on the SKY130 layers, with klayout.db (all sizes in um).

Every device is drawn as its own cell with its origin at the lower left of its diffusion (MOS) or capm (MIM);
place it with place(), which returns its terminal points moved into the parent's frame.

Layers: LAYERS maps a name to (layer, datatype): nwell diff tap poly licon npc li mcon met1 via met2 via2
met3 via3 met4 capm nsdm psdm; labels go on (layer, 5) of li, met1..met4.

new_layout() -> db.Layout
    A layout with a 1 nm grid.

mos(layout, kind, w, l, nf=1, sd=0.28, tap=True, well=True, m1=True) -> (cell, pins)
    kind "n" (nfet_01v8) or "p" (pfet_01v8); one cell per size. w is one finger's width: the device's W is
    nf x w (Magic extracts a device per finger; LVS merges them). Fingers run along x, the gates are vertical poly
    stripes joined by a poly bar above the diffusion (y > w); the gate contact sits at the bar's right end, past
    the last source/drain strip. The body tap (ptap, or ntap in the pfet's nwell) runs below the diffusion.
    sd is the diffusion length between two gates (0.28 minimum; the outer ends get sd + 0.01).
    pins, all on met1 (each a point at the centre of its metal, in um):
      "S": [points], one per source strip (strips 0, 2, 4 ...), "D": [points] (strips 1, 3 ...),
      "G": point of the gate pad, "B": point on the body tap's met1 strip (None if tap=False),
      "sd_x": [x of every strip, left to right], "strip": (y_bottom, y_top) of the source/drain met1 strips,
      "bbox": (x0, y0, x1, y1) of everything drawn, nwell included.
    With well=False a pfet draws no nwell (the parent draws one well over several devices). With m1=False the
    source/drain strips stop at li (pins "S", "D" on li, "strip" is the li's extent): the parent contacts each
    strip at one end, so that source and drain metal never run side by side (a switch at a sensitive node).
nfet(layout, w, l, nf=1, **kw), pfet(layout, w, l, nf=1, **kw): mos() of that kind.

mim(layout, stub=1.0, nvia=2, tie=False) -> (cell, pins)
    One 0.1 pF sky130_fd_pr__cap_mim_m3_1 unit, W = L = 6.92: capm 0..6.92 square, met3 bottom plate 0.14
    around it, nvia via3 at the middle of the left edge (0.14 inside the capm), and a met4 stub that leaves the
    plate leftwards by stub um. tie=True also drops the stub onto the met3 plate (a dummy: both plates on one
    net; the plate then reaches 0.40 left of the capm). pins: "top" (met4, 0.15 inside the stub's far end),
    "bot" (met3, the middle of the plate's lower margin), "capm": (0, 0, 6.92, 6.92).

via(cell, x, y, lo, hi, horizontal=False) -> None
    A via stack centred at (x, y) from layer lo to layer hi ("poly", "diff", "tap", "li", "met1" ... "met4"),
    with the landing pads of every layer between (each meets its minimum area). li, met1 and met2 pads are
    0.17 / 0.26 / 0.26..0.28 wide and 0.35..0.37 long, long side along y (along x if horizontal), so that they
    sit on a device's 0.26 um source/drain strip; met3 and met4 pads are 0.5 um squares.
wire(cell, layer, x0, y0, x1, y1, w) -> None
    A straight segment (horizontal or vertical) of width w, squared off w/2 past each end.
box(cell, layer, x0, y0, x1, y1) -> None
    A rectangle.
label(cell, layer, x, y, text) -> None
    A port label on the metal's label purpose (layer, 5).
ptap_ring(cell, x0, y0, x1, y1, w=0.41) -> (x0, y0, x1, y1)
    A p-tap guard ring inside the box given (tap, psdm, li and met1 with their contacts); returns the centre line
    of its met1.
pack(intervals, gap, first=()) -> ({net: track}, number of tracks)
    Left-edge packing of nets' x intervals onto the tracks of a routing channel; nets in first (a sequence)
    take a track each, alone, first, in that order (None: a track left empty).
place(parent, cell, pins, x, y, mirror_x=False, mirror_y=False) -> pins
    Places cell with its origin at (x, y) (mirror_x flips across the y axis, mirror_y across the x axis, both
    before the move) and returns its pins moved: points, lists of points, x lists and bboxes alike.

Passed both DRC decks and LVS in signoff (test layout under build/devtest): nfet W 1 / L 0.15, pfet W 2 / L 0.15,
nfet W 0.42 / L 1, pfet W 0.84 / L 0.15, nfet 2 x 4 / L 0.5, pfet 3 x 3 / L 0.5 (fingers strapped on met2 above
and below), MIM unit, tied dummy, stacks met1..met4; and every device of the bank and test unit in layout/core.py.
Source/drain strips sit 0.435 apart at L 0.15: a met2 stub (0.26) per strip fits, 0.175 apart.

## layout/ota.py

Houlux OTA layout (circuits/ota.sp), drawn for layout/core.py: draw_ota(layout) -> (cell, pins).

The OTA is three double rows stacked in its 120 x 80 um region, each double row two device rows that face one
routing channel between them (doc/core_layout.md, "The OTA"):

    top     T: the fold reference's NMOS replica XM33..XM35, the NMOS bias and the booster loads (below the
               channel) | PMOS cascode bias XM18, XM19 (above)
    middle  C: the fold reference's diode and legs XM30..XM32, the boosters' tails, the bias legs and the tail's
               first half, input pair ABBA (below); boosters, the tail's second half, input pair BAAB (above);
               INN leaves on the channel's lowest track at y = 40 (higher if the bottom double row needs it)
    bottom  B: PMOS tops ABBA and NMOS sinks ABBA (below); PMOS and NMOS cascodes (above); OUT leaves on this
               channel, below INN

Every device's W and L, and how it is cut into segments and fingers, is in SIZE: a size change is one edit there.

Wiring, one direction per layer: every device terminal rises (or falls) on a met2 stub to a met1 track of its
own net in the channel; the rows below and above a channel each get their own half of it, so that no two stubs
ever meet. A net that lives in more than one half-channel is joined by one met3 column; a column that joins two
double rows stays clear of the input pair's quad. VDD and VSS rails (met1 over the body taps) are joined by met3
columns to the bottom rails, where the VDD and VSS pins are.
Sources on their body's net (a rail, the pair's tail, a booster's tail) are tied on met1 to their own tap, and so
are the drains of the MOS capacitors XMC1, XMC2 (gate on b1, b2; source, drain and body on VSS).
Dummies at the ends of every matched row have gate, source and drain on their row's rail (LVS drops them).

Pins (met2, the cell's own frame): INN right edge y = 40; OUT right edge, channel B; VDD, VSS bottom rails;
INP (VREF), IB and IB_REF left edge, channel C.

## layout/figures.py

Reads an extracted core netlist (Magic's, from signoff) for its couplings and the core's GDS for its SUM cover and MIM edges, and prints doc/core_layout.md's figures.

    $PYTHON_EXE layout/figures.py NETLIST [GDS]     (GDS: build/layout/core.gds by default)

Netlist: every capacitor line (C... a b value) outside the MIM devices, summed per pair of nets and per net.
GDS: the metal nets traced with klayout.db from the top cell's labels; SUM is the net of the PD label.
  - SUM's met2 outside the array (left of the dummy ring) with no VSS met3 above it, and with no VSS met1 below it;
  - for each unit of the bank (bottom plate on OUT), the length of capm edge that has OUT met3 beyond its own
    plate's 0.14 um margin (met3 found 0.14 to 0.34 um out from the capm edge): Magic extracts no fringe from a
    top plate's edge to it, so every unit of the ratio should see the same length.

## layout/render.py

Renders the drawn core (build/layout/core.gds) to doc/core_layout.png with the kit's layer colours.

    $PYTHON_EXE layout/render.py [GDS] [PNG]

Generated file: rerun after `make layout` and commit doc/core_layout.png with the change that moved the drawing.
