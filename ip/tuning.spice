* tuning: the Gm lock (level: hierarchy only, no devices of its own).
* Ports: vdd vss v1p v1n vtp vtn vcm vtune ib0 ib1 ib2 ib3
* Replica: two gm_unit in parallel (integrator 1's copy, Gm1) driven by v1 = v(v1p) - v(v1n)
* = 0.2 V, with its own cmfb; its output current Io = Gm1 v1 = 4 uA flows through the bridge
* (rp -> rn). erramp_n compares the bridge's output v(m1) - v(m2) = Rt Io with vt = v(vtp) -
* v(vtn) = 0.1 V and drives vtune (every gm_unit's), so Gm1 = (vt/v1)/Rt = 20 uS (Rt = 25 kOhm).
* v1 = 0.2 V sits at the -3 dBFS crest (0.212 V): the replica's chord Gm there follows the
* small-signal Gm that the integrators use; at 0.3 V (full scale) the gm_unit's shunt nearly
* starves and the chord fell 5.6 % (-40 C) and 2.8 % (105 C) below it.
* erramp_n pairs: (vtp, m1) and (vtn, m2): each balanced at lock (the cmfb holds the bridge's
* common mode at vcm, as the ladder holds vt's), so both pairs keep their full, linear gm.
* No buffer between replica and bridge (DR-12, second option): the replica's outputs carry
* the bridge's drop, Io (R1+R2)/2 = 0.38 V differential around vcm; the gm_unit's output
* resistance against the bridge's 95 kOhm costs a fraction of a % of Gm, measured by
* tune_loop (rep_gm_ratio).
* Bias: ib0, ib1 feed the two replica units, ib2 the cmfb, ib3 erramp_n (4 pins, 2.0 uA each).
.subckt tuning vdd vss v1p v1n vtp vtn vcm vtune ib2 ib3 pb nb vb vz nc na
xrep1 vdd vss v1p v1n rp rn vtune cmcr pb nb vb vz nc na gm_unit
xrep2 vdd vss v1p v1n rp rn vtune cmcr pb nb vb vz nc na gm_unit
xrcm vdd vss rp rn vcm cmcr ib2 cmfb
xbr rp rn m1 m2 vss bridge
xea vdd vss vtp m1 vtn m2 vtune ib3 erramp_n
.ends tuning
