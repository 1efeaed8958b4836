if (ARGC != 3) { print "usage: gnuplot -c scripts/plots.gp RUN DATADIR PNGDIR"; exit status 2 }
run = ARG1
d(f) = ARG2 . '/' . f
png(f) = ARG3 . '/' . f
load d('labels.gp')
load d('layout_size.gp')

set terminal pngcairo size 640,400 font 'sans,9' noenhanced
set grid lc rgb '#dddddd'
set key opaque box lc rgb '#bbbbbb'
set datafile commentschars '#'

# mode responses
set output png('responses.png')
set title sprintf("Responses of the four modes at %s, %s\n%s", corner, modes_codes, run)
set logscale x
set xrange [1e6:2e9]
set yrange [-80:10]
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set ylabel 'out / in (dB)'
set arrow 1 from 12e6, graph 0 to 12e6, graph 1 nohead dt 2 lc rgb '#888888'
set key bottom left
plot d('responses.dat') using 1:2 with lines lw 2 title 'low-pass', \
     '' using 1:3 with lines lw 2 title 'band-pass', \
     '' using 1:4 with lines lw 2 title 'high-pass', \
     '' using 1:5 with lines lw 2 title 'notch'
unset arrow 1

# tuned band-pass spectrum
set output png('thd_spectrum.png')
set title sprintf("Band-pass output spectrum at %s, tuned codes %s\n%s", corner, tuned_codes, run)
unset logscale x
set format x '%g'
set xrange [0:120]
set yrange [-120:10]
set xtics 12
set xlabel 'frequency (MHz); coherent DFT of 12 periods after 1.5 us'
set ylabel 'amplitude (dBc)'
set label 1 thd_label at graph 0.02, graph 0.95 front
set key at graph 0.98, graph 0.86 right top
plot d('thd_spectrum.dat') using 1:(-120):(0):($2 + 120) with vectors nohead lc rgb '#4060a0' \
     title 'DFT bins (1 MHz)', \
     d('thd_harmonics.dat') using 2:3 with points pt 7 ps 0.8 lc rgb '#c03020' title 'harmonics', \
     '' using 2:3:(sprintf('H%d', $1)) every ::1 with labels offset 0,0.8 tc rgb '#c03020' notitle
unset label 1
set xtics autofreq

# output noise density
set output png('noise_density.png')
set title sprintf("Band-pass output noise density at %s, tuned codes %s\n%s", corner, tuned_codes, run)
set logscale xy
set xrange [1e5:1e8]
set yrange [*:*]
set format x '%.0s%c'
set format y '%g'
set xlabel 'frequency (Hz)'
set ylabel 'output noise (nV/rtHz)'
set label 1 noise_label at graph 0.02, graph 0.06 front
unset key
plot d('noise_density.dat') using 1:($2 * 1e9) with lines lw 2 lc rgb '#4060a0' notitle
unset label 1
unset logscale
set key

# tuning map
set output png('tuning_map.png')
set format x '%g'
set multiplot layout 1,2 title sprintf("f0 and Q over the codes at %s\n%s", corner, run)
set key inside bottom right
set xrange [0:31]
set yrange [*:*]
set xlabel 'IS1 code'
set ylabel 'f0 (MHz)'
unset title
plot 11.64 with filledcurves y=12.36 fs transparent solid 0.2 noborder lc rgb '#30a030' title '12 MHz +-3 %', \
     for [i=0:words(f0_curves)-1] d('tuning_f0.dat') index i using 1:2 with linespoints pt 7 ps 0.4 \
     title 'IS2 = ' . word(f0_curves, i+1)
set xrange [0:15]
set xlabel 'IS2 code'
set ylabel 'Q'
set key inside top right
plot 0.9 with filledcurves y=1.1 fs transparent solid 0.2 noborder lc rgb '#30a030' title 'Q 1 +-10 %', \
     for [i=0:words(q_curves)-1] d('tuning_q.dat') index i using 1:2 with linespoints pt 7 ps 0.4 \
     title 'IS1 = ' . word(q_curves, i+1)
unset multiplot

# the drawn core
set terminal pngcairo size 640,600 font 'sans,9' noenhanced
set output png('layout.png')
set title sprintf("The drawn MCCTA core (%s), %.1f x %.1f um\n%s", cell, w, h, run)
set size ratio -1
set xrange [x0:x0 + w]
set yrange [y0:y0 + h]
set xlabel 'x (um)'
set ylabel 'y (um)'
set key outside right top
set grid
colours = '#20a020 #e02020 #a060e0 #4070ff #ff50ff #20c0d0 #ffa020 #303030'
alphas = '0.6 0.6 0.35 0.3 0.3 0.3 0.3 0.5'
plot for [i=0:7] d('layout.dat') index i using 1:2 with filledcurves closed lc rgb word(colours, i+1) \
     fs transparent solid real(word(alphas, i+1)) noborder title columnheader(1)
