chaos_core effective a and net signal current into vm, states driven
.option reltol=1e-6

vvdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias vdd 0 en nbias pbias bias_cgm
xref vdd 0 en pref nref vu_ref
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
vvm vm vm_link 0
rvm_link vm_link core_vm 1m
xcore vdd 0 vgm nref pref core_rb core_vm vs z y x chaos_core

* Holds for vs and the core's vm, open in the running circuit. Closed, with
* the link to the replica open, they read the current a state sends into vs.
rvs_hold vs vs_hold 1e12
vvs_hold vs_hold 0 dc 0.7
rvm_hold core_vm vm_hold 1e12
vvm_hold vm_hold 0 dc 0.7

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
  op
  let vs_now = v(vs)
  let vm_now = v(core_vm)
  alter vvs_hold dc=$&vs_now
  alter vvm_hold dc=$&vm_now

  * Step each state by +-2 mV, the others held
  foreach k 1 2 3
    set state = $states[$k]
    set sign = $signs[$k]
    dc vd$state -2m 2m 2m
    let step = v($state)[2] - v($state)[0]
    let a_state = $sign*(v(vs)[2] - v(vs)[0])/step
    let into_vm = (i(vvm)[0] - i(vvm)[2])/step
    set a_state = "$&a_state"
    set into_vm = "$&into_vm"

    alter rvm_link 1e12
    alter rvs_hold 1m
    alter rvm_hold 1m
    dc vd$state -2m 2m 2m
    let into_vs = (i(vvs_hold)[2] - i(vvs_hold)[0])/(v($state)[2] - v($state)[0])
    let vm_share = 100*abs($into_vm/into_vs)
    alter rvm_link 1m
    alter rvs_hold 1e12
    alter rvm_hold 1e12

    set a_values = ( $a_values $a_state )
    set vm_shares = ( $vm_shares $&vm_share )
    echo "x side $side, state $state: a $a_state, vm share $&vm_share %"
  end
end

* Worst of the six steps, a taken by its distance from 0.8
op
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
print a_eff vm_error_pct
.endc
.end
