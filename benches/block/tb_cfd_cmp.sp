cfd_cmp block testbench, tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cfd_cmp.spice
.temp 27
.option method=gear reltol=1e-4
.option sparse

.param vsup=3.3
.param vlow=-0.2 vhigh=0.4
.param k1=30e6 k2=300e6
.param t1=60n t2=160n t3=260n t4=360n

vdd vdd 0 {vsup}
vss vss 0 0
iib 0 ib 10u
iig 0 ig 23u
vhys hysb 0 {vsup}

* summing nodes at vdd - 0.8 V, 4 kohm per side
vcm cm 0 {vsup-0.8}
* ramps from -0.2 V at 30 and 300 uV/ps, then the same slopes from rest at zero
vdiff vdiff 0 dc 0 ac 1 pwl(
+ 0 0
+ {t1-50n} 0  {t1-30n} {vlow}  {t1} {vlow}  {t1+(vhigh-vlow)/k1} {vhigh}  {t1+30n} {vhigh}  {t1+40n} {vlow}
+ {t2} {vlow}  {t2+(vhigh-vlow)/k2} {vhigh}  {t2+30n} {vhigh}  {t2+40n} 0
+ {t3} 0  {t3+vhigh/k1} {vhigh}  {t3+30n} {vhigh}  {t3+40n} 0
+ {t4} 0  {t4+vhigh/k2} {vhigh}  {t4+30n} {vhigh} )
ep sp cm vdiff 0 0.5
en sn cm vdiff 0 -0.5
* source and restorer resistors are noiseless so that the noise run sees the first stage alone
rsp sp ap 4k noisy=0
rsn sn an 4k noisy=0
vmp ap inp 0
vmn an inn 0

x1 vdd vss ib ig hysb inp inn pp pn q qb cfd_cmp

* restorer sampling network and arming latch inputs
rfp pp fp 2k noisy=0
cfp fp 0 0.2p
cpp pp 0 20f
rfn pn fn 2k noisy=0
cfn fn 0 0.2p
cpn pn 0 20f
cq q 0 15f
cqb qb 0 15f

.control
set num_threads=1

* operating point
op
let idd = -i(vdd)
let vcm_out = (v(pp) + v(pn)) / 2
print v(ib) v(inp) v(inn) v(pp) v(pn) v(q) v(qb)
let idd_ma = idd * 1e3
let cm_below_vdd = v(vdd) - vcm_out
print idd_ma vcm_out cm_below_vdd

* first-stage transfer
dc vdiff -0.7 0.7 0.01
let vin = v(inp) - v(inn)
let vout = v(pp) - v(pn)
let gain_dc = deriv(vout) / deriv(vin)
meas dc gain_ss find gain_dc at=0
meas dc vout_pos find vout at=0.7
meas dc vout_neg find vout at=-0.7
meas dc vin_pos find vin at=0.7
meas dc vin_neg find vin at=-0.7
let gain_pos = vout_pos / vin_pos
let gain_neg = vout_neg / vin_neg
print gain_ss gain_pos gain_neg
let gain_keep = gain_ss
set gain = "$&gain_keep"

* trip points, quasi-static ramps up and down
dc vdiff -1m 1m 2u
let vin = v(inp) - v(inn)
meas dc trip_rise find vin when v(q)=1.65 rise=1
let trip_rise_uv = trip_rise * 1e6
set rise_uv = "$&trip_rise_uv"
dc vdiff 1m -1m -2u
let vin = v(inp) - v(inn)
meas dc trip_fall find vin when v(q)=1.65 fall=1
let trip_rise_uv = $rise_uv
let trip_fall_uv = trip_fall * 1e6
let hyst_uv = trip_rise_uv - trip_fall_uv
print trip_rise_uv trip_fall_uv hyst_uv

* arming connection: a third of the gain-stage current and the hysteresis pair on
alter iig dc=11.4u
alter vhys dc=0
dc vdiff -20m 20m 10u
let vin = v(inp) - v(inn)
meas dc q_start find v(q) at=-0.02
meas dc arm_rise find vin when v(q)=1.65 rise=1
let arm_rise_uv = arm_rise * 1e6
set arise_uv = "$&arm_rise_uv"
dc vdiff 20m -20m -10u
let vin = v(inp) - v(inn)
meas dc arm_fall find vin when v(q)=1.65 fall=1
let arm_rise_uv = $arise_uv
let arm_fall_uv = arm_fall * 1e6
let arm_hyst_uv = arm_rise_uv - arm_fall_uv
print arm_rise_uv arm_fall_uv arm_hyst_uv
alter iig dc=23u
alter vhys dc=3.3

* bandwidth and input capacitance
ac dec 40 1e5 1e10
let h = (v(pp) - v(pn)) / (v(inp) - v(inn))
let hm = mag(h)
meas ac h0 find hm at=1e5
let h3 = hm / h0
meas ac f3db when h3=0.7071 fall=1
let pole_ns = 1e9 / (2 * pi * f3db)
* differential input capacitance, half the difference of the input currents over the input difference
let ydiff = (i(vmp) - i(vmn)) / 2 / (v(inp) - v(inn))
let cdiff = imag(ydiff) / (2 * pi * frequency)
meas ac cin_diff find cdiff at=10e6
let cin_diff_ff = 1e15 * cin_diff
print pole_ns cin_diff_ff

* delays
tran 5p 410n 0 20p
let vin = v(inp) - v(inn)
meas tran tx1 when vin=0 rise=1 from=50n
meas tran tq1 when v(q)=1.65 rise=1 from=50n
meas tran tx2 when vin=0 rise=1 from=150n
meas tran tq2 when v(q)=1.65 rise=1 from=150n
meas tran tq3 when v(q)=1.65 rise=1 from=250n
meas tran tq4 when v(q)=1.65 rise=1 from=350n
let delay_30_ns = (tq1 - tx1) * 1e9
let delay_300_ns = (tq2 - tx2) * 1e9
* from rest the pins sit at exactly zero, so the delay counts from the start of the ramp
let delay_30_rest_ns = (tq3 - 260e-9) * 1e9
let delay_300_rest_ns = (tq4 - 360e-9) * 1e9
print delay_30_ns delay_300_ns delay_30_rest_ns delay_300_rest_ns

* first-stage noise
noise v(pp,pn) vdiff dec 20 1 1g
let vn_out_uv = onoise_total * 1e6
let vn_in_uv = vn_out_uv / $gain
print vn_out_uv vn_in_uv
.endc
.end
