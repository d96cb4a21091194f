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
                              | trim_dac |------------+          |
                              +----^-----+               +-------+---+
                                   +---- trim[5:0] ------|    cal    |<---- fout, clk, rst_n
                                                         +-----------+----> done, err
```

| Block | File | Function |
|---|---|---|
| bias | ip/bias.spice | cascode PMOS mirror from the 1 nA input, with a DC start-up that injects current while the mirror carries none; 1 nA copies, the 20 nA charging current, the DAC reference, the comparator's starving current and vref |
| amp | ip/amp.spice | Go, GA and GB, three instances of one flipped-follower sinh cell with small inputs and cascodes gated from vref, so in1 stays light; outp carries the sourced and outn the sunk part of the product |
| splitter | ip/splitter.spice | the sinh cell in feedback with a unity cascode mirror and k = 0.125 mirrors of eight unit devices, giving IA and IB |
| trim_dac | ip/trim_dac.spice | sign and magnitude, binary-weighted groups of 1, 2, 4, 8 and 16 units of 0.05 nA in a sinking and a sourcing array, cascoded, steered and never switched off |
| steer | ip/steer.spice | PMOS and NMOS cascode switch pairs that send outp and outn to vc or to a dump node held near the ramp's mean |
| osc | ip/osc.spice | MIM ramp capacitor, starved comparator with a regenerative stage, fixed-width reset to a held floor, toggle output (first cut; its redesign, a level-reset candidate and three constant-charge candidates, is recorded in the "Oscillator redesign" document, and the third candidate's netlist is kept in ip/candidates/osc_cc3.spice) |
| cal | rtl/cal.sv | calibration logic: two-flop synchronisers on fout at both clock edges, a wait of 1500 clocks, a reference window with steer at the dump node, the sign and five magnitude bits by rounding successive approximation, err when fout stops for 4096 clocks |
| core | ip/core.spice | bias, amp and splitter; the input loop (Go onto in1) and the splitter loop close here |
| cierzo | ip/cierzo.spice | the whole analog IP |

## Layout

The multiplier core (bias, amp and splitter) is drawn by cierzo/layout.py, which reads each cell's netlist and writes build/gds/{cell}.gds (`make layout`). Every cell is one row of devices in guard rings under a routing channel. Equal devices form clusters in a common-centroid order with a shorted dummy at each end, the translinear devices of Go, GA and GB are interleaved across the three instances, and each sinh cell keeps its follower and mirror devices in clusters of its own so that the high-impedance follower nodes stay short. Every source, drain and gate rises on metal 1 at its own x to a metal 2 track of its net, so no two wires cross on one layer, and the placement is chosen by a local search with a fixed seed that shortens the internal nets. signoff/core.toml checks DRC in Magic and KLayout, LVS in netgen and capacitance extraction, and holds the core's own gain on the extracted cells alone. signoff/cierzo.toml simulates the three drawn cells from their extraction in every bench. The pictures doc/layout_bias.png, doc/layout_amp.png and doc/layout_splitter.png are made by `make layout-png`.

| Cell | Devices | Area (um2) |
|---|---|---|
| bias | 86 | 6659 |
| amp | 39 | 5951 |
| splitter | 50 | 14472 |

## Results

The figures below were read from the clean-clone CI run of commit 9e55123 on 2026-12-24 (.ci/run in a clean clone, HOME empty, 8 cores, exit 0): `signoff run signoff/cierzo.toml` gave SIGNOFF OPEN, with every failed row on signoff/pending, and `signoff run signoff/core.toml` SIGNOFF PASS. The earlier runs that a row names gave the same values at the table's rounding. The core (bias, amp, splitter) is drawn and every bench simulates its extraction (capacitance only); the trim DAC, steer cell and oscillator are schematics with junction areas and estimated wire loads. The model's figures come from the model bench, whose parameters are simulated at the same corner and seed. doc/datasheet.md carries every row at each corner with its source.

| Row | Limit | Typical | slow_cold | fast_hot | Source | Met |
|---|---|---|---|---|---|---|
| function_tt, function: worst shift error at (±6 nA)·(±6 nA) | ≤ 15 % | 9.0 % | 13.5 % | 1.9 % | whole circuit, extracted core | yes |
| gain | 0.1125 to 0.1375 per nA | 0.1249 | 0.1253 | 0.1241 | extracted core | yes |
| thd_tt, thd: Iin1 6 nA, Iin2 +6 nA | ≤ -30 dB typical, ≤ -26 dB | -33.4 dB | -33.8 dB | -33.0 dB | whole circuit, extracted core; clean-clone CI run of 394fbd5, thd bench with vc started at 0.3 V | yes |
| thd_8na (stretch) | ≤ -30 dB | -32.8 dB | -31.4 dB | -33.0 dB | whole circuit, extracted core, same run as thd | yes |
| offset_raw: largest of 20 seeds | ≤ 1.55 nA | 0.050 nA | 0.049 nA | 0.052 nA | DC, extracted core with schematic trim DAC and steer; signoff sim in the working tree of f3ee793 | yes |
| pm_splitter, worst of -8, 0, +8 nA | ≥ 45° | 58.0° | 54.7° | 57.4° | extracted core | yes |
| pm_input, worst of -8, 0, +8 nA, 100 G in parallel with 0.5 pF on each input | ≥ 45° | 53.0° | 50.3° | 55.9° | extracted core | yes |
| startup, 10 us ramp | ≤ 100 us | 71.7 us | 72.5 us | 78.6 us | whole circuit | yes |
| power | ≤ 360 nW | 210.5 nW | | | whole circuit | yes |
| offset_cal: largest of the seeds whose run ended | ≤ 0.1 nA | 0.064 nA (14 of 20 ran) | 0.060 nA (16 of 20) | 0.053 nA (13 of 20) | model, with the bias settled; 17 of 60 runs end because the first-cut oscillator stops at their seeds, and a calibration released at the end of a supply ramp fails (offset_settling) | no |
| cal_time | ≤ 2 ms | 1.335 ms | 1.325 ms | 1.340 ms | model | yes |
| model_gain: model against extracted core | ≤ 5 % | 0.42 % | 0.32 % | 0.83 % | model, extracted core | yes |
| jitter (stretch, estimate from .noise) | ≤ 0.3 % | 0.140 % | 0.134 % | 0.149 % | model | yes |
| logic_bench: failed checks | 0 | 0 | | | RTL, Icarus, 248 cases | yes |
| logic_reset: unknown outputs after reset | 0 | 0 | | | RTL, Icarus | yes |
| flow_setup, flow_hold: worst slack, slow and fast, 5 % derate | ≥ 0 ns | 18.25 / 0.098 ns | | | routed netlist, OpenROAD | yes |
| flow_route: routing violations | 0 | 0 | | | routed netlist, OpenROAD | yes |

The offset before trim is the DC current that the core, the trim DAC at code 0 and the steer cell put into vc, held at the ramp's mean, with both inputs at zero. Its distribution over the 20 seeds of each corner, with the feedthrough of 6 nA on one input while the other is at zero, is below (offset bench, extracted core, `signoff sim signoff/cierzo.toml offset` at each corner in the working tree of f3ee793, and the same 60 values in the clean-clone CI run of a28834e). The feedthrough is not removed by a calibration at zero input and has no row yet.

| Corner | Mean (nA) | Sigma (nA) | Largest magnitude (nA) | in1 feedthrough, sigma / largest (nA) | in2 feedthrough, sigma / largest (nA) |
|---|---|---|---|---|---|
| typical | -0.005 | 0.030 | 0.050 | 0.153 / 0.390 | 0.141 / 0.238 |
| slow_cold | -0.006 | 0.030 | 0.049 | 0.155 / 0.418 | 0.147 / 0.251 |
| fast_hot | -0.002 | 0.030 | 0.052 | 0.147 / 0.353 | 0.132 / 0.209 |

The project's own rows:

| Row | Limit | Typical | slow_cold | fast_hot | Met |
|---|---|---|---|---|---|
| thd_core: core output into a held vc | ≤ -30 dB | -33.8 dB | -34.0 dB | -33.1 dB | yes |
| core_gain: drawn core alone (core.toml) | 0.1125 to 0.1375 per nA | 0.1252 | 0.1254 | 0.1251 | yes |
| startup_slow: 1 ms ramp | ≤ 100 us | | not measured (the transient stops at 617 us) | not measured (30-minute limit) | no |
| bias_startup_10us, bias_startup_1ms: i_osc within 2 %, 1 nA sink under an NMOS cascode with 0.5 pF below the cascode (with 0.5 pF on the ibias pin itself the charging current settles more than 150 us after a 10 us ramp, which fails) | ≤ 150 us | 77.3 / 59.5 us | 93.5 / 57.5 us | 84.6 / 61.5 us | yes |
| window_noise: two windows 17 periods apart, 3 sigma | ≤ 0.028 nA | 0.053 nA | 0.049 nA | 0.059 nA | no |
| window_noise_last: 102 periods apart | ≤ 0.028 nA | 0.063 nA | 0.059 nA | 0.068 nA | no |
| osc_period | 8 to 13 us | 10.07 us | 10.13 us | 10.09 us | yes |
| osc_fixed_time | ≤ 3 % | 5.9 % | 7.7 % | -2.2 % | no |
| osc_slow_edges | ≤ 30 ns | 9.0 ns | 13.6 ns | 20.9 ns | yes |
| osc_ramp_bottom | ≥ 0.25 V | 0.58 V | 0.62 V | 0.53 V | yes |
| steer_cap | ≤ 0.1 fF | 0.060 fF | 0.022 fF | 0.084 fF | yes |
| dac_sign | 1 | 1 | 1 | 1 | yes |
| dac_settling: 10 us after the worst code step | ≤ 0.005 nA | 0.0030 nA | 0.0012 nA | 0.0039 nA | yes |
| dac_carry_step: 3 sigma over 20 seeds | ≤ 0.02 nA | 0.043 nA | | | no |
| gain_sigma: sigma of the core gain over 20 seeds (3 sigma within 10 %) | ≤ 0.004166 per nA | 0.0219 per nA | | | no (gain bench, extracted core, signoff sim in the working tree of 7b59a74; the "Gain spread of the core" document) |

The planted faults are caught in the same run: the k mirror drawn with two units (tests/faults/k_mirror_two_units.patch) fails function_tt, the amp wired with IA and IB swapped in the core (tests/faults/amp_bias_swapped.patch) fails model_gain, a trial that keeps its bit up to a whole LSB of overshoot (tests/faults/cal_whole_lsb_overshoot.patch) fails logic_bench, and the guard rings left without their supply contact (tests/faults/ring_contact_missing.patch) fail LVS.

## Simulation cost

The whole circuit takes 3.3 s of CPU and 499 accepted time points per oscillator period at typical (func bench, cpu_per_period_s and points_per_period, same run), against the plan's 1.5 s and 250. The binary-weighted trim DAC took the first cut's 6.3 s down, and the rest is the first-cut oscillator and the start-up ringing. In the clean-clone CI run of the same commit (510a291, `HOME` empty, .ci/run exit 0, cierzo.toml SIGNOFF OPEN and core.toml SIGNOFF PASS) the func bench read 3.7 s and 499 points a period with all eight cores busy, and the whole of CI took 59.7 minutes (3582 s) on 8 cores, inside the 120-minute limit but over the 30-minute aim. The longest items were the 60 whole-circuit offset runs, the start-up benches (startup_slow at fast_hot reaches signoff's 30-minute limit) and the fault's three function runs after them. The constant-charge oscillator candidate, which is not in the design, took 1.59 s and 351 points a period in the func bench at typical (signoff sim, this landing). Its second version took 3.3 s and 450 points a period at typical (signoff sim in a scratch worktree, not in the design). The clean-clone CI run of commit 35d7362 (`HOME` empty, .ci/run exit 0, cierzo.toml SIGNOFF OPEN and core.toml SIGNOFF PASS) took 55.4 minutes (3321 s) on 8 cores. The offset bench is now a DC deck of a few seconds a seed. The clean-clone CI run of commit a28834e (`HOME` empty, .ci/run exit 0, 70 pytest tests passed, cierzo.toml SIGNOFF OPEN with offset_raw met in all 60 runs, core.toml SIGNOFF PASS) took 55.5 minutes (3327 s) on 8 cores: the spec check of cierzo.toml 2827 s and its fault 460 s. The wall time barely moved. The spec check runs its benches side by side, so its length follows its longest single runs rather than their sum, and startup_slow at fast_hot alone runs to signoff's 30-minute limit (its pending row); the times of the single runs were not read. The clean-clone CI run of commit f9cf223, with the block benches at the ramp's mean (`HOME` empty, .ci/run exit 0, 70 pytest tests passed, cierzo.toml SIGNOFF OPEN with every failure on signoff/pending and offset_raw met in all 60 runs, core.toml SIGNOFF PASS), took 54.6 minutes (3275 s) on 8 cores: the spec check 2771 s and its fault 468 s. The clean-clone CI run of commit 9e55123, which adds the model bench (60 runs), the logic and flow benches and two faults (`HOME` empty, .ci/run exit 0, 114 pytest tests passed, cierzo.toml SIGNOFF OPEN with every failure on signoff/pending, core.toml SIGNOFF PASS), took 68.6 minutes (4113 s) on 8 cores: the spec check of cierzo.toml 3610 s and its three faults 452 s. The model bench takes 52 s of CPU a run at typical, 121 s at slow_cold and 46 s at fast_hot (user time of `signoff sim signoff/cierzo.toml model` over its 21 runs at each corner, in the working tree of 9e55123 with nothing else running), against the plan's 60 s and the 2 minutes aimed at, so slow_cold is just over; at slow_cold the 63-point DAC sweep falls back to gmin stepping at about 95 points. The flow bench took 5 min 8 s of wall time and about 5 minutes of CPU alone (signoff sim before commit 30376a6, one core), and the logic bench about 82 s of CPU, 60 s of it the model's block simulations.

## Use

`make demo` installs the Python packages, draws the core and runs the whole circuit at the typical corner, printing the four frequency shifts. `make test` runs the pytest suite, draws the core, then runs `signoff run` on each configuration in signoff/ and prints signoff/pending, as CI does (.ci/run). `make gmid` writes the gm/ID tables for nfet_01v8, nfet_01v8_lvt and pfet_01v8 at tt, ss and ff under build/gmid/, from which the devices were sized. `make cosim` runs one calibration of rtl/cal.sv in Icarus through ngspice's d_cosim against the whole circuit at typical, with 0.6 nA injected into the product path (bench/cosim.sp, outside CI). Its run on the sources of commit 30376a6 took 2253 s of CPU and ended at code −16 in 1.366 ms. ngspice's Icarus shim printed three time-reversal errors, so signoff voids the run and the target exits non-zero, and the residual left in the bench's offset fixture, −0.186 nA, misses 0.1 nA (the datasheet, and cosim_calibration on signoff/pending). `make datasheet` runs the datasheet's sweeps (thd_core against amplitude, the gain bench at 20 seeds, the step bench) and writes the datasheet's plots and results table from a whole signoff run (RUN, by default build/signoff/cierzo) and the d_cosim run. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges that the three corners do not reach (signoff/crossings/crossings.toml) and writes doc/crossings.rst; it is not part of CI. Its run of commit b903718 found steer, gain, pm, thd_core and bias_startup within their rows at all five crossings; the first-cut oscillator gave no period at slow_hot and missed its fixed-time row at three crossings, and the window-noise and DAC carry rows missed as at the three corners (signoff/pending, crossings).

The project needs `signoff`, the sign-off command installed on this machine, along with ngspice and the SKY130 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which holds every row not yet met and every part of the specification not yet built.

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a file, plus core.spice and cierzo.spice; ip/candidates/ holds the oscillator candidate not taken in |
| bench/ | ngspice decks, one for each row, and block benches (osc, steer, dac, noise, thd_core, bias_startup, core_gain) |
| cierzo/ | gm/ID sweeps, period and THD measurement, the benches' post scripts, window noise, the model and its bench, the logic bench, the d_cosim post script, the datasheet's plots, the layout script, crossings, and mismatch_groups (mismatch on one device group at a time) |
| rtl/ | cal.sv and its Icarus testbenches (cal_tb.sv, cal_reset_tb.sv) |
| flow/ | the stock OpenROAD flow's configuration for cal.sv on sky130hd, its SDC and run.sh |
| signoff/ | cierzo.toml (kind models, every locked row), core.toml (kind analog, the drawn core), the locked limits copy, pending, crossings/ |
| tests/ | pytest; tests/cases/ own inputs, tests/faults/ planted faults |
| doc/ | datasheet and its plots, design review table and offset budget, the oscillator redesign, the gain spread of the core, design failure notes, layout pictures |

## Benches

Every bench feeds the signal inputs as current sources with 100 G in parallel with 0.5 pF, ibias as a 1 nA source under an NMOS cascode, with the source's 0.5 pF on the ibias pin in the whole-circuit and noise benches and below the cascode in the core's benches (gain, core_gain, pm, thd_core, offset, step, bias_startup), and logic inputs through 1 k with 1 ns edges. The whole-circuit benches (func, thd, startup, startup_slow, power) share bench/whole.spice, which loads fout with a sky130_fd_sc_hd__dfxtp_1, holds steer at vc and trim at 0 (the calibration logic's reset state), and brings the 1 nA reference up with the supply. Each function point is its own transient from its own operating point, and its shift is taken over the last 8 periods. Every whole-circuit deck writes the oscillator's reset pulse beside fout, and the post scripts of func, thd, startup and startup_slow fail when fout does not make exactly one edge for each reset pulse over the span they measure (from 20 us in func and the startup bench's settled run, from 1 ms in thd, and from the first of the three full periods in startup and startup_slow). The func bench also prints the CPU time and accepted time points per oscillator period from ngspice's own statistics. THD is fitted by least squares to 1/T of each period placed at its midpoint (cierzo/measure.py), and thd_core fits the core's output current into a held vc the same way. The startup bench counts from the end of a 10 us supply ramp to the end of the third of three consecutive full periods, each within a factor of 1.5 of a settled run's period, and startup_slow does the same after a 1 ms ramp. Both ramps start at 0.3 V, because at slow_cold ngspice finds no operating point with the supply at 0 V. The offset bench is a DC deck of core, trim DAC and steer cell with vc and the charging output held at the ramp's mean of each corner (0.68 V at typical, 0.71 V at slow_cold and 0.65 V at fast_hot, the mean of the osc bench's ramp bottom and top, 0.582 to 0.785 V, 0.617 to 0.804 V and 0.532 to 0.761 V in `signoff sim signoff/cierzo.toml osc` at each corner in the working tree of f3ee793), so it needs no running oscillator and takes seconds a seed. The level is set once in bench/ramp_mean.spice, which every block bench that holds vc or the charging output includes (gain, core_gain, pm, thd_core, noise, bias_startup, offset); those benches held 0.9 V, above the ramp's top, before commit 7146019. Their `signoff sim` runs at each corner in that commit's working tree read gain, core_gain, pm, thd_core and noise unchanged at the results table's rounding, and bias_startup_10us at typical 77.3 us against 77.8 us before. The noise bench takes the charging current's spectrum from .noise, because ngspice devices are silent in transient, and integrates it over the difference of two 16-period windows, 17 periods apart and at the last trial's spacing of 102 periods.

The model bench (cierzo/model_bench.py, with the equations in cierzo/model.py) is a command bench that simulates its blocks in one ngspice process at the run's corner and seed. The osc block (schematic) starts from a 10 us supply ramp with its charging current stepped through 23, 20 and 17 nA, and the charge C·ΔV and the fixed time are fitted to the last period at each current, which also gives the ramp's mean. The extracted core with the trim DAC and steer cell drives vc held at that mean, which gives the offset, the current at each of the 63 codes, the core's four-point gain, an Iin1 sweep for the sinh shape, and the vc capacitance in each steer state from an AC point. The bias, amp and splitter blocks alone give k, Io and the amplifier's scale, from which the model's own gain is composed, and the charging current's .noise spectrum. The model then runs the calibration by the logic's rule, with a random clock phase and a window-noise draw for each window, and prints offset_cal_na, cal_time_ms, gain_agreement_pct and jitter_pct. The window noise and the jitter are estimates from .noise. Under a mismatch seed each block instance draws its own mismatch, so the amp and splitter blocks are not the core's own devices, and the gain agreement is judged on the plain runs (its row has no samples).

The logic bench (cierzo/logic_bench.py) runs rtl/cal.sv in Icarus around a behavioural oscillator whose period follows steer and trim through the model's parameters at typical, from the model bench's block simulations run by the logic bench itself. It has 248 cases from a fixed seed, each with a random clock phase: 235 offsets across ±1.6 nA, among them every code's half-LSB threshold and 3 pA to either side, two oscillators stopped from reset, six that stop in the middle of a search and five resets in the middle of one. The code of every window and the final code are compared with the bench's own search by the same rule on the logged edge times, and the wait, done and err are checked. The reset test (rtl/cal_reset_tb.sv) counts every unknown bit on steer, trim, done and err 1 ns after every clock edge from the first reset, through two calibrations.

The flow bench (flow/run.sh) runs the stock OpenROAD flow for cal.sv on sky130hd with CORNERS = slow fast, a 5 % derate and a hold margin of 0.1 ns, then reads the worst setup and hold slack at both corners with OpenSTA on the routed design and its parasitics, and the detailed router's violation count. The slow and fast libraries are ss_n40C_1v60 and ff_n40C_1v95, the kit's nearest outside the specification's 1.62 to 1.98 V and 0 to 70 C.

The step bench drives the core into a held vc with Iin2 stepped from 0 to +6 nA at Iin1 = +6 nA, for the datasheet. No row uses it, and `signoff run` notes it as not run.

Every simulation runs with chgtol = 1e-17 C and abstol = 1e-15 A, because the default charge tolerance exceeds the charge on the oscillator's small nodes, and with gear integration, because trapezoidal integration stopped the slow_cold transients (failure notes "Oscillator output wrong under the simulator's default step control" and "Whole-circuit transients stopping at slow_cold").
