v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias} -50 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MB0 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vss}
T {4/1: ib diode, 0.83 V at 10 uA, unit sink} 90 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 390 -420 0 0 {name=RP1 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 390 -450 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 390 -390 0 1 {name=l6 lab=dp1}
T {10k: 0.1 V, as at every PMOS source} 480 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1170 780 0 0 {name=RB8 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1170 750 0 1 {name=l207 lab=st8}
C {lab_pin.sym} 1170 810 0 1 {name=l208 lab=vss}
T {50k: 0.25 V at 5 uA, four times RT1} 1260 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 480 0 0 {name=RP6 w=0.5e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 450 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 780 510 0 1 {name=l198 lab=dp6}
T {20k: 0.1 V at 5 uA, as at the other PMOS sources} 870 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 390 480 0 0 {name=RP5 w=0.5e-6 l=115.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 390 450 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 390 510 0 1 {name=l192 lab=dp5}
T {60k: 0.3 V at 5 uA, twelve times RF1} 480 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 390 -300 0 0 {name=MP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 410 -330 0 1 {name=l7 lab=dp1}
C {lab_pin.sym} 370 -300 0 0 {name=l8 lab=vbp}
C {lab_pin.sym} 410 -270 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 410 -300 0 1 {name=l10 lab=vdd}
T {4/0.45: replica of the PMOS sources at 10 uA} 480 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 600 0 0 {name=MP6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l199 lab=dp6}
C {lab_pin.sym} 760 600 0 0 {name=l200 lab=vbp}
C {lab_pin.sym} 800 630 0 1 {name=l201 lab=vbt}
C {lab_pin.sym} 800 600 0 1 {name=l202 lab=vdd}
T {2/0.45: 5 uA from vbp into the tail bias} 870 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 390 600 0 0 {name=MP5 l=0.9u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 410 570 0 1 {name=l193 lab=dp5}
C {lab_pin.sym} 370 600 0 0 {name=l194 lab=vbq}
C {lab_pin.sym} 410 630 0 1 {name=l195 lab=vbq}
C {lab_pin.sym} 410 600 0 1 {name=l196 lab=vdd}
T {4/0.9: replica of MF1 at a twelfth of its current} 480 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 390 120 0 0 {name=MB5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 410 90 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} 370 120 0 0 {name=l12 lab=vcn}
C {lab_pin.sym} 410 150 0 1 {name=l13 lab=nb1}
C {lab_pin.sym} 410 120 0 1 {name=l14 lab=vss}
T {4/0.45: holds MB1 at the V_DS of MS1} 480 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 390 300 0 0 {name=MB1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 410 270 0 1 {name=l15 lab=nb1}
C {lab_pin.sym} 370 300 0 0 {name=l16 lab=ib}
C {lab_pin.sym} 410 330 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 410 300 0 1 {name=l18 lab=vss}
T {4/1: unit sink} 480 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1170 650 0 0 {name=MB8 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1190 620 0 1 {name=l203 lab=vbt}
C {lab_pin.sym} 1150 650 0 0 {name=l204 lab=vbt}
C {lab_pin.sym} 1190 680 0 1 {name=l205 lab=st8}
C {lab_pin.sym} 1190 650 0 1 {name=l206 lab=vss}
T {2/4: replica of MT1 at a quarter of its current} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 650 0 0 {name=MB6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l187 lab=vbq}
C {lab_pin.sym} -20 650 0 0 {name=l188 lab=ib}
C {lab_pin.sym} 20 680 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 20 650 0 1 {name=l190 lab=vss}
T {2/1: 5 uA for the fold source bias} 90 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -300 0 0 {name=MP2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -330 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 760 -300 0 0 {name=l20 lab=vcp}
C {lab_pin.sym} 800 -270 0 1 {name=l21 lab=vcp}
C {lab_pin.sym} 800 -300 0 1 {name=l22 lab=vdd}
T {1/2: weak diode, vcp near vdd - 1.75 V} 870 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 300 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l23 lab=vcp}
C {lab_pin.sym} 760 300 0 0 {name=l24 lab=ib}
C {lab_pin.sym} 800 330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 800 300 0 1 {name=l26 lab=vss}
T {4/1: unit sink} 870 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1170 -300 0 0 {name=MP3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1190 -330 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1150 -300 0 0 {name=l28 lab=vcp}
C {lab_pin.sym} 1190 -270 0 1 {name=l29 lab=vcn}
C {lab_pin.sym} 1190 -300 0 1 {name=l30 lab=vdd}
T {1/2: mirrors MP2, so vcn needs no vbp} 1260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1170 300 0 0 {name=MB3 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1190 270 0 1 {name=l31 lab=vcn}
C {lab_pin.sym} 1150 300 0 0 {name=l32 lab=vcn}
C {lab_pin.sym} 1190 330 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1190 300 0 1 {name=l34 lab=vss}
T {2/8: weak diode, vcn near 1.6 V above the degenerated mirror} 1260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 -420 0 0 {name=RP4 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -450 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1560 -390 0 1 {name=l36 lab=dp4}
T {10k: as RP1} 1650 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -300 0 0 {name=MP4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -330 0 1 {name=l37 lab=dp4}
C {lab_pin.sym} 1540 -300 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 1580 -270 0 1 {name=l39 lab=vcref}
C {lab_pin.sym} 1580 -300 0 1 {name=l40 lab=vdd}
T {4/0.45: unit source} 1650 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 100 0 0 {name=MB4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 70 0 1 {name=l41 lab=vcref}
C {lab_pin.sym} 1540 100 0 0 {name=l42 lab=vcref}
C {lab_pin.sym} 1580 130 0 1 {name=l43 lab=vcs}
C {lab_pin.sym} 1580 100 0 1 {name=l44 lab=vss}
T {4/0.45: one finger of MK1} 1650 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 300 0 0 {name=RB4 w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 270 0 1 {name=l45 lab=vcs}
C {lab_pin.sym} 1560 330 0 1 {name=l46 lab=vss}
T {50k: 0.5 V under the correction pair} 1650 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1950 100 0 0 {name=CB1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 70 0 1 {name=l47 lab=vcref}
C {lab_pin.sym} 1950 130 0 1 {name=l48 lab=vss}
T {12x12: holds vcref against gate kickback} 2040 90 0 0 0.2 0.2 {}
T {sampling filter} 2290 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 2210 -200 0 0 {name=CXP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2210 -230 0 1 {name=l49 lab=xp}
C {lab_pin.sym} 2210 -170 0 1 {name=l50 lab=vss}
T {20 fF: wire from the comparator} 2300 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 -200 0 0 {name=CXN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2600 -230 0 1 {name=l51 lab=xn}
C {lab_pin.sym} 2600 -170 0 1 {name=l52 lab=vss}
T {20 fF: as CXP} 2690 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2340 0 0 0 {name=RSP w=1e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2340 -30 0 1 {name=l53 lab=xp}
C {lab_pin.sym} 2340 30 0 1 {name=l54 lab=xpf}
T {4k: with CSP and the gate, 0.4 ns} 2430 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2730 0 0 0 {name=RSN w=1e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2730 -30 0 1 {name=l55 lab=xn}
C {lab_pin.sym} 2730 30 0 1 {name=l56 lab=xnf}
T {4k: as RSP} 2820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2340 200 0 0 {name=CSP model=cap_cmim w=6.8e-6 l=6.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2340 170 0 1 {name=l57 lab=xpf}
C {lab_pin.sym} 2340 230 0 1 {name=l58 lab=vss}
T {6.8x6.8: 70 fF} 2430 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2730 200 0 0 {name=CSN model=cap_cmim w=6.8e-6 l=6.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2730 170 0 1 {name=l59 lab=xnf}
C {lab_pin.sym} 2730 230 0 1 {name=l60 lab=vss}
T {6.8x6.8: as CSP} 2820 190 0 0 0.2 0.2 {}
T {difference OTA} 3200 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 3510 -420 0 0 {name=RF1 w=2e-6 l=49.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3510 -450 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 3510 -390 0 1 {name=l62 lab=dfa}
T {6.5k: 0.35 V, so the fold current follows this resistor, 100 um2 for matching} 3600 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5200 450 0 0 {name=RM2 w=2e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5200 420 0 1 {name=l185 lab=sm2}
C {lab_pin.sym} 5200 480 0 1 {name=l186 lab=vss}
T {11.7k: 0.2 V, so the mirror ratio follows the resistors; at 0.3 V the mirror lost gain at cold wcs corners} 5290 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4810 450 0 0 {name=RM1 w=2e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4810 420 0 1 {name=l183 lab=sm1}
C {lab_pin.sym} 4810 480 0 1 {name=l184 lab=vss}
T {11.7k: 0.2 V, so the mirror ratio follows the resistors; at 0.3 V the mirror lost gain at cold wcs corners} 4900 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4420 470 0 0 {name=RT4 w=2e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4420 440 0 1 {name=l181 lab=st4}
C {lab_pin.sym} 4420 500 0 1 {name=l182 lab=vss}
T {12.5k: 0.25 V, so the tail current follows this resistor} 4510 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4030 470 0 0 {name=RT3 w=2e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4030 440 0 1 {name=l179 lab=st3}
C {lab_pin.sym} 4030 500 0 1 {name=l180 lab=vss}
T {12.5k: 0.25 V, so the tail current follows this resistor} 4120 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3640 470 0 0 {name=RT2 w=2e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3640 440 0 1 {name=l177 lab=st2}
C {lab_pin.sym} 3640 500 0 1 {name=l178 lab=vss}
T {12.5k: 0.25 V, so the tail current follows this resistor} 3730 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3250 470 0 0 {name=RT1 w=2e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3250 440 0 1 {name=l175 lab=st1}
C {lab_pin.sym} 3250 500 0 1 {name=l176 lab=vss}
T {12.5k: 0.25 V, so the tail current follows this resistor} 3340 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3510 -300 0 0 {name=MF1 l=0.9u w=48u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3530 -330 0 1 {name=l63 lab=dfa}
C {lab_pin.sym} 3490 -300 0 0 {name=l64 lab=vbq}
C {lab_pin.sym} 3530 -270 0 1 {name=l65 lab=fa}
C {lab_pin.sym} 3530 -300 0 1 {name=l66 lab=vdd}
T {48/0.9, 12 fingers: 55 uA; 4x the area of a 0.45 um source for matching} 3600 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4290 -420 0 0 {name=RF2 w=2e-6 l=49.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4290 -450 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 4290 -390 0 1 {name=l68 lab=dfb}
T {6.5k: 0.35 V, so the fold current follows this resistor, 100 um2 for matching} 4380 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4290 -300 0 0 {name=MF2 l=0.9u w=48u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4310 -330 0 1 {name=l69 lab=dfb}
C {lab_pin.sym} 4270 -300 0 0 {name=l70 lab=vbq}
C {lab_pin.sym} 4310 -270 0 1 {name=l71 lab=fb}
C {lab_pin.sym} 4310 -300 0 1 {name=l72 lab=vdd}
T {48/0.9, 12 fingers: 55 uA; 4x the area of a 0.45 um source for matching} 4380 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 0 0 0 {name=MA1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 -30 0 1 {name=l73 lab=fa}
C {lab_pin.sym} 3230 0 0 0 {name=l74 lab=xpf}
C {lab_pin.sym} 3270 30 0 1 {name=l75 lab=ta1}
C {lab_pin.sym} 3270 0 0 1 {name=l76 lab=vss}
T {10/1: 20 uA, 1 um for matching} 3340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 0 0 0 {name=MA2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 -30 0 1 {name=l77 lab=fb}
C {lab_pin.sym} 3620 0 0 0 {name=l78 lab=xnf}
C {lab_pin.sym} 3660 30 0 1 {name=l79 lab=ta2}
C {lab_pin.sym} 3660 0 0 1 {name=l80 lab=vss}
T {10/1: as MA1} 3730 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4030 0 0 0 {name=MA3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4050 -30 0 1 {name=l81 lab=fb}
C {lab_pin.sym} 4010 0 0 0 {name=l82 lab=rp}
C {lab_pin.sym} 4050 30 0 1 {name=l83 lab=tb1}
C {lab_pin.sym} 4050 0 0 1 {name=l84 lab=vss}
T {10/1: reference pair, as MA1} 4120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 0 0 0 {name=MA4 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 -30 0 1 {name=l85 lab=fa}
C {lab_pin.sym} 4400 0 0 0 {name=l86 lab=rn}
C {lab_pin.sym} 4440 30 0 1 {name=l87 lab=tb2}
C {lab_pin.sym} 4440 0 0 1 {name=l88 lab=vss}
T {10/1: as MA3} 4510 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3440 150 0 0 {name=RA w=0.5e-6 l=165e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3440 120 0 1 {name=l89 lab=ta1}
C {lab_pin.sym} 3440 180 0 1 {name=l90 lab=ta2}
T {85k: linear to 1.2 V of sensed swing} 3530 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4220 150 0 0 {name=RB w=0.5e-6 l=165e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4220 120 0 1 {name=l91 lab=tb1}
C {lab_pin.sym} 4220 180 0 1 {name=l92 lab=tb2}
T {85k: same gm as the sensing pair} 4310 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 320 0 0 {name=MT1 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 290 0 1 {name=l93 lab=ta1}
C {lab_pin.sym} 3230 320 0 0 {name=l94 lab=vbt}
C {lab_pin.sym} 3270 350 0 1 {name=l95 lab=st1}
C {lab_pin.sym} 3270 320 0 1 {name=l96 lab=vss}
T {8/4, 2 fingers: 20 uA; long L for matching} 3340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 320 0 0 {name=MT2 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 290 0 1 {name=l97 lab=ta2}
C {lab_pin.sym} 3620 320 0 0 {name=l98 lab=vbt}
C {lab_pin.sym} 3660 350 0 1 {name=l99 lab=st2}
C {lab_pin.sym} 3660 320 0 1 {name=l100 lab=vss}
T {8/4, 2 fingers: 20 uA; long L for matching} 3730 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4030 320 0 0 {name=MT3 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4050 290 0 1 {name=l101 lab=tb1}
C {lab_pin.sym} 4010 320 0 0 {name=l102 lab=vbt}
C {lab_pin.sym} 4050 350 0 1 {name=l103 lab=st3}
C {lab_pin.sym} 4050 320 0 1 {name=l104 lab=vss}
T {8/4, 2 fingers: 20 uA; long L for matching} 4120 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 320 0 0 {name=MT4 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 290 0 1 {name=l105 lab=tb2}
C {lab_pin.sym} 4400 320 0 0 {name=l106 lab=vbt}
C {lab_pin.sym} 4440 350 0 1 {name=l107 lab=st4}
C {lab_pin.sym} 4440 320 0 1 {name=l108 lab=vss}
T {8/4, 2 fingers: 20 uA; long L for matching} 4510 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4810 -150 0 0 {name=MC1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4830 -180 0 1 {name=l109 lab=fa}
C {lab_pin.sym} 4790 -150 0 0 {name=l110 lab=vcp}
C {lab_pin.sym} 4830 -120 0 1 {name=l111 lab=mc}
C {lab_pin.sym} 4830 -150 0 1 {name=l112 lab=vdd}
T {10/0.45: cascode, fast fold node} 4900 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4620 -10 0 0 {name=RM w=0.5e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 -40 0 1 {name=l113 lab=mc}
C {lab_pin.sym} 4620 20 0 1 {name=l114 lab=mir}
T {1k: MC1 drain at the level of vint, which the degenerated mirror now sets} 4710 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -150 0 0 {name=MC2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -180 0 1 {name=l115 lab=fb}
C {lab_pin.sym} 5180 -150 0 0 {name=l116 lab=vcp}
C {lab_pin.sym} 5220 -120 0 1 {name=l117 lab=vint}
C {lab_pin.sym} 5220 -150 0 1 {name=l118 lab=vdd}
T {10/0.45: as MC1} 5290 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4810 100 0 0 {name=MN1 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4830 70 0 1 {name=l119 lab=mir}
C {lab_pin.sym} 4790 100 0 0 {name=l120 lab=vcn}
C {lab_pin.sym} 4830 130 0 1 {name=l121 lab=na}
C {lab_pin.sym} 4830 100 0 1 {name=l122 lab=vss}
T {20/2: cascode, long L for balance} 4900 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 100 0 0 {name=MN2 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 70 0 1 {name=l123 lab=vint}
C {lab_pin.sym} 5180 100 0 0 {name=l124 lab=vcn}
C {lab_pin.sym} 5220 130 0 1 {name=l125 lab=nb}
C {lab_pin.sym} 5220 100 0 1 {name=l126 lab=vss}
T {20/2: as MN1} 5290 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4810 300 0 0 {name=MM1 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4830 270 0 1 {name=l127 lab=na}
C {lab_pin.sym} 4790 300 0 0 {name=l128 lab=mir}
C {lab_pin.sym} 4830 330 0 1 {name=l129 lab=sm1}
C {lab_pin.sym} 4830 300 0 1 {name=l130 lab=vss}
T {8/1, 2 fingers: 17 uA; small, so that the degenerated mirror pole stays high} 4900 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 300 0 0 {name=MM2 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 270 0 1 {name=l131 lab=nb}
C {lab_pin.sym} 5180 300 0 0 {name=l132 lab=mir}
C {lab_pin.sym} 5220 330 0 1 {name=l133 lab=sm2}
C {lab_pin.sym} 5220 300 0 1 {name=l134 lab=vss}
T {8/1, 2 fingers: 17 uA; small, so that the degenerated mirror pole stays high} 5290 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5590 100 0 0 {name=CI model=cap_cmim w=15.5e-6 l=15.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5590 70 0 1 {name=l135 lab=vint}
C {lab_pin.sym} 5590 130 0 1 {name=l136 lab=vss}
T {15.5x15.5: 0.36 pF, sets the 8 ns time constant} 5680 90 0 0 0.2 0.2 {}
T {correction pair} 6060 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 6110 -420 0 0 {name=RR1 w=2e-6 l=9.38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6110 -450 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 6110 -390 0 1 {name=l138 lab=dra}
T {1.25k: 0.1 V at 80 uA} 6200 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6110 -300 0 0 {name=MR1 l=0.45u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6130 -330 0 1 {name=l139 lab=dra}
C {lab_pin.sym} 6090 -300 0 0 {name=l140 lab=vbp}
C {lab_pin.sym} 6130 -270 0 1 {name=l141 lab=sp}
C {lab_pin.sym} 6130 -300 0 1 {name=l142 lab=vdd}
T {32/0.45, 8 fingers: returns half the tail to sp} 6200 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6500 -420 0 0 {name=RR2 w=2e-6 l=9.38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6500 -450 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 6500 -390 0 1 {name=l144 lab=drb}
T {1.25k: as RR1} 6590 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6500 -300 0 0 {name=MR2 l=0.45u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6520 -330 0 1 {name=l145 lab=drb}
C {lab_pin.sym} 6480 -300 0 0 {name=l146 lab=vbp}
C {lab_pin.sym} 6520 -270 0 1 {name=l147 lab=sn}
C {lab_pin.sym} 6520 -300 0 1 {name=l148 lab=vdd}
T {32/0.45, 8 fingers: as MR1} 6590 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6110 0 0 0 {name=MK1 l=0.45u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6130 -30 0 1 {name=l149 lab=sp}
C {lab_pin.sym} 6090 0 0 0 {name=l150 lab=vint}
C {lab_pin.sym} 6130 30 0 1 {name=l151 lab=ka}
C {lab_pin.sym} 6130 0 0 1 {name=l152 lab=vss}
T {32/0.45, 8 fingers: 0.9 mS at 80 uA} 6200 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 0 0 0 {name=MK2 l=0.45u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6520 -30 0 1 {name=l153 lab=sn}
C {lab_pin.sym} 6480 0 0 0 {name=l154 lab=vcref}
C {lab_pin.sym} 6520 30 0 1 {name=l155 lab=kb}
C {lab_pin.sym} 6520 0 0 1 {name=l156 lab=vss}
T {32/0.45, 8 fingers: as MK1} 6590 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6300 160 0 0 {name=RK w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 130 0 1 {name=l157 lab=ka}
C {lab_pin.sym} 6300 190 0 1 {name=l158 lab=kb}
T {3k: degeneration, range past 60 uA a side} 6390 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6110 300 0 0 {name=MS1 l=1u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6130 270 0 1 {name=l159 lab=ka}
C {lab_pin.sym} 6090 300 0 0 {name=l160 lab=ib}
C {lab_pin.sym} 6130 330 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 6130 300 0 1 {name=l162 lab=vss}
T {32/1, 8 fingers: 80 uA sink} 6200 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 300 0 0 {name=MS2 l=1u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6520 270 0 1 {name=l163 lab=kb}
C {lab_pin.sym} 6480 300 0 0 {name=l164 lab=ib}
C {lab_pin.sym} 6520 330 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 6520 300 0 1 {name=l166 lab=vss}
T {32/1, 8 fingers: as MS1} 6590 290 0 0 0.2 0.2 {}
T {summing node loads} 6970 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 7020 -100 0 0 {name=RLP w=1e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7020 -130 0 1 {name=l167 lab=sp}
C {lab_pin.sym} 7020 -70 0 1 {name=l168 lab=vref}
T {4k: summing node load} 7110 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7410 -100 0 0 {name=RLN w=1e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7410 -130 0 1 {name=l169 lab=sn}
C {lab_pin.sym} 7410 -70 0 1 {name=l170 lab=vref}
T {4k: as RLP} 7500 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7020 150 0 0 {name=CSPW model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 7020 120 0 1 {name=l171 lab=sp}
C {lab_pin.sym} 7020 180 0 1 {name=l172 lab=vss}
T {30 fF: wire} 7110 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7410 150 0 0 {name=CSNW model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 7410 120 0 1 {name=l173 lab=sn}
C {lab_pin.sym} 7410 180 0 1 {name=l174 lab=vss}
T {30 fF: as CSPW} 7500 140 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=ib}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vref}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=sp}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=sn}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=xp}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=xn}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=rp}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=rn}
