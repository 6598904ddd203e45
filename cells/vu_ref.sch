v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bandgap current reference for the sign current, one pfet_01v8_lvt W 4 L 1 unit on pref and one nfet_01v8_lvt W 2 L 1 unit on nref each carry I_u} -1000 -720 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1000 -520 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1000 460 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1000 0 0 0 {name=p3 lab=en}
C {devices/opin.sym} 1600 -160 0 0 {name=p4 lab=pref}
C {devices/opin.sym} 1860 40 0 0 {name=p5 lab=nref}
N -1000 -520 1700 -520 {lab=vdd}
N -1000 460 1800 460 {lab=vss}

T {Enable} -960 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 -80 0 0 {name=mp_inv L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -900 80 0 0 {name=mn_inv L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 -80 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -880 80 0 1 {name=l2 sig_type=std_logic lab=vss}
N -1000 0 -920 0 {lab=en}
N -920 -80 -920 0 {lab=en}
N -920 0 -920 80 {lab=en}
N -880 -110 -880 -520 {lab=vdd}
N -880 110 -880 460 {lab=vss}
N -880 -50 -880 0 {lab=enb}
N -880 0 -880 50 {lab=enb}
N -880 0 -800 0 {lab=enb}
C {devices/lab_pin.sym} -800 0 0 1 {name=l3 sig_type=std_logic lab=enb}
T {minimum inverter} -840 -140 0 0 0.2 0.2 {layer=8}

T {Start-up} -680 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -640 -200 0 0 {name=mp_start_load L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -660 -200 0 0 {name=l4 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -620 -200 0 1 {name=l5 sig_type=std_logic lab=vdd}
N -620 -230 -620 -520 {lab=vdd}
N -620 -170 -620 0 {lab=start}
T {1 to 2 uA pull-up, long LVT
since long SVT stops at ss} -580 -260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} -640 160 0 0 {name=mn_start_clear L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -660 160 0 0 {name=l6 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -620 160 0 1 {name=l7 sig_type=std_logic lab=vss}
N -620 0 -620 130 {lab=start}
N -620 190 -620 460 {lab=vss}
T {minimum, holds
start low while off} -700 250 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 160 0 0 {name=mn_start_sense L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -520 160 0 0 {name=l8 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} -480 160 0 1 {name=l9 sig_type=std_logic lab=vss}
N -480 130 -480 0 {lab=start}
N -480 190 -480 460 {lab=vss}
T {LVT like the amplifier inputs,
so start falls once na turns them on} -540 320 0 0 0.2 0.2 {layer=8}
N -620 0 -480 0 {lab=start}
N -480 0 -380 0 {lab=start}
C {devices/lab_pin.sym} -620 0 0 0 {name=l10 sig_type=std_logic lab=start}
C {sky130_fd_pr/nfet_01v8.sym} -360 0 0 0 {name=mn_kick L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 -80 0 1 {name=l11 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} -340 0 0 1 {name=l12 sig_type=std_logic lab=vss}
N -340 -30 -340 -80 {lab=pref}
N -340 30 -340 460 {lab=vss}
T {pulls pref down until na turns the amplifier on,
L 1 trades a 3x overshoot against a 90 ns start} -320 60 0 0 0.2 0.2 {layer=8}

T {Bipolar core} -60 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=mp_a L=1 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l13 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l14 sig_type=std_logic lab=vdd}
N 20 -330 20 -520 {lab=vdd}
N 20 -270 20 -100 {lab=na}
N 20 -100 20 130 {lab=na}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l15 sig_type=std_logic lab=na}
T {unit 5% wide: with the diodes off,
na sits above nb and the loop climbs} 60 -360 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 0 160 0 0 {name=q_a model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -20 160 0 0 {name=l16 sig_type=std_logic lab=vss}
N 20 190 20 460 {lab=vss}
T {centre of a 3 x 3 array} -140 220 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 60 0 0 {name=r_1a[191:0] W=1.41 L=1.45 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 30 0 0 {name=l17 sig_type=std_logic lab=na,r1a[190:0]}
C {devices/lab_pin.sym} 200 90 0 0 {name=l18 sig_type=std_logic lab=r1a[190:0],vss}
C {devices/lab_pin.sym} 180 60 0 0 {name=l19 sig_type=std_logic lab=vss}
T {R1, 192 segments in series:
V_BE over R1 is about half of I_u} 180 120 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=mp_b L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l20 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 520 -330 520 -520 {lab=vdd}
N 520 -270 520 -200 {lab=nb}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l22 sig_type=std_logic lab=nb}
T {pref unit, the copy
the users repeat} 560 -260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 520 -130 0 0 {name=r_0[18:0] W=1.41 L=1.45 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -160 0 0 {name=l23 sig_type=std_logic lab=nb,r0[17:0]}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l24 sig_type=std_logic lab=r0[17:0],ne}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l25 sig_type=std_logic lab=vss}
T {R0, 19 segments: (kT/q) ln 8 over R0
cancels the V_BE slope} 545 -85 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 500 40 0 0 {name=q_b[7:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 40 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l27 sig_type=std_logic lab=ne}
N 520 -40 520 10 {lab=ne}
N 520 70 520 460 {lab=vss}
T {eight around q_a} 540 90 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 900 -100 0 0 {name=r_1b[191:0] W=1.41 L=1.45 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l28 sig_type=std_logic lab=nb,r1b[190:0]}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l29 sig_type=std_logic lab=r1b[190:0],vss}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l30 sig_type=std_logic lab=vss}
T {equal to R1} 920 -40 0 0 0.2 0.2 {layer=8}

T {Amplifier} 1060 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=mp_ld L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 1120 -330 1120 -520 {lab=vdd}
N 1120 -270 1120 -240 {lab=md}
N 1080 -300 1080 -240 {lab=md}
N 1080 -240 1120 -240 {lab=md}
N 1120 -240 1280 -240 {lab=md}
N 1280 -240 1280 -300 {lab=md}
N 1120 -240 1120 -30 {lab=md}
C {devices/lab_pin.sym} 1080 -240 0 0 {name=l32 sig_type=std_logic lab=md}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -300 0 0 {name=mp_lo L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 1320 -330 1320 -520 {lab=vdd}
N 1320 -270 1320 -160 {lab=pref}
N 1320 -160 1320 -30 {lab=pref}
T {half a pref unit at half the current,
so md sits near pref} 1000 -470 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=mn_inb L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l34 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=mn_ina L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l36 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l37 sig_type=std_logic lab=vss}
T {L 2 for gain, weak inversion
so the tail keeps 0.2 V at ss} 1340 40 0 0 0.2 0.2 {layer=8}
N 1120 30 1120 80 {lab=tail}
N 1120 80 1220 80 {lab=tail}
N 1220 80 1320 80 {lab=tail}
N 1320 80 1320 30 {lab=tail}
N 1220 80 1220 150 {lab=tail}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l38 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 180 0 0 {name=mn_tail L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l39 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l40 sig_type=std_logic lab=vss}
N 1220 210 1220 460 {lab=vss}
T {nref unit, about 10 uA} 1260 230 0 0 0.2 0.2 {layer=8}
N 1320 -160 1420 -160 {lab=pref}
N 1420 -160 1560 -160 {lab=pref}
N 1560 -160 1600 -160 {lab=pref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -250 2 0 {name=c_comp W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1420 -280 1420 -520 {lab=vdd}
N 1420 -220 1420 -160 {lab=pref}
T {1 pF: phase margin above
70 degrees with six units on pref} 1440 -230 0 0 0.2 0.2 {layer=8}

T {Outputs} 1540 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -400 0 0 {name=mp_off L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l41 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1560 -400 0 1 {name=l42 sig_type=std_logic lab=vdd}
N 1560 -430 1560 -520 {lab=vdd}
N 1560 -370 1560 -160 {lab=pref}
T {minimum switch} 1460 -460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -300 0 0 {name=mp_n L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 -300 0 0 {name=l43 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1700 -300 0 1 {name=l44 sig_type=std_logic lab=vdd}
N 1700 -330 1700 -520 {lab=vdd}
N 1700 -270 1700 40 {lab=nref}
T {pref unit} 1740 -260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 100 0 0 {name=mn_n L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 100 0 1 {name=l45 sig_type=std_logic lab=vss}
N 1660 100 1660 40 {lab=nref}
N 1660 40 1700 40 {lab=nref}
N 1700 40 1700 70 {lab=nref}
N 1700 130 1700 460 {lab=vss}
N 1700 40 1800 40 {lab=nref}
N 1800 40 1860 40 {lab=nref}
T {nref unit} 1600 150 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1780 160 0 0 {name=mn_off L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 160 0 0 {name=l46 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1800 160 0 1 {name=l47 sig_type=std_logic lab=vss}
N 1800 130 1800 40 {lab=nref}
N 1800 190 1800 460 {lab=vss}
T {minimum switch} 1820 220 0 0 0.2 0.2 {layer=8}

T {Estimated wire loads} -1000 560 0 0 0.3 0.3 {}
C {devices/capa.sym} -900 680 0 0 {name=cw_na m=1 value=5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -900 650 0 0 {name=l48 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} -900 710 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/capa.sym} -720 680 0 0 {name=cw_nb m=1 value=5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -720 650 0 0 {name=l50 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -720 710 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/capa.sym} -540 680 0 0 {name=cw_ne m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -540 650 0 0 {name=l52 sig_type=std_logic lab=ne}
C {devices/lab_pin.sym} -540 710 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/capa.sym} -360 680 0 0 {name=cw_pref m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -360 650 0 0 {name=l54 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} -360 710 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/capa.sym} -180 680 0 0 {name=cw_nref m=1 value=6f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -180 650 0 0 {name=l56 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} -180 710 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 680 0 0 {name=cw_md m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 0 650 0 0 {name=l58 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 0 710 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/capa.sym} 180 680 0 0 {name=cw_tail m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 180 650 0 0 {name=l60 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 710 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/capa.sym} 360 680 0 0 {name=cw_start m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 360 650 0 0 {name=l62 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 360 710 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/capa.sym} 540 680 0 0 {name=cw_enb m=1 value=4f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 540 650 0 0 {name=l64 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 540 710 0 0 {name=l65 sig_type=std_logic lab=vss}
