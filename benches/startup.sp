* BENTIS wake-up from enable

.include $ROOT/spice/bentis_channel.spice
.include $ROOT/spice/bentis_core.spice
.include $ROOT/spice/bentis_top.spice
.include $ROOT/spice/bentis_wires.spice
.include $ROOT/benches/sar_load.spice

.include $ROOT/benches/drive.spice

* dc input, 0.3 V differential, 25 ohm a side
vinp inp_emf 0 0.60
vinn inn_emf 0 0.30
rinp inp_emf inp 25
rinn inn_emf inn 25

xtop vdd 0 clk en rst_n ibias inp inn out0p out0n out1p out1n q bentis_top

.include $ROOT/benches/sar_clocked.spice

.control
set num_threads=1
save v(xsar0p.sar) v(xsar0n.sar) v(xsar1p.sar) v(xsar1n.sar)
tran 25p 452n

* read every sample 0.1 ns before its SAR opens
let sar0 = v(xsar0p.sar) - v(xsar0n.sar)
let sar1 = v(xsar1p.sar) - v(xsar1n.sar)
linearize sar0 sar1
set recordplot = $curplot
let length = 40
let samples = unitvec(length)
let index = 0
while index < length
  let point = floor((40.025e-9 + index*10e-9 + 10.2e-9)/25e-12 + 0.5)
  let odd = index - 2*floor(index/2)
  if odd eq 0
    let samples[index] = sar0[point]
  else
    let samples[index] = sar1[point]
  end
  let index = index + 1
end

* enable time, first read, sample period, count
let record = unitvec(4)
let record[0] = 15.025e-9
let record[1] = 50.225e-9
let record[2] = 10e-9
let record[3] = length
setplot new
let samples = {$recordplot}.samples
wrdata samples.txt samples
setplot new
let record = {$recordplot}.record
wrdata record.txt record
.endc
.end
