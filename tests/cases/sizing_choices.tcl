# choices for the sizing test block
device xref nmos -block cell -l 2 -i 1e-7 -vds 0.2 -w 4 ;# mirror input
device xm   nmos -block cell -l 2 -stack 3 -i 1e-7 -vds 0.2 -of xref -ratio 0.5 ;# 1:2
dummy xdummy nmos -block cell -l 2 -w 2 ;# row end
