Unstarved regeneration in the comparator
========================================

The regenerative pull-down went straight to vss, so the follower drew about 1 uA during each reset. It now sinks through a 300 nA limit.
