v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -110 0 0 {name=MB0 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 220 -580 0 0 {name=RDA w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=2}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -460 0 0 {name=MDA l=1u w=20u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -260 0 0 {name=M1 l=0.45u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1020 -580 0 0 {name=RDB w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -460 0 0 {name=MDB l=1u w=20u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -260 0 0 {name=M2 l=0.45u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 620 -190 0 0 {name=RDEG w=1u l=9.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 510 -110 0 0 {name=CPA model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 760 -110 0 0 {name=CPB model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -110 0 0 {name=MTP l=2u w=5u ng=1 m=14 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -110 0 0 {name=MTN l=2u w=5u ng=1 m=14 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1420 -580 0 0 {name=RCD1 w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -460 0 0 {name=MCD1 l=1u w=20u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -110 0 0 {name=MRD1 l=2u w=5u ng=1 m=28 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1760 -580 0 0 {name=RCU1 w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -460 0 0 {name=MCU1 l=1u w=20u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 -110 0 0 {name=MRU1 l=2u w=5u ng=1 m=14 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2100 -580 0 0 {name=RCA1 w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -460 0 0 {name=MCA1 l=1u w=20u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -110 0 0 {name=MRA1 l=2u w=5u ng=1 m=7 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2440 -580 0 0 {name=RCD2 w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 -460 0 0 {name=MCD2 l=1u w=20u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 -110 0 0 {name=MRD2 l=2u w=5u ng=1 m=28 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2780 -580 0 0 {name=RCU2 w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 -460 0 0 {name=MCU2 l=1u w=20u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 -110 0 0 {name=MRU2 l=2u w=5u ng=1 m=14 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3120 -580 0 0 {name=RCA2 w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -460 0 0 {name=MCA2 l=1u w=20u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -110 0 0 {name=MRA2 l=2u w=5u ng=1 m=7 model=sg13_hv_nmos spiceprefix=X}
N -420 -200 -180 -200 {}
N -180 -200 -180 -140 {}
N -220 -110 -220 -160 {}
N -220 -160 -180 -160 {}
N -180 -110 -180 -80 {}
N 220 -640 220 -610 {}
N 220 -550 220 -490 {}
N 220 -430 220 -420 {}
N 220 -420 220 -400 {}
N 220 -400 220 -290 {}
N 180 -460 180 -420 {}
N 180 -420 220 -420 {}
N 220 -460 270 -460 {}
N 220 -260 270 -260 {}
N 1020 -640 1020 -610 {}
N 1020 -550 1020 -490 {}
N 1020 -430 1020 -420 {}
N 1020 -420 1020 -380 {}
N 1020 -380 1020 -290 {}
N 980 -460 980 -420 {}
N 980 -420 1020 -420 {}
N 1020 -460 1070 -460 {}
N 1020 -260 1070 -260 {}
N 140 -260 180 -260 {}
N 940 -260 980 -260 {}
N 220 -230 220 -220 {}
N 220 -220 220 -140 {}
N 1020 -230 1020 -160 {}
N 1020 -160 1020 -140 {}
N 220 -220 510 -220 {}
N 510 -220 620 -220 {}
N 620 -160 760 -160 {}
N 760 -160 1020 -160 {}
N 510 -220 510 -140 {}
N 760 -160 760 -140 {}
N 510 -80 510 -20 {}
N 760 -80 760 -20 {}
N 220 -110 220 -80 {}
N 1020 -110 1020 -80 {}
N 1420 -640 1420 -610 {}
N 1420 -550 1420 -490 {}
N 1420 -430 1420 -300 {}
N 1420 -300 1420 -140 {}
N 1420 -300 1460 -300 {}
N 1380 -460 1380 -400 {}
N 220 -400 1380 -400 {}
N 1420 -460 1470 -460 {}
N 1420 -110 1420 -80 {}
N 1760 -640 1760 -610 {}
N 1760 -550 1760 -490 {}
N 1760 -430 1760 -300 {}
N 1760 -300 1760 -140 {}
N 1760 -300 1800 -300 {}
N 1720 -460 1720 -400 {}
N 1380 -400 1720 -400 {}
N 1760 -460 1810 -460 {}
N 1760 -110 1760 -80 {}
N 2100 -640 2100 -610 {}
N 2100 -550 2100 -490 {}
N 2100 -430 2100 -300 {}
N 2100 -300 2100 -140 {}
N 2100 -300 2140 -300 {}
N 2060 -460 2060 -400 {}
N 1720 -400 2060 -400 {}
N 2100 -460 2150 -460 {}
N 2100 -110 2100 -80 {}
N 2440 -640 2440 -610 {}
N 2440 -550 2440 -490 {}
N 2440 -430 2440 -300 {}
N 2440 -300 2440 -140 {}
N 2440 -300 2480 -300 {}
N 2400 -460 2400 -380 {}
N 1020 -380 2400 -380 {}
N 2440 -460 2490 -460 {}
N 2440 -110 2440 -80 {}
N 2780 -640 2780 -610 {}
N 2780 -550 2780 -490 {}
N 2780 -430 2780 -300 {}
N 2780 -300 2780 -140 {}
N 2780 -300 2820 -300 {}
N 2740 -460 2740 -380 {}
N 2400 -380 2740 -380 {}
N 2780 -460 2830 -460 {}
N 2780 -110 2780 -80 {}
N 3120 -640 3120 -610 {}
N 3120 -550 3120 -490 {}
N 3120 -430 3120 -300 {}
N 3120 -300 3120 -140 {}
N 3120 -300 3160 -300 {}
N 3080 -460 3080 -380 {}
N 2740 -380 3080 -380 {}
N 3120 -460 3170 -460 {}
N 3120 -110 3120 -80 {}
N -220 -110 -220 -55 {}
N 180 -110 180 -55 {}
N -220 -55 180 -55 {}
N 980 -110 980 -55 {}
N 180 -55 980 -55 {}
N 1380 -110 1380 -55 {}
N 980 -55 1380 -55 {}
N 1720 -110 1720 -55 {}
N 1380 -55 1720 -55 {}
N 2060 -110 2060 -55 {}
N 1720 -55 2060 -55 {}
N 2400 -110 2400 -55 {}
N 2060 -55 2400 -55 {}
N 2740 -110 2740 -55 {}
N 2400 -55 2740 -55 {}
N 3080 -110 3080 -55 {}
N 2740 -55 3080 -55 {}
N -300 -640 3120 -640 {}
N -300 -20 3120 -20 {}
N -180 -80 -180 -20 {}
N 220 -80 220 -20 {}
N 1020 -80 1020 -20 {}
N 1420 -80 1420 -20 {}
N 1760 -80 1760 -20 {}
N 2100 -80 2100 -20 {}
N 2440 -80 2440 -20 {}
N 2780 -80 2780 -20 {}
N 3120 -80 3120 -20 {}
C {ipin.sym} -420 -200 0 0 {name=p1 lab=ib}
C {lab_pin.sym} 270 -460 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 270 -260 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 1070 -460 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 1070 -260 0 1 {name=l4 lab=vss}
C {ipin.sym} 40 -260 0 0 {name=p2 lab=inp}
C {ipin.sym} 840 -260 0 0 {name=p3 lab=inn}
C {opin.sym} 1460 -300 0 0 {name=p4 lab=dp}
C {lab_pin.sym} 1470 -460 0 1 {name=l5 lab=vdd}
C {opin.sym} 1800 -300 0 0 {name=p5 lab=up}
C {lab_pin.sym} 1810 -460 0 1 {name=l6 lab=vdd}
C {opin.sym} 2140 -300 0 0 {name=p6 lab=ap}
C {lab_pin.sym} 2150 -460 0 1 {name=l7 lab=vdd}
C {opin.sym} 2480 -300 0 0 {name=p7 lab=dn}
C {lab_pin.sym} 2490 -460 0 1 {name=l8 lab=vdd}
C {opin.sym} 2820 -300 0 0 {name=p8 lab=un}
C {lab_pin.sym} 2830 -460 0 1 {name=l9 lab=vdd}
C {opin.sym} 3160 -300 0 0 {name=p9 lab=an}
C {lab_pin.sym} 3170 -460 0 1 {name=l10 lab=vdd}
C {iopin.sym} -300 -640 2 0 {name=p10 lab=vdd}
C {iopin.sym} -300 -20 2 0 {name=p11 lab=vss}
C {lab_wire.sym} 220 -520 1 0 {name=l11 lab=sa}
C {lab_wire.sym} 800 -400 0 0 {name=l12 lab=da}
C {lab_wire.sym} 360 -220 0 0 {name=l13 lab=sp}
C {lab_wire.sym} 1020 -520 1 0 {name=l14 lab=sb}
C {lab_wire.sym} 1710 -380 0 0 {name=l15 lab=db}
C {lab_wire.sym} 890 -160 0 0 {name=l16 lab=sn}
C {lab_wire.sym} 1420 -520 1 0 {name=l17 lab=s1}
C {lab_wire.sym} 1760 -520 1 0 {name=l18 lab=s2}
C {lab_wire.sym} 2100 -520 1 0 {name=l19 lab=s3}
C {lab_wire.sym} 2440 -520 1 0 {name=l20 lab=s4}
C {lab_wire.sym} 2780 -520 1 0 {name=l21 lab=s5}
C {lab_wire.sym} 3120 -520 1 0 {name=l22 lab=s6}
T {5/2 unit at 10 uA: every nmos
source is a copy of it} -110 -138 0 0 0.2 0.2 {}
T {630 ohm: 0.09 V at 140 uA, cuts
mirror noise} 320 -605 0 0 0.2 0.2 {}
T {four 20/1 units of 35 uA} 290 -488 0 0 0.2 0.2 {}
T {80/0.45: gm near 2 mS, small
beside the degeneration} 290 -288 0 0 0.2 0.2 {}
T {as RDA} 1120 -605 0 0 0.2 0.2 {}
T {as MDA} 1090 -488 0 0 0.2 0.2 {}
T {80/0.45: as M1} 1090 -288 0 0 0.2 0.2 {}
T {about 2.45 kohm: sets gm = 0.5
mS with 2/gm of the pair} 720 -215 0 0 0.2 0.2 {}
T {wire} 580 -120 0 0 0.2 0.2 {}
T {wire} 830 -120 0 0 0.2 0.2 {}
T {14 units: 140 uA tail, 1.5 times
the largest side signal} 290 -138 0 0 0.2 0.2 {}
T {14 units: as MTP} 1090 -138 0 0 0.2 0.2 {}
T {315 ohm: eight units} 1520 -605 0 0 0.2 0.2 {}
T {x2 copy, 280 uA bias} 1490 -488 0 0 0.2 0.2 {}
T {280 uA: returns the x2 bias} 1490 -138 0 0 0.2 0.2 {}
T {630 ohm: four units} 1860 -605 0 0 0.2 0.2 {}
T {x1 copy, 140 uA bias} 1830 -488 0 0 0.2 0.2 {}
T {140 uA: returns the x1 bias} 1830 -138 0 0 0.2 0.2 {}
T {1.26 kohm: two units} 2200 -605 0 0 0.2 0.2 {}
T {x1/2 copy, 70 uA bias} 2170 -488 0 0 0.2 0.2 {}
T {70 uA: returns the x1/2 bias} 2170 -138 0 0 0.2 0.2 {}
T {as RCD1} 2540 -605 0 0 0.2 0.2 {}
T {as MCD1} 2510 -488 0 0 0.2 0.2 {}
T {as MRD1} 2510 -138 0 0 0.2 0.2 {}
T {as RCU1} 2880 -605 0 0 0.2 0.2 {}
T {as MCU1} 2850 -488 0 0 0.2 0.2 {}
T {as MRU1} 2850 -138 0 0 0.2 0.2 {}
T {as RCA1} 3220 -605 0 0 0.2 0.2 {}
T {as MCA1} 3190 -488 0 0 0.2 0.2 {}
T {as MRA1} 3190 -138 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 -260 0 1 {name=lg1 lab=gp}
C {lab_pin.sym} 940 -260 0 1 {name=lg2 lab=gn}
C {sg13g2_pr/rppd.sym} -600 300 0 0 {name=RZP w=1u l=126.2u model=rppd body=vss spiceprefix=X b=0 m=1}
N -600 270 -600 250 {}
C {lab_pin.sym} -600 250 0 0 {name=lg3 lab=inp}
N -600 330 -600 350 {}
C {lab_pin.sym} -600 350 0 0 {name=lg4 lab=gp}
C {sg13g2_pr/cap_cmim.sym} -420 300 0 0 {name=CZP model=cap_cmim w=78.5u l=78.5u m=1 spiceprefix=X}
N -420 270 -420 250 {}
C {lab_pin.sym} -420 250 0 0 {name=lg5 lab=inp}
N -420 330 -420 350 {}
C {lab_pin.sym} -420 350 0 0 {name=lg6 lab=gp}
C {sg13g2_pr/rppd.sym} -240 300 0 0 {name=RPP w=1u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
N -240 270 -240 250 {}
C {lab_pin.sym} -240 250 0 0 {name=lg7 lab=gp}
N -240 330 -240 350 {}
C {lab_pin.sym} -240 350 0 0 {name=lg8 lab=ma}
C {sg13g2_pr/cap_cmim.sym} 420 300 0 0 {name=CZN model=cap_cmim w=78.5u l=78.5u m=1 spiceprefix=X}
N 420 270 420 250 {}
C {lab_pin.sym} 420 250 0 0 {name=lg15 lab=inn}
N 420 330 420 350 {}
C {lab_pin.sym} 420 350 0 0 {name=lg16 lab=gn}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RZN w=1u l=126.2u model=rppd body=vss spiceprefix=X b=0 m=1}
N 600 270 600 250 {}
C {lab_pin.sym} 600 250 0 0 {name=lg17 lab=inn}
N 600 330 600 350 {}
C {lab_pin.sym} 600 350 0 0 {name=lg18 lab=gn}
C {ipin.sym} -420 120 0 0 {name=p12 lab=dsel}
T {32.5 kohm: zero with CZP
at the 300 ns BGO decay} -720 380 0 0 0.2 0.2 {}
T {9.2 pF: gate capacitance costs
1.8 % of the fast-range gain} -470 380 0 0 0.2 0.2 {}
T {5 kohm to inn: dc gain 0.13 and
a 40 ns pole in the slow range} -290 380 0 0 0.2 0.2 {}
T {as CZP} 380 380 0 0 0.2 0.2 {}
T {as RZP} 560 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MSWN l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 270 20 250 {}
C {lab_pin.sym} 20 250 0 0 {name=lg101 lab=ma}
N 20 330 20 350 {}
C {lab_pin.sym} 20 350 0 0 {name=lg102 lab=inn}
N -20 300 -40 300 {}
C {lab_pin.sym} -40 300 0 0 {name=lg103 lab=dsel}
N 20 300 40 300 {}
C {lab_pin.sym} 40 300 0 1 {name=lg104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 300 0 0 {name=MSWP l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 180 270 180 250 {}
C {lab_pin.sym} 180 250 0 0 {name=lg105 lab=ma}
N 180 330 180 350 {}
C {lab_pin.sym} 180 350 0 0 {name=lg106 lab=inn}
N 140 300 120 300 {}
C {lab_pin.sym} 120 300 0 0 {name=lg107 lab=dselb}
N 180 300 200 300 {}
C {lab_pin.sym} 200 300 0 1 {name=lg108 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MIP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 490 20 470 {}
C {lab_pin.sym} 20 470 0 0 {name=lg109 lab=vdd}
N 20 550 20 570 {}
C {lab_pin.sym} 20 570 0 0 {name=lg110 lab=dselb}
N -20 520 -40 520 {}
C {lab_pin.sym} -40 520 0 0 {name=lg111 lab=dsel}
N 20 520 40 520 {}
C {lab_pin.sym} 40 520 0 1 {name=lg112 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 520 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 180 490 180 470 {}
C {lab_pin.sym} 180 470 0 0 {name=lg113 lab=dselb}
N 180 550 180 570 {}
C {lab_pin.sym} 180 570 0 0 {name=lg114 lab=vss}
N 140 520 120 520 {}
C {lab_pin.sym} 120 520 0 0 {name=lg115 lab=dsel}
N 180 520 200 520 {}
C {lab_pin.sym} 200 520 0 1 {name=lg116 lab=vss}
T {20/0.45 pair: below 0.4 kohm
at the inn level, ss, 3.0 V} -120 440 0 0 0.2 0.2 {}
T {dsel inverter} -60 600 0 0 0.2 0.2 {}
