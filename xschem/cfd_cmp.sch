v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M0 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {2/1 diode, the unit for every tail} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R1 w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 0 190 0 1 {name=l6 lab=pn}
T {5.2 kohm load: 140 uA drops 0.73 V} 40 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R2 w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 0 350 0 1 {name=l8 lab=pp}
T {as R1} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M1 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l9 lab=pn}
C {lab_pin.sym} -20 480 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 510 0 1 {name=l11 lab=s1p}
C {lab_pin.sym} 20 480 0 1 {name=l12 lab=vss}
T {20/0.45: small input capacitance, the loop nulls its offset} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=M2 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l13 lab=pp}
C {lab_pin.sym} -20 640 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 20 670 0 1 {name=l15 lab=s1n}
C {lab_pin.sym} 20 640 0 1 {name=l16 lab=vss}
T {as M1} 60 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R3 w=1u l=4.76u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l17 lab=s1p}
C {lab_pin.sym} 0 830 0 1 {name=l18 lab=t1}
T {1.3 kohm per side: gain 2, as 1/gm with body effect is near 1.3 kohm} 40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=R4 w=1u l=4.76u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 1 {name=l19 lab=s1n}
C {lab_pin.sym} 0 990 0 1 {name=l20 lab=t1}
T {as R3} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=M3 l=1u w=2u ng=1 m=28 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l21 lab=t1}
C {lab_pin.sym} -20 1120 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 20 1150 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l24 lab=vss}
T {280 uA tail} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1280 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1250 0 1 {name=l25 lab=pp}
C {lab_pin.sym} 0 1310 0 1 {name=l26 lab=vss}
T {wire} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1440 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1410 0 1 {name=l27 lab=pn}
C {lab_pin.sym} 0 1470 0 1 {name=l28 lab=vss}
T {wire} 40 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R5 w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l30 lab=xb}
T {6 kohm: 0.36 V drop at 60 uA} 560 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 160 0 0 {name=R6 w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 130 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 520 190 0 1 {name=l32 lab=xa}
T {as R5} 560 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 320 0 0 {name=M4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l33 lab=xb}
C {lab_pin.sym} 500 320 0 0 {name=l34 lab=pp}
C {lab_pin.sym} 540 350 0 1 {name=l35 lab=t2}
C {lab_pin.sym} 540 320 0 1 {name=l36 lab=vss}
T {8/0.45: gm near 0.5 mS at 60 uA, gain about 3, fast enough not to saturate on the negative lobe} 580 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 480 0 0 {name=M5 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l37 lab=xa}
C {lab_pin.sym} 500 480 0 0 {name=l38 lab=pn}
C {lab_pin.sym} 540 510 0 1 {name=l39 lab=t2}
C {lab_pin.sym} 540 480 0 1 {name=l40 lab=vss}
T {as M4} 580 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 640 0 0 {name=M6 l=1u w=2u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 610 0 1 {name=l41 lab=t2}
C {lab_pin.sym} 500 640 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 540 670 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 540 640 0 1 {name=l44 lab=vss}
T {120 uA tail} 580 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 800 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l45 lab=xa}
C {lab_pin.sym} 520 830 0 1 {name=l46 lab=vss}
T {wire} 560 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 960 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 930 0 1 {name=l47 lab=xb}
C {lab_pin.sym} 520 990 0 1 {name=l48 lab=vss}
T {wire} 560 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1120 0 0 {name=R7 w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1090 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 520 1150 0 1 {name=l50 lab=cb}
T {as R5} 560 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1280 0 0 {name=R8 w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1250 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 520 1310 0 1 {name=l52 lab=ca}
T {as R5} 560 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1440 0 0 {name=M7 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l53 lab=cb}
C {lab_pin.sym} 500 1440 0 0 {name=l54 lab=xa}
C {lab_pin.sym} 540 1470 0 1 {name=l55 lab=t3}
C {lab_pin.sym} 540 1440 0 1 {name=l56 lab=vss}
T {as M4} 580 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1600 0 0 {name=M8 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l57 lab=ca}
C {lab_pin.sym} 500 1600 0 0 {name=l58 lab=xb}
C {lab_pin.sym} 540 1630 0 1 {name=l59 lab=t3}
C {lab_pin.sym} 540 1600 0 1 {name=l60 lab=vss}
T {as M4} 580 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1760 0 0 {name=M9 l=1u w=2u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1730 0 1 {name=l61 lab=t3}
C {lab_pin.sym} 500 1760 0 0 {name=l62 lab=ib}
C {lab_pin.sym} 540 1790 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 540 1760 0 1 {name=l64 lab=vss}
T {120 uA tail} 580 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1920 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 1890 0 1 {name=l65 lab=ca}
C {lab_pin.sym} 520 1950 0 1 {name=l66 lab=vss}
T {wire} 560 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 2080 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 2050 0 1 {name=l67 lab=cb}
C {lab_pin.sym} 520 2110 0 1 {name=l68 lab=vss}
T {wire} 560 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 2240 0 0 {name=R9 w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2210 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 520 2270 0 1 {name=l70 lab=eb}
T {as R5} 560 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 2400 0 0 {name=R10 w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2370 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 520 2430 0 1 {name=l72 lab=ea}
T {as R5} 560 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2560 0 0 {name=M26 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2530 0 1 {name=l73 lab=eb}
C {lab_pin.sym} 500 2560 0 0 {name=l74 lab=ca}
C {lab_pin.sym} 540 2590 0 1 {name=l75 lab=t5}
C {lab_pin.sym} 540 2560 0 1 {name=l76 lab=vss}
T {as M4} 580 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2720 0 0 {name=M27 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2690 0 1 {name=l77 lab=ea}
C {lab_pin.sym} 500 2720 0 0 {name=l78 lab=cb}
C {lab_pin.sym} 540 2750 0 1 {name=l79 lab=t5}
C {lab_pin.sym} 540 2720 0 1 {name=l80 lab=vss}
T {as M4} 580 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2880 0 0 {name=M28 l=1u w=2u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2850 0 1 {name=l81 lab=t5}
C {lab_pin.sym} 500 2880 0 0 {name=l82 lab=ib}
C {lab_pin.sym} 540 2910 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 540 2880 0 1 {name=l84 lab=vss}
T {120 uA tail} 580 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 3040 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 3010 0 1 {name=l85 lab=ea}
C {lab_pin.sym} 520 3070 0 1 {name=l86 lab=vss}
T {wire} 560 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 3200 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 3170 0 1 {name=l87 lab=eb}
C {lab_pin.sym} 520 3230 0 1 {name=l88 lab=vss}
T {wire} 560 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=M10 l=0.45u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l90 lab=da}
C {lab_pin.sym} 1060 30 0 1 {name=l91 lab=da}
C {lab_pin.sym} 1060 0 0 1 {name=l92 lab=vdd}
T {mirror diode, two units} 1100 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 160 0 0 {name=M11 l=0.45u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1020 160 0 0 {name=l94 lab=db}
C {lab_pin.sym} 1060 190 0 1 {name=l95 lab=db}
C {lab_pin.sym} 1060 160 0 1 {name=l96 lab=vdd}
T {mirror diode, two units} 1100 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 320 0 0 {name=M12 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l97 lab=da}
C {lab_pin.sym} 1020 320 0 0 {name=l98 lab=ea}
C {lab_pin.sym} 1060 350 0 1 {name=l99 lab=t4}
C {lab_pin.sym} 1060 320 0 1 {name=l100 lab=vss}
T {4/0.45 pair} 1100 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 480 0 0 {name=M13 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l101 lab=db}
C {lab_pin.sym} 1020 480 0 0 {name=l102 lab=eb}
C {lab_pin.sym} 1060 510 0 1 {name=l103 lab=t4}
C {lab_pin.sym} 1060 480 0 1 {name=l104 lab=vss}
T {as M12} 1100 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 640 0 0 {name=M14 l=1u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 610 0 1 {name=l105 lab=t4}
C {lab_pin.sym} 1020 640 0 0 {name=l106 lab=ib}
C {lab_pin.sym} 1060 670 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1060 640 0 1 {name=l108 lab=vss}
T {80 uA tail} 1100 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 800 0 0 {name=M22 l=0.45u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l110 lab=da}
C {lab_pin.sym} 1060 830 0 1 {name=l111 lab=y}
C {lab_pin.sym} 1060 800 0 1 {name=l112 lab=vdd}
T {sources into y as ca rises} 1100 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 960 0 0 {name=M23 l=0.45u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 930 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1020 960 0 0 {name=l114 lab=db}
C {lab_pin.sym} 1060 990 0 1 {name=l115 lab=dm}
C {lab_pin.sym} 1060 960 0 1 {name=l116 lab=vdd}
T {copy of the other side} 1100 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1120 0 0 {name=M24 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 1 {name=l117 lab=dm}
C {lab_pin.sym} 1020 1120 0 0 {name=l118 lab=dm}
C {lab_pin.sym} 1060 1150 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1060 1120 0 1 {name=l120 lab=vss}
T {NMOS mirror diode} 1100 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1280 0 0 {name=M25 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1250 0 1 {name=l121 lab=y}
C {lab_pin.sym} 1020 1280 0 0 {name=l122 lab=dm}
C {lab_pin.sym} 1060 1310 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1060 1280 0 1 {name=l124 lab=vss}
T {sinks from y as cb rises} 1100 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1440 0 0 {name=M15 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 1 {name=l125 lab=y}
C {lab_pin.sym} 1020 1440 0 0 {name=l126 lab=ib}
C {lab_pin.sym} 1060 1470 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1060 1440 0 1 {name=l128 lab=vss}
T {about 1 uA pull-down, so q rests low at zero input; trip point near +0.6 mV} 1100 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1600 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 1570 0 1 {name=l129 lab=y}
C {lab_pin.sym} 1040 1630 0 1 {name=l130 lab=vss}
T {wire} 1080 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=M16 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l132 lab=y}
C {lab_pin.sym} 1580 30 0 1 {name=l133 lab=yn}
C {lab_pin.sym} 1580 0 0 1 {name=l134 lab=vdd}
T {first inverter} 1620 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 160 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 130 0 1 {name=l135 lab=yn}
C {lab_pin.sym} 1540 160 0 0 {name=l136 lab=y}
C {lab_pin.sym} 1580 190 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1580 160 0 1 {name=l138 lab=vss}
T {first inverter} 1620 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 320 0 0 {name=M18 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 290 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1540 320 0 0 {name=l140 lab=yn}
C {lab_pin.sym} 1580 350 0 1 {name=l141 lab=q}
C {lab_pin.sym} 1580 320 0 1 {name=l142 lab=vdd}
T {drives the latch} 1620 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 480 0 0 {name=M19 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 450 0 1 {name=l143 lab=q}
C {lab_pin.sym} 1540 480 0 0 {name=l144 lab=yn}
C {lab_pin.sym} 1580 510 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1580 480 0 1 {name=l146 lab=vss}
T {drives the latch} 1620 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 640 0 0 {name=M20 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 610 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1540 640 0 0 {name=l148 lab=q}
C {lab_pin.sym} 1580 670 0 1 {name=l149 lab=qb}
C {lab_pin.sym} 1580 640 0 1 {name=l150 lab=vdd}
T {complement, one stage later} 1620 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 800 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l151 lab=qb}
C {lab_pin.sym} 1540 800 0 0 {name=l152 lab=q}
C {lab_pin.sym} 1580 830 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1580 800 0 1 {name=l154 lab=vss}
T {complement} 1620 760 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=ib}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=inn}
C {opin.sym} -300 -100 0 0 {name=p6 lab=pp}
C {opin.sym} -300 -80 0 0 {name=p7 lab=pn}
C {opin.sym} -300 -60 0 0 {name=p8 lab=q}
C {opin.sym} -300 -40 0 0 {name=p9 lab=qb}
