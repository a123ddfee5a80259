* BENTIS phase generator races

.include $ROOT/spice/bentis_channel.spice
.include $ROOT/spice/bentis_core.spice
.include $ROOT/benches/sar_load.spice

.include $ROOT/benches/drive.spice

* full-scale input, 25 ohm a side
vinp inp_emf 0 0.7
vinn inn_emf 0 0.2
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

.include $ROOT/benches/sar_static.spice

.control
set num_threads=1
save v(clk) v(xcore.xclk.sel0) v(xcore.xclk.sel1) v(trk0) v(trk1) v(vdd)
tran 10p 100n
let half = v(vdd)[0]/2

* clk falling at the retiming gates to a select line moving, two edges of each kind
meas tran race_a trig v(clk) val=$&half fall=4 targ v(xcore.xclk.sel0) val=$&half fall=1
meas tran race_b trig v(clk) val=$&half fall=4 targ v(xcore.xclk.sel1) val=$&half rise=1
meas tran race_c trig v(clk) val=$&half fall=5 targ v(xcore.xclk.sel1) val=$&half fall=1
meas tran race_d trig v(clk) val=$&half fall=5 targ v(xcore.xclk.sel0) val=$&half rise=2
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
meas tran runt_reset0 max v(trk0) from=1n to=34.5n
meas tran runt_reset1 max v(trk1) from=1n to=44.5n
* The hold windows open once each channel's own sampling edge has passed 10 %
* of the supply, because the drawn spine delays that edge by up to 0.9 ns.
let tenth = v(vdd)[0]/10
meas tran done0 when v(trk0)=$&tenth fall=1 from=36n
meas tran done1 when v(trk1)=$&tenth fall=1 from=46n
let open0 = done0 + 0.3e-9
let open1 = done1 + 0.3e-9
meas tran runt_hold0 max v(trk0) from=$&open0 to=54.5n
meas tran runt_hold1 max v(trk1) from=$&open1 to=64.5n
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
let runt_mv = runt*1000
echo "runt_mv = $&runt_mv"
.endc
.end
