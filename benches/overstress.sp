* BENTIS switch and driver overstress

.include $ROOT/spice/bentis_channel.spice
.include $ROOT/spice/bentis_core.spice
.include $ROOT/benches/sar_load.spice

.include $ROOT/benches/drive.spice

* full-scale dc input, 25 ohm a side
* The p sides then sit at the top of the swing, where the gates ride highest,
* and the n sides at the bottom.
vinp inp_emf 0 0.70
vinn inn_emf 0 0.20
rinp inp_emf inp 25
rinn inn_emf inn 25

* core and bias, placed directly so that inner nets keep one name on both netlists
xcore vdd 0 clk rst_n inp inn out0p out0n out1p out1n vbn vbp vcas q
+ hold0p hold0n hold1p hold1n trk0 trk0b trk1 trk1b bentis_core
xbias vdd 0 en ibias vbn vbp vcas bentis_bias

* bias lines across the core, estimated
cw_vbn vbn 0 50f
cw_vbp vbp 0 50f
cw_vcas vcas 0 50f

.include $ROOT/benches/sar_clocked.spice

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(hold0p) v(hold0n) v(hold1p) v(hold1n) v(trk0) v(trk0b) v(trk1) v(trk1b)
save v(xcore.xclk.trkn0) v(xcore.xclk.trkm0) v(xcore.xclk.trkn1) v(xcore.xclk.trkm1)
save v(xcore.xch0.xswp.gate) v(xcore.xch0.xswp.top) v(xcore.xch0.xswp.bottom) v(xcore.xch0.xswp.lift) v(xcore.xch0.xswp.stack)
save v(xcore.xch0.xswn.gate) v(xcore.xch0.xswn.top) v(xcore.xch0.xswn.bottom) v(xcore.xch0.xswn.lift) v(xcore.xch0.xswn.stack)
save v(xcore.xch1.xswp.gate) v(xcore.xch1.xswp.top) v(xcore.xch1.xswp.bottom) v(xcore.xch1.xswp.lift) v(xcore.xch1.xswp.stack)
save v(xcore.xch1.xswn.gate) v(xcore.xch1.xswn.top) v(xcore.xch1.xswn.bottom) v(xcore.xch1.xswn.lift) v(xcore.xch1.xswn.stack)

* two track phases of each channel, after reset
* Edges last tens of ps, so the step is held at 5 ps.
tran 5p 82n 38n 5p
let supply = v(vdd)[0]
let vss = 0*v(vdd)

* every terminal pair of every switch device
let worst = 0
foreach side 0 1 2 3
  if $side = 0
    let in = v(inp)
    let inx = v(inn)
    let out = v(hold0p)
    let trk = v(trk0)
    let trkb = v(trk0b)
    let gate = v(xcore.xch0.xswp.gate)
    let top = v(xcore.xch0.xswp.top)
    let bottom = v(xcore.xch0.xswp.bottom)
    let lift = v(xcore.xch0.xswp.lift)
    let stack = v(xcore.xch0.xswp.stack)
  end
  if $side = 1
    let in = v(inn)
    let inx = v(inp)
    let out = v(hold0n)
    let trk = v(trk0)
    let trkb = v(trk0b)
    let gate = v(xcore.xch0.xswn.gate)
    let top = v(xcore.xch0.xswn.top)
    let bottom = v(xcore.xch0.xswn.bottom)
    let lift = v(xcore.xch0.xswn.lift)
    let stack = v(xcore.xch0.xswn.stack)
  end
  if $side = 2
    let in = v(inp)
    let inx = v(inn)
    let out = v(hold1p)
    let trk = v(trk1)
    let trkb = v(trk1b)
    let gate = v(xcore.xch1.xswp.gate)
    let top = v(xcore.xch1.xswp.top)
    let bottom = v(xcore.xch1.xswp.bottom)
    let lift = v(xcore.xch1.xswp.lift)
    let stack = v(xcore.xch1.xswp.stack)
  end
  if $side = 3
    let in = v(inn)
    let inx = v(inp)
    let out = v(hold1n)
    let trk = v(trk1)
    let trkb = v(trk1b)
    let gate = v(xcore.xch1.xswn.gate)
    let top = v(xcore.xch1.xswn.top)
    let bottom = v(xcore.xch1.xswn.bottom)
    let lift = v(xcore.xch1.xswn.lift)
    let stack = v(xcore.xch1.xswn.stack)
  end

  * switch, dummy and bottom-plate devices
  let pair = vecmax(abs(in - gate))
  let pair = max(pair, vecmax(abs(in - out)))
  let pair = max(pair, vecmax(abs(in - bottom)))
  let pair = max(pair, vecmax(abs(gate - out)))
  let pair = max(pair, vecmax(abs(gate - bottom)))
  let pair = max(pair, vecmax(abs(out - bottom)))
  let pair = max(pair, vecmax(abs(inx - vss)))
  let pair = max(pair, vecmax(abs(inx - out)))
  let pair = max(pair, vecmax(abs(out - vss)))
  let pair = max(pair, vecmax(abs(bottom - trkb)))
  let pair = max(pair, vecmax(abs(bottom - vss)))
  let pair = max(pair, vecmax(abs(trkb - vss)))
  let pair = max(pair, vecmax(abs(in - trk)))
  let pair = max(pair, vecmax(abs(trk - bottom)))

  * charge pump and gate lift
  let pair = max(pair, vecmax(abs(v(vdd) - gate)))
  let pair = max(pair, vecmax(abs(v(vdd) - top)))
  let pair = max(pair, vecmax(abs(gate - top)))
  let pair = max(pair, vecmax(abs(gate - lift)))
  let pair = max(pair, vecmax(abs(lift - top)))
  let pair = max(pair, vecmax(abs(lift - trk)))
  let pair = max(pair, vecmax(abs(lift - bottom)))
  let pair = max(pair, vecmax(abs(lift - v(vdd))))
  let pair = max(pair, vecmax(abs(trk - v(vdd))))

  * turn-off guard
  let pair = max(pair, vecmax(abs(gate - stack)))
  let pair = max(pair, vecmax(abs(v(vdd) - stack)))
  let pair = max(pair, vecmax(abs(stack - trkb)))
  let pair = max(pair, vecmax(abs(stack - vss)))
  let pair_mv = 1000*pair
  echo "switch $side largest pair: $&pair_mv mV"
  let worst = max(worst, pair)
end

* track clock drivers, inverters on the supply rails
foreach net v(xcore.xclk.trkn0) v(xcore.xclk.trkm0) v(trk0) v(trk0b) v(xcore.xclk.trkn1) v(xcore.xclk.trkm1) v(trk1) v(trk1b)
  let pair = max(vecmax(abs($net)), vecmax(abs(v(vdd) - $net)))
  let worst = max(worst, pair)
end
let pair = max(vecmax(abs(v(xcore.xclk.trkn0) - v(trk0))), vecmax(abs(v(xcore.xclk.trkn0) - v(xcore.xclk.trkm0))))
let pair = max(pair, vecmax(abs(v(xcore.xclk.trkm0) - v(trk0b))))
let pair = max(pair, vecmax(abs(v(xcore.xclk.trkn1) - v(trk1))))
let pair = max(pair, vecmax(abs(v(xcore.xclk.trkn1) - v(xcore.xclk.trkm1))))
let pair = max(pair, vecmax(abs(v(xcore.xclk.trkm1) - v(trk1b))))
let worst = max(worst, pair)

let worst_mv = 1000*worst
let headroom_mv = 1000*(supply - worst)
echo "largest_mv = $&worst_mv"
echo "headroom_mv = $&headroom_mv"
.endc
.end
