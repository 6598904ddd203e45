chaos_core noise at its two equilibria from .noise, states held
.option reltol=1e-6
* KLU breaks .noise, so the sparse solver is asked for by name
.option sparse

vvdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias vdd 0 en nbias pbias rb bias_cgm
xref vdd 0 en pref nref vu_ref
xrail vdd 0 en nbias pbias vgm vm vctl vctl vm_replica

* Every state is held by a DC source through a noiseless 1 ohm sense resistor.
* The equilibria are unstable, so the loop is opened at the states: the noise
* current in each sense resistor is what that state equation receives, and vs
* carries the noise of the copies, the sign current and RS.
vz z_base 0 dc 0.7
vy y_base 0 dc 0.7
vx x_base 0 dc 0.8
vdz z_source z_base dc 0 ac 0
vdy y_source y_base dc 0 ac 0
vdx x_source x_base dc 0 ac 0
rz z_source z 1 noisy=0
ry y_source y 1 noisy=0
rx x_source x 1 noisy=0

xcore vdd 0 vgm nref pref rb vm vs z y x chaos_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set states = ( z y x )

foreach side 1 -1
  if $side > 0
    set tag = plus
  else
    set tag = minus
  end

  * Vu: with z and y at vm, the x at which vs returns to vm
  foreach pass 1 2
    op
    let vm_now = v(vm)
    let x_now = vm_now + $side*0.1
    alter vz dc=$&vm_now
    alter vy dc=$&vm_now
    alter vx dc=$&x_now
  end
  dc vdx -60m 60m 0.5m
  let x_rel = v(x) - v(vm)
  let vs_rel = v(vs) - v(vm)
  let x_cross = 0
  meas dc x_cross find x_rel when vs_rel=0
  let vu = $side*x_cross
  if vu < 0.03
    echo "error: no equilibrium of x found on side $side"
    quit 1
  end
  set vu = "$&vu"

  * Equilibrium: z and y at vm, x one Vu from vm
  foreach pass 1 2
    op
    let vm_now = v(vm)
    let x_now = vm_now + $side*$vu
    alter vz dc=$&vm_now
    alter vy dc=$&vm_now
    alter vx dc=$&x_now
  end
  op
  let vs_error = 1e3*(v(vs) - v(vm))
  set vs_error = "$&vs_error"

  * Weights and unit gm from 2 mV steps of each held state. A weight is the
  * current that the step sends into z over the integrators' gain, as in
  * core_a. The z block reads vs, so its gm is read through the step of x.
  set a_list = ( )
  foreach k 1 2 3
    set state = $states[$k]
    dc vd$state -2m 2m 2m
    let step = v($state)[2] - v($state)[0]
    let a_state = -(i(vdz)[2] - i(vdz)[0])/step
    set a_list = ( $a_list $&a_state )
    if $k = 1
      let gm_y = abs(i(vdy)[2] - i(vdy)[0])/step
      set gm_y = "$&gm_y"
    end
    if $k = 2
      let gm_x = abs(i(vdx)[2] - i(vdx)[0])/step
      set gm_x = "$&gm_x"
    end
    if $k = 3
      let gm_z = abs((i(vdz)[2] - i(vdz)[0])/(v(vs)[2] - v(vs)[0]))
      set gm_z = "$&gm_z"
    end
  end

  * Noise at vs against vm and the noise current of each held state, each
  * spectrum written as it is made, since a vector stays with its own plot
  noise v(vs,vm) vdz dec 50 1e6 2e8
  let vs_noise_total = onoise_total
  set vs_total = "$&vs_noise_total"
  setplot previous
  wrdata noise_vs_$tag onoise_spectrum
  noise v(z_source,z) vdz dec 50 1e6 2e8
  setplot previous
  wrdata noise_z_$tag onoise_spectrum
  noise v(y_source,y) vdz dec 50 1e6 2e8
  setplot previous
  wrdata noise_y_$tag onoise_spectrum
  noise v(x_source,x) vdz dec 50 1e6 2e8
  setplot previous
  wrdata noise_x_$tag onoise_spectrum

  * Admittance of each state node with the other two held
  foreach state z y x
    alter vd$state ac=1
    ac dec 50 1e6 2e8
    let admittance = mag(i(vd$state)/v($state))
    let capacitance = abs(imag(i(vd$state)/v($state)))/(2*pi*frequency)
    wrdata admittance_$state$tag admittance capacitance
    alter vd$state ac=0
  end

  * Scalars of this equilibrium for the post step, printed as well
  let vu_mv_$tag = 1e3*$vu
  let vs_error_mv_$tag = $vs_error
  let gm_z_us_$tag = 1e6*$gm_z
  let gm_y_us_$tag = 1e6*$gm_y
  let gm_x_us_$tag = 1e6*$gm_x
  let gain = ($gm_x + $gm_y)/2
  let a_z_$tag = $a_list[1]/gain
  let a_y_$tag = $a_list[2]/gain
  let a_x_$tag = $a_list[3]/gain
  let vs_noise_total_uv_$tag = 1e6*$vs_total
  print vu_mv_$tag vs_error_mv_$tag gm_z_us_$tag gm_y_us_$tag gm_x_us_$tag
  print a_z_$tag a_y_$tag a_x_$tag vs_noise_total_uv_$tag
end
.endc
.end
