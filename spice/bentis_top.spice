* BENTIS top level

.subckt bentis_top vdd vss clk en rst_n ibias inp inn out0p out0n out1p out1n q
xcore vdd vss clk rst_n inp inn out0p out0n out1p out1n vbn vbp vcas q
+ hold0p hold0n hold1p hold1n trk0 trk0b trk1 trk1b bentis_core
xbias vdd vss en ibias vbn vbp vcas bentis_bias
.ends
