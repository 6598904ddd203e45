v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
T {@symname} -60 125 0 0 0.3 0.3 {}
T {@name} 85 -35 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 7 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 7 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vgm dir=inout}
L 7 -100 40 -80 40 {}
T {vgm} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=nref dir=inout}
L 7 -100 60 -80 60 {}
T {nref} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=pref dir=inout}
L 7 -100 80 -80 80 {}
T {pref} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=rb dir=inout}
L 7 -100 100 -80 100 {}
T {rb} -75 94 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vm dir=inout}
L 7 100 0 80 0 {}
T {vm} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vs dir=inout}
L 7 100 20 80 20 {}
T {vs} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=z dir=inout}
L 7 100 40 80 40 {}
T {z} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=y dir=inout}
L 7 100 60 80 60 {}
T {y} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=x dir=inout}
L 7 100 80 80 80 {}
T {x} 75 74 0 1 0.2 0.2 {}
