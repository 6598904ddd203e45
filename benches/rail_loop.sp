* Rail loop gain at the pass gate, from a voltage and a current injection
*
* The error amplifier's output is a high-impedance node, so an open break there would
* drop the pass gate's capacitance from the loop. The loop stays closed instead, and the
* gain is combined from a series voltage and a shunt current injection (Middlebrook).

vsup vdd 0 {vdd}
ven en 0 {vdd}

xbias vdd 0 en nbias pbias rb bias_cgm
xref vdd 0 en pref nref vu_ref
xrail vdd 0 en nbias pbias vgm vm vctl vgate vm_replica
xcore vdd 0 vgm nref pref rb vm vs z y x chaos_core

vprobe vgate vctl dc 0 ac 0
iinject 0 vgate dc 0 ac 0

.control
set num_threads=1
op

* Voltage injection
alter @vprobe[acmag]=1
ac dec 40 1k 2g
let voltage_gain = -v(vctl)/v(vgate)

* Current injection, the probe reads what the amplifier returns
alter @vprobe[acmag]=0
alter @iinject[acmag]=1
ac dec 40 1k 2g
let returned = -i(vprobe)
let current_gain = -returned/(returned + 1)

let loop = (ac1.voltage_gain*current_gain - 1)/(ac1.voltage_gain + current_gain + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* A failed measure keeps its old value, so the sentinels make a missed crossing fail
let unity = -1
let phase_at_unity = -180
meas ac dc_gain_db find loop_db at=1k
meas ac unity when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg at=unity
let unity_mhz = unity/1e6
let phase_margin_deg = 180 + phase_at_unity
if unity <= 0
  echo "error: the loop gain never falls through 0 dB"
  let phase_margin_deg = -1
end
print dc_gain_db unity_mhz phase_margin_deg
.endc
.end
