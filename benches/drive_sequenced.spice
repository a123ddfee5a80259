* BENTIS supply, reference, master clock and sequencer inputs

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias 20u

* master clock through 50 ohm, falling at 10.025 ns and every 10 ns after
vclk clksrc 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clksrc clk 50

* reset pulse, then enable, each in a low clock phase
* Reset is asserted after time zero because a reset held low from time zero
* does not reach the sequencer through d_cosim and leaves it unknown. No
* edge lies on a rising clock edge, so the synchronisers see no race and the
* release falls on the same clock edge at every corner.
vrstasync rst_n_async_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 2.5n 0 2.55n {vdd})
ven en_src 0 pwl(0 0 12.5n 0 12.55n {vdd})
rrstasync rst_n_async_src rst_n_async 1k
ren en_src en 1k
