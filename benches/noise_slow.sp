noise_slow: bgo pulses of 15, 100 and 370 mv with seeded input noise, outputs counted
.include spice/cfd_channel.spice
* 1 Tohm from every node to ground (3 pA at the supply) so that the operating point of the nested loops solves
.option rshunt=1e12
* looser absolute tolerances (10 pA, 10 uV) let the slow-range transient step past the pulse corners at ss_hot_bcs
.option abstol=1e-11 vntol=1e-5 chgtol=1e-15
.include benches/stim/noise_slow.pwl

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

* gaussian samples every 0.5 ns from 10 ns on, repeatable under the run's seed; the rms is chosen so that
* the noise at the comparator first stage matches the jitter bench's .noise total
vnoise noisy src dc 0 trrandom(2 0.5n 10n {noise_rms} 0)
.param noise_rms=1.7m

* source and common mode through 50 ohm
vcm cm 0 1.65
rsrc noisy inp 50
rcm cm inn 50

cout out 0 50f
carm arm 0 50f
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(out) v(xdut.cfpp) v(xdut.cfpn)
tran 50p 3.3u 0 200p
let out = v(out)
let ppd = v(xdut.cfpp) - v(xdut.cfpn)
set wr_singlescale
set wr_vecnames
wrdata noise.dat out ppd
.endc
.end
