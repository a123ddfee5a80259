BENTIS buffer loop stability

* supply, reference and enable
vdd vdd 0 {vdd}
iref vdd ibias 20u
ven en 0 dc {vdd} pulse(0 {vdd} 1n 50p 50p 1 2)

* bias and buffer
xbias vdd 0 en ibias vbn vbp vcas bentis_bias
xfvf vdd 0 holdp holdn outp outn vbn vbp vcas bentis_fvf

* hold each input on its 1 pF capacitor, set through 1 Gohm
xholdp holdp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xholdn holdn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
rholdp holdp setp 1g noisy=0
rholdn holdn setn 1g noisy=0
vsetp setp 0 0.2
vsetn setn 0 0.7

* load each output with the SAR capacitor and wiring
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
cwirep outp 0 0.1p
cwiren outn 0 0.1p

* probe each loop at its shunt's gate-source voltage
* The loop closes inside the cell, so the shunt's gm is nulled by gnull* and a test current of gm times 1 V
* is drawn from the output in its place. The nulling source sees only the AC part of v(x), through a
* 1 F and 1 ohm high-pass after a buffer, so the operating point is that of the closed loop.
ecopyp copyp 0 xfvf.xp 0 1
cblockp copyp acp 1
rblockp acp 0 1
gnullp 0 outp acp 0 0
itestp outp 0 dc 0 ac 0
ecopyn copyn 0 xfvf.xn 0 1
cblockn copyn acn 1
rblockn acn 0 1
gnulln 0 outn acn 0 0
itestn outn 0 dc 0 ac 0

.control
set num_threads=1
foreach low 0.2 0.7

  * swap the swing ends between the sides
  let other = 0.9 - $low
  alter vsetp dc = $low
  alter vsetn dc = $&other
  op
  let gm = @m.xfvf.xshp.msky130_fd_pr__nfet_01v8[gm]
  set gmp = $&gm
  let gm = @m.xfvf.xshn.msky130_fd_pr__nfet_01v8[gm]
  set gmn = $&gm
  let hold = v(holdp)
  set holdp = $&hold
  let hold = v(holdn)
  set holdn = $&hold

  * open the positive loop
  echo "positive loop, input $holdp V"
  alter gnullp gain = $gmp
  alter itestp acmag = $gmp
  ac dec 50 1e4 1e10
  * measure: begin
  let loopgain = -v(xfvf.xp)
  let loopdb = db(loopgain)
  let loopdeg = 180*cph(loopgain)/pi
  meas ac crossover_hz when loopdb=0
  meas ac phase_deg find loopdeg when loopdb=0
  let margin = 180 + phase_deg
  let crossover_mhz = crossover_hz/1e6
  echo "phase_margin_deg = $&margin"
  echo "crossover_mhz = $&crossover_mhz"
  * measure: end
  alter gnullp gain = 0
  alter itestp acmag = 0

  * open the negative loop
  echo "negative loop, input $holdn V"
  alter gnulln gain = $gmn
  alter itestn acmag = $gmn
  ac dec 50 1e4 1e10
  * measure: begin
  let loopgain = -v(xfvf.xn)
  let loopdb = db(loopgain)
  let loopdeg = 180*cph(loopgain)/pi
  meas ac crossover_hz when loopdb=0
  meas ac phase_deg find loopdeg when loopdb=0
  let margin = 180 + phase_deg
  let crossover_mhz = crossover_hz/1e6
  echo "phase_margin_deg = $&margin"
  echo "crossover_mhz = $&crossover_mhz"
  * measure: end
  alter gnulln gain = 0
  alter itestn acmag = 0
end
.endc
.end
