v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M0 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=vss}
T {2/1: 10 uA diode, ib pin at 0.91 V} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=R1 w=1e-6 l=11.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 400 -370 0 1 {name=l6 lab=pn}
T {1/11.1 (2.95 kohm): 0.73 V drop at 250 uA, 0.9 ns with the 0.26 pF load} 430 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -400 0 0 {name=R2 w=1e-6 l=11.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -430 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 700 -370 0 1 {name=l8 lab=pp}
T {1/11.1: matches R1} 730 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=pn}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=s1p}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {input} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M2 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l13 lab=pp}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 720 30 0 1 {name=l15 lab=s1n}
C {lab_pin.sym} 720 0 0 1 {name=l16 lab=vss}
T {input} 760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=R3 w=1e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 170 0 1 {name=l17 lab=s1p}
C {lab_pin.sym} 420 230 0 1 {name=l18 lab=t1}
T {1/2.4 (0.69 kohm): gain 2 with 1/gm and body effect} 450 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=R4 w=1e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 170 0 1 {name=l19 lab=s1n}
C {lab_pin.sym} 720 230 0 1 {name=l20 lab=t1}
T {1/2.4: matches R3} 750 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 400 0 0 {name=M3 l=1u w=4u ng=1 m=27 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 570 370 0 1 {name=l21 lab=t1}
C {lab_pin.sym} 530 400 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 570 430 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 570 400 0 1 {name=l24 lab=vss}
T {4/1 x27: 540 uA, 1.2 V V_DS at tt} 610 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -300 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 -330 0 1 {name=l25 lab=pp}
C {lab_pin.sym} 900 -270 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 -200 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 -230 0 1 {name=l27 lab=pn}
C {lab_pin.sym} 900 -170 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 1100 -400 0 0 {name=R5 w=1e-6 l=30.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -430 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1100 -370 0 1 {name=l30 lab=xa}
T {1/30.5 (8 kohm): bounds the xa/xb swing to 0.8 V} 1130 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -400 0 0 {name=R6 w=1e-6 l=30.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -430 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1500 -370 0 1 {name=l32 lab=xb}
T {1/30.5: matches R5} 1530 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l33 lab=xa}
C {lab_pin.sym} 1080 0 0 0 {name=l34 lab=pp}
C {lab_pin.sym} 1120 30 0 1 {name=l35 lab=t2}
C {lab_pin.sym} 1120 0 0 1 {name=l36 lab=vss}
T {4/0.45: gm 0.45 mS at 50 uA, small Miller load on pp} 1160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=M5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l37 lab=xb}
C {lab_pin.sym} 1280 0 0 0 {name=l38 lab=pn}
C {lab_pin.sym} 1320 30 0 1 {name=l39 lab=t2}
C {lab_pin.sym} 1320 0 0 1 {name=l40 lab=vss}
T {4/0.45: matches M4} 1360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M6 l=1u w=4u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l41 lab=t2}
C {lab_pin.sym} 1180 400 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 1220 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l44 lab=vss}
T {4/1 x5: 100 uA} 1260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l45 lab=xa}
C {lab_pin.sym} 1580 0 0 0 {name=l46 lab=xb}
C {lab_pin.sym} 1620 30 0 1 {name=l47 lab=t3}
C {lab_pin.sym} 1620 0 0 1 {name=l48 lab=vss}
T {2/1: gm R/2 near 0.35, gain x1.5 and monostable} 1660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l49 lab=xb}
C {lab_pin.sym} 1780 0 0 0 {name=l50 lab=xa}
C {lab_pin.sym} 1820 30 0 1 {name=l51 lab=t3}
C {lab_pin.sym} 1820 0 0 1 {name=l52 lab=vss}
T {2/1: matches M7} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 400 0 0 {name=M9 l=1u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l53 lab=t3}
C {lab_pin.sym} 1680 400 0 0 {name=l54 lab=ib}
C {lab_pin.sym} 1720 430 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1720 400 0 1 {name=l56 lab=vss}
T {2/1 x2: 20 uA} 1760 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -200 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 1 {name=l57 lab=xa}
C {lab_pin.sym} 1200 -170 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -200 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 1 {name=l59 lab=xb}
C {lab_pin.sym} 1600 -170 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -400 0 0 {name=M10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -370 0 1 {name=l61 lab=da}
C {lab_pin.sym} 2080 -400 0 0 {name=l62 lab=da}
C {lab_pin.sym} 2120 -430 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2120 -400 0 1 {name=l64 lab=vdd}
T {4/0.45 diode: low-swing node at vdd - 1 V} 2160 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -400 0 0 {name=M11 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -370 0 1 {name=l65 lab=db}
C {lab_pin.sym} 2480 -400 0 0 {name=l66 lab=db}
C {lab_pin.sym} 2520 -430 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2520 -400 0 1 {name=l68 lab=vdd}
T {4/0.45 diode: matches M10} 2560 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=M12 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l69 lab=da}
C {lab_pin.sym} 2080 0 0 0 {name=l70 lab=xa}
C {lab_pin.sym} 2120 30 0 1 {name=l71 lab=t4}
C {lab_pin.sym} 2120 0 0 1 {name=l72 lab=vss}
T {4/0.45: steers 60 uA within 0.3 V} 2160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 0 0 0 {name=M13 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l73 lab=db}
C {lab_pin.sym} 2480 0 0 0 {name=l74 lab=xb}
C {lab_pin.sym} 2520 30 0 1 {name=l75 lab=t4}
C {lab_pin.sym} 2520 0 0 1 {name=l76 lab=vss}
T {4/0.45: matches M12} 2560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 400 0 0 {name=M14 l=1u w=4u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l77 lab=t4}
C {lab_pin.sym} 2280 400 0 0 {name=l78 lab=ib}
C {lab_pin.sym} 2320 430 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2320 400 0 1 {name=l80 lab=vss}
T {4/1 x3: 60 uA} 2360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -400 0 0 {name=M15 l=0.45u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -370 0 1 {name=l81 lab=y}
C {lab_pin.sym} 2780 -400 0 0 {name=l82 lab=db}
C {lab_pin.sym} 2820 -430 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2820 -400 0 1 {name=l84 lab=vdd}
T {4/0.45 x2: twice the db current into y} 2860 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -400 0 0 {name=M16 l=0.45u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -370 0 1 {name=l85 lab=dm}
C {lab_pin.sym} 2980 -400 0 0 {name=l86 lab=da}
C {lab_pin.sym} 3020 -430 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 3020 -400 0 1 {name=l88 lab=vdd}
T {4/0.45 x2: twice the da current} 3060 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=M17 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l89 lab=y}
C {lab_pin.sym} 2780 0 0 0 {name=l90 lab=dm}
C {lab_pin.sym} 2820 30 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l92 lab=vss}
T {2/0.45 x2: pulls y with twice the da current} 2860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=M18 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l93 lab=dm}
C {lab_pin.sym} 2980 0 0 0 {name=l94 lab=dm}
C {lab_pin.sym} 3020 30 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=l96 lab=vss}
T {2/0.45 x2: y rests at this V_GS} 3060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 -200 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2200 -230 0 1 {name=l97 lab=da}
C {lab_pin.sym} 2200 -170 0 1 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 -200 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 -230 0 1 {name=l99 lab=db}
C {lab_pin.sym} 2600 -170 0 1 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2900 -200 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2900 -230 0 1 {name=l101 lab=y}
C {lab_pin.sym} 2900 -170 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 0 0 0 {name=M19 l=0.45u w=1.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l103 lab=y1}
C {lab_pin.sym} 3280 0 0 0 {name=l104 lab=y}
C {lab_pin.sym} 3320 30 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 3320 0 0 1 {name=l106 lab=vss}
T {1.1/0.45: M18 at 1/3.6 scale, 17 % short of M20 so q rests low} 3360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -400 0 0 {name=M20 l=1u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -370 0 1 {name=l107 lab=y1}
C {lab_pin.sym} 3280 -400 0 0 {name=l108 lab=pb}
C {lab_pin.sym} 3320 -430 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 3320 -400 0 1 {name=l110 lab=vdd}
T {4/1 x2: 20 uA from pb} 3360 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3400 -200 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3400 -230 0 1 {name=l111 lab=y1}
C {lab_pin.sym} 3400 -170 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -300 0 0 {name=M21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -270 0 1 {name=l113 lab=q}
C {lab_pin.sym} 3580 -300 0 0 {name=l114 lab=y1}
C {lab_pin.sym} 3620 -330 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 3620 -300 0 1 {name=l116 lab=vdd}
T {2/0.45: q into 15 fF} 3660 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -100 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -130 0 1 {name=l117 lab=q}
C {lab_pin.sym} 3580 -100 0 0 {name=l118 lab=y1}
C {lab_pin.sym} 3620 -70 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 3620 -100 0 1 {name=l120 lab=vss}
T {1/0.45: q into 15 fF} 3660 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 100 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 130 0 1 {name=l121 lab=y2}
C {lab_pin.sym} 3580 100 0 0 {name=l122 lab=y1}
C {lab_pin.sym} 3620 70 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 3620 100 0 1 {name=l124 lab=vdd}
T {1/0.45: qb predriver} 3660 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 300 0 0 {name=M24 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=l125 lab=y2}
C {lab_pin.sym} 3580 300 0 0 {name=l126 lab=y1}
C {lab_pin.sym} 3620 330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3620 300 0 1 {name=l128 lab=vss}
T {0.5/0.45: qb predriver} 3660 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 100 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 130 0 1 {name=l129 lab=qb}
C {lab_pin.sym} 3780 100 0 0 {name=l130 lab=y2}
C {lab_pin.sym} 3820 70 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 3820 100 0 1 {name=l132 lab=vdd}
T {2/0.45: qb into 15 fF} 3860 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 300 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 270 0 1 {name=l133 lab=qb}
C {lab_pin.sym} 3780 300 0 0 {name=l134 lab=y2}
C {lab_pin.sym} 3820 330 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3820 300 0 1 {name=l136 lab=vss}
T {1/0.45: qb into 15 fF} 3860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 400 0 0 {name=M27 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l137 lab=pb}
C {lab_pin.sym} 2980 400 0 0 {name=l138 lab=ib}
C {lab_pin.sym} 3020 430 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 3020 400 0 1 {name=l140 lab=vss}
T {2/1: 10 uA for pb} 3060 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -600 0 0 {name=M28 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -570 0 1 {name=l141 lab=pb}
C {lab_pin.sym} 2980 -600 0 0 {name=l142 lab=pb}
C {lab_pin.sym} 3020 -630 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 3020 -600 0 1 {name=l144 lab=vdd}
T {4/1 diode: pb for M20} 3060 -610 0 0 0.2 0.2 {}
T {bias} -60 300 0 0 0.4 0.4 {}
T {linear stage, gain 2} 400 -520 0 0 0.4 0.4 {}
T {gain stage} 1100 -520 0 0 0.4 0.4 {}
T {current-mode stage} 2100 -520 0 0 0.4 0.4 {}
T {threshold and outputs} 3300 -720 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -200 0 0 {name=p6 lab=pp}
C {opin.sym} -400 -180 0 0 {name=p7 lab=pn}
C {opin.sym} -400 -160 0 0 {name=p8 lab=q}
C {opin.sym} -400 -140 0 0 {name=p9 lab=qb}
