* BENTIS output noise

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias 20u
ven en 0 {vdd}
xbias vdd 0 en ibias vbn vbp vcas bentis_bias

* held inputs at mid-scale
* The noiseless resistors only set the dc level of the floating hold nodes.
vmid mid 0 dc 0.45 ac 1
xh0p hold0p 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xh0n hold0n 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xh1p hold1p 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xh1n hold1n 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
rb0p hold0p mid 1e9 noisy=0
rb0n hold0n mid 1e9 noisy=0
rb1p hold1p mid 1e9 noisy=0
rb1n hold1n mid 1e9 noisy=0

* probe for the hold capacitance
ip0 0 hold0p dc 0 ac 1
ip1 0 hold1p dc 0 ac 0

* buffers with the SAR capacitors connected
xbuf0 vdd 0 hold0p hold0n out0p out0n vbn vbp vcas bentis_fvf
xbuf1 vdd 0 hold1p hold1n out1p out1n vbn vbp vcas bentis_fvf
xs0p out0p 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xs0n out0n 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xs1p out1p 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xs1n out1n 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
cw0p out0p 0 100f
cw0n out0n 0 100f
cw1p out1p 0 100f
cw1n out1n 0 100f

* track each channel from its own source
* This copy has its own bias, so that the hold-mode figures above see exactly the bias loading of the chip.
iref_track vdd ibias_track 20u
xbias_track vdd 0 en ibias_track vbn_track vbp_track vcas_track bentis_bias

* close channel 0's switches
* The source resistors are noiseless and the switches' noise is taken out of the total below,
* because both belong to the kT/C term. A dc source from input to gate stands in for the bootstrap
* capacitor, and the switch's bulk is its input, as its isolated well is in track.
vt0p src0p 0 dc 0.45 ac 1
vt0n src0n 0 dc 0.45 ac 1 180
rt0p src0p in0p 25 noisy=0
rt0n src0n in0n 25 noisy=0
vg0p gate0p in0p dc {vdd}
vg0n gate0n in0n dc {vdd}
xsw0p in0p gate0p track0p in0p sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 as=6.96 ad=5.22 ps=50.32 pd=37.74 $ sampling switch size
xsw0n in0n gate0n track0n in0n sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 as=6.96 ad=5.22 ps=50.32 pd=37.74 $ sampling switch size
xdm0p in0n 0 track0p 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 as=6.96 ad=5.22 ps=50.32 pd=37.74 $ copy of switch
xdm0n in0p 0 track0n 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 as=6.96 ad=5.22 ps=50.32 pd=37.74 $ copy of switch
xt0p track0p 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xt0n track0n 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xtbuf0 vdd 0 track0p track0n trackout0p trackout0n vbn_track vbp_track vcas_track bentis_fvf
xts0p trackout0p 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xts0n trackout0n 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
ctw0p trackout0p 0 100f
ctw0n trackout0n 0 100f

* close channel 1's switches, built as channel 0
vt1p src1p 0 dc 0.45 ac 1
vt1n src1n 0 dc 0.45 ac 1 180
rt1p src1p in1p 25 noisy=0
rt1n src1n in1n 25 noisy=0
vg1p gate1p in1p dc {vdd}
vg1n gate1n in1n dc {vdd}
xsw1p in1p gate1p track1p in1p sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 as=6.96 ad=5.22 ps=50.32 pd=37.74 $ sampling switch size
xsw1n in1n gate1n track1n in1n sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 as=6.96 ad=5.22 ps=50.32 pd=37.74 $ sampling switch size
xdm1p in1n 0 track1p 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 as=6.96 ad=5.22 ps=50.32 pd=37.74 $ copy of switch
xdm1n in1p 0 track1n 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 as=6.96 ad=5.22 ps=50.32 pd=37.74 $ copy of switch
xt1p track1p 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xt1n track1n 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xtbuf1 vdd 0 track1p track1n trackout1p trackout1n vbn_track vbp_track vcas_track bentis_fvf
xts1p trackout1p 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xts1n trackout1n 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
ctw1p trackout1p 0 100f
ctw1n trackout1n 0 100f

* one lone resistor of each kit poly type in the buffer and its bias
* The kit's poly resistors carry their own thermal noise in these models, so no copy of it is added to
* the estimate. Each is read against 4kTR, and the post-script fails the run if any is off by 1 %.
ipoly0 0 poly0 dc 10u ac 1
xpoly0 poly0 0 0 sky130_fd_pr__res_high_po_0p69 l=3
ipoly1 0 poly1 dc 10u ac 1
xpoly1 poly1 0 0 sky130_fd_pr__res_high_po_1p41 l=7.5
ipoly2 0 poly2 dc 10u ac 1
xpoly2 poly2 0 0 sky130_fd_pr__res_high_po_2p85 l=10

.control
set num_threads=1
op

* capacitance at the hold node, switch open
ac lin 1 1meg 1meg
let hold_cap = 1/(2*3.14159265*1e6*abs(v(hold0p)))
let hold_cap_ff = hold_cap*1e15
echo "hold_cap_ff = $&hold_cap_ff"

* buffer noise of each channel, 1 kHz to 10 GHz
noise v(out0p,out0n) vmid dec 20 1k 10g
set noiseplot = $curplot
* keep channel 0's density for the datasheet
setplot previous
wrdata noise_density.txt onoise_spectrum
setplot $noiseplot
let buffer0 = {$noiseplot}.onoise_total*1e6
echo "buffer_noise_uv = $&buffer0"
noise v(out1p,out1n) vmid dec 20 1k 10g
set noiseplot = $curplot
let buffer1 = {$noiseplot}.onoise_total*1e6
echo "buffer_noise_uv = $&buffer1"

* measure each channel's buffer gain at 1 kHz
ac lin 1 1k 1k
let gain0 = abs(v(trackout0p) - v(trackout0n))/abs(v(track0p) - v(track0n))
echo "buffer_gain = $&gain0"
let gain1 = abs(v(trackout1p) - v(trackout1n))/abs(v(track1p) - v(track1n))
echo "buffer_gain = $&gain1"

* sample the buffer noise at the end of track, 1 kHz to 100 GHz
* The follower's body resistance still adds noise above 10 GHz through its junctions, so the
* integral runs to 100 GHz. Each device's share is kept, so that the switches' own noise can be
* taken out in power.
noise v(track0p,track0n) vt0p dec 20 1k 100g 1
set noiseplot = $curplot
let all0 = {$noiseplot}.onoise_total^2
let switch0 = {$noiseplot}."onoise_total.m.xsw0p.msky130_fd_pr__nfet_01v8"^2 + {$noiseplot}."onoise_total.m.xsw0n.msky130_fd_pr__nfet_01v8"^2 + {$noiseplot}."onoise_total.m.xdm0p.msky130_fd_pr__nfet_01v8"^2 + {$noiseplot}."onoise_total.m.xdm0n.msky130_fd_pr__nfet_01v8"^2
let track0 = sqrt(all0 - switch0)*1e6
echo "track_noise_uv = $&track0"
noise v(track1p,track1n) vt1p dec 20 1k 100g 1
set noiseplot = $curplot
let all1 = {$noiseplot}.onoise_total^2
let switch1 = {$noiseplot}."onoise_total.m.xsw1p.msky130_fd_pr__nfet_01v8"^2 + {$noiseplot}."onoise_total.m.xsw1n.msky130_fd_pr__nfet_01v8"^2 + {$noiseplot}."onoise_total.m.xdm1p.msky130_fd_pr__nfet_01v8"^2 + {$noiseplot}."onoise_total.m.xdm1n.msky130_fd_pr__nfet_01v8"^2
let track1 = sqrt(all1 - switch1)*1e6
echo "track_noise_uv = $&track1"

* each lone resistor's value and noise density at 1 MHz
foreach index 0 1 2
  op
  let ohm = v(poly$index)/10u
  echo "poly_ohm = $&ohm"
  noise v(poly$index) ipoly$index lin 1 1meg 1meg
  set noiseplot = $curplot
  let density = {$noiseplot}.onoise_spectrum
  echo "poly_density = $&density"
end
.endc
.end
