* capbank_c2: integrator 2's Rz-C2 network, between the output nodes p and n.
* Ports: vdd vss p n c2p c2n mode rst_n
*   p -Rz/2- c2p =C2= c2n -Rz/2- n, Rz = 52.8 kOhm (two 26.4 kOhm res_high_po); the C2 node
*   pair c2p/c2n is brought out (fu2 and the resonator's input).
*   mode = 0 (fast): C2 = 6.51 pF, the base bank only.
*   mode = 1 (slow): C2 = 26.0 pF, the base bank plus three 6.51 pF banks, each switched in
*                    series by lvt transmission gates on both plates.
*   rst_n = 0: transmission gates short p to n and c2p to c2n.
* Unit: cap_mim_m3_1 w=l=28.37 um = 1.6275 pF (2.02 fF/um2 at tt); each 6.51 pF bank is four units.
* Switch size (DR-10): 2*Ron*6.51 pF <= T/50 = 15.6 ns needs Ron <= 1.2 kOhm per gate over
* 0.75 to 1.05 V at ss_1v62_m40: half of capbank_c1's gates (nfet_01v8_lvt W=20 L=0.15,
* pfet_01v8_lvt W=40 L=0.35) for half the capacitance.
* Rz: res_high_po w=0.35 l=25.57 = 26.4 kOhm at tt (995 Ohm/um + 0.97 kOhm of ends, measured).
* Headroom: as capbank_c1 (the switches pass vcm +- 0.25 V at most on the C2 node).

.subckt capbank_c2 vdd vss p n c2p c2n mode rst_n

* ---- complements of mode and rst_n: one small inverter each ----
xinm_p mode_b mode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xinm_n mode_b mode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
* mode_b drives six pMOS gates (~0.1 pF)
xinr_p rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xinr_n rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}

* ---- Rz halves ----
xrzp p c2p vss sky130_fd_pr__res_high_po w=0.35 l=25.57
xrzn c2n n vss sky130_fd_pr__res_high_po w=0.35 l=25.57
* 26.4 kOhm each: Rz = 52.8 kOhm (the direct-path term Idac2*Rz)

* ---- reset gates p - n and c2p - c2n: W=4 / 8, a few kOhm ----
xrsn p rst n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xrsp p rst_n n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xrcn c2p rst c2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xrcp c2p rst_n c2n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}

* ---- base bank, 4 x 1.6275 pF = 6.51 pF ----
xc0_1 c2p c2n sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
xc0_2 c2p c2n sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
xc0_3 c2p c2n sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
xc0_4 c2p c2n sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37

* ---- switched banks k = 1..3: c2p - TG - ak =4 units= bk - TG - c2n ----
* TG: nfet_01v8_lvt W=20 L=0.15 (gate mode) with pfet_01v8_lvt W=40 L=0.35 (gate mode_b)
xs1pn c2p mode a1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}
xs1pp c2p mode_b a1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xs1nn c2n mode b1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}
xs1np c2n mode_b b1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xc1_1 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
xc1_2 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
xc1_3 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
xc1_4 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37

xs2pn c2p mode a2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}
xs2pp c2p mode_b a2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xs2nn c2n mode b2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}
xs2np c2n mode_b b2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xc2_1 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
xc2_2 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
xc2_3 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
xc2_4 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37

xs3pn c2p mode a3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}
xs3pp c2p mode_b a3 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xs3nn c2n mode b3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}
xs3np c2n mode_b b3 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xc3_1 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
xc3_2 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
xc3_3 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
xc3_4 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37

cw_p p vss 10f
* estimated wire load
cw_n n vss 10f
* estimated wire load
cw_c2p c2p vss 5f
* estimated wire load
cw_c2n c2n vss 5f
* estimated wire load
cw_mode_b mode_b vss 5f
* estimated wire load
.ends capbank_c2
