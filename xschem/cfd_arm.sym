v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -100 80 -100 80 100 -80 100 -80 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} 4 -98 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} 4 80 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=zc dir=in}
L 4 -100 -80 -80 -80 {}
T {zc} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=zcb dir=in}
L 4 -100 -60 -80 -60 {}
T {zcb} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ar dir=in}
L 4 -100 -40 -80 -40 {}
T {ar} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=arb dir=in}
L 4 -100 -20 -80 -20 {}
T {arb} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=out dir=out}
L 4 80 -80 100 -80 {}
T {out} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=arm dir=out}
L 4 80 -60 100 -60 {}
T {arm} 75 -66 0 1 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -80 -120 0 0 0.2 0.2 {}
