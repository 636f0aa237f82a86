window: a nominal channel started with its arming hold three sigma off either way runs a window at once, then arms only the lso pulse 15 % above the 30 mv threshold
.include spice/cfd_channel.spice
* 10 Gohm from every node to ground (0.33 nA at the supply) and up to 1000 iterations, so that the
* operating point of the nested loops and the nulls solves (with 1 Tohm and 100 it failed on some decks)
.option rshunt=1e10 itl1=1000
.include benches/stim/window.pwl

* win held low through the operating point, so that the 100 us timer has expired and a window starts at
* t = 0, and the arming hold forced 0.3 v either side of its zero-correction point (vdd / 3), about
* 22 mv at the arming comparator input, three sigma of the arming path's offset
.param side=-1
.ic v(xdut.xcore.win)=0 v(xdut.xcore.xblrarm.vnul)={vdd/3+0.3*side}

xdut vdd 0 inp inn ibias ithr dsel out arm cfd_channel
vdd vdd 0 {vdd}
vbias bsup 0 {vdd}
iibias bsup ibias 20u
iithr bsup ithr 30u
vdsel dsel 0 0

* source and common mode through 50 ohm
vcm cm 0 1.65
rsrc src inp 50
rcm cm inn 50

cout out 0 50f
carm arm 0 50f
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(arm) v(xdut.xcore.win) v(xdut.xcore.xblrarm.vnul)

alterparam side=-1
reset
tran 20p 1u 0 100p
let armout = v(arm)
let win = v(xdut.xcore.win)
let vnul = v(xdut.xcore.xblrarm.vnul)
wrdata window_low.dat armout win vnul

alterparam side=1
reset
tran 20p 1u 0 100p
let armout = v(arm)
let win = v(xdut.xcore.win)
let vnul = v(xdut.xcore.xblrarm.vnul)
wrdata window_high.dat armout win vnul
.endc
.end
