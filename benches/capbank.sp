capbank: effective C1 and C2 in both modes, and the switched banks' time constant (DR-10)
* capbank_c1 and capbank_c2 (ip/capbank_c1.spice, ip/capbank_c2.spice), each twice: one copy
* in the slow mode (mode at vdd), one in the fast mode (mode at 0 V), reset released (rst_n at
* vdd); mode and rst_n through 1 kOhm. Each copy's plates p, n are driven from the common
* mode cm through 1 kOhm a side with an AC source of +0.5 and -0.5 (1 V differential).
* Differential current id = (i into p - i into n)/2; admittance Y = id/vd, with vd the
* differential voltage across C: the plates p - n for capbank_c1, the C2 node c2p - c2n for
* capbank_c2 (Rz left out). The common mode cm is swept from 0.65 to 1.15 V in 50 mV steps;
* at each point three ac runs: 63 kHz (between fu1 = 65 kHz and fu2 = 61 kHz in the slow
* mode), 252 kHz (4 x, the fast mode's) and 5 MHz (the banks' series resistance).
* capbank.txt gets one line per point, copy and frequency: cm, f, cell (1, 2), mode (1 slow,
* 0 fast), Re(Y), Im(Y). benches/capbank.tcl (the post script) prints the effective
* capacitances, and from Y(slow) - Y(fast) = 3 banks the impedance of one switched bank:
* 2 Ron (two gates in series) and its C, tau = 2 Ron C, worst over each cell's swing
* (C1: vcm +- 0.15 V, C2: vcm +- 0.25 V) against T/50 (T = 781 ns, the slow mode's clock).
.include ../ip/capbank_c1.spice
.include ../ip/capbank_c2.spice

* Supply through 1 Ohm with decoupling
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
cdec vdd 0 100n

* Modes and reset, through 1 kOhm
vslow ms_s 0 {vdd}
rms ms_s ms 1k
vfast mf_s 0 0
rmf mf_s mf 1k
vrst rst_s 0 {vdd}
rrst rst_s rst_n 1k

* Plates' common mode (swept in .control)
vcm cm 0 0.9

* capbank_c1, slow
va1s p1s_s cm dc 0 ac 0.5
ra1s p1s_s p1s 1k
vb1s n1s_s cm dc 0 ac 0.5 180
rb1s n1s_s n1s 1k
xc1s vdd 0 p1s n1s ms rst_n capbank_c1
* capbank_c1, fast
va1f p1f_s cm dc 0 ac 0.5
ra1f p1f_s p1f 1k
vb1f n1f_s cm dc 0 ac 0.5 180
rb1f n1f_s n1f 1k
xc1f vdd 0 p1f n1f mf rst_n capbank_c1
* capbank_c2, slow
va2s p2s_s cm dc 0 ac 0.5
ra2s p2s_s p2s 1k
vb2s n2s_s cm dc 0 ac 0.5 180
rb2s n2s_s n2s 1k
xc2s vdd 0 p2s n2s c2ps c2ns ms rst_n capbank_c2
* capbank_c2, fast
va2f p2f_s cm dc 0 ac 0.5
ra2f p2f_s p2f 1k
vb2f n2f_s cm dc 0 ac 0.5 180
rb2f n2f_s n2f 1k
xc2f vdd 0 p2f n2f c2pf c2nf mf rst_n capbank_c2

.control
set num_threads=1
save p1s n1s p1f n1f c2ps c2ns c2pf c2nf i(va1s) i(vb1s) i(va1f) i(vb1f) i(va2s) i(vb2s) i(va2f) i(vb2f)
echo "cm_v f_hz cell mode re_y_s im_y_s" > capbank.txt
foreach vc 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15
  alter vcm dc = $vc
  foreach fr 63e3 252e3 5e6
    ac lin 1 $fr $fr
    * current into a plate = -(the source's branch current)
    let y1s = (i(vb1s) - i(va1s))/2/(v(p1s) - v(n1s))
    let y1f = (i(vb1f) - i(va1f))/2/(v(p1f) - v(n1f))
    let y2s = (i(vb2s) - i(va2s))/2/(v(c2ps) - v(c2ns))
    let y2f = (i(vb2f) - i(va2f))/2/(v(c2pf) - v(c2nf))
    let r1s = real(y1s)
    let i1s = imag(y1s)
    let r1f = real(y1f)
    let i1f = imag(y1f)
    let r2s = real(y2s)
    let i2s = imag(y2s)
    let r2f = real(y2f)
    let i2f = imag(y2f)
    echo "$vc $fr 1 1 $&r1s $&i1s" >> capbank.txt
    echo "$vc $fr 1 0 $&r1f $&i1f" >> capbank.txt
    echo "$vc $fr 2 1 $&r2s $&i2s" >> capbank.txt
    echo "$vc $fr 2 0 $&r2f $&i2f" >> capbank.txt
    destroy all
  end
end
.endc
.end
