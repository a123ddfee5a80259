* BENTIS core

* The hold nodes and track clocks are ports, so that LVS checks them and the
* testbenches probe the same names on the schematic and the extracted netlist.
.subckt bentis_core vdd vss clk rst_n inp inn out0p out0n out1p out1n vbn vbp vcas q
+ hold0p hold0n hold1p hold1n trk0 trk0b trk1 trk1b

* phase generator on the clock spine
xclk vdd vss clk rst_n trk0 trk0b trk1 trk1b q bentis_clkgen

* channel 0 samples first after reset
xch0 vdd vss inp inn out0p out0n hold0p hold0n trk0 trk0b vbn vbp vcas bentis_channel
xch1 vdd vss inp inn out1p out1n hold1p hold1n trk1 trk1b vbn vbp vcas bentis_channel
.ends
