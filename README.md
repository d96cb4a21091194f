# Cierzo-Sinh

Cierzo-Sinh is a four-quadrant current multiplier with a frequency output, drawing a few hundred nanowatts on SKY130, for the always-on hub of a sensor chip. It multiplies a sensor current Iin1 by a reference carrier Iin2 of up to eight times its own 1 nA bias, and turns the product Iout = (k/Io)·Iin1·Iin2, with k = 0.125 and Io = 1 nA, into a shift of a relaxation oscillator's frequency. At (±6 nA)·(±6 nA) the product is ±4.5 nA on a 20 nA charging current, a shift of ±22.5 %.

The multiplier is class AB throughout. Three identical sinh transconductors in weak inversion (Go, GA, GB) form a current amplifier, and a class-AB current splitter built on the same cell biases GA and GB from Iin2, so no branch is bounded by the bias current. A signed trim DAC and a steer cell let a calibration engine null the output offset at power-up, by comparing oscillator counts with the product steered to a matched dump node and to the ramp.

## Block diagram

```
                 ibias (1 nA)
                      |
                 +----v----+  io_amp, io_split, vref, i_dac, i_cmp, i_steer    i_osc (20 nA)
                 |  bias   |-------------------------------------------------------+
                 +---------+                                                       |
 iin2 --->+----------+ ia, ib +-----------------+ outp, outn +-------+   vc        v      fout
          | splitter |------->| amp: Go, GA, GB |-----+----->| steer |-------->+-----+------->
          +----------+        +-----------------+     |      +---^---+         | osc |
 iin1 -------------------------> in1                  |          | steer       +-----+
                              +----------+ outp, outn |          |
                              | trim_dac |------------+      (calibration logic,
                              +----^-----+                    not built yet)
                                   +---- trim[5:0] ----------+
```

| Block | File | Function |
|---|---|---|
| bias | ip/bias.spice | cascode PMOS mirror from the 1 nA input, with start-up; 1 nA copies, the 20 nA charging current, the DAC reference, the comparator's starving current and vref |
| amp | ip/amp.spice | Go, GA and GB, three instances of one flipped-follower sinh cell; outp carries the sourced and outn the sunk part of the product |
| splitter | ip/splitter.spice | the sinh cell in feedback with a unity cascode mirror and k = 0.125 mirrors of eight unit devices, giving IA and IB |
| trim_dac | ip/trim_dac.spice | sign and magnitude, 31 unit cells of 0.05 nA each decoded on their own, steered and never switched off |
| steer | ip/steer.spice | PMOS and NMOS cascode switch pairs that send outp and outn to vc or to a dump node held near the ramp's mean |
| osc | ip/osc.spice | MIM ramp capacitor, starved comparator with a regenerative stage, fixed-width reset to a held floor, toggle output |
| core | ip/core.spice | bias, amp and splitter; the input loop (Go onto in1) and the splitter loop close here |
| cierzo | ip/cierzo.spice | the whole analog IP |

## Results

Every figure below comes from one run of .ci/run (`make test`, whose `signoff run signoff/cierzo.toml` took 48 minutes on 8 cores) in a clean clone of commit 47916b3, on 2026-12-23. All are from the schematic, with junction areas and estimated wire loads. Nothing is drawn or extracted yet, so the rows that the specification judges on the extracted core (gain, THD, phase margin) are met here on the schematic only. The verdict of that run is SIGNOFF OPEN: every failed row is on signoff/pending.

| Row | Limit | Typical | Worst over corners | Met |
|---|---|---|---|---|
| function_tt: shift error at (±6 nA)·(±6 nA) | ≤ 15 % at typical | 8.2 % | | yes |
| function | ≤ 15 % every corner | 8.2 % | 11.6 % (slow_cold) | yes |
| gain | 0.1125 to 0.1375 per nA | 0.1250 | 0.1232 (fast_hot) | yes, schematic |
| thd_tt | ≤ -30 dB at typical | -29.5 dB | | no |
| thd | ≤ -26 dB every corner | -29.5 dB | -28.8 dB (fast_hot) | yes, schematic |
| thd_8na (stretch) | ≤ -30 dB | -29.1 dB | not measured at slow_cold | no |
| offset_raw | ≤ 1.55 nA, 20 seeds | 0.058 and 0.28 nA in the 2 seeds that ran | 54 of 60 seeds stop oscillating | no |
| offset_cal, cal_time, model_gain, jitter | | the model is not built | | no |
| pm_splitter | ≥ 45° | 68.6° | 67.8° (slow_cold, -8 nA) | yes, schematic |
| pm_input | ≥ 45° | 68.6° | 66.9° (slow_cold, -8 nA) | yes, schematic |
| startup | ≤ 100 us | 69.3 us | not measured at slow_cold | no |
| power | ≤ 360 nW at typical | 211 nW | | yes |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | the calibration logic is not built | | no |

The project's own rows, which hold the plan's rules for single blocks:

| Row | Limit | Typical | Worst over corners | Met |
|---|---|---|---|---|
| window_noise: two 16-period windows, 3 sigma | ≤ 0.028 nA | 0.054 nA | 0.061 nA (fast_hot) | no |
| osc_period | 8 to 13 us | 10.07 us | 10.13 us (slow_cold) | yes |
| osc_fixed_time | ≤ 3 % | 5.9 % | 7.7 % (slow_cold) | no |
| osc_slow_edges | ≤ 30 ns | 9.0 ns | 20.9 ns (fast_hot) | yes |
| osc_ramp_bottom | ≥ 0.25 V | 0.58 V | 0.53 V (fast_hot) | yes |
| steer_cap | ≤ 0.1 fF | 0.060 fF | 0.084 fF (fast_hot) | yes |
| dac_sign | 1 | 1 | 1 | yes |

At typical the four shifts read +20.7 %, -21.3 %, -20.8 % and +21.2 % for ±22.5 %; the oscillator's fixed time compresses them. The planted fault (tests/faults/k_mirror_two_units.patch) fails function_tt, as it must.

## Use

`make demo` installs the Python packages and runs the whole circuit at the typical corner, printing the four frequency shifts. `make test` runs the pytest suite, then `signoff run` on each configuration in signoff/, then prints signoff/pending, as CI does (.ci/run). `make gmid` writes the gm/ID tables for nfet_01v8, nfet_01v8_lvt and pfet_01v8 at tt, ss and ff under build/gmid/, from which the devices were sized.

The project needs `signoff`, the sign-off command installed on this machine, along with ngspice and the SKY130 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which holds every row not yet met and every part of the specification not yet built.

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a file, plus core.spice and cierzo.spice |
| bench/ | ngspice decks, one for each row, and block benches (osc, steer, dac, noise) |
| cierzo/ | gm/ID sweeps, period and THD measurement, the benches' post scripts, window noise |
| signoff/ | cierzo.toml, the locked limits copy, pending |
| tests/ | pytest; tests/cases/ own inputs, tests/faults/ planted faults |
| doc/ | design review table, design failure notes |

## Benches

Every bench feeds the signal inputs as current sources with 100 G in parallel with 0.5 pF, ibias as a 1 nA source under an NMOS cascode, and logic inputs through 1 k with 1 ns edges. The whole-circuit benches (func, thd, offset, startup, power) share bench/whole.spice, which loads fout with a sky130_fd_sc_hd__dfxtp_1 and holds steer at vc and trim at 0, the calibration logic's reset state. Each function point is its own transient from its own operating point, and its shift is taken over the last 8 periods. THD is fitted by least squares to 1/T of each period placed at its midpoint (cierzo/measure.py). The startup bench counts from the end of a 10 us supply ramp to the end of the third of three consecutive full periods, each within a factor of 1.5 of a settled run's period; shorter cycles are printed as short_cycles. The noise bench takes the charging current's spectrum from .noise, because ngspice devices are silent in transient, and integrates it over the difference of two 16-period windows 17 periods apart.

Every simulation runs with chgtol = 1e-17 C and abstol = 1e-15 A, because the default charge tolerance exceeds the charge on the oscillator's small nodes, and with gear integration, because trapezoidal integration stopped the slow_cold transients (doc/failures/).
