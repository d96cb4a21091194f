Comparator re-tripping after rearm
==================================

Releasing the rearm kicked the comparator's sense node about 0.9 V down, and its 5 nA load could not recover before the ramp started, so the comparator tripped again about 25 ns later. The comparator is now held in reset (sense pulled high, trip held low by the rearm node) until the delay capacitor has recovered.
