cfd_bias block testbench at tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include cfd_bias.spice

x1 vdd 0 ibias ithr dsel b1 b2 b3 b4 b5 b6 vref thp thn g1 g2 cfd_bias
vdd vdd 0 3.3
iib vdd ibias 20u
ith vdd ithr 30u
vds dsel 0 0

* block bias pins held at a diode level
vb1 b1 0 0.9
vb2 b2 0 0.9
vb3 b3 0 0.9
vb4 b4 0 0.9
vb5 b5 0 0.9
vb6 b6 0 0.9
vg1 g1 0 0.9
vg2 g2 0 0.9
iload vref 0 0

.control
set num_threads=1
op
let idd_ua = -i(vdd) * 1e6
let ib_gm_ua = i(vb1) * 1e6
let ib_carm_ua = i(vb6) * 1e6
let vref_below_vdd = 3.3 - v(vref)
let th_fast_mv = (v(thp) - v(thn)) * 1e3
let ig_czc_ua = i(vg1) * 1e6
let ig_carm_ua = i(vg2) * 1e6
print idd_ua ib_gm_ua ib_carm_ua ig_czc_ua ig_carm_ua vref_below_vdd th_fast_mv v(ibias) v(ithr)

* vref against 20 uA of load either way
alter iload dc=20u
op
let vref_sink = v(vref)
set vsink = "$&vref_sink"
alter iload dc=-20u
op
let vref_kohm = (v(vref) - $vsink) / 40e-6 / 1e3
print vref_kohm

* slow range
alter iload dc=0
alter vds dc=3.3
op
let th_slow_mv = (v(thp) - v(thn)) * 1e3
print th_slow_mv
.endc
.end
