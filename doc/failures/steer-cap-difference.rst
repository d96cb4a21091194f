Steer cell capacitance difference at vc
=======================================

The first steer cell showed 0.11 to 0.18 fF more capacitance at vc with the product connected than with it dumped, against 0.1 fF. The cascodes themselves change by only 0.003 to 0.006 fF between on and off. The difference comes from the circuit around them: with its bulk on outp, an on PMOS cascode cancels its own 0.25 fF drain junction through its gm (about 0.18 fF off in the connected state), and the NMOS cascode's output conductance against the capacitance of outn adds 0.07 to 0.12 fF, more near the bottom of the ramp.

The PMOS cascodes and their replicas were narrowed from 0.5 um to 0.42 um, which re-centres the two terms, and the steer bench now reads 0.053 to 0.084 fF at its operating point of 4.75 nA sourced and 0.25 nA sunk. A scratch run at 2.5 nA each way reads 0.18 to 0.26 fF, because the NMOS term grows with the sunk current, so the cell still fails there. The bench does not yet measure at the calibration operating point, and a higher-gain NMOS cascode is not built yet. Both are on the pending list.
