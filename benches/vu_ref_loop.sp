vu_ref amplifier loop gain from the impedance at pref, open and closed
.option num_threads=1

* The loop has no port to break, so we use Blackman's impedance formula at
* pref. A current source there leaves the loop whole, and a second copy with
* its amplifier inputs held at AC ground gives the open-loop impedance. The
* loop gain is then Zopen/Zclosed - 1. Both carry the sign circuit's load.

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vmid mid 0 {vdd/2}

xdut vdd 0 en pref nref vu_ref
xpu mid pref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 m=6
xnu mid nref 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=6
iclosed 0 pref dc 0 ac 1

xopen vdd 0 en prefo nrefo vu_ref
xpuo mid prefo vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 m=6
xnuo mid nrefo 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=6
iopen 0 prefo dc 0 ac 1
cgnd_a xopen.na 0 1
cgnd_b xopen.nb 0 1

.control
ac dec 40 1k 10g
let loop = v(prefo)/v(pref) - 1
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* A failed measure keeps the sentinel
let gain_1k = -1
let f_unity = -1
let phase_unity = -360
meas ac gain_1k find loop_db at=1k
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_deg at=f_unity

let unity_mhz = f_unity/1e6
let phase_margin_deg = 180 + phase_unity
if f_unity < 0 | gain_1k < 20
  echo "error: the loop gain has no unity crossing or no gain at 1 kHz"
  let phase_margin_deg = -1
end
echo "dc_gain_db = $&gain_1k"
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
