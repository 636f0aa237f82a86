v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -240 0 0 {name=MN0 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -600 0 0 {name=MP0 l=2u w=6u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -240 0 0 {name=MN1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -600 0 0 {name=MP1 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -600 0 0 {name=MP2 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -600 0 0 {name=MP3 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -600 0 0 {name=MP4 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -600 0 0 {name=MP5 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -600 0 0 {name=MP6 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2740 -600 0 0 {name=RV w=0.5u l=170u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 -240 0 0 {name=MN2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 -600 0 0 {name=MP7 l=2u w=6u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 -420 0 0 {name=MF l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3440 -420 0 0 {name=CV model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 -600 0 0 {name=MPB2 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3760 -240 0 0 {name=MB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 -380 0 0 {name=MB2 l=0.45u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4120 -240 0 0 {name=RB w=1u l=36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 -600 0 0 {name=MPB1 l=2u w=2u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4440 -600 0 0 {name=MPB3 l=2u w=2u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4780 -600 0 0 {name=MPB4 l=2u w=2u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 740 0 0 {name=MT0 l=2u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 100 0 0 {name=MT2 l=2u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 740 0 0 {name=MT1 l=2u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 390 0 0 {name=MI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 510 0 0 {name=MI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 100 0 0 {name=MTP4 l=2u w=4.31u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 290 2 1 {name=SWP4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 610 0 0 {name=SWN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 740 0 0 {name=MTN4 l=2u w=2.155u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 100 0 0 {name=MTP5 l=2u w=4.31u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 290 2 1 {name=SWP5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 610 0 0 {name=SWN5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 740 0 0 {name=MTN5 l=2u w=2.155u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 100 0 0 {name=MTP1 l=2u w=3.26u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 740 0 0 {name=MTN1 l=2u w=1.63u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 100 0 0 {name=MTP2 l=2u w=3.26u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 740 0 0 {name=MTN2 l=2u w=1.63u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 100 0 0 {name=MTP3 l=2u w=3.26u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 740 0 0 {name=MTN3 l=2u w=1.63u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2700 410 0 0 {name=RTP w=2u l=3.94u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2700 500 0 0 {name=RTN w=2u l=3.94u model=rppd body=vss spiceprefix=X b=0 m=1}
N -150 -300 20 -300 {}
N 20 -300 20 -270 {}
N -20 -240 -20 -290 {}
N -20 -290 20 -290 {}
N 360 -570 360 -530 {}
N 360 -530 360 -270 {}
N 320 -600 320 -550 {}
N 320 -550 360 -550 {}
N 700 -570 700 -470 {}
N 700 -470 740 -470 {}
N 1040 -570 1040 -470 {}
N 1040 -470 1080 -470 {}
N 1380 -570 1380 -470 {}
N 1380 -470 1420 -470 {}
N 1720 -570 1720 -470 {}
N 1720 -470 1760 -470 {}
N 2060 -570 2060 -470 {}
N 2060 -470 2100 -470 {}
N 2400 -570 2400 -470 {}
N 2400 -470 2440 -470 {}
N 2740 -630 2740 -700 {}
N 2740 -570 2740 -420 {}
N 2740 -420 2740 -270 {}
N 2740 -420 3040 -420 {}
N 3080 -570 3080 -500 {}
N 3080 -500 3080 -450 {}
N 3080 -500 3440 -500 {}
N 3440 -500 3520 -500 {}
N 3440 -500 3440 -450 {}
N 3440 -390 3440 -150 {}
N 3080 -390 3080 -150 {}
N 3780 -570 3780 -380 {}
N 3780 -380 3780 -270 {}
N 3740 -240 3740 -290 {}
N 3740 -290 3780 -290 {}
N 3780 -380 4080 -380 {}
N 4120 -350 4120 -270 {}
N 4120 -210 4120 -150 {}
N 4120 -570 4120 -510 {}
N 4120 -510 4120 -410 {}
N 4080 -600 4080 -550 {}
N 4080 -550 4120 -550 {}
N 4460 -570 4460 -470 {}
N 4460 -470 4500 -470 {}
N 4800 -570 4800 -470 {}
N 4800 -470 4840 -470 {}
N 4420 -600 4420 -510 {}
N 4120 -510 4420 -510 {}
N 4760 -600 4760 -510 {}
N 4420 -510 4760 -510 {}
N 660 -600 660 -530 {}
N 360 -530 660 -530 {}
N 1000 -600 1000 -530 {}
N 660 -530 1000 -530 {}
N 1340 -600 1340 -530 {}
N 1000 -530 1340 -530 {}
N 1680 -600 1680 -530 {}
N 1340 -530 1680 -530 {}
N 2020 -600 2020 -530 {}
N 1680 -530 2020 -530 {}
N 2360 -600 2360 -530 {}
N 2020 -530 2360 -530 {}
N 3040 -600 3040 -530 {}
N 2360 -530 3040 -530 {}
N 3740 -600 3740 -530 {}
N 3040 -530 3740 -530 {}
N -20 -240 -20 -180 {}
N 320 -240 320 -180 {}
N -20 -180 320 -180 {}
N 2700 -240 2700 -180 {}
N 320 -180 2700 -180 {}
N 360 -630 360 -700 {}
N 700 -630 700 -700 {}
N 1040 -630 1040 -700 {}
N 1380 -630 1380 -700 {}
N 1720 -630 1720 -700 {}
N 2060 -630 2060 -700 {}
N 2400 -630 2400 -700 {}
N 3080 -630 3080 -700 {}
N 3780 -630 3780 -700 {}
N 4120 -630 4120 -700 {}
N 4460 -630 4460 -700 {}
N 4800 -630 4800 -700 {}
N 20 -210 20 -150 {}
N 360 -210 360 -150 {}
N 2740 -210 2740 -150 {}
N 3780 -210 3780 -150 {}
N -150 -700 4800 -700 {}
N -150 -150 4120 -150 {}
N -150 650 20 650 {}
N 20 650 20 710 {}
N -20 740 -20 680 {}
N -20 680 20 680 {}
N 360 130 360 170 {}
N 360 170 360 710 {}
N 320 100 320 150 {}
N 320 150 360 150 {}
N 660 390 660 450 {}
N 660 450 660 510 {}
N 560 450 660 450 {}
N 700 420 700 450 {}
N 700 450 700 480 {}
N 700 450 760 450 {}
N 760 450 760 660 {}
N 1040 130 1040 260 {}
N 1040 320 1040 350 {}
N 1040 580 1040 560 {}
N 1040 640 1040 710 {}
N 1380 130 1380 260 {}
N 1380 320 1380 350 {}
N 1380 580 1380 560 {}
N 1380 640 1380 710 {}
N 660 390 660 200 {}
N 1000 290 1000 200 {}
N 660 200 1000 200 {}
N 1340 290 1340 200 {}
N 1000 200 1340 200 {}
N 1000 610 1000 660 {}
N 760 660 1000 660 {}
N 1340 610 1340 660 {}
N 1000 660 1340 660 {}
N 1720 130 1720 350 {}
N 1720 710 1720 560 {}
N 2060 130 2060 350 {}
N 2060 710 2060 560 {}
N 2400 130 2400 350 {}
N 2400 710 2400 560 {}
N 1040 350 2700 350 {}
N 2700 350 2780 350 {}
N 1040 560 2700 560 {}
N 2700 560 2780 560 {}
N 2700 350 2700 380 {}
N 2700 440 2700 455 {}
N 2700 455 2700 470 {}
N 2700 530 2700 560 {}
N 2700 455 2640 455 {}
N 1000 100 1000 170 {}
N 360 170 1000 170 {}
N 1340 100 1340 170 {}
N 1000 170 1340 170 {}
N 1680 100 1680 170 {}
N 1340 170 1680 170 {}
N 2020 100 2020 170 {}
N 1680 170 2020 170 {}
N 2360 100 2360 170 {}
N 2020 170 2360 170 {}
N -20 740 -20 800 {}
N 320 740 320 800 {}
N -20 800 320 800 {}
N 1000 740 1000 800 {}
N 320 800 1000 800 {}
N 1340 740 1340 800 {}
N 1000 800 1340 800 {}
N 1680 740 1680 800 {}
N 1340 800 1680 800 {}
N 2020 740 2020 800 {}
N 1680 800 2020 800 {}
N 2360 740 2360 800 {}
N 2020 800 2360 800 {}
N 360 70 360 0 {}
N 1040 70 1040 0 {}
N 1380 70 1380 0 {}
N 1720 70 1720 0 {}
N 2060 70 2060 0 {}
N 2400 70 2400 0 {}
N 20 770 20 830 {}
N 360 770 360 830 {}
N 1040 770 1040 830 {}
N 1380 770 1380 830 {}
N 1720 770 1720 830 {}
N 2060 770 2060 830 {}
N 2400 770 2400 830 {}
N -150 0 2400 0 {}
N -150 830 2400 830 {}
N 20 -240 20 -210 {}
N 360 -600 360 -630 {}
N 360 -240 360 -210 {}
N 700 -600 700 -630 {}
N 1040 -600 1040 -630 {}
N 1380 -600 1380 -630 {}
N 1720 -600 1720 -630 {}
N 2060 -600 2060 -630 {}
N 2400 -600 2400 -630 {}
N 2740 -240 2740 -210 {}
N 3080 -600 3080 -630 {}
N 3080 -420 3130 -420 {}
N 3780 -600 3780 -630 {}
N 3780 -240 3780 -210 {}
N 4120 -380 4170 -380 {}
N 4120 -600 4120 -630 {}
N 4460 -600 4460 -630 {}
N 4800 -600 4800 -630 {}
N 20 740 20 770 {}
N 360 100 360 70 {}
N 360 740 360 770 {}
N 700 390 700 360 {}
N 700 510 700 540 {}
N 1040 100 1040 70 {}
N 1040 290 1090 290 {}
N 1040 610 1090 610 {}
N 1040 740 1040 770 {}
N 1380 100 1380 70 {}
N 1380 290 1430 290 {}
N 1380 610 1430 610 {}
N 1380 740 1380 770 {}
N 1720 100 1720 70 {}
N 1720 740 1720 770 {}
N 2060 100 2060 70 {}
N 2060 740 2060 770 {}
N 2400 100 2400 70 {}
N 2400 740 2400 770 {}
C {ipin.sym} -150 -300 0 0 {name=p1 lab=ibias}
C {opin.sym} 740 -470 0 0 {name=p2 lab=ib_gm}
C {opin.sym} 1080 -470 0 0 {name=p3 lab=ib_dly}
C {opin.sym} 1420 -470 0 0 {name=p4 lab=ib_rcf}
C {opin.sym} 1760 -470 0 0 {name=p5 lab=ib_rarm}
C {opin.sym} 2100 -470 0 0 {name=p6 lab=ib_czc}
C {opin.sym} 2440 -470 0 0 {name=p7 lab=ib_carm}
C {opin.sym} 3520 -500 0 0 {name=p8 lab=vref}
C {opin.sym} 4500 -470 0 0 {name=p9 lab=ig_czc}
C {opin.sym} 4840 -470 0 0 {name=p10 lab=ig_carm}
C {iopin.sym} -150 -700 2 0 {name=p11 lab=vdd}
C {iopin.sym} -150 -150 2 0 {name=p12 lab=vss}
C {ipin.sym} -150 650 0 0 {name=p13 lab=ithr}
C {ipin.sym} 560 450 0 0 {name=p14 lab=dsel}
C {lab_pin.sym} 700 360 3 1 {name=l1 lab=vdd}
C {lab_pin.sym} 700 540 1 1 {name=l2 lab=vss}
C {opin.sym} 2780 350 0 0 {name=p15 lab=thp}
C {opin.sym} 2780 560 0 0 {name=p16 lab=thn}
C {lab_pin.sym} 2640 455 0 0 {name=l3 lab=vref}
C {lab_pin.sym} -150 0 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -150 830 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 3130 -420 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 4170 -380 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 1090 290 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 1090 610 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1430 290 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1430 610 0 1 {name=l11 lab=vss}
C {lab_wire.sym} 1040 235 1 0 {name=l12 lab=tp4}
C {lab_wire.sym} 1380 235 1 0 {name=l13 lab=tp5}
C {lab_wire.sym} 1040 685 1 0 {name=l14 lab=tn4}
C {lab_wire.sym} 1380 685 1 0 {name=l15 lab=tn5}
C {lab_wire.sym} 3390 -530 0 0 {name=l16 lab=pbias}
C {lab_wire.sym} 2890 -420 0 0 {name=l17 lab=vlevel}
C {lab_wire.sym} 3930 -380 0 0 {name=l18 lab=bn}
C {lab_wire.sym} 4590 -510 0 0 {name=l19 lab=bp}
C {lab_wire.sym} 4120 -310 1 0 {name=l20 lab=bs}
C {lab_wire.sym} 680 170 0 0 {name=l21 lab=tpbias}
C {lab_wire.sym} 1170 660 0 0 {name=l22 lab=dselb}
T {10/2: ibias pin near 0.9 V at 20
uA} 120 -268 0 0 0.2 0.2 {}
T {two 6/2 units: pmos master, 20
uA, long for output resistance} 460 -628 0 0 0.2 0.2 {}
T {10/2: copies ibias into the pmos
diode} 460 -268 0 0 0.2 0.2 {}
T {6/2: one unit of MP0, 10 uA} 800 -628 0 0 0.2 0.2 {}
T {6/2: one unit of MP0, 10 uA} 1140 -628 0 0 0.2 0.2 {}
T {6/2: one unit of MP0, 10 uA} 1480 -628 0 0 0.2 0.2 {}
T {6/2: one unit of MP0, 10 uA} 1820 -628 0 0 0.2 0.2 {}
T {6/2: one unit of MP0, 10 uA} 2160 -628 0 0 0.2 0.2 {}
T {6/2: one unit of MP0, 10 uA} 2500 -628 0 0 0.2 0.2 {}
T {about 85 kohm: vlevel sits
1.75 V below vdd at 20 uA} 2865 -625 0 0 0.2 0.2 {}
T {10/2: 20 uA through RV} 2840 -268 0 0 0.2 0.2 {}
T {four 6/2 units: 40 uA follower
bias} 3180 -628 0 0 0.2 0.2 {}
T {40/0.45: follower, about 1.9
kohm at 40 uA} 3180 -448 0 0 0.2 0.2 {}
T {0.6 pF: holds vref against load
steps} 3565 -445 0 0 0.2 0.2 {}
T {6/2 unit of the ibias master, 10
uA into MB1; closing the loop
through MPB1 tracked better but
left the channel operating point
unsolved at ss_cold} 3880 -628 0 0 0.2 0.2 {}
T {2/0.45 diode on 10 uA, at the
current density of the
comparator gain pairs} 3880 -268 0 0 0.2 0.2 {}
T {four units with RB in the
source: the output rises as gm
or RB falls, so comparator gains
follow the rppd loads} 4220 -408 0 0 0.2 0.2 {}
T {about 9.4 kohm: 11 uA at tt} 4245 -265 0 0 0.2 0.2 {}
T {three 2/2 units, the output
diode} 4220 -628 0 0 0.2 0.2 {}
T {six units: 20 uA for the timing
comparator} 4560 -628 0 0 0.2 0.2 {}
T {five units: at three the arming
threshold rose above 34.5 mV at
ss_hot, at six the supply
current passed 5 mA} 4900 -628 0 0 0.2 0.2 {}
T {five 2/2 units: ithr pin near 1
V at 30 uA} 120 712 0 0 0.2 0.2 {}
T {five 4/2 units: pmos master for
the threshold} 460 72 0 0 0.2 0.2 {}
T {five units: ithr into the pmos
side} 460 712 0 0 0.2 0.2 {}
T {dsel inverter} 800 362 0 0 0.2 0.2 {}
T {dsel inverter} 800 482 0 0 0.2 0.2 {}
T {4.31/2: fast-range unit at 1.08
of a unit, as MTN4} 1140 72 0 0 0.2 0.2 {}
T {4/0.45: as SWN4} 1140 262 0 0 0.2 0.2 {}
T {2/0.45: series with a current
source, r_on is harmless} 1140 582 0 0 0.2 0.2 {}
T {2.155/2: fast-range unit at 1.08
of a unit, so the fast threshold
takes 4.6 units, centred over
the corners on a 1 mV scan} 1140 712 0 0 0.2 0.2 {}
T {4.31/2: fast-range unit at 1.08
of a unit, as MTN4} 1480 72 0 0 0.2 0.2 {}
T {4/0.45: as SWN4} 1480 262 0 0 0.2 0.2 {}
T {2/0.45: as SWN4} 1480 582 0 0 0.2 0.2 {}
T {2.155/2: fast-range unit at 1.08
of a unit, so the fast threshold
takes 4.6 units, centred over
the corners on a 1 mV scan} 1480 712 0 0 0.2 0.2 {}
T {3.26/2: 0.815 of a fifth of ithr} 1820 72 0 0 0.2 0.2 {}
T {1.63/2: 0.815 of a fifth of ithr,
so the slow threshold takes 2.45
units, centred over the corners
on a 1 mV scan of the slow-range
input network's arming peak} 1820 712 0 0 0.2 0.2 {}
T {3.26/2: 0.815 of a fifth of ithr} 2160 72 0 0 0.2 0.2 {}
T {1.8/2: as MTN1} 2160 712 0 0 0.2 0.2 {}
T {3.26/2: 0.815 of a fifth of ithr} 2500 72 0 0 0.2 0.2 {}
T {1.8/2: as MTN1} 2500 712 0 0 0.2 0.2 {}
T {546 ohm: node threshold 0.565 x
1 mV/uA times first-stage gain
1.97, halved} 2825 382 0 0 0.2 0.2 {}
T {546 ohm: as RTP} 2825 472 0 0 0.2 0.2 {}
