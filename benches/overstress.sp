* BENTIS switch and driver overstress

.include $ROOT/spice/bentis_channel.spice
.include $ROOT/spice/bentis_core.spice
.include $ROOT/spice/bentis_top.spice
.include $ROOT/benches/sar_load.spice

.include $ROOT/benches/drive.spice

* full-scale dc input, 25 ohm a side
* The p sides then sit at the top of the swing, where the gates ride highest,
* and the n sides at the bottom.
vinp inp_emf 0 0.70
vinn inn_emf 0 0.20
rinp inp_emf inp 25
rinn inn_emf inn 25

xtop vdd 0 clk en rst_n ibias inp inn out0p out0n out1p out1n q bentis_top

.include $ROOT/benches/sar_clocked.spice

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(xtop.hold0p) v(xtop.hold0n) v(xtop.hold1p) v(xtop.hold1n) v(xtop.trk0) v(xtop.trk0b) v(xtop.trk1) v(xtop.trk1b)
save v(xtop.xcore.xclk.trkn0) v(xtop.xcore.xclk.trkm0) v(xtop.xcore.xclk.trkn1) v(xtop.xcore.xclk.trkm1)
save v(xtop.xcore.xch0.xswp.gate) v(xtop.xcore.xch0.xswp.top) v(xtop.xcore.xch0.xswp.bottom) v(xtop.xcore.xch0.xswp.lift) v(xtop.xcore.xch0.xswp.stack) v(xtop.xcore.xch0.xswp.keep)
save v(xtop.xcore.xch0.xswn.gate) v(xtop.xcore.xch0.xswn.top) v(xtop.xcore.xch0.xswn.bottom) v(xtop.xcore.xch0.xswn.lift) v(xtop.xcore.xch0.xswn.stack) v(xtop.xcore.xch0.xswn.keep)
save v(xtop.xcore.xch1.xswp.gate) v(xtop.xcore.xch1.xswp.top) v(xtop.xcore.xch1.xswp.bottom) v(xtop.xcore.xch1.xswp.lift) v(xtop.xcore.xch1.xswp.stack) v(xtop.xcore.xch1.xswp.keep)
save v(xtop.xcore.xch1.xswn.gate) v(xtop.xcore.xch1.xswn.top) v(xtop.xcore.xch1.xswn.bottom) v(xtop.xcore.xch1.xswn.lift) v(xtop.xcore.xch1.xswn.stack) v(xtop.xcore.xch1.xswn.keep)

* two track phases of each channel, after reset
* Edges last tens of ps, so the step is held at 5 ps.
tran 5p 82n 38n 5p
let supply = v(vdd)[0]
let vss = 0*v(vdd)

* every terminal pair of every switch device
let worst = 0
let stress = 0
foreach side 0 1 2 3
  if $side = 0
    let in = v(inp)
    let inx = v(inn)
    let out = v(xtop.hold0p)
    let trk = v(xtop.trk0)
    let trkb = v(xtop.trk0b)
    let gate = v(xtop.xcore.xch0.xswp.gate)
    let top = v(xtop.xcore.xch0.xswp.top)
    let bottom = v(xtop.xcore.xch0.xswp.bottom)
    let lift = v(xtop.xcore.xch0.xswp.lift)
    let stack = v(xtop.xcore.xch0.xswp.stack)
    let keep = v(xtop.xcore.xch0.xswp.keep)
  end
  if $side = 1
    let in = v(inn)
    let inx = v(inp)
    let out = v(xtop.hold0n)
    let trk = v(xtop.trk0)
    let trkb = v(xtop.trk0b)
    let gate = v(xtop.xcore.xch0.xswn.gate)
    let top = v(xtop.xcore.xch0.xswn.top)
    let bottom = v(xtop.xcore.xch0.xswn.bottom)
    let lift = v(xtop.xcore.xch0.xswn.lift)
    let stack = v(xtop.xcore.xch0.xswn.stack)
    let keep = v(xtop.xcore.xch0.xswn.keep)
  end
  if $side = 2
    let in = v(inp)
    let inx = v(inn)
    let out = v(xtop.hold1p)
    let trk = v(xtop.trk1)
    let trkb = v(xtop.trk1b)
    let gate = v(xtop.xcore.xch1.xswp.gate)
    let top = v(xtop.xcore.xch1.xswp.top)
    let bottom = v(xtop.xcore.xch1.xswp.bottom)
    let lift = v(xtop.xcore.xch1.xswp.lift)
    let stack = v(xtop.xcore.xch1.xswp.stack)
    let keep = v(xtop.xcore.xch1.xswp.keep)
  end
  if $side = 3
    let in = v(inn)
    let inx = v(inp)
    let out = v(xtop.hold1n)
    let trk = v(xtop.trk1)
    let trkb = v(xtop.trk1b)
    let gate = v(xtop.xcore.xch1.xswn.gate)
    let top = v(xtop.xcore.xch1.xswn.top)
    let bottom = v(xtop.xcore.xch1.xswn.bottom)
    let lift = v(xtop.xcore.xch1.xswn.lift)
    let stack = v(xtop.xcore.xch1.xswn.stack)
    let keep = v(xtop.xcore.xch1.xswn.keep)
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

  * bottom plate release
  let pair = max(pair, vecmax(abs(keep - bottom)))
  let pair = max(pair, vecmax(abs(keep - vss)))
  let pair = max(pair, vecmax(abs(stack - keep)))
  let pair = max(pair, vecmax(abs(keep - v(vdd))))
  let pair_mv = 1000*pair
  echo "switch $side largest pair: $&pair_mv mV"
  let worst = max(worst, pair)

  * oxide and junction pairs of every device, against the highest supply
  * Gate to source, drain and body, drain to source, and source and drain to body, device
  * by device. The wells' own junctions to the substrate and the deep n-well are rated far
  * above the supply and are left out.
  let oxide = vecmax(abs(gate - in))
  let oxide = max(oxide, vecmax(abs(in - out)))
  let oxide = max(oxide, vecmax(abs(inx - out)))
  let oxide = max(oxide, vecmax(abs(gate - out)))
  let oxide = max(oxide, vecmax(abs(gate - bottom)))
  let oxide = max(oxide, vecmax(abs(in - bottom)))
  let oxide = max(oxide, vecmax(abs(out - bottom)))
  let oxide = max(oxide, vecmax(abs(inx - vss)))
  let oxide = max(oxide, vecmax(abs(out - vss)))
  let oxide = max(oxide, vecmax(abs(gate - v(vdd))))
  let oxide = max(oxide, vecmax(abs(gate - top)))
  let oxide = max(oxide, vecmax(abs(v(vdd) - top)))
  let oxide = max(oxide, vecmax(abs(keep - bottom)))
  let oxide = max(oxide, vecmax(abs(keep - vss)))
  let oxide = max(oxide, vecmax(abs(bottom - vss)))
  let oxide = max(oxide, vecmax(abs(lift - gate)))
  let oxide = max(oxide, vecmax(abs(lift - top)))
  let oxide = max(oxide, vecmax(abs(trk - lift)))
  let oxide = max(oxide, vecmax(abs(trk - bottom)))
  let oxide = max(oxide, vecmax(abs(lift - bottom)))
  let oxide = max(oxide, vecmax(abs(trk - v(vdd))))
  let oxide = max(oxide, vecmax(abs(lift - v(vdd))))
  let oxide = max(oxide, vecmax(abs(v(vdd) - gate)))
  let oxide = max(oxide, vecmax(abs(v(vdd) - stack)))
  let oxide = max(oxide, vecmax(abs(gate - stack)))
  let oxide = max(oxide, vecmax(abs(trkb - stack)))
  let oxide = max(oxide, vecmax(abs(trkb - vss)))
  let oxide = max(oxide, vecmax(abs(stack - vss)))
  let oxide = max(oxide, vecmax(abs(stack - keep)))
  let oxide = max(oxide, vecmax(abs(keep - v(vdd))))
  let oxide_mv = 1000*oxide
  echo "switch $side largest oxide or junction pair: $&oxide_mv mV"
  let stress = max(stress, oxide)
end

* track clock drivers, inverters on the supply rails
let kick = 0
foreach net v(xtop.xcore.xclk.trkn0) v(xtop.xcore.xclk.trkm0) v(xtop.trk0) v(xtop.trk0b) v(xtop.xcore.xclk.trkn1) v(xtop.xcore.xclk.trkm1) v(xtop.trk1) v(xtop.trk1b)
  let pair = max(vecmax(abs($net)), vecmax(abs(v(vdd) - $net)))
  let worst = max(worst, pair)
  let kick = max(kick, vecmax($net - v(vdd)))
  let kick = max(kick, vecmax(-$net))
end
let pair = max(vecmax(abs(v(xtop.xcore.xclk.trkn0) - v(xtop.trk0))), vecmax(abs(v(xtop.xcore.xclk.trkn0) - v(xtop.xcore.xclk.trkm0))))
let pair = max(pair, vecmax(abs(v(xtop.xcore.xclk.trkm0) - v(xtop.trk0b))))
let pair = max(pair, vecmax(abs(v(xtop.xcore.xclk.trkn1) - v(xtop.trk1))))
let pair = max(pair, vecmax(abs(v(xtop.xcore.xclk.trkn1) - v(xtop.xcore.xclk.trkm1))))
let pair = max(pair, vecmax(abs(v(xtop.xcore.xclk.trkm1) - v(xtop.trk1b))))
let worst = max(worst, pair)

let worst_mv = 1000*worst
let headroom_mv = 1000*(supply - worst)
echo "largest_mv = $&worst_mv"
echo "headroom_mv = $&headroom_mv"
let stress_mv = 1000*stress
let kick_mv = 1000*kick
echo "stress_mv = $&stress_mv"
echo "driver_kick_mv = $&kick_mv"
.endc
.end
