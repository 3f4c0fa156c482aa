* tuning: the Gm lock (level: hierarchy only, no devices of its own).
* Ports: vdd vss v1p v1n vtp vtn vcm vtune ib2 ib3 pb nb vb vz nc na
* Replica: two gm_unit in parallel (integrator 1's copy, Gm1) driven by v1 = v(v1p) - v(v1n)
* = 0.2 V, with its own cmfb; its output current Io = Gm1 v1 = 4 uA flows, through the replica
* buffer, through the bridge (a -> b). erramp_n compares its output v(m1) - v(m2) = Rt Io with vt = v(vtp) -
* v(vtn) = 0.1 V and drives vtune (every gm_unit's), so Gm1 = (vt/v1)/Rt = 20 uS (Rt = 25 kOhm).
* v1 = 0.2 V sits at the -3 dBFS crest (0.212 V): the replica's chord Gm there follows the
* small-signal Gm that the integrators use; at 0.3 V (full scale) the gm_unit's shunt nearly
* starves and the chord fell 5.6 % (-40 C) and 2.8 % (105 C) below it.
* erramp_n pairs: (vtp, m1) and (vtn, m2): each balanced at lock (the bridge's common mode is
* held at vcm, as the ladder holds vt's), so both pairs keep their full, linear gm.
* Replica buffer (DR-12, first option): repbuf holds the replica's outputs rp, rn near vcm, as
* the integrators' outputs sit, and passes the replica's differential current to the bridge
* (a -> b) through folded common-gate devices; the bridge's drop, Io (R1+R2)/2 = 0.38 V
* differential around vcm, is taken behind it. The replica's cmfb senses the bridge's midpoints
* m1, m2 (not rp, rn, which the buffer holds): it sets the replica's common-mode current so
* that the bridge's common mode sits at vcm. tune_loop prints rep_gm_ratio (the bridge's
* current against the short-circuit current of a second replica) and rep_cm_v.
* Start-up (DR-17): tunestart pulls vtune up by 3 uA while v(m1) - v(m2) < vt/2 (the bridge out
* of range: no Gm, or the bridge's common mode lost) and is off at lock.
* Bias: the two replica units take the shared generator's nets (pb nb vb vz nc na, gates
* only: ip/vbgen.spice); ib2 feeds repbuf (which sinks the replica cmfb's 2 uA
* and the start-up's 1 uA from its own copies, pins ibo, ibs), ib3 erramp_n (4 pins, 2.0 uA
* each).
.subckt tuning vdd vss v1p v1n vtp vtn vcm vtune ib2 ib3 pb nb vb vz nc na
xrep1 vdd vss v1p v1n rp rn vtune cmcr pb nb vb vz nc na gm_unit
xrep2 vdd vss v1p v1n rp rn vtune cmcr pb nb vb vz nc na gm_unit
xrcm vdd vss m1 m2 vcm cmcr ibc cmfb
xbuf vdd vss rp rn a b vcm ib2 ibc ibs repbuf
xbr a b m1 m2 vss bridge
xea vdd vss vtp m1 vtn m2 vtune ib3 erramp_n
xst vdd vss m1 m2 vtp vcm vtune ibs tunestart
.ends tuning
