* StrongARM latch comparator with a static NAND SR latch.
* Ports: vdd vss inp inn clk q qb
* clk = 0: precharge (outp, outn, xp, xn to vdd; tail off); clk rising: evaluate.
* q = 1 when v(inp) > v(inn); q/qb hold through the precharge phase.
* Inputs at CM 0.9 V (integrator 2's outputs, ~27 kOhm and ~5 pF behind them).
* Headroom (ss_1v62_m40): vcm - Vgs(input, ~0.75 V at the start of evaluation) leaves the
* tail node ~0.15 V at the start of evaluation; the pair needs only a transient, so any
* positive tail Vds resolves the decision.

.subckt comparator vdd vss inp inn clk q qb
* tail switch: W=2 L=0.15, strong enough to draw ~100 uA peak (fast common-mode discharge)
xmt tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: W=4 L=0.3 (1.2 um2 each): offset ~5 mV 1 sigma (Pelgrom estimate, not simulated),
* noise-shaped by the loop; kickback small
* against 5 pF; L=0.3 rather than 0.15 for matching
xm1 xp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 xn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* latch nMOS: W=1 L=0.15, regeneration speed
xm3 outn outp xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 outp outn xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch pMOS: W=1 L=0.15
xm5 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge switches: W=0.42 (minimum) restore all four nodes within a few ns
xm7 outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8 outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm9 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm10 xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Buffers: two minimum inverters per side. The NAND latch's input capacitance depends on
* its stored state (one NAND's nMOS stack is conducting, the other's is not), and on the
* latch nodes directly it acted as ~2 mV of hysteresis toward the last decision; the
* first inverters load outp and outn equally whatever is stored.
xbp1 op1 outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn1 op1 outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2 sp op1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn2 sp op1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp3 on1 outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn3 on1 outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp4 sn on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn4 sn on1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NAND SR latch (active-low set sn, reset sp): q = nand(sn, qb), qb = nand(sp, q)
* gates sized as a kit nand2_1 (nMOS W=0.65 in series, pMOS W=1 in parallel)
xq1 q sn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq3 q sn mq vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xq4 mq qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xb1 qb sp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3 qb sp mb vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xb4 mb q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* Operating point: with clk low (precharge) both latch inputs are high and the latch holds, so a
* solver started from q = qb settles on its metastable midpoint (both gates half on: 47.9 uA of
* crowbar a gate at tt, 399 uA at ff_1v98_105, mod_dc's op with rst_n low). The stored state
* q = 0, qb high is Newton's starting guess (1.5 V: near the rail at every supply); a guess,
* not a constraint. Gmin stepping (the signoff runs' first method, ngspice's hsa mode) starts
* from its own large-gmin point and does not keep it, nor did xb2 at W=1.2 (the midpoint moved,
* 30 uA at tt): benches that judge the reset state hold the latch with .ic while solving it
* (headroom, idd_blocks; docs/failures.md).
.nodeset v(q)=0 v(qb)=1.5

* estimated wire load
cw_tail tail vss 1f
* estimated wire load
cw_xp xp vss 1f
* estimated wire load
cw_xn xn vss 1f
* estimated wire load
cw_outp outp vss 2f
* estimated wire load
cw_outn outn vss 2f
* estimated wire load
cw_sp sp vss 1f
* estimated wire load
cw_sn sn vss 1f
* estimated wire load
cw_q q vss 3f
* estimated wire load
cw_qb qb vss 3f
* estimated wire load
cw_inp inp vss 5f
* estimated wire load
cw_inn inn vss 5f
* estimated wire load
cw_clk clk vss 5f
.ends comparator
