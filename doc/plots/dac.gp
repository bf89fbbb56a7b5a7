# ------------------------------------------------------------------------
# dac.gp   Trim DAC transfer at the four corners
# ------------------------------------------------------------------------
# gnuplot -e "runs='build/datasheet/short/spec/dac_transfer'" doc/plots/dac.gp

set terminal pngcairo noenhanced size 720,300 font "sans,9"
set output "doc/datasheet_dac.png"
set multiplot layout 1,2

set grid
set xlabel "Code"
set xrange [0:31]
set xtics 0,4,31
set key top left

# Transfer, search low
set title "bb_p - bb_n, search low, LO held (.op)"
set ylabel "Output (mV)"
plot for [corner in "tt ss_cold ss_hot ff_cold"] sprintf("%s/%s/dac.dat", runs, corner) \
     using 2:($3 == 0 ? ($4 - $5)*1e3 : 1/0) every ::1 with linespoints pointsize 0.4 title corner

# Step between adjacent codes
set title "Step between adjacent codes, LO held (.op)"
set ylabel "Step (mV)"
set xrange [0.5:31.5]
set yrange [0:6]
step(corner) = sprintf("< awk 'NR > 1 && $3 == 0 { d = $4 - $5; if (n) printf \"%%g %%g\\n\", $2 - 0.5, (d - p) * 1e3; p = d; n = 1 }' %s/%s/dac.dat", runs, corner)
plot for [corner in "tt ss_cold ss_hot ff_cold"] step(corner) using 1:2 with steps title corner

unset multiplot
