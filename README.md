# knitphase

A port of the 15-tap multi-notch switched-capacitor bandpass interpolating filter of U, Martins
and Franca (JSSC 2004, 0.35 um, 2.5 V) to IHP SG13G2 at 1.2 V: 22-24 MHz at 80 MS/s in,
56-58 MHz at 320 MS/s out; then the 8-bit 80 MS/s current-steering DAC that feeds it.

Two commands, on a fresh machine with the tools of this workplace (xschem, ngspice 45, KLayout
0.30, Magic, Netgen) and the IHP SG13G2 kit under `PDK_ROOT`:

    make          # characterise and sign off every block on its full benches (default kit ihp-sg13g2)
    make test     # the CI check: short benches at tt/ss/ff, ss/ff at 1.2 V -/+5 % + Monte Carlo, DRC, LVS, extraction,
                  # post-layout benches, LEF, planted faults, then the list of rows not yet met

Both install what they need first (`make setup`: a venv in `.venv` with CACE from PyPI).

Where things are: `blocks/<block>/README.md` is each block's datasheet (rows, limit, worst value,
margin and corner on the schematic and the extracted layout, sign-off, planted faults), written by
`make` from the full benches; `make test` writes the same from its short benches to
`build/<block>/datasheet_short.md`. Every bench also runs with the cell replaced by its ideal
equivalent (`blocks/<block>/cace/ideal/`), at the same corners and seeds: that is the bench's own
floor, printed beside each figure; a figure within 10 dB (a factor of 3) of it is printed as a
bound, and a row whose floor is not 20 dB (a factor of 10) beyond its limit fails.
`specs/specs.yaml` holds the specification table, `specs/corners.yaml` the corner table,
`docs/port-report.md` every change from the paper, `docs/hand-analysis.md` where each limit comes from.
One step of one block: `make BLOCK=tap sim|drc|lvs|pex|postsim|lef|faults` (fails on a miss).

Blocks: `BLOCKS` in the `Makefile` is the one list (`make` and `make test` run every step on each).
`knitphase/` is block-agnostic; a block is a folder `blocks/<block>/` with `xschem/<block>.sch|.sym`,
`cace/<block>.yaml` (its CACE datasheet and benches), `cace/ideal/<block>_ideal.spice` (the floor),
`layout/<block>_layout.py` (a KLayout generator taking `-rd out=... -rd NAME=VALUE`), optionally
`cace/crosscheck.py` (run by the sim step) and `layout/parasitics.py` (the block's own check of
`build/<block>/pex`, run by the pex step after the extraction; exit 1 on a miss), and `block.py`, the
small Python file knitphase loads by
path (`knitphase/blocks.py` checks it and documents every entry) that holds what is the block's own:

| entry | required | what |
|---|---|---|
| `CELL_PARAMS` | yes | the cell parameters (defaults in the symbol's template; default conditions of the datasheet; `-rd` arguments of the layout generator) |
| `FORMS` | yes | `{"short": {...}, "full": {...}}`: per datasheet parameter, condition overrides (record lengths, Monte Carlo runs) |
| `REPORT` | yes | `{datasheet parameter: {CACE result: (name, unit, transform)}}`: the figures reported, under the names `specs/specs.yaml` holds |
| `SCHEMATIC_ONLY` | no | datasheet parameters that do not run on the extracted layout (the schematic, the ideal equivalent and a planted fault's netlist run them) |
| `noise_dut(text)` | no | netlist text -> the bench-only noise variant of the cell, written for the datasheet condition `dut_noise` |
| `SCHEMATIC_FAULTS` | no | `{name: (what, [rows that must miss], [datasheet parameters], plant(text) -> text)}` (`python -m knitphase.faults --block B`) |
| `LAYOUT_FAULTS` | no | `{name: ("LVS" or "DRC", {layout generator argument: value})}` (`python -m knitphase.signoff faults --block B [--NAME VALUE]`) |
| `DATASHEET` | no | the block's parts of its datasheet: shared test conditions, what the ideal equivalent idealises, tables per corner, Monte Carlo figures, the coherent-FFT plot, the block's own plots of bench records (`plots`: Bode plots, step responses; PNG beside the datasheet) |

A block with no faults passes the fault step with a line saying so, and one with no FFT bench gets a
datasheet with no spectrum; an unknown block, a missing required entry or an upper-case name that is
no entry (helpers start with `_`) is an error.

The filter's taps are integer counts of one cap_cmim unit, in `specs/taps.yaml`; `knitphase/model.py`
is a sample-accurate model of the whole interpolator (four ADBs, four subfilters, the counterclockwise
MUX, with finite gain, settling, offsets, unit mismatch and MUX skew) and the reference every filter
bench is held against: `make BLOCK=filter model` prints its figures per band, holds them against the
table (rows M1-M8) and plants its faults; `make test` runs it first. The hand analysis behind the table
is printed by `docs/hand/tap_search.py` (the integer search), `docs/hand/cap_kit.py` (the kit's cap_cmim
density and mismatch, measured), `docs/hand/budgets.py` (taps beside Table I, offset, noise, skew, swing,
power, area) and `docs/hand/opamp_req.py` (the opamps the filter needs).

Blocks so far: `tap` (the SC tap branch, blocks/tap) and `ota` (the core opamp of the ADBs and subfilters,
blocks/ota: a folded cascode with gain-boosted cascodes and a switched-capacitor CMFB, biased from one
20 uA input pin; `blocks/ota/xschem/sizes.yaml` holds every size and `make_ota.py` writes the schematic
and symbol from it; `docs/hand/ota_design.py` prints the design facts behind it). The layout generators
share `blocks/common/layout/klay.py` (vias, devices with straps and gate contacts, common-centroid rows,
ties and rings, pins), each generator holding only its floorplan.
