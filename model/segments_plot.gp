# gnuplot -e "dir='build/study/segments'" model/segments_plot.gp
# Reads the differential sweeps that model/segments.tcl writes for each
# spiral and network.
set terminal pngcairo size 900,380 font ",10" noenhanced
set output 'doc/inductor-segments.png'
set multiplot layout 1,2
set grid
set key top left Left reverse
set xlabel 'f (GHz)'
set xrange [0.5:8]
spirals = 'pick second'
names = '"N 6, W 10, S 5, d_out 360" "N 4, W 12, S 2, d_out 365"'
file(i, network) = sprintf('%s/%s/%s/differential/curves.dat', dir, word(spirals, i), network)
set ylabel 'L_eff, LA to LB (nH)'
set yrange [0:60]
plot for [i=1:2] file(i, 'lumped') using ($1 / 1e9):($2 * 1e9) with lines linecolor i dashtype 2 title word(names, i).' lumped', \
     for [i=1:2] file(i, 'segmented') using ($1 / 1e9):($2 * 1e9) with lines linecolor i dashtype 1 title word(names, i).' segmented'
set ylabel 'Q, LA to LB'
set yrange [0:15]
set key top right
plot for [i=1:2] file(i, 'lumped') using ($1 / 1e9):5 with lines linecolor i dashtype 2 title word(names, i).' lumped', \
     for [i=1:2] file(i, 'segmented') using ($1 / 1e9):5 with lines linecolor i dashtype 1 title word(names, i).' segmented'
unset multiplot
