# Device choices for size.tcl, one line for every MOS device of the four blocks
#
#   device NAME nmos|pmos -block BLOCK -l L [-stack N] -i I -vds VDS [-corner CORNER] BASIS
#   dummy  NAME nmos|pmos -block BLOCK -l L [-stack N] -w W
#
# NAME is the instance name in the netlist. A series stack goes by its name
# without the segment letter (xm1 for xm1a, xm1b and xm1c), with -l the
# length of one segment and -stack the number of segments. The tables hold
# every stack shape as its own measured stack (column N), so a stack is never
# looked up as one long device. W is the width of one segment, as written.
# I (A) is the current at the device's hardest point and VDS (V) is across
# the whole stack, at typical unless a corner is given. BASIS is the figure
# the device is sized for:
#
#   -gmid G              gm/ID (1/V)
#   -jd J                ID/W (A/um)
#   -vgs V               VGS (V)
#   -vdsat V             Vdsat (V)
#   -area A              W N L (um2)
#   -w W                 W (um)
#   -of DEVICE -ratio R  R times the W/L of DEVICE (BLOCK/NAME in another block)
#
# Each value carries the digits that reproduce the written W, on the tables
# of make lut, within the kit's 0.005 um grid. Its reason follows as a comment.

# sense_mirror
device xm1  nmos -block sense_mirror -l 8.66 -stack 3 -i 4.895e-6 -vds 0.2 -area 1247.04 ;# copy mismatch
device xm2  nmos -block sense_mirror -l 8.66 -stack 3 -i 4.895e-6 -vds 0.2 -of xm1 -ratio 1 ;# copy
device xmc1 nmos -block sense_mirror -l 4 -i 4.895e-6 -vds 0.12 -jd 3.0594e-8 ;# weak inversion, low Vdsat
device xmc2 nmos -block sense_mirror -l 4 -i 4.895e-6 -vds 0.12 -of xmc1 -ratio 1 ;# matches xmc1

# sense_mirror dummies at the row ends
dummy xdummy1  nmos -block sense_mirror -l 8.66 -w 12 ;# one M1 finger
dummy xdummy2  nmos -block sense_mirror -l 8.66 -w 12 ;# one M1 finger
dummy xdummy3  nmos -block sense_mirror -l 8.66 -w 12 ;# one M1 finger
dummy xdummy4  nmos -block sense_mirror -l 8.66 -w 12 ;# one M1 finger
dummy xdummy5  nmos -block sense_mirror -l 8.66 -w 12 ;# one M1 finger
dummy xdummy6  nmos -block sense_mirror -l 8.66 -w 12 ;# one M1 finger
dummy xdummy7  nmos -block sense_mirror -l 8.66 -w 12 ;# one M1 finger
dummy xdummy8  nmos -block sense_mirror -l 8.66 -w 12 ;# one M1 finger
dummy xdummy9  nmos -block sense_mirror -l 4 -w 10 ;# one MC1 finger
dummy xdummy10 nmos -block sense_mirror -l 4 -w 10 ;# one MC1 finger
dummy xdummy11 nmos -block sense_mirror -l 4 -w 10 ;# one MC1 finger
dummy xdummy12 nmos -block sense_mirror -l 4 -w 10 ;# one MC1 finger

# control_amp bias
device xpb  pmos -block control_amp -l 4 -i 250e-9 -vds 0.4 -gmid 14.665 ;# mirror matching
device xpn  pmos -block control_amp -l 4 -i 250e-9 -vds 0.6 -of xpb -ratio 1 ;# one unit
device xpcb pmos -block control_amp -l 4 -i 250e-9 -vds 0.6 -of xpb -ratio 1 ;# one unit
device xncb nmos -block control_amp -l 10 -i 250e-9 -vds 0.4 -vgs 0.408 ;# vcn, fold nodes near 0.23 V

# control_amp signal path
device xpt  pmos -block control_amp -l 4 -i 2e-6 -vds 0.4 -of xpb -ratio 8 ;# eight units
device xp1  pmos -block control_amp -l 8 -i 1e-6 -vds 0.6 -area 512 ;# 1/f noise, offset
device xp2  pmos -block control_amp -l 8 -i 1e-6 -vds 0.6 -of xp1 -ratio 1 ;# matches xp1
device xn1  nmos -block control_amp -l 8 -stack 2 -i 1.5e-6 -vds 0.2 -gmid 12.941 ;# noise, gm/ID 13
device xn2  nmos -block control_amp -l 8 -stack 2 -i 1.5e-6 -vds 0.2 -of xn1 -ratio 1 ;# matches xn1
device xnb  nmos -block control_amp -l 8 -stack 2 -i 250e-9 -vds 0.4 -of xn1 -ratio [expr {1.0 / 6}] ;# sinks at 1:6
device xnc1 nmos -block control_amp -l 1 -i 0.5e-6 -vds 0.4 -jd 1.25e-7 ;# weak inversion, low Vdsat
device xnc2 nmos -block control_amp -l 1 -i 0.5e-6 -vds 0.4 -of xnc1 -ratio 1 ;# matches xnc1
device xpl1 pmos -block control_amp -l 8 -i 0.5e-6 -vds 0.4 -area 128 ;# 1/f noise
device xpl2 pmos -block control_amp -l 8 -i 0.5e-6 -vds 0.2 -of xpl1 -ratio 1 ;# mirror

# control_amp gate driver at full scale, 4.895 uA / 8
device xpd pmos -block control_amp -l 4 -i 612e-9 -vds 0.6 -corner slow_cold -vgs 0.637 ;# A1 output swing
device xmd nmos -block control_amp -l 8.66 -stack 3 -i 612e-9 -vds 0.3 -corner slow_cold \
    -of sense_mirror/xm1 -ratio 0.125 ;# M1 at 1:8

# bias reference and mirrors
device xn0  nmos -block bias -l 4 -i 250e-9 -vds 0.3 -gmid 22.22 ;# mirror matching
device xna1 nmos -block bias -l 4 -i 250e-9 -vds 0.6 -of xn0 -ratio 1 ;# one unit
device xna2 nmos -block bias -l 4 -i 250e-9 -vds 0.6 -of xn0 -ratio 1 ;# one unit
device xnvm nmos -block bias -l 4 -i 250e-9 -vds 0.6 -of xn0 -ratio 1 ;# one unit
device xpvm pmos -block bias -l 4 -i 250e-9 -vds 0.4 -jd 6.8e-8 ;# xpd's density at 68 nA

# bias vcas branch, at 4.895 uA / 8 in M1's replica
device xm3  nmos -block bias -l 8.66 -stack 6 -i 612e-9 -vds 0.6 -of sense_mirror/xm1 -ratio 0.125 ;# M1 at 1:8
device xp3  pmos -block bias -l 4 -i 612e-9 -vds 0.4 -area 16 ;# mirror matching
device xp4  pmos -block bias -l 4 -i 612e-9 -vds 0.6 -of xp3 -ratio 1 ;# 1:1
device xmc5 nmos -block bias -l 4 -stack 3 -i 612e-9 -vds 0.2 -jd 2.267e-7 ;# 22 times MC1's density
device xm4  nmos -block bias -l 8.66 -stack 3 -i 612e-9 -vds 0.05 -of sense_mirror/xm1 -ratio 0.375 ;# triode, M1 at 3:8

# tia_amp bias
device xbias  pmos -block tia_amp -l 4 -i 250e-9 -vds 0.4 -gmid 11.257 ;# mirror matching
device xnfeed pmos -block tia_amp -l 4 -i 250e-9 -vds 0.6 -of xbias -ratio 1 ;# one unit
device xcfeed pmos -block tia_amp -l 4 -i 250e-9 -vds 0.6 -of xbias -ratio 1 ;# one unit
device xcbias nmos -block tia_amp -l 10 -i 250e-9 -vds 0.6 -vgs 0.405 ;# fold nodes 0.2 V up

# tia_amp first stage
device xtail    pmos -block tia_amp -l 4 -i 500e-9 -vds 0.4 -of xbias -ratio 2 ;# two units
device xinsum   pmos -block tia_amp -l 4 -i 250e-9 -vds 0.4 -area 192 ;# 1/f noise
device xinref   pmos -block tia_amp -l 4 -i 250e-9 -vds 0.4 -of xinsum -ratio 1 ;# matches xinsum
device xfoldsum nmos -block tia_amp -l 8.66 -stack 3 -i 500e-9 -vds 0.2 -gmid 14.14 ;# noise, gm/ID 14
device xfoldref nmos -block tia_amp -l 8.66 -stack 3 -i 500e-9 -vds 0.2 -of xfoldsum -ratio 1 ;# matches xfoldsum
device xnbias   nmos -block tia_amp -l 8.66 -stack 3 -i 250e-9 -vds 0.4 -of xfoldsum -ratio 0.5 ;# sinks at 1:2
device xcassum  nmos -block tia_amp -l 1 -i 250e-9 -vds 0.4 -jd 6.25e-8 ;# weak inversion, low Vdsat
device xcasref  nmos -block tia_amp -l 1 -i 250e-9 -vds 0.4 -of xcassum -ratio 1 ;# matches xcassum
device xtopsum  pmos -block tia_amp -l 8 -i 250e-9 -vds 0.4 -gmid 20.668 ;# noise, VSG near xdrive's
device xtopref  pmos -block tia_amp -l 8 -i 250e-9 -vds 0.4 -of xtopsum -ratio 1 ;# mirror

# tia_amp output stage, at out = 0.95 V and 5.4 uA
device xdrive pmos -block tia_amp -l 1 -i 5.4e-6 -vds 0.12 -corner slow_cold -jd 9e-8 ;# weak inversion, low Vdsat
device xsink  nmos -block tia_amp -l 8.66 -stack 3 -i 500e-9 -vds 0.3 -of xfoldsum -ratio 1 ;# class-A load, 1:1

# tia_amp range switches, transmission gates at out's level, and their logic
device xforcewiden    nmos -block tia_amp -l 0.13 -i 1.5e-6 -vds 0.05 -corner slow_cold -w 8 ;# 4.1 kOhm at worst, near 0.55 V at slow_cold
device xforcewidep    pmos -block tia_amp -l 0.13 -i 1.5e-6 -vds 0.05 -corner slow_cold -w 16 ;# pair of xforcewiden
device xforcenarrown  nmos -block tia_amp -l 0.13 -i 0.4e-6 -vds 0.05 -corner slow_cold -w 8 ;# as xforcewiden
device xforcenarrowp  pmos -block tia_amp -l 0.13 -i 0.4e-6 -vds 0.05 -corner slow_cold -w 16 ;# as xforcewidep
device xsensewiden    nmos -block tia_amp -l 0.13 -i 0.1e-6 -vds 0.05 -corner slow_cold -w 2 ;# 22 kOhm at worst into 2 pF
device xsensewidep    pmos -block tia_amp -l 0.13 -i 0.1e-6 -vds 0.05 -corner slow_cold -w 4 ;# pair of xsensewiden
device xsensenarrown  nmos -block tia_amp -l 0.13 -i 0.1e-6 -vds 0.05 -corner slow_cold -w 2 ;# as xsensewiden
device xsensenarrowp  pmos -block tia_amp -l 0.13 -i 0.1e-6 -vds 0.05 -corner slow_cold -w 4 ;# as xsensewidep
device xwidep   pmos -block tia_amp -l 0.13 -i 12e-6 -vds 0.6 -w 2 ;# ns edge into four switch gates
device xwiden   nmos -block tia_amp -l 0.13 -i 12e-6 -vds 0.6 -w 1 ;# ns edge into four switch gates
device xnarrowp pmos -block tia_amp -l 0.13 -i 12e-6 -vds 0.6 -w 2 ;# ns edge into four switch gates
device xnarrown nmos -block tia_amp -l 0.13 -i 12e-6 -vds 0.6 -w 1 ;# ns edge into four switch gates

# adc_comparator input buffers, driven by the converter's logic
device xsample_n   nmos -block adc_comparator -l 0.13 -i 20e-6 -vds 0.6 -w 0.3 ;# ns edge into the switch gates
device xsample_p   pmos -block adc_comparator -l 0.13 -i 20e-6 -vds 0.6 -w 0.6 ;# twice the nMOS
device xsampled_n  nmos -block adc_comparator -l 0.13 -i 20e-6 -vds 0.6 -w 0.3 ;# ns edge into the switch gates
device xsampled_p  pmos -block adc_comparator -l 0.13 -i 20e-6 -vds 0.6 -w 0.6 ;# twice the nMOS
device xcompare_n  nmos -block adc_comparator -l 0.13 -i 20e-6 -vds 0.6 -w 0.3 ;# ns edge
device xcompare_p  pmos -block adc_comparator -l 0.13 -i 20e-6 -vds 0.6 -w 0.6 ;# twice the nMOS
device xcompared_n nmos -block adc_comparator -l 0.13 -i 20e-6 -vds 0.6 -w 0.3 ;# ns edge
device xcompared_p pmos -block adc_comparator -l 0.13 -i 20e-6 -vds 0.6 -w 0.6 ;# twice the nMOS

# adc_comparator top-plate reset switch, settling a residue of 1 mV
device xreset_n nmos -block adc_comparator -l 0.13 -i 10e-9 -vds 0.05 -w 0.15 ;# narrowest, least off leakage
device xreset_p pmos -block adc_comparator -l 0.13 -i 10e-9 -vds 0.05 -w 0.15 ;# narrowest, least off leakage

# adc_comparator preamplifier, 7.1 uA while sample is low
device xin_top   nmos -block adc_comparator -l 1 -i 3.54e-6 -vds 0.3 -area 64 ;# offset, 0.69 mV sigma for the pair
device xin_ref   nmos -block adc_comparator -l 1 -i 3.54e-6 -vds 0.3 -of xin_top -ratio 1 ;# matches xin_top
device xenable   nmos -block adc_comparator -l 0.13 -i 7.1e-6 -vds 0.05 -w 1 ;# 5 mV when on
device xequalize pmos -block adc_comparator -l 0.13 -i 1e-6 -vds 0.05 -w 0.5 ;# far below the loads when on

# adc_comparator latch delay
device xdelay_on  pmos -block adc_comparator -l 0.13 -i 6e-6 -vds 0.05 -w 0.5 ;# small beside 200 kOhm
device xdelay_off nmos -block adc_comparator -l 0.13 -i 50e-6 -vds 0.6 -w 0.5 ;# empties 0.87 pF in a few ns
device xfire_in_n nmos -block adc_comparator -l 1 -i 2e-6 -vds 0.6 -w 0.3 ;# long, little current on the slow ramp
device xfire_in_p pmos -block adc_comparator -l 1 -i 2e-6 -vds 0.6 -w 0.6 ;# long, little current on the slow ramp
device xfire_n    nmos -block adc_comparator -l 0.13 -i 50e-6 -vds 0.6 -w 0.5 ;# drives the latch's five gates
device xfire_p    pmos -block adc_comparator -l 0.13 -i 50e-6 -vds 0.6 -w 1 ;# twice the nMOS

# adc_comparator latch
device xlatch_tail    nmos -block adc_comparator -l 0.13 -i 60e-6 -vds 0.2 -w 2 ;# switch
device xlatch_in_ref  nmos -block adc_comparator -l 1 -i 30e-6 -vds 0.4 -area 8 ;# offset over the preamplifier's gain
device xlatch_in_top  nmos -block adc_comparator -l 1 -i 30e-6 -vds 0.4 -of xlatch_in_ref -ratio 1 ;# matches xlatch_in_ref
device xlatch_n_ref   nmos -block adc_comparator -l 0.5 -i 30e-6 -vds 0.6 -area 1 ;# regeneration, matching
device xlatch_n_top   nmos -block adc_comparator -l 0.5 -i 30e-6 -vds 0.6 -of xlatch_n_ref -ratio 1 ;# matches xlatch_n_ref
device xlatch_p_ref   pmos -block adc_comparator -l 0.5 -i 30e-6 -vds 0.6 -area 1 ;# regeneration, matching
device xlatch_p_top   pmos -block adc_comparator -l 0.5 -i 30e-6 -vds 0.6 -of xlatch_p_ref -ratio 1 ;# matches xlatch_p_ref
device xreset_out_ref pmos -block adc_comparator -l 0.13 -i 20e-6 -vds 0.6 -w 0.5 ;# precharge
device xreset_out_top pmos -block adc_comparator -l 0.13 -i 20e-6 -vds 0.6 -w 0.5 ;# precharge
device xreset_x_ref   pmos -block adc_comparator -l 0.13 -i 20e-6 -vds 0.6 -w 0.5 ;# precharge
device xreset_x_top   pmos -block adc_comparator -l 0.13 -i 20e-6 -vds 0.6 -w 0.5 ;# precharge

# adc_comparator output buffer and its twin
device xref1_n nmos -block adc_comparator -l 0.13 -i 20e-6 -vds 0.6 -w 0.3 ;# small load on the latch
device xref1_p pmos -block adc_comparator -l 0.13 -i 20e-6 -vds 0.6 -w 0.6 ;# small load on the latch
device xref2_n nmos -block adc_comparator -l 0.13 -i 30e-6 -vds 0.6 -w 0.5 ;# ns edge
device xref2_p pmos -block adc_comparator -l 0.13 -i 30e-6 -vds 0.6 -w 1 ;# twice the nMOS
device xcomp_n nmos -block adc_comparator -l 0.13 -i 60e-6 -vds 0.6 -w 1 ;# drives the logic's input
device xcomp_p pmos -block adc_comparator -l 0.13 -i 60e-6 -vds 0.6 -w 2 ;# twice the nMOS
device xtop1_n nmos -block adc_comparator -l 0.13 -i 20e-6 -vds 0.6 -w 0.3 ;# as xref1_n
device xtop1_p pmos -block adc_comparator -l 0.13 -i 20e-6 -vds 0.6 -w 0.6 ;# as xref1_p
device xtop2_n nmos -block adc_comparator -l 0.13 -i 30e-6 -vds 0.6 -w 0.5 ;# as xref2_n
device xtop2_p pmos -block adc_comparator -l 0.13 -i 30e-6 -vds 0.6 -w 1 ;# as xref2_p
device xtop3_n nmos -block adc_comparator -l 0.13 -i 60e-6 -vds 0.6 -w 1 ;# as xcomp_n
device xtop3_p pmos -block adc_comparator -l 0.13 -i 60e-6 -vds 0.6 -w 2 ;# as xcomp_p
