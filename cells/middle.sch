v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Middle cell: a half unit into a diode load of one full unit, gain -1/2} 0 -480 0 0 0.4 0.4 {}
T {inverter} 140 -380 0 0 0.35 0.35 {}
T {diode load} 440 -380 0 0 0.35 0.35 {}
C {devices/iopin.sym} 0 -260 0 1 {name=p1 lab=vgm}
C {devices/iopin.sym} 0 260 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 60 0 0 0 {name=p3 lab=in}
C {devices/opin.sym} 700 0 0 0 {name=p4 lab=mid}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 150 0 0 {name=mn_inv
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -150 0 0 {name=mp_inv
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 150 0 0 {name=mn_load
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -150 0 0 {name=mp_load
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
N 0 -260 520 -260 {lab=vgm}
N 0 260 520 260 {lab=vss}
N 60 0 160 0 {lab=in}
N 220 -260 220 -180 {lab=vgm}
N 220 180 220 260 {lab=vss}
N 220 -120 220 0 {lab=mid}
N 220 0 220 120 {lab=mid}
N 160 -150 180 -150 {lab=in}
N 160 -150 160 0 {lab=in}
N 160 0 160 150 {lab=in}
N 160 150 180 150 {lab=in}
N 220 -150 250 -150 {lab=vgm}
C {devices/lab_pin.sym} 250 -150 0 1 {name=l1 lab=vgm}
N 220 150 250 150 {lab=vss}
C {devices/lab_pin.sym} 250 150 0 1 {name=l2 lab=vss}
T {half unit, 3.5x the n width
keeps gm flat at the trip} 240 -110 0 0 0.2 0.2 {layer=8}
T {half unit, the gc that the
servo holds} 240 185 0 0 0.2 0.2 {layer=8}
N 220 0 460 0 {lab=mid}
N 520 -260 520 -180 {lab=vgm}
N 520 180 520 260 {lab=vss}
N 520 -120 520 0 {lab=mid}
N 520 0 520 120 {lab=mid}
N 460 -150 480 -150 {lab=mid}
N 460 -150 460 0 {lab=mid}
N 460 0 460 150 {lab=mid}
N 460 150 480 150 {lab=mid}
N 460 0 520 0 {lab=mid}
N 520 0 700 0 {lab=mid}
N 520 -150 550 -150 {lab=vgm}
C {devices/lab_pin.sym} 550 -150 0 1 {name=l3 lab=vgm}
N 520 150 550 150 {lab=vss}
C {devices/lab_pin.sym} 550 150 0 1 {name=l4 lab=vss}
T {two fingers of the half unit,
so its trip is the inverter's} 540 -110 0 0 0.2 0.2 {layer=8}
T {full unit as diode: mid swings half
the input, which keeps the inverter's
PMOS saturated at fast_hot} 540 185 0 0 0.2 0.2 {layer=8}
