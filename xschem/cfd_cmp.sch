v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 90 0 0 {name=M0 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -120 0 0 {name=M1 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -120 0 0 {name=M2 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 -420 0 0 {name=R1 w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 660 -420 0 0 {name=R2 w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 470 90 0 0 {name=M3 l=1u w=2u ng=1 m=28 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 -40 0 0 {name=R3 w=1u l=4.76u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 660 -40 0 0 {name=R4 w=1u l=4.76u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 480 -310 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 820 -260 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -120 0 0 {name=M4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -120 0 0 {name=M5 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 -420 0 0 {name=R5 w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1340 -420 0 0 {name=R6 w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 90 0 0 {name=M6 l=1u w=2u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1160 -310 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1500 -260 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -120 0 0 {name=M7 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -120 0 0 {name=M8 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1680 -420 0 0 {name=R7 w=1u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2020 -420 0 0 {name=R8 w=1u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1830 90 0 0 {name=M9 l=1u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1840 -310 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2180 -260 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 -120 0 0 {name=M26 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 -120 0 0 {name=M27 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2360 -420 0 0 {name=R9 w=1u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2700 -420 0 0 {name=R10 w=1u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2510 90 0 0 {name=M28 l=1u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2520 -310 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2860 -260 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 -120 0 0 {name=M29 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 -120 0 0 {name=M30 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3040 -420 0 0 {name=R11 w=1u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3380 -420 0 0 {name=R12 w=1u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3190 90 0 0 {name=M31 l=1u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3200 -310 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3540 -260 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 90 0 0 {name=MG0 l=1u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -380 0 0 {name=M10 l=0.45u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4080 -380 0 1 {name=MXa l=0.45u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 -380 0 1 {name=MHa l=0.45u w=3u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4720 -500 0 0 {name=MHS l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5060 -380 0 0 {name=MHb l=0.45u w=3u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -380 0 0 {name=MXb l=0.45u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5780 -380 0 1 {name=M11 l=0.45u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -120 0 0 {name=M12 l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5740 -120 0 0 {name=M13 l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4720 90 0 0 {name=M14 l=1u w=2u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6080 -380 0 0 {name=M23 l=0.45u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6120 -120 0 1 {name=M24 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6420 -380 0 0 {name=M22 l=0.45u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6420 -120 0 0 {name=M25 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6760 -120 0 0 {name=M15 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 7100 -190 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 7340 -380 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7340 -120 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 7680 -380 0 0 {name=M18 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7680 -120 0 0 {name=M19 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 8020 -380 0 0 {name=M20 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 8020 -120 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -150 30 20 30 {}
N 20 30 20 60 {}
N -20 90 -20 45 {}
N -20 45 20 45 {}
N 320 -600 320 -450 {}
N 320 -390 320 -365 {}
N 320 -365 320 -340 {}
N 320 -340 320 -150 {}
N 660 -600 660 -450 {}
N 660 -390 660 -365 {}
N 660 -365 660 -290 {}
N 660 -290 660 -150 {}
N 320 -90 320 -70 {}
N 660 -90 660 -70 {}
N 320 -10 320 20 {}
N 320 20 490 20 {}
N 490 20 660 20 {}
N 660 20 660 -10 {}
N 150 -120 280 -120 {}
N 580 -120 620 -120 {}
N 320 -365 400 -365 {}
N 660 -365 740 -365 {}
N 490 60 490 20 {}
N 320 -340 480 -340 {}
N 480 -340 900 -340 {}
N 900 -340 900 -200 {}
N 660 -290 820 -290 {}
N 1000 -600 1000 -450 {}
N 1000 -390 1000 -365 {}
N 1000 -365 1000 -340 {}
N 1000 -340 1000 -150 {}
N 1340 -600 1340 -450 {}
N 1340 -390 1340 -365 {}
N 1340 -365 1340 -290 {}
N 1340 -290 1340 -150 {}
N 1000 -90 1000 20 {}
N 1000 20 1170 20 {}
N 1170 20 1340 20 {}
N 1340 20 1340 -90 {}
N 820 -290 960 -290 {}
N 960 -290 960 -120 {}
N 900 -200 1300 -200 {}
N 1300 -200 1300 -120 {}
N 1170 60 1170 20 {}
N 1000 -340 1160 -340 {}
N 1160 -340 1580 -340 {}
N 1580 -340 1580 -200 {}
N 1340 -290 1500 -290 {}
N 1680 -600 1680 -450 {}
N 1680 -390 1680 -365 {}
N 1680 -365 1680 -340 {}
N 1680 -340 1680 -150 {}
N 2020 -600 2020 -450 {}
N 2020 -390 2020 -365 {}
N 2020 -365 2020 -290 {}
N 2020 -290 2020 -150 {}
N 1680 -90 1680 20 {}
N 1680 20 1850 20 {}
N 1850 20 2020 20 {}
N 2020 20 2020 -90 {}
N 1500 -290 1640 -290 {}
N 1640 -290 1640 -120 {}
N 1580 -200 1980 -200 {}
N 1980 -200 1980 -120 {}
N 1850 60 1850 20 {}
N 1680 -340 1840 -340 {}
N 1840 -340 2260 -340 {}
N 2260 -340 2260 -200 {}
N 2020 -290 2180 -290 {}
N 2360 -600 2360 -450 {}
N 2360 -390 2360 -365 {}
N 2360 -365 2360 -340 {}
N 2360 -340 2360 -150 {}
N 2700 -600 2700 -450 {}
N 2700 -390 2700 -365 {}
N 2700 -365 2700 -290 {}
N 2700 -290 2700 -150 {}
N 2360 -90 2360 20 {}
N 2360 20 2530 20 {}
N 2530 20 2700 20 {}
N 2700 20 2700 -90 {}
N 2180 -290 2320 -290 {}
N 2320 -290 2320 -120 {}
N 2260 -200 2660 -200 {}
N 2660 -200 2660 -120 {}
N 2530 60 2530 20 {}
N 2360 -340 2520 -340 {}
N 2520 -340 2940 -340 {}
N 2940 -340 2940 -200 {}
N 2700 -290 2860 -290 {}
N 3040 -600 3040 -450 {}
N 3040 -390 3040 -365 {}
N 3040 -365 3040 -340 {}
N 3040 -340 3040 -150 {}
N 3380 -600 3380 -450 {}
N 3380 -390 3380 -365 {}
N 3380 -365 3380 -290 {}
N 3380 -290 3380 -150 {}
N 3040 -90 3040 20 {}
N 3040 20 3210 20 {}
N 3210 20 3380 20 {}
N 3380 20 3380 -90 {}
N 2860 -290 3000 -290 {}
N 3000 -290 3000 -120 {}
N 2940 -200 3340 -200 {}
N 3340 -200 3340 -120 {}
N 3210 60 3210 20 {}
N 3040 -340 3200 -340 {}
N 3200 -340 3620 -340 {}
N 3620 -340 3620 -200 {}
N 3380 -290 3540 -290 {}
N 1350 30 1500 30 {}
N 1500 30 1500 60 {}
N 1460 90 1460 45 {}
N 1460 45 1500 45 {}
N 3720 -350 3720 -300 {}
N 3720 -300 3720 -250 {}
N 3720 -250 3720 -150 {}
N 4060 -350 4060 -250 {}
N 4400 -350 4400 -300 {}
N 4400 -300 4400 -250 {}
N 3720 -250 4060 -250 {}
N 4060 -250 4400 -250 {}
N 5760 -350 5760 -300 {}
N 5760 -300 5760 -250 {}
N 5760 -250 5760 -150 {}
N 5420 -350 5420 -250 {}
N 5080 -350 5080 -320 {}
N 5080 -320 5080 -250 {}
N 5080 -250 5420 -250 {}
N 5420 -250 5760 -250 {}
N 5760 -250 6060 -250 {}
N 3680 -380 3680 -300 {}
N 3680 -300 3720 -300 {}
N 5800 -380 5800 -300 {}
N 5800 -300 5760 -300 {}
N 4740 -470 4740 -440 {}
N 4740 -440 4400 -440 {}
N 4400 -440 4400 -410 {}
N 4740 -440 5080 -440 {}
N 5080 -440 5080 -410 {}
N 4600 -500 4700 -500 {}
N 4100 -380 4100 -320 {}
N 4100 -320 4440 -320 {}
N 4440 -380 4440 -320 {}
N 4440 -320 5080 -320 {}
N 5040 -380 5040 -300 {}
N 5380 -380 5380 -300 {}
N 5380 -300 5380 -280 {}
N 4400 -300 5040 -300 {}
N 5040 -300 5380 -300 {}
N 3720 -90 3720 20 {}
N 3720 20 4740 20 {}
N 4740 20 5760 20 {}
N 5760 20 5760 -90 {}
N 4740 60 4740 20 {}
N 3540 -290 3680 -290 {}
N 3680 -290 3680 -120 {}
N 3620 -200 5720 -200 {}
N 5720 -200 5720 -120 {}
N 6060 -250 6060 -380 {}
N 5380 -280 6400 -280 {}
N 6400 -280 6400 -380 {}
N 6100 -350 6100 -150 {}
N 6140 -120 6140 -170 {}
N 6140 -170 6100 -170 {}
N 6140 -120 6400 -120 {}
N 6440 -350 6440 -250 {}
N 6440 -250 6440 -150 {}
N 6440 -250 6780 -250 {}
N 6780 -250 7100 -250 {}
N 7100 -250 7320 -250 {}
N 6780 -250 6780 -150 {}
N 7100 -250 7100 -220 {}
N 7360 -350 7360 -250 {}
N 7360 -250 7360 -150 {}
N 7320 -380 7320 -250 {}
N 7320 -250 7320 -120 {}
N 7700 -350 7700 -250 {}
N 7700 -250 7700 -150 {}
N 7660 -380 7660 -250 {}
N 7660 -250 7660 -120 {}
N 7360 -250 7660 -250 {}
N 8040 -350 8040 -250 {}
N 8040 -250 8040 -150 {}
N 8000 -380 8000 -250 {}
N 8000 -250 8000 -120 {}
N 7700 -250 8000 -250 {}
N 7840 -250 7840 -300 {}
N 7840 -300 7900 -300 {}
N 8040 -250 8140 -250 {}
N 1460 90 1460 150 {}
N 1810 90 1810 150 {}
N 1460 150 1810 150 {}
N 2490 90 2490 150 {}
N 1810 150 2490 150 {}
N 3170 90 3170 150 {}
N 2490 150 3170 150 {}
N 4700 90 4700 150 {}
N 3170 150 4700 150 {}
N -20 90 -20 170 {}
N 450 90 450 170 {}
N -20 170 450 170 {}
N 1130 90 1130 170 {}
N 450 170 1130 170 {}
N 6740 -120 6740 170 {}
N 1130 170 6740 170 {}
N 3720 -410 3720 -600 {}
N 4060 -410 4060 -600 {}
N 5420 -410 5420 -600 {}
N 5760 -410 5760 -600 {}
N 4740 -530 4740 -600 {}
N 6100 -410 6100 -600 {}
N 6440 -410 6440 -600 {}
N 7360 -410 7360 -600 {}
N 7700 -410 7700 -600 {}
N 8040 -410 8040 -600 {}
N 20 120 20 210 {}
N 1500 120 1500 210 {}
N 6100 -90 6100 210 {}
N 6440 -90 6440 210 {}
N 6780 -90 6780 210 {}
N 7360 -90 7360 210 {}
N 7700 -90 7700 210 {}
N 8040 -90 8040 210 {}
N 490 120 490 210 {}
N 1170 120 1170 210 {}
N 1850 120 1850 210 {}
N 2530 120 2530 210 {}
N 3210 120 3210 210 {}
N 4740 120 4740 210 {}
N 20 90 20 120 {}
N 320 -120 370 -120 {}
N 660 -120 710 -120 {}
N 490 90 490 120 {}
N 1000 -120 1050 -120 {}
N 1340 -120 1390 -120 {}
N 1170 90 1170 120 {}
N 1680 -120 1730 -120 {}
N 2020 -120 2070 -120 {}
N 1850 90 1850 120 {}
N 2360 -120 2410 -120 {}
N 2700 -120 2750 -120 {}
N 2530 90 2530 120 {}
N 3040 -120 3090 -120 {}
N 3380 -120 3430 -120 {}
N 3210 90 3210 120 {}
N 1500 90 1500 120 {}
N 3720 -380 3720 -410 {}
N 4060 -380 4060 -410 {}
N 4400 -380 4350 -380 {}
N 4740 -500 4740 -530 {}
N 5080 -380 5130 -380 {}
N 5420 -380 5420 -410 {}
N 5760 -380 5760 -410 {}
N 3720 -120 3770 -120 {}
N 5760 -120 5810 -120 {}
N 4740 90 4740 120 {}
N 6100 -380 6100 -410 {}
N 6100 -120 6100 -90 {}
N 6440 -380 6440 -410 {}
N 6440 -120 6440 -90 {}
N 6780 -120 6780 -90 {}
N 7360 -380 7360 -410 {}
N 7360 -120 7360 -90 {}
N 7700 -380 7700 -410 {}
N 7700 -120 7700 -90 {}
N 8040 -380 8040 -410 {}
N 8040 -120 8040 -90 {}
N -150 -600 8040 -600 {}
N -150 210 8040 210 {}
C {ipin.sym} -150 30 0 0 {name=p1 lab=ib}
C {ipin.sym} 150 -120 0 0 {name=p2 lab=inp}
C {ipin.sym} 580 -120 0 0 {name=p3 lab=inn}
C {opin.sym} 400 -365 0 0 {name=p4 lab=pn}
C {opin.sym} 740 -365 0 0 {name=p5 lab=pp}
C {lab_pin.sym} 480 -280 1 1 {name=l1 lab=vss}
C {lab_pin.sym} 820 -230 1 1 {name=l2 lab=vss}
C {lab_pin.sym} 1160 -280 1 1 {name=l3 lab=vss}
C {lab_pin.sym} 1500 -230 1 1 {name=l4 lab=vss}
C {lab_pin.sym} 1840 -280 1 1 {name=l5 lab=vss}
C {lab_pin.sym} 2180 -230 1 1 {name=l6 lab=vss}
C {lab_pin.sym} 2520 -280 1 1 {name=l7 lab=vss}
C {lab_pin.sym} 2860 -230 1 1 {name=l8 lab=vss}
C {lab_pin.sym} 3200 -280 1 1 {name=l9 lab=vss}
C {lab_pin.sym} 3540 -230 1 1 {name=l10 lab=vss}
C {ipin.sym} 1350 30 0 0 {name=p6 lab=ig}
C {ipin.sym} 4600 -500 0 0 {name=p7 lab=hysb}
C {lab_pin.sym} 7100 -160 1 1 {name=l11 lab=vss}
C {opin.sym} 7900 -300 0 0 {name=p8 lab=q}
C {opin.sym} 8140 -250 0 0 {name=p9 lab=qb}
C {lab_pin.sym} 370 -120 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 710 -120 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1050 -120 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1390 -120 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1730 -120 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 2070 -120 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 2410 -120 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 2750 -120 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 3090 -120 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 3430 -120 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 4350 -380 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 5130 -380 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 3770 -120 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 5810 -120 0 1 {name=l25 lab=vss}
C {iopin.sym} -150 -600 2 0 {name=p10 lab=vdd}
C {iopin.sym} -150 210 2 0 {name=p11 lab=vss}
C {lab_wire.sym} 320 -80 1 0 {name=l26 lab=s1p}
C {lab_wire.sym} 660 -80 1 0 {name=l27 lab=s1n}
C {lab_wire.sym} 400 20 0 0 {name=l28 lab=t1}
C {lab_wire.sym} 1370 -340 0 0 {name=l29 lab=xb}
C {lab_wire.sym} 1080 20 0 0 {name=l30 lab=t2}
C {lab_wire.sym} 1420 -290 0 0 {name=l31 lab=xa}
C {lab_wire.sym} 2050 -340 0 0 {name=l32 lab=cb}
C {lab_wire.sym} 1760 20 0 0 {name=l33 lab=t3}
C {lab_wire.sym} 2100 -290 0 0 {name=l34 lab=ca}
C {lab_wire.sym} 2730 -340 0 0 {name=l35 lab=eb}
C {lab_wire.sym} 2440 20 0 0 {name=l36 lab=t5}
C {lab_wire.sym} 2780 -290 0 0 {name=l37 lab=ea}
C {lab_wire.sym} 4670 -200 0 0 {name=l38 lab=fb}
C {lab_wire.sym} 3120 20 0 0 {name=l39 lab=t6}
C {lab_wire.sym} 3460 -290 0 0 {name=l40 lab=fa}
C {lab_wire.sym} 5890 -280 0 0 {name=l41 lab=da}
C {lab_wire.sym} 4760 -320 0 0 {name=l42 lab=db}
C {lab_wire.sym} 4570 -440 0 0 {name=l43 lab=hs}
C {lab_wire.sym} 4230 20 0 0 {name=l44 lab=t4}
C {lab_wire.sym} 6270 -120 0 0 {name=l45 lab=dm}
C {lab_wire.sym} 6610 -250 0 0 {name=l46 lab=y}
C {lab_wire.sym} 7510 -250 0 0 {name=l47 lab=yn}
T {2/1 diode, unit of the first-
stage tail} 120 62 0 0 0.2 0.2 {}
T {20/0.45: small input
capacitance, the
loop nulls its
offset} 420 -148 0 0 0.2 0.2 {}
T {as M1} 760 -148 0 0 0.2 0.2 {}
T {5.2 kohm load: 140 uA drops 0.73
V} 445 -445 0 0 0.2 0.2 {}
T {as R1} 785 -445 0 0 0.2 0.2 {}
T {280 uA tail} 590 62 0 0 0.2 0.2 {}
T {1.3 kohm per side for a gain of
2} 445 -50 0 0 0.2 0.2 {}
T {as R3} 785 -50 0 0 0.2 0.2 {}
T {wire} 495 -270 0 0 0.2 0.2 {}
T {wire} 835 -220 0 0 0.2 0.2 {}
T {8/0.45: a larger pair loads
pp/pn and cost the cf restorer
13 deg of margin} 1100 -148 0 0 0.2 0.2 {}
T {as M4, separate instance} 1440 -148 0 0 0.2 0.2 {}
T {6 kohm} 1125 -445 0 0 0.2 0.2 {}
T {as R5} 1465 -445 0 0 0.2 0.2 {}
T {120 uA tail from ib: on ig at 80
uA the cf restorer lost 4 deg of
margin} 1270 62 0 0 0.2 0.2 {}
T {wire} 1175 -270 0 0 0.2 0.2 {}
T {wire} 1515 -220 0 0 0.2 0.2 {}
T {6/0.45 pair} 1780 -148 0 0 0.2 0.2 {}
T {as M7} 2120 -148 0 0 0.2 0.2 {}
T {6.5 kohm, fast enough to recover
from the negative lobe} 1805 -445 0 0 0.2 0.2 {}
T {as R7} 2145 -445 0 0 0.2 0.2 {}
T {115 uA tail} 1950 62 0 0 0.2 0.2 {}
T {wire} 1855 -270 0 0 0.2 0.2 {}
T {wire} 2195 -220 0 0 0.2 0.2 {}
T {as M7} 2460 -148 0 0 0.2 0.2 {}
T {as M7} 2800 -148 0 0 0.2 0.2 {}
T {as R7} 2485 -445 0 0 0.2 0.2 {}
T {as R7} 2825 -445 0 0 0.2 0.2 {}
T {115 uA tail} 2630 62 0 0 0.2 0.2 {}
T {wire} 2535 -270 0 0 0.2 0.2 {}
T {wire} 2875 -220 0 0 0.2 0.2 {}
T {as M7; fourth stage so that the
last pair switches within a few
ps of input} 3140 -148 0 0 0.2 0.2 {}
T {as M7} 3480 -148 0 0 0.2 0.2 {}
T {as R7} 3165 -445 0 0 0.2 0.2 {}
T {as R7} 3505 -445 0 0 0.2 0.2 {}
T {115 uA tail} 3310 62 0 0 0.2 0.2 {}
T {wire} 3215 -270 0 0 0.2 0.2 {}
T {wire} 3555 -220 0 0 0.2 0.2 {}
T {two 2/1 units: 11 uA each from
23 uA at ig} 1600 62 0 0 0.2 0.2 {}
T {diode load} 3820 -408 0 0 0.2 0.2 {}
T {cross-coupled at half the diode:
gain without hysteresis} 4140 -408 0 0 0.2 0.2 {}
T {cross-coupled sum 1.25 times the
diode: the stage latches; at 1.5
times the channel operating
point failed at tt} 4480 -408 0 0 0.2 0.2 {}
T {hysb low adds MHa and MHb:
arming hysteresis} 4840 -528 0 0 0.2 0.2 {}
T {as MHa} 5180 -408 0 0 0.2 0.2 {}
T {as MXa} 5520 -408 0 0 0.2 0.2 {}
T {diode load} 5840 -408 0 0 0.2 0.2 {}
T {12/0.45: steers the tail on a
small input} 3820 -148 0 0 0.2 0.2 {}
T {as M12} 5860 -148 0 0 0.2 0.2 {}
T {70 uA tail} 4840 62 0 0 0.2 0.2 {}
T {copy of the other side} 6200 -408 0 0 0.2 0.2 {}
T {nmos mirror diode} 6180 -148 0 0 0.2 0.2 {}
T {sources into y as fa rises} 6540 -408 0 0 0.2 0.2 {}
T {sinks from y as fb rises} 6540 -148 0 0 0.2 0.2 {}
T {about 1 uA pull-down, so
q rests low at zero
input} 6880 -148 0 0 0.2 0.2 {}
T {wire} 7115 -150 0 0 0.2 0.2 {}
T {threshold near 1 V, so y
switches early in its swing} 7460 -408 0 0 0.2 0.2 {}
T {as M16} 7460 -148 0 0 0.2 0.2 {}
T {drives the latch} 7800 -408 0 0 0.2 0.2 {}
T {drives the latch} 7800 -148 0 0 0.2 0.2 {}
T {complement, one stage later} 8140 -408 0 0 0.2 0.2 {}
T {complement} 8140 -148 0 0 0.2 0.2 {}
