pileup_train: seeded poisson train of 180 lso pulses at 10 mc/s, 100 to 370 mv uniform, after isolated pulses of 100, 150, 220 and 370 mv, fast range
.include spice/cfd_channel.spice
* 1 Tohm from every node to ground (3 pA at the supply) so that the operating point of the nested loops solves
.option rshunt=1e12
* looser absolute tolerances (10 pA, 10 uV) and dsel through 1 kohm, as in the slow-range decks: with an
* ideal dsel source and the default tolerances the train stopped on a time step too small at 15.06 us
.option abstol=1e-11 vntol=1e-5 chgtol=1e-15
.include benches/stim/pileup_train.pwl

xdut vdd 0 inp inn ibias ithr dsel out arm cfd_channel
vdd vdd 0 {vdd}
vbias bsup 0 {vdd}
iibias bsup ibias 20u
iithr bsup ithr 30u
vdsel dseldrv 0 0
rdsel dseldrv dsel 1k
.nodeset v(dsel)=0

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
tran 20p 19.1u 0 100p
let out = v(out)
let cf = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)
let armd = v(xdut.xcore.armp) - v(xdut.xcore.armn)
set wr_singlescale
set wr_vecnames
wrdata pileup.dat out cf armd
.endc
.end
