# Range change plot, run by records/range_change.tcl (make range_change)
# The driver sets data and out (folders of the columns and the PNG) and
# blocks (which blocks are extracted).

set terminal pngcairo size 800,600 font "DejaVu Sans,10" linewidth 1.5
set grid
set key box opaque
set style data lines
set output out . "/range_change.png"

set multiplot layout 2,1 title "Range change at 1 uA at slow\\_cold (ss, 1.08 V, 0 C, wcs)\n{/*0.8 " . blocks . \
    "}\n{/*0.8 signoff sim records/records.toml range\\_change\\_plot --corner slow\\_cold}"
set xrange [10:121]
set arrow 1 from 20, graph 0 to 20, graph 1 nohead dashtype 3 lc rgb "gray40"
set arrow 2 from 70, graph 0 to 70, graph 1 nohead dashtype 3 lc rgb "gray40"
set label 1 "to narrow" at 21, graph 0.92 left
set label 2 "to wide" at 71, graph 0.92 left
set xlabel ""
set ylabel "Voltage (V)"
set key center right width 1
plot data . "/range_change.dat" using 1:2 title "out", \
     data . "/range_change.dat" using 1:3 dashtype 2 title "sum"
unset label
set xlabel "Time (us), high\\_gain rises at 20 us and falls at 70 us"
set ylabel "Potential error (mV)"
unset key
plot data . "/range_change.dat" using 1:4 notitle
unset multiplot
