* Rail loop gain, broken between the follower output and the pass gate

vsup vdd 0 {vdd}
ven en 0 {vdd}

xbias vdd 0 en nbias pbias rb bias_cgm
xref vdd 0 en pref nref vu_ref
xrail vdd 0 en nbias pbias vgm vm vctl vgate vm_replica
xcore vdd 0 vgm nref pref rb vm vs z y x chaos_core

* DC closes through the inductor, AC is injected at the pass gate
lbreak vctl vgate 1g
cinject vgate inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
op
ac dec 40 1k 2g
let loop = -v(vctl)/v(vgate)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=1k
meas ac unity when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg at=unity
let unity_mhz = unity/1e6
let phase_margin_deg = 180 + phase_at_unity
print dc_gain_db unity_mhz phase_margin_deg
.endc
.end
