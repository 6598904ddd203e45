v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with NAND SR latch, clock buffer and kick cancellation} 0 -800 0 0 0.5 0.5 {}
T {clock buffer} 80 -720 0 0 0.35 0.35 {}
T {kick cancellation, inp side} 1000 -720 0 0 0.35 0.35 {}
T {StrongARM core} 1860 -720 0 0 0.35 0.35 {}
T {kick cancellation, inn side} 2680 -720 0 0 0.35 0.35 {}
T {NAND SR latch} 3380 -720 0 0 0.35 0.35 {}
T {wire load estimates} 150 190 0 0 0.35 0.35 {}
T {Keep the device instances in this order in the file.
ngspice results move in the fourth digit when the element order of the netlist changes.} 0 480 0 0 0.2 0.2 {layer=8}
C {devices/iopin.sym} 0 -640 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 120 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 80 -220 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 1000 -280 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 3120 -280 0 1 {name=p5 lab=inn}
C {devices/opin.sym} 3780 -460 0 0 {name=p6 lab=q}
C {devices/opin.sym} 4340 -460 0 0 {name=p7 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 180 -140 0 0 {name=mcb1n
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 180 -300 0 0 {name=mcb1p
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 420 -140 0 0 {name=mcb2n
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=mcb2p
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 -140 0 0 {name=mcdn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 680 -300 0 0 {name=mcdp
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -140 0 0 {name=mtail
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -140 0 1 {name=mkeep
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 -280 0 0 {name=min1
L=1
W=3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2140 -280 0 1 {name=min2
L=1
W=3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 -160 0 0 {name=mdk1
L=2
W=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -160 0 1 {name=mdk2
L=2
W=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -160 0 0 {name=mdm1
L=1.2
W=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -160 0 1 {name=mdm2
L=1.2
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1540 20 0 0 {name=mdl1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -120 0 0 {name=mdl2
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2580 20 0 1 {name=mdr1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -120 0 1 {name=mdr2
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -400 0 1 {name=mln1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -400 0 0 {name=mln2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -520 0 1 {name=mlp1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -520 0 0 {name=mlp2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -520 0 0 {name=mrx1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -520 0 1 {name=mrx2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -370 0 0 {name=mrp1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -370 0 1 {name=mrp2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3420 -520 0 0 {name=msq1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3660 -520 0 0 {name=msq2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3420 -400 0 0 {name=msq3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3420 -280 0 0 {name=msq4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3980 -520 0 0 {name=msb1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4220 -520 0 0 {name=msb2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3980 -400 0 0 {name=msb3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3980 -280 0 0 {name=msb4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/capa.sym} 240 300 0 0 {name=cw_clk
m=1
value=2f}
C {devices/capa.sym} 380 300 0 0 {name=cw_ck1
m=1
value=2f}
C {devices/capa.sym} 520 300 0 0 {name=cw_ck
m=1
value=5f}
C {devices/capa.sym} 660 300 0 0 {name=cw_ckd
m=1
value=3f}
C {devices/capa.sym} 800 300 0 0 {name=cw_inp
m=1
value=2f}
C {devices/capa.sym} 940 300 0 0 {name=cw_inn
m=1
value=2f}
C {devices/capa.sym} 1080 300 0 0 {name=cw_cs
m=1
value=1f}
C {devices/capa.sym} 1220 300 0 0 {name=cw_pl
m=1
value=1f}
C {devices/capa.sym} 1360 300 0 0 {name=cw_pr
m=1
value=1f}
C {devices/capa.sym} 1500 300 0 0 {name=cw_dl
m=1
value=1f}
C {devices/capa.sym} 1640 300 0 0 {name=cw_dr
m=1
value=1f}
C {devices/capa.sym} 1780 300 0 0 {name=cw_xl
m=1
value=2f}
C {devices/capa.sym} 1920 300 0 0 {name=cw_xr
m=1
value=2f}
C {devices/capa.sym} 2060 300 0 0 {name=cw_q
m=1
value=3f}
C {devices/capa.sym} 2200 300 0 0 {name=cw_qb
m=1
value=3f}
N 0 -640 4240 -640 {lab=vdd}
N 0 120 4000 120 {lab=vss}
N 200 -640 200 -330 {lab=vdd}
N 200 -270 200 -170 {lab=ck1}
N 200 -110 200 120 {lab=vss}
N 160 -300 160 -140 {lab=clk}
N 80 -220 160 -220 {lab=clk}
N 200 -300 230 -300 {lab=vdd}
C {devices/lab_pin.sym} 230 -300 0 1 {name=l1 lab=vdd}
N 200 -140 230 -140 {lab=vss}
C {devices/lab_pin.sym} 230 -140 0 1 {name=l2 lab=vss}
N 200 -220 300 -220 {lab=ck1}
N 300 -220 400 -220 {lab=ck1}
C {devices/lab_wire.sym} 300 -220 0 0 {name=l3 lab=ck1}
T {small, the pad
sees about 2 fF} 210 -80 0 0 0.2 0.2 {layer=8}
N 440 -640 440 -330 {lab=vdd}
N 440 -270 440 -170 {lab=ck}
N 440 -110 440 120 {lab=vss}
N 400 -300 400 -140 {lab=ck1}
N 440 -300 470 -300 {lab=vdd}
C {devices/lab_pin.sym} 470 -300 0 1 {name=l4 lab=vdd}
N 440 -140 470 -140 {lab=vss}
C {devices/lab_pin.sym} 470 -140 0 1 {name=l5 lab=vss}
N 440 -220 520 -220 {lab=ck}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l6 lab=ck}
T {sharp ck into tail
and reset gates} 450 -80 0 0 0.2 0.2 {layer=8}
N 700 -640 700 -330 {lab=vdd}
N 700 -270 700 -170 {lab=ckd}
N 700 -110 700 120 {lab=vss}
N 660 -300 660 -140 {lab=ck1}
N 620 -220 660 -220 {lab=ck1}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l7 lab=ck1}
N 700 -300 730 -300 {lab=vdd}
C {devices/lab_pin.sym} 730 -300 0 1 {name=l8 lab=vdd}
N 700 -140 730 -140 {lab=vss}
C {devices/lab_pin.sym} 730 -140 0 1 {name=l9 lab=vss}
N 700 -220 780 -220 {lab=ckd}
C {devices/lab_pin.sym} 780 -220 0 1 {name=l10 lab=ckd}
T {weak, so ckd lags ck
into the cs fall} 710 -80 0 0 0.2 0.2 {layer=8}
N 1000 -280 1840 -280 {lab=inp}
N 1080 -280 1080 -160 {lab=inp}
N 1080 -160 1100 -160 {lab=inp}
N 1140 -190 1140 -200 {lab=ckd}
N 1140 -200 1170 -200 {lab=ckd}
C {devices/lab_pin.sym} 1170 -200 0 1 {name=l11 lab=ckd}
N 1140 -130 1140 -120 {lab=ckd}
N 1140 -120 1170 -120 {lab=ckd}
C {devices/lab_pin.sym} 1170 -120 0 1 {name=l12 lab=ckd}
N 1140 -160 1170 -160 {lab=vss}
C {devices/lab_pin.sym} 1170 -160 0 1 {name=l13 lab=vss}
T {returns the channel
charge of the cs fall} 1090 -90 0 0 0.2 0.2 {layer=8}
N 1280 -280 1280 -160 {lab=inp}
N 1280 -160 1300 -160 {lab=inp}
N 1340 -190 1340 -200 {lab=dl}
N 1340 -200 1370 -200 {lab=dl}
C {devices/lab_pin.sym} 1370 -200 0 1 {name=l14 lab=dl}
N 1340 -130 1340 -120 {lab=dl}
N 1340 -120 1370 -120 {lab=dl}
C {devices/lab_pin.sym} 1370 -120 0 1 {name=l15 lab=dl}
N 1340 -160 1370 -160 {lab=vss}
C {devices/lab_pin.sym} 1370 -160 0 1 {name=l16 lab=vss}
T {returns the drain and
triode charge of the pl fall} 1290 -90 0 0 0.2 0.2 {layer=8}
N 1560 -150 1560 -180 {lab=vdd}
C {devices/lab_pin.sym} 1560 -180 0 1 {name=l17 lab=vdd}
N 1560 -90 1560 -10 {lab=dl}
N 1560 50 1560 120 {lab=vss}
N 1520 -120 1520 20 {lab=pl}
N 1480 -50 1520 -50 {lab=pl}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=l18 lab=pl}
N 1560 -50 1620 -50 {lab=dl}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l19 lab=dl}
N 1560 -120 1590 -120 {lab=vdd}
C {devices/lab_pin.sym} 1590 -120 0 1 {name=l20 lab=vdd}
N 1560 20 1590 20 {lab=vss}
C {devices/lab_pin.sym} 1590 20 0 1 {name=l21 lab=vss}
T {slow, so dl rises with
the end of the pl fall} 1640 -200 0 0 0.2 0.2 {layer=8}
T {minimum} 1600 60 0 0 0.2 0.2 {layer=8}
N 1400 -640 1400 -400 {lab=vdd}
N 1400 -370 1430 -370 {lab=vdd}
C {devices/lab_pin.sym} 1430 -370 0 1 {name=l22 lab=vdd}
N 1330 -370 1360 -370 {lab=ck}
C {devices/lab_pin.sym} 1330 -370 0 0 {name=l23 lab=ck}
N 1400 -340 1640 -340 {lab=pl}
N 1640 -340 1880 -340 {lab=pl}
C {devices/lab_wire.sym} 1640 -340 0 0 {name=l24 lab=pl}
T {minimum, the precharge
has 50 ns} 1410 -460 0 0 0.2 0.2 {layer=8}
N 1640 -640 1640 -550 {lab=vdd}
N 1640 -520 1670 -520 {lab=vdd}
C {devices/lab_pin.sym} 1670 -520 0 1 {name=l25 lab=vdd}
N 1570 -520 1600 -520 {lab=ck}
C {devices/lab_pin.sym} 1570 -520 0 0 {name=l26 lab=ck}
N 1640 -490 1790 -490 {lab=xl}
N 1790 -490 1880 -490 {lab=xl}
C {devices/lab_wire.sym} 1790 -490 0 0 {name=l27 lab=xl}
T {minimum, the precharge has 50 ns} 1650 -610 0 0 0.2 0.2 {layer=8}
N 1880 -640 1880 -550 {lab=vdd}
N 1880 -490 1880 -430 {lab=xl}
N 1880 -370 1880 -310 {lab=pl}
N 1880 -520 1850 -520 {lab=vdd}
C {devices/lab_pin.sym} 1850 -520 0 0 {name=l28 lab=vdd}
N 1880 -400 1850 -400 {lab=vss}
C {devices/lab_pin.sym} 1850 -400 0 0 {name=l29 lab=vss}
N 1920 -520 1920 -400 {lab=xr}
T {0.01 of its mismatch
reaches the input} 1660 -475 0 0 0.2 0.2 {layer=8}
T {0.06 of its mismatch
reaches the input} 1660 -410 0 0 0.2 0.2 {layer=8}
N 1880 -280 1910 -280 {lab=vss}
C {devices/lab_pin.sym} 1910 -280 0 1 {name=l30 lab=vss}
N 1880 -250 1880 -200 {lab=cs}
T {3 um2 for 4.5 mV sigma
LVT for headroom} 1700 -265 0 0 0.2 0.2 {layer=8}
N 2120 -640 2120 -550 {lab=vdd}
N 2120 -490 2120 -430 {lab=xr}
N 2120 -370 2120 -310 {lab=pr}
N 2120 -520 2150 -520 {lab=vdd}
C {devices/lab_pin.sym} 2150 -520 0 1 {name=l31 lab=vdd}
N 2120 -400 2150 -400 {lab=vss}
C {devices/lab_pin.sym} 2150 -400 0 1 {name=l32 lab=vss}
N 2080 -520 2080 -400 {lab=xl}
N 1920 -470 2120 -470 {lab=xr}
N 1880 -450 2080 -450 {lab=xl}
T {0.01 of its mismatch
reaches the input} 2224 -475 0 0 0.2 0.2 {layer=8}
T {0.06 of its mismatch
reaches the input} 2224 -410 0 0 0.2 0.2 {layer=8}
N 2120 -280 2090 -280 {lab=vss}
C {devices/lab_pin.sym} 2090 -280 0 0 {name=l33 lab=vss}
N 2120 -250 2120 -200 {lab=cs}
T {3 um2 for 4.5 mV sigma
LVT for headroom} 2190 -265 0 0 0.2 0.2 {layer=8}
N 1880 -200 2000 -200 {lab=cs}
N 2000 -200 2120 -200 {lab=cs}
N 2120 -200 2280 -200 {lab=cs}
C {devices/lab_wire.sym} 2000 -200 0 0 {name=l34 lab=cs}
N 2000 -200 2000 -170 {lab=cs}
N 2000 -110 2000 120 {lab=vss}
N 2000 -140 2030 -140 {lab=vss}
C {devices/lab_pin.sym} 2030 -140 0 1 {name=l35 lab=vss}
N 1930 -140 1960 -140 {lab=ck}
C {devices/lab_pin.sym} 1930 -140 0 0 {name=l36 lab=ck}
T {minimum, the pair
sets the current} 2010 -90 0 0 0.2 0.2 {layer=8}
N 2280 -200 2280 -170 {lab=cs}
N 2280 -110 2280 120 {lab=vss}
N 2280 -140 2250 -140 {lab=vss}
C {devices/lab_pin.sym} 2250 -140 0 0 {name=l37 lab=vss}
N 2320 -140 2350 -140 {lab=vdd}
C {devices/lab_pin.sym} 2350 -140 0 1 {name=l38 lab=vdd}
T {about 1 uA in reset,
so cs settles without
a slow kick} 2290 -90 0 0 0.2 0.2 {layer=8}
N 2360 -640 2360 -550 {lab=vdd}
N 2360 -520 2330 -520 {lab=vdd}
C {devices/lab_pin.sym} 2330 -520 0 0 {name=l39 lab=vdd}
N 2400 -520 2430 -520 {lab=ck}
C {devices/lab_pin.sym} 2430 -520 0 1 {name=l40 lab=ck}
N 2360 -490 2250 -490 {lab=xr}
N 2250 -490 2120 -490 {lab=xr}
C {devices/lab_wire.sym} 2250 -490 0 0 {name=l41 lab=xr}
T {minimum, the precharge has 50 ns} 2370 -610 0 0 0.2 0.2 {layer=8}
N 2600 -640 2600 -400 {lab=vdd}
N 2600 -370 2570 -370 {lab=vdd}
C {devices/lab_pin.sym} 2570 -370 0 0 {name=l42 lab=vdd}
N 2640 -370 2670 -370 {lab=ck}
C {devices/lab_pin.sym} 2670 -370 0 1 {name=l43 lab=ck}
N 2600 -340 2360 -340 {lab=pr}
N 2360 -340 2120 -340 {lab=pr}
C {devices/lab_wire.sym} 2360 -340 0 0 {name=l44 lab=pr}
T {minimum, the precharge
has 50 ns} 2610 -460 0 0 0.2 0.2 {layer=8}
N 2160 -280 3120 -280 {lab=inn}
N 2560 -150 2560 -180 {lab=vdd}
C {devices/lab_pin.sym} 2560 -180 0 0 {name=l45 lab=vdd}
N 2560 -90 2560 -10 {lab=dr}
N 2560 50 2560 120 {lab=vss}
N 2600 -120 2600 20 {lab=pr}
N 2640 -50 2600 -50 {lab=pr}
C {devices/lab_pin.sym} 2640 -50 0 1 {name=l46 lab=pr}
N 2560 -50 2500 -50 {lab=dr}
C {devices/lab_pin.sym} 2500 -50 0 0 {name=l47 lab=dr}
N 2560 -120 2530 -120 {lab=vdd}
C {devices/lab_pin.sym} 2530 -120 0 0 {name=l48 lab=vdd}
N 2560 20 2530 20 {lab=vss}
C {devices/lab_pin.sym} 2530 20 0 0 {name=l49 lab=vss}
T {slow, so dr rises with
the end of the pr fall} 2330 -200 0 0 0.2 0.2 {layer=8}
T {minimum} 2480 60 0 0 0.2 0.2 {layer=8}
N 2840 -280 2840 -160 {lab=inn}
N 2840 -160 2820 -160 {lab=inn}
N 2780 -190 2780 -200 {lab=dr}
N 2780 -200 2750 -200 {lab=dr}
C {devices/lab_pin.sym} 2750 -200 0 0 {name=l50 lab=dr}
N 2780 -130 2780 -120 {lab=dr}
N 2780 -120 2750 -120 {lab=dr}
C {devices/lab_pin.sym} 2750 -120 0 0 {name=l51 lab=dr}
N 2780 -160 2750 -160 {lab=vss}
C {devices/lab_pin.sym} 2750 -160 0 0 {name=l52 lab=vss}
T {returns the drain and
triode charge of the pr fall} 2690 -90 0 0 0.2 0.2 {layer=8}
N 3040 -280 3040 -160 {lab=inn}
N 3040 -160 3020 -160 {lab=inn}
N 2980 -190 2980 -200 {lab=ckd}
N 2980 -200 2950 -200 {lab=ckd}
C {devices/lab_pin.sym} 2950 -200 0 0 {name=l53 lab=ckd}
N 2980 -130 2980 -120 {lab=ckd}
N 2980 -120 2950 -120 {lab=ckd}
C {devices/lab_pin.sym} 2950 -120 0 0 {name=l54 lab=ckd}
N 2980 -160 2950 -160 {lab=vss}
C {devices/lab_pin.sym} 2950 -160 0 0 {name=l55 lab=vss}
T {returns the channel
charge of the cs fall} 2900 -90 0 0 0.2 0.2 {layer=8}
N 3440 -640 3440 -550 {lab=vdd}
N 3680 -640 3680 -550 {lab=vdd}
N 3440 -490 3440 -430 {lab=q}
N 3680 -490 3680 -460 {lab=q}
N 3440 -460 3680 -460 {lab=q}
N 3680 -460 3780 -460 {lab=q}
N 3440 -370 3440 -340 {lab=nq}
N 3440 -340 3440 -310 {lab=nq}
C {devices/lab_wire.sym} 3440 -340 0 0 {name=l56 lab=nq}
N 3440 -250 3440 120 {lab=vss}
N 3370 -520 3400 -520 {lab=xl}
C {devices/lab_pin.sym} 3370 -520 0 0 {name=l57 lab=xl}
N 3610 -520 3640 -520 {lab=qb}
C {devices/lab_pin.sym} 3610 -520 0 0 {name=l58 lab=qb}
N 3370 -400 3400 -400 {lab=qb}
C {devices/lab_pin.sym} 3370 -400 0 0 {name=l59 lab=qb}
N 3370 -280 3400 -280 {lab=xl}
C {devices/lab_pin.sym} 3370 -280 0 0 {name=l60 lab=xl}
N 3440 -520 3470 -520 {lab=vdd}
C {devices/lab_pin.sym} 3470 -520 0 1 {name=l61 lab=vdd}
N 3680 -520 3710 -520 {lab=vdd}
C {devices/lab_pin.sym} 3710 -520 0 1 {name=l62 lab=vdd}
N 3440 -400 3470 -400 {lab=vss}
C {devices/lab_pin.sym} 3470 -400 0 1 {name=l63 lab=vss}
N 3440 -280 3470 -280 {lab=vss}
C {devices/lab_pin.sym} 3470 -280 0 1 {name=l64 lab=vss}
T {minimum, drives one logic input} 3450 -610 0 0 0.2 0.2 {layer=8}
T {minimum} 3690 -580 0 0 0.2 0.2 {layer=8}
T {minimum} 3560 -400 0 0 0.2 0.2 {layer=8}
T {xl on the grounded side,
so xl and xr see the same load} 3450 -230 0 0 0.2 0.2 {layer=8}
N 4000 -640 4000 -550 {lab=vdd}
N 4240 -640 4240 -550 {lab=vdd}
N 4000 -490 4000 -430 {lab=qb}
N 4240 -490 4240 -460 {lab=qb}
N 4000 -460 4240 -460 {lab=qb}
N 4240 -460 4340 -460 {lab=qb}
N 4000 -370 4000 -340 {lab=nqb}
N 4000 -340 4000 -310 {lab=nqb}
C {devices/lab_wire.sym} 4000 -340 0 0 {name=l65 lab=nqb}
N 4000 -250 4000 120 {lab=vss}
N 3930 -520 3960 -520 {lab=xr}
C {devices/lab_pin.sym} 3930 -520 0 0 {name=l66 lab=xr}
N 4170 -520 4200 -520 {lab=q}
C {devices/lab_pin.sym} 4170 -520 0 0 {name=l67 lab=q}
N 3930 -400 3960 -400 {lab=q}
C {devices/lab_pin.sym} 3930 -400 0 0 {name=l68 lab=q}
N 3930 -280 3960 -280 {lab=xr}
C {devices/lab_pin.sym} 3930 -280 0 0 {name=l69 lab=xr}
N 4000 -520 4030 -520 {lab=vdd}
C {devices/lab_pin.sym} 4030 -520 0 1 {name=l70 lab=vdd}
N 4240 -520 4270 -520 {lab=vdd}
C {devices/lab_pin.sym} 4270 -520 0 1 {name=l71 lab=vdd}
N 4000 -400 4030 -400 {lab=vss}
C {devices/lab_pin.sym} 4030 -400 0 1 {name=l72 lab=vss}
N 4000 -280 4030 -280 {lab=vss}
C {devices/lab_pin.sym} 4030 -280 0 1 {name=l73 lab=vss}
T {minimum, drives one logic input} 4010 -610 0 0 0.2 0.2 {layer=8}
T {minimum} 4250 -580 0 0 0.2 0.2 {layer=8}
T {minimum} 4120 -400 0 0 0.2 0.2 {layer=8}
T {xr on the grounded side,
so xl and xr see the same load} 4010 -230 0 0 0.2 0.2 {layer=8}
N 120 120 120 360 {lab=vss}
N 120 360 2200 360 {lab=vss}
N 240 270 240 240 {lab=clk}
C {devices/lab_pin.sym} 240 240 0 0 {name=l74 lab=clk}
N 240 330 240 360 {lab=vss}
T {pad clock
wiring} 210 380 0 0 0.16 0.16 {layer=8}
N 380 270 380 240 {lab=ck1}
C {devices/lab_pin.sym} 380 240 0 0 {name=l75 lab=ck1}
N 380 330 380 360 {lab=vss}
T {buffer
wiring} 350 380 0 0 0.16 0.16 {layer=8}
N 520 270 520 240 {lab=ck}
C {devices/lab_pin.sym} 520 240 0 0 {name=l76 lab=ck}
N 520 330 520 360 {lab=vss}
T {clock to tail and
four reset gates} 490 380 0 0 0.16 0.16 {layer=8}
N 660 270 660 240 {lab=ckd}
C {devices/lab_pin.sym} 660 240 0 0 {name=l77 lab=ckd}
N 660 330 660 360 {lab=vss}
T {clock to the
cancel devices} 630 380 0 0 0.16 0.16 {layer=8}
N 800 270 800 240 {lab=inp}
C {devices/lab_pin.sym} 800 240 0 0 {name=l78 lab=inp}
N 800 330 800 360 {lab=vss}
T {input wiring, equal
on both sides} 770 380 0 0 0.16 0.16 {layer=8}
N 940 270 940 240 {lab=inn}
C {devices/lab_pin.sym} 940 240 0 0 {name=l79 lab=inn}
N 940 330 940 360 {lab=vss}
T {input wiring, equal
on both sides} 910 380 0 0 0.16 0.16 {layer=8}
N 1080 270 1080 240 {lab=cs}
C {devices/lab_pin.sym} 1080 240 0 0 {name=l80 lab=cs}
N 1080 330 1080 360 {lab=vss}
T {tail node} 1050 380 0 0 0.16 0.16 {layer=8}
N 1220 270 1220 240 {lab=pl}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l81 lab=pl}
N 1220 330 1220 360 {lab=vss}
T {pair drain} 1190 380 0 0 0.16 0.16 {layer=8}
N 1360 270 1360 240 {lab=pr}
C {devices/lab_pin.sym} 1360 240 0 0 {name=l82 lab=pr}
N 1360 330 1360 360 {lab=vss}
T {pair drain} 1330 380 0 0 0.16 0.16 {layer=8}
N 1500 270 1500 240 {lab=dl}
C {devices/lab_pin.sym} 1500 240 0 0 {name=l83 lab=dl}
N 1500 330 1500 360 {lab=vss}
T {cancel drive} 1470 380 0 0 0.16 0.16 {layer=8}
N 1640 270 1640 240 {lab=dr}
C {devices/lab_pin.sym} 1640 240 0 0 {name=l84 lab=dr}
N 1640 330 1640 360 {lab=vss}
T {cancel drive} 1610 380 0 0 0.16 0.16 {layer=8}
N 1780 270 1780 240 {lab=xl}
C {devices/lab_pin.sym} 1780 240 0 0 {name=l85 lab=xl}
N 1780 330 1780 360 {lab=vss}
T {latch output} 1750 380 0 0 0.16 0.16 {layer=8}
N 1920 270 1920 240 {lab=xr}
C {devices/lab_pin.sym} 1920 240 0 0 {name=l86 lab=xr}
N 1920 330 1920 360 {lab=vss}
T {latch output} 1890 380 0 0 0.16 0.16 {layer=8}
N 2060 270 2060 240 {lab=q}
C {devices/lab_pin.sym} 2060 240 0 0 {name=l87 lab=q}
N 2060 330 2060 360 {lab=vss}
T {output} 2030 380 0 0 0.16 0.16 {layer=8}
N 2200 270 2200 240 {lab=qb}
C {devices/lab_pin.sym} 2200 240 0 0 {name=l88 lab=qb}
N 2200 330 2200 360 {lab=vss}
T {output} 2170 380 0 0 0.16 0.16 {layer=8}
