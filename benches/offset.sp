offset: trip point of the cf comparator against the restored baseline, one mismatch sample
.include spice/cfd_channel.spice

xdut vdd 0 inp inn ibias ithr dsel out arm cfd_channel
vdd vdd 0 {vdd}
vbias bsup 0 {vdd}
iibias bsup ibias 20u
iithr bsup ithr 30u
vdsel dsel 0 0

* differential input around the common mode, through 50 ohm
vcm cm 0 1.65
vdiff src cm dc 0
rsrc src inp 50
rcm cm inn 50
cout out 0 50f
carm arm 0 50f

* integrator hold, left open while the loop finds its operating point
vhold hold 0 dc 0
rhold hold xdut.xcore.xblrcf.vint 1e12

.control
set num_threads=1
op
let cf_base = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)
let vint = v(xdut.xcore.xblrcf.vint)
print cf_base > offset_base.txt

* freeze the loop at its operating point, then sweep the input across the trip point
alter vhold dc = $&vint
alter rhold resistance = 1
dc vdiff -100m 100m 50u
let cf = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)
let zc = v(xdut.xcore.zc)
let sweep = v(src) - v(cm)
set wr_singlescale
set wr_vecnames
wrdata offset.dat sweep cf zc
.endc
.end
