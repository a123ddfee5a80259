Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and read only the requirements and the plan. Each finding below gives the
failing case they worked, its severity, the fix that the design carries, and
the test or run that covers it. "Not built yet" means that the part which
would carry the fix, or the run which would show it, does not exist yet and
stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain flipped-voltage follower keeps both devices saturated only over
       \|Vt\| - Vov (0.15 to 0.3 V), a window that moves 0.36 V with the supply.
       At 0.45 V in, the follower has 0.05 V across it against 0.3 V of
       overdrive, for a gain of 0.42 and an SFDR near 27 dBc.
     - high
     - Folded FVF: an lvt pfet follower in its own n-well, its drain folded
       into a common-gate nfet near 0.25 V, an nfet shunt and a pfet source at
       the output. Input common mode 0.45 V.
     - ``buffer_dc`` (``buffer_headroom`` row, at least 50 mV at every corner)
   * - R2
     - The divider toggled on the edge that ends the track phase, so q was
       stable for only about 0.1 ns. If q won the race, the sampling edge came
       from q or a runt reopened the holding channel.
     - medium
     - The flip-flops are clocked from the retiming gates' own clock node
       through two small inverters, so every select line changes after the
       clock has fallen at both gates.
     - ``clkgen`` (``clock_race`` at least 50 ps, ``clock_runt`` at most
       100 mV, every corner)
   * - R3
     - The outputs were read 0.5 ns before the next track phase, an instant
       that a rising-edge sequencer cannot reach.
     - medium
     - Each SAR samples on the falling clock edge 10 ns after its channel's
       sampling edge, and every bench reads there. The buffer settles to
       0.5 mV in those 10 ns with the SAR load.
     - ``interleave``, ``startup`` and ``budget`` read there, and the
       sequencer's testbench checks that each acquire ends on that edge
       (``logic_bench``).
   * - R4
     - Swapped channels shift the record by one sample and leave every spectral
       figure unchanged, while the sequencer pairs the samples wrongly.
     - high
     - ``interleave`` prints the aperture delay from the fundamental's phase,
       which a swap moves by about 10 ns. The startup testbench runs the
       sequencer through ``d_cosim`` and builds its record from the
       sequencer's conv and tag outputs, and so does the interleaved record.
     - ``aperture`` row (0 to 500 ps), ``tests/test_spectrum.py``, and the
       logic fault ``tag_wrong_phase`` (tag taken from the wrong phase of q),
       which the sequencer's testbench catches.
   * - R5
     - The image budget added skew and time-constant mismatch in quadrature,
       though both are phase errors, and read per-channel sigmas as
       differences.
     - medium
     - Systematic phase error at most 1.4 ps and gain 0.05 %. Per-channel
       sigmas of 0.05 %, 1 ps and 0.5 ps.
     - ``image_spur`` at every corner, ``mismatch_snr`` from the error budget
       in ``model/budget.py`` (``tests/test_budget.py``)
   * - R6
     - 1.7 mV a side gave a 3-sigma channel difference of 10.2 mV, over the
       limit, and a 40-sample sigma scatters by 11 %.
     - medium
     - 8.7 mV allocated at 3 sigma. Follower of at least 31 um2, folding
       current sources matched to 0.3 %.
     - ``offset_difference`` from the ``budget`` bench, 40 samples
   * - R7
     - With 1.1 pF at the output and 60 fF at the inner node the buffer loop
       had 18 to 42 degrees of phase margin.
     - medium
     - A MIM compensation capacitor at the loop's high-impedance node, checked
       at both ends of the swing.
     - ``stability`` (``buffer_stability`` at every corner)
   * - R8
     - The agreement record could go stale and still pass.
     - high
     - On the recorded sample print the larger of the two absolute
       differences, elsewhere the rise above the recorded prediction.
     - ``model_agreement``, with the record written by ``make budget-sweep``
       and unit tests of the figure in both directions.
   * - R9
     - A failed ngspice measure keeps its old value, so a failed channel-1
       measure inherited channel 0's delay.
     - medium
     - Every budget measure is named by run and channel, and the session
       script fails on a missing or failed measure.
     - ``tests/test_budget_session.py``, and the model's circuit fault
       ``trkb_driver_size``.
   * - R10
     - Whole-circuit transients and faults at every corner took up to 115
       minutes on 2 cores.
     - medium
     - Budget sessions of at most about 25 s, faults aimed at short rows at one
       corner.
     - The time of each ``signoff run`` is printed by ``.ci/run``.

Second review: reset, SAR timing and extracted benches
------------------------------------------------------

A second reading of the plan and the specification, with nothing simulated,
found three cases. Each held for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The image, SFDR, bandwidth and mismatch rows are set on extracted
       transistors but sit in a configuration that simulates the schematic. An
       8 ps skew from unequal wiring on trk0 and trk1 gives -58.9 dBc, while
       the schematic's equal loads pass at every corner.
     - high
     - The interleave, bandwidth and budget benches run on the drawn core's
       extracted netlist at every corner of their rows.
     - ``image_spur``, ``sfdr``, ``track_bandwidth``, ``mismatch_snr``,
       ``core_skew``
   * - S2
     - A sequencer that samples q on the falling edge that changes it, or
       releases rst_n there, races the divider once its clock tree is routed:
       tags swap, or either channel samples first.
     - medium
     - The clock generator takes rst_n into its own run flip-flop on the
       delayed falling edge and resets the divider synchronously, so the
       release never races the divider. The sequencer must sample q and drive
       rst_n on rising edges, with q constrained in its flow as launched by the
       falling edge, and it does.
     - ``clkgen`` (``clock_race``, ``clock_runt``), ``aperture``,
       ``logic_bench``, ``logic_slack``
   * - S3
     - The testbenches kept the SAR capacitor connected, so it followed the
       output from the start of tracking. A SAR capacitor that returns with
       its conversion residue pulls the output up to 0.25 V a side away, and
       a buffer that needs 13 ns to recover passed every row.
     - medium
     - Every whole-circuit testbench draws the SAR load as a kit switch in
       front of a 1 pF MIM capacitor, which a second switch holds at a residue
       at the far end of the output swing while the SAR converts. The SAR
       acquires from 1 ns to 10.3 ns after its channel's sampling edge.
     - ``interleave``, ``startup``, ``budget``

The plan was changed to carry these fixes:

* The sequencer samples q and changes rst_n on rising clock edges only. The
  clock generator retimes rst_n into its own flip-flop (run) on the delayed
  falling edge that also clocks the divider, resets the divider synchronously
  to q = 1 through D = NAND(q, run), and forms each select line as
  q AND run AND rst_n (qb for channel 1) in identical gates. rst_n in the
  select gates keeps both channels holding from power-up, before run is known.
* Each SAR closes its sampling switch after its channel has sampled and opens
  it on the falling clock edge 10 ns after the sampling edge, carrying its
  conversion residue into every acquisition. The testbenches draw this load.
* Once the core is drawn, the interleave, bandwidth and budget benches run on
  its extracted netlist.

The changed plan was then reviewed by a reviewer who had no part in it and
read only the specification and the changed plan. Its findings were worked by
hand, with no circuit simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A SAR switch that closes on the clock edge itself reconnects a
       residue 0.5 V away while the channel is still tracking, since the
       channel samples up to 500 ps after the edge. The output disturbance,
       about 0.38 V at 300 ps, couples through the follower's gate capacitance
       into the hold node and stays there when the switch opens: 55 to 80 mV
       differential at full scale, an SFDR near 40 dBc.
     - high
     - The SAR switch closes 1 ns after its channel's sampling edge and opens
       10.3 ns after it. Whatever couples into the floating hold node after
       the sampling edge returns when the buffer has recovered, because the
       hold node's charge is conserved. The bandwidth bench holds the SAR
       switches static, and the budget session stops them before its held
       track phases.
     - ``interleave`` (``sfdr``, ``function_tt``), ``startup``
   * - C2
     - A transmission gate of core devices in the SAR load has both devices
       near or below threshold between 0.8 and 1.0 V at 1.62 V and -40 C, so
       every 1.62 V row would fail on the bench rather than the design.
     - high
     - The SAR load's switches are thick-oxide nfets (nfet_g5v0d10v5) driven
       between 0 and 3.3 V, standing for the SAR's own boosted switch.
     - every whole-circuit bench at ``ss_cold``
   * - C3
     - The hold nodes are inner nets of the channel, which an extracted flat
       netlist names differently, so the bandwidth and budget benches would
       lose their probe once the core is drawn.
     - medium
     - The hold nodes and track clocks are ports of ``bentis_core``, so
       that LVS checks them and the benches probe the same names on both
       netlists.
     - LVS of ``signoff/bentis_core.toml``, ``track_bandwidth``, ``budget``
   * - C4
     - Reading the SAR capacitor as its switch opens leaves a window of 25 to
       35 ps before the residue switch conducts, and includes the switch's own
       charge injection.
     - low
     - The residue switch closes 1 ns after the opening, and every bench
       reads the SAR capacitor 0.1 ns before its switch starts to open.
     - ``interleave``, ``startup``, ``budget``
   * - C5
     - A sequencer that releases rst_n one clock after it enables the bias
       converts up to 18 samples before the bias has settled, and a budget
       session with the sequencer cannot contain the wake-up.
     - medium
     - The sequencer holds rst_n low for 8 cycles after bias_en, which it
       raises two to three cycles after en, and the budget bench drives en
       and rst_n itself. A count that covers the whole analog wake-up at
       ss_cold would put the first settled sample past the 200 ns that the
       startup row allows, so the first two or three samples at ss_cold are
       still converted while the bias settles. The benches
       now drive en and rst_n as the plan states and start the record after
       200 ns.
     - ``startup`` (``wake_ns``), ``logic_bench``
   * - C6
     - During reset q is forced to 1, so a sequencer that tags from q alone
       tags and converts samples that were never taken.
     - low
     - The sequencer qualifies every tag and conversion with its own copy of
       run.
     - ``logic_bench``

Cases the reviewer worked that showed no fault: reset release edge by edge
(channel 0 always first), rst_n asserted again mid-run, setup and hold of the
run flip-flop and of the sequencer's q sampling, the race at ff and -40 C,
runts, a wrong first channel (the aperture row catches it), the first track
phase after release, overlap of the two SAR switches, the buffer's recovery
from the residue, the image and power budgets, stability with the SAR switch
open, and the CPU time of the longest run.

Review of the first cut
-----------------------

The first whole-circuit cut was read as netlists and waveforms and run again
from a fresh clone. Its findings and what the design now carries:

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The kit's poly resistors were said to make no noise in ``.noise``, so
       the buffer's zero resistors would have been silent and the noise
       estimate optimistic.
     - high
     - The case does not hold in the models that every testbench runs (the
       kit's combined continuous models): a lone ``res_high_po_0p69`` of
       l = 3 reads 1938.6 ohm and 5.6688 nV/rtHz, exactly 4kTR, and so do
       the 1p41 and 2p85 types at tt, ss_hot and ff_cold. Adding a copy of
       4kT/R would count it twice, so none is added. The noise testbench
       reads one lone resistor of each poly type that the cells use and
       fails the run if any is more than 1 % off 4kTR.
     - ``noise`` (``poly_noise_ratio``), ``tests/test_noise_total.py``
   * - V2
     - At ff_hot the buffer limited the channel (SFDR 57.0 dBc), and the
       folding node's lack of headroom put the sink in weak inversion, which
       gave most of the 276.9 uV noise.
     - high
     - Buffer redesigned: the folding sink is four poly resistors, the
       cascode's gate comes from a replica of the folding node, the x-branch
       source is degenerated, and MIM capacitors of 0.25 pF and 0.37 pF sit
       at each input and output. Noise 178.6 uV, SFDR 62.07 dBc worst, phase
       margin 73.8 deg worst, saturation margin 89.4 mV worst (schematic).
       The changed topology was reviewed first (B1 to B4 below).
     - ``interleave``, ``noise``, ``buffer_dc``, ``stability`` at every corner
   * - V3
     - The budget bench read a skew that was not there (-61.6 dBc with
       nominal devices against -101 dBc in the interleave record), because
       channel 1 read the ramp 0.1 V higher than channel 0.
     - high
     - The input is a triangle that repeats with the 10 ns sample period, so
       both channels sample the same level and slope, rising and falling,
       early and late, which cancels offset and even-order curvature. With
       nominal devices the budget gives -94.4 dBc at tt against -108.3 dBc
       from the interleave record (both under -80 dBc), and -108.7 against
       -109.8 dBc at ss_cold. The error budget's sign of the sampling
       instant was also corrected: a later sampling instant leads the
       signal, so it partly cancels the track-mode lag.
     - ``tests/test_budget_session.py``, ``tests/test_budget.py``; the
       comparison runs are named in the design notes
   * - V4
     - The overstress figures came from a scratch script outside the
       project.
     - medium
     - The ``overstress`` testbench measures every terminal pair of every
       switch and track-clock driver device, at every corner, as the
       project's ``overstress`` row. It still misses (best -80.7 mV at
       ff_hot, worst -116.5 mV at ss_cold on the schematic) and stands in
       ``signoff/pending``.
     - ``overstress`` row
   * - V5
     - CI took 116 CPU-minutes before any extracted run, mostly in budget
       sessions of about 36 s.
     - medium
     - The budget session was not shortened: the equal-level stimulus needs
       six-sample runs and fine steps near the read edges to reach 1e-4 in
       gain, so it stays at about 30 s. The extracted core's flat netlist
       made each session six times slower (174 s against 29 s). Its equal
       parallel fingers are now merged before simulation: analog fingers
       fold into one device of nf fingers, as the schematic draws them, and
       logic fingers into one device of multiplicity m. A merge into m alone
       gave the same readings within 40 uV and 29 s a session, but copies
       made with m share one finger's mismatch draw, which read the offset
       difference at 22.7 mV (3 sigma). Merged logic devices now also carry
       the kit's mult, which scales that draw to the whole width. The
       budget session's own settings were tried one at a time and none saved
       more than a few percent without moving its figures (design notes).
       The interleave and startup testbenches keep trtol at 7 with the
       sequencer in them, and the bandwidth testbench runs with a 20 ps
       maximum step, so the whole CI run of commit d07a26c took
       119 CPU-minutes, 1145 s wall. The CI run of commit 4818245, with the
       same simulations, took 150 CPU-minutes, 1441 s wall, so the
       allowance holds with no margin on a slow host.
     - CI log (wall and CPU time of every configuration)
   * - V6
     - The stability testbench reads the shunt's gm by device name, which
       the extracted netlist does not keep.
     - medium
     - The ``ringing`` testbench kicks each buffer output with about 1 mV
       of charge in hold, with the SAR loads connected, and reads the ratio
       of successive extrema past the settled level. That ratio is set by
       the loop's complex pole pair alone, and is 8.8 % for a two-pole loop
       with 60 degrees of phase margin, which is the row's limit.
     - ``buffer_ringing`` row
   * - V7
     - ``model/`` held the bench post-scripts beside the error budget.
     - low
     - Every post-script and command bench sits beside its testbench in
       ``benches/``, and ``model/`` holds the error budget and the record of
       its predictions alone.
     - none needed

Review of the buffer redesign
-----------------------------

The redesigned buffer (resistor sink, replica bias, degenerated x branch,
input and output capacitors) was read before it was built by a reviewer who
had no part in it and read only the specification, the buffer's part of the
plan and the changed plan. The reviewer simulated scratch testbenches built
from the plan's device table, with idealised reference currents and an ideal
switch in place of the bootstrapped one.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The plan's noise figure looked as if 4kT/R had been added to kit
       resistors that already carry it (155 uV of buffer noise against the
       plan's 170 uV).
     - low
     - No copy of the resistor noise is added (see V1). The built design
       reads 159.6 uV of buffer noise and 178.6 uV in total at tt.
     - ``noise``
   * - B2
     - Recovery from the SAR residue at ss_cold leaves only 0.4 ns of timing
       margin, and any cut of the shunt current below about 190 uA misses
       0.5 mV at the read instant (1.38 mV at 149 uA).
     - medium
     - The shunt stays at 200 uA at tt. The residue error of the built
       design is 0.24 mV at ss_cold in a single-channel scratch testbench.
       No own row for the residue was added; the interleaved SINAD at every
       corner carries it.
     - ``interleave`` (``function_corners``)
   * - B3
     - With 166 fF of extracted wiring on each hold node and the 0.25 pF
       input capacitor, the track bandwidth at ss_hot falls to about
       1.08 GHz, 8 % above the limit.
     - low
     - The input capacitor was not enlarged. The row is judged on the
       extracted core at every corner.
     - ``track_bandwidth``
   * - B4
     - The buffer's noise reaches the hold node through the follower's
       gate-source capacitance while tracking and is sampled with it, about
       26.5 uV differential at tt, which the hold-mode estimate leaves out.
     - low
     - The noise testbench measures the term with a track-mode ``.noise``
       of each channel and adds it in quadrature: 19.8 uV at the output,
       179.7 uV in total at tt.
     - ``noise``, ``tests/test_noise_total.py``

Review of the sampling path after extraction
--------------------------------------------

The changes made for the extracted core (retiming gates on the clk port,
stronger track-clock drivers, a 36 um switch with a 0.73 pF bootstrap
capacitor, and mult on merged logic fingers) were read before they were built
by a reviewer who had no part in them and read only the specification and the
changed plan. The reviewer simulated scratch testbenches of the two changed
blocks with the plan's extracted wiring as grounded capacitors. In those
testbenches the aperture was 336 ps at ss_cold, the clock race at least
304 ps (ff_cold) and the runt at most 0.7 mV.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The overstress row still fails. At the start of track trk leads trkb
       by about 230 ps, xstart lifts bottom while xoff still holds the gate,
       and top less gate reaches 1.682 V at ss_cold (-62 mV). At the end of
       track xguard's drain-source reaches 1.686 V (-66 mV). A NOR of trkn
       and trkb for trk, a later bottom reset and a 24 um guard were tried
       and did not pass.
     - high
     - None in this change, which does not touch the row. The row was
       missed before it (six recorded attempts in the design notes) and
       stays in ``signoff/pending``. The reviewer's proposed fix, thick-oxide
       devices for the charge pump, lift and guard, was simulated later on
       the schematic in a copy of the project. It cleared the switch's own
       devices at every corner, but the row still missed by 64 to 78 mV on
       the track-clock drivers, whose outputs are kicked past the rails by
       their input edges, and it slowed the gate, so it was not taken (the
       design notes give the figures).
     - ``overstress``, listed in ``signoff/pending``
   * - C2
     - With clk at the port, a 50 ps clock edge kicks the retiming gate's
       output through its clk nfet (trkn0 to -53 mV) and sel0 to 49 mV
       above the supply through the gate's input, at ss_cold.
     - medium
     - clk now enters the nfet away from the output and the select
       inverters are 2/4 um. On the extracted core the driver nodes still
       swing 36 to 87 mV past the rails, as they did before the change (up
       to 121 mV on sel1), from the wiring's coupling. The charge pump
       stays the row's worst case.
     - ``overstress``
   * - C3
     - The bottom-plate reset switches on the same trkb edge as the gate
       turn-off, so the input dips by 8 to 18 mV in the last 50 ps before
       the switch opens and the dip is sampled: a common-mode pedestal of
       -36 to -52 mV and a gain of 0.986. A 1 ps mismatch between the two
       edges would give about 5e-4 of gain mismatch (estimated).
     - medium
     - No change. The error budget measures each channel's gain on the
       extracted core with its mismatch, and the mismatch SNR rows read 40
       of 40 samples at or above 50 dB at ss_cold and ss_hot in the whole
       sign-off of commit d07a26c.
     - ``mismatch_snr``, ``offset_difference``
   * - C4
     - The mult treatment covers only the logic fingers. If the switch and
       its two-finger devices were merged with m alone, their mismatch
       would read 2.45 and 1.41 times too high.
     - low
     - No fault in this design: fingers 3 um and wider fold into one device
       with nf and its whole width, so their draw already has the whole
       area. Only narrower fingers are merged with m, and they carry mult.
     - ``tests/test_merge_fingers.py``

Review of the drawn core, the model and the sequencer
------------------------------------------------------

The landed project was run again from a fresh clone and read as netlists,
layout script, GDS and waveforms on the extracted core at tt, ss_cold, ff_cold
and ff_hot. The figures in the fix column come from ``signoff sim`` of one
testbench at one corner on the redrawn, extracted top level, unless the entry
names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The layout script was a netlist-driven placer and router, and the
       phase generator was not mirrored about the spine: channel 0 tapped
       clk, trk and trkb about 18 um further down (about 2 ohm each), which
       doubled the systematic skew once that resistance was counted.
     - high
     - The core is redrawn as short scripts of hand-drawn cells placed by
       coordinates, one a block (``layout/bentis_*.tcl``). The retiming cell
       is drawn once and placed mirrored about the spine, clk reaches both
       retiming gates from one point on the spine, and each track clock
       leaves its driver on the cell's centre line to both switches. The skew
       reads -0.10 to +0.04 ps over the corners against 1.4 ps, in the CI run
       of commit 9aacb20. The clock paths' resistances, worked
       from the drawn geometry, are equal for both channels (design notes).
     - ``core_skew`` at every corner, the layout fault
       ``layout_trkb_stub``
   * - W2
     - Wire was three quarters of each track clock's load and doubled the
       aperture delay at ff_hot (223 against 97 ps), costing the sampler
       9 dB of H3 and leaving the SFDR 3 dB above its limit.
     - high
     - Each channel's drivers sit between its two switches, 4 um from them.
       Extracted, trk carries 22.8 fF and trkb 19.6 fF of wiring for both
       switches together. At ff_hot the aperture is 141.7 ps (99.6 ps on the
       schematic), the hold node's own H3 -70.5 dBc (-75.9 dBc), the SFDR
       61.37 dBc (61.85 dBc on the schematic). The targets of 1.3 times the
       schematic's aperture, 3 dB of H3 and 62 dBc of SFDR are not met yet
       and stand in ``signoff/pending``.
     - ``aperture``, ``sfdr`` and the printed ``hold_h3`` at every corner
   * - W3
     - The ringing row read the bias's wake-up drift, its kick landed on
       outputs drifting by up to 111 mV, and 0 % came out by construction.
     - high
     - The bench enables the bias from its operating point, kicks only
       after 100 ns, subtracts an unkicked run of the same sample, and prints
       each kick's size and the output's drift before it as rows. The
       reading is the ratio of the rebound to the undershoot, the first two
       extrema after the kick, which for the loop's complex pole pair is
       exp(-pi zeta / sqrt(1 - zeta^2)) whatever the zero, 8.8 % at 60
       degrees of phase margin in a two-pole loop. The drawn buffers show an
       undershoot of about a quarter of the kick and no rebound above 0.2 %
       of the kick, so the row reads 0 %.
     - ``buffer_ringing``, ``ringing_kick``, ``ringing_drift``;
       ``tests/test_ringing.py`` (responses of 8.0 and 9.6 %, a missing
       kick, a drifting output, swapped records)
   * - W4
     - The overstress row compared each device with its corner's own
       supply, so the harmless ss_cold case ranked worst, and the real
       stress, 2.09 V from top plate to gate at each track start at ff, had
       a plain fix in the switch's track-start order.
     - high
     - The bottom-plate reset is held until the gate has risen (an inverter
       on the guard's stack node drives it) and the starter is gone, which
       takes the top-plate stress to 1.998 V on the schematic at ff_cold. A
       row against 1.98 V for every oxide and junction pair of the switch,
       and a row bounding the drivers' kick past the rails, are added. The
       first misses by 67 to 83 mV at the fast corners on the edge kicks
       that remain, and is recorded as out of reach with three attempts. The
       old row stays printed with its records.
     - ``switch_stress`` (out of reach, three records), ``driver_kick``,
       ``overstress``; ``tests/test_overstress_measure.py``
   * - W5
     - Several measurements had no known-answer test: the offset difference,
       the measure blocks of the skew, stability, bandwidth, buffer_dc,
       clkgen and overstress decks, the interleave power, and SINAD with the
       image bin.
     - medium
     - Each has one now. The deck tests cut the bench's own measure lines
       out of the deck at test time and run them in ngspice on synthetic
       waveforms. The tests found three faults, which are mended: the old
       overstress figure left out the new keep net, and the power and runt
       measures printed a value from a run that ended inside their windows.
     - ``tests/test_budget_offset.py``, ``test_skew_measure.py``,
       ``test_stability_measure.py``, ``test_bandwidth_measure.py``,
       ``test_buffer_dc_measure.py``, ``test_clkgen_measure.py``,
       ``test_overstress_measure.py``, ``test_power_measure.py``,
       ``test_sinad.py``; the new figures have theirs too
       (``test_bias_lines_measure.py``, ``test_interleave_record.py``,
       ``test_spectrum.py`` for the hold node's H3, ``test_ringing.py``)
   * - W6
     - Records that did not match the files.
     - medium
     - Corrected: the out-of-reach records of attempts 3 and 5 say which
       testbench and design they ran, the review table cites the existing
       test file and the run behind its figure, the design notes no longer
       place a junction in the wire-load file, and the pending reason of the
       overstress row is rewritten from the redrawn top level's runs.
     - reading
   * - W7
     - No guard ring round the switches' deep n-wells, flip-flops next to
       one channel's switches, supplies at one end, clk and q under a metal4
       bus, inp beside vcas for 394 um, and a layout fault 6 to 11 times the
       limit.
     - medium
     - Each switch's deep n-well has its own vss guard ring, as has the
       phase generator. The supplies enter at both sides in rings, the
       ports sit on the block's edges (the hold nodes and track clocks are
       probe ports labelled where they run), clk, rst_n and q run down the
       centre column between vss shields and on through channel 1's half as
       the same nets, and the bias lines only cross the input pair. The
       layout fault is a 9 fF probe route left on one trkb, which moves the
       skew to 2.5 ps at ff_hot and ff_cold.
     - ``drc``, ``lvs``, ``core_skew`` and the layout fault
   * - W8
     - image_model held at tt alone, an environment switch dropped the
       agreement figure during the sweep, and the results table named the
       checked-out commit.
     - low
     - image_model holds at tt, ss_cold and ss_hot. The sweep is its own
       bench, ``budget_sweep``, run only by ``make budget-sweep``. The
       results table names the commit of the run it was written from.
     - ``image_model``, ``model_agreement``
   * - W9
     - The noise estimate's scope was not stated.
     - low
     - The datasheet states it: the buffer's hold-mode noise integrated to
       10 GHz, the track-mode term and the hold capacitors' kT/C, and not
       the SAR's own kT/C.
     - reading
   * - W10
     - ``make interleave`` failed on a fresh clone because it did not build
       the layout and extraction that it simulates.
     - medium
     - Every target that simulates depends on the extracted netlists and the
       sequencer's build, which depend on the layout scripts and schematics.
     - ``tests/test_make.py``, and ``make interleave`` on a fresh clone of
       commit 61cb5b3, which drew, extracted and simulated in 5 min 36 s

Review of the redrawn core's plan
---------------------------------

The plan for the redraw, the drawn top level, the held bottom-plate reset and
the new stability and overstress rows was read before it was built by a
reviewer who had no part in it and read only the specification and the
changed plan. The reviewer simulated the switch change, the rows' readings and
the stability bench on the schematic in a copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With the starter removed and a 4 um reset, the bottom plate dips to
       -211 mV at ff_cold (-287 mV at ff_hot) while the top plate hands its
       charge to the gate, so xpull's gate-source reaches 2.17 V, worse than
       before the change.
     - high
     - The reset is 16 um and driven by an inverter on the stack node rather
       than a NAND with trk, so it stays fully on until the gate has risen.
       The dip is about 66 mV at ff_cold and the worst pair 2.076 V on the
       schematic, 2.047 V extracted, against 2.108 V before.
     - ``switch_stress`` and its first record
   * - D2
     - At ff, where vdd is 1.98 V, the 1.98 V row leaves nothing for any
       kick, and the driver row allows kicks that fail the switch row.
     - high
     - Two attempts against the kicks (slower track-start edges, a
       cancelling capacitor on the lift node) each took about 10 mV off. The
       row stays, recorded as out of reach, and the driver row bounds the
       kicks on their own.
     - ``switch_stress`` records 2 and 3, ``driver_kick``
   * - D3
     - The pair list was not stated: the n-wells on the top plate reach
       2.37 V against the substrate, and drain-source was left out.
     - medium
     - The bench lists every pair explicitly: gate to source, drain and
       body, drain to source, source and drain to body, device by device.
       The wells' own junctions to the substrate and the deep n-well are left
       out, as they are rated far above the supply.
     - ``switch_stress``, ``tests/test_overstress_measure.py``
   * - D4
     - An input step's overshoot read 10 to 12 % on loops with 74 to 80
       degrees of phase margin, from the zero and the follower's
       gate-source coupling, so an overshoot row would fail a stable loop.
     - high
     - The kick stays at the output, and the reading is the ratio of
       successive extrema after the kick, which depends on the complex pole
       pair alone. The loop probe of the schematic (``buffer_stability``)
       stays beside it.
     - ``buffer_ringing``, ``buffer_stability``
   * - D5
     - Capacitance-only extraction cannot see a skew from unequal clock
       resistance of the size of the 0.2 ps target.
     - medium
     - The clock paths are mirror images, and their resistances are worked
       from the drawn geometry in the design notes.
     - design notes, ``core_skew``
   * - D6
     - clk, rst_n and q run down channel 0's centre column only, and inp and
       inn cannot both cross the centre on y = 0.
     - low
     - The three lines carry on through channel 1's centre column as the
       same nets. inp runs as a pair at y = +-1.6 um and inn as one line at
       y = 0, both on metal4, so each is symmetric about the spine.
     - ``core_skew``, ``offset_difference``

Review of the SAR interface
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A plain 1.8 V transmission gate onto 1 pF stops short of 1.00 V from
       0.70 V at ss, 1.62 V, -40 C.
     - medium
     - Datasheet and Sequencer guide require a boosted switch.
     - ``sar_load`` of every whole-circuit bench; plain gate unsimulated
