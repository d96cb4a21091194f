Splitter k copy at the wrong drain voltage
==========================================

The k copy xkb sat at 1.1 V while the md group that it copies sat at 0.46 V, so the copy read about 10 % high and 0.07 nA reached the output at Iin1 = 6 nA, Iin2 = 0.

LVT cascodes gated by in2 now sit on the md group and on xkb alike. Found with the gain bench at typical.
