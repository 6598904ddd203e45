* Rail loop regulation: the sense current of the replica against its target

vsup vdd 0 {vdd}
ven en 0 {vdd}

xbias vdd 0 en nbias pbias rb bias_cgm
xref vdd 0 en pref nref vu_ref
xrail vdd 0 en nbias pbias vgm vm vctl vctl vm_replica
xcore vdd 0 vgm nref pref rb vm vs z y x chaos_core

* Copies of the loop's half replica and of its two reference units, fed through
* buffers so that nothing loads the loop. The first copy sits at the replica's
* own diode voltage vr, so it carries the replica current that the loop senses.
* The second has its drain at its gate, as the bias diode that nbias comes from,
* so it carries the target that the reference mirror copies.
esense esense 0 xrail.vr 0 1
xsense dsense esense 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1
vsense esense dsense 0
egate ngate 0 nbias 0 1
xtarget dtarget ngate 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 m=2
vtarget etarget dtarget 0
etarget etarget 0 nbias 0 1

.control
set num_threads=1
op
let sense_ua = 1e6*i(vsense)
let target_ua = 1e6*i(vtarget)
let sense_error_pct = 100*abs(sense_ua - target_ua)/target_ua
let err_mv = 1e3*v(xrail.err)
let vgm_mv = 1e3*v(vgm)
print sense_ua target_ua sense_error_pct err_mv vgm_mv
.endc
.end
