rate: 10 mc/s periodic lso pulses of 100 mv, fast range
.include spice/cfd_channel.spice
* 1 Tohm from every node to ground (3 pA at the supply) so that the operating point of the nested loops solves
.option rshunt=1e12
.include benches/stim/rate.pwl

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
save v(out) v(xdut.xcore.cfp) v(xdut.xcore.cfn) i(vdd)
tran 20p 2.3u 0 100p
let out = v(out)
let cf = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)
let idd = i(vdd)
set wr_singlescale
set wr_vecnames
wrdata rate.dat out cf idd
.endc
.end
