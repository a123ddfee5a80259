* BENTIS buffer ringing in hold

.include $ROOT/spice/bentis_channel.spice
.include $ROOT/spice/bentis_core.spice
.include $ROOT/spice/bentis_top.spice
.include $ROOT/spice/bentis_wires.spice
.include $ROOT/benches/sar_load.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias 20u

* master clock through 50 ohm, stopped low after six periods
* Both channels then hold, the p sides at the bottom of the swing and the n
* sides at the top.
vclk clksrc 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n 6)
rclk clksrc clk 50
ven en 0 pwl(0 0 15n 0 15.05n {vdd})
vrst rst_n 0 pwl(0 0 25n 0 25.05n {vdd})

* dc input at the swing ends, 25 ohm a side
vinp inp_emf 0 0.2
vinn inn_emf 0 0.7
rinp inp_emf inp 25
rinn inn_emf inn 25

xtop vdd 0 clk en rst_n ibias inp inn out0p out0n out1p out1n q bentis_top

.include $ROOT/benches/sar_static.spice

* charge kicks into each output through 1 kohm, about 1 mV each
vkick0p kick0p 0 pwl(0 0 90n 0 90.05n 0.2)
vkick0n kick0n 0 pwl(0 0 110n 0 110.05n 0.2)
vkick1p kick1p 0 pwl(0 0 130n 0 130.05n 0.2)
vkick1n kick1n 0 pwl(0 0 150n 0 150.05n 0.2)
rkick0p kick0p drive0p 1k
rkick0n kick0n drive0n 1k
rkick1p kick1p drive1p 1k
rkick1n kick1n drive1n 1k
xkick0p drive0p out0p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xkick0n drive0n out0n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xkick1p drive1p out1p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xkick1n drive1n out1n sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1
save v(out0p) v(out0n) v(out1p) v(out1n)
tran 10p 170n 80n 10p

* hand the outputs to the post-script
linearize v(out0p) v(out0n) v(out1p) v(out1n)
wrdata ringing.txt v(out0p) v(out0n) v(out1p) v(out1n)
.endc
.end
