# Datasheet plots, run by records/plots.tcl (make plots)
# The driver sets data and out (folders of the columns and the PNGs), blocks
# (which blocks are extracted), the Rct values, names and phase margins of
# the loop plots, and the integrated noise at each corner.

corners = "typical slow_cold fast_hot"
corner_label(c) = c eq "typical" ? "typical (tt, 1.2 V, 27 C)" : \
                  c eq "slow_cold" ? "slow\\_cold (ss, 1.08 V, 0 C, wcs)" : \
                  "fast\\_hot (ff, 1.32 V, 70 C, bcs)"
run(bench, corner) = sprintf("signoff sim records/records.toml %s --corner %s", bench, corner)
every_corner = "typical | slow\\_cold | fast\\_hot"

set terminal pngcairo size 800,600 font "DejaVu Sans,10" linewidth 1.5
set grid
set key box opaque
set style data lines

# transfer and deviation from the best-fit line
set output out . "/transfer.png"
set multiplot layout 2,1 title "Transfer at typical (tt, 1.2 V, 27 C), " . blocks . \
    "\n{/*0.8 " . run("plot\\_transfer", "typical") . "}"
set xlabel "Sensor current (uA)"
set ylabel "out (V)"
set key top left
plot data . "/transfer_typical.dat" using 1:2 with linespoints pt 7 ps 0.6 title "out", \
     "" using 1:3 dashtype 2 title "best-fit line"
set ylabel "Deviation (% of full scale)"
set key top center
plot data . "/transfer_typical.dat" using 1:4 with linespoints pt 7 ps 0.6 \
     title "out less the line fitted over the transfer bench's 15 points"
unset multiplot

# copy error at the three corners
set output out . "/copy_error.png"
set title "Copy error over the range, " . blocks . \
    "\n{/*0.8 " . run("plot\\_transfer", every_corner) . "}"
set logscale x
set xrange [0.05:6]
set xtics (0.05, 0.1, 0.2, 0.5, 1, 2, 5)
set xlabel "Sensor current (uA)"
set ylabel "Copy error, copy / sensor - 1 (%)"
set key top right
plot for [c in corners] data . "/transfer_" . c . ".dat" using 1:5 \
     with linespoints pt 7 ps 0.6 title corner_label(c)
unset logscale x
set xrange [*:*]
set xtics autofreq

# loop gain, magnitude above phase
set logscale x
set format x "10^{%T}"
set mxtics 10

set output out . "/a1_loop.png"
set multiplot layout 2,1 title "A1 loop gain at typical (tt, 1.2 V, 27 C), " . blocks . \
    "\n{/*0.8 " . run("plot\\_a1", "typical") . "}"
set title ""
set ylabel "Loop gain (dB)"
set xlabel ""
set key bottom left font ",9"
set yrange [-60:80]
plot for [i=1:words(a1_values)] data . "/a1_" . word(a1_values, i) . ".dat" using 1:2 \
     title "Rct " . word(a1_names, i) . ", PM " . word(a1_margins, i) . " deg"
set yrange [*:*]
set ylabel "Phase (deg)"
set xlabel "Frequency (Hz)"
set key off
plot for [i=1:words(a1_values)] data . "/a1_" . word(a1_values, i) . ".dat" using 1:3
unset multiplot

set output out . "/a2_loop.png"
set multiplot layout 2,1 title "A2 loop gain at typical (tt, 1.2 V, 27 C), " . blocks . \
    "\n{/*0.8 " . run("plot\\_a2", "typical") . ", double injection}"
set ylabel "Loop gain (dB)"
set xlabel ""
set key top right font ",9"
set yrange [-40:120]
plot for [i=1:words(a2_values)] data . "/a2_" . word(a2_values, i) . ".dat" using 1:2 \
     title word(a2_names, i) . ", PM " . word(a2_margins, i) . " deg"
set yrange [*:*]
set ylabel "Phase (deg)"
set xlabel "Frequency (Hz)"
set key off
plot for [i=1:words(a2_values)] data . "/a2_" . word(a2_values, i) . ".dat" using 1:3
unset multiplot

# input-referred current noise density
set output out . "/noise.png"
set title "Input-referred current noise at 4.895 uA, " . blocks . \
    "\n{/*0.8 " . run("plot\\_noise", every_corner) . "}"
set logscale xy
set format y "10^{%T}"
set xlabel "Frequency (Hz)"
set ylabel "Current noise density (pA/sqrt(Hz))"
set key top right
plot for [i=1:3] data . "/noise_" . word(corners, i) . ".dat" using 1:3 \
     title corner_label(word(corners, i)) . ", " . word(noise_rms, i) . " nA rms, 0.1 Hz to 1 kHz"
