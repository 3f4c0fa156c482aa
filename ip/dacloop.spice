* dacloop: the DAC-reference servo (hierarchy only): erramp_p compares the bridge copy's
* output v(m1c) - v(m2c) = Rt * Iref with vd = v(vdp) - v(vdn) and drives dacref, which
* sources Iref into the copy and exports THE UNIT's gates pg pc ng nc.
* Pairs of erramp_p: pair 1 = (vdp, vdn), pair 2 = (m1c, m2c): one common mode, 0.2 V each.
* The copy hangs from vss.
* ib pins: 1 (erramp_p).
* Ports: vdd vss vdp vdn pg pc ng nc ib
.subckt dacloop vdd vss vdp vdn pg pc ng nc ib
xea vdd vss vdp vdn m1c m2c ea ib erramp_p
xdr vdd vss ea a pg pc ng nc dacref
xbc a vss m1c m2c vss bridge
.ends dacloop
