cfd_delay alone: delay in each range, the subtraction and the stack margins
* benches/delay_block.py fills in the corner's header, the netlist, vdd, the CF rest level and the probes of the
* devices that it finds in the netlist, then runs this deck once for the corner.
.include {HEADER}
.include {NETLIST}

* vpeak is the input peak in mV and peakgain the peak of the unit pulse below, so the undelayed
* differential current peaks at 0.5 mS x vpeak (+/-92.5 uA a side at 370 mV) and the delay copy at twice that
.param supply={VDD} vcf={VCF} vpeak=370 range=0
.param tdecay=40n tpole=2.5n peakgain=0.76678
.param ton=5n
.param acdelay=0 acdirect=0
.param ipeak={0.5u*vpeak/peakgain}

vdd vdd 0 {supply}
vdsel dsel 0 {range*supply}
iib vdd ib 10u
x1 vdd 0 dsel ib dp dn up un cfp cfn cfd_delay

* the transconductor's mirror drains
cdp dp 0 50f
cdn dn 0 50f
cup up 0 30f
cun un 0 30f

* restorer loads: 4 kohm a side to the CF rest level that the channel's restorer gives at this corner
vref vref 0 {vcf}
rlp cfp vref 4k
rln cfn vref 4k
clp cfp 0 0.25p
cln cfn 0 0.25p

* unit pulse: exponential decay through three real poles
vstep step 0 pulse(0 1 {ton} 10p 10p 1 2)
chp step hp {tdecay/1k}
rhp hp 0 1k
e1 b1 0 hp 0 1
r1 b1 p1 1k
c1 p1 0 {tpole/1k}
e2 b2 0 p1 0 1
r2 b2 p2 1k
c2 p2 0 {tpole/1k}
e3 b3 0 p2 0 1
r3 b3 shape 1k
c3 shape 0 {tpole/1k}

* signal currents: the delay copy into dp/dn, the undelayed copy at half that into up/un
gdp 0 dp shape 0 {ipeak}
gdn dn 0 shape 0 {ipeak}
gun un 0 shape 0 {ipeak/2}
gup 0 up shape 0 {ipeak/2}

* small-signal drive for the delay and the subtraction
iadp 0 dp dc 0 ac {acdelay}
iadn dn 0 dc 0 ac {acdelay}
iaun un 0 dc 0 ac {acdirect}
iaup 0 up dc 0 ac {acdirect}

.option method=gear reltol=1e-4 abstol=1e-13

.control
set num_threads=1

* switch drive in the slow range, at rest
alterparam range=1
reset
op
* {VOV}
echo "result vov = $&vov"
destroy all

* stack margins at rest
alterparam range=0
reset
op
* {MARGINS}
echo "result mstack = $&mstack"
echo "result mlevel = $&mlevel"
echo "where mstack_rest = $mstack_at"
print v(dp) v(x1.s2p) v(x1.s3p) v(x1.s4p) v(x1.s5p) v(cfp) v(x1.g1) v(x1.g2) v(x1.g3) v(x1.g4) v(x1.g5)
destroy all

foreach rng 0 1
  if $rng = 0
    alterparam tdecay=40n
    alterparam tpole=2.5n
    alterparam peakgain=0.76678
    set name = fast
    set tstop = 60n
  else
    alterparam tdecay=300n
    alterparam tpole=5n
    alterparam peakgain=0.90745
    set name = slow
    set tstop = 90n
  end
  alterparam range=$rng

  * delay: low-frequency group delay of the delay path less that of the undelayed path, so that the
  * CF node's own pole drops out; gain: the two paths' magnitudes at 100 kHz
  alterparam acdelay=1
  alterparam acdirect=0
  reset
  ac lin 3 100k 2meg
  let hd = v(cfp) - v(cfn)
  let pd = cph(hd)
  let td = -pd[2]/(2*pi*2meg)
  let md = abs(hd[0])
  set tdelay = "$&td"
  set mdelay = "$&md"
  destroy all
  alterparam acdelay=0
  alterparam acdirect=1
  reset
  ac lin 3 100k 2meg
  let hu = v(cfn) - v(cfp)
  let pu = cph(hu)
  let chain = $tdelay + pu[2]/(2*pi*2meg)
  let gain = $mdelay/abs(hu[0])
  echo "result delay_$name = $&chain"
  echo "result gain_$name = $&gain"
  destroy all
  alterparam acdirect=0

  * the largest pulse, for the swing and the margins
  alterparam vpeak=370
  reset
  * {SAVES}
  tran 10p $tstop 0 50p
  let swp = vecmax(abs(v(cfp) - v(cfp)[0]))
  let swn = vecmax(abs(v(cfn) - v(cfn)[0]))
  let sw = swp
  if swn > swp
    let sw = swn
  end
  echo "result swing = $&sw"
* {MARGINS}
  echo "result mstack = $&mstack"
  echo "result mlevel = $&mlevel"
  echo "where mstack_$name = $mstack_at"
  destroy all
end
quit 0
.endc

.end
