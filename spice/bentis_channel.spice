* BENTIS channel

.subckt bentis_channel vdd vss inp inn outp outn holdp holdn trk trkb vbn vbp vcas

* bootstrapped switches, dummies from the opposite input
xswp vdd vss inp inn holdp trk trkb bentis_bootsw
xswn vdd vss inn inp holdn trk trkb bentis_bootsw

* hold capacitors, 1 pF a side for kT/C
xchp holdp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xchn holdn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* buffer
xbuf vdd vss holdp holdn outp outn vbn vbp vcas bentis_fvf
.ends
