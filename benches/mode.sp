mode: range switched while the channel runs, fast to slow and back, lso pulses of 100 mv
.include spice/cfd_channel.spice
* 1 Tohm from every node to ground (3 pA at the supply) so that the operating point of the nested loops solves
.option rshunt=1e12
* looser absolute tolerances (10 pA, 10 uV) let the slow-range transient step past the pulse corners at ss_hot_bcs
.option abstol=1e-11 vntol=1e-5 chgtol=1e-15
.include benches/stim/mode.pwl

xdut vdd 0 inp inn ibias ithr dsel out arm cfd_channel
vdd vdd 0 {vdd}
vbias bsup 0 {vdd}
iibias bsup ibias 20u
iithr bsup ithr 30u

* slow range from 300 ns to 1400 ns, each switch 500 ns ahead of a pulse
* dsel driven through the output resistance of a cmos driver
vdsel dseldrv 0 pwl(0 0 300n 0 301n {vdd} 1400n {vdd} 1401n 0)
rdsel dseldrv dsel 1k

* source and common mode through 50 ohm
vcm cm 0 1.65
rsrc src inp 50
rcm cm inn 50

cout out 0 50f
carm arm 0 50f
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(out) v(dsel) v(xdut.xcore.cfp) v(xdut.xcore.cfn)
tran 20p 2.2u 0 100p
let out = v(out)
let dsel = v(dsel)
let cf = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)
set wr_singlescale
set wr_vecnames
wrdata mode.dat out dsel cf
.endc
.end
