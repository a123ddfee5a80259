* BENTIS replica bias on the drawn top level

.include $ROOT/spice/bentis_channel.spice
.include $ROOT/spice/bentis_core.spice
.include $ROOT/spice/bentis_top.spice
.include $ROOT/benches/sar_load.spice

* supply, reference and enable, clock parked low so that both channels hold
vdd vdd 0 {vdd}
iref vdd ibias 20u
ven en 0 {vdd}
vrst rst_n 0 0
vclk clk 0 0

* mid-scale dc input, 25 ohm a side
vinp inp_emf 0 0.45
vinn inn_emf 0 0.45
rinp inp_emf inp 25
rinn inn_emf inn 25

xtop vdd 0 clk en rst_n ibias inp inn out0p out0n out1p out1n q bentis_top

.include $ROOT/benches/sar_static.spice

.control
set num_threads=1
op

* each buffer's folding node against the bias's replica of it
let replica = v(xtop.xbias.vrep)
let error = 0
foreach node v(xtop.xcore.xch0.xbuf.fp) v(xtop.xcore.xch0.xbuf.fn) v(xtop.xcore.xch1.xbuf.fp) v(xtop.xcore.xch1.xbuf.fn)
  let error = max(error, abs($node - replica))
end
let replica_mv = 1000*replica
let replica_error_mv = 1000*error
echo "replica_mv = $&replica_mv"
echo "replica_error_mv = $&replica_error_mv"
.endc
.end
