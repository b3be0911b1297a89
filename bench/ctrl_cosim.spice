* GALIA control logic around the receiver model

.include model_params.spice
.include ctrl_stimulus.spice
vsupply vdd 0 1.2

* control logic in Icarus, bridges of 1 ns
.model decode d_cosim simulation="ivlng" sim_args=["galia_ctrl_cosim.vvp"]
.model to_logic adc_bridge(in_low=0.6 in_high=0.6)
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=0.1n t_fall=0.1n)
acontrols [pd range] [pd_logic range_logic] to_logic
adecode [pd_logic range_logic] [fast_logic fast_b_logic slow_logic slow_b_logic pd_b_logic en_logic] decode
adrive [fast_logic en_logic] [fast en] to_analog

* receiver model, sliced as the buffer does
nrx in fast en outp outn vdd 0 galia_rx_fit
.model slicer adc_bridge(in_low=0 in_high=0)
aslicer [%vd(outp outn)] [dout_logic] slicer
adout [dout_logic] [dout] to_analog

.save v(dout) v(pd) v(range) v(fast) v(en)
.control
run
write ctrl.raw v(dout) v(pd) v(range) v(fast) v(en)
.endc
.end
