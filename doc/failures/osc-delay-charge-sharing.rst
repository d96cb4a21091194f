Reset pulse cut short by charge sharing
=======================================

The drain capacitance of the wide starving device shared charge with the delay node at each switch, which cut the reset pulse to about 1 ns. The switch now sits below the current source, so the delay node sees only the source's output.
