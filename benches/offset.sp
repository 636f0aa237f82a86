offset: cf trip point against the restored baseline, and the arming threshold in both ranges, one mismatch sample
.include spice/cfd_channel.spice
* 10 Gohm from every node to ground (0.33 nA at the supply) and 1000 iterations a point, so that the
* operating points of the nested loops and the held sweeps solve on every sample (with 1 Tohm and 100
* iterations, 4 of 30 samples found none)
.option rshunt=1e10 itl1=1000

xdut vdd 0 inp inn ibias ithr dsel out arm cfd_channel
vdd vdd 0 {vdd}
vbias bsup 0 {vdd}
iibias bsup ibias 20u
iithr bsup ithr 30u
* dsel driven through the output resistance of a cmos driver
vdsel dseldrv 0 dc 0
rdsel dseldrv dsel 1k

* differential input around the common mode, through 50 ohm
vcm cm 0 1.65
vdiff src cm dc 0
rsrc src inp 50
rcm cm inn 50
cout out 0 50f
carm arm 0 50f

* integrator and null holds, left open while the loops find their operating point
vhold hold 0 dc 0
rhold hold xdut.xcore.xblrcf.vint 1e12
vholdarm holdarm 0 dc 0
rholdarm holdarm xdut.xcore.xblrarm.vint 1e12
vnul nulset 0 dc 0
rnul nulset xdut.xcore.xblrcf.vnul 1e12
vnularm nularmset 0 dc 0
rnularm nularmset xdut.xcore.xblrarm.vnul 1e12
vwin winset 0 dc {vdd}
rwin winset xdut.xcore.win 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* fast range. Both null loops are integrators, so their equilibria are DC solutions: the
* operating point with win held high nulls the cf path (quiet is high at rest) and the arming path
* at zero threshold. The arming null is then held and win held low, so that the threshold comes back
* after the nulled point, and the restorers settle to it. win is held rather than left free, because a
* channel at rest with win free has no DC state (its windows repeat). Every loop is frozen for the
* sweep, which passes through both trip points. It runs from zero up in 50 uV steps and from zero down,
* because the arming logic changes state between the two trip points, and larger steps there found no
* operating point on some samples.
alter rwin resistance = 1
op
let vnularm = v(xdut.xcore.xblrarm.vnul)
alter vnularm dc = $&vnularm
alter rnularm resistance = 1
alter vwin dc = 0
op
let cf_base = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)
let threshold = v(xdut.xcore.thp) - v(xdut.xcore.thn)
let vint = v(xdut.xcore.xblrcf.vint)
let vintarm = v(xdut.xcore.xblrarm.vint)
let vnul = v(xdut.xcore.xblrcf.vnul)
let supply = v(vdd)
set supply = $&supply
let null_cf = v(xdut.xcore.xblrcf.vnul) - v(xdut.xcore.xblrcf.vnref)
print cf_base threshold null_cf > offset_base_fast.txt
alter vhold dc = $&vint
alter rhold resistance = 1
alter vholdarm dc = $&vintarm
alter rholdarm resistance = 1
alter vnul dc = $&vnul
alter rnul resistance = 1
dc vdiff 0 50m 50u
let cf = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)
let zc = v(xdut.xcore.zc)
let ppd = v(xdut.arpp) - v(xdut.arpn)
let ar = v(xdut.xcore.ar)
let sweep = v(src) - v(cm)
wrdata offset_fast_up.dat sweep cf zc ppd ar
dc vdiff 0 -20m -250u
let cf = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)
let zc = v(xdut.xcore.zc)
let ppd = v(xdut.arpp) - v(xdut.arpn)
let ar = v(xdut.xcore.ar)
let sweep = v(src) - v(cm)
wrdata offset_fast_down.dat sweep cf zc ppd ar

alter rhold resistance = 1e12
alter rholdarm resistance = 1e12
alter rnul resistance = 1e12
alter rnularm resistance = 1e12
alter vdsel dc = $supply

* slow range, as the fast one
alter vwin dc = $supply
alter rwin resistance = 1
op
let vnularm = v(xdut.xcore.xblrarm.vnul)
alter vnularm dc = $&vnularm
alter rnularm resistance = 1
alter vwin dc = 0
op
let cf_base = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)
let threshold = v(xdut.xcore.thp) - v(xdut.xcore.thn)
let vint = v(xdut.xcore.xblrcf.vint)
let vintarm = v(xdut.xcore.xblrarm.vint)
let vnul = v(xdut.xcore.xblrcf.vnul)
let supply = v(vdd)
set supply = $&supply
let null_cf = v(xdut.xcore.xblrcf.vnul) - v(xdut.xcore.xblrcf.vnref)
print cf_base threshold null_cf > offset_base_slow.txt
alter vhold dc = $&vint
alter rhold resistance = 1
alter vholdarm dc = $&vintarm
alter rholdarm resistance = 1
alter vnul dc = $&vnul
alter rnul resistance = 1
dc vdiff 0 50m 50u
let cf = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)
let zc = v(xdut.xcore.zc)
let ppd = v(xdut.arpp) - v(xdut.arpn)
let ar = v(xdut.xcore.ar)
let sweep = v(src) - v(cm)
wrdata offset_slow_up.dat sweep cf zc ppd ar
dc vdiff 0 -20m -250u
let cf = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)
let zc = v(xdut.xcore.zc)
let ppd = v(xdut.arpp) - v(xdut.arpn)
let ar = v(xdut.xcore.ar)
let sweep = v(src) - v(cm)
wrdata offset_slow_down.dat sweep cf zc ppd ar
.endc
.end
