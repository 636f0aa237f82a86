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
T {2/1 diode, unit of the first-stage tail} 60 -40 0 0 0.2 0.2 {}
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
T {1.3 kohm per side for a gain of 2} 40 760 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MG0 l=1u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l29 lab=ig}
C {lab_pin.sym} 620 0 0 0 {name=l30 lab=ig}
C {lab_pin.sym} 660 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l32 lab=vss}
T {two 2/1 units: 11 uA each from 23 uA at ig} 700 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 160 0 0 {name=R5 w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 130 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 640 190 0 1 {name=l34 lab=xb}
T {6 kohm} 680 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 320 0 0 {name=R6 w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 290 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 640 350 0 1 {name=l36 lab=xa}
T {as R5} 680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 480 0 0 {name=M4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 1 {name=l37 lab=xb}
C {lab_pin.sym} 620 480 0 0 {name=l38 lab=pp}
C {lab_pin.sym} 660 510 0 1 {name=l39 lab=t2}
C {lab_pin.sym} 660 480 0 1 {name=l40 lab=vss}
T {8/0.45: a larger pair loads pp/pn and cost the CF restorer 13 deg of margin} 700 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 640 0 0 {name=M5 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 610 0 1 {name=l41 lab=xa}
C {lab_pin.sym} 620 640 0 0 {name=l42 lab=pn}
C {lab_pin.sym} 660 670 0 1 {name=l43 lab=t2}
C {lab_pin.sym} 660 640 0 1 {name=l44 lab=vss}
T {as M4, separate instance} 700 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 800 0 0 {name=M6 l=1u w=2u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l45 lab=t2}
C {lab_pin.sym} 620 800 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 660 830 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 660 800 0 1 {name=l48 lab=vss}
T {120 uA tail from ib: on ig at 80 uA the CF restorer lost 4 deg of margin} 700 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 960 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 930 0 1 {name=l49 lab=xa}
C {lab_pin.sym} 640 990 0 1 {name=l50 lab=vss}
T {wire} 680 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1120 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 1090 0 1 {name=l51 lab=xb}
C {lab_pin.sym} 640 1150 0 1 {name=l52 lab=vss}
T {wire} 680 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1280 0 0 {name=R7 w=1u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1250 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 640 1310 0 1 {name=l54 lab=cb}
T {6.5 kohm, fast enough to recover from the negative lobe} 680 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1440 0 0 {name=R8 w=1u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1410 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 640 1470 0 1 {name=l56 lab=ca}
T {as R7} 680 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1600 0 0 {name=M7 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1570 0 1 {name=l57 lab=cb}
C {lab_pin.sym} 620 1600 0 0 {name=l58 lab=xa}
C {lab_pin.sym} 660 1630 0 1 {name=l59 lab=t3}
C {lab_pin.sym} 660 1600 0 1 {name=l60 lab=vss}
T {6/0.45 pair} 700 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1760 0 0 {name=M8 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1730 0 1 {name=l61 lab=ca}
C {lab_pin.sym} 620 1760 0 0 {name=l62 lab=xb}
C {lab_pin.sym} 660 1790 0 1 {name=l63 lab=t3}
C {lab_pin.sym} 660 1760 0 1 {name=l64 lab=vss}
T {as M7} 700 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1920 0 0 {name=M9 l=1u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1890 0 1 {name=l65 lab=t3}
C {lab_pin.sym} 620 1920 0 0 {name=l66 lab=ig}
C {lab_pin.sym} 660 1950 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 660 1920 0 1 {name=l68 lab=vss}
T {115 uA tail} 700 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 2080 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 2050 0 1 {name=l69 lab=ca}
C {lab_pin.sym} 640 2110 0 1 {name=l70 lab=vss}
T {wire} 680 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 2240 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 2210 0 1 {name=l71 lab=cb}
C {lab_pin.sym} 640 2270 0 1 {name=l72 lab=vss}
T {wire} 680 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 2400 0 0 {name=R9 w=1u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2370 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 640 2430 0 1 {name=l74 lab=eb}
T {as R7} 680 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 2560 0 0 {name=R10 w=1u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2530 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 640 2590 0 1 {name=l76 lab=ea}
T {as R7} 680 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2720 0 0 {name=M26 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2690 0 1 {name=l77 lab=eb}
C {lab_pin.sym} 620 2720 0 0 {name=l78 lab=ca}
C {lab_pin.sym} 660 2750 0 1 {name=l79 lab=t5}
C {lab_pin.sym} 660 2720 0 1 {name=l80 lab=vss}
T {as M7} 700 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2880 0 0 {name=M27 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2850 0 1 {name=l81 lab=ea}
C {lab_pin.sym} 620 2880 0 0 {name=l82 lab=cb}
C {lab_pin.sym} 660 2910 0 1 {name=l83 lab=t5}
C {lab_pin.sym} 660 2880 0 1 {name=l84 lab=vss}
T {as M7} 700 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 3040 0 0 {name=M28 l=1u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3010 0 1 {name=l85 lab=t5}
C {lab_pin.sym} 620 3040 0 0 {name=l86 lab=ig}
C {lab_pin.sym} 660 3070 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 660 3040 0 1 {name=l88 lab=vss}
T {115 uA tail} 700 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 3200 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 3170 0 1 {name=l89 lab=ea}
C {lab_pin.sym} 640 3230 0 1 {name=l90 lab=vss}
T {wire} 680 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 3360 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 3330 0 1 {name=l91 lab=eb}
C {lab_pin.sym} 640 3390 0 1 {name=l92 lab=vss}
T {wire} 680 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 3520 0 0 {name=R11 w=1u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 3490 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 640 3550 0 1 {name=l94 lab=fb}
T {as R7} 680 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 3680 0 0 {name=R12 w=1u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 3650 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 640 3710 0 1 {name=l96 lab=fa}
T {as R7} 680 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 3840 0 0 {name=M29 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3810 0 1 {name=l97 lab=fb}
C {lab_pin.sym} 620 3840 0 0 {name=l98 lab=ea}
C {lab_pin.sym} 660 3870 0 1 {name=l99 lab=t6}
C {lab_pin.sym} 660 3840 0 1 {name=l100 lab=vss}
T {as M7; fourth stage so that the last pair switches within a few ps of input} 700 3800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 4000 0 0 {name=M30 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3970 0 1 {name=l101 lab=fa}
C {lab_pin.sym} 620 4000 0 0 {name=l102 lab=eb}
C {lab_pin.sym} 660 4030 0 1 {name=l103 lab=t6}
C {lab_pin.sym} 660 4000 0 1 {name=l104 lab=vss}
T {as M7} 700 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 4160 0 0 {name=M31 l=1u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 4130 0 1 {name=l105 lab=t6}
C {lab_pin.sym} 620 4160 0 0 {name=l106 lab=ig}
C {lab_pin.sym} 660 4190 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 660 4160 0 1 {name=l108 lab=vss}
T {115 uA tail} 700 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 4320 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 4290 0 1 {name=l109 lab=fa}
C {lab_pin.sym} 640 4350 0 1 {name=l110 lab=vss}
T {wire} 680 4280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 4480 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 4450 0 1 {name=l111 lab=fb}
C {lab_pin.sym} 640 4510 0 1 {name=l112 lab=vss}
T {wire} 680 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M10 l=0.45u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l114 lab=da}
C {lab_pin.sym} 1300 30 0 1 {name=l115 lab=da}
C {lab_pin.sym} 1300 0 0 1 {name=l116 lab=vdd}
T {diode load} 1340 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 160 0 0 {name=M11 l=0.45u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 130 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1260 160 0 0 {name=l118 lab=db}
C {lab_pin.sym} 1300 190 0 1 {name=l119 lab=db}
C {lab_pin.sym} 1300 160 0 1 {name=l120 lab=vdd}
T {diode load} 1340 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 320 0 0 {name=MXa l=0.45u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 290 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1260 320 0 0 {name=l122 lab=db}
C {lab_pin.sym} 1300 350 0 1 {name=l123 lab=da}
C {lab_pin.sym} 1300 320 0 1 {name=l124 lab=vdd}
T {cross-coupled at half the diode: gain without hysteresis} 1340 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 480 0 0 {name=MXb l=0.45u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 450 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1260 480 0 0 {name=l126 lab=da}
C {lab_pin.sym} 1300 510 0 1 {name=l127 lab=db}
C {lab_pin.sym} 1300 480 0 1 {name=l128 lab=vdd}
T {as MXa} 1340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 640 0 0 {name=MHS l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 610 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1260 640 0 0 {name=l130 lab=hysb}
C {lab_pin.sym} 1300 670 0 1 {name=l131 lab=hs}
C {lab_pin.sym} 1300 640 0 1 {name=l132 lab=vdd}
T {hysb low adds MHa and MHb: arming hysteresis} 1340 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 800 0 0 {name=MHa l=0.45u w=3u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l133 lab=hs}
C {lab_pin.sym} 1260 800 0 0 {name=l134 lab=db}
C {lab_pin.sym} 1300 830 0 1 {name=l135 lab=da}
C {lab_pin.sym} 1300 800 0 1 {name=l136 lab=vdd}
T {cross-coupled sum 1.25 times the diode: the stage latches; at 1.5 times the channel operating point failed at tt} 1340 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 960 0 0 {name=MHb l=0.45u w=3u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 930 0 1 {name=l137 lab=hs}
C {lab_pin.sym} 1260 960 0 0 {name=l138 lab=da}
C {lab_pin.sym} 1300 990 0 1 {name=l139 lab=db}
C {lab_pin.sym} 1300 960 0 1 {name=l140 lab=vdd}
T {as MHa} 1340 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1120 0 0 {name=M12 l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1090 0 1 {name=l141 lab=da}
C {lab_pin.sym} 1260 1120 0 0 {name=l142 lab=fa}
C {lab_pin.sym} 1300 1150 0 1 {name=l143 lab=t4}
C {lab_pin.sym} 1300 1120 0 1 {name=l144 lab=vss}
T {12/0.45: steers the tail on a small input} 1340 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1280 0 0 {name=M13 l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1250 0 1 {name=l145 lab=db}
C {lab_pin.sym} 1260 1280 0 0 {name=l146 lab=fb}
C {lab_pin.sym} 1300 1310 0 1 {name=l147 lab=t4}
C {lab_pin.sym} 1300 1280 0 1 {name=l148 lab=vss}
T {as M12} 1340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1440 0 0 {name=M14 l=1u w=2u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1410 0 1 {name=l149 lab=t4}
C {lab_pin.sym} 1260 1440 0 0 {name=l150 lab=ig}
C {lab_pin.sym} 1300 1470 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1300 1440 0 1 {name=l152 lab=vss}
T {70 uA tail} 1340 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1600 0 0 {name=M22 l=0.45u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1260 1600 0 0 {name=l154 lab=da}
C {lab_pin.sym} 1300 1630 0 1 {name=l155 lab=y}
C {lab_pin.sym} 1300 1600 0 1 {name=l156 lab=vdd}
T {sources into y as fa rises} 1340 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1760 0 0 {name=M23 l=0.45u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1730 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1260 1760 0 0 {name=l158 lab=db}
C {lab_pin.sym} 1300 1790 0 1 {name=l159 lab=dm}
C {lab_pin.sym} 1300 1760 0 1 {name=l160 lab=vdd}
T {copy of the other side} 1340 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1920 0 0 {name=M24 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1890 0 1 {name=l161 lab=dm}
C {lab_pin.sym} 1260 1920 0 0 {name=l162 lab=dm}
C {lab_pin.sym} 1300 1950 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1300 1920 0 1 {name=l164 lab=vss}
T {NMOS mirror diode} 1340 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2080 0 0 {name=M25 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2050 0 1 {name=l165 lab=y}
C {lab_pin.sym} 1260 2080 0 0 {name=l166 lab=dm}
C {lab_pin.sym} 1300 2110 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1300 2080 0 1 {name=l168 lab=vss}
T {sinks from y as fb rises} 1340 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2240 0 0 {name=M15 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2210 0 1 {name=l169 lab=y}
C {lab_pin.sym} 1260 2240 0 0 {name=l170 lab=ib}
C {lab_pin.sym} 1300 2270 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1300 2240 0 1 {name=l172 lab=vss}
T {about 1 uA pull-down, so q rests low at zero input} 1340 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 2400 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 1 {name=l173 lab=y}
C {lab_pin.sym} 1280 2430 0 1 {name=l174 lab=vss}
T {wire} 1320 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 2560 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2530 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1260 2560 0 0 {name=l176 lab=y}
C {lab_pin.sym} 1300 2590 0 1 {name=l177 lab=yn}
C {lab_pin.sym} 1300 2560 0 1 {name=l178 lab=vdd}
T {threshold near 1 V, so y switches early in its swing} 1340 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2720 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2690 0 1 {name=l179 lab=yn}
C {lab_pin.sym} 1260 2720 0 0 {name=l180 lab=y}
C {lab_pin.sym} 1300 2750 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 1300 2720 0 1 {name=l182 lab=vss}
T {as M16} 1340 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 2880 0 0 {name=M18 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2850 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1260 2880 0 0 {name=l184 lab=yn}
C {lab_pin.sym} 1300 2910 0 1 {name=l185 lab=q}
C {lab_pin.sym} 1300 2880 0 1 {name=l186 lab=vdd}
T {drives the latch} 1340 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 3040 0 0 {name=M19 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3010 0 1 {name=l187 lab=q}
C {lab_pin.sym} 1260 3040 0 0 {name=l188 lab=yn}
C {lab_pin.sym} 1300 3070 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 1300 3040 0 1 {name=l190 lab=vss}
T {drives the latch} 1340 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 3200 0 0 {name=M20 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 3170 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1260 3200 0 0 {name=l192 lab=q}
C {lab_pin.sym} 1300 3230 0 1 {name=l193 lab=qb}
C {lab_pin.sym} 1300 3200 0 1 {name=l194 lab=vdd}
T {complement, one stage later} 1340 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 3360 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3330 0 1 {name=l195 lab=qb}
C {lab_pin.sym} 1260 3360 0 0 {name=l196 lab=q}
C {lab_pin.sym} 1300 3390 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 1300 3360 0 1 {name=l198 lab=vss}
T {complement} 1340 3320 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=ib}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=ig}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=hysb}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=inp}
C {ipin.sym} -300 -80 0 0 {name=p7 lab=inn}
C {opin.sym} -300 -60 0 0 {name=p8 lab=pp}
C {opin.sym} -300 -40 0 0 {name=p9 lab=pn}
C {opin.sym} -300 -20 0 0 {name=p10 lab=q}
C {opin.sym} -300 0 0 0 {name=p11 lab=qb}
