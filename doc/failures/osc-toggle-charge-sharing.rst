Toggle flipped by charge sharing
================================

The master latch of the output toggle was fed from the slave's weak storage node, and opening the master shared charge with it and flipped the slave. The master now samples a buffer of the slave (toggle_d), and a cross-coupled generator makes the two clock phases so that they cannot overlap.
