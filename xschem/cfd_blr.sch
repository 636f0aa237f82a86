v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MB0 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -500 0 0 {name=MP2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 100 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -500 0 0 {name=MP3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 100 0 0 {name=MB3 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1040 -600 0 0 {name=RP1 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -500 0 0 {name=MP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 0 0 0 {name=MB5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 100 0 0 {name=MB1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1380 -600 0 0 {name=RP6 w=0.5e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -500 0 0 {name=MP6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 0 0 0 {name=MB8 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1380 120 0 0 {name=RB8 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1720 -600 0 0 {name=RP4 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -500 0 0 {name=MP4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=MB4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1720 120 0 0 {name=RB4 w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1880 -140 0 0 {name=CB1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2140 -600 0 0 {name=RP5 w=0.5e-6 l=115.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 -500 0 0 {name=MP5 l=0.9u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 100 0 0 {name=MB6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2600 -200 0 0 {name=RSP w=1e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 2760 -230 0 0 {name=CXP model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2760 -70 0 0 {name=CSP model=cap_cmim w=6.8e-6 l=6.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3000 -390 0 0 {name=RSN w=1e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 3150 -390 0 0 {name=CXN model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2900 -300 0 0 {name=CSN model=cap_cmim w=6.8e-6 l=6.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -100 0 0 {name=MA1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 100 0 0 {name=MT1 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3320 210 0 0 {name=RT1 w=2e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 -100 0 0 {name=MA2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 100 0 0 {name=MT2 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3660 210 0 0 {name=RT2 w=2e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3490 -10 0 0 {name=RA w=0.5e-6 l=165e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3980 -100 0 0 {name=MA3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3980 100 0 0 {name=MT3 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4000 210 0 0 {name=RT3 w=2e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4320 -100 0 0 {name=MA4 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4320 100 0 0 {name=MT4 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4340 210 0 0 {name=RT4 w=2e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4170 -10 0 0 {name=RB w=0.5e-6 l=165e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4700 -600 0 0 {name=RF1 w=2e-6 l=49.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4680 -500 0 0 {name=MF1 l=0.9u w=48u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5140 -600 0 0 {name=RF2 w=2e-6 l=49.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 5120 -500 0 0 {name=MF2 l=0.9u w=48u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4680 -200 0 0 {name=MC1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5120 -200 0 0 {name=MC2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4700 -110 0 0 {name=RM w=0.5e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4720 0 0 1 {name=MN1 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5120 0 0 0 {name=MN2 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4720 100 0 1 {name=MM1 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5120 100 0 0 {name=MM2 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4700 210 0 0 {name=RM1 w=2e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 5140 210 0 0 {name=RM2 w=2e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 5400 -70 0 0 {name=CI model=cap_cmim w=15.5e-6 l=15.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5700 -600 0 0 {name=RR1 w=2e-6 l=9.38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 5680 -500 0 0 {name=MR1 l=0.45u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 6140 -600 0 0 {name=RR2 w=2e-6 l=9.38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 6120 -500 0 0 {name=MR2 l=0.45u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5680 -100 0 0 {name=MK1 l=0.45u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6120 -100 0 0 {name=MK2 l=0.45u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5680 100 0 0 {name=MS1 l=1u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6120 100 0 0 {name=MS2 l=1u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5920 -10 0 0 {name=RK w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 6500 -270 0 0 {name=RLP w=1e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 6800 -270 0 0 {name=RLN w=1e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 6300 -270 0 0 {name=CSPW model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 6650 -430 2 0 {name=CSNW model=cparasitic C=30f spiceprefix=X}
N -150 40 20 40 {}
N 20 40 20 70 {}
N -20 100 -20 55 {}
N -20 55 20 55 {}
N 360 -470 360 -430 {}
N 360 -430 360 -400 {}
N 360 -400 360 70 {}
N 320 -500 320 -430 {}
N 320 -430 360 -430 {}
N 360 -400 660 -400 {}
N 660 -400 660 -500 {}
N 700 -470 700 0 {}
N 700 0 700 70 {}
N 660 100 660 55 {}
N 660 55 700 55 {}
N 1040 -700 1040 -630 {}
N 1040 -570 1040 -530 {}
N 700 0 1000 0 {}
N 1040 -470 1040 -430 {}
N 1040 -430 1040 -400 {}
N 1040 -400 1040 -30 {}
N 1000 -500 1000 -430 {}
N 1000 -430 1040 -430 {}
N 1040 30 1040 70 {}
N 1380 -700 1380 -630 {}
N 1380 -570 1380 -530 {}
N 1040 -400 1340 -400 {}
N 1340 -400 1340 -500 {}
N 1380 -470 1380 -30 {}
N 1340 0 1340 -45 {}
N 1340 -45 1380 -45 {}
N 1380 30 1380 90 {}
N 1380 150 1380 340 {}
N 1720 -700 1720 -630 {}
N 1720 -570 1720 -530 {}
N 1720 -470 1720 -200 {}
N 1720 -200 1720 -30 {}
N 1680 0 1680 -45 {}
N 1680 -45 1720 -45 {}
N 1720 30 1720 90 {}
N 1720 150 1720 340 {}
N 1720 -200 1880 -200 {}
N 1880 -200 1880 -170 {}
N 2140 -700 2140 -630 {}
N 2140 -570 2140 -530 {}
N 2140 -470 2140 -430 {}
N 2140 -430 2140 70 {}
N 2100 -500 2100 -430 {}
N 2100 -430 2140 -430 {}
N -20 100 -20 270 {}
N 320 100 320 270 {}
N -20 270 320 270 {}
N 1000 100 1000 270 {}
N 320 270 1000 270 {}
N 2100 100 2100 270 {}
N 1000 270 2100 270 {}
N 360 -530 360 -700 {}
N 700 -530 700 -700 {}
N 20 130 20 340 {}
N 360 130 360 340 {}
N 700 130 700 340 {}
N 1040 130 1040 340 {}
N 2140 130 2140 340 {}
N 2450 -260 2600 -260 {}
N 2600 -260 2760 -260 {}
N 2600 -260 2600 -230 {}
N 2600 -170 2600 -100 {}
N 2600 -100 2760 -100 {}
N 2760 -100 3280 -100 {}
N 2450 -420 3000 -420 {}
N 3000 -420 3150 -420 {}
N 3000 -360 3000 -330 {}
N 3000 -330 3620 -330 {}
N 3620 -330 3620 -100 {}
N 3000 -330 2900 -330 {}
N 3320 130 3320 180 {}
N 3320 240 3320 340 {}
N 3660 130 3660 180 {}
N 3660 240 3660 340 {}
N 3320 -70 3320 -40 {}
N 3320 -40 3320 70 {}
N 3660 -70 3660 20 {}
N 3660 20 3660 70 {}
N 3320 -40 3490 -40 {}
N 3490 20 3660 20 {}
N 4000 130 4000 180 {}
N 4000 240 4000 340 {}
N 4340 130 4340 180 {}
N 4340 240 4340 340 {}
N 4000 -70 4000 -40 {}
N 4000 -40 4000 70 {}
N 4340 -70 4340 20 {}
N 4340 20 4340 70 {}
N 4000 -40 4170 -40 {}
N 4170 20 4340 20 {}
N 3860 -100 3960 -100 {}
N 4200 -100 4300 -100 {}
N 3320 -130 3320 -300 {}
N 3320 -300 4340 -300 {}
N 4340 -300 4700 -300 {}
N 4340 -130 4340 -300 {}
N 3660 -130 3660 -260 {}
N 3660 -260 4000 -260 {}
N 4000 -260 5140 -260 {}
N 4000 -130 4000 -260 {}
N 4700 -700 4700 -630 {}
N 4700 -570 4700 -530 {}
N 5140 -700 5140 -630 {}
N 5140 -570 5140 -530 {}
N 4700 -470 4700 -300 {}
N 4700 -300 4700 -230 {}
N 5140 -470 5140 -260 {}
N 5140 -260 5140 -230 {}
N 4700 -170 4700 -140 {}
N 4700 -80 4700 -55 {}
N 4700 -55 4700 -30 {}
N 4700 30 4700 70 {}
N 5140 30 5140 70 {}
N 4700 -55 4800 -55 {}
N 4800 -55 4800 100 {}
N 4740 100 4800 100 {}
N 4800 100 5100 100 {}
N 4700 130 4700 180 {}
N 5140 130 5140 180 {}
N 4700 240 4700 340 {}
N 5140 240 5140 340 {}
N 5140 -170 5140 -100 {}
N 5140 -100 5140 -30 {}
N 5140 -100 5400 -100 {}
N 5400 -100 5660 -100 {}
N 5700 -700 5700 -630 {}
N 5700 -570 5700 -530 {}
N 6140 -700 6140 -630 {}
N 6140 -570 6140 -530 {}
N 5700 -470 5700 -300 {}
N 5700 -300 5700 -130 {}
N 6140 -470 6140 -400 {}
N 6140 -400 6140 -130 {}
N 5700 -70 5700 -40 {}
N 5700 -40 5700 70 {}
N 6140 -70 6140 20 {}
N 6140 20 6140 70 {}
N 5700 -40 5920 -40 {}
N 5920 20 6140 20 {}
N 5700 -300 6300 -300 {}
N 6300 -300 6500 -300 {}
N 6500 -300 6600 -300 {}
N 6140 -400 6650 -400 {}
N 6650 -400 6800 -400 {}
N 6800 -400 6900 -400 {}
N 6800 -400 6800 -300 {}
N 6500 -240 6500 -200 {}
N 6500 -200 6800 -200 {}
N 6800 -200 6900 -200 {}
N 6800 -240 6800 -200 {}
N 20 100 20 130 {}
N 360 -500 360 -530 {}
N 360 100 360 130 {}
N 700 -500 700 -530 {}
N 700 100 700 130 {}
N 1040 -500 1090 -500 {}
N 1040 0 1090 0 {}
N 1040 100 1040 130 {}
N 1380 -500 1430 -500 {}
N 1380 0 1430 0 {}
N 1720 -500 1770 -500 {}
N 1720 0 1770 0 {}
N 2140 -500 2190 -500 {}
N 2140 100 2140 130 {}
N 3320 -100 3370 -100 {}
N 3320 100 3370 100 {}
N 3660 -100 3710 -100 {}
N 3660 100 3710 100 {}
N 4000 -100 4050 -100 {}
N 4000 100 4050 100 {}
N 4340 -100 4390 -100 {}
N 4340 100 4390 100 {}
N 4700 -500 4750 -500 {}
N 5140 -500 5190 -500 {}
N 4700 -200 4750 -200 {}
N 5140 -200 5190 -200 {}
N 4700 0 4650 0 {}
N 5140 0 5190 0 {}
N 4700 100 4650 100 {}
N 5140 100 5190 100 {}
N 5700 -500 5750 -500 {}
N 6140 -500 6190 -500 {}
N 5700 -100 5750 -100 {}
N 6140 -100 6190 -100 {}
N 5700 100 5700 130 {}
N 6140 100 6140 130 {}
N 5700 130 5700 340 {}
N 6140 130 6140 340 {}
N -150 -700 6140 -700 {}
N -150 340 6140 340 {}
C {ipin.sym} -150 40 0 0 {name=p1 lab=ib}
C {lab_pin.sym} 1680 -500 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 1880 -110 1 1 {name=l2 lab=vss}
C {ipin.sym} 2450 -260 0 0 {name=p2 lab=xp}
C {lab_pin.sym} 2760 -200 1 1 {name=l3 lab=vss}
C {lab_pin.sym} 2760 -40 1 1 {name=l4 lab=vss}
C {ipin.sym} 2450 -420 0 0 {name=p3 lab=xn}
C {lab_pin.sym} 3150 -360 1 1 {name=l5 lab=vss}
C {lab_pin.sym} 2900 -270 1 1 {name=l6 lab=vss}
C {lab_pin.sym} 3280 100 0 0 {name=l7 lab=vbt}
C {lab_pin.sym} 3620 100 0 0 {name=l8 lab=vbt}
C {lab_pin.sym} 3960 100 0 0 {name=l9 lab=vbt}
C {lab_pin.sym} 4300 100 0 0 {name=l10 lab=vbt}
C {ipin.sym} 3860 -100 0 0 {name=p4 lab=rp}
C {ipin.sym} 4200 -100 0 0 {name=p5 lab=rn}
C {lab_pin.sym} 4660 -500 0 0 {name=l11 lab=vbq}
C {lab_pin.sym} 5100 -500 0 0 {name=l12 lab=vbq}
C {lab_pin.sym} 4660 -200 0 0 {name=l13 lab=vcp}
C {lab_pin.sym} 5100 -200 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 4740 0 0 1 {name=l15 lab=vcn}
C {lab_pin.sym} 5100 0 0 0 {name=l16 lab=vcn}
C {lab_pin.sym} 5400 -40 1 1 {name=l17 lab=vss}
C {lab_pin.sym} 5660 -500 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 6100 -500 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 6100 -100 0 0 {name=l20 lab=vcref}
C {lab_pin.sym} 5660 100 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 6100 100 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 6300 -240 1 1 {name=l23 lab=vss}
C {lab_pin.sym} 6650 -460 3 1 {name=l24 lab=vss}
C {iopin.sym} 6600 -300 0 0 {name=p6 lab=sp}
C {iopin.sym} 6900 -400 0 0 {name=p7 lab=sn}
C {iopin.sym} 6900 -200 0 0 {name=p8 lab=vref}
C {lab_pin.sym} 1090 -500 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1090 0 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1430 -500 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1430 0 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1770 -500 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1770 0 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2190 -500 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 3370 -100 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 3370 100 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 3710 -100 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 3710 100 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 4050 -100 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 4050 100 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 4390 -100 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 4390 100 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 4750 -500 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 5190 -500 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 4750 -200 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 5190 -200 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 4650 0 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 5190 0 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 4650 100 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 5190 100 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 5750 -500 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 6190 -500 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 5750 -100 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 6190 -100 0 1 {name=l51 lab=vss}
C {iopin.sym} -150 -700 2 0 {name=p9 lab=vdd}
C {iopin.sym} -150 340 2 0 {name=p10 lab=vss}
C {lab_wire.sym} 510 -400 0 0 {name=l52 lab=vcp}
C {lab_wire.sym} 850 0 0 0 {name=l53 lab=vcn}
C {lab_wire.sym} 1040 -550 1 0 {name=l54 lab=dp1}
C {lab_wire.sym} 1190 -400 0 0 {name=l55 lab=vbp}
C {lab_wire.sym} 1040 50 1 0 {name=l56 lab=nb1}
C {lab_wire.sym} 1380 -550 1 0 {name=l57 lab=dp6}
C {lab_wire.sym} 1360 -45 0 0 {name=l58 lab=vbt}
C {lab_wire.sym} 1380 60 1 0 {name=l59 lab=st8}
C {lab_wire.sym} 1720 -550 1 0 {name=l60 lab=dp4}
C {lab_wire.sym} 1800 -200 0 0 {name=l61 lab=vcref}
C {lab_wire.sym} 1720 60 1 0 {name=l62 lab=vcs}
C {lab_wire.sym} 2140 -550 1 0 {name=l63 lab=dp5}
C {lab_wire.sym} 2120 -430 0 0 {name=l64 lab=vbq}
C {lab_wire.sym} 3020 -100 0 0 {name=l65 lab=xpf}
C {lab_wire.sym} 3310 -330 0 0 {name=l66 lab=xnf}
C {lab_wire.sym} 3830 -300 0 0 {name=l67 lab=fa}
C {lab_wire.sym} 3400 -40 0 0 {name=l68 lab=ta1}
C {lab_wire.sym} 3320 160 1 0 {name=l69 lab=st1}
C {lab_wire.sym} 4570 -260 0 0 {name=l70 lab=fb}
C {lab_wire.sym} 3580 20 0 0 {name=l71 lab=ta2}
C {lab_wire.sym} 3660 160 1 0 {name=l72 lab=st2}
C {lab_wire.sym} 4080 -40 0 0 {name=l73 lab=tb1}
C {lab_wire.sym} 4000 160 1 0 {name=l74 lab=st3}
C {lab_wire.sym} 4260 20 0 0 {name=l75 lab=tb2}
C {lab_wire.sym} 4340 160 1 0 {name=l76 lab=st4}
C {lab_wire.sym} 4700 -550 1 0 {name=l77 lab=dfa}
C {lab_wire.sym} 5140 -550 1 0 {name=l78 lab=dfb}
C {lab_wire.sym} 4700 -160 1 0 {name=l79 lab=mc}
C {lab_wire.sym} 5270 -100 0 0 {name=l80 lab=vint}
C {lab_wire.sym} 4950 100 0 0 {name=l81 lab=mir}
C {lab_wire.sym} 4700 50 1 0 {name=l82 lab=na}
C {lab_wire.sym} 5140 50 1 0 {name=l83 lab=nb}
C {lab_wire.sym} 4700 160 1 0 {name=l84 lab=sm1}
C {lab_wire.sym} 5140 160 1 0 {name=l85 lab=sm2}
C {lab_wire.sym} 5700 -550 1 0 {name=l86 lab=dra}
C {lab_wire.sym} 6140 -550 1 0 {name=l87 lab=drb}
C {lab_wire.sym} 5810 -40 0 0 {name=l88 lab=ka}
C {lab_wire.sym} 6030 20 0 0 {name=l89 lab=kb}
T {bias} 0 -820 0 0 0.4 0.4 {}
T {4/1: ib diode, 0.83 V at 10 uA,
unit sink} 120 72 0 0 0.2 0.2 {}
T {1/2: weak diode, vcp near vdd -
1.75 V} 460 -528 0 0 0.2 0.2 {}
T {4/1: unit sink} 460 72 0 0 0.2 0.2 {}
T {1/2: mirrors MP2, so vcn needs
no vbp} 800 -528 0 0 0.2 0.2 {}
T {2/8: weak diode, vcn near 1.6 V
above the degenerated mirror} 800 72 0 0 0.2 0.2 {}
T {10k: 0.1 V, as at every pmos
source} 1165 -625 0 0 0.2 0.2 {}
T {4/0.45: replica of the pmos
sources at 10 uA} 1140 -528 0 0 0.2 0.2 {}
T {4/0.45: holds MB1 at the v_ds of
MS1} 1140 -28 0 0 0.2 0.2 {}
T {4/1: unit sink} 1140 72 0 0 0.2 0.2 {}
T {20k: 0.1 V at 5 uA, as at the
other pmos sources} 1505 -625 0 0 0.2 0.2 {}
T {2/0.45: 5 uA from vbp into the
tail bias} 1480 -528 0 0 0.2 0.2 {}
T {2/4: replica of MT1 at a quarter
of its current} 1480 -28 0 0 0.2 0.2 {}
T {50k: 0.25 V at 5 uA, four times
RT1} 1505 95 0 0 0.2 0.2 {}
T {10k: as RP1} 1845 -625 0 0 0.2 0.2 {}
T {4/0.45: unit source} 1820 -528 0 0 0.2 0.2 {}
T {4/0.45: one finger of MK1} 1820 -28 0 0 0.2 0.2 {}
T {50k: 0.5 V under the correction
pair} 1845 95 0 0 0.2 0.2 {}
T {12x12: holds vcref against gate
kickback} 1950 -120 0 0 0.2 0.2 {}
T {60k: 0.3 V at 5 uA, twelve times
RF1} 2265 -625 0 0 0.2 0.2 {}
T {4/0.9: replica of MF1 at a
twelfth of its current} 2240 -528 0 0 0.2 0.2 {}
T {2/1: 5 uA for the fold source
bias} 2240 72 0 0 0.2 0.2 {}
T {sampling filter} 2450 -820 0 0 0.4 0.4 {}
T {4k: with CSP and the
gate, 0.4 ns} 2390 -215 0 0 0.2 0.2 {}
T {20 fF: wire from the comparator} 2845 -240 0 0 0.2 0.2 {}
T {6.8x6.8: 70 fF} 2875 -80 0 0 0.2 0.2 {}
T {4k: as RSP} 2800 -395 0 0 0.2 0.2 {}
T {20 fF: as CXP} 3235 -400 0 0 0.2 0.2 {}
T {6.8x6.8: as CSP} 2915 -260 0 0 0.2 0.2 {}
T {difference ota} 3300 -820 0 0 0.4 0.4 {}
T {10/1: 20 uA, 1 um for matching} 3420 -128 0 0 0.2 0.2 {}
T {8/4, 2 fingers: 20 uA; long l
for matching} 3420 72 0 0 0.2 0.2 {}
T {12.5k: 0.25 V, so the tail
current follows this resistor} 3445 185 0 0 0.2 0.2 {}
T {10/1: as MA1} 3760 -128 0 0 0.2 0.2 {}
T {8/4, 2 fingers: 20 uA; long l
for matching} 3760 72 0 0 0.2 0.2 {}
T {12.5k: 0.25 V, so the tail
current follows this resistor} 3785 185 0 0 0.2 0.2 {}
T {85k: linear to 1.2 V of sensed
swing} 3430 40 0 0 0.2 0.2 {}
T {10/1: reference pair, as MA1} 4100 -128 0 0 0.2 0.2 {}
T {8/4, 2 fingers: 20 uA; long l
for matching} 4100 72 0 0 0.2 0.2 {}
T {12.5k: 0.25 V, so the tail
current follows this resistor} 4125 185 0 0 0.2 0.2 {}
T {10/1: as MA3} 4440 -128 0 0 0.2 0.2 {}
T {8/4, 2 fingers: 20 uA; long l
for matching} 4440 72 0 0 0.2 0.2 {}
T {12.5k: 0.25 V, so the tail
current follows this resistor} 4465 185 0 0 0.2 0.2 {}
T {85k: same gm as the sensing pair} 4110 40 0 0 0.2 0.2 {}
T {6.5k: 0.35 V, so the fold
current follows this resistor,
100 um2 for matching} 4825 -625 0 0 0.2 0.2 {}
T {48/0.9, 12 fingers: 55 uA; 4x
the area of a 0.45 um source for
matching} 4800 -528 0 0 0.2 0.2 {}
T {6.5k: 0.35 V, so the fold
current follows this resistor,
100 um2 for matching} 5265 -625 0 0 0.2 0.2 {}
T {48/0.9, 12 fingers: 55 uA; 4x
the area of a 0.45 um source for
matching} 5240 -528 0 0 0.2 0.2 {}
T {10/0.45: cascode, fast fold node} 4800 -228 0 0 0.2 0.2 {}
T {10/0.45: as MC1} 5240 -228 0 0 0.2 0.2 {}
T {1k: MC1 drain at the level of
vint, which the degenerated
mirror now sets} 4825 -135 0 0 0.2 0.2 {}
T {20/2: cascode, long l for
balance} 4420 -28 0 0 0.2 0.2 {}
T {20/2: as MN1} 5240 -28 0 0 0.2 0.2 {}
T {8/1, 2 fingers: 17 uA; small, so
that the degenerated mirror pole
stays high} 4760 125 0 0 0.2 0.2 {}
T {8/1, 2 fingers: 17 uA; small, so
that the degenerated mirror pole
stays high} 5240 72 0 0 0.2 0.2 {}
T {11.7k: 0.2 V, so the mirror
ratio follows the resistors; at
0.3 V the mirror lost gain at
cold wcs corners} 4825 185 0 0 0.2 0.2 {}
T {11.7k: 0.2 V, so the mirror
ratio follows the resistors; at
0.3 V the mirror lost gain at
cold wcs corners} 5265 185 0 0 0.2 0.2 {}
T {15.5x15.5: 0.36 pF, sets the 8
ns time constant} 5420 -25 0 0 0.2 0.2 {}
T {correction pair} 5660 -820 0 0 0.4 0.4 {}
T {1.25k: 0.1 V at 80 uA} 5825 -625 0 0 0.2 0.2 {}
T {32/0.45, 8 fingers: returns half
the tail to sp} 5800 -528 0 0 0.2 0.2 {}
T {1.25k: as RR1} 6265 -625 0 0 0.2 0.2 {}
T {32/0.45, 8 fingers: as MR1} 6240 -528 0 0 0.2 0.2 {}
T {32/0.45, 8 fingers: 0.9 mS at 80
uA} 5800 -128 0 0 0.2 0.2 {}
T {32/0.45, 8 fingers: as MK1} 6240 -128 0 0 0.2 0.2 {}
T {32/1, 8 fingers: 80 uA sink} 5800 72 0 0 0.2 0.2 {}
T {32/1, 8 fingers: as MS1} 6240 72 0 0 0.2 0.2 {}
T {3k: degeneration, range past 60
uA a side} 5830 35 0 0 0.2 0.2 {}
T {summing node loads} 6300 -820 0 0 0.4 0.4 {}
T {4k: summing node load} 6520 -180 0 0 0.2 0.2 {}
T {4k: as RLP} 6820 -180 0 0 0.2 0.2 {}
T {30 fF: wire} 6190 -210 0 0 0.2 0.2 {}
T {30 fF: as CSPW} 6675 -450 0 0 0.2 0.2 {}
