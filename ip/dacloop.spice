* dacloop: the DAC-reference servo (hierarchy and one lift resistor): erramp_p compares the
* bridge copy's output v(m1c) - v(m2c) = Rt * Iref with vd = v(vdp) - v(vdn) and drives
* dacref, which sources Iref into the copy and exports THE UNIT's gates pg pc ng nc.
* Pairs of erramp_p (DR-15): pair 1 = (vdp, m1c), pair 2 = (vdn, m2c): each balanced at lock.
* The copy hangs from vss through rlift (res_high_po, 3.0 kOhm): Iref x rlift = 2 vd rlift/
* (R2 - R1) = 24 mV lifts the copy so that its midpoints, vd R2/(R2-R1) = 0.451 V and
* vd R1/(R2-R1) = 0.251 V above its bottom at tt, sit at vdp = 0.475 V and vdn = 0.275 V (the
* ladder's taps). The copy's common mode still moves with the res corner (+27 mV at res high)
* and with temperature (R2/(R2-R1) follows R2's tc: about +-17 mV over -40..105 C); both
* pairs move together, so it reaches vd only through the pairs' mismatch.
* ib pins: 1 (erramp_p).
* Ports: vdd vss vdp vdn pg pc ng nc ib
.subckt dacloop vdd vss vdp vdn pg pc ng nc ib
xea vdd vss vdp m1c vdn m2c ea ib erramp_p
xdr vdd vss ea a pg pc ng nc dacref
xbc a bc m1c m2c vss bridge
* 3.0 kOhm: res_high_po w=1.41 l=12.1 (head included)
xrlift bc vss vss sky130_fd_pr__res_high_po w=1.41 l=12.1
cw_bc bc vss 5f
* estimated wire load
* estimated wire loads of the bridge copy (ip/bridge.spice carries none: the bridge is drawn in
* the core, where extraction gives its wiring): arm routes across its array
cw_a a vss 25f
cw_m1c m1c vss 12f
cw_m2c m2c vss 12f
.ends dacloop
