* BENTIS hold-mode output noise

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
