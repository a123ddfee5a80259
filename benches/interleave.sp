* BENTIS interleaved record

.include $ROOT/spice/bentis_channel.spice
.include $ROOT/spice/bentis_core.spice
.include $ROOT/spice/bentis_top.spice
.include $ROOT/benches/sar_load.spice

* record timing
* The sequencer starts converting with the sample taken on the clock falling
* at 140.025 ns. The record skips the first ten conversions, so that the bias
* has settled for 195 ns, and starts with the sample taken at 240.025 ns.
.param fin={115/256*100e6} trec0=240.025e-9 ampl=0.25 vcm=0.45

.include $ROOT/benches/drive_sequenced.spice

* differential input, 25 ohm a side
vinp inp_emf 0 sin({vcm} {ampl} {fin} 0 0 {-360*fin*trec0})
vinn inn_emf 0 sin({vcm} {ampl} {fin} 0 0 {180-360*fin*trec0})
rinp inp_emf inp 25
rinn inn_emf inn 25

xtop vdd 0 clk bias_en rst_n ibias inp inn out0p out0n out1p out1n q bentis_top

.include $ROOT/benches/sar_sequenced.spice

.control
set num_threads=1
* With XSPICE devices in the deck ngspice lowers trtol from 7 to 1, which
* takes 60 % more time points. Keep the value that every other testbench uses.
set xtrtol=7
save v(xsar0p.sar) v(xsar0n.sar) v(xsar1p.sar) v(xsar1n.sar) v(tag) v(conv0) v(conv1) i(vdd) v(vdd)
save v(xtop.hold0p) v(xtop.hold0n) v(xtop.hold1p) v(xtop.hold1n)
tran 0.1n 2806n

* supply power over the record
* measure: begin
* meas clips its window at the end of the run, so a short run prints no power
meas tran supply_current avg i(vdd) from=240n to=2800n
let stop = time[length(time) - 1]
if stop ge 2.8e-6
  let power_mw = -supply_current * v(vdd)[0] * 1000
  echo "power_mw = $&power_mw"
else
  echo "interleave: the run ends before the power window closes"
end
* measure: end

* find every conversion half a period after it starts
let sar0 = v(xsar0p.sar) - v(xsar0n.sar)
let sar1 = v(xsar1p.sar) - v(xsar1n.sar)
let hold0 = v(xtop.hold0p) - v(xtop.hold0n)
let hold1 = v(xtop.hold1p) - v(xtop.hold1n)
let tagged = v(tag)
let converting0 = v(conv0)
let converting1 = v(conv1)
linearize sar0 sar1 hold0 hold1 tagged converting0 converting1
set recordplot = $curplot
let skipped = 10
let length = 256
let samples = unitvec(length)
let holds = unitvec(length)
let conversions = 0
let edge = 0
while edge lt 280
  let falling = 10.025e-9 + edge*10e-9
  let flag = floor((falling + 5e-9)/0.1e-9 + 0.5)
  if (converting0[flag] gt 0.5) | (converting1[flag] gt 0.5)
    let index = conversions - skipped
    if (index ge 0) & (index lt length)

      * read the SAR named by tag 0.1 ns before its switch opens
      let point = floor((falling + 0.2e-9)/0.1e-9 + 0.5)
      * and the hold node it was taken from, at the same instant
      if tagged[flag] gt 0.5
        let samples[index] = sar1[point]
        let holds[index] = hold1[point]
      else
        let samples[index] = sar0[point]
        let holds[index] = hold0[point]
      end
      if index eq 0
        let first = falling - 10e-9
        echo "interleave: record starts with the sample taken at $&first s"
      end
    end
    let conversions = conversions + 1
  end
  let edge = edge + 1
end

* hand the record to the post-script
let needed = skipped + length
if conversions lt needed
  echo "interleave: error: $&conversions conversions, the record needs $&needed"
else
  let record = unitvec(3)
  let record[0] = 100e6
  let record[1] = 115/256*100e6
  let record[2] = length
  setplot new
  let samples = {$recordplot}.samples
  wrdata samples.txt samples
  setplot new
  let holds = {$recordplot}.holds
  wrdata holds.txt holds
  setplot new
  let record = {$recordplot}.record
  wrdata record.txt record
end
.endc
.end
