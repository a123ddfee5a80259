* BENTIS folded FVF buffer
.subckt bentis_fvf vdd vss inp inn outp outn vbn vbp vcas

* buffer the positive side
xfolp fp inp outp outp sky130_fd_pr__pfet_01v8_lvt w=400 l=0.45 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 400 uA, low Vsg for the top at ss_cold, well on source
xcgp xp vcas fp vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.32 ps=302.9 $ 150 uA in weak inversion, density of xnc
xrs1p fp vss vss sky130_fd_pr__res_high_po_2p85 l=8.4 $ sink unit, four carry 550 uA at 0.17 V
xrs2p fp vss vss sky130_fd_pr__res_high_po_2p85 l=8.4 $ sink unit
xrs3p fp vss vss sky130_fd_pr__res_high_po_2p85 l=8.4 $ sink unit
xrs4p fp vss vss sky130_fd_pr__res_high_po_2p85 l=8.4 $ sink unit
xpxp xp vbn dp vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28 $ 150 uA, matched to xpxd
xrdp vdd dp vss sky130_fd_pr__res_high_po_1p41 l=7.5 $ 2 kohm, cuts xpxp noise
xshp outp xp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.6 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 200 uA, sets loop crossover
xpop outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1200 l=1 nf=100 ad=174 as=177.48 pd=1229 ps=1253.58 $ 600 uA, low vdsat
xrzp xp zp vss sky130_fd_pr__res_high_po_0p69 l=3 $ 2 kohm, zero near output pole
xccp zp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF dominant pole
xcip inp vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1 $ 0.25 pF, dilutes follower Cgs at the hold node
xcop outp vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5 $ 0.37 pF, output-node noise

* buffer the negative side
xfoln fn inn outn outn sky130_fd_pr__pfet_01v8_lvt w=400 l=0.45 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 400 uA, low Vsg for the top at ss_cold, well on source
xcgn xn vcas fn vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.32 ps=302.9 $ 150 uA in weak inversion, density of xnc
xrs1n fn vss vss sky130_fd_pr__res_high_po_2p85 l=8.4 $ sink unit, four carry 550 uA at 0.17 V
xrs2n fn vss vss sky130_fd_pr__res_high_po_2p85 l=8.4 $ sink unit
xrs3n fn vss vss sky130_fd_pr__res_high_po_2p85 l=8.4 $ sink unit
xrs4n fn vss vss sky130_fd_pr__res_high_po_2p85 l=8.4 $ sink unit
xpxn xn vbn dn vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28 $ 150 uA, matched to xpxd
xrdn vdd dn vss sky130_fd_pr__res_high_po_1p41 l=7.5 $ 2 kohm, cuts xpxn noise
xshn outn xn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.6 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 200 uA, sets loop crossover
xpon outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1200 l=1 nf=100 ad=174 as=177.48 pd=1229 ps=1253.58 $ 600 uA, low vdsat
xrzn xn zn vss sky130_fd_pr__res_high_po_0p69 l=3 $ 2 kohm, zero near output pole
xccn zn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF dominant pole
xcin inn vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1 $ 0.25 pF, dilutes follower Cgs at the hold node
xcon outn vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5 $ 0.37 pF, output-node noise
.ends bentis_fvf
