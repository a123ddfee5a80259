* BENTIS buffer bias
.subckt bentis_bias vdd vss en ibias vbn vbp vcas

* invert the enable
xinp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xinn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size

* take the reference current
* A transmission gate is used because vref sits too high for a lone nfet at ss and 1.62 V.
xrsn ibias en vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low drop at 20 uA
xrsp ibias enb vref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low drop at 20 uA
xref vref vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 uA unit

* park the reference on vdd when disabled
xrpk ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries 20 uA
xroff vref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only

* mirror up into the pfet diode
xrmb vbp vref vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ ten units, 200 uA
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ px density, fast vbp
xpoff vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up only

* mirror back into the cascoded sink diode
xpn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ 200 uA, fast vbn
xnc vbn vcas vnd vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ cg density, vnd near f
xnd vnd vbn vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ sink density
xnoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only

* set the cascode gate with a self-cascode pair
xpc vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ 18 uA
xcb vcas vcas vc vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cg density
xct vc vcas vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=1 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ triode, puts f near 0.15-0.2 V
xcoff vcas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only
.ends bentis_bias
