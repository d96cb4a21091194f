Core gain spread under mismatch
===============================

gain_sigma reads a sigma of 0.0219 per nA (16.7 % of the mean) over 20 seeds at typical on the extracted core against 0.004166 per nA, which is 3 sigma within 10 % of 0.125 per nA (``signoff sim signoff/cierzo.toml gain --corner typical --samples 20 -j 2 --out build/g1``, working tree of 7b59a74). Over 100 seeds the extracted core reads 0.0221 per nA and the schematic 0.0197 per nA.

The chain of single-unit mirrors from the 1 nA reference to Go's bias Io makes about 73 % of the variance, the PMOS master xpm0 and its unit xpn1 (w = 1, l = 2) alone 47 %, and Go's input devices 12 %, because the gain is k/Io and every ratio of the chain enters it in full. The k copies make 3 %. The extracted core has exactly the schematic's devices plus dummies, and the larger spread there is the scatter of the seeds' draws.

No fix is in the design. The bias PMOS units at four times their area would bring sigma to 0.0163 per nA but slow the ibias line to 36 us against the plan's 35 us, and Go's inputs, on in1, spread the gain by 6 % on their own. The groups, the comparison and the sizes tried are in the "Gain spread of the core" document. Found with the gain bench at 20 seeds at typical.
