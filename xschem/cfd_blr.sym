v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 120 -140 120 140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=ib dir=in}
B 5 137.5 -122.5 142.5 -117.5 {name=vref dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=sp dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=sn dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=xp dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=xn dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=rp dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=rn dir=in}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -140 -120 -120 -120 {}
L 4 120 -120 140 -120 {}
L 4 120 -60 140 -60 {}
L 4 120 -40 140 -40 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
T {vdd} 5 -135 0 0 0.2 0.2 {}
T {vss} 5 120 0 0 0.2 0.2 {}
T {ib} -115 -127 0 0 0.2 0.2 {}
T {vref} 115 -127 0 1 0.2 0.2 {}
T {sp} 115 -67 0 1 0.2 0.2 {}
T {sn} 115 -47 0 1 0.2 0.2 {}
T {xp} -115 -67 0 0 0.2 0.2 {}
T {xn} -115 -47 0 0 0.2 0.2 {}
T {rp} -115 33 0 0 0.2 0.2 {}
T {rn} -115 53 0 0 0.2 0.2 {}
T {@symname} -40 90 0 0 0.3 0.3 {}
T {@name} 125 145 0 0 0.2 0.2 {}
