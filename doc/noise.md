# Noise estimate of the core

ngspice's devices make no noise in a transient run, so the noise that starts and feeds the chaos is taken from a `.noise` run of chaos_core at its two equilibria. Every figure here is an estimate from the linearised circuit, not a measurement of the running core.

## How it is run

The bench is benches/noise.sp with its post step benches/noise_post.py (signoff bench `noise`). The core sits on its own bias, rail and vu_ref, as in core_a. z and y are held at vm and x at one Vu either side of vm, each by a DC source through a noiseless 1 ohm sense resistor. Vu is found first, as in core_a, as the x at which vs returns to vm. The equilibria are unstable, so we open the loop at the states rather than let the linear loop ring. The noise current in each sense resistor is then what that state equation receives, and the noise at vs against vm is what the copies, the sign current and RS leave on the summing node. The band is 1 MHz to 200 MHz. The sparse solver is named in the deck, because KLU breaks `.noise`.

A one-resistor deck first checked that res_high_po makes noise in `.noise`. One W = 1.41 um, L = 1.45 um segment (612 ohm at tt) read 3.18 nV/rtHz, which is the 4kTR of 612 ohm, at 1 MHz and at 10 MHz alike.

The post step turns the spectra into these figures, each for the worse of the two equilibria:

| Figure | Meaning |
|---|---|
| vs_noise_uv | rms of vs minus vm over the band, states held |
| z_noise_uv, y_noise_uv, x_noise_uv | rms of each state node over the band, from its own unit's noise current on the node's admittance, the other two states held |
| z_seed, y_seed, x_seed | noise per state equation in normalised units: the band's mean current density over gm Vu, divided by the root of tau = C/gm (one-sided, in Vu times root tau) |
| growth_tau | ln(Vu / x noise) / 0.0497, the tau needed for the x noise to grow to one Vu at a = 0.8 |
| growth_tau_fit | the same at the growth rate of s^3 + a s^2 + a s + a with the mean of the weights a_z, a_y, a_x read at that equilibrium |

The z noise contains the noise at vs, since vs drives the z unit. The model therefore adds the seeds at its state equations and no separate noise at vs. The node rms figures are dominated by the low edge of the band, where each held node's noise current meets only its capacitance and the unit's output conductance, so they scale with the band chosen. The seeds do not depend on it.

## Results

Extracted chaos_core, schematic bias, rail and reference, run with
`signoff sim signoff/driftchaos.toml noise --corner tt,slow_cold,fast_hot -j 2 --samples 0 --out build/noise_sim`.

| Corner | vs (uV) | z (uV) | y (uV) | x (uV) | z seed | y seed | x seed | a fit | growth (tau), a = 0.8 | growth (tau), a fit |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 451 | 655 | 1937 | 1999 | 0.0085 | 0.0057 | 0.0056 | 0.536 to 0.547 | 78.5 | 35.0 |
| slow_cold | 396 | 571 | 1262 | 1350 | 0.0056 | 0.0035 | 0.0033 | 0.484 to 0.486 | 88.7 | 35.9 |
| fast_hot | 424 | 659 | 2266 | 2276 | 0.0094 | 0.0071 | 0.0071 | 0.525 to 0.542 | 75.7 | 32.9 |

At tt the x noise is about 2% of Vu, and the x node's tau reads 3.4 to 3.5 ns. The noise at vs is larger at the lower equilibrium (451 uV against 264 uV at tt) at every corner. The fitted a here is the mean of three weights at one Vu, so it sits above core_a's a_eff, which is the weight farthest from the budget's band. Its growth rate (0.109 to 0.123 per tau) is more than twice that at a = 0.8, since the linearised core grows faster as a falls.

## Use in the model

The model bench runs this deck inside its own run at the corner, reads the spectra with the same post step, and kicks each state equation of the model with the seed of the worse equilibrium. A seed is a one-sided density, so the Gaussian kick per root tau is the seed over the square root of two (0.0060, 0.0040 and 0.0040 Vu on z, y and x at tt). The bench prints a note that these are estimates from `.noise`. The design notes give the rest of the fit.

