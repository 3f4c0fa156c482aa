* bridge: resistive bridge of the Gm lock (transresistance Rt = (R2 - R1)/2).
*   arm 1: a -R1- m1 -R2- b        arm 2: a -R2'- m2 -R1'- b
* Current I into a and out of b gives v(m1) - v(m2) = Rt * I; the load between a and b is
* (R1 + R2)/2. R1 = res_generic_po (tc1 +8.92e-4 /C), R2 = res_high_po (tc1 +5.14e-4 /C);
* R1/R2 = 0.583 at 27 C puts the first-order tc of Rt midway between the res corners
* (zero at 5.14/8.92 = 0.576). R2 = 120.2 kohm, R1 = 70.0 kohm, Rt = 25.1 kohm at tt,
* (R1 + R2)/2 = 95.1 kohm (Rt = vt/(Gm1 v1) = 0.1 V/(20 uS x 0.2 V)).
* Each resistor is built from equal repeated units (R1: 9 generic_po units, R2: 12 high_po
* units) so that both arms can be drawn common-centroid per type with end dummies.
* vss is the res_high_po body. Current: none of its own. Headroom: not applicable.
.subckt bridge a b m1 m2 vss
* R1 (a-m1): 9 x res_generic_po w=1 l=152.4 (7.78 kohm each); w=1: wide for matching
* (area 153 um2 a unit), l sets R1/R2 = 0.583
xr1a01 a r1a_1 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1a02 r1a_1 r1a_2 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1a03 r1a_2 r1a_3 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1a04 r1a_3 r1a_4 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1a05 r1a_4 r1a_5 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1a06 r1a_5 r1a_6 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1a07 r1a_6 r1a_7 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1a08 r1a_7 r1a_8 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1a09 r1a_8 m1 sky130_fd_pr__res_generic_po w=1 l=152.4
* R2 (m1-b): 12 x res_high_po w=1.41 l=42.3 (10.0 kohm each); l sets Rt = 25.1 kohm
xr2a01 m1 r2a_1 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2a02 r2a_1 r2a_2 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2a03 r2a_2 r2a_3 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2a04 r2a_3 r2a_4 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2a05 r2a_4 r2a_5 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2a06 r2a_5 r2a_6 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2a07 r2a_6 r2a_7 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2a08 r2a_7 r2a_8 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2a09 r2a_8 r2a_9 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2a10 r2a_9 r2a_10 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2a11 r2a_10 r2a_11 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2a12 r2a_11 b vss sky130_fd_pr__res_high_po w=1.41 l=42.3
* R2' (a-m2): same 12 units
xr2b01 a r2b_1 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2b02 r2b_1 r2b_2 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2b03 r2b_2 r2b_3 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2b04 r2b_3 r2b_4 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2b05 r2b_4 r2b_5 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2b06 r2b_5 r2b_6 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2b07 r2b_6 r2b_7 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2b08 r2b_7 r2b_8 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2b09 r2b_8 r2b_9 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2b10 r2b_9 r2b_10 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2b11 r2b_10 r2b_11 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2b12 r2b_11 m2 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
* R1' (m2-b): same 9 units
xr1b01 m2 r1b_1 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1b02 r1b_1 r1b_2 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1b03 r1b_2 r1b_3 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1b04 r1b_3 r1b_4 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1b05 r1b_4 r1b_5 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1b06 r1b_5 r1b_6 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1b07 r1b_6 r1b_7 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1b08 r1b_7 r1b_8 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1b09 r1b_8 b sky130_fd_pr__res_generic_po w=1 l=152.4
* estimated wire load: arm routes across the common-centroid array
cw_a  a  vss 25f
cw_b  b  vss 25f
cw_m1 m1 vss 12f
cw_m2 m2 vss 12f
.ends bridge
