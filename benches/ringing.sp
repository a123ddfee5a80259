* BENTIS buffer ringing in hold

.include $ROOT/spice/bentis_channel.spice
.include $ROOT/spice/bentis_core.spice
.include $ROOT/spice/bentis_top.spice
.include $ROOT/benches/sar_load.spice

* supply and reference, enabled from the start
* The bias then starts from its operating point, so the outputs have settled long
* before the first kick; the wake-up has its own testbench.
vdd vdd 0 {vdd}
iref vdd ibias 20u
ven en 0 {vdd}
vrst rst_n 0 pwl(0 0 25n 0 25.05n {vdd})

* master clock through 50 ohm, stopped low after six periods
* Both channels then hold, the p sides at the bottom of the swing and the n
* sides at the top.
vclk clksrc 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n 6)
rclk clksrc clk 50

* dc input at the swing ends, 25 ohm a side
vinp inp_emf 0 0.2
vinn inn_emf 0 0.7
rinp inp_emf inp 25
rinn inn_emf inn 25

xtop vdd 0 clk en rst_n ibias inp inn out0p out0n out1p out1n q bentis_top

.include $ROOT/benches/sar_static.spice

* charge kicks into each output through 1 kohm, about 5 mV each at the output
.param kick=0.2
vkick0p kick0p 0 pwl(0 0 100n 0 100.05n {kick})
vkick0n kick0n 0 pwl(0 0 120n 0 120.05n {kick})
vkick1p kick1p 0 pwl(0 0 140n 0 140.05n {kick})
vkick1n kick1n 0 pwl(0 0 160n 0 160.05n {kick})
rkick0p kick0p drive0p 1k
rkick0n kick0n drive0n 1k
rkick1p kick1p drive1p 1k
rkick1n kick1n drive1n 1k
xkick0p drive0p out0p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xkick0n drive0n out0n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xkick1p drive1p out1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xkick1n drive1n out1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6

.control
set num_threads=1
save v(out0p) v(out0n) v(out1p) v(out1n)

* kicked run, then the same run unkicked
tran 10p 180n 90n 10p
linearize v(out0p) v(out0n) v(out1p) v(out1n)
wrdata ringing_kicked.txt v(out0p) v(out0n) v(out1p) v(out1n)
alterparam kick=0
reset
tran 10p 180n 90n 10p
linearize v(out0p) v(out0n) v(out1p) v(out1n)
wrdata ringing_still.txt v(out0p) v(out0n) v(out1p) v(out1n)
.endc
.end
