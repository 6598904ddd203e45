integrator unit, schematic: gm, DC gain, linearity, current limit and state copies
.option reltol=1e-6

* The units' own schematic netlists, since the core is simulated flat from its layout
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

* Input at vm plus the drive, behind the summing node's resistance
vdrive drive 0 dc 0 ac 1
bin in_source 0 v=v(vm)+v(drive)
rin in_source in 2k

xdut 0 vgm in st stb pos neg integrator
xcst st 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1

* Next stage's input on st, its outputs at vm
xnext 0 vgm st st_next stb_next pos_next neg_next integrator
enext hold_next 0 vm 0 1
vnst st_next hold_next 0
vnpos pos_next hold_next 0
vnneg neg_next hold_next 0

* st held at vm for DC only, so the AC run sees the state cap
est st_zero 0 vm 0 1
vstep st_hold st_zero dc 0
vist st_probe st_hold 0
lst st st_probe 1e6

* Copies held at vm, each probe reads the current the cell delivers
ecopy copy_hold 0 vm 0 1
vipos pos copy_hold 0
vineg neg copy_hold 0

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

* RS, the three segments that chaos_core holds between vs and vm, 10 mV across
brs rs_drive 0 v=v(vm)+0.01
vrs rs_drive rs_top 0
xrs1 rs_1 rs_top 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1
xrs2 rs_2 rs_1 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1
xrs3 copy_hold rs_2 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1

.control
set num_threads=1

* Operating point with everything at vm
op
let vm0 = v(vm)
let vgm0 = v(vgm)
let ic0 = i(vist)
let ipos0 = i(vipos)
let ineg0 = i(vineg)
set ipos0 = "$&ipos0"
set ineg0 = "$&ineg0"
set vm0 = "$&vm0"
set vgm0 = "$&vgm0"
set ic0 = "$&ic0"
if vm0 < 0.4 | vm0 > 1.4 | vgm0 < vm0 + 0.3 | vgm0 > v(vdd)
  echo "error: bias or rail is not in its running state (vm $vm0, vgm $vgm0)"
  quit 1
end
let rs = 0.01/i(vrs)
set rs = "$&rs"

* Sign current with x 250 mV either side of vm
dc vsign_drive -250m 250m 500m
let is = (i(visn)[0] - i(visn)[1])/2
if i(visn)[0] <= 0 | i(visn)[1] >= 0
  echo "error: sign current does not change sides"
  let is = 1
end
set is = "$&is"

* Input and st steps of +-1 mV, differences taken inside each sweep
dc vdrive -1m 1m 1m
let ic = i(vist)
let gm = -(ic[2] - ic[0])/(v(drive)[2] - v(drive)[0])
set gm = "$&gm"
dc vstep -1m 1m 1m
let ic = i(vist)
let ipos = i(vipos)
let ineg = i(vineg)
let step = v(st)[2] - v(st)[0]
let go = -(ic[2] - ic[0])/step
let gc_pos = (ipos[2] - ipos[0])/step
let gc_neg = -(ineg[2] - ineg[0])/step
set go = "$&go"
set gc_pos = "$&gc_pos"
set gc_neg = "$&gc_neg"

* Large-signal gm over +-240 mV, the point at zero left out
dc vdrive -240m 240m 2m
let vin = v(drive)
let ic = i(vist)
let near_zero = abs(vin) lt 0.5m
let span = vin + near_zero
let chord = -(ic - $ic0)/span
let incremental = -deriv(ic)
let chord_error = abs(chord/$gm - 1)*(1 - near_zero)
let incremental_error = abs(incremental/$gm - 1)
let lin_pct = 100*vecmax(chord_error)
let lin_incr_pct = 100*vecmax(incremental_error)
set lin_pct = "$&lin_pct"
set lin_incr_pct = "$&lin_incr_pct"

* Output current for any input from vss to vgm
let low = -$vm0
let high = $vgm0 - $vm0
dc vdrive $&low $&high 5m
let ic_max_ua = 1e6*vecmax(abs(i(vist)))
set ic_max_ua = "$&ic_max_ua"

* Small-signal gain and unity frequency of in to st
ac dec 50 100 10g
let gain = mag(v(st))
let gain_1k = -1
let unity_hz = -1
meas ac gain_1k find gain at=1k
meas ac unity_hz when gain=1 fall=1
let dc_gain = gain_1k
let dc_gain_op = $gm/$go
if dc_gain < 0.95*dc_gain_op | dc_gain > 1.05*dc_gain_op
  echo "error: AC gain $&dc_gain disagrees with gm/go $&dc_gain_op"
  let dc_gain = -1
end
let tau_ns = 1e9/(2*pi*unity_hz)
let c_st_pf = 1e12*$gm/(2*pi*unity_hz)

let gm_us = 1e6*$gm
let gc_pos_us = 1e6*$gc_pos
let gc_neg_us = 1e6*$gc_neg
let gc_us = gc_pos_us
if abs(gc_neg_us - gm_us/2) > abs(gc_pos_us - gm_us/2)
  let gc_us = gc_neg_us
end
let copy_mismatch_pct = 200*(gc_pos_us - gc_neg_us)/(gc_pos_us + gc_neg_us)

* Copy offsets referred to st, from the half units' trip against the replica's
let pos_offset_mv = -1e3*$ipos0/$gc_pos
let neg_offset_mv = 1e3*$ineg0/$gc_neg
let lin_pct = $lin_pct
let lin_incr_pct = $lin_incr_pct
let ic_max_ua = $ic_max_ua
let vm_v = $vm0
let vgm_v = $vgm0

print gm_us dc_gain lin_pct ic_max_ua gc_us copy_mismatch_pct

* a by design (mean copy gc times RS), and the output limit against Is
let is_ua = 1e6*$is
let rs_ohm = $rs
let gc_rs = (gc_pos_us + gc_neg_us)/2*1e-6*rs_ohm
let ic_limit_ratio = ic_max_ua/is_ua
print is_ua rs_ohm gc_rs ic_limit_ratio
print gc_pos_us gc_neg_us pos_offset_mv neg_offset_mv lin_incr_pct dc_gain_op tau_ns c_st_pf vm_v vgm_v
.endc
.end
