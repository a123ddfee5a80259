* SAR loads run by the sequencer

* sequencer, compiled from rtl/bentis_seq.sv by make
* Each bridge and the sequencer itself add 1 ps, so the sequencer's own
* clock-to-output delay is not modelled here. The flow's timing report covers
* it, and the SAR timing below comes from the SAR's switch driver.
abridgein [clk rst_n_async en q] [clk_d rst_n_async_d en_d q_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
aseq [clk_d rst_n_async_d en_d q_d]
+ [rst_n_d bias_en_d tag_d conv0_d conv1_d acquire0_d acquire1_d residue0_d residue1_d] bentis_seq
.model bentis_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/bentis_seq.vvp"] delay=1e-12

* sequencer input pins and their wiring
cseqclk clk 0 5f
cseqq q 0 5f
cseqrst rst_n_async 0 5f
cseqen en 0 5f

* core reset and bias enable at the supply, through the output stage
abridgecore [rst_n_d bias_en_d] [rst_n_src bias_en_src] bridge_core
.model bridge_core dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=50p t_fall=50p
rrstn rst_n_src rst_n 1k
rbiasen bias_en_src bias_en 1k

* SAR switch drivers
* These belong to the SAR, outside the IP. Each closes its switch 0.973 ns
* after its phase rises and opens it 0.273 ns after it falls, so that with
* the bridges the sampling switch closes 0.975 ns after the channel's sampling
* edge and opens 10.275 ns after it, where the timed sources of the other
* benches put it. The residue switches use the same driver.
abuffer0 acquire0_d acquire0_g sar_driver
abuffer1 acquire1_d acquire1_g sar_driver
abuffer2 residue0_d reset0_g sar_driver
abuffer3 residue1_d reset1_g sar_driver
.model sar_driver d_buffer rise_delay=0.973n fall_delay=0.273n input_load=1e-15
abridgesar [acquire0_g acquire1_g reset0_g reset1_g] [acquire0 acquire1 reset0 reset1] bridge_sar
.model bridge_sar dac_bridge out_low=0 out_high=3.3 out_undef=1.65 input_load=1e-15
+ t_rise=50p t_fall=50p

* conversion flags and tag, read back by the record
abridgeprobe [tag_d conv0_d conv1_d] [tag conv0 conv1] bridge_probe
.model bridge_probe dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15
+ t_rise=50p t_fall=50p

* SAR sampling loads
vresp residuep 0 0.70
vresn residuen 0 1.20
xsar0p out0p 0 acquire0 reset0 residuep bentis_sar_load
xsar0n out0n 0 acquire0 reset0 residuen bentis_sar_load
xsar1p out1p 0 acquire1 reset1 residuep bentis_sar_load
xsar1n out1n 0 acquire1 reset1 residuen bentis_sar_load
