vu_ref unit currents times one res_high_po segment, at the operating point
.option num_threads=1 reltol=1e-6

vvdd vdd 0 {vdd}
vidd vdd vdd_ref 0
ven en 0 {vdd}
xdut vdd_ref 0 en pref nref vu_ref

* PMOS unit from pref into mid-rail
vdp dp 0 {vdd/2}
xmp dp pref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* NMOS unit on nref, drain at mid-rail
vdn dn 0 {vdd/2}
xmn dn nref 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* One segment of the core's resistor, at the same temperature
vrs rs 0 0.1
xrs rs 0 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1 m=1

.control
op
let iu = i(vdp)
let iun = -i(vdn)
let rseg = -0.1/i(vrs)
let iu_ua = iu*1e6
let iun_ua = iun*1e6
let rseg_ohm = rseg
let iu_r_mv = iu*rseg*1e3
let iun_r_mv = iun*rseg*1e3
let idd_ua = i(vidd)*1e6
let offset_mv = (v(xdut.na) - v(xdut.nb))*1e3

* A reference stuck with its diodes off gives well under 1 uA
if iu_ua < 1 | iu_ua > 50 | iun_ua < 1 | iun_ua > 50
  echo "error: the operating point is not the running state"
  let iu_r_mv = -1
  let iun_r_mv = -1
  let idd_ua = 1e6
end
echo "iu_ua = $&iu_ua"
echo "iu_r_mv = $&iu_r_mv"
echo "iun_ua = $&iun_ua"
echo "iun_r_mv = $&iun_r_mv"
echo "rseg_ohm = $&rseg_ohm"
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"
.endc
.end
