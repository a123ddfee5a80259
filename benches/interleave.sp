* BENTIS interleaved record

.include $ROOT/spice/bentis_channel.spice
.include $ROOT/spice/bentis_core.spice
.include $ROOT/spice/bentis_top.spice
.include $ROOT/spice/bentis_wires.spice
.include $ROOT/benches/sar_load.spice

* record timing
* Sample 0 is taken by channel 0 on the clock falling at 40.025 ns; the
* record starts with sample 16, after the wake-up.
.param fin={115/256*100e6} trec0=200.025e-9 ampl=0.25 vcm=0.45

.include $ROOT/benches/drive.spice

* differential input, 25 ohm a side
vinp inp_emf 0 sin({vcm} {ampl} {fin} 0 0 {-360*fin*trec0})
vinn inn_emf 0 sin({vcm} {ampl} {fin} 0 0 {180-360*fin*trec0})
rinp inp_emf inp 25
rinn inn_emf inn 25

xtop vdd 0 clk en rst_n ibias inp inn out0p out0n out1p out1n q bentis_top

.include $ROOT/benches/sar_clocked.spice

.control
set num_threads=1
save v(xsar0p.sar) v(xsar0n.sar) v(xsar1p.sar) v(xsar1n.sar) i(vdd) v(vdd)
tran 0.1n 2762n 190.025n

* supply power over the record
meas tran supply_current avg i(vdd) from=200n to=2760n
let power_mw = -supply_current * v(vdd)[0] * 1000
echo "power_mw = $&power_mw"

* read each SAR 0.1 ns before it opens
let sar0 = v(xsar0p.sar) - v(xsar0n.sar)
let sar1 = v(xsar1p.sar) - v(xsar1n.sar)
linearize sar0 sar1
set recordplot = $curplot
let length = 256
let samples = unitvec(length)
let index = 0
while index < length
  let absolute = index + 16
  let point = floor((40.025e-9 + absolute*10e-9 + 10.2e-9 - 190.025e-9)/0.1e-9 + 0.5)
  let odd = absolute - 2*floor(absolute/2)
  if odd eq 0
    let samples[index] = sar0[point]
  else
    let samples[index] = sar1[point]
  end
  let index = index + 1
end

* hand the record to the post-script
let record = unitvec(3)
let record[0] = 100e6
let record[1] = 115/256*100e6
let record[2] = length
setplot new
let samples = {$recordplot}.samples
wrdata samples.txt samples
setplot new
let record = {$recordplot}.record
wrdata record.txt record
.endc
.end
