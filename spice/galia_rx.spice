* GALIA receiver

.include spice/galia_core.spice

* whole receiver with both TIA loops open, for the loop benches
.subckt galia_rx_open IN GATE RIN RGATE DOUT RANGE TURBO PD TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* control and bias
xctrl PD RANGE TURBO TRIM3 TRIM2 TRIM1 TRIM0 pd_b ft ft_b slow slow_b turb turb_b dout_en tr3 tr2 tr1 tr0 VDD VSS galia_ctrl
xbias PD pd_b ft ft_b turb turb_b tr3 tr2 tr1 tr0 ibvg RIN ibpa1 ibpa2 ibbuf VDD VSS galia_bias
xvgen ibvg vgf vgs vgt pd_b VDD VSS galia_vgen

* signal path
xcore IN GATE RGATE RIN outp1 outn1 vgf vgs vgt ibpa1 ft ft_b slow slow_b turb turb_b pd_b VDD VSS galia_core
xpa2 outp1 outn1 outp2 outn2 ibpa2 ft_b turb_b VDD VSS pa2_tail galia_pa
xbuf outp2 outn2 DOUT dout_en turb ibbuf VDD VSS galia_buf

* estimated wire loads, about 0.1 fF per um of route
xwrin RIN VSS cparasitic c=15f
xwvgf vgf VSS cparasitic c=10f
xwvgs vgs VSS cparasitic c=10f
xwvgt vgt VSS cparasitic c=10f
xwbias1 ibpa1 VSS cparasitic c=10f
xwbias2 ibpa2 VSS cparasitic c=10f
xwbias3 ibbuf VSS cparasitic c=10f
xwpa1p outp1 VSS cparasitic c=8f
xwpa1n outn1 VSS cparasitic c=8f
xwpa2p outp2 VSS cparasitic c=11f
xwpa2n outn2 VSS cparasitic c=11f
xwft ft VSS cparasitic c=15f
xwturb turb VSS cparasitic c=15f
xwturbb turb_b VSS cparasitic c=10f
xwslow slow VSS cparasitic c=15f
xwpdb pd_b VSS cparasitic c=20f
xwtr3 tr3 VSS cparasitic c=5f
xwtr2 tr2 VSS cparasitic c=5f
xwtr1 tr1 VSS cparasitic c=5f
xwtr0 tr0 VSS cparasitic c=5f

* n-well of the feedback PMOS on IN and RIN, which no extraction gives
xwellin IN VSS cparasitic c=12f
xwellrin RIN VSS cparasitic c=12f

.ends galia_rx_open

* receiver with the loops closed
.subckt galia_rx IN DOUT RANGE TURBO PD TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
xopen IN IN rin rin DOUT RANGE TURBO PD TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS galia_rx_open
.ends galia_rx
