bias_cgm start-up from a supply ramp and from enable
.option num_threads=1 method=gear

* Supply ramp, then EN low from 2 to 3 us with VDD up
vvdd vdd 0 pwl(0 0 1u {vdd})
vidd vdd vdd_bias 0
ven en_drive 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd})
ren en_drive en 1k

xdut vdd_bias 0 en nbias pbias rb bias_cgm

* R_B, the eight segments that chaos_core holds in the circuit. Terminals
* follow the core's netlist, since the kit's model has its head at one end.
xrb1 rb_1 rb 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1
xrb2 rb_2 rb_1 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1
xrb3 rb_3 rb_2 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1
xrb4 rb_4 rb_3 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1
xrb5 rb_5 rb_4 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1
xrb6 rb_6 rb_5 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1
xrb7 rb_7 rb_6 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1
xrb8 0 rb_7 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1

* User load on nbias, measured unit first
vdn1 dn1 0 {vdd/2}
xmn1 dn1 nbias 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
vdn2 dn2 0 0.25
xmn2 dn2 nbias 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
vdn3 dn3 0 {vdd-0.3}
xmn3 dn3 nbias 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmn4 dn3 nbias 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
cgn nbias 0 0.5p

* User load on pbias, measured unit first. The gate load goes to VDD, which
* holds pbias up on the ramp as the PMOS channels do.
vdp1 dp1 0 {vdd/2}
xmp1 dp1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vdp2 dp2 0 {vdd-0.35}
xmp2 dp2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vdp3 dp3 0 0.3
xmp3 dp3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmp4 dp3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* the gm servo's feeds and amplifier tail, 140 um2 of PMOS gate
cgp pbias vdd 1.2p

.tran 0.5n 4u 0 1n uic

.control
save i(vdn1) i(vdp1) i(vidd) v(nbias) v(pbias)
run

* Unit currents
let in_ua = -i(vdn1)*1e6
let ip_ua = i(vdp1)*1e6
let idd_ua = i(vidd)*1e6

* Final values before EN falls and at the end
let in_end1 = -1
let ip_end1 = -1
let in_end2 = -1
let ip_end2 = -1
meas tran in_end1 avg in_ua from=1.85u to=1.95u
meas tran ip_end1 avg ip_ua from=1.85u to=1.95u
meas tran in_end2 avg in_ua from=3.85u to=3.95u
meas tran ip_end2 avg ip_ua from=3.85u to=3.95u

* Error against the final value, as a share
let en1 = abs(in_ua/in_end1 - 1)
let ep1 = abs(ip_ua/ip_end1 - 1)
let en2 = abs(in_ua/in_end2 - 1)
let ep2 = abs(ip_ua/ip_end2 - 1)

* Last exit from the 2% band. Each current starts at zero, so the crossing
* must exist. A failed measure keeps the -1 sentinel.
let tn1 = -1
let tp1 = -1
let tn2 = -1
let tp2 = -1
meas tran tn1 when en1=0.02 cross=last from=0 to=1.95u
meas tran tp1 when ep1=0.02 cross=last from=0 to=1.95u
meas tran tn2 when en2=0.02 cross=last from=3.0u to=3.95u
meas tran tp2 when ep2=0.02 cross=last from=3.0u to=3.95u

* The end windows must lie inside the band as well
let wn1 = 1
let wp1 = 1
let wn2 = 1
let wp2 = 1
meas tran wn1 max en1 from=1.8u to=1.95u
meas tran wp1 max ep1 from=1.8u to=1.95u
meas tran wn2 max en2 from=3.8u to=3.95u
meas tran wp2 max ep2 from=3.8u to=3.95u

* Off state with VDD up
let in_off = 1e3
let ip_off = 1e3
let idd_off = 1e3
meas tran in_off avg in_ua from=2.8u to=2.95u
meas tran ip_off avg ip_ua from=2.8u to=2.95u
meas tran idd_off avg idd_ua from=2.8u to=2.95u
let idd_on = -1
meas tran idd_on avg idd_ua from=1.85u to=1.95u

let ok = 1
* A bias that never started reads leakage, well under 1 uA
if in_end1 < 1 | ip_end1 < 1 | in_end2 < 1 | ip_end2 < 1
  echo "error: a final current was not found or the bias did not start"
  let ok = 0
end
if tn1 < 0 | tp1 < 0 | tn2 < 0 | tp2 < 0
  echo "error: a settling crossing was not found"
  let ok = 0
end
if wn1 >= 0.02 | wp1 >= 0.02 | wn2 >= 0.02 | wp2 >= 0.02
  echo "error: a current is outside its band at the end of its window"
  let ok = 0
end

* Time into the run when the ramp case entered its band for good
let entry1 = tn1*1e9
if tp1 > tn1
  let entry1 = tp1*1e9
end

* From the end of the ramp and from the EN rise, never below zero
let s1 = (tn1 - 1u)*1e9
if tp1 > tn1
  let s1 = (tp1 - 1u)*1e9
end
let s2 = (tn2 - 3u)*1e9
if tp2 > tn2
  let s2 = (tp2 - 3u)*1e9
end
if s1 < 0
  let s1 = 0
end
if s2 < 0
  let s2 = 0
end
let settle = s1
if s2 > s1
  let settle = s2
end

if ok = 0
  let settle = 1e6
  let in_end1 = -1
end
echo "ramp_entry_ns = $&entry1"
echo "settle_ramp_ns = $&s1"
echo "settle_en_ns = $&s2"
echo "settle_ns = $&settle"
echo "ib_ua = $&in_end1"
echo "ibp_ua = $&ip_end1"
echo "idd_ua = $&idd_on"
echo "ib_off_ua = $&in_off"
echo "idd_off_ua = $&idd_off"
.endc
.end
