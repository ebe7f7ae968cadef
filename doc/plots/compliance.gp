# Full-scale current against the forced pin voltage at one corner, at its own supply and at
# the lowest; run by `make datasheet-plots`
set terminal pngcairo size 640,400 font ",9"
set output outfile
set termoption noenhanced
set datafile columnheaders
set grid

# current at 1.0 V and the spread over 0.2 V to 1.0 V, in LSB of 100 nA
stats datafile using (abs($1 - 1.0) < 1e-6 ? $2*1e6 : NaN) name "own" nooutput
stats datafile using ($1 > 0.2 - 1e-6 && $1 < 1.0 + 1e-6 ? $2*1e6 : NaN) name "own_range" nooutput
stats lowfile using (abs($1 - 1.0) < 1e-6 ? $2*1e6 : NaN) name "low" nooutput
stats lowfile using ($1 > 0.2 - 1e-6 && $1 < 1.0 + 1e-6 ? $2*1e6 : NaN) name "low_range" nooutput

set title sprintf("Full-scale current (code 1023) against pin voltage at %s, nominal sample\ncore extracted, other blocks schematic", corner)
set xlabel "pin voltage (V), specified range shaded"
set ylabel "change from the current at 1.0 V (LSB)"
set xrange [0.2:1.1]
set object 1 rect from 0.2, graph 0 to 1.0, graph 1 behind fillcolor rgb "#eef3fb" fillstyle solid noborder
set key bottom left
plot datafile using 1:(($2*1e6 - own_mean) / 0.1) with linespoints pt 7 ps 0.5 lw 1.5 lc rgb "#1f4e99" \
         title sprintf("VDD %s V, %.2f uA at 1.0 V: spread %.2f LSB", vdd, own_mean, (own_range_max - own_range_min) / 0.1), \
     lowfile using 1:(($2*1e6 - low_mean) / 0.1) with linespoints pt 7 ps 0.5 lw 1.5 lc rgb "#c0392b" \
         title sprintf("VDD %s V, %.2f uA at 1.0 V: spread %.2f LSB", lowvdd, low_mean, (low_range_max - low_range_min) / 0.1)
