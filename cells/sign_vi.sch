v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sign inverter and current-steering V-to-I, sn = -Is sgn x into vs and its twin sp = +Is sgn x into vm} -300 -820 0 0 0.3 0.3 {}
T {Sign inverter} -40 -740 0 0 0.3 0.3 {}
T {Steering drive} 280 -740 0 0 0.3 0.3 {}
T {Tail and steering pair} 1300 -740 0 0 0.3 0.3 {}
T {The two drives overlap low through the transition: r2 has fallen before s2 rises, and s2 has fallen
before r2 rises. One side of the pair then always conducts, the tail stays near 0.9 V and its mirror
saturated, so sn + sp stays at zero through the transition. A drive that is high on both sides at once
lifts the tail to 1.4 V, where the mirror loses up to a fifth of 2 Is.} 280 500 0 0 0.2 0.2 {layer=8}
C {devices/iopin.sym} -300 -640 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 440 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -440 0 1 {name=p3 lab=vgm}
C {devices/iopin.sym} -300 320 0 1 {name=p4 lab=nref}
C {devices/iopin.sym} -300 -560 0 1 {name=p5 lab=pref}
C {devices/iopin.sym} -300 0 0 1 {name=p6 lab=x}
C {devices/iopin.sym} 2200 -100 0 0 {name=p7 lab=sn}
C {devices/iopin.sym} 2200 100 0 0 {name=p8 lab=sp}
N -300 -640 1240 -640 {lab=vdd}
N 1240 -640 1400 -640 {lab=vdd}
N 1400 -640 1560 -640 {lab=vdd}
N 1560 -640 1720 -640 {lab=vdd}
N 1720 -640 1880 -640 {lab=vdd}
N 1880 -640 2040 -640 {lab=vdd}
N -300 -440 20 -440 {lab=vgm}
N 20 -440 340 -440 {lab=vgm}
N 340 -440 660 -440 {lab=vgm}
N 660 -440 980 -440 {lab=vgm}
N -300 440 20 440 {lab=vss}
N 20 440 340 440 {lab=vss}
N 340 440 660 440 {lab=vss}
N 660 440 980 440 {lab=vss}
N 980 440 1240 440 {lab=vss}
N 1240 440 1380 440 {lab=vss}
N 1380 440 1520 440 {lab=vss}
N 1520 440 1720 440 {lab=vss}
N 1720 440 1860 440 {lab=vss}
N 1860 440 2000 440 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=mn_s1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=mp_s1 L=0.5 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l1 sig_type=std_logic lab=vgm}
C {devices/lab_pin.sym} 20 200 0 1 {name=l2 sig_type=std_logic lab=vss}
N -300 0 -20 0 {lab=x}
N -20 -300 -20 0 {lab=x}
N -20 0 -20 200 {lab=x}
N 20 -440 20 -330 {lab=vgm}
N 20 -270 20 0 {lab=s1}
N 20 0 20 170 {lab=s1}
N 20 230 20 440 {lab=vss}
N 20 0 160 0 {lab=s1}
N 160 0 300 0 {lab=s1}
C {devices/lab_pin.sym} 160 0 0 0 {name=l3 sig_type=std_logic lab=s1}
T {replica unit on vgm,
so the trip tracks vm} 40 -380 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 200 0 0 {name=mn_s2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -300 0 0 {name=mp_s2 L=0.5 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l4 sig_type=std_logic lab=vgm}
C {devices/lab_pin.sym} 340 200 0 1 {name=l5 sig_type=std_logic lab=vss}
N 300 -300 300 0 {lab=s1}
N 300 0 300 200 {lab=s1}
N 340 -440 340 -330 {lab=vgm}
N 340 -270 340 0 {lab=s2}
N 340 0 340 170 {lab=s2}
N 340 230 340 440 {lab=vss}
N 340 0 440 0 {lab=s2}
C {devices/lab_pin.sym} 440 0 0 1 {name=l6 sig_type=std_logic lab=s2}
T {quarter-unit NMOS, a third of
its PMOS: s2 falls fast, rises
slowly and trips below r1} 360 -240 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 200 0 0 {name=mn_r1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -300 0 0 {name=mp_r1 L=0.5 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l7 sig_type=std_logic lab=vgm}
C {devices/lab_pin.sym} 660 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 0 0 0 {name=l9 sig_type=std_logic lab=s1}
N 560 0 620 0 {lab=s1}
N 620 -300 620 0 {lab=s1}
N 620 0 620 200 {lab=s1}
N 660 -440 660 -330 {lab=vgm}
N 660 -270 660 0 {lab=r1}
N 660 0 660 170 {lab=r1}
N 660 230 660 440 {lab=vss}
N 660 0 800 0 {lab=r1}
N 800 0 940 0 {lab=r1}
C {devices/lab_pin.sym} 800 0 0 0 {name=l10 sig_type=std_logic lab=r1}
T {quarter unit, so it trips
near vm, above s2's stage} 680 -240 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 200 0 0 {name=mn_r2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -300 0 0 {name=mp_r2 L=0.5 W=1.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l11 sig_type=std_logic lab=vgm}
C {devices/lab_pin.sym} 980 200 0 1 {name=l12 sig_type=std_logic lab=vss}
N 940 -300 940 0 {lab=r1}
N 940 0 940 200 {lab=r1}
N 980 -440 980 -330 {lab=vgm}
N 980 -270 980 0 {lab=r2}
N 980 0 980 170 {lab=r2}
N 980 230 980 440 {lab=vss}
N 980 0 1080 0 {lab=r2}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l13 sig_type=std_logic lab=r2}
T {half-unit NMOS, half the PMOS:
r2 falls fast and rises slowly} 1000 -240 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -540 0 0 {name=mp_tail1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -540 0 0 {name=mp_tail2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -540 0 0 {name=mp_tail3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -540 0 0 {name=mp_tail4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -540 0 0 {name=mp_tail5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 -540 0 0 {name=mp_tail6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 -540 0 0 {name=l14 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1360 -540 0 0 {name=l15 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1520 -540 0 0 {name=l16 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1680 -540 0 0 {name=l17 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1840 -540 0 0 {name=l18 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 2000 -540 0 0 {name=l19 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1240 -540 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -540 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 -540 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -540 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -540 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 -540 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 1240 -640 1240 -570 {lab=vdd}
N 1400 -640 1400 -570 {lab=vdd}
N 1560 -640 1560 -570 {lab=vdd}
N 1720 -640 1720 -570 {lab=vdd}
N 1880 -640 1880 -570 {lab=vdd}
N 2040 -640 2040 -570 {lab=vdd}
N 1240 -510 1240 -460 {lab=tail}
N 1400 -510 1400 -460 {lab=tail}
N 1560 -510 1560 -460 {lab=tail}
N 1720 -510 1720 -460 {lab=tail}
N 1880 -510 1880 -460 {lab=tail}
N 2040 -510 2040 -460 {lab=tail}
N 1240 -460 1400 -460 {lab=tail}
N 1400 -460 1560 -460 {lab=tail}
N 1560 -460 1620 -460 {lab=tail}
N 1620 -460 1720 -460 {lab=tail}
N 1720 -460 1880 -460 {lab=tail}
N 1880 -460 2040 -460 {lab=tail}
T {six pref units give 2 Is, so Vu holds with temperature} 2100 -600 0 0 0.2 0.2 {layer=8}
N 1620 -460 1620 -380 {lab=tail}
N 1520 -380 1620 -380 {lab=tail}
N 1620 -380 1720 -380 {lab=tail}
N 1520 -380 1520 -330 {lab=tail}
N 1720 -380 1720 -330 {lab=tail}
C {devices/lab_pin.sym} 1620 -380 0 0 {name=l26 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=mp_steer L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l27 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {steers 2 Is into sn
while x is below its trip} 1300 -220 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -300 0 1 {name=mp_ref L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1760 -300 0 1 {name=l29 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {wide pair, so the tail sits
near 0.9 V with one side on} 1780 -220 0 0 0.2 0.2 {layer=8}
N 1520 -270 1520 100 {lab=sn}
N 1720 -270 1720 100 {lab=sp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 200 0 0 {name=mn_sink1 L=1 W=1.97 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 200 0 0 {name=mn_sink2 L=1 W=1.97 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=mn_sink3 L=1 W=1.97 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 200 0 0 {name=mn_sink4 L=1 W=1.97 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 200 0 0 {name=mn_sink5 L=1 W=1.97 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 200 0 0 {name=mn_sink6 L=1 W=1.97 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l31 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l32 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l33 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l34 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l35 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1960 200 0 0 {name=l36 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1240 200 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 200 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 200 0 1 {name=l42 sig_type=std_logic lab=vss}
N 1240 100 1380 100 {lab=sn}
N 1380 100 1520 100 {lab=sn}
N 1240 100 1240 170 {lab=sn}
N 1380 100 1380 170 {lab=sn}
N 1520 100 1520 170 {lab=sn}
N 1720 100 1860 100 {lab=sp}
N 1860 100 2000 100 {lab=sp}
N 2000 100 2200 100 {lab=sp}
N 1720 100 1720 170 {lab=sp}
N 1860 100 1860 170 {lab=sp}
N 2000 100 2000 170 {lab=sp}
C {devices/lab_pin.sym} 1240 100 0 0 {name=l43 sig_type=std_logic lab=sn}
N 1240 230 1240 440 {lab=vss}
N 1380 230 1380 440 {lab=vss}
N 1520 230 1520 440 {lab=vss}
N 1720 230 1720 440 {lab=vss}
N 1860 230 1860 440 {lab=vss}
N 2000 230 2000 440 {lab=vss}
T {Is out of each side: three nref units 4% narrow,
since the reference's NMOS unit carries 4% more than its PMOS unit} 1260 300 0 0 0.2 0.2 {layer=8}
