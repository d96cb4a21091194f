Trim DAC groups drawn as wide devices or with a plain m
=======================================================

A 20-seed mismatch run at typical compared one unit with 16 separate units, one device 16 units wide, and a unit with m = 16. The nfet unit (w = 1.4, l = 3.6) spread 6.1 % and the sum of 16 separate units 1.3 %. The wide device spread 0.96 %, but it carried 23 % more current than the 16 units, and a pfet 16 units wide carried a twelfth of theirs, so the kit's width effects would set the group ratios. With m = 16 alone the spread was 5.1 %, the unit's own, because the kit draws one value for the instance and only divides it by the mult parameter.

Each group is one instance of the unit with m and mult both equal to its weight. Its spread is then that of separate units (1.29 % against 1.34 % for 16 instances), which is right for a group that always switches as a whole. Over 16 devices and 20 seeds the spread follows the gate area at about 10.5 % um for the nfet and 15 % um for the pfet.
