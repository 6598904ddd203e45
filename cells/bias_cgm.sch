v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias, 10 uA per unit
an nbias unit is nfet_01v8_lvt W 2 L 1, a pbias unit is pfet_01v8_lvt W 4 L 1} 0 -860 0 0 0.5 0.5 {}
T {enable} 40 -720 0 0 0.35 0.35 {}
T {start-up} 440 -720 0 0 0.35 0.35 {}
T {beta multiplier core} 1660 -720 0 0 0.35 0.35 {}
T {pbias output} 3100 -720 0 0 0.35 0.35 {}
T {nbias output} 4200 -720 0 0 0.35 0.35 {}
T {wire load estimates} 150 590 0 0 0.35 0.35 {}
T {Keep the device instances in this order in the file.
ngspice results move in the fourth digit when the element order of the netlist changes.} 0 880 0 0 0.2 0.2 {layer=8}
C {devices/iopin.sym} 0 -640 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 520 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -410 0 0 {name=p3 lab=en}
C {devices/opin.sym} 4640 -420 0 0 {name=p4 lab=nbias}
C {devices/opin.sym} 4040 -420 0 0 {name=p5 lab=pbias}
C {devices/iopin.sym} 2160 -120 1 0 {name=p6 lab=rb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1940 -300 0 1 {name=mn_ref
L=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2140 -300 0 0 {name=mn_k1
L=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 -300 0 0 {name=mn_k2
L=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 -300 0 0 {name=mn_k3
L=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2860 -300 0 0 {name=mn_k4
L=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 -520 0 1 {name=mp_ref
L=1
W=3.8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 -520 0 0 {name=mp_diode
L=1
W=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4260 -520 0 0 {name=mp_nout
L=1
W=3.8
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4260 -300 0 0 {name=mn_nout
L=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3180 -300 0 0 {name=mn_pout1
L=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3420 -300 0 0 {name=mn_pout2
L=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3660 -300 0 0 {name=mn_pout3
L=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 -300 0 0 {name=mn_pout4
L=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 -520 0 0 {name=mp_pout
L=1
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 180 -300 0 0 {name=mn_inv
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
C {sky130_fd_pr/pfet_01v8.sym} 180 -520 0 0 {name=mp_inv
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
C {sky130_fd_pr/nfet_01v8.sym} 1660 -300 0 0 {name=mn_off_core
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
C {sky130_fd_pr/pfet_01v8.sym} 2380 -520 0 0 {name=mp_off_core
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
C {sky130_fd_pr/nfet_01v8.sym} 4500 -300 0 0 {name=mn_off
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
C {sky130_fd_pr/pfet_01v8.sym} 3420 -520 0 0 {name=mp_off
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
C {sky130_fd_pr/pfet_01v8.sym} 460 -520 0 0 {name=mp_start_load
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -300 0 0 {name=mn_start_sense
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=mn_start_clear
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
C {sky130_fd_pr/nfet_01v8.sym} 940 -300 0 0 {name=mn_kick_core
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1420 -300 0 0 {name=mn_kick_n
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1180 -300 0 0 {name=mn_kick_p
L=1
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
C {devices/capa.sym} 240 700 0 0 {name=cw_ncore
m=1
value=4f}
C {devices/capa.sym} 380 700 0 0 {name=cw_pcore
m=1
value=4f}
C {devices/capa.sym} 520 700 0 0 {name=cw_rb
m=1
value=3f}
C {devices/capa.sym} 660 700 0 0 {name=cw_nbias
m=1
value=8f}
C {devices/capa.sym} 800 700 0 0 {name=cw_pbias
m=1
value=8f}
C {devices/capa.sym} 940 700 0 0 {name=cw_start
m=1
value=2f}
C {devices/capa.sym} 1080 700 0 0 {name=cw_enb
m=1
value=3f}
N 0 -640 4280 -640 {lab=vdd}
N 0 520 4520 520 {lab=vss}
N 200 -640 200 -550 {lab=vdd}
N 200 -490 200 -330 {lab=enb}
N 200 -270 200 520 {lab=vss}
N 160 -520 160 -300 {lab=en}
N 40 -410 160 -410 {lab=en}
N 200 -520 230 -520 {lab=vdd}
C {devices/lab_pin.sym} 230 -520 0 1 {name=l1 lab=vdd}
N 200 -300 230 -300 {lab=vss}
C {devices/lab_pin.sym} 230 -300 0 1 {name=l2 lab=vss}
N 200 -410 280 -410 {lab=enb}
C {devices/lab_pin.sym} 280 -410 0 1 {name=l3 lab=enb}
T {minimum inverter} 210 -250 0 0 0.2 0.2 {layer=8}
N 480 -640 480 -550 {lab=vdd}
N 480 -490 480 -330 {lab=start}
N 480 -270 480 520 {lab=vss}
N 410 -520 440 -520 {lab=enb}
C {devices/lab_pin.sym} 410 -520 0 0 {name=l4 lab=enb}
N 410 -300 440 -300 {lab=nbias}
C {devices/lab_pin.sym} 410 -300 0 0 {name=l5 lab=nbias}
N 480 -520 510 -520 {lab=vdd}
C {devices/lab_pin.sym} 510 -520 0 1 {name=l6 lab=vdd}
N 480 -300 510 -300 {lab=vss}
C {devices/lab_pin.sym} 510 -300 0 1 {name=l7 lab=vss}
N 480 -410 600 -410 {lab=start}
N 600 -410 1400 -410 {lab=start}
C {devices/lab_wire.sym} 600 -410 0 0 {name=l8 lab=start}
T {1.0 to 1.9 uA pull-up, the only
current left once started} 490 -620 0 0 0.2 0.2 {layer=8}
T {nbias unit, sinks ten times
the pull-up once biased} 490 -250 0 0 0.2 0.2 {layer=8}
N 720 -330 720 -410 {lab=start}
N 720 -270 720 520 {lab=vss}
N 650 -300 680 -300 {lab=enb}
C {devices/lab_pin.sym} 650 -300 0 0 {name=l9 lab=enb}
N 720 -300 750 -300 {lab=vss}
C {devices/lab_pin.sym} 750 -300 0 1 {name=l10 lab=vss}
T {holds start low
while disabled} 730 -250 0 0 0.2 0.2 {layer=8}
N 920 -410 920 -300 {lab=start}
N 960 -330 960 -340 {lab=pcore}
N 960 -340 990 -340 {lab=pcore}
C {devices/lab_pin.sym} 990 -340 0 1 {name=l11 lab=pcore}
N 960 -270 960 520 {lab=vss}
N 960 -300 990 -300 {lab=vss}
C {devices/lab_pin.sym} 990 -300 0 1 {name=l12 lab=vss}
T {pulls pcore off the
zero-current state} 970 -250 0 0 0.2 0.2 {layer=8}
N 1160 -410 1160 -300 {lab=start}
N 1200 -330 1200 -340 {lab=pbias}
N 1200 -340 1230 -340 {lab=pbias}
C {devices/lab_pin.sym} 1230 -340 0 1 {name=l13 lab=pbias}
N 1200 -270 1200 520 {lab=vss}
N 1200 -300 1230 -300 {lab=vss}
C {devices/lab_pin.sym} 1230 -300 0 1 {name=l14 lab=vss}
T {pulls pbias down until
the sense trips, sized
against overshoot} 1210 -250 0 0 0.2 0.2 {layer=8}
N 1400 -410 1400 -300 {lab=start}
N 1440 -330 1440 -640 {lab=vdd}
N 1440 -270 1440 -260 {lab=nbias}
N 1440 -260 1470 -260 {lab=nbias}
C {devices/lab_pin.sym} 1470 -260 0 1 {name=l15 lab=nbias}
N 1440 -300 1470 -300 {lab=vss}
C {devices/lab_pin.sym} 1470 -300 0 1 {name=l16 lab=vss}
T {follower lifts nbias
until the sense trips} 1450 -230 0 0 0.2 0.2 {layer=8}
N 1680 -330 1680 -410 {lab=ncore}
N 1680 -410 1920 -410 {lab=ncore}
N 1680 -270 1680 520 {lab=vss}
N 1610 -300 1640 -300 {lab=enb}
C {devices/lab_pin.sym} 1610 -300 0 0 {name=l17 lab=enb}
N 1680 -300 1710 -300 {lab=vss}
C {devices/lab_pin.sym} 1710 -300 0 1 {name=l18 lab=vss}
T {minimum switch,
pA when open} 1690 -250 0 0 0.2 0.2 {layer=8}
N 1920 -640 1920 -550 {lab=vdd}
N 1920 -490 1920 -330 {lab=ncore}
N 1920 -270 1920 520 {lab=vss}
N 1920 -520 1890 -520 {lab=vdd}
C {devices/lab_pin.sym} 1890 -520 0 0 {name=l19 lab=vdd}
N 1920 -300 1890 -300 {lab=vss}
C {devices/lab_pin.sym} 1890 -300 0 0 {name=l20 lab=vss}
N 1960 -300 1960 -380 {lab=ncore}
N 1960 -380 1920 -380 {lab=ncore}
T {5% narrow against its 0.4 V higher
drain, so both branches match} 1700 -620 0 0 0.2 0.2 {layer=8}
T {one nbias unit, so its gm
is the one R_B sets} 1700 -390 0 0 0.2 0.2 {layer=8}
N 2160 -640 2160 -550 {lab=vdd}
N 2160 -490 2160 -400 {lab=pcore}
N 2160 -520 2190 -520 {lab=vdd}
C {devices/lab_pin.sym} 2190 -520 0 1 {name=l21 lab=vdd}
N 1960 -520 2040 -520 {lab=pcore}
N 2040 -520 2120 -520 {lab=pcore}
C {devices/lab_wire.sym} 2040 -520 0 0 {name=l22 lab=pcore}
N 2120 -520 2120 -440 {lab=pcore}
N 2120 -440 2160 -440 {lab=pcore}
T {one pbias unit} 2170 -620 0 0 0.2 0.2 {layer=8}
N 1960 -300 2040 -300 {lab=ncore}
N 2040 -300 2120 -300 {lab=ncore}
C {devices/lab_wire.sym} 2040 -300 0 0 {name=l23 lab=ncore}
N 2160 -330 2160 -400 {lab=pcore}
N 2160 -270 2160 -220 {lab=rb}
N 2160 -300 2190 -300 {lab=vss}
C {devices/lab_pin.sym} 2190 -300 0 1 {name=l24 lab=vss}
T {K = 4 units on R_B} 2170 -265 0 0 0.2 0.2 {layer=8}
N 2330 -300 2360 -300 {lab=ncore}
C {devices/lab_pin.sym} 2330 -300 0 0 {name=l25 lab=ncore}
N 2400 -330 2400 -400 {lab=pcore}
N 2400 -270 2400 -220 {lab=rb}
N 2400 -300 2430 -300 {lab=vss}
C {devices/lab_pin.sym} 2430 -300 0 1 {name=l26 lab=vss}
T {K unit} 2410 -265 0 0 0.2 0.2 {layer=8}
N 2570 -300 2600 -300 {lab=ncore}
C {devices/lab_pin.sym} 2570 -300 0 0 {name=l27 lab=ncore}
N 2640 -330 2640 -400 {lab=pcore}
N 2640 -270 2640 -220 {lab=rb}
N 2640 -300 2670 -300 {lab=vss}
C {devices/lab_pin.sym} 2670 -300 0 1 {name=l28 lab=vss}
T {K unit} 2650 -265 0 0 0.2 0.2 {layer=8}
N 2810 -300 2840 -300 {lab=ncore}
C {devices/lab_pin.sym} 2810 -300 0 0 {name=l29 lab=ncore}
N 2880 -330 2880 -400 {lab=pcore}
N 2880 -270 2880 -220 {lab=rb}
N 2880 -300 2910 -300 {lab=vss}
C {devices/lab_pin.sym} 2910 -300 0 1 {name=l30 lab=vss}
T {K unit} 2890 -265 0 0 0.2 0.2 {layer=8}
N 2160 -400 2880 -400 {lab=pcore}
N 2160 -220 2280 -220 {lab=rb}
N 2280 -220 3920 -220 {lab=rb}
N 2160 -220 2160 -120 {lab=rb}
C {devices/lab_wire.sym} 2280 -220 0 0 {name=l31 lab=rb}
N 2400 -640 2400 -550 {lab=vdd}
N 2400 -490 2400 -400 {lab=pcore}
N 2330 -520 2360 -520 {lab=en}
C {devices/lab_pin.sym} 2330 -520 0 0 {name=l32 lab=en}
N 2400 -520 2430 -520 {lab=vdd}
C {devices/lab_pin.sym} 2430 -520 0 1 {name=l33 lab=vdd}
T {minimum switch} 2410 -620 0 0 0.2 0.2 {layer=8}
T {R_B, 8 x 0.61 kOhm segments that carry
both K branches, 10 uA at tt. They are placed
in chaos_core, in one array with RS} 2190 -170 0 0 0.2 0.2 {layer=8}
N 3200 -640 3200 -550 {lab=vdd}
N 3200 -490 3200 -420 {lab=pbias}
N 3160 -520 3160 -460 {lab=pbias}
N 3160 -460 3200 -460 {lab=pbias}
N 3200 -520 3230 -520 {lab=vdd}
C {devices/lab_pin.sym} 3230 -520 0 1 {name=l41 lab=vdd}
T {pbias unit, keeps the user
gate load out of the loop} 3210 -620 0 0 0.2 0.2 {layer=8}
N 3440 -640 3440 -550 {lab=vdd}
N 3440 -490 3440 -420 {lab=pbias}
N 3370 -520 3400 -520 {lab=en}
C {devices/lab_pin.sym} 3370 -520 0 0 {name=l42 lab=en}
N 3440 -520 3470 -520 {lab=vdd}
C {devices/lab_pin.sym} 3470 -520 0 1 {name=l43 lab=vdd}
T {minimum switch} 3450 -620 0 0 0.2 0.2 {layer=8}
N 3130 -300 3160 -300 {lab=ncore}
C {devices/lab_pin.sym} 3130 -300 0 0 {name=l44 lab=ncore}
N 3200 -330 3200 -420 {lab=pbias}
N 3200 -270 3200 -220 {lab=rb}
N 3200 -300 3230 -300 {lab=vss}
C {devices/lab_pin.sym} 3230 -300 0 1 {name=l45 lab=vss}
T {copy of the K units,
so pbias repeats pcore} 3210 -265 0 0 0.2 0.2 {layer=8}
N 3370 -300 3400 -300 {lab=ncore}
C {devices/lab_pin.sym} 3370 -300 0 0 {name=l46 lab=ncore}
N 3440 -330 3440 -420 {lab=pbias}
N 3440 -270 3440 -220 {lab=rb}
N 3440 -300 3470 -300 {lab=vss}
C {devices/lab_pin.sym} 3470 -300 0 1 {name=l47 lab=vss}
T {K copy} 3450 -265 0 0 0.2 0.2 {layer=8}
N 3610 -300 3640 -300 {lab=ncore}
C {devices/lab_pin.sym} 3610 -300 0 0 {name=l48 lab=ncore}
N 3680 -330 3680 -420 {lab=pbias}
N 3680 -270 3680 -220 {lab=rb}
N 3680 -300 3710 -300 {lab=vss}
C {devices/lab_pin.sym} 3710 -300 0 1 {name=l49 lab=vss}
T {K copy} 3690 -265 0 0 0.2 0.2 {layer=8}
N 3850 -300 3880 -300 {lab=ncore}
C {devices/lab_pin.sym} 3850 -300 0 0 {name=l50 lab=ncore}
N 3920 -330 3920 -420 {lab=pbias}
N 3920 -270 3920 -220 {lab=rb}
N 3920 -300 3950 -300 {lab=vss}
C {devices/lab_pin.sym} 3950 -300 0 1 {name=l51 lab=vss}
T {K copy} 3930 -265 0 0 0.2 0.2 {layer=8}
N 3200 -420 4040 -420 {lab=pbias}
N 4280 -640 4280 -550 {lab=vdd}
N 4280 -490 4280 -330 {lab=nbias}
N 4280 -270 4280 520 {lab=vss}
N 4210 -520 4240 -520 {lab=pcore}
C {devices/lab_pin.sym} 4210 -520 0 0 {name=l52 lab=pcore}
N 4240 -300 4240 -380 {lab=nbias}
N 4240 -380 4280 -380 {lab=nbias}
N 4280 -520 4310 -520 {lab=vdd}
C {devices/lab_pin.sym} 4310 -520 0 1 {name=l53 lab=vdd}
N 4280 -300 4310 -300 {lab=vss}
C {devices/lab_pin.sym} 4310 -300 0 1 {name=l54 lab=vss}
N 4280 -420 4520 -420 {lab=nbias}
N 4520 -420 4640 -420 {lab=nbias}
T {copy of mp_ref at the
same drain voltage} 4290 -620 0 0 0.2 0.2 {layer=8}
T {nbias unit, keeps the user
gate load out of the loop} 4290 -250 0 0 0.2 0.2 {layer=8}
N 4520 -330 4520 -420 {lab=nbias}
N 4520 -270 4520 520 {lab=vss}
N 4450 -300 4480 -300 {lab=enb}
C {devices/lab_pin.sym} 4450 -300 0 0 {name=l55 lab=enb}
N 4520 -300 4550 -300 {lab=vss}
C {devices/lab_pin.sym} 4550 -300 0 1 {name=l56 lab=vss}
T {minimum switch} 4530 -250 0 0 0.2 0.2 {layer=8}
N 120 520 120 760 {lab=vss}
N 120 760 1080 760 {lab=vss}
N 240 670 240 640 {lab=ncore}
C {devices/lab_pin.sym} 240 640 0 0 {name=l57 lab=ncore}
N 240 730 240 760 {lab=vss}
T {core gate
wiring} 210 780 0 0 0.16 0.16 {layer=8}
N 380 670 380 640 {lab=pcore}
C {devices/lab_pin.sym} 380 640 0 0 {name=l58 lab=pcore}
N 380 730 380 760 {lab=vss}
T {core gate
wiring} 350 780 0 0 0.16 0.16 {layer=8}
N 520 670 520 640 {lab=rb}
C {devices/lab_pin.sym} 520 640 0 0 {name=l59 lab=rb}
N 520 730 520 760 {lab=vss}
T {K sources
to R_B} 490 780 0 0 0.16 0.16 {layer=8}
N 660 670 660 640 {lab=nbias}
C {devices/lab_pin.sym} 660 640 0 0 {name=l60 lab=nbias}
N 660 730 660 760 {lab=vss}
T {output wiring
inside the cell} 630 780 0 0 0.16 0.16 {layer=8}
N 800 670 800 640 {lab=pbias}
C {devices/lab_pin.sym} 800 640 0 0 {name=l61 lab=pbias}
N 800 730 800 760 {lab=vss}
T {output wiring
inside the cell} 770 780 0 0 0.16 0.16 {layer=8}
N 940 670 940 640 {lab=start}
C {devices/lab_pin.sym} 940 640 0 0 {name=l62 lab=start}
N 940 730 940 760 {lab=vss}
T {start-up
wiring} 910 780 0 0 0.16 0.16 {layer=8}
N 1080 670 1080 640 {lab=enb}
C {devices/lab_pin.sym} 1080 640 0 0 {name=l63 lab=enb}
N 1080 730 1080 760 {lab=vss}
T {switch gate
wiring} 1050 780 0 0 0.16 0.16 {layer=8}
