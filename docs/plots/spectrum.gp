# spectrum.gp: output spectrum of each mode at its worst corner (model): a -3 dBFS tone in bin
# 79 of 2^15 clocks, Hann window, in dB of a full-scale tone's power. Data: build/plots/spectrum_slow.dat
# and spectrum_fast.dat (not committed: 4,096 bins each; written by `make plots-model` with docs/plots/model_data.tcl from the
# model bench's bitstreams). Run: gnuplot docs/plots/spectrum.gp (from the project's root).
set terminal pngcairo size 640,400 font ",10" noenhanced
set output "docs/plots/spectrum.png"
set title "Output spectrum at -3 dBFS (model, 2^15 clocks, Hann window)"
set xlabel "frequency / clock frequency"
set ylabel "power (dB of full scale)"
set logscale x
set grid
set xrange [1e-4:0.125]
set yrange [-160:0]
set arrow from 1.0/128, graph 0 to 1.0/128, graph 1 nohead dt 2
set label "band edge (OSR 64)" at 1.0/128*1.1, -10
set key bottom right
plot "build/plots/spectrum_slow.dat" using 2:3 with lines lw 1 title SLOWTITLE, \
     "build/plots/spectrum_fast.dat" using 2:3 with lines lw 1 title FASTTITLE
