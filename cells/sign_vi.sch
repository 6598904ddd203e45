v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sign path: an inverter chain from x into a current bridge, +Is sgn x out of sp and -Is sgn x out of sn} -400 -1000 0 0 0.3 0.3 {}
T {Sign inverter and drive} -40 -820 0 0 0.3 0.3 {}
T {Bridge} 1880 -820 0 0 0.3 0.3 {}
T {Bias from pref} 2580 -820 0 0 0.3 0.3 {}
T {full unit on vgm, as the vm replica,
so the trip tracks vm} 40 -460 0 0 0.2 0.2 {layer=8}
T {mp_tail sources Is into whichever side its switch opens, mn_tail sinks Is from the other side, so
sp and sn swing between +Is and -Is and Delta is mp_tail against mn_tail only. Both are mirrored
inside the cell from one branch (mp_source, mn_diode, mn_copy, mp_diode), whose devices they match.
The reference's own small devices then set Is but not Delta. nref is not used.} 1880 760 0 0 0.2 0.2 {layer=8}
T {The replica switches put each diode at the drain voltage of the device it mirrors into,
so the ratios hold at every corner.} 2580 640 0 0 0.2 0.2 {layer=8}
C {devices/iopin.sym} -400 -900 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -860 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -820 0 1 {name=p3 lab=vgm}
C {devices/ipin.sym} -400 -740 0 0 {name=p4 lab=nref}
C {devices/ipin.sym} -400 -700 0 0 {name=p5 lab=pref}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=x}
C {devices/opin.sym} 2400 -100 0 0 {name=p7 lab=sn}
C {devices/opin.sym} 2400 -60 0 0 {name=p8 lab=sp}
N -400 -900 -340 -900 {lab=vdd}
N -400 -860 -340 -860 {lab=vss}
N -400 -820 -340 -820 {lab=vgm}
N -400 -740 -340 -740 {lab=nref}
N -400 -700 -340 -700 {lab=pref}
N -400 0 -340 0 {lab=x}
N 2340 -100 2400 -100 {lab=sn}
N 2340 -60 2400 -60 {lab=sp}
C {devices/lab_pin.sym} -340 -900 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -340 -860 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -340 -820 0 1 {name=l3 sig_type=std_logic lab=vgm}
C {devices/lab_pin.sym} -340 -740 0 1 {name=l4 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} -340 -700 0 1 {name=l5 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} -340 0 0 1 {name=l6 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2340 -100 0 0 {name=l7 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2340 -60 0 0 {name=l8 sig_type=std_logic lab=sp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=mp_in L=0.5 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -330 20 -360 {lab=vgm}
N 20 -270 20 -240 {lab=s1}
N -20 -300 -60 -300 {lab=x}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l10 sig_type=std_logic lab=vgm}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l11 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l12 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l13 sig_type=std_logic lab=vgm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=mn_in L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 170 20 140 {lab=s1}
N 20 230 20 260 {lab=vss}
N -20 200 -60 200 {lab=x}
C {devices/lab_pin.sym} 20 140 0 0 {name=l14 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 20 260 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 200 0 0 {name=l16 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 200 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=mp_s2 L=0.5 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 320 -330 320 -360 {lab=vgm}
N 320 -270 320 -240 {lab=s2}
N 280 -300 240 -300 {lab=s1}
C {devices/lab_pin.sym} 320 -360 0 0 {name=l200 sig_type=std_logic lab=vgm}
C {devices/lab_pin.sym} 320 -240 0 0 {name=l201 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l202 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l203 sig_type=std_logic lab=vgm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=mn_s2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 320 170 320 140 {lab=s2}
N 320 230 320 260 {lab=vss}
N 280 200 240 200 {lab=s1}
C {devices/lab_pin.sym} 320 140 0 0 {name=l204 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 320 260 0 0 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 200 0 0 {name=l206 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 320 200 0 1 {name=l207 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=mp_r1 L=0.5 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 620 -330 620 -360 {lab=vgm}
N 620 -270 620 -240 {lab=r1}
N 580 -300 540 -300 {lab=s1}
C {devices/lab_pin.sym} 620 -360 0 0 {name=l208 sig_type=std_logic lab=vgm}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l209 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l210 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l211 sig_type=std_logic lab=vgm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=mn_r1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 620 170 620 140 {lab=r1}
N 620 230 620 260 {lab=vss}
N 580 200 540 200 {lab=s1}
C {devices/lab_pin.sym} 620 140 0 0 {name=l212 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 620 260 0 0 {name=l213 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 200 0 0 {name=l214 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 620 200 0 1 {name=l215 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=mp_r2 L=0.5 W=1.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 920 -330 920 -360 {lab=vgm}
N 920 -270 920 -240 {lab=r2}
N 880 -300 840 -300 {lab=r1}
C {devices/lab_pin.sym} 920 -360 0 0 {name=l216 sig_type=std_logic lab=vgm}
C {devices/lab_pin.sym} 920 -240 0 0 {name=l217 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 840 -300 0 0 {name=l218 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l219 sig_type=std_logic lab=vgm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=mn_r2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 920 170 920 140 {lab=r2}
N 920 230 920 260 {lab=vss}
N 880 200 840 200 {lab=r1}
C {devices/lab_pin.sym} 920 140 0 0 {name=l220 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 920 260 0 0 {name=l221 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 200 0 0 {name=l222 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 920 200 0 1 {name=l223 sig_type=std_logic lab=vss}
T {quarter-unit NMOS, a third of
the PMOS: s1 to s2 trips low} 300 300 0 0 0.2 0.2 {layer=8}
T {quarter unit, then a half-unit NMOS
under half its PMOS: r2 falls before s2
rises and the other way round, so one
side of the bridge always conducts} 600 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 -600 0 0 {name=mp_tail L=8 W=42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2070 -630 2070 -660 {lab=vdd}
N 2070 -570 2070 -540 {lab=ptail}
N 2030 -600 1990 -600 {lab=pbias}
C {devices/lab_pin.sym} 2070 -660 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2070 -540 0 0 {name=l71 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 1990 -600 0 0 {name=l72 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2070 -600 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {336 um2, Is} 2110 -660 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -300 0 0 {name=mp_sp L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1920 -330 1920 -360 {lab=ptail}
N 1920 -270 1920 -240 {lab=sp}
N 1880 -300 1840 -300 {lab=r2}
C {devices/lab_pin.sym} 1920 -360 0 0 {name=l80 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 1920 -240 0 0 {name=l81 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1840 -300 0 0 {name=l82 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -300 0 0 {name=mp_sn L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2220 -330 2220 -360 {lab=ptail}
N 2220 -270 2220 -240 {lab=sn}
N 2180 -300 2140 -300 {lab=s2}
C {devices/lab_pin.sym} 2220 -360 0 0 {name=l84 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 2220 -240 0 0 {name=l85 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2140 -300 0 0 {name=l86 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 200 0 0 {name=mn_sp L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1920 170 1920 140 {lab=sp}
N 1920 230 1920 260 {lab=ntail}
N 1880 200 1840 200 {lab=r2}
C {devices/lab_pin.sym} 1920 140 0 0 {name=l90 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1920 260 0 0 {name=l91 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l92 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 200 0 0 {name=mn_sn L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2220 170 2220 140 {lab=sn}
N 2220 230 2220 260 {lab=ntail}
N 2180 200 2140 200 {lab=s2}
C {devices/lab_pin.sym} 2220 140 0 0 {name=l94 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2220 260 0 0 {name=l95 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l96 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2050 500 0 0 {name=mn_tail L=8 W=19 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2070 470 2070 440 {lab=ntail}
N 2070 530 2070 560 {lab=vss}
N 2030 500 1990 500 {lab=nbias}
C {devices/lab_pin.sym} 2070 440 0 0 {name=l100 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 2070 560 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1990 500 0 0 {name=l102 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2070 500 0 1 {name=l103 sig_type=std_logic lab=vss}
T {152 um2, Is} 2110 560 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -600 0 0 {name=mp_source L=1 W=12.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2620 -630 2620 -660 {lab=vdd}
N 2620 -570 2620 -540 {lab=nbias}
N 2580 -600 2540 -600 {lab=pref}
C {devices/lab_pin.sym} 2620 -660 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 -540 0 0 {name=l111 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2540 -600 0 0 {name=l112 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 2620 -600 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {three reference units and 6%,
for Is of 32.6 uA at tt} 2660 -700 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 200 0 0 {name=mn_replica_diode L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2620 170 2620 140 {lab=nbias}
N 2620 230 2620 260 {lab=ndiode}
N 2580 200 2540 200 {lab=vgm}
C {devices/lab_pin.sym} 2620 140 0 0 {name=l120 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2620 260 0 0 {name=l121 sig_type=std_logic lab=ndiode}
C {devices/lab_pin.sym} 2540 200 0 0 {name=l122 sig_type=std_logic lab=vgm}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 500 0 0 {name=mn_diode L=8 W=19 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2620 470 2620 440 {lab=ndiode}
N 2620 530 2620 560 {lab=vss}
N 2580 500 2540 500 {lab=nbias}
C {devices/lab_pin.sym} 2620 440 0 0 {name=l124 sig_type=std_logic lab=ndiode}
C {devices/lab_pin.sym} 2620 560 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 500 0 0 {name=l126 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2620 500 0 1 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 200 0 0 {name=mn_replica_copy L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2920 170 2920 140 {lab=pbias}
N 2920 230 2920 260 {lab=ncopy}
N 2880 200 2840 200 {lab=vgm}
C {devices/lab_pin.sym} 2920 140 0 0 {name=l130 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2920 260 0 0 {name=l131 sig_type=std_logic lab=ncopy}
C {devices/lab_pin.sym} 2840 200 0 0 {name=l132 sig_type=std_logic lab=vgm}
C {devices/lab_pin.sym} 2920 200 0 1 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 500 0 0 {name=mn_copy L=8 W=19 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2920 470 2920 440 {lab=ncopy}
N 2920 530 2920 560 {lab=vss}
N 2880 500 2840 500 {lab=nbias}
C {devices/lab_pin.sym} 2920 440 0 0 {name=l134 sig_type=std_logic lab=ncopy}
C {devices/lab_pin.sym} 2920 560 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2840 500 0 0 {name=l136 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2920 500 0 1 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -600 0 0 {name=mp_diode L=8 W=42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2920 -630 2920 -660 {lab=vdd}
N 2920 -570 2920 -540 {lab=pdiode}
N 2880 -600 2840 -600 {lab=pbias}
C {devices/lab_pin.sym} 2920 -660 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 -540 0 0 {name=l141 sig_type=std_logic lab=pdiode}
C {devices/lab_pin.sym} 2840 -600 0 0 {name=l142 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2920 -600 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -300 0 0 {name=mp_replica L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2920 -330 2920 -360 {lab=pdiode}
N 2920 -270 2920 -240 {lab=pbias}
N 2880 -300 2840 -300 {lab=vss}
C {devices/lab_pin.sym} 2920 -360 0 0 {name=l144 sig_type=std_logic lab=pdiode}
C {devices/lab_pin.sym} 2920 -240 0 0 {name=l145 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2840 -300 0 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 -300 0 1 {name=l147 sig_type=std_logic lab=vdd}
