rate_bgo_370: 10 mc/s periodic bgo train of 370 mv, slow range
.include spice/cfd_channel.spice
* 1 Tohm from every node to ground (3 pA at the supply) so that the operating point of the nested loops solves
.option rshunt=1e12
.option abstol=1e-11 vntol=1e-5 chgtol=1e-15
.include benches/stim/rate_bgo_370.pwl

xdut vdd 0 inp inn ibias ithr dsel out arm cfd_channel
vdd vdd 0 {vdd}
vbias bsup 0 {vdd}
iibias bsup ibias 20u
iithr bsup ithr 30u
vdsel dseldrv 0 {vdd}
rdsel dseldrv dsel 1k
.nodeset v(dsel)={vdd}

vcm cm 0 1.65
rsrc src370 inp 50
rcm cm inn 50

cout out 0 50f
carm arm 0 50f
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(out) v(arm) v(xdut.xcore.cfp) v(xdut.xcore.cfn)
tran 50p 2.3u 0 200p
let out = v(out)
let arm = v(arm)
let cf = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)
set wr_singlescale
set wr_vecnames
wrdata rate_bgo.dat out arm cf
.endc
.end
