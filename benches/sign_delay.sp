chaos_core sign path delay: state cap crossing the sign trip to the sign current crossing zero, in tau
.option reltol=1e-6

vvdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias vdd 0 en nbias pbias rb bias_cgm
xref vdd 0 en pref nref vu_ref
xrail vdd 0 en nbias pbias vgm vm vctl vctl vm_replica

* Sign on or off. With pref at vdd and nref at ground the sign circuit sends
* nothing, so the difference of the two runs is its current alone.
.param sign_on=1
bpref core_pref 0 v=sign_on*v(pref)+(1-sign_on)*v(vdd)
bnref core_nref 0 v=sign_on*v(nref)
xcore vdd 0 vgm core_nref core_pref rb core_vm vs z y x chaos_core

* vm, vs and z held on a copy of vm, so that the replica's own vm stays put
ecore core_vm_source 0 vm 0 1
vcore core_vm_source core_vm 0
vvs vs core_vm 0
ez z 0 vm 0 1

* y steps one Vu off vm, so x ramps at Vu/tau through its crossing
.param side=1
.param vu=0.1
.param start=0.15
vstep step 0 pwl(0 0 100p 0 120p {side*vu})
by y 0 v=v(vm)+v(step)

* x starts 1.5 Vu on the far side. The inductor holds it there at the
* operating point and keeps its current through the ramp (2 pA of drift in
* 10 ns), so it lets x go. 1 MH stalls the first transient step.
bx_base x_base 0 v=v(vm)
vxoff x_hold x_base dc {-side*start}
lx x_hold x 1e3

.control
set num_threads=1
set failed = 0

* Sign trip: on minus off in a DC sweep of x, y at vm
alterparam side=0
alterparam sign_on=1
reset
dc vxoff -10m 10m 0.05m
let i_on = i(vvs)
set trip_plot = $curplot
alterparam sign_on=0
reset
dc vxoff -10m 10m 0.05m
let i_sign = {$trip_plot}.i_on - i(vvs)
let x_rel = v(x) - v(vm)
let trip = 1
meas dc trip find x_rel when i_sign=0 cross=1
if trip > 0.5
  echo "error: the sign current does not cross zero over +-10 mV"
  set failed = 1
  let trip = 0
end
set trip_value = "$&trip"

* Ramps up and down, each with the sign on and off
* Results are kept in variables, since each run opens a new plot
set delay_rise = 1e3
set delay_fall = 1e3
set tau_rise = 0
set tau_fall = 0
foreach direction 1 -1
  alterparam side=$direction
  alterparam sign_on=1
  reset
  tran 2p 9n
  linearize i(vvs) v(xcore.xc) v(vm)
  let i_on = i(vvs)
  let xc_rel = v(xcore.xc) - v(vm)
  set on_plot = $curplot
  alterparam sign_on=0
  reset
  tran 2p 9n
  linearize i(vvs)
  let i_sign = {$on_plot}.i_on - i(vvs)
  let xc_rel = {$on_plot}.xc_rel
  let slope = deriv(xc_rel)
  let t_state = -1
  let t_sign = -1
  let slope_at = 0
  meas tran t_state when xc_rel=$trip_value cross=1 td=0.2n
  meas tran t_sign when i_sign=0 cross=1 td=0.2n
  if t_state < 0 | t_sign < 0
    echo "error: no crossing of the state or of the sign current, direction $direction"
    set failed = 1
  else
    meas tran slope_at find slope at=t_state
    if abs(slope_at) < 1e6
      echo "error: x does not ramp, direction $direction"
      set failed = 1
    else
      let tau_now = 0.1/abs(slope_at)
      let delay_now = (t_sign - t_state)/tau_now
      if $direction > 0
        set delay_rise = "$&delay_now"
        set tau_rise = "$&tau_now"
      else
        set delay_fall = "$&delay_now"
        set tau_fall = "$&tau_now"
      end
    end
  end
end

* Figures, the slower direction judged
let delay_rise_tau = $delay_rise
let delay_fall_tau = $delay_fall
let delay_tau = delay_rise_tau
if delay_fall_tau > delay_rise_tau
  let delay_tau = delay_fall_tau
end
let tau_ns = 1e9*($tau_rise + $tau_fall)/2
let trip_mv = 1e3*$trip_value
let delay_ns = delay_tau*tau_ns
if $failed > 0
  let delay_tau = 1e3
end
print trip_mv tau_ns delay_rise_tau delay_fall_tau delay_ns delay_tau
.endc
.end
