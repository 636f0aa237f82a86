jitter: cf first-stage noise over the slope at the crossing of a 100 mv lso pulse, fast range
.include spice/cfd_channel.spice
* 10 Gohm from every node to ground (0.33 nA at the supply) and up to 1000 iterations, so that the
* operating point of the nested loops and the nulls solves (with 1 Tohm and 100 it failed on some decks)
.option rshunt=1e10 itl1=1000
* operating point solved with win held high, as at the end of an arming null window, so that the
* arming null starts at its equilibrium; win is released at the start of the transient
.ic v(xdut.xcore.win)={vdd}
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
* both nulls for the noise run: solved with win held high, then held at their equilibria with win held
* low, so that the noise is that of a channel whose nulls hold through the pulse
vwin winset 0 {vdd}
rwin winset xdut.xcore.win 1
vnul nulset 0 0
rnul nulset xdut.xcore.xblrarm.vnul 1e12
vnulcf nulcfset 0 0
rnulcf nulcfset xdut.xcore.xblrcf.vnul 1e12
.option method=gear reltol=1e-4
.option sparse

.control
set num_threads=1

op
let vnul = v(xdut.xcore.xblrarm.vnul)
let vnulcf = v(xdut.xcore.xblrcf.vnul)
alter vnul dc = $&vnul
alter vnulcf dc = $&vnulcf
alter rnul resistance = 1
alter rnulcf resistance = 1
alter vwin dc = 0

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
alter rnul resistance = 1e12
alter rnulcf resistance = 1e12
alter rwin resistance = 1e12
save v(xdut.cfpp) v(xdut.cfpn) v(xdut.xcore.zc)
tran 20p 400n 0 50p
let ppd = v(xdut.cfpp) - v(xdut.cfpn)
let zc = v(xdut.xcore.zc)
set wr_singlescale
set wr_vecnames
wrdata slope.dat ppd zc
.endc
.end
