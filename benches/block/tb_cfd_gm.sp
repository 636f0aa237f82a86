cfd_gm block testbench at tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include cfd_gm.spice

x1 vdd 0 inp inn ib dsel dp dn up un ap an cfd_gm
vdd vdd 0 3.3
iib vdd ib 10u
vip inp 0 dc 1.65
vin inn 0 dc 1.65
vdsel dsel 0 0

* outputs held at the levels of the nodes they feed
vdp dp 0 0.45
vdn dn 0 0.45
vup up 0 2.5
vun un 0 2.5
vap ap 0 2.5
van an 0 2.5

.control
set num_threads=1
op
let idd_ma = -i(vdd) * 1e3
let dc_error_dp_ua = i(vdp) * 1e6
let dc_error_up_ua = i(vup) * 1e6
let dc_error_ap_ua = i(vap) * 1e6
print idd_ma dc_error_dp_ua dc_error_up_ua dc_error_ap_ua

* transfer over +/-400 mV, signal current sourced into each node
dc vip 1.25 2.05 0.005
let delay_copy = i(vdp) - i(vdn)
let undelayed_copy = i(vup) - i(vun)
let arming_copy = i(vap) - i(van)
let gm_delay = deriv(delay_copy)
let gm_undelayed = deriv(undelayed_copy)
let gm_arming = deriv(arming_copy)
meas dc gm_delay_s find gm_delay at=1.65
meas dc gm_undelayed_s find gm_undelayed at=1.65
meas dc gm_arming_s find gm_arming at=1.65
meas dc undelayed_at_370 find undelayed_copy at=2.02
let compression_pct = 100 * (1 - undelayed_at_370 / (0.37 * gm_undelayed_s))
let ratio_delay = gm_delay_s / gm_undelayed_s
print compression_pct ratio_delay

* input pole-zero: undelayed copy against frequency in each range
alter vip ac=1
ac dec 20 1k 1g
let fast = mag(i(vup) - i(vun))
alter vdsel dc=3.3
ac dec 20 1k 1g
let slow = mag(i(vup) - i(vun))
let ratio = slow / ac1.fast
meas ac slow_dc_ratio find ratio at=1k
meas ac slow_ratio_1meg find ratio at=1meg
meas ac fast_droop find ac1.fast at=1k
meas ac fast_at_10meg find ac1.fast at=10meg
let fast_hf_ratio = fast_at_10meg / fast_droop
print slow_dc_ratio slow_ratio_1meg fast_hf_ratio
.endc
.end
