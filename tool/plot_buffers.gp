# gnuplot -e "folder='build/buffers'; corners='tt ss_cold ff_hot'" tool/plot_buffers.gp
set terminal pngcairo size 500 * words(corners), 420 font ",10"
set output folder . '/ro_buf.png'
set logscale y
set format y '10^{%L}'
set grid xtics ytics mytics
set xlabel 'buffer input (V)'
set ylabel 'r_{o,buf} at 10 Hz ({/Symbol W})'
set yrange [*:1e6]
set key top right horizontal maxrows 2 width -2 samplen 2
set style line 1 lc rgb '#1f77b4' lw 2 pt 7 ps 0.6
set style line 2 lc rgb '#ff7f0e' lw 2 pt 5 ps 0.6
set style line 3 lc rgb '#2ca02c' lw 2 pt 9 ps 0.6

set multiplot layout 1, words(corners)
do for [corner in corners] {
    file = folder . '/ro_buf_' . corner . '.dat'
    set title corner noenhanced
    # columns: input, r_o of follower, super and dual, then their clipped flags
    plot file using 1:2 with linespoints ls 1 title 'source follower', \
         file using 1:3 with linespoints ls 2 title 'super source follower', \
         file using 1:4 with linespoints ls 3 title 'dual-loop buffer', \
         file using 1:($5 > 0 ? $2 : NaN) with points pt 6 ps 1.6 lc rgb 'black' title 'clipped', \
         file using 1:($6 > 0 ? $3 : NaN) with points pt 6 ps 1.6 lc rgb 'black' notitle, \
         file using 1:($7 > 0 ? $4 : NaN) with points pt 6 ps 1.6 lc rgb 'black' notitle
}
unset multiplot
