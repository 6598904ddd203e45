# driftchaos

driftchaos is a continuous-time chaotic entropy source for SKY130 at 1.8 V. Three gm-C integrators and a sign cell realise the jerk system -X''' = a(X'' + X' + X - sgn X), a StrongARM comparator samples the sign of X at 10 MHz, and a small logic block delivers the raw bit with its valid strobe and a health alarm. The analog core never switches, and nothing in it is trimmed.

```
            +-------------------------------------------------+
  EN ------>| vu_ref: bandgap current reference (sign current)|--- nref, pref ---> chaos_core
            +-------------------------------------------------+
            +-------------------------------------------------+
  EN ------>| bias_cgm: beta multiplier on res_high_po R_B    |--- nbias, pbias ----+
            +-------------------------------------------------+                    |
            +-------------------------------------------------+                    |
            | vm_replica: gm servo, rail, replica and decap    |--- vgm, vm ------+ |
            +-------------------------------------------------+                  | |
            +--------------------------- chaos_core ----------------------+     | |
            |  vs -> [z block] -> mz -> [y block] -> my -> [x block] -> x  |<----+-+
            |   ^    copies from mz, my, mx and the sign current -> vs     |
            |   +-- RS --+   twins from z, y, x and the sign -> vm         |
            +-------------------------------------------|------------------+
  CLK ----------------------------> sa_comp (clock buffer, StrongARM, SR latch) <- x, vm -> RAW
  RST_N, EN, RAW --> trng_ctrl (enable synchroniser, warm-up, health tests, bit register) --> BIT, BIT_VALID, ALARM
```

## How it works

Each of the three states is held by an integrator block. Its integrating cell, two LVT inverter units on the regulated rail vgm, charges a grounded MIM capacitor through a pair of lead resistors. A middle cell, a half unit into a diode-connected full unit, turns the state into half of its inverse on the block's middle node, and that node feeds both the next block's integrating cell and the block's copy into the summing node vs. So every block is non-inverting, the three states reach vs through the same devices, and the z block integrates vs itself. A twin of each copy (a half unit reading the state) returns the opposite current into vm, and the sign cell sends -Is sgn x into vs and its twin into vm. The current in RS returns to vm and meets the twins there, so vm needs no buffer amplifier.

| State | Integrating cell reads | Copy into vs | Twin into vm |
|---|---|---|---|
| z | vs | +gc z, from z's middle node | -gc z, from z |
| y | z's middle node | +gc y, from y's middle node | -gc y, from y |
| x | y's middle node | +gc x, from x's middle node | -gc x, from x |
| sign | x | -Is sgn x | +Is sgn x |

With C dz/dt = -2 gc (vs - vm), C dy/dt = 2 gc z and C dx/dt = 2 gc y, the node x obeys the jerk equation with tau = C/(2 gc), a = 2 gc RS and Vu = Is/gc. The lead resistors put a zero at R C into each state, against the pole of its middle node (and, on z, of vs). The sign cell reads x above both of x's lead resistors, so it sees the state a little early. The comparator compares x with vm.

vm_replica sets vgm with a gm servo. A pair of half units held about 92 mV either side of their trip by a res_high_po string must deliver three times the string's current, so gc R1 holds within 0.7% at every corner and crossing, and RS (2.5 segments of the same resistor) gives a = 2 gc RS whatever the process. vm is the trip of a full unit beside the servo, decoupled by a MIM. The sign cell is the full unit on vgm followed by an inverter chain that steers a current bridge, one PMOS and one NMOS tail mirrored from vu_ref, so Delta depends on the two tails alone.

vu_ref is a current-mode bandgap reference on the kit's vertical PNP and res_high_po segments, whose unit current times one RS segment holds within 1.2% of its tt value at the three corners (`signoff sim signoff/driftchaos.toml vu_ref`, schematic). It sets the sign current, so that Vu = Is/gc follows gc and not the bias current.

The layout in layout/chaos_core.tcl (`make layout`) is still that of the previous core, and it has not been redrawn for the rebuilt one. Until it is, every bench simulates chaos_core from its schematic, and signoff/chaos_core.toml's LVS of that layout against the new schematic stands in signoff/pending.

![Layout of the previous chaos_core](doc/plots/chaos_core_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| EN | in | enable; low turns the bias, rail and core off and clears the warm-up |
| RST_N | in | asynchronous reset of the logic, active low |
| CLK | in | 10 MHz sampling clock; the comparator decides on the rising edge |
| BIT | out | raw bit, changes on the falling edge after its decision |
| BIT_VALID | out | high from 16 clocks after the later of reset release and the synchronised rise of EN; low in reset, while EN is low and while ALARM is set |
| ALARM | out | health alarm, sticky until reset: raised by the repetition-count or the adaptive-proportion test |

## Results

The table below holds every row of the specification and of the project's own budgets at each corner, with its source, and doc/datasheet.md holds the same table with the rest of the datasheet. Both are written by tools/results_table.py from the values of the runs that it names. A row that is missed stands in signoff/pending with its reason. The design notes give the detail of the model, agree, logic and flow benches, and doc/noise.md that of the noise estimate.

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

The rebuilt core meets its gm, tau and sign rows, but its orbit keeps to the lower scroll at tt and fast_hot and settles on an equilibrium at slow_cold, so the chaos rows miss; the design notes (Whole circuit on the rebuilt core) give the causes and the attempts. The model's lag-1 figures are small at tt and fast_hot only because the fitted model keeps to one scroll there. A bit counts in function only while X keeps crossing vm (at least 10 times each way in the window), so a parked core reads 0. The attractor and spectrum of x below are of the previous, extracted core (`make plots`), and have not been redrawn for the rebuilt one.

![Attractor of x at tt](doc/plots/chaos_attractor.png)
![Spectrum of x at tt](doc/plots/chaos_spectrum.png)

## Setting up and running

The project needs the tools of the machine image: ngspice 45, xschem, Icarus Verilog 13, Verilator (the model), Yosys and OpenROAD with the stock ORFS flow under `$FLOW_HOME` (the logic's flow), Magic, Netgen and KLayout (the core's layout), the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The Python packages (numpy, scipy, matplotlib and pytest) are listed in requirements.txt. Make installs them into a venv of the project's own, build/venv, the first time a target needs them, just as the CI entry does, and reuses it after that. `make venv` makes it alone.

### The main job

    make chaos-typical

This builds the netlists and the logic, then simulates the whole circuit (the chaos bench) for 23.3 us at tt. That is one ngspice run of about 4 to 5 minutes of CPU on one thread, and it prints nothing until it ends. It then prints the figures of the run and writes the attractor and spectrum plots to build/plots. A figure that misses its row is still printed and plotted, and the target then fails. `make plots` does the same run and also copies the two plots into doc/plots, where this README shows them.

### One bench at one corner

While we work on a block, we run its bench alone at one corner:

    signoff sim signoff/driftchaos.toml vm_start --corner tt

Any name of a `[[bench]]` entry in signoff/driftchaos.toml can take the place of vm_start. The command prints every figure of the bench and the rows that they meet or miss, and leaves the deck, the log and the raw file in build/signoff/driftchaos.sim.vm_start/. Post steps run as `python3` from PATH and need numpy, so put the venv first (`PATH=$PWD/build/venv/bin:$PATH`) where the system Python lacks it. Mismatch rows run at tt with fixed seeds, and `--samples 0` leaves them out.

### Corners

Every row holds at all three corners of the specification, unless the row names fewer (power and function_typical are judged at tt only).

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | nominal |
| slow_cold | ss | 1.71 V | -20 C | high |
| fast_hot | ff | 1.89 V | 85 C | low |

### Terms

- **Vu** is the unit of X. The normalised equation has its equilibria at X = +1 and -1, which lie Vu = Is/gc (about 100 mV) above and below vm in the circuit.
- A **scroll** is one lobe of the attractor, where X circles one equilibrium before it jumps to the other. A core that keeps to one scroll never crosses vm, so every bit it gives is the same.
- The **line share** is the largest line of the Hann-windowed spectrum of X minus vm over the 20 us window (the peak bin and two bins either side), as a share of all its AC power. A periodic orbit reads close to 100%, while chaos reads a few percent.
- The **centroid** is the power-weighted mean frequency of the same spectrum.

### Tests

    make test

This installs the Python packages into build/venv when they are missing, builds everything from source, runs the Python and logic tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending. The Python tests alone take about 20 seconds (`build/venv/bin/python -m pytest -q tests`). The clean-clone run of `.ci/run` on commit 36ce12f took 42 minutes on 8 cores and 246 CPU minutes (user and system time of the whole run), over the 30 minutes and about 150 CPU minutes that CI aims at. Its longest bench was rail_starts, about 17 minutes of one thread at fast_hot and 16 at tt, then the model bench at 12 to 13 minutes a corner. The last line of `signoff run` decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols, drawn by hand and edited in xschem. Each is the source of its netlist (`make netlist`, into build/xschem) |
| spice/ | the levels above the leaf cells, and the co-simulation wrapper of the logic |
| rtl/ | SystemVerilog logic |
| benches/ | ngspice decks and their Python post steps |
| driftchaos/ | measurement code (waveform reader, spectrum, bits, crossings, power, the ideal equation) |
| tests/ | Python and logic tests, test inputs in tests/cases, planted faults in tests/faults |
| layout/ | the Magic script that draws chaos_core, and the script of its picture |
| crossings/ | the configuration of the corner crossings, run outside CI by `make crossings`, which writes doc/crossings.md |
| signoff/ | the sign-off configurations (driftchaos.toml for the whole design, chaos_core.toml for the drawn core), the locked limits and the pending list |
| doc/ | design review, design notes, the corner-crossings table and plots |
