jerk core started from the eight rail combinations of z, y and x

vvdd vdd 0 {vdd}
ven en_drive 0 {vdd}

* Eight separate cores, each with its own bias and rail
ren1 en_drive en1 1k
xbias1 vdd 0 en1 nbias1 pbias1 bias_cgm
xref1 vdd 0 en1 pref1 nref1 vu_ref
xrail1 vdd 0 en1 nbias1 pbias1 vgm1 vm1 vctl1 vctl1 vm_replica
xcore1 vdd 0 vgm1 nref1 pref1 core_rb1 vm1 vs1 z1 y1 x1 chaos_core

ren2 en_drive en2 1k
xbias2 vdd 0 en2 nbias2 pbias2 bias_cgm
xref2 vdd 0 en2 pref2 nref2 vu_ref
xrail2 vdd 0 en2 nbias2 pbias2 vgm2 vm2 vctl2 vctl2 vm_replica
xcore2 vdd 0 vgm2 nref2 pref2 core_rb2 vm2 vs2 z2 y2 x2 chaos_core

ren3 en_drive en3 1k
xbias3 vdd 0 en3 nbias3 pbias3 bias_cgm
xref3 vdd 0 en3 pref3 nref3 vu_ref
xrail3 vdd 0 en3 nbias3 pbias3 vgm3 vm3 vctl3 vctl3 vm_replica
xcore3 vdd 0 vgm3 nref3 pref3 core_rb3 vm3 vs3 z3 y3 x3 chaos_core

ren4 en_drive en4 1k
xbias4 vdd 0 en4 nbias4 pbias4 bias_cgm
xref4 vdd 0 en4 pref4 nref4 vu_ref
xrail4 vdd 0 en4 nbias4 pbias4 vgm4 vm4 vctl4 vctl4 vm_replica
xcore4 vdd 0 vgm4 nref4 pref4 core_rb4 vm4 vs4 z4 y4 x4 chaos_core

ren5 en_drive en5 1k
xbias5 vdd 0 en5 nbias5 pbias5 bias_cgm
xref5 vdd 0 en5 pref5 nref5 vu_ref
xrail5 vdd 0 en5 nbias5 pbias5 vgm5 vm5 vctl5 vctl5 vm_replica
xcore5 vdd 0 vgm5 nref5 pref5 core_rb5 vm5 vs5 z5 y5 x5 chaos_core

ren6 en_drive en6 1k
xbias6 vdd 0 en6 nbias6 pbias6 bias_cgm
xref6 vdd 0 en6 pref6 nref6 vu_ref
xrail6 vdd 0 en6 nbias6 pbias6 vgm6 vm6 vctl6 vctl6 vm_replica
xcore6 vdd 0 vgm6 nref6 pref6 core_rb6 vm6 vs6 z6 y6 x6 chaos_core

ren7 en_drive en7 1k
xbias7 vdd 0 en7 nbias7 pbias7 bias_cgm
xref7 vdd 0 en7 pref7 nref7 vu_ref
xrail7 vdd 0 en7 nbias7 pbias7 vgm7 vm7 vctl7 vctl7 vm_replica
xcore7 vdd 0 vgm7 nref7 pref7 core_rb7 vm7 vs7 z7 y7 x7 chaos_core

ren8 en_drive en8 1k
xbias8 vdd 0 en8 nbias8 pbias8 bias_cgm
xref8 vdd 0 en8 pref8 nref8 vu_ref
xrail8 vdd 0 en8 nbias8 pbias8 vgm8 vm8 vctl8 vctl8 vm_replica
xcore8 vdd 0 vgm8 nref8 pref8 core_rb8 vm8 vs8 z8 y8 x8 chaos_core

* Start k - 1 in binary gives z, y and x, a one putting that state on vgm
.param vhigh=1.4
.ic v(z1)=0 v(y1)=0 v(x1)=0
.ic v(z2)=0 v(y2)=0 v(x2)={vhigh}
.ic v(z3)=0 v(y3)={vhigh} v(x3)=0
.ic v(z4)=0 v(y4)={vhigh} v(x4)={vhigh}
.ic v(z5)={vhigh} v(y5)=0 v(x5)=0
.ic v(z6)={vhigh} v(y6)=0 v(x6)={vhigh}
.ic v(z7)={vhigh} v(y7)={vhigh} v(x7)=0
.ic v(z8)={vhigh} v(y8)={vhigh} v(x8)={vhigh}

.control
set num_threads=1

* The high rail is vgm at the operating point, which .ic does not touch
op
let rail = v(vgm1)
if rail < 0.9 | rail > v(vdd)
  echo "error: vgm is not in its running state ($&rail V)"
  quit 1
end
alterparam vhigh=$&rail
reset

* Without uic the operating point holds the states at their .ic values, so
* bias, rail and vm start settled with VDD up and the states on the rails
save v(x1) v(vm1) v(x2) v(vm2) v(x3) v(vm3) v(x4) v(vm4) v(x5) v(vm5) v(x6) v(vm6) v(x7) v(vm7) v(x8) v(vm8)
tran 0.1n 4u 0 0.1n
set filetype=binary
write rail_starts.raw v(x1) v(vm1) v(x2) v(vm2) v(x3) v(vm3) v(x4) v(vm4) v(x5) v(vm5) v(x6) v(vm6) v(x7) v(vm7) v(x8) v(vm8)
.endc
.end
