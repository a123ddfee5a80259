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

* bias of the track-mode copies
* The copies have their own bias, so that the hold-mode figures above see exactly the bias loading of the chip.
iref_track vdd ibias_track 20u
xbias_track vdd 0 en ibias_track vbn_track vbp_track vcas_track bentis_bias

* a channel in track, its switches closed
* The source resistors are noiseless and the switches' noise is taken out of the total below,
* because both belong to the kT/C term. A dc source from input to gate stands in for the bootstrap
* capacitor, and the switch's bulk is its input, as its isolated well is in track.
.subckt track_channel vdd srcp srcn holdp holdn outp outn vbn vbp vcas
rtp srcp inp 25 noisy=0
rtn srcn inn 25 noisy=0
vgp gatep inp dc {vdd}
vgn gaten inn dc {vdd}
xswp inp gatep holdp inp sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 as=6.96 ad=5.22 ps=50.32 pd=37.74 $ sampling switch size
xswn inn gaten holdn inn sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 as=6.96 ad=5.22 ps=50.32 pd=37.74 $ sampling switch size
xdmp inn 0 holdp 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 as=6.96 ad=5.22 ps=50.32 pd=37.74 $ copy of switch
xdmn inp 0 holdn 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 as=6.96 ad=5.22 ps=50.32 pd=37.74 $ copy of switch
xtp holdp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xtn holdn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xtbuf vdd 0 holdp holdn outp outn vbn vbp vcas bentis_fvf
xtsp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xtsn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
ctwp outp 0 100f
ctwn outn 0 100f
.ends

* both channels in track, each from its own source
vt0p src0p 0 dc 0.45 ac 1
vt0n src0n 0 dc 0.45 ac 1 180
xtrack0 vdd src0p src0n track0p track0n trackout0p trackout0n vbn_track vbp_track vcas_track track_channel
vt1p src1p 0 dc 0.45 ac 1
vt1n src1n 0 dc 0.45 ac 1 180
xtrack1 vdd src1p src1n track1p track1n trackout1p trackout1n vbn_track vbp_track vcas_track track_channel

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
foreach channel 0 1
  noise v(track{$channel}p,track{$channel}n) vt{$channel}p dec 20 1k 100g 1
  set noiseplot = $curplot
  let total = {$noiseplot}.onoise_total^2
  let switches = {$noiseplot}."onoise_total.m.xtrack{$channel}.xswp.msky130_fd_pr__nfet_01v8"^2 + {$noiseplot}."onoise_total.m.xtrack{$channel}.xswn.msky130_fd_pr__nfet_01v8"^2 + {$noiseplot}."onoise_total.m.xtrack{$channel}.xdmp.msky130_fd_pr__nfet_01v8"^2 + {$noiseplot}."onoise_total.m.xtrack{$channel}.xdmn.msky130_fd_pr__nfet_01v8"^2
  let track = sqrt(total - switches)*1e6
  echo "track_noise_uv = $&track"
end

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
