Overstress, attempt 5: starter and lift pull-down sized to the gate charge
==========================================================================

Change
   As attempt 3, with the starter (xstart) 4 um and the lift pull-down
   (xpull) 6 um instead of 3 um, so that the gate rises soon after the
   bottom plate. This switch was kept, and is the one that the whole
   sign-off of commit d07a26c simulated. The switch has since changed: its
   bottom-plate reset is held until the gate has risen, and the starter is
   gone.

Runs
   ``signoff sim`` of ``overstress`` on the schematic at the five corners,
   and the whole ``signoff run signoff/bentis.toml`` of commit d07a26c on
   the extracted core.

Figures (supply less the largest pair, mV)
   Schematic: tt -88.1, ss_cold -116.5, ss_hot -89.6, ff_cold -83.8,
   ff_hot -80.7.

   Extracted core: tt -120.6, ss_cold -145.6, ss_hot -121.7, ff_cold -109.1,
   ff_hot -111.3.

Why it misses
   The charge pump's gate sees more than the supply to the top plate at the
   start of track (1.737 V at ss_cold and 1.62 V on the schematic), because
   the bottom plate lifts the top plate before the lift device has turned
   on, and the guard's drain-source sees more than the supply at the end of
   track. A 10 um lift pull-down (attempt 6) gave -105.2 mV at ff_hot.
