cfd_delay block testbench, fast and slow range at tt

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include cfd_delay.spice

* vpeak is the input peak in mV and peakgain the peak of the unit pulse below,
* so the undelayed differential current peaks at 0.5 mS x vpeak
.param supply=3.3 vpeak=100 range=0
.param tdecay=40n tpole=2.5n peakgain=0.76678
.param ton=5n
.param acdelay=0 acdirect=0
.param ipeak={0.5u*vpeak/peakgain}

vdd vdd 0 {supply}
vss vss 0 0
vref vref 0 {supply-0.8}
vdsel dsel 0 {range*supply}
iib vdd ib 10u

x1 vdd vss dsel ib dp dn up un cfp cfn cfd_delay

* gm mirror drains
cdp dp 0 50f
cdn dn 0 50f
cup up 0 30f
cun un 0 30f

* restorer loads and comparator input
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

* signal-only current sources, delay copy at twice the undelayed copy
gdp 0 dp shape 0 {ipeak}
gdn dn 0 shape 0 {ipeak}
gup 0 up shape 0 {ipeak/2}
gun un 0 shape 0 {ipeak/2}

* small-signal drive for the chain delay
iadp 0 dp dc 0 ac {acdelay}
iadn dn 0 dc 0 ac {acdelay}
iaup 0 up dc 0 ac {acdirect}
iaun un 0 dc 0 ac {acdirect}

.option method=gear reltol=1e-4 abstol=1e-13
.save v(cfp) v(cfn) v(dp) v(vref) i(vdd)

.control
set num_threads=1

* operating point
op
let idd = -i(vdd)
let vin = v(dp)
echo "chain_input_v = $&vin"
let vcf = v(cfp)
echo "cf_dc_v = $&vcf"
let icf = (v(cfp) - v(vref))/4k
echo "cf_dc_offset_current = $&icf"
let idd_ma = idd*1e3
echo "supply_current_ma = $&idd_ma"

* saturation margins
let worst = 10
foreach side p n
  foreach dev xms1 xms2 xms3 xms4 xms5 xmk
    set path = n.x1.$dev$side
    let margin = @{$path}.nsg13_hv_nmos[vds] - @{$path}.nsg13_hv_nmos[vdss]
    echo "margin_$dev$side = $&margin"
    if margin < worst
      let worst = margin
    end
  end
  set path = n.x1.xmp$side
  let margin = abs(@{$path}.nsg13_hv_pmos[vds]) - @{$path}.nsg13_hv_pmos[vdss]
  echo "margin_xmp$side = $&margin"
end
echo "margin_min = $&worst"

* both ranges, two amplitudes each
foreach rng 0 1
  if $rng = 0
    alterparam tdecay=40n
    alterparam tpole=2.5n
    alterparam peakgain=0.76678
    set name = fast_
    set wname = walk_fast_ps
    set dname = chain_delay_fast_ns
    set tstop = 50n
  else
    alterparam tdecay=300n
    alterparam tpole=5n
    alterparam peakgain=0.90745
    set name = slow_
    set wname = walk_slow_ps
    set dname = chain_delay_slow_ns
    set tstop = 80n
  end
  alterparam range=$rng

  * chain delay as the low-frequency group delay of the delay path less that
  * of the undelayed path, so the CF node pole drops out
  alterparam acdelay=1
  alterparam acdirect=0
  reset
  ac lin 1 2meg 2meg
  let tdelay = -cph(v(cfp) - v(cfn))/(2*pi*2meg)
  set tdelay = "$&tdelay"
  destroy all
  alterparam acdelay=0
  alterparam acdirect=1
  reset
  ac lin 1 2meg 2meg
  let chain = ($tdelay + cph(v(cfn) - v(cfp))/(2*pi*2meg))*1e9
  echo "$dname = $&chain"
  destroy all
  alterparam acdirect=0

  foreach amp 100 370
    alterparam vpeak=$amp
    reset
    tran 5p $tstop 0 10p
    let cf = v(cfp) - v(cfn)

    * zero crossing taken on the rising edge after the negative lobe
    meas tran cfmin min cf
    let half = cfmin/2
    meas tran tneg when cf=$&half fall=1
    meas tran tzc when cf=0 rise=1 td=$&tneg
    meas tran cfpk max cf from=$&tneg to=$tstop
    let zc = (tzc - 5n)*1e9
    echo "zc_$name$amp = $&zc ns"
    echo "cf_peak_$name$amp = $&cfpk V"
    echo "cf_neg_$name$amp = $&cfmin V"
    if $amp = 100
      set tsmall = "$&tzc"
    else
      let walk = (tzc - $tsmall)*1e12
      echo "$wname = $&walk"
    end
    destroy all
  end
end
.endc

.end
