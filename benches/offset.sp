offset: cf trip point against the restored baseline, and the arming threshold in both ranges, one mismatch sample
.include spice/cfd_channel.spice
* 1 Tohm from every node to ground (3 pA at the supply) so that the operating point of the nested loops solves
.option rshunt=1e12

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

* integrator holds, left open while the loops find their operating point
vhold hold 0 dc 0
rhold hold xdut.xcore.xblrcf.vint 1e12
vholdarm holdarm 0 dc 0
rholdarm holdarm xdut.xcore.xblrarm.vint 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* fast range: both loops frozen at their operating point, input swept across both trip points
op
let cf_base = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)
let threshold = v(xdut.xcore.thp) - v(xdut.xcore.thn)
let vint = v(xdut.xcore.xblrcf.vint)
let vintarm = v(xdut.xcore.xblrarm.vint)
let supply = v(vdd)
set supply = $&supply
print cf_base threshold > offset_base_fast.txt
alter vhold dc = $&vint
alter rhold resistance = 1
alter vholdarm dc = $&vintarm
alter rholdarm resistance = 1
dc vdiff -100m 100m 250u
let cf = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)
let zc = v(xdut.xcore.zc)
let ppd = v(xdut.arpp) - v(xdut.arpn)
let ar = v(xdut.xcore.ar)
let sweep = v(src) - v(cm)
wrdata offset_fast.dat sweep cf zc ppd ar

alter rhold resistance = 1e12
alter rholdarm resistance = 1e12
alter vdsel dc = $supply

* slow range: both loops frozen at their operating point, input swept across both trip points
op
let cf_base = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)
let threshold = v(xdut.xcore.thp) - v(xdut.xcore.thn)
let vint = v(xdut.xcore.xblrcf.vint)
let vintarm = v(xdut.xcore.xblrarm.vint)
let supply = v(vdd)
set supply = $&supply
print cf_base threshold > offset_base_slow.txt
alter vhold dc = $&vint
alter rhold resistance = 1
alter vholdarm dc = $&vintarm
alter rholdarm resistance = 1
* the slow-range input network passes 0.137 of the input at dc, so the input sweeps 7.3 times wider
* for the same range and steps at the gates
dc vdiff -730m 730m 1.825m
let cf = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)
let zc = v(xdut.xcore.zc)
let ppd = v(xdut.arpp) - v(xdut.arpn)
let ar = v(xdut.xcore.ar)
let sweep = v(src) - v(cm)
wrdata offset_slow.dat sweep cf zc ppd ar
.endc
.end
