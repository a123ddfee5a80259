* Switch and driver nets of known swing

.param vdd=1.8 mid=0.9
.param pulse_trkn1=0 pulse_trkm0=0

* pulse on each switch net, sides in bench order
.param gate0p=0 top0p=0 bottom0p=0 lift0p=0 stack0p=0 keep0p=0
.param gate0n=0 top0n=0 bottom0n=0 lift0n=0 stack0n=0 keep0n=0
.param gate1p=0 top1p=0 bottom1p=0 lift1p=0 stack1p=0 keep1p=0
.param gate1n=0 top1n=0 bottom1n=0 lift1n=0 stack1n=0 keep1n=0

* supply and every other net at mid-supply
vvdd vdd 0 {vdd}
vinp inp 0 {mid}
vinn inn 0 {mid}
vhold0p hold0p 0 {mid}
vhold0n hold0n 0 {mid}
vhold1p hold1p 0 {mid}
vhold1n hold1n 0 {mid}
vtrk0 trk0 0 {mid}
vtrk0b trk0b 0 {mid}
vtrk1 trk1 0 {mid}
vtrk1b trk1b 0 {mid}

* driver inner nets, each able to kick past a rail at 60 ns
vtrkn0 trkn0 0 {mid}
vtrkm0 trkm0 0 pwl(0 {mid} 60n {mid} 60.1n {mid+pulse_trkm0} 60.2n {mid})
vtrkn1 trkn1 0 pwl(0 {mid} 60n {mid} 60.1n {mid+pulse_trkn1} 60.2n {mid})
vtrkm1 trkm1 0 {mid}

* switch nets, each able to pulse at 60 ns
vxch0_xswp_gate xch0_xswp_gate 0 pwl(0 {mid} 60n {mid} 60.1n {mid+gate0p} 60.2n {mid})
vxch0_xswp_top xch0_xswp_top 0 pwl(0 {mid} 60n {mid} 60.1n {mid+top0p} 60.2n {mid})
vxch0_xswp_bottom xch0_xswp_bottom 0 pwl(0 {mid} 60n {mid} 60.1n {mid+bottom0p} 60.2n {mid})
vxch0_xswp_lift xch0_xswp_lift 0 pwl(0 {mid} 60n {mid} 60.1n {mid+lift0p} 60.2n {mid})
vxch0_xswp_stack xch0_xswp_stack 0 pwl(0 {mid} 60n {mid} 60.1n {mid+stack0p} 60.2n {mid})
vxch0_xswp_keep xch0_xswp_keep 0 pwl(0 {mid} 60n {mid} 60.1n {mid+keep0p} 60.2n {mid})
vxch0_xswn_gate xch0_xswn_gate 0 pwl(0 {mid} 60n {mid} 60.1n {mid+gate0n} 60.2n {mid})
vxch0_xswn_top xch0_xswn_top 0 pwl(0 {mid} 60n {mid} 60.1n {mid+top0n} 60.2n {mid})
vxch0_xswn_bottom xch0_xswn_bottom 0 pwl(0 {mid} 60n {mid} 60.1n {mid+bottom0n} 60.2n {mid})
vxch0_xswn_lift xch0_xswn_lift 0 pwl(0 {mid} 60n {mid} 60.1n {mid+lift0n} 60.2n {mid})
vxch0_xswn_stack xch0_xswn_stack 0 pwl(0 {mid} 60n {mid} 60.1n {mid+stack0n} 60.2n {mid})
vxch0_xswn_keep xch0_xswn_keep 0 pwl(0 {mid} 60n {mid} 60.1n {mid+keep0n} 60.2n {mid})
vxch1_xswp_gate xch1_xswp_gate 0 pwl(0 {mid} 60n {mid} 60.1n {mid+gate1p} 60.2n {mid})
vxch1_xswp_top xch1_xswp_top 0 pwl(0 {mid} 60n {mid} 60.1n {mid+top1p} 60.2n {mid})
vxch1_xswp_bottom xch1_xswp_bottom 0 pwl(0 {mid} 60n {mid} 60.1n {mid+bottom1p} 60.2n {mid})
vxch1_xswp_lift xch1_xswp_lift 0 pwl(0 {mid} 60n {mid} 60.1n {mid+lift1p} 60.2n {mid})
vxch1_xswp_stack xch1_xswp_stack 0 pwl(0 {mid} 60n {mid} 60.1n {mid+stack1p} 60.2n {mid})
vxch1_xswp_keep xch1_xswp_keep 0 pwl(0 {mid} 60n {mid} 60.1n {mid+keep1p} 60.2n {mid})
vxch1_xswn_gate xch1_xswn_gate 0 pwl(0 {mid} 60n {mid} 60.1n {mid+gate1n} 60.2n {mid})
vxch1_xswn_top xch1_xswn_top 0 pwl(0 {mid} 60n {mid} 60.1n {mid+top1n} 60.2n {mid})
vxch1_xswn_bottom xch1_xswn_bottom 0 pwl(0 {mid} 60n {mid} 60.1n {mid+bottom1n} 60.2n {mid})
vxch1_xswn_lift xch1_xswn_lift 0 pwl(0 {mid} 60n {mid} 60.1n {mid+lift1n} 60.2n {mid})
vxch1_xswn_stack xch1_xswn_stack 0 pwl(0 {mid} 60n {mid} 60.1n {mid+stack1n} 60.2n {mid})
vxch1_xswn_keep xch1_xswn_keep 0 pwl(0 {mid} 60n {mid} 60.1n {mid+keep1n} 60.2n {mid})

.control
set num_threads=1
tran 0.1n 80n
* measure
.endc
.end
