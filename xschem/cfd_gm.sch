v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {5/2 unit at 10 uA: every NMOS source is a copy of it} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MTP l=2u w=5u ng=1 m=14 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=sp}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
T {14 units: 140 uA tail, 1.5 times the largest side signal} 60 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MTN l=2u w=5u ng=1 m=14 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=sn}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vss}
T {14 units: as MTP} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M1 l=0.45u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l13 lab=da}
C {lab_pin.sym} 500 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 540 30 0 1 {name=l15 lab=sp}
C {lab_pin.sym} 540 0 0 1 {name=l16 lab=vss}
T {80/0.45: gm near 2 mS, small beside the degeneration} 580 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 160 0 0 {name=M2 l=0.45u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 1 {name=l17 lab=db}
C {lab_pin.sym} 500 160 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 540 190 0 1 {name=l19 lab=sn}
C {lab_pin.sym} 540 160 0 1 {name=l20 lab=vss}
T {40/0.45: as M1} 580 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 320 0 0 {name=RDEG w=1u l=9.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 290 0 1 {name=l21 lab=sp}
C {lab_pin.sym} 520 350 0 1 {name=l22 lab=sn}
T {about 2.45 kohm: sets Gm = 0.5 mS with 2/gm of the pair} 560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 480 0 0 {name=CPA model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l23 lab=sp}
C {lab_pin.sym} 520 510 0 1 {name=l24 lab=vss}
T {wire} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 640 0 0 {name=CPB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 520 610 0 1 {name=l25 lab=sn}
C {lab_pin.sym} 520 670 0 1 {name=l26 lab=vss}
T {wire} 560 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RDA w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1040 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1040 30 0 1 {name=l28 lab=sa}
T {630 ohm: 0.09 V at 140 uA, cuts mirror noise} 1080 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 160 0 0 {name=MDA l=1u w=20u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l29 lab=sa}
C {lab_pin.sym} 1020 160 0 0 {name=l30 lab=da}
C {lab_pin.sym} 1060 190 0 1 {name=l31 lab=da}
C {lab_pin.sym} 1060 160 0 1 {name=l32 lab=vdd}
T {four 20/1 units of 35 uA} 1100 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 320 0 0 {name=RDB w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1040 290 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1040 350 0 1 {name=l34 lab=sb}
T {as RDA} 1080 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 480 0 0 {name=MDB l=1u w=20u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l35 lab=sb}
C {lab_pin.sym} 1020 480 0 0 {name=l36 lab=db}
C {lab_pin.sym} 1060 510 0 1 {name=l37 lab=db}
C {lab_pin.sym} 1060 480 0 1 {name=l38 lab=vdd}
T {as MDA} 1100 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RCD1 w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1560 -30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1560 30 0 1 {name=l40 lab=s1}
T {315 ohm: eight units} 1600 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 160 0 0 {name=MCD1 l=1u w=20u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 130 0 1 {name=l41 lab=s1}
C {lab_pin.sym} 1540 160 0 0 {name=l42 lab=da}
C {lab_pin.sym} 1580 190 0 1 {name=l43 lab=dp}
C {lab_pin.sym} 1580 160 0 1 {name=l44 lab=vdd}
T {x2 copy, 280 uA bias} 1620 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 320 0 0 {name=RCU1 w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1560 290 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1560 350 0 1 {name=l46 lab=s2}
T {630 ohm: four units} 1600 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 480 0 0 {name=MCU1 l=1u w=20u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 450 0 1 {name=l47 lab=s2}
C {lab_pin.sym} 1540 480 0 0 {name=l48 lab=da}
C {lab_pin.sym} 1580 510 0 1 {name=l49 lab=up}
C {lab_pin.sym} 1580 480 0 1 {name=l50 lab=vdd}
T {x1 copy, 140 uA bias} 1620 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 640 0 0 {name=RCA1 w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 610 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1560 670 0 1 {name=l52 lab=s3}
T {1.26 kohm: two units} 1600 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 800 0 0 {name=MCA1 l=1u w=20u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l53 lab=s3}
C {lab_pin.sym} 1540 800 0 0 {name=l54 lab=da}
C {lab_pin.sym} 1580 830 0 1 {name=l55 lab=ap}
C {lab_pin.sym} 1580 800 0 1 {name=l56 lab=vdd}
T {x1/2 copy, 70 uA bias} 1620 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 0 0 0 {name=RCD2 w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 2080 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2080 30 0 1 {name=l58 lab=s4}
T {as RCD1} 2120 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 160 0 0 {name=MCD2 l=1u w=20u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 130 0 1 {name=l59 lab=s4}
C {lab_pin.sym} 2060 160 0 0 {name=l60 lab=db}
C {lab_pin.sym} 2100 190 0 1 {name=l61 lab=dn}
C {lab_pin.sym} 2100 160 0 1 {name=l62 lab=vdd}
T {as MCD1} 2140 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 320 0 0 {name=RCU2 w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 2080 290 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2080 350 0 1 {name=l64 lab=s5}
T {as RCU1} 2120 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 480 0 0 {name=MCU2 l=1u w=20u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 450 0 1 {name=l65 lab=s5}
C {lab_pin.sym} 2060 480 0 0 {name=l66 lab=db}
C {lab_pin.sym} 2100 510 0 1 {name=l67 lab=un}
C {lab_pin.sym} 2100 480 0 1 {name=l68 lab=vdd}
T {as MCU1} 2140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 640 0 0 {name=RCA2 w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 610 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2080 670 0 1 {name=l70 lab=s6}
T {as RCA1} 2120 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 800 0 0 {name=MCA2 l=1u w=20u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l71 lab=s6}
C {lab_pin.sym} 2060 800 0 0 {name=l72 lab=db}
C {lab_pin.sym} 2100 830 0 1 {name=l73 lab=an}
C {lab_pin.sym} 2100 800 0 1 {name=l74 lab=vdd}
T {as MCA1} 2140 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=MRD1 l=2u w=5u ng=1 m=28 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l75 lab=dp}
C {lab_pin.sym} 2580 0 0 0 {name=l76 lab=ib}
C {lab_pin.sym} 2620 30 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l78 lab=vss}
T {280 uA: returns the x2 bias} 2660 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 160 0 0 {name=MRD2 l=2u w=5u ng=1 m=28 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 130 0 1 {name=l79 lab=dn}
C {lab_pin.sym} 2580 160 0 0 {name=l80 lab=ib}
C {lab_pin.sym} 2620 190 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 2620 160 0 1 {name=l82 lab=vss}
T {as MRD1} 2660 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 320 0 0 {name=MRU1 l=2u w=5u ng=1 m=14 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 290 0 1 {name=l83 lab=up}
C {lab_pin.sym} 2580 320 0 0 {name=l84 lab=ib}
C {lab_pin.sym} 2620 350 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2620 320 0 1 {name=l86 lab=vss}
T {140 uA: returns the x1 bias} 2660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 480 0 0 {name=MRU2 l=2u w=5u ng=1 m=14 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 450 0 1 {name=l87 lab=un}
C {lab_pin.sym} 2580 480 0 0 {name=l88 lab=ib}
C {lab_pin.sym} 2620 510 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2620 480 0 1 {name=l90 lab=vss}
T {as MRU1} 2660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 640 0 0 {name=MRA1 l=2u w=5u ng=1 m=7 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 610 0 1 {name=l91 lab=ap}
C {lab_pin.sym} 2580 640 0 0 {name=l92 lab=ib}
C {lab_pin.sym} 2620 670 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2620 640 0 1 {name=l94 lab=vss}
T {70 uA: returns the x1/2 bias} 2660 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 800 0 0 {name=MRA2 l=2u w=5u ng=1 m=7 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l95 lab=an}
C {lab_pin.sym} 2580 800 0 0 {name=l96 lab=ib}
C {lab_pin.sym} 2620 830 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 2620 800 0 1 {name=l98 lab=vss}
T {as MRA1} 2660 760 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=ib}
C {opin.sym} -300 -100 0 0 {name=p6 lab=dp}
C {opin.sym} -300 -80 0 0 {name=p7 lab=dn}
C {opin.sym} -300 -60 0 0 {name=p8 lab=up}
C {opin.sym} -300 -40 0 0 {name=p9 lab=un}
C {opin.sym} -300 -20 0 0 {name=p10 lab=ap}
C {opin.sym} -300 0 0 0 {name=p11 lab=an}
