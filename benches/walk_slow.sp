walk_slow: isolated bgo pulses of 15 to 370 mv, slow range
.include spice/cfd_channel.spice
* 1 Tohm from every node to ground (3 pA at the supply) so that the operating point of the nested loops solves
.option rshunt=1e12
* looser absolute tolerances (10 pA, 10 uV) let the slow-range transient step past the pulse corners at ss_hot_bcs
.option abstol=1e-11 vntol=1e-5 chgtol=1e-15
* pulses 1.3 us apart: at 1.0 us the tail of each pulse still moved the next one's delay by up to 10 ps
* (ss_hot_bcs), at 1.3 us by 2 ps
.include benches/stim/walk_slow.pwl

xdut vdd 0 inp inn ibias ithr dsel out arm cfd_channel
vdd vdd 0 {vdd}
vbias bsup 0 {vdd}
iibias bsup ibias 20u
iithr bsup ithr 30u
* dsel driven through the output resistance of a cmos driver. Without it the slow-range
* transient stopped on a time step too small at a stimulus corner; with it the operating
* point needs dsel's own value as a start
vdsel dseldrv 0 {vdd}
rdsel dseldrv dsel 1k
.nodeset v(dsel)={vdd}

* source and common mode through 50 ohm
vcm cm 0 1.65
rsrc src inp 50
rcm cm inn 50

cout out 0 50f
carm arm 0 50f
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(out) v(arm) v(xdut.xcore.zc) v(xdut.xcore.ar) v(xdut.xcore.cfp) v(xdut.xcore.cfn) v(xdut.xcore.armp) v(xdut.xcore.armn)
tran 50p 6.3u 0 200p
let out = v(out)
let armout = v(arm)
let zc = v(xdut.xcore.zc)
let ar = v(xdut.xcore.ar)
let cf = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)
let armd = v(xdut.xcore.armp) - v(xdut.xcore.armn)
set wr_singlescale
set wr_vecnames
wrdata walk.dat out armout zc ar cf armd
.endc
.end
