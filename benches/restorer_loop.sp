restorer_loop: loop gain of both restorers by tian's double injection at the first-stage outputs
.include spice/cfd_channel.spice
* 1 Tohm from every node to ground (3 pA at the supply) so that the operating point of the nested loops solves
.option rshunt=1e12

xdut vdd 0 inp inn ibias ithr dsel out arm cfpp cfpn cfxp cfxn arpp arpn arxp arxn cfd_core
vdd vdd 0 {vdd}
vbias bsup 0 {vdd}
iibias bsup ibias 20u
iithr bsup ithr 30u
vdsel dsel 0 0

vcm cm 0 1.65
rsrc cm inp 50
rcm cm inn 50
cout out 0 50f
carm arm 0 50f

* differential series voltage and shunt current at each break
vtcfp cfxp cfpp dc 0 ac 0.5
vtcfn cfxn cfpn dc 0 ac 0.5 180
itcfp 0 cfxp dc 0 ac 0
itcfn cfxn 0 dc 0 ac 0
vtarp arxp arpp dc 0 ac 0
vtarn arxn arpn dc 0 ac 0 180
itarp 0 arxp dc 0 ac 0
itarn arxn 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* cf loop, voltage then current
ac dec 40 10k 10g
let v = v(cfxp) - v(cfxn)
let i = (i(vtcfp) - i(vtcfn)) / 2
let vre = real(v)
let vim = imag(v)
let ire = real(i)
let iim = imag(i)
wrdata loop_cf_v.dat vre vim ire iim
alter @vtcfp[acmag] = 0
alter @vtcfn[acmag] = 0
alter @itcfp[acmag] = 1
alter @itcfn[acmag] = 1
ac dec 40 10k 10g
let v = v(cfxp) - v(cfxn)
let i = (i(vtcfp) - i(vtcfn)) / 2
let vre = real(v)
let vim = imag(v)
let ire = real(i)
let iim = imag(i)
wrdata loop_cf_i.dat vre vim ire iim

* arming loop, voltage then current
alter @itcfp[acmag] = 0
alter @itcfn[acmag] = 0
alter @vtarp[acmag] = 0.5
alter @vtarn[acmag] = 0.5
ac dec 40 10k 10g
let v = v(arxp) - v(arxn)
let i = (i(vtarp) - i(vtarn)) / 2
let vre = real(v)
let vim = imag(v)
let ire = real(i)
let iim = imag(i)
wrdata loop_arm_v.dat vre vim ire iim
alter @vtarp[acmag] = 0
alter @vtarn[acmag] = 0
alter @itarp[acmag] = 1
alter @itarn[acmag] = 1
ac dec 40 10k 10g
let v = v(arxp) - v(arxn)
let i = (i(vtarp) - i(vtarn)) / 2
let vre = real(v)
let vim = imag(v)
let ire = real(i)
let iim = imag(i)
wrdata loop_arm_i.dat vre vim ire iim
.endc
.end
