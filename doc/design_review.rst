Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and who were given only the requirement and the plan. Each of them worked concrete cases through it and reported only faults they could show. A second round, on the same plan, added the three cases at the end of the table (SR-1 to SR-3). Those were found by reading alone, and nothing was simulated for them. The table keeps the failing case, its severity, the fix or the reason for none, and the test or run that covers it. "Not covered yet" means that no test in the project exercises the case today, and the case then stands in signoff/pending.

A third round read the first circuit's netlists and ran single-corner simulations of it. Its findings are CR-1 to CR-9. A fourth round reviewed the drawn core (DC-1 to DC-7) and the plan to rebuild it in one step (DC-8 to DC-13), at the end of the table. The rebuilt core is simulated from its schematic until it is drawn again, so the runs named in those rows are schematic runs.

The first circuit departs from the plan in two places, and the table says where. The state capacitance is about 2.1 pF, so tau is near 3 ns rather than 1.5 ns, because lag in the copies and at vs raises the centroid well above 0.041/tau. The integrators are inverting and the copies alternate in sign, so that only one half-size gate hangs on each inverted node.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - DR-1
     - serious
     - With tau = 4.5 ns the centroid of X would be about 9 MHz and X would cross mid-rail only about 8 times each way in 2 us.
     - tau was chosen from the centroid of the real loop, not from 0.041/tau alone. With about 2.1 pF a node the centroid is inside 15 to 45 MHz at tt.
     - tests/test_jerk.py checks 0.0406/tau for the ideal equation. The chaos bench prints centroid_mhz and startup_crossings at every corner.
   * - DR-2
     - serious
     - A leak of 1/(gm ro) on each state node kills the growth of the scroll at gm ro near 20.
     - Not fixed yet. The plain L = 0.5 um unit gives a DC gain of about 35 at st, short of 100.
     - The integrator bench prints dc_gain at every corner. The row stands in signoff/pending.
   * - DR-3
     - serious
     - A linear V-to-I after a rail-to-rail inverter gives a transition of 0.3 to 0.6 Vu, and the core stays on one scroll.
     - Two inverters in cascade drive a current-steering PMOS pair.
     - The sign_vi bench prints width_mv. The chaos bench prints startup_crossings and ones_fraction.
   * - DR-4
     - serious
     - A plain sign inverter trips far from vm and biases the bits.
     - The sign inverter is the replica unit on the same rail.
     - The sign_vi bench prints trip_mv. The chaos bench prints ones_fraction.
   * - DR-5
     - serious
     - The comparator kicks X and an undecoupled vm unequally, which moves the threshold by tens of mV.
     - vm carries a MIM equal to the state cap. The comparator pair is small.
     - The sa_comp bench prints kick_mv and kick_diff_mv. The chaos bench prints bits_ok and line_pct.
   * - DR-6
     - serious
     - A start with no operating point puts the caps far from vm, and linear transconductors can lock into a rail-to-rail cycle.
     - Not fixed yet. The ic outputs have no current limit in this first cut.
     - The rail_starts bench starts the core from the 8 rail combinations and prints worst_line_pct and stuck_starts.
   * - DR-7
     - serious
     - gm R holds for the bias NMOS only, so a drifts and lag-1 autocorrelation leaves 0.2.
     - RS and R_B are built of one res_high_po segment (3 and 8 of them). The gm tracking of the units over corners is not closed yet.
     - The bias_gm and core_a benches print gm_rb and a_eff. The model bench is not built yet.
   * - DR-8
     - serious
     - Small gates give a unit trip sigma of about 4.7 mV, and the 16 mismatch samples fail.
     - Not fixed yet. Mismatch is the next stage of the work.
     - ones_fraction_mismatch in 16 fixed-seed samples. The offsets bench prints the trip of an integrating unit against vm (row unit_trip_offset, 16 samples at tt, with its nominal row at every corner). Both stand in signoff/pending.
   * - DR-9
     - moderate
     - Output conductance on the copy outputs lowers a and leaves a net current in vm.
     - Not fixed yet. The core_a bench measures a with the conductances included.
     - The core_a bench prints a_eff and vm_error_pct.
   * - DR-10
     - moderate
     - A model with a hard sign, no sign delay and no pole at vs misses the centroid by 13 to 55%.
     - Not built yet. The model is a later stage.
     - model_agreement, pending.
   * - DR-11
     - moderate
     - RST_N released on a CLK edge races the co-simulation, and a long warm-up eats the window.
     - RST_N is released at 1.02 us, between the rising edge at 1.0 us and the falling edge at 1.05 us that trng_ctrl uses (1.05 us would fall on that edge). The warm-up is 16 clocks and the run ends at 23.3 us.
     - function_typical at tt.
   * - DR-12
     - moderate
     - An undefined capture edge and default bridge delays make the latency depend on the decision time.
     - The decision is on the rising edge and the capture on the falling edge. Every bridge delay is set, and bits_ok pairs at a fixed latency.
     - function_typical, and the raw-pattern case of the trng_ctrl bench.
   * - DR-13
     - moderate
     - d_cosim draws no supply current, so power_mw leaves out the logic.
     - The chaos post step adds 50 uA at the supply and prints it as power_logic_estimate_mw.
     - power at tt.
   * - DR-14
     - moderate
     - A full sign-off runs about 34 whole-circuit simulations.
     - Faults are aimed at the rail loop deck. The whole circuit is about 120 MOSFETs.
     - The CPU time of one chaos run at tt is recorded in the design notes.
   * - DR-15
     - serious
     - Standard-threshold units have no headroom at slow_cold.
     - Units, replica, sign inverter, comparator pair and the pass device are LVT, on one regulated rail vgm.
     - rail_stability at every corner.
   * - DR-16
     - serious
     - With EN toggled while VDD is up, BIT_VALID returned before the core had settled.
     - EN low clears the warm-up, which runs 16 clocks after the later of reset release and the synchronised EN rise.
     - The trng_ctrl bench cases with EN low for 1 and 5 clocks, and the enable_toggle deck at slow_cold and fast_hot, which counts valid bits strobed before X has made 10 crossings each way after EN rises (row enable_toggle).
   * - SR-1
     - serious
     - The pole at vs and the inverter poles of the copies raise the growth rate of the scroll, and the loop lag has no budget.
     - Still open. The first circuit meets its centroid by choosing the state capacitance, and the integrator bench prints the copy phase. A lag budget and a zero in series with each MIM are not built yet.
     - Not covered yet, listed in signoff/pending.
   * - SR-2
     - serious
     - The rows that the specification sets on the extracted core would be run on the schematic core.
     - chaos_core is drawn by its Magic script (make layout), and the models configuration gives it its layout key, so every bench that loads chaos_core, the chaos bench at every corner among them, simulates the C-only netlist that signoff extracts from the layout in the same run. make rebuilds the layout whenever its script changes. The agree bench belongs to the model and is not built yet.
     - The chaos bench at the three corners and in the 16 mismatch samples, on the extracted core. signoff/chaos_core.toml checks DRC, LVS and the extraction, and its planted fault (a cap unit moved from z to x) must fail LVS. model_agreement stays pending with the model.
   * - SR-3
     - serious
     - A short EN low pulse between two falling edges was missed by the synchroniser, and bits from a restarting core were strobed as valid.
     - EN low clears the synchroniser, the warm-up counter and BIT_VALID at once. Only the rise of EN is synchronised.
     - The short-pulse case of the trng_ctrl bench (EN low from 10.06 to 10.14 us).
   * - CR-1
     - serious
     - The core does not realise the specified equation. gc RS is 0.54 by construction, the weights are 0.55, 0.52 and 0.42 to 0.52 at tt, and the DC gain is 27 to 41, so the orbit is held by the copies' saturation rather than by the sign.
     - Open. Two redesigns were simulated and not adopted (design notes, integrator DC gain attempts 2 and 3). Cascoding every unit lifted the DC gain to 140 but cost the copies 19% of their gc at 100 mV. Cascoding only the integrating output gave a DC gain of 257 and weights of 0.59 to 0.81 at tt, and the core still locked at fast_hot.
     - The integrator bench (dc_gain) and core_a (a_eff, each weight in its log) at every corner. Rows integrator_dc_gain and effective_a stand in signoff/pending.
   * - CR-2
     - serious
     - At fast_hot the lower scroll leaves the copies' linear range, because Vu = Is/gc grows from 93 mV to 134 mV with the bias current.
     - The sign current comes from vu_ref, a bandgap reference whose unit current times one RS segment holds within 1.2% at every corner, so Vu follows gc and not the bias current. fast_hot is chaotic since (line 5%), and its ones fraction is still low.
     - vu_ref_ir at every corner, chaos at fast_hot (spectral_line, startup_crossings, ones_fraction).
   * - CR-3
     - serious
     - The rail loop sets the units' current rather than their gm, and leaves regulation at ss, 1.71 V, -20 C with passives low.
     - Open. A servo of a quarter replica held one R1 drop off its trip was simulated (attempt 3) and reached only 2.7 dB of loop gain. The crossing run shows the present loop in dropout at that corner.
     - rail_loop at every corner, and make crossings (doc/crossings.md).
   * - CR-4
     - serious
     - 11 of 16 mismatch samples are out of band.
     - Open until the nominal core is centred.
     - ones_fraction_mismatch, and the offsets bench with the rows unit_trip_offset and summing_node_offset (16 samples at tt) and their nominal rows at every corner. The mismatch rows stand in signoff/pending.
   * - CR-5
     - serious
     - rail_starts, function, vm_start and core_a did not show what they claimed.
     - rail_starts judges each start by its crossings each way and its late excursion within 2 us. bits_ok is 0 for a window with fewer than 10 crossings each way. vm settling is judged on a 100 ns running mean and the ripple is its own figure. core_a logs every weight.
     - The post steps and their tests in tests/.
   * - CR-6
     - moderate
     - The comparator bench loaded its inputs with 1 pF where X and vm carry about 2.1 pF.
     - The bench loads both inputs with the state MIM (one parameter, w_state) plus 90 fF of gate and wire load read from the core at tt.
     - sa_comp at every corner (kick_mv, delay_ns).
   * - CR-7
     - moderate
     - The sign twin's error reaches 18 to 49% during the transition (11 to 46% with the sign current from vu_ref).
     - mp_ref is driven from its own two-stage path (r1, r2), whose low phase overlaps that of s2, so one side of the pair always conducts and the tail stays below 1.01 V. The twin error is now 1.0, 2.2 and 1.1% at tt, slow_cold and fast_hot.
     - sign_vi prints twin_pct at every corner.
   * - CR-8
     - moderate
     - bias_gm measured against a 3 x 6 um resistor rather than R_B's segments.
     - R_B moved into chaos_core beside RS, and bias_gm reads it as the voltage on rb over the current in its eight 1.41 x 1.45 um segments, the segment that RS uses.
     - The bias_gm bench (gm_rb, rb_kohm), at the three corners and in make crossings.
   * - CR-9
     - moderate
     - The leaf cells were generated from a private device list and had no wires.
     - Every leaf cell is drawn in xschem with wires, pins and the reason for each size beside its device, and is the source of its netlist. integrator and chaos_core were drawn last with the circuit unchanged, and the generator and its device lists are gone.
     - xschem netlists every cell in make all. The drawn integrator and chaos_core netlists equal the generated ones line for line, the integrator and core_a benches read the same figures at tt, and LVS of the core layout matches the drawn schematic.
   * - DC-1
     - serious
     - a was 0.41, 0.48 and 0.26 at tt, slow_cold and fast_hot on the drawn core, below the 0.48 at which the ideal core has a bounded attractor, so its orbit was held by the copies' saturation.
     - The gm servo sets the rail, so gc R1 is 3 within 0.7% over the corners and crossings, and RS is 2.5 segments of the same resistor. The z block reads vs with two full units, so a = 2 gc RS, and core_a reads each weight as the current that a state step sends into z over the integrators' gain. At tt the weights read 0.75 to 0.82, but the units' curvature lifts them to 0.99 at 2 Vu at slow_cold and drops them to 0.48 at fast_hot.
     - gm_servo, gm_rs_spread, effective_a and weight_spread at the three corners. effective_a and weight_spread stand in signoff/pending.
   * - DC-2
     - serious
     - The sign path took 0.51 to 0.76 tau, a delay that no budget covered.
     - The sign cell is a full unit with a diode load, a second diode-loaded stage and two inverters into a current bridge, and it reads x above two lead resistors, which lead the capacitor's voltage. It reads 0.41 to 0.59 tau.
     - sign_delay at the three corners, with tau measured in the same deck. The row stands in signoff/pending.
   * - DC-3
     - serious
     - Only two of the three copies passed the stb inverter and diode, so the weights spread by 43 to 79%.
     - Every block is an integrating cell into its MIM, a middle cell, and a copy that reads the middle node, and the next block also reads that node, so the three paths are the same devices and every integrator is non-inverting.
     - weight_spread, copy_linearity and copy_saturation at the three corners. weight_spread and copy_linearity stand in signoff/pending.
   * - DC-4
     - serious
     - Delta spread from 0.89 to 1.20 over 16 mismatch samples, with 2 um2 steering sinks under a 24 um2 tail.
     - The sign current comes from a bridge of one PMOS tail (336 um2) and one NMOS tail (152 um2) with their bias in the cell, so Delta depends on the two tails alone.
     - sign_asymmetry_mismatch (16 samples at tt, mean and 3 sigma within 0.98 to 1.02).
   * - DC-5
     - serious
     - The model locked at fast_hot because one copy's saturation was fitted with vs free, and the sign was a first-order pole.
     - Not mended here. The model bench reads the rebuilt core's benches, but its fit was not redone for the new core.
     - model and agree benches; model_agreement and fault_model stand in signoff/pending.
   * - DC-6
     - moderate
     - Six of 16 sign_vi mismatch samples failed their -0.95 Is measure, while one sample's deck read Delta 0.991 when rerun alone.
     - Neither a second operating point nor the harness. The bench placed both 0.95 levels at 0.95 of the mean plateau, which the weaker side never reaches once Delta leaves about 0.9 to 1.1. A deck left by signoff reproduces its sample exactly when ngspice reads the kit's init file. The bench now reads each edge against its own plateau.
     - sign_vi with 16 samples at tt, where every sample measures.
   * - DC-7
     - moderate
     - A pending figure did not match the run it came from.
     - Every pending row is written from the run that made it and names it.
     - signoff/pending.
   * - DC-8
     - serious
     - A middle node that swings as far as the state runs its PMOS out of headroom at fast_hot.
     - The middle node swings half of the state (a full-unit load). At fast_hot the rail is 0.52 V above vm, and the middle cell's input PMOS still nears triode for a state 2 Vu below vm, so the weights there fall to 0.48 to 0.55.
     - copy_lin (copy_lin_pct, path_lin_pct) and core_a at the three corners. copy_linearity and weight_spread stand in signoff/pending.
   * - DC-9
     - serious
     - The unit's gm/gds of 27 to 37 gives a leak of 0.027 to 0.037, and the smallest cancel unit at the same L would give -0.06.
     - A cancel unit of 0.26 of a half unit reads each block's middle node, which swings half of the state, so it cancels about 0.065 of the block's gm.
     - integrator_leak at the three corners. It is met at tt and slow_cold and stands in signoff/pending for fast_hot.
   * - DC-10
     - serious
     - A middle cell loaded by a resistor to vm pushes its signal current into vm.
     - The middle cells' loads are units returned to the rails, and each block has a twin (a half unit reading the state into vm) against its copy's current into vs.
     - core_a (vm_error_pct) and vm_ripple. vm_ripple stands in signoff/pending.
   * - DC-11
     - serious
     - The pole at vs grows with RS, and a lead on z's MIM could oscillate at a second frequency.
     - RS fell to 2.5 segments, and every MIM has a lead resistor sized against its block's middle pole (z's also against vs). loop_lag compares the loop with ideal integrator chains, so the leads count, and reads the return ratio to 2 GHz above four times the scroll frequency.
     - loop_lag (lag_tau and loop_hf_db) at the three corners. loop_lag stands in signoff/pending.
   * - DC-12
     - serious
     - Three resistor-loaded stages of gain 3 take 0.73 ns, so a lead tied to the middle pole leaves 0.24 to 0.49 tau.
     - Two resistors in series with x's MIM, with the copy and middle cell on the tap and the sign on the top, as DC-2 says. The residual is 0.41 to 0.59 tau.
     - sign_delay at the three corners.
   * - DC-13
     - serious
     - A servo drive of 50 to 80 mV against a trip sigma of about 6 mV would spread gc by 10% at one sigma.
     - The servo drives a pair of half units about 92 mV either side of their trip, so the even-order term cancels, with L = 2 um references. Over 16 samples gc R1 still spreads by 10.3% at 3 sigma, since the two sense pairs' trips and the references' ratios each add about 2 to 3% at one sigma.
     - gm_servo_mismatch (16 samples at tt). The row stands in signoff/pending.
