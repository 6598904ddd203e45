* vm start-up: 1 us supply ramp with no operating point, then an enable restart

vsup vdd 0 pwl(0 0 1u {vdd})
ven en_source 0 pwl(0 0 1u {vdd} 5u {vdd} 5.0005u 0 6u 0 6.0005u {vdd})
ren en_source en 1k

xbias vdd 0 en nbias pbias bias_cgm
xrail vdd 0 en nbias pbias vgm vm vctl vctl vm_replica
* the core is the rail's load, as in the whole circuit
xcore vdd 0 vgm nbias pbias vm vs z y x chaos_core

.control
set num_threads=1
tran 1n 9u uic

* final values: the mean over the last microsecond of each case, since the running core leaves some ripple on vm
meas tran vm_ramp avg v(vm) from=3.9u to=4.9u
meas tran vm_en avg v(vm) from=7.9u to=8.9u

* last time outside the 5 mV band, counted from the ramp end and the EN rise
let band = 5m
let off_ramp = abs(v(vm) - vm_ramp) - band
let off_en = abs(v(vm) - vm_en) - band
meas tran last_ramp when off_ramp=0 fall=last from=1u to=4.9u
meas tran last_en when off_en=0 fall=last from=6u to=8.9u
let settle_ramp_ns = (last_ramp - 1u) * 1e9
let settle_en_ns = (last_en - 6u) * 1e9
* still outside the band at the end of a case: settled never, so the whole case counts
meas tran ramp_still_out max off_ramp from=4.8u to=4.9u
meas tran en_still_out max off_en from=8.8u to=8.9u
if ramp_still_out > 0
  let settle_ramp_ns = 3900
end
if en_still_out > 0
  let settle_en_ns = 2900
end
let settle_ns = settle_ramp_ns
if settle_en_ns > settle_ns
  let settle_ns = settle_en_ns
end
let vm_v = vm_en
print settle_ramp_ns settle_en_ns
print settle_ns vm_v
.endc
.end
