rate_bgo: 10 mc/s periodic bgo trains of 100, 185 and 370 mv, slow range, one channel each
.include spice/cfd_channel.spice
* 1 Tohm from every node to ground (3 pA at the supply) so that the operating point of the nested loops solves
.option rshunt=1e12
.option abstol=1e-11 vntol=1e-5 chgtol=1e-15
.include benches/stim/rate_bgo_100.pwl
.include benches/stim/rate_bgo_185.pwl
.include benches/stim/rate_bgo_370.pwl

vdd vdd 0 {vdd}
vbias bsup 0 {vdd}
vdsel dseldrv 0 {vdd}
rdsel dseldrv dsel 1k
.nodeset v(dsel)={vdd}
vcm cm 0 1.65

* one channel a train, each with its own bias pins, source and loads
xa vdd 0 ina inna ibiasa ithra dsel outa arma cfd_channel
iibiasa bsup ibiasa 20u
iithra bsup ithra 30u
rsrca src100 ina 50
rcma cm inna 50
couta outa 0 50f
carma arma 0 50f

xb vdd 0 inb innb ibiasb ithrb dsel outb armb cfd_channel
iibiasb bsup ibiasb 20u
iithrb bsup ithrb 30u
rsrcb src185 inb 50
rcmb cm innb 50
coutb outb 0 50f
carmb armb 0 50f

xc vdd 0 inc innc ibiasc ithrc dsel outc armc cfd_channel
iibiasc bsup ibiasc 20u
iithrc bsup ithrc 30u
rsrcc src370 inc 50
rcmc cm innc 50
coutc outc 0 50f
carmc armc 0 50f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(outa) v(outb) v(outc) v(arma) v(armb) v(armc) v(xa.xcore.cfp) v(xa.xcore.cfn) v(xc.xcore.cfp) v(xc.xcore.cfn)
tran 50p 2.3u 0 200p
let out_100 = v(outa)
let out_185 = v(outb)
let out_370 = v(outc)
let arm_100 = v(arma)
let arm_185 = v(armb)
let arm_370 = v(armc)
let cf_100 = v(xa.xcore.cfp) - v(xa.xcore.cfn)
let cf_370 = v(xc.xcore.cfp) - v(xc.xcore.cfn)
set wr_singlescale
set wr_vecnames
wrdata rate_bgo.dat out_100 out_185 out_370 arm_100 arm_185 arm_370 cf_100 cf_370
.endc
.end
