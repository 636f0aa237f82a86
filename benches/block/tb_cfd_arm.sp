cfd_arm block testbench at tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include cfd_arm.spice
.option method=gear reltol=1e-4

x1 vdd 0 zc zcb ar arb out arm cfd_arm
vdd vdd 0 3.3
cout out 0 50f
carm arm 0 50f

* arming before the crossing, disarm before 5 ns, then after 5 ns, then arming too late (no output)
vzc zc 0 pwl(0 0 11.9n 0 12.1n 3.3 20n 3.3 20.2n 0 51.9n 0 52.1n 3.3 60n 3.3 60.2n 0 99.9n 0 100.1n 3.3 110n 3.3 110.2n 0 130n 0 130.2n 3.3 131n 3.3 131.2n 0)
vzcb zcb 0 pwl(0 3.3 11.9n 3.3 12.1n 0 20n 0 20.2n 3.3 51.9n 3.3 52.1n 0 60n 0 60.2n 3.3 99.9n 3.3 100.1n 0 110n 0 110.2n 3.3 130n 3.3 130.2n 0 131n 0 131.2n 3.3)
var ar 0 pwl(0 0 9.9n 0 10.1n 3.3 14n 3.3 14.2n 0 49.9n 0 50.1n 3.3 70n 3.3 70.2n 0 100.9n 0 101.1n 3.3 105n 3.3 105.2n 0)
varb arb 0 pwl(0 3.3 9.9n 3.3 10.1n 0 14n 0 14.2n 3.3 49.9n 3.3 50.1n 0 70n 0 70.2n 3.3 100.9n 3.3 101.1n 0 105n 0 105.2n 3.3)

.control
set num_threads=1
tran 10p 150n
meas tran rise1 when v(out)=1.65 rise=1
meas tran fall1 when v(out)=1.65 fall=1
meas tran rise2 when v(out)=1.65 rise=2
meas tran fall2 when v(out)=1.65 fall=2
meas tran edges when v(out)=1.65 rise=LAST
let clock_to_out_ns = (rise1 - 12n) * 1e9
let hold_ns = (fall1 - rise1) * 1e9
let after_disarm_ns = (fall2 - 70.1n) * 1e9
print clock_to_out_ns hold_ns after_disarm_ns
.endc
.end
