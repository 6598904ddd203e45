chaos_core offsets against vm: summing node with the sign current off, block trips
.option reltol=1e-6

* The block's own schematic netlist, since the core is simulated flat from its layout
.include ../build/xschem/integrator.spice

vvdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias vdd 0 en nbias pbias rb bias_cgm
xrail vdd 0 en nbias pbias vgm vm vctl vctl vm_replica

* Core at its origin. The sign circuit's tail gate sits at vdd and its sinks'
* gates at ground, so it sends nothing into vs or vm, and what is left at vs is
* the copies' offset.
ez z 0 vm 0 1
ey y 0 vm 0 1
ex x 0 vm 0 1
xcore vdd 0 vgm 0 vdd rb core_vm vs z y x chaos_core

* The core's vm return goes first into a copy of vm, so that the trips are
* read against the replica alone, then into vm itself for the shift it causes
ecore_vm core_vm_copy 0 vm 0 1
vcore_vm core_vm_copy core_vm_probe 0
rcore_copy core_vm_probe core_vm 1m
rcore_link core_vm vm 1e12

* Each probe reads the current that the unit delivers into a node held at vm
ehold hold 0 vm 0 1

* Integrating block with rd on its st, as on z and y: st held at vm, in
* servoed to zero the current into it. Its middle cell reads vm.
bic_in ic_in 0 v=v(vm)+1e8*i(vic_probe)
xic vgm 0 ic_in hold ic_st ic_mid ic_vs ic_vm integrator
vic_probe ic_st hold 0
vic_vs ic_vs hold 0
vic_vm ic_vm hold 0

* Copy into vs: rd servoed to zero its current
bcopy_rd copy_rd 0 v=v(vm)-1e8*i(vcopy_probe)
xcopy vgm 0 hold copy_rd copy_st copy_mid copy_vs copy_vm integrator
vcopy_probe copy_vs hold 0
vcopy_st copy_st hold 0
vcopy_vm copy_vm hold 0

.control
set num_threads=1

* The core's share of vm: its net current and the shift it causes once joined
op
let vm_load = -1e6*i(vcore_vm)
let vm_alone = v(vm)
set vm_load = "$&vm_load"
set vm_alone = "$&vm_alone"
alter rcore_copy 1e12
alter rcore_link 1m
op
let vm_shift = 1e3*(v(vm) - $vm_alone)
set vm_shift = "$&vm_shift"
alter rcore_copy 1m
alter rcore_link 1e12
op

* A servo holds 0.1 nA per 10 mV of trip. More than 1 nA means that it has
* not closed, or that a trip lies 100 mV or more from vm.
let residual_na = 1e9*(abs(i(vic_probe)) + abs(i(vcopy_probe)))
if residual_na > 1
  echo "error: the trip servos left $&residual_na nA in their probes"
  quit 1
end

let vs_offset_mv = 1e3*(v(vs) - v(vm))
let ic_trip_mv = 1e3*(v(ic_in) - v(vm))
let copy_trip_mv = 1e3*(v(copy_rd) - v(vm))
let mid_offset_mv = 1e3*(v(ic_mid) - v(vm))
let vm_v = v(vm)
let vm_load_ua = $vm_load
let vm_shift_mv = $vm_shift
print vs_offset_mv ic_trip_mv mid_offset_mv copy_trip_mv vm_load_ua vm_shift_mv vm_v
.endc
.end
