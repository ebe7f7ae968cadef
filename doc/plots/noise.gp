# Output current noise density at the pin, codes 512 and 1023; run by `make datasheet-plots`
set terminal pngcairo size 640,400 font ",9"
set output outfile
set datafile commentschars "#"
set grid
set logscale xy
set xrange [100:1e7]
set yrange [1:300]
set format x "10^{%L}"
set title sprintf("Pin current noise at %s, nominal sample (core extracted, other blocks schematic)\n.noise estimate with the logic static", corner) noenhanced
set xlabel "frequency (Hz)"
set ylabel "noise density (pA/sqrt(Hz))" noenhanced
set key top right noenhanced opaque
plot datafile using 1:2 with lines lw 1.5 lc rgb "#1f4e99" title "code 512", \
     datafile using 1:6 with lines lw 1.5 lc rgb "#c0392b" title "code 1023", \
     datafile using 1:3 with lines lw 1 dt 2 lc rgb "#1f4e99" title "code 512, kit resistors alone", \
     datafile using 1:7 with lines lw 1 dt 2 lc rgb "#c0392b" title "code 1023, kit resistors alone"
