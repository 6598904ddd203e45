integrator block, schematic: gm, tau, leak, linearity, current limit and the copy's weight
.option reltol=1e-6

* The blocks' own schematic netlists, since the core is simulated flat from its layout
.include ../build/xschem/integrator.spice
.include ../build/xschem/sign_vi.spice

vvdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias vdd 0 en nbias pbias rb bias_cgm
xref vdd 0 en pref nref vu_ref
xrail vdd 0 en nbias pbias vgm vm vctl vctl vm_replica

* The core is the rail's load. Its states sit at vm and its vm return goes
* into a copy, so that its many DC solutions leave the replica's vm alone.
xcore vdd 0 vgm nref pref rb core_vm core_vs core_vm core_vm core_vm chaos_core
ecore core_vm_source 0 vm 0 1
vcore core_vm_source core_vm 0

* Previous state u at vm plus the drive, into in through a middle cell as in
* the core, so that gm, tau and the leak are read from state to state. The
* direct path drives in itself for the current limit.
vdrive drive 0 dc 0 ac 1
bu u 0 v=v(vm)+v(drive)
xfeed vgm 0 u feed middle
rfeed feed in 1m
bdirect direct 0 v=v(vm)+v(drive)
rdirect direct in 1e12

* Block under test, rd on st as on z and y
xdut vgm 0 in st st mid dut_vs dut_vm integrator
xcst st 0 sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1 m=1

* Next block's input on mid, everything else of it at vm
xnext vgm 0 mid next_hold next_hold next_mid next_hold next_hold integrator
enext next_hold 0 vm 0 1

* st held at vm for DC only, so the AC run sees the state cap
est st_zero 0 vm 0 1
vstep st_hold st_zero dc 0
vist st_probe st_hold 0
lst st st_probe 1e6

* vs and vm of the block held at vm, each probe reads the current delivered
ecopy copy_hold 0 vm 0 1
vivs dut_vs copy_hold 0
vivm dut_vm copy_hold 0

* Sign circuit for Is, on copies of the rail and the references so that
* their loads are the same as without it, its outputs held at vm
evgm_copy vgm_copy 0 vgm 0 1
epref_copy pref_copy 0 pref 0 1
enref_copy nref_copy 0 nref 0 1
vsign_drive sign_drive 0 dc 0
bsign sign_source 0 v=v(vm)+v(sign_drive)
rsign sign_source sign_x 1k
xsign vdd 0 vgm_copy nref_copy pref_copy sign_x sign_sn sign_sp sign_vi
visn sign_sn copy_hold 0
visp sign_sp copy_hold 0

* RS as chaos_core draws it (r_s1 to r_s3), 10 mV across. Keep these lines
* equal to the core's, since gc_rs reads this copy.
brs rs_drive 0 v=v(vm)+0.01
vrs rs_drive rs_top 0
xrs1 rs_1 rs_top 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1 m=1
xrs2 rs_2 rs_1 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1 m=1
xrs3 copy_hold rs_2 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=2 m=2

.control
set num_threads=1
set failures = 0

* Operating point with everything at vm
op
let vm0 = v(vm)
let vgm0 = v(vgm)
let ic0 = i(vist)
set vm0 = "$&vm0"
set vgm0 = "$&vgm0"
set ic0 = "$&ic0"
if vm0 < 0.4 | vm0 > 1.4 | vgm0 < vm0 + 0.3 | vgm0 > v(vdd)
  echo "error: bias or rail is not in its running state (vm $vm0, vgm $vgm0)"
  quit 1
end
let rs = 0.01/i(vrs)
if rs < 100 | rs > 1e5
  echo "error: RS reads $&rs ohm"
  let rs = -1
  set failures = 1
end
set rs = "$&rs"

* Sign current with x 250 mV either side of vm
dc vsign_drive -250m 250m 500m
let is = (i(visn)[0] - i(visn)[1])/2
if i(visn)[0] <= 0 | i(visn)[1] >= 0
  echo "error: sign current does not change sides"
  let is = 1e-9
  set failures = 1
end
set is = "$&is"

* Drive and st steps of +-1 mV, differences taken inside each sweep
dc vdrive -1m 1m 1m
let ic = i(vist)
let step = v(drive)[2] - v(drive)[0]
let gm = (ic[2] - ic[0])/step
let gm_in = -(ic[2] - ic[0])/(v(in)[2] - v(in)[0])
let mid_gain = (v(in)[2] - v(in)[0])/step
set gm = "$&gm"
set gm_in = "$&gm_in"
set mid_gain = "$&mid_gain"
if gm <= 0
  echo "error: the block inverts or has no gain (gm $&gm S from state to state)"
  set failures = 1
end

dc vstep -1m 1m 1m
let ic = i(vist)
let step = v(st)[2] - v(st)[0]
let go = -(ic[2] - ic[0])/step
let gc = (i(vivs)[2] - i(vivs)[0])/step
let twin = (i(vivm)[2] - i(vivm)[0])/step
set go = "$&go"
set gc = "$&gc"
set twin = "$&twin"
if gc <= 0
  echo "error: the copy into vs has the wrong sign (gc $&gc S)"
  let gc = 1e-12
  set failures = 1
end
set gc = "$&gc"

* Large-signal gm over +-240 mV of the previous state, the point at zero left out
dc vdrive -240m 240m 2m
let vin = v(drive)
let ic = i(vist)
let near_zero = abs(vin) lt 0.5m
let span = vin + near_zero
let chord = (ic - $ic0)/span
let incremental = deriv(ic)
let chord_error = abs(chord/$gm - 1)*(1 - near_zero)
let incremental_error = abs(incremental/$gm - 1)
let lin_pct = 100*vecmax(chord_error)
let lin_incr_pct = 100*vecmax(incremental_error)
set lin_pct = "$&lin_pct"
set lin_incr_pct = "$&lin_incr_pct"

* Output current for any input from vss to vgm, then for any previous state
* through the middle cell
let sweep_low = -$vm0
let sweep_high = $vgm0 - $vm0
set sweep_low = "$&sweep_low"
set sweep_high = "$&sweep_high"
alter rfeed 1e12
alter rdirect 1m
dc vdrive $sweep_low $sweep_high 5m
let ic_max = vecmax(abs(i(vist)))
let in_span = vecmax(v(in)) - vecmin(v(in))
set ic_max = "$&ic_max"
set in_span = "$&in_span"
alter rdirect 1e12
alter rfeed 1m
dc vdrive $sweep_low $sweep_high 5m
let ic_max_mid = vecmax(abs(i(vist)))
let in_span_mid = vecmax(v(in)) - vecmin(v(in))
set ic_max_mid = "$&ic_max_mid"
set in_span_mid = "$&in_span_mid"
if $in_span < 0.95*$vgm0 | $in_span_mid >= $in_span
  echo "error: the direct drive spans $in_span V of in, the middle cell $in_span_mid V"
  set failures = 1
end

* Small-signal gain and unity frequency from the previous state to st
ac dec 50 100 10g
let gain = mag(v(st))
let gain_low = -1
let unity_hz = -1
meas ac gain_low find gain at=100
meas ac unity_hz when gain=1 fall=1
if unity_hz <= 0
  echo "error: no unity frequency from the previous state to st"
  let unity_hz = 1e15
  set failures = 1
end
let leak_ac = 1/gain_low
let leak_op = abs($go/$gm)
if abs(leak_ac - leak_op) > 0.05*leak_op + 1e-4
  echo "error: the AC gain at 100 Hz gives a leak of $&leak_ac, the operating point $&leak_op"
  set failures = 1
end
let tau_ns = 1e9/(2*pi*unity_hz)
let c_st_pf = 1e12*$gm/(2*pi*unity_hz)

* Figures
let gm_us = 1e6*$gm
let gm_in_us = 1e6*$gm_in
let mid_gain = $mid_gain
let leak = $go/$gm
let dc_gain = $gm/$go
let lin_pct = $lin_pct
let lin_incr_pct = $lin_incr_pct
let gc_us = 1e6*$gc
let rs_ohm = $rs
let gc_rs = $gc*$rs
let twin_ratio = $twin/$gc
let is_ua = 1e6*$is
let ic_max_ua = 1e6*$ic_max
let ic_max_mid_ua = 1e6*$ic_max_mid
let ic_limit_ratio = $ic_max/$is
let vm_v = $vm0
let vgm_v = $vgm0
if $failures > 0
  let tau_ns = -1
  let leak = 1
  let lin_pct = 1e3
  let gc_rs = -1
  let ic_limit_ratio = 1e3
end

print gm_us tau_ns leak dc_gain lin_pct ic_max_ua ic_limit_ratio
print gc_us rs_ohm gc_rs is_ua
let in_span_mid_v = $in_span_mid
print gm_in_us mid_gain c_st_pf lin_incr_pct ic_max_mid_ua in_span_mid_v twin_ratio vm_v vgm_v
.endc
.end
