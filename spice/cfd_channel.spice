* gibra constant-fraction discriminator channel

* the loop nodes of both restorers are ports here, so that a testbench can break
* a loop at the comparator first-stage outputs with every block in place
.subckt cfd_core vdd vss inp inn ibias ithr dsel out arm cfpp cfpn cfxp cfxn arpp arpn arxp arxn

* bias, vref and threshold
xbias vdd vss ibias ithr dsel ib_gm ib_dly ib_rcf ib_rarm ib_czc ib_carm vref thp thn ig_czc ig_carm cfd_bias

* transconductor copies
xgm vdd vss inp inn ib_gm dsel dp dn up un armp armn cfd_gm

* delay and subtraction
xdelay vdd vss dsel ib_dly dp dn up un cfp cfn cfd_delay

* cf path
xblrcf vdd vss ib_rcf vref cfp cfn cfxp cfxn vref vref cfd_blr
xcmpcf vdd vss ib_czc ig_czc vdd cfp cfn cfpp cfpn zc zcb cfd_cmp

* arming path, baseline held at minus the threshold
xblrarm vdd vss ib_rarm vref armp armn arxp arxn thn thp cfd_blr
xcmparm vdd vss ib_carm ig_carm vss armp armn arpp arpn ar arb cfd_cmp

* arming latch
xarm vdd vss zc zcb ar arb out arm cfd_arm
.ends cfd_core

.subckt cfd_channel vdd vss inp inn ibias ithr dsel out arm
xcore vdd vss inp inn ibias ithr dsel out arm cfpp cfpn cfpp cfpn arpp arpn arpp arpn cfd_core
.ends cfd_channel
