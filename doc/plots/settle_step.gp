# NA, NB, the gate lines and the pin current on the settle bench; run by `make plots`
set terminal pngcairo size 720,720 font ",9"
set output outfile
set datafile columnheaders
set multiplot layout 3,1 title title
set xrange [t0:t1]
set grid
set ylabel "pin (uA)"
plot datafile using ($1*1e6):($2*1e6) with lines notitle
set ylabel "V"
plot datafile using ($1*1e6):3 with lines title "NA", datafile using ($1*1e6):4 with lines title "NB"
set xlabel "time (us)"
plot datafile using ($1*1e6):5 with lines title "GA", datafile using ($1*1e6):6 with lines title "GB"
unset multiplot
