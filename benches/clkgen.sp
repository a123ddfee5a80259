* BENTIS phase generator races

.include $ROOT/spice/bentis_channel.spice
.include $ROOT/spice/bentis_core.spice
.include $ROOT/spice/bentis_top.spice
.include $ROOT/benches/sar_load.spice

.include $ROOT/benches/drive.spice

* full-scale input, 25 ohm a side
vinp inp_emf 0 0.7
vinn inn_emf 0 0.2
rinp inp_emf inp 25
rinn inn_emf inn 25

xtop vdd 0 clk en rst_n ibias inp inn out0p out0n out1p out1n q bentis_top

.include $ROOT/benches/sar_static.spice

.control
set num_threads=1
save v(clk) v(xtop.xcore.xclk.sel0) v(xtop.xcore.xclk.sel1) v(xtop.trk0) v(xtop.trk1) v(vdd)
tran 10p 100n
let half = v(vdd)[0]/2

* clk falling at the retiming gates to a select line moving, two edges of each kind
meas tran race_a trig v(clk) val=$&half fall=4 targ v(xtop.xcore.xclk.sel0) val=$&half fall=1
meas tran race_b trig v(clk) val=$&half fall=4 targ v(xtop.xcore.xclk.sel1) val=$&half rise=1
meas tran race_c trig v(clk) val=$&half fall=5 targ v(xtop.xcore.xclk.sel1) val=$&half fall=1
meas tran race_d trig v(clk) val=$&half fall=5 targ v(xtop.xcore.xclk.sel0) val=$&half rise=2
let race = race_a
if race_b < race
  let race = race_b
end
if race_c < race
  let race = race_c
end
if race_d < race
  let race = race_d
end
let race_ps = race*1e12
echo "race_ps = $&race_ps"

* holding channel's track clock, during reset and between its track phases
meas tran runt_reset0 max v(xtop.trk0) from=1n to=34.5n
meas tran runt_reset1 max v(xtop.trk1) from=1n to=44.5n
* The hold windows open once each channel's own sampling edge has passed 10 %
* of the supply, because the drawn clock path delays that edge.
let tenth = v(vdd)[0]/10
meas tran done0 when v(xtop.trk0)=$&tenth fall=1 from=36n
meas tran done1 when v(xtop.trk1)=$&tenth fall=1 from=46n
let open0 = done0 + 0.3e-9
let open1 = done1 + 0.3e-9
meas tran runt_hold0 max v(xtop.trk0) from=$&open0 to=54.5n
meas tran runt_hold1 max v(xtop.trk1) from=$&open1 to=64.5n
let runt = runt_reset0
if runt_reset1 > runt
  let runt = runt_reset1
end
if runt_hold0 > runt
  let runt = runt_hold0
end
if runt_hold1 > runt
  let runt = runt_hold1
end
* meas clips its window at the end of the run, so a short run prints no runt
let stop = time[length(time) - 1]
let runt_mv = runt*1000
if stop ge 64.5e-9
  echo "runt_mv = $&runt_mv"
else
  echo "clkgen: the run ends before the last hold window closes"
end
.endc
.end
