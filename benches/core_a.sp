chaos_core effective a and net signal current into vm, states driven
.option reltol=1e-6

vvdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias vdd 0 en nbias pbias bias_cgm
xrail vdd 0 en nbias pbias vgm vm vctl vctl vm_replica

* States driven from absolute sources set to vm from the operating point,
* each with a step source in series
vz z_base 0 dc 0.7
vy y_base 0 dc 0.7
vx x_base 0 dc 0.8
vdz z_source z_base dc 0
vdy y_source y_base dc 0
vdx x_source x_base dc 0
rz z_source z 100
ry y_source y 100
rx x_source x 100

* The probe reads the net current that the core sends into the replica's vm
vvm vm core_vm 0
xcore vdd 0 vgm nbias pbias core_vm vs z y x chaos_core

* Copy of RS at the voltages across the core's own, for the current into vs
ers_vm rs_vm 0 core_vm 0 1
ers_vs rs_vs_source 0 vs 0 1
vrs rs_vs_source rs_vs 0
xrs_copy rs_vm rs_vs 0 sky130_fd_pr__res_high_po W=1.41 L=7.5 mult=1 m=1

.control
set num_threads=1
set states = ( z y x )
set signs = ( 1 -1 1 )
set a_values = ( )
set vm_shares = ( )

* Equilibria at x = vm +- 100 mV (one Vu), z and y at vm. Two passes put the
* states on vm as the core's own current moves it.
foreach side 1 -1
  foreach pass 1 2
    op
    let vm_now = v(vm)
    let x_now = vm_now + $side*0.1
    alter vz dc=$&vm_now
    alter vy dc=$&vm_now
    alter vx dc=$&x_now
  end

  * Step each state by +-2 mV, the others held
  foreach k 1 2 3
    set state = $states[$k]
    set sign = $signs[$k]
    dc vd$state -2m 2m 2m
    let step = v($state)[2] - v($state)[0]
    let a_state = $sign*(v(vs)[2] - v(vs)[0])/step
    let into_vs = i(vrs)[2] - i(vrs)[0]
    let into_vm = i(vvm)[0] - i(vvm)[2]
    let vm_share = 100*abs(into_vm/into_vs)
    set a_values = ( $a_values $&a_state )
    set vm_shares = ( $vm_shares $&vm_share )
    echo "x side $side, state $state: a $&a_state, vm share $&vm_share %"
  end
end

* Worst of the six steps, a taken by its distance from 0.8
op
let rs_kohm = 1e-3*(v(vs) - v(core_vm))/i(vrs)
let a_eff = -1
let a_error = -1
let vm_error_pct = -1
let count = 0
foreach a $a_values
  if abs($a - 0.8) > a_error
    let a_error = abs($a - 0.8)
    let a_eff = $a
  end
  let count = count + 1
end
foreach share $vm_shares
  if $share > vm_error_pct
    let vm_error_pct = $share
  end
end
if count <> 6
  echo "error: $&count of 6 state steps ran"
  let a_eff = -1
  let vm_error_pct = 1e3
end
print a_eff vm_error_pct rs_kohm
.endc
.end
