v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mid-rail replica and the rail loop that sets vgm
The loop sets vgm so that the half sense replica carries the 20 uA of the two reference units} 0 -900 0 0 0.5 0.5 {}
T {error amplifier} 260 -780 0 0 0.35 0.35 {}
T {level shift} 860 -780 0 0 0.35 0.35 {}
T {pass device} 1420 -780 0 0 0.35 0.35 {}
T {replicas} 1860 -780 0 0 0.35 0.35 {}
T {wire load estimates} 150 590 0 0 0.35 0.35 {}
T {Keep the device instances in this order in the file.
ngspice results move in the fourth digit when the element order of the netlist changes.} 0 880 0 0 0.2 0.2 {layer=8}
C {devices/iopin.sym} 0 -700 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 500 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 60 -200 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 60 300 0 0 {name=p4 lab=nbias}
C {devices/ipin.sym} 60 -120 0 0 {name=p5 lab=pbias}
C {devices/opin.sym} 2600 -500 0 0 {name=p6 lab=vgm}
C {devices/opin.sym} 2600 0 0 0 {name=p7 lab=vm}
C {devices/opin.sym} 1300 -100 0 0 {name=p8 lab=vctl}
C {devices/ipin.sym} 1420 -600 0 0 {name=p9 lab=vgate}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 300 0 0 {name=mn_rep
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -300 0 0 {name=mp_rep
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 300 0 0 {name=c_vm
W=32
L=32
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 300 0 0 {name=mn_sr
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -300 0 0 {name=mp_sr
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=mp_sense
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=mn_ref1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=mn_ref2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 350 0 0 {name=c_comp
W=8
L=8
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=mp_follow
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=mp_load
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -600 0 0 {name=mp_pass
L=0.35
W=60
nf=6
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 -350 0 0 {name=c_rail
W=16
L=16
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=mp_off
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
C {devices/capa.sym} 240 700 0 0 {name=cw_vr
m=1
value=3f}
C {devices/capa.sym} 380 700 0 0 {name=cw_err
m=1
value=5f}
C {devices/capa.sym} 520 700 0 0 {name=cw_vctl
m=1
value=5f}
C {devices/capa.sym} 660 700 0 0 {name=cw_vgm
m=1
value=10f}
N 0 -700 1580 -700 {lab=vdd}
N 0 500 2500 500 {lab=vss}
N 60 -200 140 -200 {lab=en}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l1 lab=en}
N 60 -120 140 -120 {lab=pbias}
C {devices/lab_pin.sym} 140 -120 0 1 {name=l2 lab=pbias}
N 60 300 280 300 {lab=nbias}
N 320 330 320 500 {lab=vss}
N 320 300 350 300 {lab=vss}
C {devices/lab_pin.sym} 350 300 0 1 {name=l3 lab=vss}
N 320 270 320 200 {lab=err}
T {reference, two units for the
20 uA of the half sense replica} 340 350 0 0 0.2 0.2 {layer=8}
N 450 300 480 300 {lab=nbias}
C {devices/lab_pin.sym} 450 300 0 0 {name=l4 lab=nbias}
N 520 330 520 500 {lab=vss}
N 520 300 550 300 {lab=vss}
C {devices/lab_pin.sym} 550 300 0 1 {name=l5 lab=vss}
N 520 270 520 200 {lab=err}
T {reference unit} 540 350 0 0 0.2 0.2 {layer=8}
N 320 200 880 200 {lab=err}
C {devices/lab_wire.sym} 620 200 0 0 {name=l6 lab=err}
N 520 -270 520 200 {lab=err}
N 520 -330 520 -400 {lab=vgm}
N 520 -400 560 -400 {lab=vgm}
C {devices/lab_pin.sym} 560 -400 0 1 {name=l7 lab=vgm}
N 520 -300 550 -300 {lab=vgm}
C {devices/lab_pin.sym} 550 -300 0 1 {name=l8 lab=vgm}
N 450 -300 480 -300 {lab=vr}
C {devices/lab_pin.sym} 450 -300 0 0 {name=l9 lab=vr}
T {copies the sense replica
current into err} 540 -250 0 0 0.2 0.2 {layer=8}
N 700 200 700 320 {lab=err}
N 700 380 700 500 {lab=vss}
T {dominant pole of
the rail loop} 720 400 0 0 0.2 0.2 {layer=8}
N 920 -330 920 -700 {lab=vdd}
N 920 -270 920 170 {lab=vctl}
N 850 -300 880 -300 {lab=pbias}
C {devices/lab_pin.sym} 850 -300 0 0 {name=l10 lab=pbias}
N 920 -300 950 -300 {lab=vdd}
C {devices/lab_pin.sym} 950 -300 0 1 {name=l11 lab=vdd}
T {follower current,
one bias unit} 940 -250 0 0 0.2 0.2 {layer=8}
N 920 230 920 500 {lab=vss}
N 920 200 950 200 {lab=vctl}
C {devices/lab_pin.sym} 950 200 0 1 {name=l12 lab=vctl}
T {level shift from err
up to the pass gate} 940 250 0 0 0.2 0.2 {layer=8}
N 1120 -330 1120 -700 {lab=vdd}
N 1120 -270 1120 -100 {lab=vctl}
N 1050 -300 1080 -300 {lab=en}
C {devices/lab_pin.sym} 1050 -300 0 0 {name=l13 lab=en}
N 1120 -300 1150 -300 {lab=vdd}
C {devices/lab_pin.sym} 1150 -300 0 1 {name=l14 lab=vdd}
T {minimum switch, en low
turns the pass device off} 1140 -250 0 0 0.2 0.2 {layer=8}
N 920 -100 1300 -100 {lab=vctl}
T {vctl and vgate are tied outside the cell,
so that the rail_loop bench can break the loop} 1140 -60 0 0 0.2 0.2 {layer=8}
N 1420 -600 1540 -600 {lab=vgate}
N 1580 -630 1580 -700 {lab=vdd}
N 1580 -570 1580 -500 {lab=vgm}
N 1580 -600 1610 -600 {lab=vdd}
C {devices/lab_pin.sym} 1610 -600 0 1 {name=l15 lab=vdd}
T {LVT pass device for about 0.6 mA,
the standard PMOS threshold leaves no room} 1600 -690 0 0 0.2 0.2 {layer=8}
N 1580 -500 2600 -500 {lab=vgm}
N 1660 -500 1660 -380 {lab=vgm}
N 1660 -320 1660 500 {lab=vss}
T {rail decap against the units'
class-AB supply current} 1680 -300 0 0 0.2 0.2 {layer=8}
N 1920 -330 1920 -500 {lab=vgm}
N 1920 -270 1920 270 {lab=vr}
N 1920 -300 1950 -300 {lab=vgm}
C {devices/lab_pin.sym} 1950 -300 0 1 {name=l16 lab=vgm}
N 1860 -300 1880 -300 {lab=vr}
N 1860 -300 1860 300 {lab=vr}
N 1860 300 1880 300 {lab=vr}
N 1860 0 1920 0 {lab=vr}
N 1920 0 1980 0 {lab=vr}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l17 lab=vr}
T {half sense replica, undecoupled
so the loop stays fast} 1940 -250 0 0 0.2 0.2 {layer=8}
N 1920 330 1920 500 {lab=vss}
N 1920 300 1950 300 {lab=vss}
C {devices/lab_pin.sym} 1950 300 0 1 {name=l18 lab=vss}
T {half sense replica} 1940 350 0 0 0.2 0.2 {layer=8}
N 2320 -330 2320 -500 {lab=vgm}
N 2320 -270 2320 270 {lab=vm}
N 2320 -300 2350 -300 {lab=vgm}
C {devices/lab_pin.sym} 2350 -300 0 1 {name=l19 lab=vgm}
N 2260 -300 2280 -300 {lab=vm}
N 2260 -300 2260 300 {lab=vm}
N 2260 300 2280 300 {lab=vm}
N 2260 0 2320 0 {lab=vm}
N 2320 0 2600 0 {lab=vm}
T {replica of the full unit,
input tied to output} 2340 -250 0 0 0.2 0.2 {layer=8}
N 2320 330 2320 500 {lab=vss}
N 2320 300 2350 300 {lab=vss}
C {devices/lab_pin.sym} 2350 300 0 1 {name=l20 lab=vss}
T {replica of the full unit} 2340 350 0 0 0.2 0.2 {layer=8}
N 2500 0 2500 270 {lab=vm}
N 2500 330 2500 500 {lab=vss}
T {vm decap equal to the state
cap, so kickback matches} 2520 350 0 0 0.2 0.2 {layer=8}
N 120 500 120 760 {lab=vss}
N 120 760 660 760 {lab=vss}
N 240 670 240 640 {lab=vr}
C {devices/lab_pin.sym} 240 640 0 0 {name=l21 lab=vr}
N 240 730 240 760 {lab=vss}
T {wiring} 220 780 0 0 0.16 0.16 {layer=8}
N 380 670 380 640 {lab=err}
C {devices/lab_pin.sym} 380 640 0 0 {name=l22 lab=err}
N 380 730 380 760 {lab=vss}
T {wiring} 360 780 0 0 0.16 0.16 {layer=8}
N 520 670 520 640 {lab=vctl}
C {devices/lab_pin.sym} 520 640 0 0 {name=l23 lab=vctl}
N 520 730 520 760 {lab=vss}
T {wiring} 500 780 0 0 0.16 0.16 {layer=8}
N 660 670 660 640 {lab=vgm}
C {devices/lab_pin.sym} 660 640 0 0 {name=l24 lab=vgm}
N 660 730 660 760 {lab=vss}
T {rail wiring} 640 780 0 0 0.16 0.16 {layer=8}
