jitter: cf first-stage noise over the slope at the crossing of a 100 mv lso pulse, fast range
.include spice/cfd_channel.spice
* 1 Tohm from every node to ground (3 pA at the supply) so that the operating point of the nested loops solves
.option rshunt=1e12
.include benches/stim/jitter.pwl

xdut vdd 0 inp inn ibias ithr dsel out arm cfd_channel
vdd vdd 0 {vdd}
vbias bsup 0 {vdd}
iibias bsup ibias 20u
iithr bsup ithr 30u
vdsel dsel 0 0

* source and common mode through 50 ohm; vcm is the noise input reference
vcm cm 0 dc 1.65 ac 1
rsrc src inp 50
rcm cm inn 50

cout out 0 50f
carm arm 0 50f
.option method=gear reltol=1e-4
.option sparse

.control
set num_threads=1

* noise with the restorer loop closed at its operating point
noise v(xdut.cfpp, xdut.cfpn) vcm dec 50 1k 10g 1
setplot noise2
print onoise_total > noise.txt

* the integrated share of each device in noise2 is wrong for osdi devices here, so the
* densities are written and integrated by the measurement script
setplot noise1
set filetype=ascii
write noise.raw

* slope at the crossing
save v(xdut.cfpp) v(xdut.cfpn) v(xdut.xcore.zc)
tran 20p 400n 0 50p
let ppd = v(xdut.cfpp) - v(xdut.cfpn)
let zc = v(xdut.xcore.zc)
set wr_singlescale
set wr_vecnames
wrdata slope.dat ppd zc
.endc
.end
