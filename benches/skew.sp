* BENTIS core sampling skew

.include $ROOT/spice/bentis_bias.spice
.include $ROOT/benches/sar_load.spice

* supply, reference and bias
* The bias is enabled from the operating point, so the core is settled when
* reset is released.
vdd vdd 0 {vdd}
iref vdd ibias 20u
ven en 0 {vdd}
xbias vdd 0 en ibias vbn vbp vcas bentis_bias

* master clock through 50 ohm, channel 0 sampling first at 30.025 ns
* Reset is released after one falling clock edge, which clears the run
* flip-flop from whatever state the operating point left it in.
vclk clksrc 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clksrc clk 50
vrst rst_n 0 pwl(0 0 15n 0 15.05n {vdd})

* triangle input, 25 ohm a side
* The triangle repeats with the 10 ns sample period, so both channels sample
* the same level and slope. Its 0.2 V/ns differential ramp crosses mid-scale
* 1 ns before (early) or after (late) the sampling edge, rising or falling,
* four samples at a time in the order rise early, fall early, fall late, rise
* late. The last two samples of each four are read, so that the sample before
* and the channel's own previous sample belong to the same run. With two samples
* at a time the other channel's previous sample, held in another run, moved
* the skew by 1.9 ps at tt. Extra points on the ramp every 40 ps from 0.2 ns
* before to 0.6 ns after each read edge are break points that hold the time
* step there. Without them the skew read 0.25 ps at ss_cold, against 0.01 ps.
vinp inp_emf 0 pwl(0n 0.5475 1.525n 0.7 6.525n 0.2 11.525n 0.7 16.525n 0.2 21.525n 0.7 26.525n 0.2
+ 31.525n 0.7 36.525n 0.2 41.525n 0.7 46.525n 0.2 49.825n 0.53 49.865n 0.534 49.905n 0.538
+ 49.945n 0.542 49.985n 0.546 50.025n 0.55 50.065n 0.554 50.105n 0.558 50.145n 0.562 50.185n 0.566
+ 50.225n 0.57 50.265n 0.574 50.305n 0.578 50.345n 0.582 50.385n 0.586 50.425n 0.59 50.465n 0.594
+ 50.505n 0.598 50.545n 0.602 50.585n 0.606 50.625n 0.61 51.525n 0.7 56.525n 0.2 59.825n 0.53
+ 59.865n 0.534 59.905n 0.538 59.945n 0.542 59.985n 0.546 60.025n 0.55 60.065n 0.554 60.105n 0.558
+ 60.145n 0.562 60.185n 0.566 60.225n 0.57 60.265n 0.574 60.305n 0.578 60.345n 0.582 60.385n 0.586
+ 60.425n 0.59 60.465n 0.594 60.505n 0.598 60.545n 0.602 60.585n 0.606 60.625n 0.61 61.525n 0.7
+ 66.525n 0.7 71.525n 0.2 76.525n 0.7 81.525n 0.2 86.525n 0.7 89.825n 0.37 89.865n 0.366
+ 89.905n 0.362 89.945n 0.358 89.985n 0.354 90.025n 0.35 90.065n 0.346 90.105n 0.342 90.145n 0.338
+ 90.185n 0.334 90.225n 0.33 90.265n 0.326 90.305n 0.322 90.345n 0.318 90.385n 0.314 90.425n 0.31
+ 90.465n 0.306 90.505n 0.302 90.545n 0.298 90.585n 0.294 90.625n 0.29 91.525n 0.2 96.525n 0.7
+ 99.825n 0.37 99.865n 0.366 99.905n 0.362 99.945n 0.358 99.985n 0.354 100.025n 0.35 100.065n 0.346
+ 100.105n 0.342 100.145n 0.338 100.185n 0.334 100.225n 0.33 100.265n 0.326 100.305n 0.322
+ 100.345n 0.318 100.385n 0.314 100.425n 0.31 100.465n 0.306 100.505n 0.302 100.545n 0.298
+ 100.585n 0.294 100.625n 0.29 101.525n 0.2 108.525n 0.7 113.525n 0.2 118.525n 0.7 123.525n 0.2
+ 128.525n 0.7 129.825n 0.57 129.865n 0.566 129.905n 0.562 129.945n 0.558 129.985n 0.554
+ 130.025n 0.55 130.065n 0.546 130.105n 0.542 130.145n 0.538 130.185n 0.534 130.225n 0.53
+ 130.265n 0.526 130.305n 0.522 130.345n 0.518 130.385n 0.514 130.425n 0.51 130.465n 0.506
+ 130.505n 0.502 130.545n 0.498 130.585n 0.494 130.625n 0.49 133.525n 0.2 138.525n 0.7
+ 139.825n 0.57 139.865n 0.566 139.905n 0.562 139.945n 0.558 139.985n 0.554 140.025n 0.55
+ 140.065n 0.546 140.105n 0.542 140.145n 0.538 140.185n 0.534 140.225n 0.53 140.265n 0.526
+ 140.305n 0.522 140.345n 0.518 140.385n 0.514 140.425n 0.51 140.465n 0.506 140.505n 0.502
+ 140.545n 0.498 140.585n 0.494 140.625n 0.49 143.525n 0.2 148.525n 0.2 153.525n 0.7 158.525n 0.2
+ 163.525n 0.7 168.525n 0.2 169.825n 0.33 169.865n 0.334 169.905n 0.338 169.945n 0.342
+ 169.985n 0.346 170.025n 0.35 170.065n 0.354 170.105n 0.358 170.145n 0.362 170.185n 0.366
+ 170.225n 0.37 170.265n 0.374 170.305n 0.378 170.345n 0.382 170.385n 0.386 170.425n 0.39
+ 170.465n 0.394 170.505n 0.398 170.545n 0.402 170.585n 0.406 170.625n 0.41 173.525n 0.7
+ 178.525n 0.2 179.825n 0.33 179.865n 0.334 179.905n 0.338 179.945n 0.342 179.985n 0.346
+ 180.025n 0.35 180.065n 0.354 180.105n 0.358 180.145n 0.362 180.185n 0.366 180.225n 0.37
+ 180.265n 0.374 180.305n 0.378 180.345n 0.382 180.385n 0.386 180.425n 0.39 180.465n 0.394
+ 180.505n 0.398 180.545n 0.402 180.585n 0.406 180.625n 0.41 183.525n 0.7)
vinn inn_emf 0 pwl(0n 0.3525 1.525n 0.2 6.525n 0.7 11.525n 0.2 16.525n 0.7 21.525n 0.2 26.525n 0.7
+ 31.525n 0.2 36.525n 0.7 41.525n 0.2 46.525n 0.7 49.825n 0.37 49.865n 0.366 49.905n 0.362
+ 49.945n 0.358 49.985n 0.354 50.025n 0.35 50.065n 0.346 50.105n 0.342 50.145n 0.338 50.185n 0.334
+ 50.225n 0.33 50.265n 0.326 50.305n 0.322 50.345n 0.318 50.385n 0.314 50.425n 0.31 50.465n 0.306
+ 50.505n 0.302 50.545n 0.298 50.585n 0.294 50.625n 0.29 51.525n 0.2 56.525n 0.7 59.825n 0.37
+ 59.865n 0.366 59.905n 0.362 59.945n 0.358 59.985n 0.354 60.025n 0.35 60.065n 0.346 60.105n 0.342
+ 60.145n 0.338 60.185n 0.334 60.225n 0.33 60.265n 0.326 60.305n 0.322 60.345n 0.318 60.385n 0.314
+ 60.425n 0.31 60.465n 0.306 60.505n 0.302 60.545n 0.298 60.585n 0.294 60.625n 0.29 61.525n 0.2
+ 66.525n 0.2 71.525n 0.7 76.525n 0.2 81.525n 0.7 86.525n 0.2 89.825n 0.53 89.865n 0.534
+ 89.905n 0.538 89.945n 0.542 89.985n 0.546 90.025n 0.55 90.065n 0.554 90.105n 0.558 90.145n 0.562
+ 90.185n 0.566 90.225n 0.57 90.265n 0.574 90.305n 0.578 90.345n 0.582 90.385n 0.586 90.425n 0.59
+ 90.465n 0.594 90.505n 0.598 90.545n 0.602 90.585n 0.606 90.625n 0.61 91.525n 0.7 96.525n 0.2
+ 99.825n 0.53 99.865n 0.534 99.905n 0.538 99.945n 0.542 99.985n 0.546 100.025n 0.55 100.065n 0.554
+ 100.105n 0.558 100.145n 0.562 100.185n 0.566 100.225n 0.57 100.265n 0.574 100.305n 0.578
+ 100.345n 0.582 100.385n 0.586 100.425n 0.59 100.465n 0.594 100.505n 0.598 100.545n 0.602
+ 100.585n 0.606 100.625n 0.61 101.525n 0.7 108.525n 0.2 113.525n 0.7 118.525n 0.2 123.525n 0.7
+ 128.525n 0.2 129.825n 0.33 129.865n 0.334 129.905n 0.338 129.945n 0.342 129.985n 0.346
+ 130.025n 0.35 130.065n 0.354 130.105n 0.358 130.145n 0.362 130.185n 0.366 130.225n 0.37
+ 130.265n 0.374 130.305n 0.378 130.345n 0.382 130.385n 0.386 130.425n 0.39 130.465n 0.394
+ 130.505n 0.398 130.545n 0.402 130.585n 0.406 130.625n 0.41 133.525n 0.7 138.525n 0.2
+ 139.825n 0.33 139.865n 0.334 139.905n 0.338 139.945n 0.342 139.985n 0.346 140.025n 0.35
+ 140.065n 0.354 140.105n 0.358 140.145n 0.362 140.185n 0.366 140.225n 0.37 140.265n 0.374
+ 140.305n 0.378 140.345n 0.382 140.385n 0.386 140.425n 0.39 140.465n 0.394 140.505n 0.398
+ 140.545n 0.402 140.585n 0.406 140.625n 0.41 143.525n 0.7 148.525n 0.7 153.525n 0.2 158.525n 0.7
+ 163.525n 0.2 168.525n 0.7 169.825n 0.57 169.865n 0.566 169.905n 0.562 169.945n 0.558
+ 169.985n 0.554 170.025n 0.55 170.065n 0.546 170.105n 0.542 170.145n 0.538 170.185n 0.534
+ 170.225n 0.53 170.265n 0.526 170.305n 0.522 170.345n 0.518 170.385n 0.514 170.425n 0.51
+ 170.465n 0.506 170.505n 0.502 170.545n 0.498 170.585n 0.494 170.625n 0.49 173.525n 0.2
+ 178.525n 0.7 179.825n 0.57 179.865n 0.566 179.905n 0.562 179.945n 0.558 179.985n 0.554
+ 180.025n 0.55 180.065n 0.546 180.105n 0.542 180.145n 0.538 180.185n 0.534 180.225n 0.53
+ 180.265n 0.526 180.305n 0.522 180.345n 0.518 180.385n 0.514 180.425n 0.51 180.465n 0.506
+ 180.505n 0.502 180.545n 0.498 180.585n 0.494 180.625n 0.49 183.525n 0.2)
rinp inp_emf inp 25
rinn inn_emf inn 25

xcore vdd 0 clk rst_n inp inn out0p out0n out1p out1n vbn vbp vcas q
+ hold0p hold0n hold1p hold1n trk0 trk0b trk1 trk1b bentis_core

* SAR loads in operation
vacq0 acquire0 0 pulse(0 3.3 31n 50p 50p 9.25n 20n)
vacq1 acquire1 0 pulse(0 3.3 41n 50p 50p 9.25n 20n)
vres0 reset0 0 pulse(0 3.3 41.3n 50p 50p 9.15n 20n)
vres1 reset1 0 pulse(0 3.3 31.3n 50p 50p 9.15n 20n)
vresp residuep 0 0.70
vresn residuen 0 1.20
xsar0p out0p 0 acquire0 reset0 residuep bentis_sar_load
xsar0n out0n 0 acquire0 reset0 residuen bentis_sar_load
xsar1p out1p 0 acquire1 reset1 residuep bentis_sar_load
xsar1n out1n 0 acquire1 reset1 residuen bentis_sar_load

.control
set num_threads=1
save v(hold0p) v(hold0n) v(hold1p) v(hold1n)
tran 3.62n 191n
let hold0 = v(hold0p) - v(hold0n)
let hold1 = v(hold1p) - v(hold1n)

* held level 9.8 ns after each sampling edge
* The extracted core's switch opens up to 0.9 ns after the edge at ss, so the
* level is read once the SAR has connected and the buffer has recovered.
meas tran rise_early_ch0 find hold0 at=59.825n
meas tran rise_early_ch1 find hold1 at=69.825n
meas tran fall_early_ch0 find hold0 at=99.825n
meas tran fall_early_ch1 find hold1 at=109.825n
meas tran fall_late_ch0 find hold0 at=139.825n
meas tran fall_late_ch1 find hold1 at=149.825n
meas tran rise_late_ch0 find hold0 at=179.825n
meas tran rise_late_ch1 find hold1 at=189.825n

* effective sampling instant of each channel
* A held level is offset + gain * direction * 0.2 V/ns * (instant + shift),
* so the sum over the four runs with signs + + - - (rise early, rise late,
* fall early, fall late) is 4 gain 0.2 V/ns instant, and with signs + - - +
* it is the same with the 1 ns shift in place of the instant. Offset, gain
* and even-order terms drop out of the ratio.
let total0 = rise_early_ch0 + rise_late_ch0 - fall_early_ch0 - fall_late_ch0
let spread0 = rise_early_ch0 - rise_late_ch0 - fall_early_ch0 + fall_late_ch0
let total1 = rise_early_ch1 + rise_late_ch1 - fall_early_ch1 - fall_late_ch1
let spread1 = rise_early_ch1 - rise_late_ch1 - fall_early_ch1 + fall_late_ch1
let instant0 = 1000 * total0 / spread0
let instant1 = 1000 * total1 / spread1
echo "instant_ch0_ps = $&instant0"
echo "instant_ch1_ps = $&instant1"

* channel 1 against channel 0, 10 ns later
let skew = instant1 - instant0
echo "skew_ps = $&skew"
.endc
.end
