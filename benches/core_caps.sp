chaos_core state-node capacitance, gates and wiring included, from an AC current into each state
.option reltol=1e-6

vvdd vdd 0 {vdd}
vgm vgm 0 1.31

* Replica for vm as a full unit, and one tail and one sink unit at their reference current
xrn vm vm 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrp vm vm vgm vgm sky130_fd_pr__pfet_01v8_lvt W=14 L=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ipref pref 0 10.9u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.97 L=1 nf=1 ad=0.57 as=0.57 pd=4.52 ps=4.52
inref vdd nref 10.9u

* The core's vm on a copy of the replica's. Its twins put the middle nodes'
* current into vm, so with the states held at vm the shared node latches high.
ecore_vm core_vm 0 vm 0 1
xcore vdd 0 vgm nref pref rb core_vm vs z y x chaos_core
rrb rb 0 1

* vs, z and y at vm, x one Vu above it, so that the sign inverter is not at
* its trip, where its Miller gain would read as capacitance on x. A state is
* held through its resistor while another is measured, and through its
* inductor alone while it is measured.
evs vs_hold 0 vm 0 1
rvs vs vs_hold 1m
ehold hold 0 vm 0 1
bhold_x hold_x 0 v=v(vm)+0.1
lz z hold 1e6
ly y hold 1e6
lx x hold_x 1e6
rz z hold 1m
ry y hold 1m
rx x hold_x 1m
iz 0 z dc 0 ac 0
iy 0 y dc 0 ac 0
ix 0 x dc 0 ac 0

.control
set num_threads=1
op
let vm_v = v(vm)
if vm_v < 0.45 | vm_v > 0.9
  echo "error: replica vm at $&vm_v V"
  quit 1
end
set vm_v = "$&vm_v"

foreach state z y x
  alter r$state 1e12
  alter i$state acmag=1
  ac lin 1 10meg 10meg
  let c_pf = 1e12*imag(1/v($state))/(2*pi*10e6)
  set c_$state = "$&c_pf"
  alter r$state 1m
  alter i$state acmag=0
end

* Figures in a plot of their own, since each ac run starts a new one
op
let c_z_pf = $c_z
let c_y_pf = $c_y
let c_x_pf = $c_x
let c_mean = (c_z_pf + c_y_pf + c_x_pf)/3
let c_high = c_z_pf
let c_low = c_z_pf
if c_y_pf > c_high
  let c_high = c_y_pf
end
if c_x_pf > c_high
  let c_high = c_x_pf
end
if c_y_pf < c_low
  let c_low = c_y_pf
end
if c_x_pf < c_low
  let c_low = c_x_pf
end
let vm_v = $vm_v
let cap_spread_pct = 100*(c_high - c_low)/c_mean
print c_z_pf c_y_pf c_x_pf cap_spread_pct vm_v
.endc
.end
