* SAR sampling load

* Thick-oxide switches with a 3.3 V gate drive stand for the SAR's own boosted
* switches, so the load conducts over the whole output range at 1.62 V.
* While the SAR converts, the residue switch holds the capacitor at the far end
* of the output swing, so every acquisition starts from there.
.subckt bentis_sar_load out vss acquire reset residue
xsample out acquire sar vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=4 as=5.4 ad=4.35 ps=44.7 pd=33.45
xcs sar vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xreset sar reset residue vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
* output wiring to the SAR
cwire out vss 100f
.ends
