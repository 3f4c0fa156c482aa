# Layout of the drawn core

One Magic Tcl script, layout/core.tcl, draws the blocks of the core from the kit's device
generators (sky130 PCells through `magic::gencell`) and the core cell that places them, into
build/layout (.mag and .gds, never committed). The core cell is the subcircuit core of
ip/core.spice, device for device. `make layout-draw` runs the script alone; `make layout` runs
it and then signoff (DRC, LVS, extraction) on each drawn leaf (layout/blocks.toml) and on the
core (signoff/core.toml, which also holds the row fu1_drift_core on the extracted core and the
planted layout fault); `make layout-png` writes layout/core.png (layout/plot.py, KLayout, 600 px
on the longer side).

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

Resistor arrays: res_high_po units of one length and width in one PCell array, a dummy unit
(both ends on vss) at each end; a resistor's units are chained in series in position order, joints
alternating above and below the row.

Core: the blocks stand as cells in two tiers, tops aligned (where each block's port risers
end), 10 um apart. Top tier: dummy unit, A, R, R, A, dummy unit (xgm1a xrep1 xrep2 xgm1b;
A = integrator 1's gm_units, R = the replica's). xrep2 and xgm1b face the other way: their
inputs and outputs both swapped in the port map (the same transfer; ip/core.spice likewise),
so a linear gradient along the row cancels within each pair (A: positions 1 and 4, R: 2 and 3)
where, all four facing one way, it added; bottom tier: integrator 1's cmfb, capbank_c1,
vbgen, the replica's cmfb, repbuf, the bridge, erramp_n, tunestart. Above each tier runs a
channel of metal3 tracks; each block port's metal4 riser rises on to its net's track (via3);
nets in both channels and the core's ports get metal4 risers left of the tiers. The dummy unit
is gm_unit's device list with every terminal tied off (pMOS to vdd, nMOS and resistors to vss),
at gm_unit's row heights; LVS drops it. The riser order puts vss between integrator 1's inputs
and outputs: with the ports' own order the inn and o1p tracks ran side by side (119 fF,
extracted; 37 fF after). A port that no device of a block uses (vbgen's vtune) gets a labelled
riser stub.

tunestart stands last in the bottom tier, at its right end (86.3 x 148.1 um). Its inputs vb
(the shared generator's gate net) and cmcr (the replica cmfb's output) are gates only; their
tracks in the bottom channel, which came from their risers to vbgen and to the replica's cmfb,
run on to tunestart's vb and cmcr risers (about 770 and 645 um more; vb 873 fF, cmcr 583 fF of
wiring, extracted, against 724 and 462 fF before). With those two lanes taken, the bridge taps
m1 and m2 (from the replica's cmfb to tunestart) took two adjacent lanes of the channel: 119 fF
between them, against 70 fF before (extracted; a differential load on the bridge's output,
no DC effect).

MIM dummies: capbank_c1's ring of dummy units has its plates shorted; the side columns and the
bottom row are tied to vss on metal5, the top row sits on its column's bottom-plate net (the
bottom-plate spine touches their plate strips). Left floating, they were nodes with no DC path
and the extracted core had no operating point.

## What a schematic must keep to be drawn
The script draws a block from a device list (its ROWS proc in layout/core.tcl) that names every
schematic device with the same nets; a new netlist is a new list. A schematic keeps to:
1. res_high_po of any width: up to 50 um one unit. Longer: k = ceil(l / 50) equal series units
   of l / k (on the 0.005 um grid), same w and body, as k instances chained in order.
   Resistors that copy one another (a mirror's degenerations) take one unit length, so they
   stand in one array. Widths other than the kit's fixed 0.35 / 0.69 / 1.41 / 2.85 / 5.73 are
   drawn by the next fixed generator below with its wmax raised (Magic extracts them as
   res_high_po w = W). res_generic_po: any l, drawn straight (the bridge's 355.275 um units); res_generic_nd
   likewise (the bridge's 48.8 um units, body on vss).
   (Folded PCell resistors extract 0.9 to 4.3 % short.)
2. MIM (cap_mim_m3_1): square units, each its own instance, top plate first. The generator
   clamps a side to 30 um unless its wmax and lmax are raised: vbgen's 50 um Cc is drawn so,
   DRC clean.
3. nMOS body on vss, or on the device's own source (an isolated p-well in the deep n-well row:
   about 2 um more per device and 4.5 um above and below the row); no other nMOS body.
   pMOS body on any net (each pMOS has its own n-well). Any w, l and nf of the kit; a
   multi-finger device at L = 0.15 is drawn as nf one-finger devices (the same to LVS).
4. No dummies, estimated wire loads (cw_), contact resistors or other elements that are not
   kit devices in a drawn block's schematic: the layout adds dummies at the ends of matched
   rows (all terminals on their rail; LVS drops them) and the extraction replaces the
   estimates. An R element with the kit's poly contact model (`rcr... mrcp1`) is such an
   element: signoff's LVS refuses it ("the schematic holds ideal elements, which can't be
   drawn"); the contacts it stands for are wiring to LVS. No m=: repeat instances.
5. Ports in the order of the subcircuit line; the comment beside a device says what it
   matches, so that the list puts the two side by side (or common-centroid where asked).

## Matching
- bridge: R2 (res_high_po w = 1.41, 24 units of 39.7 um) ABBA x 6 between end dummies; R1
  (res_generic_po w = 1, 6 units of 409.7 um) in a row of 9, end dummies and a centre dummy,
  arm A at positions 1 5 6, arm B at 2 3 7 (equal sums and second moments; 3 + 3 units have no
  exact 1-D common-centroid order without the centre dummy). Dummies have both ends on vss.
  The generator draws 2 licon cuts at each end of a w = 1 unit (one row), counted in the GDS.
  The bridge of bridge-span attempt 2 (taken out again) was drawn with its res_generic_nd part
  ABBA in R2's row and its w = 2 generic_po part ABBA BAAB in a row of its own.
- erramp_n: each input device split into its four fingers (W = 8, L = 8); both pairs in one
  row 1a 1b 1b 1a 2a 2b 2b 2a 2a 2b 2b 2a 1a 1b 1b 1a (every device centred on the middle);
  the follower mfc (the input devices' size, drain vdd, gate inp1, source sc) split likewise,
  two fingers at each end of that row, inside a dummy at each end (all terminals vss): fc fc
  [the 16 pair fingers] fc fc. The tails t1, t2 and mtc (nfet_01v8 W = 4 L = 4, one
  orientation) side by side in one row after the reference diode nd, then the cascode-gate
  diode mcb (source sc). The ib mirror (pfet_01v8_lvt L = 4: the diode mbd W = 32, the copies
  mbm W = 16 and mbr W = 32) side by side, mbm between the two, in the row of the pMOS load
  and its W = 64 cascodes. Bias degenerations (1, 2 and 1 units of 50 um) in one array, rsb
  in two units of 36 um; the output MIM six 28.87 um units to vdd.
- capbank_c1: 32 units of 27.46 um in eight columns of four (two columns a bank) inside a
  ring of dummy units.
- gm_unit: side p left, side n right in every row, dummies at both ends: the shunts and copies
  2p 3p 3n 2n; the tuning pairs ap dp dn an and their cascodes; the sinks (tp n1p n1n tn);
  the followers xm1p, xm1n (deep n-well); the sources sfp pp pn sfn; the folds and output
  sources fp op on fn. Resistors in five arrays of one length and width each (49.3, 23.9 um at
  w 0.35; 37.1, 38.6 um at w 0.7; 41.9 um at w 1). The third gm_unit (matching attempt 2,
  taken out again) was drawn at 76,188 um2 against this unit's 65,471 um2 (its folding sources
  Msf, W=64 L=8, in two fingers: in eight they made the row, and the unit, 412 um wide).
- vbgen: the mirror copies p0 p1 p2 p3 pa in one row between dummies, their degenerations in
  one array of 49.3 um units; the amplifier pair i1 i2 (deep n-well) between dummies; the
  reference resistor r0 and the sinks' degenerations in a second array; Cc one 50 um MIM.
- repbuf: the sources bp, bn as a pair with the bias copies of ib (bd, br, gq) between them,
  between dummies; Mgt beside its gate diode gd; the sinks sp, sn likewise with the copies of
  nr (nr, no, ns) and of gb (gs, gbd, Mgb, the follower's tail ft) between them; mcn, mdn in
  a deep n-well row; the follower pair f1 f2 between dummies. The 50 um degenerations in two
  arrays: the copies of ib and nr (bd, br, gq, nr, no, ns) and the chain ends' references
  (gd, gt, gs, gbd, gb, ft).
- tunestart: the copies of nb (reference nd, tails ta and tb, the inverter's sink in, the
  servo tail tt) in one row with Mcv and the switch Mts; the sensing pairs a1 a2 b1 b2 in one
  row between dummies; the pMOS bias devices, the comparator's mirror and the inverter's Mip in
  a third. The servo pair Ms2:Ms1 (W 40:8, L = 2, one orientation) in its fingers as one-finger
  devices, Ms2's four of 10 um and Ms1's two of 4 um interleaved 2 1 2 2 1 2 (both centred on
  the row's middle), a 10 um dummy at each end. The servo mirror Mm1, Mm2 (pfet_01v8 W = 32
  L = 0.5 nf = 8) as halves of four fingers, 1 2 2 1, a one-finger dummy at each end. The bias
  degenerations in one array of 50 um units.
- cmfb: tails ta tar nr tbr tb, sensing pairs sa ra rb sb (deep n-well), loads; bias and
  degeneration resistors in 50 um units (800 um a side: 16 units each), Rz in three units,
  Cc five 28.37 um MIM units in one column.

## Checked
Leaves, `make layout` (signoff run layout/blocks.toml --only drc,lvs,pex, 2026-12-24, run
folder build/signoff/blocks) against the ip/ files as they stand (present script); devices as
LVS counts them (fingers and series units merged):
| block | DRC | LVS | area (um2) | wiring (fF, extracted c) |
|---|---|---|---|---|
| bridge | pass | match (30 devices) | 28,478 | 272 |
| erramp_n | pass | match (31 devices) | 67,957 | 1,747 |
| capbank_c1 | pass | match (50 devices) | 101,677 | 3,748 |
| gm_unit | pass | match (60 devices) | 65,471 | 2,184 |
| cmfb | pass | match (72 devices) | 28,257 | 933 |
| vbgen | pass | match (111 devices) | 44,005 | 1,506 |
| repbuf | pass | match (58 devices) | 56,215 | 1,493 |
| tunestart | pass | match (28 devices) | 12,771 | 486 |
repbuf grew from 39,689 um2 (196.9 x 285.5 um now): its chain ends' gate references add a
third resistor row (gd, gt, gs, gbd, gb, ft) and four transistors (gq, gd, gs, gbd). erramp_n shrank from 70,022 um2
(fewer resistor units).

Core (`signoff run signoff/core.toml`, the whole configuration, 2026-12-24, run folder
build/signoff/core, SIGNOFF PASS): DRC pass; LVS match (692 devices, 24 ports); 1,148,711 um2
(1371.1 x 837.8 um); wiring 25,196 fF (extracted c); the planted fault layout_bridge_swap
caught by LVS ("nets wired differently in the schematic: m1, m2", 31 s). Before erramp_n's
and repbuf's re-bias and the facing of xrep2 and xgm1b (`make layout`, 2026-12-24, the
start-up of attempt 2 drawn): 1,144,765 um2 (1366.4 x 837.8 um), 24,561 fF.
Earlier, drawn on the way and taken out again with their circuits (design failures,
integration of the three block changes): the bridge of bridge-span attempt 2, 1,096,753 um2
(1379.5 x 795.1 um), 24,642 fF; with the third gm_unit as well, 1,170,624 um2 (1379.5 x
848.6 um), 26,976 fF; both LVS match. With the start-up of attempt 1: 1345.5 x 837.8 um (its
block 7,519 um2). The planted fault
layout_bridge_swap is caught by LVS ("nets wired differently in the schematic: m1, m2";
signoff run signoff/core.toml --only faults, 2026-12-23, 53 s wall; again with the
bridge of bridge-span attempt 2: caught, 189 s).

Wiring capacitance of the core's nets (extracted c, all coupling summed; the netlist of the
tune_temp run below): o1p 1,236 fF, o1n 1,351 (776 between them), vtune 1,307, pb 1,180,
pa 797, vb 873, vz 724, vf 642, nb 621, rp 601, rn 535 (233 between them), cmcr 584, cmc1
400, vcm 418, vtp 433, vtn 336, m1 350, m2 334 (120 between them), inp 293, inn 294 (inn to
o1p 15, inp to o1n 15), v1p 248, v1n 249, a 157, b 186.

tune_temp on the extracted core (schematic bias, ladder, integrator 2, comparator, resonator),
row fu1_drift_core of `signoff run signoff/core.toml` (2026-12-24, run folder
build/signoff/core/spec/tune_temp, the schematics of erramp_n, repbuf and gm_unit as they
stand, xrep2 and xgm1b facing the other way), fu1_drift slow (fclk 1.28 MHz) / fast
(5.12 MHz): 0.952 / 0.961 % at tt (fu1 59.9 to 60.5 kHz slow, 234.5 to 236.7 kHz fast),
0.975 / 1.123 % at ss_1v62_m40 (50.5 to 51.0, 197.8 to 200.1 kHz), 0.942 / 0.973 % at
ff_1v98_105 (77.4 to 78.2, 302.7 to 305.6 kHz); worst 1.123 % against the limit of 2 %.
Output common mode +1.45 mV (tt), +0.8 to +0.9 (ss), +2.0 (ff). The tool notes that an
operating point converged only by ngspice's transient fallback (the run logs: dynamic gmin
stepping failed in tt slow and both ss runs). Mismatch not simulated.
The facing of xrep2 and xgm1b does not move the row without a gradient: with all four units
facing one way (`signoff sim signoff/core.toml tune_temp --corner C --at fclk_mhz=5.12
--samples 0`, 2026-12-24, run folders build/l_noswap_tt and build/l_noswap_ss_1v62_m40, the
same sources but for the two port maps, extracted) 0.9615 % at tt and 1.1231 % at ss_1v62_m40
against 0.9612 and 1.1233 %. The rise from the earlier runs below (0.87 to 1.00 %) comes with
the schematics' changes (gm_unit's M2/M3 at L = 3 and Rdeg 73.5 kOhm, erramp_n's and repbuf's
re-bias), not traced further.

Earlier runs of the same row (`signoff sim signoff/core.toml tune_temp --corner C`,
2026-12-23, before the re-bias of erramp_n and repbuf and before gm_unit's M2/M3 at L = 3; the
start-up of attempt 2 and the bridge of bridge-span attempt 2 drawn, taken out again), slow /
fast: 0.892 / 0.871 % at tt (fu1 60.0
to 60.5 kHz slow, 235.1 to 237.2 kHz fast), 0.934 / 0.886 % at ss_1v62_m40, 0.965 / 0.999 % at
ff_1v98_105. With the first bridge (the start-up of attempt 2 drawn): fu1_drift 0.903 % fast, 0.923 % slow (fu1 234.7 to 236.8 kHz fast, 59.9 to
60.5 kHz slow; output common mode +1.5 mV). With the start-up of attempt 1 drawn (same
command): 0.917 % fast, 0.938 % slow. Before erramp_n's follower and tail (signoff run
signoff/core.toml, the drawn erramp_n with mcb on s1): 0.914 % fast, 0.935 % slow at tt; at
ss_1v62_m40 and ff_1v98_105 no value in either mode:
integrator 1's or 2's output common mode leaves vcm (ss: +185 mV fast / +126 mV at -40 C,
down to -800 mV at 80 C; ff: +571 to +721 mV at -40 C), with vtune 1.31 to 1.51 V where tt
holds 0.90 to 1.01 V. Not traced yet against the schematic core at those corners, and not
rerun with the start-up of attempt 2.

CPU seconds (user + system, this machine, `make layout` 2026-12-24, build/layout/times.txt):
drawing all cells and writing each GDS 6.5 s; signoff drc,lvs,pex on the eight leaves 57.2 s;
on the core 132.8 s (the whole make layout 103 s wall). The whole signoff/core.toml run: drc
139 s, lvs 26 s, pex 24 s, tune_temp at three corners and two clocks 719 s wall (three
ngspice processes at a time), faults 31 s. Earlier: signoff extract core 22.5 s.

Not extracted: the isolated p-wells' junctions to the deep n-well. The contacts of the bridge's
R1 (2 licon cuts an end as drawn) are wiring in the "c" extraction.
