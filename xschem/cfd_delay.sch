v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} -4600 60 0 0 {name=MB0 l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -4200 -1100 0 0 {name=MB2 l=1u w=13u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -4200 -300 0 0 {name=MB3 l=0.45u w=4.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -4200 60 0 0 {name=MB1 l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -3800 -1100 0 0 {name=MB5 l=1u w=13u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -3800 60 0 0 {name=MB4 l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -5200 -700 0 0 {name=MI2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -5200 -500 0 0 {name=MI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -4880 -700 0 0 {name=MI4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -4880 -500 0 0 {name=MI3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -3020 -1100 0 0 {name=MG1 l=1u w=6.5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -3020 -800 0 0 {name=MR1 l=0.45u w=6.15u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -3020 -600 0 0 {name=MT1 l=1.5u w=1.0u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -2830 -920 0 0 {name=CG1 model=cap_cmim w=28.2e-6 l=28.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -2620 -1100 0 0 {name=MG2 l=1u w=6.5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -2620 -800 0 0 {name=MR2 l=0.45u w=6.15u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -2620 -600 0 0 {name=MT2 l=4.2u w=1.0u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -2430 -920 0 0 {name=CG2 model=cap_cmim w=28.2e-6 l=28.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -2220 -1100 0 0 {name=MG3 l=1u w=6.5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -2220 -800 0 0 {name=MR3 l=0.45u w=6.15u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -2220 -600 0 0 {name=MT3 l=8.4u w=1.0u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -2030 -920 0 0 {name=CG3 model=cap_cmim w=28.2e-6 l=28.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1820 -1100 0 0 {name=MG4 l=1u w=6.5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1820 -800 0 0 {name=MR4 l=0.45u w=6.15u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1820 -600 0 0 {name=MT4 l=13.9u w=1.0u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1630 -920 0 0 {name=CG4 model=cap_cmim w=28.2e-6 l=28.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1420 -1100 0 0 {name=MG5 l=1u w=6.5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1420 -800 0 0 {name=MR5 l=0.45u w=6.15u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1420 -600 0 0 {name=MT5 l=20.6u w=1.0u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1230 -920 0 0 {name=CG5 model=cap_cmim w=28.2e-6 l=28.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -920 -1100 0 0 {name=MPp l=1u w=13u ng=1 m=40 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -920 60 0 0 {name=MKp l=1u w=32u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -920 -940 0 0 {name=MS5p l=0.45u w=480u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -700 -840 0 0 {name=CS5p model=cap_cmim w=28.2e-6 l=28.2e-6 m=5 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -840 0 0 {name=MW5p l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 -740 0 1 {name=MZ5p l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -920 -740 0 0 {name=MS4p l=0.45u w=480u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -700 -640 0 0 {name=CS4p model=cap_cmim w=28.2e-6 l=28.2e-6 m=5 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -640 0 0 {name=MW4p l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 -540 0 1 {name=MZ4p l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -920 -540 0 0 {name=MS3p l=0.45u w=480u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -700 -440 0 0 {name=CS3p model=cap_cmim w=28.2e-6 l=28.2e-6 m=5 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -440 0 0 {name=MW3p l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 -340 0 1 {name=MZ3p l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -920 -340 0 0 {name=MS2p l=0.45u w=480u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -700 -240 0 0 {name=CS2p model=cap_cmim w=28.2e-6 l=28.2e-6 m=5 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -240 0 0 {name=MW2p l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 -140 0 1 {name=MZ2p l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -920 -140 0 0 {name=MS1p l=0.45u w=480u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -700 -40 0 0 {name=CS1p model=cap_cmim w=28.2e-6 l=28.2e-6 m=5 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -40 0 0 {name=MW1p l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 60 0 1 {name=MZ1p l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -1100 0 0 {name=MPn l=1u w=13u ng=1 m=40 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 60 0 0 {name=MKn l=1u w=32u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -940 0 0 {name=MS5n l=0.45u w=480u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 -840 0 0 {name=CS5n model=cap_cmim w=28.2e-6 l=28.2e-6 m=5 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -840 0 1 {name=MW5n l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -740 0 0 {name=MZ5n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -740 0 0 {name=MS4n l=0.45u w=480u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 -640 0 0 {name=CS4n model=cap_cmim w=28.2e-6 l=28.2e-6 m=5 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -640 0 1 {name=MW4n l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -540 0 0 {name=MZ4n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -540 0 0 {name=MS3n l=0.45u w=480u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 -440 0 0 {name=CS3n model=cap_cmim w=28.2e-6 l=28.2e-6 m=5 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -440 0 1 {name=MW3n l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -340 0 0 {name=MZ3n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -340 0 0 {name=MS2n l=0.45u w=480u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 -240 0 0 {name=CS2n model=cap_cmim w=28.2e-6 l=28.2e-6 m=5 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -240 0 1 {name=MW2n l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -140 0 0 {name=MZ2n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -140 0 0 {name=MS1n l=0.45u w=480u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 -40 0 0 {name=CS1n model=cap_cmim w=28.2e-6 l=28.2e-6 m=5 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -40 0 1 {name=MW1n l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 60 0 0 {name=MZ1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -100 -770 0 0 {name=CD5 model=cap_cmim w=28.2e-6 l=28.2e-6 m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -100 -570 0 0 {name=CD4 model=cap_cmim w=28.2e-6 l=28.2e-6 m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -100 -370 0 0 {name=CD3 model=cap_cmim w=28.2e-6 l=28.2e-6 m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -100 -170 0 0 {name=CD2 model=cap_cmim w=28.2e-6 l=28.2e-6 m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -100 30 0 0 {name=CD1 model=cap_cmim w=28.2e-6 l=28.2e-6 m=2 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -500 -1120 0 0 {name=RL1 w=10.0e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 900 -1120 0 0 {name=RL2 w=10.0e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -4750 0 -4580 0 {}
N -4580 0 -4580 30 {}
N -4620 60 -4620 15 {}
N -4620 15 -4580 15 {}
N -4180 -1070 -4180 -1050 {}
N -4180 -1050 -4180 -330 {}
N -4220 -1100 -4220 -1050 {}
N -4220 -1050 -4180 -1050 {}
N -4180 -270 -4180 30 {}
N -3780 -1070 -3780 -1050 {}
N -3780 -1050 -3780 -1020 {}
N -3780 -1020 -3780 30 {}
N -3820 -1100 -3820 -1050 {}
N -3820 -1050 -3780 -1050 {}
N -5350 -600 -5220 -600 {}
N -5220 -700 -5220 -600 {}
N -5220 -600 -5220 -500 {}
N -5180 -670 -5180 -600 {}
N -5180 -600 -5180 -530 {}
N -4900 -700 -4900 -600 {}
N -4900 -600 -4900 -500 {}
N -5180 -600 -5040 -600 {}
N -5040 -600 -4900 -600 {}
N -4860 -670 -4860 -600 {}
N -4860 -600 -4860 -530 {}
N -4860 -600 -4760 -600 {}
N -3000 -1070 -3000 -950 {}
N -3000 -950 -3000 -850 {}
N -3000 -850 -3000 -830 {}
N -3040 -800 -3040 -850 {}
N -3040 -850 -3000 -850 {}
N -3040 -800 -3040 -600 {}
N -3000 -770 -3000 -630 {}
N -3000 -950 -2830 -950 {}
N -2600 -1070 -2600 -950 {}
N -2600 -950 -2600 -850 {}
N -2600 -850 -2600 -830 {}
N -2640 -800 -2640 -850 {}
N -2640 -850 -2600 -850 {}
N -2640 -800 -2640 -600 {}
N -2600 -770 -2600 -630 {}
N -2600 -950 -2430 -950 {}
N -2200 -1070 -2200 -950 {}
N -2200 -950 -2200 -850 {}
N -2200 -850 -2200 -830 {}
N -2240 -800 -2240 -850 {}
N -2240 -850 -2200 -850 {}
N -2240 -800 -2240 -600 {}
N -2200 -770 -2200 -630 {}
N -2200 -950 -2030 -950 {}
N -1800 -1070 -1800 -950 {}
N -1800 -950 -1800 -850 {}
N -1800 -850 -1800 -830 {}
N -1840 -800 -1840 -850 {}
N -1840 -850 -1800 -850 {}
N -1840 -800 -1840 -600 {}
N -1800 -770 -1800 -630 {}
N -1800 -950 -1630 -950 {}
N -1400 -1070 -1400 -950 {}
N -1400 -950 -1400 -850 {}
N -1400 -850 -1400 -830 {}
N -1440 -800 -1440 -850 {}
N -1440 -850 -1400 -850 {}
N -1440 -800 -1440 -600 {}
N -1400 -770 -1400 -630 {}
N -1400 -950 -1230 -950 {}
N -3040 -1100 -3040 -1020 {}
N -3780 -1020 -3040 -1020 {}
N -2640 -1100 -2640 -1020 {}
N -3040 -1020 -2640 -1020 {}
N -2240 -1100 -2240 -1020 {}
N -2640 -1020 -2240 -1020 {}
N -1840 -1100 -1840 -1020 {}
N -2240 -1020 -1840 -1020 {}
N -1440 -1100 -1440 -1020 {}
N -1840 -1020 -1440 -1020 {}
N -900 -1070 -900 -970 {}
N -900 -910 -900 -870 {}
N -900 -870 -700 -870 {}
N -700 -870 -400 -870 {}
N -400 -810 -400 -800 {}
N -400 -800 -400 -770 {}
N -900 -870 -900 -770 {}
N -900 -710 -900 -670 {}
N -900 -670 -700 -670 {}
N -700 -670 -400 -670 {}
N -400 -610 -400 -600 {}
N -400 -600 -400 -570 {}
N -900 -670 -900 -570 {}
N -900 -510 -900 -470 {}
N -900 -470 -700 -470 {}
N -700 -470 -400 -470 {}
N -400 -410 -400 -400 {}
N -400 -400 -400 -370 {}
N -900 -470 -900 -370 {}
N -900 -310 -900 -270 {}
N -900 -270 -700 -270 {}
N -700 -270 -400 -270 {}
N -400 -210 -400 -200 {}
N -400 -200 -400 -170 {}
N -900 -270 -900 -170 {}
N -900 -110 -900 -70 {}
N -900 -70 -700 -70 {}
N -700 -70 -400 -70 {}
N -400 -10 -400 0 {}
N -400 0 -400 30 {}
N -900 -70 -900 30 {}
N 700 -1070 700 -970 {}
N 700 -910 700 -870 {}
N 700 -870 500 -870 {}
N 500 -870 200 -870 {}
N 200 -810 200 -790 {}
N 200 -790 200 -770 {}
N 700 -870 700 -770 {}
N 700 -710 700 -670 {}
N 700 -670 500 -670 {}
N 500 -670 200 -670 {}
N 200 -610 200 -590 {}
N 200 -590 200 -570 {}
N 700 -670 700 -570 {}
N 700 -510 700 -470 {}
N 700 -470 500 -470 {}
N 500 -470 200 -470 {}
N 200 -410 200 -390 {}
N 200 -390 200 -370 {}
N 700 -470 700 -370 {}
N 700 -310 700 -270 {}
N 700 -270 500 -270 {}
N 500 -270 200 -270 {}
N 200 -210 200 -190 {}
N 200 -190 200 -170 {}
N 700 -270 700 -170 {}
N 700 -110 700 -70 {}
N 700 -70 500 -70 {}
N 500 -70 200 -70 {}
N 200 -10 200 10 {}
N 200 10 200 30 {}
N 700 -70 700 30 {}
N -400 -800 -100 -800 {}
N -100 -740 40 -740 {}
N 40 -740 40 -790 {}
N 40 -790 200 -790 {}
N -400 -600 -100 -600 {}
N -100 -540 40 -540 {}
N 40 -540 40 -590 {}
N 40 -590 200 -590 {}
N -400 -400 -100 -400 {}
N -100 -340 40 -340 {}
N 40 -340 40 -390 {}
N 40 -390 200 -390 {}
N -400 -200 -100 -200 {}
N -100 -140 40 -140 {}
N 40 -140 40 -190 {}
N 40 -190 200 -190 {}
N -400 0 -100 0 {}
N -100 60 40 60 {}
N 40 60 40 10 {}
N 40 10 200 10 {}
N -500 -990 -500 -40 {}
N -440 -840 -500 -840 {}
N -440 -640 -500 -640 {}
N -440 -440 -500 -440 {}
N -440 -240 -500 -240 {}
N -440 -40 -500 -40 {}
N -290 -990 -290 60 {}
N -360 -740 -290 -740 {}
N -360 -540 -290 -540 {}
N -360 -340 -290 -340 {}
N -360 -140 -290 -140 {}
N -360 60 -290 60 {}
N 310 -990 310 -40 {}
N 240 -840 310 -840 {}
N 240 -640 310 -640 {}
N 240 -440 310 -440 {}
N 240 -240 310 -240 {}
N 240 -40 310 -40 {}
N 100 -990 100 60 {}
N 160 -740 100 -740 {}
N 160 -540 100 -540 {}
N 160 -340 100 -340 {}
N 160 -140 100 -140 {}
N 160 60 100 60 {}
N -1050 10 -900 10 {}
N 600 10 700 10 {}
N -900 -1040 -500 -1040 {}
N -500 -1040 -400 -1040 {}
N -500 -1090 -500 -1040 {}
N -600 -1170 -500 -1170 {}
N -500 -1170 -500 -1150 {}
N 700 -1040 900 -1040 {}
N 900 -1040 1000 -1040 {}
N 900 -1090 900 -1040 {}
N 800 -1170 900 -1170 {}
N 900 -1170 900 -1150 {}
N -4580 60 -4580 90 {}
N -4180 -1100 -4180 -1130 {}
N -4180 -300 -4130 -300 {}
N -4180 60 -4180 90 {}
N -3780 -1100 -3780 -1130 {}
N -3780 60 -3780 90 {}
N -5180 -700 -5180 -730 {}
N -5180 -500 -5180 -470 {}
N -4860 -700 -4860 -730 {}
N -4860 -500 -4860 -470 {}
N -3000 -1100 -3000 -1130 {}
N -3000 -800 -2950 -800 {}
N -3000 -600 -3000 -570 {}
N -2600 -1100 -2600 -1130 {}
N -2600 -800 -2550 -800 {}
N -2600 -600 -2600 -570 {}
N -2200 -1100 -2200 -1130 {}
N -2200 -800 -2150 -800 {}
N -2200 -600 -2200 -570 {}
N -1800 -1100 -1800 -1130 {}
N -1800 -800 -1750 -800 {}
N -1800 -600 -1800 -570 {}
N -1400 -1100 -1400 -1130 {}
N -1400 -800 -1350 -800 {}
N -1400 -600 -1400 -570 {}
N -900 -1100 -900 -1130 {}
N -900 60 -900 90 {}
N -900 -940 -850 -940 {}
N -400 -840 -350 -840 {}
N -400 -740 -400 -710 {}
N -900 -740 -850 -740 {}
N -400 -640 -350 -640 {}
N -400 -540 -400 -510 {}
N -900 -540 -850 -540 {}
N -400 -440 -350 -440 {}
N -400 -340 -400 -310 {}
N -900 -340 -850 -340 {}
N -400 -240 -350 -240 {}
N -400 -140 -400 -110 {}
N -900 -140 -850 -140 {}
N -400 -40 -350 -40 {}
N -400 60 -400 90 {}
N 700 -1100 700 -1130 {}
N 700 60 700 90 {}
N 700 -940 750 -940 {}
N 200 -840 150 -840 {}
N 200 -740 200 -710 {}
N 700 -740 750 -740 {}
N 200 -640 150 -640 {}
N 200 -540 200 -510 {}
N 700 -540 750 -540 {}
N 200 -440 150 -440 {}
N 200 -340 200 -310 {}
N 700 -340 750 -340 {}
N 200 -240 150 -240 {}
N 200 -140 200 -110 {}
N 700 -140 750 -140 {}
N 200 -40 150 -40 {}
N 200 60 200 90 {}
N -4620 60 -4620 140 {}
N -4220 60 -4220 140 {}
N -4620 140 -4220 140 {}
N -3820 60 -3820 140 {}
N -4220 140 -3820 140 {}
N -4180 -1130 -4180 -1200 {}
N -3780 -1130 -3780 -1200 {}
N -5180 -730 -5180 -1200 {}
N -4860 -730 -4860 -1200 {}
N -3000 -1130 -3000 -1200 {}
N -2600 -1130 -2600 -1200 {}
N -2200 -1130 -2200 -1200 {}
N -1800 -1130 -1800 -1200 {}
N -1400 -1130 -1400 -1200 {}
N -900 -1130 -900 -1200 {}
N 700 -1130 700 -1200 {}
N -4580 90 -4580 200 {}
N -4180 90 -4180 200 {}
N -3780 90 -3780 200 {}
N -5180 -470 -5180 200 {}
N -4860 -470 -4860 200 {}
N -900 90 -900 200 {}
N 700 90 700 200 {}
N -3000 -570 -3000 200 {}
N -2600 -570 -2600 200 {}
N -2200 -570 -2200 200 {}
N -1800 -570 -1800 200 {}
N -1400 -570 -1400 200 {}
N -5350 -1200 700 -1200 {}
N -5350 200 700 200 {}
C {ipin.sym} -4750 0 0 0 {name=p1 lab=ib}
C {lab_pin.sym} -4220 -300 0 0 {name=l1 lab=g1}
C {ipin.sym} -5350 -600 0 0 {name=p2 lab=dsel}
C {lab_pin.sym} -4760 -600 0 1 {name=l2 lab=dselon}
C {lab_wire.sym} -5040 -600 0 0 {name=l3 lab=dselb}
C {lab_pin.sym} -2830 -890 1 1 {name=l4 lab=vss}
C {lab_wire.sym} -3000 -1000 1 0 {name=l5 lab=g1}
C {lab_pin.sym} -2430 -890 1 1 {name=l6 lab=vss}
C {lab_wire.sym} -2600 -1000 1 0 {name=l7 lab=g2}
C {lab_pin.sym} -2030 -890 1 1 {name=l8 lab=vss}
C {lab_wire.sym} -2200 -1000 1 0 {name=l9 lab=g3}
C {lab_pin.sym} -1630 -890 1 1 {name=l10 lab=vss}
C {lab_wire.sym} -1800 -1000 1 0 {name=l11 lab=g4}
C {lab_pin.sym} -1230 -890 1 1 {name=l12 lab=vss}
C {lab_wire.sym} -1400 -1000 1 0 {name=l13 lab=g5}
C {lab_pin.sym} -940 -1100 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} -940 60 0 0 {name=l15 lab=ib}
C {lab_pin.sym} -940 -940 0 0 {name=l16 lab=g5}
C {lab_pin.sym} -700 -810 1 1 {name=l17 lab=vss}
C {lab_pin.sym} -400 -710 1 1 {name=l18 lab=vss}
C {lab_pin.sym} -940 -740 0 0 {name=l19 lab=g4}
C {lab_pin.sym} -700 -610 1 1 {name=l20 lab=vss}
C {lab_pin.sym} -400 -510 1 1 {name=l21 lab=vss}
C {lab_pin.sym} -940 -540 0 0 {name=l22 lab=g3}
C {lab_pin.sym} -700 -410 1 1 {name=l23 lab=vss}
C {lab_pin.sym} -400 -310 1 1 {name=l24 lab=vss}
C {lab_pin.sym} -940 -340 0 0 {name=l25 lab=g2}
C {lab_pin.sym} -700 -210 1 1 {name=l26 lab=vss}
C {lab_pin.sym} -400 -110 1 1 {name=l27 lab=vss}
C {lab_pin.sym} -940 -140 0 0 {name=l28 lab=g1}
C {lab_pin.sym} -700 -10 1 1 {name=l29 lab=vss}
C {lab_pin.sym} -400 90 1 1 {name=l30 lab=vss}
C {lab_pin.sym} 660 -1100 0 0 {name=l31 lab=pbias}
C {lab_pin.sym} 660 60 0 0 {name=l32 lab=ib}
C {lab_pin.sym} 660 -940 0 0 {name=l33 lab=g5}
C {lab_pin.sym} 500 -810 1 1 {name=l34 lab=vss}
C {lab_pin.sym} 200 -710 1 1 {name=l35 lab=vss}
C {lab_pin.sym} 660 -740 0 0 {name=l36 lab=g4}
C {lab_pin.sym} 500 -610 1 1 {name=l37 lab=vss}
C {lab_pin.sym} 200 -510 1 1 {name=l38 lab=vss}
C {lab_pin.sym} 660 -540 0 0 {name=l39 lab=g3}
C {lab_pin.sym} 500 -410 1 1 {name=l40 lab=vss}
C {lab_pin.sym} 200 -310 1 1 {name=l41 lab=vss}
C {lab_pin.sym} 660 -340 0 0 {name=l42 lab=g2}
C {lab_pin.sym} 500 -210 1 1 {name=l43 lab=vss}
C {lab_pin.sym} 200 -110 1 1 {name=l44 lab=vss}
C {lab_pin.sym} 660 -140 0 0 {name=l45 lab=g1}
C {lab_pin.sym} 500 -10 1 1 {name=l46 lab=vss}
C {lab_pin.sym} 200 90 1 1 {name=l47 lab=vss}
C {lab_pin.sym} -500 -990 3 1 {name=l48 lab=dselon}
C {lab_pin.sym} -290 -990 3 1 {name=l49 lab=dselb}
C {lab_pin.sym} 310 -990 3 1 {name=l50 lab=dselon}
C {lab_pin.sym} 100 -990 3 1 {name=l51 lab=dselb}
C {ipin.sym} -1050 10 0 0 {name=p3 lab=dp}
C {ipin.sym} 600 10 0 0 {name=p4 lab=dn}
C {opin.sym} -400 -1040 0 0 {name=p5 lab=cfp}
C {ipin.sym} -600 -1170 0 0 {name=p6 lab=un}
C {opin.sym} 1000 -1040 0 0 {name=p7 lab=cfn}
C {ipin.sym} 800 -1170 0 0 {name=p8 lab=up}
C {lab_pin.sym} -4130 -300 0 1 {name=l52 lab=vss}
C {lab_pin.sym} -2950 -800 0 1 {name=l53 lab=vss}
C {lab_pin.sym} -2550 -800 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -2150 -800 0 1 {name=l55 lab=vss}
C {lab_pin.sym} -1750 -800 0 1 {name=l56 lab=vss}
C {lab_pin.sym} -1350 -800 0 1 {name=l57 lab=vss}
C {lab_pin.sym} -850 -940 0 1 {name=l58 lab=vss}
C {lab_pin.sym} -350 -840 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -850 -740 0 1 {name=l60 lab=vss}
C {lab_pin.sym} -350 -640 0 1 {name=l61 lab=vss}
C {lab_pin.sym} -850 -540 0 1 {name=l62 lab=vss}
C {lab_pin.sym} -350 -440 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -850 -340 0 1 {name=l64 lab=vss}
C {lab_pin.sym} -350 -240 0 1 {name=l65 lab=vss}
C {lab_pin.sym} -850 -140 0 1 {name=l66 lab=vss}
C {lab_pin.sym} -350 -40 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 750 -940 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 150 -840 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 750 -740 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 150 -640 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 750 -540 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 150 -440 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 750 -340 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 150 -240 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 750 -140 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 150 -40 0 0 {name=l77 lab=vss}
C {iopin.sym} -5350 -1200 2 0 {name=p9 lab=vdd}
C {iopin.sym} -5350 200 2 0 {name=p10 lab=vss}
C {lab_wire.sym} -4200 -1050 0 0 {name=l78 lab=pbias}
C {lab_wire.sym} -4180 -120 1 0 {name=l79 lab=pc}
C {lab_wire.sym} -3410 -1020 0 0 {name=l80 lab=pbr}
C {lab_wire.sym} -3000 -700 1 0 {name=l81 lab=x1}
C {lab_wire.sym} -2600 -700 1 0 {name=l82 lab=x2}
C {lab_wire.sym} -2200 -700 1 0 {name=l83 lab=x3}
C {lab_wire.sym} -1800 -700 1 0 {name=l84 lab=x4}
C {lab_wire.sym} -1400 -700 1 0 {name=l85 lab=x5}
C {lab_wire.sym} -550 -870 0 0 {name=l86 lab=s5p}
C {lab_wire.sym} -250 -800 0 0 {name=l87 lab=y5p}
C {lab_wire.sym} -550 -670 0 0 {name=l88 lab=s4p}
C {lab_wire.sym} -250 -600 0 0 {name=l89 lab=y4p}
C {lab_wire.sym} -550 -470 0 0 {name=l90 lab=s3p}
C {lab_wire.sym} -250 -400 0 0 {name=l91 lab=y3p}
C {lab_wire.sym} -550 -270 0 0 {name=l92 lab=s2p}
C {lab_wire.sym} -250 -200 0 0 {name=l93 lab=y2p}
C {lab_wire.sym} -250 0 0 0 {name=l94 lab=y1p}
C {lab_wire.sym} 350 -870 0 0 {name=l95 lab=s5n}
C {lab_wire.sym} 120 -790 0 0 {name=l96 lab=y5n}
C {lab_wire.sym} 350 -670 0 0 {name=l97 lab=s4n}
C {lab_wire.sym} 120 -590 0 0 {name=l98 lab=y4n}
C {lab_wire.sym} 350 -470 0 0 {name=l99 lab=s3n}
C {lab_wire.sym} 120 -390 0 0 {name=l100 lab=y3n}
C {lab_wire.sym} 350 -270 0 0 {name=l101 lab=s2n}
C {lab_wire.sym} 120 -190 0 0 {name=l102 lab=y2n}
C {lab_wire.sym} 120 10 0 0 {name=l103 lab=y1n}
T {32/1: ib diode, 10 uA, same unit
as the chain sinks} -4480 32 0 0 0.2 0.2 {}
T {13/1: pmos master, one unit of
the chain returns} -4080 -1128 0 0 0.2 0.2 {}
T {4.5/0.45: stage 1 replica at 10
uA, holds MB1 near the sink
v_ds, returns within 1.3 uA of
the sinks} -4080 -328 0 0 0.2 0.2 {}
T {32/1: copies ib into the pmos
master} -4080 32 0 0 0.2 0.2 {}
T {13/1: level master, low v_dssat
so g5 still fits at 3.0 V} -3680 -1128 0 0 0.2 0.2 {}
T {32/1: copies ib into the level
master} -3680 32 0 0 0.2 0.2 {}
T {2/0.45: dsel inverter} -5080 -728 0 0 0.2 0.2 {}
T {1/0.45: dsel inverter} -5080 -528 0 0 0.2 0.2 {}
T {4/0.45: switch gate driver} -4760 -728 0 0 0.2 0.2 {}
T {2/0.45: switch gate driver} -4760 -528 0 0 0.2 0.2 {}
T {3 x 6.5/1: 15 uA into level 1,
so the level and its stage gates
charge within 0.5 us of power-up} -2900 -1128 0 0 0.2 0.2 {}
T {3 x 6.15/0.45: stage replica at
15 uA, same current density as
the stages} -2900 -828 0 0 0.2 0.2 {}
T {3 x 1.0/1.5: triode, puts x1 and
stage 1 source near 0.30 V} -2900 -628 0 0 0.2 0.2 {}
T {28.2x28.2: 1.2 pF gate
decoupling, one cap unit,
shared by both sides} -2815 -880 0 0 0.2 0.2 {}
T {3 x 6.5/1: 15 uA into level 2,
so the level and its stage gates
charge within 0.5 us of power-up} -2500 -1128 0 0 0.2 0.2 {}
T {3 x 6.15/0.45: stage replica at
15 uA, same current density as
the stages} -2500 -828 0 0 0.2 0.2 {}
T {3 x 1.0/4.2: triode, puts x2 and
stage 2 source near 0.56 V} -2500 -628 0 0 0.2 0.2 {}
T {as CG1} -2415 -880 0 0 0.2 0.2 {}
T {3 x 6.5/1: 15 uA into level 3,
so the level and its stage gates
charge within 0.5 us of power-up} -2100 -1128 0 0 0.2 0.2 {}
T {3 x 6.15/0.45: stage replica at
15 uA, same current density as
the stages} -2100 -828 0 0 0.2 0.2 {}
T {3 x 1.0/8.4: triode, puts x3 and
stage 3 source near 0.83 V} -2100 -628 0 0 0.2 0.2 {}
T {as CG1} -2015 -880 0 0 0.2 0.2 {}
T {3 x 6.5/1: 15 uA into level 4,
so the level and its stage gates
charge within 0.5 us of power-up} -1700 -1128 0 0 0.2 0.2 {}
T {3 x 6.15/0.45: stage replica at
15 uA, same current density as
the stages} -1700 -828 0 0 0.2 0.2 {}
T {3 x 1.0/13.9: triode, puts x4
and stage 4 source near 1.08 V} -1700 -628 0 0 0.2 0.2 {}
T {as CG1} -1615 -880 0 0 0.2 0.2 {}
T {3 x 6.5/1: 15 uA into level 5,
so the level and its stage gates
charge within 0.5 us of power-up} -1300 -1128 0 0 0.2 0.2 {}
T {3 x 6.15/0.45: stage replica at
15 uA, same current density as
the stages} -1300 -828 0 0 0.2 0.2 {}
T {3 x 1.0/20.6: triode, puts x5
and stage 5 source near 1.36 V,
1.50 V at ss_hot} -1300 -628 0 0 0.2 0.2 {}
T {as CG1} -1215 -880 0 0 0.2 0.2 {}
T {40 x 13/1: returns the 390 uA
chain bias, low v_dssat for the
upward cf swing at ss_hot_bcs} -800 -1128 0 0 0.2 0.2 {}
T {40 x 32/1: chain sink, 390 uA,
weak inversion, v_ds 0.30 V} -800 32 0 0 0.2 0.2 {}
T {480/0.45: v_dssat 0.17 V at 575
uA and ss_hot, so five stages
fit below the cf swing} -800 -968 0 0 0.2 0.2 {}
T {5 x 28.2x28.2: 6.0 pF, tau
0.9 ns with gm + gmb and the
wiring} -685 -800 0 0 0.2 0.2 {}
T {40/0.45: slow-range switch,
overdrive 0.56 V at ss_hot} -275 -865 0 0 0.2 0.2 {}
T {1/0.45: holds the idle plate
at vss} -255 -730 0 0 0.2 0.2 {}
T {as MS5p} -800 -768 0 0 0.2 0.2 {}
T {as CS5p} -685 -600 0 0 0.2 0.2 {}
T {as MW5p} -275 -665 0 0 0.2 0.2 {}
T {as MZ5p} -255 -530 0 0 0.2 0.2 {}
T {as MS5p} -800 -568 0 0 0.2 0.2 {}
T {as CS5p} -685 -400 0 0 0.2 0.2 {}
T {as MW5p} -275 -465 0 0 0.2 0.2 {}
T {as MZ5p} -255 -330 0 0 0.2 0.2 {}
T {as MS5p} -800 -368 0 0 0.2 0.2 {}
T {as CS5p} -685 -200 0 0 0.2 0.2 {}
T {as MW5p} -275 -265 0 0 0.2 0.2 {}
T {as MZ5p} -255 -130 0 0 0.2 0.2 {}
T {as MS5p} -800 -168 0 0 0.2 0.2 {}
T {as CS5p} -685 0 0 0 0.2 0.2 {}
T {as MW5p} -275 -65 0 0 0.2 0.2 {}
T {as MZ5p} -255 70 0 0 0.2 0.2 {}
T {as MPp} 800 -1128 0 0 0.2 0.2 {}
T {as MKp} 800 32 0 0 0.2 0.2 {}
T {as MS5p} 800 -968 0 0 0.2 0.2 {}
T {as CS5p} 515 -800 0 0 0.2 0.2 {}
T {as MW5p} 330 -865 0 0 0.2 0.2 {}
T {as MZ5p} 310 -730 0 0 0.2 0.2 {}
T {as MS5p} 800 -768 0 0 0.2 0.2 {}
T {as CS5p} 515 -600 0 0 0.2 0.2 {}
T {as MW5p} 330 -665 0 0 0.2 0.2 {}
T {as MZ5p} 310 -530 0 0 0.2 0.2 {}
T {as MS5p} 800 -568 0 0 0.2 0.2 {}
T {as CS5p} 515 -400 0 0 0.2 0.2 {}
T {as MW5p} 330 -465 0 0 0.2 0.2 {}
T {as MZ5p} 310 -330 0 0 0.2 0.2 {}
T {as MS5p} 800 -368 0 0 0.2 0.2 {}
T {as CS5p} 515 -200 0 0 0.2 0.2 {}
T {as MW5p} 330 -265 0 0 0.2 0.2 {}
T {as MZ5p} 310 -130 0 0 0.2 0.2 {}
T {as MS5p} 800 -168 0 0 0.2 0.2 {}
T {as CS5p} 515 0 0 0 0.2 0.2 {}
T {as MW5p} 330 -65 0 0 0.2 0.2 {}
T {as MZ5p} 310 70 0 0 0.2 0.2 {}
T {2 x 28.2x28.2: 2.4 pF across the
sides, tau 1.5 ns} -80 -855 0 0 0.2 0.2 {}
T {as CD5} -80 -655 0 0 0.2 0.2 {}
T {as CD5} -80 -455 0 0 0.2 0.2 {}
T {as CD5} -80 -255 0 0 0.2 0.2 {}
T {as CD5} -80 -55 0 0 0.2 0.2 {}
T {10.0/0.5: 20 ohm link, un joins
cfp} -375 -1145 0 0 0.2 0.2 {}
T {10.0/0.5: 20 ohm link, up joins
cfn} 1025 -1145 0 0 0.2 0.2 {}
