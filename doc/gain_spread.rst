Gain spread of the core
=======================

The core's gain is k/Io. Io is Go's bias, copied from the 1 nA reference through a chain of single-unit mirrors: the bias block's PMOS master xpm0 and its unit xpn1 (w = 1, l = 2), the NMOS line xnm0 to xnm1 (w = 1, l = 4), and in the amp the diode xpio with Go's bias sources xpa and xpc (w = 2, l = 4). k is the ratio of the splitter's k copies to their groups of eight units, and GA and GB carry IA and IB through their own diodes and mirrors. Every ratio along the Io chain enters the gain in full. The kit draws a threshold offset for each transistor instance with a sigma of 3.356 mV·um (nfet_01v8) and 5.856 mV·um (pfet_01v8) over the square root of the gate area, and in weak inversion a mirror of single devices of 2 um2 spreads by several percent.

The gain_sigma row in signoff/cierzo.toml holds the spread over 20 seeds at typical on the extracted core to 3 sigma within 0.0125 per nA, 10 % of 0.125 per nA. signoff judges its "3sigma" statistic as mean ± 3 sigma against the limits, so the row bounds sigma at 0.004166 per nA.

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist
     - Seeds
     - Mean (per nA)
     - Sigma (per nA)
     - Sigma / mean
   * - ``signoff sim signoff/cierzo.toml gain --corner typical --samples 20 -j 2 --out build/g1``
     - extracted core
     - 1 to 20
     - 0.1312
     - 0.0219
     - 16.7 %
   * - ``signoff sim signoff/cierzo.toml gain --corner typical --samples 100 -j 2 --out build/e100``
     - extracted core
     - 1 to 100
     - 0.1229
     - 0.0221
     - 18.0 %
   * - ``signoff sim signoff/cierzo.toml gain --corner typical --schematic --samples 100 -j 2 --out build/s100``
     - schematic
     - 1 to 100
     - 0.1278
     - 0.0197
     - 15.4 %

All runs are in the working tree of 7b59a74. The gain without mismatch is 0.12494 per nA on both netlists. gain_sigma reads 0.0219 per nA against 0.004166, so it is missed by a factor of five and is listed as pending. The product at (+6 nA)·(+6 nA) spreads from 3.32 to 6.97 nA over the 20 seeds of build/g1.

Contributions by device group
-----------------------------

``python3 -m cierzo.mismatch_groups SAMPLE OUT --seeds 20`` reruns the deck of one schematic sample of the gain bench with mismatch on one device group at a time. A device is taken out of mismatch by mult = 1e12 on its instance. The kit's FET models use mult only to scale the threshold mismatch, and every device still draws its random number, so a seed gives each device the same draw in every group and the groups can be compared seed by seed. The three sinh cells of the amp are copied into one subcircuit each so that Go, GA and GB can be switched apart.

The table below is from ``python3 -m cierzo.mismatch_groups build/s0/spec/gain/typical_sample_1 build/groups --seeds 20``, on the sample folder of ``signoff sim signoff/cierzo.toml gain --corner typical --schematic --samples 2 --out build/s0`` in the working tree of 7b59a74, seeds 1 to 20. With every device in mismatch the same reruns give sigma 0.01585 per nA, equal to signoff's own runs of those seeds. The share is each group's variance over the sum of the group variances. Over 20 seeds the cross terms between independent groups do not cancel, so the root sum of the group variances, 0.0218 per nA, differs from the 0.0159 per nA of the 20 runs with every device in mismatch. Seed by seed, the sum of the group deviations from the nominal gain matches the deviation with every device in mismatch within 0.0046 per nA, the rest being the product of the chain's ratio errors.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Sigma (per nA)
     - Sigma / nominal
     - Share
   * - bias xpm0
     - PMOS master diode, w = 1, l = 2
     - 0.01168
     - 9.35 %
     - 28.7 %
   * - bias xpn1
     - PMOS unit into the NMOS line ng, w = 1, l = 2
     - 0.00939
     - 7.52 %
     - 18.6 %
   * - amp Go inputs
     - xma, xmb, xmc, xmd of Go, w = 2, l = 2
     - 0.00747
     - 5.98 %
     - 11.8 %
   * - bias xnm0
     - NMOS diode of ng, w = 1, l = 4
     - 0.00654
     - 5.23 %
     - 9.0 %
   * - bias xnm1
     - NMOS copy to io_amp, w = 1, l = 4
     - 0.00607
     - 4.86 %
     - 7.8 %
   * - amp xpio
     - Go's bias diode, w = 2, l = 4
     - 0.00541
     - 4.33 %
     - 6.2 %
   * - amp GA, GB bias
     - xpia, xpib and the xpa, xpc of GA and GB, w = 2, l = 4
     - 0.00396
     - 3.17 %
     - 3.3 %
   * - splitter k copies
     - xka, xkb, w = 1, l = 4
     - 0.00376
     - 3.01 %
     - 3.0 %
   * - amp GA, GB mirrors
     - xpm, xpo of GA and GB, w = 2, l = 2
     - 0.00358
     - 2.87 %
     - 2.7 %
   * - amp Go xpa, xpc
     - Go's bias sources, w = 2, l = 4
     - 0.00344
     - 2.75 %
     - 2.5 %
   * - amp GA, GB inputs
     - xma, xmb, xmc, xmd of GA and GB, w = 2, l = 2
     - 0.00339
     - 2.71 %
     - 2.4 %
   * - splitter mirror
     - xpm, xpo (w = 4, l = 4) and their cascodes
     - 0.00296
     - 2.37 %
     - 1.8 %
   * - amp Go mirror
     - xpm, xpo of Go, w = 2, l = 2
     - 0.00291
     - 2.33 %
     - 1.8 %
   * - splitter inputs
     - xma1 to xma8, xmb1 to xmb8, w = 1, l = 4
     - 0.00114
     - 0.91 %
     - 0.3 %
   * - splitter reference
     - xmc1 to xmc8, xmd1 to xmd8, w = 1, l = 4
     - 0.00102
     - 0.82 %
     - 0.2 %
   * - every other group
     - cascodes, vref, the other bias branches, xnm2, the rest of the splitter, steer
     - 0.00018 or less each
     - 0.15 % or less
     - under 0.1 % each

The chain from the reference to Io (xpm0, xpn1, xnm0, xnm1, xpio, Go's xpa and xpc) carries about 73 % of the variance, and Go's input devices another 12 %. The k copies carry 3 %, which is why copies of eight times the area barely moved the spread. The splitter's input and reference groups and the steer cell carry under 0.5 % together.

Extracted against schematic
---------------------------

The extracted core is the same circuit as the schematic at DC. Its netlists as signoff writes them (build/e100/netlists) were matched transistor by transistor with the schematic cells by a scratch script, on model, terminals (drain and source unordered), w and l. Every schematic device has exactly one extracted twin. The amp's 39 devices are found among its 57 extracted ones, the bias block's 86 among 94 and the splitter's 50 (with the MIM capacitor) among 60. The 18, 8 and 10 others are the layout's dummies, with every terminal on one rail. No device is merged, split or resized. Only ad, as, pd and ps differ slightly (2.36 against 2.32 um2 on the lvt cascodes).

The 561 parasitic capacitors do not act at DC. The extracted runs of seeds 1 to 20 in build/e100, rerun with every capacitor line removed from their cells.spice (scratch script), gave the same gain to six digits at every seed.

What differs is the draw. Magic numbers the devices in layout order and adds the dummies, which draw numbers as well, so a seed gives each device of the extracted core another threshold offset than on the schematic. The two spreads are two samples of one distribution. Over 100 seeds they read 0.0197 and 0.0221 per nA, a variance ratio of 1.26, which is within the sampling scatter (a two-sided probability of about 0.25 by an F test). Split into blocks of 10 seeds, the schematic runs read 12 to 20 % and the extracted runs 11 to 23 %. The first block gives 13 % and 21 %, the two figures of the design review (RV9).

Sizing
------

For gain_sigma every group would have to lose about 95 % of its variance, about 22 times its gate area. Candidates were tried on copies of the schematic netlist of build/s100 with only the sizes changed, rerunning signoff's deck at the same 100 seeds (the same draws, scaled by the new area). The time constant of each gate line was taken from an AC current into the node, in the gain bench's circuit without mismatch (scratch decks). The extracted core as drawn reads 15.2 us on ibias and 3.5 us on ng.

.. list-table::
   :header-rows: 1

   * - Schematic netlist
     - Sigma, 100 seeds (per nA)
     - ibias line (us)
     - ng line (us)
   * - as drawn
     - 0.0197
     - 9.3
     - 2.4
   * - xnm0, xnm1, xnm2 and xnpc at w = 2, l = 8
     - 0.0191
     - 9.4
     - 8.6
   * - every PMOS unit of the bias mirror at w = 2, l = 4
     - 0.0163
     - 35.7
     - 2.5
   * - both
     - 0.0151
     - 36.3
     - 9.0

The PMOS units cannot grow, because every branch of the bias mirror shares their gate and the ibias line then reads 35.7 us against the plan's 35 us on the schematic, before the wiring that takes the drawn line from 9.3 to 15.2 us, while the bias settling after power-up is open at 30 to 40 us. Enlarging only xpm0 and xpn1 would leave them no longer units of the other branches, so the charging current of the oscillator would shift with their size. The NMOS line at four times the area stays within its budget but takes only 3 % off sigma. Go's input devices alone spread the gain by 6.0 %, above the row's 3.3 %, and their gates and those of GA's and GB's inputs are on in1. The core's own capacitance on in1 reads about 0.11 pF at zero input, 0.02 pF at +6 nA and −0.14 pF at −6 nA (extracted, typical, Iin2 at +6 nA, the vc current at 1 kHz against its value at 0.1 Hz referred back to in1, scratch deck), and the earlier six inputs of 32 um2 each, with three cascodes gated from in1, gave 0.48 pF (failure note "Core capacitance on the input node").

No sizing fits gain_sigma together with the in1 budget and the plan's limits on the gate lines, so no size was changed and pm, thd_core and thd were not rerun. A gain within 10 % at 3 sigma needs fewer single-unit stages between the reference and Io, or a gain trim. The row stays pending.
