* GALIA TIA operating point at the threshold current

.include spice/photodiode.spice
.include spice/galia_rx.spice

* supplies and inputs, powered up
.include bench/inputs.inc
vpdsource pdsource 0 0

* photodiode dark, input current from a source at IN
xpd vbench in signal galia_photodiode
vsignal signal 0 0
iinput vbench in dc 0

* receiver
xrx in dout range turbo pd trim3 trim2 trim1 trim0 vdd 0 galia_rx
xload doutload dout vbench 0 sg13g2_buf_1
cload dout 0 20f

.control
* find the input current that puts the TIA output on the threshold
dc iinput 0 40u 0.05u
let difference = v(xrx.xopen.xcore.out) - v(xrx.xopen.xcore.ref)
meas dc threshold when difference=0
let threshold_ua = threshold * 1e6
echo "threshold_ua = $&threshold_ua"

* feedback resistance from the drop across the feedback set 1 uA either side;
* string variables carry the figures across the op plots
let low = threshold - 0.5e-6
let high = threshold + 0.5e-6
set threshold = "$&threshold"
set high = "$&high"
alter iinput dc=$&low
op
let drop = v(in) - v(xrx.xopen.xcore.out)
set drop_low = "$&drop"
alter iinput dc=$high
op
let drop = v(in) - v(xrx.xopen.xcore.out)
let rf_kohm = (drop - $drop_low) / 1e-6 / 1e3
echo "rf_kohm = $&rf_kohm"

* inverter small-signal figures at the threshold
alter iinput dc=$threshold
op
let gm_us = (@n.xrx.xopen.xcore.xtia.xm2.nsg13_lv_nmos[gm] + @n.xrx.xopen.xcore.xtia.xm1.nsg13_lv_pmos[gm]) * 1e6
let gds_us = (@n.xrx.xopen.xcore.xtia.xm2.nsg13_lv_nmos[gds] + @n.xrx.xopen.xcore.xtia.xm1.nsg13_lv_pmos[gds]) * 1e6
let cgg_ff = (@n.xrx.xopen.xcore.xtia.xm2.nsg13_lv_nmos[cgg] + @n.xrx.xopen.xcore.xtia.xm1.nsg13_lv_pmos[cgg]) * 1e15
let id_ua = abs(@n.xrx.xopen.xcore.xtia.xm2.nsg13_lv_nmos[ids]) * 1e6
echo "gm_us = $&gm_us"
echo "gds_us = $&gds_us"
echo "cgg_ff = $&cgg_ff"
echo "id_ua = $&id_ua"
.endc
.end
