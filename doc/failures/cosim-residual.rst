d_cosim calibration leaves 0.19 nA
===================================

One calibration of rtl/cal.sv through d_cosim against the whole circuit at typical, with 0.6 nA injected into the product path (`make cosim`, sources of commit 30376a6), ended at code −16. The offset fixture of the same bench, a second core, trim DAC and steer cell on the same trim lines and with the same injection, read 0.266 nA at code 0 and −0.186 nA at code −16. Its DAC step of 0.028 nA a code is about half the 0.05 nA that the model bench reads from the same DAC, and the counts themselves saw about 0.8 nA of offset, since −16 was kept and −17 was not. The fixture, the injection or the count path is therefore wrong by about a factor of two, and which of them has not been found.

Not fixed. The case stands on the pending list as cosim_calibration. The next step is a DC run of the fixture alone at codes 0 and −16, against the offset bench at the same codes.
