* core: the drawn core of the modulator (level: hierarchy only, no devices of its own). It holds
* exactly what layout/core.tcl draws, so the schematic simulated and the layout drawn are one
* cell: integrator 1 (two gm_unit, its cmfb, capbank_c1), the replica (two gm_unit, its cmfb,
* repbuf), the bridge, erramp_n, the tuning start-up and the gm_units' shared bias generator.
* Ports: vdd vss inp inn o1p o1n vcm v1p v1n vtp vtn vtune mode rst_n ibg ibc ibr ibe
*        pb nb vb vz vf pa
*   inp, inn    integrator 1's inputs (the modulator's input pins, common mode 0.9 V)
*   o1p, o1n    integrator 1's outputs (integrator 2, the resonator and the DAC's Idac1)
*   vcm         the ladder's 0.9 V; v1p/v1n the replica's input (0.2 V differential);
*               vtp/vtn the lock target vt (0.1 V differential)
*   vtune       (out) erramp_n's output: every gm_unit's tuning input, integrator 2's too
*   mode, rst_n capacitor bank select (1: slow, x4) and integrator reset (low: shorted)
*   ibg ibc ibr ibe  2.0 uA sunk by the bias cell: the shared generator, integrator 1's cmfb,
*               repbuf (which passes 2 uA on to the replica's cmfb and 1 uA to the start-up),
*               erramp_n
*   pb nb vb vz vf pa  (out) the shared generator's gate nets, also to integrator 2's unit
*
* Integrator 1: Gm1 = 20 uS (two gm_unit at the locked vtune), the cmfb on o1p/o1n driving
*   both units' cmc, capbank_c1 (12.2 pF fast, 48.8 pF slow) between the outputs.
* The lock (technique: "Temperature Compensation in OTA-C Integrators Using a Resistive
*   Bridge", chapter 2.4): the replica, two gm_unit as integrator 1's, takes v1 = 0.2 V (the
*   -3 dBFS crest, where its chord Gm follows the small-signal Gm the integrators use); repbuf
*   holds the replica's outputs rp, rn near vcm, as integrator 1's outputs sit, and passes its
*   differential current Io = Gm1 v1 through the bridge (a -> b; DR-12, first option); the
*   replica's cmfb senses the bridge's midpoints m1, m2 and holds their common mode at vcm.
*   erramp_n compares v(m1) - v(m2) = Rt Io with vt, pairs (vtp, m1) and (vtn, m2), each
*   balanced at lock, and drives vtune: Gm1 = (vt/v1)/Rt = 20 uS with Rt's synthesized tc.
* Start-up (DR-17): while v(m1) - v(m2) < vt/2 (no Gm, or the bridge's common mode lost) or the
*   replica's cmfb is out of its range (cmcr low), tunestart holds vtune at the lock's divider
*   ratio against vb (a copy of the units' divider); it carries no current at lock
*   (tune_startup bench).
* Shared generator (DR-13, DR-16): vbgen makes one set of gate nets for all five gm_units from
*   a V/R current (v(vcm) over res_high_po), so every I.R headroom drop is a fixed share of
*   vref and the five units share one vb.
* Layout order (layout/core.tcl): the four gm_units in one row A R R A (xgm1a xrep1 xrep2
*   xgm1b) with dummies at both ends; bridge arms common-centroid; erramp_n's pairs
*   common-centroid; C1's MIM units in an array with a dummy ring.
* Wire loads: none here; the drawn core's come from extraction (signoff/core.toml), and the
*   leaves' own estimated loads stand in on the schematic.
.subckt core vdd vss inp inn o1p o1n vcm v1p v1n vtp vtn vtune mode rst_n ibg ibc ibr ibe
+ pb nb vb vz vf pa

* ---- shared bias generator of the five gm_units ----
xvbg vdd vss vcm vtune ibg pb nb vb vz vf pa vbgen

* ---- integrator 1 (units A) and the replica (units R), row A R R A ----
xgm1a vdd vss inp inn o1p o1n vtune cmc1 pb nb vb vz vf pa gm_unit
xrep1 vdd vss v1p v1n rp rn vtune cmcr pb nb vb vz vf pa gm_unit
* xrep2 and xgm1b face the other way, inputs and outputs both swapped (the same transfer):
* a linear gradient along the row then cancels within each pair instead of adding
xrep2 vdd vss v1n v1p rn rp vtune cmcr pb nb vb vz vf pa gm_unit
xgm1b vdd vss inn inp o1n o1p vtune cmc1 pb nb vb vz vf pa gm_unit
xcmfb1 vdd vss o1p o1n vcm cmc1 ibc cmfb
xc1 vdd vss o1p o1n mode rst_n capbank_c1

* ---- the lock: replica buffer, bridge, error amplifier, start-up ----
xrcm vdd vss m1 m2 vcm cmcr ibcr cmfb
xbuf vdd vss rp rn a b vcm ibr ibcr ibs repbuf
xbr a b m1 m2 vss bridge
xea vdd vss vtp m1 vtn m2 vtune ibe erramp_n
xst vdd vss m1 m2 vtp vcm vb cmcr vtune ibs tunestart
.ends core
