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
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ pull-up density, 0.5 uA/um
xpoff vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up only

* set vcas from a replica of the folding node
* The replica carries a quarter of each sink's current through one sink unit, so the folding node
* sits at 137.5 uA times one unit and every sink carries 550 uA at any resistor corner.
xpn vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=275 l=1 nf=25 ad=41.47 as=41.47 pd=293.54 ps=293.54 $ 137.5 uA
xnc vcas vcas vrep vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 nf=8 ad=31.9 as=39.875 pd=222.32 ps=277.9 $ copy of xcg at its density
xrr vrep vss vss sky130_fd_pr__res_high_po_2p85 l=8.4 $ one sink unit
xcoff vcas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only

* bias the degenerated x-branch pfets on vbn
xrmx vbn vref vss vss sky130_fd_pr__nfet_01v8 w=37.5 l=1 nf=5 ad=6.525 as=6.525 pd=46.74 ps=46.74 $ 7.5 units, 150 uA
xpxd vbn vbn dd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28 $ copy of xpx
xrdd vdd dd vss sky130_fd_pr__res_high_po_1p41 l=7.5 $ copy of xrdp
xxoff vbn en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up only
.ends bentis_bias
