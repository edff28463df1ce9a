# Core layout: floor plan

The core (`circuits/core.sp`: OTA, bank, test unit) is drawn by `layout/core.py` with the device and wiring
functions of `layout/devices.py`, and written to `build/layout/core.gds` (top cell `core`). Run it from the
project's root with `$PYTHON_EXE layout/core.py` (or `make layout`). `layout/figures.py` prints the figures of
this note from an extracted netlist and the GDS. Sizes below are in um; x grows to the right, y upwards.

## Left to right

- **OTA region**, x 0..120, y 0..80: filled by `layout/ota.py` (`draw_ota(layout) -> (cell, pins)`, pins on met2;
  see the docstring of `core.py`). INN sits on its right edge at mid-height. The SUM line runs at INN's height
  (y = 40 by default), and the whole right-hand side is placed relative to it.
- **Guard ring**: a p-tap ring on VSS runs round the OTA cell, 0.6 um outside its box (see "The guard ring").
- **Switches and logic**, x 124.5..188. SUM runs straight through the middle of this region. The bank's side
  (reset switch, range switch, refresh gate, their drivers) is below SUM. The test unit's side (its two switches,
  the NOR break-before-make, the delay inverters) is above SUM.
- **MIM array**, from x = 191: a 7 x 7 grid of 0.1 pF units (capm 6.92 square) on a 10.5 pitch. The 3.58 gaps
  hold the top-plate via stacks 1.5 clear of every capm, which Magic's capm.11 (1.34) and KLayout's capm.2b_a
  (1.2) require.

## The array

Rows 0..4 and columns 0..4 form the inner 5 x 5, with row 2 in the middle. A ring of 24 dummies surrounds it.

| row | col 0 | col 1 | col 2 | col 3 | col 4 |
|---|---|---|---|---|---|
| 4 | Y | Y | Y | Y | Y |
| 3 | Y | Y | Y | Y | Y |
| 2 | dummy | test unit | unit 0 | dummy | dummy |
| 1 | Y | Y | Y | Y | Y |
| 0 | Y | Y | Y | Y | Y |

- Unit 0 sits at the centre. Units 1..20 fill rows 0, 1, 3 and 4, so their centroid is the centre in x and in y.
  The test unit sits next to unit 0 on the SUM side, and the three dummies fill the rest of row 2. The dummies'
  top and bottom plates are both on VSS (a via3 next to the capm ties them), so LVS drops them.
- **Top plates**: every unit has the same contact. Two via3 sit 0.14 inside the left edge of the capm, with a
  met4 stub 1.94 long into the gap. By Magic's extraction this stub adds about 0.29 fF between the plates of
  each unit, the same on all 21 units. That is about 0.3 % of the high-gain range, and it is common to light and
  injection.
- **Y**: the Y stubs end on met4 lines in the gaps left of each column, running from row 0 to row 1 and from
  row 3 to row 4. A met4 line in each half's row gap joins them. The two halves meet in the gap right of
  column 4, and the lower half continues over the dummy ring to the switches.
- **OUT (bottom plates)**: each unit keeps its own met3 plate. Short bridges join the plates where no Y line
  runs: along the outer edges of rows 0 and 4 and the inner edges of rows 1 and 3, with one 0.6-wide crossing
  of each half's Y line in column 2, and from unit 0 to units (1, 2) and (3, 2) by one bridge each, 1.37 wide
  (`W0`). A bridge puts OUT met3 beside a top plate's edge beyond its own plate, and Magic extracts no fringe
  from a top plate's edge (known-traps), so every unit of the ratio should have the same length of it. The 20
  other units have 2.73 um on average (1.5 at the ends of a row, 3.0 between two bridges, more in column 2);
  unit 0's two 1.37 bridges give it 2.74. Until E10 unit 0 was joined by a full-width plate, 13.84 um. A met3 tongue at unit (0, 0) drops OUT to met2, which
  runs under the dummy ring. Y met4 must not run along OUT met3: Magic counts about 0.17 fF/um of fringe for a
  0.3-wide line over met3 (see failures).
- **The dummies' plates** form one VSS met3 ring. The middle row's dummies join it, and a 3 um met3 strap
  connects it to the lower VSS bus.
- **The test unit's plate (B)** has a met3 tongue above the unit. A via2 in the tongue drops B onto a met2 line
  that leaves the array above SUM, toward the test switches. B and Y stay on opposite sides of SUM: B-to-Y
  coupling would add to the injected charge in low gain only, and so would move the range ratio.

## SUM

- The top plates of unit 0 and the test unit drop through met4-met3-met2 stacks in the gaps to their left.
- SUM is one met2 line, 0.4 wide, from there to the OTA's INN. It runs under the test unit (B) and the row-2
  dummies, and never under an OUT plate.
- VSS met2 shields run 0.35 away on both sides. They are tied by via2 to the dummy plate in the gap left of
  column 0, and by met2 risers to the logic blocks' VSS rails.
- **Cover.** Outside the array SUM runs 71 um from the OTA's edge to the dummy ring. A wire that a chip's router
  later draws across it (met3 or higher) would couple straight into SUM: one met3 line edged during the gate puts
  560 to 1000 e- on it. A VSS met3 strap, 1.9 wide, now lies over SUM and both shields from the OTA's edge into
  the dummy ring's plate, and a VSS met1 floor of the same width lies under them. The floor gives way only to the
  two switch sources' met1 risers into SUM (1 um on each side of each riser), so 2.7 um of SUM have no floor,
  0.7 of them at the OTA's own pin. Via2 and via1 on both shields, every 8 um or less, tie strap and floor to
  VSS; the floor also meets the guard ring. SUM's total capacitance grows from 43.3 to 54.9 fF, 0.6 % of the
  photodiode's 2 pF that sets the noise gain.
- The reset switch (XMRS) and range switch (XMRG) sit just under the lower shield, next to the array. Each
  source rises on met1 under the shield to a via1 in the SUM line. Their source/drain strips are li only: the
  source is contacted at its top end and the drain at its bottom end, so SUM metal never runs beside OUT or Y
  metal.
- Their drains join the OUT and Y met2 columns, and their gates run down on met2 columns into the bank
  channel.

## Logic blocks

Both blocks are built the same way. An NMOS row (W 0.42 logic, W 1 switches) and a PMOS row (one nwell) face a
channel with one met1 track per net. Every device terminal drops to its track on a met2 stub. Every device has
an x range of its own, so stubs never meet.

- Sources on a rail are tied with met1 to the device's own body tap, and the taps lie on the met1 rails.
- The bank block lies below SUM and is mirrored: VSS rail on top, next to the switches. The refresh
  transmission gate (MFN, MFP) is in its rows; MFP is L 0.35 since the crossings (doc/crossings.md), redrawn and
  passed by both DRC decks and LVS again.
- The test block lies above SUM, with its VSS rail next to the upper shield. The test switches (MSV, MSG) are in
  its NMOS row.
- RST, LOWG, TEST and VTEST are labelled on their tracks at the blocks' left end.
- Supplies: met2 columns at the left end join each block's rails to met3 buses. VDD and VSS buses run below the
  core and above it, and two met3 straps join them left of the OTA region. VDD and VSS are labelled on the lower
  buses, PD on SUM, and OUT on the OUT column.

## The guard ring

The input pair sits at the OTA's right edge, its wells 7.1 to 8.0 um from the RST and TEST inverters, the first
devices of the bank and test logic. Their edges push current into the substrate, which moves the substrate under
the pair's wells and reaches the pair through the well junctions. A p-tap ring on VSS round the OTA takes that
current to VSS before it gets there. It was chosen over an n-tap ring on VDD round the pair's wells because:

- the inverters' edges disturb the substrate resistively (majority carriers); a p-tap ring pins the substrate
  right between them and the pair, where an n-tap ring only collects minority carriers, which these inverters,
  whose drains never go below VSS, hardly inject;
- the pair's wells are on `tail`, so an n-tap ring on VDD would need its own VDD well 1.27 um or more from them,
  with no room in the 2 um between double rows without making the OTA taller than its 80 um;
- the ring round the whole OTA crosses only met2 (the OTA's pins), so it needs no change inside the OTA, and it
  guards the OTA's other devices as well.

The tap is 0.41 wide with psdm round it, li and met1 along its middle, licons and mcons along each side; its
met1 meets the SUM floor on the right and the OTA's VSS line by a via1 at the bottom.

## The OTA (`layout/ota.py`)

`draw_ota(layout)` draws `circuits/ota.sp` (38 devices) as one cell, 119.6 x 78.3 um inside its 120 x 80 region,
with the device and wiring functions of `layout/devices.py` (its routing-track packing `devices.pack` is shared
with core.py). Every schematic device keeps its W and L; the larger ones are split into segments of equal
fingers, which LVS merges again. **Sizes**: `SIZE` in ota.py holds every device's W and L with its segments and
fingers per segment, so a size change in ota.sp is one edit there (LVS compares the sizes). A finger off the
5 nm grid stops the script. INN's track sits at y = 40, or higher if the bottom double row needs the room; the
SUM line follows the pin.

### Three double rows

Each double row is two device rows that face one routing channel. The row below the channel has its gates and
gate pads on top; the row above is mirrored, gates down. Taps and rails lie on the outside of each pair.

| double row | row below the channel | row above the channel |
|---|---|---|
| top | NMOS, x 25..110: fold-reference replica XM33, XM34, XM35, then XM15, XM17, XM14, XM16, booster loads XM23, XM24 and its MOS capacitor XMC1, XM28, XM29 and XMC2 | PMOS, x 30..49: XM18 (10 x 2), XM19 |
| middle | PMOS, x 30..83: fold-reference legs XM32, XM31 and diode XM30 (on IB_REF), the boosters' tails XM20, XM25, XM2, XM3, XM0, first half of XM1 (on IB); pair x 94..117 | boosters XM21, XM22 (own nwell, bt1) and XM26, XM27 (own nwell, bt2), x 45..58; second half of XM1, x 73..83; pair x 94..117 |
| bottom | PMOS tops, x 1.5..17; NMOS sinks, x 26..117 | PMOS cascodes XM12, XM13, x 1.5..14; NMOS cascodes XM8, XM9, x 72..85 |

- **Fold reference** (XM30..XM35): the diode on IB_REF and its two legs sit at the left end of the PMOS mirror
  row (the boosters' tails next to them take their gate from IB, as circuits/ota.sp now has it); the NMOS replica of XM16, XM14 and XM15 sits at the
  left end of the top NMOS row. It sets a DC level (nbr), so it is not in a matched quad. nbr, vcr and vbr each
  take one met3 column between the middle and the top channel. IB_REF leaves on the middle channel's upper half
  at the left edge, next to IB.

- **Input pair**: each side has 4 segments of 4 fingers x 10 um (W 40), all at L 0.5. The middle double row holds
  them as a 2 x 4 quad: `D A B B A D` below the channel and `D B A A B D` above it (A = XM4, INP; B = XM5,
  INN). The centroids of both sides fall at the quad's centre. The `D` dummies (2 x 10 / 0.5) have gate, source
  and drain on `tail`. The pair has two nwells of its own, one per row, tied to `tail` through their taps. Every
  source is tied on met1 to its own tap.
- **Tail mirror beside the pair**: XM1 (W 70 / L 2) is drawn as two halves of 4 x 8.75, one in each row next to
  the pair, 10 um from it. The bias diode XM0 sits next to the first half. The legs XM2, XM3 (2 x 4) and XM20,
  XM25 (1 x 4) share their L 2 and their VDD nwell.
- **Sinks**: `D A B B A D` in one row (A = XM6, B = XM7), each segment 2 fingers of 7.5 / 8. Two segments make
  each sink's W 30 / L 8. The dummies are one finger of 7.5 / 8 on VSS. A 15 um finger would be more than
  Magic's LU.2 (15 um from n-diffusion to a p-tap) from its tap.
- **PMOS tops**: `D A B B A D` (A = XM10, B = XM11), each segment 4 / 1. The dummies are on VDD.
- **Cascodes** XM8, XM9, XM12, XM13, XM14 and the replica XM34 are each 4 fingers x 5 / L 1. XM18 is 10 x 2 /
  L 1, so that the OTA stays under 80 um tall.
- **MOS capacitors** XMC1 and XMC2 (7 / 7 as two fingers of 3.5 / 7, gate on b1 and b2) sit next to the booster
  loads that drive b1 and b2; their source, drain and body are tied on met1 to their own tap. XM19 (W 8 / L 4) is
  four fingers of 2 / 4 beside XM18's 2 um fingers. The OTA kept its outline (25,450 um^2 for the core) when these
  grew (doc/ota.md, "Every code").

### Wiring

One direction per layer:

- **Stubs**: each terminal leaves its device on a met2 stub to a met1 track of its own net in the channel. The row
  below a channel gets the lower half of the channel and the row above gets the upper half, so two stubs never
  meet.
- **Tracks**: each half is packed left edge first.
- **Columns**: a net that lives in more than one half gets one vertical met3 column, placed 0.6 um clear of every
  stub in the channels where it drops. A column that joins two double rows crosses the device rows between
  them; none may cross the input pair's quad (x 93.6..117.2), whose gates are INP and INN, so such columns keep
  left of it. Until E10 the f1 and f2 columns crossed the quad's lower row over the other side's gates, and the
  bd1 and bd2 columns its upper row; now f1 and f2 drop at x 92.8 and 91.8, bd1 and bd2 at 88.9 and 87.9.
- **Supplies**: every VDD and VSS rail (met1 over the taps) drops a met3 column onto a rail below it, down to the
  bottom rails. The VDD pin (1.9, 1.25) and the VSS pin (56.5, 1.25) sit on those bottom rails.
- **Sources on their body's net** (rails, `tail`, `bt1`, `bt2`) are tied on met1 to their own tap. For `tail`,
  `bt1` and `bt2`, one stub per segment also takes the net into the channel.

### Sensitive nets

- **INN** (SUM) runs on the middle channel's track nearest each pair row, so its stubs cross nothing. Its lower
  track is at y = 40 and runs straight to the pin (119.6, 40). One met3 column near the pair's right end joins it
  to its upper track.
- **f1 and f2** in the pair's channel: each half has its own tracks next to the row, in mirrored order: INN,
  INP, f1, an empty track, f2, an empty track in the lower half, and INN, INP, f2, empty, f1, empty in the upper
  half (`FIRST` in ota.py). So the drain stubs of both sides cross INN's and INP's tracks equally often, f1's
  stubs cross f2's track in one half as f2's cross f1's in the other, and the empty tracks keep f1 and f2 off
  each other and off the next net's track. The leftover PD-f1 and VREF-f2 are those equal crossings.
- **OUT** lives only in the bottom channel. It reaches the pin (119.6, 13.45), 26.5 um below INN, and never enters
  the middle double row.
- **INP** (VREF) leaves on the middle channel's lower half at the left edge (0.4, 40.46). **IB** and **IB_REF**
  leave on its upper half at (0.4, 46.32) and (0.4, 46.78). With INP and IB both on the lower half, the two long
  tracks ran side by side and coupled 8.4 fF. Apart, they coupled 1.1 fF; now IB-VREF is 0.68 fF and
  IB_REF-VREF 0.51 fF. IB and IB_REF run side by side (4.9 fF): both are bias inputs held by their diodes.

## What was run (schematic of the drawn part: bank + test unit)

All runs are Magic and KLayout (both DRC decks), Magic extraction and netgen, through `signoff`. The corners are
copied from `signoff/core.toml`; DRC and LVS do not depend on them.

- **Devices**: `signoff run build/devtest/test.toml --only drc,lvs`. The test layout holds an nfet W 1 / L 0.15,
  a pfet W 2 / L 0.15, an nfet W 0.42 / L 1, a pfet W 0.84 / L 0.15, an nfet W 8 / L 0.5 in 2 fingers, a pfet
  W 9 / L 0.5 in 3 fingers, a MIM unit, a tied dummy, and via stacks from met1 to met4. Both DRC decks report
  zero errors and LVS matches.
- **Bank and test unit**: `$PYTHON_EXE layout/core.py --no-ota --out build/coretest/core.gds`, then
  `signoff run build/coretest/test.toml --only drc,lvs`. The schematic is core.sp less the OTA, with
  `circuits/bank.sp` and `circuits/testunit.sp`. Both DRC decks report zero errors; LVS: 68 devices and 8 ports
  match.
- **Couplings**: extracted with Magic (C only) from the same run. The figures are sums of the coupling
  capacitors between the nets, outside the MIM devices:

| coupling | fF | note |
|---|---|---|
| SUM-OUT | 0.34 | 0.29 of it is unit 0's own top-plate stub (every unit has one), 0.05 the reset switch |
| SUM-Y | 0.10 | the range switch's strips |
| Y-OUT | 9.97 | the 20 Y stubs and the refresh gate: 0.5 % of the low-gain range, common to light and injection |
| B-Y | 0.006 | what would move the range ratio |
| SUM-B | 0.74 | adds to the test unit's charge in both ranges alike |
| SUM-VSS | 19.3 | shields and dummy plates over SUM |

- `signoff run signoff/core.toml --only drc,lvs` on `build/layout/core.gds`, which has no OTA yet: DRC passes.
  LVS fails because ports VREF and IB have no label: they are the OTA's pins.
- The OTA hookups (SUM, OUT, the supplies, and the VREF and IB labels) were drawn around a stand-in cell that
  holds only the OTA's met2 pins, at the positions the docstring asks for. Their DRC is clean, apart from the
  stand-in's own marker shapes. They have not been through LVS with a real OTA.

## What was run (the whole core as first drawn, before the fold reference and E10)

All runs in this section were on the first drawn OTA (30 devices, no IB_REF), through `signoff` (Magic and KLayout
DRC, Magic extraction, netgen, ngspice). The current figures are in the next section.

- **OTA alone**: `$PYTHON_EXE layout/ota.py` writes `build/ota/ota.gds` (top cell `ota`, pins labelled). Then
  `signoff run build/ota/test.toml --only drc,lvs` was run. That configuration is kind analog, with schematic
  `circuits/ota.sp` and the corners of `signoff/core.toml`. Both DRC decks report no violation; LVS: 30 devices
  and 6 ports match.
- **Whole core**: `$PYTHON_EXE layout/core.py`, then `signoff run signoff/core.toml --only drc,lvs`. Both DRC
  decks report no violation; LVS: 98 devices and 10 ports match.
- **Couplings**: extracted with `signoff extract signoff/core.toml core` (Magic, C only). The figures are sums of
  the coupling capacitors in `build/extracted/core.spice`, outside the MIM devices:

| net or coupling | fF | note |
|---|---|---|
| SUM-OUT | 0.340 | the same as the bank part alone: the OTA adds nothing measurable |
| SUM, total | 43.3 | 21.3 to VSS (19.3 of it the bank's shields and dummy plates), 10.1 to `tail`, 7.3 to `f2`, 2.2 to VREF, 0.9 to `f1`, 0.7 to B |
| SUM to `tail` and `f2` inside the pair's own segments | ~13.8 | gate-to-contact fringe of the 16 fingers of XM5. A lone 4 x 10 / 0.5 segment extracts 1.96 fF G-S and 1.50 fF G-D (`build/ota/fing`) |
| OUT, total | 81.2 | 49.6 to VSS, 10.0 to Y (the bank), 4.0 to `vcp`, 3.2 to `f1`, 2.6 to `f2`, 2.0 each to `g` and `t2` |
| IB-VREF | 1.1 | 8.4 while both left the middle channel on its lower half |

- **The core's bench on the extracted core**: `signoff run signoff/core.toml --only spec -j 2` (all three
  corners) and `signoff sim signoff/core.toml core --corner tt --schematic` for the schematic at tt. The row
  core_ratio_match is met at every corner.

| figure | tt, schematic | tt, extracted | ss_cold, extracted | ff_hot, extracted |
|---|---|---|---|---|
| match_err_pct | 0.0036 | 0.0021 | 0.0019 | 0.039 |
| inj / slope ratio | 20.996 / 20.995 | 21.003 / 21.003 | 21.002 / 21.001 | 20.996 / 21.004 |
| slope_high_v_per_pc | 10.001 | 9.955 | 8.698 | 11.484 |
| d_high_mv / d_low_mv | 799.8 / 38.09 | 802.2 / 38.19 | 801.8 / 38.18 | 802.0 / 38.20 |
| overshoot_pct reset / high / low | 3.30 / 0 / 0.0003 | 0.17 / 0 / 0.00002 | 0.23 / 0 / 0.00005 | 0.36 / 0 / 0.00003 |
| settle_ns reset / high / low | 858 / 752 / 163 | 875 / 968 / 196 | 869 / 883 / 181 | 877 / 1057 / 209 |

The extracted loop is better damped in reset and about 30% slower to settle in high gain than the schematic one.
It carries 81 fF more on OUT and 43 fF more on SUM. The slowest settling, 1.06 us at ff_hot, still lies inside
the 2 us between a settling edge and the next sample.

Not run: mismatch on the extracted core. The channel-level rows (`signoff/houlux.toml`) have not been run on the
extracted core either: the core there has no `layout` key yet.

## What was run (the fold reference and review row E10)

The run: `signoff run signoff/core.toml -j 2 --out build/h_layout/core`, started 2026-12-21 04:41 UTC on the working
tree over commit 5bcf982 (this layout, and circuits/ota.sp with XM6, XM7 W 30 / L 8, XM15, XM17, XM35 W 6, XM33
W 1.35, the MOS capacitors XMC1, XMC2 and the boosters' tails on IB): **SIGNOFF PASS**. Both DRC decks report no
violation; LVS: 106 devices and 11 ports match; extraction (Magic, C only) 989.0 fF of wiring; area 25,450 um^2 (272.9 x 93.2 um, unchanged:
the guard ring and the cover lie inside the old box); the planted fault layout_unit_stub_missing is caught by LVS.

The core bench on the extracted core (its row core_ratio_match, limit 0.5 %):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| match_err_pct | 0.00083 | 0.00079 | 0.035 |
| inj / slope ratio | 21.004 / 21.004 | 21.003 / 21.003 | 20.997 / 21.005 |
| slope_high_v_per_pc | 9.957 | 8.700 | 11.486 |
| d_high_mv / d_low_mv | 802.2 / 38.19 | 801.9 / 38.18 | 802.2 / 38.20 |
| overshoot_pct reset / high / low | 1.24 / 0 / 0.00001 | 2.03 / 0 / 0.00005 | 1.11 / 0 / 0.00004 |
| settle_ns reset / high / low | 875 / 964 / 206 | 877 / 881 / 191 | 849 / 1049 / 223 |

The reset step now overshoots 1.1 to 2.0 % (0.17 to 0.36 % in the first drawn core); it settles in the same time,
and the slowest settling, 1.05 us at ff_hot, is as before. The OTA itself changed between the two runs (fold
reference, sinks, the boosters' MOS capacitors), so the change is not the layout's alone.

The E10 figures, before and after. "Before" is the committed layout (5bcf982) with its own schematic, run as
`signoff run` with `--only drc,lvs,pex` on a configuration of the same corners under build/h_layout/ (its
netlist build/h_layout/headpex/netlists/core.spice); "after" is the run above. Both are read by
`$PYTHON_EXE layout/figures.py NETLIST GDS`, which sums the extracted coupling capacitors (outside the MIM devices)
and measures the GDS:

| figure | before | after | note |
|---|---|---|---|
| SUM met2 outside the array with no VSS met3 above / no VSS met1 below | 71.1 / 71.1 um | 0.1 / 2.7 um | the 0.1 and 0.7 of the 2.7 at the OTA's pin; 2.0 at the switch risers |
| SUM, total | 43.3 fF | 54.9 fF | the cover adds 11.6 fF |
| SUM-OUT outside the units | 0.340 fF | 0.335 fF | unit 0's own top-plate stub (0.29) and the reset switch |
| PD-f1 | 0.935 fF | 0.486 fF | now only f1's stubs crossing INN's track, as f2's do |
| VREF-f2 | 0.691 fF | 0.906 fF | now only f2's stubs crossing INP's track, as f1's do |
| f1 / f2, total | 69.5 / 59.2 fF | 66.9 / 62.1 fF | the 4.8 fF left: vbn, bd1 and g against OUT (see below) |
| f1-f2 | 4.5 fF | 7.1 fF | the fold nodes' tracks now face each other across an empty track in both halves |
| unit 0's top-plate edge beside OUT met3 | 13.84 um | 2.74 um | the other 20 units: 3.29 um mean before, 2.73 after (1.50 to 4.97) |
| guard ring between the pair's wells and the inverters | none | p-tap ring on VSS | DRC and LVS clean; no figure: Magic extracts no substrate |

What is left between f1 and f2 (after): vbn 9.70 against 6.42 fF, bd1 2.00 against bd2 0.08 fF, and g 2.25
against OUT 4.95 fF (OUT carries more wire than the mirror's node g). The vbn and bd1 parts are not traced to a
wire yet; bd1's is probably XM22's drain stub crossing f1's upper track, which starts at the booster XM21's gate,
left of where f2's starts. Not run here: the stability rows on the boosters, the channel rows on this extracted core (houlux.toml),
and mismatch.
