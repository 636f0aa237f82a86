cfd_blr block testbench at tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include cfd_blr.spice
.option method=gear reltol=1e-4
.param supply=3.3

* restorer with its summing node loads and a comparator first stage stand-in (gain 2, 0.7 ns)
.subckt fixture vdd vss ib vref rp rn sp sn xp xn dif sense
xblr vdd vss ib vref sp sn xp xn rp rn cfd_blr
csp sp vss 0.3p
csn sn vss 0.3p
edif dif vss sp sn 1
exp xp0 vref sense vss 1
exn xn0 vref vss sense 1
rxp xp0 xp 2k
rxn xn0 xn 2k
cxp xp vss 0.23p
cxn xn vss 0.23p
.ends

* supplies and references
vdd vdd 0 {supply}
vddl vddl 0 {supply}
vss vss 0 0
vref vref 0 {supply-0.8}
vrp rp vref 0
vrn rn vref 0
iib 0 ib 10u
iibl 0 ibl 10u

* bench under test
xdut vdd vss ib vref rp rn sp sn xp xn dif dif fixture

* offset current into sp and out of sn
ioffp 0 sp 0
ioffn sn 0 0

* input step at 20 ns, 20 uA differential
istepp 0 sp pulse(0 10u 20n 100p 100p 1 2)
istepn sn 0 pulse(0 10u 20n 100p 100p 1 2)

* LSO pulse at 300 ns, 46 uA peak a side
vexp e0 0 exp(0 1 300n 1p 300.01n 40n)
rlso1 e0 e1 1k
clso1 e1 0 2.5p
elso1 e1b 0 e1 0 1
rlso2 e1b e2 1k
clso2 e2 0 2.5p
elso2 e2b 0 e2 0 1
rlso3 e2b e3 1k
clso3 e3 0 2.5p
glsop 0 sp e3 0 60u
glson sn 0 e3 0 60u

* loop break
* The integrator output shares its net with the correction gate inside the cell, so the loop is
* broken at the stand-in input instead, where the load is ideal. The inductor keeps the DC point.
xloop vddl vss ibl vref rp rn spl snl xpl xnl difl sensel fixture
isteplp 0 spl pulse(0 10u 20n 100p 100p 1 2)
istepln snl 0 pulse(0 10u 20n 100p 100p 1 2)
lbreak difl sensel 1e9
cinject sensel inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1

* supply current and DC error, rp = rn
op
let idd_ua = -i(vdd) * 1e6
let err_mv = 1e3 * (v(xp) - v(xn) - v(rp) + v(rn))
let vint = v(xdut.xblr.vint)
print idd_ua err_mv vint

* rp - rn = +40 mV and -40 mV
alter vrp dc = 20m
alter vrn dc = -20m
op
let err_pos40_mv = 1e3 * (v(xp) - v(xn) - v(rp) + v(rn))
let vint_pos40 = v(xdut.xblr.vint)
print err_pos40_mv vint_pos40
alter vrp dc = -20m
alter vrn dc = 20m
op
let err_neg40_mv = 1e3 * (v(xp) - v(xn) - v(rp) + v(rn))
let vint_neg40 = v(xdut.xblr.vint)
print err_neg40_mv vint_neg40
alter vrp dc = 0
alter vrn dc = 0

* 20 uA differential offset current
alter ioffp dc = 10u
alter ioffn dc = 10u
op
let err_offset_mv = 1e3 * (v(xp) - v(xn) - v(rp) + v(rn))
let vint_offset = v(xdut.xblr.vint)
print err_offset_mv vint_offset

* correction range, 60 uA a side of either sign
alter ioffp dc = 60u
alter ioffn dc = 60u
op
let err_range_pos_mv = 1e3 * (v(xp) - v(xn) - v(rp) + v(rn))
let vint_range_pos = v(xdut.xblr.vint)
print err_range_pos_mv vint_range_pos
alter ioffp dc = -60u
alter ioffn dc = -60u
op
let err_range_neg_mv = 1e3 * (v(xp) - v(xn) - v(rp) + v(rn))
let vint_range_neg = v(xdut.xblr.vint)
print err_range_neg_mv vint_range_neg
alter ioffp dc = 0
alter ioffn dc = 0

* loop gain at the stand-in input
ac dec 50 10k 10g
let loop = -v(difl) / v(sensel)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover_hz when loop_db = 0
meas ac phase_x find loop_phase when loop_db = 0
meas ac dc_gain_db find loop_db at = 10k
let pm_deg = 180 + phase_x
print crossover_hz pm_deg dc_gain_db

* step at 20 ns and LSO pulse at 300 ns
save xp xn e3 difl xdut.xblr.vint
tran 20p 700n
let vout = v(xp) - v(xn)
meas tran lso_peak max vout from = 300n to = 400n
meas tran lso_min min vout from = 300n to = 700n
meas tran lso_100 find vout at = 400n
meas tran lso_300 find vout at = 600n
meas tran open_peak max v(e3) from = 300n to = 400n
meas tran open_100 find v(e3) at = 400n
meas tran open_300 find v(e3) at = 600n
meas tran vint_max max xdut.xblr.vint from = 300n to = 700n
let lso_peak_mv = 1e3 * lso_peak
let lso_undershoot_pct = -100 * lso_min / lso_peak
let lso_100ns_pct = 100 * lso_100 / lso_peak
let lso_300ns_pct = 100 * lso_300 / lso_peak
let open_100ns_pct = 100 * open_100 / open_peak
let open_300ns_pct = 100 * open_300 / open_peak
print lso_peak_mv lso_undershoot_pct lso_100ns_pct lso_300ns_pct open_100ns_pct open_300ns_pct vint_max

* time constant
* The area under the restored step equals the open-loop step times tau whatever the sampling delay,
* so tau is taken from the area. A log fit of the decay after the peak reads short because of that delay.
meas tran step_base find vout at = 280n
meas tran step_area integ vout from = 20n to = 280n
meas tran open_before find v(difl) at = 19n
meas tran open_after find v(difl) at = 280n
let step_open_mv = 2e3 * (open_after - open_before)
let tau_ns = 1e9 * (step_area - step_base * 260n) / (2 * (open_after - open_before))
print step_open_mv tau_ns
.endc
.end
