v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -140 80 -140 80 140 -80 140 -80 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 4 0 -160 0 -140 {}
T {vdd} 4 -138 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 0 140 0 160 {}
T {vss} 4 120 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=inp dir=in}
L 4 -100 -120 -80 -120 {}
T {inp} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inn dir=in}
L 4 -100 -100 -80 -100 {}
T {inn} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=ib dir=in}
L 4 -100 -80 -80 -80 {}
T {ib} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=dsel dir=in}
L 4 -100 -60 -80 -60 {}
T {dsel} -75 -66 0 0 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=dp dir=out}
L 4 80 -120 100 -120 {}
T {dp} 75 -126 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=dn dir=out}
L 4 80 -100 100 -100 {}
T {dn} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=up dir=out}
L 4 80 -80 100 -80 {}
T {up} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=un dir=out}
L 4 80 -60 100 -60 {}
T {un} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ap dir=out}
L 4 80 -40 100 -40 {}
T {ap} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=an dir=out}
L 4 80 -20 100 -20 {}
T {an} 75 -26 0 1 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -80 -160 0 0 0.2 0.2 {}
