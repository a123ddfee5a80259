* BENTIS channel

.subckt bentis_channel vdd vss inp inn outp outn holdp holdn trk trkb vbn vbp vcas

* bootstrapped switches, dummies from the opposite input
xswp vdd vss inp inn holdp trk trkb bentis_bootsw
xswn vdd vss inn inp holdn trk trkb bentis_bootsw

* hold capacitors, 1 pF a side for kT/C
* Each side is four 11 um units of the common-centroid array, 0.3% under one 22.2 um plate.
xchp1 holdp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xchp2 holdp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xchp3 holdp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xchp4 holdp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xchn1 holdn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xchn2 holdn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xchn3 holdn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xchn4 holdn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* buffer
xbuf vdd vss holdp holdn outp outn vbn vbp vcas bentis_fvf
.ends
