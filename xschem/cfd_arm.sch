v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MC1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=zc}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {3/0.45 against 1/0.45: hv PMOS is about three times weaker} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MC2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=zc}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
T {minimum logic NMOS} 60 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MC3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=clk}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
T {clock buffer} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MC4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=clk}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=vss}
T {clock buffer} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MD1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=ar}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=darb}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=vdd}
T {data buffer} 60 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=darb}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=ar}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=vss}
T {data buffer} 60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MD3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=darb}
C {lab_pin.sym} 20 990 0 1 {name=l27 lab=data}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=vdd}
T {data buffer} 60 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=MD4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l29 lab=data}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=darb}
C {lab_pin.sym} 20 1150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=vss}
T {data buffer} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MX1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l34 lab=zcb}
C {lab_pin.sym} 540 30 0 1 {name=l35 lab=zcdummy}
C {lab_pin.sym} 540 0 0 1 {name=l36 lab=vdd}
T {same load as MC1 and MC2} 580 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 160 0 0 {name=MX2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 1 {name=l37 lab=zcdummy}
C {lab_pin.sym} 500 160 0 0 {name=l38 lab=zcb}
C {lab_pin.sym} 540 190 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 540 160 0 1 {name=l40 lab=vss}
T {same load as MC1 and MC2} 580 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 320 0 0 {name=MX3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 500 320 0 0 {name=l42 lab=arb}
C {lab_pin.sym} 540 350 0 1 {name=l43 lab=ardummy}
C {lab_pin.sym} 540 320 0 1 {name=l44 lab=vdd}
T {same load as MD1 and MD2} 580 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 480 0 0 {name=MX4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l45 lab=ardummy}
C {lab_pin.sym} 500 480 0 0 {name=l46 lab=arb}
C {lab_pin.sym} 540 510 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 540 480 0 1 {name=l48 lab=vss}
T {same load as MD1 and MD2} 580 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=TA1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l49 lab=data}
C {lab_pin.sym} 1020 0 0 0 {name=l50 lab=clkb}
C {lab_pin.sym} 1060 30 0 1 {name=l51 lab=m}
C {lab_pin.sym} 1060 0 0 1 {name=l52 lab=vss}
T {transmission gate} 1100 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 160 0 0 {name=TA2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l53 lab=m}
C {lab_pin.sym} 1020 160 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 1060 190 0 1 {name=l55 lab=data}
C {lab_pin.sym} 1060 160 0 1 {name=l56 lab=vdd}
T {transmission gate} 1100 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 320 0 0 {name=GA1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 320 0 0 {name=l58 lab=m}
C {lab_pin.sym} 1060 350 0 1 {name=l59 lab=m2}
C {lab_pin.sym} 1060 320 0 1 {name=l60 lab=vdd}
T {nand with rstb} 1100 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 480 0 0 {name=GA2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1020 480 0 0 {name=l62 lab=rstb}
C {lab_pin.sym} 1060 510 0 1 {name=l63 lab=m2}
C {lab_pin.sym} 1060 480 0 1 {name=l64 lab=vdd}
T {nand with rstb} 1100 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 640 0 0 {name=GA3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 610 0 1 {name=l65 lab=m2}
C {lab_pin.sym} 1020 640 0 0 {name=l66 lab=m}
C {lab_pin.sym} 1060 670 0 1 {name=l67 lab=na}
C {lab_pin.sym} 1060 640 0 1 {name=l68 lab=vss}
T {stacked pair at twice the width} 1100 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 800 0 0 {name=GA4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l69 lab=na}
C {lab_pin.sym} 1020 800 0 0 {name=l70 lab=rstb}
C {lab_pin.sym} 1060 830 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l72 lab=vss}
T {stacked pair at twice the width} 1100 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 960 0 0 {name=GB1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 930 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1020 960 0 0 {name=l74 lab=m2}
C {lab_pin.sym} 1060 990 0 1 {name=l75 lab=m2b}
C {lab_pin.sym} 1060 960 0 1 {name=l76 lab=vdd}
T {master feedback} 1100 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1120 0 0 {name=GB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 1 {name=l77 lab=m2b}
C {lab_pin.sym} 1020 1120 0 0 {name=l78 lab=m2}
C {lab_pin.sym} 1060 1150 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1060 1120 0 1 {name=l80 lab=vss}
T {master feedback} 1100 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1280 0 0 {name=TB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1250 0 1 {name=l81 lab=m2b}
C {lab_pin.sym} 1020 1280 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 1060 1310 0 1 {name=l83 lab=m}
C {lab_pin.sym} 1060 1280 0 1 {name=l84 lab=vss}
T {feedback gate} 1100 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1440 0 0 {name=TB2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 1 {name=l85 lab=m}
C {lab_pin.sym} 1020 1440 0 0 {name=l86 lab=clkb}
C {lab_pin.sym} 1060 1470 0 1 {name=l87 lab=m2b}
C {lab_pin.sym} 1060 1440 0 1 {name=l88 lab=vdd}
T {feedback gate} 1100 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=TC1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l89 lab=m2}
C {lab_pin.sym} 1540 0 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 1580 30 0 1 {name=l91 lab=s}
C {lab_pin.sym} 1580 0 0 1 {name=l92 lab=vss}
T {transmission gate} 1620 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 160 0 0 {name=TC2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 130 0 1 {name=l93 lab=s}
C {lab_pin.sym} 1540 160 0 0 {name=l94 lab=clkb}
C {lab_pin.sym} 1580 190 0 1 {name=l95 lab=m2}
C {lab_pin.sym} 1580 160 0 1 {name=l96 lab=vdd}
T {transmission gate} 1620 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 320 0 0 {name=GC1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 290 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1540 320 0 0 {name=l98 lab=s}
C {lab_pin.sym} 1580 350 0 1 {name=l99 lab=nc}
C {lab_pin.sym} 1580 320 0 1 {name=l100 lab=vdd}
T {nor with rst, stacked PMOS at twice the width} 1620 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 480 0 0 {name=GC2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 450 0 1 {name=l101 lab=nc}
C {lab_pin.sym} 1540 480 0 0 {name=l102 lab=rst}
C {lab_pin.sym} 1580 510 0 1 {name=l103 lab=q}
C {lab_pin.sym} 1580 480 0 1 {name=l104 lab=vdd}
T {nor with rst} 1620 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 640 0 0 {name=GC3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 610 0 1 {name=l105 lab=q}
C {lab_pin.sym} 1540 640 0 0 {name=l106 lab=s}
C {lab_pin.sym} 1580 670 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1580 640 0 1 {name=l108 lab=vss}
T {nor with rst} 1620 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 800 0 0 {name=GC4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l109 lab=q}
C {lab_pin.sym} 1540 800 0 0 {name=l110 lab=rst}
C {lab_pin.sym} 1580 830 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1580 800 0 1 {name=l112 lab=vss}
T {nor with rst} 1620 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 960 0 0 {name=GD1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 930 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1540 960 0 0 {name=l114 lab=q}
C {lab_pin.sym} 1580 990 0 1 {name=l115 lab=qb}
C {lab_pin.sym} 1580 960 0 1 {name=l116 lab=vdd}
T {slave feedback} 1620 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1120 0 0 {name=GD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1090 0 1 {name=l117 lab=qb}
C {lab_pin.sym} 1540 1120 0 0 {name=l118 lab=q}
C {lab_pin.sym} 1580 1150 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1580 1120 0 1 {name=l120 lab=vss}
T {slave feedback} 1620 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1280 0 0 {name=TD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1250 0 1 {name=l121 lab=qb}
C {lab_pin.sym} 1540 1280 0 0 {name=l122 lab=clkb}
C {lab_pin.sym} 1580 1310 0 1 {name=l123 lab=s}
C {lab_pin.sym} 1580 1280 0 1 {name=l124 lab=vss}
T {feedback gate} 1620 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1440 0 0 {name=TD2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1410 0 1 {name=l125 lab=s}
C {lab_pin.sym} 1540 1440 0 0 {name=l126 lab=clk}
C {lab_pin.sym} 1580 1470 0 1 {name=l127 lab=qb}
C {lab_pin.sym} 1580 1440 0 1 {name=l128 lab=vdd}
T {feedback gate} 1620 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=MT1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 2060 0 0 0 {name=l130 lab=q}
C {lab_pin.sym} 2100 30 0 1 {name=l131 lab=timer}
C {lab_pin.sym} 2100 0 0 1 {name=l132 lab=vdd}
T {10/0.45: recharges CT within about 3 ns} 2140 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 160 0 0 {name=MT2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 130 0 1 {name=l133 lab=tr}
C {lab_pin.sym} 2060 160 0 0 {name=l134 lab=q}
C {lab_pin.sym} 2100 190 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2100 160 0 1 {name=l136 lab=vss}
T {discharge switch, small beside RT} 2140 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 320 0 0 {name=RT w=0.5u l=57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 290 0 1 {name=l137 lab=timer}
C {lab_pin.sym} 2080 350 0 1 {name=l138 lab=tr}
T {about 30 kohm: RC near 10 ns, half swing after 7 ns at tt} 2120 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 480 0 0 {name=CT model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 450 0 1 {name=l139 lab=timer}
C {lab_pin.sym} 2080 510 0 1 {name=l140 lab=vss}
T {about 0.34 pF} 2120 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 640 0 0 {name=MT3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 610 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2060 640 0 0 {name=l142 lab=timer}
C {lab_pin.sym} 2100 670 0 1 {name=l143 lab=tb1}
C {lab_pin.sym} 2100 640 0 1 {name=l144 lab=vdd}
T {timer threshold} 2140 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 800 0 0 {name=MT4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l145 lab=tb1}
C {lab_pin.sym} 2060 800 0 0 {name=l146 lab=timer}
C {lab_pin.sym} 2100 830 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2100 800 0 1 {name=l148 lab=vss}
T {timer threshold} 2140 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 960 0 0 {name=MT5 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 930 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2060 960 0 0 {name=l150 lab=tb1}
C {lab_pin.sym} 2100 990 0 1 {name=l151 lab=tbuf}
C {lab_pin.sym} 2100 960 0 1 {name=l152 lab=vdd}
T {timer buffer, low once the hold time has passed} 2140 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1120 0 0 {name=MT6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1090 0 1 {name=l153 lab=tbuf}
C {lab_pin.sym} 2060 1120 0 0 {name=l154 lab=tb1}
C {lab_pin.sym} 2100 1150 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2100 1120 0 1 {name=l156 lab=vss}
T {timer buffer} 2140 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=MR1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=l158 lab=tbuf}
C {lab_pin.sym} 2620 30 0 1 {name=l159 lab=nr}
C {lab_pin.sym} 2620 0 0 1 {name=l160 lab=vdd}
T {nor, stacked PMOS at twice the width} 2660 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 160 0 0 {name=MR2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 130 0 1 {name=l161 lab=nr}
C {lab_pin.sym} 2580 160 0 0 {name=l162 lab=data}
C {lab_pin.sym} 2620 190 0 1 {name=l163 lab=rst}
C {lab_pin.sym} 2620 160 0 1 {name=l164 lab=vdd}
T {nor} 2660 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 320 0 0 {name=MR3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 290 0 1 {name=l165 lab=rst}
C {lab_pin.sym} 2580 320 0 0 {name=l166 lab=tbuf}
C {lab_pin.sym} 2620 350 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2620 320 0 1 {name=l168 lab=vss}
T {nor} 2660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 480 0 0 {name=MR4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 450 0 1 {name=l169 lab=rst}
C {lab_pin.sym} 2580 480 0 0 {name=l170 lab=data}
C {lab_pin.sym} 2620 510 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2620 480 0 1 {name=l172 lab=vss}
T {nor} 2660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 640 0 0 {name=MR5 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 610 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2580 640 0 0 {name=l174 lab=rst}
C {lab_pin.sym} 2620 670 0 1 {name=l175 lab=rstb}
C {lab_pin.sym} 2620 640 0 1 {name=l176 lab=vdd}
T {clear inverse} 2660 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 800 0 0 {name=MR6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l177 lab=rstb}
C {lab_pin.sym} 2580 800 0 0 {name=l178 lab=rst}
C {lab_pin.sym} 2620 830 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2620 800 0 1 {name=l180 lab=vss}
T {clear inverse} 2660 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 0 0 0 {name=MO1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 -30 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 3100 0 0 0 {name=l182 lab=q}
C {lab_pin.sym} 3140 30 0 1 {name=l183 lab=qo}
C {lab_pin.sym} 3140 0 0 1 {name=l184 lab=vdd}
T {first stage} 3180 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 160 0 0 {name=MO2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 130 0 1 {name=l185 lab=qo}
C {lab_pin.sym} 3100 160 0 0 {name=l186 lab=q}
C {lab_pin.sym} 3140 190 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 3140 160 0 1 {name=l188 lab=vss}
T {first stage} 3180 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 320 0 0 {name=MO3 l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 290 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 3100 320 0 0 {name=l190 lab=qo}
C {lab_pin.sym} 3140 350 0 1 {name=l191 lab=out}
C {lab_pin.sym} 3140 320 0 1 {name=l192 lab=vdd}
T {12/0.45 and 4/0.45: about 0.3 ns edges into 50 fF} 3180 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 480 0 0 {name=MO4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 450 0 1 {name=l193 lab=out}
C {lab_pin.sym} 3100 480 0 0 {name=l194 lab=qo}
C {lab_pin.sym} 3140 510 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 3140 480 0 1 {name=l196 lab=vss}
T {output stage} 3180 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 640 0 0 {name=MA1 l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 610 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 3100 640 0 0 {name=l198 lab=darb}
C {lab_pin.sym} 3140 670 0 1 {name=l199 lab=arm}
C {lab_pin.sym} 3140 640 0 1 {name=l200 lab=vdd}
T {arm driver from the buffered data} 3180 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 800 0 0 {name=MA2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 770 0 1 {name=l201 lab=arm}
C {lab_pin.sym} 3100 800 0 0 {name=l202 lab=darb}
C {lab_pin.sym} 3140 830 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 3140 800 0 1 {name=l204 lab=vss}
T {arm driver} 3180 760 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=zc}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=zcb}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=ar}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=arb}
C {opin.sym} -300 -80 0 0 {name=p7 lab=out}
C {opin.sym} -300 -60 0 0 {name=p8 lab=arm}
