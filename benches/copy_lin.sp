integrator copies, schematic: incremental gc over +-250 mV of the state, both copies
.option reltol=1e-6

* The unit's own schematic netlist, since the core is simulated flat from its layout
.include ../build/xschem/integrator.spice

vvdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias vdd 0 en nbias pbias rb bias_cgm
xref vdd 0 en pref nref vu_ref
xrail vdd 0 en nbias pbias vgm vm vctl vctl vm_replica

* The core is the rail's load, as in the integrator bench
xcore vdd 0 vgm nref pref rb core_vm core_vs core_vm core_vm core_vm chaos_core
ecore core_vm_source 0 vm 0 1
vcore core_vm_source core_vm 0

* Input at vm, st at vm plus the sweep
ein in 0 vm 0 1
vdrive drive 0 dc 0
bst st 0 v=v(vm)+v(drive)
xdut 0 vgm in st stb pos neg integrator

* Copies held at vm, each probe reads the current the cell delivers
ecopy copy_hold 0 vm 0 1
vipos pos copy_hold 0
vineg neg copy_hold 0

.control
set num_threads=1

* Small-signal gc at vm
dc vdrive -1m 1m 1m
let gc_pos = (i(vipos)[2] - i(vipos)[0])/2m
let gc_neg = -(i(vineg)[2] - i(vineg)[0])/2m
set gc_pos = "$&gc_pos"
set gc_neg = "$&gc_neg"
if gc_pos <= 0 | gc_neg <= 0
  echo "error: a copy has the wrong sign (pos $gc_pos, neg $gc_neg)"
  quit 1
end

* Incremental gc over +-250 mV against it
dc vdrive -250m 250m 1m
let drive = v(drive)
let above = drive gt 0
let below = drive lt 0
let pos_error = abs(deriv(i(vipos))/$gc_pos - 1)
let neg_error = abs(-deriv(i(vineg))/$gc_neg - 1)
let pos_above_pct = 100*vecmax(pos_error*above)
let pos_below_pct = 100*vecmax(pos_error*below)
let neg_above_pct = 100*vecmax(neg_error*above)
let neg_below_pct = 100*vecmax(neg_error*below)
let copy_lin_pos_pct = vecmax(pos_above_pct)
if pos_below_pct > copy_lin_pos_pct
  let copy_lin_pos_pct = pos_below_pct
end
let copy_lin_neg_pct = vecmax(neg_above_pct)
if neg_below_pct > copy_lin_neg_pct
  let copy_lin_neg_pct = neg_below_pct
end
let copy_lin_pct = copy_lin_pos_pct
if copy_lin_neg_pct > copy_lin_pct
  let copy_lin_pct = copy_lin_neg_pct
end
let gc_pos_us = 1e6*$gc_pos
let gc_neg_us = 1e6*$gc_neg

print copy_lin_pct copy_lin_pos_pct copy_lin_neg_pct
print pos_above_pct pos_below_pct neg_above_pct neg_below_pct gc_pos_us gc_neg_us
.endc
.end
