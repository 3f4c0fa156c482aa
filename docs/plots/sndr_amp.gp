# sndr_amp.gp: SNDR against the input tone's level, both modes, at each mode's worst corner
# (model). Data: sndr_amp_slow.dat and sndr_amp_fast.dat (`make plots-model`,
# docs/plots/model_data.tcl). Run: gnuplot docs/plots/sndr_amp.gp (from the project's root).
set terminal pngcairo size 640,400 font ",10" noenhanced
set output "docs/plots/sndr_amp.png"
set title "SNDR against input level (model)"
set xlabel "input level (dBFS)"
set ylabel "SNDR (dB)"
set grid
set key top left
set xrange [-75:0]
set yrange [-10:80]
plot "docs/plots/sndr_amp_slow.dat" using 1:2 with linespoints lw 2 title SLOWTITLE, \
     "docs/plots/sndr_amp_fast.dat" using 1:2 with linespoints lw 2 title FASTTITLE, \
     x + 67 with lines dt 2 title "slope 1 dB/dB"
