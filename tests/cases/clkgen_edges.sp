* Phase generator edges of known timing

.param vdd=1.8
.param delay_a=200p delay_b=260p delay_c=230p delay_d=290p
.param sel0_low=0 sel0_end=1.8 sel1_high=1.8 sel1_end=0
.param glitch_reset0=40m glitch_reset1=30m glitch_hold0=60m glitch_hold1=50m
.param done0=40n done1=50n after0=0 after1=0

* supply and master clock, falling at 10.025 ns and every 10 ns after
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)

* select lines, each edge 20 ps long and centred on its time
* sel0 rises at 20 ns, falls delay_a after the fourth clock fall and rises
* again delay_d after the fifth. sel1 rises delay_b after the fourth and falls
* delay_c after the fifth.
vsel0 sel0 0 pwl(0 0 19.99n 0 20.01n {vdd} {40.015n+delay_a} {vdd} {40.035n+delay_a} {sel0_low}
+ {50.015n+delay_d} {sel0_low} {50.035n+delay_d} {sel0_end})
vsel1 sel1 0 pwl(0 0 {40.015n+delay_b} 0 {40.035n+delay_b} {sel1_high} {50.015n+delay_c} {sel1_high}
+ {50.035n+delay_c} {sel1_end})

* track clocks with one glitch in reset and one in hold
* Each track phase ends with a 100 ps fall from done0 or done1 to after0 or
* after1, so it passes a tenth of the supply 90 ps after it.
vtrk0 trk0 0 pwl(0 0 19.9n 0 20n {glitch_reset0} 20.1n 0 34.9n 0 35n {vdd} {done0} {vdd} {done0+100p} {after0}
+ 46.9n {after0} 47n {after0+glitch_hold0} 47.1n {after0} 54.9n {after0} 55n {vdd} 60n {vdd} 60.1n {after0})
vtrk1 trk1 0 pwl(0 0 29.9n 0 30n {glitch_reset1} 30.1n 0 44.9n 0 45n {vdd} {done1} {vdd} {done1+100p} {after1}
+ 56.9n {after1} 57n {after1+glitch_hold1} 57.1n {after1} 64.9n {after1} 65n {vdd} 70n {vdd} 70.1n {after1})

.control
set num_threads=1
tran 10p 100n
* measure
.endc
.end
