# islet datasheet plots
# Run by scripts/datasheet.tcl with data and pictures set.

set terminal pngcairo size 720,440 font "DejaVu Sans,10"
set grid
set key top right
corners = "tt ss_cold ff_hot"
colours = "#1f4e9c #b23b2e #2e7d32"

# Loop gain and phase
set output pictures."/loop_gain.png"
set multiplot layout 2,1 title "Loop gain of the follower into 10 pF, extracted pair and trim"
set logscale x
set format x "10^{%L}"
set xrange [1:1e9]
set ylabel "magnitude (dB)"
unset xlabel
plot for [i=1:3] data."/loop_gain_".word(corners,i).".dat" using 1:2 with lines lw 2 lc rgb word(colours,i) title word(corners,i) noenhanced
set ylabel "phase (deg)"
set xlabel "frequency (Hz)"
set yrange [-200:0]
set ytics 45
plot for [i=1:3] data."/loop_gain_".word(corners,i).".dat" using 3:4 with lines lw 2 lc rgb word(colours,i) notitle
unset multiplot
unset logscale x
set format x "% h"
set autoscale
set key top right
set ytics autofreq

# Wake-up from power-down
set output pictures."/wake.png"
set title "Wake-up from a long power-down, follower at mid-supply into 10 pF"
set xlabel "time after pd_n rises (us)" noenhanced
set key bottom right
set ylabel "out (V)"
set xrange [-0.2:3]
codes = "zero plus minus"
code_names = "0 +127 -127"
plot for [i=1:3] data."/wake_".word(codes,i)."_tt.dat" using (($1 - 1e-6)*1e6):2 with lines lw 2 lc rgb word(colours,i) title "tt, code ".word(code_names,i) noenhanced, \
     for [i=1:3] data."/wake_".word(codes,i)."_ss_cold.dat" using (($1 - 1e-6)*1e6):2 with lines lw 1 dt 2 lc rgb word(colours,i) title "ss_cold, code ".word(code_names,i) noenhanced
set autoscale
set key top right

# Calibration transient
set output pictures."/calibration.png"
set title "Power-up calibration at tt, nominal devices"
set xlabel "time (us)"
set ylabel "out (V)"
set y2label "trim code (LSB)"
set ytics nomirror
set y2tics
set key bottom right
plot data."/calibration_tt.dat" using ($1*1e6):2 with lines lw 1.5 lc rgb "#1f4e9c" title "out", \
     "" using ($5*1e6):6 axes x1y2 with steps lw 2 lc rgb "#b23b2e" title "code"
unset y2label
unset y2tics
set ytics mirror
set key top right

# Offset before and after calibration
set output pictures."/offsets.png"
set title "Input offset over 8 mismatch samples, before and after calibration"
set xlabel "corner and sample"
set ylabel "offset (uV)"
set xrange [-0.5:26.5]
set xtics ("tt" 4.5, "ss\\_cold" 13.5, "ff\\_hot" 22.5)
set style fill solid 0.8
set key below
set boxwidth 0.4
plot data."/offsets.dat" using ($1*9 + $2 - 0.2):3 with boxes lc rgb "#9aa9c9" title "before (code zero)", \
     "" using ($1*9 + $2 + 0.2):4 with boxes lc rgb "#b23b2e" title "after", \
     150 with lines dt 2 lc rgb "black" title "limit", -150 with lines dt 2 lc rgb "black" notitle
set autoscale
set xtics autofreq
set key inside top right

# Trim transfer
set output pictures."/trim_transfer.png"
set title "Trim transfer at the input, every code (model, weights from the trim block run)"
set xlabel "code (LSB)"
set ylabel "trim at the input (mV)"
plot for [i=1:3] data."/trim_transfer.dat" using 1:(column(i+1)/1000) with lines lw 2 lc rgb word(colours,i) title word(corners,i) noenhanced

# Input noise density
set output pictures."/input_noise.png"
set title "Input-referred noise density, follower, .noise"
set logscale xy
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "noise (nV/rtHz)"
set xrange [10:1e8]
plot for [i=1:3] data."/input_noise_".word(corners,i).".dat" using 1:($2*1e9) with lines lw 2 lc rgb word(colours,i) title word(corners,i) noenhanced, \
     30 with lines dt 2 lc rgb "black" title "30 nV/rtHz at 10 kHz (stretch)"
