v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MC1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 240 0 0 {name=MC2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 100 0 0 {name=MC3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 240 0 0 {name=MC4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=MD1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 240 0 0 {name=MD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 100 0 0 {name=MD3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 240 0 0 {name=MD4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 100 0 0 {name=MA1 l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 240 0 0 {name=MA2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 100 0 0 {name=MX1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 240 0 0 {name=MX2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 100 0 0 {name=MX3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 240 0 0 {name=MX4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 900 0 0 {name=TA1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 900 2 1 {name=TA2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 800 0 0 {name=GA1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 940 0 0 {name=GA3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1040 0 0 {name=GA4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=GA2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 900 0 0 {name=TC1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 900 2 1 {name=TC2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 700 0 0 {name=GC1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 800 0 0 {name=GC2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 940 0 0 {name=GC3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 940 0 0 {name=GC4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 800 0 0 {name=MO1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 940 0 0 {name=MO2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 800 0 0 {name=MO3 l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 940 0 0 {name=MO4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 930 1400 0 1 {name=GB1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 930 1540 0 1 {name=GB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1500 0 1 {name=TB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1500 2 0 {name=TB2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1400 0 1 {name=GD1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1540 0 1 {name=GD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1830 1500 0 1 {name=TD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1630 1500 2 0 {name=TD2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2100 0 0 {name=MT1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2340 0 0 {name=MT2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 120 2240 0 0 {name=RT w=0.5u l=57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 560 2240 0 0 {name=CT model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2100 0 0 {name=MT3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2240 0 0 {name=MT4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 2100 0 0 {name=MT5 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 2240 0 0 {name=MT6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 2000 0 0 {name=MR1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 2100 0 0 {name=MR2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 2240 0 0 {name=MR3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 2240 0 0 {name=MR4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 2100 0 0 {name=MR5 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 2240 0 0 {name=MR6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 130 120 170 {}
N 120 170 120 210 {}
N 80 100 80 170 {}
N 80 170 80 240 {}
N 120 100 120 70 {}
N 120 240 120 270 {}
N -40 170 80 170 {}
N 460 130 460 170 {}
N 460 170 460 210 {}
N 420 100 420 170 {}
N 420 170 420 240 {}
N 460 100 460 70 {}
N 460 240 460 270 {}
N 120 170 420 170 {}
N 460 170 540 170 {}
N 820 130 820 170 {}
N 820 170 820 210 {}
N 780 100 780 170 {}
N 780 170 780 240 {}
N 820 100 820 70 {}
N 820 240 820 270 {}
N 660 170 780 170 {}
N 1160 130 1160 170 {}
N 1160 170 1160 210 {}
N 1120 100 1120 170 {}
N 1120 170 1120 240 {}
N 1160 100 1160 70 {}
N 1160 240 1160 270 {}
N 820 170 1000 170 {}
N 1000 170 1120 170 {}
N 1160 170 1240 170 {}
N 1500 130 1500 170 {}
N 1500 170 1500 210 {}
N 1460 100 1460 170 {}
N 1460 170 1460 240 {}
N 1500 100 1500 70 {}
N 1500 240 1500 270 {}
N 1000 170 1000 305 {}
N 1000 305 1460 305 {}
N 1460 305 1460 240 {}
N 1500 170 1580 170 {}
N 1920 130 1920 170 {}
N 1920 170 1920 210 {}
N 1880 100 1880 170 {}
N 1880 170 1880 240 {}
N 1920 100 1920 70 {}
N 1920 240 1920 270 {}
N 1760 170 1880 170 {}
N 1920 170 1980 170 {}
N 2260 130 2260 170 {}
N 2260 170 2260 210 {}
N 2220 100 2220 170 {}
N 2220 170 2220 240 {}
N 2260 100 2260 70 {}
N 2260 240 2260 270 {}
N 2100 170 2220 170 {}
N 2260 170 2320 170 {}
N 120 70 120 0 {}
N 460 70 460 0 {}
N 820 70 820 0 {}
N 1160 70 1160 0 {}
N 1500 70 1500 0 {}
N 1920 70 1920 0 {}
N 2260 70 2260 0 {}
N 120 270 120 340 {}
N 460 270 460 340 {}
N 820 270 820 340 {}
N 1160 270 1160 340 {}
N 1500 270 1500 340 {}
N 1920 270 1920 340 {}
N 2260 270 2260 340 {}
N -40 0 2260 0 {}
N -40 340 2260 340 {}
N 120 870 320 870 {}
N 120 930 120 960 {}
N 120 960 320 960 {}
N 320 960 320 930 {}
N 120 900 170 900 {}
N 320 900 370 900 {}
N -40 870 120 870 {}
N 320 960 400 960 {}
N 400 960 480 960 {}
N 480 800 480 940 {}
N 480 940 480 960 {}
N 520 830 520 870 {}
N 520 870 520 910 {}
N 520 970 520 1010 {}
N 820 830 820 870 {}
N 520 870 820 870 {}
N 820 870 950 870 {}
N 950 870 1120 870 {}
N 1120 870 1320 870 {}
N 1120 930 1120 960 {}
N 1120 960 1320 960 {}
N 1320 960 1320 930 {}
N 1120 900 1170 900 {}
N 1320 900 1370 900 {}
N 1320 960 1380 960 {}
N 1380 960 1430 960 {}
N 1480 700 1430 700 {}
N 1430 700 1430 940 {}
N 1430 940 1430 960 {}
N 1430 940 1480 940 {}
N 1520 730 1520 770 {}
N 1520 830 1520 870 {}
N 1520 870 1520 910 {}
N 1820 910 1820 870 {}
N 1520 870 1820 870 {}
N 1820 870 2020 870 {}
N 2020 870 2140 870 {}
N 2180 830 2180 870 {}
N 2180 870 2180 910 {}
N 2140 800 2140 870 {}
N 2140 870 2140 940 {}
N 2180 800 2180 770 {}
N 2180 940 2180 970 {}
N 2520 830 2520 870 {}
N 2520 870 2520 910 {}
N 2480 800 2480 870 {}
N 2480 870 2480 940 {}
N 2520 800 2520 770 {}
N 2520 940 2520 970 {}
N 2180 870 2480 870 {}
N 2520 870 2600 870 {}
N 520 800 520 770 {}
N 820 800 820 770 {}
N 520 940 570 940 {}
N 520 1040 520 1070 {}
N 1520 700 1520 670 {}
N 1520 800 1570 800 {}
N 1520 940 1520 970 {}
N 1820 940 1820 970 {}
N 520 770 520 600 {}
N 820 770 820 600 {}
N 1520 670 1520 600 {}
N 2180 770 2180 600 {}
N 2520 770 2520 600 {}
N 520 1070 520 1140 {}
N 1520 970 1520 1140 {}
N 1820 970 1820 1140 {}
N 2180 970 2180 1140 {}
N 2520 970 2520 1140 {}
N -40 600 2520 600 {}
N -40 1140 2520 1140 {}
N 910 1430 910 1470 {}
N 910 1470 910 1510 {}
N 950 1400 950 1470 {}
N 950 1470 950 1540 {}
N 910 1400 910 1370 {}
N 910 1540 910 1570 {}
N 950 870 950 1400 {}
N 740 1470 540 1470 {}
N 740 1530 740 1560 {}
N 740 1560 540 1560 {}
N 540 1560 540 1530 {}
N 740 1500 690 1500 {}
N 540 1500 490 1500 {}
N 910 1470 740 1470 {}
N 540 1560 400 1560 {}
N 400 1560 400 960 {}
N 1980 1430 1980 1470 {}
N 1980 1470 1980 1510 {}
N 2020 1400 2020 1470 {}
N 2020 1470 2020 1540 {}
N 1980 1400 1980 1370 {}
N 1980 1540 1980 1570 {}
N 2020 870 2020 1400 {}
N 1810 1470 1610 1470 {}
N 1810 1530 1810 1560 {}
N 1810 1560 1610 1560 {}
N 1610 1560 1610 1530 {}
N 1810 1500 1760 1500 {}
N 1610 1500 1560 1500 {}
N 1980 1470 1810 1470 {}
N 1610 1560 1380 1560 {}
N 1380 1560 1380 960 {}
N 910 1370 910 1300 {}
N 1980 1370 1980 1300 {}
N 910 1570 910 1640 {}
N 1980 1570 1980 1640 {}
N -40 1300 1980 1300 {}
N -40 1640 1980 1640 {}
N -40 2170 80 2170 {}
N 80 2100 80 2170 {}
N 80 2170 80 2340 {}
N 120 2130 120 2170 {}
N 120 2170 120 2210 {}
N 120 2270 120 2310 {}
N 120 2170 560 2170 {}
N 560 2170 780 2170 {}
N 560 2170 560 2210 {}
N 560 2270 560 2440 {}
N 820 2130 820 2170 {}
N 820 2170 820 2210 {}
N 780 2100 780 2170 {}
N 780 2170 780 2240 {}
N 820 2100 820 2070 {}
N 820 2240 820 2270 {}
N 1160 2130 1160 2170 {}
N 1160 2170 1160 2210 {}
N 1120 2100 1120 2170 {}
N 1120 2170 1120 2240 {}
N 1160 2100 1160 2070 {}
N 1160 2240 1160 2270 {}
N 820 2170 1120 2170 {}
N 1160 2170 1510 2170 {}
N 1560 2000 1510 2000 {}
N 1510 2000 1510 2170 {}
N 1510 2170 1510 2240 {}
N 1510 2240 1560 2240 {}
N 1600 2030 1600 2070 {}
N 1600 2130 1600 2170 {}
N 1600 2170 1600 2210 {}
N 1900 2210 1900 2170 {}
N 2220 2130 2220 2170 {}
N 2220 2170 2220 2210 {}
N 2180 2100 2180 2170 {}
N 2180 2170 2180 2240 {}
N 2220 2100 2220 2070 {}
N 2220 2240 2220 2270 {}
N 1600 2170 1900 2170 {}
N 1900 2170 2180 2170 {}
N 2220 2170 2300 2170 {}
N 120 2100 120 2070 {}
N 120 2340 120 2370 {}
N 1600 2000 1600 1970 {}
N 1600 2100 1650 2100 {}
N 1600 2240 1600 2270 {}
N 1900 2240 1900 2270 {}
N 120 2070 120 1900 {}
N 1600 1970 1600 1900 {}
N 820 2070 820 1900 {}
N 1160 2070 1160 1900 {}
N 2220 2070 2220 1900 {}
N 120 2370 120 2440 {}
N 1600 2270 1600 2440 {}
N 1900 2270 1900 2440 {}
N 820 2270 820 2440 {}
N 1160 2270 1160 2440 {}
N 2220 2270 2220 2440 {}
N -40 1900 2220 1900 {}
N -40 2440 2220 2440 {}
C {ipin.sym} -40 170 0 0 {name=p1 lab=zc}
C {lab_pin.sym} 540 170 0 1 {name=l1 lab=clk}
C {lab_wire.sym} 280 170 0 0 {name=l2 lab=clkb}
C {ipin.sym} 660 170 0 0 {name=p2 lab=ar}
C {lab_pin.sym} 1240 170 0 1 {name=l3 lab=data}
C {opin.sym} 1580 170 0 0 {name=p3 lab=arm}
C {ipin.sym} 1760 170 0 0 {name=p4 lab=zcb}
C {lab_pin.sym} 1980 170 0 1 {name=l4 lab=zcdummy}
C {ipin.sym} 2100 170 0 0 {name=p5 lab=arb}
C {lab_pin.sym} 2320 170 0 1 {name=l5 lab=ardummy}
C {iopin.sym} -40 0 2 0 {name=p6 lab=vdd}
C {iopin.sym} -40 340 2 0 {name=p7 lab=vss}
C {lab_pin.sym} -40 870 0 0 {name=l6 lab=data}
C {lab_pin.sym} 170 900 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 370 900 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 80 900 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 280 900 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 780 800 0 0 {name=l11 lab=rstb}
C {lab_pin.sym} 480 1040 0 0 {name=l12 lab=rstb}
C {lab_pin.sym} 1170 900 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1370 900 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1080 900 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 1280 900 0 0 {name=l16 lab=clkb}
C {lab_pin.sym} 1480 800 0 0 {name=l17 lab=rst}
C {lab_pin.sym} 1780 940 0 0 {name=l18 lab=rst}
C {lab_wire.sym} 1670 870 0 0 {name=l19 lab=q}
C {opin.sym} 2600 870 0 0 {name=p8 lab=out}
C {lab_pin.sym} 570 940 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1570 800 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -40 600 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -40 1140 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 690 1500 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 490 1500 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 780 1500 0 1 {name=l26 lab=clk}
C {lab_pin.sym} 580 1500 0 1 {name=l27 lab=clkb}
C {lab_pin.sym} 1760 1500 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1560 1500 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1850 1500 0 1 {name=l30 lab=clkb}
C {lab_pin.sym} 1650 1500 0 1 {name=l31 lab=clk}
C {lab_pin.sym} -40 1300 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} -40 1640 0 0 {name=l33 lab=vss}
C {lab_pin.sym} -40 2170 0 0 {name=l34 lab=q}
C {lab_pin.sym} 1560 2100 0 0 {name=l35 lab=data}
C {lab_pin.sym} 1860 2240 0 0 {name=l36 lab=data}
C {lab_wire.sym} 1750 2170 0 0 {name=l37 lab=rst}
C {lab_pin.sym} 2300 2170 0 1 {name=l38 lab=rstb}
C {lab_pin.sym} 1650 2100 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -40 1900 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} -40 2440 0 0 {name=l41 lab=vss}
C {lab_wire.sym} 1230 305 0 0 {name=l42 lab=darb}
C {lab_wire.sym} 220 960 0 0 {name=l43 lab=m}
C {lab_wire.sym} 670 870 0 0 {name=l44 lab=m2}
C {lab_wire.sym} 520 990 1 0 {name=l45 lab=na}
C {lab_wire.sym} 1500 1560 0 0 {name=l46 lab=s}
C {lab_wire.sym} 1520 750 1 0 {name=l47 lab=nc}
C {lab_wire.sym} 2330 870 0 0 {name=l48 lab=qo}
C {lab_wire.sym} 640 1470 0 0 {name=l49 lab=m2b}
C {lab_wire.sym} 1710 1470 0 0 {name=l50 lab=qb}
C {lab_wire.sym} 340 2170 0 0 {name=l51 lab=timer}
C {lab_wire.sym} 120 2290 1 0 {name=l52 lab=tr}
C {lab_wire.sym} 970 2170 0 0 {name=l53 lab=tb1}
C {lab_wire.sym} 1340 2170 0 0 {name=l54 lab=tbuf}
C {lab_wire.sym} 1600 2050 1 0 {name=l55 lab=nr}
T {3/0.45 against 1/0.45: hv pmos
is about three times weaker} 220 72 0 0 0.2 0.2 {}
T {minimum logic nmos} 220 212 0 0 0.2 0.2 {}
T {clock buffer} 560 72 0 0 0.2 0.2 {}
T {clock buffer} 560 212 0 0 0.2 0.2 {}
T {data buffer} 920 72 0 0 0.2 0.2 {}
T {data buffer} 920 212 0 0 0.2 0.2 {}
T {data buffer} 1260 72 0 0 0.2 0.2 {}
T {data buffer} 1260 212 0 0 0.2 0.2 {}
T {arm driver from the buffered
data} 1600 72 0 0 0.2 0.2 {}
T {arm driver} 1600 212 0 0 0.2 0.2 {}
T {same load as MC1 and MC2} 2020 72 0 0 0.2 0.2 {}
T {same load as MC1 and MC2} 2020 212 0 0 0.2 0.2 {}
T {same load as MD1 and MD2} 2360 72 0 0 0.2 0.2 {}
T {same load as MD1 and MD2} 2360 212 0 0 0.2 0.2 {}
T {transmission gate} 140 845 0 0 0.2 0.2 {}
T {nand with rstb} 620 772 0 0 0.2 0.2 {}
T {stacked pair at twice the width} 620 912 0 0 0.2 0.2 {}
T {stacked pair at twice the width} 620 1012 0 0 0.2 0.2 {}
T {nand with rstb} 920 772 0 0 0.2 0.2 {}
T {transmission gate} 1140 845 0 0 0.2 0.2 {}
T {nor with rst, stacked pmos at
twice the width} 1620 672 0 0 0.2 0.2 {}
T {nor with rst} 1620 772 0 0 0.2 0.2 {}
T {nor with rst} 1620 912 0 0 0.2 0.2 {}
T {nor with rst} 1920 912 0 0 0.2 0.2 {}
T {first stage} 2280 772 0 0 0.2 0.2 {}
T {first stage} 2280 912 0 0 0.2 0.2 {}
T {12/0.45 and 4/0.45: about 0.3 ns
edges into 50 fF} 2620 772 0 0 0.2 0.2 {}
T {output stage} 2620 912 0 0 0.2 0.2 {}
T {master feedback} 990 1372 0 0 0.2 0.2 {}
T {master feedback} 990 1512 0 0 0.2 0.2 {}
T {feedback gate} 560 1445 0 0 0.2 0.2 {}
T {slave feedback} 2060 1372 0 0 0.2 0.2 {}
T {slave feedback} 2060 1512 0 0 0.2 0.2 {}
T {feedback gate} 1630 1445 0 0 0.2 0.2 {}
T {10/0.45: recharges CT within
about 3 ns} 220 2072 0 0 0.2 0.2 {}
T {discharge switch, small beside
RT} 220 2312 0 0 0.2 0.2 {}
T {about 30 kohm: rc near 10 ns,
half swing after 7 ns at tt} 245 2215 0 0 0.2 0.2 {}
T {about 0.34 pF} 685 2215 0 0 0.2 0.2 {}
T {timer threshold} 920 2072 0 0 0.2 0.2 {}
T {timer threshold} 920 2212 0 0 0.2 0.2 {}
T {timer buffer, low once the hold
time has passed} 1260 2072 0 0 0.2 0.2 {}
T {timer buffer} 1260 2212 0 0 0.2 0.2 {}
T {nor, stacked pmos at twice the
width} 1700 1972 0 0 0.2 0.2 {}
T {nor} 1700 2072 0 0 0.2 0.2 {}
T {nor} 1700 2212 0 0 0.2 0.2 {}
T {nor} 2000 2212 0 0 0.2 0.2 {}
T {clear inverse} 2320 2072 0 0 0.2 0.2 {}
T {clear inverse} 2320 2212 0 0 0.2 0.2 {}
