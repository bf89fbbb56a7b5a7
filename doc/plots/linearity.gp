# ------------------------------------------------------------------------
# linearity.gp   Gain and IM3 against input power
# ------------------------------------------------------------------------
# gnuplot -e "chain='build/records/chain_iip3/spec/chain_iip3'; blocks='build/datasheet/model/spec/model'" doc/plots/linearity.gp

set terminal pngcairo noenhanced size 720,300 font "sans,9"
set output "doc/datasheet_linearity.png"
set multiplot layout 1,2

set grid
set key center right

# Whole chain, one figure a level from the first channel's post.log
points(corner, name) = sprintf("< for tone in 0.004 0.008 0.016; do p=$(awk -F' = ' '$1 == \"pin_dbm\" && !a++ { print $2 }' %s/%s_tone_$tone/post.log); v=$(awk -F' = ' '$1 == \"%s\" && !b++ { print $2 }' %s/%s_tone_$tone/post.log); echo $p $v; done", chain, corner, name, chain, corner)

set title "Whole chain on transistors, tones 2 MHz apart"
set xlabel "Input power a tone (dBm)"
set ylabel "Gain (dB), IM3 (dBc)"
set xrange [-48:-28]
set yrange [-80:30]
plot points("ss_cold", "gain_db") using 1:2 with linespoints title "gain, ss_cold", \
     points("ff_cold", "gain_db") using 1:2 with linespoints title "gain, ff_cold", \
     points("ss_cold", "im3_dbc") using 1:2 with linespoints title "IM3, ss_cold", \
     points("ff_cold", "im3_dbc") using 1:2 with linespoints title "IM3, ff_cold", \
     -67.0 + 2*(x + 43.98) with lines dashtype 2 linecolor rgb "gray" title "2 dB/dB reference"

# Mixer alone, two levels a run from the model bench's mixer fit
mixer(corner) = sprintf("< awk -F' = ' '$1 == \"mixer_level_pin_dbm\" { p = $2 } $1 == \"mixer_level_im3_dbc\" { print p, $2 }' %s/%s/command.log", blocks, corner)

set title "Mixer alone, IM3 at the rf pin, tones 4 MHz apart"
set xlabel "Input power a tone at the rf pin (dBm)"
set ylabel "IM3 (dBc)"
set xrange [-37:-24]
set yrange [-80:-45]
set key top left
plot for [corner in "tt ss_cold ss_hot ff_cold"] mixer(corner) using 1:2 with linespoints title corner, \
     -71.1 + 2*(x + 32.13) with lines dashtype 2 linecolor rgb "gray" title "2 dB/dB reference"

unset multiplot
