# ------------------------------------------------------------------------
# rf.gp   S11 and LNA noise figure against frequency
# ------------------------------------------------------------------------
# gnuplot -e "runs='build/datasheet/rf/spec/datasheet_rf'" doc/plots/rf.gp

set terminal pngcairo noenhanced size 720,300 font "sans,9"
set output "doc/datasheet_rf.png"
set multiplot layout 1,2

set grid
set xlabel "Frequency (GHz)"
set xrange [1.9:2.5]
set key bottom right
set object 1 rectangle from 2.17, graph 0 to 2.20, graph 1 behind fillcolor rgb "#e8e8e8" fillstyle solid noborder

# S11
set title "Input match at the board, tt"
set ylabel "S11 (dB)"
set yrange [-30:0]
plot for [bond in "1.8 2.3 2.8"] sprintf("%s/tt_lbond_%se-09/s11.dat", runs, bond) \
     using ($1/1e9):2 every ::1 with lines linewidth 1.5 title sprintf("%s nH", bond)

# Noise figure
set title "LNA noise figure, tt"
set ylabel "NF (dB)"
set yrange [2:4]
set key top right
plot for [bond in "1.8 2.3 2.8"] sprintf("%s/tt_lbond_%se-09/nf.dat", runs, bond) \
     using ($1/1e9):2 every ::1 with lines linewidth 1.5 title sprintf("%s nH", bond)

unset multiplot
