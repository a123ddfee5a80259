* BENTIS clock generator

* inverter
.subckt bentis_clkgen_inv vdd vss a y wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends

* two-input nand, input b next to the output
.subckt bentis_clkgen_nand vdd vss a b y wn=1 wp=1
xna y b mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xnb mid a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends

* transmission gate, on while ck is high
.subckt bentis_clkgen_tg a b ck ckb vdd vss
xn a ck b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xp a ckb b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends

* three-input nand
.subckt bentis_clkgen_nand3 vdd vss a b c y wn=1 wp=1
xna y c mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xnc mid2 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends

* static flip-flop on the falling edge of ck
.subckt bentis_clkgen_dff vdd vss d q ck ckb
* master, open while ck is high
xtgm d master ck ckb vdd vss bentis_clkgen_tg
xim vdd vss master masterb bentis_clkgen_inv wn=0.42 wp=0.84
xkm vdd vss masterb masterfb bentis_clkgen_inv wn=0.42 wp=0.84
xtkm masterfb master ckb ck vdd vss bentis_clkgen_tg
* slave, open while ck is low
xtgs masterb slave ckb ck vdd vss bentis_clkgen_tg
xis vdd vss slave q bentis_clkgen_inv wn=0.84 wp=1.68
xks vdd vss q slavefb bentis_clkgen_inv wn=0.42 wp=0.84
xtks slavefb slave ck ckb vdd vss bentis_clkgen_tg
.ends

.subckt bentis_clkgen vdd vss clk rst_n trk0 trk0b trk1 trk1b q

* clock buffer for the flip-flops
* The retiming gates take clk from the port, so the buffer is off the sampling path.
xin vdd vss clk clkb bentis_clkgen_inv wn=1 wp=2
xgate vdd vss clkb clkg bentis_clkgen_inv wn=2 wp=4

* delayed clock for the flip-flops
* Both inverters stay small so that the flip-flops switch only after clk has
* fallen at the retiming gates, and their kickback stays off clk.
xdly1 vdd vss clkg clkdb bentis_clkgen_inv wn=0.84 wp=1.68
xdly2 vdd vss clkdb clkd bentis_clkgen_inv wn=1 wp=2

* run: rst_n retimed on the delayed falling edge
xrun vdd vss rst_n run clkd clkdb bentis_clkgen_dff

* divide by two, held at q = 1 while run is low
xdiv vdd vss next qi clkd clkdb bentis_clkgen_dff
xnext vdd vss run qi next bentis_clkgen_nand wn=0.84 wp=0.84
xqb vdd vss qi qb bentis_clkgen_inv wn=0.84 wp=1.68
xqout vdd vss qb q bentis_clkgen_inv wn=1 wp=2

* select lines, identical gates
* rst_n clears both at once, so no channel tracks before run is known after power-up.
xsn0 vdd vss rst_n run qi seln0 bentis_clkgen_nand3 wn=1.26 wp=0.84
xsn1 vdd vss rst_n run qb seln1 bentis_clkgen_nand3 wn=1.26 wp=0.84
xsel0 vdd vss seln0 sel0 bentis_clkgen_inv wn=2 wp=4
xsel1 vdd vss seln1 sel1 bentis_clkgen_inv wn=2 wp=4

* retiming gates
* clk enters the nfet away from the output, so that a 50 ps port edge kicks only the
* stack node and not trkn, and the select inverters hold sel against the clk kick.
xrt0 vdd vss clk sel0 trkn0 bentis_clkgen_nand wn=8 wp=8
xrt1 vdd vss clk sel1 trkn1 bentis_clkgen_nand wn=8 wp=8

* switch clock drivers
xdt0 vdd vss trkn0 trk0 bentis_clkgen_inv wn=8 wp=12
xdb0a vdd vss trkn0 trkm0 bentis_clkgen_inv wn=6 wp=6
xdb0b vdd vss trkm0 trk0b bentis_clkgen_inv wn=6 wp=18
xdt1 vdd vss trkn1 trk1 bentis_clkgen_inv wn=8 wp=12
xdb1a vdd vss trkn1 trkm1 bentis_clkgen_inv wn=6 wp=6
xdb1b vdd vss trkm1 trk1b bentis_clkgen_inv wn=6 wp=18

* trkb overshoot cancel
* As trkm rises, the last inverter's gate-drain charge lifts trkb about 50 mV above vdd
* while xoff and xreset have their sources on vss. trkn falls one gate earlier, so a
* small capacitor from trkn pulls trkb down first.
xnb0 trkn0 trk0b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xnb1 trkn1 trk1b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
