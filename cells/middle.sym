v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
T {@symname} -30 45 0 0 0.3 0.3 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vgm dir=inout}
L 7 0 -60 0 -40 {}
T {vgm} -12 -36 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 7 0 60 0 40 {}
T {vss} -10 22 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
L 7 -80 0 -60 0 {}
T {in} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=mid dir=out}
L 7 80 0 60 0 {}
T {mid} 55 -6 0 1 0.2 0.2 {}
