# driftchaos datasheet

driftchaos is a raw entropy source for SKY130 at 1.8 V. A continuous-time jerk oscillator, -X''' = a(X'' + X' + X - sgn X), runs in three gm-C integrators and a sign cell, a StrongARM comparator samples the sign of X at 10 MHz, and a small logic block hands out the raw bit with a valid strobe and a health alarm. Its specified range is -20 to 85 C and 1.71 to 1.89 V with no trim, but the present core does not yet give balanced bits at any corner (Open items). The analog core never switches.

The bits are raw. They carry the bias and correlation of the physical source, and a conditioner must follow before they are used as keys.

## Block diagram

```
  EN --> vu_ref (bandgap sign current) ----------- nref, pref --+
  EN --> bias_cgm (beta multiplier on R_B) -- nbias, pbias --+  |
         vm_replica (gm servo, rail, vm) ---------- vgm, vm |  |
                                                  |          |  |
         chaos_core: vs -> [z block] -> [y block] -> [x block] -> x, vm
                     copies of z, y, x (through each block's middle cell) and the
                     sign current return to vs through RS, their twins to vm
  CLK --> sa_comp (StrongARM, SR latch) <-- x, vm  --> RAW
  RST_N, EN, RAW --> trng_ctrl with trng_health --> BIT, BIT_VALID, ALARM
```

How each block works is in the README. The jerk parameters are a = 2 gc RS (gc set by a servo against a res_high_po string, RS a count of the same segments), tau = C/(2 gc) and Vu = Is/gc (about 110 mV), and the bit is the sign of X - vm.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| EN | in | enable; low turns the bias, rail and core off and clears the warm-up |
| RST_N | in | asynchronous reset of the logic, active low |
| CLK | in | 10 MHz sampling clock; the comparator decides on the rising edge |
| BIT | out | raw bit |
| BIT_VALID | out | BIT is a fresh, tested bit |
| ALARM | out | a health test has failed; sticky until RST_N |

## Timing

The comparator decides on the rising edge of CLK. trng_ctrl takes RAW on the next falling edge, where BIT and BIT_VALID change, so BIT follows its decision by half a cycle and a new bit is offered every 100 ns.

BIT_VALID rises 16 falling edges after the later of RST_N release and the synchronised rise of EN. EN low clears the warm-up at once, so a short EN pulse restarts it. BIT_VALID is low in reset, while EN is low, during the warm-up and while ALARM is set. ALARM rises on the falling edge after a health test fails and stays high until RST_N is asserted.

## Health tests

trng_health runs the two continuous tests of NIST SP 800-90B (section 4.4) on every bit that trng_ctrl takes after the warm-up. Their cutoffs are computed by tools/health_cutoffs.py for a false-alarm rate of 2^-20 at a claimed min-entropy of 0.5 bit per bit, and written into rtl/trng_health_pkg.sv.

| Test | Window | Cutoff | Fails when |
|---|---|---|---|
| repetition count | a run of equal bits | 41 | 41 equal bits in a row |
| adaptive proportion | 1024 bits | 793 | the first bit of a window recurs 793 times or more in it |

A failure raises ALARM on the falling edge that takes the failing bit, so that bit is never marked valid. A source that only alternates 0 and 1 passes both tests, as the standard defines them.

## Operating corners

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | nominal |
| slow_cold | ss | 1.71 V | -20 C | high |
| fast_hot | ff | 1.89 V | 85 C | low |

Mismatch rows run 16 fixed-seed samples at tt.

## Results

Every row of the specification and of the project's own budgets is below, at each corner, with its source. The rebuilt core has not been drawn yet, so every block, chaos_core among them, is simulated from its schematic. A row that is missed stands in signoff/pending with its reason, and the open items at the end summarise them.

<!-- results: begin -->
Written by tools/results_table.py from the clean-clone run of `.ci/run` on commit 36ce12f (2026-12-25, `make test` with an empty HOME, 2363 s of spec and 42 minutes in all on 8 cores, 246 CPU minutes, verdict SIGNOFF OPEN), every block from its schematic.

| Row | Limit | tt | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| spectral_line | at most 10 % | 2.976 | 26.27 | 1.179 | schematic | missed, pending |
| centroid | 15 to 45 MHz | 56.18 | 1046 | 98.3 | schematic | missed, pending |
| ones_fraction | 0.38 to 0.62 | 0.085 | 0 | 0.03968 | schematic | missed, pending |
| ones_fraction_mismatch | 0.38 to 0.62 | 0 to 0.895 (3 of 16 in band) |  |  | schematic | missed, pending |
| startup_crossings | at least 10 | 30 | 1 | 62 | schematic | missed, pending |
| lag1_autocorrelation | at most 0.2 |  |  |  | model, fitted from the core's schematic | not measured, pending |
| power | at most 2 mW | 1.882 |  |  | schematic | met |
| model_agreement | at most 15 % |  |  |  | model against the core's schematic | not measured, pending |
| min_entropy | at least 0.95 |  |  |  | model, fitted from the core's schematic | not measured (stretch) |
| lag1_autocorrelation_20mhz | at most 0.2 |  |  |  | model, fitted from the core's schematic | not measured (stretch) |
| function_typical | at least 190 | 195 |  |  | schematic | met |
| function | at least 190 | 195 | 0 | 124 | schematic | missed, pending |
| bias_startup | at most 500 ns | 141.5 | 188.2 | 107.8 | schematic | met |
| vm_startup | at most 500 ns | 256.2 | 319.5 | 185.6 | schematic | met |
| rail_stability | at least 60 deg | 105.6 | 105.5 | 109.8 | schematic | met |
| logic_bench | at most 0 | 0 |  |  | RTL (Icarus, and the model in Verilator) | met |
| logic_reset | at most 0 | 0 |  |  | RTL (Icarus, and the model in Verilator) | met |
| flow_violations | at most 0 | 0 |  |  | OpenROAD flow | met |
| flow_setup_slack | at least 0 ns | 27.43 |  |  | OpenROAD flow | met |
| flow_hold_slack | at least 0 ns | 0.171 |  |  | OpenROAD flow | met |
| integrator_tau | 1.2 to 2.1 ns | 1.528 | 1.876 | 1.237 | schematic | met |
| integrator_leak | -0.01 to 0.01 | -0.001455 | -0.005046 | 0.02005 | schematic | missed, pending |
| integrator_linearity | at most 20 % | 4.114 | 7.551 | 12.14 | schematic | met |
| effective_a | 0.744 to 0.82 | 0.8263 | 1.022 | 0.486 | schematic | missed, pending |
| sign_transition | at most 5 mV | 1.376 | 0.8904 | 2.447 | schematic | met |
| sign_asymmetry | 0.98 to 1.02 | 1.001 | 0.9986 | 1.005 | schematic | met |
| sign_asymmetry_mismatch | 0.98 to 1.02 | 0.984 to 1.019 (3sigma of 16 samples) |  |  | schematic | met |
| sign_trip | -4 to 4 mV | 0.9852 | 0.4672 | 2.1 | schematic | met |
| sign_delay | at most 0.15 | 0.4211 | 0.3715 | 0.4745 | schematic | missed, pending |
| comparator_kick | at most 2 mV | 0.05779 | 0.08244 | 0.0249 | schematic | met |
| comparator_resolution | at least 1 | 1 | 1 | 1 | schematic | met |
| comparator_delay | at most 20 ns | 2.259 | 3.168 | 1.763 | schematic | met |
| vm_ripple | at most 5 mV | 39.24 | 0.0001324 | 53.99 | schematic | missed, pending |
| rail_start_lock | at most 0 | 0 | 8 | 0 | schematic | missed, pending |
| rail_sense | at most 3 % | 0.1185 | 0.1859 | 0.1517 | schematic | met |
| weight_spread | at most 3 % | 9.494 | 21.2 | 43.43 | schematic | missed, pending |
| vu | 90 to 110 mV | 113.6 | 111.9 | 118 | schematic | missed, pending |
| copy_linearity | at most 10 % | 6.403 | 33.57 | 28.69 | schematic | missed, pending |
| copy_saturation | at least 0.76 | 0.9842 | 1.191 | 0.742 | schematic | missed, pending |
| gm_rs_spread | 0.4576 to 0.5058 | 0.4818 | 0.4808 | 0.4754 | schematic | met |
| loop_lag | at most 0.1 | 0.08928 | 0.001487 | 0.2115 | schematic | missed, pending |
| ic_current_limit | at most 4 | 37.08 | 46.15 | 28.35 | schematic | missed, pending |
| enable_toggle | at most 0 |  |  |  | schematic | not measured, pending |
| vu_ref_ir | 6.444 to 6.842 mV | 6.643 | 6.686 | 6.582 | schematic | met |
| vu_ref_ir_n | 6.722 to 7.137 mV | 6.929 | 6.905 | 6.909 | schematic | met |
| vu_ref_supply | at most 60 uA | 44.93 | 40.39 | 49.55 | schematic | met |
| vu_ref_startup | at most 200 ns | 85.8 | 89.75 | 93.16 | schematic | met |
| vu_ref_stability | at least 60 deg | 75.73 | 72.48 | 79.69 | schematic | met |
| summing_node_offset | -2 to 2 mV | -24.46 to 29.04 (3sigma of 16 samples) |  |  | schematic | missed, pending |
| summing_node_offset_nominal | -2 to 2 mV | 3.179e-06 | -0.4174 | 0.4971 | schematic | met |
| unit_trip_offset | -4 to 4 mV | -8.94 to 11.39 (3sigma of 16 samples) |  |  | schematic | missed, pending |
| unit_trip_offset_nominal | -4 to 4 mV | 0.8806 | 1.182 | 0.3584 | schematic | met |
| gm_servo | 2.936 to 3.098 | 3.019 | 3.001 | 3.02 | schematic | met |
| gm_servo_mismatch | 2.927 to 3.108 | 2.711 to 3.35 (3sigma of 16 samples) |  |  | schematic | missed, pending |
<!-- results: end -->

A row marked not measured gave no value at one corner (the model and agree benches and enable_toggle at slow_cold, where the core is parked), and signoff then keeps no value of that row. Its figures at the other corners are in signoff/pending.

## Noise estimate

ngspice's devices are silent in a transient run, so the noise that seeds the chaos is an estimate from `.noise` on the linearised core at its two equilibria. The method is in doc/noise.md. The table is of the previous core, extracted (`signoff sim signoff/driftchaos.toml noise --corner tt,slow_cold,fast_hot --samples 0`), and the noise bench has not been run at every corner on the rebuilt core yet. No row uses these figures, so `signoff run` and CI leave the noise bench out.

| Corner | x noise, 1 to 200 MHz (uV rms) | seed per state equation (Vu root tau) | tau for the noise to grow to one Vu, a = 0.8 | the same at the corner's fitted a |
|---|---|---|---|---|
| tt | 1999 | 0.0056 to 0.0085 | 78.5 | 35.0 |
| slow_cold | 1350 | 0.0033 to 0.0056 | 88.7 | 35.9 |
| fast_hot | 2276 | 0.0071 to 0.0094 | 75.7 | 32.9 |

The device noise reaches one Vu, the size of the attractor, within about 35 to 90 tau (0.1 to 0.3 us), well inside the 100 ns times the lag at which bits are compared. This is the entropy argument for a chaotic source: the state at each sample carries device noise amplified by the positive growth rate, and a stochastic model of this kind is what AIS 31 asks of a physical source. The model bench runs the same `.noise` deck at each corner and seeds each state equation of the model from it.

## Power and area

| Item | Figure | Source and run |
|---|---|---|
| supply power of the analog blocks at tt | 1.829 mW | chaos bench at tt, every block from its schematic (`signoff run` on commit 42ca990) |
| power row at tt | 1.882 mW, the supply plus the logic's 50 uA budget | the same run; the logic's share is marked as an estimate |
| logic power | 0.041 mW (slow library), 0.058 mW (fast library) | flow bench, OpenSTA with its default switching activity, an estimate |
| chaos_core | not drawn for the rebuilt core | the previous core's layout was 154.8 x 151.6 um |
| logic cells | 2238 um2 in a 100 x 100 um die | flow bench, stock ORFS flow on sky130hd |
| bias_cgm, vu_ref, vm_replica, sa_comp | not drawn | |

The gm servo alone draws about 191 uA at tt (design notes, gm servo, attempt 7), and the power row has 6% of margin left.

## Curves

![Attractor of x at tt](plots/chaos_attractor.png)
![Spectrum of x at tt](plots/chaos_spectrum.png)
![Ones fraction and lag-1 over the corners](plots/corners.png)
![Layout of the previous chaos_core](plots/chaos_core_layout.png)

The attractor and spectrum come from `make plots` (chaos bench at tt) and the corner plot from tools/corner_plot.py, both made from the previous, extracted core, and the layout picture (`make layout-plot`) is of that core as well. They have not been redrawn for the rebuilt core.

## Open items

Every item that is not met stands in signoff/pending with its best figure and reason. In short:

- The rebuilt core meets its gm, tau, leak (at tt and slow_cold), sign asymmetry and offset-free nominal rows, but its orbit keeps to the lower scroll at tt and fast_hot (ones fraction 0.085 and 0.04, centroid 56 and 98 MHz), and at slow_cold it settles on an equilibrium. So spectral_line, centroid, ones_fraction, startup_crossings, function and their mismatch and model rows miss.
- The units' gm grows away from the trip at slow_cold and falls at fast_hot, so the weights span 0.48 to 1.02 over the corners (effective_a, weight_spread, copy_linearity, vu), and the lag of the middle nodes against the leads on the state caps moves from a lead of 0.16 tau at slow_cold to a lag of 0.21 tau at fast_hot (loop_lag).
- The sign path takes 0.37 to 0.47 tau (sign_delay, against 0.15).
- The copies' current reaches vm short of the twins', so vm moves by 39 and 54 mV with the running core (vm_ripple).
- The summing node moves by 9 mV at one sigma under mismatch, the units' trip by 3.4 mV and the servo's gc R1 by 5.7% at 3 sigma, all above their budgets.
- The integrating units have no current limit (ic_current_limit).
- The layout is the previous core's, so LVS against the rebuilt schematic fails until the core is redrawn.
