# usage: gnuplot -e "high='FILE'; low='FILE'; out='PNG'" loop_response.gp
set terminal pngcairo size 800,600 font "sans,10"
set output out
set multiplot layout 2,1
set logscale x
set format x "10^{%L}"
set grid
set xrange [0.01:1e8]
set ylabel "loop gain (dB)"
plot high using 1:2 with lines lw 1.5 title "high range", \
     low using 1:2 with lines lw 1.5 title "low range", \
     0 with lines lc "black" dt 2 notitle
set xlabel "frequency (Hz)"
set ylabel "loop phase (deg)"
plot high using 3:4 with lines lw 1.5 title "high range", \
     low using 3:4 with lines lw 1.5 title "low range", \
     -180 with lines lc "black" dt 2 notitle
unset multiplot
