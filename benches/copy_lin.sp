integrator copy and middle path, schematic: incremental gain over +-250 mV of the state, saturation at 5 Vu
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

* The core is the rail's load, as in the integrator bench
xcore vdd 0 vgm nref pref rb core_vm core_vs core_vm core_vm core_vm chaos_core
ecore core_vm_source 0 vm 0 1
vcore core_vm_source core_vm 0

* State at vm plus the sweep on rd, input and st at vm
ehold hold 0 vm 0 1
vdrive drive 0 dc 0
brd rd 0 v=v(vm)+v(drive)
xdut vgm 0 hold rd dut_st mid dut_vs dut_vm integrator
vist dut_st hold 0

* Each probe reads the current delivered into a node held at vm
vivs dut_vs hold 0
vivm dut_vm hold 0

* Next block on mid, its two full units into a node held at vm
xnext vgm 0 mid hold next_st next_mid next_vs next_vm integrator
vinext next_st hold 0
vnvs next_vs hold 0
vnvm next_vm hold 0

* Sign circuit for Is, on copies of the rail and the references, outputs at vm
evgm_copy vgm_copy 0 vgm 0 1
epref_copy pref_copy 0 pref 0 1
enref_copy nref_copy 0 nref 0 1
vsign_drive sign_drive 0 dc 0
bsign sign_source 0 v=v(vm)+v(sign_drive)
rsign sign_source sign_x 1k
xsign vdd 0 vgm_copy nref_copy pref_copy sign_x sign_sn sign_sp sign_vi
visn sign_sn hold 0
visp sign_sp hold 0

.control
set num_threads=1
set failures = 0

* Sign current with x 250 mV either side of vm
dc vsign_drive -250m 250m 500m
let is = (i(visn)[0] - i(visn)[1])/2
if i(visn)[0] <= 0 | i(visn)[1] >= 0
  echo "error: sign current does not change sides"
  let is = 1e-9
  set failures = 1
end
set is = "$&is"

* Small-signal gains at vm. Both rise with the state: the copy's current
* into vs, and the next block's current through mid.
dc vdrive -1m 1m 1m
let step = v(rd)[2] - v(rd)[0]
let gc = (i(vivs)[2] - i(vivs)[0])/step
let gp = (i(vinext)[2] - i(vinext)[0])/step
set gc = "$&gc"
set gp = "$&gp"
if gc <= 0 | gp <= 0
  echo "error: a path has the wrong sign (copy $gc S, next block $gp S)"
  set failures = 1
  set gc = 1
  set gp = 1
end

* Incremental gains over +-250 mV against them
dc vdrive -250m 250m 1m
let copy_error = abs(deriv(i(vivs))/$gc - 1)
let path_error = abs(deriv(i(vinext))/$gp - 1)
let drive = v(drive)
let above = drive gt 0
let below = drive lt 0
let copy_above_pct = 100*vecmax(copy_error*above)
let copy_below_pct = 100*vecmax(copy_error*below)
let path_above_pct = 100*vecmax(path_error*above)
let path_below_pct = 100*vecmax(path_error*below)
let copy_lin_pct = 100*vecmax(copy_error)
let path_lin_pct = 100*vecmax(path_error)
set lin_figures = ( $&copy_lin_pct $&path_lin_pct $&copy_above_pct $&copy_below_pct $&path_above_pct $&path_below_pct )

* Copy current at +-5 Vu over gc times 5 Vu, with Vu = Is/gc read here
let vu = $is/$gc
if vu < 0.02 | vu > 0.3
  echo "error: Vu reads $&vu V"
  set failures = 1
  let vu = 0.1
end
let span = 5*vu
set vu = "$&vu"
set span = "$&span"
dc vdrive -$span $span $span
let current = i(vivs)
let linear = $gc*$span
let sat_above = (current[2] - current[1])/linear
let sat_below = (current[1] - current[0])/linear
let copy_sat = sat_above
if sat_below < copy_sat
  let copy_sat = sat_below
end
set sat_figures = ( $&copy_sat $&sat_above $&sat_below $vu )

* Figures
op
let copy_lin_pct = $lin_figures[1]
let path_lin_pct = $lin_figures[2]
let copy_above_pct = $lin_figures[3]
let copy_below_pct = $lin_figures[4]
let path_above_pct = $lin_figures[5]
let path_below_pct = $lin_figures[6]
let copy_sat = $sat_figures[1]
let copy_sat_above = $sat_figures[2]
let copy_sat_below = $sat_figures[3]
let vu_mv = 1e3*$sat_figures[4]
let gc_us = 1e6*$gc
let path_us = 1e6*$gp
let is_ua = 1e6*$is
if $failures > 0
  let copy_lin_pct = 1e3
  let path_lin_pct = 1e3
  let copy_sat = -1
end
print copy_lin_pct path_lin_pct copy_sat vu_mv
print copy_above_pct copy_below_pct path_above_pct path_below_pct
print copy_sat_above copy_sat_below gc_us path_us is_ua
.endc
.end
