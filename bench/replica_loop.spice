* GALIA replica loop gain with Tian's probe between RIN and RGATE

.include spice/photodiode.spice
.include spice/galia_rx.spice

* supplies and inputs, powered up
.include bench/inputs.inc
vpdsource pdsource 0 0

* photodiode dark, threshold current from the bias
xpd vbench in signal galia_photodiode
vsignal signal 0 0

* probe, voltage run then current run
.param vac=1 iac=0
vprobe rgate rin dc 0 ac {vac}
iprobe 0 rin dc 0 ac {iac}

* receiver with the TIA loop closed
xrx in in rin rgate dout range turbo pd trim3 trim2 trim1 trim0 vdd 0 galia_rx_open
xload doutload dout vbench 0 sg13g2_buf_1
cload dout 0 20f

.control
ac dec 20 10k 100g
let loop_x = v(rin)
let loop_y = v(rgate)
write tian_v.raw loop_x loop_y
alterparam vac=0
alterparam iac=1
reset
ac dec 20 10k 100g
let loop_i = i(vprobe)
let tia_out = v(xrx.xcore.rout)
write tian_i.raw loop_i tia_out
.endc
.end
