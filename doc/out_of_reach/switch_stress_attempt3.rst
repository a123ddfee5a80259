Switch stress, attempt 3: cancelling the kick on the lift node
==============================================================

Change
   As attempt 1, with a 1.4 um by 1.4 um MIM capacitor from the lift node to
   trkb in each switch, so that trkb's falling edge at track start takes
   back the charge that trk's rising edge puts on the lift node.

   .. code-block:: text

      +xliftc lift trkb sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

   Not kept.

Run
   ``signoff sim signoff/bentis.toml overstress --corner ff_cold
   --schematic`` in a scratch copy of the project with attempt 1 and this
   change, before the new core was drawn.

Figures (mV)
   ff_cold 2062.7, against 2076.2 for attempt 1.

Why it misses
   trkb falls one inverter later than trk rises, so the cancelling charge
   arrives after the kick's peak, and a larger capacitor lifts the lift node
   at the end of track instead. The remaining pairs (trkb against vss at
   xoff, trk against the lift node) come from the track-clock drivers' own
   kicks past the rails, 60 to 70 mV at the fast corners on the extracted
   top level (the ``driver_kick`` row), which the switch cannot remove.
