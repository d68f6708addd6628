# gnuplot -e "dir='build/study/inductor'" model/sweep_plot.gp
# Reads the four set tables that model/sweep.tcl writes into study.md.
set terminal pngcairo size 900,380 font ",10" noenhanced
set output 'doc/inductor-sweep.png'
set multiplot layout 1,2
set datafile separator '|'
set grid
set key top right
set xlabel 'L (nH)'
sets = 'first second third fourth'
names = '"[N_min, W_max]" "[N_max, W_max]" "[N_min, W_min]" "[N_max, W_min]"'
file(i) = sprintf("< awk '/^### %s set/{on=1;next} /^### /{on=0} on && /^\\| [0-9]/' %s/study.md", word(sets, i), dir)
set ylabel 'g_L at 2.44 GHz, 125 C (mS)'
set logscale y
plot for [i=1:4] file(i) using 5:10 with linespoints title word(names, i)
unset logscale y
set ylabel 'SRF (GHz)'
set logscale y
set arrow from graph 0, first 5.3 to graph 1, first 5.3 nohead dashtype 2
plot for [i=1:4] file(i) using 5:12 with linespoints title word(names, i)
unset multiplot
