# DNL and INL against code at one corner, the model's line under the transistor sweep; run by `make datasheet-plots`
# The plain png terminal keeps a full-width DNL trace near 60 kB, where pngcairo's antialiasing makes it 90 kB
set terminal png size 640,400 font "DejaVu Sans,8"
set output outfile
set termoption noenhanced
load figures
set datafile commentschars "#"
set datafile missing "NaN"
set grid ytics lt 1 lw 1 lc rgb "#d0d0d0"
set xrange [0:1023]
set offsets 0, 0, graph 0.25, 0
set multiplot title sprintf("DNL and INL at %s, nominal sample: model and transistors (core extracted, other blocks schematic)", corner)

set lmargin 10
set rmargin 3
set tmargin at screen 0.90
set bmargin at screen 0.52
set format x ""
set ylabel "DNL (LSB)"
set key top right horizontal
plot datafile using 1:4 with lines lw 1 lc rgb "#1f4e99" title sprintf("model, max %.3f", model_dnl_max_lsb), \
     datafile using 1:5 with points pt 7 ps 0.3 lc rgb "#c0392b" title sprintf("transistors, max %.3f", sweep_dnl_max_lsb)

set tmargin at screen 0.48
set bmargin at screen 0.10
set format x "%g"
set xlabel "code"
set ylabel "INL (LSB)"
plot datafile using 1:6 with lines lw 3 lc rgb "#8fb3e8" title sprintf("model, max %.3f", model_inl_max_lsb), \
     datafile using 1:7 with lines lw 1 lc rgb "#c0392b" title sprintf("transistors, max %.3f", sweep_inl_max_lsb)
unset multiplot
