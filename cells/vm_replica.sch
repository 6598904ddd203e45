v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mid-rail replica and the gm servo that sets the rail vgm
The loop sets vgm so that a half unit held one R1 drop below its trip sources twice the R1 current, so gc = 2/R1} 0 -1000 0 0 0.5 0.5 {}
T {servo replica and R1} 240 -880 0 0 0.35 0.35 {}
T {gm sense} 1100 -880 0 0 0.35 0.35 {}
T {error amplifier} 1740 -880 0 0 0.35 0.35 {}
T {pass device} 2980 -880 0 0 0.35 0.35 {}
T {vm replica} 3420 -880 0 0 0.35 0.35 {}
T {wire load estimates} 150 590 0 0 0.35 0.35 {}
T {Keep the device instances in this order in the file.
ngspice results move in the fourth digit when the element order of the netlist changes.} 0 880 0 0 0.2 0.2 {layer=8}
C {devices/iopin.sym} 0 -700 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 500 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 60 -200 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 60 300 0 0 {name=p4 lab=nbias}
C {devices/ipin.sym} 60 -120 0 0 {name=p5 lab=pbias}
C {devices/opin.sym} 3700 -500 0 0 {name=p6 lab=vgm}
C {devices/opin.sym} 3700 0 0 0 {name=p7 lab=vm}
C {devices/opin.sym} 2900 -100 0 0 {name=p8 lab=vctl}
C {devices/ipin.sym} 3000 -600 0 0 {name=p9 lab=vgate}
N 0 -700 3700 -700 {lab=vdd}
N 0 500 3700 500 {lab=vss}
N 60 -200 140 -200 {lab=en}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l1 lab=en}
N 60 -120 140 -120 {lab=pbias}
C {devices/lab_pin.sym} 140 -120 0 1 {name=l2 lab=pbias}
N 60 300 140 300 {lab=nbias}
C {devices/lab_pin.sym} 140 300 0 1 {name=l3 lab=nbias}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 300 0 0 {name=mn_rep L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -300 0 0 {name=mp_rep L=0.5 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3650 300 0 0 {name=c_vm W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=mn_sr L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=mp_sr L=0.5 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=mp_feed L=1 W=3.83 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=mn_feed L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=r_g[9:0] W=1.41 L=1.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=mn_gm L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=mp_gm L=0.5 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=mn_ref1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=mn_ref2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -600 0 0 {name=mp_tail L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -400 0 0 {name=mp_in1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 -400 0 0 {name=mp_in2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 300 0 0 {name=mn_d1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 300 0 0 {name=mn_d2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 300 0 0 {name=mn_out L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=mn_x L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -600 0 0 {name=mp_d L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -600 0 0 {name=mp_out L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2550 -550 0 0 {name=c_comp
W=18
L=18
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -600 0 0 {name=mp_off L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -600 0 0 {name=mp_pass L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3250 -350 0 0 {name=c_rail W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/capa.sym} 240 700 0 0 {name=cw_vr
m=1
value=3f}
C {devices/capa.sym} 380 700 0 0 {name=cw_sense
m=1
value=5f}
C {devices/capa.sym} 520 700 0 0 {name=cw_vctl
m=1
value=5f}
C {devices/capa.sym} 660 700 0 0 {name=cw_vgm
m=1
value=10f}
C {devices/capa.sym} 800 700 0 0 {name=cw_vn
m=1
value=3f}

N 320 -630 320 -700 {lab=vdd}
N 250 -600 280 -600 {lab=pbias}
C {devices/lab_pin.sym} 250 -600 0 0 {name=l4 lab=pbias}
N 320 -600 350 -600 {lab=vdd}
C {devices/lab_pin.sym} 350 -600 0 1 {name=l5 lab=vdd}
N 320 -570 320 -450 {lab=vr}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l6 lab=vr}
T {feeds R1 from the top, so the
replica carries no net current.
4.5% narrow, since a full pbias
unit at this drain carries 4.5%
more than mn_feed, and vr then
sat 1.3 mV above the trip} 340 -560 0 0 0.2 0.2 {layer=8}

N 520 -330 520 -400 {lab=vgm}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l7 lab=vgm}
N 520 -300 550 -300 {lab=vgm}
C {devices/lab_pin.sym} 550 -300 0 1 {name=l8 lab=vgm}
N 520 -270 520 270 {lab=vr}
N 460 -300 480 -300 {lab=vr}
N 460 300 480 300 {lab=vr}
N 460 -300 460 300 {lab=vr}
N 460 0 520 0 {lab=vr}
N 520 0 600 0 {lab=vr}
C {devices/lab_pin.sym} 600 0 0 1 {name=l9 lab=vr}
N 520 330 520 500 {lab=vss}
N 520 300 550 300 {lab=vss}
C {devices/lab_pin.sym} 550 300 0 1 {name=l10 lab=vss}
T {servo replica, a half unit
like the sense unit, so both
trip at the same voltage} 540 -250 0 0 0.2 0.2 {layer=8}

N 700 -30 700 -60 {lab=vr,g[8:0]}
C {devices/lab_pin.sym} 700 -60 0 0 {name=l11 lab=vr,g[8:0]}
N 700 30 700 60 {lab=g[8:0],vn}
C {devices/lab_pin.sym} 700 60 0 0 {name=l12 lab=g[8:0],vn}
N 680 0 650 0 {lab=vss}
C {devices/lab_pin.sym} 650 0 0 0 {name=l13 lab=vss}
T {R1, ten segments of the
RS segment, sets gc = 2/R1} 720 80 0 0 0.2 0.2 {layer=8}

N 920 270 920 200 {lab=vn}
C {devices/lab_pin.sym} 920 200 0 0 {name=l14 lab=vn}
N 850 300 880 300 {lab=nbias}
C {devices/lab_pin.sym} 850 300 0 0 {name=l15 lab=nbias}
N 920 330 920 500 {lab=vss}
N 920 300 950 300 {lab=vss}
C {devices/lab_pin.sym} 950 300 0 1 {name=l16 lab=vss}
T {one nbias unit
sinks the R1 current} 940 350 0 0 0.2 0.2 {layer=8}

N 1220 -330 1220 -400 {lab=vgm}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l17 lab=vgm}
N 1220 -300 1250 -300 {lab=vgm}
C {devices/lab_pin.sym} 1250 -300 0 1 {name=l18 lab=vgm}
N 1220 -270 1220 270 {lab=sense}
N 1160 -300 1180 -300 {lab=vn}
N 1160 300 1180 300 {lab=vn}
N 1160 -300 1160 300 {lab=vn}
N 1100 0 1160 0 {lab=vn}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l19 lab=vn}
N 1220 330 1220 500 {lab=vss}
N 1220 300 1250 300 {lab=vss}
C {devices/lab_pin.sym} 1250 300 0 1 {name=l20 lab=vss}
T {half unit of the copies' size,
one R1 drop below its trip, so
it sources gc times that drop} 1240 -250 0 0 0.2 0.2 {layer=8}

N 1220 0 1620 0 {lab=sense}
N 1420 0 1420 270 {lab=sense}
N 1620 0 1620 270 {lab=sense}
N 1620 0 1620 -60 {lab=sense}
C {devices/lab_pin.sym} 1620 -60 0 0 {name=l21 lab=sense}
N 1350 300 1380 300 {lab=nbias}
C {devices/lab_pin.sym} 1350 300 0 0 {name=l22 lab=nbias}
N 1420 330 1420 500 {lab=vss}
N 1420 300 1450 300 {lab=vss}
C {devices/lab_pin.sym} 1450 300 0 1 {name=l23 lab=vss}
N 1550 300 1580 300 {lab=nbias}
C {devices/lab_pin.sym} 1550 300 0 0 {name=l24 lab=nbias}
N 1620 330 1620 500 {lab=vss}
N 1620 300 1650 300 {lab=vss}
C {devices/lab_pin.sym} 1650 300 0 1 {name=l25 lab=vss}
T {two nbias units, twice
the R1 current} 1440 350 0 0 0.2 0.2 {layer=8}

N 2120 -630 2120 -700 {lab=vdd}
N 2050 -600 2080 -600 {lab=pbias}
C {devices/lab_pin.sym} 2050 -600 0 0 {name=l26 lab=pbias}
N 2120 -600 2150 -600 {lab=vdd}
C {devices/lab_pin.sym} 2150 -600 0 1 {name=l27 lab=vdd}
N 2120 -570 2120 -500 {lab=tail}
N 2000 -500 2240 -500 {lab=tail}
N 2240 -500 2280 -500 {lab=tail}
C {devices/lab_pin.sym} 2280 -500 0 1 {name=l53 lab=tail}
T {one pbias unit} 2140 -560 0 0 0.2 0.2 {layer=8}

N 2000 -430 2000 -500 {lab=tail}
N 1930 -400 1960 -400 {lab=vr}
C {devices/lab_pin.sym} 1930 -400 0 0 {name=l28 lab=vr}
N 2000 -400 2030 -400 {lab=vdd}
C {devices/lab_pin.sym} 2030 -400 0 1 {name=l29 lab=vdd}
N 2000 -370 2000 270 {lab=d1}
N 2240 -430 2240 -500 {lab=tail}
N 2170 -400 2200 -400 {lab=sense}
C {devices/lab_pin.sym} 2170 -400 0 0 {name=l30 lab=sense}
N 2240 -400 2270 -400 {lab=vdd}
C {devices/lab_pin.sym} 2270 -400 0 1 {name=l31 lab=vdd}
N 2240 -370 2240 270 {lab=d2}
T {long pair, its low gm
keeps the loop's unity
gain near 15 MHz} 2260 -330 0 0 0.2 0.2 {layer=8}

N 1940 300 1960 300 {lab=d1}
N 1940 300 1940 200 {lab=d1}
N 1940 200 2000 200 {lab=d1}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l54 lab=d1}
N 2000 330 2000 500 {lab=vss}
N 2000 300 2030 300 {lab=vss}
C {devices/lab_pin.sym} 2030 300 0 1 {name=l32 lab=vss}
N 2180 300 2200 300 {lab=d2}
N 2180 300 2180 200 {lab=d2}
N 2180 200 2240 200 {lab=d2}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l55 lab=d2}
N 2240 330 2240 500 {lab=vss}
N 2240 300 2270 300 {lab=vss}
C {devices/lab_pin.sym} 2270 300 0 1 {name=l33 lab=vss}

N 1750 300 1780 300 {lab=d1}
C {devices/lab_pin.sym} 1750 300 0 0 {name=l34 lab=d1}
N 1820 270 1820 200 {lab=pm}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l35 lab=pm}
N 1820 330 1820 500 {lab=vss}
N 1820 300 1850 300 {lab=vss}
C {devices/lab_pin.sym} 1850 300 0 1 {name=l36 lab=vss}
N 1820 -630 1820 -700 {lab=vdd}
N 1820 -600 1850 -600 {lab=vdd}
C {devices/lab_pin.sym} 1850 -600 0 1 {name=l37 lab=vdd}
N 1820 -570 1820 -450 {lab=pm}
N 1760 -600 1780 -600 {lab=pm}
N 1760 -600 1760 -520 {lab=pm}
N 1760 -520 1820 -520 {lab=pm}
C {devices/lab_pin.sym} 1820 -450 0 0 {name=l38 lab=pm}
T {turns the vr side's
current around} 1700 350 0 0 0.2 0.2 {layer=8}

N 2420 -630 2420 -700 {lab=vdd}
N 2350 -600 2380 -600 {lab=pm}
C {devices/lab_pin.sym} 2350 -600 0 0 {name=l39 lab=pm}
N 2420 -600 2450 -600 {lab=vdd}
C {devices/lab_pin.sym} 2450 -600 0 1 {name=l40 lab=vdd}
N 2420 -570 2420 -100 {lab=vctl}
N 2420 -100 2420 270 {lab=vctl}
N 2350 300 2380 300 {lab=d2}
C {devices/lab_pin.sym} 2350 300 0 0 {name=l41 lab=d2}
N 2420 330 2420 500 {lab=vss}
N 2420 300 2450 300 {lab=vss}
C {devices/lab_pin.sym} 2450 300 0 1 {name=l42 lab=vss}
T {output swings from
ground to near vdd} 2440 350 0 0 0.2 0.2 {layer=8}

N 2550 -580 2550 -620 {lab=vgm}
C {devices/lab_pin.sym} 2550 -620 0 0 {name=l56 lab=vgm}
N 2550 -520 2550 -100 {lab=vctl}
N 2420 -100 2550 -100 {lab=vctl}
T {Miller cap,
rail to pass
gate, sets the
dominant pole} 2570 -450 0 0 0.2 0.2 {layer=8}

N 2720 -630 2720 -700 {lab=vdd}
N 2650 -600 2680 -600 {lab=en}
C {devices/lab_pin.sym} 2650 -600 0 0 {name=l43 lab=en}
N 2720 -600 2750 -600 {lab=vdd}
C {devices/lab_pin.sym} 2750 -600 0 1 {name=l44 lab=vdd}
N 2720 -570 2720 -100 {lab=vctl}
N 2550 -100 2720 -100 {lab=vctl}
N 2720 -100 2900 -100 {lab=vctl}
T {minimum switch, en low
turns the pass device off} 2740 -520 0 0 0.2 0.2 {layer=8}
T {vctl and vgate are tied outside the cell,
so that the rail_loop bench can break the loop} 2600 -60 0 0 0.2 0.2 {layer=8}

N 3000 -600 3080 -600 {lab=vgate}
N 3120 -630 3120 -700 {lab=vdd}
N 3120 -600 3150 -600 {lab=vdd}
C {devices/lab_pin.sym} 3150 -600 0 1 {name=l45 lab=vdd}
N 3120 -570 3120 -500 {lab=vgm}
N 3120 -500 3700 -500 {lab=vgm}
T {LVT pass device for about 0.6 mA,
the standard PMOS threshold leaves no room} 3140 -690 0 0 0.2 0.2 {layer=8}
N 3250 -500 3250 -380 {lab=vgm}
N 3250 -320 3250 500 {lab=vss}
T {rail decap against the units'
class-AB supply current} 3270 -300 0 0 0.2 0.2 {layer=8}

N 3520 -330 3520 -500 {lab=vgm}
N 3520 -300 3550 -300 {lab=vgm}
C {devices/lab_pin.sym} 3550 -300 0 1 {name=l46 lab=vgm}
N 3520 -270 3520 270 {lab=vm}
N 3460 -300 3480 -300 {lab=vm}
N 3460 300 3480 300 {lab=vm}
N 3460 -300 3460 300 {lab=vm}
N 3460 0 3520 0 {lab=vm}
N 3520 0 3700 0 {lab=vm}
N 3520 330 3520 500 {lab=vss}
N 3520 300 3550 300 {lab=vss}
C {devices/lab_pin.sym} 3550 300 0 1 {name=l47 lab=vss}
T {replica of the full unit,
input tied to output} 3540 -250 0 0 0.2 0.2 {layer=8}
N 3650 0 3650 270 {lab=vm}
N 3650 330 3650 500 {lab=vss}
T {vm decap equal to the state
cap, so kickback matches} 3670 350 0 0 0.2 0.2 {layer=8}

N 120 500 120 760 {lab=vss}
N 120 760 800 760 {lab=vss}
N 240 670 240 640 {lab=vr}
C {devices/lab_pin.sym} 240 640 0 0 {name=l48 lab=vr}
N 240 730 240 760 {lab=vss}
N 380 670 380 640 {lab=sense}
C {devices/lab_pin.sym} 380 640 0 0 {name=l49 lab=sense}
N 380 730 380 760 {lab=vss}
N 520 670 520 640 {lab=vctl}
C {devices/lab_pin.sym} 520 640 0 0 {name=l50 lab=vctl}
N 520 730 520 760 {lab=vss}
N 660 670 660 640 {lab=vgm}
C {devices/lab_pin.sym} 660 640 0 0 {name=l51 lab=vgm}
N 660 730 660 760 {lab=vss}
N 800 670 800 640 {lab=vn}
C {devices/lab_pin.sym} 800 640 0 0 {name=l52 lab=vn}
N 800 730 800 760 {lab=vss}
T {wiring} 220 780 0 0 0.16 0.16 {layer=8}
T {wiring} 360 780 0 0 0.16 0.16 {layer=8}
T {wiring} 500 780 0 0 0.16 0.16 {layer=8}
T {rail wiring} 640 780 0 0 0.16 0.16 {layer=8}
T {wiring} 780 780 0 0 0.16 0.16 {layer=8}
