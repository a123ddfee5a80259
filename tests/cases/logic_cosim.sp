* BENTIS sequencer through d_cosim

* clock, reset pulse and enable as in the whole-circuit benches
vclk clk 0 pulse(0 1.8 5n 50p 50p 4.95n 10n)
vrstasync rst_n_async 0 pwl(0 1.8 0.5n 1.8 0.55n 0 2.5n 0 2.55n 1.8)
ven en 0 pwl(0 0 12.5n 0 12.55n 1.8)

* divider held at q = 1 until the core runs, then toggled after each falling edge
vq q 0 pulse(1.8 0 140.4n 50p 50p 9.95n 20n)

abridgein [clk rst_n_async en q] [clk_d rst_n_async_d en_d q_d] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12
aseq [clk_d rst_n_async_d en_d q_d]
+ [rst_n_d bias_en_d tag_d conv0_d conv1_d acquire0_d acquire1_d residue0_d residue1_d] bentis_seq
.model bentis_seq d_cosim simulation="ivlng" sim_args=["SEQUENCER_IMAGE"] delay=1e-12
abridgeout [rst_n_d bias_en_d tag_d conv0_d acquire0_d acquire1_d residue0_d]
+ [rst_n bias_en tag conv0 acquire0 acquire1 residue0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=10p t_fall=10p

.control
tran 0.05n 180n
meas tran bias_en_ns when v(bias_en)=0.5 rise=1
meas tran rst_n_ns when v(rst_n)=0.5 rise=1
meas tran acquire0_rise_ns when v(acquire0)=0.5 rise=1
meas tran acquire0_fall_ns when v(acquire0)=0.5 fall=1
meas tran acquire1_rise_ns when v(acquire1)=0.5 rise=1
meas tran conv0_rise_ns when v(conv0)=0.5 rise=1
meas tran residue0_rise_ns when v(residue0)=0.5 rise=1
meas tran residue0_fall_ns when v(residue0)=0.5 fall=1
meas tran tag_rise_ns when v(tag)=0.5 rise=1
meas tran unknown max v(acquire0) from=0 to=130n
.endc
.end
