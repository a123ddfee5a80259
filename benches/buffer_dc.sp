BENTIS buffer DC transfer

* supply, reference and enable
vdd vdd 0 {vdd}
iref vdd ibias 20u
ven en 0 dc {vdd} pulse(0 {vdd} 1n 50p 50p 1 2)

* bias and buffer
xbias vdd 0 en ibias vbn vbp vcas bentis_bias
xfvf vdd 0 inp inn outp outn vbn vbp vcas bentis_fvf

* drive the sides in opposition about 0.45 V
vinp inp 0 0.45
binn inn 0 v=0.9-v(inp)

* load each output with the SAR capacitor and wiring
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
cwirep outp 0 0.1p
cwiren outn 0 0.1p

.control
set num_threads=1
save v(outp) v(outn) v(inp)
save @m.xfvf.xfolp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xfvf.xfolp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xfvf.xcgp.msky130_fd_pr__nfet_01v8[vds] @m.xfvf.xcgp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xfvf.xpxp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xfvf.xpxp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xfvf.xshp.msky130_fd_pr__nfet_01v8[vds] @m.xfvf.xshp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xfvf.xpop.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xfvf.xpop.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xfvf.xfoln.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xfvf.xfoln.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xfvf.xcgn.msky130_fd_pr__nfet_01v8[vds] @m.xfvf.xcgn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xfvf.xpxn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xfvf.xpxn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xfvf.xshn.msky130_fd_pr__nfet_01v8[vds] @m.xfvf.xshn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xfvf.xpon.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xfvf.xpon.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* sweep each input over 0.15 to 0.75 V
echo "sweeping the inputs"
dc vinp 0.15 0.75 0.005

* take the smallest saturation margin of every device
let margin = 10
let margin = min(margin, vecmin(@m.xfvf.xfolp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xfvf.xfolp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, vecmin(@m.xfvf.xcgp.msky130_fd_pr__nfet_01v8[vds] - @m.xfvf.xcgp.msky130_fd_pr__nfet_01v8[vdsat]))
let margin = min(margin, vecmin(@m.xfvf.xpxp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xfvf.xpxp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, vecmin(@m.xfvf.xshp.msky130_fd_pr__nfet_01v8[vds] - @m.xfvf.xshp.msky130_fd_pr__nfet_01v8[vdsat]))
let margin = min(margin, vecmin(@m.xfvf.xpop.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xfvf.xpop.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, vecmin(@m.xfvf.xfoln.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xfvf.xfoln.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, vecmin(@m.xfvf.xcgn.msky130_fd_pr__nfet_01v8[vds] - @m.xfvf.xcgn.msky130_fd_pr__nfet_01v8[vdsat]))
let margin = min(margin, vecmin(@m.xfvf.xpxn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xfvf.xpxn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, vecmin(@m.xfvf.xshn.msky130_fd_pr__nfet_01v8[vds] - @m.xfvf.xshn.msky130_fd_pr__nfet_01v8[vdsat]))
let margin = min(margin, vecmin(@m.xfvf.xpon.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xfvf.xpon.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mv = 1000*margin
echo "sat_margin_mv = $&margin_mv"

* take the smallest incremental gain of either side
let gainp = deriv(v(outp))
let gainn = -deriv(v(outn))
let gain = min(vecmin(gainp), vecmin(gainn))
echo "gain = $&gain"
.endc
.end
