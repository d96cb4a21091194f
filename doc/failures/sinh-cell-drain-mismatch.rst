Sinh cell halves at unequal drain voltages
==========================================

The first amp cell gave 5.09 nA at (+6, +6) for 4.5 nA, and a single 6 nA input leaked 0.15 nA to the outputs. The drain of mb sat 0.7 V above that of ma, and at about 12 % of current per volt of drain voltage the sourced half of each cell ran 11 % stronger than the sunk half.

An LVT cascode gated by its own input now sits on mb and on md (xmk, xmj), so the input devices of both halves see the same drain voltage. Found with the gain bench at typical.
