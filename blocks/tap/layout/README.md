# tap layout

Generator: `tap_layout.py` (KLayout Python, kit PCells `nmos`, `pmos`, `cmim` from `SG13_dev`;
everything else hand-drawn, no kit standard cells). It holds the tap's floorplan only: parameters
from the symbol, via stacks, the switch devices (widened S/D straps, Via1 onto Metal2 bars, gate
contacts), the hand-drawn ties, pins and the prBoundary come from the shared library
`blocks/common/layout/klay.py` (see `blocks/common/layout/README.md`).

    export PDK=ihp-sg13g2
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r blocks/tap/layout/tap_layout.py \
        -rd out=build/tap/layout/tap.gds [-rd units=N] [-rd rows=R] [-rd fault=NAME]

Parameters (`units wu wn wp ngn ngp lsw`) default to the template of `../xschem/tap.sym`;
`-rd` overrides them. `rows` forces the number of capacitor rows per side (default: the
smallest area with aspect ratio at most about 4:1: at the default 16 units of 4 um, 2 rows of 8).

## Floorplan

- Mirror symmetry about y = 0: the p side is the upper half, the n side its exact mirror.
- Left: sampling capacitor of each side, `units` identical `cmim` PCells (wu x wu) in an
  array with 1 um MIM gaps. Metal5 bottom plates merged (net x), TopMetal1 top plates merged
  by bridges (net y) between the PCells' own TopMetal1 squares (their inset from the MIM edge
  follows the Vmim array: 0.11 um at 4 um, 0.22 um at 8 um; the generator reads it); the LVS deck combines the units into one `cap_cmim m=units`.
  y goes through TopVia1 / Metal5 / Via4 beside the array, x through a Metal5 tab; nothing
  is drawn under a MIM.
- Right: four transmission-gate columns, left to right TG1 (in-x), TG3 (x-vcm),
  TG4 (y-out), TG2 (y-vcm). In each column the nmos sits next to the axis, the pmos
  further out in one n-well per side. S/D strips are widened Metal1, joined by two
  horizontal Metal2 bars per device (neighbouring columns share the x and y bars);
  Metal3 risers join nmos and pmos bars. Gates: poly bar + contacts + Metal1 pad + Metal2 line.
- Clocks p1 p1b p2 p2b p1e p1eb: one vertical Metal3 line each, running the full cell
  height across the axis, so the p and n switches hang on mirror-image points of the same
  line (p2/p2b reach TG3 and TG4 through Metal2 gate lines). vcm: two full-height Metal3
  lines (TG3, TG2) joined in Metal4 on the axis.
- Taps, hand-drawn (no tap devices for LVS): a p+ substrate tie on the axis (vss,
  Metal2 strap to the right edge), an n+ n-well tie strip outside each pmos row (vdd),
  joined by a full-height Metal3 vdd line at the right edge.
- Pins: Metal3 at the top edge (p side: inp outp) and bottom edge (n side: inn outn);
  clocks, vcm, vdd at both edges (same net); vss Metal2 at the right edge. Pin shapes on
  datatype 2, text on 25. prBoundary (189/0) covers the cell.

## Sign-off and faults

    python -m knitphase.signoff drc --gds build/tap/layout/tap.gds --top tap --rundir build/tap/drc
    python -m knitphase.signoff lvs --gds build/tap/layout/tap.gds \
        --netlist build/tap/lvs/tap_lvs.spice --top tap --rundir build/tap/lvs
    python -m knitphase.signoff faults --block tap [--units N]

Faults (p side): `cap20` one unit cmim 20 % larger (grown outwards; stays DRC clean),
`switch` MN1P finger width -10 % (W 12u -> 10.8u), `open` a 0.6 um cut in the Metal4
route from the y switches to the top plate, `short` a Metal2 bridge in TG1 nmos between
inp and xp, `spacing` a 0.15 um Metal3 notch on the inp line (same net, LVS still
matches; DRC M3.b), `nolabel` the inp pin keeps its pin shape (30/2) but loses its text
(30/25), `vsscut` a 0.3 um gap in the vss Metal2 strap between the substrate tie and the
vss pin at the right edge (the labelled stub floats, the tie net loses its pin).
`spacing` must fail DRC, all others LVS; `nolabel` and `vsscut` stay DRC clean.

`nolabel` and `vsscut` give no device or net mismatch: the comparer pairs the nets and
reports the pin pair as Match with one side missing (`pin - <-> INP`, `pin - <-> VSS`),
and only the deck's strict port check (flag_missing_ports) logs `ERROR : Netlists don't
match` in `<rundir>/tap.log`. The sign-off verdict fails on both: any cross-reference pair
with a missing side, and a deck log without `Congratulations! Netlists match.` or with an
`ERROR :` line (or no log at all).
