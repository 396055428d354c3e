# ------------------------------------------------------------------
# channel_plot.gp : channel loss against frequency
# ------------------------------------------------------------------
# gnuplot -e "run='build/signoff/channel/spec/channel/tt'" bench/channel_plot.gp

if (!exists("run")) run = 'build/signoff/channel/spec/channel/tt'
set terminal pngcairo size 640,400 font ",10"
set output 'doc/channel_loss.png'
set title "Differential |S21| of package and board between 100 ohm ends, tt (make channel-plot)"
set xlabel "frequency (GHz)"
set ylabel "|S21| (dB)"
set grid
set arrow from 0.8, graph 0 to 0.8, graph 1 nohead dashtype 2
set label "800 MHz" at 0.85, graph 0.9
plot run.'/channel_s21.dat' using ($1/1e9):(10*log10($2**2 + $3**2)) with lines linewidth 1.5 notitle
