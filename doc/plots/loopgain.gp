# Loop gain of both servos at the gate lines, codes 0 and 1023; run by `make datasheet-plots`
set terminal pngcairo size 640,400 font ",9"
set output outfile
set termoption noenhanced
set datafile commentschars "#"
load figures
set grid
set logscale x
set xrange [1e3:1e8]
set format x "10^{%L}"
set termoption enhanced
set multiplot title sprintf("Servo loop gain at the gate line, %s, nominal sample (core extracted, other blocks schematic)", corner) noenhanced

set lmargin 10
set rmargin 3
set tmargin at screen 0.90
set bmargin at screen 0.54
set format x ""
set ylabel "|T| (dB)"
set key top right noenhanced opaque
plot dir."/loop_ga0.dat" using 1:2 with lines lw 1.5 lc rgb "#1f4e99" title sprintf("A, code 0: PM %.1f deg", gate_a0_pm_deg), \
     dir."/loop_gb0.dat" using 1:2 with lines lw 1.5 lc rgb "#c0392b" title sprintf("B, code 0: PM %.1f deg", gate_b0_pm_deg), \
     dir."/loop_ga1023.dat" using 1:2 with lines lw 1.5 dt 2 lc rgb "#1f4e99" title sprintf("A, code 1023: PM %.1f deg", gate_a1023_pm_deg), \
     dir."/loop_gb1023.dat" using 1:2 with lines lw 1.5 dt 2 lc rgb "#c0392b" title sprintf("B, code 1023: PM %.1f deg", gate_b1023_pm_deg)

set tmargin at screen 0.50
set bmargin at screen 0.13
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "phase (deg)"
set yrange [-270:0]
set ytics 45
unset key
plot dir."/loop_ga0.dat" using 1:3 with lines lw 1.5 lc rgb "#1f4e99", \
     dir."/loop_gb0.dat" using 1:3 with lines lw 1.5 lc rgb "#c0392b", \
     dir."/loop_ga1023.dat" using 1:3 with lines lw 1.5 dt 2 lc rgb "#1f4e99", \
     dir."/loop_gb1023.dat" using 1:3 with lines lw 1.5 dt 2 lc rgb "#c0392b"
unset multiplot
