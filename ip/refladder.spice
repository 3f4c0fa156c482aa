* refladder: reference ladder of the Gm-locked modulator.
* 48 equal res_high_po units (25 mV each at vref = 1.2 V) from vref to vss; every tap
* voltage is a ratio of unit counts, so v1, vt and vd hold no temperature coefficient of
* their own and track vref. Taps (units above vss): v1p 40, vtp 38, vcm 36, vtn 34,
* v1n 32, vdp 19, vdn 11. Loads are gates only.
*   vcm = 0.9 V; v1p/v1n = vcm +/- 0.1 V (replica input 0.2 V differential: at 0.3 V the
*   replica's chord Gm fell 5.6 % below the small-signal Gm at -40 C, a fu drift of 4.4 %);
*   vtp/vtn = vcm +/- 0.05 V (loop target 0.1 V differential);
*   vdp/vdn = 0.475/0.275 V (DAC reference vd = 0.2 V differential, common mode 0.375 V),
*   level with the dacref bridge copy's midpoints (vd R2/(R2-R1) = 0.48 V and
*   vd R1/(R2-R1) = 0.28 V), so erramp_p's two pairs sit at one common mode.
* Current: 1.2 V / (48 x 3.15 kohm) = 7.9 uA at tt (limit 10 uA).
* Headroom: not applicable (passive).
.subckt refladder vref vss vcm v1p v1n vtp vtn vdp vdn
* unit: res_high_po w=1.41 l=13 = 3.15 kohm at tt; w=1.41 keeps ratio mismatch small (taps
* are ratios of 11..40 units); l sets 7.9 uA total from 1.2 V
xu48 vref  t47   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu47 t47   t46   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu46 t46   t45   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu45 t45   t44   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu44 t44   t43   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu43 t43   t42   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu42 t42   t41   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu41 t41   v1p   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu40 v1p   t39   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu39 t39   vtp   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu38 vtp   t37   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu37 t37   vcm   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu36 vcm   t35   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu35 t35   vtn   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu34 vtn   t33   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu33 t33   v1n   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu32 v1n   t31   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu31 t31   t30   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu30 t30   t29   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu29 t29   t28   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu28 t28   t27   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu27 t27   t26   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu26 t26   t25   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu25 t25   t24   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu24 t24   t23   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu23 t23   t22   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu22 t22   t21   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu21 t21   t20   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu20 t20   vdp   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu19 vdp   t18   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu18 t18   t17   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu17 t17   t16   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu16 t16   t15   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu15 t15   t14   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu14 t14   t13   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu13 t13   t12   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu12 t12   vdn   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu11 vdn   t10   vss sky130_fd_pr__res_high_po w=1.41 l=13
xu10 t10   t9    vss sky130_fd_pr__res_high_po w=1.41 l=13
xu9  t9    t8    vss sky130_fd_pr__res_high_po w=1.41 l=13
xu8  t8    t7    vss sky130_fd_pr__res_high_po w=1.41 l=13
xu7  t7    t6    vss sky130_fd_pr__res_high_po w=1.41 l=13
xu6  t6    t5    vss sky130_fd_pr__res_high_po w=1.41 l=13
xu5  t5    t4    vss sky130_fd_pr__res_high_po w=1.41 l=13
xu4  t4    t3    vss sky130_fd_pr__res_high_po w=1.41 l=13
xu3  t3    t2    vss sky130_fd_pr__res_high_po w=1.41 l=13
xu2  t2    t1    vss sky130_fd_pr__res_high_po w=1.41 l=13
xu1  t1    vss   vss sky130_fd_pr__res_high_po w=1.41 l=13
* estimated wire load: tap routes to the gates they feed
cw_vcm vcm vss 10f
* estimated wire load
cw_v1p v1p vss 5f
* estimated wire load
cw_v1n v1n vss 5f
* estimated wire load
cw_vtp vtp vss 5f
* estimated wire load
cw_vtn vtn vss 5f
* estimated wire load
cw_vdp vdp vss 5f
* estimated wire load
cw_vdn vdn vss 5f
.ends refladder
