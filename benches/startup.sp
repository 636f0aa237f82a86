startup: supply ramp, then a 100 mv lso pulse and a later reference pulse, fast range
.include spice/cfd_channel.spice
* 1 Tohm from every node to ground (3 pA at the supply) so that the operating point of the nested loops solves
.option rshunt=1e12
.include benches/stim/startup.pwl

xdut vdd 0 inp inn ibias ithr dsel out arm cfd_channel

* supply and reference currents rise together over 200 ns
vdd vdd 0 pwl(0 0 200n {vdd})
iibias vdd ibias pwl(0 0 200n 20u)
iithr vdd ithr pwl(0 0 200n 30u)
vdsel dsel 0 0

* input common mode follows the supply
vcm cm 0 pwl(0 0 200n 1.65)
rsrc src inp 50
rcm cm inn 50

cout out 0 50f
carm arm 0 50f
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(out) v(xdut.xcore.cfp) v(xdut.xcore.cfn) v(xdut.xcore.armp) v(xdut.xcore.armn) v(xdut.xcore.xarm.q)
tran 20p 2.3u 0 100p uic
let vdd = v(vdd)
let out = v(out)
let cf = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)
let armd = v(xdut.xcore.armp) - v(xdut.xcore.armn)
let q = v(xdut.xcore.xarm.q)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vdd out cf armd q
.endc
.end
