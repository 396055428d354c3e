# ------------------------------------------------------------------
# plots.gp : eyes, margin scan and training trace for the datasheet
# ------------------------------------------------------------------
# gnuplot -e "runs='build/signoff/bunquat/spec'" bench/plots.gp

if (!exists("runs")) runs = 'build/signoff/bunquat/spec'

# eyes at the slicer input, without antialiasing to keep the files small
set terminal png size 640,400
set xlabel "time from the effective sampling instant (ps)"
set ylabel "v(sp) - v(sn) (mV)"
set grid
do for [corner in "tt slow"] {
    set output 'doc/eye_'.corner.'.png'
    set title "Slicer input at ".corner.", 127 PRBS7Q symbols (input stage extracted)"
    plot runs.'/lane/'.corner.'/eye.dat' using 1:2 with lines linecolor rgb "#1f4e9a" linewidth 0.6 notitle
}

# eye height against sampling offset
set terminal pngcairo size 640,400 font ",10"
set output 'doc/eye_scan_tt.png'
set title "Eye height against sampling offset at tt (input stage extracted)"
set xlabel "offset from the effective sampling instant (ps)"
set ylabel "eye height (mV)"
set yrange [-50:*]
plot runs.'/lane/tt/eye_scan.dat' using 1:2 with lines title "lower eye", \
     ''                           using 1:3 with lines title "middle eye", \
     ''                           using 1:4 with lines title "upper eye", \
     0 with lines linecolor rgb "black" notitle

# lane 0's codes during a cold training at full rate on the model
set output 'doc/training_tt.png'
set title "Lane 0 codes in a cold training at tt (link model)"
set xlabel "word clock"
set ylabel "code"
set yrange [0:230]
set key top left horizontal maxcols 3
plot runs.'/model/tt/training_trace.dat' using 1:($3*30+$4) with steps title "strobe, coarse x 30 + fine", \
     ''                                   using 1:($5*8) with steps title "tap x 8", \
     ''                                   using 1:6 with steps title "trim qe0", \
     ''                                   using 1:7 with steps title "trim qe1", \
     ''                                   using 1:8 with steps title "trim qe2"

# bathtub of the error-rate estimate against a shift of every trained strobe
set output 'doc/bathtub_tt.png'
set title "Error-rate estimate against strobe shift at tt (link model, worst lane)"
set xlabel "shift of every strobe from its trained delay (ps)"
set ylabel "log10 bit error rate"
set yrange [-20:0]
set key default
plot runs.'/model/tt/bathtub.dat' using 1:2 with lines linewidth 1.5 title "estimate", \
     -12 with lines dashtype 2 linecolor rgb "black" title "1e-12"
