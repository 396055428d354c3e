# ------------------------------------------------------------------
# plots.gp : eye and margin scan of a lane run
# ------------------------------------------------------------------
# gnuplot -e "run='build/signoff/bunquat/spec/lane/tt'" bench/plots.gp

if (!exists("run")) run = 'build/signoff/bunquat/spec/lane/tt'
set terminal pngcairo size 640,400 font ",10"

# eye at the slicer input, without antialiasing to keep the file small
set terminal png size 640,400
set output 'doc/eye_tt.png'
set title "Slicer input, 127 PRBS7Q symbols, schematic lane at tt (make plots)"
set xlabel "time from the strobe edge (ps)"
set ylabel "v(sp) - v(sn) (mV)"
set grid
plot run.'/eye.dat' using 1:2 with lines linecolor rgb "#1f4e9a" linewidth 0.6 notitle

# eye height against sampling offset
set terminal pngcairo size 640,400 font ",10"
set output 'doc/eye_scan_tt.png'
set title "Eye height against sampling offset, schematic lane at tt (make plots)"
set xlabel "offset from the strobe edge (ps)"
set ylabel "eye height (mV)"
set yrange [-50:*]
plot run.'/eye_scan.dat' using 1:2 with lines title "lower eye", \
     ''                  using 1:3 with lines title "middle eye", \
     ''                  using 1:4 with lines title "upper eye", \
     0 with lines linecolor rgb "black" notitle
