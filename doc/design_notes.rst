Design notes
============

Each failure met while the design was built, with its cause and the fix.
Unless a note names another run, its figures come from ``signoff sim`` of one
testbench at one corner on the schematic as it stood at the time of the note.
The figures of the design as it now stands are the README's results table,
from the ``signoff run`` that it names.

Bootstrapped switch
-------------------

The kit's p-well to deep n-well diode stopped ngspice
   Placing ``diode_pw2dn`` under the isolated switch stopped the transient with
   "timestep too small" at the first track edge. The diode is left out of the
   block. Neither the schematic nor the wire-load file carries an estimate
   of its junction.

The bootstrap capacitor drained into the falling gate
   The lift node was pulled back up only through a weak pfet, so the lift
   device stayed on at the end of track and emptied the capacitor into the
   gate (top plate down to 1.2 V). A pfet (``xclear``) now pulls the lift node
   up as soon as trk falls.

The lift starter was overstressed as track began
   With its source on the bottom plate, which dips to -0.3 V, the starter saw
   2.1 V. A second device (``xstart``) ties the bottom plate to the input as
   track starts.

trkb pulled the gate below vss
   trkb falling coupled through the turn-off device and took the gate to
   -0.15 V. A 2 um by 2 um MIM capacitor (``xcancel``) from the stack node to
   trk cancels that charge.

Overstress at every clock edge
   No device may see more than the supply across any two terminals. In the
   first cut, at ff, 1.98 V and -40 C, the lift-clearing pfet (``xclear``) saw
   2.238 V from its gate (trk) to its n-well on the top plate at the end of
   track, because trk reaches vss while the top plate is still at vin + vdd.
   Three attempts were made, each measured on channel 0's p-side switch in a
   150 ns whole-circuit transient (largest voltage across any pair of
   terminals of any device, after 60 ns). That measurement came from a scratch
   script outside the project, which is not committed, so no bench of the
   project repeats these figures yet:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - ff_cold (1.98 V)
        - ff_hot (1.98 V)
        - tt (1.8 V)
        - ss_cold (1.62 V)
      * - 0
        - first cut
        - 2.238
        - 2.179
        - 2.095
        - 1.999
      * - 1
        - ``xclear`` n-well on vdd instead of the top plate
        - 2.067
        - not run
        - not run
        - not run
      * - 2
        - as 1, ``xcancel`` 1.4 um by 1.4 um instead of 2 um by 2 um, which
          pulled trk to -88 mV as the gate fell
        - 2.041
        - 2.064
        - 1.860
        - 1.690
      * - 3
        - as 2, a 1.4 um by 1.4 um MIM capacitor from trkn to trkb in each
          driver, which pulls trkb down before the last inverter's Miller
          charge lifts it 50 mV over vdd
        - 2.041
        - 2.065
        - 1.860
        - 1.689

   The committed ``overstress`` bench now repeats this measurement on all
   four switches and the track-clock drivers, with the p sides held at the
   top of the swing (0.70 V) and the n sides at the bottom (0.20 V), from
   38 ns to 120 ns with a 5 ps step. It prints the supply less the largest
   voltage across two terminals of any of these devices. On attempt 3 it
   gave -158.8 mV at tt, -84.7 at ss_cold, -157.9 at ss_hot, -146.3 at
   ff_cold and -200.2 at ff_hot (``signoff sim`` of ``overstress`` on the
   schematic). The n-side switches were worse than the p side that the
   scratch script had watched. Their bottom plate fell to -0.19 V at ff_hot
   while the gate charged, because the 2 um starter could not return the
   gate charge from the input, and the lift node followed it down. The track
   clock also overshoots the supply by about 48 mV as the stack node rises
   and couples through ``xcancel``.

   Three more attempts were measured with that bench (figures in mV of
   headroom, negative where a device sees more than the supply):

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
        - ff_hot
      * - 4
        - as 3, starter ``xstart`` 8 um instead of 2 um
        - not run
        - not run
        - not run
        - not run
        - -185.5
      * - 5
        - as 3, starter 4 um and lift pull-down ``xpull`` 6 um instead of
          3 um, so that the gate rises soon after the bottom plate
        - -88.1
        - -116.5
        - -89.6
        - -83.8
        - -80.7
      * - 6
        - as 5, lift pull-down 10 um
        - not run
        - not run
        - not run
        - not run
        - -105.2

   Attempt 4 cured the n side's dip, but the p side then saw 2.16 V from
   gate to top plate at the start of track, because the bottom plate
   reached the input, and lifted the top plate, before the lift device had
   turned on. Attempt 5 is kept. Its worst pair is still the charge pump's
   gate to the top plate at the start of track (1.737 V at ss_cold and
   1.62 V), with the lift device's gate to drain close behind. Starting the
   bottom plate only once the gate rises, and holding the track clock's
   overshoot with a stronger driver, are the next steps. The row stays in
   ``signoff/pending`` with its best figure.

Thick-oxide devices cleared the switch but not its drivers
   A seventh attempt, following the review's finding C1, was simulated on
   the schematic in a copy of the project, with the overstress testbench
   changed there to hold each thick-oxide device against 5.0 V (the kit's
   documentation gives VGS up to 5.5 V for the 5.0 V/10.5 V devices) and
   each core device against the supply. The charge pump, lift, lift
   release and lift clear became 5 V pfets (l = 0.5 um), the bottom-plate
   reset and the turn-off device 5 V nfets, and a core nfet cascode in its
   own isolated p-well, with a 2 um MIM capacitor on its source, replaced
   the guard. The switch's own devices then kept 45.9 mV of headroom at
   ss_hot and more at every other corner, and the largest pair of a thick
   device was 2.62 V. The row still missed by 63.6 to 78.0 mV, now on the
   track-clock drivers alone: each driver output rests at a rail and is
   kicked past it by its input edge through the gate-drain capacitance
   (72 to 93 mV on the unchanged design). The switch's gate rose to 90 %
   in 1.20 ns against 0.43 ns, the aperture at ss_cold rose from 173.6 to
   229.4 ps on the schematic, where the extracted core reads 406.6 ps
   against 500, and the track bandwidth at ss_hot fell from 1.385 to
   1.327 GHz. Thick-oxide drivers (four times wider) put the aperture at
   618 ps. The change would add 24 thick-oxide devices with their own
   wells to the drawn core and still leave the row missed, so it was not
   taken into the design. The runs were ``signoff sim`` of ``overstress``
   at all five corners, ``bandwidth`` at ss_hot, ``clkgen`` at ss_cold and
   ff_cold and ``interleave`` at ss_cold and ff_hot, in that copy.

   The row is out of reach in this architecture, because a driver that
   switches a rail-to-rail clock in tens of picoseconds couples its input
   edge past the rail, and the row allows no excursion. Attempts 3, 5 and 7
   are kept as the row's out-of-reach records, and the row stays printed as
   missed with its best figure.

Buffer noise
------------

The output noise misses its limit
   The noise estimate at tt is 276.9 uV rms per channel against at most
   200 uV (``noise`` bench, schematic). Of the buffer's 262 uV, the sink at
   the folding node gives about half: the kit's nfet channel noise is 2 to 2.5
   times gm at low overdrive, against about 0.93 times gm for the lvt pfet,
   and the sink runs in weak inversion because the folding node has almost no
   headroom. That headroom is set by the follower at ff_hot at the bottom of
   the swing and by the sink itself at the cold corners. The spectrum is flat
   at about 12.5 nV/rtHz differential up to the 300 MHz loop bandwidth, and
   that bandwidth is what lets the buffer recover from the SAR residue in
   9.3 ns.

Six attempts were made, each run with ``signoff sim`` on the schematic
(noise at tt, ``buffer_dc`` and ``stability`` at the five corners, and the
whole-circuit ``interleave`` where noted). None was kept, because each met
the noise limit, or came near it, only by losing headroom or SFDR.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Noise (uV rms)
     - Worst saturation margin (mV)
     - Worst phase margin (deg)
     - Result
   * - 0
     - Design as built
     - 276.9
     - 55.3 (ff_hot)
     - 61.4 (ff_hot)
     - SFDR 57.2 dBc worst (ff_hot)
   * - 1
     - Sink 400/1 on a res_high_po_5p73 of l = 0.6, its mirror diode on a
       res_high_po_2p85, folding node about 30 mV higher
     - 208.6
     - 32.6 (ss_cold)
     - 67.6
     - dropped, sink and pull-up margins
   * - 2
     - As 1, sink 600/1, follower 345/0.45
     - 207.2
     - 39.1 (ss_cold)
     - 64.4
     - dropped, sink margin at the cold corners
   * - 3
     - Folding node set by an lvt pfet diode so that it tracks the follower's
       Vsg, follower 460/0.45
     - 191.9 (buffer alone, scratch testbench)
     - 50.0 (scratch testbench)
     - not run
     - dropped, follower gain 0.91 at tt
   * - 4
     - As 2, folding node lower and a shorter resistor
     - 189.7 (buffer alone, scratch testbench)
     - 53.4 (scratch testbench)
     - not run
     - dropped, gain 0.862 at ff_hot
   * - 5
     - As 2, resistor of l = 0.2 and a 20 um by 20 um compensation capacitor
     - 194.0
     - 49.5 (ss_cold)
     - 85.4
     - dropped, ss_cold margin
   * - 6
     - As 5, folding node set slightly higher
     - 194.3
     - 53.7 (ss_cold)
     - 85.6
     - dropped, SFDR 53.9 dBc at ss_cold and SINAD 63.8 dB at tt, because the
       halved loop bandwidth no longer settles the SAR residue in 9.3 ns

Within this topology the noise limit and the residue settling conflict
directly: the larger compensation capacitor gives most of attempt 6's gain.
Not yet tried: degenerating the X source and the output pull-up, splitting
the sink resistor into parallel instances to bring its mismatch down, and
spending the unused power (the whole circuit uses 4.8 mW of its 9 mW) on more
follower current. The redesign below takes the first, third and fourth of
these.

Buffer redesign
---------------

The six attempts above changed sizes within the first topology. All six kept
the two 2 kohm ``res_high_po_0p69`` zero resistors, and attempts 1, 2, 4, 5
and 6 also used poly degeneration. The kit's poly resistors carry their
thermal noise in the models that ``signoff sim`` loads, so attempts 1, 2, 5
and 6, which ran through it, were not optimistic on that account. Attempts 3
and 4 came from scratch testbenches whose model library was not recorded.

The buffer was then redesigned. Eighteen candidates were run, on scratch
copies with the project's testbenches (noise at tt, ``buffer_dc`` and
``stability`` at the corners named, whole-circuit ``interleave`` at ff_hot);
the kept one was then run through ``signoff sim`` at every corner. The
failures that shaped it:

A resistor sink passes the branch noise on
   With the folding sink a poly resistor R, the x-branch pfet's noise
   current reaches the follower multiplied by 1 + 1/(gm_cg R), and the
   common-gate nfet's noise comes through as gamma/(gm_cg R^2). Noise rose
   to 206 uV for the buffer alone. The x-branch pfet is now degenerated by
   2 kohm and the common-gate nfet is 240/0.5, in weak inversion.

A large follower made the hold node noisy
   A 1000/0.6 follower's gate-source capacitance (0.72 pF) couples the output
   into the floating hold node and multiplies the loop's noise by
   1 + Cgs/C_hold (241 uV). The follower stays at 400/0.45, and a 0.25 pF MIM
   capacitor at each input dilutes what is left.

An output capacitor cost the SFDR
   1 pF at each output brought the output-node noise down but made the output
   lag in track, and the follower's Cgs wrote the lag onto the hold node
   (SFDR 57.7 dBc at ff_hot). The output capacitor is 0.37 pF.

A larger input capacitor cost the bandwidth
   0.5 pF at each input left the track bandwidth at 1.02 GHz at ss_hot. It
   is 0.25 pF.

Less shunt current lost the residue
   With the shunt at 100 uA the x node collapsed when the residue kicked the
   output, and recovered only on the x-branch current (5.5 mV error at the
   read instant at ss_cold). The shunt stays at 200 uA.

The kept design reads, on the schematic: noise 178.6 uV at tt (buffer
159.6 uV, hold node 1.290 pF), saturation margin 89.4 mV (ss_cold, pull-up),
phase margin 73.8 deg (ff_cold), SFDR 62.07 dBc and SINAD 62.06 dB (ff_hot),
power 6.98 mW at tt, channel offset difference 3 sigma -6.17 and +5.76 mV
(40 samples at tt), track bandwidth 1.173 GHz (ss_hot), wake-up 85 to
105 ns, residue error 0.24 mV at ss_cold.

The estimate left out the buffer's noise in track
   While a channel tracks, the buffer's own noise reaches the hold
   capacitors through the follower's gate capacitances, the closed switch
   and the 25 ohm source, and is held when the switch opens. The noise
   testbench now measures it with a track-mode ``.noise`` of each channel:
   the kit's switch device with its gate lifted by the supply, noiseless
   source resistors, and the switches' own noise taken out, because the
   kT/C term already holds it. The integral runs to 100 GHz, because the
   follower's body resistance still adds noise above 10 GHz through its
   junctions (15.4 uV to 10 GHz, 20.9 uV to 100 GHz, 23.0 uV to 1 THz). It
   is referred to the output through the buffer gain from an ac run in the
   same deck. At tt it is 20.9 uV differential at the hold nodes, 19.8 uV at
   the output, and it moves the estimate from 178.6 to 179.7 uV rms per
   channel (``signoff sim`` of ``noise``).

Crossed corners
---------------

Each block's shortest testbench was run once outside CI, through a scratch
configuration that is not committed, at the crossings the specification's
ranges allow: ss at -40 C and 1.98 V with high resistors and capacitors, ff
at 85 C and 1.62 V with low ones, ff at 85 C and 1.98 V with high ones, and
ss at -40 C and 1.62 V with low ones. On the schematic as committed at
ccec7bd:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figure
     - Worst over the crossings
     - Limit
   * - ``clkgen``
     - race, runt
     - 216.9 ps (ff, high R and C), 2.04 mV
     - at least 50 ps, at most 100 mV
   * - ``bandwidth``
     - track bandwidth
     - 1.77 GHz (ff, high R and C)
     - at least 1 GHz
   * - ``buffer_dc``
     - saturation margin
     - 90.3 mV (ss, low R and C)
     - at least 50 mV
   * - ``stability``
     - phase margin
     - 73.2 deg (ss, low R and C)
     - at least 60 deg
   * - ``startup``
     - wake-up
     - 75.2 ns
     - at most 200 ns
   * - ``overstress``
     - headroom
     - -103.8 mV (ss, low R and C)
     - at least 0

The clock generator, switch, bias and startup ran before the buffer was
redesigned, the buffer's own testbenches after. Nothing failed that does not
fail at the locked corners too: the overstress row misses at every corner
and stands in ``signoff/pending``.

Budget testbench
----------------

A ramp read at different levels looked like skew
   Channel 1 read the 10 mV/ns ramp 10 ns after channel 0, 0.1 V higher, so
   the buffer's curvature read as 5.9 ps of skew. The input is now a
   triangle that repeats every 10 ns, so both channels sample the same level
   and slope.

Reset released before the first clock edge left the run flip-flop unknown
   With the bias on from the operating point and reset released before any
   falling edge, 4 of 40 mismatch samples at ss_cold gave no valid reading.
   Reset is released at 15 ns and the first sample is taken at 30.025 ns.

The time step moved the gain
   Without extra points on the input ramp every 40 ps around each read edge,
   the channels' gains read 3e-4 apart at ss_cold, a numerical artefact.

Earlier samples left a trace in each reading
   After the buffer redesign a reading still carried up to four earlier
   samples. With four samples a run the gains read 1.2e-4 (tt) and 3.4e-4
   (ss_cold) apart. The runs are six samples long and the middle two are
   read.

The model's agreement is read on one sample
   ``make budget-sweep`` records the predicted image of every tt sample in
   ``model/budget_sweep.csv`` (-102.999 dBc with nominal devices, -62.82 dBc
   at worst, in sample 34). On that sample the budget bench also runs the
   interleaved record with the same header, so the same mismatch draws: the
   threshold shifts of two devices printed by an operating point of each
   deck agreed to every digit. The budget read -62.82 dBc and the transient
   -63.53 dBc, 0.72 dB apart, in a run of ``benches/budget_session.py`` on
   that sample outside signoff (453 s of CPU, most of it the transient).

Layout
------

Generated cells collided
   Magic's generator names a cell from a hash of its parameters, and two
   sizes (w 5 nf 6, w 6 nf 2) got the same name, so the second was drawn
   into the first. The script adds a key until the name is unused or holds
   the same parameters.

A second GDS write dropped an implant
   Writing GDS twice in one Magic session lost the poly resistor's implant,
   and the resistor extracted as plain poly. The script writes one GDS.

The first drawn core had 8 to 16 ps of skew
   The track clocks themselves had equal loads, but the nets that drive
   them did not: trkn0 ran beside trkm1 (4.0 fF) while trkn1 ran beside trkm0
   (0.4 fF), and sel0 ran beside the gate clock node (3.5 fF against 0.2 fF).
   The extracted core read -11.3 ps at tt and -15.8 ps at ss_hot
   (``core_skew``). Each channel now has its own retiming and driver rows,
   and the two channels' copies of each net run on adjacent lines of equal
   span with supply lines between the pairs. The remaining load differences
   are 0.1 to 0.3 fF, and the skew reads -0.34 ps at tt and -0.73 ps at
   ss_hot. The separate rows cost area (95,048 to 113,150 um2 before the
   buffer was redrawn) and about 33 ps of clock-to-sample delay.

The skew was read before the switch had opened
   The skew testbench read the hold nodes 0.8 ns after each edge. On the
   extracted core at ss the switch opens up to 0.9 ns after the edge, so both
   channels read a still-tracking node, and a planted 600 um detour on trk1b
   moved the skew by only 0.3 ps at ss_cold. The hold nodes are now read
   9.8 ns after the edge, once the SAR has connected and the buffer has
   recovered.

The drawn clock path is slower than the aperture row allows
   The aperture delay from the fundamental's phase was 533.8 ps at tt and
   821.5 ps at ss_cold on the extracted core, against 500 ps (364 ps worst on
   the schematic). At ss_cold the stage delays from the clock source to the
   switch gate were 102, 84, 214, 169, 269 and 118 ps (clkb, clkg, trkn, trkm,
   trkb, gate), 956 ps in all against 394 ps on the schematic, because the
   extraction adds 53 fF on trkn, 126 fF on trkb and 137 fF on trk, and the
   drivers had been sized for the estimated wire loads. Two attempts were
   made, each an ``interleave`` run at ss_cold on the extracted core.

   * Stronger drivers (NAND 8/8 um, trk driver 8/12, trkm 6/6, trkb driver
     6/18, clock buffer 4/8 then 12/24) gave 514.3 ps. The path was 635 ps,
     and the clock buffer's two stages still took 159 ps of it.
   * The retiming gates now take clk from the port, and the clock buffer only
     clocks the flip-flops, so the sampling path is three gates long. This
     gave 383.3 ps (23 % margin), with 2608 ps of race margin at ss_cold and
     1201 ps at ff_cold. The clk port now carries about 0.1 pF, and the
     sampling edge has the slope of the incoming clock.

The extracted wiring cost the track bandwidth
   The track bandwidth was 0.902 GHz at ss_hot on the extracted core, against
   1 GHz (1.173 GHz on the schematic). Each hold node carries 217 fF of
   wiring, and each switch's gate and bootstrap top plate carry 34 fF and
   50 fF, which share the bootstrap capacitor's charge and lower the gate
   drive. Two attempts were made, each a ``bandwidth`` run at ss_hot on the
   extracted core.

   * A 0.73 pF bootstrap capacitor (19 um MIM, was 0.46 pF) gave 0.998 GHz.
   * A 36 um switch and dummy (was 30 um), with that capacitor, gave
     1.097 GHz (10 % margin).

The extracted core simulated six times slower
   Magic extracts every finger as a device of its own (646 fingers against
   156 transistors in the schematic), and one budget session took 174 s
   against 29 s. Equal parallel fingers are merged into one device of
   multiplicity m before simulation (``make extract``), which gave 29 s and
   readings within 40 uV of the unmerged netlist. A merge into one wide
   device with nf fingers picked a model bin whose mobility goes negative at
   temperature for a logic size (w=6 nf=3 at l=0.15).

Merged fingers shared one mismatch draw
   With every finger group merged into a device of multiplicity m, the first
   whole signoff on the extracted core read the offset difference at
   22.7 mV (3 sigma of 40 samples at tt) against 6 mV on the schematic,
   because copies made with m share one finger's mismatch draw. Analog
   fingers (3 um and wider) now fold into one device of nf fingers, as the
   schematic draws them, which gave 8.3 mV over a 6-sample check. Logic
   fingers stay merged with m, because left apart they made a budget session
   five times slower. With m alone the clock path's timing mismatch read
   high, and the mismatch SNR at ss_cold fell to 36 of 40 samples. The kit's
   FET models divide their mismatch draw by the square root of their mult
   parameter, so each merged logic device now carries mult equal to m. Over
   60 copies of a 2 um nfet merged four times, the threshold shift scattered
   by 4.9 mV with mult against 11.7 mV without it and 4.0 mV for one 8 um
   device of four fingers (a scratch deck, tt).

Redrawn core and top level
--------------------------

Unless a note says otherwise, the figures below come from ``signoff sim`` of
one testbench at one corner on the extracted top level of the working tree
that became the commit with the redrawn core, or on its schematic where the
note says so.

A placed and routed core hid its asymmetry
   The first drawn core came from a netlist reader, a row placer and a track
   router inside the layout script. Its channels were mirror images, but the
   phase generator stacked both retiming gates and drivers on one side of the
   spine, so channel 0 tapped clk, trk and trkb about 18 um further down, and
   wire made up three quarters of each track clock's load. The core is now
   drawn as five hand-drawn cells (switch, hold array, buffer side, phase
   generator with its retiming cell, bias) placed by coordinates in
   ``layout/bentis_core.tcl`` and ``layout/bentis_top.tcl``, each quarter a
   mirror image of the others. The core is 68,753 um2 (149,780 um2 before)
   and the top level with the bias 98,592 um2. The systematic skew reads
   0.009 ps at tt (``core_skew``, and -0.10 to +0.04 ps over the corners in
   the CI run of commit 9aacb20), the aperture 162 ps at tt and 238 ps at
   ss_cold (533.8 and 821.5 ps on the first drawn core, 406.9 ps at ss_cold
   on the routed one), and the track bandwidth 1.224 GHz at ss_hot
   (1.097 GHz before).

The clock paths' resistance is equal by construction
   Capacitance-only extraction cannot show a resistance difference of a few
   ohms, which is worth about 0.2 ps. The resistances below are worked from
   the rectangles in ``layout/bentis_core.tcl`` and
   ``layout/bentis_clkgen.tcl`` with the sheet resistances of the kit's Magic
   technology file (metal1 and metal2 0.125 ohm/sq, metal3 0.047 ohm/sq,
   0.3 um wide lines, via2 3.41 ohm a cut). clk runs 141 um down the centre
   column from the port to the phase generator (22.1 ohm, shared by both
   channels), then 11.7 ohm from the spine to each retiming gate's input
   along mirror-image branches. Each trk route from its driver's edge pin to
   a switch is 27.8 um of 0.4 um metal2 (8.7 ohm), and each trkb route
   1.8 um of metal2, two vias and 9.4 um of metal3 (8.6 ohm). The core script
   paints every track-clock rectangle with its three mirror images in one
   call, so the four routes of each net are the same geometry.

The held bottom-plate reset needed a stronger reset
   With the starter removed and the reset on a 4 um device, the top plate's
   charge into the gate pulled the bottom plate to -211 mV at ff_cold on the
   schematic, and the worst pair rose to 2.19 V. A 16 um reset driven by an
   inverter on the guard's stack node (``keep``) holds the dip to about
   66 mV, and the worst pair is 2.076 V on the schematic and 2.047 V
   extracted at ff_cold, against 2.108 V for the switch before. The gate's
   fall, and with it the sampling edge, is unchanged, and the track
   bandwidth on the schematic at ss_hot moved from 1.3876 to 1.3888 GHz.
   The remaining stress is the edge kicks at the fast corners (records in
   ``doc/out_of_reach``).

The extracted sampling path is still 40 % slower than the schematic
   At ff_hot the time from clk falling to the switch gate falling through
   1.2 V is 131 ps on the schematic and 166 ps extracted, every stage 30 to
   50 % slower from its wiring. The whole-circuit aperture is 99.6 ps on the
   schematic against 141.7 ps extracted at ff_hot (1.42 times), 115.8
   against 162.0 ps at tt and 173.3 against 238.4 ps at ss_cold, against a
   target of 1.3 times. The hold node's own third harmonic at ff_hot is
   -75.9 dBc on the schematic and -70.5 dBc extracted (3 dB target), and the
   per-channel SFDR 61.85 against 61.37 dBc (target 62 dBc, limit 56 dBc).
   The schematic's own SFDR at ff_hot is below the target, so the buffer
   sets it there. The three targets stand in ``signoff/pending``.

   A second attempt, made in a scratch copy of the project and not kept,
   drew the retiming cell's devices as two fingers each and made them wider
   (NAND pfets 11 um, trk driver 12/18 um, trkm driver 9/9 um, trkb driver
   9/24 um), which cut each device's gate resistance about threefold. It
   passed DRC and LVS, but the wiring inside the larger devices grew with
   them (trkn 18.5 to 30.1 fF, trkm 9.8 to 16.9 fF, trkb 19.6 to 24.7 fF),
   so the extracted aperture at ff_hot fell only from 141.7 to 137.2 ps
   while the schematic's fell from 99.6 to 91.5 ps: 1.50 times, and 1.47 at
   ss_cold. The hold node's H3 and the SFDR did not move (-70.4 dBc,
   61.35 dBc), and the drivers' kick past the rails rose from 62.5 to
   72.8 mV at ff_cold. Driver sizing speeds the schematic at least as much
   as the drawn circuit, so the ratio needs less capacitance on trkn, trkm
   and trkb themselves, which the single-finger cell already keeps small.

   To find where the gap comes from, the extracted top level was simulated
   at ff_hot with one group of wiring capacitors taken out of a copy of its
   netlist at a time. Without the 129 fF on the track clocks and the
   drivers' inner nets the aperture read 115.7 ps (1.16 times the
   schematic's), without the 459 fF on the switches' inner nets 138.7 ps,
   and without the 555 fF on the hold nodes 149.7 ps. The hold node's H3
   read -70.5, -70.6 and -69.7 dBc, so none of those wiring groups makes the
   5.4 dB gap, which the remaining differences between the two netlists
   must carry, such as the drawn diffusion of the switch's channel ends,
   whose inner strips the layout gives the hold node where the schematic
   gives it the outer ones.

   A third attempt at the aperture, in a scratch copy and not kept, took
   the trk routes from the drivers to the switches onto metal3 and ran the
   trkb routes on metal2 alone, without vias. trk fell from 22.75 to
   22.58 fF and trkb from 19.59 to 19.31 fF a channel, and the aperture at
   ff_hot from 141.7 to 141.5 ps: the routes between the cells carry only a
   few per cent of the track clocks' wiring, and the rest lies inside the
   retiming cell and the switches.

   A third attempt at the hold node's H3, in a scratch copy and not kept,
   swapped the switch's strips so that the hold node takes the four outer
   and even strips, as the schematic's junction areas give it. It passed DRC
   and LVS and read -70.5 dBc of hold-node H3, 141.7 ps of aperture and
   61.35 dBc of SFDR at ff_hot, the same as before.

The ringing row read the bias waking up
   The buffer ringing testbench kicked the outputs while the bias was still
   waking, and counted any rise as the kick, so it read 0 % by construction.
   It now enables the bias from the operating point, kicks each output
   through 1 kohm and a 6 um MIM capacitor after 100 ns, and subtracts the
   same run unkicked. At tt the kicks read 4.35 to 4.40 mV and the drift
   before them 0.08 to 0.68 % of the kick. Each output undershoots by about
   a quarter of the kick and settles without a rebound above 0.2 % of the
   kick, which reads 0 % against 8.8 %.

The layout fault was a detour no designer would draw
   The planted layout fault took trk1b 600 um out of its way, 6 to 11 times
   the skew limit. It is now a 9 fF probe route left on channel 1's n-side
   trkb, which gives 2.47 ps at ff_cold and 2.53 ps at ff_hot against
   1.4 ps. A 5 fF capacitor on trk1b, added to a copy of the extracted netlist,
   gave 1.36 ps at ff_hot and 3.21 ps at ss_cold, so the fast corners set
   how small a slip the row can see.

The model's planted fault needed a second retiming cell
   The model's circuit fault gave channel 1's trkb driver a smaller size in
   the schematic alone, which the old generated layout followed. The
   retiming cell is now drawn once for both channels, so the fault draws a
   second copy for channel 1 whose trkb pull-up has a 0.25 um gate, in the
   schematic and the layout alike. It reads -46.7 dBc on ``image_model`` at
   tt, with a skew of 32.5 ps.

Clock generator
---------------

A channel tracked before reset was taken
   After power-up the run flip-flop's state is arbitrary until the first
   falling edge, and in the first simulation channel 1 tracked for one half
   period while rst_n was still low. rst_n now enters the select gates
   directly, so both channels hold from power-up.

Sequencer
---------

The first SAR acquire came half a period late
   The first sequencer closed each SAR's switch on the rising edge 5 ns after
   its channel's sampling edge, which left the buffer 5 ns to recover from
   the SAR's residue against the 9.25 ns it was designed for. acquire now
   comes straight from a falling-edge flip-flop set on the sampling edge, and
   the SAR's own switch driver must close the switch no sooner than 1 ns
   later, because the channel samples up to 0.41 ns after the edge.

A long wake-up count missed the startup row
   With rst_n held for 32 cycles after bias_en, the startup testbench read
   407.7 ns from en to the first settled samples at tt, against 200 ns. With
   8 cycles it reads 167.7 ns at tt and at ss_cold, where the bias still
   settles during the first two or three samples (``signoff sim`` of
   ``startup``).

The interleaved record through d_cosim was too slow
   With the sequencer in the interleave testbench through d_cosim, the
   records agreed with the timed sources' (SINAD 65.13 against 65.16 dB at
   tt, 67.01 against 66.91 at ss_cold, 58.86 against 58.84 at ff_hot;
   aperture within 0.9 ps), but each run took 50 to 84 % more CPU (742 s
   against 493 s at tt), with about 50 % more time points. Run with a
   planted wrong tag, the sequenced record read a SINAD of 49.0 dB and an
   aperture of -9725 ps.

   The cost did not come from the sequencer or its bridges. The timed deck
   with one ``d_pullup`` driving one ``d_buffer``, and no bridge to the
   analog nets, took 67 % more time points over 400 ns at tt than the timed
   deck alone. With an adc_bridge on a constant node in its place, the
   outputs and bias lines stayed within 0.7 mV of the timed deck's over
   150 ns. ngspice lowers trtol from 7 to
   1 whenever a deck holds an XSPICE device, unless ``xtrtol`` is set. The
   interleave and startup testbenches now set ``xtrtol=7``, the value that
   every other testbench runs with. The sequenced interleave run then took
   352 s of CPU at tt (SINAD 65.04 dB, aperture 265.7 ps, ``signoff sim`` of
   ``interleave``), and the startup run 89 s with a 0.1 ns step in place of
   25 ps (wake-up 167.7 ns at tt and ss_cold). Both testbenches now run the
   sequencer, and the timed SAR sources remain only in the overstress
   testbench and the budget session.

Testbenches
-----------

The SAR load's transmission gate did not conduct mid-range at 1.62 V
   A core-device transmission gate has both devices near or below threshold
   between 0.8 and 1.0 V at 1.62 V and -40 C. The SAR load now uses
   thick-oxide nfets driven to 3.3 V, which stand for the SAR's own boosted
   switches.

The budget session took 58 s
   A 10 ps maximum step made the 304 ns session take 58 s at the typical
   corner. Without it the session takes 20 s, with breakpoints still placed
   at every source edge.

The whole signoff took more CPU time than allowed
   On the extracted core one period of the whole circuit costs about 1.5 s
   of CPU, and the signoff simulates about 5,000 periods, 3,240 of them in
   the 120 budget sessions (27 periods each, about 40 s). The CI run of
   commit 32496ca took 171 CPU-minutes for both configurations, against
   150. The budget
   session's own settings were tried one at a time at ss_cold with nominal
   devices, counting Newton iterations (35,851 for the session as it is).
   None saved more than a few percent without moving the figures.

   * A 5 ns step, the KLU solver, ``newtrunc`` and fewer saved vectors saved
     nothing; ``bypass=1`` moved gain_ch0 by 1.1e-4, and Gear integration was
     27 % slower.
   * Runs of five samples saved 16 % and moved gain_ch0 by 2.8e-4, which is
     an image of -77 dBc on its own. A lead-in 10 ns shorter saved 1.9 %.
   * reltol 1e-3 halved the iterations and moved delay_ch1 by 4.2 ps.

   About 60 % of the time points fall in the 1.5 ns after each falling clock
   edge, so the cost is spread over every period of the session. The ringing
   testbench now kicks the outputs 25 ns after the clock stops instead of
   135 ns (95 s against 110 s at ss_hot), and the overstress testbench
   covers two track phases of each channel instead of four (85 s against
   107 s, the same worst case of -145 mV at ss_cold).

   Without their maximum step, the bandwidth testbench took 240 s instead
   of about 150 s at ss_hot (the same 1.0976 GHz), and the ringing testbench
   read a kick of 103 mV where the others read 0.9 mV, so both keep it. The
   bandwidth run without it was slower only because its 2 ps print step
   then set the maximum step. With a 0.1 ns print step and a 20 ps maximum
   step it reads 1.0969 GHz at ss_hot in 41 s of CPU, against 1.0976 GHz in
   106 s with 5 ps (10 ps gave 1.0984 GHz and 50 ps 1.0999 GHz).

   The budget session's trtol was tried at 14 and 28 on four recorded
   samples (ss_cold, ss_hot and tt). At 14 the skew moved by up to 0.28 ps
   and the predicted image by up to 1.5 dB on images near -75 dBc, and the
   one sample timed against its own baseline ran 17 % faster. At 28 it was
   23 % faster and moved the skew by 0.4 ps. Neither was kept. The same
   session read 28.4 s and 36.7 s of CPU in two runs on a lightly loaded
   machine, so a CPU figure of the whole signoff carries noise of that order
   from the host.

   With trtol kept at 7 in the sequenced testbenches (Sequencer, above) and
   the bandwidth testbench's 20 ps step, the CI run of commit d07a26c took
   119 CPU-minutes for both configurations and 1145 s wall on 8 cores
   (``signoff/bentis.toml`` 114, ``signoff/bentis_core.toml`` 4.5). The CI
   run of commit 4818245, which simulates the same circuits with the same
   steps, took 150 CPU-minutes and 1441 s wall (``signoff/bentis.toml``
   144, ``signoff/bentis_core.toml`` 5.6). The host alone moves the figure
   that much, so the allowance is met with no margin to spare in a slow
   run.

   The same runs showed that the break points around each read edge, which
   ran to 0.6 ns after it, ended before the ss_cold sampling instant while
   the aperture was 0.82 ns: against a reltol 1e-5 run the ss_cold delays
   read 1.6 ps early. With the aperture now 0.38 ns the instant falls inside
   them.

   The CI run of commit 9aacb20, on a fresh clone with the redrawn and
   extracted top level, took 87 CPU-minutes and 1045 s wall on 8 cores
   (``signoff/bentis.toml`` 80.7, ``signoff/bentis_core.toml`` 4.3,
   ``signoff/bentis_top.toml`` 1.1). Its budget sessions took about 16 s
   each on a loaded machine, against 29 to 37 s on the old extracted core.
   The CI run of commit 40a2320, which simulates the same circuits, took
   105 CPU-minutes and 1108 s wall (``signoff/bentis.toml`` 97.1,
   ``signoff/bentis_core.toml`` 5.2, ``signoff/bentis_top.toml`` 1.4), with
   the same figures, and that of commit b798b59 109 CPU-minutes and 1136 s
   wall, again with the same figures.
