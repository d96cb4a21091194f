Reset held for a microsecond by a slow release
==============================================

With the level-sensitive reset, the osc bench at typical measured a reset width of 975 ns. Once vc is on the floor, the comparator's sense node has to climb about 0.7 V on the load's 10 nA less the regeneration, and then trip falls on its sink. The regeneration is now opened while the reset is on, and a 90 nA release assist lifts sense while the switch is closed, so the reset is about 190 ns, over ten Ron·Cr of the switch. The assist can only act while vc is being reset, and a release before vc reaches the floor only lets the comparator trip again.

Found while building the oscillator candidate described in the "Oscillator redesign" document, which is not yet in ip/osc.spice.
