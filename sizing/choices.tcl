# Device choices for size.tcl (L in um, I in A, JD in A/um, VDS in V)
# Each device is sized at the current it carries at its hardest point,
# at typical unless a corner is given. M1, M2 and the 1:8 replicas are stacks
# of three 8.66 um segments, looked up as one 26 um device. So are xnbias,
# xfoldsum, xfoldref and xsink of tia_amp. xnb, xn1 and xn2 of control_amp
# are two 8 um segments, looked up as one 16 um device.

# sense_mirror
# M1 and M2: the widest W/L whose leakage at VGS = 0 and fast_hot stays near
# 40 nA, below 60.6 nA. MC1 and MC2: weak inversion at full scale, so that
# their saturation voltage sits near its floor.
device M1  nmos -l 26 -i 4.895e-6 -jd [expr {4.895e-6 / 48}] -vds 0.2 -block sense_mirror
device M2  nmos -l 26 -i 4.895e-6 -jd [expr {4.895e-6 / 48}] -vds 0.2 -block sense_mirror
device MC1 nmos -l 4 -i 4.895e-6 -jd [expr {4.895e-6 / 160}] -vds 0.12 -block sense_mirror
device MC2 nmos -l 4 -i 4.895e-6 -jd [expr {4.895e-6 / 160}] -vds 0.12 -block sense_mirror

# control_amp bias
device xpb  pmos -l 4  -i 250e-9 -jd [expr {250e-9 / 2}] -vds 0.4 -block control_amp
device xpn  pmos -l 4  -i 250e-9 -jd [expr {250e-9 / 2}] -vds 0.6 -block control_amp
device xpcb pmos -l 4  -i 250e-9 -jd [expr {250e-9 / 2}] -vds 0.6 -block control_amp
device xnb  nmos -l 16 -i 250e-9 -jd [expr {250e-9 / 1.33}] -vds 0.4 -block control_amp
device xncb nmos -l 10 -i 250e-9 -jd [expr {250e-9 / 0.25}] -vds 0.4 -block control_amp

# control_amp signal path
device xpt  pmos -l 4 -i 2e-6   -jd [expr {2e-6 / 16}] -vds 0.4 -block control_amp
device xp1  pmos -l 8 -i 1e-6   -jd [expr {1e-6 / 64}] -vds 0.6 -block control_amp
device xp2  pmos -l 8 -i 1e-6   -jd [expr {1e-6 / 64}] -vds 0.6 -block control_amp
device xn1  nmos -l 16 -i 1.5e-6 -jd [expr {1.5e-6 / 8}] -vds 0.2 -block control_amp
device xn2  nmos -l 16 -i 1.5e-6 -jd [expr {1.5e-6 / 8}] -vds 0.2 -block control_amp
device xnc1 nmos -l 1 -i 0.5e-6 -jd [expr {0.5e-6 / 4}] -vds 0.4 -block control_amp
device xnc2 nmos -l 1 -i 0.5e-6 -jd [expr {0.5e-6 / 4}] -vds 0.4 -block control_amp
device xpl1 pmos -l 8 -i 0.5e-6 -jd [expr {0.5e-6 / 16}] -vds 0.4 -block control_amp
device xpl2 pmos -l 8 -i 0.5e-6 -jd [expr {0.5e-6 / 16}] -vds 0.2 -block control_amp

# control_amp gate driver at full scale, 4.895 uA / 8, slowest corner
device xpd pmos -l 4  -i 612e-9 -jd [expr {612e-9 / 1}] -vds 0.6 -corner slow_cold -block control_amp
device xmd nmos -l 26 -i 612e-9 -jd [expr {612e-9 / 6}] -vds 0.3 -corner slow_cold -block control_amp

# bias
device xn0  nmos -l 4  -i 250e-9 -jd [expr {250e-9 / 2}] -vds 0.3 -block bias
device xna1 nmos -l 4  -i 250e-9 -jd [expr {250e-9 / 2}] -vds 0.6 -block bias
device xna2 nmos -l 4  -i 250e-9 -jd [expr {250e-9 / 2}] -vds 0.6 -block bias
device xnvm nmos -l 4  -i 250e-9 -jd [expr {250e-9 / 2}] -vds 0.6 -block bias
device xpvm pmos -l 4  -i 250e-9 -jd [expr {250e-9 / 3.68}] -vds 0.4 -block bias
# vcas branch: MC1 at 1:8 and 22 times its density, on a 3:8 replica of M1
# that carries one third of its saturation current and so runs in triode.
# xm3 is drawn with M1's 12 um fingers at twice its length, and is looked
# up here as the equivalent width at 26 um. xmc5 is three 4 um segments of
# 2.7 um, looked up as the equivalent 0.9 um at 4 um.
device xm3  nmos -l 26 -i 612e-9 -jd [expr {612e-9 / 6}] -vds 0.6 -block bias
device xp3  pmos -l 4  -i 612e-9 -jd [expr {612e-9 / 4}] -vds 0.4 -block bias
device xp4  pmos -l 4  -i 612e-9 -jd [expr {612e-9 / 4}] -vds 0.6 -block bias
device xmc5 nmos -l 4  -i 612e-9 -jd [expr {612e-9 / 0.9}] -vds 0.2 -block bias
device xm4  nmos -l 26 -i 612e-9 -jd [expr {612e-9 / 18}] -vds 0.05 -block bias

# tia_amp bias
device xbias    pmos -l 4  -i 250e-9 -jd [expr {250e-9 / 1}] -vds 0.4 -block tia_amp
device xnfeed   pmos -l 4  -i 250e-9 -jd [expr {250e-9 / 1}] -vds 0.6 -block tia_amp
device xcfeed   pmos -l 4  -i 250e-9 -jd [expr {250e-9 / 1}] -vds 0.6 -block tia_amp
device xnbias   nmos -l 26 -i 250e-9 -jd [expr {250e-9 / 2.73}] -vds 0.4 -block tia_amp
device xcbias   nmos -l 10 -i 250e-9 -jd [expr {250e-9 / 0.25}] -vds 0.6 -block tia_amp

# tia_amp first stage
device xtail    pmos -l 4  -i 500e-9 -jd [expr {500e-9 / 2}] -vds 0.4 -block tia_amp
device xinsum   pmos -l 4  -i 250e-9 -jd [expr {250e-9 / 48}] -vds 0.4 -block tia_amp
device xinref   pmos -l 4  -i 250e-9 -jd [expr {250e-9 / 48}] -vds 0.4 -block tia_amp
device xfoldsum nmos -l 26 -i 500e-9 -jd [expr {500e-9 / 5.46}] -vds 0.2 -block tia_amp
device xfoldref nmos -l 26 -i 500e-9 -jd [expr {500e-9 / 5.46}] -vds 0.2 -block tia_amp
device xcassum  nmos -l 1  -i 250e-9 -jd [expr {250e-9 / 4}] -vds 0.4 -block tia_amp
device xcasref  nmos -l 1  -i 250e-9 -jd [expr {250e-9 / 4}] -vds 0.4 -block tia_amp
device xtopsum  pmos -l 8  -i 250e-9 -jd [expr {250e-9 / 12}] -vds 0.4 -block tia_amp
device xtopref  pmos -l 8  -i 250e-9 -jd [expr {250e-9 / 12}] -vds 0.4 -block tia_amp

# tia_amp output stage, at out = 0.95 V and 5.4 uA, slow_cold
device xdrive   pmos -l 1  -i 5.4e-6 -jd [expr {5.4e-6 / 60}] -vds 0.12 -corner slow_cold -block tia_amp
device xsink    nmos -l 26 -i 500e-9 -jd [expr {500e-9 / 5.46}] -vds 0.3 -block tia_amp
