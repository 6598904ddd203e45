v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Jerk core: three integrators, state caps, RS and the sign path} 0 -440 0 0 0.5 0.5 {}
T {z integrator} 430 -320 0 0 0.35 0.35 {}
T {y integrator} 930 -320 0 0 0.35 0.35 {}
T {x integrator} 1430 -320 0 0 0.35 0.35 {}
T {sign path} 2030 -320 0 0 0.35 0.35 {}
T {RS and R_B, interleaved in the layout} 230 600 0 0 0.35 0.35 {}
T {Keep the device instances in this order in the file.
ngspice results move in the fourth digit when the element order of the netlist changes.} 0 780 0 0 0.2 0.2 {layer=8}
C {devices/iopin.sym} 0 -240 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 300 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 0 -160 0 1 {name=p3 lab=vgm}
C {devices/iopin.sym} 2340 40 0 0 {name=p4 lab=nref}
C {devices/iopin.sym} 1940 -20 0 1 {name=p5 lab=pref}
C {devices/iopin.sym} 980 420 0 1 {name=p6 lab=rb}
C {devices/iopin.sym} 660 420 0 0 {name=p7 lab=vm}
C {devices/iopin.sym} 0 0 0 1 {name=p8 lab=vs}
C {devices/iopin.sym} 730 -80 0 0 {name=p9 lab=z}
C {devices/iopin.sym} 1230 -80 0 0 {name=p10 lab=y}
C {devices/iopin.sym} 1730 -80 0 0 {name=p11 lab=x}
C {integrator.sym} 500 0 0 0 {name=x_int_z}
C {integrator.sym} 1000 0 0 0 {name=x_int_y}
C {integrator.sym} 1500 0 0 0 {name=x_int_x}
C {sign_vi.sym} 2100 -20 0 1 {name=x_sign}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 200 0 0 {name=c_z
W=32
L=32
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 200 0 0 {name=c_y
W=32
L=32
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 200 0 0 {name=c_x
W=32
L=32
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 300 420 3 1 {name=r_s1
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 430 420 3 1 {name=r_s2
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 560 420 3 1 {name=r_s3
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1050 420 3 1 {name=r_b1
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1180 420 3 1 {name=r_b2
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1310 420 3 1 {name=r_b3
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1440 420 3 1 {name=r_b4
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1570 420 3 1 {name=r_b5
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1700 420 3 1 {name=r_b6
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1830 420 3 1 {name=r_b7
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1960 420 3 1 {name=r_b8
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
N 0 -240 2300 -240 {lab=vdd}
N 0 -160 1500 -160 {lab=vgm}
N 0 300 2040 300 {lab=vss}
N 0 0 400 0 {lab=vs}
N 500 -160 500 -60 {lab=vgm}
N 500 100 500 300 {lab=vss}
N 600 20 630 20 {lab=zb}
C {devices/lab_pin.sym} 630 20 0 1 {name=l1 lab=zb}
N 600 40 630 40 {lab=vs}
C {devices/lab_pin.sym} 630 40 0 1 {name=l2 lab=vs}
N 600 60 630 60 {lab=vm}
C {devices/lab_pin.sym} 630 60 0 1 {name=l3 lab=vm}
T {z copies: +z into vs,
twin -z into vm} 520 130 0 0 0.2 0.2 {layer=8}
N 600 0 700 0 {lab=z}
N 700 0 750 0 {lab=z}
N 750 0 900 0 {lab=z}
N 700 0 700 -80 {lab=z}
N 700 -80 730 -80 {lab=z}
N 750 0 750 170 {lab=z}
N 750 230 750 300 {lab=vss}
T {state cap, about 2.1 pF with
the gate load, tau near 3 ns} 770 250 0 0 0.2 0.2 {layer=8}
N 1000 -160 1000 -60 {lab=vgm}
N 1000 100 1000 300 {lab=vss}
N 1100 20 1130 20 {lab=yb}
C {devices/lab_pin.sym} 1130 20 0 1 {name=l4 lab=yb}
N 1100 40 1130 40 {lab=vm}
C {devices/lab_pin.sym} 1130 40 0 1 {name=l5 lab=vm}
N 1100 60 1130 60 {lab=vs}
C {devices/lab_pin.sym} 1130 60 0 1 {name=l6 lab=vs}
T {y copies: -y into vs,
twin +y into vm} 1020 130 0 0 0.2 0.2 {layer=8}
N 1100 0 1200 0 {lab=y}
N 1200 0 1250 0 {lab=y}
N 1250 0 1400 0 {lab=y}
N 1200 0 1200 -80 {lab=y}
N 1200 -80 1230 -80 {lab=y}
N 1250 0 1250 170 {lab=y}
N 1250 230 1250 300 {lab=vss}
T {state cap} 1270 250 0 0 0.2 0.2 {layer=8}
N 1500 -160 1500 -60 {lab=vgm}
N 1500 100 1500 300 {lab=vss}
N 1600 20 1630 20 {lab=xb}
C {devices/lab_pin.sym} 1630 20 0 1 {name=l7 lab=xb}
N 1600 40 1630 40 {lab=vs}
C {devices/lab_pin.sym} 1630 40 0 1 {name=l8 lab=vs}
N 1600 60 1630 60 {lab=vm}
C {devices/lab_pin.sym} 1630 60 0 1 {name=l9 lab=vm}
T {x copies: +x into vs,
twin -x into vm} 1520 130 0 0 0.2 0.2 {layer=8}
N 1600 0 1700 0 {lab=x}
N 1700 0 1750 0 {lab=x}
N 1750 0 2000 0 {lab=x}
N 1700 0 1700 -80 {lab=x}
N 1700 -80 1730 -80 {lab=x}
N 1750 0 1750 170 {lab=x}
N 1750 230 1750 300 {lab=vss}
T {state cap} 1770 250 0 0 0.2 0.2 {layer=8}
N 1940 -20 2000 -20 {lab=pref}
N 1970 20 2000 20 {lab=vs}
C {devices/lab_pin.sym} 1970 20 0 0 {name=l10 lab=vs}
N 1970 40 2000 40 {lab=vm}
C {devices/lab_pin.sym} 1970 40 0 0 {name=l11 lab=vm}
N 2200 -20 2300 -20 {lab=vdd}
N 2300 -240 2300 -20 {lab=vdd}
N 2200 0 2230 0 {lab=vss}
C {devices/lab_pin.sym} 2230 0 0 1 {name=l12 lab=vss}
N 2200 20 2230 20 {lab=vgm}
C {devices/lab_pin.sym} 2230 20 0 1 {name=l13 lab=vgm}
N 2200 40 2340 40 {lab=nref}
T {-Is sgn x into vs,
twin into vm} 2040 100 0 0 0.2 0.2 {layer=8}
N 230 420 270 420 {lab=vs}
C {devices/lab_pin.sym} 230 420 0 0 {name=l14 lab=vs}
N 330 420 400 420 {lab=rs_1}
C {devices/lab_wire.sym} 365 420 0 0 {name=l15 lab=rs_1}
N 460 420 530 420 {lab=rs_2}
C {devices/lab_wire.sym} 495 420 0 0 {name=l16 lab=rs_2}
N 590 420 660 420 {lab=vm}
N 300 300 300 400 {lab=vss}
N 430 300 430 400 {lab=vss}
N 560 300 560 400 {lab=vss}
T {RS is 3 of the 8 segments of R_B,
so a = gc RS holds as a ratio} 230 640 0 0 0.2 0.2 {layer=8}
N 980 420 1020 420 {lab=rb}
N 1080 420 1150 420 {lab=rb_1}
C {devices/lab_wire.sym} 1115 420 0 0 {name=l17 lab=rb_1}
N 1210 420 1280 420 {lab=rb_2}
C {devices/lab_wire.sym} 1245 420 0 0 {name=l18 lab=rb_2}
N 1340 420 1410 420 {lab=rb_3}
C {devices/lab_wire.sym} 1375 420 0 0 {name=l19 lab=rb_3}
N 1470 420 1540 420 {lab=rb_4}
C {devices/lab_wire.sym} 1505 420 0 0 {name=l20 lab=rb_4}
N 1600 420 1670 420 {lab=rb_5}
C {devices/lab_wire.sym} 1635 420 0 0 {name=l21 lab=rb_5}
N 1730 420 1800 420 {lab=rb_6}
C {devices/lab_wire.sym} 1765 420 0 0 {name=l22 lab=rb_6}
N 1860 420 1930 420 {lab=rb_7}
C {devices/lab_wire.sym} 1895 420 0 0 {name=l23 lab=rb_7}
N 1990 420 2040 420 {lab=vss}
N 2040 300 2040 420 {lab=vss}
N 1050 300 1050 400 {lab=vss}
N 1180 300 1180 400 {lab=vss}
N 1310 300 1310 400 {lab=vss}
N 1440 300 1440 400 {lab=vss}
N 1570 300 1570 400 {lab=vss}
N 1700 300 1700 400 {lab=vss}
N 1830 300 1830 400 {lab=vss}
N 1960 300 1960 400 {lab=vss}
T {R_B of the bias generator, 8 segments beside RS,
so a = gc RS holds as their ratio} 980 640 0 0 0.2 0.2 {layer=8}
