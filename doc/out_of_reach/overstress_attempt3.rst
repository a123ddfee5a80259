Overstress, attempt 3: charge cancelling in the track-clock driver
==================================================================

Change
   The lift-clearing pfet's n-well on vdd instead of the top plate, a
   1.4 um by 1.4 um cancelling capacitor from the stack node to trk, and a
   1.4 um by 1.4 um MIM capacitor from trkn to trkb in each driver, which
   pulls trkb down before the last inverter's Miller charge lifts it over
   vdd.

Run
   ``signoff sim`` of ``overstress`` on the schematic at the five corners,
   with a testbench that was not committed when this was run (every
   terminal pair of the four switches and the track-clock drivers, p sides
   at 0.70 V, n sides at 0.20 V). The testbench was first committed in
   8accbeb, after this attempt.

Figures (supply less the largest pair, mV)
   tt -158.8, ss_cold -84.7, ss_hot -157.9, ff_cold -146.3, ff_hot -200.2.

Why it misses
   The n-side bottom plate fell to -0.19 V at ff_hot while the gate
   charged, because the 2 um starter could not return the gate charge from
   the input, and the lift node followed it down. The track clock still
   overshot the supply by about 48 mV.
