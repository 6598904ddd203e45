v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator block: integrating unit into the state, middle cell, state copy into vs, twin into vm} 0 -520 0 0 0.4 0.4 {}
T {integrating unit} 100 -380 0 0 0.35 0.35 {}
T {middle cell} 780 -380 0 0 0.35 0.35 {}
T {twin into vm} 1140 -380 0 0 0.35 0.35 {}
T {copy into vs} 1440 -380 0 0 0.35 0.35 {}
T {leak cancel} 1740 -380 0 0 0.35 0.35 {}
T {in is the previous stage's middle node, which swings -1/2 of that state, so the
two full units give gm = 2 gc from state to state and the block is non-inverting.
The copy reads the middle node and puts +gc st into vs, through the same middle cell
as the next block's input. The twin reads the state and puts -gc st into vm, so the
net signal current into vm is close to zero.} 0 420 0 0 0.2 0.2 {layer=8}
C {devices/iopin.sym} 0 -260 0 1 {name=p1 lab=vgm}
C {devices/iopin.sym} 0 260 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 60 0 0 0 {name=p3 lab=in}
C {devices/ipin.sym} 60 -340 0 0 {name=p4 lab=rd}
C {devices/iopin.sym} 2100 -90 0 0 {name=p5 lab=st}
C {devices/opin.sym} 2100 -30 0 0 {name=p6 lab=mid}
C {devices/opin.sym} 2100 30 0 0 {name=p7 lab=vs}
C {devices/opin.sym} 2100 90 0 0 {name=p8 lab=vm}
N 60 -340 100 -340 {lab=rd}
C {devices/lab_pin.sym} 100 -340 0 1 {name=l0 lab=rd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 150 0 0 {name=mn_ic1
L=0.5
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -150 0 0 {name=mp_ic1
L=0.5
W=14
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 150 0 0 {name=mn_ic2
L=0.5
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -150 0 0 {name=mp_ic2
L=0.5
W=14
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 0 -260 1820 -260 {lab=vgm}
N 0 260 1820 260 {lab=vss}
N 60 0 160 0 {lab=in}
N 220 -260 220 -180 {lab=vgm}
N 220 180 220 260 {lab=vss}
N 220 -120 220 0 {lab=st}
N 220 0 220 120 {lab=st}
N 160 -150 180 -150 {lab=in}
N 160 -150 160 0 {lab=in}
N 160 0 160 150 {lab=in}
N 160 150 180 150 {lab=in}
N 220 -150 250 -150 {lab=vgm}
C {devices/lab_pin.sym} 250 -150 0 1 {name=l1 lab=vgm}
N 220 150 250 150 {lab=vss}
C {devices/lab_pin.sym} 250 150 0 1 {name=l2 lab=vss}
N 430 0 460 0 {lab=in}
C {devices/lab_pin.sym} 430 0 0 0 {name=l24 lab=in}
N 520 -260 520 -180 {lab=vgm}
N 520 180 520 260 {lab=vss}
N 520 -120 520 0 {lab=st}
N 520 0 520 120 {lab=st}
N 460 -150 480 -150 {lab=in}
N 460 -150 460 0 {lab=in}
N 460 0 460 150 {lab=in}
N 460 150 480 150 {lab=in}
N 520 -150 550 -150 {lab=vgm}
C {devices/lab_pin.sym} 550 -150 0 1 {name=l3 lab=vgm}
N 520 150 550 150 {lab=vss}
C {devices/lab_pin.sym} 550 150 0 1 {name=l4 lab=vss}
N 220 -60 520 -60 {lab=st}
N 520 -60 600 -60 {lab=st}
C {devices/lab_pin.sym} 600 -60 0 1 {name=l5 lab=st}
T {two full units, each two fingers of
the half unit: 4 gc from the middle
node, 2 gc from the state before} 240 185 0 0 0.2 0.2 {layer=8}
C {middle.sym} 850 0 0 0 {name=x_mid}
N 850 -260 850 -60 {lab=vgm}
N 850 60 850 260 {lab=vss}
N 740 0 770 0 {lab=rd}
C {devices/lab_pin.sym} 740 0 0 0 {name=l6 lab=rd}
N 930 0 960 0 {lab=mid}
C {devices/lab_pin.sym} 960 0 0 1 {name=l7 lab=mid}
T {-st/2, the next block's input} 780 100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 150 0 0 {name=mn_twin
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -150 0 0 {name=mp_twin
L=0.5
W=7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1220 -260 1220 -180 {lab=vgm}
N 1220 180 1220 260 {lab=vss}
N 1220 -120 1220 0 {lab=vm}
N 1220 0 1220 120 {lab=vm}
N 1160 -150 1180 -150 {lab=rd}
N 1160 -150 1160 0 {lab=rd}
N 1160 0 1160 150 {lab=rd}
N 1160 150 1180 150 {lab=rd}
N 1130 0 1160 0 {lab=rd}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l8 lab=rd}
N 1220 -150 1250 -150 {lab=vgm}
C {devices/lab_pin.sym} 1250 -150 0 1 {name=l9 lab=vgm}
N 1220 150 1250 150 {lab=vss}
C {devices/lab_pin.sym} 1250 150 0 1 {name=l10 lab=vss}
N 1220 0 1280 0 {lab=vm}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l11 lab=vm}
T {half unit: -gc st
into vm} 1240 185 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 150 0 0 {name=mn_copy
L=0.5
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -150 0 0 {name=mp_copy
L=0.5
W=14
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1520 -260 1520 -180 {lab=vgm}
N 1520 180 1520 260 {lab=vss}
N 1520 -120 1520 0 {lab=vs}
N 1520 0 1520 120 {lab=vs}
N 1460 -150 1480 -150 {lab=mid}
N 1460 -150 1460 0 {lab=mid}
N 1460 0 1460 150 {lab=mid}
N 1460 150 1480 150 {lab=mid}
N 1430 0 1460 0 {lab=mid}
C {devices/lab_pin.sym} 1430 0 0 0 {name=l12 lab=mid}
N 1520 -150 1550 -150 {lab=vgm}
C {devices/lab_pin.sym} 1550 -150 0 1 {name=l13 lab=vgm}
N 1520 150 1550 150 {lab=vss}
C {devices/lab_pin.sym} 1550 150 0 1 {name=l14 lab=vss}
N 1520 0 1580 0 {lab=vs}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l15 lab=vs}
T {full unit from -st/2:
+gc st into vs} 1540 185 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 150 0 0 {name=mn_cancel
L=0.5
W=0.52
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -150 0 0 {name=mp_cancel
L=0.5
W=1.82
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1820 -260 1820 -180 {lab=vgm}
N 1820 180 1820 260 {lab=vss}
N 1820 -120 1820 0 {lab=st}
N 1820 0 1820 120 {lab=st}
N 1760 -150 1780 -150 {lab=mid}
N 1760 -150 1760 0 {lab=mid}
N 1760 0 1760 150 {lab=mid}
N 1760 150 1780 150 {lab=mid}
N 1730 0 1760 0 {lab=mid}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l16 lab=mid}
N 1820 -150 1850 -150 {lab=vgm}
C {devices/lab_pin.sym} 1850 -150 0 1 {name=l17 lab=vgm}
N 1820 150 1850 150 {lab=vss}
C {devices/lab_pin.sym} 1850 150 0 1 {name=l18 lab=vss}
N 1820 0 1880 0 {lab=st}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l19 lab=st}
T {0.26 of a half unit from -st/2: a
negative conductance of 0.065 of the
block's gm, between the corners'
output conductances (0.053 to 0.078)} 1840 185 0 0 0.2 0.2 {layer=8}
N 2060 -90 2100 -90 {lab=st}
C {devices/lab_pin.sym} 2060 -90 0 0 {name=l20 lab=st}
N 2060 -30 2100 -30 {lab=mid}
C {devices/lab_pin.sym} 2060 -30 0 0 {name=l21 lab=mid}
N 2060 30 2100 30 {lab=vs}
C {devices/lab_pin.sym} 2060 30 0 0 {name=l22 lab=vs}
N 2060 90 2100 90 {lab=vm}
C {devices/lab_pin.sym} 2060 90 0 0 {name=l23 lab=vm}
