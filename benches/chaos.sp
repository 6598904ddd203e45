* driftchaos whole circuit: supply ramp with no operating point, 200 clocks in the window

.include ../spice/trng_analog.spice
.include ../spice/trng_ctrl_cosim.spice

* Supply ramp and enable following it
vsup vdd 0 pwl(0 0 1u {vdd})
ven en_source 0 pwl(0 0 1u {vdd})
ren en_source en 1k

* Reset released between a rising edge and the falling edge that trng_ctrl uses
vrst rst_source 0 pwl(0 0 1.02u 0 1.0205u {vdd})
rrst rst_source rst_n 1k

* Bench clock, rising at 0.1 us multiples
vclk clk_source 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rclk clk_source clk 50

xana vdd 0 en clk raw trng_analog
xctrl clk rst_n en raw bit bit_valid alarm vdd 0 trng_ctrl_cosim
+ supply={vdd} vvp="$ROOT/build/rtl/trng_ctrl.vvp"

* Pin loads
cbit bit 0 50f
cvalid bit_valid 0 50f
calarm alarm 0 50f

.control
set num_threads=1
save v(xana.x) v(xana.vm) v(xana.xcomp.ck) v(bit) v(bit_valid) v(vdd) i(vsup)
tran 0.1n 23.3u 0 0.1n uic
let x = v(xana.x)
let vm = v(xana.vm)
* the comparator's own clock, after its buffer
let clk = v(xana.xcomp.ck)
let bit = v(bit)
let bit_valid = v(bit_valid)
let vdd = v(vdd)
let idd = -i(vsup)
set filetype=binary
write chaos.raw x vm clk bit bit_valid vdd idd
.endc
.end
