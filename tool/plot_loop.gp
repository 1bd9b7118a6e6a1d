# gnuplot -e "predicted='FILE'; simulated='FILE'; output='PNG'; heading='TEXT'" tool/plot_loop.gp
# both files hold frequency, dB and degrees
set terminal pngcairo size 720, 560 font ",9"
set output output
set logscale x
set format x '10^{%L}'
set xrange [1:1e9]
set grid xtics ytics
set key top right samplen 2
set style line 1 lc rgb '#1f77b4' lw 2
set style line 2 lc rgb '#ff7f0e' lw 2 dt 2

set multiplot layout 2, 1 title heading noenhanced
set ylabel 'loop gain (dB)'
set format x ''
set arrow 1 from 1, 0 to 1e9, 0 nohead lc rgb 'black' lw 1
plot simulated using 1:2 with lines ls 1 title 'ngspice, stability bench', \
     predicted using 1:2 with lines ls 2 title 'loop model'
unset arrow 1

set ylabel 'phase (degrees)'
set xlabel 'frequency (Hz)'
set format x '10^{%L}'
set ytics 45
set arrow 2 from 1, -180 to 1e9, -180 nohead lc rgb 'black' lw 1
plot simulated using 1:3 with lines ls 1 notitle, \
     predicted using 1:3 with lines ls 2 notitle
unset multiplot
