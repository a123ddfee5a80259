* BENTIS bootstrapped sampling switch

.subckt bentis_bootsw vdd vss in inx out trk trkb

* sampling switch and dummy
* The switch sits in an isolated p-well tied to bottom, so its bulk follows the input in track
* and returns to vss in hold. This keeps gate-bulk within the supply and removes body effect.
xswitch in gate out bottom sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 as=6.96 ad=5.22 ps=50.32 pd=37.74 $ Ron about 50 ohm at ss_hot with the extracted gate wiring
xdummy inx vss out vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 as=6.96 ad=5.22 ps=50.32 pd=37.74 $ copy of switch

* bootstrap capacitor
xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ 0.73 pF, keeps Vgs near 0.8 vdd against the extracted gate and top wiring

* charge pump in hold
xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ recharge within hold
* The reset holds the bottom plate at vss until the gate has risen, so the top plate never rises
* above vdd while the gate is still low.
xreset bottom keep vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58 $ holds the bottom plate against the gate's charge

* gate lift in track
xlift gate lift top top sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58 $ fast gate rise
xfollow in gate bottom bottom sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ bottom plate follows input
xpull lift trk bottom bottom sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ overpowers xrelease, gate rises soon after bottom
xrelease lift gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ weak, loses to xpull
* Pull lift up as soon as track ends so that xlift stops draining the capacitor into the falling gate.
* The n-well sits on vdd, not on top, because trk reaches vss while top is still at vin + vdd.
* lift rises at most about 100 mV above vdd, so the drain junction stays off.
xclear lift trk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ beats the gate fall

* gate turn-off
* The guard device keeps the turn-off device within the supply while the gate sits at vin + vdd.
* Its own isolated p-well is tied to its source for the same reason.
xguard gate vdd stack stack sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58 $ fast gate fall
xoff stack trkb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58 $ fast gate fall
* Cancel the charge that trkb couples into stack through xoff, which would pull the gate below vss.
xcancel stack trk sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ larger pulls trk below vss at the gate fall

* bottom plate release
* stack follows the gate up to vdd less a threshold and never above the supply, so it
* tells the reset that the gate has risen.
xkn keep stack vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ logic size
xkp keep stack vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ logic size

.ends bentis_bootsw
