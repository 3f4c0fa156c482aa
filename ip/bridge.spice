* bridge: resistive bridge of the Gm lock (transresistance Rt = (R2 - R1)/2).
*   arm 1: a -R1- m1 -R2- b        arm 2: a -R2'- m2 -R1'- b
* Current I into a and out of b gives v(m1) - v(m2) = Rt * I; the load between a and b is
* (R1 + R2)/2. R1 = res_generic_po (tc1 +8.92e-4 /C), R2 = res_high_po (tc1 +5.14e-4 /C);
* R1/R2 = 0.583 at 27 C puts the first-order tc of Rt midway between the res corners
* (zero at 5.14/8.92 = 0.576). R2 = 80.1 kohm, R1 = 46.7 kohm, Rt = 16.7 kohm at tt,
* (R1 + R2)/2 = 63.4 kohm.
* Each resistor is built from equal repeated units (R1: 6 generic_po units, R2: 8 high_po
* units) so that both arms can be drawn common-centroid per type with end dummies.
* vss is the res_high_po body. Current: none of its own. Headroom: not applicable.
.subckt bridge a b m1 m2 vss
* R1 (a-m1): 6 x res_generic_po w=1 l=152.4 (7.78 kohm each); w=1: wide for matching
* (area 153 um2 a unit), l sets R1/R2 = 0.583
xr1a a   r1a1 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1b r1a1 r1a2 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1c r1a2 r1a3 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1d r1a3 r1a4 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1e r1a4 r1a5 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1f r1a5 m1   sky130_fd_pr__res_generic_po w=1 l=152.4
* R2 (m1-b): 8 x res_high_po w=1.41 l=42.3 (10.0 kohm each); l sets Rt = 16.7 kohm
xr2a m1   r2a1 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2b r2a1 r2a2 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2c r2a2 r2a3 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2d r2a3 r2a4 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2e r2a4 r2a5 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2f r2a5 r2a6 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2g r2a6 r2a7 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2h r2a7 b    vss sky130_fd_pr__res_high_po w=1.41 l=42.3
* R2' (a-m2): same 8 units
xr2i a    r2b1 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2j r2b1 r2b2 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2k r2b2 r2b3 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2l r2b3 r2b4 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2m r2b4 r2b5 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2n r2b5 r2b6 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2o r2b6 r2b7 vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xr2p r2b7 m2   vss sky130_fd_pr__res_high_po w=1.41 l=42.3
* R1' (m2-b): same 6 units
xr1g m2   r1b1 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1h r1b1 r1b2 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1i r1b2 r1b3 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1j r1b3 r1b4 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1k r1b4 r1b5 sky130_fd_pr__res_generic_po w=1 l=152.4
xr1l r1b5 b    sky130_fd_pr__res_generic_po w=1 l=152.4
* estimated wire load: arm routes across the common-centroid array
cw_a  a  vss 20f
cw_b  b  vss 20f
cw_m1 m1 vss 10f
cw_m2 m2 vss 10f
.ends bridge
