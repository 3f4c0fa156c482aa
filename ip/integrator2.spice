* integrator2: second Gm-C integrator (level: hierarchy only, no devices of its own).
* Ports: vdd vss inp inn outp outn c2p c2n vtune mode rst_n vcm ib1 pb nb vb vz vf pa
* One gm_unit (Gm2 = 10 uS at tt, locked by vtune), the cmfb on outp/outn driving its cmc,
* and capbank_c2 (Rz = 52.8 kOhm, C2 = 6.51 pF fast / 26.0 pF slow) between the outputs;
* c2p/c2n is the C2 node (fu2 and the resonator's input).
* Bias: ib1 feeds the cmfb (2.0 uA from the bias cell); pb nb vb vz vf pa are the shared
* generator's gate nets (ip/vbgen.spice).
.subckt integrator2 vdd vss inp inn outp outn c2p c2n vtune mode rst_n vcm ib1 pb nb vb vz vf pa
xgm2 vdd vss inp inn outp outn vtune cmc pb nb vb vz vf pa gm_unit
xcmfb2 vdd vss outp outn vcm cmc ib1 cmfb
xc2 vdd vss outp outn c2p c2n mode rst_n capbank_c2
* estimated wire loads of this level (its leaves carry none: gm_unit and cmfb are drawn in the
* core, where extraction gives theirs): the unit's and the cmfb's nets to the bank, as the
* schematics estimated them inside each leaf before the core was drawn
cw_outp outp vss 8f
cw_outn outn vss 8f
cw_cmc cmc vss 5f
cw_vcm vcm vss 3f
.ends integrator2
