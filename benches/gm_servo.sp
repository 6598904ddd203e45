gm servo: copy gc of a half unit against the servo's R1, and the servo's sense error
.option reltol=1e-6

vvdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias vdd 0 en nbias pbias rb bias_cgm
xref vdd 0 en pref nref vu_ref
xrail vdd 0 en nbias pbias vgm vm vctl vctl vm_replica

* The core is the rail's load, with its states at vm as in the integrator bench
xcore vdd 0 vgm nref pref rb core_vm core_vs core_vm core_vm core_vm chaos_core
ecore core_vm_source 0 vm 0 1
vcore core_vm_source core_vm 0

* Integrator input at vm behind the summing node's resistance
vdrive drive 0 dc 0
bin in_source 0 v=v(vm)+v(drive)
rin in_source in 2k
xdut 0 vgm in st stb pos neg integrator
xcst st 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1

* st and both copies held at vm
est st_zero 0 vm 0 1
vstep st_hold st_zero dc 0
vist st_probe st_hold 0
lst st st_probe 1e6
ecopy copy_hold 0 vm 0 1
vipos pos copy_hold 0
vineg neg copy_hold 0

.control
set num_threads=1
op
let vm0 = v(vm)
let vgm0 = v(vgm)
if vm0 < 0.4 | vm0 > 1.4 | vgm0 < vm0 + 0.3 | vgm0 > v(vdd)
  echo "error: bias or rail is not in its running state (vm $&vm0, vgm $&vgm0)"
  quit 1
end

* R1 from its own drop and the feed unit that sinks its current
let feed = @m.xrail.xmn_feed.msky130_fd_pr__nfet_01v8_lvt[id]
let r1 = (v(xrail.vr) - v(xrail.vn))/feed

* The sense half unit's net output current against twice the R1 current.
* The kit's PMOS reports its drain current as a positive magnitude.
let sourced = @m.xrail.xmp_gm.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xrail.xmn_gm.msky130_fd_pr__nfet_01v8_lvt[id]
let sense_pct = 100*(sourced/(2*feed) - 1)
set r1 = "$&r1"
set sense_pct = "$&sense_pct"
set vgm0 = "$&vgm0"

* gm and the copies' gc from +-1 mV steps, as the integrator bench takes them
dc vdrive -1m 1m 1m
let ic = i(vist)
let gm = -(ic[2] - ic[0])/(v(drive)[2] - v(drive)[0])
set gm = "$&gm"
dc vstep -1m 1m 1m
let step = v(st)[2] - v(st)[0]
let gc_pos = (i(vipos)[2] - i(vipos)[0])/step
let gc_neg = -(i(vineg)[2] - i(vineg)[0])/step
let gc = gc_pos
if abs(gc_neg - $gm/2) > abs(gc_pos - $gm/2)
  let gc = gc_neg
end

let gc_us = 1e6*gc
let r1_kohm = $r1/1e3
let gc_r1 = gc*$r1
let gc_pos_r1 = gc_pos*$r1
let gc_neg_r1 = gc_neg*$r1
let sense_pct = $sense_pct
let vgm_v = $vgm0
if $r1 < 1e3 | $r1 > 50e3
  echo "error: R1 reads $r1 ohm, the servo is not in its running state"
  let gc_r1 = -1
end
print gc_r1 sense_pct gc_us r1_kohm gc_pos_r1 gc_neg_r1 vgm_v
.endc
.end
