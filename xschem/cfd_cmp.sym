v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 7 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 7 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ib dir=in}
L 7 -100 40 -80 40 {}
T {ib} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ig dir=in}
L 7 -100 60 -80 60 {}
T {ig} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=hysb dir=in}
L 7 -100 80 -80 80 {}
T {hysb} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=inp dir=in}
L 7 -100 100 -80 100 {}
T {inp} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=inn dir=in}
L 7 -100 120 -80 120 {}
T {inn} -75 114 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=pp dir=out}
L 7 80 0 100 0 {}
T {pp} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=pn dir=out}
L 7 80 20 100 20 {}
T {pn} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=q dir=out}
L 7 80 40 100 40 {}
T {q} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=qb dir=out}
L 7 80 60 100 60 {}
T {qb} 75 54 0 1 0.2 0.2 {}
T {@symname} -40 145 0 0 0.25 0.25 {}
T {@name} -40 -35 0 0 0.25 0.25 {}
