* gm servo regulation: the sense pairs' current against the references that they must carry

vsup vdd 0 {vdd}
ven en 0 {vdd}

xbias vdd 0 en nbias pbias rb bias_cgm
xref vdd 0 en pref nref vu_ref
xrail vdd 0 en nbias pbias vgm vm vctl vctl vm_replica
xcore vdd 0 vgm nref pref rb vm vs z y x chaos_core

.control
set num_threads=1
op

* The pair below vr sources into sb, the pair above it sinks from sa. The kit
* reports both drain currents as positive magnitudes.
let sourced = @m.xrail.xmp_b1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xrail.xmp_b2.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xrail.xmn_b1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xrail.xmn_b2.msky130_fd_pr__nfet_01v8_lvt[id]
let sunk = @m.xrail.xmn_a1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrail.xmn_a2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xrail.xmp_a1.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xrail.xmp_a2.msky130_fd_pr__pfet_01v8_lvt[id]

* Targets, the six sinks on sb and the six feeds into sa
let sinks = @m.xrail.xmn_rb1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrail.xmn_rb2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrail.xmn_rb3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrail.xmn_rb4.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrail.xmn_rb5.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrail.xmn_rb6.msky130_fd_pr__nfet_01v8_lvt[id]
let feeds = @m.xrail.xmp_ra1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xrail.xmp_ra2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xrail.xmp_ra3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xrail.xmp_ra4.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xrail.xmp_ra5.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xrail.xmp_ra6.msky130_fd_pr__pfet_01v8_lvt[id]

let sense_ua = 1e6*(sourced + sunk)
let target_ua = 1e6*(sinks + feeds)
let sense_error_pct = 100*abs(sense_ua - target_ua)/target_ua

* Each half of the sum on its own, and the sense nodes against vr
let below_pct = 100*(sourced/sinks - 1)
let above_pct = 100*(sunk/feeds - 1)
let sa_mv = 1e3*(v(xrail.sa) - v(xrail.vr))
let sb_mv = 1e3*(v(xrail.sb) - v(xrail.vr))
let vgm_mv = 1e3*v(vgm)
if target_ua < 10 | sourced <= 0 | sunk <= 0
  echo "error: the references or a sense pair carry no current, the servo is not running"
  let sense_error_pct = 100
end
print sense_ua target_ua sense_error_pct below_pct above_pct sa_mv sb_mv vgm_mv
.endc
.end
