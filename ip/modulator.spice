* modulator: second-order 1-bit fully differential continuous-time delta-sigma modulator with
* Gm-C integrators locked to a res_high_po/res_generic_po bridge (top level).
* Ports: vdd vss inp inn vref clk mode rst_n bs
*   inp, inn  differential input around vcm = 3/4 vref (0.9 V); full scale 0.3 V peak differential
*   vref      1.2 V reference from the microcontroller (divided by the ladder; gates only)
*   clk       1.28 MHz (mode = 1, slow, 10 kHz band) or 5.12 MHz (mode = 0, fast, 40 kHz band)
*   rst_n     low: integrators shorted, flip-flop cleared (bs = 0)
*   bs        bitstream, 1 = +full scale; changes on clk falling
* The level holds the hierarchy, the kit's flip-flop and inverters, and the estimated wire
* loads between blocks; every block is its own file in ip/.
*
* Loop (model/loop_seed.sv, recorded run model/runs/loop_seed.txt):
*   integrator 1: Gm1 = 20 uS (two gm_unit), C1 = 12.2 / 48.8 pF, Idac1 = 6 uA into o1p/o1n,
*                 resonator -gr v(C2) (gr = 0.138 uS, inputs swapped for the sign);
*   integrator 2: Gm2 = 10 uS (one gm_unit), Rz = 52.8 kOhm, C2 = 6.51 / 26.0 pF,
*                 Idac2 = 0.807 uA into o2p/o2n (the direct path across Rz);
*   comparator on o2p/o2n, decides on clk rising; the flip-flop takes q on clk falling: half a
*   clock of loop delay, compensated by Idac2 (DR-1).
* Sign: Gm non-inverting; q = 1 when o2p > o2n; d = 1 sinks Idac from o1p and o2p.
*
* Bias sinks (2.0 uA each): ib0 the gm_units' shared generator (in the core); ib2 integrator
* 1's cmfb; ib4 integrator 2's cmfb; ib7 repbuf (the replica's cmfb and the start-up through
* it); ib8 erramp_n; ib9 the resonator; ib10 erramp_p (dacloop). ib1, ib3, ib5, ib6 are parked
* at vss (no current); ib11 is a spare sink parked at vdd (2 uA).
*
* Supply current at tt, by block (sum of the blocks' own lines): five gm_unit 141 uA, three
* cmfb 13.5 uA, erramp_n 9 uA, erramp_p 11 uA, dacref 12 uA, bias core and spare 8 uA,
* refladder (from vref) 7.9 uA, resonator 2.8 uA, DAC 6.8 uA, comparator and logic dynamic.

.subckt modulator vdd vss inp inn vref clk mode rst_n bs

* ---- bias, reference ladder ----
xbias vdd vss ib0 vss ib2 vss ib4 vss vss ib7 ib8 ib9 ib10 vdd bias
* ib1, ib3, ib5, ib6 (no longer used by the gm_units) parked at vss: no current
* the twelfth sink is a spare, parked at vdd (its 0.3 V degeneration keeps it saturated)
xl vref vss vcm v1p v1n vtp vtn vdp vdn refladder

* ---- the drawn core: integrator 1, the Gm lock and the gm_units' shared generator ----
xcore vdd vss inp inn o1p o1n vcm v1p v1n vtp vtn vtune mode rst_n ib0 ib2 ib7 ib8
+ gpb gnb gvb gvz gvf gpa core
* ib0 the shared generator, ib2 integrator 1's cmfb, ib7 repbuf (and through it the
* replica's cmfb and the start-up), ib8 erramp_n

* ---- DAC reference ----
xdref vdd vss vdp vdn pg pc ng nc ib10 dacloop

* ---- loop filter ----
xres vdd vss c2n c2p o1p o1n ib9 resonator
* inputs swapped: current into o1p = -gr v(C2)
xint2 vdd vss o1p o1n o2p o2n c2p c2n vtune mode rst_n vcm ib4 gpb gnb gvb gvz gvf gpa integrator2

* ---- quantizer and retiming ----
xcmp vdd vss o2p o2n clk q qb comparator
xff clk q rst_n vss vss vdd vdd bsi sky130_fd_sc_hd__dfrtn_1
* kit flip-flop on clk falling: half a clock after the decision (the loop's delay)
xid1 bsi vss vss vdd vdd db sky130_fd_sc_hd__inv_2
xid2 db vss vss vdd vdd d sky130_fd_sc_hd__inv_2
* DAC drivers: inv_2 switches the DAC's steering gates (~20 fF with the wire) in ~0.1 ns
xob bsi vss vss vdd vdd bs sky130_fd_sc_hd__buf_2
* output buffer: bs drives the decimator's input and its wire, keeping bsi's load fixed
xdac vdd vss pg pc ng nc d db o1p o1n o2p o2n dac

* ---- estimated wire loads between blocks ----
cw_inp inp vss 20f
* input pins to integrator 1 (~150 um of metal 2)
cw_inn inn vss 20f
cw_o1p o1p vss 15f
* integrator 1 to integrator 2, the resonator and the DAC
cw_o1n o1n vss 15f
cw_o2p o2p vss 10f
* integrator 2 to the comparator and the DAC
cw_o2n o2n vss 10f
cw_vtune vtune vss 30f
* vtune runs to five gm_unit across the core
cw_vcm vcm vss 30f
* vcm runs to the three cmfb
cw_d d vss 15f
* DAC steering lines
cw_db db vss 15f
cw_q q vss 5f
cw_bsi bsi vss 5f
cw_clk clk vss 20f
* clock to the comparator and the flip-flop
.ends modulator
* The levels below (core, integrator2, dacloop) are included by the decks.
