# Pin current against code, the model's line and the transistor sweep; run by `make datasheet-plots`
set terminal pngcairo size 640,400 font ",9"
set output outfile
set termoption noenhanced
set datafile commentschars "#"
set datafile missing "NaN"
set grid
set xrange [0:1023]
set multiplot title sprintf("Transfer at %s, nominal sample: model and transistors (core extracted, other blocks schematic)", corner)

set lmargin 10
set rmargin 3
set tmargin at screen 0.90
set bmargin at screen 0.46
set format x ""
set ylabel "pin current (uA)"
set key top left
plot datafile using 1:2 with lines lw 1.5 lc rgb "#1f4e99" title "model", \
     datafile using 1:3 every 16 with points pt 7 ps 0.5 lc rgb "#c0392b" title "transistors, every 16th code"

set tmargin at screen 0.42
set bmargin at screen 0.10
set format x "%g"
set xlabel "code"
set ylabel "LSB"
plot datafile using 1:8 with lines lw 1 lc rgb "#c0392b" title "transistors - model"
unset multiplot
