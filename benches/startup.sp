* BENTIS wake-up from enable

.include $ROOT/spice/bentis_channel.spice
.include $ROOT/spice/bentis_core.spice
.include $ROOT/spice/bentis_top.spice
.include $ROOT/benches/sar_load.spice

.include $ROOT/benches/drive_sequenced.spice

* dc input, 0.3 V differential, 25 ohm a side
vinp inp_emf 0 0.60
vinn inn_emf 0 0.30
rinp inp_emf inp 25
rinn inn_emf inn 25

xtop vdd 0 clk bias_en rst_n ibias inp inn out0p out0n out1p out1n q bentis_top

.include $ROOT/benches/sar_sequenced.spice

.control
set num_threads=1
* With XSPICE devices in the deck ngspice lowers trtol from 7 to 1. Keep the
* value that every other testbench uses.
set xtrtol=7
save v(xsar0p.sar) v(xsar0n.sar) v(xsar1p.sar) v(xsar1n.sar) v(tag) v(conv0) v(conv1)
tran 0.1n 547n

* find every conversion half a period after it starts
let sar0 = v(xsar0p.sar) - v(xsar0n.sar)
let sar1 = v(xsar1p.sar) - v(xsar1n.sar)
let tagged = v(tag)
let converting0 = v(conv0)
let converting1 = v(conv1)
linearize sar0 sar1 tagged converting0 converting1
set recordplot = $curplot
let length = 40
let samples = unitvec(length)
let first = 0
let conversions = 0
let edge = 0
while edge lt 54
  let falling = 10.025e-9 + edge*10e-9
  let flag = floor((falling + 5e-9)/0.1e-9 + 0.5)
  if ((converting0[flag] gt 0.5) | (converting1[flag] gt 0.5)) & (conversions lt length)

    * read the SAR named by tag 0.1 ns before its switch opens
    let point = floor((falling + 0.2e-9)/0.1e-9 + 0.5)
    if tagged[flag] gt 0.5
      let samples[conversions] = sar1[point]
    else
      let samples[conversions] = sar0[point]
    end
    if conversions eq 0
      let first = falling + 0.2e-9
    end
    let conversions = conversions + 1
  end
  let edge = edge + 1
end

* enable time, first read, sample period, count
if conversions lt length
  echo "startup: error: $&conversions conversions, the record needs $&length"
else
  let record = unitvec(4)
  let record[0] = 12.525e-9
  let record[1] = first
  let record[2] = 10e-9
  let record[3] = length
  setplot new
  let samples = {$recordplot}.samples
  wrdata samples.txt samples
  setplot new
  let record = {$recordplot}.record
  wrdata record.txt record
end
.endc
.end
