chaos_core weights, Vu and net signal current into vm, states driven
.option reltol=1e-6

vvdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias vdd 0 en nbias pbias rb bias_cgm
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
rz z_source z 1
ry y_source y 1
rx x_source x 1

* The probe reads the net current that the core sends into the replica's vm
vvm vm vm_link 0
rvm_link vm_link core_vm 1m
xcore vdd 0 vgm nref pref rb core_vm vs z y x chaos_core

* Holds for vs and the core's vm, open in the running circuit. Closed, with
* the link to the replica open, they read the current a state sends into vs.
rvs_hold vs vs_hold 1e12
vvs_hold vs_hold 0 dc 0.7
rvm_hold core_vm vm_hold 1e12
vvm_hold vm_hold 0 dc 0.7

.control
set num_threads=1
set states = ( z y x )
set a_values = ( )
set a_names = ( )
set vm_shares = ( )

* Integrator gain at the origin, in the units of tau: the current that
* y sends into x and z into y per volt, each state held
foreach pass 1 2
  op
  let vm_now = v(vm)
  alter vz dc=$&vm_now
  alter vy dc=$&vm_now
  alter vx dc=$&vm_now
end
dc vdy -2m 2m 2m
let gain_xy = (i(vdx)[2] - i(vdx)[0])/(v(y)[2] - v(y)[0])
set gain_xy = "$&gain_xy"
dc vdz -2m 2m 2m
let gain_yz = (i(vdy)[2] - i(vdy)[0])/(v(z)[2] - v(z)[0])
set gain_yz = "$&gain_yz"
let gain_state = ($gain_xy + $gain_yz)/2
if gain_state <= 0
  echo "error: the integrators are not non-inverting (gain $gain_xy and $gain_yz A/V)"
  let gain_state = 1
end
set gain_state = "$&gain_state"

* Vu on each side: with z and y at vm, the x at which vs returns to vm
foreach side 1 -1
  foreach pass 1 2
    op
    let vm_now = v(vm)
    let x_now = vm_now + $side*0.1
    alter vz dc=$&vm_now
    alter vy dc=$&vm_now
    alter vx dc=$&x_now
  end
  dc vdx -60m 60m 0.5m
  let x_rel = v(x) - v(core_vm)
  let vs_rel = v(vs) - v(core_vm)
  let x_cross = 0
  meas dc x_cross find x_rel when vs_rel=0
  let vu_side = $side*x_cross
  if vu_side < 0.03
    echo "error: no equilibrium of x found on side $side"
    let vu_side = 1
  end
  if $side > 0
    set vu_plus = "$&vu_side"
  else
    set vu_minus = "$&vu_side"
  end
end

* Each weight is the current that a state step sends into z, over the
* integrators' own gain, so every loss at vs and in z's input is counted.
* Each state stepped by +-2 mV at 1 and 2 Vu from vm on both sides, the
* others at the equilibrium (z and y at vm, x at one Vu on the same side).
* Two passes put the states where the core's own current has moved vm.
foreach level 1 2
  foreach side 1 -1
    if $side > 0
      set vu = $vu_plus
      set tag = _plus$level
    else
      set vu = $vu_minus
      set tag = _minus$level
    end
    foreach k 1 2 3
      set state = $states[$k]
      foreach pass 1 2
        op
        let vm_now = v(vm)
        let x_now = vm_now + $side*$vu
        let state_now = vm_now + $side*$level*$vu
        alter vz dc=$&vm_now
        alter vy dc=$&vm_now
        alter vx dc=$&x_now
        alter v$state dc=$&state_now
      end
      op
      let vs_now = v(vs)
      let vm_now = v(core_vm)
      alter vvs_hold dc=$&vs_now
      alter vvm_hold dc=$&vm_now

      dc vd$state -2m 2m 2m
      let step = v($state)[2] - v($state)[0]
      let a_state = -(i(vdz)[2] - i(vdz)[0])/step/$gain_state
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
      set a_names = ( $a_names a_$state$tag )
      set vm_shares = ( $vm_shares $&vm_share )
    end
  end
end

* Figures. a_eff is the weight farthest from 0.782, the middle of the
* budget's 0.744 to 0.82, so it leaves that band first.
op
let a_eff = -1
let a_error = -1
let a_low = 1e3
let a_high = -1e3
let a_sum = 0
let count = 0
foreach a $a_values
  if abs($a - 0.782) > a_error
    let a_error = abs($a - 0.782)
    let a_eff = $a
  end
  if $a < a_low
    let a_low = $a
  end
  if $a > a_high
    let a_high = $a
  end
  let a_sum = a_sum + $a
  let count = count + 1
end
let weight_spread_pct = 100*(a_high - a_low)/(a_sum/count)
let vm_error_pct = -1
foreach share $vm_shares
  if $share > vm_error_pct
    let vm_error_pct = $share
  end
end
if count <> 12
  echo "error: $&count of 12 state steps ran"
  let a_eff = -1
  let weight_spread_pct = 1e3
  let vm_error_pct = 1e3
end

let index = 1
foreach name $a_names
  let $name = $a_values[$&index]
  print $name
  let index = index + 1
end

let vu_plus_mv = 1e3*$vu_plus
let vu_minus_mv = 1e3*$vu_minus
let vu_mv = vu_plus_mv
if abs(vu_minus_mv - 100) > abs(vu_plus_mv - 100)
  let vu_mv = vu_minus_mv
end
print a_eff weight_spread_pct vm_error_pct
let gain_xy_us = 1e6*$gain_xy
let gain_yz_us = 1e6*$gain_yz
print vu_mv vu_plus_mv vu_minus_mv gain_xy_us gain_yz_us
.endc
.end
