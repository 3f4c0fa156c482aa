* bridge: resistive bridge of the Gm lock (transresistance Rt = (R2 - R1)/2).
*   arm 1: a -R1- m1 -R2- b        arm 2: a -R2'- m2 -R1'- b
* Current I into a and out of b gives v(m1) - v(m2) = Rt * I; the load between a and b is
* (R1 + R2)/2. R1 = res_generic_po (body tc1 +8.92e-4 /C), R2 = res_high_po (body tc1
* +5.14e-4 /C, plus the kit's head, about 221 Ohm a unit at w=1.41, no tc).
* Centring (DR-18): R1/R2 = 0.556 at tt, 27 C, counting R2's heads and R1's contacts, which
* puts the bridge's first-order tc between the three res corners (the kit moves the
* generic_po and high_po sheets unequally: the zero of Rt's tc lies near R1/R2 = 0.575 at res
* typical, 0.55 at res high, 0.58 at res low; Rt's curvature, tc2 ~1.7e-6 /C2, leaves about
* 0.9 % over -40..105 C even at a corner's own zero). Rt = 25.1 kOhm at tt (R1 = 62.9 kOhm,
* R2 = 113.1 kOhm), (R1 + R2)/2 = 88 kOhm. Bridge alone (bridge_temp, schematic): Rt span over
* -40..105 C 0.99 % (res typical), 1.18 % (high), 1.04 % (low): the curvature keeps the high
* corner above the 1.0 % of the plan (see docs/bridge.md). Figures for fu: tune_temp.
* Contacts: R1 is 3 long units an arm (w=1 l=409.7), each end with 8 licon contacts (2 across
* the 1 um width, 4 rows along it): the kit's poly contact model mrcp1 (145 Ohm a contact at
* tt, 214 at res high, 61 at res low; tc1 1.25e-3 /C, tc2 -6.6e-6 /C2) as one element of m=8
* at each end: 18 Ohm an end, 109 Ohm an arm, 0.17 % of R1 at tt (with nine units and two
* contacts an end they were 1.3 kOhm, 2.1 %). R2's contacts are inside the kit's head model.
* Both types are repeated units so that both arms can be drawn common-centroid per type with
* end dummies (R1: 6 units, R2: 24 units).
* vss is the res_high_po body. Current: none of its own. Headroom: not applicable.
* Junction areas: none (poly on field oxide; the res_high_po model carries its own parasitic
* capacitance to the body).
* The contacts are not written as elements: signoff's LVS refuses the kit's contact model mrcp1
* as an element that cannot be drawn (core LVS, make layout), and the kit's generator draws two
* licon cuts at each end of a w=1 unit (counted in the drawn core), not the eight estimated
* above: about 0.7 % of R1 rather than 0.17 %. That share (tc1 1.25e-3 a contact) is not
* simulated on the schematic, and a capacitance-only extraction leaves it out too.
.subckt bridge a b m1 m2 vss
* R1 (a-m1): 3 x res_generic_po w=1 l=409.7 (20.9 kOhm each at tt; contacts: see above);
* w=1: area 410 um2 a unit for matching; l sets R1/R2 = 0.556
xr1a01 a r1ac2x sky130_fd_pr__res_generic_po w=1 l=409.7
xr1a02 r1ac2x r1ac3x sky130_fd_pr__res_generic_po w=1 l=409.7
xr1a03 r1ac3x m1 sky130_fd_pr__res_generic_po w=1 l=409.7
* R2 (m1-b): 12 x res_high_po w=1.41 l=39.7 (9.4 kOhm each at tt, head included); l sets Rt = 25.1 kOhm
xr2a01 m1 r2a_1 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2a02 r2a_1 r2a_2 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2a03 r2a_2 r2a_3 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2a04 r2a_3 r2a_4 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2a05 r2a_4 r2a_5 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2a06 r2a_5 r2a_6 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2a07 r2a_6 r2a_7 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2a08 r2a_7 r2a_8 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2a09 r2a_8 r2a_9 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2a10 r2a_9 r2a_10 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2a11 r2a_10 r2a_11 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2a12 r2a_11 b vss sky130_fd_pr__res_high_po w=1.41 l=39.7
* R2' (a-m2): 12 x res_high_po w=1.41 l=39.7 (9.4 kOhm each at tt, head included); l sets Rt = 25.1 kOhm
xr2b01 a r2b_1 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2b02 r2b_1 r2b_2 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2b03 r2b_2 r2b_3 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2b04 r2b_3 r2b_4 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2b05 r2b_4 r2b_5 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2b06 r2b_5 r2b_6 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2b07 r2b_6 r2b_7 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2b08 r2b_7 r2b_8 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2b09 r2b_8 r2b_9 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2b10 r2b_9 r2b_10 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2b11 r2b_10 r2b_11 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
xr2b12 r2b_11 m2 vss sky130_fd_pr__res_high_po w=1.41 l=39.7
* R1' (m2-b): 3 x res_generic_po w=1 l=409.7 (20.9 kOhm each at tt; contacts: see above);
* w=1: area 410 um2 a unit for matching; l sets R1/R2 = 0.556
xr1b01 m2 r1bc2x sky130_fd_pr__res_generic_po w=1 l=409.7
xr1b02 r1bc2x r1bc3x sky130_fd_pr__res_generic_po w=1 l=409.7
xr1b03 r1bc3x b sky130_fd_pr__res_generic_po w=1 l=409.7
* No estimated wire loads: the block is drawn in the core (layout/core.tcl), whose extracted
* netlist carries its wiring; the DAC reference's copy gets its loads in ip/dacloop.spice.
.ends bridge
