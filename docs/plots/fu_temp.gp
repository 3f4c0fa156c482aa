# fu_temp.gp: integrator 1's unity-gain frequency over temperature, fast mode, at the three
# corners, each normalised to its value at 27 C. Data: fu_temp.dat (written by `make plots`
# from tune_temp runs on the extracted core: signoff sim signoff/core.toml tune_temp).
# Run: gnuplot docs/plots/fu_temp.gp (from the project's root).
set terminal pngcairo size 640,400 font ",10"
set output "docs/plots/fu_temp.png"
set title "fu1 over temperature, fast mode, extracted core (tune\\_temp)"
set xlabel "temperature (C)"
set ylabel "fu1 / fu1(27 C) - 1 (%)"
set grid
set key bottom center
set xrange [-45:110]
plot "docs/plots/fu_temp.dat" index 0 using 1:2 with linespoints lw 2 title "tt", \
     "" index 1 using 1:2 with linespoints lw 2 title "ss\\_1v62\\_m40", \
     "" index 2 using 1:2 with linespoints lw 2 title "ff\\_1v98\\_105"
