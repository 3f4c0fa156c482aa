* integrator2: second Gm-C integrator (level: hierarchy only, no devices of its own).
* Ports: vdd vss inp inn outp outn c2p c2n vtune mode rst_n vcm ib0 ib1
* One gm_unit (Gm2 = 10 uS at tt, locked by vtune), the cmfb on outp/outn driving its cmc,
* and capbank_c2 (Rz = 52.8 kOhm, C2 = 6.51 pF fast / 26.0 pF slow) between the outputs;
* c2p/c2n is the C2 node (fu2 and the resonator's input).
* Bias: ib0 feeds the gm_unit, ib1 the cmfb (2.0 uA each from the bias cell).
.subckt integrator2 vdd vss inp inn outp outn c2p c2n vtune mode rst_n vcm ib0 ib1
xgm2 vdd vss inp inn outp outn vtune cmc ib0 gm_unit
xcmfb2 vdd vss outp outn vcm cmc ib1 cmfb
xc2 vdd vss outp outn c2p c2n mode rst_n capbank_c2
.ends integrator2
