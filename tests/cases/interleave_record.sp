* SAR capacitors, hold nodes and sequencer outputs of known shape

.param vdd=1.8

* supply with a steady load, for the power lines
vdd vdd 0 {vdd}
iload vdd 0 4m

* both channels convert on every edge, tag high on odd edges
* tag and conv are read 5 ns after each falling edge at 10.025 ns plus 10 ns steps.
vconv0 conv0 0 1.8
vconv1 conv1 0 0
vtag tag 0 pulse(0 1.8 20.025n 0.1n 0.1n 9.8n 20n)

* each differential node a ramp of its own slope, in volts per microsecond
vsar0p xsar0p_sar 0 pwl(0 0 3u 0.3)
vsar0n xsar0n_sar 0 0
vsar1p xsar1p_sar 0 pwl(0 0 3u 0.6)
vsar1n xsar1n_sar 0 0
vhold0p hold0p 0 pwl(0 0 3u 0.9)
vhold0n hold0n 0 0
vhold1p hold1p 0 pwl(0 0 3u 1.5)
vhold1n hold1n 0 0

.control
set num_threads=1
tran 0.1n 2806n
* measure
.endc
.end
