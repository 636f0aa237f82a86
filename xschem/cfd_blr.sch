v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MB0 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -500 0 0 {name=MP2 l=2.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 100 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -500 0 0 {name=MP3 l=2.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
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
C {ipin.sym} 7300 -700 0 0 {name=p11 lab=ea}
C {ipin.sym} 7300 -660 0 0 {name=p12 lab=eb}
C {ipin.sym} 7300 -620 0 0 {name=p13 lab=nul}
C {sg13g2_pr/cap_cpara.sym} 7400 -300 0 0 {name=CEA model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 7400 -100 0 0 {name=CEB model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7700 0 0 0 {name=MU1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 8040 0 0 0 {name=MU2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 7890 150 0 0 {name=RU w=0.5e-6 l=170e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 7700 300 0 0 {name=MU3 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 7720 410 0 0 {name=RU3 w=0.5e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 8040 300 0 0 {name=MU4 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 8060 410 0 0 {name=RU4 w=0.5e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 7720 -500 0 0 {name=RU5 w=0.5e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 7700 -400 0 0 {name=MU5 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 8060 -500 0 0 {name=RU6 w=0.5e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 8040 -400 0 0 {name=MU6 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 8400 -500 0 0 {name=RU7 w=0.5e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {sg13g2_pr/sg13_hv_pmos.sym} 8380 -400 0 0 {name=MU7 l=1u w=8u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 8740 -500 0 0 {name=RU8 w=0.5e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {sg13g2_pr/sg13_hv_pmos.sym} 8720 -400 0 0 {name=MU8 l=1u w=8u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 8720 0 0 0 {name=MU9 l=4u w=2u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 8740 110 0 0 {name=RU9 w=0.5e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {sg13g2_pr/sg13_hv_nmos.sym} 9060 0 0 0 {name=MU10 l=4u w=2u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 9080 110 0 0 {name=RU10 w=0.5e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {sg13g2_pr/sg13_hv_pmos.sym} 9900 -400 0 0 {name=MI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 9900 -150 0 0 {name=MI2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 10240 -400 0 0 {name=MW1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 10240 -150 0 0 {name=MW2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 10240 100 0 0 {name=MW3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 10700 -150 0 0 {name=CH1 model=cap_cmim w=37.4e-6 l=37.4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 10700 100 0 0 {name=CH2 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 11220 -500 0 0 {name=RX3 w=0.5e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 11200 -400 0 0 {name=MX3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 11540 -200 0 0 {name=MX1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 11880 -200 0 0 {name=MX2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 11540 100 0 0 {name=MX4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 11880 100 0 0 {name=MX5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 12500 -400 0 0 {name=RN1 w=0.5e-6 l=2880e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 12500 -150 0 0 {name=RN2 w=0.5e-6 l=1440e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 13120 -500 0 0 {name=RV3 w=0.5e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 13100 -400 0 0 {name=MV3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 13460 -500 0 0 {name=RV4 w=0.5e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 13440 -400 0 0 {name=MV4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 13800 -300 0 0 {name=RV w=0.5e-6 l=340e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 13100 -100 0 0 {name=MV1 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 13440 -100 0 0 {name=MV2 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 13100 200 0 0 {name=MV5 l=4u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 13120 310 0 0 {name=RV5 w=0.5e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 13440 200 0 0 {name=MV6 l=4u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 13460 310 0 0 {name=RV6 w=0.5e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 13780 200 0 0 {name=MV7 l=4u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 13800 310 0 0 {name=RV7 w=0.5e-6 l=196e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 14120 200 0 0 {name=MV8 l=4u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 14140 310 0 0 {name=RV8 w=0.5e-6 l=196e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 6400 0 0 0 {name=RCF w=0.5e-6 l=314e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 6400 150 0 0 {name=CCF model=cap_cmim w=25.7e-6 l=25.7e-6 m=1 spiceprefix=X}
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
N 7400 -330 7400 -350 {}
N 7400 -270 7400 -250 {}
N 7400 -130 7400 -150 {}
N 7400 -70 7400 -50 {}
N 7720 -30 7720 -50 {}
N 7720 30 7720 50 {}
N 7680 0 7660 0 {}
N 7720 0 7740 0 {}
N 8060 -30 8060 -50 {}
N 8060 30 8060 50 {}
N 8020 0 8000 0 {}
N 8060 0 8080 0 {}
N 7890 120 7890 100 {}
N 7890 180 7890 200 {}
N 7720 270 7720 250 {}
N 7680 300 7660 300 {}
N 7720 300 7740 300 {}
N 7720 330 7720 380 {}
N 7720 440 7720 460 {}
N 8060 270 8060 250 {}
N 8020 300 8000 300 {}
N 8060 300 8080 300 {}
N 8060 330 8060 380 {}
N 8060 440 8060 460 {}
N 7720 -530 7720 -550 {}
N 7720 -470 7720 -430 {}
N 7720 -370 7720 -350 {}
N 7680 -400 7660 -400 {}
N 7720 -400 7740 -400 {}
N 8060 -530 8060 -550 {}
N 8060 -470 8060 -430 {}
N 8060 -370 8060 -350 {}
N 8020 -400 8000 -400 {}
N 8060 -400 8080 -400 {}
N 8400 -530 8400 -550 {}
N 8400 -470 8400 -430 {}
N 8400 -370 8400 -350 {}
N 8360 -400 8340 -400 {}
N 8400 -400 8420 -400 {}
N 8740 -530 8740 -550 {}
N 8740 -470 8740 -430 {}
N 8740 -370 8740 -350 {}
N 8700 -400 8680 -400 {}
N 8740 -400 8760 -400 {}
N 8740 -30 8740 -50 {}
N 8700 0 8680 0 {}
N 8740 0 8760 0 {}
N 8740 30 8740 80 {}
N 8740 140 8740 160 {}
N 9080 -30 9080 -50 {}
N 9040 0 9020 0 {}
N 9080 0 9100 0 {}
N 9080 30 9080 80 {}
N 9080 140 9080 160 {}
N 9920 -430 9920 -450 {}
N 9920 -370 9920 -350 {}
N 9880 -400 9860 -400 {}
N 9920 -400 9940 -400 {}
N 9920 -180 9920 -200 {}
N 9920 -120 9920 -100 {}
N 9880 -150 9860 -150 {}
N 9920 -150 9940 -150 {}
N 10260 -430 10260 -450 {}
N 10260 -370 10260 -350 {}
N 10220 -400 10200 -400 {}
N 10260 -400 10280 -400 {}
N 10260 -180 10260 -200 {}
N 10260 -120 10260 -100 {}
N 10220 -150 10200 -150 {}
N 10260 -150 10280 -150 {}
N 10260 70 10260 50 {}
N 10260 130 10260 150 {}
N 10220 100 10200 100 {}
N 10260 100 10280 100 {}
N 10700 -180 10700 -200 {}
N 10700 -120 10700 -100 {}
N 10700 70 10700 50 {}
N 10700 130 10700 150 {}
N 11220 -530 11220 -550 {}
N 11220 -470 11220 -430 {}
N 11220 -370 11220 -350 {}
N 11180 -400 11160 -400 {}
N 11220 -400 11240 -400 {}
N 11560 -230 11560 -250 {}
N 11560 -170 11560 -150 {}
N 11520 -200 11500 -200 {}
N 11560 -200 11580 -200 {}
N 11900 -230 11900 -250 {}
N 11900 -170 11900 -150 {}
N 11860 -200 11840 -200 {}
N 11900 -200 11920 -200 {}
N 11560 70 11560 50 {}
N 11560 130 11560 150 {}
N 11520 100 11500 100 {}
N 11560 100 11580 100 {}
N 11900 70 11900 50 {}
N 11900 130 11900 150 {}
N 11860 100 11840 100 {}
N 11900 100 11920 100 {}
N 12500 -430 12500 -450 {}
N 12500 -370 12500 -350 {}
N 12500 -180 12500 -200 {}
N 12500 -120 12500 -100 {}
N 13120 -530 13120 -550 {}
N 13120 -470 13120 -430 {}
N 13120 -370 13120 -350 {}
N 13080 -400 13060 -400 {}
N 13120 -400 13140 -400 {}
N 13460 -530 13460 -550 {}
N 13460 -470 13460 -430 {}
N 13460 -370 13460 -350 {}
N 13420 -400 13400 -400 {}
N 13460 -400 13480 -400 {}
N 13800 -330 13800 -350 {}
N 13800 -270 13800 -250 {}
N 13120 -130 13120 -150 {}
N 13120 -70 13120 -50 {}
N 13080 -100 13060 -100 {}
N 13120 -100 13140 -100 {}
N 13460 -130 13460 -150 {}
N 13460 -70 13460 -50 {}
N 13420 -100 13400 -100 {}
N 13460 -100 13480 -100 {}
N 13120 170 13120 150 {}
N 13080 200 13060 200 {}
N 13120 200 13140 200 {}
N 13120 230 13120 280 {}
N 13120 340 13120 360 {}
N 13460 170 13460 150 {}
N 13420 200 13400 200 {}
N 13460 200 13480 200 {}
N 13460 230 13460 280 {}
N 13460 340 13460 360 {}
N 13800 170 13800 150 {}
N 13760 200 13740 200 {}
N 13800 200 13820 200 {}
N 13800 230 13800 280 {}
N 13800 340 13800 360 {}
N 14140 170 14140 150 {}
N 14100 200 14080 200 {}
N 14140 200 14160 200 {}
N 14140 230 14140 280 {}
N 14140 340 14140 360 {}
N 6400 -30 6400 -50 {}
N 6400 30 6400 50 {}
N 6400 120 6400 100 {}
N 6400 180 6400 200 {}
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
C {lab_pin.sym} 6100 -100 0 0 {name=l20 lab=vcref_lp}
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
C {lab_pin.sym} 7400 -350 3 1 {name=l90 lab=ea}
C {lab_pin.sym} 7400 -250 1 1 {name=l91 lab=vss}
C {lab_pin.sym} 7400 -150 3 1 {name=l92 lab=eb}
C {lab_pin.sym} 7400 -50 1 1 {name=l93 lab=vss}
C {lab_pin.sym} 7720 -50 3 1 {name=l94 lab=ua}
C {lab_pin.sym} 7720 50 1 1 {name=l95 lab=us1}
C {lab_pin.sym} 7660 0 0 0 {name=l96 lab=ea}
C {lab_pin.sym} 7740 0 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 8060 -50 3 1 {name=l98 lab=ub}
C {lab_pin.sym} 8060 50 1 1 {name=l99 lab=us2}
C {lab_pin.sym} 8000 0 0 0 {name=l100 lab=eb}
C {lab_pin.sym} 8080 0 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 7890 100 3 1 {name=l102 lab=us1}
C {lab_pin.sym} 7890 200 1 1 {name=l103 lab=us2}
C {lab_pin.sym} 7720 250 3 1 {name=l104 lab=us1}
C {lab_pin.sym} 7660 300 0 0 {name=l105 lab=ib}
C {lab_pin.sym} 7740 300 0 1 {name=l106 lab=vss}
C {lab_wire.sym} 7720 355 1 0 {name=l107 lab=su1}
C {lab_pin.sym} 7720 460 1 1 {name=l108 lab=vss}
C {lab_pin.sym} 8060 250 3 1 {name=l109 lab=us2}
C {lab_pin.sym} 8000 300 0 0 {name=l110 lab=ib}
C {lab_pin.sym} 8080 300 0 1 {name=l111 lab=vss}
C {lab_wire.sym} 8060 355 1 0 {name=l112 lab=su2}
C {lab_pin.sym} 8060 460 1 1 {name=l113 lab=vss}
C {lab_pin.sym} 7720 -550 3 1 {name=l114 lab=vdd}
C {lab_wire.sym} 7720 -450 1 0 {name=l115 lab=pa}
C {lab_pin.sym} 7720 -350 1 1 {name=l116 lab=ua}
C {lab_pin.sym} 7660 -400 0 0 {name=l117 lab=ua}
C {lab_pin.sym} 7740 -400 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 8060 -550 3 1 {name=l119 lab=vdd}
C {lab_wire.sym} 8060 -450 1 0 {name=l120 lab=pb}
C {lab_pin.sym} 8060 -350 1 1 {name=l121 lab=ub}
C {lab_pin.sym} 8000 -400 0 0 {name=l122 lab=ub}
C {lab_pin.sym} 8080 -400 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 8400 -550 3 1 {name=l124 lab=vdd}
C {lab_wire.sym} 8400 -450 1 0 {name=l125 lab=pc}
C {lab_pin.sym} 8400 -350 1 1 {name=l126 lab=uo}
C {lab_pin.sym} 8340 -400 0 0 {name=l127 lab=ua}
C {lab_pin.sym} 8420 -400 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 8740 -550 3 1 {name=l129 lab=vdd}
C {lab_wire.sym} 8740 -450 1 0 {name=l130 lab=pd}
C {lab_pin.sym} 8740 -350 1 1 {name=l131 lab=uc}
C {lab_pin.sym} 8680 -400 0 0 {name=l132 lab=ub}
C {lab_pin.sym} 8760 -400 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 8740 -50 3 1 {name=l134 lab=uc}
C {lab_pin.sym} 8680 0 0 0 {name=l135 lab=uc}
C {lab_pin.sym} 8760 0 0 1 {name=l136 lab=vss}
C {lab_wire.sym} 8740 55 1 0 {name=l137 lab=nd}
C {lab_pin.sym} 8740 160 1 1 {name=l138 lab=vss}
C {lab_pin.sym} 9080 -50 3 1 {name=l139 lab=uo}
C {lab_pin.sym} 9020 0 0 0 {name=l140 lab=uc}
C {lab_pin.sym} 9100 0 0 1 {name=l141 lab=vss}
C {lab_wire.sym} 9080 55 1 0 {name=l142 lab=ne}
C {lab_pin.sym} 9080 160 1 1 {name=l143 lab=vss}
C {lab_pin.sym} 9920 -450 3 1 {name=l144 lab=vdd}
C {lab_pin.sym} 9920 -350 1 1 {name=l145 lab=nulb}
C {lab_pin.sym} 9860 -400 0 0 {name=l146 lab=nul}
C {lab_pin.sym} 9940 -400 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 9920 -200 3 1 {name=l148 lab=nulb}
C {lab_pin.sym} 9920 -100 1 1 {name=l149 lab=vss}
C {lab_pin.sym} 9860 -150 0 0 {name=l150 lab=nul}
C {lab_pin.sym} 9940 -150 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 10260 -450 3 1 {name=l152 lab=uo}
C {lab_pin.sym} 10260 -350 1 1 {name=l153 lab=wm}
C {lab_pin.sym} 10200 -400 0 0 {name=l154 lab=nul}
C {lab_pin.sym} 10280 -400 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 10260 -200 3 1 {name=l156 lab=wm}
C {lab_pin.sym} 10260 -100 1 1 {name=l157 lab=vnul}
C {lab_pin.sym} 10200 -150 0 0 {name=l158 lab=nul}
C {lab_pin.sym} 10280 -150 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 10260 50 3 1 {name=l160 lab=wm}
C {lab_pin.sym} 10260 150 1 1 {name=l161 lab=wf}
C {lab_pin.sym} 10200 100 0 0 {name=l162 lab=nulb}
C {lab_pin.sym} 10280 100 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 10700 -200 3 1 {name=l164 lab=vnul}
C {lab_pin.sym} 10700 -100 1 1 {name=l165 lab=vss}
C {lab_pin.sym} 10700 50 3 1 {name=l166 lab=vnul}
C {lab_pin.sym} 10700 150 1 1 {name=l167 lab=vdd}
C {lab_pin.sym} 11220 -550 3 1 {name=l168 lab=vdd}
C {lab_wire.sym} 11220 -450 1 0 {name=l169 lab=px}
C {lab_pin.sym} 11220 -350 1 1 {name=l170 lab=xt}
C {lab_pin.sym} 11160 -400 0 0 {name=l171 lab=vbp}
C {lab_pin.sym} 11240 -400 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 11560 -250 3 1 {name=l173 lab=xt}
C {lab_pin.sym} 11560 -150 1 1 {name=l174 lab=xd}
C {lab_pin.sym} 11500 -200 0 0 {name=l175 lab=vnul}
C {lab_pin.sym} 11580 -200 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 11900 -250 3 1 {name=l177 lab=xt}
C {lab_pin.sym} 11900 -150 1 1 {name=l178 lab=wf}
C {lab_pin.sym} 11840 -200 0 0 {name=l179 lab=wf}
C {lab_pin.sym} 11920 -200 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} 11560 50 3 1 {name=l181 lab=xd}
C {lab_pin.sym} 11560 150 1 1 {name=l182 lab=vss}
C {lab_pin.sym} 11500 100 0 0 {name=l183 lab=xd}
C {lab_pin.sym} 11580 100 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 11900 50 3 1 {name=l185 lab=wf}
C {lab_pin.sym} 11900 150 1 1 {name=l186 lab=vss}
C {lab_pin.sym} 11840 100 0 0 {name=l187 lab=xd}
C {lab_pin.sym} 11920 100 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 12500 -450 3 1 {name=l189 lab=vdd}
C {lab_pin.sym} 12500 -350 1 1 {name=l190 lab=vnref}
C {lab_pin.sym} 12500 -200 3 1 {name=l191 lab=vnref}
C {lab_pin.sym} 12500 -100 1 1 {name=l192 lab=vss}
C {lab_pin.sym} 13120 -550 3 1 {name=l193 lab=vdd}
C {lab_wire.sym} 13120 -450 1 0 {name=l194 lab=pv1}
C {lab_pin.sym} 13120 -350 1 1 {name=l195 lab=vs1}
C {lab_pin.sym} 13060 -400 0 0 {name=l196 lab=vbp}
C {lab_pin.sym} 13140 -400 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 13460 -550 3 1 {name=l198 lab=vdd}
C {lab_wire.sym} 13460 -450 1 0 {name=l199 lab=pv2}
C {lab_pin.sym} 13460 -350 1 1 {name=l200 lab=vs2}
C {lab_pin.sym} 13400 -400 0 0 {name=l201 lab=vbp}
C {lab_pin.sym} 13480 -400 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 13800 -350 3 1 {name=l203 lab=vs1}
C {lab_pin.sym} 13800 -250 1 1 {name=l204 lab=vs2}
C {lab_pin.sym} 13120 -150 3 1 {name=l205 lab=vs1}
C {lab_pin.sym} 13120 -50 1 1 {name=l206 lab=vd1}
C {lab_pin.sym} 13060 -100 0 0 {name=l207 lab=vnul}
C {lab_pin.sym} 13140 -100 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} 13460 -150 3 1 {name=l209 lab=vs2}
C {lab_pin.sym} 13460 -50 1 1 {name=l210 lab=vd2}
C {lab_pin.sym} 13400 -100 0 0 {name=l211 lab=vnref}
C {lab_pin.sym} 13480 -100 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 13120 150 3 1 {name=l213 lab=vd1}
C {lab_pin.sym} 13060 200 0 0 {name=l214 lab=vd1}
C {lab_pin.sym} 13140 200 0 1 {name=l215 lab=vss}
C {lab_wire.sym} 13120 255 1 0 {name=l216 lab=nv1}
C {lab_pin.sym} 13120 360 1 1 {name=l217 lab=vss}
C {lab_pin.sym} 13460 150 3 1 {name=l218 lab=vd2}
C {lab_pin.sym} 13400 200 0 0 {name=l219 lab=vd2}
C {lab_pin.sym} 13480 200 0 1 {name=l220 lab=vss}
C {lab_wire.sym} 13460 255 1 0 {name=l221 lab=nv2}
C {lab_pin.sym} 13460 360 1 1 {name=l222 lab=vss}
C {lab_pin.sym} 13800 150 3 1 {name=l223 lab=fb}
C {lab_pin.sym} 13740 200 0 0 {name=l224 lab=vd1}
C {lab_pin.sym} 13820 200 0 1 {name=l225 lab=vss}
C {lab_wire.sym} 13800 255 1 0 {name=l226 lab=nv3}
C {lab_pin.sym} 13800 360 1 1 {name=l227 lab=vss}
C {lab_pin.sym} 14140 150 3 1 {name=l228 lab=fa}
C {lab_pin.sym} 14080 200 0 0 {name=l229 lab=vd2}
C {lab_pin.sym} 14160 200 0 1 {name=l230 lab=vss}
C {lab_wire.sym} 14140 255 1 0 {name=l231 lab=nv4}
C {lab_pin.sym} 14140 360 1 1 {name=l232 lab=vss}
C {lab_pin.sym} 6400 -50 3 1 {name=l233 lab=vcref}
C {lab_pin.sym} 6400 50 1 1 {name=l234 lab=vcref_lp}
C {lab_pin.sym} 6400 100 3 1 {name=l235 lab=vcref_lp}
C {lab_pin.sym} 6400 200 1 1 {name=l236 lab=vss}
T {bias} 0 -820 0 0 0.4 0.4 {}
T {4/1: ib diode, 0.83 V at 10 uA,
unit sink} 120 72 0 0 0.2 0.2 {}
T {1/2.5: weak diode, vcp near vdd -
2 V, which leaves the fold sources
0.2 V over V_DSsat at ss_cold} 460 -528 0 0 0.2 0.2 {}
T {4/1: unit sink} 460 72 0 0 0.2 0.2 {}
T {1/2.5: mirrors MP2, so vcn needs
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
T {null amplifier} 7300 -820 0 0 0.4 0.4 {}
T {20 fF: route from the
comparator's follower} 7425 -310 0 0 0.2 0.2 {}
T {20 fF: as CEA} 7425 -110 0 0 0.2 0.2 {}
T {8/2: its offset over 41
is 0.06 mV} 7770 -28 0 0 0.2 0.2 {}
T {8/2: as MU1} 8110 -28 0 0 0.2 0.2 {}
T {87k: 35 uS of null
gm, 56 ns loop} 7915 125 0 0 0.2 0.2 {}
T {8/4, 2 fingers: 2.2 uA
from ib, a tail each side} 7770 272 0 0 0.2 0.2 {}
T {40k: 0.09 V} 7745 385 0 0 0.2 0.2 {}
T {8/4, 2 fingers: as MU3} 8110 272 0 0 0.2 0.2 {}
T {40k: as RU3} 8085 385 0 0 0.2 0.2 {}
T {40k: 0.1 V} 7745 -525 0 0 0.2 0.2 {}
T {8/1: diode load} 7770 -428 0 0 0.2 0.2 {}
T {40k: as RU5} 8085 -525 0 0 0.2 0.2 {}
T {8/1: as MU5} 8110 -428 0 0 0.2 0.2 {}
T {3 x 40k} 8425 -525 0 0 0.2 0.2 {}
T {3 x 8/1: 13 uA of
slew into the hold node} 8450 -428 0 0 0.2 0.2 {}
T {3 x 40k} 8765 -525 0 0 0.2 0.2 {}
T {3 x 8/1: as MU7} 8790 -428 0 0 0.2 0.2 {}
T {3 x 2/4: return
mirror} 8790 -28 0 0 0.2 0.2 {}
T {3 x 40k: 0.1 V} 8765 85 0 0 0.2 0.2 {}
T {3 x 2/4: as MU9} 9130 -28 0 0 0.2 0.2 {}
T {3 x 40k} 9105 85 0 0 0.2 0.2 {}
T {hold and switches} 9900 -820 0 0 0.4 0.4 {}
T {1/0.45: inverter} 9970 -428 0 0 0.2 0.2 {}
T {0.6/0.45} 9970 -178 0 0 0.2 0.2 {}
T {1/0.45: amplifier side} 10310 -428 0 0 0.2 0.2 {}
T {0.3/0.45: least junction on
the hold node, 2 fA at 85 C.
NMOS only: a PMOS well would
leak 0.1 to 0.4 pA into it} 10310 -178 0 0 0.2 0.2 {}
T {0.6/0.45: holds the far side
of MW2 at the follower} 10310 72 0 0 0.2 0.2 {}
T {37.4x37.4: 2.1 pF, 3.15 pF with CH2:
fast enough that a window of 288 ns
at ss_hot_bcs acquires a hold 0.3 V off
(5 pF left 21 mV)} 10725 -160 0 0 0.2 0.2 {}
T {26.5x26.5: 1.05 pF to vdd, so the
hold node powers up at vdd / 3,
near vnref} 10725 90 0 0 0.2 0.2 {}
T {follower} 11200 -820 0 0 0.4 0.4 {}
T {40k: 0.1 V} 11245 -525 0 0 0.2 0.2 {}
T {1/0.45: 2.5 uA tail} 11270 -428 0 0 0.2 0.2 {}
T {2/1: input on the hold
node, gate only} 11610 -228 0 0 0.2 0.2 {}
T {2/1: unity feedback} 11950 -228 0 0 0.2 0.2 {}
T {2/4: undegenerated, the
follower's offset only moves
the far side of MW2} 11610 72 0 0 0.2 0.2 {}
T {2/4: as MX4} 11950 72 0 0 0.2 0.2 {}
T {mid reference} 12400 -820 0 0 0.4 0.4 {}
T {1.47M: vnref at vdd / 3,
which the hold node follows
through CH2 while it holds} 12525 -425 0 0 0.2 0.2 {}
T {735k: 1.5 uA} 12525 -175 0 0 0.2 0.2 {}
T {correction pair} 13100 -820 0 0 0.4 0.4 {}
T {40k: 0.1 V} 13145 -525 0 0 0.2 0.2 {}
T {1/0.45: 2.5 uA tail} 13170 -428 0 0 0.2 0.2 {}
T {40k: as RV3} 13485 -525 0 0 0.2 0.2 {}
T {1/0.45: as MV3} 13510 -428 0 0 0.2 0.2 {}
T {173k: +/-40 mV at the comparator
input over +/-0.57 V of hold swing} 13825 -325 0 0 0.2 0.2 {}
T {16/1: wide, for gm beside RV} 13170 -128 0 0 0.2 0.2 {}
T {16/1: as MV1} 13510 -128 0 0 0.2 0.2 {}
T {5 x 2/4: diode} 13170 172 0 0 0.2 0.2 {}
T {40k: 0.1 V} 13145 285 0 0 0.2 0.2 {}
T {5 x 2/4: as MV5} 13510 172 0 0 0.2 0.2 {}
T {40k: as RV5} 13485 285 0 0 0.2 0.2 {}
T {2 x 2/4: 2/5 of the pair into
fb, at most 2 uA} 13850 172 0 0 0.2 0.2 {}
T {100k: 0.1 V, the 5:2
ratio follows RV5} 13825 285 0 0 0.2 0.2 {}
T {2 x 2/4: as MV7, into fa} 14190 172 0 0 0.2 0.2 {}
T {100k: as RV7} 14165 285 0 0 0.2 0.2 {}
T {vcref filter} 6350 -200 0 0 0.4 0.4 {}
T {160k: with CCF 1 MHz} 6425 -25 0 0 0.2 0.2 {}
T {25.7x25.7: 1 pF} 6425 140 0 0 0.2 0.2 {}
