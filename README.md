# driftchaos

driftchaos is a continuous-time chaotic entropy source for SKY130 at 1.8 V. Three gm-C integrators and one CMOS inverter realise the jerk system -X''' = a(X'' + X' + X - sgn X), a StrongARM comparator samples the sign of X at 10 MHz, and a small logic block delivers the raw bit with its valid strobe and a health alarm. The analog core never switches, and nothing in it is trimmed.

```
            +-------------------------------------------------+
  EN ------>| vu_ref: bandgap current reference (sign current)|--- nref, pref ---> chaos_core
            +-------------------------------------------------+
            +-------------------------------------------------+
  EN ------>| bias_cgm: beta multiplier on res_high_po R_B    |--- nbias, pbias ----+
            +-------------------------------------------------+                    |
            +-------------------------------------------------+                    |
            | vm_replica: replica unit, rail loop, vm decap    |--- vgm, vm ------+ |
            +-------------------------------------------------+                  | |
            +--------------------------- chaos_core ----------------------+     | |
            |  vs -> [int z] -> z -> [int y] -> y -> [int x] -> x          |<----+-+
            |   ^        copies of z, y, x and the sign current -> vs       |
            |   +-- RS --+   twins of the same currents -> vm             |
            +-------------------------------------------|------------------+
  CLK ----------------------------> sa_comp (clock buffer, StrongARM, SR latch) <- x, vm -> RAW
  RST_N, EN, RAW --> trng_ctrl (enable synchroniser, warm-up, health tests, bit register) --> BIT, BIT_VALID, ALARM
```

## How it works

Every integrator is an LVT inverter (the unit) on the regulated rail vgm, charging a grounded MIM capacitor. The units are inverting, so the states alternate in sign along the chain, and the copies that feed the summing node vs are taken from the state or from its inverse (stb, made by a half-size inverter into a diode of equal size) so that the loop realises the jerk equation. Every current that enters vs has an equal and opposite twin that enters vm. The current in RS returns to vm and meets the twins there, so vm needs no buffer amplifier. RS is three segments of the same res_high_po as the bias resistor R_B, which has eight, so a = gc RS is set by a ratio of two resistors. This complementary current return is the technique that sets the design apart.

chaos_core is drawn in Magic by layout/chaos_core.tcl (`make layout`). RS and R_B share one resistor array with a dummy at each end, each state cap is four 16 um MIM units in a common-centroid array ringed by dummies, and the units of each integrator are mirrored about the integrating unit. The core measures 154.8 x 151.6 um. Every bench that loads chaos_core, the chaos bench among them, simulates the netlist that signoff extracts from that layout (capacitance only), and signoff/chaos_core.toml checks its DRC, LVS and one row of its own. The other blocks are simulated from their schematics.

![Layout of chaos_core](doc/plots/chaos_core_layout.png)

| State | Integrator input | Copy into vs | Twin into vm |
|---|---|---|---|
| z | vs | +gc z, from zb | -gc z, from z |
| y | z | -gc y, from y | +gc y, from yb |
| x | y | +gc x, from xb | -gc x, from x |
| sign | x | -Is sgn x | +Is sgn x |

With C dz/dt = -gm vs, C dy/dt = -gm z and C dx/dt = -gm y, the node x obeys the jerk equation with tau = C/gm, a = gc RS and Vu = Is/gc. The comparator compares x with vm.

vu_ref is a current-mode bandgap reference on the kit's vertical PNP and res_high_po segments, whose unit current times one RS segment holds within 1.2% of its tt value at the three corners (`signoff sim signoff/driftchaos.toml vu_ref`, schematic) and at six more corners and crossings run with the same deck outside signoff. It sets the sign current, so that Vu = Is/gc no longer grows with the bias current at fast_hot, where the core had locked onto one scroll before.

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

The table below holds every row of the specification and of the project's own budgets at each corner, with its source, and doc/datasheet.md holds the same table with the rest of the datasheet. Both are written by tools/results_table.py from the values of the runs that it names. A row that is missed stands in signoff/pending with its reason. The model, agree, noise, logic and flow figures come from those benches run alone, and the design notes give their detail.

<!-- results: begin -->
<!-- results: end -->

The bit counts in function only while X keeps crossing vm (at least 10 times each way in the window), so a core parked on one scroll reads 0. The attractor and spectrum of x at tt below come from `make plots` (chaos bench, tt, the 3 to 23 us window, chaos_core extracted).

![Attractor of x at tt](doc/plots/chaos_attractor.png)
![Spectrum of x at tt](doc/plots/chaos_spectrum.png)

## Setting up and running

The project needs the tools of the machine image: ngspice 45, xschem, Icarus Verilog 13, Verilator (the model), Yosys and OpenROAD with the stock ORFS flow under `$FLOW_HOME` (the logic's flow), Magic, Netgen and KLayout (the core's layout), the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The Python packages (numpy, scipy, matplotlib and pytest) are listed in requirements.txt. Make installs them into a venv of the project's own, build/venv, the first time a target needs them, just as the CI entry does, and reuses it after that. `make venv` makes it alone.

### The main job

    make chaos-typical

This builds the netlists and the logic, then simulates the whole circuit (the chaos bench) for 23.3 us at tt. That is one ngspice run of about 3 minutes of CPU on one thread, and it prints nothing until it ends. It then prints the figures of the run and writes the attractor and spectrum plots to build/plots. A figure that misses its row is still printed and plotted, and the target then fails. `make plots` does the same run and also copies the two plots into doc/plots, where this README shows them.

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

This installs the Python packages into build/venv when they are missing, builds everything from source, runs the Python and logic tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending. The Python tests alone take about 10 seconds (`build/venv/bin/python -m pytest -q tests`). The last line of `signoff run` decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending.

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
