* vm start-up: 1 us supply ramp with no operating point, then an enable restart

vsup vdd 0 pwl(0 0 1u {vdd})
ven en_source 0 pwl(0 0 1u {vdd} 5u {vdd} 5.0005u 0 6u 0 6.0005u {vdd})
ren en_source en 1k

xbias vdd 0 en nbias pbias bias_cgm
xref vdd 0 en pref nref vu_ref
xrail vdd 0 en nbias pbias vgm vm vctl vctl vm_replica
* the core is the rail's load, as in the whole circuit
xcore vdd 0 vgm nref pref core_rb vm vs z y x chaos_core

.control
set num_threads=1
save v(vm)
tran 1n 9u uic
set filetype=binary
write vm_start.raw v(vm)
.endc
.end
