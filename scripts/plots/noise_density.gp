# usage: gnuplot -e "tt='FILE'; ss='FILE'; ff='FILE'; out='PNG'" noise_density.gp
set terminal pngcairo size 800,500 font "sans,10"
set output out
set logscale xy
set format x "10^{%L}"
set grid xtics ytics mxtics mytics
set xlabel "frequency (Hz)"
set ylabel "input noise (nV/rtHz)"
set xrange [1:1e5]
plot tt using 1:2 with lines lw 1.5 title "tt", \
     ss using 1:2 with lines lw 1.5 title "ss\\_cold", \
     ff using 1:2 with lines lw 1.5 title "ff\\_hot"
