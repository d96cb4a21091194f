Output toggle racing through
============================

Clock skew let the master-slave toggle race through on the falling edge, and then a slave fed from the master's storage node corrupted the master. The toggle now runs on non-overlapping phases (pulse, and NOR of pulse and done_b), and each latch is fed from an inverter output.
