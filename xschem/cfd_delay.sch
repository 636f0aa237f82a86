v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -5000 -1300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -5000 -1280 0 0 {name=p2 lab=vss}
C {ipin.sym} -5000 -1260 0 0 {name=p3 lab=dsel}
C {ipin.sym} -5000 -1240 0 0 {name=p4 lab=ib}
C {ipin.sym} -5000 -1220 0 0 {name=p5 lab=dp}
C {ipin.sym} -5000 -1200 0 0 {name=p6 lab=dn}
C {ipin.sym} -5000 -1180 0 0 {name=p7 lab=up}
C {ipin.sym} -5000 -1160 0 0 {name=p8 lab=un}
C {opin.sym} -5000 -1140 0 0 {name=p9 lab=cfp}
C {opin.sym} -5000 -1120 0 0 {name=p10 lab=cfn}
C {sg13g2_pr/sg13_hv_nmos.sym} -4600 200 0 0 {name=MB0 l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -4580 170 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -4620 200 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -4580 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -4580 200 0 1 {name=l4 lab=vss}
T {32/1: ib diode, 10 uA, same unit as the chain sinks} -4540 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -4600 400 0 0 {name=MB1 l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -4580 370 0 1 {name=l5 lab=pc}
C {lab_pin.sym} -4620 400 0 0 {name=l6 lab=ib}
C {lab_pin.sym} -4580 430 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -4580 400 0 1 {name=l8 lab=vss}
T {32/1: copies ib into the PMOS master} -4540 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -4600 -200 0 0 {name=MB3 l=0.45u w=4.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -4580 -230 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} -4620 -200 0 0 {name=l10 lab=g1}
C {lab_pin.sym} -4580 -170 0 1 {name=l11 lab=pc}
C {lab_pin.sym} -4580 -200 0 1 {name=l12 lab=vss}
T {4.5/0.45: stage 1 replica at 10 uA, holds MB1 near the sink V_DS, returns within 1.3 uA of the sinks} -4540 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -4000 400 0 0 {name=MB4 l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -3980 370 0 1 {name=l13 lab=pbr}
C {lab_pin.sym} -4020 400 0 0 {name=l14 lab=ib}
C {lab_pin.sym} -3980 430 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -3980 400 0 1 {name=l16 lab=vss}
T {32/1: copies ib into the level master} -3940 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -4000 -1100 0 0 {name=MB5 l=1u w=13u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -3980 -1130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -4020 -1100 0 0 {name=l18 lab=pbr}
C {lab_pin.sym} -3980 -1070 0 1 {name=l19 lab=pbr}
C {lab_pin.sym} -3980 -1100 0 1 {name=l20 lab=vdd}
T {13/1: level master, low V_DSsat so g5 still fits at 3.0 V} -3940 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -4600 -1100 0 0 {name=MB2 l=1u w=13u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -4580 -1130 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -4620 -1100 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} -4580 -1070 0 1 {name=l23 lab=pbias}
C {lab_pin.sym} -4580 -1100 0 1 {name=l24 lab=vdd}
T {13/1: PMOS master, one unit of the chain returns} -4540 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -3700 -800 0 0 {name=MG1 l=1u w=6.5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -3680 -830 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -3720 -800 0 0 {name=l26 lab=pbr}
C {lab_pin.sym} -3680 -770 0 1 {name=l27 lab=g1}
C {lab_pin.sym} -3680 -800 0 1 {name=l28 lab=vdd}
T {3 x 6.5/1: 15 uA into level 1, so the level and its stage gates charge within 0.5 us of power-up} -3640 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -3700 -600 0 0 {name=MR1 l=0.45u w=6.15u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -3680 -630 0 1 {name=l29 lab=g1}
C {lab_pin.sym} -3720 -600 0 0 {name=l30 lab=g1}
C {lab_pin.sym} -3680 -570 0 1 {name=l31 lab=x1}
C {lab_pin.sym} -3680 -600 0 1 {name=l32 lab=vss}
T {3 x 6.15/0.45: stage replica at 15 uA, same current density as the stages} -3640 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -3700 -400 0 0 {name=MT1 l=1.5u w=1.0u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -3680 -430 0 1 {name=l33 lab=x1}
C {lab_pin.sym} -3720 -400 0 0 {name=l34 lab=g1}
C {lab_pin.sym} -3680 -370 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -3680 -400 0 1 {name=l36 lab=vss}
T {3 x 1.0/1.5: triode, puts x1 and stage 1 source near 0.30 V} -3640 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -3700 -200 0 0 {name=CG1 model=cap_cmim w=28.2e-6 l=28.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -3700 -230 0 1 {name=l37 lab=g1}
C {lab_pin.sym} -3700 -170 0 1 {name=l38 lab=vss}
T {28.2x28.2: 1.2 pF gate decoupling, one cap unit, shared by both sides} -3660 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -3100 -800 0 0 {name=MG2 l=1u w=6.5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -3080 -830 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -3120 -800 0 0 {name=l40 lab=pbr}
C {lab_pin.sym} -3080 -770 0 1 {name=l41 lab=g2}
C {lab_pin.sym} -3080 -800 0 1 {name=l42 lab=vdd}
T {3 x 6.5/1: 15 uA into level 2, so the level and its stage gates charge within 0.5 us of power-up} -3040 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -3100 -600 0 0 {name=MR2 l=0.45u w=6.15u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -3080 -630 0 1 {name=l43 lab=g2}
C {lab_pin.sym} -3120 -600 0 0 {name=l44 lab=g2}
C {lab_pin.sym} -3080 -570 0 1 {name=l45 lab=x2}
C {lab_pin.sym} -3080 -600 0 1 {name=l46 lab=vss}
T {3 x 6.15/0.45: stage replica at 15 uA, same current density as the stages} -3040 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -3100 -400 0 0 {name=MT2 l=4.2u w=1.0u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -3080 -430 0 1 {name=l47 lab=x2}
C {lab_pin.sym} -3120 -400 0 0 {name=l48 lab=g2}
C {lab_pin.sym} -3080 -370 0 1 {name=l49 lab=vss}
C {lab_pin.sym} -3080 -400 0 1 {name=l50 lab=vss}
T {3 x 1.0/4.2: triode, puts x2 and stage 2 source near 0.56 V} -3040 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -3100 -200 0 0 {name=CG2 model=cap_cmim w=28.2e-6 l=28.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -3100 -230 0 1 {name=l51 lab=g2}
C {lab_pin.sym} -3100 -170 0 1 {name=l52 lab=vss}
T {28.2x28.2: 1.2 pF gate decoupling, one cap unit, shared by both sides} -3060 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2500 -800 0 0 {name=MG3 l=1u w=6.5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -2480 -830 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -2520 -800 0 0 {name=l54 lab=pbr}
C {lab_pin.sym} -2480 -770 0 1 {name=l55 lab=g3}
C {lab_pin.sym} -2480 -800 0 1 {name=l56 lab=vdd}
T {3 x 6.5/1: 15 uA into level 3, so the level and its stage gates charge within 0.5 us of power-up} -2440 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2500 -600 0 0 {name=MR3 l=0.45u w=6.15u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -2480 -630 0 1 {name=l57 lab=g3}
C {lab_pin.sym} -2520 -600 0 0 {name=l58 lab=g3}
C {lab_pin.sym} -2480 -570 0 1 {name=l59 lab=x3}
C {lab_pin.sym} -2480 -600 0 1 {name=l60 lab=vss}
T {3 x 6.15/0.45: stage replica at 15 uA, same current density as the stages} -2440 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2500 -400 0 0 {name=MT3 l=8.4u w=1.0u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -2480 -430 0 1 {name=l61 lab=x3}
C {lab_pin.sym} -2520 -400 0 0 {name=l62 lab=g3}
C {lab_pin.sym} -2480 -370 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -2480 -400 0 1 {name=l64 lab=vss}
T {3 x 1.0/8.4: triode, puts x3 and stage 3 source near 0.83 V} -2440 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -2500 -200 0 0 {name=CG3 model=cap_cmim w=28.2e-6 l=28.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -2500 -230 0 1 {name=l65 lab=g3}
C {lab_pin.sym} -2500 -170 0 1 {name=l66 lab=vss}
T {28.2x28.2: 1.2 pF gate decoupling, one cap unit, shared by both sides} -2460 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1900 -800 0 0 {name=MG4 l=1u w=6.5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1880 -830 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} -1920 -800 0 0 {name=l68 lab=pbr}
C {lab_pin.sym} -1880 -770 0 1 {name=l69 lab=g4}
C {lab_pin.sym} -1880 -800 0 1 {name=l70 lab=vdd}
T {3 x 6.5/1: 15 uA into level 4, so the level and its stage gates charge within 0.5 us of power-up} -1840 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1900 -600 0 0 {name=MR4 l=0.45u w=6.15u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1880 -630 0 1 {name=l71 lab=g4}
C {lab_pin.sym} -1920 -600 0 0 {name=l72 lab=g4}
C {lab_pin.sym} -1880 -570 0 1 {name=l73 lab=x4}
C {lab_pin.sym} -1880 -600 0 1 {name=l74 lab=vss}
T {3 x 6.15/0.45: stage replica at 15 uA, same current density as the stages} -1840 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1900 -400 0 0 {name=MT4 l=13.9u w=1.0u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1880 -430 0 1 {name=l75 lab=x4}
C {lab_pin.sym} -1920 -400 0 0 {name=l76 lab=g4}
C {lab_pin.sym} -1880 -370 0 1 {name=l77 lab=vss}
C {lab_pin.sym} -1880 -400 0 1 {name=l78 lab=vss}
T {3 x 1.0/13.9: triode, puts x4 and stage 4 source near 1.08 V} -1840 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1900 -200 0 0 {name=CG4 model=cap_cmim w=28.2e-6 l=28.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1900 -230 0 1 {name=l79 lab=g4}
C {lab_pin.sym} -1900 -170 0 1 {name=l80 lab=vss}
T {28.2x28.2: 1.2 pF gate decoupling, one cap unit, shared by both sides} -1860 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 -800 0 0 {name=MG5 l=1u w=6.5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 -830 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -1320 -800 0 0 {name=l82 lab=pbr}
C {lab_pin.sym} -1280 -770 0 1 {name=l83 lab=g5}
C {lab_pin.sym} -1280 -800 0 1 {name=l84 lab=vdd}
T {3 x 6.5/1: 15 uA into level 5, so the level and its stage gates charge within 0.5 us of power-up} -1240 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 -600 0 0 {name=MR5 l=0.45u w=6.15u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 -630 0 1 {name=l85 lab=g5}
C {lab_pin.sym} -1320 -600 0 0 {name=l86 lab=g5}
C {lab_pin.sym} -1280 -570 0 1 {name=l87 lab=x5}
C {lab_pin.sym} -1280 -600 0 1 {name=l88 lab=vss}
T {3 x 6.15/0.45: stage replica at 15 uA, same current density as the stages} -1240 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 -400 0 0 {name=MT5 l=20.6u w=1.0u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 -430 0 1 {name=l89 lab=x5}
C {lab_pin.sym} -1320 -400 0 0 {name=l90 lab=g5}
C {lab_pin.sym} -1280 -370 0 1 {name=l91 lab=vss}
C {lab_pin.sym} -1280 -400 0 1 {name=l92 lab=vss}
T {3 x 1.0/20.6: triode, puts x5 and stage 5 source near 1.36 V, 1.50 V at ss_hot} -1240 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1300 -200 0 0 {name=CG5 model=cap_cmim w=28.2e-6 l=28.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1300 -230 0 1 {name=l93 lab=g5}
C {lab_pin.sym} -1300 -170 0 1 {name=l94 lab=vss}
T {28.2x28.2: 1.2 pF gate decoupling, one cap unit, shared by both sides} -1260 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -4600 800 0 0 {name=MI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -4580 770 0 1 {name=l95 lab=dselb}
C {lab_pin.sym} -4620 800 0 0 {name=l96 lab=dsel}
C {lab_pin.sym} -4580 830 0 1 {name=l97 lab=vss}
C {lab_pin.sym} -4580 800 0 1 {name=l98 lab=vss}
T {1/0.45: dsel inverter} -4540 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -4600 600 0 0 {name=MI2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -4580 570 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -4620 600 0 0 {name=l100 lab=dsel}
C {lab_pin.sym} -4580 630 0 1 {name=l101 lab=dselb}
C {lab_pin.sym} -4580 600 0 1 {name=l102 lab=vdd}
T {2/0.45: dsel inverter} -4540 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -4000 800 0 0 {name=MI3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -3980 770 0 1 {name=l103 lab=dselon}
C {lab_pin.sym} -4020 800 0 0 {name=l104 lab=dselb}
C {lab_pin.sym} -3980 830 0 1 {name=l105 lab=vss}
C {lab_pin.sym} -3980 800 0 1 {name=l106 lab=vss}
T {2/0.45: switch gate driver} -3940 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -4000 600 0 0 {name=MI4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -3980 570 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} -4020 600 0 0 {name=l108 lab=dselb}
C {lab_pin.sym} -3980 630 0 1 {name=l109 lab=dselon}
C {lab_pin.sym} -3980 600 0 1 {name=l110 lab=vdd}
T {4/0.45: switch gate driver} -3940 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1100 0 0 {name=MPp l=1u w=13u ng=1 m=40 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1130 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} -20 -1100 0 0 {name=l112 lab=pbias}
C {lab_pin.sym} 20 -1070 0 1 {name=l113 lab=cfp}
C {lab_pin.sym} 20 -1100 0 1 {name=l114 lab=vdd}
T {40 x 13/1: returns the 390 uA chain bias, low V_DSsat for the upward CF swing at ss_hot_bcs} 60 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -900 0 0 {name=MS5p l=0.45u w=480u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l117 lab=cfp}
C {lab_pin.sym} -20 -900 0 0 {name=l118 lab=g5}
C {lab_pin.sym} 20 -870 0 1 {name=l119 lab=s5p}
C {lab_pin.sym} 20 -900 0 1 {name=l120 lab=vss}
T {480/0.45: V_DSsat 0.17 V at 575 uA and ss_hot, so five stages fit below the CF swing} 60 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -800 0 0 {name=CS5p model=cap_cmim w=28.2e-6 l=28.2e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 300 -830 0 1 {name=l121 lab=s5p}
C {lab_pin.sym} 300 -770 0 1 {name=l122 lab=vss}
T {5 x 28.2x28.2: 6.0 pF, tau 0.9 ns with gm + gmb and the wiring} 340 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -800 0 0 {name=MW5p l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -830 0 1 {name=l125 lab=s5p}
C {lab_pin.sym} 1080 -800 0 0 {name=l126 lab=dselon}
C {lab_pin.sym} 1120 -770 0 1 {name=l127 lab=y5p}
C {lab_pin.sym} 1120 -800 0 1 {name=l128 lab=vss}
T {40/0.45: slow-range switch, overdrive 0.56 V at ss_hot} 1160 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -800 0 0 {name=MZ5p l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -830 0 1 {name=l129 lab=y5p}
C {lab_pin.sym} 1680 -800 0 0 {name=l130 lab=dselb}
C {lab_pin.sym} 1720 -770 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1720 -800 0 1 {name=l132 lab=vss}
T {1/0.45: holds the idle plate at vss} 1760 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -700 0 0 {name=MS4p l=0.45u w=480u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l133 lab=s5p}
C {lab_pin.sym} -20 -700 0 0 {name=l134 lab=g4}
C {lab_pin.sym} 20 -670 0 1 {name=l135 lab=s4p}
C {lab_pin.sym} 20 -700 0 1 {name=l136 lab=vss}
T {480/0.45: V_DSsat 0.17 V at 575 uA and ss_hot, so five stages fit below the CF swing} 60 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -600 0 0 {name=CS4p model=cap_cmim w=28.2e-6 l=28.2e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 300 -630 0 1 {name=l137 lab=s4p}
C {lab_pin.sym} 300 -570 0 1 {name=l138 lab=vss}
T {5 x 28.2x28.2: 6.0 pF, tau 0.9 ns with gm + gmb and the wiring} 340 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -600 0 0 {name=MW4p l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 1 {name=l141 lab=s4p}
C {lab_pin.sym} 1080 -600 0 0 {name=l142 lab=dselon}
C {lab_pin.sym} 1120 -570 0 1 {name=l143 lab=y4p}
C {lab_pin.sym} 1120 -600 0 1 {name=l144 lab=vss}
T {40/0.45: slow-range switch, overdrive 0.56 V at ss_hot} 1160 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -600 0 0 {name=MZ4p l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 1 {name=l145 lab=y4p}
C {lab_pin.sym} 1680 -600 0 0 {name=l146 lab=dselb}
C {lab_pin.sym} 1720 -570 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1720 -600 0 1 {name=l148 lab=vss}
T {1/0.45: holds the idle plate at vss} 1760 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -500 0 0 {name=MS3p l=0.45u w=480u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l149 lab=s4p}
C {lab_pin.sym} -20 -500 0 0 {name=l150 lab=g3}
C {lab_pin.sym} 20 -470 0 1 {name=l151 lab=s3p}
C {lab_pin.sym} 20 -500 0 1 {name=l152 lab=vss}
T {480/0.45: V_DSsat 0.17 V at 575 uA and ss_hot, so five stages fit below the CF swing} 60 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=CS3p model=cap_cmim w=28.2e-6 l=28.2e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 1 {name=l153 lab=s3p}
C {lab_pin.sym} 300 -370 0 1 {name=l154 lab=vss}
T {5 x 28.2x28.2: 6.0 pF, tau 0.9 ns with gm + gmb and the wiring} 340 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -400 0 0 {name=MW3p l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l157 lab=s3p}
C {lab_pin.sym} 1080 -400 0 0 {name=l158 lab=dselon}
C {lab_pin.sym} 1120 -370 0 1 {name=l159 lab=y3p}
C {lab_pin.sym} 1120 -400 0 1 {name=l160 lab=vss}
T {40/0.45: slow-range switch, overdrive 0.56 V at ss_hot} 1160 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -400 0 0 {name=MZ3p l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 1 {name=l161 lab=y3p}
C {lab_pin.sym} 1680 -400 0 0 {name=l162 lab=dselb}
C {lab_pin.sym} 1720 -370 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1720 -400 0 1 {name=l164 lab=vss}
T {1/0.45: holds the idle plate at vss} 1760 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MS2p l=0.45u w=480u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l165 lab=s3p}
C {lab_pin.sym} -20 -300 0 0 {name=l166 lab=g2}
C {lab_pin.sym} 20 -270 0 1 {name=l167 lab=s2p}
C {lab_pin.sym} 20 -300 0 1 {name=l168 lab=vss}
T {480/0.45: V_DSsat 0.17 V at 575 uA and ss_hot, so five stages fit below the CF swing} 60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=CS2p model=cap_cmim w=28.2e-6 l=28.2e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 1 {name=l169 lab=s2p}
C {lab_pin.sym} 300 -170 0 1 {name=l170 lab=vss}
T {5 x 28.2x28.2: 6.0 pF, tau 0.9 ns with gm + gmb and the wiring} 340 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -200 0 0 {name=MW2p l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l173 lab=s2p}
C {lab_pin.sym} 1080 -200 0 0 {name=l174 lab=dselon}
C {lab_pin.sym} 1120 -170 0 1 {name=l175 lab=y2p}
C {lab_pin.sym} 1120 -200 0 1 {name=l176 lab=vss}
T {40/0.45: slow-range switch, overdrive 0.56 V at ss_hot} 1160 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -200 0 0 {name=MZ2p l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l177 lab=y2p}
C {lab_pin.sym} 1680 -200 0 0 {name=l178 lab=dselb}
C {lab_pin.sym} 1720 -170 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1720 -200 0 1 {name=l180 lab=vss}
T {1/0.45: holds the idle plate at vss} 1760 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MS1p l=0.45u w=480u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l181 lab=s2p}
C {lab_pin.sym} -20 -100 0 0 {name=l182 lab=g1}
C {lab_pin.sym} 20 -70 0 1 {name=l183 lab=dp}
C {lab_pin.sym} 20 -100 0 1 {name=l184 lab=vss}
T {480/0.45: V_DSsat 0.17 V at 575 uA and ss_hot, so five stages fit below the CF swing} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CS1p model=cap_cmim w=28.2e-6 l=28.2e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l185 lab=dp}
C {lab_pin.sym} 300 30 0 1 {name=l186 lab=vss}
T {5 x 28.2x28.2: 6.0 pF, tau 0.9 ns with gm + gmb and the wiring} 340 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MW1p l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l189 lab=dp}
C {lab_pin.sym} 1080 0 0 0 {name=l190 lab=dselon}
C {lab_pin.sym} 1120 30 0 1 {name=l191 lab=y1p}
C {lab_pin.sym} 1120 0 0 1 {name=l192 lab=vss}
T {40/0.45: slow-range switch, overdrive 0.56 V at ss_hot} 1160 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=MZ1p l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l193 lab=y1p}
C {lab_pin.sym} 1680 0 0 0 {name=l194 lab=dselb}
C {lab_pin.sym} 1720 30 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l196 lab=vss}
T {1/0.45: holds the idle plate at vss} 1760 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MKp l=1u w=32u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l197 lab=dp}
C {lab_pin.sym} -20 200 0 0 {name=l198 lab=ib}
C {lab_pin.sym} 20 230 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l200 lab=vss}
T {40 x 32/1: chain sink, 390 uA, weak inversion, V_DS 0.30 V} 60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -1100 0 0 {name=MPn l=1u w=13u ng=1 m=40 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -1130 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 2780 -1100 0 0 {name=l202 lab=pbias}
C {lab_pin.sym} 2820 -1070 0 1 {name=l203 lab=cfn}
C {lab_pin.sym} 2820 -1100 0 1 {name=l204 lab=vdd}
T {40 x 13/1: returns the 390 uA chain bias, low V_DSsat for the upward CF swing at ss_hot_bcs} 2860 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -900 0 0 {name=MS5n l=0.45u w=480u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -930 0 1 {name=l207 lab=cfn}
C {lab_pin.sym} 2780 -900 0 0 {name=l208 lab=g5}
C {lab_pin.sym} 2820 -870 0 1 {name=l209 lab=s5n}
C {lab_pin.sym} 2820 -900 0 1 {name=l210 lab=vss}
T {480/0.45: V_DSsat 0.17 V at 575 uA and ss_hot, so five stages fit below the CF swing} 2860 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3100 -800 0 0 {name=CS5n model=cap_cmim w=28.2e-6 l=28.2e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 3100 -830 0 1 {name=l211 lab=s5n}
C {lab_pin.sym} 3100 -770 0 1 {name=l212 lab=vss}
T {5 x 28.2x28.2: 6.0 pF, tau 0.9 ns with gm + gmb and the wiring} 3140 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 -800 0 0 {name=MW5n l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -830 0 1 {name=l215 lab=s5n}
C {lab_pin.sym} 3880 -800 0 0 {name=l216 lab=dselon}
C {lab_pin.sym} 3920 -770 0 1 {name=l217 lab=y5n}
C {lab_pin.sym} 3920 -800 0 1 {name=l218 lab=vss}
T {40/0.45: slow-range switch, overdrive 0.56 V at ss_hot} 3960 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -800 0 0 {name=MZ5n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -830 0 1 {name=l219 lab=y5n}
C {lab_pin.sym} 4480 -800 0 0 {name=l220 lab=dselb}
C {lab_pin.sym} 4520 -770 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 4520 -800 0 1 {name=l222 lab=vss}
T {1/0.45: holds the idle plate at vss} 4560 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -700 0 0 {name=MS4n l=0.45u w=480u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -730 0 1 {name=l223 lab=s5n}
C {lab_pin.sym} 2780 -700 0 0 {name=l224 lab=g4}
C {lab_pin.sym} 2820 -670 0 1 {name=l225 lab=s4n}
C {lab_pin.sym} 2820 -700 0 1 {name=l226 lab=vss}
T {480/0.45: V_DSsat 0.17 V at 575 uA and ss_hot, so five stages fit below the CF swing} 2860 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3100 -600 0 0 {name=CS4n model=cap_cmim w=28.2e-6 l=28.2e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 3100 -630 0 1 {name=l227 lab=s4n}
C {lab_pin.sym} 3100 -570 0 1 {name=l228 lab=vss}
T {5 x 28.2x28.2: 6.0 pF, tau 0.9 ns with gm + gmb and the wiring} 3140 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 -600 0 0 {name=MW4n l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -630 0 1 {name=l231 lab=s4n}
C {lab_pin.sym} 3880 -600 0 0 {name=l232 lab=dselon}
C {lab_pin.sym} 3920 -570 0 1 {name=l233 lab=y4n}
C {lab_pin.sym} 3920 -600 0 1 {name=l234 lab=vss}
T {40/0.45: slow-range switch, overdrive 0.56 V at ss_hot} 3960 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -600 0 0 {name=MZ4n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -630 0 1 {name=l235 lab=y4n}
C {lab_pin.sym} 4480 -600 0 0 {name=l236 lab=dselb}
C {lab_pin.sym} 4520 -570 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 4520 -600 0 1 {name=l238 lab=vss}
T {1/0.45: holds the idle plate at vss} 4560 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -500 0 0 {name=MS3n l=0.45u w=480u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -530 0 1 {name=l239 lab=s4n}
C {lab_pin.sym} 2780 -500 0 0 {name=l240 lab=g3}
C {lab_pin.sym} 2820 -470 0 1 {name=l241 lab=s3n}
C {lab_pin.sym} 2820 -500 0 1 {name=l242 lab=vss}
T {480/0.45: V_DSsat 0.17 V at 575 uA and ss_hot, so five stages fit below the CF swing} 2860 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3100 -400 0 0 {name=CS3n model=cap_cmim w=28.2e-6 l=28.2e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 3100 -430 0 1 {name=l243 lab=s3n}
C {lab_pin.sym} 3100 -370 0 1 {name=l244 lab=vss}
T {5 x 28.2x28.2: 6.0 pF, tau 0.9 ns with gm + gmb and the wiring} 3140 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 -400 0 0 {name=MW3n l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -430 0 1 {name=l247 lab=s3n}
C {lab_pin.sym} 3880 -400 0 0 {name=l248 lab=dselon}
C {lab_pin.sym} 3920 -370 0 1 {name=l249 lab=y3n}
C {lab_pin.sym} 3920 -400 0 1 {name=l250 lab=vss}
T {40/0.45: slow-range switch, overdrive 0.56 V at ss_hot} 3960 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -400 0 0 {name=MZ3n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -430 0 1 {name=l251 lab=y3n}
C {lab_pin.sym} 4480 -400 0 0 {name=l252 lab=dselb}
C {lab_pin.sym} 4520 -370 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 4520 -400 0 1 {name=l254 lab=vss}
T {1/0.45: holds the idle plate at vss} 4560 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -300 0 0 {name=MS2n l=0.45u w=480u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 1 {name=l255 lab=s3n}
C {lab_pin.sym} 2780 -300 0 0 {name=l256 lab=g2}
C {lab_pin.sym} 2820 -270 0 1 {name=l257 lab=s2n}
C {lab_pin.sym} 2820 -300 0 1 {name=l258 lab=vss}
T {480/0.45: V_DSsat 0.17 V at 575 uA and ss_hot, so five stages fit below the CF swing} 2860 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3100 -200 0 0 {name=CS2n model=cap_cmim w=28.2e-6 l=28.2e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 3100 -230 0 1 {name=l259 lab=s2n}
C {lab_pin.sym} 3100 -170 0 1 {name=l260 lab=vss}
T {5 x 28.2x28.2: 6.0 pF, tau 0.9 ns with gm + gmb and the wiring} 3140 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 -200 0 0 {name=MW2n l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -230 0 1 {name=l263 lab=s2n}
C {lab_pin.sym} 3880 -200 0 0 {name=l264 lab=dselon}
C {lab_pin.sym} 3920 -170 0 1 {name=l265 lab=y2n}
C {lab_pin.sym} 3920 -200 0 1 {name=l266 lab=vss}
T {40/0.45: slow-range switch, overdrive 0.56 V at ss_hot} 3960 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -200 0 0 {name=MZ2n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -230 0 1 {name=l267 lab=y2n}
C {lab_pin.sym} 4480 -200 0 0 {name=l268 lab=dselb}
C {lab_pin.sym} 4520 -170 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 4520 -200 0 1 {name=l270 lab=vss}
T {1/0.45: holds the idle plate at vss} 4560 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -100 0 0 {name=MS1n l=0.45u w=480u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 1 {name=l271 lab=s2n}
C {lab_pin.sym} 2780 -100 0 0 {name=l272 lab=g1}
C {lab_pin.sym} 2820 -70 0 1 {name=l273 lab=dn}
C {lab_pin.sym} 2820 -100 0 1 {name=l274 lab=vss}
T {480/0.45: V_DSsat 0.17 V at 575 uA and ss_hot, so five stages fit below the CF swing} 2860 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3100 0 0 0 {name=CS1n model=cap_cmim w=28.2e-6 l=28.2e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 1 {name=l275 lab=dn}
C {lab_pin.sym} 3100 30 0 1 {name=l276 lab=vss}
T {5 x 28.2x28.2: 6.0 pF, tau 0.9 ns with gm + gmb and the wiring} 3140 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 0 0 0 {name=MW1n l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 1 {name=l279 lab=dn}
C {lab_pin.sym} 3880 0 0 0 {name=l280 lab=dselon}
C {lab_pin.sym} 3920 30 0 1 {name=l281 lab=y1n}
C {lab_pin.sym} 3920 0 0 1 {name=l282 lab=vss}
T {40/0.45: slow-range switch, overdrive 0.56 V at ss_hot} 3960 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 0 0 0 {name=MZ1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l283 lab=y1n}
C {lab_pin.sym} 4480 0 0 0 {name=l284 lab=dselb}
C {lab_pin.sym} 4520 30 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 4520 0 0 1 {name=l286 lab=vss}
T {1/0.45: holds the idle plate at vss} 4560 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 0 {name=MKn l=1u w=32u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l287 lab=dn}
C {lab_pin.sym} 2780 200 0 0 {name=l288 lab=ib}
C {lab_pin.sym} 2820 230 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 2820 200 0 1 {name=l290 lab=vss}
T {40 x 32/1: chain sink, 390 uA, weak inversion, V_DS 0.30 V} 2860 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 60 0 0 {name=CD1 model=cap_cmim w=28.2e-6 l=28.2e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2300 30 0 1 {name=l291 lab=y1p}
C {lab_pin.sym} 2300 90 0 1 {name=l292 lab=y1n}
T {2 x 28.2x28.2: 2.4 pF across the sides, tau 1.5 ns} 2340 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -140 0 0 {name=CD2 model=cap_cmim w=28.2e-6 l=28.2e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2300 -170 0 1 {name=l293 lab=y2p}
C {lab_pin.sym} 2300 -110 0 1 {name=l294 lab=y2n}
T {2 x 28.2x28.2: 2.4 pF across the sides, tau 1.5 ns} 2340 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -340 0 0 {name=CD3 model=cap_cmim w=28.2e-6 l=28.2e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2300 -370 0 1 {name=l295 lab=y3p}
C {lab_pin.sym} 2300 -310 0 1 {name=l296 lab=y3n}
T {2 x 28.2x28.2: 2.4 pF across the sides, tau 1.5 ns} 2340 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -540 0 0 {name=CD4 model=cap_cmim w=28.2e-6 l=28.2e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2300 -570 0 1 {name=l297 lab=y4p}
C {lab_pin.sym} 2300 -510 0 1 {name=l298 lab=y4n}
T {2 x 28.2x28.2: 2.4 pF across the sides, tau 1.5 ns} 2340 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -740 0 0 {name=CD5 model=cap_cmim w=28.2e-6 l=28.2e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2300 -770 0 1 {name=l299 lab=y5p}
C {lab_pin.sym} 2300 -710 0 1 {name=l300 lab=y5n}
T {2 x 28.2x28.2: 2.4 pF across the sides, tau 1.5 ns} 2340 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -1250 0 0 {name=RL1 w=10.0e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -1280 0 1 {name=l301 lab=un}
C {lab_pin.sym} 600 -1220 0 1 {name=l302 lab=cfp}
T {10.0/0.5: 20 ohm link, un joins cfp} 640 -1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 -1250 0 0 {name=RL2 w=10.0e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -1280 0 1 {name=l303 lab=up}
C {lab_pin.sym} 3400 -1220 0 1 {name=l304 lab=cfn}
T {10.0/0.5: 20 ohm link, up joins cfn} 3440 -1290 0 0 0.2 0.2 {}
