Switch stress, attempt 1: bottom plate held until the gate has risen
====================================================================

Change
   The bottom-plate reset (xreset, now 16 um) is driven by ``keep``, an
   inverter on the guard's stack node, in place of trkb, and the starter
   (xstart) is removed. The bottom plate then stays at vss until the gate
   has risen, so the top plate no longer rises above vdd while the gate is
   still low. This change is kept in the design.

Runs
   ``signoff sim signoff/bentis.toml overstress --corner ff_cold
   --schematic`` in a scratch copy of the project holding the changed switch
   and the overstress testbench with its ``stress_mv`` figure, before the
   new core was drawn. The extracted figures come from ``signoff sim`` of
   the same testbench on the drawn top level, in the working tree that
   became the commit with the redrawn core.

Figures (largest oxide or junction pair of any switch device, mV)
   Schematic: ff_cold 2076.2. The switch as it stood before the change,
   which has no ``keep`` net for the testbench to read, gave 2108.3 at
   ff_cold on channel 0's p side (xrelease gate to top plate), read from the
   same run's waveforms by a scratch script outside the project over the
   same pairs.

   Extracted top level: ff_cold 2047.3, ff_hot 2063.4.

Why it misses
   The top plate to gate stress is gone (1998 mV at ff_cold on the
   schematic). What is left are edge kicks past the rails: trk's rising
   edge lifts the lift node about 95 mV above vdd through the gate-drain
   capacitance of xpull and xclear while the gate and the bottom plate still
   rest at vss, trkb overshoots vdd at the gate of xoff, and trk dips below
   vss. At the fast corners vdd is 1.98 V, the row's own limit, so any such
   kick fails the row.
