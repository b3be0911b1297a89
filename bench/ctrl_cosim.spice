* GALIA control logic around the receiver model

.include model_params.spice
.include ctrl_stimulus.spice
vsupply vdd 0 1.2

* control logic in Icarus, bridges of 1 ns
.model decode d_cosim simulation="ivlng" sim_args=["galia_ctrl_cosim.vvp"]
.model to_logic adc_bridge(in_low=0.6 in_high=0.6)
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=0.1n t_fall=0.1n)
acontrols [pd range turbo trim3 trim2 trim1 trim0]
+ [pd_logic range_logic turbo_logic trim3_logic trim2_logic trim1_logic trim0_logic] to_logic
adecode [pd_logic range_logic turbo_logic trim3_logic trim2_logic trim1_logic trim0_logic]
+ [ft_logic ft_b_logic slow_logic slow_b_logic turb_logic turb_b_logic pd_b_logic en_logic
+ tr3_logic tr2_logic tr1_logic tr0_logic] decode
adrive [ft_logic turb_logic en_logic tr3_logic tr2_logic tr1_logic tr0_logic]
+ [ft turb en tr3 tr2 tr1 tr0] to_analog

* receiver model, its FAST input on FT and its TURBO input on TURB, sliced
* as the buffer does; it has no trim input
nrx in ft turb en outp outn vdd 0 galia_rx_fit
.model slicer adc_bridge(in_low=0 in_high=0)
aslicer [%vd(outp outn)] [dout_logic] slicer
adout [dout_logic] [dout] to_analog

.save v(dout) v(pd) v(range) v(turbo) v(ft) v(turb) v(en) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(tr3) v(tr2) v(tr1) v(tr0)
.control
run
write ctrl.raw v(dout) v(pd) v(range) v(turbo) v(ft) v(turb) v(en) v(trim3) v(trim2) v(trim1) v(trim0) v(tr3) v(tr2) v(tr1) v(tr0)
.endc
.end
