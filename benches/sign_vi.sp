sign_vi DC transfer, schematic: current swing, transition width, asymmetry and trip
.option reltol=1e-6

* The cell's own schematic netlist, since the core is simulated flat from its layout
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

* x at vm plus the sweep, behind a source resistance
vsweep sweep 0 dc 0
bx x_source 0 v=v(vm)+v(sweep)
rx x_source x 1k

xdut vdd 0 vgm nref pref x sn sp sign_vi

* Outputs held at vm, each probe reads the current the cell delivers
ehold out_hold 0 vm 0 1
visn sn out_hold 0
visp sp out_hold 0

.control
set num_threads=1

* Plateaus from a coarse sweep over +-100 mV, edges and trip from a fine one
* over +-12 mV. Every point of a DC sweep of this deck needs gmin stepping
* under the kit's ngbehavior, so the two sweeps keep the run short.
dc vsweep -100m 100m 2m
let isn = i(visn)
let points = length(isn)
let first = isn[0]
let last = isn[points - 1]

* sn must source while x is below its trip and sink above it
if first <= 0 | last >= 0
  echo "error: sn current does not fall from positive to negative over the sweep"
  quit 1
end

let high = vecmax(isn)
let low = vecmin(isn)
set high = "$&high"
set low = "$&low"

dc vsweep -12m 12m 0.05m
let xrel = v(x) - v(vm)
let isn = i(visn)
let isp = i(visp)
let high = $high
let low = $low
let swing = (high - low)/2
let is_ua = 1e6*swing
let delta = high/(-low)
let twin_pct = 100*vecmax(abs(isn + isp))/swing

* Each edge is read against its own side's plateau. Against the mean of the
* two, a sample with Delta beyond about 1.1 never reaches the weaker side's
* level, and the measure fails with Delta still readable.
* Failing values stand until each measure finds its crossing
let upper = isn - 0.95*high
let lower = isn - 0.95*low
let x_upper = -1
let x_lower = 1
let trip_first = 1
let trip_last = -1
meas dc x_upper find xrel when upper=0 fall=1
meas dc x_lower find xrel when lower=0 fall=last
meas dc trip_first find xrel when isn=0 fall=1
meas dc trip_last find xrel when isn=0 fall=last
let width_mv = 1e3*(x_lower - x_upper)
let trip_mv = 1e3*trip_first
if trip_last - trip_first > 0.2m
  echo "error: sn current crosses zero more than once"
  let trip_mv = 1e3
end
let edge_mv = 1e3*(trip_first - x_upper)
if x_lower - trip_first > trip_first - x_upper
  let edge_mv = 1e3*(x_lower - trip_first)
end

print is_ua width_mv delta trip_mv edge_mv twin_pct
.endc
.end
