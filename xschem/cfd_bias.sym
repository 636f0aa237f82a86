v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -200 80 -200 80 200 -80 200 -80 -200 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
L 4 0 -220 0 -200 {}
T {vdd} 4 -198 0 0 0.2 0.2 {}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
L 4 0 200 0 220 {}
T {vss} 4 180 0 0 0.2 0.2 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=ibias dir=in}
L 4 -100 -180 -80 -180 {}
T {ibias} -75 -186 0 0 0.2 0.2 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=ithr dir=in}
L 4 -100 -160 -80 -160 {}
T {ithr} -75 -166 0 0 0.2 0.2 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=dsel dir=in}
L 4 -100 -140 -80 -140 {}
T {dsel} -75 -146 0 0 0.2 0.2 {}
B 5 97.5 -182.5 102.5 -177.5 {name=ib_gm dir=out}
L 4 80 -180 100 -180 {}
T {ib_gm} 75 -186 0 1 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=ib_dly dir=out}
L 4 80 -160 100 -160 {}
T {ib_dly} 75 -166 0 1 0.2 0.2 {}
B 5 97.5 -142.5 102.5 -137.5 {name=ib_rcf dir=out}
L 4 80 -140 100 -140 {}
T {ib_rcf} 75 -146 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=ib_rarm dir=out}
L 4 80 -120 100 -120 {}
T {ib_rarm} 75 -126 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=ib_czc dir=out}
L 4 80 -100 100 -100 {}
T {ib_czc} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=ib_carm dir=out}
L 4 80 -80 100 -80 {}
T {ib_carm} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vref dir=out}
L 4 80 -60 100 -60 {}
T {vref} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=thp dir=out}
L 4 80 -40 100 -40 {}
T {thp} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=thn dir=out}
L 4 80 -20 100 -20 {}
T {thn} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ig_czc dir=out}
L 4 80 0 100 0 {}
T {ig_czc} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ig_carm dir=out}
L 4 80 20 100 20 {}
T {ig_carm} 75 14 0 1 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -80 -220 0 0 0.2 0.2 {}
