* trng_ctrl co-simulation smoke test, run from the project root after make rtl

.param supply=1.8
.param ctrl_vvp="build/rtl/trng_ctrl.vvp"
.include ../spice/trng_ctrl_cosim.spice

vvdd vdd 0 {supply}

* Clock rising at multiples of 100 ns
vclk clk_source 0 pulse(0 {supply} 100n 0.5n 0.5n 49.5n 100n)
rclk clk_source clk 200

* Reset released between falling edges at 0.25 and 0.35 us
vrst rst_n 0 pwl(0 0 330n 0 330.5n {supply})

* EN low between the falling edges at 2.85 and 2.95 us
ven en 0 pwl(0 0 50n 0 50.5n {supply} 2860n {supply} 2860.5n 0
+ 2940n 0 2940.5n {supply})

* Comparator decisions, settling 3 to 40 ns after each rising edge
vraw raw 0 pwl(0 0 112n 0 112.5n {supply} 403n {supply}
+ 403.5n 0 625n 0 625.5n {supply} 740n {supply}
+ 740.5n 0 1025n 0 1025.5n {supply} 1140n {supply}
+ 1140.5n 0 1203n 0 1203.5n {supply} 1312n {supply}
+ 1312.5n 0 1425n 0 1425.5n {supply} 1540n {supply}
+ 1540.5n 0 1603n 0 1603.5n {supply} 1940n {supply}
+ 1940.5n 0 2003n 0 2003.5n {supply} 2340n {supply}
+ 2340.5n 0 2403n 0 2403.5n {supply} 2512n {supply}
+ 2512.5n 0 2803n 0 2803.5n {supply} 2912n {supply}
+ 2912.5n 0 3025n 0 3025.5n {supply} 3603n {supply}
+ 3603.5n 0 3940n 0 3940.5n {supply} 4112n {supply}
+ 4112.5n 0 4512n 0 4512.5n {supply} 4625n {supply}
+ 4625.5n 0 4740n 0 4740.5n {supply} 4912n {supply}
+ 4912.5n 0)

xctrl clk rst_n en raw bit bit_valid alarm vdd 0 trng_ctrl_cosim
+ supply={supply} vvp={ctrl_vvp}

* Output loads
cbit bit 0 20f
cvalid bit_valid 0 20f
calarm alarm 0 20f

.control
set num_threads=1
tran 0.1n 5.1u

* Clock to BIT at the first rise of BIT after reset
meas tran bit_rise when v(bit)=0.9 rise=1 from=330n
let clock_from = bit_rise - 60n
meas tran clock_fall when v(clk)=0.9 fall=1 from=$&clock_from
let delay_ns = (bit_rise - clock_fall) * 1e9

linearize v(clk) v(raw) v(bit) v(bit_valid) v(alarm)
let step = 0.1n
let threshold = 0.9

* BIT against the decision of the same cycle
let errors = 0
let checked = 0
let edge = 3
repeat 47
  let fall = 50n + edge * 100n
  let decided = v(raw)[floor(0.5 + fall / step)] gt threshold
  let early = v(bit)[floor(0.5 + (fall + 45n) / step)] gt threshold
  let late = v(bit)[floor(0.5 + (fall + 95n) / step)] gt threshold
  let errors = errors + (early ne decided) + (late ne decided)
  let checked = checked + 1
  let edge = edge + 1
end

* Warm-up edges after reset release and after the EN pulse
let warmup = 0
let edge = 1
repeat 30
  let fall = 250n + edge * 100n
  if warmup eq 0
    if v(bit_valid)[floor(0.5 + (fall + 45n) / step)] gt threshold
      let warmup = edge
    end
  end
  let edge = edge + 1
end
let restart = 0
let edge = 1
repeat 30
  let fall = 2850n + edge * 100n
  if restart eq 0
    if v(bit_valid)[floor(0.5 + (fall + 45n) / step)] gt threshold
      let restart = edge
    end
  end
  let edge = edge + 1
end
let cleared = v(bit_valid)[floor(0.5 + 2870n / step)] lt threshold
let alarm_high = vecmax(v(alarm)) gt threshold

echo "bits_checked = $&checked"
echo "bit_errors = $&errors"
echo "warmup_edges = $&warmup"
echo "en_pulse_restart_edges = $&restart"
echo "en_pulse_cleared = $&cleared"
echo "alarm_seen = $&alarm_high"
echo "clock_to_bit_ns = $&tran1.delay_ns"
.endc

.end
