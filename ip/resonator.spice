* resonator: small non-inverting transconductance gr from integrator 2's C2 node into
* integrator 1's nodes (the level above swaps the inputs for the negative sign).
* Ports: vdd vss inp inn outp outn ib
* Short-circuit current into outp = gr*(v(inp) - v(inn)), gr = 0.138 uS at tt (+-30 % harmless).
*
* A heavily degenerated nfet_01v8_lvt pair with split tails (0.1 uA each): the whole input
* difference appears across Rdeg (two 3.3 MOhm res_high_po between the sources), so
* gr = 1/(Rdeg + 2/gm) = 1/(6.57 MOhm + 0.67 MOhm) ~ 0.138 uS. The drains are the outputs:
* the device on inn drains outp (inp up -> that device sinks less -> current into outp up).
* Matched pMOS sources (0.1 uA each, L=8) feed the drains, so the DC output current is only
* the source-to-tail mismatch (a few nA; integrator 1's cmfb absorbs the common part).
* Linear range: the +-0.25 V C2 swing drives +-35 nA, well inside the 0.1 uA tails.
* Rout: the drain of a degenerated device in parallel with an L=8 pMOS at 0.1 uA, >> 50 MOhm.
*
* Headroom (ss_1v62_m40): tail node >= vcm - 0.125 V - Vgs(lvt, 0.1 uA, ss, -40 C ~ 0.55 V)
* = 0.22 V >= Vdsat (weak inversion ~0.1 V) + 50 mV; the drains (integrator 1 nodes,
* 0.75 to 1.05 V) sit >= 0.3 V above the sources; the pMOS sources keep vdd - 1.05 V
* = 0.57 V >= Vdsat + 50 mV.
* Supply current at tt: 2 (ib) + 0.5 (nMOS reference) + 0.1 (pMOS reference) + 2 x 0.1 = 2.8 uA.

.subckt resonator vdd vss inp inn outp outn ib

* ---- bias from ib (2.0 uA sunk by the bias cell), as in gm_unit ----
xrbd vdd sbd vss sky130_fd_pr__res_high_po w=0.35 l=150
* 150 kOhm x 2 uA = 0.30 V degeneration (DR-6)
xmbd ib ib sbd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xrbn vdd sbn vss sky130_fd_pr__res_high_po w=0.35 l=600
* 600 kOhm x 0.5 uA = 0.30 V
xmbn nbias ib sbn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* copy 0.5 uA (W=2: the diode's 4 um per uA)
xmnr nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}
* nMOS reference W=5 L=8 at 0.5 uA; tails and the pMOS reference are 1/5 of it (W=1 L=8)
xmnp pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmpr pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
* pMOS reference diode at 0.1 uA, W=1 L=8: the output sources copy it 1:1 (L=8: Rout, match)

* ---- degenerated pair ----
xmtp sp nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmtn sn nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
* tails 0.1 uA each (1/5 of the reference)
xmip outn inp sp sp sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmin outp inn sn sn sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* W=2 L=2 lvt, body at source: weak inversion at 0.1 uA, gm ~ 3 uS (2/gm ~ 0.67 MOhm)
xrd1 sp sm vss sky130_fd_pr__res_high_po w=0.35 l=3300
xrd2 sm sn vss sky130_fd_pr__res_high_po w=0.35 l=3300
* 2 x 3.28 MOhm: gr ~ 0.138 uS

* ---- matched pMOS sources into the outputs ----
xmsp outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmsn outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

cw_outp outp vss 5f
* estimated wire load
cw_outn outn vss 5f
* estimated wire load
cw_inp inp vss 3f
* estimated wire load
cw_inn inn vss 3f
* estimated wire load
.ends resonator
