v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Jerk core: three integrator blocks, state caps with their leads, RS and the sign path} 0 -440 0 0 0.45 0.45 {}
T {z block} 430 -320 0 0 0.35 0.35 {}
T {y block} 930 -320 0 0 0.35 0.35 {}
T {x block} 1430 -320 0 0 0.35 0.35 {}
T {sign path} 2030 -320 0 0 0.35 0.35 {}
T {RS and R_B, interleaved in the layout} 230 640 0 0 0.35 0.35 {}
T {Every block feeds the next from its middle node, so each integrator is non-inverting and
z, y and x all reach vs through the same middle cell and full-unit copy:
vs = RS (gc (z + y + x) - Is sgn x), and the z block integrates -vs.
The lead resistor of each state cap puts a zero at R C that cancels the middle node's pole
(and, on z, the pole of RS at vs). The x copy and middle cell read the tap xl, the sign reads
the top x, which leads the cap by the extra segment's R C.} 0 860 0 0 0.2 0.2 {layer=8}
C {devices/iopin.sym} 0 -240 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 300 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 0 -160 0 1 {name=p3 lab=vgm}
C {devices/iopin.sym} 2340 40 0 0 {name=p4 lab=nref}
C {devices/iopin.sym} 1940 -20 0 1 {name=p5 lab=pref}
C {devices/iopin.sym} 980 460 0 1 {name=p6 lab=rb}
C {devices/iopin.sym} 880 460 0 0 {name=p7 lab=vm}
C {devices/iopin.sym} 0 0 0 1 {name=p8 lab=vs}
C {devices/iopin.sym} 730 -80 0 0 {name=p9 lab=z}
C {devices/iopin.sym} 1230 -80 0 0 {name=p10 lab=y}
C {devices/iopin.sym} 1730 -80 0 0 {name=p11 lab=x}
N 0 -240 2300 -240 {lab=vdd}
N 0 -160 1500 -160 {lab=vgm}
N 0 300 2040 300 {lab=vss}
N 0 0 400 0 {lab=vs}
C {integrator.sym} 500 0 0 0 {name=x_int_z}
N 500 -160 500 -60 {lab=vgm}
N 500 100 500 300 {lab=vss}
N 370 40 400 40 {lab=z}
C {devices/lab_pin.sym} 370 40 0 0 {name=l2 lab=z}
N 600 20 630 20 {lab=mz}
C {devices/lab_pin.sym} 630 20 0 1 {name=l3 lab=mz}
N 600 40 630 40 {lab=vs}
C {devices/lab_pin.sym} 630 40 0 1 {name=l4 lab=vs}
N 600 60 630 60 {lab=vm}
C {devices/lab_pin.sym} 630 60 0 1 {name=l5 lab=vm}
N 600 0 700 0 {lab=z}
N 700 0 750 0 {lab=z}
N 700 0 700 -80 {lab=z}
N 700 -80 730 -80 {lab=z}
C {sky130_fd_pr/res_high_po.sym} 750 100 0 0 {name=r_lz1
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=3
}
C {sky130_fd_pr/res_high_po.sym} 750 220 0 0 {name=r_lz2
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=3
}
N 750 0 750 70 {lab=z}
N 750 130 750 190 {lab=lz}
C {devices/lab_wire.sym} 750 160 0 0 {name=l6 lab=lz}
N 730 100 710 100 {lab=vss}
C {devices/lab_pin.sym} 710 100 0 0 {name=l7 lab=vss}
N 730 220 710 220 {lab=vss}
C {devices/lab_pin.sym} 710 220 0 0 {name=l8 lab=vss}
N 750 250 800 250 {lab=zc}
C {devices/lab_wire.sym} 775 250 0 0 {name=l55 lab=zc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 280 0 0 {name=c_z
W=21
L=21
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 800 310 800 340 {lab=vss}
C {devices/lab_pin.sym} 800 340 0 0 {name=l9 lab=vss}
T {two segments in series, three
in parallel: 408 ohm, the zero
for the middle pole and RS at vs} 820 100 0 0 0.2 0.2 {layer=8}
T {state cap, 0.9 pF and about
0.1 pF of gates, tau = C / 2 gc} 820 330 0 0 0.2 0.2 {layer=8}
C {integrator.sym} 1000 0 0 0 {name=x_int_y}
N 1000 -160 1000 -60 {lab=vgm}
N 1000 100 1000 300 {lab=vss}
N 870 0 900 0 {lab=mz}
C {devices/lab_pin.sym} 870 0 0 0 {name=l10 lab=mz}
N 870 40 900 40 {lab=y}
C {devices/lab_pin.sym} 870 40 0 0 {name=l11 lab=y}
N 1100 20 1130 20 {lab=my}
C {devices/lab_pin.sym} 1130 20 0 1 {name=l12 lab=my}
N 1100 40 1130 40 {lab=vs}
C {devices/lab_pin.sym} 1130 40 0 1 {name=l13 lab=vs}
N 1100 60 1130 60 {lab=vm}
C {devices/lab_pin.sym} 1130 60 0 1 {name=l14 lab=vm}
N 1100 0 1200 0 {lab=y}
N 1200 0 1250 0 {lab=y}
N 1200 0 1200 -80 {lab=y}
N 1200 -80 1230 -80 {lab=y}
C {sky130_fd_pr/res_high_po.sym} 1250 100 0 0 {name=r_ly
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=2
}
N 1250 0 1250 70 {lab=y}
N 1230 100 1210 100 {lab=vss}
C {devices/lab_pin.sym} 1210 100 0 0 {name=l15 lab=vss}
N 1250 130 1250 250 {lab=yc}
N 1250 250 1300 250 {lab=yc}
C {devices/lab_wire.sym} 1275 250 0 0 {name=l56 lab=yc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 280 0 0 {name=c_y
W=21
L=21
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 1300 310 1300 340 {lab=vss}
C {devices/lab_pin.sym} 1300 340 0 0 {name=l16 lab=vss}
T {two in parallel: 306 ohm,
the middle pole's zero} 1270 100 0 0 0.2 0.2 {layer=8}
C {integrator.sym} 1500 0 0 0 {name=x_int_x}
N 1500 -160 1500 -60 {lab=vgm}
N 1500 100 1500 300 {lab=vss}
N 1370 0 1400 0 {lab=my}
C {devices/lab_pin.sym} 1370 0 0 0 {name=l17 lab=my}
N 1370 40 1400 40 {lab=xl}
C {devices/lab_pin.sym} 1370 40 0 0 {name=l18 lab=xl}
N 1600 20 1630 20 {lab=mx}
C {devices/lab_pin.sym} 1630 20 0 1 {name=l19 lab=mx}
N 1600 40 1630 40 {lab=vs}
C {devices/lab_pin.sym} 1630 40 0 1 {name=l20 lab=vs}
N 1600 60 1630 60 {lab=vm}
C {devices/lab_pin.sym} 1630 60 0 1 {name=l21 lab=vm}
N 1600 0 1700 0 {lab=x}
N 1700 0 1750 0 {lab=x}
N 1750 0 2000 0 {lab=x}
N 1700 0 1700 -80 {lab=x}
N 1700 -80 1730 -80 {lab=x}
C {sky130_fd_pr/res_high_po.sym} 1750 100 0 0 {name=r_tx
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=3
}
C {sky130_fd_pr/res_high_po.sym} 1750 220 0 0 {name=r_lx
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=2
}
N 1750 0 1750 70 {lab=x}
N 1750 130 1750 190 {lab=xl}
C {devices/lab_wire.sym} 1750 160 0 0 {name=l22 lab=xl}
N 1730 100 1710 100 {lab=vss}
C {devices/lab_pin.sym} 1710 100 0 0 {name=l23 lab=vss}
N 1730 220 1710 220 {lab=vss}
C {devices/lab_pin.sym} 1710 220 0 0 {name=l24 lab=vss}
N 1750 250 1800 250 {lab=xc}
C {devices/lab_wire.sym} 1775 250 0 0 {name=l57 lab=xc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 280 0 0 {name=c_x
W=21
L=21
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 1800 310 1800 340 {lab=vss}
C {devices/lab_pin.sym} 1800 340 0 0 {name=l25 lab=vss}
T {top: three in parallel, 204 ohm,
the sign's extra lead} 1770 70 0 0 0.2 0.2 {layer=8}
T {tap: two in parallel, 306 ohm,
as on y} 1770 200 0 0 0.2 0.2 {layer=8}
C {sign_vi.sym} 2100 -20 0 1 {name=x_sign}
N 1940 -20 2000 -20 {lab=pref}
N 1970 20 2000 20 {lab=vs}
C {devices/lab_pin.sym} 1970 20 0 0 {name=l26 lab=vs}
N 1970 40 2000 40 {lab=vm}
C {devices/lab_pin.sym} 1970 40 0 0 {name=l27 lab=vm}
N 2200 -20 2300 -20 {lab=vdd}
N 2300 -240 2300 -20 {lab=vdd}
N 2200 0 2230 0 {lab=vss}
C {devices/lab_pin.sym} 2230 0 0 1 {name=l28 lab=vss}
N 2200 20 2230 20 {lab=vgm}
C {devices/lab_pin.sym} 2230 20 0 1 {name=l29 lab=vgm}
N 2200 40 2340 40 {lab=nref}
T {sn, -Is sgn x, into vs;
sp, its twin, into vm} 2040 100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 300 460 3 1 {name=r_s1
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 430 460 3 1 {name=r_s2
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 560 460 3 1 {name=r_s3
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=2
}
N 230 460 270 460 {lab=vs}
C {devices/lab_pin.sym} 230 460 0 0 {name=l30 lab=vs}
N 330 460 400 460 {lab=rs_1}
C {devices/lab_wire.sym} 365 460 0 0 {name=l31 lab=rs_1}
N 460 460 530 460 {lab=rs_2}
C {devices/lab_wire.sym} 495 460 0 0 {name=l32 lab=rs_2}
N 590 460 880 460 {lab=vm}
N 300 440 300 420 {lab=vss}
C {devices/lab_pin.sym} 300 420 0 0 {name=l35 lab=vss}
N 430 440 430 420 {lab=vss}
C {devices/lab_pin.sym} 430 420 0 0 {name=l36 lab=vss}
N 560 440 560 420 {lab=vss}
C {devices/lab_pin.sym} 560 420 0 0 {name=l37 lab=vss}
T {RS is 2.5 segments (two, and two in parallel), and the z block's
integrating unit reads vs straight, so a = 2 gc RS} 230 680 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1050 460 3 1 {name=r_b1
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1180 460 3 1 {name=r_b2
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1310 460 3 1 {name=r_b3
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1440 460 3 1 {name=r_b4
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1570 460 3 1 {name=r_b5
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1700 460 3 1 {name=r_b6
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1830 460 3 1 {name=r_b7
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1960 460 3 1 {name=r_b8
W=1.41
L=1.45
model=res_high_po
spiceprefix=X
mult=1
}
N 980 460 1020 460 {lab=rb}
N 1080 460 1150 460 {lab=rb_1}
C {devices/lab_wire.sym} 1115 460 0 0 {name=l40 lab=rb_1}
N 1210 460 1280 460 {lab=rb_2}
C {devices/lab_wire.sym} 1245 460 0 0 {name=l41 lab=rb_2}
N 1340 460 1410 460 {lab=rb_3}
C {devices/lab_wire.sym} 1375 460 0 0 {name=l42 lab=rb_3}
N 1470 460 1540 460 {lab=rb_4}
C {devices/lab_wire.sym} 1505 460 0 0 {name=l43 lab=rb_4}
N 1600 460 1670 460 {lab=rb_5}
C {devices/lab_wire.sym} 1635 460 0 0 {name=l44 lab=rb_5}
N 1730 460 1800 460 {lab=rb_6}
C {devices/lab_wire.sym} 1765 460 0 0 {name=l45 lab=rb_6}
N 1860 460 1930 460 {lab=rb_7}
C {devices/lab_wire.sym} 1895 460 0 0 {name=l46 lab=rb_7}
N 1990 460 2040 460 {lab=vss}
N 2040 300 2040 460 {lab=vss}
N 1050 440 1050 420 {lab=vss}
C {devices/lab_pin.sym} 1050 420 0 0 {name=l47 lab=vss}
N 1180 440 1180 420 {lab=vss}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l48 lab=vss}
N 1310 440 1310 420 {lab=vss}
C {devices/lab_pin.sym} 1310 420 0 0 {name=l49 lab=vss}
N 1440 440 1440 420 {lab=vss}
C {devices/lab_pin.sym} 1440 420 0 0 {name=l50 lab=vss}
N 1570 440 1570 420 {lab=vss}
C {devices/lab_pin.sym} 1570 420 0 0 {name=l51 lab=vss}
N 1700 440 1700 420 {lab=vss}
C {devices/lab_pin.sym} 1700 420 0 0 {name=l52 lab=vss}
N 1830 440 1830 420 {lab=vss}
C {devices/lab_pin.sym} 1830 420 0 0 {name=l53 lab=vss}
N 1960 440 1960 420 {lab=vss}
C {devices/lab_pin.sym} 1960 420 0 0 {name=l54 lab=vss}
T {R_B of the bias generator, 8 segments beside RS} 980 680 0 0 0.2 0.2 {layer=8}
