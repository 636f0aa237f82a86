v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {10/2: ibias pin near 0.9 V at 20 uA} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MN1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
T {10/2: copies ibias into the PMOS diode} 60 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MP0 l=2u w=6u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=pbias}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
T {two 6/2 units: PMOS master, 20 uA, long for output resistance} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MP1 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 540 30 0 1 {name=l15 lab=ib_gm}
C {lab_pin.sym} 540 0 0 1 {name=l16 lab=vdd}
T {6/2: one unit of MP0, 10 uA} 580 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 160 0 0 {name=MP2 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 500 160 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 540 190 0 1 {name=l19 lab=ib_dly}
C {lab_pin.sym} 540 160 0 1 {name=l20 lab=vdd}
T {6/2: one unit of MP0, 10 uA} 580 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 320 0 0 {name=MP3 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 500 320 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 540 350 0 1 {name=l23 lab=ib_rcf}
C {lab_pin.sym} 540 320 0 1 {name=l24 lab=vdd}
T {6/2: one unit of MP0, 10 uA} 580 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 480 0 0 {name=MP4 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 500 480 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 540 510 0 1 {name=l27 lab=ib_rarm}
C {lab_pin.sym} 540 480 0 1 {name=l28 lab=vdd}
T {6/2: one unit of MP0, 10 uA} 580 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 640 0 0 {name=MP5 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 610 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 500 640 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 540 670 0 1 {name=l31 lab=ib_czc}
C {lab_pin.sym} 540 640 0 1 {name=l32 lab=vdd}
T {6/2: one unit of MP0, 10 uA} 580 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 800 0 0 {name=MP6 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 500 800 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 540 830 0 1 {name=l35 lab=ib_carm}
C {lab_pin.sym} 540 800 0 1 {name=l36 lab=vdd}
T {6/2: one unit of MP0, 10 uA} 580 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RV w=0.5u l=170u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1040 30 0 1 {name=l38 lab=vlevel}
T {about 85 kohm: vlevel sits 1.75 V below vdd at 20 uA} 1080 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 160 0 0 {name=MN2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l39 lab=vlevel}
C {lab_pin.sym} 1020 160 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 1060 190 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1060 160 0 1 {name=l42 lab=vss}
T {10/2: 20 uA through RV} 1100 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 320 0 0 {name=MP7 l=2u w=6u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 320 0 0 {name=l44 lab=pbias}
C {lab_pin.sym} 1060 350 0 1 {name=l45 lab=vref}
C {lab_pin.sym} 1060 320 0 1 {name=l46 lab=vdd}
T {four 6/2 units: 40 uA follower bias} 1100 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 480 0 0 {name=MF l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l47 lab=vref}
C {lab_pin.sym} 1020 480 0 0 {name=l48 lab=vlevel}
C {lab_pin.sym} 1060 510 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1060 480 0 1 {name=l50 lab=vdd}
T {40/0.45: follower, about 1.9 kohm at 40 uA} 1100 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 640 0 0 {name=CV model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 610 0 1 {name=l51 lab=vref}
C {lab_pin.sym} 1040 670 0 1 {name=l52 lab=vss}
T {0.6 pF: holds vref against load steps} 1080 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MT0 l=2u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l53 lab=ithr}
C {lab_pin.sym} 1540 0 0 0 {name=l54 lab=ithr}
C {lab_pin.sym} 1580 30 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l56 lab=vss}
T {five 2/2 units: ithr pin near 1 V at 30 uA} 1620 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 160 0 0 {name=MT1 l=2u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 130 0 1 {name=l57 lab=tpbias}
C {lab_pin.sym} 1540 160 0 0 {name=l58 lab=ithr}
C {lab_pin.sym} 1580 190 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1580 160 0 1 {name=l60 lab=vss}
T {five units: ithr into the PMOS side} 1620 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 320 0 0 {name=MT2 l=2u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 290 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1540 320 0 0 {name=l62 lab=tpbias}
C {lab_pin.sym} 1580 350 0 1 {name=l63 lab=tpbias}
C {lab_pin.sym} 1580 320 0 1 {name=l64 lab=vdd}
T {five 4/2 units: PMOS master for the threshold} 1620 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 480 0 0 {name=MTN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 450 0 1 {name=l65 lab=thn}
C {lab_pin.sym} 1540 480 0 0 {name=l66 lab=ithr}
C {lab_pin.sym} 1580 510 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1580 480 0 1 {name=l68 lab=vss}
T {2/2 unit: one fifth of ithr} 1620 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 640 0 0 {name=MTN2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 610 0 1 {name=l69 lab=thn}
C {lab_pin.sym} 1540 640 0 0 {name=l70 lab=ithr}
C {lab_pin.sym} 1580 670 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1580 640 0 1 {name=l72 lab=vss}
T {2/2 unit: one fifth of ithr} 1620 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 800 0 0 {name=MTN3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l73 lab=thn}
C {lab_pin.sym} 1540 800 0 0 {name=l74 lab=ithr}
C {lab_pin.sym} 1580 830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1580 800 0 1 {name=l76 lab=vss}
T {2/2 unit: one fifth of ithr} 1620 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 960 0 0 {name=MTN4 l=2u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 930 0 1 {name=l77 lab=tn4}
C {lab_pin.sym} 1540 960 0 0 {name=l78 lab=ithr}
C {lab_pin.sym} 1580 990 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1580 960 0 1 {name=l80 lab=vss}
T {1.8/2: fast-range unit at 0.9 of a unit, so the fast threshold sits 4 % below five units and its window is centred over the corners} 1620 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1120 0 0 {name=MTN5 l=2u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1090 0 1 {name=l81 lab=tn5}
C {lab_pin.sym} 1540 1120 0 0 {name=l82 lab=ithr}
C {lab_pin.sym} 1580 1150 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1580 1120 0 1 {name=l84 lab=vss}
T {1.8/2: fast-range unit at 0.9 of a unit, so the fast threshold sits 4 % below five units and its window is centred over the corners} 1620 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=MTP1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2060 0 0 0 {name=l86 lab=tpbias}
C {lab_pin.sym} 2100 30 0 1 {name=l87 lab=thp}
C {lab_pin.sym} 2100 0 0 1 {name=l88 lab=vdd}
T {4/2 unit: one fifth of ithr} 2140 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 160 0 0 {name=MTP2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 130 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2060 160 0 0 {name=l90 lab=tpbias}
C {lab_pin.sym} 2100 190 0 1 {name=l91 lab=thp}
C {lab_pin.sym} 2100 160 0 1 {name=l92 lab=vdd}
T {4/2 unit: one fifth of ithr} 2140 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 320 0 0 {name=MTP3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 290 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2060 320 0 0 {name=l94 lab=tpbias}
C {lab_pin.sym} 2100 350 0 1 {name=l95 lab=thp}
C {lab_pin.sym} 2100 320 0 1 {name=l96 lab=vdd}
T {4/2 unit: one fifth of ithr} 2140 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 480 0 0 {name=MTP4 l=2u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 450 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2060 480 0 0 {name=l98 lab=tpbias}
C {lab_pin.sym} 2100 510 0 1 {name=l99 lab=tp4}
C {lab_pin.sym} 2100 480 0 1 {name=l100 lab=vdd}
T {3.6/2: fast-range unit at 0.9 of a unit, as MTN4} 2140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 640 0 0 {name=MTP5 l=2u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 610 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2060 640 0 0 {name=l102 lab=tpbias}
C {lab_pin.sym} 2100 670 0 1 {name=l103 lab=tp5}
C {lab_pin.sym} 2100 640 0 1 {name=l104 lab=vdd}
T {3.6/2: fast-range unit at 0.9 of a unit, as MTN4} 2140 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=SWN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l105 lab=thn}
C {lab_pin.sym} 2580 0 0 0 {name=l106 lab=dselb}
C {lab_pin.sym} 2620 30 0 1 {name=l107 lab=tn4}
C {lab_pin.sym} 2620 0 0 1 {name=l108 lab=vss}
T {2/0.45: series with a current source, R_on is harmless} 2660 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 160 0 0 {name=SWN5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 130 0 1 {name=l109 lab=thn}
C {lab_pin.sym} 2580 160 0 0 {name=l110 lab=dselb}
C {lab_pin.sym} 2620 190 0 1 {name=l111 lab=tn5}
C {lab_pin.sym} 2620 160 0 1 {name=l112 lab=vss}
T {2/0.45: as SWN4} 2660 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 320 0 0 {name=SWP4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 290 0 1 {name=l113 lab=thp}
C {lab_pin.sym} 2580 320 0 0 {name=l114 lab=dsel}
C {lab_pin.sym} 2620 350 0 1 {name=l115 lab=tp4}
C {lab_pin.sym} 2620 320 0 1 {name=l116 lab=vdd}
T {4/0.45: as SWN4} 2660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 480 0 0 {name=SWP5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 450 0 1 {name=l117 lab=thp}
C {lab_pin.sym} 2580 480 0 0 {name=l118 lab=dsel}
C {lab_pin.sym} 2620 510 0 1 {name=l119 lab=tp5}
C {lab_pin.sym} 2620 480 0 1 {name=l120 lab=vdd}
T {4/0.45: as SWN4} 2660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 640 0 0 {name=MI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 610 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2580 640 0 0 {name=l122 lab=dsel}
C {lab_pin.sym} 2620 670 0 1 {name=l123 lab=dselb}
C {lab_pin.sym} 2620 640 0 1 {name=l124 lab=vdd}
T {dsel inverter} 2660 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 800 0 0 {name=MI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l125 lab=dselb}
C {lab_pin.sym} 2580 800 0 0 {name=l126 lab=dsel}
C {lab_pin.sym} 2620 830 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2620 800 0 1 {name=l128 lab=vss}
T {dsel inverter} 2660 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3120 0 0 0 {name=RTP w=2u l=3.94u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 -30 0 1 {name=l129 lab=thp}
C {lab_pin.sym} 3120 30 0 1 {name=l130 lab=vref}
T {546 ohm: node threshold 0.565 x 1 mV/uA times first-stage gain 1.97, halved} 3160 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3120 160 0 0 {name=RTN w=2u l=3.94u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 130 0 1 {name=l131 lab=vref}
C {lab_pin.sym} 3120 190 0 1 {name=l132 lab=thn}
T {546 ohm: as RTP} 3160 120 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=ibias}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=ithr}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=dsel}
C {opin.sym} -300 -100 0 0 {name=p6 lab=ib_gm}
C {opin.sym} -300 -80 0 0 {name=p7 lab=ib_dly}
C {opin.sym} -300 -60 0 0 {name=p8 lab=ib_rcf}
C {opin.sym} -300 -40 0 0 {name=p9 lab=ib_rarm}
C {opin.sym} -300 -20 0 0 {name=p10 lab=ib_czc}
C {opin.sym} -300 0 0 0 {name=p11 lab=ib_carm}
C {opin.sym} -300 20 0 0 {name=p12 lab=vref}
C {opin.sym} -300 40 0 0 {name=p13 lab=thp}
C {opin.sym} -300 60 0 0 {name=p14 lab=thn}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 160 0 0 {name=MB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 130 0 1 {name=l137 lab=bn}
C {lab_pin.sym} 3620 160 0 0 {name=l138 lab=bn}
C {lab_pin.sym} 3660 190 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 3660 160 0 1 {name=l140 lab=vss}
T {2/0.45 diode on 10 uA, at the current density of the comparator gain pairs} 3700 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 320 0 0 {name=MB2 l=0.45u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 290 0 1 {name=l141 lab=bp}
C {lab_pin.sym} 3620 320 0 0 {name=l142 lab=bn}
C {lab_pin.sym} 3660 350 0 1 {name=l143 lab=bs}
C {lab_pin.sym} 3660 320 0 1 {name=l144 lab=vss}
T {four units with RB in the source: the output rises as gm or RB falls, so comparator gains follow the rppd loads} 3700 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3640 480 0 0 {name=RB w=1u l=36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3640 450 0 1 {name=l145 lab=bs}
C {lab_pin.sym} 3640 510 0 1 {name=l146 lab=vss}
T {about 9.4 kohm: 11 uA at tt} 3680 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 640 0 0 {name=MPB1 l=2u w=2u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 610 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 3620 640 0 0 {name=l148 lab=bp}
C {lab_pin.sym} 3660 670 0 1 {name=l149 lab=bp}
C {lab_pin.sym} 3660 640 0 1 {name=l150 lab=vdd}
T {three 2/2 units, the output diode} 3700 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 800 0 0 {name=MPB2 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 770 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 3620 800 0 0 {name=l152 lab=pbias}
C {lab_pin.sym} 3660 830 0 1 {name=l153 lab=bn}
C {lab_pin.sym} 3660 800 0 1 {name=l154 lab=vdd}
T {6/2 unit of the ibias master, 10 uA into MB1; closing the loop through MPB1 tracked better but left the channel operating point unsolved at ss_cold} 3700 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 960 0 0 {name=MPB3 l=2u w=2u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 930 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 3620 960 0 0 {name=l156 lab=bp}
C {lab_pin.sym} 3660 990 0 1 {name=l157 lab=ig_czc}
C {lab_pin.sym} 3660 960 0 1 {name=l158 lab=vdd}
T {six units: 20 uA for the timing comparator} 3700 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 1120 0 0 {name=MPB4 l=2u w=2u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1090 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 3620 1120 0 0 {name=l160 lab=bp}
C {lab_pin.sym} 3660 1150 0 1 {name=l161 lab=ig_carm}
C {lab_pin.sym} 3660 1120 0 1 {name=l162 lab=vdd}
T {five units: at three the arming threshold rose above 34.5 mV at ss_hot, at six the supply current passed 5 mA} 3700 1080 0 0 0.2 0.2 {}
C {opin.sym} -300 80 0 0 {name=p15 lab=ig_czc}
C {opin.sym} -300 100 0 0 {name=p16 lab=ig_carm}
