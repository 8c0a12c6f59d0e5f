# usage: gnuplot -e "high='FILE'; low='FILE'; model_high='FILE'; model_low='FILE'; out='PNG'" linearity.gp
set terminal pngcairo size 800,500 font "sans,10"
set output out
set multiplot layout 1,2
set grid
set ylabel "error against a line through zero (% of full scale)"
set yrange [-0.1:0.1]
set key bottom left
set xlabel "field, high range (kV/m)"
plot model_high using 1:2 with linespoints pt 1 ps 0.5 title "model", \
     high using 1:2 with points pt 7 ps 1.2 title "transistors"
set xlabel "field, low range (kV/m)"
unset ylabel
plot model_low using 1:2 with linespoints pt 1 ps 0.5 title "model", \
     low using 1:2 with points pt 7 ps 1.2 title "transistors"
unset multiplot
