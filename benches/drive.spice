* BENTIS supply, reference and master clock

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias 20u

* master clock through 50 ohm, falling at 10.025 ns and every 10 ns after
vclk clksrc 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clksrc clk 50

* enable, then reset released one clock later on a rising edge
ven en 0 pwl(0 0 15n 0 15.05n {vdd})
vrst rst_n 0 pwl(0 0 25n 0 25.05n {vdd})
