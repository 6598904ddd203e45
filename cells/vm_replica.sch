v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mid-rail replica and the gm servo that sets the rail vgm
Each sense pair of two half units sits one R1 drop above or below the servo replica's trip and must carry six feed currents, so gc R1 = 3} 0 -1000 0 0 0.5 0.5 {}
T {servo replica and R1} 240 -880 0 0 0.35 0.35 {}
T {gm sense} 960 -880 0 0 0.35 0.35 {}
T {references} 1740 -880 0 0 0.35 0.35 {}
T {error amplifier} 2160 -880 0 0 0.35 0.35 {}
T {pass device} 3440 -880 0 0 0.35 0.35 {}
T {vm replica} 3760 -880 0 0 0.35 0.35 {}
T {wire load estimates} 150 590 0 0 0.35 0.35 {}
T {Keep the device instances in this order in the file.
ngspice results move in the fourth digit when the element order of the netlist changes.} 0 880 0 0 0.2 0.2 {layer=8}
C {devices/iopin.sym} 0 -700 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 500 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 60 -200 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 60 200 0 0 {name=p4 lab=nbias}
C {devices/ipin.sym} 60 -120 0 0 {name=p5 lab=pbias}
C {devices/opin.sym} 4100 -500 0 0 {name=p6 lab=vgm}
C {devices/opin.sym} 4100 0 0 0 {name=p7 lab=vm}
C {devices/opin.sym} 3300 -100 0 0 {name=p8 lab=vctl}
C {devices/ipin.sym} 3380 -600 0 0 {name=p9 lab=vgate}
N 0 -700 4100 -700 {lab=vdd}
N 0 500 4100 500 {lab=vss}
N 60 -200 140 -200 {lab=en}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l1 lab=en}
N 60 -120 140 -120 {lab=pbias}
C {devices/lab_pin.sym} 140 -120 0 1 {name=l2 lab=pbias}
N 60 200 140 200 {lab=nbias}
C {devices/lab_pin.sym} 140 200 0 1 {name=l3 lab=nbias}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 300 0 0 {name=mn_rep L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -300 0 0 {name=mp_rep L=0.5 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3950 300 0 0 {name=c_vm W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=mn_sr L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=mp_sr L=0.5 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=mp_feed L=2 W=9.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 620 -300 0 0 {name=r_u[14:0] W=1.41 L=1.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 620 0 0 0 {name=r_l[14:0] W=1.41 L=1.45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=mn_feed L=2 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=mn_a1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=mp_a1 L=0.5 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=mn_a2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=mp_a2 L=0.5 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=mn_b1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=mp_b1 L=0.5 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=mn_b2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=mp_b2 L=0.5 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1150 0 0 {name=mp_ra1 L=2 W=9.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1150 0 0 {name=mp_ra2 L=2 W=9.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1150 0 0 {name=mp_ra3 L=2 W=9.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1150 0 0 {name=mp_ra4 L=2 W=9.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1150 0 0 {name=mp_ra5 L=2 W=9.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1150 0 0 {name=mp_ra6 L=2 W=9.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1450 0 0 {name=mn_rb1 L=2 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1450 0 0 {name=mn_rb2 L=2 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1450 0 0 {name=mn_rb3 L=2 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1450 0 0 {name=mn_rb4 L=2 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1450 0 0 {name=mn_rb5 L=2 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1450 0 0 {name=mn_rb6 L=2 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2020 -100 0 0 {name=r_ca W=0.69 L=80 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2020 200 0 0 {name=r_cb W=0.69 L=80 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -600 0 0 {name=mp_tail L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -400 0 0 {name=mp_in1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -400 0 0 {name=mp_in2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 300 0 0 {name=mn_d1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 300 0 0 {name=mn_d2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 300 0 0 {name=mn_x L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -600 0 0 {name=mp_d L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -600 0 0 {name=mp_out L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 300 0 0 {name=mn_out L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -400 0 0 {name=c_comp
W=18
L=18
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -600 0 0 {name=mp_off L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -600 0 0 {name=mp_pass L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3620 -300 0 0 {name=c_rail W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/capa.sym} 240 700 0 0 {name=cw_vr
m=1
value=3f}
C {devices/capa.sym} 380 700 0 0 {name=cw_sa
m=1
value=5f}
C {devices/capa.sym} 520 700 0 0 {name=cw_sb
m=1
value=5f}
C {devices/capa.sym} 660 700 0 0 {name=cw_vctl
m=1
value=5f}
C {devices/capa.sym} 800 700 0 0 {name=cw_vgm
m=1
value=10f}
C {devices/capa.sym} 940 700 0 0 {name=cw_vp
m=1
value=3f}
C {devices/capa.sym} 1080 700 0 0 {name=cw_vn
m=1
value=3f}

N 320 -330 320 -400 {lab=vgm}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l4 lab=vgm}
N 320 -300 350 -300 {lab=vgm}
C {devices/lab_pin.sym} 350 -300 0 1 {name=l5 lab=vgm}
N 320 -270 320 270 {lab=vr}
N 260 -300 280 -300 {lab=vr}
N 260 300 280 300 {lab=vr}
N 260 -300 260 300 {lab=vr}
N 260 0 320 0 {lab=vr}
N 320 0 400 0 {lab=vr}
C {devices/lab_pin.sym} 400 0 0 1 {name=l6 lab=vr}
N 320 330 320 500 {lab=vss}
N 320 300 350 300 {lab=vss}
C {devices/lab_pin.sym} 350 300 0 1 {name=l7 lab=vss}
T {servo replica, a half unit:
its trip is the centre of
both sense drives} 340 -250 0 0 0.2 0.2 {layer=8}

N 620 -630 620 -700 {lab=vdd}
N 550 -600 580 -600 {lab=pbias}
C {devices/lab_pin.sym} 550 -600 0 0 {name=l8 lab=pbias}
N 620 -600 650 -600 {lab=vdd}
C {devices/lab_pin.sym} 650 -600 0 1 {name=l9 lab=vdd}
N 620 -570 620 -520 {lab=vp}
C {devices/lab_pin.sym} 620 -520 0 0 {name=l10 lab=vp}
T {feeds R1 from the top,
L = 2 for matching,
W set so that it carries
the current of mn_feed} 640 -560 0 0 0.2 0.2 {layer=8}

N 620 -330 620 -360 {lab=vp,u[13:0]}
C {devices/lab_pin.sym} 620 -360 0 0 {name=l11 lab=vp,u[13:0]}
N 620 -270 620 -240 {lab=u[13:0],vr}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l12 lab=u[13:0],vr}
N 600 -300 570 -300 {lab=vss}
C {devices/lab_pin.sym} 570 -300 0 0 {name=l13 lab=vss}
T {R1 above vr,
15 RS segments} 640 -300 0 0 0.2 0.2 {layer=8}

N 620 -30 620 -60 {lab=vr,w[13:0]}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l14 lab=vr,w[13:0]}
N 620 30 620 60 {lab=w[13:0],vn}
C {devices/lab_pin.sym} 620 60 0 0 {name=l15 lab=w[13:0],vn}
N 600 0 570 0 {lab=vss}
C {devices/lab_pin.sym} 570 0 0 0 {name=l16 lab=vss}
T {R1 below vr,
15 RS segments} 640 0 0 0 0.2 0.2 {layer=8}

N 620 270 620 220 {lab=vn}
C {devices/lab_pin.sym} 620 220 0 0 {name=l17 lab=vn}
N 550 300 580 300 {lab=nbias}
C {devices/lab_pin.sym} 550 300 0 0 {name=l18 lab=nbias}
N 620 330 620 500 {lab=vss}
N 620 300 650 300 {lab=vss}
C {devices/lab_pin.sym} 650 300 0 1 {name=l19 lab=vss}
T {sinks the R1 current,
one reference unit} 640 350 0 0 0.2 0.2 {layer=8}

N 1020 -330 1020 -400 {lab=vgm}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l20 lab=vgm}
N 1020 -300 1050 -300 {lab=vgm}
C {devices/lab_pin.sym} 1050 -300 0 1 {name=l21 lab=vgm}
N 950 -300 980 -300 {lab=vp}
C {devices/lab_pin.sym} 950 -300 0 0 {name=l22 lab=vp}
N 1020 -270 1020 -220 {lab=sa}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l23 lab=sa}
N 1020 270 1020 220 {lab=sa}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l24 lab=sa}
N 950 300 980 300 {lab=vp}
C {devices/lab_pin.sym} 950 300 0 0 {name=l25 lab=vp}
N 1020 330 1020 500 {lab=vss}
N 1020 300 1050 300 {lab=vss}
C {devices/lab_pin.sym} 1050 300 0 1 {name=l26 lab=vss}

N 1220 -330 1220 -400 {lab=vgm}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l27 lab=vgm}
N 1220 -300 1250 -300 {lab=vgm}
C {devices/lab_pin.sym} 1250 -300 0 1 {name=l28 lab=vgm}
N 1150 -300 1180 -300 {lab=vp}
C {devices/lab_pin.sym} 1150 -300 0 0 {name=l29 lab=vp}
N 1220 -270 1220 -220 {lab=sa}
C {devices/lab_pin.sym} 1220 -220 0 0 {name=l30 lab=sa}
N 1220 270 1220 220 {lab=sa}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l31 lab=sa}
N 1150 300 1180 300 {lab=vp}
C {devices/lab_pin.sym} 1150 300 0 0 {name=l32 lab=vp}
N 1220 330 1220 500 {lab=vss}
N 1220 300 1250 300 {lab=vss}
C {devices/lab_pin.sym} 1250 300 0 1 {name=l33 lab=vss}
T {two half units of the copies'
size, one R1 drop above the
trip, sink gc times that drop} 1000 -200 0 0 0.2 0.2 {layer=8}

N 1420 -330 1420 -400 {lab=vgm}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l34 lab=vgm}
N 1420 -300 1450 -300 {lab=vgm}
C {devices/lab_pin.sym} 1450 -300 0 1 {name=l35 lab=vgm}
N 1350 -300 1380 -300 {lab=vn}
C {devices/lab_pin.sym} 1350 -300 0 0 {name=l36 lab=vn}
N 1420 -270 1420 -220 {lab=sb}
C {devices/lab_pin.sym} 1420 -220 0 0 {name=l37 lab=sb}
N 1420 270 1420 220 {lab=sb}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l38 lab=sb}
N 1350 300 1380 300 {lab=vn}
C {devices/lab_pin.sym} 1350 300 0 0 {name=l39 lab=vn}
N 1420 330 1420 500 {lab=vss}
N 1420 300 1450 300 {lab=vss}
C {devices/lab_pin.sym} 1450 300 0 1 {name=l40 lab=vss}

N 1620 -330 1620 -400 {lab=vgm}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l41 lab=vgm}
N 1620 -300 1650 -300 {lab=vgm}
C {devices/lab_pin.sym} 1650 -300 0 1 {name=l42 lab=vgm}
N 1550 -300 1580 -300 {lab=vn}
C {devices/lab_pin.sym} 1550 -300 0 0 {name=l43 lab=vn}
N 1620 -270 1620 -220 {lab=sb}
C {devices/lab_pin.sym} 1620 -220 0 0 {name=l44 lab=sb}
N 1620 270 1620 220 {lab=sb}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l45 lab=sb}
N 1550 300 1580 300 {lab=vn}
C {devices/lab_pin.sym} 1550 300 0 0 {name=l46 lab=vn}
N 1620 330 1620 500 {lab=vss}
N 1620 300 1650 300 {lab=vss}
C {devices/lab_pin.sym} 1650 300 0 1 {name=l47 lab=vss}
T {two more, one R1 drop below,
source gc times that drop. The
pair's sum has no even-order term} 1400 -200 0 0 0.2 0.2 {layer=8}

T {references, separate instances
so each draws its own mismatch} 0 1000 0 0 0.35 0.35 {}
N 220 1120 220 1090 {lab=vdd}
C {devices/lab_pin.sym} 220 1090 0 0 {name=l48 lab=vdd}
N 150 1150 180 1150 {lab=pbias}
C {devices/lab_pin.sym} 150 1150 0 0 {name=l49 lab=pbias}
N 220 1150 250 1150 {lab=vdd}
C {devices/lab_pin.sym} 250 1150 0 1 {name=l50 lab=vdd}
N 220 1180 220 1210 {lab=sa}
C {devices/lab_pin.sym} 220 1210 0 0 {name=l51 lab=sa}
N 420 1120 420 1090 {lab=vdd}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l52 lab=vdd}
N 350 1150 380 1150 {lab=pbias}
C {devices/lab_pin.sym} 350 1150 0 0 {name=l53 lab=pbias}
N 420 1150 450 1150 {lab=vdd}
C {devices/lab_pin.sym} 450 1150 0 1 {name=l102 lab=vdd}
N 420 1180 420 1210 {lab=sa}
C {devices/lab_pin.sym} 420 1210 0 0 {name=l103 lab=sa}
N 620 1120 620 1090 {lab=vdd}
C {devices/lab_pin.sym} 620 1090 0 0 {name=l104 lab=vdd}
N 550 1150 580 1150 {lab=pbias}
C {devices/lab_pin.sym} 550 1150 0 0 {name=l105 lab=pbias}
N 620 1150 650 1150 {lab=vdd}
C {devices/lab_pin.sym} 650 1150 0 1 {name=l106 lab=vdd}
N 620 1180 620 1210 {lab=sa}
C {devices/lab_pin.sym} 620 1210 0 0 {name=l107 lab=sa}
N 820 1120 820 1090 {lab=vdd}
C {devices/lab_pin.sym} 820 1090 0 0 {name=l108 lab=vdd}
N 750 1150 780 1150 {lab=pbias}
C {devices/lab_pin.sym} 750 1150 0 0 {name=l109 lab=pbias}
N 820 1150 850 1150 {lab=vdd}
C {devices/lab_pin.sym} 850 1150 0 1 {name=l110 lab=vdd}
N 820 1180 820 1210 {lab=sa}
C {devices/lab_pin.sym} 820 1210 0 0 {name=l111 lab=sa}
N 1020 1120 1020 1090 {lab=vdd}
C {devices/lab_pin.sym} 1020 1090 0 0 {name=l112 lab=vdd}
N 950 1150 980 1150 {lab=pbias}
C {devices/lab_pin.sym} 950 1150 0 0 {name=l113 lab=pbias}
N 1020 1150 1050 1150 {lab=vdd}
C {devices/lab_pin.sym} 1050 1150 0 1 {name=l114 lab=vdd}
N 1020 1180 1020 1210 {lab=sa}
C {devices/lab_pin.sym} 1020 1210 0 0 {name=l115 lab=sa}
N 1220 1120 1220 1090 {lab=vdd}
C {devices/lab_pin.sym} 1220 1090 0 0 {name=l116 lab=vdd}
N 1150 1150 1180 1150 {lab=pbias}
C {devices/lab_pin.sym} 1150 1150 0 0 {name=l117 lab=pbias}
N 1220 1150 1250 1150 {lab=vdd}
C {devices/lab_pin.sym} 1250 1150 0 1 {name=l118 lab=vdd}
N 1220 1180 1220 1210 {lab=sa}
C {devices/lab_pin.sym} 1220 1210 0 0 {name=l119 lab=sa}
T {six feed units into sa, the size of mp_feed} 1300 1150 0 0 0.2 0.2 {layer=8}

N 220 1420 220 1390 {lab=sb}
C {devices/lab_pin.sym} 220 1390 0 0 {name=l120 lab=sb}
N 150 1450 180 1450 {lab=nbias}
C {devices/lab_pin.sym} 150 1450 0 0 {name=l121 lab=nbias}
N 220 1450 250 1450 {lab=vss}
C {devices/lab_pin.sym} 250 1450 0 1 {name=l122 lab=vss}
N 220 1480 220 1510 {lab=vss}
C {devices/lab_pin.sym} 220 1510 0 0 {name=l123 lab=vss}
N 420 1420 420 1390 {lab=sb}
C {devices/lab_pin.sym} 420 1390 0 0 {name=l124 lab=sb}
N 350 1450 380 1450 {lab=nbias}
C {devices/lab_pin.sym} 350 1450 0 0 {name=l125 lab=nbias}
N 420 1450 450 1450 {lab=vss}
C {devices/lab_pin.sym} 450 1450 0 1 {name=l126 lab=vss}
N 420 1480 420 1510 {lab=vss}
C {devices/lab_pin.sym} 420 1510 0 0 {name=l127 lab=vss}
N 620 1420 620 1390 {lab=sb}
C {devices/lab_pin.sym} 620 1390 0 0 {name=l128 lab=sb}
N 550 1450 580 1450 {lab=nbias}
C {devices/lab_pin.sym} 550 1450 0 0 {name=l129 lab=nbias}
N 620 1450 650 1450 {lab=vss}
C {devices/lab_pin.sym} 650 1450 0 1 {name=l130 lab=vss}
N 620 1480 620 1510 {lab=vss}
C {devices/lab_pin.sym} 620 1510 0 0 {name=l131 lab=vss}
N 820 1420 820 1390 {lab=sb}
C {devices/lab_pin.sym} 820 1390 0 0 {name=l132 lab=sb}
N 750 1450 780 1450 {lab=nbias}
C {devices/lab_pin.sym} 750 1450 0 0 {name=l133 lab=nbias}
N 820 1450 850 1450 {lab=vss}
C {devices/lab_pin.sym} 850 1450 0 1 {name=l134 lab=vss}
N 820 1480 820 1510 {lab=vss}
C {devices/lab_pin.sym} 820 1510 0 0 {name=l135 lab=vss}
N 1020 1420 1020 1390 {lab=sb}
C {devices/lab_pin.sym} 1020 1390 0 0 {name=l136 lab=sb}
N 950 1450 980 1450 {lab=nbias}
C {devices/lab_pin.sym} 950 1450 0 0 {name=l137 lab=nbias}
N 1020 1450 1050 1450 {lab=vss}
C {devices/lab_pin.sym} 1050 1450 0 1 {name=l138 lab=vss}
N 1020 1480 1020 1510 {lab=vss}
C {devices/lab_pin.sym} 1020 1510 0 0 {name=l139 lab=vss}
N 1220 1420 1220 1390 {lab=sb}
C {devices/lab_pin.sym} 1220 1390 0 0 {name=l140 lab=sb}
N 1150 1450 1180 1450 {lab=nbias}
C {devices/lab_pin.sym} 1150 1450 0 0 {name=l141 lab=nbias}
N 1220 1450 1250 1450 {lab=vss}
C {devices/lab_pin.sym} 1250 1450 0 1 {name=l142 lab=vss}
N 1220 1480 1220 1510 {lab=vss}
C {devices/lab_pin.sym} 1220 1510 0 0 {name=l143 lab=vss}
T {six sink units from sb, the size of mn_feed} 1300 1450 0 0 0.2 0.2 {layer=8}

N 2020 -130 2020 -160 {lab=sa}
C {devices/lab_pin.sym} 2020 -160 0 0 {name=l54 lab=sa}
N 2020 -70 2020 -40 {lab=vr}
C {devices/lab_pin.sym} 2020 -40 0 0 {name=l55 lab=vr}
N 2000 -100 1970 -100 {lab=vss}
C {devices/lab_pin.sym} 1970 -100 0 0 {name=l56 lab=vss}
N 2020 170 2020 140 {lab=sb}
C {devices/lab_pin.sym} 2020 140 0 0 {name=l57 lab=sb}
N 2020 230 2020 260 {lab=vr}
C {devices/lab_pin.sym} 2020 260 0 0 {name=l58 lab=vr}
N 2000 200 1970 200 {lab=vss}
C {devices/lab_pin.sym} 1970 200 0 0 {name=l59 lab=vss}
T {return both sense nodes to vr,
so sb - sa reads the error of the
sum while the common part goes
to the replica. High enough that
the amplifier's offset is small} 2040 -40 0 0 0.2 0.2 {layer=8}

N 2320 -630 2320 -700 {lab=vdd}
N 2250 -600 2280 -600 {lab=pbias}
C {devices/lab_pin.sym} 2250 -600 0 0 {name=l60 lab=pbias}
N 2320 -600 2350 -600 {lab=vdd}
C {devices/lab_pin.sym} 2350 -600 0 1 {name=l61 lab=vdd}
N 2320 -570 2320 -500 {lab=tail}
N 2220 -500 2420 -500 {lab=tail}
N 2220 -430 2220 -500 {lab=tail}
N 2420 -430 2420 -500 {lab=tail}
N 2420 -500 2460 -500 {lab=tail}
C {devices/lab_pin.sym} 2460 -500 0 1 {name=l101 lab=tail}
T {one pbias unit} 2340 -560 0 0 0.2 0.2 {layer=8}

N 2150 -400 2180 -400 {lab=sa}
C {devices/lab_pin.sym} 2150 -400 0 0 {name=l62 lab=sa}
N 2220 -400 2250 -400 {lab=vdd}
C {devices/lab_pin.sym} 2250 -400 0 1 {name=l63 lab=vdd}
N 2220 -370 2220 -320 {lab=d1}
C {devices/lab_pin.sym} 2220 -320 0 0 {name=l64 lab=d1}
N 2350 -400 2380 -400 {lab=sb}
C {devices/lab_pin.sym} 2350 -400 0 0 {name=l65 lab=sb}
N 2420 -400 2450 -400 {lab=vdd}
C {devices/lab_pin.sym} 2450 -400 0 1 {name=l66 lab=vdd}
N 2420 -370 2420 -320 {lab=d2}
C {devices/lab_pin.sym} 2420 -320 0 0 {name=l67 lab=d2}
T {long pair, its low gm keeps
the loop's unity gain near 20 MHz} 2440 -300 0 0 0.2 0.2 {layer=8}

N 2220 270 2220 220 {lab=d1}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l68 lab=d1}
N 2150 300 2180 300 {lab=d1}
C {devices/lab_pin.sym} 2150 300 0 0 {name=l69 lab=d1}
N 2220 330 2220 500 {lab=vss}
N 2220 300 2250 300 {lab=vss}
C {devices/lab_pin.sym} 2250 300 0 1 {name=l70 lab=vss}
N 2420 270 2420 220 {lab=d2}
C {devices/lab_pin.sym} 2420 220 0 0 {name=l71 lab=d2}
N 2350 300 2380 300 {lab=d2}
C {devices/lab_pin.sym} 2350 300 0 0 {name=l72 lab=d2}
N 2420 330 2420 500 {lab=vss}
N 2420 300 2450 300 {lab=vss}
C {devices/lab_pin.sym} 2450 300 0 1 {name=l73 lab=vss}

N 2620 270 2620 220 {lab=pm}
C {devices/lab_pin.sym} 2620 220 0 0 {name=l74 lab=pm}
N 2550 300 2580 300 {lab=d1}
C {devices/lab_pin.sym} 2550 300 0 0 {name=l75 lab=d1}
N 2620 330 2620 500 {lab=vss}
N 2620 300 2650 300 {lab=vss}
C {devices/lab_pin.sym} 2650 300 0 1 {name=l76 lab=vss}
N 2620 -630 2620 -700 {lab=vdd}
N 2620 -600 2650 -600 {lab=vdd}
C {devices/lab_pin.sym} 2650 -600 0 1 {name=l77 lab=vdd}
N 2550 -600 2580 -600 {lab=pm}
C {devices/lab_pin.sym} 2550 -600 0 0 {name=l78 lab=pm}
N 2620 -570 2620 -520 {lab=pm}
C {devices/lab_pin.sym} 2620 -520 0 0 {name=l79 lab=pm}
T {turns the sa side's
current around} 2640 350 0 0 0.2 0.2 {layer=8}

N 2820 -630 2820 -700 {lab=vdd}
N 2820 -600 2850 -600 {lab=vdd}
C {devices/lab_pin.sym} 2850 -600 0 1 {name=l80 lab=vdd}
N 2750 -600 2780 -600 {lab=pm}
C {devices/lab_pin.sym} 2750 -600 0 0 {name=l81 lab=pm}
N 2820 -570 2820 -520 {lab=vctl}
C {devices/lab_pin.sym} 2820 -520 0 0 {name=l82 lab=vctl}
N 2820 270 2820 220 {lab=vctl}
C {devices/lab_pin.sym} 2820 220 0 0 {name=l83 lab=vctl}
N 2750 300 2780 300 {lab=d2}
C {devices/lab_pin.sym} 2750 300 0 0 {name=l84 lab=d2}
N 2820 330 2820 500 {lab=vss}
N 2820 300 2850 300 {lab=vss}
C {devices/lab_pin.sym} 2850 300 0 1 {name=l85 lab=vss}
T {output swings from
ground to near vdd} 2840 350 0 0 0.2 0.2 {layer=8}

N 3000 -430 3000 -460 {lab=vgm}
C {devices/lab_pin.sym} 3000 -460 0 0 {name=l86 lab=vgm}
N 3000 -370 3000 -340 {lab=vctl}
C {devices/lab_pin.sym} 3000 -340 0 0 {name=l87 lab=vctl}
T {Miller cap, rail
to pass gate, sets
the dominant pole} 3020 -320 0 0 0.2 0.2 {layer=8}

N 3220 -630 3220 -700 {lab=vdd}
N 3220 -600 3250 -600 {lab=vdd}
C {devices/lab_pin.sym} 3250 -600 0 1 {name=l88 lab=vdd}
N 3150 -600 3180 -600 {lab=en}
C {devices/lab_pin.sym} 3150 -600 0 0 {name=l89 lab=en}
N 3220 -570 3220 -100 {lab=vctl}
N 3220 -100 3300 -100 {lab=vctl}
N 3220 -100 3220 -60 {lab=vctl}
C {devices/lab_pin.sym} 3220 -60 0 0 {name=l90 lab=vctl}
T {minimum switch, en low
turns the pass device off} 3240 -520 0 0 0.2 0.2 {layer=8}
T {vctl and vgate are tied outside the cell,
so that the rail_loop bench can reach the loop} 3100 -20 0 0 0.2 0.2 {layer=8}

N 3380 -600 3480 -600 {lab=vgate}
N 3520 -630 3520 -700 {lab=vdd}
N 3520 -600 3550 -600 {lab=vdd}
C {devices/lab_pin.sym} 3550 -600 0 1 {name=l91 lab=vdd}
N 3520 -570 3520 -500 {lab=vgm}
N 3520 -500 4100 -500 {lab=vgm}
T {LVT pass device for about 0.85 mA,
the standard PMOS threshold leaves no room} 3540 -690 0 0 0.2 0.2 {layer=8}
N 3620 -500 3620 -330 {lab=vgm}
N 3620 -270 3620 500 {lab=vss}
T {rail decap against the units'
class-AB supply current} 3640 -250 0 0 0.2 0.2 {layer=8}

N 3820 -330 3820 -500 {lab=vgm}
N 3820 -300 3850 -300 {lab=vgm}
C {devices/lab_pin.sym} 3850 -300 0 1 {name=l92 lab=vgm}
N 3820 -270 3820 270 {lab=vm}
N 3760 -300 3780 -300 {lab=vm}
N 3760 300 3780 300 {lab=vm}
N 3760 -300 3760 300 {lab=vm}
N 3760 0 3820 0 {lab=vm}
N 3820 0 4100 0 {lab=vm}
N 3820 330 3820 500 {lab=vss}
N 3820 300 3850 300 {lab=vss}
C {devices/lab_pin.sym} 3850 300 0 1 {name=l93 lab=vss}
T {full unit, two fingers of the
half unit as in the core, so
its trip matches the core's units} 3840 -250 0 0 0.2 0.2 {layer=8}
N 3950 0 3950 270 {lab=vm}
N 3950 330 3950 500 {lab=vss}
T {vm decap equal to the state
cap, so kickback matches} 3970 350 0 0 0.2 0.2 {layer=8}

N 120 500 120 760 {lab=vss}
N 120 760 1080 760 {lab=vss}
N 240 670 240 640 {lab=vr}
C {devices/lab_pin.sym} 240 640 0 0 {name=l94 lab=vr}
N 240 730 240 760 {lab=vss}
N 380 670 380 640 {lab=sa}
C {devices/lab_pin.sym} 380 640 0 0 {name=l95 lab=sa}
N 380 730 380 760 {lab=vss}
N 520 670 520 640 {lab=sb}
C {devices/lab_pin.sym} 520 640 0 0 {name=l96 lab=sb}
N 520 730 520 760 {lab=vss}
N 660 670 660 640 {lab=vctl}
C {devices/lab_pin.sym} 660 640 0 0 {name=l97 lab=vctl}
N 660 730 660 760 {lab=vss}
N 800 670 800 640 {lab=vgm}
C {devices/lab_pin.sym} 800 640 0 0 {name=l98 lab=vgm}
N 800 730 800 760 {lab=vss}
N 940 670 940 640 {lab=vp}
C {devices/lab_pin.sym} 940 640 0 0 {name=l99 lab=vp}
N 940 730 940 760 {lab=vss}
N 1080 670 1080 640 {lab=vn}
C {devices/lab_pin.sym} 1080 640 0 0 {name=l100 lab=vn}
N 1080 730 1080 760 {lab=vss}
T {wiring} 220 780 0 0 0.16 0.16 {layer=8}
T {wiring} 360 780 0 0 0.16 0.16 {layer=8}
T {wiring} 500 780 0 0 0.16 0.16 {layer=8}
T {wiring} 640 780 0 0 0.16 0.16 {layer=8}
T {rail wiring} 780 780 0 0 0.16 0.16 {layer=8}
T {wiring} 920 780 0 0 0.16 0.16 {layer=8}
T {wiring} 1060 780 0 0 0.16 0.16 {layer=8}
