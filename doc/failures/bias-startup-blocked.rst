Bias mirror stuck at zero current
=================================

With the cascode gate pc at vdd, the cascodes blocked every branch, so ng never rose and the bias stayed off. The start-up device pulled only on ibias.

A second pull-down from the start-up node su now acts on pc as well, and the start-up device is drawn with l = 4 to keep its leakage small once released. Found with a scratch supply-ramp transient of bias at each corner.
