# ota layout

Generator: `ota_layout.py` (KLayout Python; kit PCells `nmos`, `pmos`, `cmim` from `SG13_dev`, all
else drawn with `blocks/common/layout/klay.py`). The topology and every size come from
`../xschem/make_ota.py` (`devices()`, which reads `sizes.yaml`): no size is typed in the generator,
rows are sized from the devices and finger widths are W / ng.

    export PDK=ihp-sg13g2
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r blocks/ota/layout/ota_layout.py \
        -rd out=build/ota/layout/ota.gds [-rd fault=NAME] [-rd verbose=1] [-rd sizes=PATH]

`-rd sizes=PATH` draws another sizes.yaml (a scratch sizing; LVS it against a schematic written from
the same table: a copy of `make_ota.py` beside that sizes.yaml writes one). `verbose=1` prints the
horizontal and vertical plans (which band sets the width, where the fa verticals went).

At the sizes of 16869dd: 75.44 x 55.95 um (4221 um2; 77.38 x 55.31 um, 4280 um2, before the parasitics
rework below). The width is set by B2 / B3 (bias P with the 8-unit MB2 / MB2C pushes M4 and the
boosters out) and B6 (bias N with the 8-unit MB1 / MB1C, the 10 um CC squares, CS, the transmission
gates at a 2.2 um pitch); B1 and B4 have a few um to spare each side. At 7f531e9
(unit bias devices, CC 8 um) the same generator gives 69.06 x 49.96 um (3450 um2): the start-up
devices cost no area there. DRC 0 and LVS match checked at 16869dd, f081011 and 7f531e9, and on
scratch sizings: the PMOS mirrors (MB2 MS1 M3 M7 BAt BBf) at L 0.3 um and 1.5x wide; booster B 1.5x
wide; the input pair 200 um / 20 fingers; all three at once (on 16869dd and on 7f531e9); the start-up
devices at 0.5/6, 2/1, 1/1 um. Earlier: the sizings up to cb9a9ea and three made-up ones (pair,
cascodes, tail, two-finger booster devices, caps and switches resized).

## Floorplan

Mirror symmetry about x = 0: side a (inp -> fa -> outn, the CMFB's N half) is drawn once as the left
half and placed again mirrored for side b (a half cell, flattened), so every side device, its routing
and its parasitics have an exact mirror image. The shared devices sit on the axis. Bands, top down:

- **T1** n+ tie, vdd rail (Metal1-Metal3, the vdd pin along the top edge).
- **B1** (PMOS, gates below, sources straight up into T1 in Metal1, so no vdd bar): M7 at the axis (its
  gate lines meet there: cmfb), M3 outside it, bottom-aligned, so that the fa bar sits low in the row and
  the fa verticals are short. Any device whose finger width W / ng is off the 5 nm grid (none
  at 16869dd; M6 was, at 32 / 6, and M3 at 232 / 24) is drawn as two finger groups one grid step apart
  whose widths add up to W exactly (LVS compares W to the nm). Dummies (all terminals vdd) at the
  devices' outer ends.
- **B2** (PMOS, gates above, vdd sources down into T2): bias P (MS1 MB2 MB2C MS5 MS6) on the axis,
  the start-up PMOS MSU1 over it (left-aligned with MS1; B2 grows when it does not fit under the
  tracks), M4 with dummies on their own diffusion, booster B's fold row, booster A's input row.
- **T2 / T3** n+ tie (bottom of the n-well), p+ tie (it runs on over the centre as the pair's ring).
- **B3** (NMOS, gates below, vss sources up into T3): the input pair on the axis, booster B's input
  row, booster A's fold row. The two rows of a booster are x-aligned (input M1 1 T 2 M2 over / under
  fold C1 F1 F2 C2), so that its internal nets (f1, f2, out, bad) are straight Metal3 verticals.
- **Input pair**: one common-centroid row of two-finger units that a half turn about its centre maps
  onto itself with A and B swapped (`cc_anti`: B A A B B A A B A B B A A B B A at 8 units a device;
  A = M1A gates below, B = M1B gates above), fa, tail, fb on three Metal2 bars bottom to top: every
  shape of the row (strips, bars, gate lines, pads) has a twin of the other input, so the pair's own
  parasitics are the same for inp and inn. Dummies on their own diffusion at both ends with all
  terminals on vss (left: gate below, vss bar on fb's level; right: gate above, on fa's level), inside
  its own p+ guard ring whose bottom and top sides also carry Metal2 (vss): a shield between each gate
  line and what lies beyond (the shared tracks and M0's gate line below, T2's vdd above).
- **B4** (NMOS, gates above, vss sources down into T4): M0 (tail) on the axis with vss dummies, M5,
  M6 (vss dummies).
- Tracks under B3 (Metal4): the shared ibias vcna fref lowest (ibias over B4's gate lines), running on
  to the axis under the pair's ring (0.5 um below its inp gate line), then fa and g5 at the sides only.
- **T4** p+ tie, vss rail.
- **B6**: bias N (MB0 MB1 MS4 MS3 over MB0C MB1C - MS2, column-wise) on the axis, the start-up NMOS
  MSU2 (on the lower row, under MS4) with MSU3 stacked over it, CC and CS (cmim), the four
  transmission gates (NMOS row, PMOS row in its own n-well island with an n+ tie; 2.2 um column pitch;
  CC and CS plates 0.5 um apart, MIM to MIM 1.7 um). The upper row's
  MS4 - MS3 gap is 1.1 um (the su vertical runs up its middle), its MB1 - MS4 gap grows when the
  start-up pair needs the room; the upper row moves up when the stack needs the height.
- Bottom: Metal4 lines p1 p1b p2 p2b vcm (pins on Metal3 at the bottom edge), a p+ tie with the vss
  pin (Metal2) along the bottom edge.
- Vertical n+ / p+ ties at the cell's sides close the tie rings round the n-well and the NMOS bands;
  beside them the vss and vdd edge verticals (Metal3).

Currents and the pair's surroundings: beyond each end of the pair's row, over its dummy, the input's
channel (below); then, 1.1 um apart and at the same |x| on both sides, two tail verticals (Metal3,
0.5 um, Via2 arrays) from M0's tail bar up past the pair's top bar level, and three fa (left) / fb
(right) verticals from under the pair's bottom bar level up to M4's fa bar and B1's fa bar (the
outermost one runs on down to booster B's fa track). The pair's tail bar runs out over both dummies to
the tail verticals, its fa bar (bottom) out to the left, its fb bar (top) out to the right, each to its
side's outermost vertical: half-turn twins like the row. Big devices: S/D strips are the PCell's own
0.16 um Metal1, widened (0.26 um) only under their Via1 (`klay` narrow straps: the S-D sidewall
capacitance, most of a folding node's, falls by a quarter), Metal2 bars 0.8 um tall (two Via1 rows a
strip; taller bars only add overlap over the other net's strips), no bar for a source on the bulk (it
goes to its rail in Metal1). M4's outn bar runs on over its outer dummy, where its vertical down to the
outn line keeps 1.8 um from the outermost fa vertical.

Routing: Metal2 stays in the rows (bars, gate lines); Metal3 runs vertical (stubs, trunks), Metal4
horizontal (tracks above B2 for vbp vcpb sref sa / g4, under B3 for ibias vcna fref fa g5, and
in B6 for csb cst cmfb outn vbp). Metal5 and TopMetal1 are the caps' only (top plates up through
TopVia1 beside their MIM, bottom plates down through Via4 in their Metal5 margin). Bias trunks (ibias
vbp vcpb sref vcna, cmfb on the axis) run from the bias N rows up the centre; MB2C and MS5 land on
the vbp / vcpb trunks when those run over them, else on verticals of their own up to the Metal4 vbp /
vcpb lines. Metal3 keeps 0.24 um (M3.e) from the 0.5 um verticals, 0.21 um elsewhere. The generator
checks its own routing shapes for shorts and spacing before writing (an error names the nets and the
place).

Start-up (MSU1 MSU2 MSU3: an inverter on vcna driving a pull-down on vbp; single-finger devices whose
fingers may be too short for Metal2 bars: their S/D straps grow 0.35 um out of the Activ, away from
the gate, to a Via1 and a Metal2 pad): MSU1's gate line over MS1's vcna bar (one Metal3 piece), its
source up to B1's vdd bar; su from MSU1's drain down one Metal3 vertical through the centre to a
Metal2 jog over the bias N upper row, then down the MS4 - MS3 gap through MSU3's gate line to MSU2's
drain; MSU2's gate on the lower row's vcna line; MSU2's and MSU3's sources joined in Metal1 and down
to the bottom vss rail; MSU3's drain down to the Metal4 vbp line at B6.

Inputs: each gate line runs out over its side's dummy (A: left, under the row; B: right, over it), a
Metal3 channel over the dummy takes it to the row's centre height y_c (the tail bar's), and a Metal4
line at y_c runs out to the cell's edge: inp left, inn right. A vss guard (Metal3, from the ring's
bottom side to its top side, 1 um inside each channel) keeps the centre's trunks and drops, which are
not the same on both sides (MS1's vcna drop left, MS5 / MS6's fref drop right), off the channels.
The two lines cross only mirrored side
nets (tail, fa / fb verticals, booster A's output g5, the boosters' internal verticals, the edge
verticals), never the centre's trunks, and every centre trunk that reaches the pair crosses both gate
lines (the bias P drops to the shared tracks now pass the whole pair).

The input lines (Metal4) are 0.8 um wide, their channels 0.8 um with 2 x 2 Via3 and two Via2 on the
gate line, the pair's gate Via1 on every finger; the output lines (outn / outp, Metal4 over T4) 1.2 um,
M4's and M5's verticals to them 0.8 um with 2 x 2 vias a level: their series resistance is in the loop
(in the extraction before this, about 1 and 1.4 degrees of the ADB loop's phase margin at ff_hv, against
none for the fold nodes' own resistance; the supplies' does not matter). Input pin to the gates now
about 12 Ohm (32 before), output pin to M4's drains 8 (25).

Pins (12, on metal with pin shape and text): inp (Metal4, left edge), inn (Metal4, right edge), both at
the pair's centre height,
outn / outp (Metal4, left / right edge), vcm ibias p1 p1b p2 p2b (Metal3, bottom edge), vdd (Metal3,
top edge), vss (Metal2, bottom edge). prBoundary covers the cell.

Net names for the extraction: `cmfb` (on the axis trunk) and `vbp` (on its trunk) are text on the
Metal3 drawing layer (30/0). Magic takes it as a plain label (not a port), so the extracted netlist
has nodes `cmfb` and `vbp` (the benches probe x1.cmfb and x1.vbp). Pin-purpose text (30/25) would do
the same in Magic, but the LVS deck turns every labelled net of the pin-less extracted top cell into
a pin (`make_top_level_pins`), and the sign-off verdict fails on a layout pin the schematic lacks
(`pin cmfb <-> -: missing side`); the deck reads no text on datatype 0.

## Parasitics

    make BLOCK=ota pex        # runs parasitics.py after the extraction (knitphase.flow: a block's
                              # layout/parasitics.py, when there)
    .venv/bin/python blocks/ota/layout/parasitics.py [--net fa --net inp] [--fold-max 45]

`parasitics.py` reads build/ota/pex/ota.spice (what the benches simulate) and Magic's .ext beside it
(build/ota/pex/magic/ota.ext: every coupling; with extresist, ext2spice keeps couplings only between
labelled nets and puts the rest to ground at each net's resistor nodes), names Magic's a_X_Y nets by
their device connections (knitphase.pex's idea, repeated with the names found and blind to S / D
order), and prints the total wiring C of fa / fb, tail, booster B's nodes, sa / sb, g5, the outputs and
the inputs, and every coupling of inp beside inn's to the mirrored net, in both views. Exit 1 when one
differs by more than 10 % and 0.1 fF (or a net stays unnamed; `--fold-max` also bounds fa / fb).

At the sizes of 16869dd (netlist / .ext, fF): fa 64.3 / 66.8 (92.7 / 95.1 before this rework), tail
46.2 / 69.6 (67.5 / 99.9), g4a 9.8 (9.4), outn 34.8 (40.1; its line is wider now); inp and inn 19.0 /
18.8 (21.3 / 18.0), every coupling matched
(before: inp-ibias 2.72 against inn-ibias 0.05, inn-vdd 0.96 against 0.12, inp-outn 0.30 against
inn-outp 0.07; in the .ext inp-fa 2.23 against inn-fb 4.82, inp-tail 4.78 against 2.04). What is left
of fa is mostly the devices' own: with Metal3 and above removed (each device's piece of fa alone) M3 /
M7 carry 24.6 fF (their S/D strips' sidewall to the vdd strips: 202 um of strip side by side at 0.42
um), the pair 19.6 (15.2 to the tail strips), M4 11.3 (8.9 to outn); the verticals, bar extensions
and booster B's tap about 11. Below about 55 fF it would take fewer or shorter fingers (sizes.yaml), not
routing.

## Sign-off and faults

    make BLOCK=ota drc | lvs | pex | lef
    python -m knitphase.signoff faults --block ota

Faults (side a): `missized` M6A's fingers 10 % taller (W x 1.1), `open` a 0.6 um cut in the
cmfb trunk over the pair (M7A/B's gates lose the caps and TG4), `short` a Metal2 bridge from fa to
outn over M4A's outer end, `spacing` a 0.15 um Metal4 notch on the inp line (same net: LVS still
matches; DRC M4.b, and M4.e beside the 0.8 um line), `nolabel` the inp pin shape without its text. `spacing` must fail DRC, the others
LVS; those stay DRC clean.
