overload: a 100 mv lso pulse 200 ns after one of 740 mv, against an isolated one
.include spice/cfd_channel.spice
* 1 Tohm from every node to ground (3 pA at the supply) so that the operating point of the nested loops solves
.option rshunt=1e12
.include benches/stim/overload.pwl

xdut vdd 0 inp inn ibias ithr dsel out arm cfd_channel
vdd vdd 0 {vdd}
vbias bsup 0 {vdd}
iibias bsup ibias 20u
iithr bsup ithr 30u
vdsel dsel 0 0

* source and common mode through 50 ohm
vcm cm 0 1.65
rsrc src inp 50
rcm cm inn 50

cout out 0 50f
carm arm 0 50f
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(out) v(xdut.xcore.cfp) v(xdut.xcore.cfn) v(xdut.xcore.armp) v(xdut.xcore.armn)
tran 20p 0.9u 0 100p
let out = v(out)
let cf = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)
let armd = v(xdut.xcore.armp) - v(xdut.xcore.armn)
set wr_singlescale
set wr_vecnames
wrdata overload.dat out cf armd
.endc
.end
