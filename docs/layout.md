# Layout of the drawn core

One Magic Tcl script, layout/core.tcl, draws the blocks of the core from the kit's device
generators (sky130 PCells through `magic::gencell`) and the core cell that places them, into
build/layout (.mag and .gds, never committed). `make layout` runs it and then signoff (DRC,
LVS, extraction) on layout/blocks.toml; `make layout-png` writes layout/CELL.png (layout/plot.py,
KLayout, 600 px on the longer side).

## Wiring scheme
Devices stand in rows, each with its own guard ring (p-tap, or n-tap in its n-well, strapped on
its left side). Each terminal gets a via1 and a vertical metal2 stub to a horizontal metal3
track of its net: drains, sources and bodies above the row, gates and resistor lower ends
below it. Tracks that do not overlap share a lane. A net used in more than one channel, or a
port, has a vertical metal4 riser left of the rows, joined to each of its tracks by via3; ports
are labelled on their risers. MIM units stand below the rows in columns; within a column the
top plates and the bottom-plate strips are joined on metal4, rise on metal4 spines beside the
column and run on metal5 lanes to the risers.

Deep n-well rows: an nfet whose body is its source stands in its own isolated p-well (its box
grown by 0.35 um), all of a row's in one deep n-well; 1.0 um n-well strips part the p-wells,
an n-well ring (1.03 um inside the deep n-well's edge, 0.4 um outside) with an n-tap ring holds
the deep n-well at vdd, and the row keeps 4.5 um clear above and below (deep n-well to any
other n-well). The device's guard ring (its p-well's tap) is strapped to its source.

Resistor arrays: res_high_po 0.35 units of one length in one PCell array, a dummy unit (both
ends on vss) at each end; a resistor's units are chained in series in position order, joints
alternating above and below the row.

Core: the blocks stand as cells in two tiers, tops aligned (where each block's port risers
end), 10 um apart. Top tier: dummy unit, A, R, R, A, dummy unit (A = integrator 1's gm_units,
R = the replica's); bottom tier: integrator 1's cmfb, capbank_c1, the replica's cmfb, the
bridge, erramp_n. Above each tier runs a channel of metal3 tracks; each block port's metal4
riser rises on to its net's track (via3); nets in both channels and the core's ports get
metal4 risers left of the tiers. The dummy unit is gm_unit's device list with every terminal
tied off (pMOS to vdd, nMOS and resistors to vss), at gm_unit's row heights; LVS drops it.
The riser order puts vss between integrator 1's inputs and outputs: with the ports' own order
the inn and o1p tracks ran side by side (119 fF, extracted; 37 fF after).

## What a schematic must keep to be drawn
The script draws a block from a device list (its ROWS proc in layout/core.tcl) that names every
schematic device with the same nets; a new netlist is a new list. A schematic keeps to:
1. res_high_po w = 0.35: up to 50 um one unit. Longer: k = ceil(l / 50) equal series units of
   l / k (on the 0.005 um grid), same w and body, as k instances NAME0 .. NAME(k-1) chained in
   that order. Resistors that copy one another (a mirror's degenerations) take one unit length
   (50 um), so they stand in one array. (Folded PCell resistors extract 0.9 to 4.3 % short.)
2. MIM (cap_mim_m3_1): equal square units of side <= 30 um, each its own instance (the
   generator draws no side above 30 um); top plate first.
3. nMOS body on vss, or on the device's own source (an isolated p-well in the deep n-well row:
   about 2 um more per device and 4.5 um above and below the row); no other nMOS body.
   pMOS body on any net (each pMOS has its own n-well). Any w, l and nf of the kit; a
   multi-finger device at L = 0.15 is drawn as nf one-finger devices (the same to LVS).
4. No dummies, estimated wire loads (cw_) or other ideal elements in a drawn block's
   schematic: the layout adds dummies at the ends of matched rows (all terminals on their
   rail; LVS drops them) and the extraction replaces the estimates. No m=: repeat instances.
5. Ports in the order of the subcircuit line; the comment beside a device says what it
   matches, so that the list puts the two side by side (or common-centroid where asked).

## Matching
- bridge: R2 (res_high_po w = 1.41, 24 units) ABBA x 6 between end dummies; R1 (res_generic_po
  w = 1, 18 units) in a row of 21 with end dummies and a centre dummy, arm A at positions
  1 3 6 8 11 12 14 17 18 (the same centroid as arm B; 9 + 9 units have no exact 1-D
  common-centroid order without it). Dummies have both ends on vss.
- erramp_n: each input device split into its four fingers (W = 8, L = 8); both pairs in one
  row 1a 1b 1b 1a 2a 2b 2b 2a 2a 2b 2b 2a 1a 1b 1b 1a (every device centred on the middle),
  a dummy at each end (all terminals vss). Bias degenerations in one array of 50 um units.
- capbank_c1: 32 units of 27.46 um in eight columns of four (two columns a bank) inside a
  ring of dummy units (plates shorted).
- gm_unit: side p left, side n right, the shared references between them, in every row:
  sinks and tails (nfet), the followers xm1p xm1n (deep n-well), the bias copies, the shunts
  and copies 2p 3p 3n 2n, the cascodes and dividers; dummies at both ends of each matched row.
  The bias degenerations (150, 4 x 300, 250, 400 um) in one array of 40 units of 50 um.
- cmfb: tails ta tar nr tbr tb, sensing pairs sa ra rb sb (deep n-well), loads; bias and
  degeneration resistors in 50 um units (800 um a side: 16 units each), Rz in three units,
  Cc five 28.37 um MIM units in one column.

## Checked
signoff run --only drc,lvs,pex on scratch schematics made from the ip/ files as item 1 to 4
above ask (the splits listed below), run of the present script:
| block | DRC | LVS | area (um2) | wiring (fF, extracted c) |
|---|---|---|---|---|
| bridge | pass | match | 14,223 | 229 |
| erramp_n | pass | match | 58,170 | 1,268 |
| capbank_c1 | pass | match | 101,677 | 4,063 |
| gm_unit | pass | match | 60,470 | 2,275 |
| cmfb | pass | match | 28,257 | 933 |
| core | pass | match | 764,700 (1134 x 674 um) | 19,660 |

The core's scratch netlist: core with ports vdd vss inp inn o1p o1n vcm v1p v1n vtp vtn vtune
mode rst_n ib0..ib6 holding integrator 1 (two gm_units, cmfb, capbank_c1), the replica (two
gm_units, cmfb; no buffer yet), the bridge on rp rn and erramp_n (vtp m1 vtn m2 -> vtune).

Wiring capacitance of the core's nets (extracted c, all coupling summed): o1p 1,167 fF, o1n
1,300 fF (761 fF of it between them, 585 fF of that inside capbank_c1), vtune 1,050, rp 485,
rn 544 (219 between them), cmc1 409, inp and inn 292, m1 139, m2 123. The estimates on the
schematics were 3 to 10 fF a net: the o1p-o1n coupling adds to C1 as drawn, which the tuning
loop does not see.

Extraction: capacitance ("c") by default. Resistance ("rc", [[cell]] parasitics = "rc") works
on the bridge (LVS and pex pass): 942 wire resistors; wiring from each port to the two arm ends
on it 43 to 213 ohm (a 44 / 213, b 48 / 203, m1 43 / 202, m2 47 / 213; the bridge alone), with
no temperature coefficient. Cost: drc,lvs,pex 7.8 s CPU against 6.3 s with "c", extract 3.4 s
against 1.7 s, netlist 1,186 lines against 197. On the whole core, "rc" pex passes in 118.5 s
CPU against 19.2 s with "c".

CPU seconds (user + system, this machine): drawing all cells and writing each GDS 5.3 s;
signoff drc,lvs,pex on the five blocks 48.4 s; on the core drc 71.5 to 80.7 s, lvs 20.5 s,
pex 19.2 s (the three in one run 99.0 s); signoff extract core 16.6 s.

Not drawn: the replica's buffer, the vb/vz generator, the start-up. Not extracted: the
isolated p-wells' junctions to the deep n-well (about 77 um2 for each of xm1p, xm1n; about
25 um2 for each cmfb sensing device), which load xp, xn and sa ra sb rb.
