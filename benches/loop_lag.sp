chaos_core loop lag at the scroll frequency, loop broken at vs, and the sign path delay
.option reltol=1e-6

* The sign circuit's own schematic netlist for the delay, since the core is
* simulated flat from its layout
.include ../build/xschem/sign_vi.spice

vvdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias vdd 0 en nbias pbias rb bias_cgm
xref vdd 0 en pref nref vu_ref
xrail vdd 0 en nbias pbias vgm vm vctl vctl vm_replica
xcore vdd 0 vgm nref pref rb vm vs z y x chaos_core

* Each state is held at DC through its inductor, and at AC as well through
* its resistor when that is closed
vz z_hold 0 dc 0.7 ac 0
vy y_hold 0 dc 0.7 ac 0
vx x_hold 0 dc 0.8 ac 0
lz z_hold z 1e6
ly y_hold y 1e6
lx x_hold x 1e6
rz z_hold z 1e12
ry y_hold y 1e12
rx x_hold x 1e12

* vs is driven, at its own DC level once the states are set
vvs vs_hold 0 dc 0.7 ac 0
rvs vs_hold vs 1e12

* Sign circuit on copies of the rail and the references, x ramped across its
* trip, outputs held at vm
evgm_copy vgm_copy 0 vgm 0 1
epref_copy pref_copy 0 pref 0 1
enref_copy nref_copy 0 nref 0 1
vramp ramp 0 dc 0 pwl(0 -50m 5n -50m 10n 50m 20n 50m 25n -50m 35n -50m)
bsign sign_source 0 v=v(vm)+v(ramp)
rsign sign_source sign_x 1k
xsign vdd 0 vgm_copy nref_copy pref_copy sign_x sign_sn sign_sp sign_vi
esign_hold sign_hold 0 vm 0 1
visn sign_sn sign_hold 0
visp sign_sp sign_hold 0

.control
set num_threads=1
set states = ( z y x )
set lag_values = ( )
set lag_names = ( )
set path_values = ( )
set path_names = ( )
set checks = ( )

* Equilibria at x = vm +- 100 mV (one Vu), z and y at vm. Two passes put
* the states on vm as the core's own current moves it, then vs is driven
* at the level it takes there.
foreach side 1 -1
  if $side > 0
    set tag = _plus
  else
    set tag = _minus
  end
  alter rvs 1e12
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
  alter vvs dc=$&vs_now
  alter rvs 1m

  * States held: the admittance of vs alone
  alter rz 1m
  alter ry 1m
  alter rx 1m
  alter vvs acmag=1
  ac dec 100 100k 2g
  let i_held = i(vvs)
  set plot_held = $curplot

  * Each state driven alone, vs quiet: the current it returns into vs
  alter vvs acmag=0
  foreach state $states
    alter v$state acmag=1
    ac dec 100 100k 2g
    let i_$state = i(vvs)
    set plot_$state = $curplot
    alter v$state acmag=0
  end

  * States free: the integrators' response to vs
  alter vvs acmag=1
  alter rz 1e12
  alter ry 1e12
  alter rx 1e12
  ac dec 100 100k 2g
  let i_free = i(vvs)
  let s_z = v(z)
  let s_y = v(y)
  let s_x = v(x)
  alter vvs acmag=0

  * Return ratio at vs, measured and with lag-free parts: each return path
  * at its low frequency gain, and each state an ideal integrator chain of
  * the same magnitude, its phase rounded to a quarter turn. So the leads
  * on the state caps count against the poles of the paths and of vs.
  * Each ac run opens a plot of its own.
  let i_held = {$plot_held}.i_held
  let w_z = -{$plot_z}.i_z/i_held
  let w_y = -{$plot_y}.i_y/i_held
  let w_x = -{$plot_x}.i_x/i_held
  let loop = 1 - i_free/i_held
  let loop_sum = w_z*s_z + w_y*s_y + w_x*s_x
  let quarter = pi/2
  let p_z = quarter*floor(cph(s_z)/quarter + 0.5)
  let p_y = quarter*floor(cph(s_y)/quarter + 0.5)
  let p_x = quarter*floor(cph(s_x)/quarter + 0.5)
  let ideal_z = mag(s_z)*(cos(p_z) + j(sin(p_z)))
  let ideal_y = mag(s_y)*(cos(p_y) + j(sin(p_y)))
  let ideal_x = mag(s_x)*(cos(p_x) + j(sin(p_x)))
  let loop_ideal = real(w_z[0])*ideal_z + real(w_y[0])*ideal_y + real(w_x[0])*ideal_x
  let sum_error = abs(loop_sum/loop - 1)
  if real(w_z[0])*real(w_y[0]) <= 0 | real(w_z[0])*real(w_x[0]) <= 0
    echo "error: the three states do not reach vs with one sign"
    set checks = ( $checks 1 )
  end

  * Scroll frequency 0.15/tau, tau the geometric mean of the y and x
  * integrators from the magnitude of x over z
  let hertz = real(frequency)
  let tau = 1/(2*pi*hertz*abs(s_x/s_z)^(1/2))
  let f_tau = hertz*tau
  let f_scroll = -1
  meas ac f_scroll when f_tau=0.15
  let omega_tau = 2*pi*0.15
  let loop_lag = -ph(loop/loop_ideal)/omega_tau
  let lag_z = -ph(w_z*s_z/ideal_z)/omega_tau
  let lag_y = -ph(w_y*s_y/ideal_y)/omega_tau
  let lag_x = -ph(w_x*s_x/ideal_x)/omega_tau
  let tau_ns = 1e9*tau
  let lag_at = -1
  let tau_at = -1
  let lz_at = -1
  let ly_at = -1
  let lx_at = -1
  meas ac lag_at find loop_lag at=f_scroll
  meas ac tau_at find tau_ns at=f_scroll
  meas ac lz_at find lag_z at=f_scroll
  meas ac ly_at find lag_y at=f_scroll
  meas ac lx_at find lag_x at=f_scroll
  let sum_at = 1
  meas ac sum_at find sum_error at=f_scroll
  set checks = ( $checks $&sum_at )
  if f_scroll < 0
    echo "error: no scroll frequency found"
    let lag_at = 1e3
  end
  let f_scroll_mhz = 1e-6*f_scroll

  * Return ratio above four times the scroll frequency, to 2 GHz: below
  * unity there, the loop has no second oscillation
  let above = hertz ge 4*f_scroll
  let hf_db = vecmax(db(loop) - 400*(1 - above))
  set hf$tag = "$&hf_db"
  echo "side $side: scroll frequency $&f_scroll_mhz MHz, tau $&tau_at ns"
  set lag_values = ( $lag_values $&lag_at )
  set lag_names = ( $lag_names lag$tag )
  set path_values = ( $path_values $&lz_at $&ly_at $&lx_at )
  set path_names = ( $path_names lag_z$tag lag_y$tag lag_x$tag )
  set tau$tag = "$&tau_at"
  set scroll$tag = "$&f_scroll_mhz"
end

* Sign trip against vm, then the delay from x crossing it to sn crossing
* zero. The core stays pinned, since its inductors alone stall the transient.
alter rz 1m
alter ry 1m
alter rx 1m
dc vramp -20m 20m 0.1m
let trip = 1
meas dc trip find v(ramp) when i(visn)=0 fall=1
set trip = "$&trip"
tran 10p 35n
let x_rel = v(sign_x) - v(vm)
let sn_current = i(visn)
let t_x_rise = -1
let t_sn_fall = -1
let t_x_fall = -1
let t_sn_rise = -1
meas tran t_x_rise when x_rel=$trip rise=1
meas tran t_sn_fall when sn_current=0 fall=1
meas tran t_x_fall when x_rel=$trip fall=1
meas tran t_sn_rise when sn_current=0 rise=1
let delay_rise = t_sn_fall - t_x_rise
let delay_fall = t_sn_rise - t_x_fall
let sign_delay_ns = 1e9*delay_rise
if delay_fall > delay_rise
  let sign_delay_ns = 1e9*delay_fall
end
if t_x_rise < 0 | t_sn_fall < 0 | t_x_fall < 0 | t_sn_rise < 0
  echo "error: the sign current did not follow the ramp"
  let sign_delay_ns = 1e3
end
let sign_delay_rise_ns = 1e9*delay_rise
let sign_delay_fall_ns = 1e9*delay_fall
let trip_mv = 1e3*$trip
set delays = ( $&sign_delay_ns $&sign_delay_rise_ns $&sign_delay_fall_ns $&trip_mv )

* Figures
op
let lag_tau = -1e3
foreach lag $lag_values
  if $lag > lag_tau
    let lag_tau = $lag
  end
end
foreach error $checks
  if $error > 0.01
    echo "error: the return ratio and the sum of its paths differ by $error"
    let lag_tau = 1e3
  end
end
let index = 1
foreach name $lag_names
  let $name = $lag_values[$&index]
  print $name
  let index = index + 1
end
let index = 1
foreach name $path_names
  let $name = $path_values[$&index]
  print $name
  let index = index + 1
end
let tau_ns = $tau_plus
let scroll_mhz = $scroll_plus
let sign_delay_ns = $delays[1]
let sign_delay_rise_ns = $delays[2]
let sign_delay_fall_ns = $delays[3]
let sign_delay_tau = sign_delay_ns/tau_ns
let sign_trip_mv = $delays[4]
let loop_hf_db = $hf_plus
if $hf_minus > loop_hf_db
  let loop_hf_db = $hf_minus
end
print lag_tau tau_ns scroll_mhz loop_hf_db
print sign_delay_ns sign_delay_tau sign_delay_rise_ns sign_delay_fall_ns sign_trip_mv
.endc
.end
