# Design notes

Each design failure met while building driftchaos, with its cause and its fix. Figures name the run that gave them. All of them come from the schematic netlists unless a note says otherwise.

## Unit transconductance read at half its value

The first unit characterisation held the test inverter's output at vm with a voltage source and drove its input from vm. The output current then flowed into vm, which moved, and the input moved with it. It read 354 uS where the device operating points give 715 uS (409 uS n and 305 uS p at a 1.4 V rail, ngspice op, tt). The first core, sized from the wrong figure, had tau near 0.8 ns and a near 1.6 and oscillated at about 200 MHz. We now hold outputs at a separate ideal reference in block benches, never at the replica's own node.

## Loop lag in the inverted copies

A first core drove the next integrator from the inverted state node stb, so that every integrator was non-inverting. stb then carried three gates behind the 1/gm of a half-size diode, about 0.4 tau of lag in the loop, and the linear core was unstable at about 200 MHz with the sign path disabled. The integrators are now inverting and are driven straight from the previous state. Only the copies of z and x and the twin of y go through stb, each into one half-size gate. The polarity table in the README follows from this.

## Centroid too high with C = 1.3 pF

With 1.3 pF on each state node, the chaos was present (4.9% line over 8 us) but the centroid was 53 MHz against the 15 to 45 MHz window, with about 56 upward crossings per us. Lag in the copies and the vs pole, and the low integrator gain, make the attractor switch scrolls far more often than the ideal equation. The state capacitance was raised to about 2.1 pF (32 x 32 um MIM). With an ideal rail that gave a centroid of 33 MHz and a 3.5% line over 20 us at tt.

## Standard-threshold pass device

The rail's pass device was first a standard-threshold PMOS of W = 10 um, L = 0.5 um. The kit's pfet_01v8 carries only 18 uA there at 1.1 V of gate drive, so the rail stayed near 0 V. The pass device is now LVT, W = 60 um, L = 0.35 um.

## Sense device reversed

The first rail loop compared the sense current at the pass gate itself. The pass gate sits near 1.1 V, above the rail, so the sense PMOS ran with its drain above its source and the loop never closed. A PMOS follower now shifts the error node, which sits near 0.4 V, up to the pass gate.

## Inversion gain short of -1

The inverter and diode of equal size that make stb give a gain of about -0.93, because both output conductances load the diode. The inverter is now 6% wider. This moved the vm error only from -0.082 to -0.074 V per volt of x, so most of that error has another cause, and it is still open (see signoff/pending).

## vm ripple with the chaotic core as load

With the whole core running, vm moves by about 10 mV rms and 40 mV peak to peak, and it falls as x rises. The vm start-up row asks for 5 mV, so it is missed on that ripple and not on the start-up itself. The cause is the imperfect cancellation of the copy and twin currents at vm, together with the output conductances at vs and vm. It is listed in signoff/pending.

## Sign twin short by 40%

The first steering pair was W = 4 um, with its reference side gated from vm. While x was above its trip, the reference side lifted the tail node to about 1.57 V, the tail mirror left saturation, and the twin into vm carried about 17 uA against 29 uA into vs (sign_vi bench, tt). vm then moved by about 17 mV between the two scrolls. The pair is now W = 16 um, and its reference side is driven from the first inverter's output, opposite to the steering side, so the tail node sits near 0.5 V in both states. The sink units are 2.5% wider than the bias unit to balance the tail mirror's higher drain voltage. Delta is now 0.994 at tt and 0.975 at slow_cold (sign_vi bench). vm ripple in the start-up bench fell from 23 mV to about 6 mV at the end of the window.

## Whole-circuit results at tt while tuning a

With RS as two of five bias resistor segments (ratio 0.40), two chaos runs at tt gave line shares of 9.6% and 15.1% with centroids near 17 MHz, because the record was dominated by slow scroll switching. With RS as three of eight segments (ratio 0.375) the line fell to about 3.5% with a centroid of 16 to 18 MHz (chaos bench, `signoff sim ... chaos --corner tt`).

## CPU time of the whole circuit

One chaos run at tt (the deck that `signoff run` wrote for the tt corner, run again alone with `/usr/bin/time -v ngspice -b run.sp`) took 165 s of user CPU time and 3.0 minutes of wall time on one thread, with 164 MB resident and 241,471 time points. The whole circuit has 119 MOSFETs. A full `signoff run` of the configuration, with 3 corners and 16 mismatch samples of the chaos bench, took about 11 minutes of wall time on 8 cores.

## Integrator DC gain, attempt 1

The integrator's DC gain at st is 27 to 41 against 100 (integrator bench). We tried cascoding the n and p devices of each ic unit, with the cascode gates set by a narrow long diode from one bias unit (vcn) and a narrow p diode from the rail (vcp), in a scratch copy of the tree. At tt this gave a DC gain of 271, a chaos line share of 3.4%, a centroid of 18.0 MHz and a ones fraction of 0.48 (chaos bench at tt). But gm fell to 549 uS, the gm deviation at +-240 mV grew from 12% to 33% at tt, and at fast_hot the DC gain was back at 35 because the cascode diodes do not track the units there. The core still locked onto one scroll at fast_hot (99.96% line). So the fast_hot lock is not caused by the DC gain alone, and the cascode was not adopted. The row stays pending after this first attempt.

## Integrator DC gain, attempt 2: every unit cascoded

In a working copy we cascoded every unit of the integrator (the ic unit, the inverter and diode that make stb, both copies) and the vm replica, with the cascode gates at vm plus and minus 0.2 to 0.3 V from one bias current down a res_high_po tap chain. At tt the DC gain at st rose to 140 (integrator bench). But the input devices then sit near the edge of saturation, and the copies' incremental gc fell by 19% at 100 mV and by 57% at 250 mV from their trip (a DC sweep of one cascoded half unit with its output held at vm, tt, rail at 1.55 V). The plain half unit loses 5.6% and 14.8% there. core_a at tt read the weights as 0.67 and 0.66 (z), 0.63 (y) and 0.51 and 0.48 (x at +1 and -1 Vu), so the x weight, taken at one Vu from vm, suffered most. Not adopted. The plain unit at L = 1 um keeps its gc within 10.1% over +-250 mV, and within 6.4% with the rail at 1.65 V, but its gate capacitance is four times that of the L = 0.5 um unit, which the stb nodes and vs cannot carry.

## Integrator DC gain, attempt 3: cascoded ic unit and a gm servo

In the same copy only the ic unit was cascoded, with its PMOS 9% wider than the plain unit so that it trips where the replica does (trip offset -0.2, -2.5 and +1.4 mV at tt, ss at -20 C and ff at 85 C, from a DC sweep of one unit against a plain replica). The copies stayed plain. The rail loop was changed to servo gm: a plain quarter unit held one R1 drop (ten RS segments) off its trip sourced its current against one bias unit, and the error drove the pass device through a current mirror. The state MIMs were cut to 22.5 x 22.5 um for about 1.1 pF a node.

At tt the integrator bench read gm 698 uS, DC gain 257, tau 1.66 ns and gc 381 uS. core_a read the weights as 0.81 and 0.74 (z), 0.76 and 0.70 (y) and 0.71 and 0.59 (x), so they still spread by far more than 3%. The rail loop had only 2.7 dB of loop gain at 1 kHz, because the quarter unit's output is a low-gain node, so the servo held gc only to about 16% of 2/R1. The chaos bench at tt read a line of 1.1%, a centroid of 50.6 MHz, ones fraction 0.445, 120 start-up crossings, 1.73 mW and 192 good bits. At fast_hot the core still locked onto one scroll (line 97.6%, ones fraction 0, no crossings). Not adopted. The lock at fast_hot outlived a DC gain of 257, so the leak is not its cause. The centroid at tt shows about 0.3 tau of loop lag with the smaller state capacitance.

We take two causes forward. First, Is still follows the beta multiplier, and its current times R_B rises by a third from tt to fast_hot (bias_gm: 10.2 uA and 4.98 kOhm at tt, 15.2 uA and 4.42 kOhm at fast_hot), so Vu grows there even with gc servoed. A sign current set by a temperature-stable voltage over res_high_po is needed. Second, the servo needs a second gain stage that holds the quarter unit's output at vm, with Miller compensation.

Device figures behind both attempts, from single-unit operating points with the output at the trip: the plain L = 0.5 um unit has gm/gds of 36 at tt, 40 at ss and -20 C and 25 at ff and 85 C, and the L = 1 um unit (twice the width) has 80, 85 and 63 with four times the gate capacitance (136 fF).

## Rail loop in dropout at ss, -20 C, 1.71 V with passives low

The first corner-crossings run (make crossings) found that the rail loop barely regulates at that crossing. The higher bias current with low passives raises the rail's set point, and the PMOS follower cannot take the pass gate below err plus its own gate-source voltage, so the pass device runs at its limit. vgm sits at 1.34 V (1.47 V when the operating point is started from the running state), err falls to 0.04 to 0.10 V, and the loop gain at 1 kHz is -3.7 dB, so rail_loop finds no unity crossing there. vm_start ends 62 to 67 mV outside its band at that corner. The rail_loop deck also finds a latched core state (x at vgm) for its operating point at that corner, because it does not hold the states. A pass gate driven from a stage that swings to ground is the fix, and it stays open with the core redesign.

## Enable toggle at fast_hot

After EN returns at 15 us, the core at fast_hot falls back onto the single scroll it holds before EN falls, so X makes one crossing each way and all 23 valid bits count as early (enable_toggle deck). At slow_cold the tenth crossings come 811 ns (up) and 736 ns (down) after EN rises, and the first valid bit at 1750 ns, so no early bit is strobed.

## Core to budget, attempt 4: gm servo, bandgap sign current, linear copies

We carried attempt 3 further in a working copy and simulated each step with the block benches and the chaos bench at the three corners (`signoff sim signoff/driftchaos.toml chaos --corner tt,slow_cold,fast_hot --samples 0`, schematic netlists). Five findings stand and go into the next core.

- Copy linearity. A plain L = 0.5 um unit with its PMOS 3.5 times as wide as its NMOS, on a rail near 1.45 V, keeps its incremental gm within 2.4%, 4.8% and 4.9% over +-100, +-200 and +-250 mV (DC sweep of one half unit with its output held at its trip, tt). With the ratio of 2.5 used today it loses 15% at 100 mV, and its gm rises with the input, which biases the scrolls. The half unit became W = 1.2/4.2 um, the full unit W = 2.4/8.4 um.
- Unit widths. A full unit drawn as one finger trips about 5 mV away from a half unit, because the kit's threshold depends on the finger width. With every full unit drawn as two fingers of the half unit's width, the copies' offsets fell from 5.0 and 6.3 mV to -1.0 and 0.0 mV (integrator bench, tt).
- gm servo. A copy-sized half unit driven one R1 drop (six RS segments) below its trip sources its current against two bias units, and a quarter unit that trips at vm amplifies the error, with a Miller capacitor and a 10 kOhm res_high_po in series to move its zero into the left half-plane. The servo needs a replica of its own. When its reference chain hung from vm, a current injected into vm moved the servo's input too, and the loop raised vm's impedance until vm moved by 0.16 to 0.22 V per volt of state. gc then held at 1/R1 within 5% at tt (277 to 298 uS against 273 uS) and the loop's phase margin was 66 to 85 degrees at the three corners. Its DC loop gain is only 21 to 35 dB, which leaves gc up to 9% off at fast_hot.
- Sign current. Tail and sinks from the bandgap reference (vu_ref) gave Is of 29.1, 32.5 and 36.5 uA at slow_cold, tt and fast_hot, which follows gc. The reference's NMOS unit carries 4% more than its PMOS unit, so the sinks must be 4% narrow, and Delta was still 0.953 to 0.966 (sign_vi bench). The twin error through the transition is 17 to 76%, as in CR-7, and is still open.
- Loop lag. One RS segment in series with the z state MIM is a zero that cancels the pole at vs. It moved the centroid at tt from 50.0 MHz to 31.2 MHz with the cascoded ic.

What failed is the integrating unit. With the ic cascoded (cascode gates 0.3 V either side of a replica, from the bandgap current) the DC gain was 215 at tt and 467 at slow_cold but only 42 at fast_hot, where both input devices sit in triode (vds 0.30 V against vdsat 0.33 V for the NMOS, 0.30 V against 0.42 V for the PMOS, rail at 1.51 V). The cascoded unit's gm also moved by 43 to 60% over +-240 mV, and the chaos then kept to one scroll, in a direction that flipped with small changes (ones fraction 0.975 or 0.045 at tt). With a plain ic the core was linear but leaked (DC gain 34 at tt, 24 at fast_hot).

| ic unit | Corner | line_pct | centroid_mhz | ones_fraction | startup_crossings | power_mw |
|---|---|---|---|---|---|---|
| plain, no lead | tt | 2.0 | 45.5 | 0.63 | 104 | 1.73 |
| plain, no lead | slow_cold | 4.6 | 34.6 | 0.545 | 68 | 1.25 |
| plain, no lead | fast_hot | 7.1 | 115.2 | 0.90 | 104 | 2.64 |
| cascoded (0.4 V), lead | tt | 7.4 | 25.9 | 0.645 | 45 | 1.70 |
| cascoded (0.4 V), lead | slow_cold | 5.4 | 28.1 | 0.31 | 31 | 1.22 |
| cascoded (0.4 V), lead | fast_hot | 12.6 | 95.4 | 0.965 | 46 | 2.60 |

Neither was adopted, because the first circuit still meets every row at tt and slow_cold. At fast_hot every variant spends its time on one scroll at the scroll frequency (0.15/tau, about 100 MHz with tau of 1.16 to 1.49 ns). The x weight there is 12 to 17% below z's (core_a: z 0.76, y 0.75, x 0.63 to 0.65), vm carries 18.5% of the signal current, and the supply power rises to 2.6 mW. The next attempt needs an integrating unit whose gain does not come from headroom that fast_hot lacks (a conductance cancellation at st, or longer units on y and x only), and the cause of the weak x weight found before the corners are run again.

## Sign current from the bandgap reference

The fast_hot lock of the first circuit had one cause that the fourth attempt isolated: Is followed the beta multiplier, so Vu = Is/gc grew by about a third from tt to fast_hot and the lower scroll left the copies' linear range (CR-2). We fed the sign circuit's tail and sinks from vu_ref instead, and changed nothing else in the core. The reference's NMOS unit carries 4% more than its PMOS unit, so the sinks are 4% narrower than a unit (W = 1.97 um), which brought Delta from 0.975 to 1.002 to 0.989 to 0.998 (sign_vi bench). Is is now 29.2, 32.6 and 36.7 uA at slow_cold, tt and fast_hot.

The core at fast_hot became chaotic (chaos bench, `signoff sim signoff/driftchaos.toml chaos --corner tt,slow_cold,fast_hot --samples 0`, schematic netlists):

| Corner | line_pct | centroid_mhz | ones_fraction | startup_crossings | bits_ok |
|---|---|---|---|---|---|
| tt | 3.9 | 17.2 | 0.385 | 28 | 196 |
| slow_cold | 2.9 | 15.1 | 0.445 | 21 | 197 |
| fast_hot | 4.8 | 28.8 | 0.14 | 25 | 195 |

Its lower scroll still held it longer than the upper one. The plain unit's gm rises with its input when the PMOS is 2.5 times the NMOS width (246 uS at -100 mV against 323 uS at +100 mV for a half unit at tt), so the copies are stronger on one side. With every unit's PMOS 3.5 times the NMOS width, the integrator's gm deviation fell to 4.8%, 20.1% and 7.7% (tt, slow_cold, fast_hot), a rose to 0.43 to 0.48, and the ones fraction moved to 0.435, 0.585 and 0.215 at the three corners. The fast_hot figure is still out of band, and the cause we take forward is the low a with a leak of 0.038 there, where the orbit is still partly held by saturation.

## R_B moved into chaos_core

a is set by the ratio of RS to R_B, so the two must sit in one interleaved array of res_high_po segments. R_B was drawn inside bias_cgm, apart from RS, and bias_gm checked the bias against a 3 x 6 um copy of it rather than the 1.41 x 1.45 um segment (CR-8). The eight R_B segments now sit in chaos_core beside RS, and bias_cgm brings the top of R_B out on its new pin rb. Block benches without a core (bias_gm, bias_start) hang the same eight segments on rb as a fixture. The sorted device lines of bias_cgm and R_B are the same as before, with rb_top renamed rb.

bias_start, integrator, core_a and sign_vi read exactly what they read before (`signoff sim signoff/driftchaos.toml BENCH --corner tt --samples 0`, schematic). Two benches moved, because the element order changed:

| Bench | Figure | Before | After |
|---|---|---|---|
| vm_start | settle_ns | 134.2 | 159.6 |
| vm_start | vm_ripple_mv | 19.4 | 21.1 |
| rail_loop | phase_margin_deg | 75.3 | 76.0 |
| rail_loop | unity_mhz | 81.9 | 86.5 |

vm_start runs the chaotic core, which is sensitive to rounding. Swapping two instance lines of the old deck alone moved its ripple to 21.2 mV. The rail_loop deck does not hold the core's states, so its operating point may settle on either side of the sign. Before the move x sat at 0.597 V, and after it at 0.793 V, with the bias nodes equal to seven digits.

bias_gm now divides the voltage on rb by the current in the eight segments. gm_rb reads 0.456, 0.452 and 0.450 at tt, slow_cold and fast_hot, against 0.464, 0.458 and 0.458 with the copy, which read R_B 1.7% high (4.979 against 4.895 kOhm at tt). The command was `signoff sim signoff/driftchaos.toml bias_gm --corner tt,slow_cold,fast_hot --samples 0` on the schematic.

vm_replica is now drawn in xschem, with its devices in the order of the old device list. Its netlist matches the generated one line for line, so vm_start and rail_loop read the same figures before and after the drawing.

## CPU time with the chaotic corners

Now that every corner is chaotic, the chaos runs take more time steps. One chaos run at tt took 250 s of user CPU including its post step (`make plots` timed with /usr/bin/time, one ngspice thread), against 165 s for the first circuit, and the spec group of a full `signoff run` took 1065 s of wall time on 8 cores, against 502 s.

## Layout of chaos_core

The core is drawn by layout/chaos_core.tcl in Magic (`make layout`, into build/layout) and signed off by signoff/chaos_core.toml. Every MOSFET is one finger from the kit's generator with its own guard ring. The transistors stand in two rows, PMOS over NMOS, with one metal 2 track per net in a channel above, between and below the rows and metal 1 straps up and down to them. The units of each integrator are mirrored about the full unit (pos, inv, ic, load, neg). RS is interleaved with the eight segments of R_B (pattern d b s b b b s b b b s b d for three RS segments, d a dummy on vss), and each state cap is four 16 um units in a common-centroid array inside a ring of dummy units on vss. The array's pattern keeps each state's units in neighbouring pairs joined on metal 4, so that the metal 5 wires leave the array over their own units or over dummies only. The picture is doc/plots/chaos_core_layout.png (`make layout-plot`).

The core measures 147.6 x 147.6 um. DRC (KLayout and Magic) and LVS are clean, with 62 devices and 11 ports matched (`signoff run signoff/chaos_core.toml`).

## Failures met while drawing the core

The kit's device generators always draw at the origin of the edit cell, so the first script piled every transistor on top of the first one (0 devices in the layout, per LVS). Each size now gets its own cell, placed as an instance. The generator also centres the whole device, guard ring included, so the gate sits off the cell's origin by up to 0.18 um, and the ring comes 0.36 um closer to the diffusion on the side without a gate contact. We read the gate's centre back from the saved cell, and place the bulk contacts from there. Before that, the contacts missed the ring and every PMOS well floated (LVS, wells with 5 and 3 bodies and no port).

Magic loaded the cell files of the previous run from build/layout and added a second set of instances, 0.18 um apart, so that LVS read W = 14.18 um for a 14 um device. The script now deletes its old cells before it draws.

With a separate well around each PMOS ring, 20 well gaps of 0.14 um broke the 1.27 um well spacing. Each PMOS group (on vgm, on vdd) now gets one well that covers all its rings.

The first cap array ran three metal 5 wires down each column, over the plates of the other two states. The extraction then held 23 to 38 fF between states (z to y 38 fF). The paired pattern brought that to 8 to 11 fF.

## Extracted core at tt

Figures of one chaos run on the extracted core (`signoff sim signoff/driftchaos.toml chaos --corner tt --samples 0`, chaos_core extracted with C only, the other blocks from their schematics), against the schematic figures of the README:

| Netlist | line_pct | centroid_mhz | ones_fraction | startup_crossings | bits_ok |
|---|---|---|---|---|---|
| schematic | 6.3 | 18.8 | 0.435 | 23 | 198 |
| extracted, first cap array | 73.2 | 20.4 | 0.47 | 27 | 200 |
| extracted, paired cap array | 73.6 | 21.3 | 0.47 | 28 | 199 |
| extracted, paired cap array, tracks 0.3 um wide at 1.0 um pitch | 24.7 | 20.4 | 0.49 | 30 | 198 |

The extracted core runs on a near-periodic orbit at tt. Two probes on copies of the extracted deck (edited cells.spice, run with ngspice and benches/chaos_post.py, paired array) show how close the present core sits to that window: with every wiring capacitor removed the line was 63.6%, and with only the wiring capacitors on vs and vm removed it was 5.1% (centroid 17.8 MHz, ones 0.46). Widening the space between tracks from 0.4 to 0.7 um then took the wiring on vs from 91 to 84 fF and between vs and z from 11.9 to 9.2 fF, and the line fell to 24.7%, still above the specification's 10%. vs and vm each carry 84 to 90 fF of wiring, 6 to 9 fF of it to z or y. We take the cause to be the core's low a (0.43 to 0.48 against 0.78, see effective_a), which leaves its attractor held by saturation and sensitive to the lag at vs. The layout can lower that lag, but it cannot move the core away from the window.

The state nodes gain 0.15 to 0.29 pF from the layout (core_caps bench, AC current into each state with the others held, `signoff sim signoff/chaos_core.toml core_caps`). About 90 fF of that on each state is an artefact: Magic extracts 23.5 fF between the top plate's metal 4 and the bottom plate's metal 3 inside every 16 um MIM unit, on top of the kit's MIM model (one unit extracted alone in Magic).

| Corner | C z, y, x (pF), schematic | C z, y, x (pF), extracted | Spread, schematic | Spread, extracted |
|---|---|---|---|---|
| tt | 2.23, 2.13, 2.23 | 2.49, 2.28, 2.51 | 4.9% | 9.6% |
| slow_cold | 2.43, 2.36, 2.46 | 2.69, 2.53, 2.77 | 4.2% | 9.0% |
| fast_hot | 2.03, 1.89, 2.01 | 2.29, 2.03, 2.28 | 7.1% | 11.5% |

y is the lightest node in both netlists. z and x each have two pairs of units in the array, so each leaves it twice and along a longer bus, and x also runs to the sign inverter. The spread is the core's state_cap_spread row, held to the 3% within which the three weights must match, and it stays open.

## Sign twin through the transition

The twin sp lost up to 18%, 45% and 10.5% of Is against sn while x crossed its trip (sign_vi bench, `signoff sim signoff/driftchaos.toml sign_vi --corner tt,slow_cold,fast_hot --samples 0`, twin_pct at tt, slow_cold and fast_hot, schematic). A DC sweep of a scratch copy of the bench's deck, with the tail and both gates saved, shows why. mp_ref was driven from s1, which has only the first inverter's gain of about 35, so for the first 10 mV above the trip s1 stays between 0.35 and 0.7 V while s2 is already high. mp_ref then carries all of 2 Is with its gate near vm, and the tail sits at s1 plus about 0.75 V, 1.42 V at tt and 1.52 V at slow_cold, where the supply is 1.71 V. The tail mirror is left 0.2 to 0.4 V and delivers 9 to 22% less than at the 0.9 V the sinks were balanced at. Even in saturation the mirror loses about 1% for each 0.1 V that the tail rises (6 uA/V on 65 uA at tt), so the tail has to stay within about 0.15 V of 0.9 V to meet 5%.

Attempt 1 drove mp_ref from a third quarter-unit inverter after s2, so that both gates swing from rail to rail. That narrows the range of x over which the tail is high, but at the crossover both gates still sit at that inverter's trip, near vm. The tail still reached 1.42 V (tt) and 1.52 V (slow_cold), and twin_pct on a 5 uV sweep was 18.1%, 44.7% and 10.5%.

Attempt 2 lowered the crossover itself. The third inverter got a four times wider NMOS, and the pair's n-well was tied to the tail to remove the body effect. The trip fell only to about 0.62 V, since the LVT NMOS threshold of about 0.45 V bounds it from below, and the tail still reached 1.29 V and 1.43 V. twin_pct was 10.2%, 24.2% and 5.7%, and the well tie moved Delta to 1.009 to 1.011, away from the sink balance. Not adopted.

Attempt 3, adopted, removes the crossover instead. mp_steer is still driven by s2, one stage after s1, and mp_ref is now driven by r2, two stages after s1 (r1, then r2). s2's stage has a third of the quarter unit's PMOS and trips below r1, so the two drives overlap low. As x rises, r2 has fallen before s2 leaves ground, and as x falls, s2 reaches ground before r2 rises. Both gates sit within about 0.1 V of ground while the current changes sides, so the tail stays between 0.80 and 1.01 V at every corner. Both drivers pull down hard and pull up weakly, which keeps the overlap in a transient as well. Nothing was added on x, and s1 now carries 3.35 um2 of gate instead of 10.25 um2.

| Figure (sign_vi bench) | tt | slow_cold | fast_hot |
|---|---|---|---|
| twin_pct before | 18.1 | 44.9 | 10.5 |
| twin_pct after | 1.04 | 2.15 | 1.12 |
| edge_mv before | 0.33 | 0.30 | 1.17 |
| edge_mv after | 1.16 | 0.63 | 2.43 |
| delta after | 0.998 | 0.989 | 0.994 |
| trip_mv after | -0.42 | -0.50 | -0.43 |

The same bench at the four corner crossings (`signoff sim crossings/driftchaos_crossings.toml sign_vi --corner slow_cold_rc_low,fast_hot_rc_high,typical_rc_low,typical_rc_high --samples 0`) read twin_pct of 0.68 to 1.53% and edge_mv of at most 1.86.

The overlap costs transition width, because s2 leaves ground slowly. With a 0.7 um PMOS in s2's stage the twin error was 0.7 to 1.6%, but edge_mv was 3.7 at fast_hot, so we kept 1.2 um. In a transient where x ramps by 100 mV in 5 ns (scratch deck, tt), the net charge that the twin error leaves in vm per crossing fell from -5.6 and -11.0 fC (rising and falling x) to -1.6 and -0.2 fC. The delay from x crossing its trip to sn crossing zero stayed at 1.5 to 1.9 ns at tt. That delay is mostly the first inverter's own pole, its gain of 35 times its output capacitance over gm, and it is about half a tau.

With mismatch on (scratch decks with MC_MM_SWITCH=1, seeds 2 to 9, fast_hot and slow_cold), the transition added at most 1.3% of Is to the twin error. The rest of the error is static, from the mismatch of the tail and the sinks, and reached 12.6%, with Delta from 0.87 to 1.10. That spread is far outside the 2% that the budget allows Delta at 3 sigma, and it belongs to the mismatch work on the sink and tail units.

At tt the vm ripple of the running core was 19.2 mV against 19.4 mV before (vm_start bench, `signoff sim signoff/driftchaos.toml vm_start --corner tt --samples 0`), so the sign twin was not the main source of that ripple.

The core still runs chaotic at tt with the new cell (chaos bench, `signoff sim signoff/driftchaos.toml chaos --corner tt --samples 0`, schematic). The same deck with the old cell put back in a scratch copy gives the comparison.

| Cell | line_pct | centroid_mhz | ones_fraction | startup_crossings | bits_ok |
|---|---|---|---|---|---|
| old sign_vi | 4.8 | 18.5 | 0.405 | 22 | 197 |
| new sign_vi | 3.0 | 18.2 | 0.385 | 29 | 199 |

The ones fraction of a 200-bit window moves by a few hundredths from any small change to the core, so the new 0.385, close to the 0.38 limit, says little about the sign cell itself. It stays pending for its own reasons.

## Core to budget, attempt 5: conductance cancellation, a three-unit stb load and RS of five segments

This attempt started from the core with the bandgap sign current and raised a towards its budget of 0.78. Every figure comes from the schematic netlists through `signoff sim signoff/driftchaos.toml BENCH --corner tt,slow_cold,fast_hot --samples 0` unless the text says otherwise.

RS alone. With RS at five segments instead of three, core_a read the weights at tt as 0.94 (z), 0.87 (y) and 0.82 and 0.76 (x at +1 and -1 Vu), and the core locked onto one scroll at tt and fast_hot (chaos: line 82.7% and 31.0%, ones fraction 0 at both). Four segments locked at fast_hot (line 98.9%, ones 0.04). That is what the budget analysis predicts for a leak of 0.03, so the DC gain has to come first.

DC gain. An integrating unit at L = 1 um (W 8/28 um, two fingers) read a DC gain of 69, 66 and 57, but it trips 45 mV below vm (integrator bench, new figure ic_offset_mv), and a PMOS of 66 um is needed to bring its trip to vm, with a gm deviation of 26% at tt. We kept the L = 0.5 um unit and cancelled most of its output conductance instead: a small unit driven from stb with its output on st is a negative conductance at st. With a cancel unit of W 0.42/1.47 um at L = 2.4 um the DC gain was 108, 156 and 56. It cannot reach 100 at fast_hot, because the unit's gm/gds falls from about 40 at slow_cold to 25 at fast_hot while the cancel unit tracks gm, so a cancellation sized for fast_hot would make st's conductance negative at slow_cold.

Weak x weight. core_a read x 15 to 27% below z, most at fast_hot with x below vm. A DC sweep of x in a copy of the core_a deck at fast_hot, with probes on each output, showed the inverter that makes stb losing gain as its output rises: -0.98 at vm, -0.85 with x 100 mV below vm and -0.59 at 200 mV below. The inverter and its diode load each swing as far as the state does, and the inverter's PMOS runs out of drain voltage on the 1.25 V rail. We made the diode load and the +gc copy three half units each, so stb swings a third of the state and the copy keeps its gain. The inverter is 4% wide to make up for the load's own output conductance, and the cancel unit is L = 0.8 um because it sees a third of the swing. The gain from x to the copy's current then fell only 6% at 100 mV below vm at fast_hot, which is the half unit's own gm there.

| Variant | Corner | line_pct | centroid_mhz | ones_fraction | startup_crossings | power_mw |
|---|---|---|---|---|---|---|
| RS 4, cancel L 2.4 um | tt | 3.5 | 18.1 | 0.365 | 26 | 1.22 |
| RS 4, cancel L 2.4 um | fast_hot | 23.5 | 54.8 | 0.03 | 7 | 1.86 |
| RS 4, three-unit stb load | tt | 99.8 | 40.0 | 0.59 | 80 | 2.17 |
| RS 4, three-unit stb load | slow_cold | 99.0 | 26.8 | 0.57 | 53 | 1.58 |
| RS 4, three-unit stb load | fast_hot | 2.3 | 23.7 | 0.44 | 44 | 2.48 |
| RS 5, three-unit stb load | tt | 5.3 | 18.4 | 0.52 | 24 | 1.56 |
| RS 5, three-unit stb load | slow_cold | 99.3 | 29.5 | 0.575 | 58 | 1.53 |
| RS 5, three-unit stb load | fast_hot | 5.0 | 20.7 | 0.475 | 36 | 2.48 |

With RS of five segments and the three-unit load, the integrator read a DC gain of 108, 140 and 55, gm deviation 5.6%, 26.2% and 8.1%, and tau 3.3, 5.2 and 2.5 ns (tt, slow_cold, fast_hot). core_a read the weights as z 0.81, y 0.76, x 0.73 and 0.68 at tt, z 0.71, y 0.66 to 0.68, x 0.67 to 0.71 at slow_cold, and z 0.78, y 0.74, x 0.63 to 0.68 at fast_hot. The core is chaotic with a balanced ones fraction at tt and fast_hot, but at slow_cold it runs on a periodic orbit around both scrolls. There the units carry the least gm (tau 5.2 ns, Vu about 126 mV), so a is lowest and the orbit reaches furthest into the units' nonlinear range. A gm servo that holds gc RS at every corner is the fix this points to.

Extracted, the attempt fared worse. The layout grew to 200 x 150 um with the extra units, and vs carried 119 fF of wiring on top of its gate and drain loads, so the pole of RS (five segments, about 3 kOhm) at vs was near 0.75 ns, about 0.23 tau. The chaos bench on the extracted core (`signoff sim signoff/driftchaos.toml chaos --corner tt,slow_cold,fast_hot --samples 0`) read a line of 62.1% at tt and 99.0% at slow_cold, and 3.7% at fast_hot (ones fraction 0.50, 0.595 and 0.58). On the schematic, 16 mismatch samples at tt (`--corner tt --samples 16`) gave a ones fraction from 0.02 to 0.96, 4 of them in band, as before. A lead resistor in series with the z cap (res_high_po W 1.41 L 0.5 um) turned tt into a 251 MHz oscillation. The attempt was not adopted. The core that was kept runs at a of 0.43 to 0.48 with RS of three segments, and with the new sign cell its extracted form is chaotic at all three corners (see the README's results).

## Budget rows of the core

The budgets of the architecture now have rows of their own, each with a short bench. They were run at the three corners with `signoff sim signoff/driftchaos.toml BENCH --corner tt,slow_cold,fast_hot -j 3 --samples 0` (core_a and loop_lag on the extracted core, integrator and copy_lin on the integrator's schematic), and at the four crossings with `signoff sim crossings/driftchaos_crossings.toml BENCH --corner slow_cold_rc_low,fast_hot_rc_high,typical_rc_low,typical_rc_high --samples 0` (every cell from its schematic). Every one of them misses somewhere, so each has its entry in signoff/pending.

| Row | Figure | Budget | tt | slow_cold | fast_hot | Crossings |
|---|---|---|---|---|---|---|
| effective_a | core_a.a_eff | 0.744 to 0.82 | 0.411 | 0.476 | 0.256 | 0.244 to 0.437 |
| weight_spread | core_a.weight_spread_pct | at most 3% | 43.0 | 46.4 | 78.8 | 42.8 to 104.8 |
| vu | core_a.vu_mv | 90 to 110 mV | 101.0 | 112.6 | 97.8 | 93.8 to 134.6 |
| copy_linearity | copy_lin.copy_lin_pct | at most 10% | 19.1 | 47.7 | 50.8 | 16.3 to 52.7 |
| gm_rs_spread | integrator.gc_rs | 0.557 to 0.6156 | 0.586 | 0.487 | 0.607 | 0.376 to 0.637 |
| loop_lag | loop_lag.lag_tau | at most 0.1 tau | 0.092 | 0.052 | 0.154 | 0.020 to 0.078 |
| ic_current_limit | integrator.ic_limit_ratio | at most 4 | 18.0 | 20.9 | 14.3 | 14.2 to 19.1 |

core_a now steps each state by +-2 mV with that state at 1 and 2 Vu either side of vm, and the others at the equilibrium (z and y at vm, x at one Vu on the same side), which gives twelve weights. a_eff is the one farthest from 0.782, the middle of the band, so it is the first to leave it. The lowest weight at every corner is a_x below vm and the highest is a_y at +2 Vu. Vu is read in the same bench as the x at which vs returns to vm with z and y at vm, which is the core's own equilibrium, so it counts the copy's large-signal current rather than its small-signal gc. At slow_cold that gives 112.6 mV, while Is over the small-signal gc (29.2 uA over 240 uS) would give 122 mV.

vu_ref holds Is times one RS segment, so Vu follows 1/(gc RS) and misses where gc RS falls. gc RS is the mean of the two copies' gc (integrator bench) times the three RS segments, hung on the bench as a fixture. Its band is 5% either side of the 0.5863 that it reads at tt in this tree, with the lower end rounded inward, and it has to move with the core when RS or the units change.

copy_lin drives st of one integrator from vm -250 to +250 mV with both copies held at vm, and compares each copy's incremental gc with its value at vm. The pos copy, which goes through stb, falls to 0.49 of its gc at -250 mV at fast_hot, while at slow_cold both copies grow away from vm (the neg copy to 1.48 of its gc at -250 mV, from a scratch copy of the deck that printed the ratios). ic_limit_ratio divides the integrator bench's largest ic current by Is, from a sign circuit placed in the same bench on copies of vgm, pref and nref, so that the existing figures of that bench stay exactly as they were.

loop_lag breaks the loop at vs. With vs driven and the states held at AC, the current into vs gives the node's own admittance. Each state driven alone gives its return path (the copy, stb where there is one, the vs pole and vm), and with the states free the run gives the integrators' response. The return ratio is then compared, at 0.15/tau, with the same loop in which every return path keeps its gain at 100 kHz. The integrators stay as measured, so their leak, which has its own row, does not hide lag. tau is the geometric mean of the three integrators, from the magnitude of x over vs, and it reads 3.48 ns at tt on the extracted core against 3.17 ns in the integrator bench, because of the layout's capacitance on the states. The bench checks that the sum of the three paths equals the directly measured return ratio.

At the scroll frequency the z and x terms of the loop nearly cancel in phase, so the loop's phase follows the y return path. The z and x paths through stb lag 0.12 to 0.26 tau, and the y path 0.04 to 0.14 tau. A 100 fF capacitor added on vs in a copy of the tt deck raised every path and the loop figure by 0.064 to 0.066 tau, so the 84 to 90 fF of extracted wiring on vs costs about 0.06 tau. That is also why the crossings, on the schematic core, read less.

The sign path delay is printed by loop_lag without a row. x is ramped by 100 mV in 5 ns through its trip on a separate sign circuit, and the delay runs from x crossing the trip to sn crossing zero. It reads 1.78, 2.06 and 1.60 ns at tt, slow_cold and fast_hot, or 0.51, 0.42 and 0.59 tau.

## Offsets against vm

The offsets bench holds the core at its origin and reads the offsets that mismatch leaves there. Every state is driven to vm, and the sign circuit's tail gate is tied to vdd and its sinks' gates to ground, so the sign current and its twin are gone and what is left at vs is the copies' offset (vs_offset_mv). The core's vm return goes into a copy of vm for this, so that the replica's own vm is undisturbed, and a second operating point joins it to vm to read the shift that the core's net current causes (vm_shift_mv). Three integrators from the unit's schematic give the trips against vm, each with a servo that moves the unit's input until its output current into a node held at vm is zero. The servo finds the trip wherever mismatch puts it, and the deck fails if the servos are left with more than 1 nA, which would mean a trip 100 mV or more from vm.

| Figure | Unit |
|---|---|
| ic_trip_mv | integrating unit (the full unit, the replica's size), input trip against vm |
| copy_trip_mv | copy straight from st (y's copy into vs), state trip against vm |
| stb_trip_mv | copy path through stb (z's and x's copies), state trip against vm |
| vs_offset_mv | vs minus vm at the origin with the sign current off |
| vm_shift_mv | shift of vm by the core's net current at the origin (vm_load_ua) |

Without mismatch (`signoff sim signoff/driftchaos.toml offsets --corner tt,slow_cold,fast_hot -j 3 --samples 0`, extracted core), and at the crossings (`signoff sim crossings/driftchaos_crossings.toml offsets --corner slow_cold_rc_low,fast_hot_rc_high,typical_rc_low,typical_rc_high -j 2 --samples 0`, schematic core):

| Figure | tt | slow_cold | fast_hot | Crossings |
|---|---|---|---|---|
| vs_offset_mv | -1.89 | -1.56 | -1.54 | -1.95 to -1.21 |
| ic_trip_mv | 0.00 | 0.00 | 0.00 | 0.00 |
| copy_trip_mv | 4.59 | 4.52 | 4.35 | 4.11 to 4.76 |
| stb_trip_mv | 4.06 | 3.89 | 3.91 | 3.74 to 4.20 |
| vm_shift_mv | 0.79 | 0.98 | 0.80 | 0.71 to 1.11 |

The half units of the copies trip about 4.5 mV above the replica even without mismatch, because the kit's threshold grows as the width shrinks, and a W = 2 um NMOS is not half of a W = 4 um one. The direct copy pushes +4.6 mV worth of current into vs and the two stb paths take 4 mV each out, so vs sits 1.5 to 1.9 mV below vm, close to the whole 2 mV budget before any mismatch. Building the replica and the integrating units from the same half-width devices as the copies, as separate instances in parallel, would remove this.

With 16 mismatch samples at tt (`signoff sim signoff/driftchaos.toml offsets --corner tt --samples 16 -j 2`, extracted core):

| Figure | Mean | Sigma | Min | Max |
|---|---|---|---|---|
| vs_offset_mv | -4.27 | 5.66 | -14.68 | 7.09 |
| ic_trip_mv | 0.10 | 4.28 | -6.41 | 7.55 |
| copy_trip_mv | 5.11 | 4.62 | -2.85 | 12.65 |
| stb_trip_mv | 5.27 | 9.69 | -15.25 | 16.20 |
| vm_shift_mv | -1.17 | 5.76 | -9.88 | 9.34 |

The unit trips share the replica's draw, so they are correlated with each other by 0.34 to 0.53. The stb paths dominate the summing node. Each passes through three half units (the inverter, its diode load and the copy), so its trip sigma is twice the direct copy's. With the weights near 0.47 at the origin, 0.47 times the root sum of squares of one direct copy and two stb paths gives 6.8 mV against the 5.66 mV measured. The integrating unit reads 4.28 mV against the 4.0 mV that the kit's Avt (5.46 mV um for the LVT NMOS, 10.89 mV um for the PMOS) predicts for two 9 um2 units. The core's net current into vm has a sigma of 4.0 uA and moves vm by 5.8 mV (sigma), as much as the trips themselves. That shift is common to every unit in the core and acts mainly on the comparator, which compares x with vm, and on the RS return.

Gate area. Offset sigma falls as the square root of the gate area. For the unit trip to reach the 1.3 mV sigma of the offset budget (4 mV at 3 sigma, the sign_trip row's limit), a full unit and the replica each need about 10 times their 9 um2, or 93 um2. With Cox at 8.3 fF/um2 (tox 4.15 nm) that is about 0.78 pF of gate per unit. Each state node carries the next integrator's full unit and the stb inverter and copy of its own, about two units' worth, so the gate alone would be 1.5 pF against the 1 pF that C allows in all. The summing node is further off. Its 2 mV at 3 sigma is a sigma of 0.67 mV, 8.5 times below 5.66 mV, so the copy paths would need about 72 times their gate (some 320 um2 or 2.7 pF for each half unit). Even with three direct copies at a of 0.78 and no stb stage, a copy's own trip sigma would have to be 0.49 mV (0.67 mV over 0.78 and the square root of three). Note that the architecture's 1.3 mV unit sigma itself gives 1.76 mV at vs with three such copies, so the two budgets do not fit together for untrimmed inverter copies. The normalised runs showed no harm from a summing-node offset of up to 0.05 Vu, which is 3.9 mV at vs for a of 0.78.

## gm servo, attempt 5: half unit against R1, symmetrical error amplifier

The rail loop now servoes gc instead of a current. vm_replica holds a servo replica (a half unit with input tied to output) at vr. One pbias unit feeds the top of R1, ten RS segments from vr down to vn, and one nbias unit sinks the same current at vn, so vn sits one R1 drop (about 60 mV at tt) below the trip and the replica carries no net current. A half unit of the copies' size takes vn as its input and sources gc times that drop into the node sense, against two nbias units. In balance gc = 2/R1, whatever the bias current. An error amplifier compares sense with vr and drives the pass gate. It is a symmetrical OTA with a PMOS pair (W 2, L 2) on one pbias unit, whose output swings from ground to near vdd, so the pass gate can be taken low at the ss crossing. The sense node's pole (about 60 MHz) and the rail's pole (about 100 MHz) limit the loop's unity gain to 10 to 20 MHz.

The first cut, with a 12 x 12 um MIM from the amplifier's output to vdd, read gc R1 of 2.077, 2.062 and 2.039 at tt, slow_cold and fast_hot, with phase margins of 40, 46 and 58 degrees. These figures and the next paragraph come from scratch decks (the signoff run.sp of gm_servo and rail_loop with the cell written as a SPICE subcircuit).

Most of the gc error came from the feed. The full pbias unit into vr carried 10.33 uA against the 9.88 uA of the nbias unit under R1 (tt), and the difference, taken by the replica, lifted vr 1.3 mV above the trip of a lone half unit on the same rail. That cut the drive by 2.1%, so the servo raised gc by as much. The pbias feed is now 4.5% narrow (W 3.83 um), since the excess was 4.5% at all three corners. Two other ways were tried and dropped. A replica of two fingers, to lower its impedance, trips 4.3 mV above a one-finger half unit and moved gc R1 to 2.21. A feed unit at L 2 carried 8.29 uA and moved it to 1.89.

With the narrow feed and a 26 x 26 um MIM to vdd, every figure was met (`signoff sim signoff/driftchaos.toml gm_servo rail_loop vm_start --corner tt,slow_cold,fast_hot -j 2 --samples 0`, schematic): gc R1 of 2.042, 2.023 and 2.012, sense error 0.62 to 0.72%, phase margin 72, 77 and 80 degrees at 10.3, 6.7 and 8.4 MHz, and vm settled in 253, 380 and 193 ns. But vm_ripple grew to 33.1, 38.7 and 26.4 mV against 19.4 to 29.7 mV with the old loop, because a loop this slow leaves the rail to its decap in the chaos band. Not adopted.

The remaining error is systematic. The two sinks at sense sit about 60 mV above the feed unit's drain, so they carry 0.5 to 0.7% more (the bench's sense_pct). The rest, -0.4 to +2.0% over the corners and crossings, lies between the sense unit's chord over the R1 drop and the copies' incremental gc, and it grows as the rail falls.

## gm servo, attempt 6: Miller capacitor from the rail to the pass gate

The compensation MIM (18 x 18 um) now runs from vgm to the pass gate. At high frequency it holds the pass gate to the rail, so the pass device works as a diode on vgm and the rail keeps a low impedance above the loop's unity gain. The loop gain then flattens at -2.7 to -3.9 dB between 30 and 300 MHz with a phase of -16 to -49 degrees there, and the Nyquist curve keeps a distance of at least 1.02 from -1 over the swept 1 kHz to 2 GHz (nearest at 2 GHz). The phase margin at the single unity crossing is 112, 111 and 122 degrees at 19.4, 13.4 and 18.4 MHz (tt, slow_cold, fast_hot). A 2 x 2 um MIM left 2.5 degrees at tt, and the planted fault now uses that size.

The rail_loop deck breaks the loop at the amplifier's high-impedance output, where an open break would drop the pass gate's capacitance from the loop. It now keeps the loop closed and combines a series voltage and a shunt current injection at that point (Middlebrook's method), which also counts the local loop through the Miller capacitor.

Figures from `signoff sim signoff/driftchaos.toml integrator core_a rail_loop vm_start gm_servo --corner tt,slow_cold,fast_hot -j 2 --samples 0` and `signoff sim crossings/driftchaos_crossings.toml gm_servo vm_start rail_loop --corner slow_cold_rc_low,fast_hot_rc_high,typical_rc_low,typical_rc_high -j 2`, schematic:

| Corner | gc_r1 | sense_pct | vgm (V) | phase margin (deg) | vm settle (ns) | vm ripple (mV) |
|---|---|---|---|---|---|---|
| tt | 2.042 | 0.68 | 1.325 | 112 | 246 | 21.9 |
| slow_cold | 2.023 | 0.62 | 1.453 | 111 | 345 | 25.2 |
| fast_hot | 2.012 | 0.72 | 1.234 | 122 | 187 | 24.6 |
| slow_cold_rc_low | 2.002 | 0.50 | 1.533 | 104 | 256 | 29.6 |
| fast_hot_rc_high | 2.053 | 0.73 | 1.108 | 126 | 230 | 18.5 |
| typical_rc_low | 2.026 | 0.64 | 1.382 | 111 | 217 | 21.4 |
| typical_rc_high | 2.055 | 0.72 | 1.282 | 113 | 274 | 21.6 |

At ss, -20 C, 1.71 V with passives low the loop now regulates, with the pass gate at 0.81 V, well inside the amplifier's swing, and vgm at 1.533 V, and vm settles in 256 ns where it took 2919 ns in dropout. The copies' gc is 334, 297 and 371 uS (integrator, tt, slow_cold, fast_hot), so gc times RS (three segments) is 0.613, 0.607 and 0.604, flat within 1.5%. core_a reads a_eff of 0.487, 0.529 and 0.412, because the output conductances at vs and vm, which the servo does not see, take 13 to 32% of it. Scaled from these figures, an a_eff of 0.78 would need RS of 4.4 to 5.7 segments over the corners, before the loss that grows with RS. In a scratch copy with RS of six segments, the chaos run at fast_hot locked onto a 145 MHz cycle with no crossings, with either compensation below. tau is 3.16, 3.84 and 2.57 ns, and integrator_linearity is now met at slow_cold (9.6%), where the rail rose from 1.40 to 1.45 V. vm_replica has 21 MOSFETs instead of 11, and the whole circuit 146. rail_starts finds no stuck start at the three corners (fewest crossings 22 to 27), and enable_toggle strobes no early bit at slow_cold and fast_hot (`signoff sim signoff/driftchaos.toml rail_starts --corner tt,slow_cold,fast_hot` and `enable_toggle --corner slow_cold,fast_hot`, schematic).

The chaos bench (`signoff sim signoff/driftchaos.toml chaos --corner tt,fast_hot -j 2 --samples 0`, schematic) read:

| Corner | line_pct | centroid_mhz | ones_fraction | startup_crossings | power_mw | bits_ok |
|---|---|---|---|---|---|---|
| tt | 3.8 | 18.7 | 0.425 | 29 | 1.28 | 197 |
| fast_hot | 4.3 | 37.5 | 0.075 | 27 | 1.88 | 198 |

The results table of the README gives 6.3%, 18.8 MHz and 0.435 at tt, and 5.3%, 23.7 MHz and 0.215 at fast_hot, for the previous rail loop. Scratch chaos runs at fast_hot (the signoff run.sp with vgm saved as well) separate the causes:

| vm_replica | line_pct | centroid_mhz | ones_fraction | vgm rms (mV) | vgm ripple in 20 to 60 MHz |
|---|---|---|---|---|---|
| previous rail loop | 4.0 | 20.1 | 0.255 | 5.7 | 24% |
| servo, Miller cap to vgm | 2.8 | 36.5 | 0.065 | 4.5 | 66% |
| servo, Miller cap and a 24 x 24 um rail decap | 2.3 | 35.3 | 0.095 | 4.5 | 65% |
| servo, 26 x 26 um cap to vdd (attempt 5) | 4.0 | 24.3 | 0.245 | 7.9 | 65% |

So the shift at fast_hot follows the Miller capacitor, not the size of the rail ripple. With it the ripple on vgm is more closely tied to x (correlation -0.57 against -0.44 with the cap to vdd). We keep the Miller capacitor for its lower vm ripple at every corner, because the fast_hot ones fraction misses either way while a_eff is 0.41 and the orbit is held by saturation. The choice should be made again once RS is set.

The servo's accuracy against mismatch is not yet simulated. Its drive is one R1 drop of 50 to 80 mV, while two half units differ in trip by about 6 mV at one sigma (the unit trip sigma of 4.3 mV in the design review of the first circuit, CR-4), so gc would spread by about 10% at one sigma.

Extracted, on the tree with the new sign cell and the drawn core, the servo was not adopted either (`signoff sim signoff/driftchaos.toml chaos --corner tt,slow_cold,fast_hot --samples 0`, chaos_core extracted, the servo of attempt 6 in vm_replica): the line was 67.0%, 3.2% and 2.2% and the ones fraction 0.55, 0.57 and 0.095 at tt, slow_cold and fast_hot, against 5.5%, 5.6% and 10.4% with ones 0.405, 0.50 and 0.51 for the current-setting loop. With a near 0.45 the orbit moves between chaos and a near-periodic cycle with changes of a few percent in gc, so the current-setting loop stays until the core's a and leak are at their budgets. The servo's cell, its gm_servo bench and the closed-loop rail_loop deck are kept in the project's history (the merge commit "Merge the gm servo of the rail loop, to keep it in the history"), and the commit after it restores the current-setting loop.

## gm servo, attempt 7: a differential sense about the servo replica

The rail is again set by a gm servo, now with a sense that is driven on both sides of the trip. A half-unit servo replica sits at its own trip vr. A string of R1 above vr and R1 below it (15 RS segments each) carries one feed unit's current from mp_feed at the top to mn_feed at the bottom, so vp and vn sit one R1 drop above and below vr. A pair of half units of the copies' size (mn_a1, mn_a2 with their PMOS) takes vp and sinks gc times the drop from the node sa, and a second pair takes vn and sources the same into sb. Six feed units supply sa and six sink units drain sb. Two resistors of about 38 kOhm return sa and sb to vr, so sb - sa reads the error of the sum of the two halves while their common part goes to the replica. The error amplifier of attempt 6 compares sb with sa and drives the pass gate, with the same 18 x 18 um Miller capacitor. In balance 2 gc R1 (I_p + I_n) = 6 (I_p + I_n), so gc R1 = 3, whatever the feed currents, and each reference type is ratioed only to its own feed. The full-unit vm replica is now two fingers (N W 4 nf 2, P W 14 nf 2), the form of the core's units.

Why both sides. A one-sided drive sets the chord of the unit over the drive, and the chord moves against the incremental gc in a different way at each corner. A lone half unit on the rail voltages of attempt 6 gave the chord over the incremental gc below (scratch deck, one half unit at each corner's vgm, output held at its own trip):

| Corner | one side, 60 mV | one side, 100 mV | one side, 200 mV | both sides, 100 mV | both sides, 200 mV |
|---|---|---|---|---|---|
| tt | 0.987 | 0.977 | 0.972 | 0.994 | 0.997 |
| slow_cold | 0.992 | 0.993 | 1.046 | 1.007 | 1.056 |
| fast_hot | 0.989 | 0.978 | 0.943 | 0.992 | 0.972 |
| slow_cold_rc_low | 1.000 | 0.999 | 1.013 | 0.995 | 1.002 |
| fast_hot_rc_high | 0.970 | 0.948 | 0.907 | 0.990 | 0.979 |
| typical_rc_low | 0.995 | 0.988 | 0.978 | 0.993 | 0.986 |
| typical_rc_high | 0.980 | 0.969 | 0.973 | 0.997 | 1.013 |

A one-sided 200 mV drive spreads by 14% over the corners, so the design review's 200 mV cannot be had on one side. The symmetric drive cancels the even-order term, but at 200 mV a side the odd term alone spreads the chord by 8%. We drive about 100 mV a side, 200 mV from vp to vn, where the symmetric chord stays within 1.7%.

With `signoff sim signoff/driftchaos.toml gm_servo rail_loop rail_sense vm_start bias_start --corner tt,slow_cold,fast_hot --samples 0 -j 2` and `signoff sim crossings/driftchaos_crossings.toml gm_servo rail_loop rail_sense vm_start bias_start --corner slow_cold_rc_low,fast_hot_rc_high,typical_rc_low,typical_rc_high -j 2` (schematic) every row on these benches is met:

| Corner | gc_r1 | gc (uS) | R1 (kOhm) | drive (mV) | vgm (V) | phase margin (deg) | unity (MHz) | sense error (%) | vm settle (ns) | bias settle (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.017 | 328.8 | 9.18 | 91.7 | 1.318 | 104.8 | 22.3 | 0.14 | 233 | 142 |
| slow_cold | 2.999 | 294.5 | 10.19 | 72.8 | 1.450 | 103.8 | 14.2 | 0.20 | 375 | 188 |
| fast_hot | 3.018 | 371.4 | 8.13 | 119.5 | 1.224 | 108.2 | 23.8 | 0.17 | 174 | 108 |
| slow_cold_rc_low | 2.998 | 387.6 | 7.73 | 80.8 | 1.533 | 97.9 | 6.1 | 0.44 | 388 | 149 |
| fast_hot_rc_high | 3.017 | 281.8 | 10.71 | 100.7 | 1.092 | 111.8 | 18.5 | 0.12 | 396 | 140 |
| typical_rc_low | 3.016 | 381.9 | 7.90 | 98.0 | 1.379 | 103.9 | 20.4 | 0.21 | 209 | 125 |
| typical_rc_high | 3.017 | 290.0 | 10.40 | 87.4 | 1.274 | 105.2 | 21.9 | 0.09 | 265 | 157 |

gc is the mean incremental gc of eight half units on the rail with input and output at vm, and the drive is the mean of the drops above and below vr. gc R1 holds within 0.7% over the seven corners, against 2.7% for attempt 6. The rail_sense bench now compares the servo's own sense, the sum of the two pairs' currents against the sum of the twelve references, and the loop holds it within 0.44%. Each half alone is off by up to 1.2% at fast_hot (the even-order term and the p to n ratio of the feeds), which the sum cancels.

Supply. At tt the servo draws 191 uA (gm_servo's `servo_ua`: feeds, references, sense pairs, servo replica and amplifier), the vm replica 36 uA, and the core 681 uA from the rail, so the rail carries 821 uA. The current-setting loop drew 46 uA besides the vm replica (scratch deck, the same sums on the main branch's cell), so the servo adds about 145 uA, or 0.26 mW at 1.8 V. Most of it is the sense current, about 2 gc V a side (60 uA each at tt). The servo's gates add about 140 um2 of PMOS to pbias and 45 um2 of NMOS to nbias, and the bias_start deck's load on pbias was raised from 0.5 pF to 1.2 pF to match.

The planted fault (c_comp drawn 2 x 2 um) still applies and leaves a phase margin of 4.5, 13.7 and 19.5 degrees at tt, slow_cold and fast_hot (`signoff sim signoff/driftchaos.toml rail_loop --corner tt,slow_cold,fast_hot --samples 0 -j 2` on a patched copy of the tree, schematic).

Mismatch. With `signoff sim signoff/driftchaos.toml gm_servo rail_sense --corner tt --samples 16 -j 2` (schematic) gc R1 reads 2.843 to 3.204 about a mean of 3.024 with a sigma of 0.104, so 3 sigma is 10.3% against the 3% of gm_servo_mismatch. The eight bench units average their own spread (0.58% sigma for a group of eight, from a second group in a scratch deck). A least-squares fit of the samples on the measured reference ratios (sinks over six times mn_feed and feeds over six times mp_feed, scratch deck, the same seeds) explains 2.0% sigma and leaves 2.8%, which is the two sense pairs' trips against each other over the 2 x 92 mV drive and their own gm mismatch. A trip sigma near 2 mV a side, as the design review asks, would still give about 1.4% sigma from the trips alone. Raising the drive instead moves the corner spread: R1 of 18 segments (110 mV a side at tt) read 7.7% at 3 sigma but spread gc R1 by 2.2% over the corners (scratch deck).

## gm servo, attempt 8: reference units at four times the area

The feeds and references went from L 2 um to L 4 um at the same W/L (NMOS 6.4 um, PMOS 19.4 um), the same currents at four times the gate area. Scratch runs (the signoff run.sp of gm_servo with the cell's netlist edited, seeds 1 to 16 as signoff draws them) read 8.8% at 3 sigma against 10.3%. It would hang about 560 um2 of PMOS gate on pbias (some 4.6 pF) against 140 um2 now, for a small gain, so it was not kept.

## gm servo, attempt 9: four half units a side

Doubling each sense pair to four half units, with twelve references a side to keep gc R1 = 3 (scratch, as above), read 6.5% at 3 sigma, and 5.5% together with the references of attempt 8. It adds about 120 uA to the servo (0.22 mW). With attempt 7's 0.26 mW on top of the 1.6 to 1.75 mW that the review of the one-step plan estimates by hand for the new core, that would pass the 2 mW limit, and it still misses 3%. It was not kept. The row needs about ten times the sense area and current of attempt 7 to close by sizing alone, so the remaining route is a trim of the servo's ratio or a sense that does not compare two devices' trips in DC. gm_servo_mismatch stands in the pending list.

## Unit trips at vm with two-finger units

The offsets bench showed every half unit tripping about 4.5 mV above the replica, because the kit's threshold depends on the finger width (offsets, `copy_trip_mv` 4.4 to 4.6 mV). Drawing the replica, the integrating units and the sign inverter's first stage as two fingers of the half unit's width took the copies' trips to 0.0 and -0.3 mV and the summing-node offset from -1.9 to +0.3 mV at tt, and kept the sign trip at -0.25 to -0.36 mV (offsets, sign_vi, schematic). The chaos bench on the extracted core then read a line of 66.5%, 5.6% and 2.0% and a ones fraction of 0.51, 0.555 and 0.12 at tt, slow_cold and fast_hot, so the change was not adopted for the same reason as the servo. It is the first step of the offset work once a is at its budget.


## Health tests and the logic flow

The repetition-count and adaptive-proportion tests (NIST SP 800-90B, section 4.4) run in trng_health on every bit that trng_ctrl takes after the warm-up. For a claimed min-entropy of 0.5 bit per bit and a false-alarm rate of 2^-20, tools/health_cutoffs.py gives a repetition cutoff of 41 and a proportion cutoff of 793 in a window of 1024, and writes them to rtl/trng_health_pkg.sv. The failing bit raises ALARM on the edge that takes it, so it is never strobed as valid.

The bench (benches/logic.sh, tests/rtl/tb_trng_health.sv) compares ALARM and BIT_VALID on every edge with a behavioural model of both tests, and it runs in two parts. Under Icarus, seeded sources (tests/rtl/health_source.sv) drive the reset test, a source with exactly 793 matches in its second window, which must fail on that window's last bit, and EN pulses and resets in the warm-up, in a long run, in a window and in alarm. Under Verilator (`--binary --timing`, built with JERK_SOURCE), the jerk model drives RAW through the same clocked interface. Since the model reads its parameters from plusargs, each source case is its own simulation, named by `+case=`. Every case starts from the model bench's fit at tt (clean-clone CI run of f0a12b0), and each bad case moves one parameter, with q the summing-node offset.

| Case | Parameters | Orbit | Ones fraction | Bits to alarm | Predicted |
|---|---|---|---|---|---|
| good | tt fit | both scrolls | 0.593 | none in 1,000,001 | 5.0e9 |
| biased | Delta 1.18 | both scrolls | 0.834 | 950 | 1155 |
| periodic | q -1.0 Vu | one scroll, a 26 ns cycle from -0.12 to 5.5 Vu | 0.978 | 45 | 67 |
| stuck_low | q 1.5 Vu | parked near -3.1 Vu | 0 | 41 | 41 |
| stuck_high | q -1.5 Vu | parked near 3.1 Vu | 1 | 41 | 41 |

The prediction is the expected bit of the first alarm for independent bits at the case's ones fraction p (of the more common value). The repetition test waits for a run of 41, and the proportion test for the first window that opens on the common value, then 792/p bits into it. The model's bits are correlated, so the prediction is a guide, and the bench requires the alarm within the first two windows (within 41 bits for a stuck source). The orbits were read from x, recorded at 1 ns from 5 to 20 us by the model's own harness (model/jerk_main.cpp). The sign fault's Delta of 1.067 gives a ones fraction of only 0.738, below the proportion cutoff's 0.774, and no window of 20,000 bits reaches the cutoff (777 at most), so the biased case uses 1.18. Note that the ones fraction does not follow Delta smoothly (0.654, 0.579 and 0.617 at 1.10, 1.12 and 1.15). With `signoff sim signoff/driftchaos.toml logic --out build/mlogic_sim` the whole bench took 2 min 15 s, 126 s of it in the good case, and read no failure and no unknown output. We turn Verilator's WIDTHEXPAND warning off, because the RTL's compares against the cutoffs widen to 32 bits exactly as the language defines.

The planted window fault (tests/faults/health_window_off_by_one.patch, applied to a scratch copy and run with `sh benches/logic.sh`) gave 8176 failed checks, all from the window case under Icarus. The model cases do not see it, because the biased case's alarm falls in the first window, before the faulty wrap. Note that a source alternating 0 and 1 passes both tests.

The stock ORFS flow (flow/run_flow.sh, slow and fast sky130hd libraries, 5% derate, 10 MHz) gave with `signoff sim signoff/driftchaos.toml flow --corner tt` no routing, DRC or antenna violations, a setup slack of 27.4 ns and a hold slack of 0.17 ns. The placed logic covers 2238 um2 of cells on a 100 um by 100 um die and draws 0.041 mW at the slow corner and 0.058 mW at the fast corner, with the flow's default activity.

## Real-number model and its fit

The model (model/jerk_model.sv) integrates the normalised core with fixed RK4 steps of 0.04 tau between sample clocks: x' = y - e x, y' = z - e y, z' = -a u - e z, with the pole at vs as lag u' = drive - u and the sign path's delay as a second pole on f(x). The drive is the sum of the three copies, less f(x), plus the summing-node offset q. f is a tanh of the fitted width with levels 2 Delta/(1 + Delta) above the trip and 2/(1 + Delta) below it. Each copy is K S tanh(v/S), with its own K and S on each side of vm (plusarg profile=1). Without profile the older form z + K1 S1 tanh(y/S1) + K2 S2 tanh(x/S2) is kept, so that the health-test bench and older runs see the same model. Each state gets a seeded Gaussian kick at every step.

The model bench (tools/model_bench.py) writes fresh copies of the sign_vi, integrator, core_a, loop_lag, offsets and noise decks against the corner's netlist and maps their figures as follows.

| Parameter | Source |
|---|---|
| K and S of each copy and side | core_a's weights at 1 and 2 Vu on that side; a copy whose weight rises from 1 to 2 Vu is linear with its 1 Vu weight |
| a | the mean sign current of the two sides, each being what holds x at that side's Vu (core_a) against its x copy and q |
| Delta, width, trip | sign_vi |
| tau, lag, sign delay | loop_lag, whose lag and delay are given in its own tau |
| e | 1/dc_gain from integrator |
| q | offsets, vs minus vm over a Vu |
| noise of z, y and x | the seeds of the noise deck at the worse equilibrium, over the square root of two, since the seeds are one-sided densities |

Every K is given relative to a, and every voltage in core_a's Vu. The bench prints a note that the noise is an estimate from .noise. It also prints the noise deck's z and y weights at vm against a as a check, and the Delta at which the two fitted sign currents would stand (sign_equilibrium_delta). It then runs 1,000,000 bits at 10 MHz (the first 100,000 give lag1_abs), 100,000 bits at 20 MHz, and 22 us of x at 0.1 ns for the centroid.

### First fit

The first fit took a from the mean z weight at 1 Vu, kept the z copy linear, gave y and x one K and S each from the means of the two sides, took tau from the integrator bench (3.17 ns at tt, against loop_lag's 3.48 ns, in which the lag and sign delay were given) and seeded a fixed 0.01 Vu per root tau on x alone. It also set q to vs_offset over Vu, without dividing by a. Its parameters, from `signoff sim signoff/driftchaos.toml model --corner tt --samples 0` and `--corner slow_cold,fast_hot -j 1` (extracted core), were these.

| Corner | a | tau (ns) | K1 | K2 | S1 | S2 | Delta | width | lag | sign delay | e | trip | q |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.555 | 3.17 | 1.007 | 0.907 | linear | 4.30 | 0.998 | 0.0123 | 0.092 | 0.511 | 0.0287 | -0.0041 | -0.0188 |
| slow_cold | 0.497 | 4.64 | 1.072 | 0.974 | linear | linear | 0.989 | 0.0064 | 0.052 | 0.420 | 0.0256 | -0.0045 | -0.0138 |
| fast_hot | 0.530 | 2.48 | 1.074 | 0.881 | 8.04 | 2.59 | 0.994 | 0.0265 | 0.154 | 0.589 | 0.0382 | -0.0044 | -0.0157 |

Lengths and voltages are in tau and Vu (Vu 101.0, 112.6 and 97.8 mV). At tt it gave lag1_abs 0.068, lag1_abs_20mhz 0.160, ones fraction 0.592, min-entropy 0.753 and centroid 17.0 MHz. The figures at slow_cold are lag1_abs 0.390, lag1_abs_20mhz 0.583, ones fraction 0.541, min-entropy 0.883 and centroid 14.2 MHz, and at fast_hot 0.021, 0.022, 0.979, 0.031 and 47.9 MHz (`signoff sim signoff/driftchaos.toml model --corner slow_cold,fast_hot -j 1 --samples 0`). At slow_cold the 100 ns sample spans only 22 tau, and at fast_hot the model locks on one scroll, which is what its low lag-1 reflects. The agree bench read 20.3% at tt (circuit 20.5 MHz, model 16.3 MHz over the same 10 us), 14.8% at slow_cold and 170% at fast_hot (model 47.8 MHz against 17.7 MHz) in the clean-clone CI run of f0a12b0.

What locks the first fit at fast_hot was found by setting one parameter at a time to its tt value, 100,000 bits each from a scratch script that calls the model as the bench does. Only S2, the x copy's level, moved it: 2.59 Vu gave a ones fraction of 0.979, and tt's 4.30 Vu gave 0.631. The leak, lag, sign delay, width, S1, K1, K2, q, trip, Delta, a and tau each left it between 0.96 and 0.99. With no lag at vs the model stopped switching altogether.

### Copy profiles held beyond 2 Vu

We first drew each copy through its slopes at vm (the noise deck's z and y weights, scaled by core_a's x weight over the noise deck's, since the noise deck reads the same x weight about 4% higher), 1 and 2 Vu, linear between them and held beyond 2 Vu, with the x copy flat from vm to 1 Vu. At tt the state ran off within about 70 samples (ones 0.002, then no finite state). With a near 0.5 the linear core grows at about 0.11 per tau, and the measured weights alone do not bound the orbit, so the copies must keep saturating past 2 Vu.

### Each copy and side with its own saturation

This is the fit in the bench now. At tt the noise deck's weights at vm read 1.05 to 1.08 of a, against K of 1.02 to 1.16, so the tanh raises the small-signal weights by up to 8%. The fitted sign currents stand at a Delta of 1.014, 0.991 and 1.033 against sign_vi's 0.998, 0.989 and 0.994 (tt, slow_cold, fast_hot). `signoff sim signoff/driftchaos.toml model --corner tt,fast_hot -j 2 --samples 0` and `--corner slow_cold` (extracted core) gave these.

| Corner | a | tau (ns) | K z+ / z- | S z+ / z- | K y+ / y- | S y+ / y- | K x+ / x- | S x+ / x- | q | noise z, y, x |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.516 | 3.48 | 1.163 / 1.109 | 4.17 / 4.21 | 1.147 / 1.016 | linear | 1.061 / 0.994 | 4.44 / 4.16 | -0.036 | 0.0060, 0.0040, 0.0040 |
| slow_cold | 0.480 | 4.90 | 1.065 / 1.011 | 12.0 / linear | 1.191 / 1.027 | linear | 1.024 / 0.991 | linear | -0.029 | 0.0039, 0.0024, 0.0023 |
| fast_hot | 0.521 | 2.71 | 1.163 / 1.178 | 2.91 / 2.43 | 1.155 / 1.081 | linear / 4.52 | 1.065 / 1.018 | 3.04 / 2.21 | -0.030 | 0.0066, 0.0050, 0.0050 |

| Corner | lag1_abs | lag1_abs_20mhz | ones fraction | min-entropy | centroid (MHz) | agree, circuit and model (MHz) | centroid error |
|---|---|---|---|---|---|---|---|
| tt | 0.072 | 0.089 | 0.222 | 0.361 | 18.7 | 20.47 and 19.86 | 3.0% |
| slow_cold | 0.090 | 0.319 | 0.367 | 0.657 | 13.5 | 16.74 and 13.84 | 17.3% |
| fast_hot | 0.019 | 0.019 | 0.019 | 0.027 | 44.8 | 17.67 and 44.86 | 154% |

The agree figures come from `signoff sim signoff/driftchaos.toml agree --corner tt --samples 0` and `--corner fast_hot,slow_cold -j 2`. lag1_autocorrelation now holds at every corner, with 20 tau in a sample at slow_cold, but note that the fast_hot figure comes from a locked model. The model took 238, 149 and 272 s of one core per million bits (tt, slow_cold, fast_hot) on a shared machine. The per-side copies and the extra kicks cost little, since 100,000 bits at tt took 24 s with them and 26 s in the older form under the same load. The fast_hot model now locks on the lower scroll. The x copy there loses 41% of its weight between 1 and 2 Vu below vm (0.435 to 0.256), the compression of the copy through stb that copy_linearity reports, and its tanh level S x- of 2.21 Vu is what locks it: with the upper side's 3.04 Vu in its place the ones fraction read 0.391 (60,000 bits, scratch script). The tanh is not what overstates that compression. A scratch copy of the fast_hot core_a deck that also stepped the states at 2.5 and 3 Vu read the x copy below vm at 0.173 and 0.108, against 0.181 and 0.123 from the tanh fitted at 1 and 2 Vu, and the z copy below vm falls as fast (0.243 and 0.172). The circuit does not lock there (ones fraction 0.51 in the chaos bench), so the static weights, each read with the other states at an equilibrium, miss what keeps the running core off one scroll. Most of that compression is at vs rather than in the copy. With vs held at its operating point (the same deck, reading the current into vs), the x copy below vm keeps 0.731 of its 1 Vu value at 2 Vu, against 0.588 with vs free, since in core_a x alone at 2 Vu moves vs far from vm while the running core keeps it near. Fitting every copy's level from those held ratios still left the fast_hot model locked (ones 0.038, 100,000 bits), so the lock does not hang on how the compression is split. Giving each state its own tau from the noise deck (z 11% faster and x 7% slower than their geometric mean at fast_hot) moved the lock to the upper scroll (ones 0.981) and the tt ones fraction to 0.131, so the fitted fast_hot core has no two-scroll attractor in the model, and small changes only choose its scroll. At tt q moves the ones fraction most (0.222 with q at -0.036, 0.353 with none), and the sign delay next (0.426 at 0.40 tau against the fitted 0.51).

The sign sink fault (tests/faults/sign_inverter_ratio.patch) changes only the schematic of sign_vi, which the sign_vi and loop_lag decks read, while core_a, offsets and the noise deck simulate the drawn core. In the model it therefore moves Delta alone, from 0.998 to 1.067 at tt, and with this fit that moves the ones fraction from 0.221 to 0.340 (200,000 bits, scratch script), towards the band rather than out of it.

### Knots within 2 Vu and a tanh tail

A scratch variant kept the slopes at vm, 1 and 2 Vu and let the slope fall as sech squared past 2 Vu, with S from the tanh fit. Over 100,000 bits it gave ones fractions of 0.481, 0.499 and 0.075 but lag1_abs of 0.536, 0.866 and 0.010 (tt, slow_cold, fast_hot), and centroids of 20.1, 13.6 and 39.2 MHz. It was not adopted. Two fits that match the same twelve weights give ones fractions from 0.22 to 0.48 and lag-1 from 0.07 to 0.54 at tt, so the model's bit figures for this core are only as good as its copies' shape beyond the points that core_a reads. The circuit's own ones fraction at tt is 0.405 over 200 clocks (chaos bench).

## Rail starts lock at slow_cold on the extracted core

The clean-clone CI run of the previous change failed on rail_start_lock, which had passed on the schematic core. `signoff sim signoff/driftchaos.toml rail_starts --corner slow_cold --samples 0` (chaos_core extracted) showed every one of the eight starts crossing vm 49 to 50 times each way in 2 us, but with X swinging from 565 mV below vm to 487 mV above it through the second microsecond. All eight starts settle on the same cycle, which is the rail-to-rail cycle that the design review's rail-start fault describes for transconductors that stay linear far from vm. The chaos bench, which starts near vm, stays on the chaotic attractor at the same corner.

The cause is that the ic outputs still have no current limit (ic_current_limit reads 14 to 21 times Is against 4). The fix is the limit device that the review names, which sits in triode in normal use. It changes the integrator and the drawn core, so it was not made in this change, and the row stands in the pending list.

## Rail loop sense against its target

The rail loop (vm_replica) sets vgm so that the half replica mn_sr and mp_sr carries the current of the two reference units mn_ref1 and mn_ref2. The rail_sense bench compares a copy of mn_sr, held at the replica's own voltage vr, with a copy of the reference pair whose drain sits at nbias as the bias diode's does. Buffers keep both copies off the loop's nodes, and the deck is separate from rail_loop so that the stability figure keeps its operating point.

With `signoff sim signoff/driftchaos.toml rail_sense --corner tt,slow_cold,fast_hot --samples 0` (schematic loop) the replica carries 18.1, 9.9 and 30.7 uA against 19.9, 13.7 and 29.9 uA, errors of 9.0%, 27.9% and 2.6% against 3%. At the crossings (`signoff sim crossings/driftchaos_crossings.toml rail_sense --corner slow_cold_rc_low,fast_hot_rc_high,typical_rc_low,typical_rc_high --samples 0`) the errors are 69.6%, 6.2%, 12.2% and 6.1%. The cause is that the current comparison is made through a mirror whose output node err also drives the follower to the pass gate. err sits at 495 mV at tt, while vr is at 698 mV, so mp_sense carries the λ of a 0.5 um device over 200 mV more Vds than mp_sr, and at slow_cold err falls to 187 mV, where the reference pair nears triode. At ss, -20 C, 1.71 V with passives low the deck finds the core latched with X near the rail (as the crossings notes say), err at 46 mV and the rail in dropout.

Attempt 1 widened the pass device to 120 um and the follower to 8 um, so that the pass gate needs less swing. err rose to 730, 357 and 1053 mV and the error moved to 1.8% at tt, but to 18.4% at slow_cold and 30.2% at fast_hot, where mp_sense leaves saturation. The loop gain at fast_hot fell from 16.9 to 9.5 dB. The change was not kept. The comparison needs a node that does not also carry the pass gate's swing, a cascoded sense pair or a second gain stage, which is the gm servo's error amplifier (gm servo, attempts 5 and 6).

## Rail loop sense, attempt 2

Attempt 2 replaced the follower with an error amplifier that holds err at vr. mp_sense and the reference pair stay as they are, and err now feeds one input of the symmetrical OTA of the gm servo (gm servo, attempt 5), with vr on the other. The OTA has a PMOS pair of W 2 um and L 2 um on one pbias unit, diode loads and a mirror output that drives the pass gate from ground to near vdd. With err at vr, mp_sense sees the Vds of mp_sr, so only the reference pair's drain (at vr instead of nbias) is left between the sense current and its target. c_comp became a Miller capacitor from vgm to the pass gate, and rail_loop took the closed-loop deck of the servo (voltage and current injection at the pass gate), because the amplifier's output is a high-impedance node. The cell had 18 MOSFETs instead of 11.

The compensation was sized in scratch decks (the signoff run.sp with the cell as a subcircuit). With the Miller capacitor at 8 x 8 um the phase margin was only 15, 26 and 24 degrees at tt, slow_cold and fast_hot, and a capacitor from err to vss in addition made it worse (-8 degrees at tt), since err is now a second high-impedance node. At 18 x 18 um the margin was 79 to 87 degrees, and at 26 x 26 um 109 to 116 degrees. We kept 18 x 18 um. Above the unity crossing the loop gain stays below 0 dB, with its highest value above 100 MHz of -3.8 to -4.7 dB at 140 to 200 MHz and -15 to -17 dB at 2 GHz, and |1 + T| stays above 1.01 over the swept 1 kHz to 2 GHz, as with the servo. With the 2 x 2 um capacitor of the planted fault the margin falls to -24, -16 and -15 degrees, so the fault would still be caught, but its patch no longer applies to a cell with an 18 x 18 um c_comp and would need its context changed with the cell.

Figures from `signoff sim signoff/driftchaos.toml rail_sense rail_loop vm_start --corner tt,slow_cold,fast_hot -j 2 --samples 0` and `signoff sim crossings/driftchaos_crossings.toml rail_sense --corner slow_cold_rc_low,fast_hot_rc_high,typical_rc_low,typical_rc_high -j 2 --samples 0` (chaos_core extracted, the rest schematic), with the present loop for comparison:

| Corner | sense error (%) | present loop (%) | err (mV) | vgm (V) | phase margin (deg) | unity (MHz) | vm settle (ns) |
|---|---|---|---|---|---|---|---|
| tt | 0.76 | 8.98 | 708 | 1.340 | 79.1 | 27.1 | 263 |
| slow_cold | 0.72 | 27.9 | 715 | 1.466 | 82.8 | 19.4 | 398 |
| fast_hot | 0.68 | 2.60 | 714 | 1.244 | 86.8 | 31.2 | 197 |
| slow_cold_rc_low | 0.47 | 69.6 | 743 | 1.535 | | | |
| fast_hot_rc_high | 0.81 | 6.17 | 662 | 1.122 | | | |
| typical_rc_low | 0.68 | 12.2 | 730 | 1.390 | | | |
| typical_rc_high | 0.82 | 6.11 | 692 | 1.303 | | | |

So the sense error is within 0.9% everywhere, and the loop regulates at the ss crossing (vgm at 1.535 V), where the present loop is in dropout. The DC loop gain rose from 17 to 20 dB to 40 to 45 dB, and the phase margin stays above 60 degrees. vm settles later than with the present loop (139 to 172 ns), but within the row's 500 ns. vm_ripple read 18.4, 21.8 and 25.9 mV against 19.3, 26.6 and 25.2 mV.

The chaos bench did not hold (`signoff sim signoff/driftchaos.toml chaos --corner tt,fast_hot -j 2 --samples 0` and `--corner slow_cold`, chaos_core extracted):

| Corner | line_pct | centroid_mhz | ones_fraction | startup_crossings | power_mw | bits_ok |
|---|---|---|---|---|---|---|
| tt | 4.2 (5.5) | 18.4 (20.5) | 0.265 (0.405) | 27 (28) | 1.27 (1.19) | 197 (198) |
| slow_cold | 5.5 (5.6) | 16.1 (16.9) | 0.465 (0.50) | 33 (27) | 0.92 | 197 (198) |
| fast_hot | 6.4 (10.4) | 17.6 (18.1) | 0.455 (0.51) | 53 (37) | 1.85 | 195 (195) |

The figures in parentheses are the present loop's, from the results table. The ones fraction at tt leaves its band (0.38 to 0.62), so the attempt was not adopted, although the line at fast_hot falls inside its limit. The cause is the core's sensitivity rather than the loop. Held at its target, the rail at tt rises by 22 mV, the units' current by 11% (18.1 to 20.1 uA in the sense copy), and the integrator bench at tt reads gc RS of 0.637 against 0.586 and tau of 3.04 ns against 3.17 ns (`signoff sim signoff/driftchaos.toml integrator --corner tt --samples 0`). That gc RS is above the gm_rs_spread band (0.557 to 0.6156) at tt, where the present loop is inside it. With a at 0.41 to 0.48 the orbit sits near a periodic window, and a change of a few percent in gc moves the ones fraction, as with the gm servo. The amplifier is the right form for this loop once the core's a and leak are at their budgets. Then the reference current should be set for the wanted gc with the sense exact, instead of relying on the present loop's 9% shortfall at tt.

## vm ripple, attempts on the replica and the rail

Two changes to vm_replica were tried with `signoff sim signoff/driftchaos.toml vm_start rail_loop --corner tt,slow_cold,fast_hot --samples 0` (extracted core), and neither was kept. Four replicas in parallel (mn_rep and mp_rep with mult = 4) left the ripple at tt at 19.3 mV, so the replica's own conductance does not set it, and at slow_cold vm then took 3.9 us to settle. A rail capacitor of 40 um by 40 um in place of 16 um by 16 um moved the ripple to 19.9, 120 and 25.3 mV and the rail's phase margin at tt to 56.5 degrees. So neither the replica's conductance nor the rail capacitor sets the ripple. Its path was not traced in these runs. The likely one is the core's own currents into vm through the twins and copies, and then the fix belongs to the core's twin cancellation.

## A circuit fault for the model bench

The specification asks for one circuit fault that moves a figure of the model. The sign sink fault moves Delta, but with the per-side fit the model's ones fraction is out of its band without the fault as well, so no own row on it can judge the fault. We also tried a slip in a block that every fit deck simulates from its schematic, the rail loop's reference pair mn_ref1 and mn_ref2 drawn at L = 2 um in place of 1 um, which carries about half the current. With `signoff sim signoff/driftchaos.toml model --corner tt,slow_cold -j 2 --samples 0` on a scratch copy with the slip (extracted core), the fitted tau rose from 3.17 to 4.54 ns at tt and to 6.29 ns at slow_cold, and Vu to 139 mV at slow_cold. lag1_abs moved only to 0.046 and 0.163, so lag1_autocorrelation (at most 0.2), the one binding model row that passes, does not catch it. The slip was not registered, and fault_model stays open until a model row passes with margin at every corner.

## Output current limit of the integrating unit

The design review's rail-start fault asks for every ic output to be limited to 4 Is by a device that sits in triode in normal use. We drew one in the integrator and the drawn core, met the limit at the three corners and cleared the rail-start lock at slow_cold, but the extracted core then locked onto one scroll at fast_hot. The change was therefore not adopted. It is kept in the branch's history as its own commit, and the commit after it restores the unlimited unit.

### Where the limit goes

A device in series with each source of the ic pair was tried first, in scratch copies of the integrator deck (`signoff sim signoff/driftchaos.toml integrator --corner tt --samples 0`, extracted core, the unit edited in run.sp). The unit's overdrive is only about 0.2 V, so every millivolt the limiter drops at the trip comes off the unit's current as well as degenerating its gm. With both limiters gated from vm and sized for a limit of 3.7 Is at tt, gm fell from 659 to 383 uS (tau 3.17 to 5.60 ns). With ideal gate biases and limits of 1.5 to 3.3 Is, gm was 237 to 289 uS. In the runs that limit at 2.5 Is or more, gm was only 2.7 to 3.5 times the limit current per volt, where an ideal limit at 4 Is (gm times 2 Vu equals 4 Is) has 5.

A device in each drain, between the unit and st, leaves the unit's gm alone while the unit stays saturated. When the input turns one side fully on, that side's unit leaves saturation and the series device's channel sets the current. The NMOS is gated from vdd and the PMOS from vss, so both are in triode at the trip.

| Device | Size (W/L, um) | Gate | Limit at slow_cold, tt, fast_hot |
|---|---|---|---|
| mp_lim_a, mp_lim_b | 1.55/0.5 each, LVT | vss | 3.70, 3.16 and 2.51 Is |
| mn_lim_a, mn_lim_b | 0.5/1 each, LVT | vdd | 3.51, 3.22 and 2.81 Is |

Each pair is drawn as two halves, one on either side of the integrating unit, and the NMOS is shifted so that the two gate straps pass. The core grew from 154.8 x 151.6 um to 178.0 x 154.6 um. DRC and LVS were clean (`signoff run signoff/chaos_core.toml`), and state_cap_spread read 10.5%, 10.4% and 9.6% at tt, slow_cold and fast_hot.

### Results

From `signoff sim signoff/driftchaos.toml integrator --corner tt,slow_cold,fast_hot -j 2 --samples 0` on the extracted core, before and with the limit:

| Figure | tt before | tt limit | slow_cold before | slow_cold limit | fast_hot before | fast_hot limit |
|---|---|---|---|---|---|---|
| ic_limit_ratio | 18.0 | 3.22 | 20.9 | 3.69 | 14.3 | 2.82 |
| gm (uS) | 659 | 577 | 510 | 462 | 762 | 525 |
| tau_ns | 3.17 | 3.70 | 4.64 | 5.10 | 2.48 | 3.71 |
| dc_gain | 34.8 | 48.5 | 39.1 | 102.5 | 26.2 | 11.1 |
| lin_pct | 4.8 | 41.4 | 20.1 | 26.7 | 7.7 | 38.8 |
| gc_rs | 0.586 | 0.588 | 0.487 | 0.492 | 0.607 | 0.610 |

rail_starts at slow_cold found no stuck start (fewest crossings 24, largest excursion 346.6 mV in the second microsecond), where all eight had locked before, but at fast_hot all eight starts were stuck on one scroll with no crossing (largest excursion 131.8 mV), where none had been before (`signoff sim signoff/driftchaos.toml rail_starts --corner slow_cold` and `--corner fast_hot`, `--samples 0`). The chaos bench (`signoff sim signoff/driftchaos.toml chaos --corner slow_cold,fast_hot,tt -j 2 --samples 0`) read:

| Corner | line_pct | centroid_mhz | ones_fraction | startup_crossings | bits_ok |
|---|---|---|---|---|---|
| tt | 2.8 | 16.4 | 0.325 | 33 | 196 |
| slow_cold | 5.5 | 15.5 | 0.43 | 26 | 191 |
| fast_hot | 85.4 | 87.7 | 0 | 0 | 0 |

So the limit breaks centroid, ones_fraction, startup_crossings and the bit rows at fast_hot, and the ones fraction at tt. At tt, core_a read a_eff 0.414 (0.411 before), a weight spread of 38.7% (43.0%) and Vu 98.9 mV (101.0 mV), and loop_lag read 0.085 tau (0.092), with tau at 4.03 ns in that deck (`signoff sim signoff/driftchaos.toml core_a loop_lag --corner tt --samples 0`).

### Why fast_hot fails

At fast_hot vgm sits only 0.53 V above vm, and the unit carries 46 uA (1.26 Is) on its PMOS side at the trip, against 17 uA (0.58 Is) at slow_cold. A triode device that stops the current at 4 Is must carry a third of that current in normal use, which costs it about 0.28 V. That leaves the ic PMOS 0.24 V, at the edge of saturation, so the DC gain falls from 26 to 11 and the unit's two sides lose current unequally (N 55 uA, P 46 uA, about 17 mV referred to the input). The LVT PMOS gated from vss also limits at a higher multiple of Is at slow_cold than at fast_hot (3.70 against 2.51 Is), because its limit follows the rail and the device corner rather than the bandgap current, so it cannot be made stronger at fast_hot without passing 4 Is at slow_cold. A standard-threshold PMOS tracks the right way, but with 1.24 to 1.40 V of gate drive it leaves the ic PMOS in deep triode (0.10 to 0.16 V across it).

Scratch chaos runs at fast_hot on copies of the extracted netlist with the sizes edited separate the causes:

| Variant (each half) | line_pct | ones_fraction | startup_crossings |
|---|---|---|---|
| ic PMOS 16 um, limit PMOS 1.8 um (sides balanced within 2 uA) | 99.9 | 0 | 0 |
| limit PMOS 3.0 um, limit NMOS 0.5/0.5 um | 98.1 | 0.02 | 0 |
| limit PMOS 4.0 um, limit NMOS 1.0/0.5 um | 80.0 | 0.04 | 20 |
| limit NMOS only (limit PMOS 20 um) | 77.0 | 0.92 | 23 |
| neither limit (PMOS 40 um, NMOS 20/0.5 um) | 7.5 | 0.465 | 27 |

The wider core (wiring on vs 98 fF against 88 fF at tt) and the loads of the series devices alone pull the centroid at fast_hot to 14.4 MHz, and every limit tried, even those far weaker than the one sized above, moves the fast_hot orbit into the periodic window that the spectral_line row already brushes (10.4% before). A limit that holds needs either more headroom above vm at fast_hot or a core whose a and leak are at their budgets, so that its attractor is not held by the units' saturation.

## Output current limit, attempt 2

The second attempt puts the limit device on the source side of each ic device and gates it from a diode that carries a copy of Is, so that the limit follows Is instead of the rail. A PMOS (mp_lim) sits between vgm and the source of mp_ic, and its gate glp comes from a PMOS diode on vgm fed by an NMOS with its gate on nref. The NMOS side is the mirror image on vss, with the diode gln fed from pref. One diode pair serves the three units of the core. The bias copies are the sign circuit's own sink and tail devices (nfet 1.97/1, pfet 4/1), about Is/3 each, so the limit devices are twelve times (eleven in the chosen sizes) their diodes. The change was not adopted, because the extracted core locks onto one scroll at fast_hot and integrator_linearity, met before, misses at tt.

### Runs

Every figure comes from scratch copies of the run folders that `signoff sim signoff/driftchaos.toml integrator --corner tt,slow_cold,fast_hot -j 2 --samples 0` and `signoff sim signoff/driftchaos.toml chaos --corner tt,fast_hot -j 2 --samples 0` wrote. In the integrator deck the two units (xdut and xnext, schematic) were replaced by a copy with the limit devices, and the diodes were placed beside them on the deck's nref and pref. In the chaos deck the six ic devices of the extracted core were edited in a copy of its netlist, with the devices and diodes added inside chaos_core and no wiring added. The chaos figures come from benches/chaos_post.py on each raw file.

| Variant | Diodes P, N (W/L, um) | Limit P, N (W/L, um) |
|---|---|---|
| a | 3/0.5, 1/0.5 | 36/0.5, 12/0.5 |
| a4 | 12/0.5, 4/0.5 | 144/0.5, 48/0.5 |
| b1 | 24/1, 8/1 | 288/1, 96/1 |
| b2 | 24/1, 8/1 | 264/1, 88/1 |
| c1 | 24/1, 8/1 | 528/1, 176/1 |
| c2 | 96/1, 32/1 | 4 x 264/1, 4 x 88/1 |

Integrator bench, at tt, slow_cold and fast_hot:

| Variant | ic_limit_ratio | gm (uS) | tau_ns | dc_gain | lin_pct |
|---|---|---|---|---|---|
| none | 18.0, 20.9, 14.3 | 659, 510, 762 | 3.17, 4.64, 2.48 | 34.8, 39.1, 26.2 | 4.8, 20.1, 7.7 |
| a | 4.80, 5.57, 4.18 | 397, 343, 419 | 5.41, 6.86, 4.60 | 37.3, 40.7, 28.5 | 27.4, 30.1, 20.2 |
| a4 | 4.46, 4.74, 4.25 | 461, 381, 505 | 4.65, 6.14, 3.79 | 36.5, 40.4, 27.6 | 26.8, 29.5, 20.2 |
| b1 | 4.04, 4.16, 3.97 | 477, 396, 518 | 4.45, 5.88, 3.65 | 35.8, 40.0, 27.2 | 22.6, 20.9, 18.8 |
| b2 | 3.72, 3.82, 3.65 | 463, 388, 500 | 4.58, 6.01, 3.78 | 35.9, 40.0, 27.3 | 24.0, 23.0, 19.6 |
| c1 | 7.22, 7.46, 6.89 | 552, 444, 618 | 3.83, 5.27, 3.06 | 35.4, 39.9, 26.6 | 14.3, 10.4, 13.9 |
| c2 | 3.71, 3.78, 3.80 | 507, 414, 559 | 4.16, 5.62, 3.34 | 35.7, 40.0, 26.9 | 25.6, 24.9, 21.0 |

With L = 1 um the limit tracks Is within 5% over the corners (b2 reads 3.65 to 3.82), against 3.70 to 2.51 Is for the rail-gated device of attempt 1, and the DC gain keeps its value. gc_rs moves by less than 2% in every variant, since the copies carry no limit, so a is not changed and the cost falls on tau.

At the unit's normal current the b2 devices drop 22.9 and 16.3 mV (P, N) at tt, 12.5 and 8.5 mV at slow_cold and 38.0 and 28.1 mV at fast_hot. The rail is set by the replica, which has no limit device, so these drops come off the gate drive of the ic devices. Their current falls from 36 to 28 and 29 uA at tt and from 59 to 44 and 46 uA (1.20 and 1.25 Is) at fast_hot, which takes about 12% of the devices' gm at tt. The series drop then degenerates each side by another 15 to 20%, since the ic devices work at gm/Id of 6.6 to 11 per volt, and together this is the 30% gm loss of b2 at tt. The diodes take 11.0, 9.8 and 12.5 uA each at the three corners, about 23 uA for the whole core. The drop cannot be made much smaller, since the device must reach 4 Is from only 2.3 times its normal current at fast_hot (3.4 at tt). At L = 1 um it works in moderate inversion, and four times the width (c2) still lost 23% of gm at tt.

Chaos bench on the extracted core:

| Variant, corner | line_pct | centroid_mhz | ones_fraction | startup_crossings | bits_ok |
|---|---|---|---|---|---|
| none, tt | 5.5 | 20.5 | 0.405 | 28 | 198 |
| none, fast_hot | 10.4 | 18.1 | 0.51 | 37 | 195 |
| b2, tt | 5.9 | 13.1 | 0.35 | 15 | 196 |
| b2, fast_hot | 96.8 | 30.0 | 0.018 | 0 | 0 |
| b2 with twelve-finger junctions, fast_hot | 95.5 | 29.9 | 0.031 | 0 | 0 |
| c1, fast_hot | 9.6 | 36.0 | 0 | 11 | 38 (38 valid) |
| c2, fast_hot | 100.0 | 33.9 | 0.07 | 0 | 0 |

b2 and the earlier variants use single-stripe junction areas for the wide devices, and b2 was rerun with twelve fingers to check that the diffusion on the sources of the ic devices was not the cause. rail_starts was not run at slow_cold, since the chaos bench did not hold.

### Why it fails

At fast_hot every variant, including c1 with a limit of 7 Is and half the drop, stops the orbit: b2 and c2 lock onto the lower scroll from the start, and c1 gives 11 crossings and then stays on one side (ones fraction 0). At tt b2 keeps its line and bits but loses 30% of gm, so the centroid falls to 13.1 MHz, below the specification's 15 MHz, and the ones fraction to 0.35. This agrees with attempt 1, where every limit tried moved the fast_hot orbit into the same lock.

The linearity row is a second obstacle. It takes the chord of the unit's current over +-240 mV, and even an ideal limit at 4 Is caps that chord at 4 Is / 0.24 V, which is 544, 486 and 613 uS at tt, slow_cold and fast_hot. Against the unlimited gm of 659, 510 and 762 uS this is already an error of 17.5%, 4.7% and 19.6%. Because the gm of a unit is about 2.07 gc and Vu is Is/gc, 4 Is covers +-240 mV only while Vu is at least 124 mV, above the specification's range of 90 to 110 mV for Vu. A triode device bends well before its limit, so b1, b2 and c2 read 22.6 to 25.6% at tt, and only c1, which limits at 7 Is, keeps the row met.

A limit that holds needs a sharper knee than a triode device gives, at no more than about 10 mV of drop in normal use, for example a clamp that conducts only above about 3 Is. None was tried here.

## Rail loop sense, attempt 3

Attempt 2 held the replica at its real target, so the units' current rose and gc RS at tt went above its band. Attempt 3 kept its amplifier and Miller capacitor and narrowed the two reference units from W = 2 um to 1.7 um, so that gc RS returns to the middle of its band (the rail_sense bench's target copy was narrowed with them). With `signoff sim signoff/driftchaos.toml integrator rail_sense --corner tt,slow_cold,fast_hot -j 3 --samples 0` (chaos_core extracted, the rest schematic) the sense error was 0.59, 0.52 and 0.58%, gc RS 0.575, 0.565 and 0.566, which meets gm_rs_spread at all three corners, and integrator_linearity was met at all three (5.3, 12.9 and 8.4%). The integrator bench's tau rose to 6.06 ns at slow_cold, where its unity frequency now sees a rail that the slower loop leaves softer in the chaos band (an apparent state capacitance of 3.5 pF against 2.2 pF at tt).

The chaos bench (`signoff sim signoff/driftchaos.toml chaos --corner tt,slow_cold,fast_hot -j 3 --samples 0`) read a line of 5.3, 4.6 and 57.0% and a ones fraction of 0.355, 0.495 and 0.07. The core locked on one scroll at fast_hot and the tt ones fraction left its band, so the change was not adopted. As with the gm servo, a loop that holds the units' current closely is only worth adopting once the core's a and leak are at their budgets, because at a near 0.45 the orbit moves between chaos and a near-periodic cycle with a few percent of gc.

## Block benches for the rebuilt core

The figures in this section are from the first cut of the rebuilt core, before the copies moved behind the middle cells and the gm servo set the rail (next sections).

The rebuilt integrator block (ports vgm, vss, in, rd, st, mid, vs, vm) is non-inverting, and the next block reads its middle node, so the block benches were redrawn around it. Every figure below is from the schematic, run with `signoff sim signoff/driftchaos.toml BENCH --corner tt,slow_cold,fast_hot -j 1 --samples 0` unless a row says otherwise.

The integrator bench drives a previous state u through a middle cell into in, as the vs middle cell and every block's middle node do in the core. gm, tau and the leak are then read from state to state, which is what the equation's tau = C/(2 gc) means. Driving in directly gives the two full units' 4 gc and half the tau (gm_in_us is printed beside it). rd is tied to st, st sits on a 21 x 21 um MIM, a second block loads mid with its two full units, and the block's vs and vm are held at vm by probes. The leak is go/gm, where go is the net conductance at st read from a 1 mV step of st with the input held, so the cancel unit's negative conductance is counted with its sign. The deck checks it against the gain at 100 Hz. gc RS reads RS from a copy of the core's r_s1 to r_s5 (4.33 segments) hung on the bench, so that copy has to follow the core's resistors. The current limit drives in itself from vss to vgm. Note that the old deck wrote this sweep as `dc vdrive $&low $&high 5m`, which here failed with "&low: no such variable", so the old current-limit figures probably came from the +-240 mV sweep.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| gm_us (state to state) | 593 | 404 | 692 |
| tau_ns | 1.60 | 2.65 | 1.24 |
| c_st_pf | 0.95 | 1.07 | 0.86 |
| leak | -0.0027 | -0.0086 | +0.0186 |
| lin_pct | 4.0 | 19.0 | 12.7 |
| gc_us | 310 | 212 | 367 |
| rs_ohm | 2651 | 2943 | 2348 |
| gc_rs | 0.822 | 0.625 | 0.861 |
| is_ua | 32.6 | 29.2 | 36.8 |
| ic_limit_ratio | 32.8 | 36.6 | 27.1 |
| twin_ratio | 0.96 | 0.96 | 0.95 |

gc still follows the rail loop's current (212 to 367 uS), so tau and gc RS spread until the gm servo sets the rail. At fast_hot the units' output conductance exceeds the cancel unit's by 0.019 of gm. Through a middle cell the block's input cannot reach the rails, and its largest output is 382, 399 and 328 uA (ic_max_mid_ua), still 9 to 14 Is.

copy_lin sweeps rd of one block by +-250 mV with its vs held at vm, and reads the copy's incremental gc and that of the path into the next block (rd, the middle cell, the next block's two full units into a node held at vm). copy_saturation takes the copy's current at 5 Vu either side over gc times 5 Vu, with Vu = Is/gc from a sign circuit in the same deck (104.8, 135.3 and 99.9 mV).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| copy_lin_pct | 14.0 | 60.2 | 13.4 |
| path_lin_pct | 6.6 | 51.4 | 29.6 |
| copy_sat (weaker side) | 1.16 | 1.57 | 0.94 |

The half-unit copy's gc rises away from vm at tt and slow_cold, so its current at 5 Vu is above the linear one on both sides, and copy_saturation is met while copy_linearity is not.

The offsets bench servoes the input of a block whose rd sits on its held st, and the rd of a second block until its copy delivers nothing into vs. The stb path is gone. Without mismatch every trip sits above vm: the block's input by 5.30, 5.19 and 4.94 mV, the copy by 4.55, 4.42 and 4.32 mV, and the middle node by 6.54, 6.05 and 6.51 mV. So vs sits 9.96, 8.04 and 7.97 mV above vm, and both nominal offset rows miss. The replica's unit in vm_replica is still one finger of W 4/14 um, while every unit of the core is built from the half unit's fingers, which is the trip difference that the section on two-finger units above removed. Over 16 samples at tt (`signoff sim signoff/driftchaos.toml offsets --samples 16 --corner tt -j 1`) the summing node reads a mean of 10.9 mV and a sigma of 9.47 mV, the block's trip 5.27 and 3.59 mV, and the copy's trip 6.88 and 5.05 mV.

loop_lag compared the return ratio with a loop whose return paths kept their 100 kHz gain while the integrators stayed as measured. In the rebuilt core the lead resistors put a zero into the integrators' response that cancels the vs pole and the middle poles, so that reference would count the poles and hide the zeros. The reference is now the equation itself: each path z, y and x keeps its measured gain but takes the ideal phase (+90, 0 and -90 degrees with a negative weight), and the deck fails if a weight at 100 kHz is not negative. A first form kept each return path at its 100 kHz gain, as before, and read -0.049 and -0.139 tau at tt, a lead, while every path lagged by 0.09 to 0.16 tau. The z and x terms nearly cancel at the scroll frequency, so the few percent of gain that the vs pole and x's lead take off a path there turned the loop's phase, and the x path's share of gain depended on whether the bench held x's tap or its top. With the measured gain of each path kept, the loop's figure follows the y path, as on the old core (`signoff sim signoff/driftchaos.toml loop_lag --corner tt`). It reads 0.107, 0.034 and 0.231 tau, and the paths lag 0.09 to 0.16 tau at tt and up to 0.23 tau on the upper equilibrium at fast_hot.

core_caps joined the core's vm to the replica's. With the states held at vm the twins return the middle nodes' current into vm and the shared node latched at 1.05 V, so the first run read a spread of 1.3% with every unit near cut-off. The core's vm now sits on a copy of the replica's, and the deck fails outside 0.45 to 0.9 V. Its replica is now a full unit (two fingers), and the spread reads 4.05%, 3.22% and 6.16% at tt, slow_cold and fast_hot (`signoff sim signoff/chaos_core.toml core_caps --corner tt,slow_cold,fast_hot --schematic -j 2`), with x, which also carries the sign inverter's gate, 3 to 6% above z and y.

The noise bench's weights now all read vs falling with each state (0.77, 0.77 and 0.79 at tt on the upper equilibrium). rail_starts runs on the new core, but all eight starts at tt settle within 0.6 us at x = vm - 99 mV and stay there.

## Copies behind the middle cells

In the first cut of the rebuilt core each copy was a half unit reading its state straight into vs, and the z block read vs through a middle cell of its own. core_a (`signoff sim signoff/driftchaos.toml core_a --corner tt`, schematic, rail loop before the servo) read the weights at +1 Vu 20% above those at -1 Vu (a_z 0.87 against 0.72). Two causes showed in the operating points. The copy's gm rises by 9% from -1 Vu to +1 Vu, because the unit's NMOS has more transconductance factor than its PMOS at this rail. And vs swings with the copies' sum, so the copy that carries more current also sees its drain pulled toward its own rail, where its output conductance grows (in a scratch operating point at tt, the PMOS copy read 13 uS at vs 80 mV above vm, against 4 uS for the NMOS on the other side).

So each block now copies its state through its middle cell: the copy is a full unit reading the middle node into vs, and the twin a half unit reading the state into vm. The copy and the next block's input then share one middle cell, and every state reaches vs through the same devices. vs now rises with u, so the z block reads vs straight, the sign circuit's sn output goes into vs, and the vs middle cell is gone. The z block's two full units give 4 gc from vs, so a = 2 gc RS, and RS falls to 2.5 segments, which halves the swing of vs and the share of the copies' output conductance in it.

core_a now reads each weight as the current that a state step sends into z, over the integrators' own gain from state to state, so the losses at vs and the z block's input are counted and the figure does not depend on how vs is referred. Its state drives now go through 1 ohm, since 100 ohm let z move by about 5% of a y or x step and read those weights low. loop_lag compares the return ratio with one whose paths keep their 100 kHz weight and whose states are ideal integrator chains of the measured magnitude (each phase rounded to a quarter turn), so the lead resistors on the MIMs count against the poles they are there to cancel. It also reads the return ratio to 2 GHz above four times the scroll frequency (loop_hf_db).

With the gm servo and the two-finger replica merged (`signoff sim signoff/driftchaos.toml core_a integrator copy_lin offsets loop_lag --corner tt,slow_cold,fast_hot --samples 0`, schematic, runs build/ca4 and build/blk2 of this session):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| weights at +-1 Vu (core_a) | 0.76 to 0.82 | 0.83 to 0.86 | 0.67 to 0.77 |
| weights at +-2 Vu (core_a) | 0.74 to 0.80 | 0.87 to 0.99 | 0.48 to 0.70 |
| weight_spread | 9.9% | 18.1% | 43.1% |
| vu_mv (farther side) | 111.2 | 110.1 | 116.3 |
| tau_ns (integrator) | 1.53 | 1.88 | 1.24 |
| leak (integrator) | -0.0015 | -0.0050 | +0.0200 |
| gc_rs (integrator) | 0.482 | 0.481 | 0.475 |
| copy_lin_pct | 6.4 | 33.6 | 28.7 |
| copy_sat | 0.99 | 1.19 | 0.74 |
| loop_lag, tau | 0.085 | -0.010 | 0.261 |
| vs_offset_mv, no mismatch | 0.00 | -0.42 | 0.50 |

The servo holds gc RS within 1.3% over the corners, and the nominal offsets are gone with the two-finger replica. What is left is the unit's own curvature. At slow_cold the servo's gm needs less overdrive, the units sit near moderate inversion, and gm grows away from the trip, so the weights at 2 Vu rise to 0.99. At fast_hot the rail is only 0.52 V above vm, and the middle cell's input PMOS nears triode for a state 2 Vu below vm, so the weights there fall to 0.48. Neither is mended by RS, which moves every weight together.

## Fast sign path

The sign cell is now a gain chain into a current bridge. A full unit on vgm (the integrators' two-finger unit) reads x, the top of x's two lead resistors. Its diode-connected load is the same device as the next stage's driver, so every stage rests at the next one's trip. Two diode-loaded stages (gain about 2.7 and 2.6) are followed by two inverters, whose outputs drive a PMOS and an NMOS switch pair. mp_tail (W 42, L 8, 336 um2) sources Is into the side that its switch opens and mn_tail (W 19, L 8, 152 um2) sinks Is from the other side, so Delta is mp_tail against mn_tail alone, with no factor of two as in a tail of 2 Is over two sinks. Both are mirrored inside the cell from one branch fed by three pref units (mp_source, mn_diode, mn_copy, mp_diode), so vu_ref's small reference devices set Is but not Delta. Replica switches put each diode at the drain voltage of the device that it mirrors into. nref is no longer used.

Figures from `signoff sim signoff/driftchaos.toml sign_vi --corner tt,slow_cold,fast_hot -j 2 --samples 0`, `signoff sim signoff/driftchaos.toml sign_vi --corner tt --samples 16 -j 2` and `signoff sim signoff/driftchaos.toml sign_delay --corner tt,slow_cold,fast_hot -j 2`, all on the schematic:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Is (uA) | 33.06 | 30.46 | 36.72 |
| Delta | 1.0012 | 0.9994 | 1.0046 |
| edge_mv | 0.11 | 0.12 | 0.52 |
| trip_mv | 2.78 | 1.87 | 3.85 |
| sign_delay (tau) | 0.458 | 0.396 | 0.557 |
| tau in the delay deck (ns) | 1.62 | 2.24 | 1.36 |

Over 16 mismatch samples at tt, Delta reads 0.9942 to 1.0070, and its mean plus and minus three sigma is 0.9874 to 1.0139 (the old cell read 0.775 to 1.137). The trip spreads from -5.8 to 15.4 mV (sigma 4.9 mV), wider than the old cell's, because the first stage's gain of 2.7 lets the second stage's small devices add to the input's offset. The nominal trip of 1.9 to 3.9 mV includes the difference between the one-finger vm replica and the two-finger input unit. The twin error through the transition (twin_pct) is 45 to 59%, since both switch pairs sit near their trips at once for a few picoseconds. The sign path draws 164 uA from vdd at tt with x at vm, and 198 uA with x 100 mV below it (op of the sign_vi bench's circuit with and without the cell). The input unit puts about 9 um2 of gate on x, some 70 fF with its Miller share, estimated from the device area and not measured.

### Delay attempts

sign_delay times the state cap's voltage xc crossing the sign trip against the sign current into vs crossing zero, with y held one Vu off vm, and takes tau from xc's slope at the crossing. The lead of x over xc (510 ohm against the MIM, about 0.46 ns at tt) is inside the figure. The chain alone was timed in scratch decks at tt, with x ramped at 62.5 mV/ns through 300 ohm from its trip to the bridge's zero crossing:

1. Two diode-loaded stages, two inverters and wide switches (PMOS W 8, NMOS W 3): 1.40 ns. The inverters slew the switch gates from rail to rail with a few microamps, since their input moves only about 0.4 V/ns.
2. Switches cut to PMOS W 2 and NMOS W 1 to 4, inverters resized: 1.13 to 1.22 ns. This is the adopted chain (0.40 to 0.56 tau in sign_delay).
3. The bridge driven from the second diode stage and one inverter: 0.97 to 1.0 ns, but the transition then reached 4.3 to 4.5 mV against 5 mV. A third diode stage before the inverters gave 1.06 to 1.4 ns.

Each diode-loaded stage costs about 0.25 ns for its gain of 2.5 to 3 (its node carries the next stage's gate and its own driver's drain and Miller charge), and the first inverter must still swing a switch gate by 0.6 V. The 0.15 tau row needs about 0.7 ns from x to the bridge at tt, so sign_delay stays pending.

### Attempt on the rail load

The chain's supply current is least at its trip and grows on both sides, since each diode-loaded stage adds its load's current to its driver's (roughly a square law in x - vm). A scratch DC sweep of the sign_vi bench's circuit at tt, with each stage's rail on its own probe, reads the first stage at 48 uA at the trip, 67 uA at -100 mV and 77 uA at +100 mV, and the second stage at 17, 45 and 36 uA. At the two equilibria the chain's current into vgm therefore moves with x at -0.48 and +0.57 uA/mV, about 1.5 gc, with opposite signs on the two sides. The rail carries this into every unit of the core, so one equilibrium gains lag and the other lead.

The chain was moved onto a local rail, nlocal, made by a flipped voltage follower. A level replica mp_level (PMOS W 16, L 1, from vgm, sunk by mn_level, a copy of mn_tail) sets vin. mp_sense (four such fingers, sunk by four copies of mn_tail) holds nlocal one Vsg above vin, so nlocal rests at vgm (1.6 mV above it at tt), and mp_pass (W 8, L 0.5) feeds the chain from vdd. The core's rail then sees only mp_level's constant 33 uA. c_dgate (5 x 5 um) and c_nlocal (12 x 12 um) set the follower's settling, and a 133 uA sense branch was the least of those tried that kept the follower's lag from shifting the trip during the ramp.

With an ideal sign current in the core's netlist (a tanh current of Is into vs and out of vm, scratch copy of the loop_lag deck, schematic) the loop reads the lag that the core alone gives. With the core's rail on an ideal copy of vgm as well, the two equilibria read 0.139 and 0.149 tau at tt, so what is left comes through vgm from the core's own units. Figures in tau, lag_plus and lag_minus, the cell's figures from `signoff sim signoff/driftchaos.toml loop_lag --corner tt,slow_cold,fast_hot -j 2 --samples 0` (run build/ll1, and build/ll0fh for main's cell at fast_hot), the references from scratch copies of the same decks, all on the schematic:

| Sign cell | tt | slow_cold | fast_hot |
|---|---|---|---|
| chain on vgm (main) | 0.368 / -0.187 | 0.313 / -0.422 | 0.349 / 0.068 |
| chain on nlocal | 0.150 / -0.026 | 0.039 / -0.198 | 0.187 / 0.123 |
| ideal sign current | 0.143 / -0.043 | 0.032 / -0.223 | 0.197 / 0.112 |

The local rail brings the loop to within 0.03 tau of an ideal sign current at every corner. The upper and lower equilibria still differ by 0.18 and 0.24 tau at tt and slow_cold, which no sign cell that is quiet on the rail can mend. Why the old cell read 0.085 and 0.065 at tt was not measured here. A rail current that falls away from the trip, as an unloaded inverter's does, would cancel part of the core's.

The cell's other rows (`signoff sim signoff/driftchaos.toml sign_vi --corner tt,slow_cold,fast_hot -j 2 --samples 0`, run build/sv1, and `signoff sim signoff/driftchaos.toml sign_delay --corner tt,slow_cold,fast_hot -j 2 --samples 0`, run build/sd1, schematic):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Is (uA) | 33.07 | 30.44 | 36.72 |
| Delta | 1.0011 | 0.9986 | 1.0042 |
| edge_mv | 0.10 | 0.10 | 0.74 |
| trip_mv | -1.10 | -3.90 | 1.37 |
| sign_delay (tau) | 0.549 | 0.525 | 0.633 |

The delay is 0.09, 0.13 and 0.08 tau worse than on vgm at tt, slow_cold and fast_hot, and at slow_cold the falling edge reads only 0.263 tau against the rising edge's 0.525, so the trip moves during the ramp. The cause is nlocal, which the follower holds to about 50 ohm at DC but not through the 1 to 2 ns of the approach, when the chain's current falls by some 50 uA. A smaller sense branch (33 uA) put the rising and falling delays at 0.66 and 0.27 tau at tt, and larger capacitors at nlocal only slowed the follower. At slow_cold the trip moves 5.8 mV down, to within 0.1 mV of the sign_trip row. The mismatch run was not made. The cell draws 343 uA from vdd at tt with x at vm, 33 uA of it through vgm, and 377 uA with x 100 mV either side (op of the sign_vi bench's circuit with the cell's pins on probes), against 164 uA before. Since the delay grew, the local rail was not adopted and sign_vi stays as it was. The drawn cell is kept in the branch's history for the next attempt, which needs a faster follower or a chain whose current does not move with x.

### Failed measures in the sign_vi mismatch run

`signoff sim signoff/driftchaos.toml sign_vi --corner tt --samples 16 -j 2` on the old cell failed five samples (1, 4 and 10 on x_lower, 15 and 16 on x_upper). Those samples have Delta of 1.109, 1.123, 1.137, 0.775 and 0.895. The bench put both 0.95 levels at 0.95 of the mean of the two plateaus, so once Delta leaves about 0.9 to 1.1 the weaker side never reaches its level and the measure finds nothing. It is neither a second operating point nor the harness. The deck left in a sample's folder reproduces its run exactly (sample 14, Delta 0.910, sample 1, Delta 1.109 and the failed measure) when ngspice reads the kit's init file with ngbehavior=hsa. Run without it, as a plain `ngspice -b run.sp` in a copy of the folder, the same deck gives Delta 1.036 and 0.987, since the models then read nf and the mismatch parameters differently. The bench now reads each edge against its own side's plateau, and all 16 samples of the new cell measure.

### The inverter chain into the bridge

With the diode-loaded chain and the local rail both rejected, the chain was put back to the inverters of the earlier cell (the full unit, now two fingers, then s2 and r1 from s1 and r2 from r1), and they drive the bridge: r2 the two switches of sp and s2 the two of sn. The bridge and its bias are kept, so Delta still depends on the two tails alone. An inverter draws current only near its trip, so the chain's current on vgm falls away from the trip instead of growing, as it did in the earlier cell, and the switches' small gates load the chain less than the earlier steering pair.

With `signoff sim signoff/driftchaos.toml sign_vi sign_delay loop_lag --corner tt,slow_cold,fast_hot -j 5 --samples 0` (schematic):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| sign_delay, tau | 0.421 | 0.372 | 0.474 |
| edge_mv | 1.37 | 0.91 | 2.49 |
| delta | 1.0011 | 0.9986 | 1.0046 |
| trip_mv | 0.98 | 0.47 | 2.10 |
| loop lag at the upper and lower equilibrium, tau | 0.089, 0.040 | 0.001, -0.160 | 0.126, 0.212 |

The two equilibria are back near the earlier cell's figures, and the delay is shorter than with the diode-loaded chain. This cell is adopted. sign_delay still misses its 0.15 tau.

## Run time of the sign_vi bench

Under the kit's ngbehavior (hsa), which signoff's runs read from the kit's init file, every point of the sign_vi bench's DC sweep needed dynamic gmin stepping (1959 of 2001 points at tt), with or without the core as the rail's load, so one corner took about 4 minutes and the 16 mismatch samples about an hour of CPU. Raising itl2 to 200 did not help. The bench now reads the plateaus from a sweep of +-100 mV in 2 mV steps and the edges and trip from one of +-12 mV in 0.05 mV steps, which takes about one minute and reads the same figures at tt (edge 1.376 against 1.374 mV, trip 0.985 against 0.983 mV, Delta 1.0011, `signoff sim signoff/driftchaos.toml sign_vi --corner tt --samples 0`).

## Whole circuit on the rebuilt core

The figures here are from `signoff run signoff/driftchaos.toml` on commit 42ca990 (the schematic of every block), unless a line names a scratch run. Scratch transients were core-alone decks of 8 us (bias, vu_ref, vm_replica and chaos_core, a 30 uA kick into x), read by the same line share and centroid as the chaos bench, run by plain ngspice without the kit's init file, so their nf devices differ slightly from signoff's runs. They only ranked variants.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| line_pct | 2.98 | 26.3 | 1.18 |
| centroid_mhz | 56.2 | 1046 | 98.3 |
| ones_fraction | 0.085 | 0 | 0.040 |
| startup_crossings | 30 | 1 | 62 |
| bits_ok | 195 | 0 | 124 |
| power_mw | 1.88 | | |
| vm_ripple_mv | 39.2 | 0.0001 | 54.0 |

At slow_cold the core settles on its lower equilibrium. In the normalised core, with the sign saturated near an equilibrium, the state equation is s^3 + a s^2 + a s + a = 0, which is stable for a above 1, and a lead L (in tau) at vs lowers that threshold to 1/((1 + L)^2 - L a), about 0.85 for L = 0.15. loop_lag reads 0.16 tau of lead at the lower equilibrium at slow_cold, and the weights near it are 0.84 to 0.86, so that equilibrium is stable. At tt and fast_hot the orbit keeps to the lower scroll most of the time and circles it near the scroll frequency, so the centroid is 56 and 98 MHz and the ones fraction 0.085 and 0.04. The lower scroll's weights fall faster away from vm than the upper's (core_a), and vm moves with the states by 39 and 54 mV, which shifts the sign's trip against the states.

Attempts, all scratch transients unless named:

- Leads. With every lead resistor at half its value, slow_cold ran (line 6.4%, centroid 40.8 MHz, ones 0.64, with the earlier sign cell), but fast_hot circled at 91 MHz; at a quarter, every corner ran a rail-to-rail cycle near 93 MHz. The lag of the middle poles follows gate over MIM capacitance, while a lead follows gc times a res_high_po segment, which the servo holds, so no lead size holds both slow_cold and fast_hot. loop_lag reads 0.089, 0.0015 and 0.212 tau with the drawn leads.
- RS of 2.33 and 2.2 segments with the inverter-chain sign cell: tt read centroids of 49.5 and 50.0 MHz and ones fractions of 0.29 and 0.19, fast_hot kept to the lower scroll, and slow_cold parked at 2.33 segments. RS stays at 2.5 segments.
- Twins at 0.9 of a half unit brought the signal current into vm from 17% to 5.7% of that into vs at tt (core_a), but left it at 20% at fast_hot, raised every weight by about 8% at tt, and left the peak-to-peak of vm near 37 mV at tt with RS at 2.33 segments (tt: centroid 50.2 MHz, ones 0.31). Not adopted.
- The diode-loaded sign chain made the lower equilibrium stable at tt (chaos bench at tt on commit 42ca990's parent with that cell: line 34.7%, no crossings, power 2.04 mW), which the inverter chain undid (Fast sign path).

What is left is in the normalised equation's terms an a that differs between the two scrolls and with the distance from vm (0.48 to 1.02 over the corners), a lead at slow_cold and a lag at fast_hot of 0.16 and 0.21 tau, and an offset that moves with the states through vm. Each needs a change to the units or the rail rather than to RS or the leads: units whose gm holds over +-2 Vu at both ends of the process (more overdrive at fast_hot, less moderate inversion at slow_cold), middle nodes with less gate capacitance per gc so that their poles shrink against tau, and twins that track the copies' current at vm.

### At the corner crossings

The whole circuit fails its main job at the crossings too. A run of trng_analog from its schematics, made outside the project's configurations, found X locked onto a periodic orbit at ff, 1.71 V, 85 C with high passives, and a centroid above 45 MHz at ss, 1.71 V, -20 C with low passives. The cause is the one above, and the fix stays with the core work. `make crossings` did not show it, because the crossings configuration runs the block benches only.

### CPU time

The spec group of that run took 2837 s of wall time on 8 cores, and its runs together about 305 CPU minutes (the sum over run folders of the time from deck to last output). The longest were rail_starts (15 to 17 minutes a corner), the model bench (14 to 15 minutes a corner, which runs every block bench once more), agree (8 to 12 minutes) and each chaos run (4 to 5 minutes, 19 of them). The sign_vi bench took about 4 minutes a run in it, and takes about one minute since its sweep was shortened (Run time of the sign_vi bench).
