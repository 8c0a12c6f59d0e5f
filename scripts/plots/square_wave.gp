# usage: gnuplot -e "high='FILE'; low='FILE'; out='PNG'" square_wave.gp
set terminal pngcairo size 800,500 font "sans,10"
set output out
set multiplot layout 2,1
set grid
set ylabel "OUT (V)"
set yrange [0.1:0.9]
set key bottom right
plot high using ($1*1e3):($2/1e3) with lines lw 1.5 title "high range, 20 kV/m (4 Mohm)"
set xlabel "time (ms)"
plot low using ($1*1e3):($2/1e3) with lines lw 1.5 lc 2 title "low range, 200 kV/m (400 kohm)"
unset multiplot
