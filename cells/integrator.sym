v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 80 80 80 {}
L 4 -80 -40 -80 80 {}
L 4 80 -40 80 80 {}
T {@symname} 10 85 0 0 0.3 0.3 {}
T {@name} 85 -55 0 0 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vgm dir=inout}
L 7 0 -60 0 -40 {}
T {vgm} -12 -36 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 100 0 80 {}
T {vss} -10 60 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
L 7 -100 0 -80 0 {}
T {in} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=rd dir=in}
L 7 -100 40 -80 40 {}
T {rd} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=st dir=inout}
L 7 100 0 80 0 {}
T {st} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=mid dir=out}
L 7 100 20 80 20 {}
T {mid} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vs dir=out}
L 7 100 40 80 40 {}
T {vs} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vm dir=out}
L 7 100 60 80 60 {}
T {vm} 75 54 0 1 0.2 0.2 {}
