* dacloop: the DAC-reference servo (hierarchy and one lift resistor): erramp_p compares the
* bridge copy's output v(m1c) - v(m2c) = Rt * Iref with vd = v(vdp) - v(vdn) and drives
* dacref, which sources Iref into the copy and exports THE UNIT's gates pg pc ng nc.
* Pairs of erramp_p (DR-15): pair 1 = (vdp, m1c), pair 2 = (vdn, m2c): each balanced at lock.
* The copy hangs from vss through rlift (res_high_po, 10.0 kOhm): Iref x rlift = 2 vd rlift/
* (R2 - R1) = 80 mV lifts the copy, whose midpoints stand vd R2/(R2-R1) = 0.386 V and
* vd R1/(R2-R1) = 0.186 V above its bottom at tt (R1/R2 = 0.482, bridge-span attempt 2), to
* 9 mV under vdp = 0.475 V and vdn = 0.275 V (the ladder's taps) at tt and 27 C. The copy's
* common mode moves with the res corner (+4 mV at res high, +12 mV at res low) and with
* temperature (R2/(R2-R1) follows R2's tc: about +-17 mV over -40..105 C); rlift centres it:
* -26 to +27 mV off the taps over -40..105 C at the three corners and the two crossings (by
* hand from the kit's unit runs; -27 to +56 mV with the first bridge and its 3.0 kOhm). Both
* pairs move together, so it reaches vd only through the pairs' mismatch.
* ib pins: 1 (erramp_p).
* Ports: vdd vss vdp vdn pg pc ng nc ib
.subckt dacloop vdd vss vdp vdn pg pc ng nc ib
xea vdd vss vdp m1c vdn m2c ea ib erramp_p
xdr vdd vss ea a pg pc ng nc dacref
xbc a bc m1c m2c vss bridge
* 10.0 kOhm: res_high_po w=1.41 l=42.2 (head included); l centres m1c on vdp over the corners
xrlift bc vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2
cw_bc bc vss 5f
* estimated wire load
* estimated wire loads of the bridge copy (ip/bridge.spice carries none: the bridge is drawn in
* the core, where extraction gives its wiring): arm routes across its array
cw_a a vss 25f
cw_m1c m1c vss 12f
cw_m2c m2c vss 12f
.ends dacloop
