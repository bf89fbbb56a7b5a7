# ------------------------------------------------------------------------
# calib.gp   One offset trim of both channels
# ------------------------------------------------------------------------
# gnuplot -e "run='build/datasheet/calib/spec/calib/tt'" doc/plots/calib.gp

set terminal pngcairo noenhanced size 720,420 font "sans,9"
set output "doc/datasheet_calib.png"
set multiplot layout 2,1 margins 0.1,0.97,0.1,0.93 spacing 0,0.06

set grid
set xrange [0:810]
file = sprintf("%s/run.dat", run)

# Outputs
set title "Offset trim at tt, RF quiet, LO running, no mismatch (I and Q overlap)"
set ylabel "bb_p - bb_n (mV)"
set yrange [-70:40]
set format x ""
set key top right
plot file using ($1*1e9):(($2 - $3)*1e3) every 10::1 with lines title "I", \
     file using ($1*1e9):(($4 - $5)*1e3) every 10::1 with lines title "Q"

# Clock, reset and done
unset title
set xlabel "Time (ns)"
set ylabel "Logic (V, offset)"
set format x "%g"
set yrange [-0.2:4.4]
set ytics ("clk" 0.6, "rst_n" 2.1, "done" 3.6)
plot file using ($1*1e9):7 every 10::1 with lines notitle, \
     file using ($1*1e9):($8 + 1.5) every 10::1 with lines notitle, \
     file using ($1*1e9):($9 + 3.0) every 10::1 with lines notitle

unset multiplot
