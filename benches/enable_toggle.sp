* driftchaos whole circuit: EN low from 10 to 15 us with VDD up, early valid bits after EN returns

.include ../spice/trng_analog.spice
.include ../spice/trng_ctrl_cosim.spice

* Gear, because trapezoidal integration showed a false drift after an EN edge
.option method=gear

* Supply ramp, enable following it, then low from 10 to 15 us
vsup vdd 0 pwl(0 0 1u {vdd})
ven en_source 0 pwl(0 0 1u {vdd} 10u {vdd} 10.001u 0 15u 0 15.001u {vdd})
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
save v(xana.x) v(xana.vm) v(clk) v(en) v(bit_valid) v(vdd)
tran 0.1n 19u 0 0.1n uic
let x = v(xana.x)
let vm = v(xana.vm)
let clk = v(clk)
let en = v(en)
let bit_valid = v(bit_valid)
let vdd = v(vdd)
set filetype=binary
write enable_toggle.raw x vm clk en bit_valid vdd
.endc
.end
