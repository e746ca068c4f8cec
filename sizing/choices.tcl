# Device choices for size.tcl (L in um, I in A, JD in A/um, VDS in V)
# Each device is sized at the current it carries at its hardest point, typical.
# M1, M2 and the 1:8 replicas are stacks of three 8.66 um segments, looked up
# as one 26 um device.

# sense_mirror
device M1  nmos -l 26 -i 4.895e-6 -jd [expr {4.895e-6 / 36}] -vds 0.2 -block sense_mirror
device M2  nmos -l 26 -i 4.895e-6 -jd [expr {4.895e-6 / 36}] -vds 0.2 -block sense_mirror
device MC1 nmos -l 8 -i 4.895e-6 -jd [expr {4.895e-6 / 96}] -vds 0.1 -block sense_mirror
device MC2 nmos -l 8 -i 4.895e-6 -jd [expr {4.895e-6 / 96}] -vds 0.1 -block sense_mirror

# control_amp bias
device xpb  pmos -l 4  -i 250e-9 -jd [expr {250e-9 / 2}] -vds 0.4 -block control_amp
device xnb  nmos -l 4  -i 250e-9 -jd [expr {250e-9 / 1}] -vds 0.4 -block control_amp
device xncb nmos -l 10 -i 250e-9 -jd [expr {250e-9 / 0.25}] -vds 0.4 -block control_amp

# control_amp signal path
device xpt  pmos -l 4 -i 2e-6   -jd [expr {2e-6 / 16}] -vds 0.4 -block control_amp
device xp1  pmos -l 4 -i 1e-6   -jd [expr {1e-6 / 32}] -vds 0.6 -block control_amp
device xn1  nmos -l 4 -i 1.5e-6 -jd [expr {1.5e-6 / 6}] -vds 0.2 -block control_amp
device xnc1 nmos -l 1 -i 0.5e-6 -jd [expr {0.5e-6 / 4}] -vds 0.4 -block control_amp
device xpl1 pmos -l 4 -i 0.5e-6 -jd [expr {0.5e-6 / 8}] -vds 0.4 -block control_amp

# control_amp gate driver at full scale, 4.895 uA / 8
device xpd pmos -l 4  -i 612e-9 -jd [expr {612e-9 / 1}] -vds 0.6 -block control_amp
device xmd nmos -l 26 -i 612e-9 -jd [expr {612e-9 / 4.5}] -vds 0.3 -block control_amp

# bias
device xn0  nmos -l 4  -i 250e-9 -jd [expr {250e-9 / 2}] -vds 0.3 -block bias
device xpvm pmos -l 4  -i 250e-9 -jd [expr {250e-9 / 3.68}] -vds 0.4 -block bias
device xm3  nmos -l 26 -i 612e-9 -jd [expr {612e-9 / 4.5}] -vds 0.6 -block bias
device xp3  pmos -l 2  -i 612e-9 -jd [expr {612e-9 / 2}] -vds 0.4 -block bias
device xmc5 nmos -l 8  -i 612e-9 -jd [expr {612e-9 / 0.3}] -vds 0.4 -block bias
