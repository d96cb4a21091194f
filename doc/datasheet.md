# Cierzo-Sinh datasheet

Cierzo-Sinh is a four-quadrant current multiplier with a frequency output for the always-on hub of a sensor chip on SKY130. It multiplies a sensor current Iin1 by a reference carrier Iin2 and adds the product Iout = (k/Io)·Iin1·Iin2, with k = 0.125 and Io = 1 nA, to the 20 nA that charges the timing capacitor of a relaxation oscillator. The oscillator runs near 100 kHz, and its frequency moves by Iout/20 nA, so (±6 nA)·(±6 nA) gives a shift of ±22.5 %. The multiplier is class AB, built from three sinh transconductors in weak inversion and a class-AB current splitter, so inputs up to eight times the 1 nA bias do not clip. At every power-up a calibration engine in SystemVerilog nulls the output offset with a signed 6-bit current DAC.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | bias | 1 nA reference current drawn out of the pin by an external sink |
| iin1 | analog input | sensor current, ±8 nA |
| iin2 | analog input | carrier current, ±8 nA |
| clk | digital input | 10 MHz calibration clock |
| rst_n | digital input | active-low reset; calibration starts at its release, and released at the end of a supply ramp it leaves more than 0.1 nA of offset (fails, see Calibration) |
| fout | digital output | toggles once per oscillator period |
| done | digital output | asserted when calibration has ended with its code held |
| err | digital output | asserted when fout stopped during calibration |

The analog IP (ip/cierzo.spice) and the calibration logic (rtl/cal.sv) are joined by steer and trim[5:0], which do not leave the IP.

## Operating conditions

| Parameter | Condition |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Bias | 1 nA into a sink of at least 1 G output resistance with at most 0.5 pF on the pin |
| Signal sources | at least 100 G in parallel with 0.5 pF on each input, the source model of every figure below |
| fout load | one sky130_fd_sc_hd flip-flop input |
| Clock | 10 MHz, 1 ns edges |

A source of lower resistance takes current from an input node that sits near vref and adds it to the signal, which no calibration at zero input removes. A source capacitance above 0.5 pF adds to the core's own capacitance on in1 and raises the third harmonic. Below 0.5 pF the input loop, in which Go drives in1, loses phase margin, because in1 carries little capacitance of its own and the loop takes its margin from the source's 0.5 pF. With no source capacitance the loop can oscillate at Iin1 = −8 nA (fails).

## Function

The oscillator's period is T = (C·ΔV + I·t_fixed)/I, where I is the 20 nA charging current plus the product. fout toggles at the end of every period, so each fout edge marks one period. With steer high the product and the trim DAC's current reach the ramp node vc. With steer low they go to a dump node held near the ramp's mean, and vc is charged by the 20 nA alone.

The trim DAC adds a signed current of 0.05 nA a step into vc. trim[5] low adds current and trim[5] high takes it out, with trim[4:0] as the magnitude, so codes run from −31 to +31 (±1.55 nA).

## Calibration

After rst_n is released, the logic holds steer high and trim at 0 for 1500 clocks (150 us). It then counts windows of 16 oscillator periods on both clock edges (20 M counts/s, 2560 to 4160 counts a window), each after one settling period in which the new state takes effect.

| Window | steer | trim | Decision |
|---|---|---|---|
| reference | low | 0 | N_ref |
| sign | high | 0 | negative trim when N_0 ≤ N_ref |
| bit 4 to bit 0 | high | sign and the magnitude so far with the bit under test set | the bit stays while 800·(N_t − N_ref) ≤ N_ref for a negative trim, or 800·(N_ref − N_t) ≤ N_ref for a positive one |

The rule keeps a bit while the trim has not overshot by half a step, so the search rounds to the nearest code. At the end of the last window, trim holds the final code, steer returns high and done is asserted. Calibration takes 1500 clocks and seven windows of 17 periods, about 1.4 ms at a 10 us period.

If no fout edge arrives within 4096 clocks while a window is being counted, err is asserted, steer goes high, trim returns to 0 and done stays low until the next reset. A reset at any time returns the logic to its reset state (steer high, trim 0, done and err low) and the calibration starts again at its release.

After a supply ramp the bias is still settling when the 150 us wait ends, so the oscillator's period drifts during the search (offset_settling). A calibration started by releasing rst_n at the end of the ramp therefore leaves more than the 0.1 nA of offset_cal (fails).

## Results

Every figure names its source: the whole circuit on transistors, the extracted core (bias, amp and splitter drawn and extracted with capacitance only, the trim DAC, steer cell and oscillator as schematics with junction areas and estimated wire loads), the model with parameters from transistor simulations at the same corner and seed, the RTL, or the routed netlist.

<!-- results table: generated by make datasheet (cierzo/datasheet.py), do not edit -->

Values from the clean-clone CI run of commit 9e55123 (signoff run signoff/cierzo.toml); a range spans the mismatch seeds, and for a row judged at 3 sigma it is the mean less and plus 3 sigma.

| Row | Unit | Typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| cal_time | ms | 1.335 | 1.325 | 1.34 | model, parameters from extracted core and schematic blocks |
| flow_hold | ns | 0.0979 |  |  | routed netlist, OpenROAD |
| flow_route |  | 0 |  |  | routed netlist, OpenROAD |
| flow_setup | ns | 18.25 |  |  | routed netlist, OpenROAD |
| function | % | 9.009 | 13.54 | 1.922 | whole circuit, extracted core |
| function_tt | % | 9.009 |  |  | whole circuit, extracted core |
| gain | per nA | 0.1249 | 0.1253 | 0.1241 | extracted core |
| jitter | % | 0.1396 | 0.1345 | 0.1486 | model, estimate from .noise |
| logic_bench |  | 0 |  |  | RTL, Icarus |
| logic_reset |  | 0 |  |  | RTL, Icarus |
| model_gain | % | 0.4167 | 0.3236 | 0.8282 | model against extracted core |
| offset_cal | nA | 0.0006209 to 0.0638 (14 of 20 seeds ran) | 0.001185 to 0.06035 (16 of 20 seeds ran) | 0.0003881 to 0.05271 (13 of 20 seeds ran) | model, parameters from extracted core and schematic blocks |
| offset_raw | nA | 0.001703 to 0.05024 | 0.003275 to 0.04921 | 0.0001817 to 0.05182 | DC, extracted core, schematic DAC and steer |
| pm_input | deg | 53.01 to 76.84 | 50.27 to 76.86 | 55.89 to 77.71 | extracted core |
| pm_splitter | deg | 57.97 to 74.95 | 54.73 to 74.78 | 57.45 to 74.82 | extracted core |
| power | nW | 210.5 |  |  | whole circuit, extracted core |
| startup | us | 71.68 | 72.49 | 78.61 | whole circuit, extracted core; end of the 10 us ramp to the end of the third period within a factor of 1.5 of the settled period, which settles later (offset_settling) |
| thd | dB | -33.41 | -33.78 | -33 | whole circuit, extracted core |
| thd_8na | dB | -32.8 | -31.42 | -32.98 | whole circuit, extracted core |
| thd_tt | dB | -33.41 |  |  | whole circuit, extracted core |
| bias_startup_10us | us | 77.33 | 93.47 | 84.6 | extracted core, 1 nA sink under an NMOS cascode with 0.5 pF below the cascode (project row); with 0.5 pF on the pin itself the charging current settles more than 150 us after the ramp (fails) |
| bias_startup_1ms | us | 59.5 | 57.5 | 61.5 | extracted core, 1 nA sink under an NMOS cascode with 0.5 pF below the cascode (project row) |
| dac_carry_step | nA | -0.05117 to 0.04261 |  |  | dac bench, schematic, 20 seeds (project row) |
| dac_settling | nA | 0.00296 | 0.00124 | 0.003908 | dac bench, schematic (project row) |
| dac_sign |  | 1 | 1 | 1 | dac bench, schematic (project row) |
| osc_fixed_time | % | 5.947 | 7.654 | -2.2 | osc bench, schematic (project row) |
| osc_period | us | 10.07 | 10.13 | 10.09 | osc bench, schematic (project row) |
| osc_ramp_bottom | V | 0.5824 | 0.6172 | 0.5322 | osc bench, schematic (project row) |
| osc_slow_edges | ns | 9.003 | 13.64 | 20.9 | osc bench, schematic (project row) |
| startup_slow | us |  | not measured | not measured | whole circuit, extracted core (project row) |
| steer_cap | fF | 0.05991 | 0.02191 | 0.08369 | steer bench, schematic (project row) |
| thd_core | dB | -33.78 | -34.03 | -33.1 | extracted core (project row) |
| window_noise | nA | 0.0527 | 0.04878 | 0.05875 | extracted bias, estimate from .noise (project row) |
| window_noise_last | nA | 0.06254 | 0.05936 | 0.06752 | extracted bias, estimate from .noise (project row) |

<!-- end of results table -->

## Calibration logic

rtl/cal.sv is synthesised and placed and routed by the stock OpenROAD flow on sky130hd (flow/run.sh) with a 100 ns clock, 0.5 ns of setup and 0.1 ns of hold uncertainty, a 5 % derate, and input and output budgets of 30 ns. The flow times a slow (ss, 1.60 V, −40 C) and a fast (ff, 1.95 V, −40 C) library, the kit's nearest outside the operating range. Synthesis gives 859 cells (7,849 um², 86 flip-flops, two of them on the falling clock edge), and the routed block has 1,031 cells, taps and repair buffers included, on a 150 um by 150 um die (flow bench, `signoff sim` in the working tree before commit 30376a6). In the clean-clone CI run of commit 9e55123 the routed block has a worst setup slack of 18.25 ns and a worst hold slack of 0.098 ns over both corners, where the flow's hold margin is 0.1 ns, and no routing violation.

## Calibration against the transistors

One calibration of rtl/cal.sv in Icarus, through ngspice's d_cosim, against the whole circuit at typical was run by `make cosim` on the sources of commit 30376a6, with a 0.6 nA source injected into the product path. It started from the operating point at 1.8 V and released rst_n at 20 us.

| Figure | Value |
|---|---|
| final code | −16 |
| time from reset release to done | 1.366 ms |
| reference period (steer at the dump node) | 10.19 us |
| period after done | 10.30 us |
| DC current into the held vc of the bench's offset fixture, code 0 | 0.266 nA |
| the same at the final code (residual) | −0.186 nA |
| CPU | 2253 s, 162,892 accepted time points |

The residual misses the 0.1 nA of the offset row. The counts saw about 0.8 nA of offset, since code −16 was kept and −17 was not, while the bench's offset fixture, a second core, trim DAC and steer cell on the same trim lines with the same injection, read 0.27 nA at code 0 and a step of 0.028 nA a code against the 0.05 nA of the model bench's DAC sweep. The cause of the difference has not been found, so the figure stands on the pending list (cosim_calibration). ngspice printed three time-reversal errors from Icarus' shim, at 0.508 ms and 1.386 ms, where the analog solver stepped back by less than 1 ns behind the logic's time, so signoff voided the run and `make cosim` exits non-zero. The figures above were read by running the post script (cierzo/cosim.py) by hand on the waveform that the run wrote.

![Trim code and steer during the d_cosim calibration](datasheet_cosim.png)

## Curves

The plots are written by `make datasheet` (cierzo/datasheet.py). The frequency shift and the offset come from the clean-clone CI run of commit 9e55123. The THD sweep, the gain spread and the step response come from the sweeps that `make datasheet` runs itself (`signoff sim` on the circuits of that commit).

![Frequency shift against the product](datasheet_shift.png)

The shift at the four points of (±6 nA)·(±6 nA) against k/Io·Iin1·Iin2/20 nA, whole circuit with the extracted core, at each corner. The worst point is 9.0 % from the expected ±22.5 % at typical, 13.5 % at slow_cold and 1.9 % at fast_hot.

![THD against Iin1 amplitude](datasheet_thd.png)

THD of the core's output current into a held vc with Iin2 at +6 nA, at typical, from −51.5 dB at 1 nA to −32.9 dB at 8 nA, with the whole circuit's thd and thd_8na points beside it. The third harmonic from the capacitance on in1 dominates.

![Gain spread over seeds](datasheet_gain.png)

The core's gain over 20 mismatch seeds at typical (extracted core, four-point method) has a mean of 0.131 and a sigma of 0.022 per nA (17 %), from 0.102 to 0.183 per nA, against the plan's 2 % random ratio error. The plain run reads 0.1249 per nA. The spread is open on the pending list (gain_spread).

![Carrier step response](datasheet_step.png)

The core's output current into a held vc after Iin2 steps from 0 to +6 nA in 100 ns with Iin1 at +6 nA, at typical (extracted core). It settles from 0 to 4.48 nA with a 10 to 90 % rise of 20.3 us, set by the splitter loop and the 1 nA gate lines.

![Offset before and after calibration](datasheet_offset.png)

The offset before trim is the signed DC current into vc at code 0, and the offset after calibration the magnitude left at the model's final code, over the seeds whose model run ended (43 of 60). Before trim every seed lies within 0.050 nA, which is about one LSB, so calibration at these seeds mostly chooses between codes −1, 0 and +1. The window noise (0.021 nA sigma at the last trial, an estimate from .noise) then often picks a code that leaves more offset than it found. After calibration the largest is 0.064 nA at typical, 0.060 nA at slow_cold and 0.053 nA at fast_hot, against 0.1 nA. The other 17 runs stopped because the first-cut oscillator does not run at their seeds, so offset_cal is not met.

## Open rows

These rows of the specification and of the project are not met or not built, each with its best figure. signoff/pending gives the full reason and the run.

| Row | Best figure | Limit |
|---|---|---|
| offset_cal | 0.064 nA over the 43 of 60 seeds that ran, with the bias settled; 17 runs end because the first-cut oscillator stops at their seeds, and a calibration released at the end of a supply ramp leaves more than 0.1 nA because the bias is still settling (fails, offset_settling) | 0.1 nA at every seed |
| startup_slow | not measured: the 1 ms ramp stops at slow_cold and reaches the time limit at fast_hot | 100 us |
| osc_fixed_time | 5.9 % typical, 7.7 % slow_cold | 3 % |
| window_noise, window_noise_last | 0.049 to 0.059 nA and 0.059 to 0.068 nA at 3 sigma | 0.028 nA |
| dac_carry_step | 0.043 nA at 3 sigma over 20 seeds | 0.02 nA |
| gain_spread | sigma 0.022 per nA over 20 seeds at typical | 2 % random ratio error |
| steer_cap_calibration_point | 0.074, 0.108 and 0.044 fF at the calibration's operating point | 0.1 fF |
| offset_settling | a window 150 us after the ramp runs 4.0 % fast at typical and 34 % at fast_hot | settled |
| osc_startup_ring | 272 to 389 short cycles during the supply ramp | none |
| dac_gate_settling | 38.3 to 42.8 us | 35 us |
| crossings | the first-cut oscillator gives no period at slow_hot, and misses its fixed time at three other crossings | the rows at every crossing |
| cosim_calibration | residual −0.186 nA in the bench's fixture | 0.1 nA |
| oscillator_redesign, offset_counts, powerup_benches | a stable stuck state under mismatch, and the count-based offset, the figure benches from power-up and the stuck-state bench not built | no stuck state |

## Layout

The core (bias, amp and splitter) is drawn by cierzo/layout.py. Each cell is one row of devices in guard rings under a routing channel, with the translinear devices in common-centroid clusters with dummies at both ends.

![bias](layout_bias.png)
![amp](layout_amp.png)
![splitter](layout_splitter.png)
