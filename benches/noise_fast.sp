noise_fast: lso pulses of 15, 100 and 370 mv with seeded input noise, outputs counted
.include spice/cfd_channel.spice
* 1 Tohm from every node to ground (3 pA at the supply) so that the operating point of the nested loops solves
.option rshunt=1e12
.include benches/stim/noise_fast.pwl

xdut vdd 0 inp inn ibias ithr dsel out arm cfd_channel
vdd vdd 0 {vdd}
vbias bsup 0 {vdd}
iibias bsup ibias 20u
iithr bsup ithr 30u
vdsel dsel 0 0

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
tran 20p 1.2u 0 100p
let out = v(out)
let ppd = v(xdut.cfpp) - v(xdut.cfpn)
set wr_singlescale
set wr_vecnames
wrdata noise.dat out ppd
.endc
.end
