# driftchaos datasheet

driftchaos is a raw entropy source for SKY130 at 1.8 V. A continuous-time jerk oscillator, -X''' = a(X'' + X' + X - sgn X), runs in three gm-C integrators and a sign cell, a StrongARM comparator samples the sign of X at 10 MHz, and a small logic block hands out the raw bit with a valid strobe and a health alarm. It runs from -20 to 85 C and 1.71 to 1.89 V with no trim. The analog core never switches.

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
Written by tools/results_table.py from the clean-clone run of `.ci/run` on commit 475c429 (2026-12-24, `make test`, 1686 s of spec on 8 cores, verdict SIGNOFF OPEN), chaos_core extracted.

| Row | Limit | tt | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| spectral_line | at most 10 % | 5.546 | 5.552 | 10.37 | chaos_core extracted, the rest schematic | missed, pending |
| centroid | 15 to 45 MHz | 20.48 | 16.92 | 18.09 | chaos_core extracted, the rest schematic | met |
| ones_fraction | 0.38 to 0.62 | 0.405 | 0.5 | 0.51 | chaos_core extracted, the rest schematic | met |
| ones_fraction_mismatch | 0.38 to 0.62 | 0.095 to 0.885 (6 of 16 in band) |  |  | chaos_core extracted, the rest schematic | missed, pending |
| startup_crossings | at least 10 | 28 | 27 | 37 | chaos_core extracted, the rest schematic | met |
| lag1_autocorrelation | at most 0.2 | 0.07151 | 0.08994 | 0.01889 | model, fitted from the extracted core | met |
| power | at most 2 mW | 1.191 |  |  | chaos_core extracted, the rest schematic | met |
| model_agreement | at most 15 % | 2.988 | 17.32 | 154 | model against the extracted core | missed, pending |
| min_entropy | at least 0.95 | 0.361 | 0.6566 | 0.02705 | model, fitted from the extracted core | missed (stretch) |
| lag1_autocorrelation_20mhz | at most 0.2 | 0.08857 | 0.319 | 0.01906 | model, fitted from the extracted core | missed (stretch) |
| function_typical | at least 190 | 198 |  |  | chaos_core extracted, the rest schematic | met |
| function | at least 190 | 198 | 198 | 195 | chaos_core extracted, the rest schematic | met |
| bias_startup | at most 500 ns | 47.45 | 57.95 | 40.5 | chaos_core extracted, the rest schematic | met |
| vm_startup | at most 500 ns | 138.7 | 172 | 146.7 | chaos_core extracted, the rest schematic | met |
| rail_stability | at least 60 deg | 74.54 | 80.44 | 77.14 | chaos_core extracted, the rest schematic | met |
| logic_bench | at most 0 | 0 |  |  | RTL (Icarus, and the model in Verilator) | met |
| logic_reset | at most 0 | 0 |  |  | RTL (Icarus, and the model in Verilator) | met |
| flow_violations | at most 0 | 0 |  |  | OpenROAD flow | met |
| flow_setup_slack | at least 0 ns | 27.43 |  |  | OpenROAD flow | met |
| flow_hold_slack | at least 0 ns | 0.171 |  |  | OpenROAD flow | met |
| integrator_tau | 1.2 to 2.1 ns | 3.166 | 4.638 | 2.484 | integrator schematic, sign_vi schematic beside chaos_core extracted | missed, pending |
| integrator_dc_gain | at least 100 | 34.84 | 39.12 | 26.18 | integrator schematic, sign_vi schematic beside chaos_core extracted | missed, pending |
| integrator_linearity | at most 20 % | 4.791 | 20.12 | 7.729 | integrator schematic, sign_vi schematic beside chaos_core extracted | missed, pending |
| effective_a | 0.744 to 0.82 | 0.4108 | 0.4759 | 0.2559 | chaos_core extracted, the rest schematic | missed, pending |
| sign_transition | at most 5 mV | 1.16 | 0.6273 | 2.426 | sign_vi schematic beside chaos_core extracted | met |
| sign_asymmetry | 0.98 to 1.02 | 0.9978 | 0.9887 | 0.9936 | sign_vi schematic beside chaos_core extracted | met |
| sign_trip | -4 to 4 mV | -0.417 | -0.505 | -0.4265 | sign_vi schematic beside chaos_core extracted | met |
| comparator_kick | at most 2 mV | 0.05779 | 0.08244 | 0.0249 | schematic | met |
| comparator_resolution | at least 1 | 1 | 1 | 1 | schematic | met |
| comparator_delay | at most 20 ns | 2.259 | 3.168 | 1.763 | schematic | met |
| vm_ripple | at most 5 mV | 19.31 | 26.61 | 25.24 | chaos_core extracted, the rest schematic | missed, pending |
| rail_start_lock | at most 0 | 0 | 8 | 0 | chaos_core extracted, the rest schematic | missed, pending |
| rail_sense | at most 3 % | 8.98 | 27.86 | 2.601 | chaos_core extracted, the rest schematic | missed, pending |
| weight_spread | at most 3 % | 43.04 | 46.39 | 78.78 | chaos_core extracted, the rest schematic | missed, pending |
| vu | 90 to 110 mV | 101 | 112.6 | 97.81 | chaos_core extracted, the rest schematic | missed, pending |
| copy_linearity | at most 10 % | 19.09 | 47.71 | 50.81 | integrator schematic beside chaos_core extracted | missed, pending |
| gm_rs_spread | 0.557 to 0.6156 | 0.5863 | 0.4873 | 0.6066 | integrator schematic, sign_vi schematic beside chaos_core extracted | missed, pending |
| loop_lag | at most 0.1 | 0.09196 | 0.05244 | 0.1535 | sign_vi schematic beside chaos_core extracted | missed, pending |
| ic_current_limit | at most 4 | 18.01 | 20.85 | 14.3 | integrator schematic, sign_vi schematic beside chaos_core extracted | missed, pending |
| enable_toggle | at most 0 |  | 0 | 0 | chaos_core extracted, the rest schematic | met |
| vu_ref_ir | 6.444 to 6.842 mV | 6.643 | 6.686 | 6.582 | schematic | met |
| vu_ref_ir_n | 6.722 to 7.137 mV | 6.929 | 6.905 | 6.909 | schematic | met |
| vu_ref_supply | at most 60 uA | 44.93 | 40.39 | 49.55 | schematic | met |
| vu_ref_startup | at most 200 ns | 85.8 | 89.75 | 93.16 | schematic | met |
| vu_ref_stability | at least 60 deg | 75.73 | 72.48 | 79.69 | schematic | met |
| summing_node_offset | -2 to 2 mV | -21.24 to 12.7 (3sigma of 16 samples) |  |  | integrator schematic beside chaos_core extracted | missed, pending |
| summing_node_offset_nominal | -2 to 2 mV | -1.894 | -1.559 | -1.536 | integrator schematic beside chaos_core extracted | met |
| unit_trip_offset | -4 to 4 mV | -12.72 to 12.93 (3sigma of 16 samples) |  |  | integrator schematic beside chaos_core extracted | missed, pending |
| unit_trip_offset_nominal | -4 to 4 mV | 1.321e-11 | 1.454e-11 | -4.108e-12 | integrator schematic beside chaos_core extracted | met |
<!-- results: end -->

## Noise estimate

ngspice's devices are silent in a transient run, so the noise that seeds the chaos is an estimate from `.noise` on the linearised core at its two equilibria (noise bench, extracted chaos_core, `signoff sim signoff/driftchaos.toml noise --corner tt,slow_cold,fast_hot --samples 0`). The method and every figure are in doc/noise.md. No row uses these figures, so `signoff run` and CI leave the noise bench out, and the figures come from that command run alone.

| Corner | x noise, 1 to 200 MHz (uV rms) | seed per state equation (Vu root tau) | tau for the noise to grow to one Vu, a = 0.8 | the same at the corner's fitted a |
|---|---|---|---|---|
| tt | 1999 | 0.0056 to 0.0085 | 78.5 | 35.0 |
| slow_cold | 1350 | 0.0033 to 0.0056 | 88.7 | 35.9 |
| fast_hot | 2276 | 0.0071 to 0.0094 | 75.7 | 32.9 |

The device noise reaches one Vu, the size of the attractor, within about 35 to 90 tau (0.1 to 0.3 us), well inside the 100 ns times the lag at which bits are compared. This is the entropy argument for a chaotic source: the state at each sample carries device noise amplified by the positive growth rate, and a stochastic model of this kind is what AIS 31 asks of a physical source. The model bench runs the same `.noise` deck at each corner and seeds each state equation of the model from it.

## Power and area

| Item | Figure | Source and run |
|---|---|---|
| supply power of the analog blocks at tt | 1.138 mW | chaos bench at tt, chaos_core extracted (`make plots`) |
| logic power | 0.041 mW (slow library), 0.058 mW (fast library) | flow bench, OpenSTA with its default switching activity, an estimate |
| power row at tt | 1.191 mW, the supply plus the logic at the flow's 29.5 uA | chaos bench in the results run; the logic's share is marked as an estimate |
| chaos_core | 154.8 x 151.6 um (23,496 um2) | Magic layout, layout/chaos_core.tcl |
| logic cells | 2238 um2 in a 100 x 100 um die | flow bench, stock ORFS flow on sky130hd |
| bias_cgm, vu_ref, vm_replica, sa_comp | not drawn | |

The chaos_core budget of the architecture is 150 x 150 um, and the drawn core is 3% over it in each direction.

## Curves

![Attractor of x at tt](plots/chaos_attractor.png)
![Spectrum of x at tt](plots/chaos_spectrum.png)
![Ones fraction and lag-1 over the corners](plots/corners.png)
![Layout of chaos_core](plots/chaos_core_layout.png)

The attractor and spectrum come from `make plots` (chaos bench at tt). The corner plot is written by tools/corner_plot.py from the same run as the results table, and the layout picture by `make layout-plot`.

## Open items

Every item that is not met stands in signoff/pending with its best figure and reason. In short:

- The core's a sits near 0.5 (effective_a 0.26 to 0.48 against 0.744 to 0.82) because gc RS is 0.49 to 0.61 by design and the copies lose gain away from vm. The integrator's tau (2.4 to 4.6 ns), DC gain (26 to 39) and the loop lag at fast_hot miss their budgets as well. The attempts on the core's a, leak and rail loop are in the design notes.
- With a this low the orbit lies close to a periodic window, so the spectral line reads 10.4% at fast_hot, and the model locks on one scroll at fast_hot.
- Under mismatch only 6 of 16 samples keep the ones fraction in band, because the sign asymmetry and the summing-node offset are far above their budgets.
- The ic outputs have no current limit, so at slow_cold every rail start of the extracted core falls into a rail-to-rail cycle. A triode device in each drain of the ic pair held the output within 2.8 to 3.7 Is and cleared those starts, but it left too little headroom at fast_hot, where the core then locked onto one scroll, so it was not adopted.
- The rail loop holds its half replica 9.0%, 27.9% and 2.6% away from its target current at tt, slow_cold and fast_hot (rail_sense, against 3%), and it is in dropout at ss, -20 C, 1.71 V with passives low. The comparison is made through a mirror whose output also drives the pass gate.
- lag1_autocorrelation is met at fast_hot only because the fitted model locks on one scroll there, so that figure says nothing of the bits' independence.
- model_agreement misses at slow_cold (17.3%) and fast_hot (154%), where the model locks on one scroll, while tt agrees within 3.0%. The model's ones fraction is off balance at every corner (0.22, 0.37 and 0.02 at tt, slow_cold and fast_hot).
- vm ripple (19 to 30 mV) and the state-cap spread of the layout (9 to 12%) miss their budgets.
- The planted sign fault moves Delta and is caught by the sign_vi bench, but no binding row of the model catches it yet. A slip that halves the rail loop's reference moved the fitted tau by 40% and still left lag1_abs inside its limit.
