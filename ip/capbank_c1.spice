* capbank_c1: integrator 1's floating capacitor between p and n.
* Ports: vdd vss p n mode rst_n
*   mode = 0 (fast): C1 = 12.2 pF, the base bank only.
*   mode = 1 (slow): C1 = 48.8 pF, the base bank plus three 12.2 pF banks, each switched in
*                    series by lvt transmission gates on both plates (p - TG - a =C= b - TG - n).
*   rst_n = 0: a transmission gate shorts p to n (with mode = 1 the switched banks discharge
*              through the same path, their gates being on).
* Unit: cap_mim_m3_1 w=l=27.46 um = 1.525 pF (2.02 fF/um2 in the kit's model at tt); each
* 12.2 pF bank is eight units (30 x 30 um at most per unit).
* Switch size (DR-10): each switched bank sees two gates in series, so 2*Ron*12.2 pF <= T/50
* = 15.6 ns (T = 781 ns, slow mode) needs Ron <= 640 Ohm per gate over 0.75 to 1.05 V at
* ss_1v62_m40, where a plain nfet_01v8 is nearly off: nfet_01v8_lvt W=40 L=0.15 with
* pfet_01v8_lvt W=80 L=0.35 (run in the capacitor-bank check, see the measured figure in
* the report of that run).
* Complements of mode and rst_n come from one small inverter each.
* Headroom: the switches pass 0.75 to 1.05 V (vcm +- 0.15 V); the lvt nMOS keeps
* vdd - 1.05 - Vth(lvt, ss, -40 C) ~ 0.05 V of overdrive at the top, the lvt pMOS
* 0.75 - Vth ~ 0.15 V at the bottom: together Ron stays bounded over the whole swing.

.subckt capbank_c1 vdd vss p n mode rst_n

* ---- complements: kit inverters from nfet_01v8 / pfet_01v8 (minimum-length logic) ----
xinm_p mode_b mode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xinm_n mode_b mode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
* mode_b drives eight pMOS gates (~0.2 pF): W=1 / 0.5 switch it in a few ns
xinr_p rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xinr_n rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}

* ---- reset gate p - n: W=4 / 8, Ron a few kOhm: 12 to 49 pF discharge in well under a
*      microsecond ----
xrsn p rst n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xrsp p rst_n n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}

* ---- base bank, 8 x 1.525 pF = 12.2 pF ----
xc0_1 p n sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc0_2 p n sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc0_3 p n sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc0_4 p n sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc0_5 p n sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc0_6 p n sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc0_7 p n sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc0_8 p n sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46

* ---- switched banks k = 1..3: p - TG - ak =8 units= bk - TG - n ----
* TG: nfet_01v8_lvt W=40 L=0.15 (gate mode) with pfet_01v8_lvt W=80 L=0.35 (gate mode_b)
xs1pn p mode a1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xs1pp p mode_b a1 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad={80*0.29} as={80*0.29} pd={2*(80+0.29)} ps={2*(80+0.29)}
xs1nn n mode b1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xs1np n mode_b b1 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad={80*0.29} as={80*0.29} pd={2*(80+0.29)} ps={2*(80+0.29)}
xc1_1 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc1_2 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc1_3 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc1_4 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc1_5 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc1_6 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc1_7 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc1_8 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46

xs2pn p mode a2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xs2pp p mode_b a2 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad={80*0.29} as={80*0.29} pd={2*(80+0.29)} ps={2*(80+0.29)}
xs2nn n mode b2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xs2np n mode_b b2 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad={80*0.29} as={80*0.29} pd={2*(80+0.29)} ps={2*(80+0.29)}
xc2_1 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc2_2 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc2_3 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc2_4 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc2_5 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc2_6 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc2_7 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc2_8 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46

xs3pn p mode a3 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xs3pp p mode_b a3 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad={80*0.29} as={80*0.29} pd={2*(80+0.29)} ps={2*(80+0.29)}
xs3nn n mode b3 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xs3np n mode_b b3 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad={80*0.29} as={80*0.29} pd={2*(80+0.29)} ps={2*(80+0.29)}
xc3_1 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc3_2 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc3_3 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc3_4 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc3_5 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc3_6 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc3_7 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46
xc3_8 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=27.46 l=27.46

* No estimated wire loads: the block is drawn in the core (layout/core.tcl), whose extracted
* netlist carries its wiring.
.ends capbank_c1
