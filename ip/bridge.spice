* bridge: resistive bridge of the Gm lock (transresistance Rt = (R2 - R1)/2).
*   arm 1: a -R1- m1 -R2- b        arm 2: a -R2'- m2 -R1'- b
* Current I into a and out of b gives v(m1) - v(m2) = Rt * I; the load between a and b is
* (R1 + R2)/2. R2 = res_high_po (body tc1 +5.14e-4 /C, tc2 +1.22e-6 /C2, plus the kit's head,
* about 221 Ohm a unit at w=1.41, no tc). R1 = res_generic_po (tc1 +8.92e-4, tc2 +8.44e-7) in
* series with a share of res_generic_nd (tc1 +1.42e-3, tc2 +6.6e-7), the third element
* (DR-18, bridge-span attempt 2; the notes "Bridge over temperature").
* Why three elements: with R1 of generic_po alone the first-order null of Rt's tc lies at
* R1/R2 0.575 (res typical), 0.55 (high), 0.58 (low): the kit moves generic_po's sheet and
* width bias (w - 4 polycd at w=1) unequally to high_po's, and no single ratio holds all three
* within 1.0 % over -40..105 C on top of the curvature (tc2 of Rt ~1.7e-6 /C2, 0.9 % alone).
* res_generic_nd at w=1 moves the least over the res corners of the kit's poly and diffusion
* resistors (x1.053 high, x0.942 low, against generic_po x1.167/x0.864 at w=2 and high_po
* x1.129/x0.860), so its share of R1 sets where R1/R2 sits at each corner, and its higher tc1
* lets R1 carry less generic_po; w=2 for generic_po halves its width-bias move. Sizes from the
* single-unit runs of the kit's models at tt, ss_1v62_m40, ff_1v98_105 and the crossings
* ss_1v62_m40_rlow and ff_1v98_105_rhigh, lengths chosen for the smallest worst span of those
* five with and without the contacts' estimate below: R1/R2 = 0.482 at tt and 27 C, Rt = 25.1
* kOhm (R1 = 46.75 kOhm: generic_po 35.24, nd 11.52; R2 = 96.94 kOhm), (R1 + R2)/2 = 71.8 kOhm.
* Bridge alone (bridge_temp, schematic): Rt span 0.93 to 0.95 % at the three corners and the
* two crossings (Bridge over temperature). Figures for fu: tune_temp.
* Contacts (not simulated, DR-18): neither the kit's poly contact model mrcp1 nor the diffusion
* one mrcn can be an element (signoff's LVS refuses elements that cannot be drawn), and a
* capacitance-only extraction leaves them out. Estimate from the kit's generators as drawn
* (layout/core.tcl, cuts counted in the GDS): generic_po w=2, 5 licon cuts an end: 145 Ohm / 5
* = 29 Ohm an end at tt (46 high, 12 low; tc1 1.25e-3, tc2 -6.6e-6), 232 Ohm an arm, 0.50 % of
* R1; nd w=1, 3 cuts an end: 182 Ohm / 3 = 61 Ohm an end (99 high, 23 low; tc1 2.25e-4, tc2
* -1.0e-6), 243 Ohm an arm, 0.52 % of R1. Together 1.0 % of R1 at tt; by hand (the unit runs
* and these contacts) they move Rt's span at the five corners by -0.03 to +0.04 %
* (Bridge over temperature, Contacts). The lengths were chosen for the smallest worst span over the five corners
* both without contacts and with a first estimate of 4 and 2 cuts an end.
* Both arms are repeated units so that each type is drawn common-centroid with end dummies
* (R2: 24 units, R1: 8 generic_po and 4 nd units).
* vss is the res_high_po body and res_generic_nd's substrate (p-type, the lowest node).
* Current: none of its own. Headroom: the nd junctions to vss are reverse biased by the
* bridge's level (0.7 to 1.0 V in the loop).
* Junction areas: res_generic_nd, the kit's model carries its n+ to p-substrate diodes from w
* and l (49 um2 and 100 um of edge a unit: about 50 fF a unit at 0.8 V reverse, cj 1.35 fF/um2,
* estimated); poly units on field oxide (the res_high_po model carries its own parasitic
* capacitance to the body).
* The nd units sit at the bridge's outer ends (a, b), the drive nodes, so their junction
* capacitance stays off the taps m1, m2 that erramp_n reads.
.subckt bridge a b m1 m2 vss
* R1 (a-m1): 2 x res_generic_nd w=1 l=48.8 (5.76 kOhm each at tt), then 4 x res_generic_po w=2
* l=355.275 (8.81 kOhm each at tt). Contacts (estimate, not simulated): nd 3 cuts an end,
* 61 Ohm an end at tt; generic_po 5 cuts an end, 29 Ohm an end: 475 Ohm an arm, 1.0 % of R1.
* nd w=1: its width bias offsets its sheet's corner move (the least-moving element at the res
* corners); l sets its share of R1 (24.6 %) for the smallest worst span over the corners
xr1a01 a r1a_1 vss sky130_fd_pr__res_generic_nd w=1 l=48.8
xr1a02 r1a_1 r1a_2 vss sky130_fd_pr__res_generic_nd w=1 l=48.8
* generic_po w=2: half the width-bias move of w=1, area 711 um2 a unit for matching; l sets R1
* (four units an arm, so that the arms stand common-centroid in a row under 0.4 mm)
xr1a03 r1a_2 r1a_3 sky130_fd_pr__res_generic_po w=2 l=355.275
xr1a04 r1a_3 r1a_4 sky130_fd_pr__res_generic_po w=2 l=355.275
xr1a05 r1a_4 r1a_5 sky130_fd_pr__res_generic_po w=2 l=355.275
xr1a06 r1a_5 m1 sky130_fd_pr__res_generic_po w=2 l=355.275
* R2 (m1-b): 12 x res_high_po w=1.41 l=33.87 (8.08 kOhm each at tt, head included); l sets Rt = 25.1 kOhm
xr2a01 m1 r2a_1 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2a02 r2a_1 r2a_2 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2a03 r2a_2 r2a_3 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2a04 r2a_3 r2a_4 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2a05 r2a_4 r2a_5 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2a06 r2a_5 r2a_6 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2a07 r2a_6 r2a_7 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2a08 r2a_7 r2a_8 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2a09 r2a_8 r2a_9 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2a10 r2a_9 r2a_10 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2a11 r2a_10 r2a_11 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2a12 r2a_11 b vss sky130_fd_pr__res_high_po w=1.41 l=33.87
* R2' (a-m2): 12 x res_high_po w=1.41 l=33.87 (8.08 kOhm each at tt, head included); l sets Rt = 25.1 kOhm
xr2b01 a r2b_1 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2b02 r2b_1 r2b_2 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2b03 r2b_2 r2b_3 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2b04 r2b_3 r2b_4 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2b05 r2b_4 r2b_5 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2b06 r2b_5 r2b_6 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2b07 r2b_6 r2b_7 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2b08 r2b_7 r2b_8 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2b09 r2b_8 r2b_9 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2b10 r2b_9 r2b_10 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2b11 r2b_10 r2b_11 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
xr2b12 r2b_11 m2 vss sky130_fd_pr__res_high_po w=1.41 l=33.87
* R1' (m2-b): 4 x res_generic_po w=2 l=355.275, then 2 x res_generic_nd w=1 l=48.8 (as R1,
* mirrored: the nd units at the outer end b; contacts as R1's, 1.0 % of R1)
xr1b01 m2 r1b_1 sky130_fd_pr__res_generic_po w=2 l=355.275
xr1b02 r1b_1 r1b_2 sky130_fd_pr__res_generic_po w=2 l=355.275
xr1b03 r1b_2 r1b_3 sky130_fd_pr__res_generic_po w=2 l=355.275
xr1b04 r1b_3 r1b_4 sky130_fd_pr__res_generic_po w=2 l=355.275
xr1b05 r1b_4 r1b_5 vss sky130_fd_pr__res_generic_nd w=1 l=48.8
xr1b06 r1b_5 b vss sky130_fd_pr__res_generic_nd w=1 l=48.8
* No estimated wire loads: the block is drawn in the core (layout/core.tcl), whose extracted
* netlist carries its wiring; the DAC reference's copy gets its loads in ip/dacloop.spice.
.ends bridge
