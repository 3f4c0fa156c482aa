# Layout of the drawn core

One Magic Tcl script, layout/core.tcl, draws the blocks of the core from the kit's device
generators (sky130 PCells through `magic::gencell`), into build/layout (.mag and .gds, never
committed). `make layout` runs it and then signoff (DRC, LVS, extraction) on layout/blocks.toml;
`make layout-png` writes layout/BLOCK.png (layout/plot.py, KLayout).

## Wiring scheme
Devices stand in rows, each with its own guard ring (p-tap, or n-tap in its n-well, strapped on
its left side). Each terminal gets a via1 and a vertical metal2 stub to a horizontal metal3
track of its net: drains, sources and bodies above the row, gates and resistor lower ends
below it. Tracks that do not overlap share a lane. A net used in more than one channel, or a
port, has a vertical metal4 riser left of the rows, joined to each of its tracks by via3; ports
are labelled on their risers. MIM units stand below the rows in columns; within a column the
top plates and the bottom-plate strips are joined on metal4, rise on metal4 spines beside the
column and run on metal5 lanes to the risers.

## Matching
- bridge: R2 (res_high_po w = 1.41, 24 units) ABBA x 6 between end dummies; R1 (res_generic_po
  w = 1, 18 units) in a row of 21 with end dummies and a centre dummy, arm A at positions
  1 3 6 8 11 12 14 17 18 (the same centroid as arm B; 9 + 9 units have no exact 1-D
  common-centroid order without it). Dummies have both ends on vss.
- erramp_n: each input device split into its four fingers (W = 8, L = 8); both pairs in one
  row 1a 1b 1b 1a 2a 2b 2b 2a 2a 2b 2b 2a 1a 1b 1b 1a (every device centred on the middle),
  a dummy at each end (all terminals vss).
- capbank_c1: 32 units of 27.46 um in eight columns of four (two columns a bank) inside a
  ring of dummy units (plates shorted).

## Checked (signoff run --only drc,lvs,pex, scratch schematics without the cw_ loads and with
erramp_n's output MIM as six 28.87 um units)
| block | DRC | LVS | area (um2) |
|---|---|---|---|
| bridge | pass | match | 14,223 |
| erramp_n | pass | match | 112,060 |
| capbank_c1 | pass | match | 101,680 |

Not drawn yet: gm_unit, cmfb, the replica's buffer, the vb/vz generator, the start-up, and the
core assembly (A R R A).
