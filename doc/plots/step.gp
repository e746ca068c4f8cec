# Step response plot, run by records/step.tcl (make step)
# The driver sets data and out (folders of the columns and the PNG) and
# blocks (which blocks are extracted).

set terminal pngcairo size 800,600 font "DejaVu Sans,10" linewidth 1.5
set grid
set key box opaque
set style data lines
set output out . "/step.png"

set multiplot layout 2,1 title "Step of Rct at slow\\_cold (ss, 1.08 V, 0 C, wcs)\n{/*0.8 " . blocks . \
    "}\n{/*0.8 signoff sim records/records.toml step --corner slow\\_cold}"
set xrange [-10:150]
set xlabel ""
set ylabel "out (V)"
set key center right
plot data . "/step_up.dat" using 1:2 title "9.9 MOhm to 122.6 kOhm", \
     data . "/step_down.dat" using 1:2 dashtype 2 title "122.6 kOhm to 9.9 MOhm", \
     1.08 dashtype 3 lc rgb "gray40" title "vdd"
set xlabel "Time after the step (us)"
set ylabel "Potential error (mV)"
set key bottom right
plot data . "/step_up.dat" using 1:3 title "9.9 MOhm to 122.6 kOhm", \
     data . "/step_down.dat" using 1:3 dashtype 2 title "122.6 kOhm to 9.9 MOhm"
unset multiplot
