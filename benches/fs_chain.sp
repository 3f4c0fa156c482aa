fs_chain: full-scale error chain, the terms no other bench prints (one block each, op only)
* The full scale is N vd v1/vt (Rt/Rt_copy) (Gm_rep/Gm_int1) (Idac1/Iref) (architecture, Error
* budgets). The other terms are printed by their own benches: the first Gm's offset
* (gm_offset: gm1_offset_mv), erramp_n against vt (tune_loop: lock_err_pct), erramp_p against
* vd and the DAC units against the reference (dacref_loop: vd_err_pct, idac_ratio_*).
* This deck adds, each block on its own:
*   bridge_copy_pct  Rt of the tuning bridge against Rt of the DAC reference's copy (two
*                    instances of ip/bridge.spice), in %: 100 (Rt/Rt_copy - 1). Each carries
*                    4 uA from a test current source (the replica's current at lock) with its
*                    midpoints near vcm (tuning) and near vss (the copy hangs from vss), as in
*                    the modulator; Rt = v(m1, m2)/I.
* With --samples N each sample draws its own mismatch: the term's sigma over the samples is the
* chain's entry (docs/review.md, full-scale error chain).
.include ../ip/bridge.spice
.param fclk_mhz=5.12

* tuning bridge: 4 uA in at a, out of b; b held at 0.9 V - 0.19 V through 1 kOhm (the
* replica's output common mode less half the bridge's drop)
itb 0 ta dc 4u
xbt ta tb tm1 tm2 0 bridge
rtb tb tbs 1k
vtb tbs 0 0.71
* copy: 4 uA in at a, b at vss through 1 kOhm
icb 0 ca dc 4u
xbc ca cb cm1 cm2 0 bridge
rcb cb 0 1k

.control
set num_threads=1
op
let rt_k = (v(tm1)-v(tm2))/4e-6/1e3
let rtc_k = (v(cm1)-v(cm2))/4e-6/1e3
let bridge_copy_pct = 100*(rt_k/rtc_k - 1)
echo "rt_kohm = $&rt_k"
echo "rt_copy_kohm = $&rtc_k"
echo "bridge_copy_pct = $&bridge_copy_pct"
.endc
.end
