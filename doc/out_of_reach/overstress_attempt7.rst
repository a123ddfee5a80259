Overstress, attempt 7: thick-oxide devices in the switch
========================================================

Change
   The charge pump, lift, lift release and lift clear as 5 V pfets
   (l = 0.5 um), the bottom-plate reset and the turn-off device as 5 V
   nfets, and a core nfet cascode in its own isolated p-well, with a 2 um
   MIM capacitor on its source, in place of the guard. The testbench held
   each thick-oxide device against 5.0 V (the kit's documentation gives
   VGS up to 5.5 V for its 5.0 V/10.5 V devices) and each core device
   against the supply.

Runs
   ``signoff sim`` of ``overstress`` on the schematic at the five corners,
   ``bandwidth`` at ss_hot, ``clkgen`` at ss_cold and ff_cold and
   ``interleave`` at ss_cold and ff_hot, in a copy of the project with the
   changed switch and testbench. Neither change was committed.

Figures (mV)
   Switch devices: tt +47.5, ss_cold +58.3, ss_hot +45.9, ff_cold +46.1,
   ff_hot +51.0 (core oxide), and at least 2381 mV under 5.0 V (thick
   oxide).

   Row, limited by the track-clock drivers: tt -73.5, ss_cold -78.0,
   ss_hot -71.6, ff_cold -63.9, ff_hot -63.6.

Why it misses
   Each track-clock driver's output rests at a rail and is kicked past it by
   its input edge through the gate-drain capacitance, 64 to 93 mV, and the
   first of them, the retiming gate, is driven by the clock pin itself.
   Four times wider thick-oxide drivers put the aperture at 618 ps at
   ss_cold against at most 500 ps. The thick-oxide switch also slowed the
   gate (90 % in 1.20 ns against 0.43 ns) and raised the aperture at
   ss_cold from 173.6 to 229.4 ps on the schematic, where the extracted
   core already reads 406.9 ps.
