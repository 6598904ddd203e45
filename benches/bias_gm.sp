bias_cgm gm of a mirror unit times R_B, at the operating point
.option num_threads=1 reltol=1e-6

vvdd vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en nbias pbias rb bias_cgm

* R_B, the eight segments that chaos_core holds in the circuit, with a probe
* for its current. Terminals follow the core's netlist, since the kit's model
* has its head at one end.
vrb rb rb_top 0
xrb1 rb_1 rb_top 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1
xrb2 rb_2 rb_1 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1
xrb3 rb_3 rb_2 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1
xrb4 rb_4 rb_3 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1
xrb5 rb_5 rb_4 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1
xrb6 rb_6 rb_5 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1
xrb7 rb_7 rb_6 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1
xrb8 0 rb_7 0 sky130_fd_pr__res_high_po W=1.41 L=1.45 mult=1

* Unit with the core device's bias, its drain held at its gate voltage
vstep g nbias dc 0
egd dg 0 nbias 0 1
vid dg d 0
xmg d g 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* Unit sinking from mid-rail
vdn dn 0 {vdd/2}
xmn dn nbias 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

.control
* Each op opens a new plot, so results are carried in variables
op
let ib = -i(vdn)
let rb_ohm = v(rb)/i(vrb)
set ib = "$&ib"
set rb = "$&rb_ohm"
alter vstep dc=1m
op
let id = i(vid)
set idp = "$&id"
alter vstep dc=-1m
op
let id = i(vid)
set idm = "$&id"

* Central difference over a 2 mV step
let gm = ($idp - $idm)/2e-3
let gm_rb = gm*$rb
let ib_ua = $ib*1e6
let gm_us = gm*1e6
let rb_kohm = $rb/1e3

if ib_ua < 1 | ib_ua > 50 | rb_kohm < 1 | rb_kohm > 50
  echo "error: the operating point is not the running state"
  let gm_rb = -1
  let ib_ua = -1
end
echo "gm_rb = $&gm_rb"
echo "ib_ua = $&ib_ua"
echo "gm_us = $&gm_us"
echo "rb_kohm = $&rb_kohm"
.endc
.end
