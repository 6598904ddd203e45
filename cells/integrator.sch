v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inverting gm-C integrator unit with its state copies} 0 -480 0 0 0.5 0.5 {}
T {integrating unit} 100 -380 0 0 0.35 0.35 {}
T {inverter} 440 -380 0 0 0.35 0.35 {}
T {diode load} 740 -380 0 0 0.35 0.35 {}
T {+gc copy} 1040 -380 0 0 0.35 0.35 {}
T {-gc copy} 1340 -380 0 0 0.35 0.35 {}
T {Keep the device instances in this order in the file.
ngspice results move in the fourth digit when the element order of the netlist changes.} 0 400 0 0 0.2 0.2 {layer=8}
C {devices/iopin.sym} 0 260 0 1 {name=p1 lab=vss}
C {devices/iopin.sym} 0 -260 0 1 {name=p2 lab=vgm}
C {devices/iopin.sym} 0 0 0 1 {name=p3 lab=in}
C {devices/iopin.sym} 1680 -90 0 0 {name=p4 lab=st}
C {devices/iopin.sym} 1680 -30 0 0 {name=p5 lab=stb}
C {devices/iopin.sym} 1680 30 0 0 {name=p6 lab=pos}
C {devices/iopin.sym} 1680 90 0 0 {name=p7 lab=neg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 150 0 0 {name=mn_ic
L=0.5
W=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -150 0 0 {name=mp_ic
L=0.5
W=14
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 150 0 0 {name=mn_inv
L=0.5
W=2.12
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -150 0 0 {name=mp_inv
L=0.5
W=7.42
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 150 0 0 {name=mn_load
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -150 0 0 {name=mp_load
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 150 0 0 {name=mn_pos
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -150 0 0 {name=mp_pos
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 150 0 0 {name=mn_neg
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -150 0 0 {name=mp_neg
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
N 0 -260 1420 -260 {lab=vgm}
N 0 260 1420 260 {lab=vss}
N 0 0 160 0 {lab=in}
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
T {3.5x the n width keeps gm
flat within 5% over +-250 mV} 240 -110 0 0 0.2 0.2 {layer=8}
T {full unit, gm about 0.7 mS,
sets tau with the state cap} 240 185 0 0 0.2 0.2 {layer=8}
N 220 0 460 0 {lab=st}
C {devices/lab_wire.sym} 340 0 0 0 {name=l3 lab=st}
N 520 -260 520 -180 {lab=vgm}
N 520 180 520 260 {lab=vss}
N 520 -120 520 0 {lab=stb}
N 520 0 520 120 {lab=stb}
N 460 -150 480 -150 {lab=st}
N 460 -150 460 0 {lab=st}
N 460 0 460 150 {lab=st}
N 460 150 480 150 {lab=st}
N 520 -150 550 -150 {lab=vgm}
C {devices/lab_pin.sym} 550 -150 0 1 {name=l4 lab=vgm}
N 520 150 550 150 {lab=vss}
C {devices/lab_pin.sym} 550 150 0 1 {name=l5 lab=vss}
T {half unit 6% wide} 540 -110 0 0 0.2 0.2 {layer=8}
T {half unit 6% wide, so the gain
is -1 against the load and
both output conductances} 540 185 0 0 0.2 0.2 {layer=8}
N 520 0 760 0 {lab=stb}
C {devices/lab_wire.sym} 640 0 0 0 {name=l6 lab=stb}
N 820 -260 820 -180 {lab=vgm}
N 820 180 820 260 {lab=vss}
N 820 -120 820 0 {lab=stb}
N 820 0 820 120 {lab=stb}
N 760 -150 780 -150 {lab=stb}
N 760 -150 760 0 {lab=stb}
N 760 0 760 150 {lab=stb}
N 760 150 780 150 {lab=stb}
N 760 0 820 0 {lab=stb}
N 820 -150 850 -150 {lab=vgm}
C {devices/lab_pin.sym} 850 -150 0 1 {name=l7 lab=vgm}
N 820 150 850 150 {lab=vss}
C {devices/lab_pin.sym} 850 150 0 1 {name=l8 lab=vss}
T {diode load} 840 -110 0 0 0.2 0.2 {layer=8}
T {diode load equal to the
inverter, gain of -1} 840 185 0 0 0.2 0.2 {layer=8}
N 820 0 1060 0 {lab=stb}
N 1120 -260 1120 -180 {lab=vgm}
N 1120 180 1120 260 {lab=vss}
N 1120 -120 1120 0 {lab=pos}
N 1120 0 1120 120 {lab=pos}
N 1060 -150 1080 -150 {lab=stb}
N 1060 -150 1060 0 {lab=stb}
N 1060 0 1060 150 {lab=stb}
N 1060 150 1080 150 {lab=stb}
N 1120 -150 1150 -150 {lab=vgm}
C {devices/lab_pin.sym} 1150 -150 0 1 {name=l9 lab=vgm}
N 1120 150 1150 150 {lab=vss}
C {devices/lab_pin.sym} 1150 150 0 1 {name=l10 lab=vss}
N 1120 0 1180 0 {lab=pos}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l11 lab=pos}
T {half unit} 1140 -110 0 0 0.2 0.2 {layer=8}
T {half unit, +gc st, copies run
at half gm so RS doubles} 1140 185 0 0 0.2 0.2 {layer=8}
N 1420 -260 1420 -180 {lab=vgm}
N 1420 180 1420 260 {lab=vss}
N 1420 -120 1420 0 {lab=neg}
N 1420 0 1420 120 {lab=neg}
N 1360 -150 1380 -150 {lab=st}
N 1360 -150 1360 0 {lab=st}
N 1360 0 1360 150 {lab=st}
N 1360 150 1380 150 {lab=st}
N 1340 0 1360 0 {lab=st}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l12 lab=st}
N 1420 -150 1450 -150 {lab=vgm}
C {devices/lab_pin.sym} 1450 -150 0 1 {name=l13 lab=vgm}
N 1420 150 1450 150 {lab=vss}
C {devices/lab_pin.sym} 1450 150 0 1 {name=l14 lab=vss}
N 1420 0 1480 0 {lab=neg}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l15 lab=neg}
T {half unit} 1440 -110 0 0 0.2 0.2 {layer=8}
T {half unit, -gc st} 1440 185 0 0 0.2 0.2 {layer=8}
