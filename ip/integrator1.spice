* integrator1: first Gm-C integrator (level: hierarchy only, no devices of its own).
* Ports: vdd vss inp inn outp outn vtune mode rst_n vcm ib2 pb nb vb vz vf pa
* Two gm_unit in parallel (Gm1 = 20 uS at tt, locked by vtune), the cmfb on outp/outn
* driving both units' cmc, and capbank_c1 (12.2 pF fast, 48.8 pF slow) between the outputs.
* The leaf cells come from ip/gm_unit.spice, ip/cmfb.spice and ip/capbank_c1.spice.
* Bias: ib2 feeds the cmfb (2.0 uA from the bias cell); pb nb vb vz vf pa are the shared
* generator's gate nets (ip/vbgen.spice), one set for all five gm_units.
.subckt integrator1 vdd vss inp inn outp outn vtune mode rst_n vcm ib2 pb nb vb vz vf pa
xgm1a vdd vss inp inn outp outn vtune cmc pb nb vb vz vf pa gm_unit
xgm1b vdd vss inp inn outp outn vtune cmc pb nb vb vz vf pa gm_unit
xcmfb1 vdd vss outp outn vcm cmc ib2 cmfb
xc1 vdd vss outp outn mode rst_n capbank_c1
.ends integrator1
