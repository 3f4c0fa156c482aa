dacref_loop: DAC-reference servo, loop gain (broken for ac only) and Idac/Iref over supply
* Row dacref_pm (pm_deg, every corner). The servo of ip/dacloop.spice is built here from its
* cells (erramp_p, dacref, bridge copy) so that it can be broken at the copy's top node a:
* 1 GH carries DC across the break (the loop solves closed), a 1 F capacitor injects the test
* voltage at the receiving side; the driving side keeps its load at ac by a second bridge
* through 1 F. An ammeter under the copy reads Iref. Loop gain L = -v(adrv)/v(arcv), written to dacref_lg.txt;
* benches/pm.tcl (the post script) prints pm_deg from it.
* The real next block loads the exported gates: ip/dac.spice with d = 1, its outputs held at
* vcm = 0.9 V through ammeters; the real bias cell feeds erramp_p's ib; the ladder makes vd.
* Prints iu_ua (one unit's current, Idac1/6), iref_ua, idac_ratio_162 and idac_ratio_198
* (Idac1/Iref of the DAC's pMOS half, ideal 6/8, at 1.62 and 1.98 V), idac_ratio_err_pct
* (their difference over their mean, %), the same for the DAC's nMOS half (idacn_ratio_162,
* idacn_ratio_198, idacn_ratio_err_pct: with d = 1 the sinks draw Idac1 from o1p), and
* vd_err_pct (copy output against vd, at the corner's supply). erramp_p's pairs are
* (vdp, m1c) and (vdn, m2c), the copy lifted by its 3.0 kOhm, as in ip/dacloop.spice.
.include ../ip/bias.spice
.include ../ip/refladder.spice
.include ../ip/bridge.spice
.include ../ip/erramp_p.spice
.include ../ip/dacref.spice
.include ../ip/dac.spice
.param fclk_mhz=5.12

* supply through 1 ohm with decoupling; reference through 100 ohm
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
cdec vdd 0 100n
vvref vref_s 0 {vref}
rvref vref_s vref 100

xl vref 0 vcm v1p v1n vtp vtn vdp vdn refladder
xbias vdd 0 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bias
* unused bias outputs parked at vdd
vpark ib1 vdd 0
rpk2 ib2 vdd 1
rpk3 ib3 vdd 1
rpk4 ib4 vdd 1
rpk5 ib5 vdd 1
rpk6 ib6 vdd 1
rpk7 ib7 vdd 1
rpk8 ib8 vdd 1
rpk9 ib9 vdd 1
rpk10 ib10 vdd 1
rpk11 ib11 vdd 1

* the servo, as in ip/dacloop.spice, broken at a
xea vdd 0 vdp m1c vdn m2c ea ib0 erramp_p
xdr vdd 0 ea adrv pg pc ng nc dacref
lbrk adrv arcv 1g
cinj arcv inj 1
vinj inj 0 dc 0 ac 1
xbc arcv rb m1c m2c 0 bridge
vrb rb bcl 0
xrlift bcl 0 0 sky130_fd_pr__res_high_po w=1.41 l=12.1
cld adrv ald 1
xbl ald bll ml1 ml2 0 bridge
xrliftl bll 0 0 sky130_fd_pr__res_high_po w=1.41 l=12.1

* next block: the DAC, d = 1 through 1 kohm, outputs held at vcm
xdac vdd 0 pg pc ng nc d db o1p o1n o2p o2n dac
rd vdd d 1k
rdb db 0 1k
vo1p o1p 0 0.9
vo1n o1n 0 0.9
vo2p o2p 0 0.9
vo2n o2n 0 0.9

.control
set num_threads=1
save v(adrv) v(arcv) v(m1c) v(m2c) v(vdp) v(vdn) i(vo1n) i(vo1p) i(vrb) v(ea)
op
let iu_ua = i(vo1n)/6*1e6
let iref_ua = i(vrb)*1e6
let vd_err_pct = 100*((v(m1c)-v(m2c))/(v(vdp)-v(vdn)) - 1)
print iu_ua iref_ua vd_err_pct
echo "dacref_ea_v = $&v(ea)"
ac dec 20 1 1g
let lg = -v(adrv)/v(arcv)
set wr_singlescale
set wr_vecnames
wrdata dacref_lg.txt lg
alter vsup dc = 1.62
op
let r162 = i(vo1n)/i(vrb)
let n162 = -i(vo1p)/i(vrb)
set r162v = $&r162
set n162v = $&n162
alter vsup dc = 1.98
op
let idac_ratio_162 = $r162v
let idac_ratio_198 = i(vo1n)/i(vrb)
let idac_ratio_err_pct = 100*abs(idac_ratio_198 - idac_ratio_162)/((idac_ratio_198 + idac_ratio_162)/2)
let idacn_ratio_162 = $n162v
let idacn_ratio_198 = -i(vo1p)/i(vrb)
let idacn_ratio_err_pct = 100*abs(idacn_ratio_198 - idacn_ratio_162)/((idacn_ratio_198 + idacn_ratio_162)/2)
print idac_ratio_162 idac_ratio_198 idac_ratio_err_pct idacn_ratio_162 idacn_ratio_198 idacn_ratio_err_pct
.endc
.end
