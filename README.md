# BENTIS

BENTIS is a two-channel time-interleaved bootstrapped track-and-hold in SKY130.
It is the shared front end of a microcontroller's dual-ADC interleaved mode, in
which two 50 MS/s 10-bit SAR channels act as one 100 MS/s converter. Both
channels take turns on the falling edges of one 100 MHz master clock. Each
holds its sample on a pair of 1 pF MIM capacitors and drives its own SAR
channel through a differential folded flipped-voltage-follower buffer. Both
sampling edges are cut from the same master-clock edge by two identical gates,
and the divide-by-two only chooses which gate passes the edge, so the
systematic skew between channels is set by two matched gates rather than by
the divider.

```
  clk --> clock buffer --> gate clock node --+--> retime gate 0 --> trk0/trk0b --> channel 0 --> out0p/out0n --> SAR 0
                               |             |          ^ sel0 = q & run
                               +-> 2 inverters --> run, divide-by-2 <-- rst_n
                                             |          v sel1 = qb & run
                                             +--> retime gate 1 --> trk1/trk1b --> channel 1 --> out1p/out1n --> SAR 1
  inp/inn (25 ohm a side) --> both channels
  ibias 20 uA, en --> bias --> vbn, vbp, vcas to all four buffer sides
  channel = 2 bootstrapped switches + 2 hold capacitors + differential folded FVF
```

The circuit is hand-written SPICE from kit devices, one block a file in
`spice/`. The plain ngspice testbenches are in `benches/`, and the
post-scripts that turn their records into figures are in `model/`.

## Results

RESULTS_TABLE

## Use

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, Python 3 with NumPy and
pytest, and the sign-off tool `signoff`, which the project needs and does not
provide. Only a `signoff run` whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

Run the main job, the interleaved record at the typical corner:

```
make interleave
```

Run the unit tests and the whole sign-off, which is the test command that CI
calls:

```
make check
```

`make bench BENCH=clkgen CORNER=ss_cold` runs any one testbench at one corner.
`.ci/run` installs the Python packages into `build/venv` and then runs
`make check`.

## Blocks

| Block | File | Ports |
|---|---|---|
| Clock generator | `spice/bentis_clkgen.spice` | vdd vss clk rst_n trk0 trk0b trk1 trk1b q |
| Bootstrapped switch | `spice/bentis_bootsw.spice` | vdd vss in inx out trk trkb |
| Folded FVF buffer | `spice/bentis_fvf.spice` | vdd vss inp inn outp outn vbn vbp vcas |
| Bias | `spice/bentis_bias.spice` | vdd vss en ibias vbn vbp vcas |
| Channel | `spice/bentis_channel.spice` | vdd vss inp inn outp outn trk trkb vbn vbp vcas |
| Core | `spice/bentis_core.spice` | vdd vss clk rst_n inp inn out0p out0n out1p out1n vbn vbp vcas q |
| Top level | `spice/bentis_top.spice` | vdd vss clk en rst_n ibias inp inn out0p out0n out1p out1n q |

Estimated wire loads sit in `spice/bentis_wires.spice` on inner nets of the
instance `xtop`, so every whole-circuit testbench names its instance `xtop`.

## Timing

The divider toggles on the falling edge of the delayed clock, so the select
lines change only after the clock has fallen at both retiming gates. Channel k
tracks during the high half of every other clock period and samples on the
next falling edge. rst_n is taken on the delayed falling edge into the run
flip-flop. While run is low the divider is held at q = 1 and both channels
hold, so channel 0 takes the first sample after release. rst_n also clears
both select lines directly, so neither channel tracks before run is known
after power-up.

Each SAR closes its sampling switch 1 ns after its channel's sampling edge and
opens it 10.3 ns after that edge. While it converts, its capacitor is held at
a residue at the far end of the output swing (0.70 V on the p side, 1.20 V on
the n side). Every testbench reads the SAR capacitor 0.1 ns before its switch
opens.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the
  run that covers each.
- `doc/design_notes.rst`: each design failure met so far, with its cause and
  fix.
