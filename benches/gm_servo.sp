gm servo: gc of half units on the rail against the servo's R1, and the servo's supply current
.option reltol=1e-6

vvdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias vdd 0 en nbias pbias rb bias_cgm
xref vdd 0 en pref nref vu_ref

* Ammeters on the rail cell's supply and on each load of vgm
vrail_supply vdd rail_vdd 0
xrail rail_vdd 0 en nbias pbias vgm vm vctl vctl vm_replica

* The core is the rail's load, with its states at a copy of vm so that its many
* DC solutions leave the replica's vm alone
vcore_supply vgm core_vgm 0
xcore vdd 0 core_vgm nref pref rb core_vm core_vs core_vm core_vm core_vm chaos_core
ecore core_vm_source 0 vm 0 1
vcore core_vm_source core_vm 0

* Eight half units of the copies' size, separate instances, input at vm plus the
* step and output held at vm. Their mean gc is what the servo sets; a mismatch
* run then sees the servo's error and only an eighth of one unit's variance.
vunit_supply vgm unit_vgm 0
vstep step 0 dc 0
bin unit_in 0 v=v(vm)+v(step)
eunit unit_hold 0 vm 0 1
vunit unit_hold unit_out 0
xun1 unit_out unit_in 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xup1 unit_out unit_in unit_vgm unit_vgm sky130_fd_pr__pfet_01v8_lvt L=0.5 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414
xun2 unit_out unit_in 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xup2 unit_out unit_in unit_vgm unit_vgm sky130_fd_pr__pfet_01v8_lvt L=0.5 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414
xun3 unit_out unit_in 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xup3 unit_out unit_in unit_vgm unit_vgm sky130_fd_pr__pfet_01v8_lvt L=0.5 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414
xun4 unit_out unit_in 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xup4 unit_out unit_in unit_vgm unit_vgm sky130_fd_pr__pfet_01v8_lvt L=0.5 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414
xun5 unit_out unit_in 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xup5 unit_out unit_in unit_vgm unit_vgm sky130_fd_pr__pfet_01v8_lvt L=0.5 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414
xun6 unit_out unit_in 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xup6 unit_out unit_in unit_vgm unit_vgm sky130_fd_pr__pfet_01v8_lvt L=0.5 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414
xun7 unit_out unit_in 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xup7 unit_out unit_in unit_vgm unit_vgm sky130_fd_pr__pfet_01v8_lvt L=0.5 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414
xun8 unit_out unit_in 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xup8 unit_out unit_in unit_vgm unit_vgm sky130_fd_pr__pfet_01v8_lvt L=0.5 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414

.control
set num_threads=1
op
let vm0 = v(vm)
let vgm0 = v(vgm)
if vm0 < 0.4 | vm0 > 1.4 | vgm0 < vm0 + 0.3 | vgm0 > v(vdd)
  echo "error: bias or rail is not in its running state (vm $&vm0, vgm $&vgm0)"
  quit 1
end

* R1 above and below vr, each from its own drop and the feed that carries its current
let feed_p = @m.xrail.xmp_feed.msky130_fd_pr__pfet_01v8_lvt[id]
let feed_n = @m.xrail.xmn_feed.msky130_fd_pr__nfet_01v8_lvt[id]
let drive_up = v(xrail.vp) - v(xrail.vr)
let drive_down = v(xrail.vr) - v(xrail.vn)
let r1 = (drive_up/feed_p + drive_down/feed_n)/2
set r1 = "$&r1"

* Supply currents: the servo alone (the cell less its vm replica and the
* rail's loads), the vm replica, and the whole load of the rail
let rail_cell = i(vrail_supply)
let core_load = i(vcore_supply)
let unit_load = i(vunit_supply)
let pass = @m.xrail.xmp_pass.msky130_fd_pr__pfet_01v8_lvt[id]
let vm_replica = @m.xrail.xmp_rep.msky130_fd_pr__pfet_01v8_lvt[id]
let servo_ua = 1e6*(rail_cell - core_load - unit_load - vm_replica)
let vm_replica_ua = 1e6*vm_replica
let core_ua = 1e6*core_load
let rail_load_ua = 1e6*(pass - unit_load)
set servo_ua = "$&servo_ua"
set vm_replica_ua = "$&vm_replica_ua"
set core_ua = "$&core_ua"
set rail_load_ua = "$&rail_load_ua"
let drive_mv = 500*(drive_up + drive_down)
set drive_mv = "$&drive_mv"
set vgm0 = "$&vgm0"

* Incremental gc from a +-1 mV step about vm
dc vstep -1m 1m 1m
let gc = (i(vunit)[2] - i(vunit)[0])/(v(step)[2] - v(step)[0])/8
let gc_us = 1e6*gc
let gc_r1 = gc*$r1
let r1_kohm = $r1/1e3
let drive_mv = $drive_mv
let vgm_v = $vgm0
let servo_ua = $servo_ua
let vm_replica_ua = $vm_replica_ua
let core_ua = $core_ua
let rail_load_ua = $rail_load_ua
if $r1 < 3e3 | $r1 > 30e3 | drive_mv < 30
  echo "error: R1 reads $r1 ohm and the drive $drive_mv mV, the servo is not in its running state"
  let gc_r1 = -1
end
print gc_r1 gc_us r1_kohm drive_mv vgm_v servo_ua vm_replica_ua core_ua rail_load_ua
.endc
.end
