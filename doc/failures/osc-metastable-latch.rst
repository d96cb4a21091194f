Metastable reset latch
======================

The NOR latch that held the reset pulse was cleared by a runt done pulse and hung at mid-rail. The pulse is now trip and not done, with trip held by the comparator until done rearms it, so no latch can be left between states.
