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
| bias | ip/bias.spice | cascode PMOS mirror from the 1 nA input, with a DC start-up that injects current while the mirror carries none; 1 nA copies, the 20 nA charging current, the DAC reference, the comparator's starving current and vref |
| amp | ip/amp.spice | Go, GA and GB, three instances of one flipped-follower sinh cell with small inputs and cascodes gated from vref, so in1 stays light; outp carries the sourced and outn the sunk part of the product |
| splitter | ip/splitter.spice | the sinh cell in feedback with a unity cascode mirror and k = 0.125 mirrors of eight unit devices, giving IA and IB |
| trim_dac | ip/trim_dac.spice | sign and magnitude, binary-weighted groups of 1, 2, 4, 8 and 16 units of 0.05 nA in a sinking and a sourcing array, cascoded, steered and never switched off |
| steer | ip/steer.spice | PMOS and NMOS cascode switch pairs that send outp and outn to vc or to a dump node held near the ramp's mean |
| osc | ip/osc.spice | MIM ramp capacitor, starved comparator with a regenerative stage, fixed-width reset to a held floor, toggle output (first cut; its redesign is in doc/oscillator.rst) |
| core | ip/core.spice | bias, amp and splitter; the input loop (Go onto in1) and the splitter loop close here |
| cierzo | ip/cierzo.spice | the whole analog IP |

## Layout

The multiplier core (bias, amp and splitter) is drawn by cierzo/layout.py, which reads each cell's netlist and writes build/gds/{cell}.gds (`make layout`). Every cell is one row of devices in guard rings under a routing channel. Equal devices form clusters in a common-centroid order with a shorted dummy at each end, the translinear devices of Go, GA and GB are interleaved across the three instances, and each sinh cell keeps its follower and mirror devices in clusters of its own so that the high-impedance follower nodes stay short. Every source, drain and gate rises on metal 1 at its own x to a metal 2 track of its net, so no two wires cross on one layer, and the placement is chosen by a local search with a fixed seed that shortens the internal nets. signoff/core.toml checks DRC in Magic and KLayout, LVS in netgen and capacitance extraction, and holds the core's own gain on the extracted cells alone. signoff/cierzo.toml simulates the three drawn cells from their extraction in every bench. The pictures doc/layout_bias.png, doc/layout_amp.png and doc/layout_splitter.png are made by `make layout-png`.

| Cell | Devices | Area (um2) |
|---|---|---|
| bias | 86 | 6659 |
| amp | 39 | 5951 |
| splitter | 50 | 14472 |

RESULTS_PLACEHOLDER

## Use

`make demo` installs the Python packages, draws the core and runs the whole circuit at the typical corner, printing the four frequency shifts. `make test` runs the pytest suite, draws the core, then runs `signoff run` on each configuration in signoff/ and prints signoff/pending, as CI does (.ci/run). `make gmid` writes the gm/ID tables for nfet_01v8, nfet_01v8_lvt and pfet_01v8 at tt, ss and ff under build/gmid/, from which the devices were sized. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges that the three corners do not reach (signoff/crossings/crossings.toml) and writes doc/crossings.rst; it is not part of CI.

The project needs `signoff`, the sign-off command installed on this machine, along with ngspice and the SKY130 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which holds every row not yet met and every part of the specification not yet built.

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a file, plus core.spice and cierzo.spice |
| bench/ | ngspice decks, one for each row, and block benches (osc, steer, dac, noise, thd_core, bias_startup, core_gain) |
| cierzo/ | gm/ID sweeps, period and THD measurement, the benches' post scripts, window noise, the layout script, crossings |
| signoff/ | cierzo.toml (kind models, every locked row), core.toml (kind analog, the drawn core), the locked limits copy, pending, crossings/ |
| tests/ | pytest; tests/cases/ own inputs, tests/faults/ planted faults |
| doc/ | design review table and offset budget, the oscillator redesign, design failure notes, layout pictures |

## Benches

Every bench feeds the signal inputs as current sources with 100 G in parallel with 0.5 pF, ibias as a 1 nA source under an NMOS cascode, and logic inputs through 1 k with 1 ns edges. The whole-circuit benches (func, thd, offset, startup, startup_slow, power) share bench/whole.spice, which loads fout with a sky130_fd_sc_hd__dfxtp_1, holds steer at vc and trim at 0 (the calibration logic's reset state), and brings the 1 nA reference up with the supply. Each function point is its own transient from its own operating point, and its shift is taken over the last 8 periods. The func bench also prints the CPU time and accepted time points per oscillator period from ngspice's own statistics. THD is fitted by least squares to 1/T of each period placed at its midpoint (cierzo/measure.py), and thd_core fits the core's output current into a held vc the same way. The startup bench counts from the end of a 10 us supply ramp to the end of the third of three consecutive full periods, each within a factor of 1.5 of a settled run's period, and startup_slow does the same after a 1 ms ramp. Both ramps start at 0.3 V, because at slow_cold ngspice finds no operating point with the supply at 0 V. The noise bench takes the charging current's spectrum from .noise, because ngspice devices are silent in transient, and integrates it over the difference of two 16-period windows, 17 periods apart and at the last trial's spacing of 102 periods.

Every simulation runs with chgtol = 1e-17 C and abstol = 1e-15 A, because the default charge tolerance exceeds the charge on the oscillator's small nodes, and with gear integration, because trapezoidal integration stopped the slow_cold transients (failure notes "Oscillator output wrong under the simulator's default step control" and "Whole-circuit transients stopping at slow_cold").
