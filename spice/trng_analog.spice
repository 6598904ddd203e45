* driftchaos analog top: bias, rail loop, jerk core and sampling comparator

.subckt trng_analog vdd vss en clk raw
xbias vdd vss en nbias pbias bias_cgm
xref vdd vss en pref nref vu_ref
* The rail loop is closed here so that its bench can break it at the pass device
xrail vdd vss en nbias pbias vgm vm vctl vctl vm_replica
xcore vdd vss vgm nref pref core_rb vm vs z y x chaos_core
xcomp vdd vss clk x vm raw rawb sa_comp
.ends trng_analog
