# driftchaos datasheet

driftchaos is a raw entropy source for SKY130 at 1.8 V. A continuous-time jerk oscillator, -X''' = a(X'' + X' + X - sgn X), runs chaotically in three gm-C integrators and one CMOS inverter, a StrongARM comparator samples the sign of X at 10 MHz, and a small logic block hands out the raw bit with a valid strobe and a health alarm. It runs from -20 to 85 C and 1.71 to 1.89 V with no trim. The analog core never switches.

The bits are raw. They carry the bias and correlation of the physical source, and a conditioner must follow before they are used as keys.

## Block diagram

```
  EN --> vu_ref (bandgap sign current) ----------- nref, pref --+
  EN --> bias_cgm (beta multiplier on R_B) -- nbias, pbias --+  |
         vm_replica (replica unit, rail loop, vm) -- vgm, vm |  |
                                                  |          |  |
         chaos_core: vs -> [int z] -> [int y] -> [int x] -> x, vm
                     copies of z, y, x and the sign current return to vs through RS,
                     their twins to vm
  CLK --> sa_comp (StrongARM, SR latch) <-- x, vm  --> RAW
  RST_N, EN, RAW --> trng_ctrl with trng_health --> BIT, BIT_VALID, ALARM
```

How each block works is in the README. The jerk parameters are a = gc RS (a ratio of two res_high_po arrays), tau = C/gm and Vu = Is/gc (about 100 mV), and the bit is the sign of X - vm.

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

Every row of the specification and of the project's own budgets is below, at each corner, with its source. "chaos_core extracted" means that the core was simulated from its Magic layout with capacitance extracted, and the other blocks from their schematics. A row that is missed stands in signoff/pending with its reason, and the open items at the end summarise them.

<!-- results: begin -->
<!-- results: end -->

NOISE_SECTION

## Power and area

POWER_AREA_SECTION

## Curves

![Attractor of x at tt](plots/chaos_attractor.png)
![Spectrum of x at tt](plots/chaos_spectrum.png)
![Ones fraction and lag-1 over the corners](plots/corners.png)
![Layout of chaos_core](plots/chaos_core_layout.png)

The attractor and spectrum come from `make plots` (chaos bench at tt). The corner plot is written by tools/corner_plot.py from the same run as the results table, and the layout picture by `make layout-plot`.

OPEN_SECTION
