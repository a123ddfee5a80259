* BENTIS folded FVF buffer
.subckt bentis_fvf vdd vss inp inn outp outn vbn vbp vcas

* buffer the positive side
xfolp fp inp outp outp sky130_fd_pr__pfet_01v8_lvt w=230 l=0.45 nf=23 ad=34.8 as=34.8 pd=247 ps=247 $ area for offset, well on source
xcgp xp vcas fp vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ high gm, fast fold node
xsnkp fp vbn vss vss sky130_fd_pr__nfet_01v8 w=300 l=1 nf=25 ad=45.24 as=45.24 pd=319.5 ps=319.5 $ 300 uA, matched to px
xpxp xp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 100 uA, matched to snk
xshp outp xp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sets loop crossover
xpop outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ 400 uA pull-up, low vdsat
xrzp xp zp vss sky130_fd_pr__res_high_po_0p69 l=3 $ 2 kohm, zero near output pole
xccp zp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF dominant pole

* buffer the negative side
xfoln fn inn outn outn sky130_fd_pr__pfet_01v8_lvt w=230 l=0.45 nf=23 ad=34.8 as=34.8 pd=247 ps=247 $ area for offset, well on source
xcgn xn vcas fn vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ high gm, fast fold node
xsnkn fn vbn vss vss sky130_fd_pr__nfet_01v8 w=300 l=1 nf=25 ad=45.24 as=45.24 pd=319.5 ps=319.5 $ 300 uA, matched to px
xpxn xn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 100 uA, matched to snk
xshn outn xn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sets loop crossover
xpon outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ 400 uA pull-up, low vdsat
xrzn xn zn vss sky130_fd_pr__res_high_po_0p69 l=3 $ 2 kohm, zero near output pole
xccn zn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF dominant pole
.ends bentis_fvf
