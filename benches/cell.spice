* Randles cell with its counter branch
* we_src is the 1.0 V bench source, we the working-electrode pin after
* 100 Ohm, s the solution point that the reference electrode senses
.subckt cell we_src we s ce rct=122.6k rcnt=20k
rwe we_src we 100
rct we s {rct}
cdl we s 10n
rsol s cint 1k
rcnt cint ce {rcnt}
ccnt cint ce 10n
.ends cell
