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
B 5 -102.5 -122.5 -97.5 -117.5 {name=dsel dir=in}
L 4 -100 -120 -80 -120 {}
T {dsel} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=ib dir=in}
L 4 -100 -100 -80 -100 {}
T {ib} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=dp dir=in}
L 4 -100 -60 -80 -60 {}
T {dp} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=dn dir=in}
L 4 -100 -40 -80 -40 {}
T {dn} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=up dir=in}
L 4 -100 0 -80 0 {}
T {up} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=un dir=in}
L 4 -100 20 -80 20 {}
T {un} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=cfp dir=out}
L 4 80 -60 100 -60 {}
T {cfp} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=cfn dir=out}
L 4 80 -40 100 -40 {}
T {cfn} 75 -46 0 1 0.2 0.2 {}
T {@symname} -40 50 0 0 0.25 0.25 {}
T {@name} -80 -160 0 0 0.2 0.2 {}
