null_rate_fast: a lso pulse, a seeded poisson train at 10 mc/s, a quiet gap and four isolated pulses, with both null holds recorded, fast range
.include spice/cfd_channel.spice
* 1 Tohm from every node to ground (3 pA at the supply) so that the operating point of the nested loops solves
.option rshunt=1e12
* operating point solved with win held high, as at the end of an arming null window, so that the
* arming null starts at its equilibrium; win is released at the start of the transient
.ic v(xdut.xcore.win)={vdd}
.include benches/stim/null_rate_fast.pwl

xdut vdd 0 inp inn ibias ithr dsel out arm cfd_channel
vdd vdd 0 {vdd}
vbias bsup 0 {vdd}
iibias bsup ibias 20u
iithr bsup ithr 30u
* dsel driven through the output resistance of a cmos driver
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
save v(out) v(xdut.xcore.xblrcf.vnul) v(xdut.xcore.xblrarm.vnul) v(xdut.xcore.nulcf)
tran 20p 10.4u 0 100p
let out = v(out)
let holdcf = v(xdut.xcore.xblrcf.vnul)
let holdarm = v(xdut.xcore.xblrarm.vnul)
let nulcf = v(xdut.xcore.nulcf)
set wr_singlescale
set wr_vecnames
wrdata nullrate.dat out holdcf holdarm nulcf
.endc
.end
