Switch stress, attempt 2: slower track-start edges
==================================================

Change
   As attempt 1, with the trk driver's pull-up 6 um instead of 12 um and the
   trkb driver's pull-down 3 um instead of 6 um, so that the edges that start
   track, which set no sampling instant, are slower and kick the lift node
   less. The sampling edges (trk falling, trkb rising) keep their drivers.

   .. code-block:: text

      -xdt0 vdd vss trkn0 trk0 bentis_clkgen_inv wn=8 wp=12
      +xdt0 vdd vss trkn0 trk0 bentis_clkgen_inv wn=8 wp=6
      -xdb0b vdd vss trkm0 trk0b bentis_clkgen_inv wn=6 wp=18
      +xdb0b vdd vss trkm0 trk0b bentis_clkgen_inv wn=3 wp=18

   and the same for channel 1. Not kept.

Run
   ``signoff sim signoff/bentis.toml overstress --corner ff_cold
   --schematic`` in a scratch copy of the project with attempt 1 and this
   change, before the new core was drawn.

Figures (mV)
   ff_cold 2065.5, against 2076.2 for attempt 1.

Why it misses
   The lift node's kick comes from the gate-drain charge of xpull and xclear
   and is set by trk's swing, not its slope, so slowing the edge took only
   11 mV off. trkb's overshoot at xoff's gate and trk's dip below vss stay.
