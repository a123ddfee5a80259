* BENTIS track bandwidth

.include $ROOT/spice/bentis_channel.spice
.include $ROOT/spice/bentis_core.spice
.include $ROOT/spice/bentis_top.spice
.include $ROOT/benches/sar_load.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias 20u

* master clock through 50 ohm
* Eleven plain periods charge both bootstrap capacitors, then the clock is
* held high for 20 ns in a track phase of channel 0 and again of channel 1.
vclka clkb 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n 11)
vclkb clkc clkb pulse(0 {vdd} 115n 50p 50p 19.95n 100n 1)
vclkc clksrc clkc pulse(0 {vdd} 145n 50p 50p 19.95n 100n 1)
rclk clksrc clk 50

* enable, then reset released one clock later
ven en 0 pwl(0 0 15n 0 15.05n {vdd})
vrst rst_n 0 pwl(0 0 25n 0 25.05n {vdd})

* 10 mV differential steps at mid-scale, 25 ohm a side
vinp inp_emf 0 pwl(0 0.45 120n 0.45 120.02n 0.455 150n 0.455 150.02n 0.45)
vinn inn_emf 0 pwl(0 0.45 120n 0.45 120.02n 0.445 150n 0.445 150.02n 0.45)
rinp inp_emf inp 25
rinn inn_emf inn 25

xtop vdd 0 clk en rst_n ibias inp inn out0p out0n out1p out1n q bentis_top

.include $ROOT/benches/sar_static.spice

.control
set num_threads=1
save v(xtop.hold0p) v(xtop.hold0n) v(xtop.hold1p) v(xtop.hold1n)
* A 20 ps maximum step reads the 63 % point within 0.1 % of a 5 ps one at
* ss_hot, in a third of the time.
tran 0.1n 160n 100n 20p
let hold0 = v(xtop.hold0p) - v(xtop.hold0n)
let hold1 = v(xtop.hold1p) - v(xtop.hold1n)
wrdata track_step.txt hold0 hold1

* time constant from the 63 % point of each step
meas tran before0 find hold0 at=119.9n
meas tran after0 find hold0 at=130n
let level0 = before0 + 0.6321*(after0 - before0)
meas tran cross0 when hold0=$&level0 cross=1 from=120n
let f3db_0 = 1e-9/(2*3.14159265*(cross0 - 120.01e-9))
echo "f3db_ghz = $&f3db_0"

meas tran before1 find hold1 at=149.9n
meas tran after1 find hold1 at=160n
let level1 = before1 + 0.6321*(after1 - before1)
meas tran cross1 when hold1=$&level1 cross=1 from=150n
let f3db_1 = 1e-9/(2*3.14159265*(cross1 - 150.01e-9))
echo "f3db_ghz = $&f3db_1"
.endc
.end
