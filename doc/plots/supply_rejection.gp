# Small-signal response from VDD to the pin current at codes 0, 512 and 1023; run by
# `make supply-rejection-plot` (also part of `make datasheet-plots`)
set terminal pngcairo size 640,400 font ",9"
set output outfile
set datafile commentschars "#"
set grid
set logscale xy
set xrange [1e4:1e8]
set format x "10^{%L}"
set title sprintf("VDD to pin current at %s, nominal sample (core extracted, other blocks schematic)\nVREF, IREF and the code buffers on a quiet supply", corner) noenhanced
set xlabel "frequency (Hz)"
set ylabel "pin current per volt on VDD (uA/V)" noenhanced
set key top left noenhanced opaque
plot datafile using 1:2 with lines lw 1.5 lc rgb "#7f8c8d" title "code 0", \
     datafile using 1:3 with lines lw 1.5 lc rgb "#1f4e99" title "code 512", \
     datafile using 1:4 with lines lw 1.5 lc rgb "#c0392b" title "code 1023"
