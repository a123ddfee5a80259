* BENTIS estimated wire loads

* Each capacitor sits on an inner net of the top instance xtop, so every
* whole-circuit testbench names its instance xtop. Drop a block's lines once
* it is drawn and extracted.

* clock spine
cw_clkg xtop.xcore.xclk.clkg 0 30f
cw_trk0 xtop.trk0 0 20f
cw_trk0b xtop.trk0b 0 20f
cw_trk1 xtop.trk1 0 20f
cw_trk1b xtop.trk1b 0 20f

* hold nodes
cw_hold0p xtop.hold0p 0 15f
cw_hold0n xtop.hold0n 0 15f
cw_hold1p xtop.hold1p 0 15f
cw_hold1n xtop.hold1n 0 15f

* bias lines across the core
cw_vbn xtop.vbn 0 50f
cw_vbp xtop.vbp 0 50f
cw_vcas xtop.vcas 0 50f

* isolated p-wells of the sampling switches and turn-off guards, to the deep n-well on vdd
cw_well0p xtop.xcore.xch0.xswp.bottom vdd 40f
cw_well0n xtop.xcore.xch0.xswn.bottom vdd 40f
cw_well1p xtop.xcore.xch1.xswp.bottom vdd 40f
cw_well1n xtop.xcore.xch1.xswn.bottom vdd 40f
cw_guard0p xtop.xcore.xch0.xswp.stack vdd 10f
cw_guard0n xtop.xcore.xch0.xswn.stack vdd 10f
cw_guard1p xtop.xcore.xch1.xswp.stack vdd 10f
cw_guard1n xtop.xcore.xch1.xswn.stack vdd 10f
